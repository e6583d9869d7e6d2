# Slicer trim step

The first StrongARM had a 4 um input pair and nothing on its integrating nodes but the devices,
about 6 fF each. A single 2.1 fF cap_cmim unit, the kit's smallest, moved the offset by 41 mV at
tt in a bisection deck (schematic), so a five-bit bank of such units could not give a step small
enough for the 12 mV limit of the specification after trim.

We put a fixed 5 um square cap_cmim (about 38 fF) on each integrating node, widened the pair to
10 um and the tail to 12 um to keep the decision fast, and split the trim into complementary
banks, so the total trim capacitance stays at 32 units for every code. The `slicer_trim` deck of
the `slicer_deser` bench now gives a largest step of 4.6 mV at tt, 4.3 mV at ss and 5.3 mV at
ff, with no reversal and at least 56 mV of range either side.
