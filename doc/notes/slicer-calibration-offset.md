# Slicer offset in calibration and in reading

Each slicer input reaches its gate through a section of its own (an rppd, a clamp pair and a
cmim) and one switch pair. In reading, the + gate takes inp's section and the - gate inn's. With
`cal_en` high the + gate takes a third section, which runs from inn, so both gates see Vref and
each still sees a section of its own. Every section carries exactly one switch pair, and the idle
switch that matches the + gate's runs from the - gate to inn. The path from inp to the + gate is
the one the read timing was measured on.

## The failure

The first calibration path gave the + gate the - gate's own section: the calibration switch ran
from front_n to the + gate, and front_n also carried the - gate's switch and its idle twin. The
threshold in calibration then sat 3 to 9 mV below the read threshold near the flip, so the
logic's flip lay about one code above the read zero and the upper code of the flip left up to
11.88 mV over 30 mismatch samples (note "Trim code at the flip").

## Cause

Two effects added up, both through kickback. Switch charge injection plays no part, because
`cal_en` holds still through the decisions, and the switch resistance counts only through the
way it lets kickback settle.

- Unequal loading. front_n carried three switch pairs and front_p one, so the common-mode kick
  of the input pair at the start of integration settled differently on the two gates in reading.
  Balancing the loading alone (two idle pairs added to front_p) moved the read offset at code 16
  from +6.8 to +2.2 mV at tt and brought calibration within -0.5 and -1.2 mV of reading at codes
  15 and 16.
- One section for both gates. In calibration both gates hung on front_n through two switches,
  so the differential kick of the unbalanced trim banks was shunted between the gates, while in
  reading each gate holds it. With the loading balanced, the difference still ran from +1.0 mV at
  code 12 to -3.3 mV at code 20 at tt, as the trim moved the threshold less in calibration.

## Fix and figures

The third section and one switch pair on every section remove both effects. The + gate's data
path is unchanged, inn's section loses the junctions of two switch pairs, and Vref carries one
more section a slicer.

The calibration offset is measured with `cal_en` high by bisecting a current driven from the -
gate into the + gate to the flip and reading the gate difference there. The read offset is
bisected on the pad as in the trim sweep. The table gives calibration less reading at the two
codes of the read flip, the larger of the two, and in steps of that flip. Before: a development
deck of the same method on the previous schematic (commit bcbb246), codes 14 to 17. After: the
`trim` bench (`signoff sim signoff/cases.toml trim --corner tt,ss,ff`, run folder
build/trim_run1, schematic), figures `trim_calibration_shift_mv` and
`trim_calibration_shift_steps`.

| Corner | Flip codes before | Before (mV) | Before (steps) | Flip codes after | After (mV) | After (steps) |
|---|---|---|---|---|---|---|
| tt | 14, 15 | -5.38 | -1.08 | 15, 16 | -0.74 | -0.13 |
| ss | 15, 16 | -3.93 | -0.75 | 15, 16 | -0.70 | -0.13 |
| ff | 14, 15 | -7.45 | -1.32 | 15, 16 | -0.39 | -0.06 |

With mismatch the `mismatch` bench prints the same difference for both slicers of every sample
(`calibration_shift_mv`, at both codes of the flip). Over the 30 samples it lies between -0.58
and -1.33 mV (note "Trim code at the flip"), within a quarter of the 5.7 mV step at tt.

The remaining -0.4 to -0.7 mV comes from the sources behind the sections: in reading, the +
gate's section ends on the 50 ohm pad and the - gate's on Vref with its 2 pF, while in
calibration both end on Vref. An earlier variant with idle pairs on every section reached -0.2
mV at tt but loaded the + gate's data path with two more switch junctions, so it was not kept.
