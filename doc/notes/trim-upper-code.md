# Trim code after the flip

The logic ends each slicer trim on the first code that decides low at zero input, the upper
code of the flip. In calibration mode that flip lies about half a code above the zero of the
normal-mode offset, so the upper code leaves more residual than the code below it. Without
mismatch at tt both slicers flip between codes 15 and 16 and the residual offset is 0.59 mV at
code 15 and 6.30 mV at code 16 (`mismatch` deck on the tt models without mismatch, schematic).

Over the 30 samples of the `mismatch` bench (seeds 1 to 30, before the slicer repair) the upper
code left 5.0 to 10.7 mV, against 0.8 to 5.2 mV for the code nearer zero residual. `offset_mv`
now follows the logic's own rule, the upper code, and the code nearer zero is printed beside it
as `offset_rise_nearer_mv` and `offset_fall_nearer_mv`. With the repaired slicer the CI run of
2026-12-20 gives 7.0 to 11.9 mV at the upper code against the 12 mV limit, and 0.6 to 6.8 mV at
the code nearer zero, so the calibration mode's shift of about one code now costs nearly all the
margin. A trim rule that knows which side of the flip lies nearer zero, or a calibration path
with the same offset as normal mode, would win it back.
