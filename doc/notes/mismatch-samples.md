# Mismatch samples

Each sample trims both slicers, searches the ZQ pull-up and pull-down on the transistor
`zq_cal` with its chopped comparator, and measures the seven-slice drive and six-slice
termination of `io_pin` at the codes found, all with the kit's mismatch models at tt. The 30
samples below are those of the CI run of 2026-12-20 (`signoff run signoff/lane.toml`, bench
`mismatch`, seeds 1 to 30, schematic, with the repaired slicer and its input sections).
`offset_mv` was then the residual at the upper code of the flip, the logic's rule at the time.
The calibration sections now match the read path and the logic keeps the code nearer zero
offset (doc/notes/trim-upper-code.md), which gave 3.73 mV at worst over the same 30 seeds.

| Figure | Limit | Lowest | Highest | Mean |
|---|---|---|---|---|
| `offset_mv` (worse slicer, the logic's code) | at most 12 | 7.01 | 11.88 | 9.91 |
| the same at the code nearer zero (rise, fall) | | 0.59, 1.20 | 6.82, 6.02 | 3.49, 3.81 |
| `drv_pu_ohm` | 30.6 to 37.4 | 33.50 | 34.61 | 34.08 |
| `drv_pd_ohm` | 30.6 to 37.4 | 32.91 | 34.84 | 33.92 |
| `odt_ohm` | 36 to 44 | 39.01 | 40.42 | 39.78 |
| ZQ pull-up code, pull-down code | | 35, 35 | 37, 39 | 35.9, 36.7 |
| CPU seconds a sample (development runs before the slicer repair) | at most 90 | 18.2 | 26.0 | 21.7 |

The straight and swapped trip codes of a search differ by up to six codes, so the comparator's
own offset reaches about three codes, near 10 mV at the node. The straight pull-up code alone
ranges over 35 to 40, which would move the slice by up to 4.4 %, while the chopped pull-up
stays within one code of its nominal code 36. The chopped pull-down stays within two codes of
37, because it also carries the mismatch between the pair slice's two halves.
