# DQS step through the read gate's ring input

## Failure

With each delay code held from power-up and timed on the fourth cycle of a one-word read burst,
the step on clk_f reached 33.5 ps from code 88 to 89 and 31.8 ps from code 20 to 21 at ss,
against the specification's 30 ps. clk_r stayed at 27.1 ps or less. The `blocks` bench and
`make dqs-static` had both passed, because `blocks` builds most codes from the fine steps of
codes 8 to 11 and the static copies time only the first cycle after the preamble, before any
clk_r edge has come back round to the gate.

## Cause

The path gate of `dqs_gate` (an OAI22) took clk_r on its ring input. With `ring_en` low, that
input's NMOS sits in parallel with the always-on foot that carries the falling strobe, so the
strobe fell through the gate faster while clk_r was high. Where clk_r's rise moves past the
moment the falling strobe crosses the gate, about 20 ps is added to the fall path over two or
three codes, on top of fine steps of 25 to 28 ps.

## Fix

A pass gate on `ring_en` (NMOS 1.2 um, PMOS 2.4 um) joins `ring_in` to the path gate's ring
input only in ring mode, and a 0.3 um PMOS holds that input high otherwise, so both feet pull the
strobe down whatever clk_r does. The OAI22 itself is unchanged. The pass gate presents 2.1 fF to
clk_r while it is off, against 5.4 fF for the old input, so clk_r is 3.3 fF lighter.

clk_f's matching load then had to be chosen again. The old 13 fF left clk_f 3.1 fF heavier than
clk_r, not equal as its comment said, because it counted 8.5 fF for the old input. Equal loads
(6.6 fF) moved the trained DCC code one code lower at ss and two at ff, and the lane's clk_f
ended 0.109 UI past its eye centre at ss, against the 0.1 UI row. The DCC is trained on the
model, whose tables read the strobe's distortion 12 to 19 ps lower than the lane does, so the
code it lands on is sensitive to a few ps. Keeping the old 3.1 fF difference (9.7 fF) gives the
most even strobe of the three loads tried:

| clk_f load (lane bench, schematic) | tt | ss | ff |
|---|---|---|---|
| 6.6 fF: strobe distortion (ps), DCC code, clk_f against its eye (UI) | 8.1, 6, +0.017 | 21.5, 4, +0.109 | 24.4, 8, +0.024 |
| 9.7 fF (now) | 9.4, 6, +0.018 | 12.2, 5, +0.094 | 9.3, 10, +0.006 |
| 13 fF | | 14.5, 5, +0.097 | 16.4, 9, +0.004 |

The 6.6 fF row is the CI run at 8bb38f5, the others `python3 -m kabdq.bench lane --corner NAME`
on worktrees of 8bb38f5 with that load, the 9.7 fF one equal to commit 2d2d01e.

Two other gates were tried first and left out:

1. An enable NMOS in series with the ring NMOS, next to the shared node, the foot doubled, and
   the ring PMOS pair swapped so that its enable sat at the output. The held step came to
   27.0 ps, but the ring's half period at code 0 rose from 499 to 553 ps at ss, because the
   ring's pull-up then started from a discharged middle node and its pull-down had three devices.
2. The ring NMOS pair hung from the output behind an enable, with the PMOS pair as it was. The
   ring's pull-down was back to two devices, but with clk_r low the ring PMOS still joined its
   middle node to the output, and the falling strobe took 74.4 against 81.7 ps through the gate
   at ss (ring input high and low, a deck of the gate alone like the one below, not kept).

The pass gate adds 24 to 33 ps to each ring edge at ss, so the ring's half period at code 0 is
533 ps against 499 ps, while its ps per code is unchanged. A pass gate twice as wide gained 7 ps
and presented 4.2 fF.

## Figures

The gate against its ring input is `python3 -m kabdq.blocks.dqs_path --decks ring_input`: two
gates open on one strobe, one with its ring input held high and one low, each driving stage 0 of
a line, and a third gate whose ring input takes a full swing while it is closed. Before is this
deck on the circuits of d7da003, now is commit 8bb38f5, whose gate is that of 2d2d01e.

| Gate delay, ring input high / low (ps, schematic) | tt before | tt now | ss before | ss now | ff before | ff now |
|---|---|---|---|---|---|---|
| rising DQS | 40.7 / 41.2 | 40.6 / 40.6 | 57.7 / 58.4 | 57.6 / 57.6 | 28.8 / 29.4 | 28.8 / 28.8 |
| falling DQS | 51.1 / 66.1 | 51.8 / 51.8 | 71.5 / 92.0 | 72.4 / 72.4 | 37.2 / 49.0 | 37.7 / 37.7 |
| load on clk_r (fF) | 5.47 | 2.12 | 5.25 | 2.17 | 5.74 | 2.09 |

| Figure at ss (schematic) | Before | Now | Deck |
|---|---|---|---|
| `dqs_held_step_ps` (clk_r, clk_f) | 27.1, 33.5 | 27.0, 26.8 | `held` |
| `code0_early_ps` | -20.5 | -13.5 | `code0` |
| `code0_early_ps` at ss_hot_bcs | -38.6 | -31.6 | `python3 -m kabdq.crossed` |
| `dqs_insertion_ps` | 505.8 | 498.6 | `sweep` |
| `dqs_step_ps`, assembled | 28.7 | 29.2 | `sweep` |
| `dqs_static_step_ps` | 28.6 | 29.2 | `make dqs-static` |
| `dqs_line_dcd_ps` | 30.8 | 13.6 | `sweep` |
| `ring_code0_ps` | 498.9 | 532.5 | `ring` |
| `ring_ps_per_code` | 22.63 | 22.62 | `ring` |

Before is commit 305fbdc (its circuits are those of d7da003), now is a worktree of 8bb38f5 with
clk_f's load at 9.7 fF, the circuits of commit 2d2d01e. Every deck but the crossed one is
`python3 -m kabdq.blocks.dqs_path --decks NAME --corner ss` (`--static` for `make dqs-static`).
The step from code 3 to 4 on the rising edge grew, and it is the largest static step at ss; this
was not traced further. The `dcc` deck has no gate and no path load, so the DCC figures do not
change.

The read-gate deck stopped on a timestep too small at ff in the CI run at 8bb38f5, in a quiet
stretch after a read, while the same deck with a 0.6 um hold device, a pass gate of single
fingers or the old gate ran through. It now integrates with Gear, and its errors stay 0 at tt, ss,
ff and the six crossed corners.
