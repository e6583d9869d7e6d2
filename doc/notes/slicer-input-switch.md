# Slicer input switch

The first slicer reached its + gate through a transmission gate of 2 um NMOS and 4 um PMOS, sized
at about 400 ohm. At the POD low (0.55 V) both devices are close to threshold, and a DC sweep of
the gate alone at ss and -40 C gave 16.2 kohm (schematic). The read eye at ss was then 36 mV
smaller at the gates than at the pad.

The four gates (pad, calibration, reference and its idle twin) are now 12 um and 24 um with four
fingers each, which gives 1.26 kohm in the same sweep, against the 2 kohm aim. The same sweep at
8 um and 16 um gave 2.2 kohm. All four stay equal, so the kickback settles alike on both gates in
either mode, and the calibration inverter was doubled to drive them. The wider gates add about
60 fF of junction and channel capacitance at each slicer gate, which becomes part of the matched
delay ahead of the slicers (see the note on read timing at code 0).
