# Trim code at the flip

The logic's offset step walks each slicer's trim code with `cal_en` high until the decision at
zero input flips between two adjacent codes. It then reads every slicer that found its flip 16
times at the upper code of the flip and 16 times at the lower one, on the word clock with the
slicers clocked by the ring, and keeps the code whose share of ones lies nearer one half. That is
the lower code when the ones over both codes number fewer than 16, and the upper code on a tie.
A slicer whose search timed out keeps the code it ended on. While the search runs, a slicer that
has found its flip may dither from read to read without holding back the others.

The count works because the slicer's own noise, about 0.4 mV rms, spreads the decisions at a code
whose offset lies within about 1 mV of zero. The model gives calibration decisions that noise,
from a generator of its own so the other draws keep their order, and keeps read decisions
noiseless. When both codes lie more than about 1 mV from zero, every read at the lower code is a
1 and every read at the upper code a 0, and the tie keeps the upper code, whose residual is
then at most the step less about 1 mV. In the limit of many reads the rule keeps the code whose
calibration offset is the smaller in magnitude, whatever the noise, and the `mismatch` bench
applies it in that form: it measures the calibration offset of both codes by a probe current
between the gates (note "Slicer offset in calibration and in reading") and keeps the smaller.

## Figures

Before the repair the calibration threshold sat about one code below the read threshold, so the
upper code of the flip left 7.0 to 11.9 mV over the 30 samples of the CI run of 2026-12-20,
against the 12 mV limit, and the code nearer zero 0.6 to 6.8 mV.

The run below is `signoff sim signoff/lane.toml mismatch -j 2` at tt on the schematic (30
samples, run folder build/mismatch_run2). `offset_mv` is the residual at the code the rule keeps,
for the worse slicer of each sample. `offset_upper_mv` is the same at the upper code of the flip,
where the logic used to end, and `offset_nearer_mv` at the code nearer zero in reading, the best a
rule can do. `calibration_shift_mv` is calibration less reading at the codes of the flip, the
larger in magnitude of both slicers.

| Figure | Limit | Lowest | Highest | Mean |
|---|---|---|---|---|
| `offset_mv` | at most 12 (aim 8) | 0.35 | 3.73 | 1.83 |
| `offset_upper_mv` | | 1.48 | 5.98 | 4.32 |
| `offset_nearer_mv` | | 0.35 | 3.07 | 1.53 |
| `calibration_shift_mv` (magnitude) | | 0.58 | 1.33 | 0.98 |
| CPU seconds a sample | at most 90 | 34.9 | 48.1 | 41.7 |

The rule keeps the lower code for 32 of the 60 slicers. For 10 of them it keeps the code
farther from zero in reading, because calibration still sits about 1 mV below reading, and then
leaves 2.6 to 3.7 mV where the nearer code would leave 1.9 to 2.7 mV. The calibration search adds
about 7 CPU seconds to a sample, 22 short transients of both slicers.

## On the model

The `trim` bench (`signoff sim signoff/cases.toml trim --corner tt,ss,ff -j 2`, run folder
build/trim_run1, schematic) runs the logic's offset step with the counts on the model with the
corner's trim sweep. The faulty rows come from the same command in a copy of the project with the
`slicer_trim_node` patch applied and the model binaries copied in (build/fault_copy).

| Corner | Slicer | Offset at codes 15, 16 (mV) | Codes kept (rise, fall) | Offset at the code (mV) | `offset_trim_converged` | CPU (s) |
|---|---|---|---|---|---|---|
| tt | sound | -3.14, 2.44 | 16, 16 | 2.44 | 1 | 33.2 |
| ss | sound | -3.20, 2.06 | 16, 16 | 2.06 | 1 | 23.3 |
| ff | sound | -3.08, 3.13 | 16, 16 | 3.13 | 1 | 27.7 |
| tt | faulty | -97.45, -98.28 | 31, 31 | -98.7 | 0 | 26.4 |
| ss | faulty | -90.95, -91.63 | 31, 31 | -92.0 | 0 | 22.1 |
| ff | faulty | -108.36, -109.19 | 31, 31 | -109.7 | 0 | 27.9 |

Without mismatch every flip lies more than 1 mV from zero on both sides, so the count ties and
keeps the upper code, which is also the code nearer zero at all three corners. With the fault the
sweep crosses no zero, the bench measures no calibration offsets, and the search times out at
code 31.
