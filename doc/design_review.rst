Design review
=============

The plan was reviewed twice before design work: once for ordinary operation, limits and budgets
(R1 to R9), and once more by reading the plan against the specification (S1 to S3). A third review
(T1 to T6) was held when the whole link first worked at five corners, before the core was drawn: the
netlists, benches and sign-off records were read, and the crossings of MOS and passive corners were
simulated once with the project's decks. One more finding (U1) came from the project's own droop
bench after the core was drawn, and one (V1) from reading the gate waveforms of the drawn core while
the model and the datasheet were built. A fourth review (W1 to W5, with its own runs X1 and X2) was
held on the plan beyond the specification (a second auxiliary leg, a bipolar drive, a calibrated
pulse width and a forwarded clock) and on the landed design. One more finding (Y1) concerns the
documents alone. Each row keeps the failing case, how serious it is, the fix taken, the bench or test
that covers it, and what that shows now. Results are from the last `signoff run` of
signoff/coiltx.toml, with the transmitter core drawn and extracted (tx_edge and the receiver from
their schematics with wire-load estimates), unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 20 18 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - what it shows now
   * - R1
     - A 0-1-0 data run holds q high for two cycles; a flip-flop clocked by q toggles once and
       inverts every later bit.
     - serious
     - rx_tff is clocked by the receive clock and toggles in each cycle whose decision is 1.
     - link bench, PRBS with its single-bit runs
     - 0 errors at all five corners at 1.0 and 1.32 V. The flip-flop first lost toggles in back-to-back runs at the slow corners; it now toggles on the rising clock after each decision (design
       notes)
   * - R2
     - The receive coil with the latch input rings at 9 to 16 GHz and leaves tens of mV at the next
       clock; kickback on inp alone becomes offset.
     - serious
     - R_damp across the coil; a preamplifier keeps the StrongARM's kick off the coil, since R_match
       alone did not match the coil's impedance.
     - pulse bench residual; offset bench through R_match and R_damp
     - residual under 0.05 mV 1 ns after a pulse at every corner; offset mean + 3 sigma 7.8 mV, mean
       - 3 sigma -8.2 mV at typical (schematic receiver). A preamplifier shields the coil from the
       StrongARM
   * - R3
     - With the natural pin order the received pulse is negative during the ramp, and only the
       freewheel tail is positive.
     - serious
     - coil dots at tx_a and rx_a, wired to vdd and inp; the peak is taken while gm is high.
     - pulse bench; fault swapped_receive_coil
     - peaks of 54.4 to 79.3 mV at 1.0 V at every corner (three-leg core); the fault with the coil's
       dot swapped is caught by the rx_peak row (sign-off run)
   * - R4
     - A stiff main switch makes the current set by the coil, so the auxiliary leg adds nothing and
       the gate drive breaks the power budget.
     - serious
     - resistor-limited main and auxiliary legs.
     - energy bench per step; power bench
     - resistor-limited legs (310 ohm main, 100 ohm for each auxiliary leg); 1.820 mW at typical
       with the upper leg on at 1.2 V, inside 2.0 mW (1.578 mW with the one-leg core)
   * - R5
     - The drain rises 50 to 60 mV/ps once the main switch opens, and overlap of the flyback with an
       NMOS shorts vdd.
     - serious
     - gm and gf from one node, the overlap of a few ps limited by the main leg's resistor.
     - pulse bench drain overshoot at 1.32 V
     - 79.5 to 99.8 mV above vdd at 1.32 V (three-leg core). gm and gf are still driven from one node,
       but gf now falls 1.3 ps or more after the last NMOS gate (X1)
   * - R6
     - XOR slivers between pc and pr fire the auxiliary leg outside the main pulse.
     - serious
     - ga from the same node as gm, blocked for the whole pulse by a live pr.
     - energy bench extra pulses, at three trims
     - 0 extra and 0 missing pulses at every step and corner, at the default trim and at 00 and 11,
       leg on and off
   * - R7
     - V_aux near the nominal supply, or set by delay, leaves its window at the corners.
     - serious
     - a static threshold detector with a resistor bias whose temperature drift is trimmed by the
       split of rhigh and rppd.
     - vaux bench at five corners
     - two thresholds now: V_lo 1.0875 to 1.1325 V and V_hi 1.2025 to 1.255 V over the corners;
       ratio 1.129 to 1.303 with the legs, 1.550 to 1.751 without them
   * - R8
     - An undefined start-up state inverts all 127 bits or adds a toggle.
     - serious
     - the start-up contract: din idle at 0, latch precharged, rst with the clock running.
     - link bench
     - latch precharged by .ic, rst for three clocks with the clock running, released a quarter
       period after a rising edge, first edge at least two clocks later; 0 errors
   * - R9
     - The logic misses 1 GHz at the slow Liberty corner.
     - serious
     - one gate level between flip-flops, half rate as the fallback.
     - flow bench: the stock flow with the slow and fast Liberty and a 5 % derate (rows
       flow_violations, flow_setup_slack, flow_hold_slack); rtl bench around the model
     - full rate closes with one gate between flip-flops: worst setup slack 66.8 ps (slow), worst hold
       slack 111.7 ps (fast), 0 routing violations; the rtl bench passes 77 checks with 0 failures and
       0 unknown outputs after reset
   * - S1
     - Just above V_aux the main leg drives alone; if it was sized with the auxiliary leg's help the
       received pulse there can fall below threshold, and no row looks there.
     - serious
     - the main leg is sized to meet the received peak alone; pulse and link runs at the 40 mV steps
       on each side of the measured V_aux.
     - near_vaux bench
     - main leg alone at the step above V_aux gives 54.8 to 58.8 mV at every corner, 76.3 to 86.4 mV
       with the leg below it, and the PRBS has 0 errors at both steps
   * - S2
     - The trim widens pc but not pr; at the widest setting pc can outlast pr and fire the
       auxiliary leg at high supply.
     - moderate
     - pr spans the whole of trig and covers the widest pc; energy runs at the narrowest and widest
       trims; one default trim for every other row.
     - vaux bench cover; energy bench at trims 00 and 11
     - pr covers pc by 41.6 to 67.7 ps; 0 extra pulses at either trim; ratio 1.266 to 1.446 at 00 and
       11 (limit 1.6), met at every corner
   * - S3
     - Threshold mismatch shifts V_aux about one for one, which can push a corner out of its window.
     - serious
     - V_aux budgeted as corner plus 3 sigma of mismatch inside 1.04 to 1.28 V.
     - vaux bench, 20 fixed-seed samples at typical, and at every corner
     - two thresholds now: over 20 samples V_lo 1.111 to 1.151 V and V_hi 1.231 to 1.270 V (mean
       - 3 sigma to mean + 3 sigma)
   * - T1
     - Where MOS and passive corners cross, V_aux leaves its window: ff with wcs resistors gave
       0.94 to 0.965 V (the leg never fires, ratio 1.65 at 100 C); ss with bcs resistors gave
       1.28 V at 0 C and over 1.305 V at 100 C, with the drain 208.5 mV above vdd at 1.32 V. The
       rhigh/rppd divider cancelled only the paired corners.
     - serious
     - tx_pgr's threshold as a ratio of like devices: an rppd divider of 21 matched units against
       an NMOS follower and a PMOS flip, so sheet resistance drops out.
     - crossings bench at the four crossings; rows v_aux_crossings, drain_overshoot_crossings,
       energy_ratio_crossings, rx_peak_crossings, coil_ipeak_crossings
     - V_lo 1.0675 to 1.1525 V and V_hi 1.180 to 1.2775 V (V_hi on its row's floor at ff / wcs, 0 C);
       drain 84.7 to 101.1 mV above vdd at 1.32 V; ratio 1.156 to 1.302; 55.5 mV and 8.26 mA or more
       at 1.0 V; 0 extra and 0 missing pulses (three-leg core, rows now v_lo_crossings and
       v_hi_crossings)
   * - T2
     - A receive clock at one fixed phase tolerates only 15 to 40 mV of supply change: the transmit
       latency moves 260 to 590 ps over 1.00 to 1.32 V against sampling windows of 53 to 89 ps.
     - serious
     - stated in the README's clk row and results with the phase and window at both supply ends per
       corner; the model takes latency against supply from these runs and runs the droop with a
       forwarded and a fixed-phase clock.
     - link bench phase_ps and window_ps at every corner at 1.0 and 1.32 V; model bench's latency
       table; the model's long runs under the droop waveform (make long, doc/long-runs.md)
     - latency moves 289 to 687 ps over 1.00 to 1.32 V against windows of 46 to 121 ps (three-leg
       core). In the long runs, made on the one-leg core and not rerun since (32767 bits, droop to 1.00 V and steps through V_aux) the forwarded clock makes 0 errors
       at every corner with half the latency spread as mismatch; at the whole spread it loses pulses
       at fast_hot only. The fixed-phase clock set at 1.32 V tolerates 29.5 to 46.9 mV of droop
   * - T3
     - Drawing tx_core would stop four benches: vaux.sp instantiated tx_pgc and tx_pgr, the bench
       script added a second tx_core, and power.sp probed devices by schematic name.
     - serious
     - every bench instantiates tx_core and probes only nets labelled in its layout; gate charges come
       from a schematic-only bench (gates) that gates nothing; spice/tx_core.spice is the LVS
       schematic alone.
     - the whole sign-off run with tx_core's layout key
     - every bench of the sign-off run simulates the extracted core; spice/tx_core.spice is the LVS
       schematic alone
   * - T4
     - V_aux mismatch reaches the 1.2 V power point: one of 20 samples at 1.215 V, where the leg fires
       at 1.2 V and the power bench reads about 2.01 mW.
     - serious
     - tx_pgr's matched devices at twice the area; mean + 3 sigma at or under 1.18 V.
     - vaux bench, 20 fixed-seed samples at typical; row v_aux_mismatch with the 1.18 V top
     - two thresholds now: V_hi's mean - 3 sigma is 1.231 V, above the power point, so the upper leg
       fires at 1.2 V in every sample and the power row is judged with it on (1.820 mW); V_lo's mean
       + 3 sigma is 1.151 V
   * - T5
     - The power margin (1.884 mW against 2.0 mW) was smaller than extraction adds: the inner
       gate-driver nets carried no wire estimate.
     - serious
     - wire estimates on every inner net, then the drawn core; the pr latch holds above V_aux
       instead of toggling each pulse; smaller gate-driver fan-out.
     - power bench on the extracted core (row tx_power)
     - 1.820 mW extracted with the upper leg on at 1.2 V (1.578 mW on the one-leg core); the
       wiring figures of 575.2 fF (one-leg core) were not recounted on the three-leg core
   * - T6
     - The offset row judged one side: mean + 3 sigma only, and a negative figure passed; the low
       side was -7.6 mV, and the receiver had no wire estimates.
     - moderate
     - a project row with min -10 mV over the same 50 samples; wire estimates on inp, inn, hp, hn.
     - offset bench; rows latch_offset and latch_offset_low
     - mean + 3 sigma 7.8 mV, mean - 3 sigma -8.2 mV over 50 samples at typical; -0.4 to 0.8 mV
       without mismatch at the five corners, after the latch's q driver stopped loading on and op
       (design notes)
   * - U1
     - After a droop from 1.32 to 1.00 V the auxiliary leg never fires again: pr_seen, set above
       V_aux, is not cleared by a 100 ps pc through its 1 um clear stack (every corner at the
       narrowest trim, fast and fast_hot at the default trim). The energy bench's figure at
       slow_cold, trim 00, followed the operating point's start state of that latch.
     - serious
     - clear stack at 2 um, schematic and layout.
     - droop bench at every corner, at the default trim and at 00; rows aux_after_droop and
       aux_after_droop_trim
     - ga fires on every one of the last four pulses at every corner, at the default trim and at 00,
       28 to 61 ns after the droop ends (tx_pgr's detector turning round; aux_return_ns). With the 1
       um clear stack it stayed low at all corners at trim 00 and at fast and fast_hot at the default
       trim
   * - V1
     - At slow, 1.0 V, on the extracted core, ga falls 43 ps after gm and 59 ps after the flyback
       PMOS turns back on, so the auxiliary NMOS and the flyback PMOS conduct together. The
       first-order model wants the auxiliary pulse inside the main one.
     - moderate
     - ga's pull-down 10.5u and gf's 12.6u (finding X1 of the fourth review, which measured the same
       overlap).
     - pulse bench rows aux_gate_outside_ps and flyback_early_ps (X1)
     - closed with X1. The overlap cost 11.7 % of the energy per bit at 1.00 and 1.12 V at typical
       (1.732 to 1.529 pJ at 1.00 V, energy bench, two-leg core)
   * - W1
     - A half-bit receive delay made of open-loop gates on vdd_rx moves the droop problem onto the
       receiving die: about 185 ps at fast against 500 ps at slow_cold, 8 to 12 ps for each 10 mV of
       vdd_rx (estimates).
     - serious
     - the clock channel waits until the modes are built; its delay is to be locked to the forwarded
       clock's period by a delay-locked line whose stability and start-up are shown.
     - the clock channel's link row with vdd_rx ramped as well (not built)
     - not built: no clock channel exists yet, so nothing covers it
   * - W2
     - The clock timing budget exceeds the fast_hot window: 52.3 ps at 1.32 V against 12.5 ps of
       trim quantisation, 15 ps of tracking and 10 ps of core mismatch.
     - serious
     - the budget set per corner against half the narrowest window less half the latency spread:
       steps of 6 ps or less, about 3 ps each for tracking and mismatch, the margin printed.
     - the clock channel's link row with its margin printed per corner (not built)
     - not built: no clock channel exists yet
   * - W3
     - The calibration target was the narrowest pulse the gate logic passes: gm is about 123 ps at
       the default code at typical, 1.2 V, and the slow corners would need a code below trim 00,
       where 1.0 V pulses are lost.
     - serious
     - target the default's gm width at typical, 1.2 V; four bits spanning about 0.77 to 1.43 times;
       the narrowest code clean at 1.0 V at every corner.
     - the calibration bench at five corners and the crossings (not built)
     - not built: the calibrated pulse width is later work
   * - W4
     - A bipolar replica would fire the clock detector on the tails of negative pulses: a +59 mV
       pulse has a -35 mV tail about 200 ps later.
     - serious
     - the replica stays single-ended, with the gate paths of both H-bridge ends matched; the clock
       channel run in both modes when built.
     - the clock channel's link row in bipolar mode (not built)
     - not built: neither the bipolar drive nor the clock channel exists yet
   * - W5
     - A second leg acting only below today's V_aux cannot lower the ratio where it is worst: at fast
       and fast_hot the ratio was E(1.32 V)/E(V_aux+), the main leg alone at both ends (1.307 and
       1.333).
     - serious
     - two thresholds from one divider of 69 equal rppd units with taps 6 and 7 from the top, an
       upper leg (gu, 12u switch) below V_hi and a lower leg (ga, 20u) below V_lo, the main leg at
       310 ohm for the top segment alone; V_hi above the 1.2 V power point in every mismatch sample.
     - energy bench at every corner and the crossings bench (rows energy_ratio_two_legs and
       energy_ratio_two_legs_crossings, aim 1.25); vaux bench (v_lo and v_hi rows, mismatch rows);
       power bench with the upper leg on (tx_power_upper_on)
     - energy ratio 1.129 / 1.171 / 1.222 / 1.250 / 1.303 at typical / slow / slow_cold / fast /
       fast_hot (1.303 to 1.298 for main alone at both ends before), 1.156 to 1.302 at the crossings:
       the 1.25 aim is met at three corners and missed at fast and fast_hot (pending; the leg's
       energy follows the pulse width, design notes). V_lo 1.0875 to 1.1325 V, V_hi 1.2025 to 1.255
       V; V_hi's mean - 3 sigma 1.231 V; 1.820 mW at 1.2 V with the upper leg on
   * - X1
     - On the extracted core at 1.0 V ga fell 43 ps after gm at slow (37 ps at typical) and rose 17
       to 22 ps after it, and gf turned the flyback on 12 to 16 ps before gm fell: both NMOS legs
       conducted into a conducting flyback.
     - moderate
     - ga's pull-down 10.5u, so ga falls ahead of gm; gf's pull-down 12.6u, so the flyback turns on
       just after the last NMOS gate; the upper leg's gu made the same way (design notes).
     - pulse bench at every corner and both supply ends (rows aux_gate_outside_ps and
       flyback_early_ps, edges at half the supply)
     - ga and gu inside gm by 12.2 ps or more at 1.0 V (no auxiliary pulse at 1.32 V); gf falls 1.26
       to 8.4 ps after the last NMOS gate. The overlap had cost 11.7 % of the energy per bit at 1.00
       and 1.12 V (typical). With the flyback now later, the drain at 1.0 V rises 0.36 to 0.57 V
       above vdd with all legs on (no row; open, design notes)
   * - X2
     - The auxiliary leg followed a 2 ns supply step only 28 to 61 ns late (aux_return_ns), so it
       missed a droop's first dip; aux_after_droop looked only at four pulses 90 ns later.
     - serious
     - tx_pgr's flip at a quarter of its area and a shorter follower, at the same currents (more
       current moved the trip point, a compensated divider needs some 5 pF); three attempts and the
       cause in the design notes. The 5 ns rows stay open.
     - droop bench: 2 ns steps through each threshold in both directions and the full 1.32/1.00 V
       steps (rows aux_step_down_ns and aux_step_up_ns, max 5 ns, every corner and trims 00 and 11),
       and aux_after_droop on the pulses 24 to 27 ns after the full step down
     - the old detector's figures on the new bench were 13.9 to 22.8 ns for the full step down. With
       two detectors: full step down 5.2 to 10.7 ns, full step up 4.8 to 12.75 ns, 100 mV steps 7.0
       to 13.2 ns, and ga after the 100 mV step up through V_lo never settles in its 12 ns plateau:
       the rows read 13.2 to 13.8 ns at every corner and trim (pending). aux_after_droop 0 at every
       corner
   * - Y1
     - After a power-up from zero the detectors read supply-high, so early low-supply pulses lack
       the auxiliary legs; the README gave stale trim widths.
     - minor
     - documents only
     - no run
     - datasheet states the power-up; widths withdrawn
