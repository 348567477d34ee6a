# Review table

The findings of the plan's design review (R1 to R9), of its second review (S1 to S3) and of the review
held when the whole link first worked (T1 to T6), and one found by the droop bench on the drawn core (U1), each with the bench or test that covers it and what
that shows now. Results are from the last `signoff run` of signoff/coiltx.toml, with the transmitter
core drawn and extracted (tx_edge and the receiver from their schematics with wire-load estimates), unless a row
says otherwise.

| id | finding | covered by | what it shows now |
|---|---|---|---|
| R1 | the toggle flip-flop loses toggles on back-to-back pulses | link bench: the phase run's alternating bits and the PRBS's 32 single-bit runs, 0 errors required | 0 errors at all five corners at 1.0 and 1.32 V. The flip-flop first lost toggles in back-to-back runs at the slow corners; it now toggles on the rising clock after each decision (design notes) |
| R2 | the receive coil rings with the latch input, and kickback lands on inp only | pulse bench resid_mv; offset bench through R_match and R_damp | residual under 0.05 mV 1 ns after a pulse at every corner; offset mean + 3 sigma 7.8 mV, mean - 3 sigma -8.2 mV at typical (schematic receiver). A preamplifier shields the coil from the StrongARM |
| R3 | the receive polarity was undefined | pulse bench rx_peak_mv while gm is high; fault swapped_receive_coil | peaks of 59.3 to 75.0 mV at 1.0 V at every corner; the fault with the coil's dot swapped is caught by the rx_peak row (sign-off run) |
| R4 | a stiff main switch makes the auxiliary leg useless and breaks the power budget | energy bench per-step energies with the leg on and off; power bench tx_mw; gates bench (schematic) for the gate charges | resistor-limited legs (200 and 100 ohm of rppd); 1.578 mW at typical, inside 2.0 mW and the 1.7 mW margin the third review asked for |
| R5 | flyback timing: dead time and overlap | pulse bench drain_over_mv at 1.32 V at every corner | 125.5 to 140.9 mV above vdd at 1.32 V; gm and gf are driven from one node and overlap by a few ps on purpose, with the crossover current held by the main leg's resistor |
| R6 | XOR slivers fire the auxiliary leg outside the main pulse | energy bench extra_pulses at every step and corner, also at trims 00 and 11 | 0 extra and 0 missing pulses at every step and corner, at the default trim and at 00 and 11, leg on and off |
| R7 | V_aux sat at the nominal supply and left its window at the corners | vaux bench v_aux at all five corners; energy bench ratio | V_aux 1.15 V at typical, 1.11 to 1.15 V elsewhere; ratio 1.298 to 1.383 with the leg, 1.451 to 1.653 without it |
| R8 | start-up state was undefined | link bench start-up contract, errors counted from the first bit | latch precharged by .ic, rst for three clocks with the clock running, released a quarter period after a rising edge, first edge at least two clocks later; 0 errors |
| R9 | the logic missed 1 GHz at the slow Liberty corner | flow bench setup and hold slack | not built: the logic and its flow are on the pending list |
| S1 | the received pulse is weakest just above V_aux, where no row or link run looks | near_vaux bench: V_aux at the corner, then the pulse bench and the link bench at the 40 mV steps just below and above it; rows rx_peak_above_vaux, rx_peak_below_vaux, link_errors_above_vaux, link_errors_below_vaux | main leg alone at the step above V_aux gives 54.8 to 58.8 mV at every corner, 76.3 to 86.4 mV with the leg below it, and the PRBS has 0 errors at both steps |
| S2 | a wide trim can fire the auxiliary leg at high supply, and no bench changes the trim | vaux bench cover_ps (row pr_cover); energy bench at trims 00 and 11 (rows extra_pulses_trim, energy_ratio_trim); one default trim (0 1) for all other rows | pr covers pc by 41.6 to 67.7 ps; 0 extra pulses at either trim; ratio 1.266 to 1.446 at 00 and 11 (limit 1.6), met at every corner |
| S3 | device mismatch can move V_aux out of its window, unbudgeted and unsimulated | vaux bench, 20 fixed-seed samples at typical (row v_aux_mismatch); row v_aux_corners: corners inside the window less 70 mV | mean - 3 sigma to mean + 3 sigma 1.135 to 1.161 V over 20 samples; corners 1.11 to 1.15 V (fast sits on the row's 1.11 V floor) |
| T1 | V_aux left its window where MOS and passive corners cross | crossings bench at ss with bcs and ff with wcs, 0 and 100 C; rows v_aux_crossings, drain_overshoot_crossings, energy_ratio_crossings, rx_peak_crossings, coil_ipeak_crossings | V_aux 1.0725 to 1.1825 V; drain 112.6 to 150.2 mV above vdd at 1.32 V; ratio 1.338 to 1.392; 58.5 mV and 7.71 mA or more at 1.0 V; 0 extra and 0 missing pulses. tx_pgr's threshold is now a ratio of like devices |
| T2 | a fixed receive phase tolerates only 15 to 40 mV of supply change | link bench phase_ps and window_ps at every corner at 1.0 and 1.32 V; stated in the README's clk row and receive-clock table | latency moves 280 to 635 ps over 1.00 to 1.32 V against windows of 52 to 103 ps; a fixed phase tolerates about +-17 to +-40 mV. The model's droop runs with both clocks are not built yet (pending) |
| T3 | drawing tx_core stops four benches | every bench on the extracted core, probing only nets labelled in the layout; gates bench on the schematic only | every bench of the sign-off run simulates the extracted core; spice/tx_core.spice is the LVS schematic alone |
| T4 | V_aux mismatch reaches the 1.2 V power point | row v_aux_mismatch, mean + 3 sigma at most 1.18 V | mean + 3 sigma 1.161 V (top 1.18 V), after tx_pgr's matched devices were doubled in area |
| T5 | the power margin is smaller than what extraction adds | power bench on the extracted core (row tx_power) | 1.578 mW extracted; extraction puts 575.2 fF of wiring on the core (signoff run of signoff/tx_core.toml); 261.6 fF sat on floating resistor bodies when last counted, before the pr latch clear stack was widened |
| T6 | the offset row judged one side | offset bench, rows latch_offset, latch_offset_low and latch_offset_corners | mean + 3 sigma 7.8 mV, mean - 3 sigma -8.2 mV over 50 samples at typical; -0.4 to 0.8 mV without mismatch at the five corners, after the latch's q driver stopped loading on and op (design notes) |
| U1 | the auxiliary leg never returns after a supply droop | droop bench: 1.32 V for four edges, 1.00 V from 6.5 ns, ga checked on the last four pulses 90 ns later, at every corner, at the default trim and at 00; rows aux_after_droop and aux_after_droop_trim | ga fires on every one of the last four pulses at every corner, at the default trim and at 00, 28 to 61 ns after the droop ends (tx_pgr's detector turning round; aux_return_ns). With the 1 um clear stack it stayed low at all corners at trim 00 and at fast and fast_hot at the default trim |
