* droop bench: the auxiliary leg after a supply droop from 1.32 V to 1.00 V, data running
* At 1.32 V the ratioed pulse pr fires with every edge and sets the pr_seen latch of tx_xorbuf, which
* blocks the auxiliary gate; below V_aux each main pulse pc must clear it again. The bench counts the
* last pulses at 1.00 V where the auxiliary gate ga stays low, and the time it takes to come back.
.include spice/tx_top.spice
.include spice/coil_pair.spice
.include benches/common.spice

* SUPPLY: 1.32 V FOR FOUR EDGES, DOWN TO 1.00 V OVER 2 NS, THEN HELD
.param v_high = 1.32
.param v_low = 1.00
vsup vdd 0 pwl(0 {v_high} 4.5n {v_high} 6.5n {v_low} 100n {v_low})

* straps and data follow the transmitter's own rail
bstrap1 t1 0 v = {trim_t1} * v(vdd)
bstrap0 t0 0 v = {trim_t0} * v(vdd)
bauxen aux_en 0 v = v(vdd)
vpattern pattern 0 pulse(0 1 0.985n 30p 30p 0.97n 2n)
bdin din_source 0 v = v(pattern) * v(vdd)
rdin din_source din 50

* the transmitter and its coil; the receive coil damped as on the receiving die
xtx din t1 t0 aux_en coil vdd 0 tx_top
xcoil vdd coil rx_a 0 coil_pair
xrdamp rx_a 0 0 rppd w=2u l=0.6u b=0 m=1

.control
save v(vdd) v(xtx.xcore.ga) v(xtx.xcore.pr)
tran 1p 100n 0 5p

* pr must have fired at 1.32 V, or the droop set nothing to clear
let pr_high = 0
meas tran pr_high max v(xtx.xcore.pr) from=0.9n to=4.5n
if pr_high < 0.66
  echo "droop: pr never fired at 1.32 V, so pr_seen was never set"
  quit 1
end

* RETURN OF THE AUXILIARY GATE AFTER THE DROOP ENDS AT 6.5 NS
let ga_back = -1
meas tran ga_back when v(xtx.xcore.ga)=0.5 rise=1 from=6.5n
if ga_back < 0
  let aux_return_ns = 100
else
  let aux_return_ns = (ga_back - 6.5n) * 1e9
end

* THE LAST FOUR EDGES: AUXILIARY GATE IN EACH BIT
let missed = 0
foreach edge 95 96 97 98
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
echo "aux_return_ns = $&aux_return_ns"
echo "aux_missed = $&missed"
.endc
.end
