# Slicer aperture for the timing margin

The aperture is found on one slicer alone (`slicer_aperture` deck). A step of the data either
side of Vref is moved against a single clock edge, and a bisection finds the latest data time at
which the decision still follows the step. The first version took the spread of that time over
rising and falling data of 20 and 200 mV. In a development run at tt (schematic, 25 C, slicer
with its rppd input section) it came to 336 ps, and to 65 ps with 100 and 200 mV, because a
falling step leaves the input section about 65 ps later than a rising one. That difference lies
in the step responses at the slicer gate already, so counting it again in the margin would be
wrong.

`aperture_ps` is therefore the larger shift of the flip time between 100 and 200 mV steps,
taken for rising and for falling data separately. The same development run gave 16 ps. The
search window reaches from 500 ps before the clock to 300 ps after it, because the flip lies
well ahead of the clock behind the input section and after it without one.
