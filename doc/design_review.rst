Design review
=============

The plan was reviewed twice before design work: once for ordinary operation, limits and budgets
(R1 to R9), and once more by reading the plan against the specification (S1 to S3). Each row keeps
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
