# Model bench clock cost

The byte-lane run ramps temperature from 25 C to 105 C, down to -40 C and back at 10 C/ms, which is
29 ms of simulated time, about 4.6 million word clocks and 37 million bit clocks. Clocking
`bit_clk` throughout took 26 CPU s even with a `phy_ctrl` that held its outputs at reset, so the
real logic would have pushed the run past the minute it is allowed. A bare Verilator 5.046 bench
(`--binary --timing -O2`) with the same two clocks and nothing else took 21.8 CPU s for 31 ms, so
each timed clock edge costs about 0.27 us and the clocks alone were the run.

The model evaluates nothing on a bit clock unless a read burst is on its way to the slicers or the
ring is running. It now says so through `needs_bit_clock()`, and the byte-lane bench runs the word
clock alone in a word where that is false and no `cmd_rd` is being sampled. This loses nothing,
because a burst cannot reach the slicers within the word of its command (the DRAM latency alone is
4.71 ns, and the first strobe edge follows one CK after the preamble). The model takes `ptr_rst`
on the word clock, because a reset in an idle word would otherwise go unseen.

| Run (`python3 -m kabdq.model byte-lane tests/cases/tables_tt.txt`, placeholder tt tables, seed 1) | CPU s |
|---|---|
| held-at-reset `phy_ctrl`, bit clock always | 25.7 |
| held-at-reset `phy_ctrl`, bit clock only when needed | 3.7 |
| real `phy_ctrl` with its rule checker, bit clock only when needed | 24 |
