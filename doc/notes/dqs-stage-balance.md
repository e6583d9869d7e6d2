# Delay line stage balance

The first stage sizing had small turn NANDs driving wide return NANDs. A stage adds one forward
and one return NAND, but a code step also swaps which turn NAND the edge crosses, and the swap
counts twice, so any rise and fall difference in the turn showed up as stages that alternated
between 75 and 146 ps at ss (stage char deck, schematic). That put the step across a stage
boundary far above the specification's 30 ps.

Every NAND in the stage is now sized for equal rise and fall delay with its own load, and the
turn NAND's signal PMOS (1.23 um) was set so the two edge directions cross a stage in the same
time. The interior stages now measure 89 to 92 ps at ss and 46 to 48 ps at ff on both edges in
the `dqs_path` sweep.
