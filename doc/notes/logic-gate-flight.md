# Read-gate flight seen to one word only

The read-gate step was planned to find the flight time in picoseconds and round it up to CK
cycles of each bin. In phy_ctrl, `arm`, `cmd_rd` and the bank reads all move on the word clock,
and the gate opens on a preamble only if `arm` rose at least one CK before the preamble's fall.
Sweeping the arm word therefore tells us only that the flight F satisfies
w Tw + CK <= F < (w + 1) Tw + CK, where w is the last arm word that still loads a bank. Nothing
on the ports shows where the preamble falls inside that word, so a flight of 2.8 ns and one of
7 ns look the same.

The first version stored the middle of that bracket. Converted to the half bin, whose CK is half
a full-bin word, that middle armed the gate one word late for a quarter of the flights: a model
sweep of the flight over one word in 50 ps steps failed every half-bin run from 14070 to 15620 ps
(`python3 -m kabdq.model flight-sweep`, model with the placeholder tt tables). We now store the
lower end of the bracket, w Tw + CK (1562.5 ps taken up to 1563 ps), and arm on the last word
edge at least one CK before the stored flight, so arm is never late in either bin. The latency
in CK is that flight rounded up per bin, and it places the word reads three words behind the end
of word 0 and the arm fall inside the last word, as before. For any flight in the bracket a bank
is read at least 1.5 word periods less the strobe path and load delay after it loads (about 5 ns
in the full bin) and at least one word period before it is loaded again.

Two things stay open. The arm fall lands inside the last word of the burst only for flights in
part of the bracket, and for the rest a gate that closes on `arm` would drop the last word. And the
rounding itself cannot be checked against the true flight. Both need a view of DQS below one
word, for example an arm retimed on CK inside the gate.
