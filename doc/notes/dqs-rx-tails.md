# DQS receiver tail currents

The receiver's tails are 1:16 and 1:8 mirrors of a 4 um by 0.5 um diode that carries the 50 uA
reference. In the first cut the diode sat at 0.50 V of drain-source voltage while the first tail,
behind an enable switch in its source, had 0.13 to 0.18 V. The tail then ran in triode at 516 uA
instead of 800 at ss and 477 uA at ss and -40 C. The 200 uA bleeds on the first-stage loads also
pulled the gain stages' input common mode down to about 0.79 V at ss, and their tails carried only
59 uA (ss, -40 C) to 300 uA (tt) against a design of 400.

We made three changes:

- The reference device now sits under a copy of the input device (2 um, one eighth of the 16 um
  input device at one eighth of its current, gate on the receiver's reference), so its drain rests
  where the first tail's drain rests.
- The enable moved from the tail sources to the mirror gate line, which an NMOS pulls to ground
  when the receiver is off.
- The bleeds are gone, so the gain stages see VDD less about 230 mV at their inputs.

Operating points with the pad 0.3 V above, at and 0.25 V below the reference (schematic deck of
the receiver alone, tail currents through zero-volt probes) give the currents below, in uA, with
the pad at the reference. The first tail moves by about 20 % either way as the pad swings.

| Corner | Reference (V) | First tail | Gain-stage tails |
|---|---|---|---|
| tt | 0.80, 0.95 | 850, 819 | 427, 382 |
| ss | 0.80, 0.95 | 872, 820 | 333, 308 |
| ss at -40 C | 0.80, 0.95 | 888, 815 | 326, 307 |
| ff | 0.80, 0.95 | 828, 822 | 437, 404 |

The gain-stage tails still sit near the edge of saturation, so their current follows the corner
(310 uA at ss, 440 uA at ff), and the comments in `circuits/dqs_rx.sp` say so. The receiver's
tails now take about 1.6 mA against 2 mA before, and its own reference divider 0.26 mA more.

## Duty cycle at ss and -40 C

Our first version of the enable put an NMOS pass gate between the reference and the mirror gate
line. At ss and -40 C the reference sits near 0.6 V and that gate barely conducts, so the line
followed the kicks from the tails' drains and recovered slowly. The receiver's duty-cycle deck
gave 95 ps at ss and -40 C (Vref 0.80 and 0.95 V, worst) against 23 ps for the first cut, and
21 ps at ss. Removing the pass gate and pulling the line itself low when the receiver is off
gave the figures below (`dqs_rx` deck of the `dqs_path` cases, schematic).

| Figure | tt | ss | ss at -40 C | ff |
|---|---|---|---|---|
| `dqs_rx_dcd_ps` (limit 25) | 7.7 | 13.1 | 12.8 | 3.2 |
| `dqs_rx_delay_ps` | 150 | 191 | 179 | 123 |
