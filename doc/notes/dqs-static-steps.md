# DQS delay steps on static codes

The `blocks` bench builds the delay of every code from direct runs of codes 0 to 11, 64 and 127 in
one transient, changing the code between DQS edges, and from the stage arrival times of the
code-127 traversal. A code change launches a settling wave through the newly enabled stages, so a
direct code can carry part of it into its delay and inflate a step. `make dqs-static` therefore
also simulates the codes on both sides of stage boundaries 0, 1, 2, 7, 15, 23 and 30 (4k+3 and
4k+4, 14 codes) held static, one copy of the DQS path each, all fed from one pad and run in three
transients grouped by length. It prints `dqs_static_step_ps` and `dqs_static_reversals` beside the
sweep's figures. The static copies time the first DQS cycle after the preamble. The `cases` bench
holds codes 20 to 23 and 88 to 95 the same way at ss and times them on the fourth cycle, once
clk_r has come back round to the read gate (`dqs_held_step_ps`, note on the gate's ring input).

| Boundary step at ss (ps, mean of both DQS edges) | 3-4 | 7-8 | 11-12 | 31-32 | 63-64 | 95-96 | 123-124 |
|---|---|---|---|---|---|---|---|
| static copies | 22.8 | 12.6 | 14.2 | 13.7 | 13.0 | 12.6 | 13.9 |

The largest static step on either edge is 29.2 ps at ss, on the rising edge from code 3 to 4,
with no reversal, and the assembled step is 29.2 ps with the range at 2.86 ns
(`python3 -m kabdq.blocks.dqs_path --static --corner ss` on the circuits of commit 2d2d01e,
schematic). Code 3
turns in stage 0 and code 4 in stage 1, so that boundary carries what stage 0 gains on the rest of
the path (note on DQS insertion).

The assembled step once read far more than the static one. Three attempts went into the direct
step, each at ss on the circuits of its day:

1. The first static run let `ring_en` clear the gates with the line already at its code, and at
   codes 123 and 124 the edges launched then were taken as clock edges (1.83 and 1.72 ns at ss
   against about 3.35 ns). Each group now waits one line delay after the clear.
2. Giving the fine-code changes 800 ps instead of 300 ps to settle left the direct step at
   34.5 ps, from code 8 to 9, where codes 8 and 9 held static gave 24.9 and 25.5 ps.
3. Waiting twice the estimated line delay after each coarse change (7 to 8 is one) brought the
   assembled step to 26.3 ps with no reversal, against 20.7 ps static. The direct run now waits
   that long.

The static copies cost about ten CPU minutes a corner (485 CPU s at ss with the sweep, in the
run above), and running them side by side saves wall time but no CPU (see the note on DQS path
bench cost). Because `blocks` already takes twice its CPU share at every corner, the static
copies run outside CI as `make dqs-static CORNER=ss`, and `blocks` prints the assembled step. The
pending list carries this as `dqs_static_steps`.
