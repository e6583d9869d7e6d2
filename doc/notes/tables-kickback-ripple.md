# Kickback ripple in the read step responses

The first read step run recorded the + gate of the rise slicer as it was, with both slicers
clocked every UI, so the gate carried a ripple at the clock period from each decision's kickback.
With the gate switched straight to the pad the ripple came to 150 to 176 mV peak to peak at tt and
96 to 134 mV at ss (`python3 -m kabdq.blocks.tables`, schematic, all three temperatures). With the
rppd input section on the gate it was 42 mV at the POD low level and 86 mV at the high level
(development run at tt, 25 C).

The model builds the gate voltage as the last settled level plus what every edge in the step
window still owes its final level. A ripple in the tables would therefore be added once for each
edge in the window, and the final entries would set the levels with a phase-dependent error.

The step responses are now written without that ripple. One clock period before each edge arrives
at the pad gives the ripple of the idling level in each copy, the rising copy's for the low level
and the falling copy's for the high level. The ripple of the first level is taken out, blended
into that of the final level as the step moves, with the blend found again after each of four
passes. What is left before the edge is 3 to 10 mV peak to peak in the same runs. The slicers
still load the gate as in a read, and the ripple's mean over a period stays in the levels.
