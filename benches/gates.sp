* gates bench: charge a bit into the driver gates, schematic only (device names)
.include benches/fixture.spice

* DATA: ALTERNATING FROM 3 NS, ONE EDGE A BIT
vdin din_source 0 pwl(0 0 2.985n 0 3.015n {vdd} 3.985n {vdd} 4.015n 0 4.985n 0 5.015n {vdd}
+ 5.985n {vdd} 6.015n 0 6.985n 0 7.015n {vdd} 7.985n {vdd} 8.015n 0 8.985n 0 9.015n {vdd}
+ 9.985n {vdd} 10.015n 0 10.985n 0 11.015n {vdd} 11.985n {vdd} 12.015n 0)

.control
* pull-up current of the last stage before each driver gate, with that stage's own crowbar
save @n.xlink.xtx.xcore.xgate.xmpgm.nsg13_lv_pmos[ids] @n.xlink.xtx.xcore.xgate.xmpga.nsg13_lv_pmos[ids]
save @n.xlink.xtx.xcore.xgate.xmpgf.nsg13_lv_pmos[ids] @n.xlink.xtx.xcore.xgate.xmpgu.nsg13_lv_pmos[ids]
tran 1p 12.5n 0 5p

* SIX WHOLE BITS IN STEADY STATE
let gate_current = @n.xlink.xtx.xcore.xgate.xmpgm.nsg13_lv_pmos[ids]
meas tran gm_charge integ gate_current from=5.5n to=11.5n
let gate_current = @n.xlink.xtx.xcore.xgate.xmpga.nsg13_lv_pmos[ids]
meas tran ga_charge integ gate_current from=5.5n to=11.5n
let gate_current = @n.xlink.xtx.xcore.xgate.xmpgf.nsg13_lv_pmos[ids]
meas tran gf_charge integ gate_current from=5.5n to=11.5n
let gate_current = @n.xlink.xtx.xcore.xgate.xmpgu.nsg13_lv_pmos[ids]
meas tran gu_charge integ gate_current from=5.5n to=11.5n
let q_gm_fc = gm_charge / 6 * 1e15
let q_ga_fc = ga_charge / 6 * 1e15
let q_gf_fc = gf_charge / 6 * 1e15
let q_gu_fc = gu_charge / 6 * 1e15
echo "q_gm_fc = $&q_gm_fc"
echo "q_ga_fc = $&q_ga_fc"
echo "q_gf_fc = $&q_gf_fc"
echo "q_gu_fc = $&q_gu_fc"
.endc
.end
