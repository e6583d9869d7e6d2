* Write serialiser, eight bits to one, d0 first
* Junction areas and perimeters are left unset, so the model derives them from w and ng.

.subckt ser_inv a y vdd vss wn=0.3u wp=0.6u ng=1
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
.ends ser_inv

* drives y only while en is high, data devices next to the rails
.subckt ser_tinv a y en en_b vdd vss wn=0.3u wp=0.6u
xp1 p1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xp2 y en_b p1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xn2 y en n1 vss sg13_lv_nmos w={wn} l=0.13u ng=1
xn1 n1 a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends ser_tinv

.subckt ser_tg a b en en_b vdd vss wn=0.3u wp=0.6u
xn a en b vss sg13_lv_nmos w={wn} l=0.13u ng=1
xp a en_b b vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends ser_tg

* transparent while en is high
.subckt ser_latch d q en en_b vdd vss won=0.3u wop=0.6u
xpass d m en en_b vdd vss ser_tg
xfwd m mb vdd vss ser_inv
* keeper at minimum width, off while the latch is open
xkeep mb m en_b en vdd vss ser_tinv wn=0.15u wp=0.3u
xout mb q vdd vss ser_inv wn={won} wp={wop}
.ends ser_latch

* rising edge of ck
.subckt ser_dff d q ck ck_b vdd vss won=0.3u wop=0.6u
xmaster d m ck_b ck vdd vss ser_latch
xslave m q ck ck_b vdd vss ser_latch won={won} wop={wop}
.ends ser_dff

* y = not (sel ? a : b)
.subckt ser_mux a b y sel sel_b vdd vss wn=0.3u wp=0.6u
xa a y sel sel_b vdd vss ser_tinv wn={wn} wp={wp}
xb b y sel_b sel vdd vss ser_tinv wn={wn} wp={wp}
.ends ser_mux

* y = not (sel ? a : b) with the clock devices at the rails
* No stack node is left floating with charge from an earlier bit, so the delay does not depend
* on the data history.
.subckt ser_omux a b y sel sel_b vdd vss wn=1u wp=2u
xpa1 pa sel_b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xpa2 y a pa vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xna2 y a na vss sg13_lv_nmos w={wn} l=0.13u ng=1
xna1 na sel vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xpb1 pb sel vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xpb2 y b pb vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xnb2 y b nb vss sg13_lv_nmos w={wn} l=0.13u ng=1
xnb1 nb sel_b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends ser_omux

* true and complement clocks for the output mux
.subckt ser_split ck ct cb vdd vss
xt1 ck t1 vdd vss ser_inv wn=0.3u wp=0.6u
xt2 t1 ct vdd vss ser_inv wn=0.6u wp=1.2u
* the pass gate stands in for xt1, narrow so both outputs cross together at every corner
xdelay ck c1 vdd vss vdd vss ser_tg wn=0.2u wp=0.4u
xc2 c1 cb vdd vss ser_inv wn=0.6u wp=1.2u
* weak cross-coupled pair pulls the crossings together
xk1 ct cb vdd vss ser_inv wn=0.15u wp=0.3u
xk2 cb ct vdd vss ser_inv wn=0.15u wp=0.3u
.ends ser_split

.subckt ser d0 d1 d2 d3 d4 d5 d6 d7 ck_i ck2 ck2_b ck4 ck4_b dout vdd vss

* load register on ck4
xl0 d0 l0 ck4 ck4_b vdd vss ser_dff
xl1 d1 l1 ck4 ck4_b vdd vss ser_dff
xl2 d2 l2 ck4 ck4_b vdd vss ser_dff
xl3 d3 l3 ck4 ck4_b vdd vss ser_dff
xl4 d4 l4 ck4 ck4_b vdd vss ser_dff
xl5 d5 l5 ck4 ck4_b vdd vss ser_dff
xl6 d6 l6 ck4 ck4_b vdd vss ser_dff
xl7 d7 l7 ck4 ck4_b vdd vss ser_dff

* 8:4 on ck4, 4:2 on ck2
* The ck_i rising edge samples the tree just before each select change. The divider delay is
* the hold margin and the full CK period less that delay is the setup.
xm0 l0 l4 pa ck4 ck4_b vdd vss ser_mux
xm1 l2 l6 pb ck4 ck4_b vdd vss ser_mux
xm2 l1 l5 qa ck4 ck4_b vdd vss ser_mux
xm3 l3 l7 qb ck4 ck4_b vdd vss ser_mux
xm4 pb pa p ck2 ck2_b vdd vss ser_mux
xm5 qb qa q ck2 ck2_b vdd vss ser_mux

* retiming clocks on ck_i
xci1 ck_i ci_b vdd vss ser_inv wn=0.3u wp=0.6u
xci2 ci_b ci vdd vss ser_inv wn=0.6u wp=1.2u

* both halves retimed on the ck_i rising edge, odd bits held one more half period
xfp p y ci ci_b vdd vss ser_dff won=0.6u wop=1.2u
xfq q q_early ci ci_b vdd vss ser_dff
xlq q_early x ci_b ci vdd vss ser_latch won=0.6u wop=1.2u

* 2:1 on ck_i, even bits while ck_i is low
xsplit ck_i cm cm_b vdd vss ser_split
* widths balance rise and fall of dout at every corner
xmo x y ob cm cm_b vdd vss ser_omux wn=1u wp=2.2u
* sized for seven predriver inputs and 100 um of wire
xout ob dout vdd vss ser_inv wn=2.1u wp=4u ng=2

* clock wires across the register, 60 um, and the 4:2 muxes, 20 um
xcw_ck4 ck4 vss cparasitic c=9f
xcw_ck4_b ck4_b vss cparasitic c=9f
xcw_ck2 ck2 vss cparasitic c=3f
xcw_ck2_b ck2_b vss cparasitic c=3f
* ck_i retiming clocks, 20 um
xcw_ci ci vss cparasitic c=3f
xcw_ci_b ci_b vss cparasitic c=3f
* register to mux, 10 um each
xcw_l0 l0 vss cparasitic c=1.5f
xcw_l1 l1 vss cparasitic c=1.5f
xcw_l2 l2 vss cparasitic c=1.5f
xcw_l3 l3 vss cparasitic c=1.5f
xcw_l4 l4 vss cparasitic c=1.5f
xcw_l5 l5 vss cparasitic c=1.5f
xcw_l6 l6 vss cparasitic c=1.5f
xcw_l7 l7 vss cparasitic c=1.5f
* stage to stage, 15 um each
xcw_p p vss cparasitic c=2.2f
xcw_q q vss cparasitic c=2.2f
.ends ser
