# Start of the read step run

The read step run first started from its operating point, with the DRAM driver holding the line
at its idle level, so that the levels before the edge were exact. At tt and 25 C and at ff (-40
and 32.5 C) that worked. At ss and -40 C the operating point failed in gmin stepping and in
source stepping, with ngspice naming the ESD diode of the pad (`xesd_up`), and nodesets on the
pads and the slicers' precharged nodes did not help.

A run from zero with the supplies and the DRAM levels ramping up over 0.5 ns always converges,
but the power-up wave on the line needs about two round trips (15.4 ns) to settle, so the driver's
edge must come at 16 ns. With the edge at 8 ns the DRAM end's reflection of the power-up wave
reached the pad just before the step, and at ss and -40 C the low level still fell by 90 mV there.

The step run is now made at the corner's temperature only (25, 105 and -40 C), where the
operating point has converged so far. Each run starts from its operating point with the driver's
edge at 2 ns, and the slicer clocks start at 0.5 ns, so about two clock periods of kickback come
before the ripple is sampled ahead of the edge's arrival. When the operating point fails, the
same run is repeated from the ramp with the edge at 16 ns, and the table file's comment says
which start was used.

The pad crossing for `dqs_pad_ps` is taken against the last value of the strobe receiver's
reference in the run, in both cases, so a reference still settling from a ramped start cannot
move it.
