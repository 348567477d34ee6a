* tx_core alone: peak coil current into the coil pair at 1 Gb/s, receive coil damped as in rx_top
.include spice/coil_pair.spice

* SUPPLY AND STRAPS: default trim (t1 t0 = 0 1), auxiliary leg enabled
vsup vdd 0 {vdd}
vstrap1 t1 0 0
vstrap0 t0 0 {vdd}
vauxen aux_en 0 {vdd}

* TRIG: six pulses 1 ns apart (one a data edge at 1 Gb/s), 50 ohm, 30 ps edges. tw is the width
* tx_edge gives at 1.0 V, typical, into the drawn core (206 and 221 ps); it gives about 150 ps
* at fast and 270 ps at slow, and 155 ps at 1.2 V
.param tw = 200p
.param te = 30p
vtrig trig_source 0 pwl(0 0 3n 0 {3n + te} {vdd} {3n + tw} {vdd} {3n + tw + te} 0
+ 4n 0 {4n + te} {vdd} {4n + tw} {vdd} {4n + tw + te} 0
+ 5n 0 {5n + te} {vdd} {5n + tw} {vdd} {5n + tw + te} 0
+ 6n 0 {6n + te} {vdd} {6n + tw} {vdd} {6n + tw + te} 0
+ 7n 0 {7n + te} {vdd} {7n + tw} {vdd} {7n + tw + te} 0
+ 8n 0 {8n + te} {vdd} {8n + tw} {vdd} {8n + tw + te} 0)
rtrig trig_source trig 50

xcore trig t1 t0 aux_en coil vdd 0 tx_core

* COIL PAIR: transmit coil from vdd into the driver; R_damp across the receive coil
xcoil vdd coil inp vcm coil_pair
xrdamp inp vcm 0 rppd w=2u l=0.6u b=0 m=1
vvcm vcm 0 {0.8 * vdd}

.control
save i(l.xcoil.ltx) v(trig)
tran 1p 9.4n 0 5p
let coil_current = i(l.xcoil.ltx)

* PER TRIG PULSE: CURRENT PEAK 0.3 TO 1.3 NS AFTER IT (THE LATENCY IS 0.4 NS AT FAST AND UP TO
* 1.1 NS AT SLOW, SO EACH WINDOW HOLDS ITS OWN PULSE ALONE); THE SMALLEST COUNTS
let coil_peak = 1
foreach pulse 3 4 5 6 7 8
  let from = $pulse * 1n + 0.3n
  let to = from + 1n
  let peak = -1
  meas tran peak max coil_current from=$&from to=$&to
  if peak < coil_peak
    let coil_peak = peak
  end
end
let coil_ipeak_ma = coil_peak * 1000
echo "coil_ipeak_ma = $&coil_ipeak_ma"
.endc
.end
