# lakestack-coiltx datasheet

lakestack-coiltx carries 1 Gb/s of NRZ data from a logic die to the die stacked above it through a
pair of coupled on-chip coils, in IHP SG13G2 with 1.2 V sg13_lv devices. The transmitter fires one
pulse of coil current at every data edge. The receiver senses the induced voltage with a clocked
StrongARM latch behind a resistor-loaded preamplifier, and a toggle flip-flop turns the pulses back
into NRZ data.

The transmitter's driver has three NMOS legs. The main leg fires on every pulse and is sized for the
top of the supply range. The upper auxiliary leg fires only while tx_pgr's upper ratioed pulse (prh)
has died, below a supply V_hi of about 1.25 V, and the lower auxiliary leg while its lower pulse (pr)
has died, below V_lo, about 1.13 V (typical). Both thresholds are taps of one divider of equal
resistor units. We use this to hold the transmit energy per bit within a ratio of 1.13 to 1.30 over
1.00 to 1.32 V (energy bench, five corners, extracted), where the main leg alone spreads by 1.55 to
1.75.

## Figures and views

Every figure below names the run that made it and the view it was judged on:
- **extracted**: tx_core (tx_pgc, tx_pgr, tx_xorbuf, tx_drv) as Magic extracts it from its layout,
  with wiring capacitance and parallel fingers merged (`make layout`). tx_edge and the receiver are
  simulated from their schematics with wire-load estimates, and the coils are a lumped model. All
  link, energy and pulse figures are on this view.
- **schematic**: a block simulated from its xschem schematic alone.
- **model**: the real-number SystemVerilog model (model/coiltx_model.sv), whose tables come from
  block runs of the extracted view at the same corner.

Corners: typical (tt, 1.2 V, 27 C), slow (ss, 1.0 V, 100 C), slow_cold (ss, 1.0 V, 0 C), fast (ff,
1.32 V, 0 C), fast_hot (ff, 1.32 V, 100 C). The slow corners take the wcs resistor, capacitor and HBT
libraries, the fast ones bcs. Rows marked with a supply run at both supply ends at every corner.

## Pins

| pin | block | direction | description |
|---|---|---|---|
| din | tx_top | in | NRZ data, idles at 0 before the first edge |
| t1 t0 | tx_top | in | static pulse-width trim, strapped to vdd or vss; 01 is the default, 00 the narrowest, 11 the widest |
| aux_en | tx_top | in | high enables both auxiliary legs; low gives the conventional driver, the main leg alone |
| coil | tx_top | inout | transmit coil, its other end at vdd |
| vdd, vss | tx_top | supply | transmitter supply, 1.00 to 1.32 V |
| inp, vcm | rx_top | inout | receive coil ends; vcm is the common mode, 0.8 vdd_rx |
| vth | rx_top | in | threshold, vcm + 20 mV |
| clk | rx_top | in | receive clock; its rising edge samples the pulse (see the receive clock below) |
| rst | rx_top | in | high clears dout; hold it for at least two clocks with the clock running |
| dout | rx_top | out | NRZ data, valid from the second rising clock after the sampling edge |
| vdd_rx | rx_top | supply | receiver supply, the corner's supply |

## Operating conditions

| condition | value |
|---|---|
| transmitter supply | 1.00 to 1.32 V, droop included |
| receiver supply | 1.0 to 1.32 V (the corner's) |
| junction temperature | 0 to 100 C |
| data rate | 1 Gb/s |
| data source | 50 ohm, 30 ps edges, swinging to the transmitter supply |
| coils | 4 nH each with Q = 3 at 1 GHz, coupling 0.2, outside the drawn core |
| start-up | din at 0, clock low with the latch precharged, rst high for at least two clocks with the clock running, first data edge at least two clocks after rst falls; after a power-up from zero the auxiliary legs need longer (Known limitations) |

## Results

The table is written by `make datasheet` from the last `signoff run` of signoff/coiltx.toml and
signoff/tx_core.toml (build/signoff/NAME/spec/values.csv); the one below comes from the clean-clone
CI run at commit 01eddc4. A row with a supply in its "worst at"
column ran at both supply ends; the view column names the netlists of the worst run.

<!-- results: written by make datasheet (scripts/datasheet.tcl) from the last signoff run -->
| row | limit | result | worst at | view | bench |
|---|---|---|---|---|---|
| rx_peak_above_vaux | at least 40 mV | 47.59 to 51.3 mV | slow | extracted tx_core | near_vaux |
| rx_peak_below_vaux | at least 40 mV | 65.32 to 80.68 mV | slow | extracted tx_core | near_vaux |
| link_errors_above_vaux | at most 0 | 0 | typical | extracted tx_core | near_vaux |
| link_errors_below_vaux | at most 0 | 0 | typical | extracted tx_core | near_vaux |
| v_lo_crossings | at least 1.04 V, at most 1.16 V | 1.067 to 1.153 V | slow | extracted tx_core | crossings |
| v_hi_crossings | at least 1.18 V, at most 1.28 V | 1.18 to 1.278 V | fast | extracted tx_core | crossings |
| drain_overshoot_crossings | at most 200 mV | 84.66 to 101.1 mV | slow_cold | extracted tx_core | crossings |
| rx_peak_crossings | at least 40 mV | 55.47 to 80.02 mV | slow | extracted tx_core | crossings |
| coil_ipeak_crossings | at least 5 mA | 8.257 to 9.309 mA | fast_hot | extracted tx_core | crossings |
| energy_ratio_crossings | at most 1.6 | 1.156 to 1.302 | fast_hot | extracted tx_core | crossings |
| extra_pulses | at most 0 | 0 | typical | extracted tx_core | energy |
| extra_pulses_trim | at most 0 | 0 | typical trim=0 | extracted tx_core | energy |
| energy_ratio_trim | at most 1.6 | 1.118 to 1.435 | fast_hot trim=0 | extracted tx_core | energy |
| aux_after_droop | at most 0 | 0 | typical | extracted tx_core | droop |
| aux_after_droop_trim | at most 0 | 0 | typical trim=0 | extracted tx_core | droop |
| aux_gate_outside_ps | at most 0 ps | -12.16 to 0 ps | typical vdd=1.32 | extracted tx_core | pulse |
| flyback_early_ps | at most 0 ps | -8.377 to -1.261 ps | slow vdd=1.32 | extracted tx_core | pulse |
| aux_step_down_ns | at most 5 ns | 13.76 ns | typical | extracted tx_core | droop |
| aux_step_up_ns | at most 5 ns | 13.21 to 13.8 ns | slow | extracted tx_core | droop |
| aux_step_down_ns_trim | at most 5 ns | 13.76 ns | typical trim=0 | extracted tx_core | droop |
| aux_step_up_ns_trim | at most 5 ns | 13.21 to 13.8 ns | slow trim=0 | extracted tx_core | droop |
| detector_current | at most 40 uA | 33.3 uA | typical | extracted tx_core | droop |
| v_lo_typical | at least 1.11 V, at most 1.15 V | 1.133 V | typical | extracted tx_core | vaux |
| v_lo_corners | at least 1.08 V, at most 1.14 V | 1.087 to 1.133 V | typical | extracted tx_core | vaux |
| v_lo_mismatch_high | at most 1.16 V (3sigma of 20 samples) | mean - 3 sigma to mean + 3 sigma: 1.111 to 1.151 V | typical, 3sigma of 20 samples | extracted tx_core | vaux |
| v_lo_mismatch_low | at least 1.04 V (3sigma of 20 samples) | mean - 3 sigma to mean + 3 sigma: 1.111 to 1.151 V | typical, 3sigma of 20 samples | extracted tx_core | vaux |
| v_hi_typical | at least 1.23 V, at most 1.27 V | 1.255 V | typical | extracted tx_core | vaux |
| v_hi_corners | at least 1.20 V, at most 1.26 V | 1.202 to 1.255 V | slow_cold | extracted tx_core | vaux |
| v_hi_mismatch_low | at least 1.21 V (3sigma of 20 samples) | mean - 3 sigma to mean + 3 sigma: 1.231 to 1.27 V | typical, 3sigma of 20 samples | extracted tx_core | vaux |
| v_hi_mismatch_high | at most 1.28 V (3sigma of 20 samples) | mean - 3 sigma to mean + 3 sigma: 1.231 to 1.27 V | typical, 3sigma of 20 samples | extracted tx_core | vaux |
| latch_offset_low | at least -10 mV (3sigma of 50 samples) | mean - 3 sigma to mean + 3 sigma: -8.238 to 7.838 mV | typical, 3sigma of 50 samples | schematic (receiver) | offset |
| latch_offset_corners | at least -2 mV, at most 2 mV | -0.4 to 0.8 mV | fast_hot | schematic (receiver) | offset |
| tx_power_upper_on | at most 2.0 mW | 1.82 mW | typical | extracted tx_core | power |
| energy_ratio_two_legs | at most 1.25 | 1.129 to 1.303 | fast_hot | extracted tx_core | energy |
| energy_ratio_two_legs_crossings | at most 1.25 | 1.156 to 1.302 | fast_hot | extracted tx_core | crossings |
| pr_cover | at least 15 ps | 43.3 to 70.32 ps | fast | extracted tx_core | vaux |
| model_energy_ratio | at most 1.6 | 1.144 to 1.382 | fast_hot vdd=1.0 | model against transistors | model |
| model_v_lo | at least 1.07 V, at most 1.15 V | 1.085 to 1.135 V | typical vdd=1.0 | model against transistors | model |
| model_v_hi | at least 1.19 V, at most 1.27 V | 1.205 to 1.255 V | typical vdd=1.0 | model against transistors | model |
| model_v_hi_typical | at least 1.22 V, at most 1.28 V | 1.255 V | typical vdd=1.0 | model against transistors | model |
| energy_ratio | at most 1.6 | 1.129 to 1.303 | fast_hot | extracted tx_core | energy |
| energy_ratio_stretch | at most 1.4 (stretch) | 1.129 to 1.303 | fast_hot | extracted tx_core | energy |
| rx_peak | at least 40 mV | 54.39 to 79.29 mV | fast_hot vdd=1.0 | extracted tx_core | pulse |
| coil_ipeak | at least 5 mA | 6.062 to 9.346 mA | fast_hot vdd=1.0 | extracted tx_core | pulse |
| drain_overshoot | at most 200 mV | 79.48 to 99.8 mV | fast_hot vdd=1.32 | extracted tx_core | pulse |
| latch_offset | at most 10 mV (3sigma of 50 samples) | mean - 3 sigma to mean + 3 sigma: -8.238 to 7.838 mV | typical, 3sigma of 50 samples | schematic (receiver) | offset |
| tx_power | at most 2.0 mW | 1.82 mW | typical | extracted tx_core | power |
| model_energy | at most 10 % | 0.079 to 1.482 % | fast_hot vdd=1.0 | model against transistors | model |
| link_errors | at most 0 | 0 | typical vdd=1.0 | extracted tx_core | link |
| link_errors_nominal | at most 0 | 0 | typical | extracted tx_core | link |
| link_2g_errors | at most 0 (stretch) | 0 | typical | extracted tx_core | link2g |
| logic_bench_failures | at most 0 | 0 | typical | model and RTL | rtl |
| logic_reset_unknowns | at most 0 | 0 | typical | model and RTL | rtl |
| flow_violations | at most 0 | 0 | typical | logic, routed | flow |
| flow_setup_slack | at least 0 ns | 0.0668 ns | typical | logic, routed | flow |
| flow_hold_slack | at least 0 ns | 0.1117 ns | typical | logic, routed | flow |
| coil_ipeak | at least 5 mA | 8.585 to 9.695 mA | slow vdd=1.0 | extracted tx_core alone | coil |
<!-- end of results -->

## Layout

![Layout of tx_core](tx_core-layout.png)

The drawn transmitter core is 8009 um2 (68.65 x 116.48 um, tx_core.area_um2 in the sign-off run of
signoff/tx_core.toml), with DRC clean and LVS matched in the same run. Logic rows and the three-leg
driver sit below, then the upper detector's logic row, and above them tx_pgr's two detectors, each
with its matched arrays and resistor bars, the shared divider folded in three rows. The picture is Magic's plot of the GDS (`make layout-png`, layout/png.tcl).

## Energy per bit

![Energy per bit against supply at the five corners](energy-corners.png)

Energy bench, five corners, extracted view (clean-clone `.ci/run` at b2bf24d): the transmitter's
supply energy over four alternating bits at each 40 mV step, with the auxiliary legs enabled (solid)
and aux_en low (dashed). Circles mark the steps where both auxiliary legs fire, squares those where
the upper leg fires alone, and plain steps the main leg alone. Each leg lifts the low-supply end of
its segment towards the top of the range; above V_hi, where no auxiliary gate rises, one run gives
both curves.

![Energy per bit of a conventional driver with both legs at every supply](energy-conventional.png)

energy_both and energy benches, typical, schematic view: every leg firing on every pulse at every
supply (a driver sized for 1.0 V) against the design. Note that the schematic view draws much less
energy than the extracted one (0.94 against 1.71 pJ at 1.0 V, typical) and its auxiliary legs add
little, because the pulse generator's width delay is set with its wire in place; the curves compare
within this plot only.

## Received pulse

![Received pulse and coil current at slow, 1.0 V](pulse-slow.png)

Pulse bench, slow corner, 1.0 V, extracted view: the voltage across the receive coil (inp - vcm)
and the transmit coil current over the first alternating pulses, with the 20 mV threshold.

## Receive clock

The receive clock must sample each pulse within its window, centred a transmit latency after the
data edge. The latency moves with the transmitter's supply, by 289 to 687 ps over 1.00 to 1.32 V.

![Latency and sampling window against supply at the five corners](latency.png)

Model bench block runs, extracted view, five corners: the centre of the window where every pulse of
the block run's pattern stays above the threshold + 5 mV, and the window's width as a band. The steps at
V_lo and V_hi are the auxiliary legs stopping.

| corner | latency at 1.00 V | window at 1.00 V | latency at 1.32 V | window at 1.32 V |
|---|---|---|---|---|
| typical | 1059.1 ps | 92.5 ps | 598.5 ps | 54.2 ps |
| slow | 1320.3 ps | 99.9 ps | 734.3 ps | 45.8 ps |
| slow_cold | 1380.4 ps | 120.9 ps | 693.3 ps | 53.8 ps |
| fast | 832.6 ps | 67.1 ps | 498.8 ps | 51.5 ps |
| fast_hot | 814.2 ps | 54.7 ps | 524.8 ps | 46.0 ps |

(link bench phase run, every corner at both supply ends, extracted view, clean-clone `.ci/run` at b2bf24d)

A clock at one fixed phase tolerates only some 13 to 32 mV of supply change (half the window over
the latency's slope, table above). The clock must therefore track the transmitter's supply, as a
clock forwarded through a replica of the transmit path does. The model's long runs (`make long`,
doc/long-runs.md: 32767 bits of PRBS15 under a droop from 1.32 to 1.00 V and back) were made on the
one-leg design before this core and have not been rerun: there a fixed phase failed after 30 to 47
mV of droop, and a forwarded clock within half the pulse-to-pulse latency spread of the window's
centre made no error at any corner.

## Known limitations

- The auxiliary legs follow a 2 ns supply step through their thresholds in 5 to 14 ns, not the
  5 ns the project asks (droop bench; design review X2): a fast droop's first dip can pass with
  the legs in their old state.
- The energy ratio's aim of 1.25 with both auxiliary legs is missed at fast (1.250) and fast_hot
  (1.303), and at the ff / wcs crossings (design review W5).
- With all three legs on at 1.0 V the drain rises 0.36 to 0.57 V above vdd (1.34 to 1.57 V
  absolute, pulse bench); no row judges the drain at 1.0 V.
- After a power-up from zero both supply detectors read supply-high until their bias settles (each
  hold reference charges through its resistor into its mirror's gate capacitance), which takes far
  longer than a supply step through a threshold, so the first pulses at low supply leave without the
  auxiliary legs. Data should start only after that. No bench of the project measures this time:
  each starts from an operating point.
- The model's leg hysteresis is the detectors' designed 16 mV; no run measures it per corner.
- Noise is not simulated: ngspice's devices are silent in transient.
