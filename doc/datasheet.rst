.. ------------------------------------------------------------------------------
.. datasheet.rst   tile clock PLL datasheet
.. ------------------------------------------------------------------------------

=====================================
pairband-tile-pll, tile clock PLL
=====================================

1. Description
==============

pairband-tile-pll is an integer-N charge-pump PLL that clocks one tile of a
many-core accelerator at 2.5 to 5.0 GHz in 500 MHz steps from a 250 MHz
reference, with N from 10 to 20 in even steps. It runs at 0.7 V ±5% and 0 to
100 °C on ASAP7 low-threshold FinFETs (nmos_lvt, pmos_lvt). Resistors and
capacitors are ideal elements scaled by the corner parameters res_scale and
cap_scale.

Its standby stops the oscillator but keeps the band code in the logic and the
filter voltage on an isolated capacitor. On wake the oscillator starts at nearly
the old frequency, the dividers restart just after a reference edge, and the loop
removes only a small phase and frequency error, so a tile relocks in under
300 ns instead of paying a cold lock with a band search.

Every analog block is a hand-written SPICE subcircuit. No block is drawn, so
every analog figure in this datasheet comes from the schematic with an estimated
wire load on every local net, or from the phase-domain model fed by block
simulations of the schematic. The logic pll_ctrl is SystemVerilog and goes
through the kit's stock OpenROAD flow to a routed layout. Each table names the
run that made its figures and whether they come from the model, the schematic or
the routed logic.

2. Block diagram
================

The blocks connect as drawn below. circuits/pll.sp holds the analog top level.

::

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

The blocks are listed in the following table.

=========  ==============================================================================
Block      Function
=========  ==============================================================================
pfd        NAND-reset three-state detector with a delayed reset and a rst input
cp         Switched-source pump, (code + 1) × 5 µA, with a replica equaliser
lfilt      R and C1 with ripple capacitor C2, T-switch hold with follower, preset to vmid
vco        Five current-starved stages, V-to-I, decoder to seven thermometer capacitors
obuf       Full-swing buffer with separate stages for the tile and the divider
bias       Beta multiplier with start-up, pump reference nbias and window centre vmid
div2       TSPC divide-by-2 with reset
divm       Counter dividing by m = 5 to 10 with reset
pll_ctrl   Calibration and standby logic at the reference rate
=========  ==============================================================================

The loop filter and pump take these values at the typical corner.

=====================  ===========================================
Quantity               Value
=====================  ===========================================
Ip                     10 µA, pump code 1, in every band
R (r_zero)             9 kΩ
C1 (c_int)             10 pF
C2 (c_ripple)          0.5 pF
Kvco/f at lock         1.5 to 2.2 /V (osc bench, 2x wire load)
=====================  ===========================================

3. Ports
========

The analog top level pll has the ports listed below. The controls come from
pll_ctrl, which drives each through its own output flop.

===========  =========  ==========================================================
Port         Direction  Function
===========  =========  ==========================================================
ref          in         250 MHz reference
b0 to b2     in         Band code, band 7 fastest
m0 to m3     in         Modulus m = N/2 of divm, 5 to 10
icp0 to 2    in         Pump code, Ip = (code + 1) × 5 µA
cp_en        in         Pump enable
hold         in         Opens the T-switch, the follower then holds vctrl
preset       in         Ties vctrl to vmid for the band search
osc_en       in         Runs the ring, low stops it in a known state, taken on a rising ref edge
div_rst      in         Holds div2, divm and the detector in reset, taken on a rising ref edge
d0 to d4     in         Code of the reference delay line, 0 to 31, delay rising with the code
clk_out      out        Tile clock, 20 fF load
fb           out        Divided clock to the detector and the logic
early        out        Sampler reading, high when the first fb edge after a restart came first
vdd, vss     supply     0.7 V ±5%
===========  =========  ==========================================================

pll_ctrl has the ports listed below.

===========  =========  ==========================================================
Port         Direction  Function
===========  =========  ==========================================================
ref_clk      in         Reference clock, both edges used
rst_n        in         Asynchronous reset, released through a synchroniser
fb           in         Divided clock, counted in its own domain
reg_we       in         Register write, on the rising reference edge
reg_addr     in         Register address, 3 bits
reg_wdata    in         Write data, 32 bits
reg_rdata    out        Read data, one period after the address
band         out        Band code, 3 bits
m            out        Modulus, 4 bits
icp          out        Pump code, 3 bits
cp_en        out        Pump enable, rises after a rising edge, falls after a falling edge
hold         out        Hold switch
preset       out        Preset to vmid
osc_en       out        Oscillator enable, from a falling-edge flop, retimed in the IP
div_rst      out        Divider and detector reset, from a falling-edge flop, retimed in the IP
delay_code   out        Code of the reference delay line, 5 bits, from a falling-edge flop
early        in         Sampler reading, asynchronous, through two flops on the rising edge
===========  =========  ==========================================================

4. Registers
============

The register block sits at seven addresses, listed below. Bits not listed read 0.

=======  ========  ========  =================================================  ===================
Address  Register  Bits      Field and access                                   Reset
=======  ========  ========  =================================================  ===================
0        CTRL      0         enable, read and write                             0
0        CTRL      1         standby, read and write                            0
0        CTRL      2         force search, write only, acts for one period      0
0        CTRL      3         manual band, read and write                        0
0        CTRL      4         manual pump code, read and write                   0
1        RATIO     3 to 0    m = N/2, 5 to 10, read and write                   10
2        BAND      2 to 0    manual band on write, band in use on read          4
2        BAND      15 to 8   count of 32 of the kept band, read only            0
3        PUMP      23 to 0   pump code of band k in bits 3k + 2 to 3k           code 1 in every band
3        PUMP      26 to 24  manual pump code                                   1
4        STATUS    0         locked, read only                                  0
4        STATUS    1         loss of lock, sticky, cleared by writing 1         0
4        STATUS    2         calibration failed, read only                      0
4        STATUS    3         write rejected, sticky, cleared by writing 1       0
4        STATUS    7 to 4    sequencer state, read only (WAKE is 9)             0
4        STATUS    9 to 8    searches in a row, read only                       0
5        LIMIT     15 to 0   standby limit in units of 64 reference periods     40 (10.24 µs)
6        RESTART   4 to 0    delay code in use, read only                       16
6        RESTART   9 to 5    delay code for the next wake, read only            16
6        RESTART   10        last sampler reading, 1 early, read only           0
6        RESTART   11        a reading was taken, read only                     0
6        RESTART   12        at limit, the reading points past an end code      0
=======  ========  ========  =================================================  ===================

A write that pll_ctrl cannot serve is rejected whole. It changes no register,
starts no action and sets write rejected in STATUS. A write is rejected when it
goes to address 6, which is read only, or 7, sets a bit that its register does not define, puts a
value outside 5 to 10 into RATIO (N = 16 written in place of m = 8, for
example), or holds a pump code outside the accepted set, in the table or as the
manual code. STATUS accepts every write and acts only on bits 1 and 3, so a
value read from it can be written back. N = 10 written in place of m = 5 reads
as m = 10 and cannot be told apart.

The only accepted pump code is 1 (10 µA). The model bench judges bandwidth and
phase margin at N = 10 and 20 at every code over tt, ss and ff at 0 and
100 °C, and code 1 is the one code at which every row holds with at least 5%
of its limit to spare. Code 0 gives 3.57 MHz of bandwidth at ss and 0 °C,
code 2 comes within 2% of the 20 MHz limit at ff and 100 °C, and code 3 and
above pass 20 MHz or fall below 50° of margin (model bench by hand on the
working tree, 2x wire load). The mask ACCEPTED_PUMP_CODES in the logic and the
model bench's set are compared by a test. The model bench runs the
rejected codes only where these reasons hold, code 0 at ss and 0 °C, where
the bandwidth is least, and codes 2 to 7 at ff and 100 °C, where it is
greatest, and code 1 at every point.

5. Operating modes
==================

5.1 Cold start with band search
-------------------------------

A write of enable starts the bias and the ring with vctrl preset to vmid for
100 ns. The search then counts fb edges in windows of 32 reference periods after
8 periods of settling, takes three binary steps from band 4 and a fourth that
keeps the band whose count is nearer 32. preset is then released, the dividers
and the detector are held for one period, and div_rst and cp_en release them
just after a rising reference edge. After two windows of exactly 32 fb edges
the restart calibration of section 5.6 runs, and lock is declared after two
more windows of 32 that follow it. The model's cold lock, calibration
included, is given in section 6.2.

5.2 Lock
--------

In lock the counter compares each window of 32 reference periods with 32 fb
edges, read through a two-stage Gray synchroniser on the falling reference edge,
half a period from the locked fb edges. Any other count, or fb silent for four
periods, is a loss of lock. A loss within 2 µs of lock resumes acquisition with
the old deadline, and a later loss restarts it.

5.3 Ratio change
----------------

A write of RATIO while locked takes effect at the divider's next division. If the
kept band's count scaled to the new ratio lies within an eighth of the new
target, the band stays and the loop reacquires. Otherwise the sequencer searches
again. A change inside one band settles to 100 ppm in 258 to 678 ns by the model
(section 6.2), against the 300 ns of the stretch row, which is not met.

5.4 Standby and wake
--------------------

A write of standby is taken on a falling reference edge once any search has
ended. The pump is disabled, then hold opens the T-switch and the follower takes
over vctrl, then osc_en stops the ring and div_rst holds the dividers and the
detector, one falling edge apart. The band, ratio and pump codes stay in their
registers.

On wake, hold closes on the falling edge that leaves standby, the wake edge,
while the ring stays stopped, the pump disabled and the dividers held. The
logic stays in WAKE for six reference periods (24 ns), over three R·C2 at ss,
so that the follower's offset of up to 22 mV on C2 decays below 1 mV before the
ring starts. osc_en and div_rst leave the logic on the falling edge before
the rising edge that follows them, and a kit flop each in the restart block
takes them on that rising edge at the IP, 26 ns after the wake edge, where
cp_en rises too. The routed logic's delay therefore leaves the restart, and
only the flops, the ring's start and the dividers set it. The ring starts from
a reset state whose first counted edge comes one whole oscillator period after
enable, so the restart delay holds no share of a period that moves with N. The
detector's reset is released by its own flop on the delayed reference, after
the delayed edge of the releasing pin edge, so the detector first compares the
next delayed edge with the first fb edge, which falls there to within one step
of the delay line (section 5.6). The controller searches again instead when the ratio
moved outside the kept band or standby lasted longer than LIMIT.
Relock is counted from the wake edge until the phase error stays within 10 ps of
its value before standby for 20 consecutive cycles.

5.5 Calibration failure
-----------------------

When lock is not back within 2 µs of a search, the sequencer searches again.
After two searches in a row without lock it sets calibration failed in STATUS
and stops with the pump disabled, until enable is written low.

5.6 Restart calibration
-----------------------

The reference reaches the detector through a delay line of 32 codes, and the
loop aligns fb with the delayed reference, so the code changes no loop figure
and every phase figure is read at the detector's inputs. After a wake the
first fb edge comes a restart delay after its reference edge at the pin, the
retiming flop, the ring's start and the dividers together. The code that puts
the delayed edge on it is found by the logic and follows the die's
temperature.

After the first lock that follows a band search, before lock is declared, the
logic runs a binary search of the code over five test restarts, one a code
bit from the highest. Each test restart disables the pump for one period,
opens hold for one, stops the ring and holds the dividers for one, writes the
trial code, closes hold for six periods with the ring stopped, and then starts
the ring, releases the dividers and enables the pump on one rising edge as a
wake does. The sampler in the restart block says whether the first fb edge
came before the delayed reference edge, and the logic reads it through two
flops on the falling edge 3.5 periods after the release. An early reading
clears the trial bit. The pump then runs for 32 periods, so that the held
voltage is back at the lock point before the next test. After the fifth test
two windows of 32 declare lock. The calibration adds 272 reference periods,
1088 ns, to the cold lock. The code found is written at the next standby entry,
once the dividers are held, so that it never moves the delayed reference while
the loop is closed.

On every wake the reading taken at the same edge after the release steps the
code for the next wake by one toward it, early down and late up, which follows
the drift of the restart delay with temperature. A search that reads the same
way at every test, or a reading that points past code 0 or 31, sets at limit
in RESTART, keeps the nearest code and declares lock as usual. The RESTART
register of section 4 shows the code in use, the code for the next wake, the
last reading, whether a reading was taken, and at limit. A standby request or
a ratio write during the test restarts waits for the lock that ends them.

6. Characteristics
==================

Unless a table says otherwise, the figures in this section come from .ci/run on
a clean clone of commit 80427bb, whose ``signoff run signoff/pll.toml`` ran every
bench at every corner at twice the 0.15 fF wire-load estimate on every local net
(0.30 fF), the load at which the design is signed off. Its circuits carry the
V-to-I converter's 1.32 kΩ branches, the kick dummy on vctrl and the 128-fin
steering buffer (design notes 9.5 and 9.6). The corners are listed below.

======  =======  ========  ======  ========================
Corner  Process  Supply    Temp    Passives
======  =======  ========  ======  ========================
tt      TT       0.700 V   25 °C   res_scale, cap_scale 1.0
ss      SS       0.665 V   100 °C  1.2
ff      FF       0.735 V   0 °C    0.8
======  =======  ========  ======  ========================

Rows that name 0 and 100 °C, or 100 °C, are run there at each corner's process,
supply and passives.

6.1 Oscillator
--------------

The oscillator rows come from the osc bench (three control voltages a band, each
point read 1.5 ns after enable at the shared 2 ps step, and the lock band's
settling read behind the loop filter's own network), schematic, with the
figure of 0 and 100 °C nearer its limit shown.

=====================================  ============  ============  ============  =====================
Figure                                 tt            ss            ff            Limit
=====================================  ============  ============  ============  =====================
Lowest frequency (GHz)                 0.827         0.585         1.213         at most 2.5
Highest frequency (GHz)                7.287         5.940         8.754         at least 5.0
Least overlap of adjacent bands (%)    70.3          52.7          84.3          at least 10
Span, highest over lowest              8.8           10.2          7.2           stretch
Least tuning ratio of a band           2.068         1.892         2.202         at least 1.6 (own)
Band 7 at the window's top (GHz)       7.287         5.940         8.754         at least 5.5 (own)
Band 0 at the window's bottom (GHz)    0.827         0.585         1.213         at most 2.25 (own)
Duty cycle at clk_out (%)              50.6 to 52.7  50.5 to 52.7  50.6 to 52.7  45 to 55 (own)
Lock band settling (ppm)               18.0          23.2          -18.4         ±62.5 (own)
Band margin over 0 to 100 °C (%)       24.3          18.8          29.5          at least 0 (own)
=====================================  ============  ============  ============  =====================

The last row is the drift bench's held_band, the least margin by which a band
chosen at one end of 0 to 100 °C still reaches its target at the other, for
every N.

6.2 Loop by the model
---------------------

The model rows come from the model bench at each corner at 0 and at 100 °C.
Every parameter of the model comes from block simulations of the schematic
that the bench runs at that corner and temperature (pump currents, tuning
curves of the chosen bands, an AC fit of the filter with its loads, the reset
pulse and the divider delay), and the figures are the model's. Bandwidth and
margin are the worst over the accepted pump codes, which are code 1 alone
(section 4), and over every band that the search can keep at a ratio, both
bands of a near tie and each band where the cold lock's search ends (design
note 9.8). The ratio change is modelled only in a band where the cold lock
ends at both ratios. The model bench in the CI run gave the figures below.

=================================================  ======  ======  ======  ======  ======  ======  ================
Figure                                             tt 0    tt 100  ss 0    ss 100  ff 0    ff 100  Limit
=================================================  ======  ======  ======  ======  ======  ======  ================
Least bandwidth, N = 10, 16, 20 (MHz)              10.00   13.71   8.56    12.14   10.43   13.90   at least 6
Greatest bandwidth (MHz)                           12.46   16.58   11.91   16.03   13.11   17.07   at most 20
Least phase margin (°)                             58.9    56.0    57.9    53.3    57.0    56.6    at least 50
Jitter, 10 kHz to 100 MHz at 5 GHz (ps rms)        3.99    3.72    4.38    4.03    3.32    2.98    at most 5
Cold lock with band search (µs)                    0.990   1.014   1.274   1.246   0.790   0.810   at most 3
Ratio change in one band to 100 ppm (ns)           458     466     678     646     258     278     300, stretch
Supply-induced jitter, 10 mV at 1 MHz (ps)         36.3    8.7     121.0   44.9    3.6     7.3     printed, stretch
CPU minutes                                        7.0     6.3     6.4     4.9     4.7     5.1
=================================================  ======  ======  ======  ======  ======  ======  ================

The table above is the clean-clone CI run on commit 80427bb, before the
restart calibration. In the clean-clone CI run on commit ad99ca2 the model's
cold lock, which now adds the calibration's 272 periods of five test
restarts (design notes 10.8 and 12.4), took 2.082, 2.102, 2.362, 2.334,
1.938 and 1.938 µs at tt, ss and ff at 0 and 100 °C, and the jitter, which
includes the delay line's edge noise at code 31, 4.08, 3.68, 4.30, 3.99,
3.30 and 2.99 ps. The bandwidth ran from 8.57 to
17.04 MHz and the least phase margin was 53.3°.

The least bandwidth and the greatest jitter are at ss and 0 °C, where the
pump's code 1 gives the least current, and the least margin at ss and
100 °C. The converter of design note 9.5 raises Kvco/f at lock, so the
bandwidth sits 1.3 to 4.8 MHz above that of the earlier circuits. At ss and
0 °C the rows at N = 10 and 16 are judged in both bands of a near tie, bands
4 and 5 and bands 6 and 7, and the ratio change takes 678 ns at worst,
from N = 16 to 14 in band 6.

The fits bench computes the same bandwidth and margin from the block fits
alone, without the noise estimate, in 1.7 to 2.3 CPU minutes a point in the CI
run, with a least margin of 53.3° at ss and 100 °C, equal to the model
bench's to 0.01°. It serves the ripple capacitor fault, which the CI run
caught (section 15). On the circuits before design notes 9.5 and 9.6 the
fault read 46.2° against 50° at ss and 0 °C (by hand in a copy with the patch
applied).

6.3 Loop on transistors
-----------------------

The loop bench judges the loop in two runs at each corner, schematic. The
settling runs put the detector, the pump with the worst of 20 mismatch seeds,
the filter and the bias on transistors around a behavioural oscillator and
dividers fitted at that corner, started at their own lock point with a 100 ps
reference step, for 500 ns, at N = 20 and at the N whose lock point sits lowest
in its band. The ten-cycle runs put the whole PLL on transistors at N = 20,
started in lock after an open-loop correction of vctrl, with the reference 20 ps
early and then 20 ps late. The open-loop runs of that correction hold the
detector in reset and leave the pump out, and vctrl is clamped to its start
until the release, so that the ring's enable kick does not bias the drift
read from the fb edges (design note 9.2). The settling runs' worst pump seed
is seed 16 at every corner, at +3.52%, +3.10% and +3.96% at tt, ss and ff.

=================================================  ======  ======  ======  ================  ==========
Figure                                             tt      ss      ff      Limit             Run
=================================================  ======  ======  ======  ================  ==========
Lock held after the 100 ps step (ns)               210.1   146.1   210.1   at most 1000      settling
Static phase error, worse N (ps)                   -7.14   -5.91   -9.75   ±15               settling
Last 20 cycles against the 20 before (ps)          -0.26   -0.35   0.07    ±1 (own)          settling
Model against transistors after the step (%)       3.81    5.99    6.05    at most 20        settling
Open-loop drift at the runs' vctrl (ps a cycle)    0.009   0.010   -0.006  ±0.25 (own)       open loop
Cycles with a wrong count                          0       0       0       0 (own)           ten cycles
Sign of early less late net charge                 +1      +1      +1      +1 (own)          ten cycles
Spread of the fb delay (ps)                        0.088   0.062   0.104   at most 1 (own)   ten cycles
Start against the settled held value (µV)          2.06    15.1    -0.31   ±500 (own)        settling
Reference spur at N = 20 (dBc)                     -54.7   -54.9   -52.5   at most -35       ten cycles
Supply power at 5 GHz (mW)                         0.609                   at most 12, tt    ten cycles
=================================================  ======  ======  ======  ================  ==========

The whole 500 ns transistor loop at N = 20, every block on transistors with the
worst pump seed, started at the curve's lock point with a 100 ps reference step
(make loop-full, outside CI), gave the figures below, schematic, on the
circuits of commit f54b812 at 2x wire load, before the fixes of design notes
9.5 and 9.6. It was not run again on the circuits of this release.

=================================================  ========  ========  ================
Figure                                             tt        ss        Limit
=================================================  ========  ========  ================
Lock held after the 100 ps step (ns)               222.1     162.1     at most 1000
Static phase error (ps)                            -9.12     -6.99     ±15
Last 20 cycles against the 20 before (ps)          -0.37     0.03      ±1 (own)
Reference spur (dBc)                               -84.2     -92.8     at most -35
Supply power (mW)                                  0.548     0.480     at most 12, tt
Band, pump seed and its mismatch                   7, 16,    7, 16,
                                                   3.63%     3.10%
CPU minutes                                        100.3     99.8
=================================================  ========  ========  ================

The spur of the whole loop is 28 to 36 dB under the ten-cycle runs', whose
20 ps offsets start a correction that the spur then includes.

doc/plots/lock_transient.png draws both settling runs at ss, N = 20 and 14,
from the loop bench's ss run folder in the same CI run, by ``python3 -m
benches.plots --loop FOLDER``.

.. image:: plots/lock_transient.png

6.4 Standby and relock
----------------------

The standby bench runs at 100 °C at every corner. Its hold deck puts lfilt, the
pump with cp_en low, the bias and the stopped ring's vctrl input on transistors,
opens hold for 10 µs at the N = 10 and N = 20 lock points and closes it again,
nominal and with four fixed delvtrand seeds on lfilt (σ = 15 mV/√nfin). Its
restart deck holds the delay line, the restart block, the ring, the buffer,
the dividers and the detector on transistors, with lfilt holding, its bias on
and the pump disabled. It starts in standby with the held node at the lock
point plus the worst release error, and runs at the two lfilt seeds whose
drawn follower offsets are the largest of each sign among seeds 1 to 3000
(+24.6 and -25.7 mV, 3.28σ and 3.42σ of the pair), chosen from the delvtrand
values without simulating. hold falls on the wake edge, and osc_en and
div_rst leave their kit drivers at the routed logic's delay of section 11
after the falling edge before the release, where the IP's flops take them on
the rising edge six periods after the wake edge. The stretch with the ring
stopped runs at a 50 ps step up to 0.5 ns before that edge, held short after
each pin edge, and its node voltages start the rest at the 2 ps step as .ic
(design notes 9.1 and 10.6). The deck runs with the code that the logic's
binary search picks from a test restart of the same bench at that N, held at
the lock point with the nominal follower, and reads every phase at the
detector's inputs. The model then relocks from the wake edge with the worst
release error and the worst restart phase, widened by ±15 ps for the static
phase error. Droop, errors and phases come from the schematic, relock from
the model.

The figures below come from the standby bench in the clean-clone CI run on
commit ad99ca2 (section 15), 2x wire load, with the five-bit delay line. The
restart delay is the test restart's, from the ref pin to the first fb edge.

=================================================  =========  =========  =========  ====================
Figure, 100 °C                                     tt         ss         ff         Limit
=================================================  =========  =========  =========  ====================
Held-voltage droop over 10 µs (mV)                 -0.035     -0.021     -0.049     printed, stretch
vctrl error at release, worst seed (mV)            +0.383     -0.389     +0.373     ±2.5 (own)
Frequency error at release (MHz)                   -3.61      -3.48      4.00
Follower offset as hold falls, worst (mV)          -27.0      -26.7      -25.9
Offset left when the ring starts (mV)              0.32       0.66       0.28       1 (architecture)
Delay code picked, N = 10 and N = 20               11, 10     11, 11     10, 10     not at an end (own)
Worst first fb edge after restart, N = 10 (ps)     +17.9      +22.2      +18.2      ±50 (own)
Worst first fb edge after restart, N = 20 (ps)     +22.8      +15.6      +16.5      ±50 (own)
Widest of the first three up and dn pulses (ps)    74.3       93.6       64.6       1000 (own)
Relock from the wake edge, worst N (ns)            110        98         98         at most 300
Standby bench CPU minutes                          29.5       28.4       28.9
=================================================  =========  =========  =========  ====================

With the four-bit line the worst first fb edge came +22.0 and +31.6 ps from
its delayed edge at tt, +21.4 and +40.6 ps at ss and -11.7 and +27.8 ps at ff
at N = 10 and 20, with codes 6 and 5, and relock took 114, 86 and 106 ns
(clean-clone CI run on commit 3bbf442). Before the restart was calibrated it
came +26.6 and +207.6 ps at tt, +150.6 and +338.0 ps at ss and -117.2 and
+91.1 ps at ff, and relock took 166, 238 and 134 ns (clean-clone CI run on
commit 80427bb). The first fb edge now sits between zero and one step of the
delay line from the delayed reference edge, plus about ±11 ps that the two
follower seeds' offsets leave on C2, and the detector arms after the delayed
edge of the releasing pin edge, so that no stale UP is stored.

The delay from the ref pin to fb in lock is the delay line's at the code in
use, since the loop aligns fb with the delayed reference. The table below
gives it with the restart delay that the code is set against (standby
bench, same CI run, 100 °C).

=========  ===  ==============  ====  =======================
Corner     N    Restart delay   Code  ref pin to fb in lock
                from the pin
=========  ===  ==============  ====  =======================
tt         10   256.2 ps        11    246.7 ps
tt         20   239.3 ps        10    229.4 ps
ss         10   301.9 ps        11    295.0 ps
ss         20   296.2 ps        11    295.0 ps
ff         10   207.9 ps        10    197.7 ps
ff         20   206.5 ps        10    197.7 ps
=========  ===  ==============  ====  =======================

The restart delay hardly moves with temperature. The table below gives both
temperatures with the code that the five-bit line's search picks (make
restart-drift at each corner by hand on the working tree, schematic, 2x wire
load, design note 12.1). Every code lies at least ten codes from either end
of the line.

=========  ===  ==============  ====  ==============  ====  ==========
Corner     N    0 °C            Code  100 °C          Code  Drift
=========  ===  ==============  ====  ==============  ====  ==========
tt         10   250.6 ps        12    256.2 ps        11    +5.6 ps
tt         20   225.5 ps        10    239.3 ps        10    +13.8 ps
ss         10   279.8 ps        11    301.9 ps        11    +22.1 ps
ss         20   281.8 ps        11    296.2 ps        11    +14.4 ps
ff         10   200.3 ps        11    207.9 ps        10    +7.6 ps
ff         20   201.6 ps        11    206.5 ps        10    +4.9 ps
=========  ===  ==============  ====  ==============  ====  ==========

The wake with pll_ctrl acting in the run, on transistors, is in section 9.

6.5 Logic
---------

The logic bench runs pll_ctrl's RTL in Icarus around the phase-domain model
through cocotb, with a case where calibration cannot succeed, and needs no SPICE
corner. It gave 0 failures over 771 checks, 0 unknown outputs in the Icarus
reset test and no latch in synthesis (rows logic_bench, logic_reset and the own
row logic_latches). The routed logic is in section 11.

7. Margins at 1x and 2x wire load
=================================

No analog block is drawn, so the wire load on every local net stands for the
layout, 0.15 fF at 1x. ``make margins`` runs the sign-off at both loads. The 1x
figures come from ``signoff run signoff/pll.toml -D wire_scale=1`` on commit
a7a2316 in a clone (with the osc bench at ss and the divider bench rerun by
``signoff sim``), and the 2x figures from the clean-clone CI run on commit
70a707d. The circuits are the same in both, those before the fixes of design
notes 9.5 and 9.6, and the table was not made again on the circuits of this
release, whose 2x figures are in section 6. Each cell holds the figure at 1x and at 2x and,
in parentheses, its margin to the limit, positive inside. The rows are listed
below, schematic or model fed by it as section 6 says.

=================  =====  ==============  ===============================  ===============================  ===============================
Row                Unit   Limit           tt                               ss                               ff
=================  =====  ==============  ===============================  ===============================  ===============================
range_low          GHz    at most 2.5     0.906 / 0.904 (1.59 / 1.60)      0.631 / 0.630 (1.87 / 1.87)      1.346 / 1.342 (1.15 / 1.16)
range_high         GHz    at least 5      7.744 / 6.831 (2.74 / 1.83)      6.447 / 5.572 (1.45 / 0.57)      9.099 / 8.166 (4.10 / 3.17)
band_overlap       %      at least 10     44.4 / 45.3 (34.4 / 35.3)        28.7 / 33.8 (18.7 / 23.8)        53.9 / 54.8 (43.9 / 44.8)
bandwidth_low      MHz    at least 6      9.59 / 8.20 (3.59 / 2.20)        10.97 / 9.52 (4.97 / 3.52)       8.61 / 9.26 (2.61 / 3.26)
bandwidth_high     MHz    at most 20      10.23 / 9.79 (9.77 / 10.2)       11.60 / 10.40 (8.40 / 9.60)      10.20 / 10.26 (9.80 / 9.74)
phase_margin       °      at least 50     60.1 / 60.1 (10.1 / 10.1)        58.5 / 59.5 (8.5 / 9.5)          55.4 / 56.2 (5.4 / 6.2)
jitter             ps     at most 5       3.98 / 3.87 (1.02 / 1.13)        4.51 / 4.17 (0.49 / 0.83)        3.53 / 3.43 (1.47 / 1.57)
relock             ns     at most 300     166 / 170 (134 / 130)            242 / 246 (58 / 54)              158 / 158 (142 / 142)
cold_lock          µs     at most 3       1.002 / 0.966 (2.00 / 2.03)      1.250 / 1.254 (1.75 / 1.75)      0.878 / 0.902 (2.12 / 2.10)
ratio_hop          ns     300, stretch    462 / 454 (-162 / -154)          678 / 666 (-378 / -366)          378 / 370 (-78 / -70)
lock               ns     at most 1000    134.1 / 146.1 (866 / 854)        126.1 / 138.1 (874 / 862)        246.1 / 246.1 (754 / 754)
static_phase_err.  ps     ±15             -9.78 / -8.51 (5.22 / 6.49)      -5.90 / -5.85 (9.10 / 9.15)      -7.57 / -9.63 (7.43 / 5.37)
reference_spur     dBc    at most -35     -54.9 / -56.5 (19.9 / 21.5)      -55.4 / -56.6 (20.4 / 21.6)      -52.3 / -52.5 (17.3 / 17.5)
power              mW     at most 12      0.563 / 0.604 (11.4 / 11.4)
model_agreement    %      at most 20      7.00 / 4.63 (13.0 / 15.4)        7.50 / 9.43 (12.5 / 10.6)        6.39 / 6.13 (13.6 / 13.9)
held_band          %      at least 0      16.8 / 19.5                      7.89 / 10.8                      24.7 / 20.6
band_tuning               at least 1.6    1.780 / 1.776 (0.18 / 0.18)      1.667 / 1.664 (0.067 / 0.064)    1.862 / 1.860 (0.26 / 0.26)
band7_headroom     GHz    at least 5.5    7.744 / 6.831 (2.24 / 1.33)      6.447 / 5.572 (0.95 / 0.072)     9.099 / 8.166 (3.60 / 2.67)
loop_drift         ps     ±0.25           0.043 / -0.113 (0.21 / 0.14)     0.249 / 0.011 (0.001 / 0.24)     -0.031 / 0.084 (0.22 / 0.17)
hold_release_err.  mV     ±2.5            0.399 / -0.445 (2.10 / 2.06)     0.411 / -0.448 (2.09 / 2.05)     0.436 / -0.335 (2.06 / 2.17)
divider_count             19.96 to 20.04  20 / 20 (0.04 / 0.04)            20 / 20 (0.04 / 0.04)            20 / 20 (0.04 / 0.04)
=================  =====  ==============  ===============================  ===============================  ===============================

The doubled load moves the oscillator most. The top of band 7 at ss falls from
6.45 to 5.57 GHz, which leaves band7_headroom 0.07 GHz of margin, and at tt the
N = 20 lock point moves to a band of lower gain, so the least bandwidth falls
from 9.6 to 8.2 MHz. The tightest margins at 2x are band7_headroom at ss,
band_tuning at ss and relock at ss. The osc bench also prints the range of one
factor on every band's frequency over which 2.5 to 5.0 GHz stay covered with 10%
overlap. It runs down to 0.73 of the schematic at tt and 0.61 at ff but only to
0.89 at ss at 2x, while an extracted ring runs at 0.45 to 0.8 of its schematic,
so a drawn ring will need a faster top band (design note 2.11).

8. Phase noise and jitter by source
===================================

Jitter is an estimate from the ring's impulse sensitivity (kicks in one
transient) and .noise of its devices at the cycle's bias points, .noise of the
pump and the dividers, the filter resistor's thermal noise and a -150 dBc/Hz
reference floor, shaped by the model's closed loop, not a noisy simulation. The
terms add in power. The split below comes from the model bench in the CI run
of section 6, at 2x wire load, at 0 and 100 °C.

=====================================  ======  ======  ======  ======  ======  ======  ==========
Source, 10 kHz to 100 MHz at 5 GHz     tt 0    tt 100  ss 0    ss 100  ff 0    ff 100  Budget
=====================================  ======  ======  ======  ======  ======  ======  ==========
Ring, thermal and flicker (ps)         3.31    3.13    3.83    3.52    2.75    2.47    2.5
Filter resistor (ps)                   2.10    1.90    1.95    1.83    1.75    1.59    1.5
Detector and pump (ps)                 0.74    0.62    0.83    0.68    0.58    0.49    1.0
Dividers (ps)                          0.12    0.19    0.16    0.25    0.09    0.14    0.5
Reference floor (ps)                   0.12    0.13    0.10    0.11    0.12    0.13    0.2
Total (ps rms)                         3.99    3.72    4.38    4.03    3.32    2.98    5 (limit)
=====================================  ======  ======  ======  ======  ======  ======  ==========

Each column is the worst band judged at N = 20, band 5 at tt and 7 at ss
and ff. The ring takes 66 to 77% of the jitter power, over its budget of
2.5 ps, and the total stays within the limit, by 0.62 ps at ss and 0 °C, where
the pump's code 1 gives the least current and the loop is narrowest. The
filter resistor, over its 1.5 ps budget at every point, and the pump carry 23
to 31% of the power, under the third that would call for narrower bands, so
the wide band plan of section 10 stands. doc/plots/phase_noise.png draws the
phase noise by source at tt and 0 °C from the same run, by ``python3 -m benches.plots
--noise FOLDER`` on the bench's tt run folder.

.. image:: plots/phase_noise.png

9. Wake on transistors with the logic acting
============================================

The wake bench runs the whole transistor PLL with pll_ctrl acting in the run,
its RTL in Icarus inside ngspice through d_cosim, at 100 °C. It first holds the
filter for 10 µs on transistors as the standby bench does, nominal and with four
mismatch seeds, and corrects each ratio's lock point by open-loop runs of the
transistor PLL until its fb drift is under 0.25 ps a cycle. The wake deck then
starts the PLL at that corrected point plus the worst seed's release error, with
the band, codes and divider of lock, and pll_ctrl starts in its LOCKED state. A
write of standby, taken on the first reference edge, takes the loop down by
the logic's own sequence (pump off, hold, ring stopped with div_rst), and a
write of standby low, set as STANDBY is reached, wakes it by the sequence of
section 5.4: hold closes on the wake edge with the
ring stopped, and 6.5 periods later the ring, the pump and the dividers start
on one rising edge. The run goes on through the release and the first 20 fb
cycles, at N = 10 and N = 20. The phase-domain model is then started from the
transistor run's held error and first fb phase at the release and run over the
same 20 cycles.

The figures at ss are listed below, from the wake bench in the clean-clone CI
run on commit ad99ca2, schematic, except the relock, which is the model's. The
wake runs with the code that the calibration picks from a test restart of the
five-bit line (code 11 at both ratios), and the phase is read at the
detector's inputs. Each wake deck runs
127 ns (design note 9.4). The bench runs the follower at its nominal offset,
so its first fb edge differs from the standby bench's worst seed.

=====================================================  ========  ========  ======================
Figure, ss, 100 °C, 2x wire load                       N = 10    N = 20    Limit
=====================================================  ========  ========  ======================
Wake edge to the release (ns)                          26.1      26.1      6.5 periods
vctrl step as hold closes (mV)                         -0.283    -0.278
Held node before the release against the lock (mV)     -0.380    -0.398    ±2.5 (own)
Offset left on vctrl at the release (mV)               -0.044    -0.047    1 (architecture)
Phase error at the first fb edge (ps)                  +19.7     +15.0     ±50 (architecture)
Widest of the first three up pulses (ps)               64.7      60.9      own row
Counts of the 20 divisions                             all 10    all 20
Largest transistor less model, 20 cycles (ps)          0.95      0.74      10 (own)
Model's relock from the wake edge (ns)                 74        82        300 (own)
CPU minutes, whole bench                               98.4
=====================================================  ========  ========  ======================

The bench ran its two ratios' chains side by side, and its two wake decks,
which keep Sparse, took 49.9 and 52.8 CPU minutes on a machine shared by the
whole sign-off. With the four-bit line (codes 6 and 5) the same bench gave
+18.8 and +39.9 ps at the first fb edge and relock of 74 ns (clean-clone CI
run on commit 8ed7ad8). Before the calibrated restart it gave -151.9 and +37.3 ps at the first fb edge and relock of 214 and
74 ns (clean-clone CI run on commit 80427bb), and with the ring started on
the wake edge -131.2 and +57.9 ps and 218 and 62 ns (clean-clone CI run on
commit f54b812).

The model follows the transistors to within 1.1 ps, inside the 10 ps that
ends a relock, so the relock the model counts stands for the transistors
(design review case S1). doc/plots/wake_transient.png draws both ratios of
the clean-clone CI run on commit 3bbf442, with the four-bit line, phase error by cycle against the model's and vctrl
from 30 ns before the release to 30 ns after, by ``python3 -m
benches.wake_plot FOLDER`` on the run folder.

.. image:: plots/wake_transient.png

The same bench at tt and ff, ``python3 -m benches.run wake --corner tt --temp
100 --wire-scale 2`` (make wake CORNER=tt WIRE=2) and the same at ff, gave the
figures below, outside CI, with the sequence before this release, in which the
ring started on the wake edge and the dividers were released 6 ns later, on
the circuits before design notes 9.5 and 9.6. They were not run again.

=====================================================  ========  ========  ========  ========  ==================
Figure, 100 °C, 2x wire load                           tt, 10    tt, 20    ff, 10    ff, 20    Limit
=====================================================  ========  ========  ========  ========  ==================
Band                                                   3         6         1         5
vctrl step as hold closes (mV)                         -1.044    -0.763    -1.198    -1.283
Held node at the release against the lock point (mV)   +0.414    -0.437    -0.274    +0.372    ±2.5 (own)
Phase error at the first fb edge (ps)                  -189.7    +22.7     -203.3    -28.6     50 (architecture)
Counts of the 20 divisions                             all 10    all 20    all 10    all 20
Largest transistor less model, 20 cycles (ps)          8.79      3.44      6.35      2.29      10 (own)
Model's relock from the wake edge (ns)                 142       58        150       42        300 (own)
=====================================================  ========  ========  ========  ========  ==================

Those runs cost 59.5 CPU minutes at tt and 80.9 at ff.

10. Band plan
=============

The eight bands are spaced geometrically, band 7 fastest, each tuned over the
control window of 0.15 V to vdd - 0.15 V. The frequencies below are each band's
ends over that window, from the osc bench in the CI run of section 6 at 2x wire
load, schematic, at 0 °C.

======  ===============  ===============  ===============
Band    tt (GHz)         ss (GHz)         ff (GHz)
======  ===============  ===============  ===============
0       0.728 to 1.735   0.518 to 1.112   1.065 to 2.738
1       0.917 to 2.182   0.662 to 1.419   1.314 to 3.365
2       1.152 to 2.733   0.847 to 1.813   1.607 to 4.099
3       1.445 to 3.412   1.089 to 2.324   1.949 to 4.947
4       1.800 to 4.224   1.400 to 2.973   2.334 to 5.888
5       2.216 to 5.163   1.793 to 3.780   2.749 to 6.889
6       2.693 to 6.215   2.285 to 4.762   3.177 to 7.913
7       3.238 to 7.379   2.909 to 5.949   3.614 to 8.944
======  ===============  ===============  ===============

The span and overlap at each corner and end of temperature are these, from the
same runs.

======  ===========  ===========  ================  ================
Corner  Span 0 °C    Span 100 °C  Overlap 0 °C (%)  Overlap 100 °C (%)
======  ===========  ===========  ================  ================
tt      10.13        8.81         89.1              70.3
ss      11.49        10.15        63.7              52.7
ff      8.40         7.22         108.5             84.3
======  ===========  ===========  ================  ================

The span of 7.2:1 to 11.5:1 is wider than the specification's description of
about 5:1. The converter's 1.32 kΩ branches (design note 9.5) widen each
band's tuning to 2.0:1 to 2.5:1 at 0 °C, which widens the span and the overlap
against the earlier circuits. It keeps margin for a slower drawn ring and for temperature, at the
cost of oscillator gain (section 8). doc/plots/tuning_curves.png draws the tt
curves at 0 °C from the osc bench in the same CI run, by ``python3 -m
benches.plots --osc FOLDER``.

.. image:: plots/tuning_curves.png

11. Logic implementation
========================

pll_ctrl goes through the kit's stock OpenROAD flow for asap7 by one script,
``python3 flow/flow.py`` (make flow), with the configuration in flow/config.mk
and the constraints in flow/constraint.sdc. The reference clock is constrained
at 4 ns with both edges in use and fb at 1 ns, which covers the fastest band
searched at N = 10. The fb count crosses to the reference domain through the
two-stage Gray synchroniser, bounded at one fb period from every fb register to
the first stage with its hold check removed, and no other path between the two
clocks is excepted. The register bus is given 40% of the period outside, the
outputs 25%. Every repair sees the slow and the fast Liberty corner, and the
SDC applies a 5% early and late derate to cells and nets. The script then times
the routed design with its extracted parasitics in its own OpenSTA session, one
corner at a time, and prints the worst slacks and the routing violations.

The routed figures are listed below, from ``make flow`` by hand on the
logic of this release, with its write checks, accepted pump codes and wake
sequence (routed layout with extracted parasitics, 10.1 minutes of wall time
and 15.1 CPU minutes). The flow bench of the CI run in section 15 routes the
same RTL again.

========================================  =========  =========  ==============
Figure                                    Slow       Fast       Limit
========================================  =========  =========  ==============
Setup slack (ns)                          0.470      0.744      at least 0
Hold slack (ns)                           0.048      0.021      at least 0
Routing and antenna violations            0                     0
========================================  =========  =========  ==============

The layout holds 2372 logic cells, 174 of them hold buffers, on a die 29.82 µm
square.

The script also writes the clock-to-output delays of the controls that the
restart depends on into benches/logic_delays.json, a generated file that the
standby bench reads. They are listed below in ns, from the reference clock's
edge at its port that launches each transition, clock tree included, on the
latest path with the late derate at slow and the earliest with the early
derate at fast (same run). hold changes on falling edges, div_rst on rising
edges, and osc_en and cp_en rise after a rising edge and fall after a falling
edge.

=========  ==========  ==========  ==========  ==========
Control    Slow rise   Slow fall   Fast rise   Fast fall
=========  ==========  ==========  ==========  ==========
hold       0.327       0.317       0.133       0.133
osc_en     0.318       0.340       0.131       0.139
div_rst    0.305       0.296       0.127       0.127
cp_en      0.315       0.341       0.129       0.140
=========  ==========  ==========  ==========  ==========

The register bus inputs have a minimum input delay of zero, while the reference
clock tree delays the registers by 65 to 130 ps, so 84 endpoints missed hold
after the tree was built, and the flow's repair after clock tree synthesis and
global routing put in the 174 hold buffers (design note 6.6). The flow's make
lvs fails as installed, so the routed logic has no LVS, and nothing stands in
its place. doc/plots/logic_layout.png shows the routed layout, drawn from the
final GDS by ``python3 flow/flow.py --picture``.

.. image:: plots/logic_layout.png

12. Power by block
==================

The supply power by block is listed below, from ``python3 -m benches.run power
--corner tt --wire-scale 2`` (make power CORNER=tt WIRE=2) on the circuits
before design notes 9.5 and 9.6, which was not run again, with every block of
the schematic on its own supply. The PLL runs in lock at N = 20 and 5 GHz in
band 6 with pump code 1 enabled, started as the loop bench's ten-cycle runs
after one open-loop correction of vctrl, and each supply is averaged over 8
whole reference cycles after the divider's release (9.99 to 41.99 ns). The 1x
column is the same bench at the 0.15 fF estimate. The bench runs outside the
sign-off, in 15.2 CPU minutes at 2x and 18.9 at 1x, and uses nominal devices
with no reference offset.

================  ==========  ======  ==========  ==============================
Block             2x (mW)     Share   1x (mW)     Budget of the architecture
================  ==========  ======  ==========  ==============================
vco with V-to-I   0.437       72.5%   0.402       0.8 mW
obuf              0.065       10.7%   0.063       0.4 mW with its 20 fF load
div2 and divm     0.015       2.4%    0.010       0.4 mW
cp                0.059       9.8%    0.060       0.2 mW with pfd and bias
bias              0.021       3.4%    0.021
lfilt             0.005       0.8%    0.005
pfd               0.001       0.2%    0.001
Total             0.603               0.561       1.8 mW, limit 12 mW at tt
================  ==========  ======  ==========  ==============================

The pump, bias and detector together draw 0.081 mW against their 0.2 mW. The
tile load's own inverters (0.014 mW) and the kit drivers of the codes and the
reference (under 0.001 mW) draw from supplies of their own and are not counted.
The total agreed with the loop bench's single-supply figure of 0.604 mW at tt
on those circuits, which used the worst pump seed and the 20 ps reference
offsets. The loop bench on the circuits of this release reads 0.609 mW
(section 6.3).

13. Crossed corners
===================

Three crossed conditions are rows of the sign-off, each run by its own bench
at that condition in CI. The clean-clone CI run on commit 80427bb gave the
figures below at 2x wire load, schematic, on the circuits of this release. RC
is the shared value of res_scale and cap_scale.

================================  ===============================  ==========  =============  ===============
Row                               Condition                        Bench       Figure         Limit
================================  ===============================  ==========  =============  ===============
band_tuning_slow_small_rc         ss, 100 °C, 0.665 V, RC 0.8      osc         1.604          at least 1.6
osc_settled_fast_hot_low          ff, 100 °C, 0.665 V, RC 0.8      osc         +9.8 ppm       ±62.5 ppm
pfdcp_static_phase                ss, 0 °C, 0.665 V, RC 1.2        pfdcp       -7.00 ps       ±15 ps
================================  ===============================  ==========  =============  ===============

The pfdcp bench reads the N = 20 lock point from six runs of the ring's own
curve, measures pump seeds 1 to 20 at code 1 there, and holds the detector and
pump deck's three pumps at that point, each with one of the three worst seeds,
for five reference cycles. The row is the fifth cycle's net charge over that
seed's up current, for the seed farthest from zero (design note 9.6). With
the 8-fin steering buffer of the earlier circuits the same bench read
-22.15 ps at seed 3. The detector and pump deck's switch error at the window's
low end still misses the 3 ps block budget of the architecture, -8.56 ps at
ss and 100 °C without draws at 1x wire load (benches/decks/pfdcp.sp by hand with the
128-fin buffer), while every row it feeds holds. The static phase error reads
-7.00 ps in pfdcp_static_phase at the slow, cold crossing and at most -9.75 ps
in the loop bench at tt, ss and ff (section 6.3). The loop bench at the slow,
cold crossing itself, run by hand on the tree of commit 80427bb, held every
loop row, with static phase errors of -4.77 and -6.03 ps at N = 20 and 14,
their last 20 cycles -0.66 and -0.44 ps from the 20 before, lock in 142.1 ns
and the spur at -57.2 dBc (schematic, 19.7 CPU minutes). The budget miss is
stated here and is not listed as unmet.

The tables that follow were made on the circuits before design notes 9.5 and
9.6, and they are kept as the record that led to those fixes. Each block's shortest deck was run once at four crossed conditions by ``make
crossings``, outside CI, on the circuits of commit 24b89ab, with the div2, divm
and divchain decks run again on the circuits of commit a7a2316, schematic. RC is
the shared value of res_scale and cap_scale. The figures that miss a limit the
project states for a block are these.

==========  =========================  ======================  ======================  ======================  ======================  ===============
Deck        Figure                     ss, 0 °C, 0.665 V,      ff, 100 °C, 0.665 V,    ss, 100 °C, 0.665 V,    ff, 0 °C, 0.735 V,      Limit
                                       RC 1.2                  RC 0.8                  RC 0.8                  RC 1.2
==========  =========================  ======================  ======================  ======================  ======================  ===============
pfd         reset pulse (ps)           49.8 (miss)             27.5                    36.7                    27.6                    25 to 40
cp          up current, code 3 (µA)    14.4 (miss)             33.3 (miss)             30.9 (miss)             15.8 (miss)             18 to 22
cp          up less down, low (%)      1.1                     4.9 (miss)              8.7 (miss)              1.0                     ±3
cp          up less down, high (%)     -1.8                    -8.4 (miss)             -21.6 (miss)            -1.2                    ±3
vco         band 6 tuning ratio        1.78                    1.73                    1.49 (miss)             2.28                    at least 1.6
bias        unit current (µA)          3.62 (miss)             8.45 (miss)             7.86 (miss)             3.96 (miss)             4.5 to 5.5
pfdcp       switch error, low (ps)     -6.4 (miss)             -9.9 (miss)             -7.7 (miss)             -11.1 (miss)            ±3
divchain    mean ratio, m = 10         20                      20                      20                      20                      19.96 to 20.04
==========  =========================  ======================  ======================  ======================  ======================  ===============

The pump current follows the beta multiplier, whose reference goes as absolute
temperature over R, so the code 3 current leaves its window at every crossing.
Up and down stay within 3% at code 1, the code of every band, and the loop's
static phase error stays within its row at tt, ss and ff.

The osc and model benches were run at the four crossed conditions at 2x wire
load with ``make crossings-benches``, by hand, on the circuits of commit
15a2a83 (the circuits of this release), schematic. The osc runs and the model
run at ss, 0 °C used the noise decks of this release, and the other model runs
the noise decks of that commit, which converged there. Their rows are listed
below, failures too.

=====================  ================  ================  ================  ================  ===============
Row                    ss, 0 °C,         ff, 100 °C,       ss, 100 °C,       ff, 0 °C,         Limit
                       0.665 V, RC 1.2   0.665 V, RC 0.8   0.665 V, RC 0.8   0.735 V, RC 1.2
=====================  ================  ================  ================  ================  ===============
Range (GHz)            0.569 to 5.572    1.291 to 7.461    1.168 to 6.581    0.613 to 6.502    2.5 to 5.0
Band overlap (%)       39.7              43.0              21.9              83.7              at least 10
Band span              9.79              5.78              5.63              10.60             printed
Band tuning            1.750             1.722             1.478 (miss)      2.257             at least 1.6 (own)
Lock band settling     38.7              66.7 (miss)       24.9              45.2              ±62.5 (own)
(ppm)
Duty cycle (%)         50.55 to 52.54    50.72 to 52.61    50.75 to 52.91    50.47 to 52.11    45 to 55 (own)
Bandwidth (MHz)        6.61 to 7.15      10.99 to 12.19    8.66 to 9.58      9.94 to 11.40     6 to 20
Phase margin (°)       61.6              57.4              56.1              58.8              at least 50
Jitter (ps)            4.74              3.29              3.53              4.35              at most 5
Cold lock (µs)         1.226             0.810             2.210             1.202             at most 3
Ratio change (ns)      1794 (miss)       282               382 (miss)        662 (miss)        300, stretch
Supply-induced         196.9             23.7              74.2              34.6              printed, stretch
jitter (ps)
Reset pulse, model     66.3              33.9              48.1              35.0              25 to 40 (block)
bench's deck (ps)
Pump at code 1, up     7.27 / 7.27       16.99 / 16.91     15.69 / 15.62     7.94 / 7.92       10 nominal
and down (µA)
=====================  ================  ================  ================  ================  ===============

Every row of the specification that the osc and model benches judge held at
the four conditions, and two of the project's own rows missed. Band tuning at
ss, 100 °C with small resistors and the lock band's settling at ff, 100 °C and
low supply are described in design notes 8.3 and 8.4, each with three recorded
attempts, and the third attempts are now in the circuits and the cases rows of
the sign-off (design note 9.5, the table at the head of this section). The
first condition is the ss corner at 0 °C, at which the sign-off judges the
model's rows too.

The block budgets that a crossing misses leave every row that they feed met at
that crossing, save one. The reset pulse reaches 66.3 ps at ss, 0 °C, where the
bandwidth is 6.61 to 7.15 MHz, the margin 61.6° and the jitter 4.74 ps. The
pump at code 3 leaves its window at every crossing, and code 3 is not an
accepted code (section 4). Up and down differ by under 0.5% at code 1 at every
crossing. The detector and pump deck's switch error feeds the static phase
error, which the loop bench gives at the crossings in the table below.

The loop bench was run at the four crossed conditions at 2x wire load, by hand
on the circuits of this release (the tree of commit aebc59f), schematic, with
``python3 -m benches.run loop --crossing NAME``. Its settling runs use the
behavioural oscillator and dividers, and its ten-cycle and open-loop runs the
whole transistor PLL. The switch error comes from the detector and pump deck of
``make crossings`` at the code's nominal 10 µA. The figures are listed below,
failures too.

=======================================  ================  ================  ================  ================  ===============
Figure                                   ss, 0 °C,         ff, 100 °C,       ss, 100 °C,       ff, 0 °C,         Limit
                                         0.665 V, RC 1.2   0.665 V, RC 0.8   0.665 V, RC 0.8   0.735 V, RC 1.2
=======================================  ================  ================  ================  ================  ===============
Switch error at 0.2 V (ps)               -6.4 (miss)       -9.9 (miss)       -7.7 (miss)       -11.1 (miss)      ±3 (block)
Settling runs, N                         20, 14            20, 18            20, 16            20, 12            printed
Static phase error, worse N (ps)         -14.73            -4.29             -4.80             -12.77            ±15
Last 20 cycles against 20 before (ps)    -1.15 (miss)      -0.01             +0.06             -0.64             ±1 (own)
Lock after the 100 ps step (ns)          174.1             218.1             250.1             134.1             at most 1000
Model against transistors (%)            17.65             7.06              8.54              7.91              at most 20
Open-loop drift (ps a cycle)             -0.005            +0.056            +0.010            -0.011            ±0.25 (own)
Cycles with a wrong count                0                 0                 0                 0                 0 (own)
Sign of early less late charge           +1                +1                +1                +1                +1 (own)
Spread of the fb delay (ps)              0.037             0.071             0.068             0.101             at most 1 (own)
Start against settled held value (µV)    +12.2             -0.01             -0.27             +9.4              ±500 (own)
Reference spur at N = 20 (dBc)           -56.4             -53.6             -53.4             -55.8             at most -35
Worst pump seed at N = 20, mismatch      3, -3.69%         16, +3.14%        16, +2.99%        16, +4.02%        printed
CPU minutes                              35.9              45.0              43.4              41.2              printed
=======================================  ================  ================  ================  ================  ===============

At ss, 0 °C, 0.665 V and RC 1.2 the N = 20 settling run, at the pump seed of
-3.69% mismatch and with the beta multiplier's current at 7.27 µA for code 1,
reads -14.73 ps, 0.27 ps inside the row, and its last 20 cycles sit 1.15 ps
below the 20 before, outside the ±1 ps of the own row phase_settled. One
exponential fitted to the run's last 30 to 40 cycles settles at -15.01 to
-15.07 ps with a time constant of 12 to 14 cycles, at or past the
specification's 15 ps. The same deck with the pump's mismatch draws taken out
reads +1.13 ps, so the seed's mismatch makes most of the error, and its 3.69%
between up and down over the 51.3 ps reset pulse only about 1.9 ps of it.
Copies of the detector and pump deck held at the lock point, 0.411 V, find
the steering buffer's offset the cause (design note 8.7). Its draws alone give
-23.13 ps there, and all of seed 3's draws -22.12 ps. With the buffer's input
pairs and mirrors at 128 fins in place of 8 the same deck reads -6.07 ps, and a
copy of the N = 20 settling run reads -0.20 ps with its last 20 cycles 0.98 ps
from the 20 before. That copy is now the pump's steering buffer, and the case
is the row pfdcp_static_phase (design note 9.6). Every loop row held at the other
three crossings, the static phase error reaching -12.77 ps at ff, 0 °C,
0.735 V and RC 1.2, where the worst pump seed is 4.02% off.

14. Unmet items
===============

The items below are not met, each with its best figure and its run.
signoff/pending holds them, and CI prints it.

==========================  =================================================  ===============================
Item                        Best figure                                        Target
==========================  =================================================  ===============================
Ratio change in one band    258 ns at ff, 0 °C, 678 ns at ss, 0 °C (model      300 ns, stretch row
                            bench in CI, section 6.2)
Benches over two cores      211.5 CPU minutes (422.9 in all, clean-clone CI    95 CPU minutes on the slower
                            run on commit 6801ee6 on the slower machine,       machine
                            section 15)
==========================  =================================================  ===============================

The ratio change is a stretch row of the specification and the only row of it
that is not met. The fast ratio hop that presets the filter from a DAC, later
work of the specification, is not built yet. The restart phase meets ±50 ps at
every corner and both ratios with the calibrated restart (section 6.4), and
relock takes at most 110 ns. The benches' CPU minutes grew with the
calibrated restart's decks, and KLU took about 11% of them back (section 15).
The
reset pulse, the pump's current and match at code 3 and the detector and
pump's switch error at the window's low end miss their block budgets at the
crossings while every row they feed holds there, so they are stated in
section 13 and are not listed.

The crossing items of the earlier release, band tuning at ss, 100 °C with small
resistors, the lock band's settling at ff, 100 °C and low supply, and the
static phase error at ss, 0 °C, low supply and RC 1.2, are met by the adopted
fixes of design notes 9.5 and 9.6 and are rows of the sign-off (section 13).

15. Runs behind the figures
===========================

The figures of this datasheet come from the runs listed below. Each names its
commit, and each figure's table says whether it comes from the model, the
schematic or the routed logic.

======================================================  ==========  ==============================
Run                                                     Commit      Sections
======================================================  ==========  ==============================
.ci/run on a clean clone, sign-off at 2x wire load      3bbf442     9, 15
.ci/run on a clean clone, sign-off at 2x wire load      6801ee6     2, 14, 15
.ci/run on a clean clone, sign-off at 2x wire load      ad99ca2     2, 6.4, 9, 14, 15
.ci/run on a clean clone, sign-off at 2x wire load      8ed7ad8     9, 15
.ci/run on a clean clone, sign-off at 2x wire load      80427bb     2, 6, 8, 10, 13, 14, 15
.ci/run on a clean clone, sign-off at 2x wire load      3d2d34e     15
.ci/run on a clean clone, sign-off at 2x wire load      70a707d     7
.ci/run on a clean clone, sign-off at 2x wire load      f54b812     6.4, 9, 12
``signoff run signoff/pll.toml -D wire_scale=1``        a7a2316     7
``make crossings`` and the divider decks again          24b89ab,    13
                                                        a7a2316
``make crossings-benches`` by hand                      15a2a83     13
``python3 -m benches.run loop --crossing``, by hand     aebc59f     13
Copies of the pfdcp deck at the lock point, by hand     235b1b7     13
A copy of the loop bench's settling deck, by hand       4c6e1f9     13
The pfdcp deck with the 128-fin buffer, by hand         80427bb     13
``python3 -m benches.run loop --crossing slow_cold``    80427bb     13
``make flow`` by hand                                   70a707d     11
``python3 -m benches.run wake``, tt and ff, by hand     f54b812     9
``python3 -m benches.run power``, tt at 1x and 2x       f54b812     12
``make loop-full`` at tt and ss, by hand                2f366d4     6.3
``make restart-drift`` at tt, ss and ff, by hand        669ecdf     6.4, 14
The spec group of ``signoff run signoff/pll.toml``      732f302     15
and the standby and flow benches, same machine
======================================================  ==========  ==============================

The runs by hand marked with a commit were made on the working tree that became
that commit. The runs on commits before 80427bb used the circuits before the
fixes of design notes 9.5 and 9.6, and their sections say so.

The clean-clone .ci/run on commit 80427bb, with an empty HOME, passed 821 tests
with 2 expected failures, and its sign-off ended in SIGNOFF OPEN. The lock
check passed, 43 of 44 spec items passed with restart_phase the one failure,
which is pending, and the four faults were caught in 367 s, the ripple
capacitor fault on the fits bench. The sign-off took 42 minutes of wall time on
8 cores, 36 of them for the spec group, and the whole .ci/run 43 minutes,
against the 45 minutes that the sign-off aims at.

The clean-clone .ci/run on commit 8ed7ad8, with an empty HOME, carries the
calibrated restart. It passed 905 tests with 3 expected failures. Its sign-off
passed the lock check, caught the five faults in 474 s, and passed 59 of 60
spec items in 2883 s. The one failure, divider_hold, was the sign-off's check
for a figure printed without its unit's prefix: the held divider nodes sat 0.11
to 0.16 mV from their rails against 50 mV. The divider bench now lists the
figure in as_printed. The whole .ci/run took 57 minutes. It stopped at the
sign-off's verdict, so the CPU table below was printed by benches/cpu_table.py
on its values.csv afterwards.

=========  ===================  ===================  ===================  ===========  ======  =============
Bench      tt                   ss                   ff                   Crossings    Sum     Sum, 80427bb
=========  ===================  ===================  ===================  ===========  ======  =============
osc        2.9, 2.7             3.2, 2.9             2.8, 2.6             2.6, 2.6     22.2    29.6
drift      2.8                  2.3                  3.4                               8.5     10.6
model      5.3, 4.9             4.5, 3.6             3.6, 3.8                          25.8    34.2
fits       1.6, 1.6             1.5, 1.1             1.5, 1.6                          8.9     12.6
standby    19.7                 19.2                 19.4                              58.2    33.4
divider    1.7                  1.6                  1.7                               5.1     4.3
refdel     1.0, 1.1             1.1, 1.1             1.1, 1.1                          6.6
restart    1.6, 1.4             1.7, 1.3             1.4, 1.3                          8.8
loop       42.1                 43.9                 42.5                              128.5   70.9
wake                            55.4                                                   55.4    39.1
pfdcp                                                                     4.0          4.0     6.2
logic      0.2                                                                         0.2     0.1
flow       8.1                                                                         8.1     9.7
all                                                                                    340.1   250.9
=========  ===================  ===================  ===================  ===========  ======  =============

The benches used 340.1 CPU minutes, 170.1 over two cores. The standby and
wake benches grew with the test restarts and the calibrated restarts, and the
loop bench with the delay line and the restart block in its open-loop,
ten-cycle and settling runs. The osc, model and fits benches fell with the
divider held until the ring's enable (design note 10.3.1). About 340 over two
cores are to be expected on the slower machine against the 95 that the budget
allows, and ci-two-cores stays on the pending list.

The clean-clone .ci/run on commit 3bbf442, with an empty HOME, runs the
transistor transient decks under KLU (design note 11.1). It passed 913 tests
with 3 expected failures, and its sign-off ended in SIGNOFF PASS. The lock
check passed, 60 of 60 spec items passed in 4066 s, and the five faults were
caught in 432 s. The sign-off took 75 minutes of wall time and the whole
.ci/run 80 minutes. Every figure of the specification's rows and of the wake
and restart tables came out as in the run on commit 8ed7ad8, the static phase
error at tt aside, -2.89 against -2.87 ps. Three restart decks' stopped parts
at ss and the two ten-cycle runs at ff stopped under KLU at a failed source
stepping and ran again under Sparse. The CPU minutes of that run are listed
below, beside those of commit 8ed7ad8.

=========  ===================  ===================  ===================  ===========  ======  =============
Bench      tt                   ss                   ff                   Crossings    Sum     Sum, 8ed7ad8
=========  ===================  ===================  ===================  ===========  ======  =============
osc        4.1, 4.1             4.6, 4.4             4.0, 4.1             3.7, 3.4     32.3    22.2
drift      3.7                  2.9                  4.7                               11.3    8.5
model      7.4, 7.2             7.1, 5.8             5.7, 5.9                          39.1    25.8
fits       2.4, 2.4             2.0, 1.7             2.2, 2.4                          13.1    8.9
standby    24.6                 24.5                 24.2                              73.3    58.2
divider    2.7                  2.6                  2.5                               7.7     5.1
refdel     1.3, 1.2             1.1, 1.3             1.3, 1.3                          7.4     6.6
restart    1.7, 1.5             1.3, 1.3             1.2, 1.2                          8.2     8.8
loop       50.1                 50.8                 56.2                              157.1   128.5
wake                            79.0                                                   79.0    55.4
pfdcp                                                                     6.0          6.0     4.0
logic      0.2                                                                         0.2     0.2
flow       10.7                                                                        10.7    8.1
all                                                                                    445.5   340.1
=========  ===================  ===================  ===================  ===========  ======  =============

The benches used 445.5 CPU minutes, 222.7 over two cores, on a slower machine
than the run on commit 8ed7ad8. Its spec group took 4066 s against 2883 s,
and the benches whose decks KLU does not speed up, the osc, model, fits,
divider and pfdcp benches, whose decks are small ring and block decks or keep
Sparse, took 1.46 to 1.52 times their minutes there, and the flow 1.32 times. Against that
factor of about 1.47 the loop bench took 0.83 times its minutes, the standby
bench 0.86, the refdel and restart benches 0.76 and 0.63, and the wake bench
0.97, whose two wake decks keep Sparse and took 38.8 and 41.5 CPU minutes.
The sum is 303 at the speed of that earlier run, about 11% under its 340.1.
That is the slower machine's figure against the 95 over two cores that the
budget allows, and ci-two-cores stays on the pending list.

The CPU minutes of every bench at every corner and temperature in the run on
commit 80427bb are listed below, printed by benches/cpu_table.py at the end of
.ci/run, beside those of commit 732f302 on the same machine. The commit's spec group ran by
``signoff run signoff/pll.toml --only spec`` in a clean clone on a machine
shared with other bench runs, and its standby and flow benches, which that run
stopped at their time-outs, ran again by ``python3 -m benches.run standby``
and ``python3 flow/flow.py`` in the same clone.

=========  ===================  ===================  ===================  ===========  ======  =============
Bench      tt                   ss                   ff                   Crossings    Sum     Sum, 732f302
=========  ===================  ===================  ===================  ===========  ======  =============
osc        3.8, 3.7             4.7, 4.1             3.6, 3.3             3.2, 3.2     29.6    18.5
drift      3.6                  2.9                  4.1                               10.6    10.3
model      7.0, 6.3             6.4, 4.9             4.7, 5.1                          34.2    30.6
fits       2.2, 2.3             2.3, 1.7             2.0, 2.2                          12.6    11.0
standby    11.3                 10.8                 11.4                              33.4    59.6
divider    1.3                  1.3                  1.7                               4.3     4.0
loop       24.0                 22.1                 24.8                              70.9    70.8
wake                            39.1                                                   39.1    44.2
pfdcp                                                                     6.2          6.2
logic      0.1                                                                         0.1     0.1
flow       9.7                                                                         9.7     9.5
all                                                                                    250.9   258.6
=========  ===================  ===================  ===================  ===========  ======  =============

The osc, model and fits benches run at 0 and 100 °C at each corner (two
figures a cell, 0 °C first), the standby, divider and wake benches at 100 °C.
The osc bench's crossings are ss and ff at 100 °C, 0.665 V and RC 0.8, and the
pfdcp bench's is ss at 0 °C, 0.665 V and RC 1.2. The benches used 250.9 CPU
minutes, or 125.5 over two cores, against 258.6 for commit 732f302 on the same
machine. A second clean-clone .ci/run of the same circuits and benches, on
commit 3d2d34e, gave every figure again to the last digit and 258.2 CPU
minutes, with single benches moving by up to 12% between the two runs (the
loop bench 70.9 and 79.4). The sum therefore did not fall beyond the spread
between runs, where half was the aim. The slower machine ran commit 732f302
in 475 CPU minutes, so about 230 over two cores are to be expected there
against the 95 that the budget allows, and ci-two-cores stays on the pending
list. That second run's sign-off took 45 minutes of wall time, and its faults
433 s.

The cuts of design notes 9.1 to 9.4 and 9.8 took 26 CPU minutes off the
standby bench and 5 off the wake bench. The loop bench's open-loop runs fell
from 12.9 to 8.6 CPU minutes over the three corners, while its ten-cycle and
settling runs, unchanged but for their ends, rose from 47.0 to 51.9 on the
adopted circuits, so the bench stayed where it was. The rows kept for the
adopted circuits and the osc bench's settle run behind the filter's network
added 11 minutes of osc runs and 6 of the pfdcp bench, and the model bench
grew by 3.6, its second bands of near ties outweighing the pump decks of
rejected codes that it no longer runs at every point. The whole transistor PLL at the 2 ps step
takes about 66 of the 250.9 minutes in the loop bench's ten-cycle runs and the
wake decks, which the rows read cycle by cycle, and no step was loosened. The
whole 500 ns transistor loop at N = 20 (make loop-full, outside CI) took
100.3 CPU minutes at tt and 99.8 at ss on the earlier circuits.

The clean-clone .ci/run on commit ad99ca2, with an empty HOME, carries the
five-bit delay line, the detector's release from the logic's level and the
restart decks' start check (design note 12). It passed 927 tests with 3
expected failures, and its sign-off ended in SIGNOFF PASS. The lock check
passed, 60 of 60 spec items passed in 4822 s, and the five faults were caught
in 482 s. The sign-off took 88 minutes of wall time and the whole .ci/run
90 minutes, at the edge of the 90 that the architecture allows. Its
benches used 520.8 CPU minutes, 260.4 over two cores: wake 98.4, loop 199.5,
osc 25.3, drift 12.6, model 28.9, fits 12.1, standby 86.9, divider 7.6,
refdel 20.4, pfdcp 6.3, restart 10.0, logic 0.3 and flow 12.6. That is 17%
over the 445.5 of the run on commit 3bbf442 on the same kind of machine. The
refdel bench grew with its 32 codes. Both of the loop bench's settling runs
at ff stopped under KLU at the first reference edge and ran again under
Sparse (design note 12.6). The loop bench at ff by hand on the same commit
ran beside the first 25 minutes of this run at low priority, and the load
stood at 15 to 18 on 8 cores for most of it, which inflates every bench's
CPU minutes, so the growth from the circuits alone is not separated here.

The clean-clone .ci/run on commit 6801ee6, with an empty HOME, carries the
bench steps in benches/steps, the decks in benches/decks, the wake decks under
KLU and the longest chain first in the standby and wake benches (design note
13). It passed 931 tests with 3 expected failures, and its sign-off ended in
SIGNOFF PASS. The lock check passed, 60 of 60 spec items passed in 4077 s, and
the five faults were caught in 486 s. The sign-off took 76 minutes of wall
time and the whole .ci/run 77 minutes, against 88 and 90 on commit ad99ca2 on
the same machine. Of the 282 figures in its values, 231 agreed with that run
to the printed digit, 48 were CPU minutes, and three were wake rows that the
KLU lever moved, wake_first_pulse from 64.713 to 64.7129 ps, wake_held_error
from -0.398658 to -0.398659 mV and wake_model from 0.952383 to 0.952658 ps.
The table lists each bench's CPU minutes in both runs.

=========  ============  ============
Bench      ad99ca2       6801ee6
=========  ============  ============
wake       98.4          68.2
loop       199.5         163.8
osc        25.3          25.6
drift      12.6          9.8
model      28.9          29.2
fits       12.1          12.4
standby    86.9          68.3
divider    7.6           6.1
refdel     20.4          16.0
pfdcp      6.3           5.2
restart    10.0          7.8
logic      0.3           0.3
flow       12.6          10.1
all        520.8         422.9
=========  ============  ============

The wake bench fell by 30.2 minutes, its two decks from 49.9 and 52.8 to 36.4
and 38.0 CPU minutes under KLU. The loop, standby and other benches, whose
decks did not change, fell by 5 to 22%, which is the difference in the load on
the machine between the two runs, 15 to 20 on its 8 cores for most of both,
and not a saving of this commit. Both of the loop bench's settling runs at ff
still stopped under KLU and ran again under Sparse (design note 13.5).

