.. ------------------------------------------------------------------------------
.. design_review.rst   findings of the design reviews and their cover
.. ------------------------------------------------------------------------------

=============
Design review
=============

1. Findings of the first review
===============================

The architecture was reviewed before any design work by reviewers who were given
only the requirements and the architecture. Each finding below names the case
that failed, its severity, the fix that went into the architecture, and the test
or run that covers it. The status column says whether that cover runs now or
waits for the standby work.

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
       100 °C; logic bench case band_edge_and_tie; model bench cold_lock at
       every corner over N = 10 to 20
     - now
   * - R2
     - A detector with no reset holds a stale UP through standby, so the wake
       dumps 40 fC and pairs the wrong edges.
     - high
     - pfd has a rst port driven by div_rst, released just after a reference
       edge together with the dividers.
     - pfd block deck (rst clears both outputs); loop bench releases div_rst
       just after a reference edge; logic bench checks in every case that
       div_rst changes only on rising edges; standby bench restart deck at
       100 °C at every corner (ring, dividers and pfd released by a kit flop
       on the reference, fb counted over two divisions); wake bench, the
       whole transistor PLL with pll_ctrl acting through d_cosim at 100 °C,
       which counts every division of the first 20 fb cycles after the
       release at N = 10 and 20 (ss in CI, tt and ff by make wake)
     - now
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
       deck), whose switch injection is over its 3 ps budget at the low end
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
       100 °C at every corner (droop_mv, release_error_mv with the worst of
       four mismatch seeds, row hold_release_error), feeding the model's
       relock; wake bench at ss in CI (held error from the release on
       transistors with the logic's own standby entry and wake, row
       wake_held_error)
     - now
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
     - logic bench cases ratio_write_locked, standby_during_search and
       standby_and_wake
     - now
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

A second reading of the architecture and the specification gave three more cases. Each
is kept here in short, with what now covers it.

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
     - covered: the standby bench at 100 °C at every corner starts the model
       from the held-voltage error of its hold deck and the restart phase of
       its restart deck, widened by ±15 ps, and counts from the wake edge
       (row relock); the wake bench runs the whole transistor PLL with
       pll_ctrl acting through d_cosim through the release and 20 fb cycles
       at N = 10 and 20 and holds the model, started from the same state, to
       within 10 ps of the transistors' phase error (row wake_model, ss in
       CI, tt and ff by make wake). The first fb edge misses the
       architecture's 50 ps restart budget at N = 10, listed as pending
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
       phase_settled is met at every corner at 1x and 2x wire load

3. Findings of the review of the first transistor loop
======================================================

The first transistor loop was read as a designer reads it at a design review,
with its circuits, benches, lock transient, design notes and one clean-clone CI
run, and the revised architecture was read once more by a reviewer with no part
in it. Each finding below gives the failing case, its severity, the fix and the
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - CI took 69 to 102 minutes with 387 CPU minutes of benches, which a
       2-core machine cannot finish within 120 minutes.
     - high
     - The loop is judged by two runs, the oscillator rows are judged only at
       0 and 100 °C, and every bench has a CPU budget of about 20 minutes a
       corner.
     - CPU minutes of every bench at every corner, printed by each bench and
       recorded for each CI run
   * - V2
     - Near lock the phase error moved in steps of 2 to 5 ps, and at ss one
       step fell into the last 45 cycles.
     - high
     - A convergence test of the ring alone set the step of every transistor
       run whose figure feeds another's to 2 ps (design note 1.9). Its cause
       in the ring, band capacitor plates that floated behind their off
       switches and clamped below ground, was mended with a pmos across each
       switched capacitor (design note 2.8), and the oscillator benches read a
       curve only once the ring has settled.
     - phase_settled from the settling runs at every corner; osc_settled
       (osc.settle_ppm) at every corner and at 0 and 100 °C; the ring's
       convergence test (make convergence)
   * - V3
     - The loop run started 2.7 mV (26 MHz) from its lock point.
     - medium
     - Each settling run starts within 0.5 mV of its own lock point, and the
       model starts from the run's own state.
     - starting offset printed by the loop bench; model_error_pct
   * - V4
     - Kvco/f is about 2 /V and the bands span 9.3:1 at tt and 11:1 at ss.
     - medium
     - No narrowing. The model's jitter by source put the filter resistor and
       the pump at 8 to 18% of the jitter power, under the third that would
       call for narrower bands, and the ring's V-to-I converter at most of
       the rest, so the converter's noise was lowered instead (design note
       2.9). The span is stated in the results.
     - jitter by source from the model bench at every corner; span_ratio
   * - V5
     - Static phase error was measured at N = 20 only, while the pump's
       switch error grows toward the bottom of the window.
     - medium
     - A second settling run at the N whose lock point sits lowest in its
       band, and the worse static phase error is reported.
     - loop bench at every corner
   * - V6
     - model/ held the bench runner, and the oscillator and loop decks were
       Python strings.
     - low
     - The bench Python lives in benches/, model/ holds the phase-domain
       model alone, and the decks are plain ngspice files filled through a
       parameter include.
     - the layout of the repository
   * - V7
     - The ten-cycle runs would start 2.7 mV from the transistor ring's lock
       point, so a drift of about 20 ps a cycle could flip the sign of the
       correction.
     - high
     - An open-loop run of the transistor oscillator and dividers in the
       loop's loads corrects vctrl until the drift is under 0.25 ps a cycle,
       and the sign is read from the early run's charge minus the late run's.
     - drift and correction sign printed by the loop bench at every corner
   * - V8
     - Relock ended at the first entry into ±10 ps, and its budget used the
       first estimate of the gain.
     - high
     - Relock ends when 20 consecutive cycles stay within 10 ps. The held
       voltage budget is 2.5 mV and the restart phase 50 ps.
     - the model's relock function and its test; the standby bench's
       relock_ns at every corner, from its own droop and restart runs; the
       wake bench's relock from the transistor wake's state (row
       wake_relock)
   * - V9
     - A state change in the fb path cannot appear in a settling run with
       behavioural dividers.
     - high
     - The ten-cycle runs print the spread of the fb delay from its clk_out
       edge, and the detector and pump deck prints the net charge cycle by
       cycle.
     - loop bench fb_delay_spread_ps at every corner; benches/decks/pfdcp.sp
   * - V10
     - The model read the filter as constants, so a wrong ripple capacitor
       went unseen.
     - high
     - The model bench fits r_zero, c_int and c_ripple from an AC run of lfilt
       at the lock point with its loads.
     - model bench at every corner; the circuit fault on the ripple capacitor
   * - V11
     - The whole transistor PLL costs about 0.1 CPU minute a nanosecond, and a
       loop that did not lock stopped the bench.
     - high
     - Two ten-cycle runs at N = 20 only, and a loop that does not lock, count
       or correct prints a failing figure with its reason.
     - CPU minutes printed by the loop, standby and wake benches; measurement
       tests of the failing figures; the standby bench runs its restart deck
       only through two fb edges and its 10 µs hold at a 10 ns step between
       edges; the wake bench runs only through the release and 20 fb cycles,
       and a wake that does not restart, count or correct prints a failing
       figure with its reason

4. Findings of the review of the signed-off design
==================================================

The design signed off at tt, ss and ff was read as a designer reads it at a
design review, with its netlists, benches, model, logic, datasheet and pending
list, one clean-clone CI run, and model bench runs at further conditions inside
the specification's ranges. Each finding below gives the failing case, its
severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The follower's offset, about 22 mV at 3σ, sat on C2 while the ring
       started, and the restart deck held vctrl from an ideal source with no
       offset and no logic delays, so the restart phase was never simulated
       at its worst.
     - high
     - Hold closes six reference periods before the ring starts, the ring
       and the dividers start on one rising edge, and the restart deck runs
       lfilt on transistors at the worst follower seed of a fixed set with
       the routed logic's clock-to-output delays.
     - the standby bench's restart deck at every corner at 100 °C (row
       restart_phase, which misses ±50 ps at every corner and stays pending
       with three recorded attempts, design note 8.5), with relock_ns taken
       from the worst restart; the wake bench's offset_left_mv and sequence
       checks at ss
   * - X2
     - The row loop_start compared the settling run's start with the value it
       was set from, so it printed 0.02 µV whatever the start.
     - medium
     - The figure compares the held node over the first cycle after the
       release with its mean over the run's last 20 cycles.
     - tests of the figure with starts off by known amounts of both signs;
       the row loop_start at every corner
   * - X3
     - A ratio write outside 5 to 10, such as N = 16 in place of m = 8, was
       dropped with no status, and lock stayed set at the old ratio.
     - medium
     - Every write that pll_ctrl cannot serve (a ratio outside 5 to 10, an
       undefined bit, an address with no register, a pump code outside the
       accepted set) is rejected whole and sets a sticky write rejected bit
       in STATUS.
     - logic bench cases ratio_write_rejected and unused_address_rejected,
       run by the sign-off's logic bench
   * - X4
     - The register took any pump code for any band, and codes 0 and 7 break
       the bandwidth and margin rows.
     - medium
     - The model bench judges bandwidth and margin at every code and prints
       them, the register accepts only code 1, the one code at which every
       row holds with 5% to spare at every corner and temperature, and a
       test compares the logic's mask with the model bench's set.
     - logic bench case pump_code_rejected; model bench per-code figures at
       every corner at 0 and 100 °C; tests/test_pump_codes.py
   * - X5
     - The restart figures disagreed between the pending list and the
       datasheet, and one had no run.
     - low
     - Every restart figure names its run.
     - datasheet sections 6.4, 9 and 14 and the pending list
   * - X6
     - The model bench at ss and 0 °C stopped on a noise deck whose operating
       point put tap nodes at 3.5e21 V, so the model's rows had no figure
       there.
     - high
     - The frozen-ring decks start every gate-driven node at mid-supply, the
       reader fails any node beyond a rail, and the locked rows are judged at
       0 and 100 °C at every corner (design notes 5.9 and 1.15).
     - the model bench at tt, ss and ff at 0 and 100 °C in the sign-off
   * - X7
     - CI took 76 minutes with 343 CPU minutes of benches, and the wake bench
       ran its decks in one process and set the sign-off's wall time.
     - high
     - Independent decks run side by side in the loop, wake and model
       benches, the ripple capacitor fault reruns only the block fits, and
       every CI run prints the CPU minutes of every bench and their sum over
       two.
     - benches/cpu_table.py after the sign-off in .ci/run; the pending item
       ci-two-cores while the sum over two exceeds 110 minutes

5. Findings of the review of the fast hop
=========================================

The plan for the fast ratio hop of the architecture's section 9 and the
revised sections 6, 7 and 10 were read by a reviewer with no part in the plan,
who worked cases by hand. W3 and W5 are covered by the release work above. W1,
W2 and W4 belong to the fast hop, which is not built yet, and they are covered
by the work that builds it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A comparator large enough for 2 mV of offset by size puts about 20 fC
       onto C2 at each firing, which moves the locked fb edge.
     - high
     - The lock point is read only when the loop leaves a ratio, with the
       pump off, through a sampling switch that opens before the comparator
       fires, with the offset cancelled by swapped inputs.
     - not built yet: the hop bench's comparator offset and kick, with the
       fast hop (pending ratio-hop)
   * - W2
     - Offset, half a DAC step, INL and the tuning curve's curvature took
       more than the 2.5 mV that the plain loop allows for 300 ns at ss.
     - medium
     - ±2 mV at 3σ in all, the DAC within 0.5 LSB of the line through any
       two codes, interpolation between neighbouring ratios only, and a wider
       loop during the hop where the budget still cannot close.
     - not built yet: the hop bench's preset error and the model's
       hop_settle_ns, with the fast hop
   * - W3
     - In lock one reference period is N oscillator periods, so moving
       osc_en by whole reference edges cannot place the restart phase.
     - medium
     - The ring starts and the dividers are released on the same rising
       edge from a reset state whose first counted edge comes one period
       after enable.
     - the standby bench's restart deck at every corner at 100 °C (row
       restart_phase, met with the calibrated restart, design notes 10.6
       and 12.1); logic bench case wake_sequence; the wake bench's
       sequence checks at ss
   * - W4
     - Stored lock points do not follow temperature, so a tile that warmed
       by 20 °C presets 7.5 mV off.
     - medium
     - Each read shifts the band's other codes by the change it found, and
       codes older than the standby limit expire.
     - not built yet: a logic bench case that heats the model between a read
       and a hop, with the fast hop
   * - W5
     - The recorded benches used 343 CPU minutes, and the model's rows at two
       temperatures and the faults would add about 110 more.
     - high
     - 45 minutes of wall time on 8 cores, faults aimed at short benches,
       and the pending item ci-two-cores while the sum over two cores
       exceeds 110 minutes.
     - the CPU table printed by .ci/run; the fits bench, which the ripple
       capacitor fault reruns in place of the model bench

6. Findings of the review of the release over the operating range
=================================================================

The release was read as built, its clean-clone CI was run again, and further
conditions inside the specification's ranges were run on the model and loop
benches. Each finding is covered by the work below, Y1, Z1, Z3 and Z4 by the
calibrated restart of the architecture's section 6 (design note 10).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - The first fb edge after a wake came +26 to +341 ps from its
       reference edge at 100 °C, a fixed restart delay less one period.
     - high
     - A calibrated restart with a reference delay line whose code a
       binary search over test restarts finds (design notes 10.1 to 10.4).
     - restart_phase at every corner with the code that the calibration
       picks at that corner and N (design note 10.6), the restart block's
       rows, and the logic bench's calibration cases
   * - Y2
     - Three circuit fixes measured in copies were held back, because each
       needed about 100 CPU minutes of benches again.
     - high
     - The sign-off's cost is cut (design notes 9.1 to 9.4 and 9.8), and the
       V-to-I converter's branches, the kick dummy and the 128-fin steering
       buffer are in the circuits (design notes 9.5 and 9.6).
     - the crossing rows band_tuning_slow_small_rc,
       osc_settled_fast_hot_low and pfdcp_static_phase, and the CPU table
       that every CI run prints
   * - Y3
     - At a condition inside the ranges that the sign-off does not run, a
       ring noise deck put an internal node of a ring device at -9.33e3 V.
     - high
     - The cause is removed for every condition (design note 9.7).
     - make noise-grid over tt, ss and ff, 0, 50 and 100 °C, 0.665 and
       0.735 V and RC 0.8 and 1.2, and the test on a stored failing
       operating point in the noise tests
   * - Y4
     - At cold and low supply the N = 20 settling run's static phase error
       crept by -1.08 ps over its last 20 cycles, from the steering
       buffer's offset.
     - medium
     - The 128-fin steering buffer (design note 9.6).
     - phase_settled in the loop bench, and pfdcp_static_phase on the
       detector and pump deck at ss, 0 °C, 0.665 V and RC 1.2
   * - Y5
     - At ss and 0 °C the rows at N = 16 were judged in band 6 while the
       cold lock ended in band 7, and the ratio change was modelled in
       band 6.
     - medium
     - The rows are judged in every band that the search can keep, both
       bands of a near tie, and the ratio change in the band where the
       cold lock ends (design note 9.8).
     - the near-tie and cold-lock-band tests of the model bench's codes,
       and the bands printed by every model bench run
   * - Y6
     - The README told five CI runs in one paragraph, and pending reasons
       ran to 150 words.
     - low
     - The README states one named run's figures and what is open, and a
       pending reason gives the best figure, the cause and its design note.
     - reading
   * - Z1
     - A reference delay before the detector stores a stale UP at wake.
     - high
     - The detector's rst is released by its own flop on the delayed
       reference (design note 10.2), whose D and reset take the logic's
       level so that it arms on the delayed edge at the line's shortest
       code (design note 12.3).
     - restart_arm_edge and restart_first_pulse on the standby bench's
       restarts, wake_first_pulse on the wake deck, and restart_block_arm
       on the restart block's own deck
   * - Z2
     - The plan's coarse stopped stretches saved about 29 of 227 CPU
       minutes, and the rest needed 138 minutes over two cores on the
       slower machine.
     - high
     - The budget is stated for the slower machine, no bench whose rows
       have passed leaves CI, decks end at the edges their rows read, and
       the wake deck is cut by its length (design notes 9.1 to 9.4).
     - the CPU table that every CI run prints, and ci-two-cores on the
       pending list while it misses
   * - Z3
     - A reference delay moves the figures read at the pins.
     - high
     - Every phase figure is read at the detector's inputs (design notes
       10.5 to 10.7).
     - static_phase_error, the ten-cycle runs' offsets and spur, and
       restart_phase, all read between refd and fb, with the delay from
       the ref pin to fb in the datasheet
   * - Z4
     - A fixed replica of kit cells leaves about ±64 to ±70 ps of restart
       phase with mismatch.
     - medium
     - The delay is a line with a code found by calibration (design notes
       10.1 and 10.6), with five bits and steps of 10.5 to 20.7 ps
       (design note 12.2).
     - restart_phase with the code that the calibration picks, and the
       refdel rows that keep the line's range over the restart delay


7. Findings of the review of the second oscillator and the cost levers
======================================================================

The revised sections 4, 7 and 10 of the architecture were read by a reviewer
with no part in the plan. T1 to T4 belong to the second oscillator of the
architecture's section 10, which is not built yet, and stand on the pending
list as second-oscillator until the work that builds it covers them. T5 is
covered by the bench layout of design note 13.1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T5
     - One bench at ss for the restart and the wake was planned to save
       about 20 CPU minutes, but the standby bench runs no open-loop
       correction, so the two benches share only the lock points and the
       hold decks, about 5 minutes.
     - low
     - The lever is dropped. The standby and wake benches stay apart, and
       each runs the shared steps of benches/steps (lock points, hold
       decks, test restarts, the line's curve) for itself (design note
       13.1).
     - the CPU table that every CI run prints, whose standby and wake
       lines are given in design note 13.6
