# Secondary protection at the read inputs

The first lane put the gate of the DQS receiver's 16 um input device and the junctions of the
slicers' input switches straight on the pads, behind the primary diodes only. Each receiver input
now has an rppd in series and a local clamp pair behind it, as the kit's input cell does
(`sg13g2_SecondaryProtection`: about 590 ohm of rppd, an n+ and a p+ diode).

| Input | Series rppd | Clamps | Other load behind the resistor |
|---|---|---|---|
| DQS receiver | 2 um by 2 um, about 300 ohm | n+ 2 um^2, p+ 3.2 um^2 | input device gate |
| Each slicer, inp and inn | 1 um by 2 um, about 590 ohm | n+ 2 um^2, p+ 3.2 um^2 | 9 fF of cmim, the switch and the gate |

On DQ the section is also the matched delay that holds the data back to the strobe (see the note
on read timing at code 0), and inn carries an identical section so kickback stays common mode.
The DQS receiver takes half the kit's resistance, since every picosecond there adds to the
strobe's insertion delay. The pad cell itself is unchanged at 200 fF with its primary diodes. What the
receivers add sits behind their resistors.

## Clamp diodes

The first version used the kit's antenna diodes (`dantenna`, `dpantenna`) at the sizes of the
kit's cell. A path deck of 10 ns with a 100 ps step limit then took more than 170 CPU s against
19 s without them (schematic, tt), and every DQS-path and slicer bench slowed about tenfold. The
corner branch of the antenna diode model has 0.5 Mohm in series and no capacitance, which leaves
a floating internal node for the solver. The clamps are now the kit's ESD diodes
(`diodevss_2kv`, `diodevdd_2kv`) drawn at the antenna diodes' junction areas and perimeters, and
the same deck takes 16 CPU s.
