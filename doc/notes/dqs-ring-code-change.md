# Ring mode and code changes

The first ring deck changed the code while the loop ran. At codes 64 and 127 it then measured
0.93 and 1.37 ns at tt instead of about 2.8 and 4.8 ns: the code change had launched extra edges,
and the longer loop kept three of them circulating, since the NAND line passes pulses far
shorter than its own delay.

The deck now lowers ring_en, waits for the line to settle, changes the code and raises ring_en
again, so the loop starts from rest with one edge in it. The logic must follow the same order:
change the delay code only while ring_en is low, and raise ring_en at least one line delay later.
