# Slicer trim held back by a dithering slicer

## Failure

The CI run at commit 8bb38f5 ended with `training_converged` at 0 at tt: the byte lane's slicer
offset step (`V_TRIM`) timed out after its 48 decisions, though every code it kept was sane.
Nothing in that commit touched the logic or the slicers. It changed the ring's period, and with
it the order in which the model draws its decision noise.

Rerun on the model with twelve seeds each (`model.run_byte_lane` with `+seed=1` to `+seed=12`),
the byte lane timed out on the trim in 5 of 12 runs on the CI run's tt tables, 3 on its ss
tables, 6 on its ff tables and 3 on the committed tt tables `tests/cases/tables_tt_measured.txt`.
The CI runs before had passed on seed 1 by luck.

## Cause

A decision counts only after three reads in a row agree for every slicer that is still
searching. A slicer whose trim and own offset sum to within the model's 0.4 mV rms decision noise
of zero gives a different read from one word to the next. While it searched, no decision
counted, each disagreeing read used one of the 48 decisions, and with two or three such slicers
in the byte lane's sixteen the search ran out. Debug prints of the boot pass of the tt run on
seed 1 showed four of the sixteen slicers disagreeing from read to read, and only one of the 48
decisions counted.

## Fix

A searching slicer whose reads disagree at one code is done at that code. Its sum lies within a
few tenths of a millivolt of zero there, against a trim step of about 5 mV, so the code is its
flip, and the count step then weighs it against the code below as it does every other flip.
The other slicers go on searching.

After the change all 48 seeded runs above converge. The logic bench has a case of its own,
`trim_on_flip`: boot training with the model's mismatch at seed 2, where several slicers dither
at their flip during the search. Before the change it failed with the trim timed out (`value 2
converged 0 times, timed out 1 times`), after it every one of the 26 cases passes
(`python3 -m kabdq.logic`).
