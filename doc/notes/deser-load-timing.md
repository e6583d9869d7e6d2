# Deserialiser bank load timing

The bank load is timed from the fall slicer resolving the last bit of a word, because a one-word
burst ends with no strobe edge after that bit. The load must land before the next strobe edge
moves the shift stage. In the first cut the path ran through the done NAND, two inverters, a NOR
driving all four bank gates and the pointer, a NAND3 and an inverter. In a trace of the
deserialiser deck at ss (schematic, 300 mV inputs) the bank clock rose only about 180 ps before
the fall shift stage moved, which a 10 mV input, about 110 ps slower to resolve, would nearly use
up.

The path is now five gates: the done NAND, a NAND with the enable latch, a driver, the bank NAND
and its inverter. The bank NANDs select from pointer lines decoded while the load clock is low.
In traces of the same deck the bank clock now rises at least 427 ps (ss) before the shift stage
next moves. Bit 7 comes straight from the fall SR latch, which does not move at that strobe edge,
and its flip-flop has a later clock of its own, described in the note on the deserialiser bit 7
capture race.
