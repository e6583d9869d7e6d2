# DQS receiver tail currents

The receiver's tails are 1:16 and 1:8 mirrors of a 4 um by 0.5 um diode that carries the 50 uA
reference. In the first cut the diode sat at 0.50 V of drain-source voltage while the first tail,
behind an enable switch in its source, had 0.13 to 0.18 V. The tail then ran in triode at 516 uA
instead of 800 at ss and 477 uA at ss and -40 C. The 200 uA bleeds on the first-stage loads also
pulled the gain stages' input common mode down to about 0.79 V at ss, and their tails carried only
59 uA (ss, -40 C) to 300 uA (tt) against a design of 400.

The mirror must see the same drain voltage as its diode, so three things changed:

- The diode now sits under a copy of the input device (2 um, one eighth of the 16 um input device
  at one eighth of its current, gate on the receiver's reference), so its drain rests where the
  first tail's drain rests.
- The enable pulls the mirror gate line itself to ground when the receiver is off, with no switch
  in the tail sources and none between the reference and the gate line. A pass gate there barely
  conducted at ss and -40 C, where the reference sits near 0.6 V, and the line followed the kicks
  from the tails' drains: `dqs_rx_dcd_ps` rose to 95 ps at ss and -40 C.
- The bleeds are gone, so the gain stages see VDD less about 230 mV at their inputs.

| Tail currents (uA, pad at the reference) | Reference (V) | First tail | Gain-stage tails |
|---|---|---|---|
| tt | 0.80, 0.95 | 850, 819 | 427, 382 |
| ss | 0.80, 0.95 | 872, 820 | 333, 308 |
| ss at -40 C | 0.80, 0.95 | 888, 815 | 326, 307 |
| ff | 0.80, 0.95 | 828, 822 | 437, 404 |

The currents are operating points of the receiver alone (schematic, zero-volt probes in the
tails). The first tail moves by about 20 % either way as the pad swings from 0.3 V above to
0.25 V below the reference. The gain-stage tails still sit near the edge of saturation, so their
current follows the corner, as the comments in `circuits/dqs_rx.sp` say. The tails take about
1.6 mA against 2 mA before.

| Figure (`dqs_rx` deck of the `dqs_path` cases, schematic) | tt | ss | ss at -40 C | ff |
|---|---|---|---|---|
| `dqs_rx_dcd_ps` (limit 25) | 7.7 | 13.1 | 12.8 | 3.2 |
| `dqs_rx_delay_ps` | 150 | 191 | 179 | 123 |
