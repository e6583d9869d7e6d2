# Serialiser retiming edge

The first serialiser sampled its mux tree on the ck_i falling edge, half a CK period after the
load register and the tree selects switched. In the write_path bench at tt (schematic) two of
48 bits were wrong, bit 0 of the first word and bit 1 of the third, both carrying the previous
word's value. The divider puts ck4 about 460 ps after the ck_i edge at tt, and the register
clock-to-out and two mux stages then need more than the 781 ps left before the falling edge.

We now sample the tree on the ck_i rising edge, just before each select change. The divider
delay becomes the hold margin and a whole CK period less that delay is the setup. The even bits
leave while ck_i is low and the odd bits one half period later through a latch, so bit 0 starts
on a ck_i falling edge, 7 UI after the wclk edge. The same bench now gives no bit errors at tt,
ss and ff, with at least 640 ps of setup (ss) and 226 ps of hold (ff) at the retiming flops.
