# Review table

The findings of the plan's design review (R1 to R9) and of its second review (S1 to S3), each with
the bench or test that covers it and what that shows now. Every result is from the schematic
netlists with wire-load estimates; the core is not drawn yet.

| id | finding | covered by | what it shows now |
|---|---|---|---|
| R1 | the toggle flip-flop loses toggles on back-to-back pulses | link bench: the phase run's alternating bits and the PRBS's 32 single-bit runs, 0 errors required | 0 errors at all five corners at 1.0 and 1.32 V. The flip-flop first lost toggles in back-to-back runs at the slow corners; it now toggles on the rising clock after each decision (design notes) |
| R2 | the receive coil rings with the latch input, and kickback lands on inp only | pulse bench resid_mv; offset bench through R_match and R_damp | residual under 0.1 mV 1 ns after a pulse at every corner; offset mean + 3 sigma 8.4 mV at typical. R_match alone could not make the kick common mode, so a preamplifier shields the coil from the StrongARM |
| R3 | the receive polarity was undefined | pulse bench rx_peak_mv while gm is high; fault swapped_receive_coil | peaks of 68 to 86 mV at every corner; with the coil's dot swapped the peak at slow, 1.0 V falls to 23 mV and the rx_peak row fails |
| R4 | a stiff main switch makes the auxiliary leg useless and breaks the power budget | energy bench per-step energies with the leg on and off; power bench tx_mw and gate charges | resistor-limited legs (140 and 85 ohm of rppd); the leg adds 0.24 pJ at 1.0 V, typical; 1.88 mW at typical, inside 2.0 mW but over the 1.45 mW budget, mostly tx_xorbuf's own 1.0 pJ |
| R5 | flyback timing: dead time and overlap | pulse bench drain_over_mv at 1.32 V at every corner | 137 to 181 mV at 1.32 V. gm and gf are driven from one node and overlap by 2 to 8 ps on purpose, with the crossover current held under 10 mA by the main leg's resistor; no crowbar figure of its own yet |
| R6 | XOR slivers fire the auxiliary leg outside the main pulse | energy bench extra_pulses at every step and corner, also at trim 00 and 11 | 0 extra and 0 missing pulses everywhere; ga comes from the same node as gm and a live pr blocks it for the whole pulse |
| R7 | V_aux sat at the nominal supply and left its window at the corners | vaux bench v_aux at all five corners; energy bench ratio | V_aux 1.135 V at typical, 1.11 to 1.13 V elsewhere; ratio 1.28 to 1.55 |
| R8 | start-up state was undefined | link bench start-up contract, errors counted from the first bit | latch precharged by .ic, rst for three clocks with the clock running, released a quarter period after a rising edge, first edge at least two clocks later; 0 errors |
| R9 | the logic missed 1 GHz at the slow Liberty corner | flow bench setup and hold slack | not built: the logic and its flow are on the pending list |
| S1 | the received pulse is weakest just above V_aux, where no row or link run looks | near_vaux bench: V_aux at the corner, then the pulse bench and the link bench at the 40 mV steps just below and above it; rows rx_peak_above_vaux, rx_peak_below_vaux, link_errors_above_vaux, link_errors_below_vaux | main leg alone just above V_aux gives 67 to 73 mV at every corner, and the PRBS has 0 errors at both steps |
| S2 | a wide trim can fire the auxiliary leg at high supply, and no bench changes the trim | vaux bench cover_ps at the widest trim (row pr_cover); energy bench at trim 00 and 11 (rows extra_pulses_trim, energy_ratio_trim); one default trim (0 1) for all other rows | pr covers the widest pc by 40 to 64 ps; no extra pulses at either trim; the ratio holds at 11 (1.26 to 1.39) but misses at 00 (1.78 to 1.96), which is pending |
| S3 | device mismatch can move V_aux out of its window, unbudgeted and unsimulated | vaux bench, 20 fixed-seed samples at typical (row v_aux_mismatch: mean +- 3 sigma inside 1.04 to 1.28 V); row v_aux_corners: corners inside the window less 70 mV | mean +- 3 sigma spans 1.076 to 1.208 V; corners 1.11 to 1.135 V |
