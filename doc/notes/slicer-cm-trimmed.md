# Slicer common-mode case, trimmed as it runs

The `slicer_decisions` deck of the cases bench checks plus and minus 10 mV decisions of a slicer
pair at Vref 0.80 V and 0.95 V (`slicer_cm_errors`). Each slicer of a pair is now trimmed at its
own common mode before its decisions, in the deck's control loop and by the logic's rule: a
binary search with `cal_en` high finds the two codes of the flip, and the code whose
calibration-mode offset lies nearer zero is kept. A probe current from the - gate into the + gate
is bisected at the lower code, and the upper code then decides once with the opposite current,
which tells whether its offset is the smaller. Every step is one short transient of all four
slicers from their operating point, started from precharged nodes and gates at Vref so it needs
no gmin stepping. The slicer that runs alone for the kickback figure stays at the middle code.

## The failure it was built for

At the crossed corner ff_hot_low (ff, 1.14 V, 105 C, bcs) the untrimmed deck gave one error: at
Vref 0.95 V the fall slicer decided low on +10 mV, with +6.9 mV of read offset at the middle code
16 (note "Crossed corners"). On the previous schematic, trimming at each common mode does not
mend it, because calibration saw about one code less offset than reading: the trim loop keeps
code 16 for every slicer there and the error stays. On the repaired slicer (note "Slicer offset
in calibration and in reading") the read offset at code 16 is small, the loop again keeps code 16,
and no decision is wrong.

| Deck | Schematic | ff_hot_low `slicer_cm_errors` |
|---|---|---|
| untrimmed | previous (commit bcbb246) | 1 |
| trimmed | previous | 1 |
| untrimmed | repaired | 0 |
| trimmed | repaired | 0 |

The repaired rows of ff_hot_low come from `python3 -m kabdq.crossed --corners ff_hot_low
--benches slicer --dir build/dev/crossed`, and the others from the same deck functions on the
same corner in development runs (build/dev).

## Figures at the locked corners

Development runs of `slicer_deser.decisions` alone on the repaired schematic (build/dev/cm_tt,
cm_ss, cm_ff). Every paired slicer kept code 16 at both common modes.

| Corner | `slicer_cm_errors` | CPU s, untrimmed deck | CPU s, trimmed deck |
|---|---|---|---|
| tt | 0 | 8.1 | 25.0 |
| ss | 0 | 9.8 | 24.4 |
| ff | 0 | 11.9 | 27.6 |

The trim loop takes 16 short transients, 7 for the flip and 9 for the choice of code, about 15
CPU seconds a corner.
