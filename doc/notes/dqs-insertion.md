# DQS insertion delay

At delay code 0 a DQS edge crosses the receiver, the read gate's path gate (an OAI22), the turn
and return NANDs of line stage 0 and the two stages of the slicer clock buffer. The lane needs
this pad-to-clock delay (`dqs_insertion_ps`, pad crossing Vref to `clk_r` on a rising DQS edge
and to `clk_f` on a falling one) below half a UI, 390 ps, at every corner, or the strobe at
code 0 already lies past the centre of bit 0. The specification's stretch row asks for 300 ps.
After the changes below the path meets 390 ps at ff only. At tt and ss it is still too slow, and
the lane's code rule then picks code 0.

## Where the time goes

Before this change the path measured 619 ps at ss and 464 ps at tt, and the time was spread over
every stage. The split below is from a code-0 deck of the whole path with the slicer and
deserialiser clock loads (`dqs_path` sweep deck, codes 0 and 1, schematic), in ps from the pad
crossing.

| Segment | ss rise | ss fall | tt rise | tt fall |
|---|---|---|---|---|
| pad to receiver output | 178 | 189 | 148 | 157 |
| path gate | 67 | 76 | 49 | 55 |
| turn and return NAND of stage 0 | 187 | 162 | 134 | 116 |
| clock buffer | 188 | 179 | 133 | 126 |
| total | 619 | 605 | 464 | 453 |

For scale, a fan-out-of-4 inverter in this kit takes 37 ps at ss. We found four causes:

- The receiver's mirror stages switch fully only once the first pair has built up 0.2 to 0.3 V
  of difference, so their outputs slew slowly and cross half supply 75 to 115 ps after the pad.
  The blend inverters behind them wait on that slope and add another 90 to 100 ps.
- The turn NAND of every stage is nearly minimum size (1.1 um NMOS in a stack) and drives the
  6 to 7 um return input, so it alone takes 80 to 90 ps at ss.
- The return NAND of stage 0 drives the fine load switches, the buffer input and, through the
  buffer's pass gate, the `clk_f` driver.
- The buffer drivers (4 um PMOS) drive about 50 fF each, so the last stage takes 105 to 120 ps.

The step from code 3 to code 4 limits what stage 0 can gain. Codes 0 to 3 turn in stage 0, while
code 4 passes the forward NAND of stage 0 and turns in stage 1, so any speed that stage 0's turn
and return NANDs gain over stage 1 adds whole to that step. Only what speeds every code alike
comes free: the load on the line output, the buffer, the path gate and the receiver.

## Changes

Sizes are NMOS/PMOS widths.

| Block | Before | Now |
|---|---|---|
| `dqs_rx` mirror stages, input pair and mirror | 8 and 12 um | 4 and 6 um, same 400 uA |
| `dqs_rx` blend inverters | 0.8/1.6 um | 0.8/1.9 um |
| `dqs_gate` path gate PMOS pair | 3 times the NMOS | 3.5 times the NMOS |
| `delay_line` stage 0 return NAND | 2.8 and 3.5/3.2 um | 4.2 and 5.2/4.8 um |
| `delay_line` stage 0 turn NAND | 1.1/1.23 um | 1.45/1.5 um |
| `delay_line` fine load | 2.1 um unit caps, 1/2 and 2/4 um switches | 2.8 um unit caps, 1.5/3 and 3/6 um switches |
| `dqs_buf` split inverter, pass gate | 0.9/1.8, 0.75/1.5 um | 1.8/3.6, 1.2/2.4 um |
| `dqs_buf` drivers | 2/4 um | 5/10 um |

The receiver draws the same current as before, about 2 mA with the bench's 50 uA reference. The
path gate, the stage 0 turn NAND and the blend PMOS were set last to bring the rising and falling
DQS edges to the same delay, since the insertion is the slower of the two.

## Results

| Figure (`dqs_path` bench, schematic) | tt | ss | ff | Limit |
|---|---|---|---|---|
| `dqs_insertion_ps` (blocks) | 420.1 | 567.2 | 326.4 | 390, stretch 300 |
| `dqs_path_dcd_ps` (blocks) | 0.1 | 0.5 | 1.2 | |
| `dqs_range_ns` (blocks) | 2.03 | 2.85 | 1.49 | 1.0 at ff |
| `dqs_step_ps` (blocks) | 18.6 | 29.1 | 19.2 | 30 at ss |
| `dqs_reversals` (blocks) | 0 | 0 | 0 | 0 |
| `ring_divide_ratio` (blocks) | 16 | 16 | 16 | |
| `dqs_delay_code_rule` (blocks) | 0 | 0 | 6 | |
| `dqs_rx_dcd_ps` (cases) | 11.0 | 16.3 | 4.9 | 25 |
| `dqs_buf_skew_ps` (cases) | 2.8 | 5.8 | 3.1 | 10 |
| `gate_arm_errors`, `gate_gapped_errors` (cases) | 0, 0 | 0, 0 | 0, 0 | 0 |

The ss step of 29.1 ps is the rising-edge fine step from code 8 to 9, which the code table
reuses for every coarse step above it, so the margin is thin. On the rising edge the direct steps
around codes 4 and 8 are uneven (25.9 and 9.4 ps, 17.0 and 29.1 ps), while the falling edge
gives 24 to 26 ps fine steps throughout. The sweep changes the coarse code just before codes 4
and 8, so part of this may be settling, but we have not separated it.

## Attempts

1. Stage 0 return NAND 1.5 times wider with the fine load scaled to it, and the buffer as kept:
   448 ps at tt, 595 ps at ss and 350 ps at ff (`dqs_path` bench, schematic), every row met. A
   wider stage 0 turn NAND on top raised the step from code 3 to 4 to 36 ps at ss (sweep deck,
   codes 0 to 9).
2. Every turn NAND doubled, stage 0 matched to it with a stronger return PMOS, and the receiver
   as kept: 409 ps at tt, 551 ps at ss and 316 ps at ff (`dqs_path` bench, schematic), but three
   rows broke at ss. The doubled turn NANDs load the forward chain, so a stage took about 95 ps
   and the steps at coarse boundaries reached 35 ps (`dqs_step_ps`). The buffer skew over the
   direct codes rose to 13.6 ps, and ring mode counted 18 clock edges per output period instead
   of 16. We went back to the line of attempt 1.
3. Attempt 1 with the new receiver: 433 ps at tt, 585 ps at ss and 335 ps at ff (`dqs_path`
   bench, schematic), every row met, with the rising edge 23 to 31 ps slower than the falling
   one. Balancing the two edges gave the figures above.

Receiver variants were compared in the receiver's duty-cycle deck at ss: more tail current in the
mirror stages, wider blend inverters, blend inverters with a raised switching point, a second
resistor-loaded pair in front of the mirror stages, half the first-stage load resistance at twice
the current, a cross-coupled pair on the mirror outputs, and a pseudo-differential output pair in
place of the blend. None gained more than about 20 ps, and most pushed the duty-cycle distortion
past 25 ps. A ring input of half width on the path gate, which lightens both slicer clocks,
gained 7 ps at tt but slowed ring mode until the ring no longer fit the bench's windows at ss.

The receiver is now the largest share, about 165 ps at ss and 134 ps at tt, followed by stage 0
of the line. Reaching 390 ps at every corner needs a receiver of about 100 ps at ss and faster
turn NANDs in every stage, and the latter means retuning the fine load and the stage balance of
the whole line.

## Bench split

The `blocks` bench (`run`) now holds the code sweep, the insertion, the lane's code rule and
ring mode, 5 to 5.5 CPU minutes a corner. The `cases` bench (`cases`) holds the receiver's
duty-cycle runs at Vref 0.80 and 0.95 V, the read-gate cases and the buffer skew. The skew
comes from a short sweep of codes 0 to 7 and 127, which covers both return inputs of stage 0 with
every fine load and the longest code. Codes 0 to 3 alone are not enough, because the skew with
the same fine load is 2 to 4 ps larger when stage 0's return NAND is driven from stage 1 (ss).
The `blocks` bench still prints its own `dqs_buf_skew_ps` over all direct codes. The `cases`
bench takes 3 to 3.5 CPU minutes a corner.
