# kabdq datasheet

kabdq is the controller side of one DQ bit and its DQS strobe of a DDR4-style 1.2 V
pseudo-open-drain interface on IHP SG13G2. This datasheet covers the first cut of the
transistor data path with its training logic. Every figure is marked with its source: schematic
(ngspice on the hand-written subcircuits with estimated wire loads), extracted, or model (the
SystemVerilog lane model on tables measured on the schematic at the same corner). No block is
drawn yet.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply (VDD = VDDQ) | 1.2 V within 5 % |
| Junction temperature | -40 to 105 C |
| Data rate | 1.28 Gb/s (UI 781.25 ps), half bin 0.64 Gb/s |
| Clocks | CK_I and CK_Q in quadrature at 640 MHz (320 MHz in the half bin), word clock 160 MHz |
| Word interface | 8 bits each way on the word clock |
| Reference current | 50 uA into `iref` |
| Corners of the sign-off | tt 1.20 V 25 C, ss 1.14 V 105 C, ff 1.26 V -40 C |

## Modes

| Mode | Controls | What happens |
|---|---|---|
| Write | `oe` high, `odt_en` low, `wen` high | The serialiser sends the word on CK_I edges, and DQS follows on CK_Q with a one-cycle low preamble, centred in the data eye. |
| Read | `oe` low, `odt_en` high, `arm_word`, `arm_half` | Six pull-up slices terminate the pin at 40 ohm to VDDQ. `arm_ser` puts the arm words on the CK grid, 3 CK of the bin after their word-clock edge, and with `arm_half` half a CK later, so the arm moves 1562.5 ps a step in both bins. The gate opens in the preamble after `arm` rises, the delay line places the strobe, the DCC in `dqs_buf` evens the two slicer clocks, and the slicers and the deserialiser fill four 8-bit banks. |
| Ring | `ring_en` high | The gate NAND closes the DQS path into an oscillator. The divide-by-16 output `ring_out` gives delay per code and the code-0 delay without traffic, and with `cal_en` the ring clocks the slicers during offset trimming. |
| Offset trim | `cal_en` high | Both slicer inputs are tied to Vref. The decisions leave the deserialiser on `sr_rise` and `sr_fall`. |
| Idle | `oe`, `odt_en` low, `en` low | Drivers and termination are off and the DQS receiver's tails draw no current. The DQS reference divider (`dqs_ref`, from VDD) and the Vref ladder (from VDDQ) have no enable and stay on, so both keep drawing current in idle. No bench of the project measures that current. |

`oe` and `odt_en` must never be high together.

## Codes of each bin

The logic trains both bins at boot on the model of each corner (the byte-lane run of the model
at commit a6b6418 on the tables that the `blocks` bench measured in the CI run of 2026-12-21 at
commit ba837b2, model, bit 0 of the byte lane). The termination uses the pull-up code on six
slices. A set is converted, not searched, when the bin changes. The flight is stored in ps, the
centre of the full-bin CK bracket that holds the preamble, and each bin rounds it up to its own
CK.

| Code | Bits | tt full | tt half | ss full | ss half | ff full | ff half |
|---|---|---|---|---|---|---|---|
| Driver pull-up (`pu`) | 6 | 35 | 35 | 52 | 52 | 24 | 24 |
| Driver pull-down (`pd`) | 6 | 36 | 36 | 52 | 52 | 28 | 28 |
| Vref | 6 | 34 | 33 | 34 | 32 | 35 | 35 |
| DQS delay | 7 | 3 | 27 | 0 | 14 | 10 | 41 |
| DCC code (8 is the centre) | 4 | 5 | 5 | 4 | 4 | 8 | 8 |
| Slicer trim, rise, bit 0 | 5 | 16 | 16 | 16 | 16 | 16 | 16 |
| Slicer trim, fall, bit 0 | 5 | 17 | 17 | 17 | 17 | 17 | 17 |
| Sample point (ps after the strobe, bit index) |  | 407, 0 | 798, 0 | 421, 0 | 812, 0 | 398, 0 | 789, 0 |
| Read-gate flight stored (ps) |  | 8594 | 8594 | 8594 | 8594 | 8594 | 8594 |
| Read latency (CK cycles of the bin) |  | 6 | 3 | 6 | 3 | 6 | 3 |
| Arm rise and fall (full-bin CK steps after the command edge) |  | 4, 36 | 4, 66 | 4, 36 | 4, 66 | 4, 36 | 4, 66 |

The sample point is stored as a time after the strobe edge at code 0 with its bit index, and each
bin places it in bit 0's eye. At ss the code-0 strobe still lies 21 ps past the centre of that eye,
so the full bin reads at code 0. Each set carries a tag of bin, temperature band and supply band, and
a code reaches the blocks only after its read-back matches.

## Performance

The full table of block and lane figures, with the run behind each, is in the README. The lane
figures at the three corners are these (`lane` bench in the CI run of 2026-12-21 at commit
ba837b2, schematic, on the codes the logic found on the model). Each slicer's clock is given
against the centre of its own eye's width at the slicer gates, with the distances to the eye's
edges.

| Figure | tt | ss | ff |
|---|---|---|---|
| bit errors | 0 | 0 | 0 |
| bits compared | 128 | 128 | 128 |
| read eye height at the slicer gates (mV) | 409 | 386 | 448 |
| read eye width (UI) | 0.93 | 0.92 | 0.94 |
| model read eye against the lane (%) | 0.8 | 0.5 | 1.3 |
| clk_f less clk_r less one UI, read burst (ps) | +13.2 | +7.5 | +12.5 |
| clk_r against its eye's centre (UI) | +0.013 | +0.080 | -0.010 |
| clk_r setup, hold (ps) | 372, 352 | 421, 296 | 360, 376 |
| clk_f against its eye's centre (UI) | +0.035 | +0.096 | +0.006 |
| clk_f setup, hold (ps) | 393, 338 | 438, 288 | 372, 361 |
| write eye height (mV) | 437 | 412 | 463 |
| write eye width (UI) | 0.90 | 0.89 | 0.91 |
| energy per DQ bit (pJ) | 9.3 | 8.4 | 10.4 |
| CPU s a bit of the transient | 10.3 | 10.0 | 11.5 |

## Energy

Energy per DQ bit at tt is counted from the first written bit to the last read bit of the lane
run, 64 bits written and 64 read, on every supply of the DQ pin and one eighth of every supply of
the DQS pin. The DRAM's termination supply is included, so a write counts the current that our
driver sinks from the DRAM's 40 ohm. The bench DRAM's own driver supply is not counted.

| Supply (first lane run at tt, before the read-path repairs, schematic) | pJ per DQ bit |
|---|---|
| DQ core (`vdd`: serialiser, clock divider, slicers, deserialiser) | 0.43 |
| DQ I/O (`vddq`: pre-drivers, drivers, our termination, Vref ladder and decoder) | 3.36 |
| DRAM termination supply on DQ, during writes | 5.05 |
| DQS pin, all supplies, at one eighth | 1.43 |
| Total (row at most 40) | 10.28 |

The CI run of 2026-12-21 at commit ba837b2 gives 9.3 pJ per DQ bit at tt in all (lane bench,
schematic). The read command goes out with the drivers' release, and the drivers let go on the
first word-clock edge after the write postamble, so the window no longer counts the word in which
they held both lines low against the DRAM's termination (1.0 pJ a bit), which the split above
still holds.

## Training time

Boot training of the full bin takes 69.3 us at tt, 68.0 us at ss and 86.1 us at ff on the model
(the byte-lane runs above, model). It covers ZQ pull-up and pull-down (straight and swapped), both
slicer trims of every bit with 16 decisions at each code of the flip, the ring measurement, the
read gate on the CK grid, the DCC, the joint eye search and the Vref level sweep. A bin switch
gives valid read data within 14 of the new bin's word clocks at every corner, with no search.

## Limitations

Every unmet row and every part not built yet is listed in `signoff/pending` with its reason. The
main ones: the code-0 strobe at ss comes 21 ps after the data eye's centre at the slicer gates
(`code0_early_ps`), the OpenROAD flow, the budget script and the drawn sampler are not built, and
CI takes longer than its budget of 35 minutes and 170 CPU minutes on 8 cores (the lane, `blocks`
and `cases` each miss their share). A lane run of 128 bits proves no error rate, because
ngspice's devices are silent in transient.
