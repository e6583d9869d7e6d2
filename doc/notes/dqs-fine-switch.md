# Delay line fine load switches

The fine load first hung each cap_cmim unit from the line output with an NMOS switch on its bottom
plate. On a falling output the floating bottom plate of an off unit was pulled below ground until
the switch junction conducted, so off units loaded falling edges and the fine steps were uneven
(17 to 27 ps at ss in the `dqs_path` sweep, schematic).

The switches are now pass gates on the top plates, with the bottom plates on vss, so an off unit
floats with no path to the output. The pass gates made the falling fine step about 20 % larger
than the rising one, so the last return NAND alone has wider NMOS devices. The stage 0 return
NAND (4.2 and 5.2 um NMOS, 4.8 um PMOS), the unit caps (2.8 um square) and the switches are
scaled together, so the fine steps keep their size. The `dqs_path` bench at ss (schematic) gives
fine steps of 22 to 29 ps on the rising edge and 24 to 26 ps on the falling edge.

The kit's MOS subcircuits take their pins as drain, gate, source and bulk. A pass gate netlisted
with gate and source swapped shorts the code inverters to the output and gives negative fine
steps.
