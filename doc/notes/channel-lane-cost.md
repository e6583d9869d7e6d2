# Channel cost in the transistor lane

A channel built as 330 cells of 10 ps LC with skin and Debye branches (3.3 ns of ladder) made the
lane transient far slower. The ladder's own elements were cheap, since the two channels alone
solve an iteration in about 1 ms. The cost was in the time steps, because every ladder capacitor
and inductor takes part in ngspice's truncation-error control. The extra timepoints fell in the
first 2 ns, while the supply ramp stirs the pad and the DRAM termination switches on, with every
channel node near 0 V, where that control is tightest.

We therefore carry the delay in lossless T lines with `rel=10`, which set no breakpoints and take
no part in that control, and the loss in 80 lumps between them. The 100 GHz Debye branch, whose
1.6 ps time constant was the stiffest element, is folded into the line capacitance. The model
still follows the distributed line within 0.04 dB of loss at 640 MHz and 1 mV of POD overshoot
(`python3 -m kabdq.channel_fit --compare`, described in the note on the bench channel).
Fewer lumps cost no fewer steps, and 40 or 48 of them put the stop band of their spacing at 5.3
or 6.4 GHz, so 80 are used.

| Run (tt, schematic) | Ladder | T lines and lumps | Ideal channel |
|---|---|---|---|
| 5 ns piece of the lane, `.tran 2p 5n 0 20p`: Newton iterations | 1,599 | 1,239 | 1,214 |
| the same: timepoints | 476 | 351 | 348 |
| the same: equations | 21,373 | 18,935 | 15,887 |
| 32 ns POD write, channels and loads alone, 20 ps step: timepoints | 2,920 | 1,951 | 1,746 |

The ideal channel is two 50 ohm resistors in the lane piece and an ideal line in the POD write,
whose deck was run by hand and not kept.
