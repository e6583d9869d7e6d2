# Deserialiser bit 7 capture race

The first whole-lane run (`lane` bench at tt, schematic) read 63 of 64 bits right, with at least
180 mV to spare at every read sample. The one error was bit 7 of word 5 of the read burst, where
the bank kept its old 0 although the word had a 1. Word 5 is the only word of that burst whose
bit 7 is a 1 after a bit 5 of 0, so it is the only one in which the fall latch goes from 0 to 1
at the load. The `slicer_deser` deserialiser deck had never tried that case, so it now adds words
that give every pair of previous latch state and new bit for bits 6 and 7. With the old bank that
deck failed the same way (below), and every error was a bit 7 that should have gone from 0 to 1.
At `reltol` 1e-3 instead of the deck's 3e-3 the tt run gives the same errors.

## Cause

Bit 7 is taken straight from the fall SR latch, and the same fall decision also fires the bank
load, so the data and the clock of the bit 7 flip-flop start from one event. A NOR SR latch takes
two gate delays to set against one to reset, and the rising `fall_q` drives four bank inputs, the
latch's buffer and about 60 um of wire. In a trace of the deck at tt it had reached only about
1.0 V when the bit 7 clock rose, two inverters (about 80 ps) after the bank clock. The master of
the flip-flop was at 0.68 V, and its feedback pulled it back to 0 when the clock closed the gate.

## Fix

The bit 7 flip-flop of each bank is now clocked through two long-channel inverters (0.5 um) ahead
of its two inverters. Its clock rises 324 to 338 ps after the bank clock at tt, 445 to 480 ps at
ss and 228 to 254 ps at ff. The fall latch holds until the next fall decision, two UI later, so
the later clock costs no hold (at least 0.80 ns at ss to the latch next leaving 90 % of its
level). The load clock of the other seven bits is unchanged. The later bit 7 output takes 0.18 ns
(ff) to 0.45 ns (ss) from the word-clock read margin, which stays above its 6 ns limit.

| Figure (`slicer_deser` cases deck, schematic) | tt | ss | ff |
|---|---|---|---|
| `deser_bit_errors`, old bank | 1 | 1 | 0 |
| `deser_gapped_errors`, old bank | 1 | 0 | 0 |
| `deser_bit7_setup_ps`, old bank | -59 | -89 | -18 |
| `deser_bit7_setup_ps`, new bank | 176 | 253 | 163 |
| `deser_bit6_setup_ps`, new bank | 554 | 436 | 619 |
| `deser_margin_ns`, old bank | 7.11 | 7.03 | 7.18 |
| `deser_margin_ns`, new bank | 6.75 | 6.58 | 7.00 |

With the new bank every corner reads 0 for `deser_bit_errors`, `deser_gapped_errors` and
`deser_phase_errors`. A setup figure is the worst time over the words whose latch changes from the
flip-flop input settling (90 % of its swing) to the rising clock at mid-rail.
