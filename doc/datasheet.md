# kabdq datasheet

kabdq is the controller side of one DQ bit and its DQS strobe of a DDR4-style 1.2 V
pseudo-open-drain interface on IHP SG13G2. This datasheet covers the first cut of the
transistor data path. Every figure is marked with its source: schematic (ngspice on the
hand-written subcircuits with estimated wire loads), extracted, or model. No block is drawn yet and
the SystemVerilog model does not exist yet, so every figure below is schematic.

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
| Read | `oe` low, `odt_en` high, `arm` | Six pull-up slices terminate the pin at 40 ohm to VDDQ. The gate opens on the preamble's falling edge after `arm`, the delay line places the strobe, and the slicers and the deserialiser fill four 8-bit banks. |
| Ring | `ring_en` high | The gate NAND closes the DQS path into an oscillator. The divide-by-16 output `ring_out` gives delay per code and the code-0 delay without traffic, and with `cal_en` the ring clocks the slicers during offset trimming. |
| Offset trim | `cal_en` high | Both slicer inputs are tied to Vref. The decisions leave the deserialiser on `sr_rise` and `sr_fall`. |
| Idle | `oe`, `odt_en` low, `en` low | Drivers and termination are off and the DQS receiver draws no current. |

`oe` and `odt_en` must never be high together.

## Codes of the full bin

The calibration logic is not built yet, so the lane takes its codes from the block runs by the
rules in the README. These are the codes those rules chose (blocks bench at each corner,
schematic). The half bin has not been simulated on transistors.

| Code | Bits | tt | ss | ff |
|---|---|---|---|---|
| Driver pull-up (`pu_code`) | 6 | 35 | 55 | 22 |
| Driver pull-down (`pd_code`) | 6 | 36 | 57 | 25 |
| Termination (pull-up code, six slices) | 6 | 35 | 55 | 22 |
| Vref | 6 | 29 | 29 | 29 |
| DQS delay | 7 | 0 | 0 | 6 |
| Slicer trims, rise and fall | 5 | 16 | 16 | 15 |

The delay code is 0 at tt and ss because the code-0 path is already longer than half a UI there
(`dqs_insertion_ps` 420 ps at tt and 567 ps at ss). The trims are the codes nearest zero offset at
zero mismatch. In the lane every code carries a tag of bin, temperature band, supply band and the
run it came from, and is read back from the block inputs three times during the transient.

## Performance

The full table of block and lane figures, with the run behind each, is in the README. The lane
figures at the three corners are these (`lane` bench, `python3 -m kabdq.bench lane --corner <c>`,
2026-12-20, schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| bit errors | 0 | 0 | 0 |
| bits compared | 128 | 128 | 128 |
| read eye height (mV) | 433 | 412 | 455 |
| read eye width (UI) | 0.89 | 0.89 | 0.89 |
| write eye height (mV) | 437 | 415 | 460 |
| write eye width (UI) | 0.90 | 0.89 | 0.91 |
| energy per DQ bit (pJ) | 10.3 | 9.3 | 11.4 |
| CPU s a bit | 21.8 | 22.4 | 22.8 |

## Energy

Energy per DQ bit at tt is counted from the first written bit to the last read bit of the lane
run, 64 bits written and 64 read, on every supply of the DQ pin and one eighth of every supply of
the DQS pin. The DRAM's termination supply is included, so a write counts the current that our
driver sinks from the DRAM's 40 ohm. The bench DRAM's own driver supply is not counted.

| Supply (lane bench, tt, schematic) | pJ per DQ bit |
|---|---|
| DQ core (`vdd`: serialiser, clock divider, slicers, deserialiser) | 0.43 |
| DQ I/O (`vddq`: pre-drivers, drivers, our termination, Vref ladder and decoder) | 3.36 |
| DRAM termination supply on DQ, during writes | 5.05 |
| DQS pin, all supplies, at one eighth | 1.43 |
| Total (row at most 40) | 10.28 |

## Training time

Training runs on the model, which is not built yet, so no training time is given.

## Limitations

The slicer offset after trim, the driver and termination after ZQ, and every model and logic
row are listed in `signoff/pending` with their reasons. A lane run of 128 bits proves no error
rate, because ngspice's devices are silent in transient.
