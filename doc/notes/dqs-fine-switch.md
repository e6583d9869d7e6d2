# Delay line fine load switches

The fine load first hung each cap_cmim unit from the line output with an NMOS switch on its
bottom plate. On a falling output the floating bottom plate of an off unit was pulled below
ground until the switch junction conducted, so off units loaded falling edges and the fine steps
were uneven (17 to 27 ps at ss in the `dqs_path` sweep, schematic).

The switches are now pass gates on the top plates, with the bottom plates on vss. In the first
netlist of that change the pass gates had gate and source swapped, which shorted the code
inverters to the output and made the fine steps negative; the pin order is now drain, gate,
source, bulk as the kit's subcircuit wants. With the pass gates the falling fine step came out
20 percent larger than the rising one, so the last return NAND alone has wider NMOS devices
(2.8 and 3.5 um), which brings both edges to 20 to 25 ps at ss.

To shorten the code-0 path, the stage 0 return NAND (now 4.2 and 5.2 um NMOS, 4.8 um PMOS), the
unit caps (2.8 um square) and the switches were later scaled up together by about 1.5, so the
fine steps keep their size. The `dqs_path` bench at ss (schematic) gives fine steps of 22 to
29 ps on the rising edge and 24 to 26 ps on the falling edge.
