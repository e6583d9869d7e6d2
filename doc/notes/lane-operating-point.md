# Lane operating point

The first deck of the whole lane stopped before its transient began, because ngspice found no
operating point with every supply, clock and code source at its final value at time 0. About
4,300 PSP devices in latches, dividers and the delay line had no preferred state, and gmin and
source stepping both gave up.

Every source of the lane now starts at 0 V, and the supplies and static levels ramp to their
values between 0.1 and 0.6 ns (`POWER_UP` in `kabdq/lane.py`). The operating point at time 0 is
then the trivial one, and the reset, `ptr_rst` and the first word-clock edge come after the ramp,
so every state element is set by the circuit itself. The DRAM model's switches use 10 mohm and
1 Gohm, which keeps the matrix well scaled while the termination and driver switches change
state during the ramp.
