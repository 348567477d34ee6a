# lakestack-coiltx

lakestack-coiltx is a 1 Gb/s inductive-coupling link between two stacked dies of a 3D accelerator,
in IHP SG13G2 with 1.2 V sg13_lv devices only. The logic die sends one pulse of coil current at
every data edge. The memory die above senses the induced voltage with a clocked StrongARM latch, and
a toggle flip-flop turns the pulses back into NRZ data.

A conventional coil driver is sized for the lowest supply, so its energy per bit grows about as V^2
with supply. Here a main NMOS leg and an auxiliary NMOS leg drive the coil in parallel. The auxiliary
leg fires only when a ratioed pulse generator has died, which happens below a supply V_aux of about
1.13 V, so it adds drive at low supply and none at high supply. Over 1.00 to 1.32 V the transmitter's
energy per bit stays within a ratio of 1.28 to 1.55, against 1.50 to 1.70 without the leg.

## Block diagram

```
 TX die (vdd 1.00-1.32 V)                              t1 t0      aux_en
 din -50R-> tx_edge --trig--+--> tx_pgc --pc--+--> tx_xorbuf --gm--> tx_drv --coil--+
                            |                 |    ga = aux_en.pc.!pr  --ga-->        |  L1 4 nH
                            +--> tx_pgr --pr--+                        --gf-->   vdd--+
                                 (pr dies below V_aux)                          k = 0.2
 RX die (vdd_rx)                                                                     L2 4 nH
   vcm --L2-- inp --+-- R_damp to vcm --> rx_latch (preamplifier, StrongARM) --q--> rx_tff --> dout
   vth = vcm + 20 mV -- R_match --> inn         rising clk decides      rising clk toggles
```

tx_core (tx_pgc, tx_pgr, tx_xorbuf, tx_drv) is the part to be drawn; the coils stay a lumped model.

![Energy per bit against supply at typical, with and without the auxiliary leg](docs/energy-typical.png)

The plot (energy bench, typical corner, schematic; drawn by `make plots` with
`scripts/plot_energy.tcl`) shows the auxiliary leg at work up to 1.12 V and off from 1.16 V.

## Results

Every figure below is from the schematic netlists with wire-load estimates (no layout is drawn yet),
from the named bench run with `signoff sim` on this configuration; corners are the locked ones:
typical (tt, 27 C), slow (ss, 100 C), slow_cold (ss, 0 C), fast (ff, 0 C), fast_hot (ff, 100 C).

| figure | limit | result | bench, corner |
|---|---|---|---|
| 127-bit PRBS errors at 1 Gb/s, own supply | 0 | 0 | link, typical |
| 127-bit PRBS errors, supply 1.0 and 1.32 V | 0 | 0 at each | link, all five |
| sampling window at inp, threshold + 5 mV | (40 ps) | 53 to 89 ps | link, all five, both supply ends |
| energy per bit, max over min, 1.00-1.32 V | 1.6 (stretch 1.4) | 1.38 / 1.35 / 1.28 / 1.49 / 1.55 | energy, typical / slow / slow_cold / fast / fast_hot |
| the same without the auxiliary leg | | 1.57 / 1.57 / 1.50 / 1.65 / 1.70 | energy, same order |
| received peak while gm is high, 1.0 V | 40 mV | 68 (slow) to 81 mV (fast) | pulse, all five |
| peak coil current, 1.0 V | 5 mA | 7.6 (slow) to 8.9 mA (fast) | pulse, all five |
| drain peak above vdd, 1.32 V | 200 mV | 137 (fast) to 181 mV (slow) | pulse, all five |
| transmitter power, 1.2 V, alternating data | 2.0 mW | 1.88 mW | power, typical |
| latch offset, mean + 3 sigma of 50 samples | 10 mV | 8.4 mV (low side -7.6 mV) | offset, typical |
| model energy against transistors | 10 % | not built | |
| PRBS errors at 2 Gb/s (stretch) | 0 | 0 | link2g, typical |

Further figures the benches print, all on the schematic:

| figure | result | bench, corner |
|---|---|---|
| V_aux | 1.135 V typical, 1.11 to 1.13 V at the other corners | vaux, all five |
| V_aux, mean and 3 sigma of 20 mismatch samples | 1.076 to 1.208 V | vaux, typical |
| received peak, main leg alone, step just above V_aux | 67 to 73 mV, and 0 PRBS errors at both steps | near_vaux, all five |
| main pulse width at gm, 1.2 V, default trim | 96 ps | pulse, typical |
| energy per bit, 1.2 V | 1.88 pJ | power, typical |
| gate charge a bit into gm, ga, gf | 90, 7, 196 fC | power, typical |
| residual at inp 1 ns after the last pulse | under 0.1 mV | pulse, all five |

The energy ratio at the narrowest trim setting misses its limit (see the pending list); the default
setting t1 t0 = 0 1 holds it, and so does the widest.

## Using the blocks

| port | block | direction | use |
|---|---|---|---|
| din | tx_top | in | data, NRZ, idles at 0 before the first edge |
| t1 t0 | tx_top | in | static pulse-width trim, strapped to vdd or vss; default 0 1 |
| aux_en | tx_top | in | high enables the auxiliary leg; low gives the conventional driver |
| coil | tx_top | inout | transmit coil, other end at vdd |
| inp vcm | rx_top | inout | receive coil ends; vcm is the bench's common mode, 0.8 vdd_rx |
| vth | rx_top | in | threshold, vcm + 20 mV |
| clk | rx_top | in | receive clock; its rising edge samples the pulse, its phase is set per corner |
| rst | rx_top | in | high clears dout; hold it for at least two clocks with the clock running |
| dout | rx_top | out | NRZ data, valid from the second rising clock after the sampling edge |

Trim settings (gm width at 1.2 V, typical): 00 is 67 ps, 01 is 96 ps, 10 is 110 ps, 11 is 121 ps.

Start-up: din idles at 0, the clock starts low with the latch precharged, rst is high for three clocks
with the clock running and falls a quarter period after a rising edge, and the first data edge comes
at least two clocks later. The link bench follows this and counts errors from the first bit.

## Commands

The project needs `signoff`, the sign-off command installed on these machines, as well as ngspice 45,
xschem, tclsh and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from
`signoff run` is a sign-off; SIGNOFF OPEN means that everything that failed is on the pending list.

From a fresh clone:

    make link    # the whole link at typical: errors, phase, window, energy per bit (PRBS and alternating data)
    make test    # netlists from the schematics, the tests, then signoff run on each configuration

`make netlist` writes the leaf netlists to `build/netlist`. `signoff sim signoff/coiltx.toml BENCH
--corner CORNER` runs one bench at one corner.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics: tx_edge, tx_pgc, tx_pgr, tx_xorbuf, tx_drv, rx_latch, rx_tff |
| spice/ | the levels above: tx_core, tx_top, rx_top, coil_pair, link |
| benches/ | ngspice decks and Tcl command benches |
| scripts/ | Tcl used by the command benches |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the bench code, their cases, and the planted faults |
| docs/ | the review table with the current results, the design notes, the energy plot |
| doc/ | the design review record: each failing case, its severity, its fix and its test |

## Status

The rows and parts not met or not built yet are in `signoff/pending`: the real-number model, the
logic and its flow, the drawn core with its layout fault, the model fault, and the energy ratio at the
narrowest trim. Until the core is drawn, the rows that the specification states as extracted are
judged on the schematic.
