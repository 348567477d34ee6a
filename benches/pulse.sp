* pulse bench: received peak, coil current, drain overshoot, residual and main pulse width
.include benches/fixture.spice

* DATA: AN 8-BIT ALTERNATING BURST FROM 3 NS, THEN A 7-BIT RUN
vdin din_source 0 pwl(0 0 2.985n 0 3.015n {vdd} 3.985n {vdd} 4.015n 0 4.985n 0 5.015n {vdd}
+ 5.985n {vdd} 6.015n 0 6.985n 0 7.015n {vdd} 7.985n {vdd} 8.015n 0 8.985n 0 9.015n {vdd}
+ 9.985n {vdd} 10.015n 0)

.control
save v(vdd) v(vcm) v(xlink.inp) v(xlink.coil) v(xlink.xtx.xcore.gm) v(xlink.xtx.xcore.ga)
+ v(xlink.xtx.xcore.gu) v(xlink.xtx.xcore.gf) i(l.xlink.xcoil.ltx)
tran 1p 15n 0 5p
let received = v(xlink.inp) - v(vcm)
let over = v(xlink.coil) - v(vdd)
let coil_current = i(l.xlink.xcoil.ltx)
wrdata pulse_waves.txt received coil_current
let half = 0.5 * v(vdd)[1]

* PER PULSE: PEAKS WHILE GM IS HIGH, AND THE OTHER GATES' EDGES AROUND GM'S
* outside: how far the auxiliary gates' edges (ga, lower leg; gu, upper leg) lie outside gm's (rise
* before, fall after), the worst of both; early: how long before the last NMOS gate falls the
* flyback gate gf falls
let rx_peak = 1
let coil_peak = 1
let outside = -1e-9
let early = -1e-9
let aux_pulses = 0
foreach pulse 1 2 3 4 5 6 7 8
  let gm_rise = -1
  let gm_fall = -1
  meas tran gm_rise when v(xlink.xtx.xcore.gm)=$&half rise=$pulse
  meas tran gm_fall when v(xlink.xtx.xcore.gm)=$&half fall=$pulse
  if gm_rise < 0
    echo "gm pulse $pulse is missing"
    quit 1
  end
  if gm_fall < gm_rise
    echo "gm pulse $pulse has no falling edge"
    quit 1
  end
  let peak = -1
  meas tran peak max received from=$&gm_rise to=$&gm_fall
  let current_to = gm_rise + 0.5n
  let current = -1
  meas tran current max coil_current from=$&gm_rise to=$&current_to
  if peak < rx_peak
    let rx_peak = peak
  end
  if current < coil_peak
    let coil_peak = current
  end
  if $pulse = 4
    let width = gm_fall - gm_rise
  end

  let window_from = gm_rise - 0.3n
  let window_to = gm_fall + 0.3n
  let last_off = gm_fall
  foreach aux ga gu
    let aux_top = -1
    meas tran aux_top max v(xlink.xtx.xcore.$aux) from=$&window_from to=$&window_to
    if aux_top > half
      let aux_rise = -1
      meas tran aux_rise when v(xlink.xtx.xcore.$aux)=$&half rise=1 from=$&window_from to=$&window_to
      let aux_fall = -1
      meas tran aux_fall when v(xlink.xtx.xcore.$aux)=$&half fall=1 from=$&aux_rise
      if aux_fall < aux_rise
        echo "$aux pulse at gm pulse $pulse has no falling edge"
        quit 1
      end
      let aux_pulses = aux_pulses + 1
      let lead = gm_rise - aux_rise
      let lag = aux_fall - gm_fall
      if lead > outside
        let outside = lead
      end
      if lag > outside
        let outside = lag
      end
      if aux_fall > last_off
        let last_off = aux_fall
      end
    end
  end
  let gf_fall = -1
  meas tran gf_fall when v(xlink.xtx.xcore.gf)=$&half fall=1 from=$&gm_rise
  if gf_fall < gm_rise
    echo "gf does not fall after gm pulse $pulse"
    quit 1
  end
  if last_off - gf_fall > early
    let early = last_off - gf_fall
  end
end

* RESIDUAL AT THE NEXT SAMPLING INSTANTS AFTER THE LAST PULSE
* sampled a whole number of bits after the middle of the last main pulse
let resid = 0
foreach bit 1 2 3
  let instant = (gm_rise + gm_fall) / 2 + $bit * 1n
  let sample = 0
  meas tran sample find received at=$&instant
  if abs(sample) > resid
    let resid = abs(sample)
  end
end

* DRAIN ABOVE THE SUPPLY
let drain_over = -1
meas tran drain_over max over from=2.5n to=15n

let rx_peak_mv = rx_peak * 1000
let coil_ipeak_ma = coil_peak * 1000
let drain_over_mv = drain_over * 1000
let resid_mv = resid * 1000
let tp_ps = width * 1e12
let flyback_early_ps = early * 1e12
* with no auxiliary pulse (above the threshold supplies) no gate lies outside gm
if aux_pulses > 0
  let aux_gate_outside_ps = outside * 1e12
else
  let aux_gate_outside_ps = 0
  echo "no auxiliary gate pulse in the burst: nothing outside gm"
end
echo "rx_peak_mv = $&rx_peak_mv"
echo "coil_ipeak_ma = $&coil_ipeak_ma"
echo "drain_over_mv = $&drain_over_mv"
echo "resid_mv = $&resid_mv"
echo "tp_ps = $&tp_ps"
echo "aux_pulses = $&aux_pulses"
echo "aux_gate_outside_ps = $&aux_gate_outside_ps"
echo "flyback_early_ps = $&flyback_early_ps"
.endc
.end
