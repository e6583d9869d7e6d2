* Read-gate arm serialiser, four bits a word onto the CK grid, bit 0 first
* Junction areas and perimeters are left unset, so the model derives them from w and ng.

.subckt arm_ser_inv a y vdd vss wn=0.3u wp=0.6u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends arm_ser_inv

* drives y only while en is high, data devices next to the rails
.subckt arm_ser_tinv a y en en_b vdd vss wn=0.3u wp=0.6u
xp1 p1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xp2 y en_b p1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xn2 y en n1 vss sg13_lv_nmos w={wn} l=0.13u ng=1
xn1 n1 a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends arm_ser_tinv

.subckt arm_ser_tg a b en en_b vdd vss wn=0.3u wp=0.6u
xn a en b vss sg13_lv_nmos w={wn} l=0.13u ng=1
xp a en_b b vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends arm_ser_tg

* transparent while en is high
.subckt arm_ser_latch d q en en_b vdd vss
xpass d m en en_b vdd vss arm_ser_tg
xfwd m mb vdd vss arm_ser_inv
* keeper at minimum width, off while the latch is open
xkeep mb m en_b en vdd vss arm_ser_tinv wn=0.15u wp=0.3u
xout mb q vdd vss arm_ser_inv
.ends arm_ser_latch

* rising edge of ck
.subckt arm_ser_dff d q ck ck_b vdd vss
xmaster d m ck_b ck vdd vss arm_ser_latch
xslave m q ck ck_b vdd vss arm_ser_latch
.ends arm_ser_dff

* transparent while en is high, output inverted, for the retiming path
.subckt arm_ser_nlatch d qb en en_b vdd vss wn=0.3u wp=0.6u
xpass d m en en_b vdd vss arm_ser_tg wn={wn} wp={wp}
xfwd m qb vdd vss arm_ser_inv wn={wn} wp={wp}
xkeep qb m en_b en vdd vss arm_ser_tinv wn=0.15u wp=0.3u
.ends arm_ser_nlatch

.subckt arm_ser_nand2 a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xna y a n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnb n1 b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends arm_ser_nand2

* y = not (sel ? a : b)
.subckt arm_ser_mux a b y sel sel_b vdd vss
xa a y sel sel_b vdd vss arm_ser_tinv
xb b y sel_b sel vdd vss arm_ser_tinv
.ends arm_ser_mux

.subckt arm_ser arm_word0 arm_word1 arm_word2 arm_word3 arm_half ck_i ck2 ck2_b ck4 ck4_b arm vdd vss

* load register on ck4, which rises half a word after the word clock
* The arm moves at most once a CK cycle and drives one gate, so every flop is of minimum size.
xl0 arm_word0 l0 ck4 ck4_b vdd vss arm_ser_dff
xl1 arm_word1 l1 ck4 ck4_b vdd vss arm_ser_dff
xl2 arm_word2 l2 ck4 ck4_b vdd vss arm_ser_dff
xl3 arm_word3 l3 ck4 ck4_b vdd vss arm_ser_dff

* 4:2 on ck4, 2:1 on ck2
* In the CK cycle after ck4 rises, ck4 is high and ck2 low, so the tree presents bit 0 to the next
* ck_i rising edge, then bits 1, 2 and 3 on the three after it. The select changes a divider
* delay after each ck_i rising edge, which is the retiming flop's hold margin.
xm0 l0 l2 pa ck4 ck4_b vdd vss arm_ser_mux
xm1 l1 l3 pb ck4 ck4_b vdd vss arm_ser_mux
xm2 pb pa p ck2 ck2_b vdd vss arm_ser_mux

* retiming clocks: ck_i and its complement, swapped by arm_half so the flop moves on the falling
* edge, with one device of each slave pass gate driven through a pass gate from ck_i in either case
* ci_b and the four pass gates each carry a clock of the master and the slave and 10 um of wire
xci ck_i ci_b vdd vss arm_ser_inv wn=1.2u wp=2.4u
xhalf_b arm_half half_b vdd vss arm_ser_inv
xrise ck_i c half_b arm_half vdd vss arm_ser_tg wn=1.2u wp=2.4u
xfall ci_b c arm_half half_b vdd vss arm_ser_tg wn=1.2u wp=2.4u
xrise_b ci_b c_b half_b arm_half vdd vss arm_ser_tg wn=1.2u wp=2.4u
xfall_b ck_i c_b arm_half half_b vdd vss arm_ser_tg wn=1.2u wp=2.4u

* With arm_half the hold latch keeps the bit that the ck_i rising edge found until the flop takes
* it on the falling edge, and without arm_half it is always open. The master shuts a pass gate and
* an inverter after the falling edge, ahead of the hold latch's next bit.
xhopen ck_i arm_half hopen vdd vss arm_ser_nand2
xhopen_b hopen hopen_b vdd vss arm_ser_inv
xhold p hq hopen hopen_b vdd vss arm_ser_latch

* retiming flop
* From the clock edge, the output passes a pass gate and two inverters and no stacked gate, so its
* clock-to-q stays inside a quarter of the full-bin CK at ss.
xmaster hq rm c_b c vdd vss arm_ser_latch
* slave about a third of the output inverter it drives
xslave rm r c c_b vdd vss arm_ser_nlatch wn=0.8u wp=1.6u
* sized for 100 um of wire and the read gate's two arm inputs
xout r arm vdd vss arm_ser_inv wn=1.5u wp=3u

* clock wires across the register and the first muxes, 30 um, and to the second mux, 10 um
xcw_ck4 ck4 vss cparasitic c=4.5f
xcw_ck4_b ck4_b vss cparasitic c=4.5f
xcw_ck2 ck2 vss cparasitic c=1.5f
xcw_ck2_b ck2_b vss cparasitic c=1.5f
* retiming clocks across the latches, 10 um
xcw_c c vss cparasitic c=1.5f
xcw_c_b c_b vss cparasitic c=1.5f
* arm to the read gate beside the DQS receiver, 100 um
xcw_arm arm vss cparasitic c=15f
.ends arm_ser
