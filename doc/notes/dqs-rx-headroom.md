# DQS receiver headroom

The first receiver was a single NMOS pair on the pad and Vref with a PMOS mirror load. With the pad
high at VDDQ the tail sits about one gate-source voltage below the pad, near 0.6 V at ss, while a
3 um mirror diode carrying 300 uA dropped to 0.39 V. The pad device then had less drain voltage
than source voltage, the Vref device took the tail current back, and at ss with Vref at 0.95 V
the output never switched (char deck of the receiver, schematic). Diode loads on both sides fail
the same way, since they sit at 0.3 to 0.5 V at ss.

The pair now has 750 ohm rppd loads, which set its output level by resistance and not by a
threshold. With the 200 uA bleeds it first carried, its outputs stayed between about 0.75 V and
1.07 V at ss and never pulled the pair out of saturation. The bleeds have since gone (see the note
on the receiver's tail currents), which lifts the outputs to about VDD less 230 mV. The gain
stages after the pair see a fixed common mode that does not follow Vref or the pad level.
