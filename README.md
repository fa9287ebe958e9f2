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

Sections 2.1 to 2.4 hold the figures of one `signoff run signoff/pll.toml` on commit 069511a, made by .ci/run on a clean clone at the estimated wire load of 0.15 fF a net, with the tt column of the loop bench from a later run at the same load on commit 24b89ab, whose circuits are the same. The counter was changed after both (design note 2.10), so section 2.5 gives every row of the present circuit at 1x and 2x the wire load. Every figure comes from the schematic, or from the phase-domain model fed by block simulations of the schematic, as each table says. None comes from an extracted layout, because no block is drawn yet.

### 2.1 Oscillator

The oscillator figures are these, from the osc bench (three control voltages a band, every point read 1.5 ns after enable at the shared 2 ps step), schematic.

| Figure | tt 0 °C | tt 100 °C | ss 0 °C | ss 100 °C | ff 0 °C | ff 100 °C | Limit |
|---|---|---|---|---|---|---|---|
| Lowest frequency (GHz) | 0.820 | 0.906 | 0.570 | 0.631 | 1.222 | 1.346 | at most 2.5 |
| Highest frequency (GHz) | 7.80 | 7.74 | 6.45 | 6.46 | 9.24 | 9.10 | at least 5.0 |
| Least overlap of adjacent bands (%) | 53.7 | 44.4 | 33.9 | 28.7 | 66.5 | 53.9 | at least 10 |
| Span, highest over lowest | 9.51 | 8.55 | 11.31 | 10.24 | 7.56 | 6.76 | stretch |
| Least tuning ratio of a band | 1.89 | 1.78 | 1.75 | 1.67 | 2.01 | 1.86 | at least 1.6 (project) |
| Kvco/f at 5 GHz (/V) | 1.47 | 1.37 | 1.55 | 1.46 | 1.64 | 1.49 | |
| Duty cycle at clk_out (%) | 50.6 to 52.5 | 50.6 to 52.5 | 50.5 to 52.5 | 50.5 to 52.4 | 50.6 to 52.6 | 50.7 to 52.6 | 45 to 55 (project) |
| Lock band's settling, second 3 ns window against the first (ppm) | 42.0 | 36.1 | 30.8 | 41.7 | 46.0 | 28.1 | within ±62.5 (project) |
| CPU minutes | 8.4 | 8.0 | 9.7 | 8.9 | 8.1 | 7.8 | |

The bands span 6.8:1 to 11.3:1 against the specification's description of about 5:1. The model's jitter by source puts the filter resistor and the pump at 18 to 23% of the jitter power, under the third that would call for narrower bands (design review V4), so the span is kept as margin for a slower drawn ring and for temperature. The drift bench gives the least margin by which a band chosen at one end of 0 to 100 °C still reaches its target at the other, for every N: 16.8% at tt and 7.9% at ss (project row, at least 0%), at 6.7 and 6.4 CPU minutes, and 24.7% at ff at 9.1 CPU minutes.

### 2.2 Loop model

The model rows are these, from the model bench at each corner. Every parameter comes from block simulations of the schematic that the bench runs at that corner (pump currents, tuning curves of the chosen bands, an AC fit of the filter with its loads, the reset pulse and the divider delay), and the figures are the model's. Jitter is an estimate from the ring's impulse sensitivity and .noise of its devices at the cycle's bias points, .noise of the pump and the divider, the filter resistor's thermal noise and a -150 dBc/Hz reference floor, not from a noisy simulation.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Least bandwidth, N = 10, 16, 20 (MHz) | 9.59 | 10.97 | 8.61 | at least 6 |
| Greatest bandwidth (MHz) | 10.23 | 11.60 | 10.20 | at most 20 |
| Least phase margin (°) | 60.1 | 58.5 | 55.4 | at least 50 |
| Jitter, 10 kHz to 100 MHz at 5 GHz (ps rms) | 3.98 | 4.51 | 3.53 | at most 5 |
| of which the ring (ps) | 3.53 | 4.08 | 3.10 | |
| of which the filter resistor (ps) | 1.73 | 1.81 | 1.61 | |
| of which the detector and pump (ps) | 0.55 | 0.60 | 0.49 | |
| of which the reference floor (ps) | 0.10 | 0.11 | 0.11 | |
| of which the dividers (ps) | 0.11 | 0.24 | 0.08 | |
| Cold lock with band search, worst N and starting phase (µs) | 1.00 | 1.25 | 0.88 | at most 3 |
| Ratio change inside one band to 100 ppm (ns) | 462 | 678 | 378 | 300, stretch |
| Fitted r_zero, c_int, c_ripple (kΩ, pF, pF) | 9.41, 10.01, 0.503 | 11.35, 12.01, 0.603 | 7.47, 8.01, 0.403 | |
| Pump up and down at the N = 20 lock point, code 1 (µA) | 9.98, 9.96 | 10.68, 10.61 | 11.69, 11.66 | |
| Reset pulse, divider delay (ps) | 35.0, 49.4 | 38.7, 65.1 | 28.8, 39.9 | |
| CPU minutes | 10.7 | 10.7 | 8.8 | |

The phase noise by source at tt, doc/plots/phase_noise.png, was drawn by `python3 -m benches.plots --noise FOLDER` from the tt run folder of the model bench in the same CI run, and the tuning curves at tt and 0 °C, doc/plots/tuning_curves.png, by `python3 -m benches.plots --osc FOLDER --label "tt, 0 °C"` from that run's osc folder. The ratio change row is a stretch row and is not met.

### 2.3 Loop on transistors

The loop bench judges the loop in two runs at each corner, schematic. The settling runs put the detector, pump (with the worst of 20 mismatch seeds), filter and bias on transistors around a behavioural oscillator and dividers fitted to their benches at that corner, at N = 20 and at the N whose lock point sits lowest in its band, each started at its own lock point with a 100 ps reference step, for 500 ns. The ten-cycle runs put the whole PLL on transistors at N = 20, started in lock after an open-loop correction of vctrl, with the reference 20 ps early and then 20 ps late. The ss and ff columns come from the CI run on commit 069511a. In that run the tt settling run stopped on a timestep too small (design note 1.13), so the tt column comes from `signoff run signoff/pll.toml -D wire_scale=1` on commit 24b89ab, in which both tt settling runs stopped on a timestep too small once and ran through when run again with the tighter tolerances.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lock held after the 100 ps step (ns) | 134.1 | 126.1 | 246.1 | at most 1000 | settling |
| Static phase error, worse of the two N (ps) | -8.62 | -5.90 | -7.59 | -15 to 15 | settling |
| Change of the last 20 cycles' mean against the 20 before (ps) | -0.48 | -0.43 | 0.02 | -1 to 1 (project) | settling |
| N of the second settling run | 12 | 20 | 20 | | settling |
| Model against transistors after the step (% of the step) | 5.81 | 7.42 | 6.38 | at most 20 | settling and model |
| Open-loop drift at the ten-cycle runs' vctrl (ps a cycle) | 0.044 | 0.246 | -0.031 | -0.25 to 0.25 (project) | open loop |
| Cycles with a wrong count, both runs | 0 | 0 | 0 | 0 (project) | ten cycles |
| Sign of early less late net charge, and the difference (fC) | +1, 1.92 | +1, 1.97 | +1, 1.98 | +1 (project) | ten cycles |
| Spread of the fb delay from its clk_out edge (ps) | 0.27 | 0.05 | 0.17 | at most 1 (project) | ten cycles |
| Reference spur (dBc) | -54.9 | -55.3 | -52.3 | at most -35 | ten cycles |
| Supply power (mW) | 0.562 | 0.436 | 0.753 | at most 12, tt | ten cycles |
| Band, pump seed and its up and down mismatch | 6, 16, 3.57% | 7, 16, 3.26% | 5, 16, 3.99% | | |
| CPU minutes of the bench | 50.5 | 39.0 | 40.4 | | |

The bench's CPU time is 39 to 50 minutes a corner against its target of 20, most of it in the two ten-cycle and the two open-loop runs of the whole transistor PLL at the 2 ps step (design note 3.4). This stands on the pending list. The spur and power come from the ten-cycle runs, so they include the correction that the 20 ps offsets start. The whole 500 ns transistor loop (make loop-full) was not run at this commit. The settling run at ss and N = 20 is drawn in doc/plots/lock_transient.png by `python3 -m benches.plots --loop FOLDER --vdd 0.665` from the ss run folder of the loop bench in the CI run on commit 069511a.

### 2.4 Logic

The logic bench (RTL of pll_ctrl around the phase-domain model, no SPICE corner) gave failures 0 over 530 checks, unknown_outputs 0 in the Icarus reset test and no latch in synthesis, in 0.3 CPU minutes. Its cold-start case keeps the same band as the model's search at every N, and the counting lock detector shows lock 856 ns after the enable write.

Rows that are not met yet, and parts of the specification that are not built yet, are listed with their reasons in signoff/pending, which CI prints.

## 3. Set-up and use

The project needs ngspice 45 with OSDI, the ASAP7 kit under $PDK_ROOT, Python 3.11 with the packages of requirements.txt (cocotb among them), Icarus Verilog 13, yosys with read_slang, GNU make, and the `signoff` command. `signoff` is the project's sign-off tool, and only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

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
| make loop-full CORNER=tt | The whole 500 ns transistor loop at N = 20 |
| make loop-behavioural | The whole loop with behavioural oscillator, buffer and dividers |
| make model CORNER=ss | The model bench: block fits, bandwidth, phase margin, jitter by source, cold lock, ratio change, supply-induced jitter |
| make standby CORNER=ss | The standby bench at 100 °C: held-voltage droop and release error on transistors with mismatch seeds, the restart phase of the first fb edge, and the model's relock |
| make divider CORNER=ff | The divider chain's count on a free-running 5.05 GHz clock at 100 °C |
| make crossings | Every block deck at the four crossed conditions beside tt, ss and ff, against the block limits that the project states |
| make margins | `signoff run` at 1x and at 2x the wire load estimate, and the table of section 2.5 |
| make logic | Latch count of pll_ctrl, its Icarus reset test, and its cocotb bench around the model |
| make signoff | `signoff run signoff/pll.toml`, every bench at every corner at twice the wire load estimate |

The logic bench (`make logic`, or `python3 -m benches.run logic --workdir build/logic`) synthesises rtl/pll_ctrl.sv with yosys and counts latches, runs the reset test tb/reset_test.sv in Icarus, and runs the cocotb bench tb/test_pll_ctrl.py, whose plant steps the phase-domain model one reference period for each reference edge. It prints failures, unknown_outputs and latches.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One block a file, and pll.sp, the top level that decks include |
| benches/ | Block decks in plain ngspice, and the Python that fills, runs and measures them |
| sizing/ | Device sweeps, the table reader and one sizing script a block |
| model/ | Phase-domain model of the loop: transfer, band search, cycle-by-cycle transient, lock, noise |
| rtl/ | pll_ctrl, the calibration and standby logic |
| tb/ | The cocotb bench of pll_ctrl with its plant, and the Icarus reset test |
| signoff/ | Locked limits, the sign-off configuration and the pending list |
| tests/ | Tests of the model and of every measurement, with test cases and planted faults |
| doc/ | Design review, design notes and plots |
