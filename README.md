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

doc/datasheet.rst holds every figure at every corner, the operating modes, the registers, the margins at 1x and 2x wire load, phase noise by source, the band plan, power by block, the crossed corners and the unmet items, each with the run that made it. No analog block is drawn, so every analog figure comes from the schematic with 0.30 fF of wire on every local net (twice the 0.15 fF estimate, the load at which the design is signed off), or from the phase-domain model fed by block simulations of the schematic. The logic's figures come from its routed layout.

The rows of the specification are listed below with the worst figure over the corners and the run behind it. Every figure comes from .ci/run on a clean clone of commit 70a707d, whose sign-off at 2x wire load ended in SIGNOFF OPEN: every row of the specification passed at every corner and temperature it names, and the one failure, the project's own row restart_phase, is on the pending list. The model's rows are judged at 0 and 100 °C at every corner.

| Row | Limit | Worst figure | Corner | Source and run |
|---|---|---|---|---|
| 1. Range, low end | at most 2.5 GHz | 1.342 GHz | ff, 100 °C | schematic, osc bench |
| 1. Range, high end | at least 5.0 GHz | 5.572 GHz | ss, 0 °C | schematic, osc bench |
| 1. Band overlap | at least 10% | 33.8% | ss, 100 °C | schematic, osc bench |
| 2. Bandwidth, N = 10, 16, 20 | 6 to 20 MHz | 6.61 to 13.22 MHz | ss 0 °C, ff 100 °C | model, model bench |
| 2. Phase margin | at least 50° | 56.2° | ff, 0 °C | model, model bench |
| 3. Jitter, 10 kHz to 100 MHz | at most 5 ps | 4.74 ps | ss, 0 °C | model, model bench |
| 4. Reference spur at N = 20 | at most -35 dBc | -52.5 dBc | ff | schematic, loop bench ten-cycle runs |
| 5. Static phase error | ±15 ps | -9.63 ps | ff | schematic, loop bench settling runs |
| 6. Relock after 10 µs at 100 °C | at most 300 ns | 282 ns | ss | model from the standby bench's transistor droop and worst restart |
| 7. Cold lock with band search | at most 3 µs | 1.254 µs | ss, 100 °C | model, model bench |
| 8. Power at 5 GHz | at most 12 mW | 0.604 mW | tt | schematic, loop bench ten-cycle runs |
| Lock after a 100 ps step | at most 1000 ns | 246.1 ns | ff | schematic, loop bench settling runs |
| Model against transistors | at most 20% | 9.43% | ss | settling run and model |
| Logic bench, reset test | 0 failures, 0 unknown | 0, 0 | | RTL in Icarus with cocotb around the model |
| Logic setup, hold, routing | at least 0 ns, 0 | 0.470 ns, 0.021 ns, 0 | slow, fast | routed layout, flow bench |
| Ratio change in one band (stretch) | 300 ns | 1794 ns, unmet | ss, 0 °C | model, model bench |
| Supply-induced jitter (stretch) | printed | 196.9 ps | ss, 0 °C | model, model bench |

The restart after a wake is measured by the standby bench with lfilt holding on transistors at the worst follower seed and the routed logic's clock-to-output delays. Its first fb edge comes +26.3 to +209.1 ps from its reference edge at tt, +151.5 to +340.8 ps at ss and -108.5 to +91.0 ps at ff, at N = 10 and 20 and 100 °C, against the ±50 ps of the project's row restart_phase, which stays open after three recorded attempts (datasheet section 6.4, design note 8.5). Relock from the worst restart meets 300 ns at every corner.

The wake with pll_ctrl acting in the run, on transistors at 100 °C (wake bench, `make wake CORNER=ss`), is listed below at ss from the same CI run, 2x wire load. The whole PLL is started at its open-loop corrected lock point plus the worst release error of a 10 µs transistor hold, and pll_ctrl, in Icarus through d_cosim, takes it into standby and wakes it: hold closes on the wake edge with the ring stopped, and 6.5 periods later the ring, the pump and the dividers start on one rising edge. The model is started from the transistor run's held error and first fb phase at the release. The follower runs at its nominal offset here.

| Figure, ss, 100 °C | N = 10 | N = 20 | Limit |
|---|---|---|---|
| First fb edge after the release (ps) | -152.3 | +36.8 | ±50, the architecture's budget |
| Offset left on vctrl at the release (mV) | -0.062 | -0.068 | 1, the architecture's budget |
| Held node before the release against the lock point (mV) | -0.481 | -0.509 | ±2.5 (own row wake_held_error) |
| Largest transistor less model phase error, 20 cycles (ps) | 7.00 | 6.62 | 10 (own row wake_model) |
| Model's relock from that state (ns) | 254 | 98 | 300 (own row wake_relock) |

doc/plots/wake_transient.png draws both ratios of the same bench run by hand on the tree before that commit, which gave the same figures, by `python3 -m benches.wake_plot FOLDER` on its run folder.

The sign-off, `signoff run signoff/pll.toml`, ended in SIGNOFF OPEN in that run: 40 of its 41 spec items passed at every corner and temperature they name, the row restart_phase failed and is pending, and the four faults were caught in 790 s. The whole .ci/run took 98 minutes of wall time on 8 cores (96 of them the sign-off), with a release run of the same commit sharing the machine at low priority, against the 30 minutes that the specification aims CI at and the 45 that the sign-off aims at. The benches used 406.7 CPU minutes, 203.4 over two cores, against 110, so a 2-core machine of that speed could not finish CI within its 120 minutes (pending item ci-two-cores). What else stays open is listed in signoff/pending with its reason, which CI prints: the stretch row for a ratio change, the CPU time over two cores, and the crossed conditions that run outside CI. Section 14 of the datasheet gives each with its best figure. `signoff run signoff/pll.toml --release` on a clean clone of the same commit, run beside the CI at low priority, ended in SIGNOFF FAIL: the spec check failed on restart_phase, the one failing row, which a release does not accept while it is open and has no record of being out of reach, and the four faults were caught in 808 s. A clean-clone .ci/run on commit aebc59f, with the circuits and benches of 70a707d, again ended in SIGNOFF OPEN with restart_phase the one failure and the four faults caught, in 96 minutes of sign-off wall time and 501.3 CPU minutes of benches (250.7 over two cores) on a machine shared with by-hand crossing runs; a release run beside it at low priority timed out on starved benches and gives no verdict (datasheet section 14). A clean-clone .ci/run on commit 4c6e1f9, with the same circuits and benches on an otherwise idle machine, passed and ended in SIGNOFF OPEN with restart_phase the one failure and the four faults caught in 638 s, in 81 minutes of sign-off wall time (83 for the whole .ci/run) and 475.1 CPU minutes of benches, 237.5 over two cores (datasheet sections 14 and 15).

The four faults are patches that the sign-off applies to a copy. They are listed below.

| Fault | Slip | Caught by |
|---|---|---|
| ripple_capacitor | C2 written as 1.5 pF instead of 0.5 pF | fit_phase_margin, the model's phase margin from the block fits alone |
| divider_stack_order | the divider's first bit with its load transistor nearest the dynamic node again | divider_count, the divider chain at 100 °C |
| logic_tie_upper | the band search keeps the upper band of a tie | logic_bench |
| flow_no_hold_repair | the flow skips timing repair after the clock tree and after global routing | logic_hold, on the routed layout |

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
| benches/ | Block decks in plain ngspice, and the Python that fills, runs and measures them |
| sizing/ | Device sweeps, the table reader and one sizing script a block |
| model/ | Phase-domain model of the loop: transfer, band search, cycle-by-cycle transient, lock, noise |
| rtl/ | pll_ctrl, the calibration and standby logic |
| flow/ | The OpenROAD configuration, constraints and flow script of pll_ctrl |
| tb/ | The cocotb bench of pll_ctrl with its plant, the Icarus reset test, and the wrapper that runs pll_ctrl inside the wake deck |
| signoff/ | Locked limits, the sign-off configuration and the pending list |
| tests/ | Tests of the model and of every measurement, with test cases and planted faults |
| doc/ | Datasheet, design review, design notes and plots |
