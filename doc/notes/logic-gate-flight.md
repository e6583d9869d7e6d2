# Read-gate flight seen to one word only

The read-gate step was planned to find the flight time in picoseconds and round it up to CK
cycles of each bin. While `arm`, `cmd_rd` and the bank reads all moved on the word clock, the gate
step could only find the last arm word w that still loaded a bank, which brackets the flight F to
w Tw + CK <= F < (w + 1) Tw + CK. Nothing on the ports showed where the preamble fell inside that
word, so a flight of 2.8 ns and one of 7 ns looked the same.

The first version stored the middle of that bracket. Converted to the half bin, whose CK is half a
full-bin word, that middle armed the gate one word late for a quarter of the flights: a model
sweep of the flight over one word in 50 ps steps failed every half-bin run from 14070 to 15620 ps
(`python3 -m kabdq.model flight-sweep`, model with the placeholder tt tables). Storing the lower end
of the bracket instead kept the arm early in both bins, but it stored 7813 ps at every corner and
in both bins, so the rule that the flight is stored in ps and rounded up per bin was never
exercised, and the arm's fall landed inside the last word of the burst only for part of the
bracket.

The arm now goes to the gate through the arm serialiser on CK, one full-bin CK a step in both
bins, and the stored flight is the centre of a one-CK bracket (see the note "Read-gate arm on
CK").
