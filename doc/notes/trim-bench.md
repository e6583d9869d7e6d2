# Slicer trim fault on a short bench

The fault `slicer_trim_node` wires the slicer's plus-side trim bank to the minus integrating node,
so the trim code no longer moves the threshold. It used to fail `training_converged`, a model row
of the `blocks` bench, and signoff reran the whole `blocks` bench at every corner to catch it
(12 to 15 CPU minutes a corner). The fault now fails `offset_trim_converged` of the `trim` bench
in the cases configuration, which costs about 30 CPU seconds a corner.

## What the bench measures

The bench runs the `slicer_trim` deck of the `slicer_deser` block bench on transistors at the
corner. That deck bisects the input offset of one slicer at each of the 32 trim codes. It then
writes a tables file whose `trim_offset_mv` rows are that sweep, and whose other tables are the
placeholders of `python3 -m kabdq.model placeholder`. The model top `lane_train` with
`+offset_step` runs phy_ctrl's boot training from reset until the trim value's converged or
timeout count is set, read through the count registers. `offset_trim_converged` is 1 when the
step started and converged with no timeout. The model holds one DQ bit, so the rise and fall
slicers are searched, and the run draws no mismatch, so both carry the table's offset alone. The
outcome then depends on the trim table only, and the placeholder ZQ and ring tables merely pace
the steps. The trim value is committed at the end of the pass, which the run does not reach, so
its committed count is not used.

The trim codes printed are those the slicers read back after the step. `trim_rise_offset_mv` and
`trim_fall_offset_mv` are the sweep's offsets at those codes.

## Figures

Each row below is one `signoff sim signoff/cases.toml trim --corner C` run on the schematic
(development runs of 2026-12-21). The faulty rows come from the same command in a copy of the
project with the patch applied and the model binaries copied in. CPU time is
`trim_cpu_s`, the bench with its ngspice and Verilator runs, of which the trim sweep takes all but
about a second.

| Corner | Slicer | Offset at code 0 (mV) | Offset at code 31 (mV) | Largest step (mV) | Codes (rise, fall) | Offset at code (mV) | `offset_trim_converged` | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | sound | -72.6 | 87.7 | 5.89 | 15, 15 | 1.27 | 1 | 28.9 |
| ss | sound | -68.7 | 79.5 | 5.42 | 16, 16 | 4.94 | 1 | 30.9 |
| ff | sound | -79.4 | 100.0 | 6.52 | 15, 15 | 2.98 | 1 | 31.6 |
| tt | faulty | -93.7 | -95.3 | 0.83 | 31, 31 | -95.3 | 0 | 30.9 |
| ss | faulty | -88.3 | -89.9 | 0.83 | 31, 31 | -89.9 | 0 | 29.6 |
| ff | faulty | -102.9 | -105.0 | 0.99 | 31, 31 | -105.0 | 0 | 32.8 |

With the fault the logic's search walks to code 31 without a flip and times out after 48
decisions. Note that the sweep searches within 128 mV either side of Vref. The faulty slicer sits
23 to 40 mV inside that span, so the sweep completes and the bench reaches the model. A fault that
pushed the offset past the span would stop the sweep with an error, which signoff counts as no
catch.
