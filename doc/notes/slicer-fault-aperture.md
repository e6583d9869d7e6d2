# Slicer trim fault and the aperture search

The fault `slicer_trim_node` moves the plus-side trim switches onto the minus integrating node,
so the trim code no longer moves the threshold and the slicer sits about 94 mV off at every code.
In the CI run of 2026-12-20 the `blocks` bench with the patch printed `training_converged = 0` at
tt and ss, as intended, because the logic's trim search finds no flip. At ff the bench stopped
earlier: the tables' slicer aperture search looks for the data time at which the decision flips
inside a fixed window, and with the offset far outside the trim range the flip fell on the
window's edge, so the search raised an error before the model ran. signoff counts an error as no
catch, so the fault stands in `signoff/pending` until the aperture search bounds its window for a
slicer whose offset lies outside the trim range.
