* Write strobe, a copy of the serialiser's 2:1 stage on ck_q
* Junction areas and perimeters are left unset, so the model derives them from w and ng.

.subckt ser_dqs_inv a y vdd vss wn=0.3u wp=0.6u ng=1
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
.ends ser_dqs_inv

.subckt ser_dqs_tinv a y en en_b vdd vss wn=0.3u wp=0.6u
xp1 p1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xp2 y en_b p1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xn2 y en n1 vss sg13_lv_nmos w={wn} l=0.13u ng=1
xn1 n1 a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends ser_dqs_tinv

.subckt ser_dqs_tg a b en en_b vdd vss wn=0.3u wp=0.6u
xn a en b vss sg13_lv_nmos w={wn} l=0.13u ng=1
xp a en_b b vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends ser_dqs_tg

.subckt ser_dqs_latch d q en en_b vdd vss won=0.3u wop=0.6u
xpass d m en en_b vdd vss ser_dqs_tg
xfwd m mb vdd vss ser_dqs_inv
xkeep mb m en_b en vdd vss ser_dqs_tinv wn=0.15u wp=0.3u
xout mb q vdd vss ser_dqs_inv wn={won} wp={wop}
.ends ser_dqs_latch

.subckt ser_dqs_dff d q ck ck_b vdd vss won=0.3u wop=0.6u
xmaster d m ck_b ck vdd vss ser_dqs_latch
xslave m q ck ck_b vdd vss ser_dqs_latch won={won} wop={wop}
.ends ser_dqs_dff

.subckt ser_dqs_mux a b y sel sel_b vdd vss wn=0.3u wp=0.6u
xa a y sel sel_b vdd vss ser_dqs_tinv wn={wn} wp={wp}
xb b y sel_b sel vdd vss ser_dqs_tinv wn={wn} wp={wp}
.ends ser_dqs_mux

* y = not (sel ? a : b) with the clock devices at the rails
* No stack node is left floating with charge from an earlier bit, so the delay does not depend
* on the data history.
.subckt ser_dqs_omux a b y sel sel_b vdd vss wn=1u wp=2u
xpa1 pa sel_b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xpa2 y a pa vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xna2 y a na vss sg13_lv_nmos w={wn} l=0.13u ng=1
xna1 na sel vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xpb1 pb sel vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xpb2 y b pb vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xnb2 y b nb vss sg13_lv_nmos w={wn} l=0.13u ng=1
xnb1 nb sel_b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends ser_dqs_omux

.subckt ser_dqs_split ck ct cb vdd vss
xt1 ck t1 vdd vss ser_dqs_inv wn=0.3u wp=0.6u
xt2 t1 ct vdd vss ser_dqs_inv wn=0.6u wp=1.2u
xdelay ck c1 vdd vss vdd vss ser_dqs_tg wn=0.2u wp=0.4u
xc2 c1 cb vdd vss ser_dqs_inv wn=0.6u wp=1.2u
xk1 ct cb vdd vss ser_dqs_inv wn=0.15u wp=0.3u
xk2 cb ct vdd vss ser_dqs_inv wn=0.15u wp=0.3u
.ends ser_dqs_split

.subckt ser_dqs ck_q wen dqs_out vdd vss

* retiming clocks on ck_q, the same input load as the serialiser on ck_i
xqi1 ck_q qc_b vdd vss ser_dqs_inv wn=0.3u wp=0.6u
xqi2 qc_b qc vdd vss ser_dqs_inv wn=0.6u wp=1.2u

* wen taken while ck_q is high, then delayed three cycles to meet bit 0
xw1 wen w1 qc qc_b vdd vss ser_dqs_latch
xw2 w1 w2 qc qc_b vdd vss ser_dqs_dff
xw3 w2 w3 qc qc_b vdd vss ser_dqs_dff
xw4 w3 y qc qc_b vdd vss ser_dqs_dff won=0.6u wop=1.2u

* 2:1 stage as in the serialiser, low input from wen and high input tied
* Sizes here must stay equal to the serialiser's output stage, or the strobe moves off the bit
* centre.
xsplit ck_q cm cm_b vdd vss ser_dqs_split
xmo vss y ob cm cm_b vdd vss ser_dqs_omux wn=1u wp=2.2u
xout ob dqs_out vdd vss ser_dqs_inv wn=2.1u wp=4u ng=2

* retiming clocks, 20 um
xcw_qc qc vss cparasitic c=3f
xcw_qc_b qc_b vss cparasitic c=3f
.ends ser_dqs
