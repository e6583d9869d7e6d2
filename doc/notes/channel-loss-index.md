# Loss read from a one-point sweep

The channel deck first computed `loss_db` as `-db(2*v(far)[0])` after `ac lin 1 640meg 640meg`.
ngspice 45 stores a one-point sweep as a scalar and stops with "indexing a scalar (far)", so
`loss_db` was never printed and the row had no figure.

The deck now takes `-db(2*v(far))` on the one-point vector without an index. The value,
4.194 dB, equals |S21| at 640 MHz read from the 10 MHz sweep of the same run.
