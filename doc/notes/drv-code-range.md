# Driver code range

The first slice had 0.6 um pull-up fingers, 0.24 um pull-down fingers and 1.6 um long rppd
(about 120 ohm). In a sweep of that slice over all codes with the pad held at VDDQ/2
(schematic) the pull-down rule code at ss was 60 of 63, leaving no room for the ZQ search, and
one LSB near the rule code at ff was about 3 % of the pull-up resistance. A larger rppd share
makes the slice less sensitive to the transistor corner, so the codes at ss and ff move closer
together and the LSB at ff shrinks.

The rppd is now 2 um long (about 150 ohm of the 240 ohm at tt) with 0.7 um pull-up fingers and
0.31 um pull-down fingers. In the drv_slice_sweep deck the rule codes are 35/36 at tt, 55/57 at
ss and 22/25 at ff (pull-up/pull-down), code 63 gives 228 and 230 ohm per slice at ss, and the
largest LSB next to the rule code is 2.5 % at ff. A hand run of that deck with crossed passives
(ss with res_bcs, ff with res_wcs) gave rule codes 44/48 and 27/30.
