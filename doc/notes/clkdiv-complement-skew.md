# Divider complement skew

The true outputs of the divider go through two inverters and the complements through a pass
gate and one inverter, with a weak cross-coupled pair on the outputs. In the write_path bench
(schematic) ck4_b crossed 10 to 12 ps after ck4 at tt and up to 17.7 ps at ss. The counter flop
drove both branches from a minimum output inverter, and the pass gate branch, which carries the
larger load, was the slower one.

We doubled the output inverter of the two counter flops. The crossing skew is now at most 5 ps
at tt, 7.3 ps at ss and 5.6 ps at ff for both ck2 and ck4, measured at the serialiser pins.
