* tx_core alone: peak coil current into the coil pair, receive coil damped as in rx_top
* trig comes from tx_edge, so that its width and edges are the ones the link has at each corner and
* supply (about 150 ps at 1.2 V typical, 220 to 300 ps at 1.0 V); data through 50 ohm, 30 ps edges
.include build/netlist/tx_edge.spice
.include spice/coil_pair.spice

* SUPPLY AND STRAPS: default trim (t1 t0 = 0 1), auxiliary leg enabled
vsup vdd 0 {vdd}
vstrap1 t1 0 0
vstrap0 t0 0 {vdd}
vauxen aux_en 0 {vdd}

* DATA: EIGHT ALTERNATING BITS AT 1 GB/S FROM 3 NS
vdin din_source 0 pwl(0 0 2.985n 0 3.015n {vdd} 3.985n {vdd} 4.015n 0 4.985n 0 5.015n {vdd}
+ 5.985n {vdd} 6.015n 0 6.985n 0 7.015n {vdd} 7.985n {vdd} 8.015n 0 8.985n 0 9.015n {vdd}
+ 9.985n {vdd} 10.015n 0)
rdin din_source din 50
xedge din trig vdd 0 tx_edge

xcore trig t1 t0 aux_en coil vdd 0 tx_core

* COIL PAIR: transmit coil from vdd into the driver; R_damp across the receive coil
xcoil vdd coil inp vcm coil_pair
xrdamp inp vcm 0 rppd w=2u l=0.6u b=0 m=1
vvcm vcm 0 {0.8 * vdd}

.control
save i(l.xcoil.ltx) v(trig) v(din)
tran 1p 11.4n 0 5p
let coil_current = i(l.xcoil.ltx)

* PER DATA EDGE: CURRENT PEAK 0.3 TO 1.3 NS AFTER IT (THE LATENCY IS 0.4 NS AT FAST AND UP TO
* 1.1 NS AT SLOW, SO EACH WINDOW HOLDS ITS OWN PULSE ALONE); THE SMALLEST COUNTS
let coil_peak = 1
foreach edge 3 4 5 6 7 8 9 10
  let from = $edge * 1n + 0.3n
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
