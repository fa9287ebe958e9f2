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
