# DQS receiver reference

In the first cut the DQS receiver compared the pad with the trained DQ Vref. The data slope at the
pad is about 1.36 mV/ps, so every Vref code (6.3 mV) moved the rising and falling strobe crossings
about 4.6 ps in opposite directions, and a Vref search of ten codes skewed the two slicer clocks
by some 90 ps.

The receiver now takes `vref_dqs` from a cell of its own, `dqs_ref`: three rppd units of about
380 ohm over eight of about 445 ohm between VDD and ground, with 0.7 pF of cap_cmim, drawing 224 to
301 uA over the corners. It sits at 75.8 % of VDD (0.911 V at tt, 0.866 V at ss, 0.956 V at ff,
operating point of `dqs_ref` alone, schematic), near the strobe's own midpoint at the pad after the
channel and above the DC POD midpoint of 73 %. The strobe's short low phases do not reach the DC
low level, so its crossings are centred higher: in the `dqs_code0` deck at ss the DQS pad swings
between 0.626 and 1.090 V (75.3 % of VDD at its middle). A reference at 72.7 % put the falling
strobe about 45 ps late. At ff the reference lies 6 mV above the 0.95 V that the receiver's
duty-cycle case drives. The
units must stay this low because a deck reads within a few nanoseconds of power-up. With
1.6 kohm units and 1 pF the time constant was about 6 ns, the reference sat at 64 % of its value
when the first reads came and strobe edges were lost. The receiver keeps its reference input as a
port, so its duty-cycle case can still drive it at 0.80 V and 0.95 V.

The `cases` bench checks the separation with three copies of the DQS path at code 0 fed from one
pad, whose slicer loads sit on DQ Vref codes 19, 29 and 39 (the trained code near the POD midpoint
and ten either side). `dqs_vref_skew_ps` is the spread of `clk_r` against `clk_f` over the three
copies.

A fixed share of VDDQ tracks the supply but not the termination. With the termination at the edge
of its 10 % tolerance the POD midpoint moves by about 15 mV against the reference, and at
1.36 mV/ps each strobe edge moves about 11 ps the opposite way to the other, which adds up to
22 ps of duty-cycle distortion. The receiver's duty-cycle case measures from the pad's crossing
of the reference it is given, so it does not include this, and no case covers it yet.
