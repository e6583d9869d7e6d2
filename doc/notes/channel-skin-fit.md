# Skin branches from a least-squares fit

A least-squares fit of the eleven skin-effect branch conductances to Rdc sqrt(1 + j f/f0), run
in numpy outside the project, matched the target within 1 % but gave irregular values, and with
the top corner at 31.6 GHz it returned a negative branch resistance. A negative resistor in the
ladder would make the channel active at some frequencies. Eleven closely spaced branches leave
the fit free to trade one branch against its neighbours, and nothing in an unconstrained fit
keeps them positive.

The present channel has four skin cells with their poles fixed about a decade apart (30 MHz to
15 GHz) and fits only their resistances. The chain is within 4.8 % of the target in resistance
and 5.1 % in reactance from 10 MHz to 5 GHz, every element is positive, and
`python3 -m kabdq.channel_fit` stops if any resistance comes out otherwise.
