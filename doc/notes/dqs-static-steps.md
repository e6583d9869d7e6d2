# DQS delay steps on static codes

The `blocks` bench builds the delay of every code from direct runs of codes 0 to 11, 64 and 127 in
one transient, changing the code between DQS edges, and from the stage arrival times of the
code-127 traversal. A code change launches a settling wave through the newly enabled stages, so a
direct code can carry part of it into its delay and inflate a step. `make dqs-static` therefore
also simulates the codes on both sides of stage boundaries 0, 1, 2, 7, 15, 23 and 30 (4k+3 and
4k+4, 14 codes) held static, one copy of the DQS path each, all fed from one pad and run in three
transients grouped by length. It prints `dqs_static_step_ps` and `dqs_static_reversals` beside the
sweep's figures.

| Boundary step at ss (ps, mean of both DQS edges) | 3-4 | 7-8 | 11-12 | 31-32 | 63-64 | 95-96 | 123-124 |
|---|---|---|---|---|---|---|---|
| static copies | 10.3 | 15.1 | 16.4 | 15.8 | 15.9 | 14.6 | 14.5 |

The largest static step on either edge is 20.7 ps at ss with no reversal (static run, schematic).
The direct run read 24.7 ps (rising edge) from code 3 to 4 and 34.2 ps from code 8 to 9, and the
assembled table reuses the 8 to 9 step for every coarse step. Codes 8 and 9 held static give
24.9 ps (rising) and 25.5 ps (falling) at ss. Three attempts went into the direct step:

1. The first static run let `ring_en` clear the gates with the line already at its code, and at
   codes 123 and 124 the edges launched then were taken as clock edges (1.83 and 1.72 ns at ss
   against about 3.35 ns). Each group now waits one line delay after the clear.
2. Giving the fine-code changes 800 ps instead of 300 ps to settle left the direct step at
   34.5 ps at ss.
3. Waiting twice the estimated line delay after each coarse change (7 to 8 is one) brought the
   assembled step to 26.3 ps at ss with no reversal and the range unchanged at 2.84 ns (sweep
   deck, schematic). The direct run now waits that long.

The static copies cost about ten CPU minutes a corner. At ss the three static transients took
about 590 CPU s and the direct sweep 183 CPU s, and running them side by side saves wall time but
no CPU (see the note on DQS path bench cost). Because `blocks` runs at three corners and twice
more under the faults, the static copies run outside CI as `make dqs-static CORNER=ss`, and
`blocks` prints the assembled step. At ss that is the larger of the two, 26.3 ps against 20.7 ps
static. The pending list carries this as `dqs_static_steps`.
