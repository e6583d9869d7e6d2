# DRAM model test started at the wrong pin voltage

The first DRAM model test measured the rise of a pin after its driver switched on at 1 ns, and
the measurement failed (out of interval). With both switches open the pin's only DC paths were
the 1 Tohm off resistances to the drive node and to `vddq_dram`, so the operating point put the
pin at 1.2 V and it never crossed 63 % of VDDQ.

The test pin now has 1 Mohm to ground, which holds it at 0 V before the driver switches on.
The rise then takes 34 ps to 63 % (34 ohm into 1.0 pF), as `tests/test_dram.py` checks.
