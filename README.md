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

The tables below hold the figures of one `signoff run signoff/pll.toml` on commit e80d479, made by .ci/run on a clean clone. Every figure comes from the schematic. None comes from an extracted layout, because no block is drawn yet.

The oscillator figures are these, from the osc bench with three control voltages a band.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Lowest frequency, all bands (tt, 25 °C) | 0.88 GHz | at most 2.5 GHz | osc bench at tt |
| Highest frequency, all bands (tt, 25 °C) | 8.17 GHz | at least 5.0 GHz | osc bench at tt |
| Least overlap of adjacent bands (tt, 25 °C) | 51.3% | at least 10% | osc bench at tt |
| Least tuning ratio of a band, all runs | 1.66 (ss, 100 °C) | at least 1.6 (plan) | osc bench, nine runs |
| Kvco/f at 5 GHz, upper half of the window (tt, 25 °C) | 1.6 /V | | osc bench at tt |
| Duty cycle at clk_out, all runs | 50.5 to 52.7% | 45 to 55% (plan) | osc bench, nine runs |
| Range and overlap at tt, 0 °C and 100 °C | 0.86 to 8.18 GHz, 53.2%, and 0.94 to 8.12 GHz, 44.0% | | osc bench |
| Range and overlap at ss, 0 °C and 100 °C | 0.60 to 6.76 GHz, 33.3%, and 0.66 to 6.78 GHz, 28.1% | | osc bench |
| Range and overlap at ff, 0 °C and 100 °C | 1.27 to 9.70 GHz, 65.9%, and 1.39 to 9.56 GHz, 53.4% | | osc bench |
| Band held from 0 to 100 °C, least margin | 12.7% at tt, 12.7% at ss, 21.9% at ff | at least 0% | drift bench |

The whole transistor loop at N = 20 (5 GHz) gives the figures below, one column a corner, from the loop bench of the same run with pump code 1 and the worst of 20 pump mismatch seeds.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lock held, after the 100 ps step | 290 ns | 366 ns | 246 ns | at most 1000 ns |
| Static phase error, worst pump seed | -5.7 ps | -2.8 ps | -8.2 ps | -15 to 15 ps |
| Change of the mean over the 20 cycles before | -0.42 ps | -3.62 ps | -0.08 ps | -1 to 1 ps (project) |
| Reference spur | -67.9 dBc | -63.0 dBc | -77.7 dBc | at most -35 dBc |
| Supply power | 0.382 mW | 0.308 mW | 0.504 mW | at most 12 mW, tt |
| Band, and vctrl at the start | 6, 0.337 V | 7, 0.279 V | 5, 0.335 V |  |
| Kvco at lock | 9.70 GHz/V | 8.47 GHz/V | 10.48 GHz/V |  |
| Worst pump seed, its up and down mismatch | seed 16, 3.61% | seed 16, 3.32% | seed 16, 4.02% |  |
| CPU time of the loop run | 48.8 min | 45.8 min | 51.9 min |  |

At ss the mean of the last 20 cycles still moved by 3.6 ps against the 20 before, so the project's settling row is unmet there and listed as pending, and the static phase error at ss is read from a mean that had not settled.

The loop runs with pump code 1, so Ip is (1 + 1) × 5 µA = 10 µA nominal, and with the first-cut filter, R = 9 kΩ, C1 = 10 pF and C2 = 0.5 pF. Kvco at lock is the slope of the locked band's nine-point curve at 5 GHz. The lock transient at tt in doc/plots/lock_transient.png was drawn by `python3 -m benches.plots --loop FOLDER` from the run folder of `python3 -m benches.run loop --corner tt` on the working tree just before commit e80d479, which still drove the controls through 100 Ω (design note 1.8). That run gave lock at 290 ns and a static phase error of -5.7 ps. The tuning curves in doc/plots/tuning_curves.png were drawn by `python3 -m benches.plots --osc FOLDER` from the run folder of an earlier `make osc CORNER=tt` (three points a band), whose oscillator circuit is unchanged since.

Rows that are not met yet, and parts of the specification that are not built yet, are listed with their reasons in signoff/pending, which CI prints.

## 3. Set-up and use

The project needs ngspice 45 with OSDI, the ASAP7 kit under $PDK_ROOT, Python 3.11 with the packages of requirements.txt (cocotb among them), Icarus Verilog 13, yosys with read_slang, GNU make, and the `signoff` command. `signoff` is the project's sign-off tool, and only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

Two commands do all set-up on a fresh machine. The first runs the main job, the loop bench at the typical corner. The second passes the tests.

```
python3 -m pip install -r requirements.txt && make loop CORNER=tt
python3 -m pip install -r requirements.txt && make test
```

The other targets are these.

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
| make model CORNER=ss | The model bench: block fits, bandwidth, phase margin, jitter by source, cold lock |
| make logic | Latch count of pll_ctrl, its Icarus reset test, and its cocotb bench around the model |
| make signoff | `signoff run signoff/pll.toml`, every bench at every corner |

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
