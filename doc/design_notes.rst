.. ------------------------------------------------------------------------------
.. design_notes.rst   design failures met, with cause and fix
.. ------------------------------------------------------------------------------

============
Design notes
============

Each note below is a failure met while the design was built, with its cause
and the fix that was kept.

1. Benches and tools
====================

1.1 Kit cells would not load
  The kit's cell netlists name their devices M and give a width. The OSDI
  BSIM-CMG device needs names that start with N and takes fins, not a width.
  sizing/kit_cells.py writes a run-time copy of the cells that the benches use,
  with the devices renamed and the width dropped. The copy lives in build/ and
  is never committed.

1.2 Runt edge at divider release in the behavioural loop
  The first behavioural dividers gated their clock with the inverse of rst. A
  release while the clock was high made a runt edge, and the first fb edge came
  three oscillator cycles early. The release is now latched while the clock is
  low, and the first fb edge comes on the 20th oscillator edge at N = 20.

1.3 Singular matrix at the loop's operating point
  The loop deck set initial voltages on both ends of the T-switch in lfilt, so
  two forced nodes were joined by conducting switches and gmin stepping
  reported a singular matrix. Only vctrl and the held capacitor node are now
  set, and the switch nodes follow.

1.4 Slow bands gave too few cycles
  A 3.6 ns oscillator run holds too few cycles at the bottom of the slowest
  band. Any point with fewer than four rising edges after settling is run once
  more, four times as long, before it is reported as stopped.

1.5 Device tables
  Operating point and AC runs at each bias restarted from zero with gmin
  stepping and took 34 to 40 s a device, so the sweep now uses DC sweeps with
  finite differences and the OSDI charge variables (3 to 4 s a device). Tighter
  tolerances made stacked decks hang, so the defaults are kept. ngspice
  resolves branch currents only to about 6e-14 A, which gave zero or negative
  gds in deep subthreshold at one fin, so the output conductance is measured on
  64 fins and scaled. The pmos gate capacitance first came out negative because
  the charge was differenced against vsg rather than vg, and every figure is
  now checked to be positive.

1.6 No operating point at ss and 0 °C
  The oscillator deck of band 6 at ss and 0 °C found no operating point. Gmin
  stepping and source stepping both failed at the input node of a band driver,
  because the stopped ring and the dynamic divider nodes float when leakage is
  at its lowest. A 1 TΩ shunt on every node (rshunt) lets source stepping
  finish, and it draws under a picoampere. The oscillator and loop decks carry
  it.

1.7 Repeated time stamps at ss
  The oscillator and drift benches at ss stopped in CI with 'time is not
  strictly increasing'. wrdata prints nine digits by default, and after a very
  short step two samples of a long slow rerun printed the same time. The 9-digit
  rounding of the ss and 0 °C run of band 1 repeats one stamp, and the same run
  printed with 15 digits (numdgt) does not. The oscillator and loop decks now
  print 15 digits, and the measurement still refuses a time that does not
  increase.

1.8 Timestep too small in the ff loop
  With the smaller pump switches of note 2.7 the whole loop at ff stopped at
  100 ns on a timestep too small, and with the gear method at 5.2 ns, both at
  the input of the kit inverter that drives the static codes. Each control was
  driven from an ideal source through 100 Ω into that inverter, which left a
  node with almost no capacitance. One-off reruns of the same deck to 130 ns
  passed both with 1 fF on these nodes and with the sources straight on the
  inverter inputs. The benches now drive the inverters straight, and the kit
  inverter stays the source impedance of every control and of ref.

1.9 Step and tolerance of the transistor runs
  The ring alone (vco, obuf, div2 and the tile load, vctrl from a fixed source
  through 1 kΩ and 1 pF) was run for 32 ns at each maximum step and reltol,
  and its frequency was taken from a line through the rising edges in three
  10 ns windows from 2 ns (benches/decks/ring_convergence.sp, `make convergence`,
  schematic, ring mended as in note 2.8). The results are listed below, each
  against the run at 0.5 ps.

  ===============================  ======  =======  ============  =========  ==============  =========
  Case                             Step    reltol   Frequency     Error      Window change   CPU
  ===============================  ======  =======  ============  =========  ==============  =========
  ss, 100 °C, band 7, 0.284 V      4 ps    default  4.786561 GHz  -3280 ppm  +1.4, -0.2 ppm  2.02 min
  ss, 100 °C, band 7, 0.284 V      2 ps    default  4.798693 GHz  -754 ppm   +1.3, +0.1 ppm  3.22 min
  ss, 100 °C, band 7, 0.284 V      1 ps    default  4.801590 GHz  -150 ppm   +1.7, -0.1 ppm  4.05 min
  ss, 100 °C, band 7, 0.284 V      0.5 ps  default  4.802312 GHz  0          +1.7, 0.0 ppm   10.91 min
  ss, 100 °C, band 7, 0.284 V      4 ps    1e-4     4.786539 GHz  -3284 ppm  +1.3, -0.1 ppm  1.61 min
  ss, 100 °C, band 7, 0.284 V      2 ps    1e-4     4.798599 GHz  -773 ppm   +1.2, +0.1 ppm  3.41 min
  ss, 100 °C, band 7, 0.284 V      1 ps    1e-4     4.801585 GHz  -151 ppm   +1.6, +0.1 ppm  6.09 min
  tt, 25 °C, band 6, 0.36 V        4 ps    default  4.981798 GHz  -3588 ppm  +3.4, +2.9 ppm  1.98 min
  tt, 25 °C, band 6, 0.36 V        2 ps    default  4.995654 GHz  -817 ppm   +0.9, +0.7 ppm  3.50 min
  tt, 25 °C, band 6, 0.36 V        1 ps    default  4.998931 GHz  -162 ppm   +1.6, +0.4 ppm  5.57 min
  tt, 25 °C, band 6, 0.36 V        0.5 ps  default  4.999739 GHz  0          +1.7, 0.0 ppm   9.81 min
  tt, 25 °C, band 6, 0.36 V        1 ps    1e-4     4.998916 GHz  -165 ppm   +1.8, +0.5 ppm  3.99 min
  ===============================  ======  =======  ============  =========  ==============  =========

  The error falls as the square of the step, and reltol barely moves it
  because the trapezoidal step stays at its maximum. At 2 ps the ring reads
  about 800 ppm slow, an offset common to every run at that step, and wanders
  under 1 ppm between 10 ns windows. Where the step is cut near pump and
  divider edges for about 2% of the ring's cycles, the rate moves by an
  estimated 16 ppm between an open-loop and a closed-loop run, a quarter of the
  62.5 ppm (0.25 ps a reference cycle at N = 20) that the ten-cycle runs allow,
  against about 66 ppm at 4 ps. Every transistor run whose figure feeds
  another's therefore runs at 2 ps with the default tolerances
  (benches/settings.py), and 1 ps would cost 1.3 to 1.6 times as much. The
  wander of about ±60 ppm seen before at 4 ps came mostly from the slow state
  of note 2.8. The runs at 0.5 ps with reltol 1e-4 at ss, and at 4, 2 and
  0.5 ps with 1e-4 at tt, were not made.

1.10 Frequency from a line through the edges
  At a 4 ps step, single periods of the 5 GHz ring scattered by ±0.25 ps in a
  pattern that beats between the period and the step, so a frequency taken
  from the first and last edge of a 1 ns window scattered by ±300 ppm. Every
  window now takes the slope of a line through all of its rising edges.

1.11 Cost of the oscillator sweeps
  The osc bench cost about 10 CPU minutes a run, nine runs a CI. Slow points
  were run twice, once to find the period, so each band's window is now sized
  from the band above. The drift bench reads the middles only down to the first
  band below every target, and the window ends of the chosen bands only. The
  slower bands were also given a step scaled to their period (100 steps a
  period, at most 8 ps), which took the osc bench at ss and 100 °C from 9.5 to
  6.0 CPU minutes with the same figures to four digits. With the converter of
  note 2.9 the same scaling stopped band 3 at tt and 0 °C and band 2 at ff and
  0 °C on a timestep too small at the kit inverter that drives b0, at a 6.4 ps
  step, while the same deck runs through at 2 and 4 ps (a clean-clone CI run
  and reruns of its deck). Every point runs at the shared 2 ps step again.

1.12 Reset-pulse deck at the reference period
  The detector deck with a real pump as its load cost 1.3 CPU minutes over
  10.5 ns at the 4 ns reference period. The pulse does not depend on the
  period, so the deck clocks at 1 GHz, costs 0.2 minutes, and the pulse moved
  by 0.5 ps (34.4 to 35.0 ps at tt, schematic).

1.13 Timestep too small in the tt settling run
  With the converter of note 2.9 the settling run at tt and N = 20 stopped
  at 16.0 ns, at a reference fall, on a timestep too small at the internal
  drain node of the kit inverter that drives icp0 (clean-clone CI run on
  commit 069511a). The same deck stopped at the same point at maximum steps
  of 100, 50 and 20 ps, with gmin 1e-15 and without the node shunts, and
  later with gear (132 ns) and with reltol 1e-4 (80 ns). With abstol 1e-13
  and chgtol 1e-16 it ran the whole 500 ns in 354 s. A loop deck that stops
  on a timestep too small is now run once more with these two tolerances
  added, and the bench prints a line when it does, so that the passing runs
  keep their settings.

1.14 A wake edge lost to six-digit times
  The first hold deck stopped on a timestep too small at 10.01 µs. The
  drivers' PWL times were written to six significant digits, so a 20 ps edge
  10 µs into the run fell on a single time point. Timed controls are now
  written with 15 digits, in the standby decks and in benches/stimulus.py,
  because any edge after about 1 µs was at risk.

1.15 No operating point in the divider delay deck at tt and 0 °C
  At tt and 0 °C the divider delay deck failed under every stepping method
  and its vectors held NaN (model bench by hand, 2x wire load). The deck's
  clock source starts at vdd/2, so the clock inverters and div2's clocked
  stages sit at full gain. Starting the clock nodes at mid-supply passed tt
  but failed ss at 0 °C, and going straight to gmin stepping passed all six
  points but is the setting that note 5.8 found unsafe. The bench now takes
  this deck's operating point with the clock held low through its settings
  include, and the transient frees the clock long before the 0.3 ns
  release. All six points then converge, with delays of 59.9, 64.6, 76.2,
  82.0, 48.5 and 52.5 ps at tt, ss and ff at 0 and 100 °C, as every earlier
  run that converged gave.

2. Blocks in the loop
=====================

2.1 Divider missed a count
  The first transistor loops slipped by two oscillator cycles every 60 to
  80 ns, and a divider chain alone on a clean 5.05 GHz clock counted 11 instead
  of 10 in one period out of three. After state 1 the counter sometimes loaded
  11 instead of 10. In each true single-phase flop the evaluate stack of one fin
  was still discharging its node when the new state, arriving through the
  next-state gate, turned the input stage over, so the flop kept a partly
  discharged node. The evaluate stacks now have two fins, and the chain counts
  exactly 10 over 150 ns at tt, ss and ff (a divider chain deck read by
  crossings, the same circuit as benches/decks/divchain.sp, schematic).
  benches/decks/divchain.sp prints the mean ratio over 20 fb periods (25 at the
  time), which reads 20 when no count is lost, and `python3 -m benches.spice benches/decks/divchain.sp
  --corner tt` gives 19.9999 (schematic). A stronger div2 output driver was tried first and
  did not help, so it was taken out again.

2.2 Loop gain twice the first estimate
  The oscillator's measured gain at 5 GHz in band 6 is about 10 GHz/V, twice the
  first estimate of 1 /V of frequency. With the filter's first-cut values and a 20 µA pump
  the crossover would be 13 MHz and the closed-loop bandwidth 25 MHz. The loop
  bench therefore runs pump code 1 (10 µA), which puts the crossover at 7 MHz
  with 60° of phase margin and the bandwidth at 12 MHz.

2.3 Oscillator
  The first ring tuned only 1.11:1 because its starve devices were four times
  the inverter, so the inverter set the speed. A V-to-I with an nmos branch, a
  pmos branch and a fixed current, with lightly starved stages, gives 1.67 to
  2.06:1 in every band over the corners and temperatures. A small pmos diode
  pulled vbp low and drove the V-to-I input into triode near the top of the
  window, so the diode was made 2 x 24 fins (2 x 60 since note 2.9). The first decoder put the largest
  capacitor on the first step, so band 6 ran at half of band 7, and the
  smallest capacitor now sits on g7. At the first size the off-state capacitors
  and the wire load dominated the band-7 node, so the ring was scaled up four
  times. Tuning fell to 1.57 at ss because the ring stopped being starved at
  the top of the window, and a 40-fin inverter against the starve stacks
  brought it to 1.67. Switches of one fin a femtofarad gave a first band step
  of only 1.19, and they are now sized for an RC of a tenth of the stage delay
  in their band. Kvco/f at the 5 GHz lock point is about 2 /V, twice the first estimate,
  which note 2.2 takes up in the pump code.

2.4 Pump, bias and filter
  The equaliser's pmos half drove vbp directly and left the replica node 130 mV
  above out at the bottom of the window (3.7% mismatch), so that half is folded
  through a mirror. A pmos-only up switch dropped 80 to 160 mV at the bottom of
  the window, so the switches are transmission gates. Deselected slices leaked
  5% of the 5 µA code at ss and 100 °C, so each slice has a series code switch,
  with a matching one in the replica. Unequal switch halves raised the charge of
  a pulse with both sources on to 0.11 fC, and equal 16-fin halves bring it to
  0.04 fC. Units of 200 and 160 fins gave 9.8% at 3 sigma at code 0, and units
  of 300 and 280 fins give 7.5%. The operating point of a mismatched pump failed
  for some seeds under every stepping method, so the pump bench ramps the supply
  and steps out in a transient. The first vmid output gave a 122 ns preset time
  constant, and a larger output stage with a 32-fin preset switch gives 104 ns.

2.5 Beta multiplier reference
  The pump reference is proportional to absolute temperature over R, so Ip is
  7% high at ss and 17% high at ff against (code + 1) x 5 µA, and 28% low at ss
  and 0 °C. Ip times R, which sets the loop gain, moves only with absolute
  temperature. A reference with no temperature coefficient is left for the
  corner work, and the model's bandwidth rows will show whether it is needed.

2.6 Detector and divider benches
  With plain logic in the reset path the reset pulse spread 1.70:1 from ss to
  ff, wider than the 25 to 40 ps window allows. The reset NOR now pulls up
  through a pmos diode, whose drive near threshold speeds up when hot, and the
  spread is 1.33:1 (33.2 ps at tt, 36.7 ps at ss, 27.5 ps at ff, benches/decks/pfd.sp,
  schematic). At the crossed conditions the pulse leaves the window, 47.4 ps at
  ss and 0 °C and 23.0 ps at ff and 100 °C, in one-off runs outside the
  project, so the case is listed. The first detector found no operating point
  with rst low and a static fb, and its arm node is now gated by rst and the
  reset pulse directly. With the counter's reset state inside its count cycle,
  fb could not both rise on clk edge m and stay high for two cycles, so the
  counter resets to state 1 and feeds a two-flop fb pipeline. The fb flop's
  output stage put a 67 mV bump on fb while low, and a three-fin evaluate
  brings it to 11 mV. The divm bench drives an ideal clock and checks three fb
  periods, which is why it missed the lost count of note 2.1.

2.7 Static phase error from the steering switches
  The loop settled with fb about 30 ps ahead of ref at every corner. The
  detector and pump alone give the same figure: with ref and fb aligned and
  the pump output held at three points of the window, the pump delivers
  0.28 fC of net up charge a cycle, which is 28 to 30 ps at the 10 µA of code
  1 (benches/decks/pfdcp.sp at tt with 16-fin switches, schematic). One-off runs of
  the same detector and pump outside the project, with the pump's output split
  by polarity, showed the up side giving 44 ps worth of charge in a 35 ps
  pulse and the down side only 16 ps worth, and they give the trials below.
  The gate edges of the steering switches kick sup and sdn, and the kick
  reaches out or the steer node depending on which switches are open at that
  moment, so it does not cancel over a cycle. The error fell in proportion to
  the switch size (13 ps at 8 fins, 4 ps at 4 fins, 1 ps at 2 fins, tt,
  mid-window), while aligning the edges of the nand and nor drivers, a
  capacitor on sup and sdn, and smaller nmos halves alone did not help or
  moved the error across the window. The switches now have 4 fins and their
  drivers 2 and 1, and benches/decks/pfdcp.sp gives -8.8, -3.8 and -2.7 ps at 0.2 V,
  mid-window and vdd - 0.2 V at tt, -8.1 to -2.1 ps at ss and -10.6 to -3.0 ps
  at ff (schematic). The budget for this term is 3 ps, and only the
  high end of the window is within it.

  The smaller switches drop 50 mV at code 1 and 100 mV at code 3. The
  replica's gates now carry the density of code 1, and up and down match
  within 2.4% over the window at code 1 at tt, ss and ff (benches/decks/cp.sp with
  code_bit1 = 0), but at code 3 and ss they differ by 4.9% at the low end and
  9.1% at the high end (benches/decks/cp.sp as committed), against the 3% target,
  both schematic. Switches a slice, each gated by its code, would keep the
  density at every code, and are left for the corner work.

2.8 Slow state of the ring after enable
  The ring's frequency at a fixed vctrl fell for about 40 ns after enable. In
  band 7 every band capacitor is switched out, and its bottom plate floated
  behind the off nmos switch from 0 V. On the stages reset high, the first
  falling edge drove the plate to -0.24 to -0.32 V, the off switch conducted
  backwards each cycle like a diode clamp, and the plates crept to their
  level only through subthreshold current. Over 40 ns the mean of one plate
  rose from 165 to 249 mV, and the frequency fell from 5.0149 to 4.9991 GHz
  (benches/decks/ring_convergence.sp at ss, 100 °C, band 7, 0.284 V, 4 ps,
  schematic). A one-fin pmos gated by the same thermometer line now sits
  across each switched capacitor, on every stage alike. While the line is off
  it shorts the capacitor, which then holds no charge from reset on, and while
  the line is on it is off. The plates follow the ring node, and the
  frequency is within 30 ppm of its final value 1.5 ns after enable. The
  bypasses add about 0.25 fF a node, so band 7 is about 4% slower and the
  capacitors were resized to keep the 1.26 step. The osc bench's settle_ppm,
  the change between two 3 ns windows from 1.5 ns, read -1448 ppm before and
  reads 10 to 29 ppm now, and is the project's row osc_settled.

2.9 Converter noise set the ring's phase noise
  The ring's phase noise at 5 GHz was -72.2 dBc/Hz at 1 MHz at tt, 7.8 dB
  above its five stages alone, because the V-to-I converter's noise moves every
  stage together (31 nV/√Hz referred to vctrl at tt and 39 at ss). .noise of
  the frozen ring put 86% of that noise power in the pmos diode, the pmos mirror
  and the nmos diode, mostly channel thermal noise at 1 MHz, and the mirror into
  the nmos diode carried half the reference, so its two devices had twice the
  diode's relative noise power. With the ring's starve devices fixed, the
  converter's noise power against its signal falls as one over its current, so
  the nmos branch now carries the full reference and the converter is 2.5
  copies of the first unit, a ring mirror of 1.07 with the same tuning curve.
  The converter's noise falls to 16.5 nV/√Hz at tt and 20.5 at ss, the ring to
  -76.2 and -74.8 dBc/Hz at 1 MHz, and the converter draws 0.18 mW more at tt
  and 5 GHz.

  The three attempts are listed below, each from the noise estimate of the
  schematic at 5 GHz (tt band 6, ss band 7) and the model's jitter with the
  present loop (code 1, 9 kΩ, 0.5 pF) and a wider one (code 3, 7.5 kΩ, 0.3 pF).

  ========================================  ===========  ===========  ===============  ==============  ====
  Converter                                 L at 1 MHz   L at 1 MHz   Noise at vctrl   Jitter, code 1  Kept
                                            tt (dBc/Hz)  ss (dBc/Hz)  tt, ss (nV/√Hz)  and 3, ss (ps)
  ========================================  ===========  ===========  ===============  ==============  ====
  First unit, nmos branch at half current   -72.2        -70.6        30.7, 39.5       6.77, 4.96
  nmos branch at full current, +24 µW       -73.3        -72.2        25.9, 32.6       5.78, 4.24      in 3
  Twice the unit, mirror 1.33, +125 µW      -75.5        -74.2        18.5, 22.8       4.80, 3.52      no
  2.5 times the unit, mirror 1.07, +176 µW  -76.2        -74.8        16.5, 20.5       4.54, 3.34      yes
  ========================================  ===========  ===========  ===============  ==============  ====

2.10 The counter lost a count when hot
  The standby bench's wake at tt and 100 °C, N = 20, counted 22 oscillator
  edges in its second division. The divider chain deck alone at 5.05 GHz and
  m = 10 counted 22 and 20 in turn at tt and ff at 100 °C, and 20 at ss at
  100 °C and at tt at 25 °C, so no bench had run the chain where it failed
  (the loop bench runs tt at 25 °C and ff at 0 °C). Probing the counter
  showed the step from state 2 to state 1 going to 0 in every other period.
  In bit 0's next-state gate ld sat nearest a and the code bit m0, which is 0
  for m = 10, below it. The node between them kept the charge of the last
  load and shared it into a, held low, when ld rose again. a rose to 0.2 V,
  and at 100 °C the evaluate stack leaked b from 0.7 to 0.28 V within the
  half period, so bit 0 fell back. The code bit, which never changes in a
  run, now sits nearest a in every bit, with ld below it. a then stays under
  0.06 V, and the chain counts exactly 20 at tt, ss and ff at 100 °C (divider
  chain deck, schematic). The project's row divider_count keeps the chain's
  count at 100 °C at every corner.

2.11 The top band at twice the wire load
  Every ring stage carries 13 local nets, so doubling the wire load slows
  the unloaded top of band 7 by about 13%, from 6.45 to 5.57 GHz at ss and
  from 7.80 to 6.86 GHz at tt (osc bench at 1x and 2x, schematic). band7
  headroom still holds at ss with 0.07 GHz to spare, and every row of the
  oscillator is met at 2x. The coverage margin falls with it. At ss the
  bands keep 2.5 to 5.0 GHz covered only down to a factor of 0.89 on every
  frequency at 2x (0.78 at 1x), against the 0.45 to 0.8 that an extracted
  ring runs at. No limit rests on that margin, but a drawn ring will need a
  faster top band, with smaller band capacitors or stronger stages, before
  the layout is signed off.

3. Loop assembly
================

The loop was first closed with every block behavioural (benches/behavioural.py)
at the typical corner, and it locked 430 ns after the phase step. The
transistor detector, dividers and bias then replaced their behavioural models,
and the loop kept the right count for the first 20 ns. With the transistor pump
and filter added, the loop ran 100 ns and showed the divider slip of note 2.1.
The whole transistor loop showed the same slip every 60 to 80 ns until the
divider was mended. The behavioural oscillator and dividers stay in the
project as the fallback settling run (make loop-behavioural).

A behavioural oscillator feeding the transistor output buffer stopped with a
timestep too small at 0.12 ns at tt, after the operating point needed source
stepping, so the fallback replaces the buffer as well (make loop-behavioural).

With the mended divider the transistor detector, pump, filter and bias were run
for 300 ns at tt, ss and ff around a behavioural oscillator, buffer and
dividers fitted to the oscillator curves. The loop locked 160 to 200 ns after
the phase step at every corner, and settled with fb 29 to 31 ps ahead of ref,
against the specification's ±15 ps. The detector alone shows matched ref and
fb paths (0.03 ps) and a 33 ps reset pulse at tt. Note 2.7 gives the cause,
the steering switches of the pump, and its fix. These runs were made with a script outside the project, which set the
oscillator curve by hand, so none of their figures is quoted as a result.

With the pump of note 2.7 the whole transistor loop locks 290 ns after the
phase step at tt, 366 ns at ss and 246 ns at ff, with static phase errors of
-5.7, -2.8 and -8.2 ps (loop bench in `signoff run signoff/pll.toml` on commit
e80d479, schematic). Near lock the phase error moves in steps of 2 to 3 ps
within a few cycles rather than smoothly, at tt and at ss. At ss one such step
fell in the last 45 cycles, so the mean of the last 20 cycles differed by
3.6 ps from the 20 before. In the same run the fb delay stayed within
±0.3 ps while the ring's frequency moved on its own, which points at the
ring's slow state of note 2.8 and the simulator's period error at the 4 ps
step of that run (note 1.9). Both are mended, but the whole transistor loop
has not been run again to show the steps gone, and that run stays on the
pending list. The loop is now judged by the two runs below. The settling row
is met at every corner in the settling runs, whose oscillator is
behavioural, and the ring's own settling is the row osc_settled.

3.1 The settling run stopped on a timestep too small
  With the detector and pump on transistors and no oscillator node, any step
  longer than about 5 ps across a reference or fb edge ended the run, and the
  log blamed a node of the kit inverter driving icp0. Gear, reltol 1e-4, itl4
  100 and gmin 1e-15 did not help, and XSPICE d_osc into d_fdiv failed the
  same way. The oscillator and dividers of the settling run are therefore one
  analog phase node, the integral of f(vctrl)/N, with fb formed from it, so no
  node moves at 5 GHz. The deck places breakpoints every 10 ps in a window
  around each reference edge and the release, and keeps the fb pulse 60 ps
  wide so that both its edges fall inside that window, and the step grows to
  100 ps between windows. A 60 ns test matched a run at a 20 ps step within
  0.1 ps, and a 500 ns run costs 4.4 to 5.6 CPU minutes (loop bench, tt and
  ss, schematic).

3.2 The oscillator's own curve runs fast of the loop
  The lock point read from the oscillator and buffer deck left an open-loop fb
  drift of -1.34 ps a cycle at tt, -14.9 at ss and -0.41 at ff in the whole
  transistor PLL, because the loads differ and the curve was read about 1 ns
  after enable. One secant step on the whole PLL with the pump off brought
  the drift to +0.011, -0.127 and -0.095 ps a cycle (loop bench, schematic),
  so the open-loop correction stays before the ten-cycle runs.

3.3 The static phase error has a slow tail
  After the 100 ps step the error overshoots to about +8 ps and then drifts
  for about 400 ns toward the value that the pump's mismatch sets. At 500 ns
  the last 20 cycles agree with the 20 before within 0.5 ps at every corner
  (loop bench settling runs, schematic), so the run length stays 500 ns.

3.4 Cost of the whole-PLL cycles
  At the 2 ps step one nanosecond of the whole transistor PLL costs about
  16 CPU seconds, so the two ten-cycle runs cost 22 to 24 CPU minutes a
  corner and the two open-loop runs 11, and the loop bench 42 to 54 CPU
  minutes a corner against its target of 20 (loop bench at tt, ss and ff).
  This stands on the pending list.

4. Phase-domain model
=====================

4.1 Continuous step response against the sampled loop
  The continuous step response of the linear loop differs from a sampled
  loop by 6.5% of the step with no delay and by 12.5% with a first-order term
  for half a reference period, at the nominal 6.7 MHz crossover. The pump's
  charge arrives at the start of each cycle, which cancels most of the
  sampling delay that the phase margin assumes. The transistor step response
  is therefore compared with the model stepped cycle by cycle
  (model.transient), which agrees with the exact sampled linear loop within
  0.015%, and the half-period delay is kept for the phase margin only.

4.2 Search window and synchroniser
  The logic reads the fb count through a two-stage synchroniser, so its
  32-period window opens 6 periods after a band change and closes 2 periods
  before the next. The model first counted from 8 to 40 periods and now
  counts the same window as the logic, with each step still 40 periods long.
  After three binary steps both bands of the bracket have been counted, so
  the fourth step compares the two counts already held and counts a new
  window only when every count was 32 or more (band 0 against band 1).

4.3 Search tie left the model's cold lock without a curve
  At N = 18 at tt the counts of bands 5 and 6 tie within one count. The
  search at phase zero kept band 5, but the running model kept band 6, whose
  curve had no point below 4.72 GHz, so the model could not reach 4.5 GHz and
  cold lock failed. The model bench now measures both bands of any bracket
  whose count distances differ by less than 2. ff later needed this at
  N = 16.

4.4 Jitter over the limit
  With the first V-to-I converter the model's jitter estimate at pump code 1
  was 5.81, 6.71 and 5.07 ps at tt, ss and ff against the specification's
  5 ps, and the ring carried about 90% of the jitter power (model bench,
  estimate from simulated sensitivities and device noise). A larger pump code
  widens the loop, but at ss no code met 5 ps while keeping the margin above
  50° and the bandwidth under 20 MHz (codes 2 and 3 checked by scaling the
  measured current and noise). The filter resistor and the pump carried 8 to
  11% of the jitter power, well under a third, so narrowing the bands for a
  lower Kvco was not the first remedy. The ring's own noise had to fall, and
  the converter of note 2.9 brings the estimate to 3.98, 4.51 and 3.53 ps
  (model bench in a clean-clone CI run on commit a9d64ea, whose circuits are
  those of this design).

5. Noise estimates
==================

5.1 Kicks landed on five phases
  The first kick run spaced its kicks by 1.618 periods of an assumed 200 ps,
  but the ring ran at 202 ps, so each kick moved on by 0.6 of a cycle and 24
  kicks fell on five phases. A 1.6 ns run of the free ring now gives the
  period first, the kicks are spaced from it, and no gap between kick phases
  exceeds 0.44 rad.

5.2 .noise stopped without an AC input
  A .noise analysis whose input source had no AC value stopped with 'Too many
  iterations without convergence' or 'ac input not found'. Every noise deck
  now gives its input source an AC value.

5.3 Empty figures after .noise
  echo prints nothing for an indexed vector, and after .noise the current
  plot holds the integrated noise rather than the spectra. The decks select
  the spectra plot and copy each element with let, the reader fails on an
  empty, NaN or non-numeric row, and the divider deck sweeps two points
  because a one-point sweep makes no integrated plot.

5.4 Slow operating points of the held ring
  Every analysis of the ring frozen at an instant repeated its operating
  point, which took 0.7 to 0.9 s because direct Newton fails before gmin
  stepping. noopiter with one gmin step goes straight to stepping and about
  halves that. One .noise of the five stage currents, weighted by the impulse
  sensitivity, replaces five analyses an instant, so 24 instants cost about
  50 s.

5.5 Slow tail after each kick
  On the ring before the mend of note 2.8 each kick's phase shift kept
  changing by about 1% a period for several periods. On the mended ring the
  shift settles within 1.5 periods and stays within 1% over the next 12, and
  it is read 1.0 to 1.55 periods after each kick. The kick deck holds vctrl
  stiff so that kicks cannot couple through it.

5.6 The V-to-I converter sets the ring's phase noise
  At tt the five stages alone give -80.0 dBc/Hz at 1 MHz from 5 GHz. The
  V-to-I converter's noise moves every stage together and brings the ring to
  -72.2 dBc/Hz. Referred to vctrl it is 31 nV/√Hz white (39.5 at ss, 25.7 at
  ff) with a flicker corner near 0.29 MHz, and most of it comes through the
  pmos mirror into the nmos starve diode (53 nV/√Hz at 1 MHz referred through
  vbn against 22 through vbp, one-off .noise runs). With the loop of code 1
  it gives about 5.4 of the 5.7 ps at tt (benches/steps/noise.py at the lock point,
  schematic, with model.noise).

5.7 Supply ripple reaches the output through the ring
  With vctrl held, the ring's frequency at the N = 20 lock point moves by
  1.54 GHz/V of supply at tt (0.31 /V of frequency). At 1 MHz the loop
  removes only a factor of 12, because its natural frequency is about
  3.3 MHz and its zero sits at 1.7 MHz, so 10 mV of ripple at 1 MHz gives
  29.4 ps rms at 5 GHz, about seven times the random jitter (model bench at
  tt, model fed by two oscillator runs at vdd ± 10 mV and an AC run from the
  supplies to vctrl, schematic). The pump and bias reach vctrl with about
  5e-4 V/V and carry 0.3% of it. A tenfold cut needs a regulated supply for
  the ring and its converter, or a starve bias that cancels the supply's
  effect on the stage delay, and no loop within 6 to 20 MHz can do it. The
  row is a stretch row, so the ring was not changed.

5.8 A frozen-ring operating point far off the rails
  At twice the wire load the model bench at tt printed a jitter of
  1.9e6 ps (clean-clone CI run on commit a7a2316, stopped). One of the 24
  frozen instants of the stage noise deck gave 3.2e-6 A^2/Hz, a million
  times the others, nearly all of it the gate current noise of a dummy load
  device in stage 2. Its operating point had put the unheld tap and dummy
  nodes of that stage at -3e17 V. The deck went straight to gmin stepping
  (noopiter, note 5.4), and with the default operating point the same
  instant settles at 0.687 V and 2 µV with a normal noise. Both frozen-ring
  decks now keep the default operating point, at about 60 s more for the 24
  instants, and each instant prints its tap nodes, which the reader holds
  within 0.1 V of the rails or fails.

5.9 A frozen-ring operating point at 3.5e21 V
  At ss, 0 °C and twice the wire load, instant 17 of the stage noise deck
  put the tap t3 and its dummy load t3x at 3.53e21 V, and its .noise read
  8.4e-10 against about 2e-12 at the instants either side (model bench by
  hand, stopped). The held node r3 sat at 0.296 V, near the switching point
  of the one-fin tap inverter, so t3 and t3x sat where those gates have
  their full gain. Every unheld node started at 0 V, direct Newton failed at
  every instant, dynamic gmin stepping ended at that point, and the relative
  tolerance of a node at 1e21 V accepted it. Keeping the default operating
  point (note 5.8) had only moved the hazard to another instant. The frozen
  ring decks now start every node that follows a held node through a gate
  (the five taps, the four dummy loads and the buffer's five nodes) at
  mid-supply with .nodeset, where both devices of each gate conduct, and the
  divider noise deck's fanout gates likewise. Each noise deck writes its
  whole operating point, and the reader fails any circuit node more than
  0.1 V beyond a rail, not only the taps. The same instant then sat at
  0.619 V with 1.79e-12, between its neighbours, and the model bench passed
  the check at every instant at tt, ss and ff at 0 and 100 °C (by hand, 2x
  wire load). The mid-supply start failed at other conditions inside the
  ranges, and the ring decks now use source stepping alone (note 9.7).

6. Logic
========

6.1 False lock at a railed vctrl
  After a 25% drift during standby, the held band 6 reached only 99.6% of
  5 GHz, yet its windows still counted 32 often enough to show lock, and the
  first loss tolerance of ±1 count never cleared it, so no search followed.
  Any count but 32 is now a loss, since the window closes half a period from
  the locked fb edges. A loss within 2 µs of lock keeps its acquisition
  deadline, and the search counter resets only after a lock held for 2 µs or
  left on request, which also takes the case 0.5% short to calibration
  failed.

6.2 Lock indication one window late
  The first acquisition window counted 30, because the dividers restart half
  a period after entry and the count lags by two periods, so lock took three
  windows (972 ns cold). The first window now opens 3 periods after entry,
  which gives 856 ns cold and 284 ns on wake in the logic bench.

6.3 Dividers released on the way into standby
  A standby taken straight after a search released the dividers for two
  periods on the way in, because div_rst was low in the states that disable
  the pump and open hold. div_rst now keeps its level in those states.

6.4 An incomplete always_comb is no latch to read_slang
  read_slang turns an incomplete always_comb into a combinational loop, so a
  latch count alone reads 0 for it. Synthesis also runs check -assert, which
  fails the bench on a loop, and a test case covers this.

6.5 Verilator refused the sequencer's tasks
  Tasks called from always_comb that wrote module variables passed Icarus and
  yosys but stopped Verilator (multiple drivers, IEEE 1800 clause 9.2.2.2).
  The shared moves are now flags applied at the end of the single
  always_comb.

6.6 Hold on the register bus after the clock tree
  The register bus inputs have a minimum input delay of zero, while the
  reference clock tree delays the registers' clock by 65 to 130 ps, so 83
  endpoints missed hold once the tree was built. The stock repair after clock
  tree synthesis and global routing, which sees the slow and fast corners,
  put in 274 hold buffers and left 50 ps at slow and 22 ps at fast. Without
  that repair hold is -117 ps at slow, which the layout fault plants.

6.7 A merged Gray bit escaped the crossing's exception
  Synthesis merges fb_gray[7] into fb_binary[7], because both take the same
  next value, so an exception that named only the fb_gray registers missed
  the top bit of the crossing. The SDC names the crossing from every register
  clocked by fb to the synchroniser's first stage.

7. Wake with the logic in the run
=================================

7.1 Controls 1 ns late
  The first wake deck moved every control 1 ns late, because d_cosim delays
  its outputs by 1 ns unless told otherwise, and adc_bridge delays its inputs
  by 1 ns too. Both are now set to 1 ps, the least each allows.

7.2 Values set at time zero never left the logic
  d_cosim passes on output changes only, and every output starts low at the
  operating point, so the values that the wrapper set at time zero never
  reached the deck and div_rst was never high before the start. The wrapper
  now holds its outputs low until 4 ps and then sets them, so that each
  arrives as a change.

7.3 No operating point with the dividers free
  With div_rst low at the operating point, the dividers were free while the
  ring was stopped, and gmin and source stepping both failed on the first
  iteration. div_rst now leaves the wrapper inverted, so that the all-low
  outputs of the operating point hold the dividers, and dynamic gmin
  stepping converges.

7.4 Cost of the whole-PLL wake decks
  The whole transistor PLL cost 0.21 CPU minutes a simulated nanosecond in
  the wake decks on this machine, twice the rate of the tool notes, so each
  119 ns wake deck takes 20 to 26 CPU minutes. The 38 ns before the release
  are the least that hold a start in lock, the standby entry and the wake,
  so CI runs the wake at ss only and make wake records tt and ff.

7.5 A guard that refused nothing
  The standby bench's check that the hold edges leave room to read the
  voltages negated only its first comparison, so edges that left no room
  were never refused. The whole condition is now negated, and a test gives
  such edges. No run had met the case.

8. Release over the operating range
===================================

8.1 The reset test fell silent
  Once writes that set undefined bits were rejected, the reset test's fully
  random write data made almost every CTRL write fail, so no run started and
  the bench counted the test as failed. Half of the random writes now keep
  bits 31 to 5 clear. Every one of the 16 runs starts, and no output is
  unknown after reset.

8.2 Part-selects in a combinational block
  Icarus warned that part-selects of reg_wdata inside always_comb were not
  fully supported. The selects moved into continuous assignments.

8.3 Band tuning below 1.6 at the slow corner with small resistors
  At ss, 100 °C, 0.665 V and res_scale 0.8 every band tunes only 1.478 to
  1.519 over the window (osc bench with make crossings-benches, 2x wire
  load) against the 1.6 of the row band_tuning. The V-to-I converter's
  fixed current goes as 1/R, 189 µA there against 142 µA at ss, while its
  input branches are held by their devices' overdrive and grow by only
  about 1.2 times, so the reference current's ratio over the window falls
  from 2.10 at tt to 1.74, and the ring turns it into 0.83 to 0.88 of that
  in frequency. The sizing script set the ratio at tt alone. Two attempts
  were run in copies of the tree, each with its sizing script changed to
  target a ratio of at least 1.95 at ss, 0.665 V and res_scale 0.8.
  Widening the input devices (nmos 20 to 40 fins, pmos 10 to 15) gave
  1.611 but doubled the gate on vctrl and its enable kick, so osc_settled
  missed at tt and ss (79.6 to 89.1 ppm against 62.5). Keeping the inputs
  and lowering the branch resistors to 1.56 kΩ with Rfix at 2.04 kΩ and the
  enable switch at 56 fins gave 1.628, with every osc row held at tt, ss and
  ff at 0 and 100 °C (osc_settled at most 56.1 ppm), and the model rows held
  at ss and ff at 0 °C. It raises Kvco/f at lock to 2.17 /V and lowers the
  bands at vmid by about 4%.
  The second attempt was then run through the other benches at 2x wire load,
  by hand on the working tree of this release, and is not adopted. The wake
  bench at ss and 100 °C missed the row wake_model with 13.42 ps at N = 10
  against 10 ps (7.00 ps before), because the wider tuning moved N = 10's
  lock from band 4 at 0.394 V to band 5 at 0.287 V, where the transistor loop
  settles about 6 ps below the model and lags it in the first cycles. The
  bench fits the filter at the N = 20 lock point alone, now 120 mV away, and
  the detector and pump's switch error grows at the window's low end, and
  either may account for the gap, which was not probed further. The osc
  bench at ff, 0 °C, 0.735 V and RC 1.2 read the lock band's settling at
  82.8 ppm against 62.5 (45.2 before), and the model bench at ss and 100 °C
  stopped on a noise deck whose operating point at one instant put stage 3's
  taps at 1.9e22 V, the fault of note 5.9 at another snapshot. The loop
  bench held every row at tt, ss and ff (static phase error at most -9.80 ps,
  at ff), the model and fits benches every row at
  the other five points (least margin 53.7° at ss, 100 °C, greatest
  bandwidth 16.04 MHz at ff, 100 °C), and the osc bench met band tuning at
  every crossing (1.628 at ss, 100 °C, RC 0.8) and the lock band's settling
  at ff, 100 °C and low supply (48.5 ppm).
  A third attempt kept Rfix at 1.88 kΩ and lowered only the branch
  resistors. At mid-window the two input branches nearly cancel, so the
  fixed current alone sets the bands there, and the second attempt's higher
  Rfix had lowered every band by about 4% at vmid and moved N = 10 at ss and
  100 °C across the tie between bands 4 and 5, which the released circuits
  clear by 1.2% in frequency. With branches of 1.32 kΩ and the enable switch
  at 60 fins, band 4 at vmid reads 2.254 GHz against 2.230 GHz released, and
  N = 10 and 20 at ss and 100 °C lock in bands 4 and 7 at about 0.375 and
  0.379 V (the wake bench's lock-point stage, stopped after it). Band tuning
  at the crossing is 1.604, and every osc row holds at tt, ss and ff at 0 and
  100 °C (osc_settled at most 52.7 ppm), with Kvco/f at lock up to 2.16 /V at
  tt and 0 °C. Branches of 1.2 kΩ gave 1.634 but 114.6 ppm in osc_settled at
  ff and 0 °C. The third attempt meets the row by 0.004, and the wake, loop,
  drift, standby and model benches have not been run with it, so it is not
  adopted in this release, and the row stays on the pending list as
  crossing-vco-tuning (osc benches by hand in copies of the tree, 2x wire
  load, about 100 CPU minutes). The third attempt was adopted later, once the
  sign-off's cost was cut (note 9.5).

8.4 Lock band settling at fast, hot and low supply
  At ff, 100 °C, 0.665 V and res_scale 0.8 the lock band's second 3 ns
  window read 66.7 ppm above the first (osc bench, make crossings-benches,
  2x wire load) against the ±62.5 ppm of the row osc_settled.

  The drift is the V-to-I converter's enable kick on vctrl. When en rises,
  vsw falls from 664 to 21 mV and vbp from 665 to 318 mV within 0.2 ns, the
  input devices turn on, and their gates draw about 0.28 fC from vctrl.
  Behind the bench's 1 kΩ and 1 pF source vctrl is 0.277 mV low at 0.2 ns
  and recovers with a time constant of 1.0 ns, so it is still about 0.075 mV
  low at the settle time of 1.5 ns, and Kvco turns the difference of the two
  windows' mean vctrl into about 46 ppm. The converter's own nodes hold
  still after 0.5 ns. Behind a 10 Ω source the ring shows no slow state of
  the kind in note 2.8, and its 1 ns windows run in a sawtooth between 0 and
  -93 ppm with a period of about 4 ns, the beat of the ring's period against
  the 2 ps step (note 1.10), which moves a pair of 3 ns windows by up to
  about 20 ppm. The miss was thus about 46 ppm of the source's recovery and
  21 ppm of the windows' scatter (copies of the settle deck probing vctrl,
  vbp, vsw and the frequency in 1 ns windows, 0.6 to 1.1 CPU minutes each).
  The bench's source is gentler than the loop filter. Behind r_zero and
  c_ripple the kick holds vctrl 0.57 mV low in the first nanosecond and
  leaves with a time constant of 2.9 ns.

  Three attempts were run in copies of the tree, the first two with the
  converter of note 8.3 and the third on both converters. The first adds a
  dummy nmos of 16 fins, 0.8 of the nmos input, with its gate on vctrl and
  its source and drain on en, whose channel vanishes at the edge that turns
  the inputs on and gives their charge back. The kick at 0.2 ns falls to
  -0.005 mV at mid-window, -0.090 mV at 0.15 V and +0.108 mV at 0.515 V,
  against -0.276, -0.316 and -0.273 mV without it. The second holds vctrl
  in the settle run with the loop filter's own network, r_zero to c_int with
  c_ripple at vctrl, fed through 1 MΩ, and without the dummy reads 214 to
  471 ppm, since the kick is real. The third does both. Their figures are
  listed below (osc bench or its settle run, lock band at mid-window, 2x
  wire load, in ppm), where the crossing is ff, 100 °C, 0.665 V and RC 0.8.

  ==========================  ========  ======  ======  ======  ======  ======  ======
  Case                        Crossing  tt 0    tt 100  ss 0    ss 100  ff 0    ff 100
  ==========================  ========  ======  ======  ======  ======  ======  ======
  Converter of note 8.3       +48.5     +56.1   +47.2   +41.8   +40.1   +47.9   +47.2
  Kick dummy                  -1.7      +3.3    +1.5    -2.7    -0.7    -8.3    -6.2
  Filter network              +400.1    +352.9  +322.7  +236.4  +213.6  +470.5  +415.3
  Dummy and filter network    +3.3      +11.0   +1.3    +12.6   +7.1    -12.1   -0.9
  Released converter          +66.7     +41.7   +32.1   +38.7   +29.3   +47.3   +34.8
  Released, dummy and filter  -7.9      +7.1    +0.3    +10.4   +9.7    +0.5    -10.7
  ==========================  ========  ======  ======  ======  ======  ======  ======

  With the dummy on the released converter every other osc row holds at tt,
  ss and ff at 0 and 100 °C and at the crossing (band tuning 1.664 to 2.004,
  band 7 at least 5.572 GHz, band 0 at most 1.342 GHz, duty cycle 50.55 to
  52.58%), and the lfilt and vco block decks hold every figure, the dummy
  adding about 5 fA to the free drift of vctrl. The third attempt is not
  adopted in this release, because the loop, drift, standby, wake and model
  benches have not been run with it, and the row stays on the pending list
  as crossing-osc-settled. The same kick lands on c_ripple when the ring
  starts after a standby, so the dummy bears on the restart of note 8.5 too,
  which was not simulated. The third attempt was adopted later (note 9.5).

8.5 The restart phase is a fixed delay less one period
  The standby bench's restart deck now holds vctrl with lfilt on transistors
  at the worst drawn follower offset (seeds 2684 and 212 of 1 to 3000, +24.6
  and -25.7 mV, over 3σ), with the routed logic's clock-to-output delays,
  hold closing six periods before the ring starts and the ring and dividers
  started on one rising edge. Before any circuit change the first fb edge
  came +26.3 and +209.1 ps from its ref edge at tt, +150.5 and +339.8 ps at
  ss, and -108.5 and +91.0 ps at ff, at N = 10 and 20 (standby bench by hand,
  100 °C, 2x wire load), against ±50 ps. The follower's offset of 22 to
  28 mV had decayed to under 0.6 mV when the ring started. Every run fits
  one relation, the phase being a fixed delay less one oscillator period.
  The delay is about 540 ps at ss, 409 at tt and 291 at ff, made of the
  routed osc_en delay (131 to 318 ps), the ring's start to its first edge
  (about 145 ps) and the divider (53 to 82 ps), so N = 20 sits about 190 ps
  later than N = 10 and the delay moves by 250 ps over the corners. Three
  attempts were made in copies of the circuits. The first reset the fifth
  ring stage high too, so that the first counted edge came two stage delays
  after enable, which brought N = 10 at ss from -70.8 to +6.3 ps but moved
  N = 20 from +118.5 to +161.7 ps (placeholder delays). The second took the
  reset state that delays the first counted edge by a whole period, which
  made both ratios equal to the whole fixed delay, +548 and +544 ps at ss
  and +297 ps at ff, and left div2's dynamic node floating through standby.
  The third retimed osc_en and div_rst inside the IP with a kit flop each,
  clocked by ref at the detector, which takes the routed logic's delay out
  of the restart (the flops' own delay is 34 to 67 ps). Alone it gave
  -124.1 and +80.3 ps at ss and -204.0 and -4.6 ps at ff at N = 10 and 20,
  and with the first attempt's ring state -46.7 and +124.0 ps at ss and
  -134.3 and +35.5 ps at ff (restart decks by hand in a copy of the tree,
  worst seed for the sign of each phase, 56 CPU minutes). The fixed delay
  that remains, 276 to 280 ps at ss and 195 to 196 ps at ff, sets N = 10 and
  N = 20 apart by the share of a ring period that the reset state leaves,
  so no reset state lines both ratios up at both corners. A ring started
  ahead of the divider's release would make the phase depend on the delay
  modulo one period, which departs from starting both on one edge and was
  not simulated. None of the three changes is adopted, the third because it
  moves the IP's release a reference period after the logic's and still
  misses.
  The row restart_phase stays on the pending list with these figures. The
  model's relock from the worst restart still meets 300 ns, at 202, 282 and
  154 ns at tt, ss and ff.

8.6 CPU minutes over two cores
  The specification aims CI at 30 minutes, and on a 2-core machine of this
  speed that leaves about 110 CPU minutes for the benches. The clean-clone
  CI run on commit f54b812 used 343 CPU minutes of benches, and the one on
  commit 70a707d 406.7, after the model and osc benches took on 100 °C and
  the fits bench was added. Three measures on the cost were run and
  recorded. The first scaled the osc bench's step to each band's period
  (note 1.11), which took the bench at ss and 100 °C from 9.5 to 6.0 CPU
  minutes, and was taken out again when it stopped two bands on a timestep
  too small. The second runs the wake bench at ss alone in CI, with tt and
  ff by hand (note 7.4). The third lets the loop bench's settling runs start
  beside the ten-cycle runs with the last open-loop correction's delays, and
  between those two runs, with other changes too, the loop bench went from
  37.8 to 43.7 CPU minutes a corner to 33.5 to 38.4. Running decks side by side,
  three at a time, shortens the wall time and not the CPU minutes. What
  remains is the whole transistor PLL at the 2 ps step that the ring's
  convergence test chose (note 1.9), at 0.16 to 0.21 CPU minutes a simulated
  nanosecond, in the standby bench's four 42.5 ns restart decks at each
  corner, the loop bench's ten-cycle and open-loop runs and the wake
  bench's two 119 ns wake decks. Those three benches took 265.2 CPU minutes
  in the run on commit 70a707d, 132.6 over two cores, more than the 110
  alone. A larger step over the stretches where
  the ring is stopped would cut the restart decks, but ngspice takes one
  largest step a run, and no run was made that changes it part way. The
  item stays on the pending list as ci-two-cores with the figure of the
  latest CI run.

8.7 Static phase error at the slow, cold crossing
  The loop bench at ss, 0 °C, 0.665 V and RC 1.2 (by hand on the circuits of
  this release, 2x wire load) gave a static phase error of -14.73 ps in the
  N = 20 settling run at pump seed 3, whose up current is 3.69% below its
  down current at the lock point, against the specification's ±15 ps. The
  run had not settled: its last 20 cycles sat 1.15 ps below the 20 before,
  outside the ±1 ps of the row phase_settled, where note 3.3 found 0.5 ps at
  tt, ss and ff. One exponential fitted to the last 30 and 40 cycles of the
  run's phase errors settles at -15.01 and -15.07 ps, with a time constant
  of 12 and 14 cycles and a residual under 0.02 ps, so the settled error is
  at or just past the limit. The N = 14 run settles at about -6.7 ps. At this
  crossing the beta multiplier gives 7.27 µA at code 1 against 10 µA, the
  reset pulse is 51.3 ps and the detector and pump deck's switch error is
  -6.4 ps at 0.2 V and -3.3 ps at half supply at 10 µA. The same settling
  deck run again with every mismatch draw taken out of the pump (a copy of
  the run's deck, nothing else changed) reads +1.13 ps and settles at about
  +0.6 ps, so the pump's mismatch at seed 3 makes about -16 ps of the error.
  Its 3.69% between up and down over the 51.3 ps reset pulse accounts for
  about 1.9 ps of that, and the rest comes from the other devices' draws in
  the pump.

  The draws were then taken apart in copies of the detector and pump deck
  run by hand at the same crossing, with the middle pump held at the lock
  point, 0.411 V, its net charge written as phase error at 7.27 µA, and the
  pump's cell given the draws of seed 3 by device group. The table below
  gives the figures.

  ==========================================  ===========  ==========
  Draws of seed 3 in the pump                 0.411 V      0.2 V
  ==========================================  ===========  ==========
  none                                        -2.95 ps     -9.98 ps
  all                                         -22.12 ps    -21.52 ps
  steering buffer only                        -23.13 ps    -24.17 ps
  all but the steering buffer                 -1.62 ps     -7.09 ps
  equaliser only                              -2.95 ps     -10.07 ps
  switches and their drivers only             -4.52 ps     -9.91 ps
  ==========================================  ===========  ==========

  Cause. The steering buffer's offset makes it. The buffer holds steer at
  out to within its own offset, and at seed 3 its eight-fin n input pair
  alone draws 14.4 mV of threshold between its two devices. The switch nodes sup and
  sdn, which carry the drain capacitance of the code's sources, sit at steer
  between pulses and are pulled to out at each pulse. Each carries the
  offset times its capacitance onto out, up and down nodes in the same
  direction, so the net charge does not cancel, and as a charge it weighs
  most at the lowest current, 7.27 µA at this crossing.

  Fix, three attempts in copies. Each scales the buffer's eight matched
  devices (both input pairs and all four mirror devices) and leaves the
  tails, the switches and every other device as they are. The same seed then
  draws the same standard normal values, each divided by the square root of
  the fin ratio, so the attempts compare one to one. The figures are those
  of the same deck with all draws of seed 3 and with none.

  ======================  ===========  ===========  ===========  ===========
  Buffer matched devices  0.411 V      no draws     0.2 V        no draws
  ======================  ===========  ===========  ===========  ===========
  8 fins, this release    -22.12 ps    -2.95 ps     -21.52 ps    -9.98 ps
  32 fins                 -11.17 ps    -2.73 ps     -15.96 ps    -10.80 ps
  128 fins                -6.07 ps     -2.59 ps     -13.16 ps    -11.74 ps
  256 fins                -4.65 ps     -2.59 ps     -12.30 ps    -12.07 ps
  ======================  ===========  ===========  ===========  ===========

  The loop bench's N = 20 settling deck at this crossing, copied with the
  128 fin buffer at seed 3 and nothing else changed, reads a static phase
  error of -0.20 ps against -14.73 ps, its last 20 cycles -0.98 ps from the
  20 before against the ±1 ps of phase_settled, and lock in 170.1 ns against
  174.1 ns (by hand on the tree of commit 4c6e1f9, 175 s of analysis). The
  measure is the loop bench's own, run on both decks' outputs. The low end
  of the window loses up to 2.1 ps without draws, a cause not looked
  into. None of the three is adopted in this release: the
  loop, wake, standby, model and drift benches and the faults have not been
  run with them, and the item stays on the pending list as
  crossing-pfdcp-static with the 128 fin copy as the candidate. The 128 fin
  buffer was adopted later (note 9.6).

8.8 A list of attempts the sign-off could not read
  The row restart_phase carried its three attempts in signoff/pll.toml as a
  list under out_of_reach. The sign-off reads each entry of that list as the
  name of a file that records an attempt, and the clean-clone CI run on
  commit 4c6e1f9 printed an error on the row, "there is no file", for the
  first entry. The spec group was open on that row in any case. The tool
  notes also reserve out_of_reach to the release decision, not to the
  project. The list was taken out of the configuration, and the row stays on
  the pending list with its attempts in note 8.5.


9. Sign-off cost and the held fixes
===================================

The release's sign-off cost 227 CPU minutes of benches on the faster machine and
475 on the slower, and three circuit fixes measured in copies had waited on it.
The notes below record how the benches were cut, how the fixes went in, and
two faults found on the way.

9.1 The restart decks' stopped stretch at a coarse step
  Each restart deck of the standby bench ran 42.5 ns at the 2 ps step, and
  the ring stayed stopped for the first 32.5 ns of it, through the wake edge,
  the fall of hold and the six periods in which the follower's offset decays
  on C2. No edge that a row reads falls in that stretch, but ngspice keeps one
  largest step for a whole transient, so the stretch cost as many steps as the
  restart itself. The deck now runs in two parts. The stopped part starts, as
  before, from the held node's .ic, runs to 0.5 ns before the rising edge that
  starts the ring at a largest step of 50 ps, and writes every node's voltage
  at its end. The started part takes those voltages as .ic lines, without
  uic, so that its operating point honours them, and runs the last 10.5 ns at
  the 2 ps step with every control's PWL shifted to its own time zero. The
  bench joins the two records into one table, from which the figures are read
  as before. The kit's internal device nodes, whose names carry '#', are left
  to the operating point.

  The split was checked at tt and 100 °C with 2x wire load (standby bench,
  schematic, stopped part at 20 ps) against the unsplit deck of commit
  732f302 run on the same machine. Both gave first fb edges of +26.3 and
  +9.9 ps at N = 10 and +209.1 and +195.0 ps at N = 20 for follower seeds
  212 and 2684, follower offsets of -25.02, +25.67, -28.16 and +22.61 mV as
  hold falls, and the same first clock edges after the release to 0.1 ps.
  The stopped part of the N = 20 deck at seed 212 was then run again by hand
  at 50 ps. The first fb edge moved from +209.145 to +209.143 ps, the
  follower's offset as hold falls agreed to 1 nV, and the offset left as the
  ring starts agreed to 0.05 µV. The hold edge, read in the stopped part,
  comes 230.9 ps after its reference edge against 229.1 ps in the unsplit
  deck, inside the 15 ps that the bench allows a control edge. The bench
  therefore runs its stopped parts at 50 ps. That part took 792 points and
  14.8 s of CPU, the started part 5303 points and 74 s, against about 21000
  points of the unsplit deck. The whole bench at tt took 10.28 CPU minutes
  with the 20 ps stopped part against 19.48 for the unsplit deck, both on a
  loaded machine.

9.2 Cost of the loop bench
  The loop bench spent most of its CPU minutes on the whole transistor PLL at
  the 2 ps step of note 1.9. Its open-loop runs, the ends of its transistor
  decks and its pump deck were cut, and every step and tolerance was kept.
  Three changes were made.

  The open-loop runs now hold the detector in reset and leave out the pump.
  The detector's pins keep their load on ref and fb, so the reference driver's
  delay is still read there. The ring, buffer, dividers, filter and bias stay
  on transistors in the loop's loads. In an open-loop run at vctrl 0.41106 V
  (ss, 0 °C, 2x wire load, schematic, before the clamp below) the held
  detector left the trace of vctrl within 1 µV of the run with the detector
  switching and the pump in, and the ring's rate in three windows within
  0.003 ps a reference cycle. The fb delay read open loop is 0.39 ps shorter,
  most likely because the detector's fb-side fire node no longer
  switches.

  The bench's own transistor decks release the dividers at 1.0 ns instead of
  2.0 ns, since the ring is within 30 ppm of its rate 1.5 ns after enable and
  no figure reads an edge before the first fb edge. They end 0.45 ns after
  the last counted period instead of 0.6 ns. That margin holds the first fb
  edge's lag of up to a ring period and the divider's delay, and the last
  pump pulse, and it leaves eight whole periods for the spur and the power.
  The open-loop runs read three fb edges instead of four. A ten-cycle deck
  now runs 41.45 ns instead of 42.6 ns, and an open-loop deck 13.45 ns
  instead of 18.6 ns. The wake and power benches keep their release of
  2.0 ns, which the open-loop correction keeps unless its caller gives
  another. The settling decks
  were left at 500 ns, because their figures read the last 40 cycles
  (note 3.3).

  The third change mends a fault of the open-loop correction. The ring's
  start at enable kicked vctrl about 0.4 mV low, and vctrl came back to the
  held node through r_zero over about 7 ns. The drift read from the fb edges
  therefore fell along the run. At vctrl 0.41106 V the ring ran +0.88 ps a
  reference cycle between 2 and 6 ns, +0.26 ps between 6 and 10 ns and
  -0.04 ps between 10 and 13 ns, and the fb edges from 6 to 18 ns gave a
  drift of -0.005 ps a cycle, which met the ±0.25 ps row. With the kick
  taken away the same vctrl gives -0.582 ps a cycle (loop bench at ss, 0 °C,
  2x wire load, schematic), outside the row. The ten-cycle deck now clamps
  vctrl to its starting value through 10 mS until the release and lets go
  over 20 ps, so the open-loop and ten-cycle runs start without the kick. One
  secant step then brought the drift to +0.027 ps a cycle at 0.410947 V.

  The loop bench at ss, 0 °C and 2x wire load gave the figures below before
  and after the three changes and the pump deck of note 9.3, schematic. Both
  runs used the circuits of commit 732f302, with the steering buffer of
  8 fins.

  ========================================  ===========  ===========
  Figure                                    Before       After
  ========================================  ===========  ===========
  Lock after the step (ns)                  174.1        174.1
  Static phase error, worse N (ps)          -14.73       -14.55
  Last 20 cycles against 20 before (ps)     -1.15        -1.22
  Start against settled held (mV)           0.0122       0.0121
  Model against transistors (%)             17.65        17.46
  Open-loop drift (ps a cycle)              -0.005       +0.027
  Ten-cycle runs' vctrl (V)                 0.411060     0.410947
  fb delay, open loop (ps)                  57.59        57.20
  Cycles with a wrong count                 0            0
  Sign of early less late charge            +1           +1
  Early less late charge (fC)               1.770        1.774
  Spread of the fb delay (ps)               0.037        0.046
  Reference spur (dBc)                      -56.36       -56.08
  Supply power (mW)                         0.4250       0.4250
  Worst pump seed and mismatch (%)          3, -3.690    3, -3.688
  Open-loop runs                            1            2
  CPU minutes, curves and pump              2.91         2.72
  CPU minutes, open-loop runs               2.04         2.36
  CPU minutes, ten-cycle and settling       16.08        15.82
  CPU minutes, whole bench                  21.03        20.90
  ========================================  ===========  ===========

  The static phase error moved by 0.18 ps, under the 1 ps by which its own
  last 40 cycles disagree, and follows the shorter fb delay and the pump
  currents of note 9.3. An open-loop run costs 1.18 CPU minutes against
  2.04, but the mended correction needs two runs at this corner where the
  kick had hidden the second. The decks' lengths take 3% off the ten-cycle
  runs. The machine's load moved the CPU minutes of the same decks by about
  20% between runs: a run of the same code with the pump deck at 0.2 µs a
  point gave the same figures in 18.58 CPU minutes, 13.20 of them in the
  ten-cycle and settling runs. The bench's cost a corner is therefore about
  what it was, and far from half. The ten-cycle runs remain the cost. The
  early and late runs are alike up to the first reference edge, about 5 ns
  of their 41.45 ns, and no run was made that carries that state from one
  deck into two.

9.3 A shorter pump deck
  The pump deck ran every seed's two pumps from one bias block. Forty pumps
  on one bias slowed its settling, so the first point's currents were still
  0.19% low 1 µs after the supply ramp, and their leakage pulled nbias
  0.2 mV low once settled. Every current then sat about 0.7% under that of
  a seed on its own bias (seed 16 at tt, 0.15 V, code 1, schematic). In the
  PLL one bias serves one pump. Each seed now has its own bias, and each
  point is held 0.4 µs with a 50 ns window instead of 1 µs with 0.2 µs,
  after the same 0.5 µs ramp. After a step of the output at ss and 0 °C the
  currents settle to 0.14% in 0.2 µs, 0.03% in 0.3 µs and 0.005% in 0.4 µs
  (one seed, schematic), which set the 0.4 µs. A ramp of 0.1 µs stopped on
  a timestep too small at nbias, and one of 0.25 µs saved nothing, so the
  ramp stays.

  The check (benches/convergence.py --pump, 20 seeds at code 1, at 0.15 V,
  vdd/2 and vdd - 0.15 V, 2x wire load, schematic) compares the deck with
  the same deck at 1 µs a point. The pump with its steering buffer of 128
  fins was checked at tt and ss too. The results are listed below.

  ===========  ========  ==============  ==========  =============  =============
  Corner       Buffer    Largest         Worst seed  Its mismatch   CPU minutes,
                         current change              change         1 and 0.4 µs
  ===========  ========  ==============  ==========  =============  =============
  tt, 25 °C    8 fins    0.008%          16          0.000%         1.38, 0.95
  ss, 100 °C   8 fins    0.011%          16          0.000%         1.43, 0.87
  ff, 0 °C     8 fins    0.002%          16          0.002%         1.49, 1.01
  ss, 0 °C     8 fins    0.033%          16          0.001%         1.90, 1.29
  tt, 25 °C    128 fins  0.005%          16          0.000%         1.33, 0.88
  ss, 100 °C   128 fins  0.004%          16          0.000%         1.45, 0.90
  ===========  ========  ==============  ==========  =============  =============

  Every current stays within 0.1% and the worst seed and its mismatch are
  unchanged. Held 0.2 µs a point the currents moved by up to 0.18% at ss and
  0 °C, outside the check. Against the first deck with one bias the currents
  rise by up to 1.11% at tt and 1.23% at ss and 0 °C, and the worst seed's
  mismatch moves by 0.034% and 0.017% of itself. At ss and 0 °C the first
  deck took 1.67 CPU minutes against 1.29 for the new one, so the deck is
  about a quarter cheaper. The loop bench's figures in note 9.2 are those of
  the deck at 0.4 µs. The run with the deck at 0.2 µs agreed within 0.001
  in every figure, its worst mismatch -3.6874% against -3.6879%.

9.4 Cost of the wake bench
  The wake deck runs pll_ctrl in d_cosim from time zero, so it cannot be
  split and is cut by its length alone. Its 139 ns held the start to the
  first reference edge at about 6 ns (ring enabled at 0.2 ns and dividers
  released at 2 ns, as the open-loop correction places the first fb edge),
  13 reference periods to the release and 20 fb cycles after it with a
  quarter period of margin. The 13 periods were one from the first fb edge
  to the standby write, three falling edges of the logic's entry (pump off,
  hold, ring stopped), two periods in STANDBY before the wake write, one to
  the wake edge and 6.5 of wake.

  The standby write is now set at the release and taken on the first
  reference edge, whose comparison with the first fb edge is the lead-in in
  lock, and the wake write is set as STANDBY is reached. The release falls on
  reference edge 10 instead of 13, and each deck ends at 127.0 ns instead of
  139.0 ns, 8.6 % shorter. The start stays, because the open-loop correction
  aligns the first reference edge with the first fb edge at that timing. The
  6.5 wake periods are the logic's, and wake_model reads all 20 cycles.

  Hold is now open for two periods before the wake edge and the ring stops
  one period before it. In the run below, the held node stayed within 0.1 µV
  from 1 ns after hold opened to the wake edge, and vctrl moved by 0.06 mV at
  N = 10 and 0.08 mV at N = 20 over the last 1.9 ns before it. C2 shares about
  5 % of such a move into C1 as hold closes, under 4 µV, so the shorter stretch
  reaches the held state that the rows read.

  The wake bench was run once with the shorter deck, ``python3 -m benches.run
  wake --corner ss --temp 100 --wire-scale 2``, schematic, 2x wire load. Its
  oscillator already carried the V-to-I converter's 1.32 kΩ branches and the
  16-fin dummy on vctrl (design notes 8.3 and 8.4), and its pump
  the 8-fin steering buffer, so the run differs from the recorded one in the
  oscillator as well as in the deck's length. Its figures are listed below
  against the last recorded ones (datasheet section 9), all from the
  schematic except the relock, which is the model's.

  ====================================================  ==============  ==============  ==========
  Figure, ss, 100 °C, 2x wire load                      N = 10          N = 20          Limit
  ====================================================  ==============  ==============  ==========
  vctrl step as hold closes (mV)                        -0.287, -0.242  -0.281, -0.230
  Held node before the release against the lock (mV)    -0.373, -0.481  -0.392, -0.509  ±2.5
  Offset left on vctrl at the release (mV)              -0.043, -0.062  -0.046, -0.068  1
  Phase error at the first fb edge (ps)                 -151.9, -152.3  +37.3, +36.8    ±50
  Counts of the 20 divisions                            all 10          all 20
  Largest transistor less model, 20 cycles (ps)         6.59, 7.00      4.61, 6.62      10
  Model's relock from the wake edge (ns)                214, 254        74, 98          300
  ====================================================  ==============  ==============  ==========

  Each cell gives this run first and the recorded run second. Every row
  holds. The held error follows the worst hold seed's release error, which
  this run found at seed 3 with -0.374 and -0.388 mV, and the smaller held
  error gives the shorter relock. The vctrl step as hold closes, a printed
  figure with no row, is 0.045 to 0.051 mV larger. With the oscillator
  changed in the same run, these moves are not set down to the deck's length.

  The bench used 38.0 CPU minutes, 1.8 of them for the lock points, on a
  machine running at a load of about 30 on 8 cores. ngspice's analysis time,
  which is elapsed time and was stretched by that load, read 16.5 and 17.3
  minutes for the two wake decks and 7.9 and 8.7 for the open-loop runs. The
  correction took two open-loop runs at each ratio, four in all against five
  in the recorded run, because its first step landed within 0.25 ps a cycle
  at both ratios. That count is set by the loop bench's correction, which the
  wake bench calls unchanged, and each run is needed to reach that limit. The
  wake decks' length falls by 8.6 %, about 2.6 of the 30 CPU minutes that
  the table of the architecture's section 7 gives them on the faster machine.
  The whole bench's CPU minutes under this load cannot be set against the
  37.8 of that table, and the saving is to be read from the next CI run's
  CPU table.

9.5 The held oscillator fixes adopted
  Two osc rows failed at crossed conditions with the circuits of the release.
  At ss, 100 °C, 0.665 V and RC 0.8 every band tuned only 1.478 to 1.519
  against the 1.6 of band_tuning, because the V-to-I converter's fixed
  current grows as 1/R while its input branches, held by their devices'
  overdrive, grow by only about 1.2 times (note 8.3). At ff, 100 °C, 0.665 V
  and RC 0.8 the lock band's second 3 ns window read 66.7 ppm above the first
  against the ±62.5 ppm of osc_settled. About 46 ppm of it was the bench's
  1 kΩ and 1 pF source recovering from the 0.28 fC that the converter's input
  gates draw from vctrl when en rises (note 8.4).

  The third attempts of both notes are now in the circuit, sized by the
  sizing script. The script keeps Rfix at 1.88 kΩ from the ratio of 2.1 at
  tt, since the fixed current alone sets the bands at mid-window, and takes
  the largest E24 branch resistor whose reference current ratio at ss,
  0.665 V and res_scale 0.8 reaches 1.95 (1.98 with 3.3 kΩ a unit, 1.935
  with 3.6 kΩ). The enable switch follows the higher top current, 272 µA at
  tt against 246 µA. A dummy nmos with its gate on vctrl and its source and
  drain on en loses its channel at the edge that turns the inputs on, and
  gives their charge back. The script now checks every sized device of the
  schematic against its own figures and stops on a difference. The changed
  devices are listed below.

  ==========  ===============  ===============  ====================================
  Device      Released         Adopted          Reason
  ==========  ===============  ===============  ====================================
  Rvin, Rvip  2 kΩ             1.32 kΩ          ratio at ss, 0.665 V, RC 0.8
  Rfix        1.88 kΩ          1.88 kΩ          bands at mid-window
  Nvsw        54 fins          60 fins          30 mV drop at the top current
  Nkick       none             16 fins          0.8 of the nmos input, kick nulled
  ==========  ===============  ===============  ====================================

  The osc bench's settle run now holds vctrl on the loop filter's own
  network, r_zero to c_int with c_ripple at vctrl, fed through 1 MΩ, with
  the values that the filter's schematic sets, so that the kick leaves vctrl
  as it does in the loop. The curve points keep the 1 kΩ and 1 pF source.

  The osc bench was run on the adopted circuits at 2x wire load, one run at a
  time (python3 -m benches.run osc with --crossing or --corner and --temp,
  --wire-scale 2). Its figures are listed below, from the schematic, where
  the crossings are slow_small_rc (ss, 100 °C, 0.665 V, RC 0.8), fast_hot_low
  (ff, 100 °C, 0.665 V, RC 0.8), fast_large_rc (ff, 0 °C, 0.735 V, RC 1.2)
  and slow_cold (ss, 0 °C, 0.665 V, RC 1.2). The range's ends are band 0's
  bottom and band 7's top, and slow_cold is the condition of ss at 0 °C and
  read the same figures.

  ===================  ===============  =======  ======  ========  ===============  ====  ======  =======
  Point                Range (GHz)      Overlap  Band    Settling  Duty cycle       Lock  Kvco/f  CPU
                                        (%)      tuning  (ppm)     (%)              band  (/V)    minutes
  ===================  ===============  =======  ======  ========  ===============  ====  ======  =======
  tt, 0 °C             0.728 to 7.379   89.1     2.279   +18.0     50.58 to 52.62   7     2.16    3.12
  tt, 100 °C           0.827 to 7.287   70.3     2.068   +1.0      50.63 to 52.66   6     1.55    2.89
  ss, 0 °C             0.518 to 5.949   63.7     2.045   +23.2     50.53 to 52.64   7     1.63    4.12
  ss, 100 °C           0.585 to 5.940   52.7     1.892   +15.0     50.56 to 52.69   7     1.48    3.19
  ff, 0 °C             1.065 to 8.944   108.5    2.475   -2.4      50.59 to 52.67   5     1.81    2.84
  ff, 100 °C           1.213 to 8.754   84.3     2.202   -18.4     50.64 to 52.72   5     1.65    2.78
  slow_small_rc        1.118 to 6.845   33.0     1.604   +21.4     50.74 to 53.03   6     1.16    2.63
  fast_hot_low         1.189 to 7.932   65.7     1.985   +9.8      50.69 to 52.70   5     1.60    2.80
  fast_large_rc        0.509 to 7.184   145.7    2.994   -20.7     50.41 to 52.27   7     2.14    3.41
  ===================  ===============  =======  ======  ========  ===============  ====  ======  =======

  Every osc row holds at every point run. Band tuning at the slow, small-RC
  crossing meets its row by 0.004, as the third attempt of note 8.3 did, and
  the lock band's settling at the fast, hot, low-supply crossing reads
  +9.8 ppm against +66.7 released. The same settle run on the adopted
  circuit behind the old 1 kΩ and 1 pF source reads +3.5 ppm (0.27 CPU
  minutes, by hand), so the dummy alone clears the row there. Kvco/f at lock
  rises to 2.16 /V at tt and 0 °C (1.2 to 1.7 /V released), as note 8.3
  found for its third attempt. In 40 of the 251 decks the dynamic gmin
  stepping of the first operating point warns of a singular matrix at the
  dummy's inner drain or thermal node, whose source and drain share one net,
  and then completes. No deck failed.

  The rows band_tuning_slow_small_rc and osc_settled_fast_hot_low keep the
  two crossings in the sign-off, each with a stretch row of the osc bench's
  CPU minutes at its condition. The wake, loop, drift, standby and model
  benches have not been run on the adopted circuits, and the next CI run
  judges them. With the third attempt, note 8.3 found N = 10 and 20 at ss
  and 100 °C locking in bands 4 and 7 at about 0.375 and 0.379 V, clear of
  the tie between bands 4 and 5 whose crossing had cost the second attempt
  the row wake_model.

9.6 The 128-fin steering buffer adopted
  The steering buffer's input pairs and mirrors in the pump go from 8 to 128
  fins. This was the candidate of note 8.7, and the buffer's tails and every
  other device stay as they were. The buffer holds steer at out to within
  its own offset, and the switch nodes carry that offset onto out at each
  pulse, up and down alike. The net charge therefore does not cancel, and it
  weighs most at the lowest pump current. Sixteen times the fins draw a
  quarter of the offset.

  The crossing's case is kept as the row pfdcp_static_phase, on a short bench
  at ss, 0 °C, 0.665 V and RC 1.2 with 2x wire load. The bench reads the
  N = 20 lock point from six runs of the ring's own curve and measures pump
  seeds 1 to 20 at code 1 at that point. The detector and pump deck then
  holds each of its three pumps at the lock point with one of the three
  worst seeds by current mismatch, for five reference cycles. The row is the
  net charge of the fifth cycle over that seed's measured up current, taken
  for the seed farthest from zero. A charge that moved by more than 1 ps from
  the fourth cycle stops the bench. Three seeds are run because the worst
  seed by mismatch is a near tie at this crossing. At the curve's lock point
  seed 16 reads +3.70% and seed 3, the loop bench's seed at this crossing,
  reads -3.67%, while seed 3's steering buffer draws the larger offset. The
  curve gives 0.3865 V against the loop's 0.411 V, because the curve runs
  fast of the loop (note 3.2).

  The table below gives the bench's figures on the circuits of the last
  commit and with the 128-fin buffer (pfdcp bench at the slow_cold crossing,
  schematic). Each figure is the phase error of that seed at its own up
  current, 7.40, 6.95 and 7.11 µA for seeds 16, 3 and 13 with either buffer.

  ==================  ===========  ===========  ===========  ===========
  Buffer devices      seed 16      seed 3       seed 13      CPU minutes
  ==================  ===========  ===========  ===========  ===========
  8 fins              -7.54 ps     -22.15 ps    +4.82 ps     4.59
  128 fins            -7.00 ps     -5.68 ps     +1.33 ps     4.47
  ==================  ===========  ===========  ===========  ===========

  The row reads -22.15 ps at seed 3 with 8 fins against the specification's
  ±15 ps, as note 8.7 found at 0.411 V, and -7.00 ps at seed 16 with 128
  fins. The fifth cycle's charge is within 0.70 ps of the fourth with 8 fins
  and within 0.05 ps with 128. Of each run about 0.7 CPU minutes are curves,
  1.5 the pump seeds and 2.3 the detector and pump deck.

  Without draws, the detector and pump deck at ss and 100 °C with 1x wire
  load gives -8.56, -3.46 and -1.47 ps at 0.2 V, mid-window and vdd - 0.2 V
  at 10 µA with 128 fins (benches/decks/pfdcp.sp, schematic). Note 2.7 gives -8.1
  to -2.1 ps there with 8 fins, so the low end stays outside its 3 ps budget.

  The clean-clone CI run on commit 80427bb judged the loop, wake, standby,
  model and drift benches and the faults with the 128-fin buffer, and every
  row held but restart_phase, which is pending for its own cause. The loop
  bench at the slow, cold crossing was then run by hand on the same tree
  (``python3 -m benches.run loop --crossing slow_cold --wire-scale 2``,
  schematic, 19.7 CPU minutes). Its worst pump seed by mismatch is now
  seed 16 at +3.70%, and its N = 20 and 14 settling runs read static phase
  errors of -4.77 and -6.03 ps with their last 20 cycles -0.66 and -0.44 ps
  from the 20 before, against -14.73 and -1.15 ps on the earlier circuits.
  Every other loop row held there too, with lock in 142.1 ns, the model
  within 4.63%, the open-loop drift at +0.041 ps a cycle after two runs and
  the spur at -57.2 dBc.

9.7 Noise operating points at every condition
  The model bench stopped at a condition inside the specification's ranges
  that the sign-off does not run, in its stage noise deck, on an internal
  node of a ring device at -9.33e3 V, and printed no jitter. Notes 5.8 and
  5.9 had each moved the start of the unheld nodes of the frozen ring, first
  back to the default operating point and then to mid-supply for the taps,
  the dummy loads and the buffer. Each move cleared the instants then known
  and left others.

  Cause. Each frozen instant holds the five ring nodes, and in the stage
  deck both bias lines, and leaves every other node to the operating point.
  The taps and the dummy loads follow a held node through a gate, which may
  sit near its switching point at full gain, and each device carries
  internal nodes that no start sets. ngspice first tried direct Newton from
  the start given. From a start far from the answer a Newton step can carry
  such a node to where the device currents are flat, and a node at 1e4 V or
  more passes the relative tolerance. The run then reports a converged
  point, so neither gmin nor source stepping is tried. Whether an instant
  fails depends only on the start and on the held values. Starting every
  unheld node from the running ring's own value at the same instant, tried
  here as a fix, failed as well. At tt, 0 °C, 0.665 V and RC 0.8, instant 8
  put t4 and t4x at -3.18e16 V, because the tap lags its input in the
  running ring. There t4 sat at 0.092 V against 0.663 V at its operating
  point with r4 held at 0.210 V, so that start was no nearer the answer.

  Fix. Both frozen ring decks now find every operating point by source
  stepping alone. ngspice's optran setting after each reset turns off
  direct Newton and gmin stepping, keeps source stepping, and keeps a 1 ns
  pseudo-transient as the last resort. Each source step starts Newton at
  the previous step's answer, so no Newton solve starts far from its own.
  The mid-supply starts are gone. The reader still fails any node more than
  0.1 V beyond a rail, and an instant that fails still fails the bench. The
  24 operating points of the stage deck take about 4 s together at one
  condition. The noise tests hold the inputs of the instant at tt, 0 °C,
  0.735 V and RC 1.2 below, and check that the old start still diverges on
  them and that source stepping lands within the rails (7.8 mV beyond a
  rail, the held r4 itself).

  Grid. The make target noise-grid runs the operating points of both frozen
  decks, and no analysis, at 72 conditions. These are tt, ss and ff, 0, 50
  and 100 °C, 0.665 and 0.735 V, and res_scale and cap_scale each 0.8 or
  1.2, at twice the wire load. At each condition the ring alone is locked
  to 5 GHz in band 6, or in band 5 or 7 where band 6 cannot reach it. The
  kick deck then runs for 1.6 ns, and its unkicked ring gives the 24
  instants as in the bench. The target ran once in full on the working
  tree of commit 732f302, with the converter of note 9.5 (schematic decks,
  two conditions at a time, 53.0 CPU minutes, 35 minutes of wall time). All
  72 conditions passed, with 25 operating points each, and the farthest
  node sat 18.0 to 27.4 mV beyond a rail, a held ring node in its own
  overshoot. Band 6 held 5 GHz at 55 conditions and band 7 at 17.

  The old start, with direct Newton first and the taps and buffer at
  mid-supply, was run again on the same 72 sets of inputs. It failed at 12
  conditions and 14 instants of the stage deck, and the tuning deck passed
  at all 72. Every failing node belongs to a tap or a dummy load of stages
  2 to 5. The table below gives each failing instant with its farthest node.

  ======  ======  =======  =========  =========  =======  ================  ===========
  Corner  Temp    vdd      res_scale  cap_scale  Instant  Farthest node     Level
  ======  ======  =======  =========  =========  =======  ================  ===========
  tt      0 °C    0.665 V  1.2        1.2        19       n.xvco.n4dn#di    -2.65e18 V
  tt      0 °C    0.735 V  1.2        1.2        3        n.xvco.n2tp#di    -1.02e4 V
  tt      50 °C   0.735 V  1.2        0.8        9        n.xvco.n5tp#t     -2.35e16 V
  tt      100 °C  0.665 V  1.2        0.8        8        n.xvco.n4tp#di    -8.22e3 V
  ss      0 °C    0.665 V  1.2        0.8        8        n.xvco.n4tp#di    -8.92e3 V
  ss      0 °C    0.665 V  1.2        0.8        22       n.xvco.n5tn#t     -1.48e17 V
  ss      0 °C    0.735 V  1.2        0.8        4        n.xvco.n3tp#di    -7.22e3 V
  ss      100 °C  0.665 V  0.8        1.2        4        n.xvco.n3tn#t     1.42e19 V
  ff      0 °C    0.735 V  0.8        1.2        10       n.xvco.n2tp#t     -9.22e16 V
  ff      0 °C    0.735 V  0.8        1.2        22       n.xvco.n5tn#di    1.46e6 V
  ff      50 °C   0.665 V  0.8        1.2        3        n.xvco.n2tp#t     -2.77e16 V
  ff      50 °C   0.735 V  0.8        1.2        19       n.xvco.n4dp#t     -2.88e23 V
  ff      100 °C  0.665 V  0.8        0.8        22       n.xvco.n5tp#di    -4.54e3 V
  ff      100 °C  0.735 V  0.8        0.8        19       n.xvco.n4tp#t     -7.28e4 V
  ======  ======  =======  =========  =========  =======  ================  ===========

  At the other 1714 instants both starts found the same operating point.
  Every node agreed within 0.49 mV except nodes held only by leakage. The
  band capacitor plates of unselected bands differed by up to 13 mV, and
  the band decoder's series nodes between two off pmos devices by up to
  0.358 V. Neither carries ring current.

  The model bench at ss, 0 °C and twice the wire load then ran through its
  noise decks and printed a jitter of 4.38 ps (4.73 CPU minutes, schematic
  decks with model.noise, on the same working tree).

9.8 Rows judged in every band the search can keep
  The model bench judged the loop rows at each ratio in one band only, the
  band that the count at window phase zero keeps, and ran its cold lock and
  its ratio change from that choice. The logic's own search, as the cold
  lock models it with the divider delay, the synchroniser and the ring's
  starting phase, counts one edge fewer in some windows and can keep the
  other band of a near tie. At ss and 0 °C the review found the rows at
  N = 16 judged in band 6 while the cold lock ended in band 7 at all four
  starting phases, and the ratio change from N = 16 to 14 modelled in band 6,
  1794 ns against 638 ns the other way (model bench, 2x wire load, model
  figures from schematic block runs).

  The bench now runs the cold lock's band search alone, with the pump off
  and preset holding vctrl at vmid, at every ratio and starting phase before
  it places any lock point. The bands judged at a ratio are the band that
  the count keeps at window phase zero, both bands of a near tie (bands
  whose distances from the count of 32 differ by under 2), and each band
  that the cold lock's search keeps at some starting phase, and the bench prints
  each with its reasons. Bandwidth and margin at N = 10, 16 and 20, and
  jitter and supply jitter at N = 20, are the worst over these bands. The
  cold lock runs in the band its search keeps and fails if the two
  disagree. A ratio change is modelled only in a band where the cold lock
  ends at both ratios, and a write whose new ratio the cold lock never keeps
  in that band is printed as a search.

  The table below gives the bands judged at each ratio in two runs of the
  model bench by hand on the working tree (ss and 0 °C and tt and 0 °C,
  2x wire load).

  ======  ==============================  ==============================
  N       ss 0 °C                         tt 0 °C
  ======  ==============================  ==============================
  10      4, and 5 by a near tie          3
  12      5                               4
  14      6                               4 at phase zero, 5 by the cold
                                          lock at every phase
  16      6, and 7 by a near tie          5
  18      7                               6
  20      7                               6 at phase zero, 7 by the cold
                                          lock at every phase
  ======  ==============================  ==============================

  At ss and 0 °C on this tree the cold lock's search keeps the phase-zero
  band at every ratio, so the finding's band 7 at N = 16 does not recur,
  but band 7 is judged there by the near tie. The near-tie bands set the
  greatest bandwidth, 11.91 MHz against 9.25 MHz in the phase-zero bands,
  and the least margin, 57.93° against 60.38°, both at N = 10 in band 5.
  The ratio change is modelled from N = 14 to 16 and from 18 to 20, both
  ways, and takes 678 ns at worst (N = 16 to 14 in band 6). The other four
  pairs of neighbours cross a band and are searches. At tt and 0 °C the
  cold lock ends in band 7 at N = 20 and in band 5 at N = 14 at all four
  phases while the count at phase zero keeps bands 6 and 4, the case of the
  finding, and both bands are judged. Jitter at N = 20 is 3.99 ps in band 7
  against 3.73 ps in band 6, and supply jitter 36.3 ps in band 6 against
  0.55 ps in band 7. The change from N = 18 to 20 now leaves band 6 and is a
  search, and the one change modelled, N = 16 to 14 in band 5, takes
  458 ns.

  Every band needs its own ring noise decks, since a band's phase noise
  comes from that band's ring with its own switched load, so the noise and
  supply decks run once for each band judged at N = 20 and not at all for
  bands judged at other ratios. The pump decks ran at all eight codes at
  every point although the register accepts code 1 alone. The rejected
  codes now run only where the datasheet's reasons for rejecting them hold,
  code 0 at ss and 0 °C and codes 2 to 7 at ff and 100 °C, which takes the
  six points from 48 pump decks to 13. The model bench at ss and 0 °C took
  5.12 CPU minutes against 10.2 in the datasheet, with its two pump decks
  in 12 s of run time, and at tt and 0 °C 6.40 against 9.0, where the
  second band's ring noise, pump noise and supply decks at N = 20 ran in
  parallel with the first's.

10. Calibrated restart
======================

The first fb edge after a wake sat a fixed delay less one oscillator period
from its reference edge, +26 to +341 ps at 100 °C over the corners, and three
attempts with fixed circuits missed the ±50 ps of restart_phase (note 8.5).
The restart is now calibrated as the architecture's section 6 describes: the
IP retimes osc_en and div_rst on ref, the ring's reset state puts its first
counted edge one whole period after enable, a delay line of 16 codes sits
between the ref pin and the detector, the detector arms on the delayed
reference, and the logic finds the code by a binary search over test restarts
and steps it on every wake. The notes below record the blocks, the logic, the
benches and the faults found on the way.

10.1 The reference delay line
  The reference delay line refdel sits between the ref pin and the
  detector's ref input. It is ``.subckt refdel in d0 d1 d2 d3 out vdd vss``,
  with d0 the least significant bit and the delay rising with the code. Six
  static inverters keep out at the polarity of in. The four middle nodes x1
  to x4 carry fifteen equal switched cells. A cell is the gate of a 37-fin
  nmos on the node, whose drain and source form a plate, an nmos switch
  from the plate to vss, a pmos that shorts the plate to the node while the
  switch is off, and a 1 GOhm·res_scale resistor from the plate to vss.
  Bit k switches 2^k cells. Bits 3 and 2 have cells on every node, bit 1 on
  x2 and x3, one falling and one rising node for a rising edge at in, and
  bit 0 on x4. Each code line is buffered by two minimum inverters and
  reaches its switch gates through a resistor, so that a cell switched on
  while an edge travels in the line draws its charge slowly against the
  stage that holds the node. A cell only slows an edge, so a code written on
  the falling reference edge moves that edge but gives no edge of its own.

  The first design used ideal capacitors of 1.31 fF·cap_scale as cells and
  put bit 0 on x1. Its figures are kept below as the first attempt, and
  section 10.1.7 gives the reason for the change.

  The schematic follows. Every node carries the wire load.

  ::

            x0        x1        x2        x3        x4
    in --|>o--+--|>o--+--|>o--+--|>o--+--|>o--+--|>o-- out
         2 fin|  1 fin|  1 fin|  1 fin|  1 fin|  4 fin
                      |       |       |       |
                   3 cells 4 cells 4 cells 4 cells
                   3 3 2   3 3 2 1 3 3 2 1 3 3 2 0    (bit of each cell)

    cell   node --+--[pmos, gate gk]--+
                  |                   |
             gate of nmos, 37 fins  plate --[nmos, gate gk]-- vss
                  (drain and source)  |
                                      +-- 1 GOhm·res_scale -- vss

    code   dk --|>o--|>o-- 110 kOhm·res_scale -- gk

10.1.1 Sizes
  sizing/size_refdel.py sizes the line from the device tables and fails
  when the netlist differs. The table lists each size and its reason.

  ===========================  =========  =================================================
  Device                       Size       Reason
  ===========================  =========  =================================================
  Switched stage inverters     1 fin      least fixed load, so the cells set the range
  Cell gate                    37 fins    one cell a step, 28 ps at ss by the tables
  Cell switch                  2 fins     switch resistance times the cell under 6 ps at ss
  Plate short                  1 fin      as in the oscillator's bands
  Plate resistor               1 GOhm     a DC path for the plate, 1 nA from a high node
  Input inverter               2 fins     x0 settles within 12 ps at ss
  Output inverter              4 fins     detector, two flops and wire within 12 ps at ss
  Gate ramp resistor           110 kOhm   150 ps on bit 3's line at tt, settled in 1 ns at ss
  ===========================  =========  =================================================

  The cell's capacitance is the nmos gate capacitance of the tables with
  the plate at vss, averaged over the node's swing from vss to vdd, 39.1 aF
  a fin at ss, 45.7 at tt and 55.4 at ff. The gate holds its full
  capacitance only above threshold, so the average lies under the figure at
  vdd. The sizing asks for a table step of 28 ps at ss, 2 ps under the
  row's 30, and the script prints the table's step at each corner, 27.7 ps
  at ss, 22.7 at tt and 20.1 at ff for 37 fins. The drawn line's greatest
  step at ss came out at 25.1 ps (section 10.1.2).

  In the first attempt the cell was an ideal capacitor of 1.31 fF·cap_scale,
  sized to the row's 30 ps by the stage table, and the line's greatest step
  at ss came out at 28.8 ps.

10.1.2 Code curve
  The refdel bench runs one line a code, each with its own kit inverter
  driving in and with the detector's ref input, the clock of one kit flop,
  the data input of another and wire on out, at the 2 ps step of the
  transistor benches. Two more lines change their code between 0 and 15 and
  between 7 and 8 while a rising edge and a falling edge travel in them and
  while they rest at each level. The table lists the rising delay from in to
  out at vdd/2 of the drawn line (refdel bench at each point, run one at a
  time, schematic, 2x wire load).

  ======  =======  =======  =======  =========  =========  ===========  =========
  Point   Code 0   Code 8   Code 15  Least      Greatest   Extra edges  CPU
                                     step       step                    minutes
  ======  =======  =======  =======  =========  =========  ===========  =========
  tt 0    109.1    265.9    404.8    17.8       22.1       0            1.34
  tt 100  118.5    286.1    434.1    19.5       22.9       0            1.55
  ss 0    143.3    321.2    476.2    20.8       24.2       0            1.30
  ss 100  155.2    345.5    511.3    22.6       25.1       0            1.37
  ff 0    85.0     228.8    358.5    15.7       21.0       0            1.44
  ff 100  92.5     245.6    383.0    17.2       21.7       0            1.45
  ======  =======  =======  =======  =========  =========  ===========  =========

  Delays and steps are in ps, and the CPU minutes include the noise deck.
  The falling edge is monotonic at every point, its least step 7.7 ps at ff
  and 0 °C. The steps alternate with the code's last bit. At ff and 0 °C
  the steps that set bit 0 are 18.4 to 21.0 ps and those that clear it 15.7
  to 17.4 ps, and at ss and 100 °C 22.6 to 25.1 ps against 22.7 to 24.6 ps.

  The first attempt, with ideal capacitors, gave the curve below (refdel
  bench by hand at each point, schematic, 2x wire load).

  ======  =======  =======  =======  =========  =========  ===========  =========
  Point   Code 0   Code 8   Code 15  Least      Greatest   Extra edges  CPU
                                     step       step                    minutes
  ======  =======  =======  =======  =========  =========  ===========  =========
  tt 0    111.5    220.3    317.6    10.8       14.8       0            0.98
  tt 100  121.1    238.0    342.6    11.6       16.1       0            1.02
  ss 0    148.5    337.3    507.4    18.2       26.5       0            1.05
  ss 100  160.5    362.7    545.1    19.6       28.8       0            1.07
  ff 0    85.7     144.4    196.4    5.9        7.8        0            1.25
  ff 100  93.4     156.5    212.4    6.3        8.5        0            1.01
  ======  =======  =======  =======  =========  =========  ===========  =========

  Its falling edge was monotonic at every point, its least step 6.4 ps at
  ff and 0 °C, and its least rising step fell at the carries into bits 2
  and 3. At tt and 25 °C the prototype of that line with 1.304 fF cells ran
  from 114.3 ps to 323.9 ps in steps of 10.9 to 15.1 ps (prototype deck,
  schematic, 2x wire load).

10.1.3 The range against the restart
  The restart delay that the line must match is the delay from the ref pin
  to the first fb edge of a test restart. The table lists the figures
  measured on the schematic (standby_restart deck by hand, test restarts at
  the lock point, 2x wire load), with the line's rows that stand for them.

  ======  ===========================  =============  ============  =========
  Corner  Restart delay                Three steps    Row limit     Code 15
  ======  ===========================  =============  ============  =========
  ss      302.0 ps, 100 °C, N = 20     3 × 25.1 ps    378 ps        476.2
  tt      302.0 ps, the ss figure      3 × 22.9 ps    371 ps        404.8
  ff      203 to 204 ps, 100 °C        3 × 21.7 ps    270 ps        358.5
  ======  ===========================  =============  ============  =========

  The step is the corner's greatest over 0 and 100 °C, and code 15 is the
  lesser of the two temperatures. Each row, refdel_cover_ss, refdel_cover_tt
  and refdel_cover_ff, names its one corner and runs at 0 and 100 °C. The
  refdel bench does not measure the restart delay, so the restart figure is
  written into the row's limit with the run that gave it. The standby
  bench's row restart_code_range judges the same coverage at 100 °C against
  the measured delay in every run, because it counts the calibration
  searches whose readings all fell one way. The row refdel_delay_min keeps
  code 0 at most 170 ps, under the least restart delay of about 195 ps with
  margin, and code 0 reaches 155.2 ps at ss and 100 °C. All four rows hold.

  The restart at ff and 0 °C stopped on its operating point and gave no
  figure, so the ff row uses the 100 °C figure. A test restart at tt,
  100 °C and N = 20 at code 8, from the lock point of an earlier standby
  run (band 6, vctrl 0.4125 V), put the first fb edge 78.9 ps after the pin
  edge, 206.1 ps before the delayed edge at 285.1 ps (standby_restart deck
  by hand, schematic, 2x wire load, 3.93 CPU minutes). That lies about one
  oscillator period below the ss and ff figures and under code 0 at tt,
  118.5 ps at 100 °C, so the tt row takes the ss figure until the tt run is
  understood.

  In the first attempt code 15 reached 196.4 ps at ff and 0 °C and 212.4 ps
  at ff and 100 °C, two steps beyond the restart delay there, and failed
  the first row of 300 ps at every temperature at ff.

10.1.4 Code changes in flight
  The lines switched between codes 0 and 15 and between 7 and 8 gave one
  rising and one falling out edge at all six points, with the gate cells as
  with the ideal capacitors (refdel bench, row refdel_glitch). A cell
  switched on pulls a node that sits high toward vss until the stage
  restores it, so an edge ahead of the change can arrive early. In the
  prototype of the first attempt at tt and 25 °C the falling edge of the
  line switched from 8 to 7 in flight came out after 173.7 ps, earlier than
  at either code (205.9 and 218.0 ps), and the rising edge of the line
  switched from 0 to 15 after 112.8 ps against 114.3 ps at code 0. The
  edge moves but no edge is added. The rising edges, which the detector
  and the flops use, come 2 ns after the falling edge on which the code is
  written, when the code has settled.

10.1.5 Added jitter
  The divider's estimate in benches/steps/noise.py holds one gate at mid
  transition with its input at the rail, takes the white noise current into
  the held output from .noise and its capacitance from AC, and integrates
  the noise while the held current slews the node to vdd/2. The same method
  applies stage by stage to a chain of static inverters. refdel_bench.py
  line_jitter() holds each of the line's six stages in the direction that a
  rising edge at in drives it, the switched stages copied from the drawn
  netlist at the code with their cells, each loaded by its next stage, and
  adds the six edge jitters in power. The table lists the rising edge's
  jitter of the drawn line (line_jitter() by hand at tt and 25 °C, about
  4 CPU seconds, and the refdel bench at the other points, schematic, 2x
  wire load).

  ==========  =======  =========  =========
  Point       Code     Jitter     Floor at
                       fs rms     250 MHz
  ==========  =======  =========  =========
  tt 25       0        316.9      -150.0
  tt 25       8        492.9      -146.2
  tt 25       15       605.6      -144.4
  tt 0        8        461.2      -146.8
  tt 100      8        581.5      -144.8
  ss 0        8        610.3      -144.3
  ss 100      8        778.5      -142.2
  ff 0        8        359.4      -148.9
  ff 100      8        450.4      -147.0
  ==========  =======  =========  =========

  The floor is in dBc/Hz, the jitter sampled at 250 MHz, against the
  reference floor of -150 dBc/Hz in the jitter budget. The first attempt
  gave 0.43 ps at code 8 at tt and 25 °C, 0.32 ps at code 0 and 0.51 ps at
  code 15, and 513.6 fs at tt and 100 °C. The gate cells add 14% at code 8
  and tt, since the delay at code 8 rose from 238.0 to 286.1 ps at 100 °C
  and the slower nodes integrate the noise longer. The figure is optimistic
  in one respect. The switched nodes move slowly, so each stage's input is
  still ramping while its output crosses vdd/2, its device is not fully on,
  and its slew is longer than the held estimate. Flicker is left out, as
  for the divider. Twice the fins and twice the cells should lower the
  jitter by about √2 at the same delays, which was not simulated.

10.1.6 Failures met on the way
  The first bank put one binary set of capacitors on each of the four
  nodes, 0.32, 0.63, 1.27 and 2.53 fF, with their own plate and wire each.
  Bit 0 moved the delay by 1.1 ps and bits 1 to 3 by 18, 54 and 125 ps at tt
  and 25 °C (prototype deck, 18 lines, schematic, 2x wire load). The
  0.3 fF of wire on a plate, which the short ties to the node while the
  switch is off, was as large as the 0.32 fF capacitor it served, so bit 0
  switched almost nothing and the bits lost their ratios. Equal cells fix
  it, because every cell then leaves the same wire and devices on its node
  when off, and the steps became 10.9 to 15.1 ps at tt.

  The first bench deck held all sixteen codes and the two switched lines in
  one run. A two-line cut of it failed its operating point under every
  stepping method at ss and 0 °C until the flops were given nodesets, and
  the whole deck at ff and 0 °C still spent 3.9 CPU minutes in gmin
  stepping without an answer before it was stopped. At ss and 100 °C it
  cost 2.52 CPU minutes. One line a deck, run three at a time, finds its
  operating point at once at every point and costs 1.0 to 1.25 CPU minutes
  for the eighteen decks, so the bench uses it. The sign-off runs the bench
  at six points, about 6.4 CPU minutes. With the noise deck added the same
  bench took 1.33 CPU minutes at tt and 100 °C and 1.79 at ss and 100 °C,
  with the same curve to the last digit, on a machine shared with other
  runs.

  With the gate cells the line at code 15 failed its operating point at ff
  and 0 °C, and with nodesets on the line's nodes the lines at codes 2 and
  11 still failed at ss and 0 °C, the matrix singular at the cells' inner
  nodes (refdel bench, schematic, 2x wire load). The short is a pmos whose
  source is the node, so it conducts only while the node is high, and the
  plate of an off cell on a low node was held by nothing but leakage. A
  1 GOhm·res_scale resistor from each plate to vss gives it a DC path, and
  both failing decks then found their operating point in dynamic gmin
  stepping without a singular matrix. The resistor draws 0.7 nA from a
  high node and moves no edge. The bench keeps the nodesets on the line's
  nodes as well. The six runs of section 10.1.2 were made with both.

10.1.7 Range at the fast corner
  The first line's mean step was 3.2 to 3.5 times larger at ss than at ff,
  from the devices (1.95 by the stage table), from cap_scale (1.2 against
  0.8) and from the slower edges at ss. The restart delay spreads only
  about 1.5 between the corners, because part of it is the ring's start,
  set by a resistor-defined current. It was measured on the schematic at
  302.0 ps at ss and 100 °C (N = 20) and 203 to 204 ps at ff and 100 °C
  (N = 10 and 20), where the first line's calibration picked codes 13 and
  14 of 15, one or two codes of margin (section 10.1.3). With the greatest
  step at ss held under 30 ps and code 0 at ss under 170 ps, no four-bit
  line whose delay spreads by more than about 2.1 reaches 300 ps at ff.

  The cells are now the gates of nmos devices instead of ideal capacitors
  scaled by cap_scale. Averaged over the node's swing, the gate capacitance
  of a fin is 39.1 aF at ss and 55.4 aF at ff by the tables, so it grows
  by 1.42 from ss to ff where cap_scale shrank by 1.5. The table step of
  one 37-fin cell is 27.7 ps at ss and 20.1 ps at ff, a spread of 1.38
  against 3.4 before, and the drawn line's mean step spreads by 1.30
  between ss at 100 °C and ff at 0 °C. Code 0 keeps its spread of about
  1.8, since the fixed stages set it. Code 15 at ff and 0 °C rose from
  196.4 to 358.5 ps, against 240 ps asked for, while the greatest step at
  ss and 100 °C fell from 28.8 to 25.1 ps and code 0 there from 160.5 to
  155.2 ps (section 10.1.2). No resistor-defined current was needed.

  Bit 0's cell was first kept on x1, a rising node for a rising edge at in.
  The gate holds its full capacitance only above threshold, so a cell on a
  rising node slows the edge less than one on a falling node. With bit 0 on
  x1 the steps at ff and 0 °C alternated between 12.8 and 22.1 ps and at ss
  and 100 °C between 20.5 and 26.4 ps (refdel bench, schematic, 2x wire
  load, 1.45 and 1.33 CPU minutes). On x4, which falls, they run from 15.7
  to 21.0 ps and from 22.6 to 25.1 ps. The falling edge's steps at x4 are
  then the smaller ones, 7.7 ps at least, which still keeps it monotonic.

  The runs of this section and of section 10.1.2 are the refdel bench at
  tt, ss and ff at 0 and 100 °C, run one at a time (schematic, 2x wire
  load), 8.45 CPU minutes for the six, with prototype decks of selected codes
  before them. The figures are from the schematic.

10.2 The restart block
  The restart block takes osc_en and div_rst from pll_ctrl on the rising
  edge of the ref pin, releases the detector's rst on the delayed reference
  refd, and samples which of refd and the first fb edge after a release came
  first. It is built from kit cells only. The table lists the instances and
  their reasons.

  ==============  ===========  ================================================
  Instance        Cell         Reason
  ==============  ===========  ================================================
  Xenable_inv     INVx1        the flop gives QN only, so D takes the complement
  Xenable_flop    DFFASRHQNx1  retimes osc_en on ref, set while osc_en_in is low
  Xenable_buf     BUFx4        the 81 fins on en, 3.0 fF at ss, in 4.3 ps
  Xhold_inv       INVx1        active-low set of the reset flop
  Xreset_flop     DFFASRHQNx1  retimes div_rst on the same edge, set while held
  Xreset_inv      INVx1        the 14 fins of div2 and divm rst, in 3.8 ps
  Xrelease_flop   DFFASRHQNx1  releases pfd_rst on refd, reset while held
  Xsample_dinv    INVx1        inverts refd before D, cancels the setup offset
  Xsampler_flop   DFFHQNx1     clocked by fb, reads refd half a period either way
  Xsample_out     INVx1        early high when fb came first
  ==============  ===========  ================================================

  Every internal net and output carries the wire load. fb carries one flop
  clock input and refd the release flop's clock and one INVx1 input. The
  release flop takes its D from the reset flop's QN, one inverter ahead of
  div_rst, because refd edge k must find the new level while refd lags ref
  by as little as the line's code 0, 85 ps at ff and 0 °C, and the reset
  flop's clock to QN is about 45 ps at tt and 60 ps at ss.

  The sampler is clocked by fb with refd on D, so its window is set by
  refd's duty cycle, half a reference period either way, and not by fb's
  pulse of four oscillator periods. After a release fb rests low, so its
  first rising edge is the first sample. Later fb edges sample again, which
  is harmless because the logic reads early through two flops a fixed number
  of periods after the release (section 10.4). sizing/size_restart.py reads
  the devices on en and on div2 and divm rst from the circuits and picks the
  smallest kit driver that swings its load within 8 ps at ss.

10.2.1 Sampler offset
  With refd straight on D, the kit flop needed a rising D about 7.4 ps
  before its clock at ss and 100 °C, and the restart bench read early on
  the wrong side for fb up to +6.9 ps after refd (schematic, 2x wire load).
  Its fixed set of offsets has no point between 5 and 10 ps, so it read
  only 4.9 ps there and would have hidden the offset. Two inverters on the
  clock path overshot by more than 12 ps, since each delays about 8 ps at
  ss and the flop takes a falling D a few picoseconds after its clock. refd
  now passes one INVx1 before D, so that D falls, and early is taken through
  a second INVx1 after QN. A finer sweep at ss and 100 °C, fb 2 to 12 ps
  either side of refd, read the wrong side up to +3.7 ps and the right side
  from +5.7 ps, an offset of about +4.7 ps against the row's 5 ps, inside
  but with little margin.

10.2.2 Flops without a defined state at the operating point
  The first block used plain kit flops. While ref is low each holds its
  latch, so the operating point has two answers for each flop, and which
  one ngspice reaches depends on its start. The loop bench at tt and 25 °C
  stopped in its second open-loop run with no operating point (section
  10.5), the standby bench's test restart at ff and 0 °C found none, and
  with source stepping it found one with osc_on high and div_hold low, a
  running ring and released dividers at the start of a deck meant to be in
  standby, which then stopped on a timestep too small. Nodesets and initial
  conditions on the flops' nodes did not hold them. The retiming flops are
  now the kit's flop with asynchronous set and reset, DFFASRHQNx1. The
  enable flop is set while osc_en_in is low and the reset flop while
  div_rst_in is high, so the ring stops and the dividers are held as soon as
  the logic asks, and the release flop is reset while the dividers are
  held. Only the start and the release wait for a clock edge, which is all
  that the restart needs, and every operating point with the logic's
  standby levels finds the stopped state. The restart bench at ff and 0 °C
  then gave arm_edge 1, sampler_error_ps 2.17, and 53.1, 48.8 and 31.7 ps
  from ref to osc_en, ref to div_rst and refd to pfd_rst (schematic, 2x
  wire load), and the test restart at ff and 0 °C ran through.

10.2.3 Runs
  Each run is the restart bench at twice the wire load estimate, on the
  schematic, with the gate loads of en and of div2 and divm rst copied from
  the circuits, the detector as the load on refd, fb and pfd_rst, and one
  kit flop on early. The table gives the delays and the rows with the plain
  flops of the first block.

  =============  ==========  ==========  ===========  =========  ============  =======
  Corner         ref to      ref to      refd to      arm_edge   sampler       CPU
                 osc_en, ps  div_rst,    pfd_rst, ps             error, ps     minutes
                             ps
  =============  ==========  ==========  ===========  =========  ============  =======
  tt, 100 °C     66.0        54.5        38.2         1          1.9           1.08
  ss, 100 °C     83.6        69.6        49.5         1          1.7           0.98
  ff, 0 °C       49.8        41.1        28.2         1          2.1           1.05
  =============  ==========  ==========  ===========  =========  ============  =======

  In each run the detector armed between refd edges k and k+1 at refd lags
  of 120 and 360 ps. The only wrong reading of the fixed set was at about
  +2 ps, where fb comes just after refd.

10.2.4 Planted fault
  The fault sampler_swapped swaps the sampler's two inputs, so the flop is
  clocked by refd and takes fb through the inverter. The restart bench on a
  patched copy at tt and 100 °C (2x wire load, schematic) read early on the
  wrong side at ±20 and ±10 ps and gave sampler_error_ps 20.6, which fails
  the row. arm_edge stayed 1 and the delays did not move.

10.3 Whole-period reset state and static dividers in standby
  Cause
    The ring's reset held r1, r3 and r5 low and r2 and r4 high. Only r1
    disagreed with its input, so the one edge in flight was r1 rising, and the
    divider clock follows r1 through the tap and the buffer's divider branch.
    The first counted edge therefore came one stage delay after enable, and
    the first fb edge sat N - 1 periods after it plus the divider's delay. Its
    time from the release less N periods was a fixed delay less one
    oscillator period. N = 10 and N = 20 run in bands whose periods differ by
    about 180 to 220 ps, so the two ratios differed by that much.

  Fix in the ring
    r1 is now reset high. N1rp takes en on its gate and N1rn takes vss, so
    every node keeps one nmos and one pmos reset device with one of them
    always off, and the stage loads stay equal. The stopped states are given
    below.

    ==========  ====  ====  ====  ====  ====  ===========================
    Reset       r1    r2    r3    r4    r5    Edge in flight
    ==========  ====  ====  ====  ====  ====  ===========================
    Before      low   high  low   high  low   r1 rising, counted at once
    Adopted     high  high  low   high  low   r2 falling
    ==========  ====  ====  ====  ====  ====  ===========================

    In the adopted state only r2 disagrees with its input, so exactly one
    edge is in flight. It leaves r2 falling, reaches r1 falling after five
    stage delays, which gives a falling divider clock edge that is not
    counted, and reaches r1 rising after ten, one whole period after enable.
    The restart delay then holds the first stage's start less one settled
    stage delay, and no share of a period that changes with N. No state
    delays the first counted edge more, because the edge cannot pass r1
    rising twice in one turn.

  Hazard from the new state
    The stopped ring now leaves the divider clock high. With clk high and rst
    high neither the precharge nor the evaluate stack of div2 drives sb. divm
    keeps clki high in reset whatever its clock, and its next-state nodes a1,
    a2 and a3 have no path where the code bit is 0, and a5 none at all. After
    10 µs in reset at 100 °C sb read 0.637, 0.631 and 0.606 V at tt, ss and
    ff, and a5 read 636, 631 and 605 mV above its reset level (divider_hold
    deck, schematic, 2x wire load, the circuits before the fix).

  Fix in the dividers
    div2 gains a keeper of two minimum pmos in series from vdd to sb, gated by
    state and sa. Both are low in reset, so sb is held high through a static
    path at either clock level. In counting the keeper conducts only while sa
    and state are both low, where sb must be high, so it never opposes the
    evaluate stack. divm gains one minimum nmos on rst from each of a1, a2,
    a3 and a5 to vss. Six devices were added in all. The reset levels of
    every node that drives a gate are those of the held state 1 with clki
    high and fb low.

  Runs
    The ring_start deck starts the ring, the buffer with its tile load, div2
    and divm at vctrl = vdd/2 on the osc bench's 1 kΩ and 1 pF source, with
    osc_en rising and div_rst falling on one edge of kit drivers, in the band
    whose mid-window frequency is nearest N times 250 MHz. Its figure is the
    first fb edge after the enable edge less the N periods between the first
    and second fb edges. The table gives it at 100 °C and 2x wire load
    (schematic, ``python3 -m benches.run ring_start --corner C --temp 100
    --wire-scale 2``, with the same deck).

    ======  ===========  ===========  =========  ===========  ===========  =========
    Corner  N = 10       N = 20       20 less    N = 10       N = 20       20 less
            before, ps   before, ps   10, ps     after, ps    after, ps    10, ps
    ======  ===========  ===========  =========  ===========  ===========  =========
    tt      -201.7       -36.2        +165.5     +184.8       +181.8       -3.0
    ss      -201.8       +3.1         +204.9     +229.5       +225.1       -4.4
    ff      -245.1       -51.3        +193.8     +151.7       +149.0       -2.8
    ======  ===========  ===========  =========  ===========  ===========  =========

    The bands were 3 and 6 at tt, 4 and 7 at ss and 1 and 5 at ff, with ring
    periods of 392 and 216, 434 and 218, and 407 and 200 ps. After the change
    the delay splits into the ring's part, from the release to the first
    counted edge less one period (+117 to +120 ps at tt, +143 to +148 at ss,
    +97 to +100 at ff), and the divider's delay from the N-th counted edge to
    fb (64, 82 and 52 ps). This absolute delay, 149 to 230 ps over the
    corners, is part of the restart delay that the reference delay line must
    match, with the retiming flops' own delay added.

    The divider bench at 100 °C and 2x wire load gave the rows below after
    the change (``python3 -m benches.run divider --corner C --temp 100
    --wire-scale 2``, schematic).

    ======  ==========  =============  ====================  ===========
    Corner  ratio_mean  hold_node_mv   hold_node_mv before   CPU minutes
    ======  ==========  =============  ====================  ===========
    tt      20          0.14           636.3                 1.70
    ss      20          0.11           631.2                 1.89
    ff      20          0.16           604.8                 2.03
    ======  ==========  =============  ====================  ===========

    The worst held node after the change is ld at 0.1 to 0.2 mV from vdd.
    Stack nodes, which drive no gate, end within 47 to 53 mV of a rail, the
    worst being div2's s1, which a pmos pulls towards the low sa with clk
    stopped low. The div2 block deck at ss and 100 °C kept its ratio of 2 at
    10 GHz, and its first fall came 39.1 ps after the clock edge against 37.1
    ps before, from the keeper's gate loads on sa and state. Its power with
    divm at 5 GHz rose from 12.55 to 12.69 µW. The divm block deck at ss and
    100 °C gave the same first edges and ratios at 5 GHz within 0.0001 of a
    clock cycle for every m. Its m = 5 counter at the 7.5 GHz margin clock gave
    no fb edge there, before and after the change alike (block decks by hand
    at 2x wire load, schematic). The osc bench at tt and 100 °C gave the same
    rows within 0.03 % (Kvco 7.750 against 7.752 GHz/V, settle 1.03 ppm in
    both runs).

10.3.1 A slow start of the ring decks at ss and 0 °C
  In the clean-clone CI run on commit 455f9e6 the osc bench at ss and 0 °C
  did not finish within its 45 minutes and the fits bench at ss and 0 °C
  within its 15, and in the CI run on commit 4e2295e the osc bench and the
  model bench there did not finish within 45 and 40 minutes. One osc deck,
  band 4 at vtune 0.3325 V, ran its first 70 ps in 0.3 s and had not reached
  100 ps after 15 minutes, so the run crawled once the ring started (deck
  by hand, schematic, 2x wire load). Cause. The osc, supply_osc and
  ring_convergence decks released div2 at the operating point while the
  ring's reset state held its clock high. With clk high and rst low the
  input stage's sa node has no path to either rail once state is low, so
  the operating point was undecided: gmin stepping failed, source stepping
  left a point at some distance from a settled divider, and the run then
  took steps under 0.01 fs. The ring alone found its point by gmin stepping,
  and so did the deck with div2 taken out. In the top level the restart
  block holds the dividers whenever the ring is stopped, and these decks did
  not. Fix. The three decks hold div2 in reset until the ring's enable and
  release it on the same edge, and the optran setting of commit 5348ce1 is
  taken out of the osc and loop curve decks again. The band 4 deck then
  found its point by gmin stepping and ran 0.3 ns in 1.6 s, against 228 s
  with optran and more than 10 minutes before. By hand on the working tree
  (schematic, 2x wire load) the osc bench at ss and 0 °C ran in 3.3 CPU
  minutes, with the tuning ratio 2.045, Kvco 8.154 GHz/V and settling
  27.7 ppm, and the model bench there in 5.3 CPU minutes, with the
  bandwidth 8.57 to 11.91 MHz, margin 57.9°, jitter 4.30 ps and cold lock
  2.198 µs, the same figures as the clean-clone CI run on commit 455f9e6.

10.4 Restart calibration in the logic
  pll_ctrl now drives the delay code of refdel (delay_code[3:0]) and reads
  the sampler (early). It finds the code by a binary search over test
  restarts after the first lock that follows every band search, and steps it
  by one toward the reading on every wake. Lock is flagged only after the
  calibration.

  osc_en and div_rst now leave the falling-edge bank with the other controls,
  and the IP's flops take them on the next rising edge, the edge on which the
  rising-edge bank released them before. The rising-edge bank and the AND gate
  of osc_en are gone. cp_en keeps its start on the rising edge and its stop on
  the falling edge. At standby entry the IP now stops the ring and holds the
  dividers on one rising edge, where the ring used to stop half a period
  earlier.

  early enters through two flops on the rising edge. A release leaves the IP
  on rising edge R. The first fb edge comes near R + T + D, with D under
  1 ns, and the sampler holds that comparison until the second fb edge near
  R + 2T + D. The synchroniser's first flop takes it at R + 2T and its second
  at R + 3T, where it stays until R + 4T. The reading is therefore taken on
  the falling edge at R + 3.5T, the fourth falling edge after the one that
  issues the release (READ_EDGES = 4). The same edge serves test restarts and
  wakes.

  The calibration's states and their lengths in reference periods are listed
  below. The four test restarts run bit 3 down to bit 0, with the trial code
  made of the decided bits and the bit under test.

  ==========  =========================  ===========================================
  State       Periods                    What it does
  ==========  =========================  ===========================================
  CAL_PUMP    1                          pump off
  CAL_HOLD    1                          hold open
  CAL_STOP    1                          ring stopped and dividers held
  CAL_WAIT    WAKE_CYCLES = 6            trial code written on entry, once the IP
                                         holds the dividers, hold closed, ring
                                         stopped
  CAL_RUN     CAL_SETTLE_CYCLES = 32     ring, dividers and pump released on one
                                         edge, reading on the fourth falling edge,
                                         early clears the trial bit, then the loop
                                         settles
  ACQUIRE     3 + 2 x 32 at the least    two windows of 32, then LOCKED
  ==========  =========================  ===========================================

  From the end of the first good lock window after a search to lock flagged,
  the count is WINDOW_CYCLES + CAL_TESTS x (3 + WAKE_CYCLES + CAL_SETTLE_CYCLES)
  + ACQUIRE_DELAY + LOCK_WINDOWS x WINDOW_CYCLES, which is 32 + 4 x 41 + 3 +
  2 x 32 = 263 periods or 1052 ns when every window counts 32. Without the
  calibration the same span was 32 periods, so the calibration adds 231
  periods, 924 ns, to the cold lock. In the logic bench (model, no corners)
  the cold lock took 1780 ns from enable with three search steps and 2036 ns
  with four, against 3 µs.

  The search keeps the largest code whose delay does not pass the restart
  delay. The last trial stays in use until the next standby, because the loop
  is closed after the last test, and the found code waits as the pending
  code. The pending code is written in STANDBY, on the edge after the one at
  which the IP holds the dividers, so the code in use never moves while the
  dividers run. When all four tests read the same way the search has run to
  an end of the line, and at_limit is set with code 0 or 15. Lock is still
  flagged. On a wake the reading sets the pending code to the code in use
  less one when early and plus one otherwise, saturating at 0 and 15. at_limit
  then says whether the reading pointed past the end code. A wake that
  searches again calibrates again after its lock.

  A standby request or a ratio write during the test restarts, or during the
  acquisition that ends them, waits for the lock and is then taken as from
  LOCKED. A standby taken straight after a search, as before, enters standby
  without a lock, and the calibration then runs after the wake's first lock.

  The RESTART register at address 6 is read-only. A write to it is rejected
  and sets the sticky write-rejected bit, as a write to address 7 does. Its
  fields are listed below.

  ======  ==============================================
  Bits    Field
  ======  ==============================================
  3:0     delay code in use
  7:4     pending code, written at the next standby
  8       last reading, 1 for early
  9       reading valid, set by the first reading
  10      at_limit
  31:11   zero
  ======  ==============================================

  One fault appeared in the first run of the new cases (logic bench, model,
  no corners). A standby request made during the test restarts was taken in
  the acquisition that follows them, before lock was flagged. The
  acquisition now takes requests only after the calibration's lock.

  The case of a wake after the die has drifted had every band a quarter
  slower, which leaves the held band 6 only 0.5 % short of 5 GHz. The loop
  then counted 32 in most windows and flagged lock between slips, so the
  search came late, after the acquisition's 2 µs deadline had passed inside a
  lock. The first fb edge's phase at the release, which the plant now sets
  from the restart delay and the code, decided it. The case now runs every
  band 30 % slower, 7 % short, and the narrow shortfall stays covered by the
  case of calibration that fails narrowly.

  The flow (python3 flow/flow.py, slow and fast corners, 5 % derate) routed
  with no violation. Setup slack was 0.472 ns at slow and 0.745 ns at fast,
  hold slack 0.052 ns at slow and 0.024 ns at fast, with 2647 cells on a
  31.4 µm square die. osc_en, div_rst and delay_code have the quarter-period
  output delay of every output on a half-period path. early has a zero input
  delay and no hold check.

10.5 The loop bench on the delayed reference
  The loop bench's decks now instance the top level with the reference
  delay line and the restart block. Every phase figure is read at the
  detector's inputs, between refd and fb. The open-loop runs give the delay
  from the reference source's edge to refd at code 8, and the ten-cycle
  runs place the source so that refd falls 20 ps before and after fb. The
  correction sign, the spur, the counts and the power are read over refd's
  periodic edges, from the second after the release. The settling deck puts
  refdel at code 8 between the reference driver and the detector, with the
  restart block's flop inputs as its load on ref and refd, and reads the
  static phase error, lock and settling between refd and fb.

  The restart block takes osc_en and div_rst on rising edges at the ref pin.
  The reference of the transistor decks is therefore a short pulse at
  0.2 ns that starts the ring, a second one at the release that frees the
  dividers, and then the periodic reference. The logic's levels change
  0.15 ns before each pulse. Every transistor run checks that osc_on rises
  and div_hold falls within 200 ps of their pulses' pin edges, and that
  pfd_rst falls between the release pulse's delayed edge and the first
  periodic delayed edge. A short closed run at tt, 25 °C and 2x wire load
  (schematic, band 6, vctrl 0.30 V) gave osc_on 64 ps after the enable
  edge, div_hold 54 ps after the release edge, refd 242 ps behind the pin,
  and pfd_rst 41 ps after the release pulse's delayed edge, 3.76 ns before
  the first periodic one. It took 1.4 CPU minutes.

  Failure. The loop bench at tt, 25 °C and 2x wire load (schematic) stopped
  in its second open-loop run, at N = 20 in band 6, because ngspice found
  no operating point. Direct Newton, gmin stepping, source stepping and the
  pseudo-transient all failed. The first open-loop run, at 0.3928 V, had
  passed. Cause. Each kit flop of the restart block holds its slave latch
  while ref is low, so the operating point has two answers for each flop,
  and which one ngspice reaches depends on the start. A copy of the failing
  deck in which the oscillator's enable and the dividers' reset were tied
  to their stopped levels converged, with the restart block left at osc_on
  high and div_hold low. The same copy with the restart block replaced by
  sources converged as well. The full deck therefore fails when the flops
  land on a running ring and released dividers at the operating point.
  Neither a nodeset on each flop's slave node, an initial condition there,
  nor the optran setting of the noise decks got the full deck through. Fix.
  The retiming flops are set or reset at once by their standby levels
  (note 10.2.2), so that every operating point with the ring stopped and
  the dividers held finds that state.

  The loop bench at tt and 25 °C then ran through on the working tree
  (schematic, 2x wire load): every ten-cycle count was 20, the correction
  sign 1 with 1.78 fC between the early and late runs, the spur -55.5 dBc,
  the power 0.614 mW, the static phase error -2.84 ps at N = 12 and -1.47 ps
  at N = 20 with the last 20 cycles -0.25 ps from the 20 before, lock in
  214 ns and the model's agreement 14.0 %. The delay from the reference
  source to refd at code 8 was 285.8 ps, and from the ref pin to fb in lock
  267.4 ps. The bench took 38.7 CPU minutes while three other benches ran
  beside it.

  Two more faults came up in the clean-clone CI run on commit 455f9e6. At
  ss the N = 20 settling run stopped on a timestep too small 8 ns into the
  run, also with the retry's tolerances, and at ff the first open-loop run
  found no operating point by Newton, gmin or source stepping. The settling
  run's breakpoints opened only 40 ps before each delayed edge, so an edge
  crossed the delay line, 345 ps at ss, at the coarse step, which stopped
  the standby bench's stopped part the same way (note 10.6). The step is
  now held at 10 ps from each source edge until the delayed edge's window
  opens. The loop bench at ss then met every row by hand (lock 146 ns,
  static -0.87 ps, spur -56.5 dBc, power 0.487 mW, schematic, 2x wire
  load).

  The optran setting of commit 7b4bc91 did not mend ff and broke tt. In the
  CI run on commit 4e2295e the loop bench at tt stopped on a timestep too
  small in both settling runs, also with the retry's tolerances. Cause. With
  gmin stepping turned off, source stepping failed on the first open-loop
  run and the 1 ns pseudo-transient took its place. It starts from zero and
  ignores the .ic, and it left the held node at 27 mV and nbias at 68 mV
  against 393 and 178 mV. The ring then ran slow, the run gave too few fb
  edges, and the bench went on with a reference delay of zero, so the
  settling runs' steps were not held short where the delayed edge left the
  line. At ff no method found the point with the 1 TΩ shunt of every run,
  and the restart block alone, with its inputs at their standby levels,
  found none either, while with no shunt or 1 GΩ it passed gmin stepping.
  Fix. The open-loop and ten-cycle runs take a 10 GΩ shunt and the default
  stepping again, with which source stepping found the point at tt and ff
  on copies of the failing decks. Each of those runs now fails at once if
  its vctrl or held node starts more than 1 mV from the run's value. The
  loop bench then met every row at each corner by hand on the working tree
  (schematic, 2x wire load, beside one or two other benches), as the table
  lists.

  ======  =========  ==========  ======  ==========  ==========  ===========
  Corner  Lock, ns   Static      Model   Spur, dBc   Power, mW   CPU
                     error, ps                                   minutes
  ======  =========  ==========  ======  ==========  ==========  ===========
  tt      218.1      -2.87       3.2%    -55.6       0.614       44.4
  ss      146.1      +0.51       5.5%    -56.3       0.487       40.7
  ff      214.1      -5.96       3.6%    -53.1       0.805       49.5
  ======  =========  ==========  ======  ==========  ==========  ===========

  Every ten-cycle count was 20 and the correction's sign 1 at each corner.

10.6 The standby bench with the calibrated code
  The restart deck now holds the reference delay line and the restart block
  as the top level does, with the logic's first synchroniser flop as the
  load on early. osc_en and div_rst leave their kit drivers at the logic's
  delay after the falling edge before the release edge, as
  benches/logic_delays.json now states, and the IP's flops take them on the
  release edge. The deck reads the first fb edge against the delayed
  reference edge at the detector's input, the delay from the ref pin to that
  edge, the sampler's reading, when pfd_rst falls, and the first three up
  and dn pulses after the detector arms, and it runs to the third fb edge.

  The bench finds the code as the logic does. A test restart at each N,
  held at the lock point, with the nominal follower and the mid code, runs
  to the first fb edge and gives the restart delay from the pin, which the
  code does not move. The refdel deck gives the line's delay at each code in
  the loads of the top level, and the logic's binary search over the four
  bits, each reading the side of the restart delay against the trial code's
  delay, gives the code. The restarts at the worst release error and each
  follower seed then run with that code. In every run the line's delay at
  code 8 inside the restart deck agreed with the refdel deck's within 2 ps.
  The row restart_sampler counts readings of the restart block's sampler
  that contradict the side of the first fb edge, and restart_code_range
  counts searches that ran to an end of the line.

  Two faults came up on the way. The deck's stopped part, at its 50 ps step,
  stopped on a timestep too small where a reference edge ran through the
  line, at 25 ps too, and ran at 5 ps. The pin is therefore quiet through
  standby except for one period at the start, whose edge sets the IP's
  flops, and the period before the release, and the step is held to 10 ps
  for 0.7 ns after each pin edge by breakpoints. The operating point of the
  stopped part found no answer at ss, 100 °C, N = 10 for one follower seed,
  with a singular matrix at the oscillator's kick dummy, and now comes by
  source stepping alone and a 1 ns pseudo-transient, set by optran as in
  the noise decks. The flops' own undecided state is note 10.2.2.

  The table gives the restart at 100 °C (standby bench by hand on the
  working tree, schematic, 2x wire load, before the clean-clone CI run). The
  restart delay is the test restart's, from the ref pin to the first fb
  edge, and the phase is the worst of the two follower seeds, against the
  delayed reference at the detector's input.

  ======  ===  ============  ====  ==============  ===========  =========
  Corner  N    Restart       Code  Line at code,   First fb     Relock,
               delay, ps           ps              edge, ps     ns
  ======  ===  ============  ====  ==============  ===========  =========
  tt      10   256.2         6     242.3           +22.0        114
  tt      20   239.3         5     220.5           +31.6        66
  ss      10   302.0         6     295.2           +21.4        86
  ss      20   296.2         5     269.7           +40.6        74
  ff      10   208.0         6     205.6           -11.7        54
  ff      20   206.5         5     186.5           +27.8        106
  ======  ===  ============  ====  ==============  ===========  =========

  restart_phase is met at every corner, against +26.6 to +338.0 ps before
  (clean-clone CI run on commit 80427bb). The two follower seeds move the
  first edge by about 22 ps between them, the offset left on C2 when the
  ring starts (±0.3 to ±0.7 mV), and the binary search keeps the longest
  line delay under the restart delay, so the phase sits between zero and
  one step of the line plus that spread. The detector armed 38 to 64 ps
  after the delayed edge of the releasing pin edge at every corner, and no
  pulse after it was wider than 89 ps, so no stale UP is stored (review
  finding Z1). The bench took 32.4, 23.0 and 30.7 CPU minutes at tt, ss and
  ff against 11.3, 10.8 and 11.4 before: the two test restarts, about
  2.8 minutes each at tt, the four restarts now run to the third fb edge
  with the line and the flops, about 5.8 each, and the refdel deck, 2.0.
10.7 The wake bench with the calibrated code
  The wake deck puts the whole PLL with the delay line and the restart
  block on transistors and pll_ctrl in d_cosim, which now drives the four
  code bits and reads early. The ref pin gives the loop bench's start and
  release pulses before the periodic reference, and the logic, forced into
  lock at time zero, sees the periodic reference alone from a kit inverter
  of its own. The wrapper forces the code that the logic's binary search
  picks from a test restart of the standby bench at that N, and the pin is
  moved by the line's difference between that code and the open-loop runs'
  code 8, so that the delayed reference starts aligned with fb. Every phase
  is read at the detector's inputs, and the deck prints the first three up
  and dn pulses after the release.

  At ss and 100 °C (wake bench by hand on the working tree, schematic, 2x
  wire load) the calibration picked codes 6 and 5 at N = 10 and 20, and the
  first fb edge after the wake came +18.8 and +39.8 ps from its delayed
  reference edge, against +338.0 ps before at N = 20 (clean-clone CI run on
  commit 80427bb). Every division counted N, the model followed the
  transistors within 1.04 and 0.44 ps over 20 cycles, the held error was
  -0.380 and -0.398 mV, the first pulses were at most 63.9 and 82.3 ps wide,
  and the model relocked from the same state in 74 ns at both ratios,
  against 214 ns before. The bench took 69.2 CPU minutes, 23.3 and 24.2 of
  them the two wake decks, while two other benches ran beside it, against
  39.1 in the clean-clone CI run on commit 80427bb.

10.8 Cold lock with the calibration, and the line's noise
  The model's cold lock now adds the calibration of the logic. After the
  acquisition settles and two windows of 32 fb edges count right, four test
  restarts of 41 periods each and a new acquisition of three periods and
  two windows follow, 231 periods or 924 ns, before lock is flagged. The
  last test restarts from within one step of the line and settles inside
  that final acquisition, as a wake's relock from the calibrated restart
  does in 54 to 114 ns (note 10.6). The model bench at ss and 0 °C gave a
  cold lock of 1.77 to 2.20 µs over the ratios and starting phases, against
  the specification's 3 µs (model bench by hand on the working tree, block
  fits from the schematic, 2x wire load).

  The delay line adds its own edge jitter to the reference. The model bench
  measures the line's rising edge jitter at its longest code, 15, by the
  divider's method stage by stage (note 10.1.5), 736.9 fs at ss and 0 °C,
  and adds its floor, -142.7 dBc/Hz at 250 MHz, to the -150 dBc/Hz of the
  reference at the pin, which gives -142.0 dBc/Hz at the detector. The
  jitter at ss and 0 °C was 4.30 ps against the 5 ps limit.

10.9 The restart delay from 0 to 100 °C
  make restart-drift runs the standby bench's test restart at the lock point
  of each ratio at 0 and 100 °C, with the nominal follower and code 8, and
  the logic's search against the refdel deck's curve at the same point. The
  table lists the delay from the ref pin to the first fb edge and the code
  that the search picks (make restart-drift at each corner by hand on the
  working tree, schematic, 2x wire load, run two or three beside each other
  and beside the loop bench).

  ======  ===  ===========  ====  ===========  ====  ========  ===========
  Corner  N    0 °C, ps     Code  100 °C, ps   Code  Drift,    CPU
                                                     ps        minutes
  ======  ===  ===========  ====  ===========  ====  ========  ===========
  tt      10   418.7        15 a  256.2        6     -162.4    11.4
  tt      20   384.5        14    239.3        5     -145.1
  ss      10   476.3        15 a  302.0        6     -174.3    12.3
  ss      20   468.1        14    296.2        5     -171.9
  ff      10   351.4        14    208.0        6     -143.4    12.4
  ff      20   349.3        14    206.5        5     -142.8
  ======  ===  ===========  ====  ===========  ====  ========  ===========

  Codes marked a ended the search at an end of the line, which sets at
  limit in RESTART. The 100 °C figures are the standby bench's of the
  clean-clone CI run on commit 455f9e6 to the last digit. Finding. The
  restart delay grows by 143 to 174 ps from 100 to 0 °C, while the line's
  code 15 shortens by 25 to 35 ps (note 10.1.2), so at 0 °C the restart at
  N = 10 lies beyond code 15 at tt, 418.7 against 404.8 ps, and at it at
  ss, 476.3 against 476.2 ps, and the other points lie within two steps of
  it. The line's range was set by the 100 °C restart delays with three
  steps to spare (note 10.1.3), and the rows refdel_cover_ss, _tt and _ff
  compare code 15 at 0 °C with the 100 °C figure. At code 15 the first fb
  edge comes after the delayed edge by the excess, about 14 ps at tt and
  N = 10, which restart_phase's ±50 ps still holds, but one more step of
  drift or a slower part leaves the calibration at its end. The cause of
  the restart delay's growth when cold was not analysed by a run. The
  ring's frequency at the lock point is the same at both temperatures, so
  the growth lies in the start: the retiming flop, the first cycles while
  vbp and vbn leave the rails that hold them in standby, and the dividers'
  delay. Fix, not yet made. A line that covers about 550 ps at ss and 0 °C
  with code 0 under 170 ps needs steps near 26 ps over 15 codes, at the
  edge of the 30 ps that refdel_step_max allows, or a fifth bit, and the
  cover rows then take the 0 °C figures. Keeping the V-to-I converter
  biased through standby would shorten the start and its drift instead, at
  the converter's current in standby, and is to be measured first. The
  item stays pending as restart-line-cold.

  Note 12.1 shows that the growth came from the stopped part's operating
  point and not from the circuit, and closes the item.

11. Sign-off cost after the calibrated restart
==============================================

The calibrated restart raised the benches from 250.9 to 340.1 CPU minutes
between the clean-clone CI runs on commits 80427bb and 8ed7ad8 on the same
machine. The notes below record where the minutes went and what was cut.

11.1 KLU for the transient decks
  The loop bench at tt (schematic, 2x wire load, by hand on commit 706bab9)
  took 48.9 CPU minutes. Its decks' own times, read from their logs, were
  627.7 and 587.5 s for the two ten-cycle runs, 617.2 and 517.7 s for the
  two 500 ns settling runs, 174.0 and 182.0 s for the two open-loop runs,
  77.4 s for the pump deck and 3 to 12 s for each of 16 curve points. In
  the standby bench at tt and 100 °C (24.7 CPU minutes) the four restarts'
  started parts took 175 to 186 s each, the two test restarts' 65 and 73 s,
  and the six stopped parts 34 to 44 s. An open-loop deck printed 5398
  equations, and with Sparse 1.3, ngspice's default here, the device load
  took 70% of the transient's time and the factoring and solving most of
  the rest.

  The same decks were run again with KLU as the solver. The table lists
  each deck's time and the largest difference of an fb edge between the
  two runs.

  ======================================  ========  ========  ===============
  Deck                                    Sparse    KLU       fb edges
  ======================================  ========  ========  ===============
  open-loop run, N = 20, 13.45 ns         174.0 s   120.9 s   within 0.7 fs
  ten-cycle run, early, 41.45 ns          627.7 s   362.3 s   within 3.1 fs
  settling run, N = 12, 500 ns            517.7 s   396.1 s   within 0.15 fs
  test restart, started part, 5.3 ns      73.4 s    51.8 s    within 0.02 fs
  ======================================  ========  ========  ===============

  The settling run's lock time, static phase error and drift agreed to
  0.01 ps. KLU has no absolute pivot tolerance, and three decks showed it.
  The pump deck, 20 pumps over their seeds in one deck, met a singular
  matrix and stopped on a timestep too small. Both wake decks at ss and
  100 °C, with pll_ctrl in d_cosim, stopped the same way after 2.6 CPU
  minutes each. In the stopped part of the test restart at ss, 100 °C and
  N = 20, source stepping failed under KLU where it passed under Sparse,
  the operating point came from the pseudo-transient, which ignores .ic,
  vctrl started at 43 mV, and the held node lost 15 mV when hold fell.
  That ring ran 3.5% slow and the restart delay read 442.6 ps against
  296.2 ps. No stop marked that run, so a check on the result alone would
  not have caught it.

  The benches therefore run their transistor transient decks under KLU
  with two guards in benches/spice.py. A KLU run is stopped at the first
  line of its log that shows source stepping failing or the pseudo-
  transient starting, and any run that stops under KLU is made once more
  under Sparse, both logs kept. The pump and wake decks keep Sparse, and
  noise decks never take KLU, which breaks .noise. With the guards the
  standby bench at ss and 100 °C gave the same restart phase as the
  clean-clone CI run on commit 8ed7ad8, +21.4 and +40.6 ps, with codes 6
  and 5 and relock 86 ns, in 17.5 CPU minutes, one of its stopped parts
  made again under Sparse. The loop bench at ff (before the
  guards, its two ten-cycle runs on the pseudo-transient's operating
  point with vctrl and the held node inside the 1 mV that check_start
  allows) gave lock 214.1 ns, static phase error -5.96 ps and model error
  3.6% as in that run, and a spur of -52.95 dBc against -53.1 dBc or lower
  there, in 33.3 CPU minutes. Under the guards those two runs go to Sparse. The tests in tests/test_spice.py
  cover the guards with a stand-in for ngspice.

11.2 The settling run's length
  The settling runs are the largest share left in the loop bench after
  the ten-cycle runs. The static phase error is the mean of the run's last
  20 cycles and the 20 before must agree within 1 ps. The tt runs of note
  11.1 were cut short after the fact, and the table lists the figures read
  from the shortened records.

  ========  ========  ===========  ===============  ===========
  N         Stop, ns  Lock, ns     Static, ps       Drift, ps
  ========  ========  ===========  ===============  ===========
  20        300       218.1        +0.79            -3.85
  20        350       218.1        +0.15            -1.51
  20        400       218.1        -0.27            -0.74
  20        500       218.1        -0.67            -0.28
  12        300       186.1        -1.21            -2.26
  12        350       186.1        -2.05            -1.60
  12        400       186.1        -2.53            -0.91
  12        500       186.1        -2.87            -0.24
  ========  ========  ===========  ===============  ===========

  The loop's slow tail moves the static phase error by 0.4 ps between 400
  and 500 ns, and at 400 ns the drift is within 0.1 ps of its 1 ps bound.
  The runs keep their 500 ns.

11.3 The clean-clone CI run with KLU
  The clean-clone .ci/run on commit 3bbf442 gave every row's figure of the
  run on commit 8ed7ad8 to the printed digit, the static phase error at tt
  aside, -2.89 against -2.87 ps, and ended in SIGNOFF PASS. Four decks
  stopped under KLU at a failed source stepping and ran again under
  Sparse: the test restarts' stopped parts at ss and N = 20 in the standby
  and wake benches, and both ten-cycle runs at ff. The benches used 445.5
  CPU minutes on a machine that ran the benches KLU does not speed up 1.46
  to 1.52 times slower than the run on commit 8ed7ad8 (datasheet section
  15). At that run's speed the loop bench took 0.83 times its minutes, the
  standby bench 0.86 and the wake bench 0.97, and the sum was about 303
  against 340.1.

  What is left sits in decks that hold only the nanoseconds their rows
  read. The two wake decks, 123 ns each with pll_ctrl in d_cosim, took
  38.8 and 41.5 CPU minutes under Sparse, over the 10 minutes that the
  architecture allows a deck, and they cannot be split or cut without
  dropping the standby entry, the six periods of the follower's decay or
  the 20 fb cycles that the wake rows read. The loop bench's settling runs
  keep their 500 ns (note 11.2), and its ten-cycle runs their ten periods.
  The standby bench's restarts run to the third fb edge, whose up and dn
  pulses the first-pulse row reads. Halving the minutes of commit 732f302
  therefore needs a cheaper whole transistor PLL, fewer devices evaluated
  at the 2 ps step or a wake deck whose stopped stretch runs at a coarse
  step, and none of those was built. The item stays pending as
  ci-two-cores with the figure of this run.

12. The calibrated restart over temperature
===========================================

make restart-drift had left the item restart-line-cold open: at 0 °C the
restart delay seemed 143 to 174 ps longer than at 100 °C, past the four-bit
line's code 15 at N = 10 at tt and ss (note 10.9). The notes below record
that this growth came from the bench, and the changes that finish the
restart over the whole temperature range: a five-bit line with smaller
steps, the detector's release taken from the logic's level, and the logic's
five test restarts.

12.1 The restart delay when cold came from a wrong operating point
  The stopped part of a test restart starts in standby with hold open, so
  the follower drives vctrl and the T-switch's middle node to the held
  voltage. At 0 °C its operating point failed in source stepping under both
  solvers at every corner and fell back on the pseudo-transient, which
  ignores .ic and nodesets. The held node kept its value through the clamp
  of note 10.6, but vctrl came out 14 to 27 mV from vss, and the follower
  had moved it by only 1.5 mV after 5 ns. When hold closed, C2 shared its
  charge with C1 and the held node fell by 14.6 to 17.4 mV, about
  0.37 V·C2/(C1 + C2), so the ring restarted slow and the first fb edge
  came late. Every 0 °C record of note 10.9 and of the first run of this
  work shows that start, and the one record whose operating point was found
  by source stepping (ss, 0 °C, N = 10, under KLU) gave 280.6 ps against
  476.3 ps there before. A check on the result alone could not see it.

  Fix. The restart decks read vctrl at the start of the stopped part. A
  start more than 100 mV from the held voltage, far beyond the follower's
  offset of about 22 mV at 3σ, is run again with vctrl and the middle node
  clamped to the held voltage for the first nanosecond as the held node is,
  and a start still that far off fails the run. At ss, 0 °C and N = 20 the
  clamped stopped part kept vctrl within 0.4 mV of the held voltage from the
  clamp's end to hold closing, so the follower holds what it is given. The
  clamped run at ss, 0 °C and N = 10 gave 279.8 ps against 280.6 ps from the
  operating point found without the clamp. No 100 °C restart of the standby
  bench at ss needed the clamp. tests/test_standby_restart.py covers the
  start check and the second run.

  The restart delay then hardly moves with temperature. The table lists the
  delay from the ref pin to the first fb edge of the test restart and the
  code that the five-bit line's search picks (make restart-drift at each
  corner by hand on the working tree, schematic, 2x wire load, nominal
  follower, three corners run side by side with other benches).

  ======  ===  ===========  ====  ===========  ====  ========  ========
  Corner  N    0 °C, ps     Code  100 °C, ps   Code  Drift,    CPU
                                                     ps        minutes
  ======  ===  ===========  ====  ===========  ====  ========  ========
  tt      10   250.6        12    256.2        11    +5.6      21.8
  tt      20   225.5        10    239.3        10    +13.8
  ss      10   279.8        11    301.9        11    +22.1     20.5
  ss      20   281.8        11    296.2        11    +14.4
  ff      10   200.3        11    207.9        10    +7.6      20.4
  ff      20   201.6        11    206.5        10    +4.9
  ======  ===  ===========  ====  ===========  ====  ========  ========

  The drift is 100 °C less 0 °C. The 100 °C figures equal those of the
  clean-clone CI run on commit 3bbf442 to 0.1 ps. Every code lies at least
  ten codes from either end of the five-bit line. The four-bit line of note
  10.1 would have covered these delays too, with codes 5 and 6. The item
  restart-line-cold is closed.

12.2 A five-bit reference delay line
  The line now has 32 codes, ``.subckt refdel in d0 d1 d2 d3 d4 out vdd
  vss``, and keeps the range that the first analysis of the cold restart
  asked for. It was kept once note 12.1 had removed that reason, for three
  others. Its steps of 10.5 to 20.7 ps are near the architecture's 15 ps,
  where the four-bit line's were 15.7 to 25.1 ps, so the first fb edge
  after a calibrated restart lies closer to its delayed edge. Its codes in
  use sit in the middle of the line at every corner and temperature, with
  about 150 ps either way for the second oscillator's restart delay. And its
  rising edge jitter at code 16 is 0.42 ps at ss and 100 °C against 0.78 ps
  at the four-bit line's code 8.

  Sixteen more cells on the 1-fin stages gave code 0 of 268.4 ps at ss and
  100 °C in a prototype, against 170 ps allowed. An off cell leaves its
  plate's wire and the drains of its switch and short on the node, about
  0.37 fF, almost whatever the cell's size, and each added 6.8 ps. The
  switched stages are therefore 4 fins and the cells 100, so the off cells
  cost a quarter as much delay and a cell is still one step. Prototypes with
  2-fin stages and 45-fin cells gave code 0 of 145.8 ps, with 3-fin stages
  and 68-fin cells 106.1 ps, and with 4-fin stages and 90-fin cells 88.1 ps,
  whose code 31 at tt and 0 °C left only 19 ps of the coverage then asked.
  The cells went to 100 fins, a table step of 19 ps at ss. Bits 4, 3 and 2
  put 4, 2 and 1 cells on every switched node, bit 1 one on x2 and one on
  x3, and bit 0 one on x4, so x1 to x4 carry 7, 8, 8 and 8 cells.

  sizing/size_refdel.py sizes the line from the device tables and fails when
  the netlist differs. The table lists each size and its reason.

  ===========================  =========  =================================================
  Device                       Size       Reason
  ===========================  =========  =================================================
  Switched stage inverters     4 fins     fewest of 1, 2 and 4 fins whose table code 0 at ss
                                          is under 120 ps (273.8, 164.2 and 110.6 ps)
  Cell gate                    100 fins   one cell a step, 19 ps at ss by the tables
  Cell switch                  5 fins     switch resistance times the cell under 6 ps at ss
  Plate short                  1 fin      as before
  Plate resistor               1 GOhm     a DC path for the plate, as before
  Input inverter               2 fins     x0 settles in 11.6 ps at ss with the 4-fin load
  Output inverter              4 fins     as before
  Bit 4 second buffer          2 fins     twice bit 3's load
  Gate ramp, bits 0 to 3       52 kOhm    at most 165 ps at tt on bit 3's eight switches
  Gate ramp, bit 4             27 kOhm    at most 165 ps at tt on sixteen switches
  ===========================  =========  =================================================

  The ramps were first sized on the switch gates' capacitance at vdd/2, and
  bit 3's line then settled to 1% in 999 ps at ss and 100 °C against 897 ps
  for the four-bit line's bit 3. A gate at its final level holds 66.7 aF a
  fin at tt against 41.4 aF at vdd/2. Sized on the final level to 165 ps,
  bit 4 settles in 857.5 to 863.5 ps at ss and bit 3 in 880.5 to 889.5 ps,
  within the 1 ns before the rising edge.

  The table lists the code curve (refdel bench at each point by hand on the
  working tree, one point or two at a time, schematic, 2x wire load). Delays
  and steps are rising, in to out at vdd/2, in ps, the jitter at code 16 in
  fs rms, and the CPU minutes include the noise deck.

  ======  ======  =======  =======  =====  ========  ============  ======  =======  =====
  Point   Code 0  Code 16  Code 31  Least  Greatest  Least         Extra   Jitter   CPU
                                    step   step      falling step  edges
  ======  ======  =======  =======  =====  ========  ============  ======  =======  =====
  tt 0    65.9    304.8    533.1    12.6   16.9      6.9           0       252.2    2.07
  tt 100  71.4    327.4    572.1    14.0   17.6      8.0           0       317.7    2.11
  ss 0    85.4    361.8    623.1    15.4   18.9      8.8           0       330.6    2.35
  ss 100  92.2    388.5    669.5    16.0   20.7      10.1          0       421.5    2.49
  ff 0    52.0    267.2    475.2    10.5   16.0      5.4           0       198.2    2.26
  ff 100  56.5    286.1    507.9    11.8   16.6      6.4           0       248.0    2.32
  ======  ======  =======  =======  =====  ========  ============  ======  =======  =====

  The lines switched in flight now change between codes 0 and 31 and
  between 15 and 16, the carry into bit 4. The six points cost 13.6 CPU
  minutes against 8.45 for the four-bit line. The standby and wake benches
  and make restart-drift read the line's delay at every code in the PLL's
  loads, and they no longer run the two switched lines, whose extra edges
  only the refdel bench's row reads.

  The cover rows keep their limits of 378, 371 and 270 ps at ss, tt and
  ff. From the delays of note 12.1 and the new steps the same rule gives
  364, 309 and 258 ps, and code 31 reaches 623.1, 533.1 and 475.2 ps at the
  colder end.

12.3 The detector's release at the line's shortest code
  The restart block's release flop took D and its reset from the reset
  flop's QN, which follows ref edge k by that flop's clock to QN. The
  four-bit line's code 0 delayed refd by at least 85 ps, and the restart
  bench checked a lag of 120 ps. The five-bit line's code 0 lags by 52 ps
  at ff and 0 °C. With the restart bench's shorter lag set to 50 ps, the
  block at ss and at 0 and 100 °C armed the detector one delayed edge late
  (arm_edge 0, pfd_rst 8682.6 ps after refd edge k), since refd edge k came
  before QN had moved (restart bench by hand, schematic, 2x wire load).

  Fix. D and the reset of the release flop now take hold_n, the inverted
  div_rst from the logic, which settles half a reference period before ref
  edge k. The flop therefore arms on refd edge k at any lag under about
  1.9 ns, and it holds the detector from the falling edge on which the logic
  asks for standby, half a period before the dividers stop. With lags of 50
  and 680 ps, beyond the line's 52.0 and 669.5 ps, the block armed between
  delayed edges k and k+1 at tt, ss and ff at 0 °C and at ss at 100 °C,
  pfd_rst falling 31.6 to 56.0 ps after refd edge k, and sampler_error_ps
  read 1.76 to 2.17 ps (restart bench by hand, schematic, 2x wire load, 1.39
  to 1.52 CPU minutes a point). The planted sampler fault still applies to
  the block.

12.4 Five test restarts in the logic
  pll_ctrl drives delay_code[4:0]. The reset and mid code is 16, the
  calibration runs five test restarts from bit 4 down, and a wake steps the
  pending code by one, saturating at 0 and 31. RESTART at address 6 holds
  the code in use in bits 4 to 0, the pending code in 9 to 5, the last
  reading in 10, reading valid in 11 and at limit in 12. It stays read
  only, and a write to it is rejected with the sticky write-rejected bit.
  From the end of the first good lock window after a search to lock
  flagged, the count is 32 + 5 × 41 + 3 + 2 × 32 = 304 periods, 1216 ns,
  and the calibration adds 272 periods, 1088 ns, to the cold lock, 164 ns
  more than with four bits. The model's cold lock counts the same five
  tests.

  In the logic bench (model, no corners) every case passed, 1482 checks,
  with no unknown output and no latch. The cold lock took 1944 ns with three
  search steps, 2104 ns in the cases that count band 0, and 2200 ns with
  four steps, each 164 ns longer than before. The drift case now also walks
  the code from 10 to 17 over ten cold wakes and across the carry from 15
  to 16. Two broken copies of the RTL were run by hand and caught, one
  starting the search at bit 3 (135 failures) and one saturating the wake
  step at 15 (11 failures).

  The flow (python3 flow/flow.py, slow and fast corners, 5% derate) routed
  2675 cells on a 31.59 µm square die with no violation. Setup slack was
  0.474 ns at slow and 0.746 ns at fast, hold slack 0.049 ns at slow and
  0.022 ns at fast, in 10.2 CPU minutes. The flow now times delay_code as
  five bits, and benches/logic_delays.json, which it generates, takes bit
  4's 393.6 ps at slow.

12.5 The standby bench with the five-bit line
  The standby bench at ss and 100 °C (by hand on the working tree,
  schematic, 2x wire load, 23.5 CPU minutes) picked code 11 at N = 10 and
  20 from readings 16 early, 8 late, 12 early, 10 late and 11 late, and put
  the first fb edge at +22.1 and -1.7 ps at N = 10 and at +15.6 and -6.7 ps
  at N = 20 for the two follower seeds, against +21.4 and +40.6 ps as the
  worst of each N with the four-bit line. The detector armed 63.2 ps after
  its delayed edge, the widest of the first three pulses was 93.6 ps, no
  search ran to an end of the line, and the model's relock took 98 ns.

12.6 No operating point for the settling run at ff
  The clean-clone CI run on commit 38d7d73 passed every item but the loop
  bench at ff, whose N = 20 settling run stopped under KLU on a timestep too
  small at the first reference edge and then found no operating point under
  Sparse, with the matrix singular at plates of the delay line's cells
  (xrefdel.x2c5, x3c3, x3c6, x4c5) and every stepping method failing. The
  plates of off cells on low nodes are held at DC by their resistors alone,
  and 1 GOhm was too weak a path beside the 100-fin cells' gates. A copy of
  that deck with 100 MOhm plate resistors found its operating point by
  source stepping, where the same copy with nodesets on the line's nodes
  still failed.

  Fix. The plate resistors are 100 MOhm·res_scale, sized for 10 nA from a
  high node, about 7 nA at ff. The refdel bench at ss at 0 and 100 °C and
  at ff at 0 °C gave the curve of note 12.2 within 0.02 ps, and the loop
  bench at ff (by hand on commit ad99ca2, schematic, 2x wire load, 51.2 CPU
  minutes, run beside the next CI run at low priority) met every row: lock
  218.1 ns after the step, static phase error -5.23 ps, model error 3.19%,
  spur -53.3 dBc, counts right and the correcting sign. Both of its
  settling runs still stop under KLU at the first reference edge, at a pump
  code driver's inner node, and run again under Sparse.

12.7 The clean-clone CI run on commit ad99ca2
  .ci/run on a clean clone of commit ad99ca2 with an empty HOME passed 927
  tests with 3 listed misses, and its sign-off ended in SIGNOFF PASS, 60
  of 60 spec items in 4822 s and five faults caught in 482 s, in 88
  minutes of wall time and 90 for the whole .ci/run. restart_phase read +22.8, +22.2 and +18.2 ps at
  tt, ss and ff at the worst follower seed, with codes 11 and 10 at tt, 11
  at ss and 10 at ff, relock 110, 98 and 98 ns, and the cold lock 1.938 to
  2.362 µs. The loop bench held every row at every corner, lock after the
  step 146.1 to 222.1 ns, static phase error -5.23 to +0.39 ps, model error
  at most 5.83% and spur at most -53.3 dBc, and the wake at ss put the first
  fb edge at +19.7 and +15.0 ps with the model within 0.95 ps. The benches
  used 520.8 CPU minutes against 445.5 on commit 3bbf442 (datasheet section
  15).


13. Bench steps and the cost levers
===================================

The benches had grown into a chain in which the wake bench called the
standby bench, which called the loop, model and refdel benches. The notes
below record how the shared steps were taken out of the benches, how each
bench now starts its longest chain first, and the three levers of the
architecture's section 7, each with its own before and after figures.

13.1 The shared steps below the benches
  The steps that more than one bench runs moved, as whole functions and
  constants with their comments, into the package benches/steps, one file
  a subject: tuning (ring points, tuning curves, the window and the lock
  band), pll_runs (the transistor PLL decks, the loop curves, the open-loop
  correction and the ten-cycle deck's lines), model_parts (the block
  figures, bands and lock points that the model takes), restarts (the hold
  decks, the restarts, the line's curve and the calibration), delay_line
  (the line's runs and jitter), pump (the worst pump seed) and noise. The
  decks moved to benches/decks. No deck, parameter, step or tolerance
  changed, and a module whose name two sources shared keeps each under its
  own file. The bench modules import benches/steps and the helpers
  (spice, measure, settings, stimulus, context, mismatch, state,
  behavioural), and no bench module imports another. benches/run.py, the
  command that the sign-off calls, names every bench module and imports
  the one it runs.

  The move was checked bench by bench on commit 3f7f016 at tt, by hand at
  2x wire load, against the clean-clone CI run on commit ad99ca2, whose
  circuits and decks equal the moved commit's. The wake bench runs only at
  ss and 100 °C in the sign-off and the pfdcp bench only at the cold
  crossing, so those two were checked there. The table lists each run's
  figures and its printed lines, CPU and path lines aside.

  ==========  ===========================  =========  ==============  ==========  ==========
  Bench       Condition                    Figures    Printed lines   CPU now     CPU before
  ==========  ===========================  =========  ==============  ==========  ==========
  wake        ss, 100 °C                   23 of 23   25 of 25        102.4       98.4
  loop        tt                           21 of 21   20 of 20        68.1        65.0
  standby     tt, 100 °C                   43 of 43   33 of 33        34.7        29.5
  model       tt, 0 °C                     25 of 25   47 of 47        10.4        5.6
  model       tt, 100 °C                   25 of 25   47 of 47        9.0         5.3
  fits        tt, 0 °C                     5 of 5     12 of 12        3.4         2.3
  fits        tt, 100 °C                   5 of 5     12 of 12        3.2         2.0
  osc         tt, 0 °C                     15 of 15   12 of 12        5.6         3.0
  osc         tt, 100 °C                   15 of 15   12 of 12        5.5         2.8
  drift       tt                           1 of 1     13 of 13        4.7         4.3
  divider     tt, 100 °C                   2 of 2     6 of 6          3.2         2.2
  refdel      tt, 0 °C                     7 of 7     4 of 4          3.4         3.5
  refdel      tt, 100 °C                   7 of 7     4 of 4          3.7         3.5
  restart     tt, 0 °C                     5 of 5     11 of 11        2.4         1.7
  restart     tt, 100 °C                   5 of 5     11 of 11        1.9         1.6
  pfdcp       ss, 0 °C, 0.665 V, RC 1.2    11 of 11   6 of 8          6.4         6.3
  logic       no corner                    4 of 4     none printed    0.3         0.3
  ==========  ===========================  =========  ==============  ==========  ==========

  Every figure printed as name = value agreed to its printed digit, and
  every printed line of the bench's report agreed word for word, but the
  pfdcp bench's two lines that name the condition, which read slow_cold
  by hand where the sign-off names the corner ss. CPU is in minutes, now
  by hand on commit 3f7f016 with the machine loaded to 10 to 15 on its 8
  cores by the runs of notes 13.3 to 13.5, and before in that CI run. The
  flow bench imports no bench module and was not run again.

13.2 The longest chain first
  Each bench runs at most three ngspice processes at once. In the standby
  bench the pump and filter runs, the line's curve and the ten hold decks
  were queued before the two test restarts, which with the line's curve
  set the codes of the four restarts, the bench's longest chain. The test
  restarts and the line's curve are now queued first, then the hold decks,
  then the pump and filter runs, which feed only the model's relock. In the
  wake bench each ratio's chain ran its open-loop correction and then its
  test restart, which does not depend on the correction. The test restart
  now runs beside the correction, and the wake deck waits for both and for
  the hold decks. The loop bench already started its ten-cycle and
  settling runs together, once the open-loop correction that feeds them
  had ended. No run's inputs changed.

13.3 The wake decks under KLU
  The wake decks kept Sparse, since under KLU both stopped at ss and
  100 °C on a timestep too small (design note 11.1). The unchanged decks of
  the clean-clone CI run on commit ad99ca2 were run again under KLU by
  hand. Both stopped at the first reference corner after the ring had
  stood still for half a period, at 17.816 ns (N = 10) and 17.811 ns
  (N = 20), with a step of 2.5e-24 s. The transient met no singular
  matrix there, and every analog node at a bridge has a DC path through
  the kit cell that drives or reads it. A resistor of 1 Ohm after each of
  the 20 dac_bridge outputs left the stop where it was. The cause is the
  time grid. With the ring stopped, the simulator crosses each half
  period in whole 2 ps steps from corners and logic delays that lie on a
  1 ps lattice, and the sum of about 980 steps ends 1.04e-21 s short of
  the next reference corner, a few hundred ulps, so a forced step of that
  length follows. The Sparse run of that CI run took the same 1e-21 s
  steps at 17.8 and 21.8 ns and converged, and KLU did not. A copy with
  that corner moved onto the step grid passed it under KLU.

  The wake deck now carries Vgrid, a zero source on a node of its own,
  whose breakpoints sit 1.00037 ns before each reference corner that ends
  a still half period, from the wake edge to the release. The step then
  meets each corner with an ordinary cut. The circuit, the reference,
  the options and the maximum step are unchanged, and a deck that still
  stops under KLU runs again under Sparse as before. The table lists both
  wake decks at ss and 100 °C, under Sparse in that CI run and under KLU
  with Vgrid by hand on the same lock points, hold errors and codes, the
  figures read by the wake bench's own measures, and the model's relock
  rebuilt from that run's parts (schematic, 2x wire load).

  ========================  ============  ============  ============  ============
  Figure                    N 10, Sparse  N 10, KLU     N 20, Sparse  N 20, KLU
  ========================  ============  ============  ============  ============
  CPU of the deck           2992.8 s      1716.5 s      3165.2 s      1749.5 s
  first_phase_ps            19.719077     19.719055     15.060273     15.060660
  release_step_mv           -0.283004     -0.283005     -0.278122     -0.278122
  held_error_mv             -0.380049     -0.380047     -0.398658     -0.398659
  offset_left_mv            -0.044163     -0.044159     -0.046871     -0.046870
  first_pulse_ps            64.712972     64.712911     60.931956     60.932120
  model_difference_ps       0.952383      0.952664      0.740418      0.740419
  relock_ns                 74            74            82            82
  ========================  ============  ============  ============  ============

  The fb edges agree within 0.97 fs at N = 10 and 1.27 fs at N = 20, inside
  the 3.1 fs of the KLU comparison of design note 11.1, and the first
  three up and dn pulses after the release within 0.0003 ps. The refd
  edges moved by up to 5.6 fs at 18.1 and 22.1 ns, while the pump is off,
  and a Sparse run of the deck with Vgrid to 58.6 ns showed the same
  shift, so it comes from the removed 1e-21 s steps, not from KLU. That
  Sparse run gave fb edges within 0.30 fs and first phases of 19.719071
  and 15.060389 ps. KLU took 0.57 and 0.55 of the Sparse CPU, both on a
  machine loaded to 10 to 14 on its 8 cores. Vgrid was checked at ss and
  100 °C only, where the sign-off runs the wake bench; make wake at tt
  and ff was not run with it. A deck of 0.37 ps zero pulses before every
  corner also passed under KLU but moved the logic's hold edge by 1.24 ps,
  and was not kept. .options minbreak had no effect in this ngspice.

13.4 One ten-cycle deck a corner, tried and not kept
  The lever puts the reference 20 ps early for five cycles and 20 ps late
  for the next five in one deck, in place of two decks of ten cycles. The
  one-deck run was made at tt, ss and ff from the open-loop corrected lock
  point and reference of the clean-clone CI run on commit ad99ca2, whose
  two-deck runs are the comparison, by hand with the loop bench's
  measures split at the sixth reference edge (schematic, 2x wire load).
  The table lists the figures of both.

  ======================  ==========  ==========  ==========  ==========  ==========  ==========
  Figure                  tt, two     tt, one     ss, two     ss, one     ff, two     ff, one
  ======================  ==========  ==========  ==========  ==========  ==========  ==========
  counts                  all 20      all 20      all 20      all 20      all 20      all 20
  correction sign         +1          +1          +1          +1          +1          +1
  charge difference       1.783 fC    2.128 fC    1.930 fC    2.439 fC    1.703 fC    2.423 fC
  spur, worse             -54.73 dBc  -53.86 dBc  -56.04 dBc  -56.74 dBc  -53.29 dBc  -46.16 dBc
  power, higher           0.62209 mW  0.62250 mW  0.49358 mW  0.49365 mW  0.81550 mW  0.81585 mW
  CPU of the decks        49.3 min    13.3 min    46.5 min    13.8 min    48.6 min    13.2 min
  ======================  ==========  ==========  ==========  ==========  ==========  ==========

  The counts, the correction sign of both halves and the power held at
  every corner, and a pump with its up and dn swapped (a copy of the top
  level) gave the wrong sign at every corner, so that fault is still
  caught. The spur did not hold. At ff the one-deck figure is 7.13 dB
  above the two-deck one, against the 1 dB the lever must keep. Each half
  has five cycles, so its spur reads four whole periods where the
  two-deck runs read eight, and the row then reads the loop settling after
  the offset more than a steady tone: windows of four periods in the ff
  early deck read -48.9 to -49.4 dBc inside its first five cycles, and
  -48.9 to -64.4 dBc over the whole record by where the window starts.
  The late half starts with fb 35.8 to 39.7 ps ahead of refd, not 20 ps,
  since the early half has moved the loop. The lever is not kept, and the
  loop bench runs its two ten-cycle decks as before. The decks' CPU in the
  table is the analysis time of their logs, the two-deck runs' in that CI
  run and the one-deck runs' by hand, both on a machine loaded to 12 to 15
  on its 8 cores.

13.5 The settling runs' steps
  The settling deck now ends with rusage all, and the loop bench prints
  each settling run's time points, rejected points and Newton iterations
  from its log, and fails the run when the log lacks them. The pace
  windows were then cut in copies of the six settling decks of the
  clean-clone CI run on commit ad99ca2 (three corners, two ratios, by hand,
  schematic, 2x wire load). The up and dn pulses end at most 92 ps after
  the centre of their window at ss, and fb comes up to 109 ps early in the
  cycles after the step, so the wide and narrow windows were cut to end
  110 ps after the delayed edge, from 300 and 130 ps. The part before the
  edge stays, since the transit grid and the window's grid interleave
  there, and one grid in their place moved the static phase error at tt
  and N = 20 from -0.527 to -2.380 ps and lock from 222.1 to 214.1 ns. The
  table lists the runs, the bench's own measures on each.

  ==========  ===========  ============  ===========  ============  ==========  ==========
  Run         Lock, now    Static, now   Lock, cut    Static, cut   Points      Points
                                                                    now         cut
  ==========  ===========  ============  ===========  ============  ==========  ==========
  tt, N 20    222.10 ns    -0.5267 ps    222.10 ns    -0.5267 ps    66802       63404
  tt, N 12    182.10 ns    -2.6235 ps    182.10 ns    -2.6235 ps    66765       63368
  ss, N 20    122.10 ns    +0.3867 ps    122.10 ns    +0.3847 ps    75110       71586
  ss, N 14    146.10 ns    -0.3329 ps    146.10 ns    -0.3347 ps    75113       71590
  ff, N 20    218.10 ns    -3.9958 ps    218.10 ns    -3.9957 ps    66698       63329
  ff, N 16    210.10 ns    -5.2308 ps    210.10 ns    -5.2312 ps    66720       63332
  ==========  ===========  ============  ===========  ============  ==========  ==========

  The cut kept lock to the printed digit and the static phase error within
  0.002 ps, and saved 4.7 to 5.1% of the time points and 4.1 to 4.4% of the
  iterations, but no CPU that could be measured: run side by side, the tt
  and ss decks at N = 20 took 608 against 610 s and 695 against 691 s. The
  cut is not adopted, and the windows stay as they were.

  Both ff settling runs of that CI run stopped under KLU at the first
  reference edge and ran again under Sparse. The pace points are rounded
  to 1 fs while the reference's corners are written to 12 digits, so
  every corner has a pace breakpoint a few attoseconds away, 3.19e-18 s
  at ff, and the first step after it is a tenth of that gap, on which KLU
  did not converge. Shunts of 10 GOhm on every node did not move the stop.
  Dropping the pace points within 1 ps of a reference or release corner
  let the ff N = 20 run finish under KLU in 532 s against 784 s under
  Sparse run beside it, with lock unchanged and the static phase error
  0.017 ps off, but the ff N = 16 run then stopped at the first detector
  edge under KLU and Sparse alike, on xicp0's drain node, and no change
  that was tried carried it through with its figures. That guard is not
  adopted, and the ff settling runs keep their rerun under Sparse.

13.6 The clean-clone CI run on commit 6801ee6
  .ci/run on a clean clone of commit 6801ee6 with an empty HOME passed 931
  tests with 3 listed misses, and its sign-off ended in SIGNOFF PASS, 60 of
  60 spec items in 4077 s and five faults caught in 486 s, in 76 minutes of
  wall time and 77 for the whole .ci/run, against 88 and 90 on commit
  ad99ca2 on the same machine. Every figure agreed with that run to its
  printed digit but the CPU minutes and three wake rows that the KLU lever
  moved, by at most 0.0003 ps and 0.000001 mV. The wake bench took 68.2 CPU
  minutes against 98.4, its decks 36.4 and 38.0 against 49.9 and 52.8, and
  the standby bench 68.3 against 86.9, whose share of the schedule of note
  13.2 is not separated from the load on the machine. The benches used
  422.9 CPU minutes against 520.8 (datasheet section 15).

