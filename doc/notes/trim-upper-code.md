# Trim code after the flip

The logic ends each slicer trim on the first code that decides low at zero input, the upper
code of the flip. In calibration mode that flip lies about half a code above the zero of the
normal-mode offset, so the upper code leaves more residual than the code below it. Without
mismatch at tt both slicers flip between codes 15 and 16 and the residual offset is 0.59 mV at
code 15 and 6.30 mV at code 16 (`mismatch` deck on the tt models without mismatch, schematic).

Over the 30 samples of the `mismatch` bench (seeds 1 to 30) the upper code left 5.0 to 10.7 mV,
against 0.8 to 5.2 mV for the code nearer zero residual, which is the rule the bench applies to
`offset_mv`. The upper code stays inside the 12 mV limit, with 1.3 mV to spare. The bench prints the upper code's
residual as `offset_rise_upper_mv` and `offset_fall_upper_mv`, so the margin of the logic's own
rule against the 12 mV limit can be read from the same run.
