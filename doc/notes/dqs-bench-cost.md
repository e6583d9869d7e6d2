# DQS path bench cost

The DQS path benches are bound by device evaluation. A path copy with its slicer clock loads holds
about 1100 transistors (858 of them in the delay line), and ngspice evaluates every one at every
Newton iteration, whether it switches or not. In a static deck of codes 31 and 32 at ss, matrix
load took 58 of the 71 s of the transient, over 2339 iterations and 621 timepoints. The cost of a
deck is therefore about its copies times its timepoints, and only running decks side by side or
simulating less can shorten a bench.

Decks that share no results now run side by side, at most three at once (`DECK_WORKERS`). In
`blocks` the code sweep comes first, because the ring and the static groups take their lengths
from its line delays, and those then run together. In `cases` every deck is independent and they
start longest first. This cuts wall time and leaves CPU time as it was. Every deck but the DQ Vref
deck is unchanged to the character, so every `blocks` figure and every other `cases` figure is
the same to the last digit. The DQ Vref deck now runs two DQS cycles instead of four, because
`dqs_vref_skew_ps` is a mean over the cycles of a periodic run and stays far below a picosecond
either way.

| Run (DQS path only, schematic, ss) | CPU before (s) | CPU after (s) | Wall before (s) | Wall after (s) |
|---|---|---|---|---|
| `blocks`, two deck workers | 1083 | 1058 | 1193 | 989 |
| `cases`, one deck worker | 643 | 589 | 718 | 696 |
| DQ Vref deck alone, tt | 199 | 119 | | |
| DQ Vref deck alone, ff | 215 | 130 | | |

CPU seconds are from `/usr/bin/time` over the whole bench command. The shorter DQ Vref deck moved
`dqs_vref_skew_ps` from 0.0064 to 0.0049 ps at ss, 0.0007 to 0.0008 ps at tt and 0.00017 to
0.00018 ps at ff.

The step control stays at `trtol=1` with the default trapezoidal method, the cheapest setting
that holds the crossings. On the same static deck at ss the gear method took 99 CPU s against 76 s
with more rejected points (244 against 173), and a 10 ps step limit in place of `trtol=1` took
87 s against 40 s for the power-up and clear of two copies.
