# DQS insertion delay

At delay code 0 a DQS edge crosses the receiver, the read gate's path gate (an OAI22), the turn
and return NANDs of line stage 0 and the two stages of the slicer clock buffer. The lane needs
this pad-to-clock delay (`dqs_insertion_ps`, pad crossing Vref to `clk_r` on a rising DQS edge
and to `clk_f` on a falling one) below half a UI, 390 ps, at every corner, or the strobe at code 0
already lies past the centre of bit 0. The stretch row asks for 300 ps.

## Cause

Every stage of the path was slow, and the two largest shares could not simply be sped up. The
receiver blended two mirror stages on its output node, one of them through an extra inverter, so
its output waited for the slower path. Stage 0 of the line cannot be made much faster than
stage 1, because codes 0 to 3 turn in stage 0 and code 4 turns in stage 1, so whatever stage 0
gains lands on the step from code 3 to 4.

## Fix

The path was sized again as one, keeping the step rows and the duty-cycle rows.

| Block (NMOS/PMOS widths, um) | Before | Now |
|---|---|---|
| `dqs_rx` gain stages | two mirror stages blended, one through an inverter | one mirror stage and one inverter (2.6/5.7) |
| `dqs_gate` path gate, ring PMOS pair | twice the NMOS | as wide as the NMOS |
| `delay_line` stage 0 turn NAND | 1.45/1.5 | 2.0/2.05 |
| `delay_line` stage 0 return NAND | 4.2 and 5.2/4.8 | 5.5 and 6.8/6.2 |
| `delay_line` fine load | 2.8 um caps, 1.5/3 and 3/6 switches | 3.5 um caps, 1.95/3.9 and 3.9/7.8 switches |
| `dqs_buf` split inverter, pass gate, drivers | 1.8/3.6, 1.2/2.4, 5/10 | 2.7/5.4, 1.8/3.6, 6/12 |
| `dqs_ref` | 72.7 % of VDD | 75.8 % of VDD (note on the DQS receiver reference) |

The buffer also carries the duty-cycle corrector (note on the corrector), which adds 7 ps at ss
at code 8, and the receiver's bias line now holds 24 fF, without which the read-gate deck stopped
on a time step at ss. The delay split below is taken from the saved nodes of the `dqs_path` sweep deck at
code 0 (80 ps pad edges, schematic, ps from the pad crossing, rising and falling DQS edge).

| Segment at ss | Before, rise | Before, fall | Now, rise | Now, fall |
|---|---|---|---|---|
| pad to receiver output | 145.6 | 157.9 | 135.5 | 123.7 |
| path gate | 63.8 | 74.1 | 57.4 | 71.6 |
| turn and return NAND of stage 0 | 188.4 | 173.8 | 177.6 | 170.7 |
| clock buffer | 149.9 | 147.3 | 135.8 | 131.0 |
| total | 547.8 | 553.0 | 506.2 | 497.0 |

Before is commit bcbb246 (`build/runs/base_ss`), now is commit 97a9426
(`python3 -m kabdq.blocks.dqs_path --decks sweep --corner ss --dir build/final2/ss_sweep`), whose
receiver bias line held 0.1 pF instead of the 24 fF of the commit of this note. The sweep was not
run again for that change, which moved the receiver's duty-cycle case by up to 4 ps.

| Figure (`dqs_path` sweep deck, schematic) | tt before | tt now | ss before | ss now | ff before | ff now | Limit |
|---|---|---|---|---|---|---|---|
| `dqs_insertion_ps` | 406.4 | 377.8 | 553.0 | 506.2 | 315.9 | 299.7 | 390, stretch 300 |
| `dqs_step_ps` | 17.8 | 22.6 | 26.3 | 29.3 | 19.2 | 18.6 | 30 at ss |
| `dqs_range_ns` | 2.03 | 2.05 | 2.84 | 2.86 | 1.49 | 1.50 | 1.0 at ff |
| `dqs_reversals` | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `dqs_line_dcd_ps` | 26.6 | 22.1 | 38.0 | 30.6 | 29.8 | 26.2 | |

A turn NAND of 2.2/2.25 in stage 0 gave 495 ps at ss but a step of 35.8 ps from code 3 to 4, and a
path gate with its DQS PMOS pair at 5 times the NMOS balanced the channel's edges better but put
55 ps of duty-cycle distortion on the line table. Other receivers were slower: a mirror stage
followed by two inverters added 45 ps, and a tail half again as wide gained 2 to 5 ps, because at
ss the tail runs below saturation and carried 400 uA instead of 600 uA.

The 390 ps the lane needs is now met at tt and ff but not at ss, and the 300 ps stretch row only at
ff, by 0.3 ps. Reaching them at every corner needs faster stages along the whole line, so that
stage 0 can follow without a larger boundary step, and a receiver whose speed does not rest on its
tail current.
