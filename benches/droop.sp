* droop bench: how fast the two auxiliary legs follow supply steps through their thresholds, data
* running. Above V_lo the ratioed pulse pr fires with every edge and sets tx_xorbuf's pr_seen latch,
* which blocks ga (lower leg); above V_hi prh does the same for gu (upper leg). Below each threshold
* every main pulse pc must clear its latch again. One transient, data alternating at 1 Gb/s (a pulse
* a ns), supply steps of 2 ns in sequence, each followed by a 12 ns plateau:
*   0-4 ns      1.20 V, din idle: the detectors' supply current
*   4-6, 16-18  to 1.32 V, then to 1.29 V (not scored)
*   30-32       1.29 -> 1.19 V, gu on (small step through V_hi)
*   44-46       1.19 -> 1.29 V, gu off (small step through V_hi)
*   58-60       1.29 -> 1.17 V, gu on
*   72-74       1.17 -> 1.07 V, ga on (small step through V_lo)
*   86-88       1.07 -> 1.17 V, ga off (small step through V_lo)
*   100-102     1.17 -> 1.00 V, ga on
*   114-116     full step up, 1.00 -> 1.32 V, ga and gu off
*   128-130     full step down, 1.32 -> 1.00 V, ga and gu on, then 30 ns at 1.00 V (aux_missed)
* The small steps are 100 mV centred on each threshold: V_lo sits at 1.09 to 1.13 V over the corners
* (the rising threshold about 16 mV higher), V_hi at 1.20 to 1.255 V, so each step passes both of
* its thresholds by 13 mV or more. Each step's figure is the time from the supply crossing the threshold
* of the gate it scores (ga against V_lo, gu against V_hi) to the last pulse with that gate in the
* wrong state. The bench does not know the thresholds, so it takes the earliest crossing the rows
* allow: a falling supply crosses a threshold no sooner than it passes the top of that threshold's
* windows (1.15 V for V_lo, 1.27 V for V_hi), a rising one no sooner than it passes their bottom
* (1.08 and 1.20 V). The figures are therefore upper bounds. A figure equal to the time left in its
* plateau means that the gate never settled there.
.include spice/tx_top.spice
.include spice/coil_pair.spice
.include benches/common.spice

* SUPPLY
vsup vdd 0 pwl(0 1.20 4n 1.20 6n 1.32 16n 1.32 18n 1.29 30n 1.29 32n 1.19 44n 1.19 46n 1.29
+ 58n 1.29 60n 1.17 72n 1.17 74n 1.07 86n 1.07 88n 1.17 100n 1.17 102n 1.00 114n 1.00 116n 1.32
+ 128n 1.32 130n 1.00 160n 1.00)

* straps and data follow the transmitter's own rail; the first data edge at 4.985 ns
bstrap1 t1 0 v = {trim_t1} * v(vdd)
bstrap0 t0 0 v = {trim_t0} * v(vdd)
bauxen aux_en 0 v = v(vdd)
vpattern pattern 0 pulse(0 1 4.985n 30p 30p 0.97n 2n)
bdin din_source 0 v = v(pattern) * v(vdd)
rdin din_source din 50

* the transmitter and its coil; the receive coil damped as on the receiving die
xtx din t1 t0 aux_en coil vdd 0 tx_top
xcoil vdd coil rx_a 0 coil_pair
xrdamp rx_a 0 0 rppd w=2u l=0.6u b=0 m=1

.control
save v(vdd) v(xtx.xcore.ga) v(xtx.xcore.gu) v(xtx.xcore.pr) v(xtx.xcore.prh) v(xtx.xcore.pc) i(vsup)
tran 1p 160n 0 5p

* DETECTOR CURRENT: the transmitter's supply current at 1.20 V before the first data edge. The
* logic and the driver are static then, so this is tx_pgr's two detectors plus the leakage of the
* rest (0.01 uA at typical, 0.7 uA at fast_hot, schematic). Only labelled nets can be probed on the
* extracted core, so tx_pgr has no tap.
let q_idle = 0
meas tran q_idle integ i(vsup) from=1n to=4n
let detector_ua = -q_idle / 3n * 1e6

* pr must have fired above V_lo and prh above V_hi, or nothing set the latches for the steps down
let pr_high = 0
let prh_high = 0
meas tran pr_high max v(xtx.xcore.pr) from=4n to=72n
meas tran prh_high max v(xtx.xcore.prh) from=4n to=30n
if pr_high < 0.6 or prh_high < 0.6
  echo "droop: pr or prh never fired above its threshold, so its latch was never set"
  quit 1
end

* STEPS: ramp start (ns), start and end supply, plateau end (ns), 1 where the gate must fire, the
* gate (0 ga, 1 gu)
compose s_start values 30 44 58 72 86 100 114 114 128 128
compose s_from values 1.29 1.19 1.29 1.17 1.07 1.17 1.00 1.00 1.32 1.32
compose s_to values 1.19 1.29 1.17 1.07 1.17 1.00 1.32 1.32 1.00 1.00
compose s_end values 44 58 72 86 100 114 128 128 158 158
compose s_fire values 1 0 1 1 0 1 0 0 1 1
compose s_gate values 1 1 1 0 0 0 0 1 0 1
* the earliest crossings the rows allow: top and bottom of each threshold's corner window
compose w_top values 1.15 1.27
compose w_bot values 1.08 1.20
let s_ns = vector(10)
let unsettled = vector(2) * 0
let i = 0
while i < 10
  let g = s_gate[i]
  let vf = s_from[i]
  let vt = s_to[i]
  let t0 = s_start[i]
  if s_fire[i] = 1 and vf > w_top[g]
    let t0 = s_start[i] + 2 * (vf - w_top[g]) / (vf - vt)
  end
  if s_fire[i] = 0 and vf < w_bot[g]
    let t0 = s_start[i] + 2 * (w_bot[g] - vf) / (vt - vf)
  end
  let last = -1
  let k = ceil(t0)
  while k < s_end[i]
    let from = (k - 0.1) * 1n
    let to = (k + 0.8) * 1n
    let g_peak = -1
    if g = 0
      meas tran g_peak max v(xtx.xcore.ga) from=$&from to=$&to
    else
      meas tran g_peak max v(xtx.xcore.gu) from=$&from to=$&to
    end
    let wrong = 0
    if s_fire[i] = 1 and g_peak < 0.5
      let wrong = 1
    end
    if s_fire[i] = 0 and g_peak >= 0.5
      let wrong = 1
    end
    if wrong = 1
      * the pulse's time: pc rising in its bit, else the data edge
      let half = 0.5 * vf
      let pc_at = -1
      meas tran pc_at when v(xtx.xcore.pc)=$&half rise=1 from=$&from to=$&to
      let last = k - 0.015
      if pc_at > 0
        let last = pc_at * 1e9
      end
    end
    let k = k + 1
  end
  if last < 0
    let s_ns[i] = 0
  else
    let s_ns[i] = last - t0
  end
  * a step that starts from a plateau where its gate never settled is not scored: it counts as
  * never settled
  if unsettled[g] = 1
    let s_ns[i] = s_end[i] - t0
  end
  let unsettled[g] = 0
  if last > s_end[i] - 1.2
    let unsettled[g] = 1
  end
  let i = i + 1
end
let hi_small_down = s_ns[0]
let hi_small_up = s_ns[1]
let hi_mid_down = s_ns[2]
let lo_small_down = s_ns[3]
let lo_small_up = s_ns[4]
let lo_mid_down = s_ns[5]
let full_up_ga = s_ns[6]
let full_up_gu = s_ns[7]
let full_down_ga = s_ns[8]
let full_down_gu = s_ns[9]
* each row takes the worst step of its direction over both gates
let aux_step_down_ns = 0
let aux_step_up_ns = 0
let i = 0
while i < 10
  if s_fire[i] = 1 and s_ns[i] > aux_step_down_ns
    let aux_step_down_ns = s_ns[i]
  end
  if s_fire[i] = 0 and s_ns[i] > aux_step_up_ns
    let aux_step_up_ns = s_ns[i]
  end
  let i = i + 1
end

* RETURN OF THE LOWER AUXILIARY GATE AFTER THE FULL STEP DOWN ENDS AT 130 NS
let ga_back = -1
meas tran ga_back when v(xtx.xcore.ga)=0.5 rise=1 from=130n
if ga_back < 0
  let aux_return_ns = 30
else
  let aux_return_ns = (ga_back - 130n) * 1e9
end

* THE LAST FOUR EDGES, 24 TO 27 NS AFTER THAT STEP: A PULSE IS MISSED WHERE EITHER AUXILIARY GATE
* STAYS LOW IN ITS BIT
let missed = 0
foreach edge 154 155 156 157
  let from = $edge * 1n - 0.1n
  let to = $edge * 1n + 0.8n
  let ga_peak = -1
  let gu_peak = -1
  meas tran ga_peak max v(xtx.xcore.ga) from=$&from to=$&to
  meas tran gu_peak max v(xtx.xcore.gu) from=$&from to=$&to
  if ga_peak < 0.5 or gu_peak < 0.5
    let missed = missed + 1
  end
end
let pr_high_v = pr_high
let prh_high_v = prh_high
echo "pr_high_v = $&pr_high_v"
echo "prh_high_v = $&prh_high_v"
echo "detector_ua = $&detector_ua"
echo "aux_hi_small_down_ns = $&hi_small_down"
echo "aux_hi_small_up_ns = $&hi_small_up"
echo "aux_hi_mid_down_ns = $&hi_mid_down"
echo "aux_lo_small_down_ns = $&lo_small_down"
echo "aux_lo_small_up_ns = $&lo_small_up"
echo "aux_lo_mid_down_ns = $&lo_mid_down"
echo "aux_full_up_ga_ns = $&full_up_ga"
echo "aux_full_up_gu_ns = $&full_up_gu"
echo "aux_full_down_ga_ns = $&full_down_ga"
echo "aux_full_down_gu_ns = $&full_down_gu"
echo "aux_step_down_ns = $&aux_step_down_ns"
echo "aux_step_up_ns = $&aux_step_up_ns"
echo "aux_return_ns = $&aux_return_ns"
echo "aux_missed = $&missed"
.endc
.end
