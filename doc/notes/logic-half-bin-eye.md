# Eye search without the next eye in range

The eye step places the sample point on the right edge of the first eye less half the width of
the next eye, because the left edge of bit 0's eye lies before delay code 0. In the half bin a
UI is 1.5625 ns, so the right edge of the next eye sits more than 3.1 ns after code 0, beyond the
delay range (1.0 ns at ff, about 2.8 ns at ss). The same happens in the full bin when the range
is short and the strobe early, as in the design-review case of a 1.05 ns range with 200 ps
insertion. The first version then timed out in its eye step: at every half-bin boot, and in a
half-bin pass that had no converted sample point to fall back on.

The step now takes the first placement whose edges it has seen. With code 0 inside the first eye
and the next eye closed in range, it keeps the rule above. With code 0 before the first eye and
both of its edges in range, it takes the middle of that eye. With only the gap to the next eye in
range, it takes the middle of the gap less half a UI, converted to codes with the ring's ps per
code. Only when none of these is in range does it place the stored sample point in ps with the
new ring figures, and a set with no sample point times out.
