# Channel ladder too short for its loss

The first channel kept 0.1 ns of the delay in a ladder of 10 sections and put all of the loss
there, with 0.9 ns in the lossless line. An ABCD-matrix evaluation of that ladder in numpy,
with its loss set to 4.2 dB at 640 MHz (not kept in the project), gave a return loss of only
10.3 dB at 300 MHz, 9.8 dB at 640 MHz and 12.0 dB at 1.28 GHz. With the whole loss in 0.1 ns the
resistance and internal reactance of the skin branches exceed the section's own wL, so the
ladder's impedance rises well above 50 ohm.

The ladder then kept 0.3 ns in 30 sections of 10 ps. The same evaluation gave 11.2, 13.8 and
20.8 dB at those frequencies, and the `.ac` run of that channel agreed (worst 11.2 dB at 300 MHz).
The present channel spreads the loss of a longer trace over 80 lumps along its whole length, and
its worst return loss up to 5 GHz is 24.2 dB, the distributed line's own.
