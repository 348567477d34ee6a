receive latch offset through R_match and R_damp, one mismatch sample
* inp - inn ramps from -24 mV to +24 mV over 120 clocks; q is read late in each cycle.
* The offset is the ramp midway between the last 0 decision and the first 1.
.include spice/coil_pair.spice
.include spice/rx_top.spice
.param vcm_frac=0.8
vdd vdd_rx 0 {vdd_rx}
vcm vcm 0 {vcm_frac*vdd_rx}
* vth = vcm - (inp - inn); the ramp starts at the first clock edge, 1 ns
vth vth 0 pwl(0 {vcm_frac*vdd_rx+0.024} 1n {vcm_frac*vdd_rx+0.024} 121n {vcm_frac*vdd_rx-0.024})
vclk clks 0 pulse(0 {vdd_rx} 1n 30p 30p 470p 1n)
rclk clks clk 50
vrst rst 0 {vdd_rx}
* receive coil, transmit side open
xcoil 0 txb inp vcm coil_pair
rtx txb 0 1g
xrx inp vcm vth clk rst dout vdd_rx 0 rx_top
* precharged latch, clock low, q = 0
.ic v(xrx.xlatch.on)={vdd_rx} v(xrx.xlatch.op)={vdd_rx} v(xrx.xlatch.dn)={vdd_rx} v(xrx.xlatch.dp)={vdd_rx}
.ic v(xrx.q)=0 v(xrx.xlatch.qb)={vdd_rx}
.options method=gear reltol=1e-4
.tran 10p 122n
.control
save v(xrx.q) v(vdd_rx)
run
let vhalf = v(vdd_rx)[0] / 2
let kfirst = -1
let klast = -1
let k = 0
* decision k: the clock edge at 1 ns + k ns, ramp value -24 mV + 0.4 mV k
repeat 120
  let ts = 1.9e-9 + k * 1e-9
  meas tran qk find v(xrx.q) at=$&ts
  if qk gt vhalf
    if kfirst lt 0
      let kfirst = k
    end
  else
    let klast = k
  end
  let k = k + 1
end
* the threshold: the midpoint between the last 0 and the first 1, both inside the ramp and within
* four decisions of each other; the band where decisions still alternate is printed beside it
let kmid = (kfirst + klast + 1) / 2
let offset_mv = -24 + 0.4 * (kmid - 0.5)
let band_mv = 0.4 * abs(klast + 1 - kfirst)
print band_mv
if kfirst ge 4
  if klast le 115
    if abs(klast + 1 - kfirst) le 4
      print offset_mv
    end
  end
end
.endc
.end
