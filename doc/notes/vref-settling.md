# Vref settling

The first ladder used 100 ohm rppd units and a six-level binary tree of small transmission gates.
In the vref_settle deck at tt (schematic) Vref was still 23 mV (3.5 LSB) from its final value
148 ns after a step from code 63 to code 0. Six gates in series, all weak near the bottom of the
Vref range where neither device has much overdrive, plus the ladder's own 4.6 kohm at code 0,
charged the 2 pF with a time constant near 40 ns.

The ladder now uses 50 ohm units (186 in all, about 130 uA from VDDQ) and a two-level tree: one-hot
decoded eight-to-one at the taps and again at the groups, so only two gates sit in series. The
gates have wide PMOS devices, because Vref stays above 57 % of VDDQ where the NMOS barely conducts.
The worst of the 0 to 63 and 63 to 0 steps now settles to 1 LSB in 37 ns at tt, 51 ns at ss and
28 ns at ff (vref_settle_ns).
