receive latch offset through R_match and R_damp, one mismatch sample
* inp - inn ramps across the threshold, one decision a clock; q is read late in each cycle. A coarse
* ramp of 4 mV a clock finds the threshold within 2 mV, a fine one of 0.4 mV a clock over 5 mV either
* side of it measures it. The offset is the ramp midway between the last 0 decision and the first 1.
* The coarse threshold is an even number of mV, so the fine ramp's steps fall on odd multiples of
* 0.2 mV and the offset on multiples of 0.4 mV.
.include spice/coil_pair.spice
.include spice/rx_top.spice
.param vcm_frac=0.8
.param ramp_from=-0.024 ramp_to=0.024 ramp_clocks=12
vdd vdd_rx 0 {vdd_rx}
vcm vcm 0 {vcm_frac*vdd_rx}
* vth = vcm - (inp - inn); the ramp starts at the first clock edge, 1 ns
vth vth 0 pwl(0 {vcm_frac*vdd_rx-ramp_from} 1n {vcm_frac*vdd_rx-ramp_from}
+ {1n+ramp_clocks*1n} {vcm_frac*vdd_rx-ramp_to})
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
.control
save v(xrx.q) v(vdd_rx)
set bad = 0
set from = -24
set step = 4
set clocks = 12
foreach pass 1 2
  let stop = ($clocks + 2) * 1n
  tran 10p $&stop
  let vhalf = v(vdd_rx)[0] / 2
  let kfirst = -1
  let klast = -1
  let k = 0
  let decisions = $clocks
  * decision k: the clock edge at 1 ns + k ns, ramp value from + step k
  while k lt decisions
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
  let kmid = (kfirst + klast + 1) / 2
  let threshold = $from + $step * (kmid - 0.5)
  * the threshold must lie inside the ramp, clear of its ends
  if kfirst lt 2 or klast gt decisions - 3
    echo "offset: ramp $pass does not cross the threshold"
    set bad = 1
  end

  * fine ramp: 25 clocks of 0.4 mV around the coarse threshold
  if $pass = 1
    let from_next = threshold - 5
    set from = $&from_next
    set step = 0.4
    set clocks = 25
    let from_volts = from_next * 1e-3
    let to_volts = (threshold + 5) * 1e-3
    alterparam ramp_from = $&from_volts
    alterparam ramp_to = $&to_volts
    alterparam ramp_clocks = 25
    reset
  end
end

* the first 1 and the last 0 within four fine decisions of each other
let band_mv = 0.4 * abs(klast + 1 - kfirst)
print band_mv
if $bad = 0
  if abs(klast + 1 - kfirst) le 4
    let offset_mv = threshold
    print offset_mv
  else
    echo "offset: decisions alternate over $&band_mv mV"
  end
end
.endc
.end
