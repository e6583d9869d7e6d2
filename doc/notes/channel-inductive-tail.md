# Pad above the rail from the channel's inductive tail

An earlier 1.0 ns channel reached 4.19 dB at 640 MHz by scaling its skin branches up, with
corners down to 1 MHz. Its series resistance was 3.5 ohm at DC but 7 to 15 ohm over nanoseconds,
and the slow branches held the DC current of a POD low in large inductances (42 nH a section in
the slowest, 1.3 uH along the trace). When the driver switched high that current kept flowing
through the fast branches and lifted the near end above VDDQ. The transistor lane at tt put the
controller pad at 1.58 V. A step deck run by hand (not kept), with an ideal 34 ohm driver,
0.48 pF at the near end and 40 ohm to VDDQ with 1.0 pF at the far end, gave 1.380 V at the near
end. The POD write of `benches/channel.sp` at tt gave 180 mV of overshoot on that channel and a
low drop of 89 mV against 54 mV at DC.

The loss must come from the trace itself and not from scaled branches. The channel is now 552 mm
of stripline whose DC resistance, skin effect and dielectric loss follow from its cross-section,
with the loss spread along the trace. The same step deck with the loss in a 3.3 ns ladder gave
1.260 V. The present model of that trace gives 57.5 mV of overshoot and a low drop of 105 mV
against 90 mV at DC in the POD write at tt (`benches/channel.sp`, schematic), which the note on
the bench channel explains.
