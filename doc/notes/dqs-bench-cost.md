# DQS path bench cost

The DQS path benches are bound by device evaluation. A path copy with its slicer clock loads
holds about 1100 transistors (858 of them in the delay line), and ngspice evaluates every one at
every Newton iteration, whether it switches or not. In a static deck of codes 31 and 32 at ss,
matrix load took 58 of the 71 s of the transient, over 2339 iterations and 621 timepoints
(173 of them rejected). The cost of a deck is therefore about its copies times its timepoints,
and the static decks spend close to half their timepoints before the first DQS edge, on the
supply ramp, ring mode and the clear wave that must leave the line (212 of 447 accepted points
in that deck).

## What changed

Decks that share no results now run side by side, at most three at once (`DECK_WORKERS`). In
the `blocks` run the sweep comes first, because the ring and the three static groups take their
lengths from its line delays, and those four then run together. In `cases` all five decks are
independent and start longest first. This leaves the CPU time as it was and cuts the wall time.
Every deck other than the DQ Vref deck is unchanged to the character, so their figures are
exactly those of the runs before.

The DQ Vref deck now runs two DQS cycles instead of four. `dqs_vref_skew_ps` is a mean over the
cycles of a periodic run and stays far below a picosecond either way.

## Results at ss

CPU seconds from `/usr/bin/time` over the whole bench command, schematic, on a machine loaded
to 7 to 10 on 8 cores, so every figure here runs slow against an idle machine. Runs are in
build/dqscost (`before_*` and `after_*`). The measuring runs used fewer deck workers than the
bench default of three to stay within our share of the machine (two for `blocks`, one for
`cases`).

| Bench | Workers | CPU before (s) | CPU after (s) | Wall before (s) | Wall after (s) |
|---|---|---|---|---|---|
| blocks, dqs_path only | 2 | 1083 | 1058 | 1193 | 989 |
| cases, dqs_path only | 1 | 643 | 589 | 718 | 696 |

The decks of the run before, timed from their deck and log files, show where the time goes.

| Deck | Bench | Wall (s) |
|---|---|---|
| dqs_sweep | blocks | 216 |
| dqs_static0, 1, 2 | blocks | 286, 251, 316 |
| dqs_ring | blocks | 123 |
| dqs_code0 | cases | 317 |
| dqs_vref | cases | 196 (126 after) |
| dqs_skew, dqs_gate, dqs_rx | cases | 151, 41, 13 |

Every `blocks` figure after is the same to the last digit as before, and so is every `cases`
figure except the one below.

| Figure | Corner | Before | After |
|---|---|---|---|
| dqs_vref_skew_ps | ss | 0.0064 | 0.0049 |
| dqs_vref_skew_ps | tt | 0.0007 | 0.0008 |
| dqs_vref_skew_ps | ff | 0.00017 | 0.00018 |

The DQ Vref deck alone took 199 CPU s before and 119 s after at tt, and 215 and 130 s at ff.
At tt the whole `cases` bench after the change took 562 CPU s (one worker, 668 s of wall
time), with `code0_early_ps` at 74.9 ps.

## Step control

`trtol=1` with default step control is the cheapest setting we found that holds the crossings.
On the same static deck at ss (codes 31 and 32), the gear method with `trtol=1` took 99 CPU s
against 76 s for the trapezoidal default, with more rejected points (244 against 173). A 10 ps
step limit in place of `trtol=1` took 87 s against 40 s for the power-up and clear of two copies.

## What is left

The `blocks` run of the DQS path stays near 18 CPU minutes at ss on this machine and `cases`
near 10, far above the 3 and 4 CPU minutes they should take. The static boundary copies are most
of it (about 61 s of CPU a copy at ss), and a bench-side change cannot take much more off without
changing what is simulated. The candidates are a static deck that starts from an operating point
with the gate already cleared (about half of its timepoints go to the start), a bench copy of
only the stages up to the turn for the short boundary codes, and boundary copies that are run
once a corner for characterization and kept out of the per-corner `blocks` run.
