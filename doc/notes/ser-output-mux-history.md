# Output mux delay depending on data history

The 2:1 output mux of ser and ser_dqs was first built from clocked inverters with the data
devices next to the rails. In the write_path bench at tt (schematic) the first strobe edge of
every burst came 11 ps later than the others. The stack node between the off data device and the
clock device keeps its charge from the earlier bit and dumps it on the mux output when the clock
device turns on, so dout would see the same delay after a change of either mux input.

We moved the clock devices to the rails, so each stack node is set through the data device in
the half period before its branch is selected. The first strobe edge now matches the others.
Edges of one kind still differ by up to 5 ps (ss). The odd-bit input of the branch just
deselected changes about 230 ps after the clock edge (tt), while the mux output is still moving,
and couples into it. We leave this because it stays well inside the duty-cycle and strobe
limits. The change made the stage slower, so the mux and output inverter widths were swept again
at all three corners on a deck with the output stage alone, and the spread of every dout edge
against the UI grid is now at most 6.4 ps.
