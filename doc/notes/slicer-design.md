# Read slicer

The slicer is a StrongARM latch with an NMOS input pair (10 um by 0.13 um), an NMOS tail on
`clk` and PMOS precharge. While `clk` is low both outputs sit at the supply. On the rising edge
the pair discharges its two integrating nodes, and the latch drives `outn` low when `inp` is
above `inn` and `outp` low otherwise. The outputs hold until `clk` falls.

`inp` reaches the + gate through a transmission gate that opens when `cal_en` is high. A second
gate of the same size then ties the + gate to `inn`, so the slicer sees zero input for offset
trimming. The - gate reaches `inn` through a matching gate that is always on.

Each integrating node carries a fixed cap_cmim of about 38 fF and one trim bank of binary
weights of the kit's smallest unit (1.14 um square, about 2.1 fF). A set bit of `t4..t0` adds
its weight on the + side, a cleared bit adds it on the - side, and the - side has one more
fixed unit. Code 16 is balanced, and every code above 16 raises the threshold (the `inp - inn`
at which the decision flips) by about 4.5 mV.

We sized the trim from the kit's mismatch figures. The lv NMOS threshold mismatch is 3.9 mV um
at one sigma, so each 1.3 um^2 input device has 3.4 mV and the pair 4.8 mV. The latch pair,
referred back through the integration gain of about 3, and the current-factor terms bring the
estimate to about 5.6 mV, so 4 sigma is 22 mV against a trim range of at least 56 mV.

| Load or figure | Value |
|---|---|
| `inp` (pad side), `inn`, `clk` capacitance, clk low, tt | 27 fF, 37 fF, 24 fF |
| Kickback into a 2 pF Vref from 2 kohm, one slicer alone | 5.6 to 7.3 mV |
| Same with the rise and fall slicers on complementary clocks | 3.1 to 3.2 mV |

The two slicers of a lane share Vref and their clocks are complementary, so one slicer's input
pair draws its channel charge from Vref as the other's returns it. The pair figure is the one
that applies in a read.

| Figure (`slicer_deser` bench, schematic) | tt | ss | ff |
|---|---|---|---|
| `slicer_trim_step_mv` | 4.64 | 4.33 | 5.27 |
| `slicer_trim_range_mv` | 60.6 | 56.3 | 67.9 |
| `slicer_trim_reversals` | 0 | 0 | 0 |
| `slicer_cal_flip_code` | 16 | 16 | 16 |
| `slicer_cm_errors` (0.80 V and 0.95 V, 10 mV) | 0 | 0 | 0 |
| `slicer_decision_ps` (10 mV) | 270 | 337 | 215 |
| `slicer_kickback_mv` | 3.18 | 3.18 | 3.08 |
