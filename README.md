# kabdq

kabdq is the controller side of one DQ bit and its DQS strobe of a DDR4-style 1.2 V
pseudo-open-drain (POD) memory interface on IHP SG13G2. It runs at 1.28 Gb/s, with a 0.64 Gb/s
half-speed bin, from one 1.2 V supply within 5 % over junction temperatures of -40 to 105 C. Every
block of the data path is a hand-written SPICE subcircuit on the kit's 1.2 V devices (sg13_lv),
rppd resistors and cap_cmim capacitors, simulated in ngspice 45.

Writes are launched on CK_I and their strobe on CK_Q, so DQS arrives centred in the DQ eye. Reads
arrive edge-aligned from the DRAM. The strobe is received against Vref, gated, delayed by about
half a UI in a NAND delay line and used by two StrongARM slicers, one on each strobe edge. Every
trained code enters the lane with a tag of the conditions it was found under and is read back from
the block inputs before a result counts. The delay line doubles as a ring oscillator, so delay per
code can be measured in picoseconds without traffic.

```
 word[7:0] -> ser 8:4 (ck4) -> 4:2 (ck2) -> 2:1 (CK_I) -> predrv -> 7 x drv_slice --+-- pad DQ  --- channel --- DRAM model
 CK_Q ---------------------------------> ser_dqs 2:1 -> predrv -> 7 x drv_slice --+-- pad DQS --- channel --- DRAM model
 pad DQ  -> slicer rise, slicer fall (Vref, 5-bit trim, cal switch) -> deser (SR latches, 4 banks of 8) -> words
 pad DQS -> dqs_rx (vs own 75.8 % ref) -> dqs_gate (DQS-low latch, ring NAND) -> delay_line (32 NANDs + 4-step cmim) -> dqs_buf (4-bit DCC) -> clk_r, clk_f
 arm_word[3:0], arm_half -> arm_ser (CK grid, 3 CK) -> arm -> dqs_gate
 vref_ladder (64 taps, rppd, 2 pF)
```

## Results

Every figure below is from the schematic with estimated wire loads, or from the model where the
last column says M. No block is drawn yet. The figures come from the CI run of 2026-12-21 at
commit ba837b2 (`.ci/run` on a clean clone with an empty HOME, `signoff run signoff/lane.toml`
and `signoff run signoff/cases.toml`), except the model rows of the `blocks` bench at ss
(training, bin switch, assertions, margin, training time). In that run the byte lane's DCC step
at ss ran to code 0 and did not converge, so those rows are from the `blocks` bench at commit
a6b6418, which mends the step (`python3 -m kabdq.bench blocks --corner ss`, doc/notes/dcc-step-both-out.md).
The last column names the bench:

- B: `blocks` bench (`python3 -m kabdq.bench blocks`), with the byte-lane run of the model inside it (M)
- L: `lane` bench (`python3 -m kabdq.bench lane`), with the lane training of the model inside it (M)
- C: `cases` bench of `signoff/cases.toml` (`python3 -m kabdq.bench cases`)
- P: `pin` bench of `signoff/cases.toml` (`python3 -m kabdq.pin`)
- T: `trim` bench of `signoff/cases.toml` (`python3 -m kabdq.trim`), with the logic's offset step on the model (M)

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| PRBS7 bit errors, whole lane (`bit_errors`) | 0 | 0 | 0 | 0 | L |
| bits compared (64 written, 64 read) | at least 127 | 128 | 128 | 128 | L |
| read eye at the slicer gates, height (mV) | at least 150 (ss) | 409 | 386 | 448 | L |
| read eye width (UI) | at least 0.6 (ss) | 0.93 | 0.92 | 0.94 | L |
| model read eye height against the lane (%) | at most 20 | 0.8 | 0.5 | 1.3 | L, M |
| clk_f less clk_r less one UI, read burst (ps) | -25 to 25 | +13.2 | +7.5 | +12.5 | L |
| clk_r against the centre of its eye (UI) | -0.1 to 0.1 | +0.013 | +0.080 | -0.010 | L |
| clk_f against the centre of its eye (UI) | -0.1 to 0.1 | +0.035 | +0.096 | +0.006 | L |
| trained DCC code, delay code |  | 5, 4 | 5, 0 | 9, 11 | L, M |
| write eye at the DRAM pin, height (mV) | stretch, at least 150 | 437 | 412 | 463 | L |
| write eye width (UI) | stretch, at least 0.6 | 0.90 | 0.89 | 0.91 | L |
| energy per DQ bit (pJ) | at most 40 (tt) | 9.3 | 8.4 | 10.4 | L |
| CPU seconds a bit of the transient | at most 8 (budget) | 10.3 | 10.0 | 11.5 | L |
| driver pull-up after ZQ, seven slices (ohm) | 30.6 to 37.4 | 34.36 | 34.94 | 32.89 | B |
| driver pull-down after ZQ (ohm) | 30.6 to 37.4 | 34.15 | 35.72 | 32.24 | B |
| termination after ZQ, six slices (ohm) | 36 to 44 | 40.09 | 40.77 | 38.37 | B |
| training converged on the model | 1 | 1 | 1 | 1 | B, M |
| read-gate flight stored, both bins (ps) |  | 8594 | 8594 | 8594 | B, M |
| read latency, full bin and half bin (CK) |  | 6, 3 | 6, 3 | 6, 3 | B, M |
| bin switch, new-bin word clocks to valid data | at most 16 | 14 | 14 | 14 | B, M |
| model assertion failures | 0 | 0 | 0 | 0 | B, M |
| timing margin at 1e-12, 15 ps rms jitter (UI) | stretch, at least 0.25 | 0.561 | 0.413 | 0.580 | B, M |
| boot training time, full bin (us) | stretch | 69.3 | 68.0 | 86.1 | B, M |
| Vref step (mV) | at most 8 | 6.45 | 6.13 | 6.78 | B |
| DQS delay range (ns) | at least 1.0 (ff) | 2.05 | 2.86 | 1.50 | B |
| DQS delay step (ps) | at most 30 (ss) | 22.6 | 28.7 | 18.4 | B |
| DQS pad to slicer clock at code 0 (ps) | stretch, at most 300 | 377 | 506 | 300 | B |
| blocks bench CPU minutes | at most 8 (budget) | 16.4 | 16.0 | 16.7 | B |
| data eye centre less code-0 slicer clock (ps) | at least 0 | 111.7 | -20.5 | 176.3 | C |
| clk_r against clk_f over 20 Vref codes (ps) | at most 5 | 0.001 | 0.004 | 0.000 | C |
| DQS receiver duty-cycle distortion (ps) | at most 25 | 16.2 | 5.8 | 23.6 | C |
| slicer clock skew at DCC code 8 (ps) | at most 10 | 4.1 | 6.3 | 3.0 | C |
| read gate, arm swept over a word and gapped reads, errors | 0 | 0 | 0 | 0 | C |
| arm_ser edges off their CK edge, both bins | 0 | 0 | 0 | 0 | C |
| arm_ser clock-to-q, worst (ps) |  | 223 | 316 | 161 | C |
| deserialiser read margin (ns) | at least 6 | 6.75 | 6.58 | 7.00 | C |
| slicer decisions at Vref 0.80 and 0.95 V, trimmed, errors | 0 | 0 | 0 | 0 | C |
| offset-trim decisions through ring mode, errors | 0 | 0 | 0 | 0 | C |
| serialiser duty-cycle distortion (ps) | at most 20 | 2.7 | 4.3 | 4.9 | C |
| cases bench CPU minutes | at most 8 (budget) | 22.3 | 19.9 | 24.5 | C |
| slice resistance reversals over 64 codes | 0 | 0 | 0 | 0 | P |
| slicer trim converged on the model | 1 | 1 | 1 | 1 | T, M |

The lane's codes, arm words and word alignment are those the logic found on the model at the
same corner (Vref 35, 34, 35, delay codes 4, 0, 11 and DCC codes
5, 5, 9 at tt, ss and ff in the lane's one-bit training). The stored flight is
8594 ps at every corner in both bins, 6 CK of the full bin and 3 of the half bin, and the
arm rises one full-bin CK before the preamble. At ss the code-0 strobe still comes
21 ps after the data eye's centre at the slicer gates (`code0_early_ps`, listed in
`signoff/pending`), so the logic samples at code 0 there. Each slicer's clock is measured against
the centre of its own eye's width at the gates, and both lie within 0.1 UI at every corner, with
the strobe evened by the trained DCC to +13.2, +7.5, +12.5 ps. The lane runs 128 bits, and
because ngspice's devices are silent in transient, that count is all its error figure says. No
error rate is claimed; the timing margin is a model estimate with 15 ps rms of random jitter. The
mismatch run (30 samples at tt) gives a slicer offset after trim of 3.73 mV at worst against
12 (5.98 mV had the trim ended on the upper code of the flip, 3.07 mV at the code nearer zero
in read mode), and drive, pull-down and termination of 33.48 to 35.34, 32.05 to 34.79 and
38.99 to 41.22 ohm. The logic bench prints `failures = 0` and `reset_unknowns = 0`. Each fault is caught: the driver's leg order in the `pin` bench, the
slicer's trim node in the `trim` bench at every corner, and the read-gate rounding in the logic bench.

The energy is 1.0 pJ a bit lower than in earlier runs because the lane's drivers now let go on
the first word-clock edge after the write postamble, so the run no longer holds both lines low
for one more word (doc/notes/lane-cpu-time.md). The CI run at ba837b2 took 54.7 minutes of wall
time and 272.2 CPU minutes on 8 cores, with every deck of every bench simulated, against the
budget of 35 and 170, and it ended in SIGNOFF FAIL on one row, `training_converged` at ss, which
commit a6b6418 mends and which CI has not run on yet (`ci_after_dcc_fix` in `signoff/pending`).
The lane, `blocks` and `cases` each miss their CPU share, and all four are listed in
`signoff/pending` with their recorded attempts.

`doc/plots/channel_loss.png` shows the channel's loss, and `doc/plots/read_eye_tt.png` the read
eye at the slicer input from the first lane run at tt, before the read-path repairs (the eye is
now taken at the slicer gates). The datasheet is `doc/datasheet.md`, the design review
`doc/design_review.rst`, and each design failure met so far has a note in `doc/notes/`.

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with numpy, GNU
make, Verilator 5, Icarus Verilog 13, Yosys with `read_slang`, and `signoff`, the sign-off command
installed on the design machines. `signoff run
signoff/lane.toml` judges the lane at the locked corners and ends with one verdict line. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on the pending list,
`signoff/pending`, which CI prints. matplotlib is needed for the plots only.

## Commands

Run the lane at the typical corner and print its results:

    make lane CORNER=tt

`make lane CORNER=tt RL=5500` runs it with the bench DRAM's read latency at 5500 ps instead of
the default 4710 ps, for the logic and the model as well as the transistor lane.

Run the tests (the build of the logic and the model, the unit tests, then `signoff run` on every
configuration):

    make test

`make build` synthesises `phy_ctrl` with Yosys and builds the model tops and the logic bench with
Verilator. `make blocks CORNER=ss` runs the block benches, the tables and the byte-lane model run
at one corner, and `make plots` remakes the PNGs in `doc/plots/` from a lane run. Longer runs stay
outside CI and record their figures in `doc/notes/`: `make crossed` (each block's shortest bench
at the crossed corners), `make dqs-static CORNER=ss` (the DQS step from static boundary codes) and
`make dqs-sweep CORNER=ss` (all 128 delay codes directly).

In CI the lane is the longest chain: its own block runs at the corner's temperature, the logic's
training on the model and one transient of 128 bits. Benches share no results. Every bench
simulates every deck whose figure it prints, in its own run folder, and each ngspice run prints its
CPU seconds in the bench's log. The six terminating slices of each pin run as one instance of six
copies, with the count carried to every device and wire load (doc/notes/slice-merge.md), and the
lane saves only the vectors it reads and drives its clocks from sources that set no breakpoints
(doc/notes/lane-cpu-time.md). The driver's and the slicer's faults are caught by the short `pin`
and `trim` benches. The cases, `pin` and `trim` run their simulator at the lowest priority,
because nothing waits for them.

## Training and codes

The codes come from the training logic, `phy_ctrl` in `rtl/`, run on the SystemVerilog model in
`model/`. At every corner the `blocks` bench measures the blocks at the corner's temperature and
at -40 and 105 C, writes the model tables (`tables.txt` in its run folder), and trains the byte
lane (eight DQ bits and DQS) on the model through a temperature ramp with bin switches. The `lane`
bench measures the same tables, trains a one-bit lane on the model at the corner's temperature
and supply, and then runs the transistor lane on the codes, arm words and word alignment that the
logic found. It reads the deserialiser banks the logic names, on the word-clock edges it names.

| Step of the boot training | What the logic does |
|---|---|
| ZQ pull-up, pull-down | walks the code one decision at a time, straight and with the comparator inputs swapped, and takes the mean trip code; no flip at either end of the range is a time-out that keeps the old code |
| Slicer offsets | ties both slicer inputs to Vref through sections that match the read path, clocks the slicers by ring mode, and after the search reads 16 decisions at each code of the flip and keeps the code nearer zero offset |
| Ring | counts the divided ring oscillator at codes 0 and 64 to get ps per code and the code-0 delay |
| Read gate | sweeps the arm one full-bin CK (1562.5 ps) a step in either bin through `arm_ser`; the last passing step brackets the preamble to one full-bin CK, and the bracket's centre is stored as the flight, which rounds up to the latency of each bin |
| Strobe duty cycle | at the last delay code where both slicers pass, steps Vref up until both fail, and bisects the DCC code in `dqs_buf` until the rise and fall slicers' highest passing codes meet, so both clocks sit alike in their eyes |
| Eye | searches delay and Vref jointly on PRBS7 reads and places the sample point on the right edge of bit 0's eye less half the next eye's width |
| Vref level | sweeps Vref at the right edge of bit 0's eye, where the eye is low enough for the ladder to see both edges, and stores the middle as the eye's level; Vref is the middle of the passing codes at the sample point, or the level where the ladder sees one edge or none there (the half bin's eye is wider than the ladder) |

A bin switch converts the other bin's set instead of searching it, and hands it the level as its
Vref, because the level does not depend on the rate while the best Vref follows the sample phase.

Each code carries a tag of bin, temperature band and supply band. The lane refuses a code whose
tag does not match the corner, reads every code back from the block inputs at three times in the
transient, and prints `bit_errors` only when every read-back matches. The temperature bands are
-40, -10, 20, 50, 80 and 105 C, and the supply bands are 1.14, 1.17, 1.23 and 1.26 V.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one leaf block a file; `circuits/levels/` holds the levels above them: the pin with its six terminating slices as one instance (`io_pin`), the same pin with separate slices for the mismatch bench (`io_pin_slices`) and the DQS path |
| `rtl/` | the training logic `phy_ctrl` and its modules, synthesisable SystemVerilog |
| `model/` | the behavioural lane model and its byte-lane and lane-training tops |
| `benches/` | the channel deck, the bench parts (channel, DRAM model) and block deck templates |
| `kabdq/` | the bench script (`python3 -m kabdq.bench blocks`, `cases` or `lane`), the short `pin` and `trim` benches, the tables, the model and logic runners, the mismatch bench, the lane deck, codes and measurements |
| `tests/` | tests of the measurements, the logic bench and the reset test (`tests/logic/`), fault patches (`tests/faults/`); `tests/cases/` holds inputs written here |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |
