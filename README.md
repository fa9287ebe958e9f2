# pairband-tile-pll

pairband-tile-pll is an integer-N charge-pump clock PLL for one tile of a many-core accelerator. It makes 2.5 to 5.0 GHz in 500 MHz steps from a 250 MHz reference (N = 10 to 20, even), at 0.7 V ±5% and 0 to 100 °C, on ASAP7 low-threshold FinFETs (nmos_lvt, pmos_lvt). It is a pre-layout design on predictive models.

Its standby stops the oscillator but keeps the band code in the logic and the filter voltage on an isolated capacitor, so that a tile relocks in a few hundred nanoseconds instead of paying a cold lock with a band search on every wake. The hold switch, the oscillator enable and the divider restart are part of the transistor loop, and the calibration logic pll_ctrl (rtl/) runs the band search, lock detection, registers and the standby controller.

## 1. Block diagram

Every analog block is a hand-written SPICE subcircuit in circuits/, and circuits/pll.sp connects them.

```
            +-----+ up  +----+        vctrl  +-----------------+ tap +------+ clk_out
 ref ------>| pfd |---->| cp |-------+------>| vco  5 stages   |---->| obuf |-------->
            |     |---->|    |       |       | 8 bands         |     |      |--+
            +-----+ dn  +----+    +-------+  +-----------------+     +------+  | clk_div
               ^  rst     ^ nbias | lfilt | hold, preset  ^ band               v
               |          |       +-------+ vmid          |              +------+------+
               | fb    +------+     ^                     |              | div2 | divm |
               +-------| bias |-----+                     |              | tspc | 5-10 |
               |       +------+                           |              +------+------+
               |                                          |                     | fb
               |       +----------------------------------+---------------------+
               +-------| pll_ctrl: registers, sequencer, band search, lock detect,  |
                       | standby controller (SystemVerilog, reference clock)        |
                       +------------------------------------------------------------+
                 controls: band, m, pump code, cp_en, hold, preset, osc_en, div_rst
```

The blocks are listed in the following table.

| Block | Function |
|---|---|
| pfd | NAND-reset three-state detector with a delayed reset and a rst input |
| cp | Switched-source pump, (code + 1) × 5 µA, with a replica equaliser |
| lfilt | R and C1 with ripple capacitor C2, T-switch hold with follower, preset to vmid |
| vco | Five current-starved stages, V-to-I, decoder to seven thermometer-coded capacitors |
| obuf | Full-swing buffer with separate stages for the tile and the divider |
| bias | Beta multiplier with start-up, pump reference nbias and window centre vmid |
| div2 | TSPC divide-by-2 with reset |
| divm | Counter dividing by 5 to 10 with reset |
| pll_ctrl | Calibration and standby logic at the reference rate (rtl/pll_ctrl.sv) |

## 2. Results

doc/datasheet.rst holds every figure at every corner, the operating modes, the registers, the margins at 1x and 2x wire load, phase noise by source, the band plan, power by block, the crossed conditions and the unmet items, each with the run that made it. No analog block is drawn, so every analog figure comes from the schematic with 0.30 fF of wire on every local net (twice the 0.15 fF estimate, the load at which the design is signed off), or from the phase-domain model fed by block simulations of the schematic. The logic's figures come from its routed layout.

Every figure below comes from .ci/run on a clean clone of commit 6801ee6 with an empty HOME. Its tests passed (931, with 3 listed misses). Its sign-off at 2x wire load ended in SIGNOFF PASS: the lock check passed, 60 of 60 spec items passed at every corner, temperature and crossed condition they name, and all five faults were caught. Only SIGNOFF PASS is signed off. The rows of the specification are listed below with the worst figure over the corners and 0 and 100 °C.

| Row | Limit | Worst figure | Corner | Source and bench |
|---|---|---|---|---|
| 1. Range, low end | at most 2.5 GHz | 1.213 GHz | ff, 100 °C | schematic, osc |
| 1. Range, high end | at least 5.0 GHz | 5.940 GHz | ss, 100 °C | schematic, osc |
| 1. Band overlap | at least 10% | 52.7% | ss, 100 °C | schematic, osc |
| 2. Bandwidth, N = 10, 16, 20 | 6 to 20 MHz | 8.57 to 17.04 MHz | ss 0 °C, ff 100 °C | model, model |
| 2. Phase margin | at least 50° | 53.3° | ss, 100 °C | model, model |
| 3. Jitter, 10 kHz to 100 MHz | at most 5 ps | 4.30 ps | ss, 0 °C | model, model |
| 4. Reference spur at N = 20 | at most -35 dBc | -53.3 dBc | ff | schematic, loop ten-cycle runs |
| 5. Static phase error | ±15 ps | -5.23 ps | ff | schematic, loop settling runs |
| 6. Relock after 10 µs at 100 °C | at most 300 ns | 110 ns | tt | model from the standby bench's droop and worst calibrated restart |
| 7. Cold lock with band search and calibration | at most 3 µs | 2.362 µs | ss, 0 °C | model, model |
| 8. Power at 5 GHz | at most 12 mW | 0.622 mW | tt | schematic, loop ten-cycle runs |
| Lock after a 100 ps step | at most 1000 ns | 222.1 ns | tt | schematic, loop settling runs |
| Model against transistors | at most 20% | 5.83% | ss | settling run and model |
| Restart phase at 100 °C, worst follower seed | ±50 ps | +22.8 ps | tt | schematic, standby bench |
| Logic bench, reset test | 0 failures, 0 unknown | 0, 0 | | RTL in Icarus with cocotb around the model |
| Logic setup, hold, routing | at least 0 ns, 0 | 0.474 ns, 0.022 ns, 0 | slow, fast | routed layout, flow |
| Ratio change in one band (stretch) | 300 ns | 678 ns, unmet | ss, 0 °C | model, model |
| Supply-induced jitter (stretch) | printed | 121.0 ps | ss, 0 °C | model, model |

The crossed conditions that once failed are rows of the sign-off and hold in the same run: the least tuning ratio of a band at ss, 100 °C, 0.665 V and RC 0.8, the lock band's settling at ff, 100 °C, 0.665 V and RC 0.8, and the detector and pump's static phase error at ss, 0 °C, 0.665 V and RC 1.2 at the worst pump seed, all from the schematic (datasheet section 13).

The restart after a wake is calibrated (datasheet section 5.6, design notes 10 and 12). The IP retimes osc_en and div_rst on ref, the ring's first counted edge comes one whole period after enable, a delay line of 32 codes in steps of 10.5 to 20.7 ps sits before the detector, and pll_ctrl finds its code by a binary search over five test restarts after a cold lock and steps it on every wake. The detector's release flop takes the logic's level, so it arms on the delayed edge at every code. In the same run the standby bench, at the worst follower seed and 100 °C, put the first fb edge +17.9 and +22.8 ps from its delayed reference edge at tt, +22.2 and +15.6 ps at ss and +18.2 and +16.5 ps at ff at N = 10 and 20, against ±50 ps, with codes 10 and 11, and relock took 110 ns at tt and 98 ns at ss and ff. The restart delay from the ref pin moves by only 5 to 22 ps between 0 and 100 °C, and the search picks codes 10 to 12 at both ends (make restart-drift by hand, design note 12.1). The growth of 143 to 174 ps when cold that an earlier record showed came from a restart deck whose operating point left vctrl near vss, and a restart now checks where vctrl starts.

The wake with pll_ctrl acting in the run, on transistors at ss and 100 °C (wake bench, `make wake CORNER=ss`), is listed below from the same CI run. The whole PLL starts at its open-loop corrected lock point plus the worst release error of a 10 µs transistor hold, and pll_ctrl, in Icarus through d_cosim, takes it into standby and wakes it with the calibrated code. The model starts from the transistor run's held error and first fb phase at the release. The follower runs at its nominal offset here.

| Figure, ss, 100 °C | N = 10 | N = 20 | Limit |
|---|---|---|---|
| First fb edge after the release, at the detector's inputs (ps) | +19.7 | +15.0 | ±50, the architecture's budget |
| Offset left on vctrl at the release (mV) | -0.044 | -0.047 | 1, the architecture's budget |
| Held node before the release against the lock point (mV) | -0.380 | -0.398 | ±2.5 (own row wake_held_error) |
| Largest transistor less model phase error, 20 cycles (ps) | 0.95 | 0.74 | 10 (own row wake_model) |
| Widest of the first three up pulses (ps) | 64.7 | 60.9 | own row wake_first_pulse |
| Model's relock from that state (ns) | 74 | 82 | 300 (own row wake_relock) |

doc/plots/wake_transient.png draws both ratios of the clean-clone CI run on commit 3bbf442, with the four-bit line, by `python3 -m benches.wake_plot FOLDER` on its run folder.

The sign-off took 76 minutes of wall time on 8 cores, 68 of them for the spec group and 8 for the faults, and the whole .ci/run 77 minutes, against the 30 minutes that the specification aims CI at. The transistor transient decks run under KLU, which gives the same edges within 3 fs at 0.6 to 0.8 times the CPU of a deck, with guards that send a deck back to Sparse where KLU stops or its operating point fails (design note 11.1), and the wake decks now run under KLU too (design note 13.3). The benches used 422.9 CPU minutes, 211.5 over two cores, against 520.8 on commit ad99ca2 on the same machine (datasheet section 15). Every figure of that run other than three wake rows, which moved by at most 0.0003 ps and 0.001 mV with the wake decks under KLU, was the same to its printed digit. A 2-core machine of the slower kind would not finish CI within its 120 minutes (pending item ci-two-cores). What stays open is listed in signoff/pending, which CI prints. It holds the stretch row for a ratio change, the CPU time over two cores, the divm block deck's margin clock and the second oscillator, which is not built yet, each with its best figure and design note.

The faults are patches that the sign-off applies to a copy. They are listed below.

| Fault | Slip | Caught by |
|---|---|---|
| ripple_capacitor | C2 written as 1.5 pF instead of 0.5 pF | fit_phase_margin, the model's phase margin from the block fits alone |
| divider_stack_order | the divider's first bit with its load transistor nearest the dynamic node again | divider_count, the divider chain at 100 °C |
| logic_tie_upper | the band search keeps the upper band of a tie | logic_bench |
| flow_no_hold_repair | the flow skips timing repair after the clock tree and after global routing | logic_hold, on the routed layout |
| sampler_swapped | the restart sampler's two inputs swapped, so its reading points the calibration the wrong way | sampler_error, the restart block's own deck |

## 3. Set-up and use

The project needs ngspice 45 with OSDI and its Icarus co-simulation library ivlng, the ASAP7 kit under $PDK_ROOT, Python 3.11 with the packages of requirements.txt (cocotb among them), Icarus Verilog 13, yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, KLayout, GNU make and time, and the `signoff` command. `signoff` is the project's sign-off tool, and only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list. `signoff run signoff/pll.toml` runs at twice the 0.15 fF wire load estimate, as the estimate of drawn wiring, and `-D wire_scale=1` runs it at the estimate.

Two commands do all set-up on a fresh machine. The first runs the main job, the loop bench at the typical corner. The second passes the tests.

```
python3 -m pip install -r requirements.txt && make loop CORNER=tt
python3 -m pip install -r requirements.txt && make test
```

The bench targets take CORNER and WIRE, the wire load in units of the 0.15 fF estimate (1 unless given). The other targets are these.

| Target | What it does |
|---|---|
| make tables | Device and stage-delay tables at tt, ss and ff (build/tables/) |
| make sizes | Every sizing script, printing the sizes its circuit uses |
| make blocks CORNER=ss | Every block deck at one corner |
| make osc CORNER=ff | Tuning curves of all bands, overlap, span and the ring's settling |
| make drift CORNER=ss | Margin of a band chosen at 0 °C or 100 °C at the other end, every N |
| make convergence | The ring's frequency and wander against maximum step and reltol |
| make loop CORNER=tt | The loop bench: settling runs with a behavioural oscillator and dividers at N = 20 and at the N with the lowest lock point, the model's agreement, and ten cycles of the whole transistor PLL with the reference early and late |
| make loop-full CORNER=tt | The whole 500 ns transistor loop at N = 20, about 100 CPU minutes a corner (recorded at tt and ss in the datasheet's section 6.3) |
| make loop-behavioural | The whole loop with behavioural oscillator, buffer and dividers |
| make model CORNER=ss | The model bench: block fits, bandwidth and phase margin at every pump code, jitter by source, cold lock, ratio change, supply-induced jitter |
| make fits CORNER=ss | The block fits alone and the loop's bandwidth and phase margin at the accepted pump codes, the bench that the ripple capacitor fault reruns |
| make standby CORNER=ss | The standby bench at 100 °C: held-voltage droop and release error on transistors with mismatch seeds, the restart phase of the first fb edge with lfilt holding on transistors at the worst follower seed and the routed logic's delays, and the model's relock from the worst restart |
| make wake CORNER=ss | The wake bench at 100 °C: the whole transistor PLL with pll_ctrl acting through d_cosim, from lock through standby and wake to 20 fb cycles after the release at N = 10 and 20, against the model started from the same state |
| make divider CORNER=ff | The divider chain's count on a free-running 5.05 GHz clock at 100 °C |
| make pfdcp | The detector and pump's static phase error at the slow, cold crossing, at the N = 20 lock point with the three worst of 20 pump seeds |
| make noise-grid | The ring noise decks' operating points at tt, ss and ff, 0, 50 and 100 °C, 0.665 and 0.735 V and res_scale and cap_scale 0.8 and 1.2, 72 conditions, outside CI |
| make power CORNER=tt | Supply power of each block in lock at N = 20 and 5 GHz, outside the sign-off |
| make crossings | Every block deck at the four crossed conditions beside tt, ss and ff, against the block limits that the project states |
| make crossings-benches | The osc, model and loop benches at the four crossed conditions at 2x wire load, outside CI |
| make margins | `signoff run` at 1x and at 2x the wire load estimate, and the margin table of the datasheet's section 7 |
| make logic | Latch count of pll_ctrl, its Icarus reset test, and its cocotb bench around the model |
| make flow | pll_ctrl through the stock OpenROAD flow for asap7 to a routed layout, its slacks at slow and fast and its routing violations, the controls' clock-to-output delays in benches/logic_delays.json (generated, committed), and doc/plots/logic_layout.png |
| make signoff | `signoff run signoff/pll.toml`, every bench at every corner at twice the wire load estimate |

The logic bench (`make logic`, or `python3 -m benches.run logic --workdir build/logic`) synthesises rtl/pll_ctrl.sv with yosys and counts latches, runs the reset test tb/reset_test.sv in Icarus, and runs the cocotb bench tb/test_pll_ctrl.py, whose plant steps the phase-domain model one reference period for each reference edge. It prints failures, unknown_outputs and latches.

The flow bench (`make flow`, or `python3 flow/flow.py` under the sign-off) runs the stock flow to a routed and finished layout in build/flow, times it in its own OpenSTA session at the slow and the fast corner with the extracted parasitics, and prints setup_slack_ns, hold_slack_ns and route_violations. The flow's make lvs fails as installed, so the routed logic has no LVS, and nothing runs in its place.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One block a file, and pll.sp, the top level that decks include |
| benches/ | The Python that fills, runs and measures the decks, one module a bench |
| benches/decks/ | Block and bench decks in plain ngspice |
| benches/steps/ | The steps that more than one bench runs (tuning points, lock points, open-loop correction, pump seeds, hold runs, restarts, the delay code, noise), which the benches import and which import no bench |
| sizing/ | Device sweeps, the table reader and one sizing script a block |
| model/ | Phase-domain model of the loop: transfer, band search, cycle-by-cycle transient, lock, noise |
| rtl/ | pll_ctrl, the calibration and standby logic |
| flow/ | The OpenROAD configuration, constraints and flow script of pll_ctrl |
| tb/ | The cocotb bench of pll_ctrl with its plant, the Icarus reset test, and the wrapper that runs pll_ctrl inside the wake deck |
| signoff/ | Locked limits, the sign-off configuration and the pending list |
| tests/ | Tests of the model and of every measurement, with test cases and planted faults |
| doc/ | Datasheet, design review, design notes and plots |
