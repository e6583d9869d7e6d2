# DQS receiver duty cycle

Behind the rppd input pair, one NMOS pair with a PMOS mirror drives the receiver's output inverter.
The mirror stage's rising edge comes through the mirror and its falling edge does not, so the two
DQS edges differ by the mirror's delay, and that difference moves with corner. With the first
sizing (8 um pair, 12 um mirror) the receiver char deck (schematic, Vref 0.80 and 0.95 V, 80 and
150 ps edges) gave -26 to +49 ps of duty-cycle distortion over tt, ss and ff.

Two identical mirror stages with swapped inputs, blended on one node through one and two
inverters, brought it to 11 to 16 ps, because each DQS edge then took one mirror edge and one
direct edge. The blend cost about 60 ps at ss, because the second path needed an inverter more and
the output waited for it, and the strobe path has no such time to give (note on read timing at
code 0). The receiver is therefore back to one mirror stage, now at the smaller size (4 um pair,
6 um mirror, 400 uA), whose mirror is fast enough to keep the difference within the budget.

The output inverter's NMOS, which passes the pad's rising edge, is wider than the usual ratio
(2.6/5.7 um), because the channel slows the strobe's rising edge more than its falling one. Even so
`clk_r` comes 22 ps after `clk_f` in the code-0 deck at ss, and a wider NMOS takes the distortion at
ff past the limit.

| Figure (`python3 -m kabdq.blocks.dqs_path --decks rx`, schematic) | tt | ss | ff | Limit |
|---|---|---|---|---|
| `dqs_rx_dcd_ps` before (blend) | 7.7 | 13.1 | 3.2 | 25 |
| `dqs_rx_dcd_ps` now | 16.2 | 5.8 | 23.6 | 25 |
| worst pad-to-output delay now (ps) | 138.3 | 158.8 | 128.0 | |

Before is commit bcbb246 (`build/runs/base_<corner>_rx`), now is the commit of this note
(`build/final3/<corner>_rx`). The pad's rising edge is the faster one at tt and ff, so the margin is
least at ff.
