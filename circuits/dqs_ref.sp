* Fixed POD-midpoint reference of the DQS receiver

* Junction areas and perimeters are left to the model, which computes them from w and ng.

.subckt dqs_ref vref_dqs vdd vss

* 8 of 11 equal units, 72.7 % of VDDQ against the POD midpoint of 73.0 %
* Each unit is about 430 ohm, so the divider draws about 250 uA and settles to 1 % in 3 ns.
xtop0 vdd top1 vss rppd w=2u l=3u b=0 m=1
xtop1 top1 top2 vss rppd w=2u l=3u b=0 m=1
xtop2 top2 vref_dqs vss rppd w=2u l=3u b=0 m=1
xbottom0 vref_dqs bottom1 vss rppd w=2u l=3u b=0 m=1
xbottom1 bottom1 bottom2 vss rppd w=2u l=3u b=0 m=1
xbottom2 bottom2 bottom3 vss rppd w=2u l=3u b=0 m=1
xbottom3 bottom3 bottom4 vss rppd w=2u l=3u b=0 m=1
xbottom4 bottom4 bottom5 vss rppd w=2u l=3u b=0 m=1
xbottom5 bottom5 bottom6 vss rppd w=2u l=3u b=0 m=1
xbottom6 bottom6 bottom7 vss rppd w=2u l=3u b=0 m=1
xbottom7 bottom7 vss vss rppd w=2u l=3u b=0 m=1

* decoupling, 0.7 pF against the 0.9 kohm of the divider
xdecouple vref_dqs vss cap_cmim w=21.6u l=21.6u

* divider strings run beside the receiver, about 40 um
xcw_vref_dqs vref_dqs vss cparasitic c=6f

.ends dqs_ref
