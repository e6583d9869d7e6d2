# ZQ comparator kickback

The first `zq_cal` took the sensed node through 1 um and 2 um select and swap switches and had
a cmim only on the divider tap. Both searches at tt ended on pull-up code 56, straight and
swapped alike, where the slice sweep of the `driver` bench puts the 240 ohm crossing at code 35
(`blocks --only zq`, schematic). At code 35 the inputs sat 1 mV apart before the clock edge and
both fell by about 200 mV during the decision, because the 10 um by 0.5 um pair takes its
channel charge from them. The sensed path and the reference path recovered at different rates,
so the error moved the reference rather than the comparator, and swapping could not cancel it.

We made the two paths alike. The reference now passes an always-on copy of the select switch,
`sense` and `ref` each carry a 0.6 pF cmim, and the select and swap switches are 8 um and 16 um
transmission gates. The searches at tt now end on codes 36 and 36 (straight, swapped) against a
crossing between 35 and 36.
