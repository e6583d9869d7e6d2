# Slicer clocks of the read step bench at power-up

The read step bench clocks both slicers from the start of the run, so their kickback is periodic
before the data edge arrives. The clock pattern was laid out backwards from the data edge, and its
first edge could land up to one UI before the fall clock's own start at 0.5 ns, or before time
zero. At tt the first edge sat at -7.3 ps. ngspice warned that both clock sources had
non-increasing PWL time points, in every read step run of the CI run of 2026-12-21 (schematic).

A small deck with the same two PWL sources showed what ngspice made of them. The rise clock rose
from time zero instead of at -7.3 ps, and the fall clock gave a runt pulse of about 0.6 V at 0.52
ns before it followed the pattern from 0.77 ns. Both were over long before the ripple window and
the data edge near 3 ns, but the bench did not describe the clocks it meant to.

The pattern now starts at its first edge after the opening at 0.5 ns, and the clock that is high
before that edge rises at the opening. Both clocks start low, every PWL time is later than the one
before, and the phase of every edge is unchanged (tests/test_step_clocks.py). The warning is gone.
The clock edges are the same from 0.77 ns on, and the rise clock now opens at 0.5 ns instead of at
time zero.

The step tables moved by at most 0.08 mV and the pad delay by 0.06 fs, and the model rows, which
are step functions of the tables, moved with them. At tt `bin_switch_clocks` went from 13 to 14,
`timing_margin_ui` from 0.447 to 0.462, `training_time_us` from 52.7 to 49.5 and the half bin's
Vref code from 33 to 34 (`python3 -m kabdq.bench blocks --corner tt`, schematic, old and new
clocks on the same circuits).
