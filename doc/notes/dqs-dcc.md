# Duty-cycle corrector of the slicer clocks

The last DQS buffer carries a 4-bit duty-cycle corrector, `dcc[3:0]`. The rising clocks start on
the falling edges of the buffer's split outputs, `in_b` for `clk_r` and `in_t` for `clk_f`, so a
load on one of them delays only its own clock. Code 8 loads neither. Codes 9 to 15 switch 1 to 7
units onto `in_b` (`clk_r` later), codes 7 to 0 switch 1 to 8 units onto `in_t` (`clk_f` later),
so each step up moves `clk_f` earlier against `clk_r` by one unit and the trained codes near the
centre cost the least.

A unit is a cmim whose lower plate a PMOS holds at VDD while the unit is on. An unselected plate
follows the split output down and only reverse-biases the switch's drain, so the unit leaves a
fraction of a femtofarad on the split output. Two other forms cost more insertion delay at code 8
(16 static buffer copies, ss, `build/runs/dcc1_ss`, `dcc3_ss`, `dcc4_ss` against
`dcc0_ss`): NMOS gate loads whose channel the code switches added
36 ps, because an unswitched gate still carries its depletion charge, and a PMOS switch on the
top plate added 16 ps of drain junction. The lower-plate form adds 7 ps at ss.

## Step against range

The step follows the corner like every gate delay, and the cmim adds its own corner on top (wcs
at ss, bcs at ff), so the ss step is about 2.4 times the ff step. With 16 codes a step of at most
10 ps at ss leaves about 30 ps of range at ff, and a range of 60 ps at ff needs steps of about
20 ps at ss. The units are sized between the two. The steps grow towards the ends of the range,
because a slower split output also slows the driver behind it.

| Figure (`python3 -m kabdq.blocks.dqs_path --decks dcc`, schematic) | tt | ss | ff |
|---|---|---|---|
| clk_f less clk_r, code 15 against code 8 (ps) | -47.1 | -74.5 | -33.4 |
| clk_f less clk_r, code 0 against code 8 (ps) | +59.0 | +92.3 | +38.9 |
| step, smallest to largest (ps) | 4.3 to 8.8 | 6.6 to 14.3 | 3.3 to 6.0 |
| reversals | 0 | 0 | 0 |
| clk_f less clk_r less one UI at code 8 (ps) | -3.6 | -2.5 | -1.2 |

The runs are in `build/final2/<corner>_cases` (commit of this note). The range of 60 ps each way
is met at ss and missed at tt (47 ps up, 59 ps down) and at ff, and the 10 ps step is exceeded at
ss. Meeting both needs a fifth bit or a unit whose delay does not follow the corner.
