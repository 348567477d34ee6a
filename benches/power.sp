* power bench: transmitter supply power with alternating data at 1 Gb/s
.include benches/fixture.spice

* DATA: ALTERNATING FROM 3 NS, ONE EDGE A BIT
vdin din_source 0 pwl(0 0 2.985n 0 3.015n {vdd} 3.985n {vdd} 4.015n 0 4.985n 0 5.015n {vdd}
+ 5.985n {vdd} 6.015n 0 6.985n 0 7.015n {vdd} 7.985n {vdd} 8.015n 0 8.985n 0 9.015n {vdd}
+ 9.985n {vdd} 10.015n 0 10.985n 0 11.015n {vdd} 11.985n {vdd} 12.015n 0)

.control
save v(vdd) i(vsup)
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

.endc
.end
