# Read timing at code 0

At delay code 0 the slicer clock must come no later than the centre of the data eye at the slicer
gates, or the trained sample point cannot sit on the centre of bit 0. The `dqs_code0` deck of the
`cases` bench checks this. The bench DRAM sends 24 bits of PRBS7 (from the bit before its run of
seven ones) with DQS edge-aligned through two equal channels into terminated pads, and the DQS
path at code 0 clocks both slicers. `code0_early_ps` is the eye centre at the gates less the later
slicer clock, with the centre halfway between the latest entry into a bit and one UI after the
earliest.

The row fails at ss because the strobe path is slow against the data. With the channel's edges the
pad eye of these 24 bits is only about 0.67 UI, and its centre lies about 65 ps after the middle of
the DQS half-period. The strobe reaches the slicer clocks 445 ps (`clk_r`) and 457 ps (`clk_f`)
after the pad at tt and 598 and 620 ps at ss, about 50 ps more than the `dqs_path` sweep gives with
its 80 ps pad edges. A section of rppd and cmim (with a clamp pair) ahead of each slicer's 12/24 um
switch holds the data back to match, and three sizes of it were tried. Each attempt carries the
receiver at its design tail current, its own reference and 300 ohm of protection.

| Attempt (`dqs_code0` deck, schematic, ps) | tt | ss | ff |
|---|---|---|---|
| 1: 2.5 kohm (1 um by 9.5 um), 100 fF | no result | no result | not run |
| 2: 1.3 kohm (1 um by 4.75 um), 50 fF | 185 | 53 | 260 |
| 3: 590 ohm (1 um by 2 um), 9 fF | 73 | -81 | not run |
| 3a: as 3, receiver without the pass gate on its bias line | 75 | -69 | 161 |

In attempt 1 the data at the gates lagged the pad by 0.7 ns at tt and 0.8 ns at ss, and the lone
zero at the start of the read never crossed at the gates, so the eye was closed for that pattern.
Attempt 2 met the row but broke the slicer's common-mode case at ss (`slicer_cm_errors` 2). That
case asks for a 10 mV decision two bits after a 300 mV step of the other sign, and the section's
time constant of about 400 ps at ss kept the + gate on the wrong side. Sections of 1.5 and 2 um
rppd pass that case at ss, and 2.5 um and longer fail. Attempt 3a is the design now.

| Corner (3a) | Pad eye (mV, UI) | Gate eye (mV, UI) | Clock (ps) | Data centre (ps) |
|---|---|---|---|---|
| tt | 350, 0.67 | 343, 0.64 | 455 | 530 |
| ss | 332, 0.67 | 296, 0.61 | 607 | 539 |
| ff | 367, 0.67 | 357, 0.64 | 356 | 517 |

The row is still not met at ss, where the best figure that keeps every other row is -69 ps. A
larger section breaks `slicer_cm_errors`, so the strobe path must lose about 70 ps at ss. That
needs the faster receiver and the stage balance of the whole line that the note on DQS insertion
delay describes. Until then the logic samples at code 0 at ss, late of the eye's centre but still
inside the eye.
