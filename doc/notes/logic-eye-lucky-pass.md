# Eye search misled by one lucky read, and the next eye after code 0

On the tt tables of a transistor lane run (`python3 -m kabdq.bench lane --corner tt`, schematic),
boot training on the model did not converge. The logic drove delay code 30 and sampled 902.6 ps
after the DQS pad crossing, just past the right edge of bit 0's model eye (232.7 to 894.7 ps), and
one of four user reads had bit errors. The tt and ss tables of a later tables run showed a second
fault: training went to codes 46 and 27 with k = 1, and every read came back shifted by one bit
(119 and 114 read errors on the model).

## Cause

The third eye sweep runs over delay at the Vref that the second sweep chose. It saw the first eye
from code 0 to 30, failing reads from 31 to 36, one passing read at 37 and a failing one at 38.
The search took code 37 as the whole next eye, zero codes wide, so the right edge of the first eye
less half the next eye's width was code 30 itself. A read is one burst of 64 bits checked on bits 7
to 55, and in the crossing such a burst can pass when it happens to lack the patterns that close the eye there.

In the second case the code-0 strobe lies past the middle of bit 0's eye (50 ps at tt, 0.24 UI at
ss), and the logic then centred the next eye with k = 1. With a one-cycle preamble no strobe edge
clocks bit 0 of a read at k = 1. The conversion into the other bin had the same habit, because it
stepped k' up until the target lay after code 0.

## Fix

A passing delay run narrower than a quarter UI (from the ring's ps per code) and a Vref run shorter
than four codes are taken for lucky reads, and the sweep goes on. A real read eye is far wider
than either. The sample point is always placed in eye 0. When its centre lies before code 0, code 0
is driven and the stored sample point keeps the centre in ps, so a conversion starts from the
centre. The conversion targets k' = 0 the same way, and a centre past code 127 still counts as a
failed conversion. The rule checker's `conversion` rule and the logic bench's eye checks expect
the same. The margin lost when code 0 is late belongs to the read path, and `timing_margin_ui`
shows it at every corner.

| Boot training (`python3 -m kabdq.model lane-train`, `+no_mismatch`, model) | Bin | Delay code | Sample (ps) | Model eye (ps) | Read errors |
|---|---|---|---|---|---|
| tt, lane run tables | full | 11 | 595.6 | 232.7 to 894.7 | 0 |
| tt, lane run tables | half | 35 | 957.6 | 237.4 to 1719.4 | 0 |
| tt, tables run | full | 0 | 433.8 | 28.7 to 738.7 | 0 |
| ss, tables run, 105 C, 1.14 V | full | 0 | 586.2 | 30.7 to 764.7 | 0 |
| ff, tables run, -40 C, 1.26 V | full | 5 | 396.6 | 10.7 to 744.7 | 0 |

Byte-lane runs on the same tables (`kabdq.model.run_byte_lane`, seed 1, model) converge with no
search in a switch, no `bin_switch_errors`, no assertion failure and no write bit error.
`timing_margin_ui` is 0.414 (tt, lane run), 0.390 (tt), 0.034 (ss) and 0.486 (ff), small at ss
because code 0 is late there.
