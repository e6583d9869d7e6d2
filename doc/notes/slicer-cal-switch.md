# Slicer calibration switch

The first calibration switch joined the + gate to the - gate when `cal_en` was high, so the +
gate reached Vref through two switches in series and the - gate through one. Kickback from the
input pair then settled more slowly on the + gate. In the `slicer_decisions` deck at tt
(schematic, a slicer in calibration mode at codes 0 and 31) both codes decided low, although
code 0 should decide high with its offset of -60 mV, so the switch added well over 60 mV.

The switch now runs from `inn` to the + gate and has the size of the pad switch and of the
always-on switch on the - gate. A second switch, held off, sits on the - gate to match the idle
one on the + gate. The `slicer_calibration` deck, every code once with the pad 300 mV either
side of Vref, flips from high to low between codes 15 and 16 at tt, ss and ff, where the
`slicer_trim` deck puts the zero of the normal-mode offset.
