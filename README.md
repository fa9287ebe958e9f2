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

Supply-induced jitter, a stretch row, is printed by the same bench and stands in the table of section 2.5. The phase noise by source at tt, doc/plots/phase_noise.png, was drawn by `python3 -m benches.plots --noise FOLDER` from the tt run folder of the model bench in the same CI run, and the tuning curves at tt and 0 °C, doc/plots/tuning_curves.png, by `python3 -m benches.plots --osc FOLDER --label "tt, 0 °C"` from that run's osc folder. The ratio change row is a stretch row and is not met.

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

### 2.5 Margins at 1x and 2x wire load

No analog block is drawn on ASAP7, so the wire load stands for the layout. Every local net carries the one wire-load parameter, 0.15 fF at 1x, and the sign-off runs at 2x (0.30 fF) as the estimate of drawn wiring. `make margins` runs `signoff run signoff/pll.toml` at both loads and writes this table with `python3 -m benches.margins` from the two runs' spec/values.csv. The 1x column comes from `signoff run signoff/pll.toml -D wire_scale=1` on commit a7a2316 in a clone, and the 2x column from .ci/run on a clean clone on commit aa64f77, whose only change against a7a2316 is the operating point of the two frozen-ring noise decks (design note 5.8). Each cell holds the figure at 1x and at 2x and, in parentheses, its margin to the limit at each load, positive inside. Where a row is read at 0 and 100 °C, the figure nearer its limit is shown. Rows without a limit show their range over the temperatures. Every figure comes from the schematic or from the model fed by it, as the row's bench says.

| Row | Unit | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| range_low | GHz | at most 2.5 | 0.9061 / 0.9038 (1.594 / 1.596) | 0.6312 / 0.6298 (1.869 / 1.87) | 1.346 / 1.342 (1.154 / 1.158) |
| range_high | GHz | at least 5 | 7.744 / 6.831 (2.744 / 1.831) | 6.447 / 5.572 (1.447 / 0.5722) | 9.099 / 8.166 (4.099 / 3.166) |
| band_overlap | % | at least 10 | 44.4 / 45.28 (34.4 / 35.28) | 28.74 / 33.79 (18.74 / 23.79) | 53.89 / 54.75 (43.89 / 44.75) |
| band_span |  | stretch | 8.547 to 9.51 / 7.558 to 8.374 | 10.24 to 11.31 / 8.911 to 9.791 | 6.761 to 7.56 / 6.086 to 6.782 |
| bandwidth_low | MHz | at least 6 | 9.591 / 8.198 (3.591 / 2.198) | 10.97 / 9.521 (4.968 / 3.521) | 8.611 / 9.258 (2.611 / 3.258) |
| bandwidth_high | MHz | at most 20 | 10.23 / 9.785 (9.774 / 10.22) | 11.6 / 10.4 (8.395 / 9.6) | 10.2 / 10.26 (9.797 / 9.74) |
| phase_margin | deg | at least 50 | 60.07 / 60.11 (10.07 / 10.11) | 58.47 / 59.51 (8.475 / 9.512) | 55.4 / 56.15 (5.403 / 6.151) |
| jitter | ps | at most 5 | 3.976 / 3.87 (1.024 / 1.13) | 4.509 / 4.169 (0.4906 / 0.8306) | 3.531 / 3.427 (1.469 / 1.573) |
| relock | ns | at most 300 | 166 / 170 (134 / 130) | 242 / 246 (58 / 54) | 158 / 158 (142 / 142) |
| hold_droop | mV | stretch | -0.02229 / -0.04297 | -0.0177 / -0.02781 | -0.05435 / -0.05779 |
| cold_lock | us | at most 3 | 1.002 / 0.966 (1.998 / 2.034) | 1.25 / 1.254 (1.75 / 1.746) | 0.878 / 0.902 (2.122 / 2.098) |
| ratio_hop | ns | at most 300, stretch | 462 / 454 (-162 / -154) | 678 / 666 (-378 / -366) | 378 / 370 (-78 / -70) |
| supply_jitter | ps | stretch | 29.37 / 58.56 | 35.71 / 76.98 | 4.125 / 11.15 |
| lock_typical | ns | at most 1000 | 134.1 / 146.1 (865.9 / 853.9) | not a corner of the row | not a corner of the row |
| lock | ns | at most 1000 | 134.1 / 146.1 (865.9 / 853.9) | 126.1 / 138.1 (873.9 / 861.9) | 246.1 / 246.1 (753.9 / 753.9) |
| static_phase_error | ps | -15 to 15 | -9.78 / -8.509 (5.22 / 6.491) | -5.897 / -5.853 (9.103 / 9.147) | -7.568 / -9.631 (7.432 / 5.369) |
| reference_spur | dBc | at most -35 | -54.94 / -56.54 (19.94 / 21.54) | -55.35 / -56.55 (20.35 / 21.55) | -52.29 / -52.54 (17.29 / 17.54) |
| power | mW | at most 12 | 0.5625 / 0.604 (11.44 / 11.4) | not a corner of the row | not a corner of the row |
| model_agreement | % | at most 20 | 6.995 / 4.626 (13 / 15.37) | 7.501 / 9.433 (12.5 / 10.57) | 6.385 / 6.132 (13.61 / 13.87) |
| logic_bench |  | at most 0 | 0 / 0 (0 / 0) | not a corner of the row | not a corner of the row |
| logic_reset |  | at most 0 | 0 / 0 (0 / 0) | not a corner of the row | not a corner of the row |
| logic_setup | ns | at least 0 | not run / not run | not a corner of the row | not a corner of the row |
| logic_hold | ns | at least 0 | not run / not run | not a corner of the row | not a corner of the row |
| logic_route |  | at most 0 | not run / not run | not a corner of the row | not a corner of the row |
| held_band | % | at least 0 | 16.82 / 19.53 (16.82 / 19.53) | 7.891 / 10.82 (7.891 / 10.82) | 24.72 / 20.55 (24.72 / 20.55) |
| osc_settled | ppm | -62.5 to 62.5 | 41.97 / 41.74 (20.53 / 20.76) | 41.69 / 38.72 (20.81 / 23.78) | 45.98 / 47.29 (16.52 / 15.21) |
| band_tuning |  | at least 1.6 | 1.78 / 1.776 (0.18 / 0.1765) | 1.667 / 1.664 (0.06725 / 0.06415) | 1.862 / 1.86 (0.2622 / 0.2601) |
| band7_headroom | GHz | at least 5.5 | 7.744 / 6.831 (2.244 / 1.331) | 6.447 / 5.572 (0.9474 / 0.07216) | 9.099 / 8.166 (3.599 / 2.666) |
| band0_headroom | GHz | at most 2.25 | 0.9061 / 0.9038 (1.344 / 1.346) | 0.6312 / 0.6298 (1.619 / 1.62) | 1.346 / 1.342 (0.9042 / 0.9082) |
| duty_low | % | at least 45 | 50.59 / 50.62 (5.59 / 5.616) | 50.51 / 50.55 (5.51 / 5.554) | 50.63 / 50.64 (5.625 / 5.639) |
| duty_high | % | at most 55 | 52.51 / 52.54 (2.49 / 2.463) | 52.51 / 52.58 (2.489 / 2.42) | 52.57 / 52.57 (2.426 / 2.426) |
| phase_settled | ps | -1 to 1 | -0.4206 / -0.5269 (0.5794 / 0.4731) | -0.4343 / -0.5172 (0.5657 / 0.4828) | 0.0224 / 0.3 (0.9776 / 0.7) |
| loop_count |  | at most 0 | 0 / 0 (0 / 0) | 0 / 0 (0 / 0) | 0 / 0 (0 / 0) |
| loop_correction |  | at least 1 | 1 / 1 (0 / 0) | 1 / 1 (0 / 0) | 1 / 1 (0 / 0) |
| loop_drift | ps | -0.25 to 0.25 | 0.04341 / -0.1135 (0.2066 / 0.1365) | 0.2486 / 0.01086 (0.001355 / 0.2391) | -0.03108 / 0.08414 (0.2189 / 0.1659) |
| fb_delay_spread | ps | at most 1 | 0.2706 / 0.07479 (0.7294 / 0.9252) | 0.04827 / 0.07249 (0.9517 / 0.9275) | 0.1692 / 0.1175 (0.8308 / 0.8825) |
| loop_start | mV | -0.5 to 0.5 | -1.65e-05 / -1.982e-05 (0.5 / 0.5) | -1.063e-05 / -1.642e-05 (0.5 / 0.5) | -2.975e-05 / -3.332e-05 (0.5 / 0.5) |
| hold_release_error | mV | -2.5 to 2.5 | 0.3989 / -0.445 (2.101 / 2.055) | 0.4105 / -0.4477 (2.089 / 2.052) | 0.436 / -0.3353 (2.064 / 2.165) |
| divider_count |  | 19.96 to 20.04 | 20 / 20 (0.04 / 0.04) | 20 / 20 (0.04 / 0.04) | 20 / 20 (0.04 / 0.04) |
| logic_latches |  | at most 0 | 0 / 0 (0 / 0) | not a corner of the row | not a corner of the row |

Every row of the specification and of the project that is built is met at 2x, so the sign-off at 2x ends in SIGNOFF OPEN with only the three rows of the logic's flow, which is not built yet, failing as listed. The stretch row ratio_hop misses its 300 ns at both loads (370 to 678 ns). The doubled load moves the oscillator most. The top of band 7 at ss falls from 6.45 to 5.57 GHz, which leaves band7_headroom 0.07 GHz of margin, and at tt the N = 20 lock point moves to a band of lower gain, so the least bandwidth falls from 9.6 to 8.2 MHz. The tightest margins at 2x are band7_headroom at ss, band_tuning at ss (1.664 against 1.6, which the load does not move), divider_count (exact at every corner, the row allowing less than one lost count) and relock at ss (246 ns, 54 ns to spare). The open-loop drift at ss read 0.2486 ps a cycle at 1x against 0.25, inside by 0.001 ps. Supply-induced jitter doubles, to 59 to 77 ps at tt and ss, because the ring's supply gain at the new lock points is higher (stretch, printed). The divider_count figures at 1x come from `signoff sim signoff/pll.toml divider -D wire_scale=1` at each corner, and the osc figures at ss and the logic rows at 1x from the same kind of run on the same commit, because those benches ran out of their time in the 1x sign-off while a second sign-off shared the machine. The osc figures at tt and ff at 1x were read from that sign-off's own bench logs, which its values.csv leaves out for rows that timed out elsewhere.

### 2.6 Standby and relock

The standby bench runs at 100 °C at every corner (`make standby CORNER=ss`). Its hold deck puts lfilt, the pump with cp_en low, the bias and the stopped oscillator's vctrl input on transistors, starts at the vctrl of the N = 10 and N = 20 lock points, opens hold for 10 µs and closes it again, nominal and with four fixed delvtrand seeds on lfilt (σ = 15 mV/√nfin). Its restart deck starts the ring on the wake edge and releases the dividers and the detector through a kit flop on the rising reference edge 6 ns later, with vctrl at the lock point plus the worst release error, and reads the first fb edge. The phase-domain model then relocks from the wake edge with that vctrl error and that restart phase, widened by ±15 ps for the static phase error before standby, which this bench does not measure. Relock ends when 20 consecutive cycles stay within 10 ps of the value before standby. The figures are listed below, each cell at 1x and 2x wire load from the runs of section 2.5, droop and errors from the schematic and relock from the model.

| Figure | tt | ss | ff |
|---|---|---|---|
| Held-voltage droop over 10 µs, worst N and seed (mV) | -0.0223 / -0.0430 | -0.0177 / -0.0278 | -0.0543 / -0.0578 |
| vctrl error at release, worst seed (mV) | 0.399 / -0.445 | 0.411 / -0.448 | 0.436 / -0.335 |
| Frequency error at release (MHz) | 2.94 / -3.31 | 3.49 / -3.15 | 3.90 / 2.71 |
| First fb edge after the restart, N = 10 (ps) | -232.9 / -214.5 | -202.2 / -184.0 | -250.4 / -236.6 |
| First fb edge after the restart, N = 20 (ps) | -46.5 / -31.8 | -8.7 / 6.5 | -69.5 / -57.9 |
| Relock from the wake edge, N = 10 (ns) | 166 / 170 | 242 / 246 | 158 / 158 |
| Relock from the wake edge, N = 20 (ns) | 46 / 134 | 102 / 118 | 42 / 42 |
| CPU minutes of the bench | 15.8 / 15.9 | 16.3 / 16.7 | 16.1 / 16.2 |

Relock meets 300 ns at every corner and at both loads, at most 246 ns at ss and N = 10, so the relock row is met. The held voltage moves by under 0.06 mV in 10 µs at 100 °C, and the error at release, which adds the follower's offset with the worst of the four seeds, stays under 0.45 mV against the 2.5 mV of the architecture's budget (the project's row hold_release_error). The first fb edge after a wake comes 184 to 251 ps early at N = 10, against the 50 ps of the architecture's relock budget. The divider counts from the first ring edge after its release, so the edge comes up to one ring period early less the flop and divider delays, and at N = 10 that period is 400 ps. Because the ring starts 6 ns, an integer number of its periods, before the release, that phase is fixed and the model starts from it. The budget miss stands in signoff/pending as restart-phase-budget. At the worst phase over a whole ring period the model still relocks within 266 ns (the bench's comment lines at 1x and 2x). The wake with pll_ctrl acting in the run, on transistors, is not built yet.

### 2.7 Oscillator coverage margin

An extracted ring runs at 0.45 to 0.8 of its bare schematic. The osc bench prints the range of one factor on every band's frequency over which 2.5 and 5.0 GHz stay covered by bands that overlap their neighbours by 10%. Overlap is a ratio and does not change with the factor, so the range runs from 5.0 GHz over the highest frequency to 2.5 GHz over the lowest, over the run of bands that overlap by 10%. The ranges are listed below, from the osc bench in the runs of section 2.5, schematic. No limit rests on them.

| Corner | 1x wire load | 2x wire load |
|---|---|---|
| tt, 0 °C | 0.641 to 3.047 | 0.729 to 3.054 |
| tt, 100 °C | 0.646 to 2.759 | 0.732 to 2.766 |
| ss, 0 °C | 0.776 to 4.385 | 0.897 to 4.393 |
| ss, 100 °C | 0.773 to 3.961 | 0.891 to 3.969 |
| ff, 0 °C | 0.541 to 2.046 | 0.605 to 2.051 |
| ff, 100 °C | 0.550 to 1.858 | 0.612 to 1.863 |

The band plan absorbs a slowdown of every band to 0.64 of the schematic at tt and 0.55 at ff, but only to 0.78 at ss at 1x and 0.90 at ss at 2x, where the top of band 7 falls from 6.45 to 5.57 GHz (design note 2.11). An extracted ring at 0.45 to 0.8 of its schematic would therefore lose 5.0 GHz at ss, and a drawn ring will need a faster top band. The ss figures at 1x come from `signoff sim signoff/pll.toml osc --corner ss -D wire_scale=1` on the same commit, because the osc bench at ss ran out of its time in the 1x run while a second sign-off shared the machine.

### 2.8 Crossed corners

Each block's shortest deck was run once at the four crossed conditions by `python3 -m benches.crossings` (make crossings), outside CI, on the circuits of commit 24b89ab, and the div2, divm and divchain decks again on the circuits of commit a7a2316, after the counter's change (design note 2.10), with a 1 TΩ shunt on every node in the div2 and divm decks. The divider rows below come from that second run. The figures are listed below, each from the schematic, against the block limits that the project states. RC is the shared value of res_scale and cap_scale. The full table, about 150 figures, is printed by the target.

| Deck | Figure | ss, 0 °C, 0.665 V, RC 1.2 | ff, 100 °C, 0.665 V, RC 0.8 | ss, 100 °C, 0.665 V, RC 0.8 | ff, 0 °C, 0.735 V, RC 1.2 | Limit |
|---|---|---|---|---|---|---|
| pfd | reset_pulse_ps | 49.76 (miss) | 27.45 | 36.66 | 27.55 | 25 to 40 |
| pfd | path_mismatch_ps | -0.03573 | -0.01544 | -0.05695 | -0.008789 | -2 to 2 |
| pfd | rst_first_up_ps | 50.23 | 28.75 | 39.77 | 26.98 | at most 800 |
| cp | up_ua_mid | 14.36 (miss) | 33.34 (miss) | 30.85 (miss) | 15.76 (miss) | 18 to 22 |
| cp | mismatch_pct_mid | -0.1895 | -0.1326 | -0.5376 | 0.125 | -3 to 3 |
| cp | mismatch_pct_low | 1.127 | 4.927 (miss) | 8.696 (miss) | 0.9969 | -3 to 3 |
| cp | mismatch_pct_high | -1.822 | -8.442 (miss) | -21.59 (miss) | -1.169 | -3 to 3 |
| cp | up_turn_on_ps | 17.44 | 13.56 | 19.39 | 10.36 | under the reset pulse |
| cp | off_na_mid | -0.03515 | -0.2472 | -0.1671 | -0.05536 | -2.5 to 2.5 |
| lfilt | normal_drift_mv_us | -0.003684 | -0.01 | -0.006316 | -0.005789 | 2.5 nA on 10.5 pF |
| lfilt | droop_mv | 0.0622 | 0.0821 | 0.0878 | 0.0185 | -2.5 to 2.5 |
| vco | duty_pct_high | 51.59 | 51.91 | 51.43 | 51.76 | 45 to 55 |
| vco | start_ps_low | 144.2 | 95.56 | 109.1 | 125.4 | at most 5000 |
| vco | tune_ratio | 1.783 | 1.732 | 1.491 (miss) | 2.28 | at least 1.6 |
| obuf | duty_pct_5000 | 51.54 | 51.45 | 51.22 | 51.59 | 45 to 55 |
| bias | unit_ua | 3.62 (miss) | 8.453 (miss) | 7.863 (miss) | 3.955 (miss) | 4.5 to 5.5 |
| bias | kick_v | 0.03107 | 0.02107 | 0.02329 | 0.03257 | at most 0.05 |
| div2 | fast_ratio | 2 | 2 | 2 | 2 | 1.99 to 2.01 |
| div2 | fast_chain_ratio | 20 | 20 | 20 | 20 | 19.99 to 20.01 |
| div2 | slow_chain_first | 10.07 | 10.06 | 10.08 | 10.05 | 10 to 11 |
| divm | first_edge_10f | 10.17 | 10.14 | 10.18 | 10.12 | 10 to 11 |
| divm | ratio_10f | 10 | 10 | 10 | 10 | 9.99 to 10.01 |
| divm | ratio_5x | 5 | 5.001 | 5 | 5 | 4.99 to 5.01 |
| pfdcp | error_low_ps | -6.434 (miss) | -9.889 (miss) | -7.687 (miss) | -11.08 (miss) | -3 to 3 |
| pfdcp | error_mid_ps | -3.312 (miss) | -3.596 (miss) | -2.528 | -4.915 (miss) | -3 to 3 |
| pfdcp | error_high_ps | -3.321 (miss) | -0.8272 | -2.258 | -2.84 | -3 to 3 |
| pfdcp | pulse_ps | 51.32 (miss) | 28.86 | 39.04 | 28.52 | 25 to 40 |
| divchain | ratio_mean | 20 | 20 | 20 | 20 | 19.96 to 20.04 |

The detector's reset pulse is 49.8 ps at ss, 0 °C and 0.665 V, against the architecture's 25 to 40 ps, because the detector's delay spreads 1.86:1 between the two extreme crossings, wider than the window allows. The pump current follows the beta multiplier's reference, which goes as absolute temperature over R, and leaves 18 to 22 µA at code 3 at every crossing; up and down stay within 3% at code 1, the code of every band, but differ by up to 21.6% at code 3. Band 6 tunes only 1.49:1 at ss, 100 °C with the passives at 0.8. The pump's switch error at the low end of the window misses its 3 ps budget at every crossing, as it does at tt, ss and ff, while the static phase error of the loop stays within its row. These cases stand in signoff/pending. In the first run the div2 deck found no operating point at ss and 0 °C, and in the second the divm deck stopped on a timestep too small at a kit driver at ff, 0 °C and 0.735 V, until each deck's options gave every node a 1 TΩ shunt. The model bench and the osc bench were not run at the crossings.

### 2.9 CPU time

The CPU minutes of every bench at every corner in the 2x CI run are listed below.

| Bench | tt | ss | ff | Sum |
|---|---|---|---|---|
| osc | 8.1, 7.6 | 9.0, 8.2 | 7.7, 7.2 | 47.8 |
| drift | 9.0 | 6.8 | 9.1 | 24.9 |
| model | 11.8 | 12.0 | 10.5 | 34.4 |
| standby | 15.9 | 16.7 | 16.2 | 48.7 |
| divider | about 3 | about 3 | about 3 | about 9 |
| loop | 48.7 | 51.8 | 58.1 | 158.6 |
| logic | 0.3 | no corner | no corner | 0.3 |
| all benches | | | | about 324 |

The divider bench printed no CPU figure in this run; the same deck took 2.6 to 3.1 CPU minutes a corner in runs by hand, and it prints cpu_minutes from this commit on. The logic bench took 0.3 CPU minutes (cpu_s 15.6). Over all benches and corners the sign-off at 2x used about 324 CPU minutes, or about 162 over two cores, against the 100 that a 2-core machine allows. The loop bench, 49 to 58 minutes a corner against its 20, is most of it and stands in signoff/pending as loop-cpu. The two faults reran their rows in 525 s of wall time, and both were caught. The whole .ci/run took 98.5 minutes of wall time and 364 CPU minutes on 8 cores, against the 30 minutes aimed at, while the 1x sign-off of section 2.5 ran beside it at a lower priority for most of that time.

Rows that are not met yet, and parts of the specification that are not built yet, are listed with their reasons in signoff/pending, which CI prints.

## 3. Set-up and use

The project needs ngspice 45 with OSDI, the ASAP7 kit under $PDK_ROOT, Python 3.11 with the packages of requirements.txt (cocotb among them), Icarus Verilog 13, yosys with read_slang, GNU make, and the `signoff` command. `signoff` is the project's sign-off tool, and only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list. `signoff run signoff/pll.toml` runs at twice the 0.15 fF wire load estimate, as the estimate of drawn wiring, and `-D wire_scale=1` runs it at the estimate.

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
