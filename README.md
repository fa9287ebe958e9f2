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

The rows of the specification are listed below with the worst figure over the corners and the run behind it. Every figure comes from .ci/run on a clean clone of commit f54b812, whose sign-off at 2x wire load ended in SIGNOFF PASS with the four faults caught.

| Row | Limit | Worst figure | Corner | Source and run |
|---|---|---|---|---|
| 1. Range, low end | at most 2.5 GHz | 1.342 GHz | ff, 100 °C | schematic, osc bench |
| 1. Range, high end | at least 5.0 GHz | 5.572 GHz | ss, 0 °C | schematic, osc bench |
| 1. Band overlap | at least 10% | 33.8% | ss, 100 °C | schematic, osc bench |
| 2. Bandwidth, N = 10, 16, 20 | 6 to 20 MHz | 8.20 to 10.40 MHz | tt, ss | model, model bench |
| 2. Phase margin | at least 50° | 56.2° | ff | model, model bench |
| 3. Jitter, 10 kHz to 100 MHz | at most 5 ps | 4.17 ps | ss | model, model bench |
| 4. Reference spur at N = 20 | at most -35 dBc | -52.5 dBc | ff | schematic, loop bench ten-cycle runs |
| 5. Static phase error | ±15 ps | -9.63 ps | ff | schematic, loop bench settling runs |
| 6. Relock after 10 µs at 100 °C | at most 300 ns | 246 ns | ss | model from the standby bench's transistor droop and restart |
| 7. Cold lock with band search | at most 3 µs | 1.254 µs | ss | model, model bench |
| 8. Power at 5 GHz | at most 12 mW | 0.604 mW | tt | schematic, loop bench ten-cycle runs |
| Lock after a 100 ps step | at most 1000 ns | 246.1 ns | ff | schematic, loop bench settling runs |
| Model against transistors | at most 20% | 9.43% | ss | settling run and model |
| Logic bench, reset test | 0 failures, 0 unknown | 0, 0 | | RTL in Icarus with cocotb around the model |
| Logic setup, hold, routing | at least 0 ns, 0 | 0.477 ns, 0.022 ns, 0 | slow, fast | routed layout, flow bench |
| Ratio change in one band (stretch) | 300 ns | 666 ns, unmet | ss | model, model bench |
| Supply-induced jitter (stretch) | printed | 77.0 ps | ss | model, model bench |

The wake with pll_ctrl acting in the run, on transistors at 100 °C (wake bench, `make wake CORNER=ss`), is listed below at ss, which CI runs, and at tt and ff, run by hand, all at 2x wire load. The whole PLL is started at its open-loop corrected lock point plus the worst release error of a 10 µs transistor hold, and pll_ctrl, in Icarus through d_cosim, takes it into standby and wakes it. The model is started from the transistor run's held error and first fb phase at the release.

| Figure, 100 °C | ss, N = 10 | ss, N = 20 | tt, N = 10 | tt, N = 20 | ff, N = 10 | ff, N = 20 | Limit |
|---|---|---|---|---|---|---|---|
| First fb edge after the release (ps) | -131.2 | +57.9 | -189.7 | +22.7 | -203.3 | -28.6 | 50, the architecture's budget |
| vctrl step as hold closes (mV) | -0.650 | -0.636 | -1.044 | -0.763 | -1.198 | -1.283 | |
| Held node at the release against the lock point (mV) | -0.418 | -0.440 | +0.414 | -0.437 | -0.274 | +0.372 | ±2.5 (own row wake_held_error) |
| Largest transistor less model phase error, 20 cycles (ps) | 5.73 | 5.04 | 8.79 | 3.44 | 6.35 | 2.29 | 10 (own row wake_model) |
| Model's relock from that state (ns) | 218 | 62 | 142 | 58 | 150 | 42 | 300 (own row wake_relock) |

doc/plots/wake_transient.png draws the ss run at both ratios, by `python3 -m benches.wake_plot build/wake/ss`.

The sign-off, `signoff run signoff/pll.toml`, ended in SIGNOFF PASS in that run: all 39 rows, the specification's and the project's own, passed at every corner they name, and the four faults were caught. The whole .ci/run took 75.6 minutes of wall time and 395 CPU minutes on 8 cores, of which the benches used 343 (about 172 over two cores), against the 30 minutes and the 100 CPU minutes over two cores aimed at. What stays open is not a row of the sign-off and is listed in signoff/pending with its reason, which CI prints: the stretch row for a ratio change (666 ns at ss against 300), the CPU time of the loop and wake benches, the restart phase's budget, and the crossed corners that run outside CI. Section 14 of the datasheet gives each with its best figure.

The four faults are patches that the sign-off applies to a copy. They are listed below.

| Fault | Slip | Caught by |
|---|---|---|
| ripple_capacitor | C2 written as 1.5 pF instead of 0.5 pF | phase_margin, a row of the model |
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
| make crossings-benches | The osc and model benches at the four crossed conditions at 2x wire load, outside CI |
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
