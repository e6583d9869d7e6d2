# ZQ input settling

With 0.6 pF on `sense` behind the first 4 um select switches, a step of the pull-up code from 0
to 36 at tt left `sense` at 0.520 V a quarter word clock later and 0.589 V half a word clock
later, against 0.603 V settled, and the decision came out wrong in both (a settling deck of
`zq_cal` on its pin, schematic). The pin itself had settled to within 1 mV.

We doubled the select and swap switches to 8 um and 16 um. Codes must still be in place one
word clock before the clock edge for a full-scale step, which the `zq_settle_errors` figure of
the `blocks` bench checks at every corner. A step of two codes is decided right after a quarter
word clock.
