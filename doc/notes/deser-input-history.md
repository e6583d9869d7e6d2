# Deserialiser input stage

The SR latches first took the slicer outputs straight into NAND gates. A NAND input presents a
load that depends on the latch state, so the slicer threshold moved with the previous decision.
In the `slicer_trim` deck at tt (schematic) code 17 read 8.4 mV between 2.3 mV (code 16) and
10.6 mV (code 18). A direct look showed the decision at 8.3125 mV flipping with the operating
point of the bench's SR latch, which also forced gmin stepping at every bisection step.

The deserialiser now buffers each slicer output with an inverter, whose load is the same before
every decision, and builds the SR latches from NOR gates behind them. The done gate of the fall
slicer stays on the outputs because it sees both of them high before every decision. The same
deck now gives steps of 3.7 to 4.7 mV at tt, monotonic, and code 17 reads 6.2 mV.
