# Channel cost in the transistor lane

The 330-cell channel (10 ps LC cells with skin and Debye branches, 3.3 ns of ladder) made the lane
transient far slower. A 5 ns piece of the lane at tt (every block as transistors, both channels,
`.tran 2p 5n 0 20p`) took 1,599 Newton iterations at 476 timepoints with 21,373 equations, against
1,214 iterations at 348 timepoints and 15,887 equations with each channel replaced by two 50 ohm
resistors. The ladder's own elements were cheap. The two channels alone solve an iteration in
about 1 ms. The cost was in the time steps, because every ladder capacitor and inductor takes part
in ngspice's truncation-error control. The extra timepoints of the piece fell in its first 2 ns,
while the supply ramp stirs the pad and the DRAM termination switches on, with every channel node
near 0 V, where that control is tightest. A 32 ns POD write through two channels at a 20 ps
maximum step (channels and loads alone, deck not kept) needed 2,920 timepoints with the ladder
against 1,746 with an ideal line.

The channel now carries its delay in lossless T lines with `rel=10`, which set no breakpoints
and take no part in that control, and its loss in 80 lumps between them. The 100 GHz Debye branch,
whose 1.6 ps time constant was the stiffest element, is folded into the line capacitance. The
same piece takes 1,239 iterations at 351 timepoints with 18,935 equations, and the POD write deck
takes 1,951 timepoints. Fewer lumps cost no fewer steps, and 40 or 48 of them put the stop band
of their spacing at 5.3 or 6.4 GHz, so 80 are used.
