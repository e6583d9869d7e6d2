# DQS insertion delay

At delay code 0 a DQS edge crosses the receiver, the read gate's path gate (an OAI22), the turn
and return NANDs of line stage 0 and the two stages of the slicer clock buffer. The lane needs
this pad-to-clock delay (`dqs_insertion_ps`, pad crossing Vref to `clk_r` on a rising DQS edge
and to `clk_f` on a falling one) below half a UI, 390 ps, at every corner, or the strobe at code 0
already lies past the centre of bit 0. The stretch row asks for 300 ps. The path now meets 390 ps
at ff only, and at tt and ss the lane's code rule picks code 0.

## Cause

The path measured 619 ps at ss and 464 ps at tt, spread over every stage (`dqs_path` sweep deck,
codes 0 and 1, schematic, with the slicer and deserialiser clock loads, ps from the pad crossing).
A fan-out-of-4 inverter takes 37 ps at ss.

| Segment | ss rise | ss fall | tt rise | tt fall |
|---|---|---|---|---|
| pad to receiver output | 178 | 189 | 148 | 157 |
| path gate | 67 | 76 | 49 | 55 |
| turn and return NAND of stage 0 | 187 | 162 | 134 | 116 |
| clock buffer | 188 | 179 | 133 | 126 |
| total | 619 | 605 | 464 | 453 |

The receiver's mirror stages switch fully only once the first pair has built up 0.2 to 0.3 V of
difference, and the blend inverters wait on that slope. The turn NAND of every stage is nearly
minimum size (1.1 um NMOS in a stack) and drives the 6 to 7 um return input. The return NAND of
stage 0 drives the fine load switches and the buffer, and the buffer drivers (4 um PMOS) drive
about 50 fF each. Stage 0 cannot simply be made faster than the others, because codes 0 to 3 turn
in stage 0 and code 4 turns in stage 1, so whatever stage 0 gains over stage 1 adds to the step
from code 3 to 4. Only what speeds every code alike comes free.

## Fix

| Block (NMOS/PMOS widths) | Before | Now |
|---|---|---|
| `dqs_rx` mirror stages, input pair and mirror | 8 and 12 um | 4 and 6 um, same 400 uA |
| `dqs_rx` blend inverters | 0.8/1.6 um | 0.8/1.9 um |
| `dqs_gate` path gate PMOS pair | 3 times the NMOS | 3.5 times the NMOS |
| `delay_line` stage 0 return NAND | 2.8 and 3.5/3.2 um | 4.2 and 5.2/4.8 um |
| `delay_line` stage 0 turn NAND | 1.1/1.23 um | 1.45/1.5 um |
| `delay_line` fine load | 2.1 um unit caps, 1/2 and 2/4 um switches | 2.8 um unit caps, 1.5/3 and 3/6 um switches |
| `dqs_buf` split inverter, pass gate | 0.9/1.8, 0.75/1.5 um | 1.8/3.6, 1.2/2.4 um |
| `dqs_buf` drivers | 2/4 um | 5/10 um |

The path gate, the stage 0 turn NAND and the blend PMOS were set last to bring the rising and
falling edges to the same delay. Doubling every turn NAND instead gave 551 ps at ss but raised the
coarse steps to 35 ps and the buffer skew to 13.6 ps. Receiver variants (more tail current, wider
or shifted blend inverters, a second pair, a cross-coupled pair) gained at most about 20 ps and
most pushed the duty-cycle distortion past 25 ps.

| Figure (`dqs_path` bench, schematic) | tt | ss | ff | Limit |
|---|---|---|---|---|
| `dqs_insertion_ps` (blocks) | 420.1 | 567.2 | 326.4 | 390, stretch 300 |
| `dqs_step_ps` (blocks) | 18.6 | 29.1 | 19.2 | 30 at ss |
| `dqs_range_ns` (blocks) | 2.03 | 2.85 | 1.49 | 1.0 at ff |
| `dqs_delay_code_rule` (blocks) | 0 | 0 | 6 | |
| `dqs_rx_dcd_ps` (cases) | 11.0 | 16.3 | 4.9 | 25 |
| `dqs_buf_skew_ps` (cases) | 2.8 | 5.8 | 3.1 | 10 |

The receiver is now the largest share, about 165 ps at ss. Reaching 390 ps at every corner needs
a receiver of about 100 ps at ss and faster turn NANDs in every stage, which means retuning the
fine load and the stage balance of the whole line.

The buffer skew in `cases` comes from codes 0 to 7 and 127, which cover both return inputs of
stage 0 with every fine load and the longest code. Codes 0 to 3 alone are not enough, because the
skew with the same fine load is 2 to 4 ps larger when stage 0's return NAND is driven from
stage 1 (ss).
