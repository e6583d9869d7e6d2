# Driver duty-cycle distortion

On a POD line the pad follows the pull-down alone. When the pull-down lets go, the far-end
termination lifts the pad to VDDQ at once, and the pull-up only arrives later. A version that
made the pull-down wait for a replica of the pull-up gate before turning on delayed every falling
pad edge by that replica path. In the drv_edges deck at tt (schematic) drv_dcd_ps was 247 ps, and
still 161 ps with a delay chain in front of the pull-down gating.

We dropped the replica wait on the pull-down side and built its path from stages sized for equal
rise and fall: a NAND2, three inverters, the leg NAND2 and the leg inverter. The input inverter on
din is 1.4/1 um rather than 2/1 um, because at 2/1 um it alone skewed the two edges by 28 ps at ss.
The same deck now gives drv_dcd_ps of 6.6 ps at tt, 8.4 ps at ss and 4.0 ps at ff, while the data
at din from the bench buffer already shows 0.4, 4.4 and 1.0 ps (drv_din_dcd_ps).
