# Read deserialiser

Each slicer output goes through an inverter into a NOR SR latch, which holds the last decision
through the slicer's precharge. `sr_rise` and `sr_fall` bring the two latches out, high when the
pad was above Vref. A shift stage of three flip-flops takes the rise latch on each `clk_r`
rising edge and another three take the fall latch on each `clk_f` falling edge. After the fourth
`clk_r` edge of a word the stage holds bits 0 to 5.

The last bit of a burst is followed by no strobe edge, so the banks load when the fall slicer
resolves the fourth fall bit of a word. A NAND of the fall outputs marks that moment, an enable
latch passes it only on the fourth fall bit, and the bank named by the write pointer takes bits
0 to 5 from the shift stage, bit 6 from the rise latch and bit 7 from the fall latch. The fall
latch is still settling when the load fires, so the bit 7 flip-flop of each bank is clocked
about 0.3 ns later than the other seven, through two long-channel inverters. A Johnson count of
`clk_r` edges gives the word phase, and the two-bit write pointer, also a Johnson count, moves on
when the load clock falls at the next strobe edge. Only `ptr_rst` clears the phase, the pointer
and the enable latch.

| Requirement or timing | Value |
|---|---|
| Strobe between reads | `clk_r` low and `clk_f` high, no edges |
| Strobe per word | four `clk_r` rising edges, each followed by a `clk_f` rising edge |
| Bank order after `ptr_rst` | 0, 1, 2, 3, 0, ... one bank a word, across bursts |
| Bank load, after the last `clk_f` rising edge of its word | about 0.65 ns at ss, 300 mV input |
| Bank held | until the load four words later |
| Bit 7 load, after the bank load | 0.23 to 0.48 ns over the corners |
| Read of word n - 2 during word n | at least 6.5 ns from any bank change (0.5 ns sweep) |

A fall decision that has not resolved by the next strobe edge would miss the load of its word.
A 10 mV input resolves in 337 ps at ss against the 781 ps available.

| Figure (`slicer_deser` cases bench, schematic) | tt | ss | ff |
|---|---|---|---|
| `deser_bit_errors` (bursts of four and six words, 64 bits) | 0 | 0 | 0 |
| `deser_gapped_errors` (six single words, 64 bits) | 0 | 0 | 0 |
| `deser_phase_errors` (25 phases) | 0 | 0 | 0 |
| `deser_margin_ns` | 6.75 | 6.58 | 7.00 |
| `deser_bit6_setup_ps` | 554 | 436 | 619 |
| `deser_bit7_setup_ps` | 176 | 253 | 163 |

The four-word burst and the first two single words are PRBS7. The later burst and single words
give every pair of previous latch state and new bit for bits 6 and 7, each flipping those bits of
the bank it loads. A setup figure is the worst time from the flip-flop input settling (90 % of its
swing) to its clock at mid-rail, over the words whose latch changes.
