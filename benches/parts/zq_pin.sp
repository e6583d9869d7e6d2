* Board side of the ZQ pin, a 240 ohm precision resistor to ground
* This is the board part outside the IP, so it is an ideal resistor with the trace and package
* capacitance beside it.

.subckt zq_pin zq vss
rzq zq vss 240
czq zq vss 1p
.ends zq_pin
