# Read timing at code 0

At delay code 0 the slicer clock must come no later than the centre of the data eye at the slicer
gates, or the trained sample point cannot sit on the centre of bit 0. The `cases` bench checks
this with the `dqs_code0` deck: the bench DRAM sends 24 bits of PRBS7 (from the bit before its run
of seven ones) with DQS edge-aligned through two equal channels into terminated pads with their
pad cells, the DQS path at code 0 clocks both slicers, and the slicers carry their deserialiser
inputs. The deck prints `code0_early_ps`, the eye centre at the gates less the later slicer
clock. The centre comes from the data's zero crossings at the rise slicer's gates (+ gate less
- gate), each measured from the DQS pad crossing of its bit, and lies halfway between the latest
entry into a bit and one UI after the earliest.

## Data against strobe at the pad

With the channel's edges the falling data transitions after long runs cross Vref 110 to 220 ps
after the DQS crossing, and the rise that ends the lone zero at the start of the read crosses
90 ps before it. The pad eye of these 24 bits is therefore only about 0.67 UI, and its centre
lies about 65 ps after the middle of the DQS half-period. The strobe reaches the slicer clocks
445 ps (clk_r) and 457 ps (clk_f) after the pad at tt and 598 and 620 ps at ss, about 50 ps more
than the `dqs_path` sweep gives with its 80 ps pad edges.

## Attempts

All three carry the receiver with its tails at their design current, its own reference and
300 ohm of protection. They differ in the section (rppd and cmim, with a clamp pair) ahead of each
slicer's 12/24 um switch. Figures are from the `dqs_code0` deck (schematic), in ps, and the eyes
from the same 24 bits.

| Attempt | Section | tt | ss | ff |
|---|---|---|---|---|
| 1 | 2.5 kohm (1 um by 9.5 um), 100 fF | no result | no result | not run |
| 2 | 1.3 kohm (1 um by 4.75 um), 50 fF | 185 | 53 | 260 |
| 3 | 590 ohm (1 um by 2 um), 9 fF | 73 | -81 | not run |
| 3a | As 3, receiver without the pass gate on its bias line (see the note on its tails) | 75 | -69 | 161 |

In attempt 1 the data at the gates lagged the pad by 0.7 ns at tt and 0.8 ns at ss, and the lone
zero at the start of the read never crossed zero at the gates, so the eye was closed for that
pattern and the measurement stopped.

Attempt 2 met the row at every corner but broke the slicer's common-mode case at ss
(`slicer_cm_errors` 2, `slicer_decision_ps` 1720). That case asks for a 10 mV decision two bits
after a 300 mV step of the other sign, and with the section's time constant of about 400 ps at ss
the old step still held the + gate on the wrong side. Moving the case's data earlier by the
section's delay (100 to 360 ps) did not help. Sections of 1.5 and 2 um rppd pass the case (ss,
schematic), 2.5 um and longer fail. Its eyes at ss were 323 mV and 0.64 UI at the pad and 211 mV
and 0.33 UI at the gates.

Attempt 3 keeps the slicer's rows, and 3a is the design now. At ss its clock is 69 ps late.

| Corner (3a) | Pad eye (mV, UI) | Gate eye (mV, UI) | Clock (ps) | Data centre (ps) |
|---|---|---|---|---|
| tt | 350, 0.67 | 343, 0.64 | 455 | 530 |
| ss | 332, 0.67 | 296, 0.61 | 607 | 539 |
| ff | 367, 0.67 | 357, 0.64 | 356 | 517 |

The section of 3a costs about 36 mV and 0.06 UI of this pattern's eye at ss.

## What is left

The row is not met at ss, where the best figure that keeps every other row is -69 ps. The strobe
path is the lever that remains: it is about 600 ps at ss with the channel's edges. Before these changes the
receiver and the slicer clock buffer took about 185 ps each at ss (see the note on DQS insertion
delay). Taking 69 ps off the slowest edge at ss, or more to make room for a larger section once
the common-mode case allows it, needs the faster receiver and the stage balance of the whole line
that the insertion note describes.
