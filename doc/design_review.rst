Design review
=============

The plan was reviewed twice before design work: once for ordinary operation, limits and budgets
(R1 to R9), and once more by reading the plan against the specification (S1 to S3). A third review
(T1 to T6) was held when the whole link first worked at five corners, before the core was drawn: the
netlists, benches and sign-off records were read, and the crossings of MOS and passive corners were
simulated once with the project's decks. One more finding (U1) came from the project's own droop
bench after the core was drawn. Each row keeps
the failing case, how serious it is, the fix taken and the bench or test that covers it. What those
benches show now is in the review table, docs/review.md.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A 0-1-0 data run holds q high for two cycles; a flip-flop clocked by q toggles once and
       inverts every later bit.
     - serious
     - rx_tff is clocked by the receive clock and toggles in each cycle whose decision is 1.
     - link bench, PRBS with its single-bit runs
   * - R2
     - The receive coil with the latch input rings at 9 to 16 GHz and leaves tens of mV at the next
       clock; kickback on inp alone becomes offset.
     - serious
     - R_damp across the coil; a preamplifier keeps the StrongARM's kick off the coil, since R_match
       alone did not match the coil's impedance.
     - pulse bench residual; offset bench through R_match and R_damp
   * - R3
     - With the natural pin order the received pulse is negative during the ramp, and only the
       freewheel tail is positive.
     - serious
     - coil dots at tx_a and rx_a, wired to vdd and inp; the peak is taken while gm is high.
     - pulse bench; fault swapped_receive_coil
   * - R4
     - A stiff main switch makes the current set by the coil, so the auxiliary leg adds nothing and
       the gate drive breaks the power budget.
     - serious
     - resistor-limited main and auxiliary legs.
     - energy bench per step; power bench
   * - R5
     - The drain rises 50 to 60 mV/ps once the main switch opens, and overlap of the flyback with an
       NMOS shorts vdd.
     - serious
     - gm and gf from one node, the overlap of a few ps limited by the main leg's resistor.
     - pulse bench drain overshoot at 1.32 V
   * - R6
     - XOR slivers between pc and pr fire the auxiliary leg outside the main pulse.
     - serious
     - ga from the same node as gm, blocked for the whole pulse by a live pr.
     - energy bench extra pulses, at three trims
   * - R7
     - V_aux near the nominal supply, or set by delay, leaves its window at the corners.
     - serious
     - a static threshold detector with a resistor bias whose temperature drift is trimmed by the
       split of rhigh and rppd.
     - vaux bench at five corners
   * - R8
     - An undefined start-up state inverts all 127 bits or adds a toggle.
     - serious
     - the start-up contract: din idle at 0, latch precharged, rst with the clock running.
     - link bench
   * - R9
     - The logic misses 1 GHz at the slow Liberty corner.
     - serious
     - one gate level between flip-flops, half rate as the fallback.
     - flow bench (logic not built yet)
   * - S1
     - Just above V_aux the main leg drives alone; if it was sized with the auxiliary leg's help the
       received pulse there can fall below threshold, and no row looks there.
     - serious
     - the main leg is sized to meet the received peak alone; pulse and link runs at the 40 mV steps
       on each side of the measured V_aux.
     - near_vaux bench
   * - S2
     - The trim widens pc but not pr; at the widest setting pc can outlast pr and fire the
       auxiliary leg at high supply.
     - moderate
     - pr spans the whole of trig and covers the widest pc; energy runs at the narrowest and widest
       trims; one default trim for every other row.
     - vaux bench cover; energy bench at trims 00 and 11
   * - S3
     - Threshold mismatch shifts V_aux about one for one, which can push a corner out of its window.
     - serious
     - V_aux budgeted as corner plus 3 sigma of mismatch inside 1.04 to 1.28 V.
     - vaux bench, 20 fixed-seed samples at typical, and at every corner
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
   * - T2
     - A receive clock at one fixed phase tolerates only 15 to 40 mV of supply change: the transmit
       latency moves 260 to 590 ps over 1.00 to 1.32 V against sampling windows of 53 to 89 ps.
     - serious
     - stated in the README's clk row and results with the phase and window at both supply ends per
       corner; the model takes latency against supply from these runs and runs the droop with a
       forwarded and a fixed-phase clock.
     - link bench phase_ps and window_ps at every corner at 1.0 and 1.32 V; model bench (not built
       yet, on the pending list)
   * - T3
     - Drawing tx_core would stop four benches: vaux.sp instantiated tx_pgc and tx_pgr, the bench
       script added a second tx_core, and power.sp probed devices by schematic name.
     - serious
     - every bench instantiates tx_core and probes only nets labelled in its layout; gate charges come
       from a schematic-only bench (gates) that gates nothing; spice/tx_core.spice is the LVS
       schematic alone.
     - the whole sign-off run with tx_core's layout key
   * - T4
     - V_aux mismatch reaches the 1.2 V power point: one of 20 samples at 1.215 V, where the leg fires
       at 1.2 V and the power bench reads about 2.01 mW.
     - serious
     - tx_pgr's matched devices at twice the area; mean + 3 sigma at or under 1.18 V.
     - vaux bench, 20 fixed-seed samples at typical; row v_aux_mismatch with the 1.18 V top
   * - T5
     - The power margin (1.884 mW against 2.0 mW) was smaller than extraction adds: the inner
       gate-driver nets carried no wire estimate.
     - serious
     - wire estimates on every inner net, then the drawn core; the pr latch holds above V_aux
       instead of toggling each pulse; smaller gate-driver fan-out.
     - power bench on the extracted core (row tx_power)
   * - T6
     - The offset row judged one side: mean + 3 sigma only, and a negative figure passed; the low
       side was -7.6 mV, and the receiver had no wire estimates.
     - moderate
     - a project row with min -10 mV over the same 50 samples; wire estimates on inp, inn, hp, hn.
     - offset bench; rows latch_offset and latch_offset_low
   * - U1
     - After a droop from 1.32 to 1.00 V the auxiliary leg never fires again: pr_seen, set above
       V_aux, is not cleared by a 100 ps pc through its 1 um clear stack (every corner at the
       narrowest trim, fast and fast_hot at the default trim). The energy bench's figure at
       slow_cold, trim 00, followed the operating point's start state of that latch.
     - serious
     - clear stack at 2 um, schematic and layout.
     - droop bench at every corner, at the default trim and at 00; rows aux_after_droop and
       aux_after_droop_trim
