# Even strobe at the slicers

The strobe reaches the slicers uneven, because the receiver's fixed reference does not sit at the
strobe's own midpoint after the channel. The duty-cycle corrector (DCC) in `dqs_buf` takes a
4-bit code. Above code 8 it loads the split output that drives clk_r, and below code 8 the one
that drives clk_f. The logic trains the code on the model, and the lane drives it into the
`dqs_path` pins.

## Tables

Three tables carry the strobe into the model, all measured at the corner's temperature and
repeated in every row:

| Table | Meaning | Deck |
|---|---|---|
| `rx_dcd_ps` | clk_f less clk_r less one UI at delay code 0 and DCC code 8, mean over DQS cycles 4 to 7 of a read | `dqs_strobe`: bench DRAM (34 ohm, 80 ps edges), channel, 40 ohm termination, pad, the whole `dqs_path` and the slicer clock loads |
| `dcc_ps` | change of clk_f less clk_r against code 8, per code | `dcc_codes`: one `dqs_buf` a code, each held static, fed through a copy of the line's stage-0 return gate |
| `dcc_rise_ps` | change of clk_r against code 8, per code | the same run |

The DQS lag through the channel does not settle at once. On the path before its resizing, at tt
it runs 37.6, 53.6, 64.0 and
66.7 ps over the first four cycles after the preamble and then stays within 1 ps of 49.5 ps, once
the line's reflection has returned (cycles 4 to 9: 50.0, 50.0, 49.7, 49.3, 49.1, 49.2 ps). The
lane's figure is the mean over its burst of 32 cycles, which the settled cycles dominate, so the
table takes the mean of cycles 4 to 7.

A first version changed the DCC code once a cycle inside the channel run. Its table was not
smooth: code 0 gave +115 ps against +55 ps at code 1 and steps of 1 to 15 ps elsewhere (tt,
`build/dev/strobe_tt`), because the DCC's switched capacitors carry charge from one code to the
next. With one static buffer a code the steps are even.

With the strobe path as resized (receiver reference at 75.8 % of VDD, buffer at 1.5 times) the
tables come to:

| Corner | `rx_dcd_ps` | `dcc_ps` at codes 0, 15 | `dcc_rise_ps` at codes 0, 15 | deck CPU s (strobe, codes) |
|---|---|---|---|---|
| tt | -18.7 | +54.1, -50.6 | +18.3, +51.2 | 190, 18 |
| ss | -35.7 | +79.1, -79.0 | +22.9, +79.1 | 164, 16 |
| ff | +3.0 | +35.2, -35.3 | +12.8, +36.0 | 188, 21 |

The tt and ff figures are the two decks run alone (`build/dev/strobe_tt`, `dcc_tt`,
`strobe_ff`, `dcc_ff`), the ss figures the lane bench's own tables (`signoff sim
signoff/lane.toml lane --corner ss`, run folder `build/signoff/lane.sim.lane/spec/lane/ss`),
all schematic. The CPU seconds were taken with the machine fully loaded. The steps run 4.0 to
5.9 ps a code at ff, 5.4 to 8.7 at tt and 8.4 to 13.4 at ss.

Before the resizing, with the reference at 72.7 %, the strobe came 49.5, 55.7 and 45.7 ps late
at tt, ss and ff, and at ff the DCC reached only -35.4 ps at code 15. There the training ended on
code 15 with a timeout (the ss tables with the ff strobe and DCC tables put in,
`build/dev/ss_with_ff_dcc.txt`), which the lane's training on the model refuses.

## Model

The fall slicer's clock is clk_r plus one UI plus `rx_dcd_ps` plus `dcc_ps` at the driven code,
and clk_r itself moves by `dcc_rise_ps`. The DCC moves clk_r by as much as it moves clk_f less
clk_r above code 8, so a model without `dcc_rise_ps` would have trained the delay code 50 to
90 ps early for the lane. The ring loop closes through clk_r, so the model's ring period grows by
twice `dcc_rise_ps`, and the logic runs its ring steps at code 8. The timing margin counts the
residual `rx_dcd_ps` plus `dcc_ps` at the full bin's trained code.

## Training

The DCC step runs after the read gate and before the eye, so the eye is centred on the evened
strobe. Each slicer's bits are judged on their own: every second bit of PRBS7 is PRBS7 again, so
`prbs7_slicer_check` checks the even and the odd places of the burst separately.

1. The delay line is swept from code 0 at the pass's Vref until both slicers no longer pass, which
   puts the later of the two clocks on its eye's right edge (the last passing code, confirmed by
   four reads).
2. At that delay, Vref is stepped up from the pass's code until both slicers fail. The highest
   code each slicer passes marks how far its clock lies from the edge. Near the edge the eye's
   upper boundary falls by about one Vref code in 2 ps, so this reads the two clocks' distance
   far finer than a delay step of up to 30 ps.
3. The DCC code at which the fall slicers' highest code stops being the lower one is found by
   bisection over codes 0 to 15 (four or five runs). Of the two adjacent codes at the end, the
   one whose highest codes differ less is taken.

The method holds whichever clock a code moves. The clock that stays put lies inside its eye at
the pass's Vref, so every run starts from a passing code. The resolution is one DCC step (4 to
13 ps over the corners) plus a Vref code (about 2 ps). A code passes only after two clean reads,
or four where the other slicer fails, because one burst can pass by luck near an edge. A bound
at either end of the range keeps that end's code and counts a timeout. When the edge lies beyond
the delay range (the half bin at some corners), the code copied from the other bin stands.

The code is stored per bin with started, converged, committed and timeout counts, a tag, the set
field `F_DCC` and read-back in `R_READBACK_DELAY`. A bin switch copies it, because the distortion
is a time set by the strobe's edges, not by the rate.

A first version held clk_r fixed and swept the DCC code for the fall slicer's edge alone. Once the
model carried `dcc_rise_ps`, it ended on code 15 without converging on every table, because above
code 8 the code moves clk_r and leaves clk_f. A second version counted each slicer's whole
passing Vref run from code 0. It converged, but in the half bin its boot pass reached the
scheduler's 20480-word limit and was cut off at word 20491 (logic bench case `boot_half`,
`tables_tt_measured.txt`). With runs upward from the pass's code the half bin's boot pass takes
15092 words and the full bin's 12171 (12.5k on the model at tt against 10k before the DCC). The
byte lane's boot training takes 75.6 us on `tables_tt_measured.txt`.

The bisection's bounds first summed in five bits. With every code short of the distortion the
upper two bounds, 16 and 17, wrapped to a middle of 0, the search started again from code 7,
and every pass ran into the pass limit (the ss tables with the ff DCC tables, 400096 words
without a commit). The sums are six bits wide now.

## Lane

The lane drives the trained code into the `dqs_path` pins and prints `read_strobe_dcd_ps`, the
mean over the 32 cycles of the read burst of clk_f less clk_r less one UI. The project's rows
hold it within 25 ps and `read_sample_offset_ui` and `read_fall_offset_ui` within 0.1 UI at
every corner.

On the resized path the logic trained DCC code 5 and delay code 0 at ss, and every lane row was
met. The first lane run, on the path before its resizing, trained code 13, and there the strobe
came out even but both slicers sampled late:

| Figure | before the DCC (CI run at 9fb543f) | DCC code 13, old path | DCC code 5, resized path |
|---|---|---|---|
| `read_strobe_dcd_ps` | not printed (852 to 854 ps of clk_f less clk_r, review row T11) | -0.8 | +7.6 |
| `read_sample_offset_ui` (setup, hold ps) | +0.082 (424, 296) | +0.182 (501, 216) | +0.080 (421, 296) |
| `read_fall_offset_ui` (setup, hold ps) | +0.166 (488, 229) | +0.181 (500, 217) | +0.097 (439, 288) |

Both runs had 0 bit errors in 128 bits and a read eye of 395 and 386 mV, 0.918 UI (`signoff sim
signoff/lane.toml lane --corner ss`, schematic, logs kept in `build/dev/lane_ss_run1` and
`build/dev/lane_ss_run2`). The model left -6.1 ps of distortion at code 5 where the lane shows
+7.6 ps. Above code 8 the DCC evens the strobe by delaying clk_r
(65 ps at code 13, `dcc_rise_ps`), not by bringing clk_f earlier, and at ss the code-0 strobe
already came after the eye's centre, so the delay line could not take that back. The resized
path's reference brings the falling strobe 36 ps early instead, which codes below 8 take out by
delaying clk_f.
