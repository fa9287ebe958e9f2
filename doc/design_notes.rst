.. ------------------------------------------------------------------------------
.. design_notes.rst   design failures met, with cause and fix
.. ------------------------------------------------------------------------------

============
Design notes
============

Each note below is a failure met while the first closed loop was built, with its
cause and the fix that was kept.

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
  exactly 10 over 150 ns at tt, ss and ff. A stronger div2 output driver was
  tried first and did not help, so it was taken out again.

2.2 Loop gain twice the plan's
  The oscillator's measured gain at 5 GHz in band 6 is about 10 GHz/V, twice the
  plan's 1 /V of frequency. With the filter's first-cut values and a 20 µA pump
  the crossover would be 13 MHz and the closed-loop bandwidth 25 MHz. The loop
  bench therefore runs pump code 1 (10 µA), which puts the crossover at 7 MHz
  with 60° of phase margin and the bandwidth at 12 MHz.

3. Loop assembly
================

The loop was first closed with every block behavioural (model/behavioural.py)
at the typical corner, and it locked 430 ns after the phase step. The
transistor detector, dividers and bias then replaced their behavioural models,
and the loop kept the right count for the first 20 ns. With the transistor pump
and filter added, the loop ran 100 ns and showed the divider slip of note 2.1.
The whole transistor loop showed the same slip every 60 to 80 ns until the
divider was mended. The behavioural oscillator and dividers stay in the
project as the fallback settling run (make loop-behavioural).

A behavioural oscillator feeding the transistor output buffer stopped with a
timestep too small at 0.12 ns at tt, after the operating point needed source
stepping. The fallback has not been run whole since the blocks were final.
