* Fixed reference of the DQS receiver at the strobe's own midpoint

* Junction areas and perimeters are left to the model, which computes them from w and ng.

.subckt dqs_ref vref_dqs vdd vss

* The strobe reaches the pad through the channel with its low level lifted, so its crossings
* are centred near 76 % of VDDQ, not at the DC POD midpoint of 73 %. Three top units of about
* 380 ohm over eight bottom units of about 445 ohm give 75.8 %, and the divider draws about
* 250 uA and settles to 1 % in 3 ns.
xtop0 vdd top1 vss rppd w=2u l=2.6u b=0 m=1
xtop1 top1 top2 vss rppd w=2u l=2.6u b=0 m=1
xtop2 top2 vref_dqs vss rppd w=2u l=2.6u b=0 m=1
xbottom0 vref_dqs bottom1 vss rppd w=2u l=3.12u b=0 m=1
xbottom1 bottom1 bottom2 vss rppd w=2u l=3.12u b=0 m=1
xbottom2 bottom2 bottom3 vss rppd w=2u l=3.12u b=0 m=1
xbottom3 bottom3 bottom4 vss rppd w=2u l=3.12u b=0 m=1
xbottom4 bottom4 bottom5 vss rppd w=2u l=3.12u b=0 m=1
xbottom5 bottom5 bottom6 vss rppd w=2u l=3.12u b=0 m=1
xbottom6 bottom6 bottom7 vss rppd w=2u l=3.12u b=0 m=1
xbottom7 bottom7 vss vss rppd w=2u l=3.12u b=0 m=1

* decoupling, 0.7 pF against the 0.9 kohm of the divider
xdecouple vref_dqs vss cap_cmim w=21.6u l=21.6u

* divider strings run beside the receiver, about 40 um
xcw_vref_dqs vref_dqs vss cparasitic c=6f

.ends dqs_ref
