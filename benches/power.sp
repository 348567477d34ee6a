* power bench: transmitter supply power with alternating data at 1 Gb/s
.include benches/fixture.spice

* DATA: ALTERNATING FROM 3 NS, ONE EDGE A BIT
vdin din_source 0 pwl(0 0 2.985n 0 3.015n {vdd} 3.985n {vdd} 4.015n 0 4.985n 0 5.015n {vdd}
+ 5.985n {vdd} 6.015n 0 6.985n 0 7.015n {vdd} 7.985n {vdd} 8.015n 0 8.985n 0 9.015n {vdd}
+ 9.985n {vdd} 10.015n 0 10.985n 0 11.015n {vdd} 11.985n {vdd} 12.015n 0)

.control
save v(vdd) i(vsup) v(xlink.xtx.xcore.gu)
tran 1p 12.5n 0 5p

* SIX WHOLE BITS IN STEADY STATE
let window_start = 5.5n
let window_stop = 11.5n
let bits = 6
let charge = 1
meas tran charge integ i(vsup) from=$&window_start to=$&window_stop
if charge > 0
  echo "the supply charge has the wrong sign"
  quit 1
end
let energy = -charge * v(vdd)[1] / bits
let tx_mw = energy / 1n * 1000
let e_bit_pj = energy * 1e12
echo "tx_mw = $&tx_mw"
echo "e_bit_pj = $&e_bit_pj"

* UPPER AUXILIARY LEG: PULSES OF GU IN THE WINDOW
* V_hi sits above the 1.2 V power point, so at typical the upper leg fires on every bit; the power
* with it on is printed only when it did, and a run where it did not gives no such figure.
let half = 0.5 * v(vdd)[1]
let samples = length(time)
let above = v(xlink.xtx.xcore.gu) gt half
let inside = (time gt window_start) * (time lt window_stop)
let now = above[1, samples - 1] * inside[1, samples - 1]
let before = above[0, samples - 2]
let upper_pulses = floor(mean((now gt before) * now) * (samples - 1) + 0.5)
echo "upper_pulses = $&upper_pulses"
if upper_pulses = bits
  let tx_mw_upper_on = tx_mw
  echo "tx_mw_upper_on = $&tx_mw_upper_on"
else
  echo "the upper leg fired on $&upper_pulses of $&bits bits: no power with it on"
end

.endc
.end
