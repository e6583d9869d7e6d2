# DCC step with both clocks out of the eye

In the CI run at commit ba837b2 the byte lane at ss (tables at 32.5 C, 1.14 V, model) ended its
DCC step on code 0 and did not converge (`training_converged = 0`), which also took
`timing_margin_ui` at ss to 0.241. The step holds the delay code at which the later clock sits on
its eye's right edge and bisects the DCC code on the highest Vref code at which each slicer
passes. Every DCC code moves `clk_r` as well as `clk_f` (up to 23 ps below code 8 at ss), so at
code 3 both clocks lay past their edges and neither slicer passed at any Vref. Both counted as
passing just below the run's start, the balance read zero, and the bisection went on down to
code 0.

A code at which neither slicer passes now steps the bisection back towards code 8 and counts as
the worst balance, so the other bound is chosen. The byte lane on the CI run's tables then
converges at tt, ss and ff with DCC codes 5, 4 and 8 and a timing margin of 0.561, 0.413 and 0.580
UI (commit a6b6418, model). CI has not yet run on this commit.
