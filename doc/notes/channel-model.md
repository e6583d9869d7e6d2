# Bench channel and DRAM model

## Channel

The channel (`benches/parts/channel.sp`, `.subckt channel near far`) is 552 mm of 50 ohm FR-4
stripline, 3.77 ns at 1 GHz. The trace is 90 um wide in half-ounce copper (17.5 um), centred
between ground planes 254 um apart, in FR-4 with er 4.2 at 1 GHz and a loss tangent of 0.025.
Wheeler's formula for a strip of finite thickness ("Transmission-line properties of a strip line
between parallel planes", 1978) gives 50.0 ohm for that cross-section. The specification fixes the
loss at 4 dB at 640 MHz, and we reach it with length, not by scaling any term. At 640 MHz the
distributed line loses about 2.4 dB in the conductor and 1.7 dB in the dielectric, 4.12 dB between
50 ohm ports, and the model of it gives 4.09 dB.

The conductor has 6.03 ohm of DC resistance (copper, 1.72e-8 ohm m). Above a few tens of MHz its
resistance follows the skin effect. The whole series impedance of the conductor is
Rdc sqrt(1 + j f/fc) with fc = 14.9 MHz. This corner puts the high-frequency resistance on
Wheeler's incremental-inductance rule ("Formulas for the skin effect", 1942) for this
cross-section, 0.69 Rs/W, which is 50.6 ohm/m at 640 MHz and includes the planes and the edges of
the strip. That resistance meets Rdc at 29.9 MHz, where the skin depth is 12.1 um. The skin depth
is half the copper thickness at 57 MHz, where the model is at 1.57 Rdc. The same function gives
the internal inductance, 32 nH at low frequency against 189 nH of external inductance.

The dielectric follows the wideband Debye form ("Wideband frequency-domain characterization of
FR-4 and time-domain causality", 2001) with one branch a decade from 1 MHz to 100 GHz. Each branch
holds 2 ln(10)/pi tan(delta) of the trace's capacitance at 1 GHz, 2.77 pF for the whole trace. The
loss tangent then stays between 0.020 and 0.027 from 1 MHz to 10 GHz, and er falls from 4.66 at
1 MHz to 4.05 at 10 GHz.

### Model

`python3 -m kabdq.channel_fit` writes the netlist from the numbers above, so the file is never
edited by hand, and a unit test fails when the two disagree. The delay is carried by 81 lossless
T lines with `rel=10` (51.4 ohm, the external inductance against the high-frequency capacitance),
and the loss by 80 equal lumps between them. The first and last lines are half segments, so each
lump sits in the middle of its 45.85 ps of trace.

| Subcircuit | Contains |
|---|---|
| `channel` | `tline0` (22.9 ps), then 80 times a `channel_lump` and a 45.85 ps line, the last one 22.9 ps |
| `channel_lump` | Rdc / 80 in series with four R\|\|L skin cells, then five Debye branches to ground (1 MHz to 10 GHz), each 1/80 of the trace's |

The skin cells have their poles at 30 MHz, 237 MHz, 1.88 GHz and 15 GHz, about one a decade.
Their resistances are a least-squares fit to Rdc sqrt(1 + j f/fc) from 10 MHz to 4 GHz, with one
heavy row that holds the low-frequency internal inductance exact. The chain is within 4.8 % of the
target in resistance and 5.1 % in reactance from 10 MHz to 5 GHz, every element is positive, and
the resistance stays flat above 15 GHz. The 100 GHz Debye branch is a plain capacitor below
10 GHz, so its capacitance goes into the T lines. This drops a loss tangent of 0.002 at 5 GHz,
and S21 is 0.6 dB above the distributed line's there (-18.8 dB against -19.4 dB) and 1.4 dB above
at 10 GHz (-35.4 dB against -36.8 dB).

Each lump reflects a little of every edge, and equal spacing makes those reflections add in a
stop band at the spacing's half wavelength. With 80 lumps the stop band is at 10.8 GHz
(|S11| = -12.6 dB there), and the worst return loss up to 10 GHz is the line's own, 24.2 dB near
30 MHz, where the DC resistance is still a large part of the impedance. The loss must also stay
spread along the trace, because after a long run the near-end level follows the voltage profile
that the DC current leaves along the line.

`python3 -m kabdq.channel_fit --compare` holds the model against the distributed line, both as
chain matrices in numpy, with the POD write below taken by FFT at the typical supply.

| Figure | Model | Distributed line |
|---|---|---|
| Insertion loss at 640 MHz (dB) | 4.086 | 4.121 |
| Worst return loss up to 5 GHz and up to 10 GHz (dB) | 24.2 | 24.2 |
| POD overshoot (mV) | 57.5 | 57.4 |
| POD low drop (mV) | 104.5 | 105.4 |
| POD delay, near end to far end (ns) | 3.852 | 3.854 |

Each channel instance adds about 1,500 equations to the lane, and no T line takes part in
ngspice's truncation-error control. How that keeps the lane's time steps is in "Channel cost in
the transistor lane".

### Channel deck

`benches/channel.sp` prints the insertion loss and the DC drop of the POD low. The post script
`python3 -m kabdq.channel_check` prints the pulse check, the return loss, the POD write figures
and the delay. The deck sweeps S-parameters twice, once from each port. The load resistor has its
own source, which drives the far port for S22 and is 0 V in every other analysis.

| Figure (schematic, `benches/channel.sp` by hand at the corner's VDDQ) | tt | ss | ff |
|---|---|---|---|
| `loss_db`, insertion loss at 640 MHz between 50 ohm ports | 4.086 | 4.086 | 4.086 |
| `return_loss_db`, worst of S11 and S22 up to 5 GHz | 24.23 | 24.23 | 24.23 |
| `pulse_fft_error_pct`, FFT of S21 against the transient | 0.006 | 0.006 | 0.006 |
| `pulse_peak_mv`, one 781.25 ps bit of 1 V open circuit | 406.2 | 406.2 | 406.2 |
| `pod_overshoot_mv`, near end above VDDQ, worst | 57.5 | 54.6 | 60.4 |
| `pod_low_drop_mv`, far-end low less near-end low | 104.6 | 99.4 | 109.8 |
| `pod_dc_drop_mv`, the same at the DC operating point | 90.4 | 85.9 | 94.9 |
| `delay_ns`, POD midpoint crossings, near end to far end | 3.852 | 3.852 | 3.852 |

The channel itself has no corner. The POD figures follow VDDQ, which is the corner's supply.
The deck takes 14 CPU seconds by hand at each corner.

`delay_ns` is the mean over every edge of the POD write of the time from the near end's crossing
of the midpoint of its own swing to the far end's crossing of its own. The group delay at 640 MHz
is 3.79 ns. The lane takes its flight time from the same model, computed afresh in each run
(`lane.channel_delay`).

### POD write

The POD write drives the channel from a 34 ohm source with 40 ps edges and a 1.2 V swing at tt,
with 0.48 pF at the near end and 40 ohm to VDDQ with 1.0 pF at the far end. The pattern is
40 bits of inverted PRBS7 (bits 105 to 126, then 0 to 17), so the run of seven zeros is followed by
the run of six ones. It starts low, so the operating point gives the DC drop.

`pod_overshoot_mv` is the largest excursion of the near end above VDDQ. `pod_low_drop_mv` is taken
at the end of the longest run of zeros in the driver's source. Each end is read half a UI before
it crosses the midpoint of its own swing on the edge that ends the run, so the far end is read
one channel delay after the near end. The UI is the shortest time between source edges.

Note that the near end rises above VDDQ on a rising edge after a run of lows on any 50 ohm line
with this driver and termination. The low carries DC current, so the wave returning from the
termination is above VDDQ/2. A lossless line settled at the low gives a near-end plateau of
VDDQ Rs (Z0 - Rt) / ((Rs + Z0)(Rs + Rt)) = 65.6 mV above VDDQ, and the loss of this trace brings
the worst case of the pattern down to 57.5 mV. The low drop is 14 mV more than the DC drop because
the round trip (7.7 ns) is longer than the run (5.5 ns). At tt the near end is read at 0.503 V
against its DC low of 0.510 V, and the far end at 0.608 V against 0.600 V.

The overshoot scales with VDDQ, so at ff (1.26 V) it is 60.4 mV, above the 60 mV we hold the
channel's overshoot to. The distributed line gives 60.2 mV there as well (`--compare --vdd 1.26`),
so the figure is the trace's own and we do not tune it away.

### Pulse check

The post script takes S21 from DC (1 mHz) to 25 GHz on a 10 MHz grid, so the FFT period is
100 ns. It transforms the source waveform of the transient, multiplies by S21 / 2 and transforms
back. The 32 ns transient must stay shorter than that period, and the sweep must reach 20 GHz, or
the script fails. The T lines are exact in the transient apart from the interpolation of their
delayed values, so the error is 0.006 % at the 2 ps step.

## DRAM model

`benches/parts/dram.sp` holds `.subckt dram_model dq dqs vddq_dram vss dq_drive dqs_drive
drv_en odt_en`. Ideal switches (threshold 0.6 V) connect each pin to its drive node through
34 ohm while `drv_en` is high, and to `vddq_dram` through 40 ohm while `odt_en` is high. Each
pin has 1.0 pF to `vss`. The termination current of DQ and DQS both comes from `vddq_dram`, so
DQS termination energy can only be counted apart with a second instance on its own supply or
from the current of `rdqs_termination`.

`kabdq.dram.read_burst_pwl()` builds the drive waveforms of a read. Edges are centred on their
nominal times. For bits 1011 with the first DQS rising edge at 4 ns and UI 781.25 ps:

| Event | Centre (ns) |
|---|---|
| DQS falls (preamble, 2 UI before bit 0) | 2.4375 |
| DQS rises, bit 0 | 4.0 |
| DQS falls, bit 1 (DQ falls) | 4.78125 |
| DQS rises, bit 2 (DQ rises) | 5.5625 |
| DQS falls, bit 3 | 6.34375 |
| end of bit 3, DQS stays low (postamble) | 7.125 |
| DQS released high | 7.90625 |

With an odd number of bits DQS is high during the last bit, so it falls at the end of that bit
before its half cycle of postamble. `control_pwl()` makes the `drv_en` and `odt_en` windows.
