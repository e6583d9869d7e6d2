# Mismatch bench cost

A mismatch sample must be one ngspice run, so the first `mismatch` deck held both slicers,
`zq_cal` on its pin and the whole `io_pin` in one circuit and ran every search there. Each
decision then paid for about 800 devices: a 1.8 ns transient took 5 s and its operating point
1.3 s, and seed 1 cost 343 CPU seconds against the 90 s a sample may take.

The run now holds three circuits in one ngspice session. The slicers' deck loads `zq_cal` on its
pin with `source` when the trims are done, and then `io_pin`, so each search solves only its own
block. A sample now costs 18 to 26 CPU seconds (30 samples, schematic, development runs before the
slicer repair).

The draws stay those of the single circuit only if the later circuits leave the generator alone.
They include the sample's model header without its `.option seed`, because ngspice reseeds its
generator at every `.option seed`: a second circuit that set it again drew exactly the values of
the first, which would have given the replica slices the same mismatch as the pin. Without it the
generator runs on, and with the same blocks in the same order the draws are those of the
single-circuit deck. Seed 1 gave the same pin figures to the last digit.
