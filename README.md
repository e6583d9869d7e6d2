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
 pad DQS -> dqs_rx (vs Vref) -> dqs_gate (DQS-low latch, ring NAND) -> delay_line (32 NANDs + 4-step cmim) -> dqs_buf -> clk_r, clk_f
 vref_ladder (64 taps, rppd, 2 pF)
```

## Results

Every figure is from the schematic with estimated wire loads (no block is drawn yet, and the
model does not exist yet). The runs are named in the last column:

- B: `blocks` bench, `python3 -m kabdq.bench blocks --corner <c>`, 2026-12-20
- C: `cases` bench of `signoff/cases.toml`, `python3 -m kabdq.bench cases --corner <c>`, 2026-12-20
- L: `lane` bench, `python3 -m kabdq.bench lane --corner <c>`, 2026-12-20
- H: `channel` bench, `signoff sim signoff/lane.toml channel --corner tt`, 2026-12-20

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| PRBS7 bit errors, whole lane (`bit_errors`) | 0 | 0 | 0 | 0 | L |
| bits compared (64 written, 64 read) | at least 127 | 128 | 128 | 128 | L |
| read eye at the slicer input, height (mV) | at least 150 (ss) | 433 | 412 | 455 | L |
| read eye width (UI) | at least 0.6 (ss) | 0.89 | 0.89 | 0.89 | L |
| write eye at the DRAM pin, height (mV) | stretch, at least 150 | 437 | 415 | 460 | L |
| write eye width (UI) | stretch, at least 0.6 | 0.90 | 0.89 | 0.91 | L |
| energy per DQ bit (pJ) | at most 40 (tt) | 10.3 | 9.3 | 11.4 | L |
| CPU seconds a bit | | 21.8 | 22.4 | 22.8 | L |
| channel loss at 640 MHz (dB) | at least 4 (tt) | 4.08 | | | H |
| channel pulse response against FFT of S21 (%) | at most 1 | 0.006 | | | H |
| driver pull-up, rule code, seven slices (ohm) | after ZQ, 30.6 to 37.4 | 34.36 | 34.18 | 34.38 | B |
| driver pull-down, rule code (ohm) | after ZQ, 30.6 to 37.4 | 34.15 | 34.23 | 34.29 | B |
| termination, six pull-up slices (ohm) | after ZQ, 36 to 44 | 40.09 | 39.88 | 40.11 | B |
| Vref code 0 and code 63 (% of VDDQ) | at most 60, at least 90 | 57.5, 91.4 | 57.5, 91.4 | 57.5, 91.4 | B |
| Vref step (mV), reversals | at most 8, 0 | 6.45, 0 | 6.13, 0 | 6.78, 0 | B |
| Vref settling after a code change (ns) | | 37.3 | 50.8 | 28.5 | B |
| DQS delay range (ns) | at least 1.0 (ff) | 2.03 | 2.85 | 1.49 | B |
| DQS delay step (ps), reversals | at most 30 (ss), 0 | 18.6, 0 | 29.1, 0 | 19.2, 0 | B |
| DQS pad to slicer clock at code 0 (ps) | stretch, at most 300 | 420 | 567 | 326 | B |
| ring mode divide ratio | 16 | 16 | 16 | 16 | B |
| slicer trim step, range (mV) | | 4.64, 60.6 | 4.33, 56.3 | 5.27, 67.9 | B |
| serialiser bit errors, duty-cycle distortion (ps) | 0, at most 20 | 0, 2.7 | 0, 4.3 | 0, 4.9 | B |
| write DQS against DQ skew (ps) | within 10 | -2.1 | -2.9 | 2.3 | B |
| read gate errors, arm swept and gapped reads | 0 | 0 | 0 | 0 | C |
| deserialiser errors, burst, gapped and 25 read phases | 0 | 0 | 0 | 0 | C |
| deserialiser read margin (ns) | at least 6 | 6.75 | 6.58 | 7.00 | C |
| DQS receiver duty-cycle distortion, Vref 0.80 and 0.95 V (ps) | at most 25 | 11.0 | 16.3 | 4.9 | C |
| slicer clock skew, rise against fall (ps) | at most 10 | 2.8 | 5.8 | 3.1 | C |
| offset-trim decisions through ring mode, errors | 0 | 0 | 0 | 0 | C |

The driver and termination figures use the rule codes below, not ZQ, so their rows stay open
until `zq_cal` and its search exist. The code-0 DQS path misses its 300 ps stretch row. At tt and
ss the strobe at code 0 already lies past the middle of a bit, so the lane reads at code 0 there.
The lane runs 128 bits, and because ngspice's devices are silent in transient, that count is all
its error figure says. No error rate is claimed.

`doc/plots/channel_loss.png` shows the channel's loss (bench H) and `doc/plots/read_eye_tt.png`
the read eye at the slicer input from run L at tt. The datasheet is `doc/datasheet.md`, the
design review `doc/design_review.rst`, and each design failure met so far has a note in
`doc/notes/`.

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

Run the tests (the build of the logic and the model, the unit tests, then `signoff run` on every
configuration):

    make test

`make build` synthesises `phy_ctrl` with Yosys and builds the model tops and the logic bench with
Verilator. `make blocks CORNER=ss` runs the block benches, the tables and the byte-lane model run
at one corner, and `make plots` remakes the PNGs in `doc/plots/` from a lane run. Longer runs stay
outside CI and record their figures in `doc/notes/`: `make crossed` (each block's shortest bench
at the crossed corners), `make dqs-static CORNER=ss` (the DQS step from static boundary codes) and
`make dqs-sweep CORNER=ss` (all 128 delay codes directly).

## Training and codes

The codes come from the training logic, `phy_ctrl` in `rtl/`, run on the SystemVerilog model in
`model/`. At every corner the `blocks` bench measures the blocks at the corner's temperature and
at -40 and 105 C, writes the model tables (`tables.txt` in its run folder), and trains the byte
lane (eight DQ bits and DQS) on the model through a temperature ramp with bin switches. The `lane`
bench measures the same tables, trains a one-bit lane on the model at the corner's temperature
and supply, and then runs the transistor lane on the codes, arm cycle and word alignment that the
logic found. It reads the deserialiser banks the logic names, on the word-clock edges it names.

| Step of the boot training | What the logic does |
|---|---|
| ZQ pull-up, pull-down | walks the code one decision at a time, straight and with the comparator inputs swapped, and takes the mean trip code; no flip at either end of the range is a time-out that keeps the old code |
| Slicer offsets | ties both slicer inputs to Vref, clocks the slicers by ring mode and ends each trim on the upper code of the flip |
| Ring | counts the divided ring oscillator at codes 0 and 64 to get ps per code and the code-0 delay |
| Read gate | sweeps the arm word; the flight time is bracketed to one word and stored as the bracket's lower end |
| Eye | searches delay and Vref jointly on PRBS7 reads and places the sample point on the right edge of bit 0's eye less half the next eye's width |

Each code carries a tag of bin, temperature band and supply band. The lane refuses a code whose
tag does not match the corner, reads every code back from the block inputs at three times in the
transient, and prints `bit_errors` only when every read-back matches. The temperature bands are
-40, -10, 20, 50, 80 and 105 C, and the supply bands are 1.14, 1.17, 1.23 and 1.26 V.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one leaf block a file; `circuits/levels/` holds the pin and DQS-path levels above them |
| `rtl/` | the training logic `phy_ctrl` and its modules, synthesisable SystemVerilog |
| `model/` | the behavioural lane model and its byte-lane and lane-training tops |
| `benches/` | the channel deck, the bench parts (channel, DRAM model) and block deck templates |
| `kabdq/` | the bench script (`python3 -m kabdq.bench blocks`, `cases` or `lane`), the tables, the model and logic runners, the mismatch bench, the lane deck, codes and measurements |
| `tests/` | tests of the measurements, the logic bench and the reset test (`tests/logic/`), fault patches (`tests/faults/`); `tests/cases/` holds inputs written here |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |
