# Slicer trim fault and the aperture search

The fault `slicer_trim_node` moves the plus-side trim switches onto the minus integrating node,
so the trim code no longer moves the threshold and the slicer sits about 100 mV off at every code.
In the CI run of 2026-12-20 the `blocks` bench with the patch printed `training_converged = 0` at
tt and ss, as intended, because the logic's trim search finds no flip. At ff the bench stopped
earlier. The tables' slicer aperture search swept the data edge of 100 and 200 mV steps about
Vref, and with the slicer 103 mV off the 100 mV steps never crossed its threshold, so the flip
fell on the window's edge and the search raised an error before the model ran. signoff counts an
error as no catch.

The aperture is a timing figure, and the slicer's residual offset already reaches the model
through the trim table. The aperture search now steps the data about the slicer's own threshold
at the trim code (Vref plus the trim table's offset at that code), so the two are not counted
twice and a slicer whose offset the trim cannot null still has its flip bracketed. On a sound
slicer the trim code leaves a few mV, so the figure moves by less than its resolution.

With the patch at ff (trim sweep and aperture deck alone, schematic, run by hand) every trim
code gave -102.9 to -105.0 mV, the rule chose code 3, and the aperture search bracketed all four
flips (1.56 ps). The tables are then complete, and the model's trim search fails as at tt and ss.
