# pairband-tile-pll

pairband-tile-pll is an integer-N charge-pump clock PLL for one tile of a many-core accelerator. It makes 2.5 to 5.0 GHz in 500 MHz steps from a 250 MHz reference (N = 10 to 20, even), at 0.7 V ±5% and 0 to 100 °C, on ASAP7 low-threshold FinFETs (nmos_lvt, pmos_lvt). It is a pre-layout design on predictive models.

Its standby stops the oscillator but keeps the band code in the logic and the filter voltage on an isolated capacitor, so that a tile relocks in a few hundred nanoseconds instead of paying a cold lock with a band search on every wake. The hold switch, the oscillator enable and the divider restart are drawn into the first transistor loop.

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
               +------------------------------------------+---------------------+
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

## 2. Results

The table below holds the figures of the schematic runs named in its last column. None comes from an extracted layout, because no block is drawn yet.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Lowest frequency, all bands (tt, 25 °C) | 0.88 GHz | at most 2.5 GHz | osc bench, `signoff run signoff/pll.toml`, schematic |
| Highest frequency, all bands (tt, 25 °C) | 8.17 GHz | at least 5.0 GHz | osc bench, `signoff run signoff/pll.toml`, schematic |
| Least overlap of adjacent bands (tt, 25 °C) | 51.3% | at least 10% | osc bench, `signoff run signoff/pll.toml`, schematic |
| Least tuning ratio of a band (tt, 25 °C) | 1.86 | at least 1.6 (plan) | osc bench, `signoff run signoff/pll.toml`, schematic |
| Kvco/f at 5 GHz, band 6 (tt, 25 °C) | 1.9 /V | | osc bench, `signoff run signoff/pll.toml`, schematic |
| Duty cycle at clk_out (tt, 25 °C) | 50.5 to 52.6% | 45 to 55% (plan) | osc bench, `signoff run signoff/pll.toml`, schematic |
| Range at tt and 100 °C | 0.94 to 8.12 GHz, 44.0% overlap | | osc bench, `signoff run signoff/pll.toml`, schematic |
| Range at ff and 0 °C | 1.27 to 9.70 GHz, 65.9% overlap | | osc bench, `signoff run signoff/pll.toml`, schematic |
| Range at ff and 100 °C | 1.39 to 9.56 GHz, 53.4% overlap | | osc bench, `signoff run signoff/pll.toml`, schematic |
| Band held from 0 to 100 °C, least margin | 12.7% at tt, 21.9% at ff | at least 0% | drift bench, `signoff run signoff/pll.toml`, schematic |

These figures come from one `signoff run signoff/pll.toml` on the commit that mended the divider, with five control voltages a band. In that run the osc bench at ss and the drift bench at ss did not finish. The osc runs at ss reached their 20 minute limit while the machine was shared, and the drift bench at ss found no operating point at 0 °C, which the node shunt of design note 1.6 now mends. The bench now sweeps three control voltages a band, the ends and the middle, which are all that the rows read. `make osc CORNER=tt` on the present commit gives the same range, overlap, tuning ratio and duty cycle at tt, and its Kvco is then the mean slope over the upper half of the window (1.6 /V of frequency), so the local figure of 1.9 /V above comes from the five-point run.

The whole transistor loop at N = 20 runs in the loop bench of `signoff run signoff/pll.toml` and in `make loop CORNER=tt`, and prints lock_ns, phase_error_ps, phase_drift_ps, spur_dbc, power_mw and the run's cpu_minutes. No whole-loop run with the mended divider has finished yet, so this table holds no loop figure. The tuning curves in doc/plots/tuning_curves.png were drawn by `python3 -m model.plots --osc FOLDER` from the run folder of that `make osc CORNER=tt` (schematic, three points a band).

Rows that are not met yet, and parts of the specification that are not built yet, are listed with their reasons in signoff/pending, which CI prints.

## 3. Set-up and use

The project needs ngspice 45 with OSDI, the ASAP7 kit under $PDK_ROOT, Python 3.11 with the packages of requirements.txt, GNU make, and the `signoff` command. `signoff` is the project's sign-off tool, and only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

Two commands do all set-up on a fresh machine. The first runs the main job, the closed transistor loop at the typical corner. The second passes the tests.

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
| make osc CORNER=ff | Tuning curves of all bands, overlap and span |
| make loop CORNER=tt | Whole transistor loop at N = 20 with the worst pump seed |
| make loop-behavioural | The same loop with behavioural oscillator, buffer and dividers |
| make signoff | `signoff run signoff/pll.toml`, every bench at every corner |

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One block a file, and pll.sp, the top level that decks include |
| benches/ | Block decks in plain ngspice |
| sizing/ | Device sweeps, the table reader and one sizing script a block |
| model/ | Bench script, measurements, behavioural blocks, ngspice runner |
| signoff/ | Locked limits, the sign-off configuration and the pending list |
| tests/ | Tests of the measurements, tables and mismatch code |
| doc/ | Design review and design notes |
