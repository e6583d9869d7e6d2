# DQS receiver duty cycle

Behind the rppd input pair, a single NMOS pair with a PMOS mirror gave an output whose rising edge
went through the mirror and whose falling edge did not. The difference moved with corner, so no
sizing held it: the receiver char deck (schematic, Vref 0.80 and 0.95 V, 80 and 150 ps edges) gave
-26 to +49 ps of duty-cycle distortion over tt, ss and ff. A cross-coupled pair between two
swapped stages did not help, because the output still followed one side.

Two identical mirror stages with swapped inputs now drive one node, one through an inverter, so
each DQS edge is the mean of one mirror edge and one direct edge, and the mirror's delay appears
on both edges alike. The `dqs_rx` deck of the `cases` bench of `dqs_path` (schematic) gives
`dqs_rx_dcd_ps` of 11.0 ps at tt, 16.3 ps at ss and 4.9 ps at ff, against the 25 ps budget of the
read timing, with the mirror stages at the smaller size that the note on DQS insertion delay
gives.
