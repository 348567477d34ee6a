# lakestack-coiltx

lakestack-coiltx is a 1 Gb/s inductive-coupling link between two stacked dies of a 3D accelerator,
in IHP SG13G2 with 1.2 V sg13_lv devices only. The logic die sends one pulse of coil current at
every data edge. The memory die above senses the induced voltage with a clocked StrongARM latch, and
a toggle flip-flop turns the pulses back into NRZ data.

A conventional coil driver is sized for the lowest supply, so its energy per bit grows about as V^2
with supply. Here three NMOS legs drive the coil in parallel. The main leg fires on every pulse and
is sized for the top of the supply range. An upper auxiliary leg fires only while a ratioed pulse
generator has died, which happens below a supply V_hi of about 1.25 V, and a lower auxiliary leg
below V_lo, about 1.13 V; both thresholds come from one resistor divider. Each leg adds drive as the
supply falls, and none above its threshold. Over 1.00 to 1.32 V the transmitter's energy per bit
stays within a ratio of 1.13 to 1.30, against 1.55 to 1.75 with the auxiliary legs disabled (energy bench, the
five corners, drawn and extracted transmitter core).

## Block diagram

```
 TX die (vdd 1.00-1.32 V)                              t1 t0      aux_en
 din -50R-> tx_edge --trig--+--> tx_pgc --pc--+--> tx_xorbuf --gm--> tx_drv --coil--+
                            |                 |    gu = aux_en.pc.!prh --gu-->        |  L1 4 nH
                            +--> tx_pgr --pr--+    ga = aux_en.pc.!pr  --ga-->   vdd--+
                                 |    --prh---+                        --gf-->  k = 0.2
                                 (prh dies below V_hi, pr below V_lo)
 RX die (vdd_rx)                                                                     L2 4 nH
   vcm --L2-- inp --+-- R_damp to vcm --> rx_latch (preamplifier, StrongARM) --q--> rx_tff --> dout
   vth = vcm + 20 mV -- R_match --> inn         rising clk decides      rising clk toggles
```

tx_core (tx_pgc, tx_pgr, tx_xorbuf, tx_drv) is drawn: `layout/tx_core.tcl` builds it in Magic from
the kit's device generators, 8009 um2 (68.65 x 116.48 um drawn; signoff's tx_core.area_um2 8008.7), and every bench
simulates it as Magic extracts it, with its wiring capacitance and with each device's parallel
fingers written as one instance of m fingers (`make layout`, scripts/merge_fingers.tcl; signoff
matches that netlist to the schematic before it simulates it). tx_edge and the receiver are simulated
from their schematics with wire-load estimates; the coils stay a lumped model.

![Layout of tx_core: logic rows and driver below, tx_pgr's matched arrays and resistor bars above](doc/tx_core-layout.png)

![Energy per bit against supply at the five corners, with the auxiliary legs enabled and disabled](doc/energy-corners.png)

The plot (energy bench, five corners, extracted tx_core; drawn by `scripts/plot.tcl`, as `make plots`
does, from the energy logs of the clean-clone run at b2bf24d) marks each step with the legs that fired there: both auxiliary legs (circles)
below V_lo, the upper leg alone (squares) between V_lo and V_hi, and the main leg alone above V_hi.
The dashed curves are the same bench with aux_en low.

## Results

The datasheet (doc/datasheet.md) lists every row with its limit, result, corner and view. Figures from the last `signoff run` of signoff/coiltx.toml (build/signoff/coiltx/spec: table.md,
values.csv and each bench's logs). tx_core is simulated as extracted from its layout (Magic,
capacitance, parallel fingers merged); tx_edge and the receiver from their schematics with wire-load estimates. Corners are the
locked ones: typical (tt, 27 C), slow (ss, 100 C, wcs passives), slow_cold (ss, 0 C, wcs), fast (ff,
0 C, bcs), fast_hot (ff, 100 C, bcs); the crossings bench swaps the passives (ss with bcs, ff with wcs).

| figure | limit | result | bench, corner |
|---|---|---|---|
| 127-bit PRBS errors at 1 Gb/s, own supply | 0 | 0 | link, typical |
| 127-bit PRBS errors, supply 1.0 and 1.32 V | 0 | 0 at each | link, all five |
| energy per bit, max over min, 1.00-1.32 V | 1.6 (stretch 1.4) | 1.129 / 1.171 / 1.222 / 1.250 / 1.303 | energy, typical / slow / slow_cold / fast / fast_hot |
| the same, aim of the two auxiliary legs (project row) | 1.25 | missed at fast and fast_hot (pending) | energy, same order |
| the same with aux_en low | | 1.637 / 1.621 / 1.550 / 1.699 / 1.751 | energy, same order |
| the same at trims 00 and 11 | 1.6 | 1.118 to 1.435 | energy, all five |
| received peak while gm is high, 1.0 V | 40 mV | 54.4 (fast_hot) to 79.3 mV | pulse, all five |
| peak coil current, 1.0 V | 5 mA | 6.06 (fast_hot) to 9.35 mA | pulse, all five |
| drain peak above vdd, 1.32 V | 200 mV | 79.5 to 99.8 mV (fast_hot) | pulse, all five |
| auxiliary gates outside gm, edges at half the supply (project row) | 0 ps | -12.2 ps or less at 1.0 V; no auxiliary pulse at 1.32 V | pulse, all five, both ends |
| flyback gate falling before the last NMOS gate (project row) | 0 ps | -1.26 ps or less | pulse, all five, both ends |
| transmitter power, 1.2 V, alternating data, upper leg on | 2.0 mW | 1.820 mW | power, typical |
| latch offset, mean + 3 sigma and mean - 3 sigma of 50 samples | 10 mV | 7.84 mV and -8.24 mV | offset, typical (schematic receiver) |
| latch offset without mismatch | (2 mV, project row) | -0.4 to 0.8 mV | offset, all five |
| model energy per bit against the transistors, 63-bit PRBS, 1.0 and 1.32 V | 10 % | 0.079 to 1.482 % (fast_hot) | model, all five (model against extracted) |
| the model's energy ratio, 1.00-1.32 V (project row) | 1.6 | 1.144 to 1.382 (fast_hot) | model, all five |
| the model's V_lo and V_hi (project rows) | 1.07-1.15 V; 1.19-1.27 V | 1.085 to 1.135 V; 1.205 to 1.255 V | model, all five |
| V_lo, typical and corners (project rows) | 1.11-1.15 V; 1.08-1.14 V | 1.1325 V; 1.0875 (slow_cold) to 1.1325 V | vaux, all five |
| V_hi, typical and corners (project rows) | 1.23-1.27 V; 1.20-1.26 V | 1.255 V; 1.2025 (slow_cold) to 1.255 V | vaux, all five |
| V_lo and V_hi, mean - 3 sigma to mean + 3 sigma of 20 mismatch samples | V_lo at most 1.16 V, V_hi at least 1.21 V | 1.111 to 1.151 V; 1.231 to 1.270 V | vaux, typical |
| V_lo and V_hi at the crossings | 1.04-1.16 V; 1.18-1.28 V | 1.0675 to 1.1525 V; 1.180 to 1.2775 V | crossings, four crossings |
| logic bench around the model: failures; unknown outputs after reset | 0; 0 | 0 of 77 checks; 0 | rtl (Icarus, model at typical) |
| logic through the stock flow: violations; worst setup and hold slack, slow and fast Liberty, 5 % derate | 0; 0 ns | 0; 66.8 ps (slow) and 111.7 ps (fast) | flow |
| PRBS errors at 2 Gb/s (stretch) | 0 | 0 | link2g, typical |
| drain peak above vdd at 1.32 V, crossings | 200 mV | 84.7 to 101.1 mV | crossings |
| received peak and coil current at 1.0 V, crossings | 40 mV, 5 mA | 55.5 mV and 8.26 mA or more | crossings |
| energy ratio, crossings | 1.6 (aim 1.25) | 1.156 to 1.302 | crossings |
| received peak, main leg alone at the step just above V_hi; PRBS errors there and just below | 40 mV; 0 | 47.6 (slow) to 51.3 mV; 0 | near_vaux, all five |
| either auxiliary gate missing on the pulses 24 to 27 ns after a droop from 1.32 to 1.00 V | 0 | 0, also at trim 00 | droop, all five |
| last pulse with a wrong leg state after a 2 ns supply step through a threshold (project rows) | 5 ns | 13.2 to 13.8 ns (pending) | droop, all five, trims 01, 00, 11 |
| detector current, transmitter idle at 1.20 V (project row) | 40 uA | 33.3 uA | droop, typical |

Further figures the benches print:

| figure | result | bench, corner |
|---|---|---|
| steps through the thresholds, each on its own: full 1.32 to 1.00 V step 5.2 (gu) to 10.7 ns (ga); 100 mV steps down 7.0 to 13.2 ns; ga after the 100 mV step up through V_lo never settles in its 12 ns plateau | | droop, all five (design notes) |
| transmitter power in the PRBS run, and the receiving die's (preamplifier included) | see the link bench logs | link, all five, both supply ends |
| main pulse width at gm | 192 ps at 1.0 V | pulse, typical |
| area of the drawn core | 8009 um2 | signoff run signoff/tx_core.toml |
| residual at inp 1 ns after the last pulse | under 0.05 mV | pulse, all five |

Charge a bit into the driver gates, from `make gates` (gates bench, typical, 1.2 V, schematic only):
57.2 fC into gm, 136.3 fC into gf and 27.9 fC into gu; 0.2 fC into ga, because the lower leg is off
above V_lo while the upper leg fires below V_hi.

## Using the blocks

| port | block | direction | use |
|---|---|---|---|
| din | tx_top | in | data, NRZ, idles at 0 before the first edge |
| t1 t0 | tx_top | in | static pulse-width trim, strapped to vdd or vss; default 0 1 |
| aux_en | tx_top | in | high enables both auxiliary legs: the upper leg adds 0.16 to 0.28 pJ a bit below V_hi, the lower leg 0.19 to 0.45 pJ below V_lo (design notes, sizing tables); low gives the conventional driver, the main leg alone |
| coil | tx_top | inout | transmit coil, other end at vdd |
| inp vcm | rx_top | inout | receive coil ends; vcm is the bench's common mode, 0.8 vdd_rx |
| vth | rx_top | in | threshold, vcm + 20 mV |
| clk | rx_top | in | receive clock; its rising edge samples the pulse. Its phase must follow the transmit latency, which moves with the transmitter's supply (see below) |
| rst | rx_top | in | high clears dout; hold it for at least two clocks with the clock running |
| dout | rx_top | out | NRZ data, valid from the second rising clock after the sampling edge |

Trim settings widen pc: 01 is the default, 00 the narrowest and 11 the widest. The width of pc at 1.2 V
is 94.4 ps at the default (vaux bench, typical, extracted core); the widths at 00, 10 and 11 on this
core are not stated.

The receive clock. The transmit latency, from a data edge to the middle of the sampling window at inp,
moves with the transmitter's supply, by 289 to 687 ps over 1.00 to 1.32 V, against sampling windows of
46 to 121 ps (link bench in the last sign-off run, extracted core; the window is where every pulse of the phase run stays above
the threshold + 5 mV):

| corner | phase at 1.00 V | window at 1.00 V | phase at 1.32 V | window at 1.32 V | fixed phase tolerates |
|---|---|---|---|---|---|
| typical | 1059.1 ps | 92.5 ps | 598.5 ps | 54.2 ps | +-19 to +-32 mV |
| slow | 1320.3 ps | 99.9 ps | 734.3 ps | 45.8 ps | +-13 to +-27 mV |
| slow_cold | 1380.4 ps | 120.9 ps | 693.3 ps | 53.8 ps | +-13 to +-28 mV |
| fast | 832.6 ps | 67.1 ps | 498.8 ps | 51.5 ps | +-25 to +-32 mV |
| fast_hot | 814.2 ps | 54.7 ps | 524.8 ps | 46.0 ps | +-25 to +-30 mV |

The last column is half the window over the mean slope of latency against supply between the two ends
(the slope is steeper near 1.0 V, so the low end tolerates less than it shows). A clock held at one
phase therefore tolerates only some 13 to 32 mV of supply change: the receive clock must track the
transmitter's supply, as a clock forwarded through a replica of the transmit path does, or be set
again for each supply. The link bench sets it per corner and supply from a short phase run. The
real-number model takes latency and window against supply from its own block runs (doc/latency.png),
and its long runs (`make long`, doc/long-runs.md: 32767 bits of PRBS15 under a droop from 1.32 to
1.00 V and back) showed, on the one-leg design before this core, the fixed-phase clock set at 1.32 V
failing after 29.5 to 46.9 mV of droop, and a forwarded clock within half the latency spread of the
window's centre making no error at any corner. They have not been rerun on the three-leg core.

Start-up: din idles at 0, the clock starts low with the latch precharged, rst is high for three clocks
with the clock running and falls a quarter period after a rising edge, and the first data edge comes
at least two clocks later. The link bench follows this and counts errors from the first bit. After a
power-up from zero the transmitter's auxiliary legs need longer (datasheet, "Known limitations").

## Commands

The project needs `signoff`, the sign-off command installed on these machines, as well as ngspice 45,
xschem, Magic, Netgen, KLayout, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` (with
Yosys and OpenROAD), tclsh, ImageMagick's `convert` for the plots, and the IHP SG13G2 kit under
`$PDK_ROOT`. Only a last line of SIGNOFF PASS from
`signoff run` is a sign-off; SIGNOFF OPEN means that everything that failed is on the pending list.

From a fresh clone:

    make link    # the whole link at typical: errors, phase, window, energy per bit (PRBS and alternating data)
    make test    # netlists from the schematics, the tests, then signoff run on each configuration

`make netlist` writes the leaf netlists to `build/netlist`; `make layout` draws tx_core into
`build/layout/tx_core.gds` (Magic), and `make layout-png` plots its picture, doc/tx_core-layout.png (Magic's
PNM plot, then ImageMagick's `convert`; layout/png.tcl).
`signoff sim signoff/coiltx.toml BENCH --corner CORNER` runs one bench at one corner on the extracted
core; `make gates` runs the gates bench, which probes the driver's devices by their schematic names
and so runs on the schematic only. `signoff run signoff/tx_core.toml` checks the drawn core alone:
DRC, LVS, its coil current into the coil model, and a planted layout fault.

| target | what it runs |
|---|---|
| `make rtl` | the logic's bench around the model and its reset test (rtl bench) |
| `make flow` | the logic through the stock OpenROAD flow into build/flow |
| `make model-params` | the model bench at typical; writes model/typical.par, the table the logic's bench uses |
| `make long` | the model bench at every corner, then the model's long runs; writes doc/long-runs.md, failures too |
| `make plots` | the datasheet's plots into doc/ (scripts/plot.tcl) |
| `make datasheet` | the datasheet's results table from the last sign-off run |

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics: tx_edge, tx_pgc, tx_pgr, tx_xorbuf, tx_drv, rx_latch, rx_tff |
| layout/ | the Magic scripts that draw tx_core and plot its picture |
| spice/ | the levels above: tx_core, tx_top, rx_top, coil_pair, link |
| model/ | the real-number model of the link and its typical table |
| rtl/, tb/ | the PRBS7 generator and checker with the flow's top; their testbenches |
| flow/ | the script and settings around the stock OpenROAD flow |
| benches/ | ngspice decks, Tcl command benches and the model's SystemVerilog benches |
| scripts/ | Tcl used by the command benches, the long runs, the plots and the datasheet table |
| signoff/ | the configurations (the link; the drawn core alone), the locked limits and the pending list |
| tests/ | tests of the bench code, their cases, and the planted faults |
| doc/ | the datasheet, the design review table (each failing case, its severity, its fix, its test and what it shows now), the design notes, the long runs' results and the plots |

## Status

The design now goes beyond the specification with a second auxiliary leg, the auxiliary gates kept
inside the main pulse and faster supply detectors (design review W5, X1, X2). Every row of the
specification holds on the drawn and extracted core with the three legs. `signoff/pending` holds six
project rows that are still missed after the attempts recorded in the design notes: the four that ask
both legs to follow a 2 ns supply step within 5 ns (13.2 to 13.8 ns today: the static detectors
settle too slowly near their thresholds) and the two that aim at an energy ratio of 1.25 (met at
typical, slow and slow_cold, missed at fast and fast_hot, 1.250 and 1.303, and at the ff / wcs
crossings). The last clean-clone `.ci/run` (at 6146bf8, 73 unit tests passed, coiltx SIGNOFF OPEN
with only those rows failing and every planted fault caught, tx_core SIGNOFF PASS) took 22 min 9 s
and 165.5 CPU minutes on 8 cores; the same circuits and benches at 01eddc4 took 42 min 28 s on a
slower host, over the 30 minutes the project aims at (design notes, "CI past 30 minutes with both
thresholds"). Open findings without a row: the drain rises 0.36 to 0.57 V above vdd at 1.0 V with all
legs on, and the lower leg's pr latch can start set at power-up at fast_hot, so the first pulse
there lacks the lower leg (design notes).

Three legs: tx_drv has the main leg (310 ohm with a 20u switch), a lower leg on ga and an upper leg on
gu (each 100 ohm, with a 20u and a 12u switch), and tx_xorbuf makes gu from tx_pgr's prh as it makes
ga from pr. tx_pgr has two detectors on one divider of 69 units (pr dies below V_lo, tap 7 units from
the top; prh below V_hi, 6 units): V_lo 1.0875 to 1.1325 V and V_hi 1.2025 to 1.255 V over the five
corners (vaux bench, extracted; typical the highest), so the upper leg is on at the 1.2 V power
point. The core is 8009 um2. Figures in this README are from the clean-clone `.ci/run` at b2bf24d
(the core as it is now) unless they say otherwise.
