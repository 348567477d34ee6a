* droop bench: how fast the auxiliary leg follows supply steps through V_aux, data running
* At 1.32 V the ratioed pulse pr fires with every edge and sets the pr_seen latch of tx_xorbuf, which
* blocks the auxiliary gate; below V_aux each main pulse pc must clear it again. One transient, data
* alternating at 1 Gb/s (a pulse a ns), supply steps of 2 ns in sequence:
*   0-4 ns      1.20 V, din idle: the detector's supply current
*   14-16 ns    small step down, 1.19 -> 1.09 V        28-30 ns   small step up, 1.09 -> 1.19 V
*   42-44 ns    step down, 1.19 -> 1.00 V              56-58 ns   full step up, 1.00 -> 1.32 V
*   70-72 ns    full step down, 1.32 -> 1.00 V, then 90 ns at 1.00 V (aux_missed, aux_return_ns)
* The small steps span 1.09 to 1.19 V: V_aux, the falling threshold as the vaux bench finds it, sits
* at 1.11 to 1.16 V wherever it meets the vaux rows, and the rising threshold about 15 mV higher, so
* each small step passes its threshold by 17 mV or more. Each step's figure is the time from the supply crossing V_aux to the last pulse with the
* wrong leg state (ga fired when it should not, or not when it should). The bench does not know
* V_aux, so it takes the earliest crossing the rows allow: a falling supply crosses V_aux no sooner
* than it passes 1.21 V (the top of the corners' window), a rising one no sooner than it passes
* 1.10 V (the bottom of the typical window). The figures are therefore upper bounds.
* A figure equal to the time left in its plateau means that the leg never settled there.
.include spice/tx_top.spice
.include spice/coil_pair.spice
.include benches/common.spice

* SUPPLY
vsup vdd 0 pwl(0 1.20 4n 1.20 5n 1.19 14n 1.19 16n 1.09 28n 1.09 30n 1.19 42n 1.19 44n 1.00
+ 56n 1.00 58n 1.32 70n 1.32 72n 1.00 162n 1.00)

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
save v(vdd) v(xtx.xcore.ga) v(xtx.xcore.pr) v(xtx.xcore.pc) i(vsup)
tran 1p 162n 0 5p

* DETECTOR CURRENT: the transmitter's supply current at 1.20 V before the first data edge. The
* logic and the driver are static then, so this is tx_pgr's detector plus the leakage of the rest:
* 0.01 uA at typical, 0.7 uA at fast_hot, against 18.6 and 20.8 uA for tx_pgr (schematic, each on
* its own supply). Only labelled nets can be probed on the extracted core, so tx_pgr has no tap.
let q_idle = 0
meas tran q_idle integ i(vsup) from=1n to=4n
let detector_ua = -q_idle / 3n * 1e6

* pr must have fired above V_aux, or nothing set pr_seen for the steps down to clear
let pr_high = 0
meas tran pr_high max v(xtx.xcore.pr) from=4n to=70n
if pr_high < 0.6
  echo "droop: pr never fired above V_aux, so pr_seen was never set"
  quit 1
end

* STEPS: ramp start (ns), start and end supply, plateau end (ns), 1 where the leg must fire; each
* row takes the worst step of its direction
compose s_start values 14 28 42 56 70
compose s_from values 1.19 1.09 1.19 1.00 1.32
compose s_to values 1.09 1.19 1.00 1.32 1.00
compose s_end values 28 42 56 70 162
compose s_fire values 1 0 1 0 1
let s_ns = vector(5)
let i = 0
let unsettled = 0
while i < 5
  let vf = s_from[i]
  let vt = s_to[i]
  * earliest crossing of V_aux the rows allow
  let t0 = s_start[i]
  if s_fire[i] = 1 and vf > 1.21
    let t0 = s_start[i] + 2 * (vf - 1.21) / (vf - vt)
  end
  if s_fire[i] = 0 and vf < 1.10
    let t0 = s_start[i] + 2 * (1.10 - vf) / (vt - vf)
  end
  let last = -1
  let k = ceil(t0)
  while k < s_end[i]
    let from = (k - 0.1) * 1n
    let to = (k + 0.8) * 1n
    let ga_peak = -1
    meas tran ga_peak max v(xtx.xcore.ga) from=$&from to=$&to
    let wrong = 0
    if s_fire[i] = 1 and ga_peak < 0.5
      let wrong = 1
    end
    if s_fire[i] = 0 and ga_peak >= 0.5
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
  * a step that starts from an unsettled plateau is not scored: it counts as never settled
  if unsettled = 1
    let s_ns[i] = s_end[i] - t0
  end
  let unsettled = 0
  if last > s_end[i] - 1.2
    let unsettled = 1
  end
  let i = i + 1
end
let small_down = s_ns[0]
let small_up = s_ns[1]
let mid_down = s_ns[2]
let full_up = s_ns[3]
let full_down = s_ns[4]
* each row takes the worse step of its direction
let aux_step_down_ns = small_down
if mid_down > aux_step_down_ns
  let aux_step_down_ns = mid_down
end
if full_down > aux_step_down_ns
  let aux_step_down_ns = full_down
end
let aux_step_up_ns = small_up
if full_up > small_up
  let aux_step_up_ns = full_up
end

* RETURN OF THE AUXILIARY GATE AFTER THE FULL STEP DOWN ENDS AT 72 NS
let ga_back = -1
meas tran ga_back when v(xtx.xcore.ga)=0.5 rise=1 from=72n
if ga_back < 0
  let aux_return_ns = 90
else
  let aux_return_ns = (ga_back - 72n) * 1e9
end

* THE LAST FOUR EDGES, 86 TO 89 NS AFTER THAT STEP: AUXILIARY GATE IN EACH BIT
let missed = 0
foreach edge 158 159 160 161
  let from = $edge * 1n - 0.1n
  let to = $edge * 1n + 0.8n
  let ga_peak = -1
  meas tran ga_peak max v(xtx.xcore.ga) from=$&from to=$&to
  if ga_peak < 0.5
    let missed = missed + 1
  end
end
let pr_high_v = pr_high
echo "pr_high_v = $&pr_high_v"
echo "detector_ua = $&detector_ua"
echo "aux_small_down_ns = $&small_down"
echo "aux_small_up_ns = $&small_up"
echo "aux_mid_down_ns = $&mid_down"
echo "aux_full_down_ns = $&full_down"
echo "aux_full_up_ns = $&full_up"
echo "aux_step_down_ns = $&aux_step_down_ns"
echo "aux_step_up_ns = $&aux_step_up_ns"
echo "aux_return_ns = $&aux_return_ns"
echo "aux_missed = $&missed"
.endc
.end
