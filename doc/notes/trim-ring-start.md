# Ring start in the trim-path bench

The first run of the trim-path deck (tt, code 64) raised `ring_en` with the supplies and the delay
code already set. The slicer clocks then ran at about 1.0 ns with uneven spacing instead of the
3.06 ns loop period, because the loop carried several edges at once after power-up, and the
fall-slicer decision read at the word clock alternated between 1 and 0 (`trim_ring_errors = 2`).

The bench now keeps `ring_en` high for two word periods after power-up (it clears the gate), drops
it for one word period, longer than the line's delay at code 64, and raises it again. The loop then
restarts with one edge in flight, the period is 3.06 ns at tt and both decisions read as expected.
The logic must use the same sequence whenever it enters ring mode after a code change.
