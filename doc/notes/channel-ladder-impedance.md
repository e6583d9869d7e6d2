# Channel ladder too short for its loss

The first channel kept 0.1 ns of its delay in a ladder of 10 sections and put all of the loss
there, with 0.9 ns in a lossless line. An ABCD-matrix evaluation of that ladder in numpy (not
kept in the project), with its loss set to 4.2 dB at 640 MHz, gave a return loss of only
10.3 dB at 300 MHz, 9.8 dB at 640 MHz and 12.0 dB at 1.28 GHz.

With the whole loss in 0.1 ns, the resistance and internal reactance of the skin branches
exceed the section's own wL, so the ladder's impedance rises well above 50 ohm. The loss must be
spread over a length of line comparable to the trace it stands for.

The present channel spreads the loss over 80 lumps along its whole length, and its worst return
loss up to 5 GHz is 24.2 dB, the distributed line's own (`python3 -m kabdq.channel_fit
--compare` and the `.ac` sweep of `benches/channel.sp`, schematic).
