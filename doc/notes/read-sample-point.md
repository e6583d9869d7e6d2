# Read sample point

The lane printed `read_sample_offset_ui` = -0.24 at tt and -0.23 at ff, which read as the clk_r
edge sampling a quarter UI early. The eye measurement reported as its phase the middle of the
first plateau of the largest opening, and the read eye at the slicer gates is lopsided. At tt its
tallest point lay 524 ps after the left edge of a 725 ps eye, so the figure measured the clock
against the tallest point. Against the middle of the eye's width the clk_r edge lay -0.03 UI
away.

The eye measurement now reports the middle of its width as its phase, together with the left
and right edges. The height and width are unchanged. A closed eye has no edges, and its phase
stays at the middle of its largest opening. The lane measures each slicer against the eye at
its own gates. The first clk_r edge of the burst samples bit `sample_k` and the next clk_f edge
the bit after it, and for each we print the offset from that bit's eye centre and the distances
to the eye's edges:

| Figure | Meaning | tt | ss |
|---|---|---|---|
| `read_sample_offset_ui` | clk_r edge less the eye centre, in UI | -0.024 | +0.082 |
| `read_setup_ps`, `read_hold_ps` | clk_r edge less the left edge, right edge less the clk_r edge | 346.5, 383.7 | 424.2, 295.7 |
| `read_fall_offset_ui` | clk_f edge less the eye centre, in UI | +0.058 | +0.166 |
| `read_fall_setup_ps`, `read_fall_hold_ps` | as above for clk_f at the fall slicer's gates | 408.6, 318.4 | 487.9, 229.1 |

Both columns are the whole lane bench (`python3 -m kabdq.bench lane --corner tt` and
`--corner ss`, schematic). Setup and hold add up to each slicer's eye width (730 ps and 727 ps at
tt). The clk_f edge sits 0.08 UI later in its eye than the clk_r edge at both corners, because
the falling strobe reaches its slicer late.

In the CI run at commit 9fb543f, with the terminating slices merged, the same figures came to
-0.024, +0.082 and -0.034 UI for clk_r and +0.058, +0.166 and +0.051 UI for clk_f at tt, ss and ff
(schematic). The fall slicer at ss lay outside the 0.1 UI the sample point should hold.

With the receiver's reference at the strobe's own midpoint and the DCC trained by the logic
(doc/notes/strobe-dcc.md), the lane bench gave these on 2026-12-21 (`python3 -m kabdq.bench lane
--corner X`, schematic, commit 3aab409):

| Figure | ss | ff |
|---|---|---|
| `read_strobe_dcd_ps` | +7.5 | +12.5 |
| `read_sample_offset_ui` | +0.080 | -0.010 |
| `read_fall_offset_ui` | +0.096 | +0.006 |
| trained DCC code, delay code | 5, 0 | 9, 11 |

At ss the delay code is still 0, because the code-0 strobe comes 21 ps after the data centre
(`code0_early_ps`), so both slicers sit late in their eyes but within 0.1 UI. The lane rows
`read_strobe_dcd_ps`, `read_sample_offset_ui` and `read_fall_offset_ui` now bind at every corner.
