# Read timing at code 0

At delay code 0 the slicer clock must come no later than the centre of the data eye at the slicer
gates, or the trained sample point cannot sit on the centre of bit 0. The `dqs_code0` deck of the
`cases` bench checks this. The bench DRAM sends 24 bits of PRBS7 (from the bit before its run of
seven ones) with DQS edge-aligned through two equal channels into terminated pads, and the DQS
path at code 0 (corrector at code 8) clocks both slicers. `code0_early_ps` is the eye centre at
the gates less the later slicer clock, with the centre halfway between the latest entry into a
bit and one UI after the earliest.

## Failure and cause

The row fails at ss and at the slow crossed corners because the strobe path is slow against the
data. With the channel's edges the pad eye of these 24 bits is only about 0.67 UI, and its centre
lies about 540 ps after the DQS crossing at ss. A section of rppd and cmim ahead of each slicer
holds the data back by what the slicer's common-mode case allows (590 ohm and 9 fF; 1.3 kohm and
50 fF met the row at ss but gave two wrong decisions in that case), so the rest must come from the
strobe path. The channel's slow edges add about
55 ps to the path's delay with 80 ps pad edges, most of it in the receiver.

## Fix

The strobe path was sized again as one (note on DQS insertion delay), and the receiver's fixed
reference moved to 75.8 % of VDD (note on the DQS receiver reference). The code-0 clock came
46 ps earlier at ss and the data centre stayed where it was.

| Corner (`python3 -m kabdq.blocks.dqs_path --decks code0`, schematic) | Before | Now | Clock now (ps) | Data centre now (ps) |
|---|---|---|---|---|
| tt | 74.8 | 109.7 | 420.6 | 530.3 |
| ss | -68.6 | -21.6 | 560.3 | 538.8 |
| ff | 161.3 | 175.6 | 342.0 | 517.7 |
| ss_cold (`python3 -m kabdq.crossed`) | -35.8 | 12.9 | 528.8 | 541.8 |
| ss_hot_bcs (`python3 -m kabdq.crossed`) | -87.8 | -41.0 | 567.5 | 526.4 |

Before is commit bcbb246 (`build/runs/base_tt`, `base_ss`, `base_ff`, and the crossed-corner
note). Now is the commit of this note at ss (`build/final3/ss_code0`) and commit 97a9426, whose
receiver bias line held 0.1 pF instead of 24 fF, at the other corners (`build/final2/<corner>_code0`,
`build/final2/crossed`); at ss that commit gave -22.5 ps.

The row is now met at ss_cold and still missed at ss and ss_hot_bcs. Three sizings of the path
were run at ss on the way, each with the single-stage receiver and the new reference:

| Attempt (`dqs_code0` and sweep decks, ss, schematic) | `code0_early_ps` | `dqs_step_ps` | `dqs_line_dcd_ps` | Run |
|---|---|---|---|---|
| 1: buffer at 1.5 times, stage 0 turn NAND 1.8/1.85, its return NAND and fine load at 1.3 times, receiver output 2.8/5.7 | -26.4 | | | `build/runs/code0_N_ss` |
| 2: as 1 with the receiver output at 2.6/5.7, 3.5 um fine caps, the path gate's DQS PMOS pair at 5 times, turn NAND 2.2/2.25 and half again the receiver's tail | -6.7 | 35.8 | 54.6 | `build/runs/sweep_T2_ss` |
| 3: as 2 with the turn NAND at 2.0/2.05 and the usual tail | -16.7 | 29.1 | 55.2 | `build/runs/sweep_V_ss` |
| now: as 3 with the path gate's PMOS pair back at 3.5 times | -21.4 | 29.3 | 30.8 | `build/final/ss_sweep`, `ss_code0` |
| now, with the receiver's bias line held by 0.1 pF | -22.5 | 29.3 | 30.6 | `build/final2/ss_sweep`, `ss_code0` |
| now, with 24 fF on the bias line | -21.6 | | | `build/final3/ss_code0` |

Attempt 2 came nearest but broke the step from code 3 to 4. Attempt 3 balanced the two clocks
against the channel's slower rising edge (552 and 556 ps after their crossings, against 560 and
538 ps now) but put the path gate's skew on every code of the line, whose own rise-to-fall
difference reaches 30 ps at code 127. About 25 ps more must come off the strobe path at ss and
about 45 ps at ss_hot_bcs, or a section of a few ps more ahead of the slicers once their
common-mode case has margin.
