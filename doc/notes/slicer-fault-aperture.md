# Slicer trim fault and the aperture search

The fault `slicer_trim_node` moves the plus-side trim switches onto the minus integrating node,
so the trim code no longer moves the threshold and the slicer sits about 100 mV off at every code.
When the fault was caught through the `blocks` bench, the tables' slicer aperture search stopped
the bench at ff before the model ran (CI run of 2026-12-20). The search stepped the data by 100
and 200 mV about Vref, and with the slicer 103 mV off the 100 mV steps never crossed its
threshold, so the flip fell on the window's edge and the search raised an error. signoff counts
an error as no catch.

The aperture is a timing figure, and the slicer's residual offset already reaches the model
through the trim table. The aperture search therefore steps the data about the slicer's own
threshold at the trim code (Vref plus the trim table's offset at that code), so the two are not
counted twice and a slicer whose offset the trim cannot null still has its flip bracketed. On a
sound slicer the trim code leaves a few mV, so the figure moves by less than its resolution.
With the patch at ff (trim sweep and aperture deck alone, schematic) every trim code gave -102.9
to -105.0 mV and the search bracketed all four flips (1.56 ps).

The fault itself now fails `offset_trim_converged` in the short `trim` bench
(doc/notes/trim-bench.md), but the aperture search keeps its threshold, because a real slicer
far off its trim range must still give complete tables.
