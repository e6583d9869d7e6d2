# Deserialiser bit 7 capture race

Bit 7 of a bank is the last fall bit of its word. It is taken straight from the fall SR latch,
and the same fall decision also fires the bank load (done NAND, word gate, driver, bank NAND and
clock inverter). The data and the clock of the bit 7 flip-flop therefore start from one event,
and the data must win.

## What failed

The first whole-lane run (`lane` bench at tt, schematic) read 63 of 64 bits right. Every read
sample at the slicer input had at least 180 mV to spare. The one error was bit 7 of word 5 of the
read burst, where the bank kept its old 0 although the word had a 1. Word 5 is the only word of
that burst whose bit 7 is a 1 after a bit 5 of 0, so it is the only one in which the fall latch
goes from 0 to 1 at the load.

The `slicer_deser` deserialiser deck had never tried that case. Its first six words come from the
start of PRBS7 and none of them has bit 7 set. We added a burst of six words and four single words
that give every pair of previous latch state and new bit, for bit 7 against bit 5 and for bit 6
against bit 4, each word flipping bits 6 and 7 of the bank it loads. With the old bank the deck
then failed the same way as the lane.

| Old bank, `slicer_deser` cases deck, schematic | tt | ss | ff |
|---|---|---|---|
| `deser_bit_errors` | 1 | 1 | 0 |
| `deser_gapped_errors` | 1 | 0 | 0 |
| `deser_bit7_setup_ps` | -59 | -89 | -18 |

Every error was a bit 7 that should have gone from 0 to 1. The deck's relaxed `reltol` of 3e-3
does not hide the race: at 1e-3 the tt run gives the same two errors and -60 ps.

## Cause

A NOR SR latch takes two gate delays to set (qb falls, then q rises through the series PMOS of
the other NOR) against one to reset. The rising `fall_q` also drives four bank inputs, the latch's
output buffer and about 60 um of wire, so it is slow. In a trace of the same deck at tt (bank 2,
first word of the new burst) it crossed mid-rail about 145 ps before the bit 7 clock and had
reached only about 1.0 V when the clock rose. The master of the flip-flop, behind its small input
transmission gate, was at 0.68 V and its inverter had not switched, so the master's feedback
pulled it back to 0 when the clock closed the gate.

The bit 7 flip-flop was clocked only two inverters after the bank clock, about 80 ps at tt, which
covers a falling `fall_q` but not a rising one.

## Fix

The bit 7 flip-flop of each bank is now clocked through two long-channel inverters (0.5 um) ahead
of the two inverters it had. The bit 7 clock now rises 324 to 338 ps after the bank clock at tt,
445 to 480 ps at ss and 228 to 254 ps at ff. The fall latch holds until the next fall decision,
two UI after the one that fires the load, so the later clock costs no hold. From the bit 7 clock
to the latch next leaving 90 % of its level there are at least 0.80 ns at ss, 1.02 ns at tt and
1.16 ns at ff (same runs as the table below). The load clock of the other seven bits is
unchanged, so the load still lands before the next strobe edge as the note on bank load timing
requires.

The bit 7 clock delay moves each bank's bit 7 output later, which takes 0.18 ns (ff) to 0.45 ns
(ss) from the word-clock read margin. It stays above the 6 ns limit at every corner.

## Margins

`deser_bit7_setup_ps` and `deser_bit6_setup_ps` give the worst time over all words from the data
at the flip-flop input settling (90 % of its swing) to the rising clock at mid-rail. Only words
whose latch changes count, and data that settles after its clock reads negative.

| Figure (`slicer_deser` cases deck, schematic) | tt | ss | ff |
|---|---|---|---|
| `deser_bit7_setup_ps`, old bank | -59 | -89 | -18 |
| `deser_bit7_setup_ps`, new bank | 176 | 253 | 163 |
| `deser_bit6_setup_ps`, old bank | 552 | 432 | 617 |
| `deser_bit6_setup_ps`, new bank | 554 | 436 | 619 |
| `deser_margin_ns`, old bank | 7.11 | 7.03 | 7.18 |
| `deser_margin_ns`, new bank | 6.75 | 6.58 | 7.00 |

With the new bank every corner reads 0 for `deser_bit_errors`, `deser_gapped_errors` and
`deser_phase_errors`.
