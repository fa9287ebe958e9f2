.. ------------------------------------------------------------------------------
.. design_review.rst   findings of the plan reviews and their cover
.. ------------------------------------------------------------------------------

=============
Design review
=============

1. Findings of the first review
===============================

The plan was reviewed before any design work by reviewers who were given only the
requirements and the plan. Each finding below names the case that failed, its
severity, the fix that went into the plan, and the test or run that covers it.
The status column says whether that cover runs now or is planned for the logic,
model and corner work.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Bands 1.26 apart that tune 1.45:1 let the three-step search keep a band
       that tops out below the target at N = 18, so vctrl rails and the same
       band is chosen again.
     - high
     - A fourth search step keeps the nearer band of the bracket, every band
       tunes 1.6:1 or more, and two searches without lock set calibration
       failed.
     - osc bench overlap_pct and tuning_ratio_min at every corner and at 0 and
       100 °C; logic bench cases at a band edge and at a tie; model cold_lock
     - osc now, logic and model planned
   * - R2
     - A detector with no reset holds a stale UP through standby, so the wake
       dumps 40 fC and pairs the wrong edges.
     - high
     - pfd has a rst port driven by div_rst, released just after a reference
       edge together with the dividers.
     - pfd block deck (rst clears both outputs); loop bench releases div_rst
       just after a reference edge; standby bench and a logic case on the
       releasing edge
     - circuit now, standby and logic planned
   * - R3
     - A 10% tolerance on each pump source gives 13 ps of static error from
       mismatch alone.
     - high
     - Up and down match within 3% systematic and 9% at 3 sigma, a replica
       equaliser holds the branches together, and the reset pulse is 25 to
       40 ps.
     - pump currents over 20 fixed mismatch seeds in the loop bench at every
       corner, with the worst seed applied to the loop run; pfd block deck at
       three corners; the detector and pump charge at lock (pfdcp block
       deck), whose switch injection is over the plan's 3 ps at the low end
       of the window; up and down matching at codes above 1 is open
     - now
   * - R4
     - A binary three-capacitor bank gives loads symmetric about their mean and
       leaves 1.1% overlap at best.
     - high
     - A decoder in the oscillator drives seven thermometer-coded capacitors
       sized for geometric steps.
     - osc bench overlap_pct and span_ratio at every corner and at 0 and 100 °C
     - now
   * - R5
     - With hold open, leakage into C2 moves vctrl by tens of millivolts and
       closing hold then moves C1 by 14 to 17 mV.
     - high
     - A T-switch isolates C1, and a follower of the held voltage drives the
       switch's middle node and vctrl.
     - lfilt block deck for the held voltage; standby bench on transistors at
       100 °C
     - circuit now, standby bench planned
   * - R6
     - A stop condition of 10 ps could never be met by a design with 12 ps of
       static error.
     - high
     - Lock is the phase error within ±3 ps of its own mean over 20 reference
       cycles with the right count in each.
     - loop bench at every corner; measurement tests with a record that settles
       to a 12 ps offset
     - now
   * - R7
     - The oscillator rows had no bench.
     - high
     - An osc bench that follows the corner and the row's temperature.
     - osc bench run by signoff at every corner and at 0 and 100 °C
     - now
   * - R8
     - A ratio write beyond the band, or standby during a search, leaves vctrl
       railed or C1 at vmid until a timeout.
     - medium
     - A ratio write outside the band and loss of lock lead to the wake
       decision, and standby waits for a search to end.
     - logic bench cases for a ratio write while locked, standby during a
       search, and a wake after a ratio change
     - planned
   * - R9
     - The loop bench repeated all block measurements and could run past the
       30 minute default.
     - medium
     - The loop bench measures only the locked band's curve and the pump
       seeds, runs 500 ns, records its CPU time and sets its minutes from it.
     - CPU time of the loop run recorded at tt; CI wall time
     - now

2. Cases of the second review
=============================

A second reading of the plan and the specification gave three more cases. Each
is kept here in brief, with what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Status
   * - S1
     - The relock row counts only the held-voltage error. A late first fb edge
       after the divider restart, about 500 ps at ss and N = 10, stretches
       relock to about 350 ns.
     - high
     - The standby bench must run the wake on transistors through the first fb
       edges at N = 10 and 20, start the model from the worst phase and
       frequency error over oscillator phase, and count from the wake edge.
     - not built yet, listed as pending
   * - S2
     - A band chosen at 0 °C may not reach its target at 100 °C after the die
       heats, and each temperature alone still passes the osc rows.
     - high
     - The band chosen at one temperature must reach its target inside the
       window at the other, for every N. The drift bench checks this at every
       corner as the project's row held_band.
     - covered now
   * - S3
     - A slow tail can sit within ±3 ps of its own mean over 20 cycles while
       still moving, so the static error is read before it has settled.
     - high
     - The static phase error is the mean of the last 20 cycles of the 500 ns
       run, and the 20 cycles before must agree within 1 ps (loop figure
       phase_drift_ps).
     - fixed in the measurement, with a test on that very tail; the row
       phase_settled is unmet at ss and listed as pending
