# Skin branches from a least-squares fit

A least-squares fit of the eleven skin-effect branch conductances to Rdc sqrt(1 + j f/f0), run
in numpy outside the project, matched the target within 1 % but gave irregular values, and with
the top corner at 31.6 GHz it returned a negative branch resistance. A negative resistor in
the ladder would make the channel active at some frequencies.

The branches then followed a fixed progression: each corner was sqrt(10) above the last, from
1 MHz to 100 GHz, and R rose and L fell by 10^(1/4) per branch. The real part followed sqrt(f)
within about 3 % from 30 MHz to 10 GHz, and every element was positive. The present channel fits
only the resistances of four cells at fixed poles about a decade apart, and its generator stops if
any of them comes out without positive resistance.
