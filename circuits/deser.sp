* Read deserialiser, SR latches to four 8-bit banks

* Junction areas and perimeters are left unset, so the models compute them from w and ng.

.subckt deser_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends deser_inv

* input stage on a slicer output
.subckt deser_ininv a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends deser_ininv

* clock driver for a bank or a shift chain
.subckt deser_clkinv a y vdd vss
xn y a vss vss sg13_lv_nmos w=2u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u
.ends deser_clkinv

.subckt deser_nand2 a b y vdd vss
xna y a mid vss sg13_lv_nmos w=1u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends deser_nand2

* long channel, for the bit 7 clock delay
.subckt deser_dlyinv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.3u l=0.5u
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.5u
.ends deser_dlyinv

* drives the four bank clock gates and the write pointer
.subckt deser_bufinv a y vdd vss
xn y a vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xp y a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
.ends deser_bufinv

* clock gate for one bank
.subckt deser_clknand a b y vdd vss
xna y a mid vss sg13_lv_nmos w=2u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=2u l=0.13u
xpa y a vdd vdd sg13_lv_pmos w=2u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends deser_clknand

.subckt deser_nor2 a b y vdd vss
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u
xpb y b mid vdd sg13_lv_pmos w=2u l=0.13u
.ends deser_nor2

* transmission gate, on while en is high
.subckt deser_tg a b en enb vdd vss
xn a en b vss sg13_lv_nmos w=0.3u l=0.13u
xp a enb b vdd sg13_lv_pmos w=0.4u l=0.13u
.ends deser_tg

* static flip-flop on the rising edge of ck, with ckb supplied by the clock driver
.subckt deser_dff d ck ckb q qb vdd vss
xtg_in d master ckb ck vdd vss deser_tg
xinv_m master master_b vdd vss deser_inv
xfb_mn master_f master_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xfb_mp master_f master_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xtg_mf master_f master ck ckb vdd vss deser_tg
xtg_sl master_b slave ck ckb vdd vss deser_tg
xinv_s slave q vdd vss deser_inv
xfb_sn qb q vss vss sg13_lv_nmos w=0.3u l=0.13u
xfb_sp qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xtg_sf qb slave ckb ck vdd vss deser_tg
.ends deser_dff

* the same flip-flop cleared by rst (rst_b its complement)
.subckt deser_dffr d ck ckb rst rst_b q qb vdd vss
xtg_in d master ckb ck vdd vss deser_tg
xnand_m master rst_b master_b vdd vss deser_nand2
xfb_mn master_f master_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xfb_mp master_f master_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xtg_mf master_f master ck ckb vdd vss deser_tg
xtg_sl master_b slave ck ckb vdd vss deser_tg
xnor_s slave rst q vdd vss deser_nor2
xfb_sn qb q vss vss sg13_lv_nmos w=0.5u l=0.13u
xfb_sp qb q vdd vdd sg13_lv_pmos w=1u l=0.13u
xtg_sf qb slave ckb ck vdd vss deser_tg
.ends deser_dffr

* NOR set-reset latch, q goes high with s
.subckt deser_sr s r q qb vdd vss
xset r qb q vdd vss deser_nor2
xreset s q qb vdd vss deser_nor2
.ends deser_sr

* Bit 7 comes straight from the fall SR latch, which the same decision that fires the load sets
* through two NORs and a heavy line, so its flip-flop is clocked about 0.3 ns after the other seven.
* The latch holds for two UI after the decision that fires the load, so hold is not at risk.
.subckt deser_bank d0 d1 d2 d3 d4 d5 d6 d7 ck ckb q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
xbit0 d0 ck ckb q0 qb0 vdd vss deser_dff
xbit1 d1 ck ckb q1 qb1 vdd vss deser_dff
xbit2 d2 ck ckb q2 qb2 vdd vss deser_dff
xbit3 d3 ck ckb q3 qb3 vdd vss deser_dff
xbit4 d4 ck ckb q4 qb4 vdd vss deser_dff
xbit5 d5 ck ckb q5 qb5 vdd vss deser_dff
xbit6 d6 ck ckb q6 qb6 vdd vss deser_dff
xdelay1 ck delay_b vdd vss deser_dlyinv
xdelay2 delay_b delay vdd vss deser_dlyinv
xlate1 delay late_b vdd vss deser_inv
xlate2 late_b late vdd vss deser_inv
xbit7 d7 late late_b q7 qb7 vdd vss deser_dff
* bank clock pair along eight bits, about 40 um each
xcw_ck ck vss cparasitic c=6f
xcw_ckb ckb vss cparasitic c=6f
.ends deser_bank

.subckt deser rise_p rise_n fall_p fall_n clk_r clk_f ptr_rst
+ q0_0 q0_1 q0_2 q0_3 q0_4 q0_5 q0_6 q0_7
+ q1_0 q1_1 q1_2 q1_3 q1_4 q1_5 q1_6 q1_7
+ q2_0 q2_1 q2_2 q2_3 q2_4 q2_5 q2_6 q2_7
+ q3_0 q3_1 q3_2 q3_3 q3_4 q3_5 q3_6 q3_7
+ sr_rise sr_fall vdd vss

* input inverters
* The slicer outputs see only these inverters, whose load does not depend on the last decision,
* so the SR latch state cannot move the slicer threshold.
xin_rp rise_p rise_p_b vdd vss deser_ininv
xin_rn rise_n rise_n_b vdd vss deser_ininv
xin_fp fall_p fall_p_b vdd vss deser_ininv
xin_fn fall_n fall_n_b vdd vss deser_ininv

* SR latches, high when the pad was above Vref
xsr_rise rise_n_b rise_p_b rise_q rise_qb vdd vss deser_sr
xsr_fall fall_n_b fall_p_b fall_q fall_qb vdd vss deser_sr
xbuf_r1 rise_q rise_m vdd vss deser_inv
xbuf_r2 rise_m sr_rise vdd vss deser_inv
xbuf_f1 fall_q fall_m vdd vss deser_inv
xbuf_f2 fall_m sr_fall vdd vss deser_inv

* clocks
xrst_inv ptr_rst rst_b vdd vss deser_inv
xckr1 clk_r ckr_b vdd vss deser_clkinv
xckr2 ckr_b ckr vdd vss deser_clkinv
xckf1 clk_f ckf_b vdd vss deser_clkinv
xckf2 ckf_b ckf vdd vss deser_clkinv

* shift stage, rise bits on clk_r rising, fall bits on clk_f falling
xshr0 sr_rise ckr ckr_b r0 r0_b vdd vss deser_dff
xshr1 r0 ckr ckr_b r1 r1_b vdd vss deser_dff
xshr2 r1 ckr ckr_b r2 r2_b vdd vss deser_dff
xshf0 sr_fall ckf_b ckf f0 f0_b vdd vss deser_dff
xshf1 f0 ckf_b ckf f1 f1_b vdd vss deser_dff
xshf2 f1 ckf_b ckf f2 f2_b vdd vss deser_dff

* word phase, a Johnson count of clk_r edges that reads 00 from the fourth edge of a word
xph0 phase1_b ckr ckr_b ptr_rst rst_b phase0 phase0_b vdd vss deser_dffr
xph1 phase0 ckr ckr_b ptr_rst rst_b phase1 phase1_b vdd vss deser_dffr
xlast phase0 phase1 last_pair vdd vss deser_nor2

* load clock from the fall slicer's own decision
* The last fall bit of a burst is followed by no strobe edge, so the bank load is timed from the
* fall slicer resolving. The load must land before the next clk_r edge moves the shift stage, so
* this path is kept to five gates.
xdone fall_p fall_n done vdd vss deser_clknand
xdone_inv done done_b vdd vss deser_inv

* enable latch, open while done is low, cleared by ptr_rst
xen_tg last_pair enable done_b done vdd vss deser_tg
xen_nand enable rst_b enable_b vdd vss deser_nand2
xen_fbn enable_f enable_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xen_fbp enable_f enable_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xen_fbtg enable_f enable done done_b vdd vss deser_tg
xword_gate done enable_f word_load_b vdd vss deser_clknand
xword_drive word_load_b word_load vdd vss deser_bufinv

* write pointer, a Johnson count of loads that moves on when the load clock falls
xwp0 wp1_b word_load_b word_load ptr_rst rst_b wp0 wp0_b vdd vss deser_dffr
xwp1 wp0 word_load_b word_load ptr_rst rst_b wp1 wp1_b vdd vss deser_dffr

* bank select, settled while word_load is low
xsel0 wp0 wp1 sel0 vdd vss deser_nor2
xsel1 wp0_b wp1 sel1 vdd vss deser_nor2
xsel2 wp0_b wp1_b sel2 vdd vss deser_nor2
xsel3 wp0 wp1_b sel3 vdd vss deser_nor2

* bank clocks
xgate0 word_load sel0 bank0_ckb vdd vss deser_clknand
xgate1 word_load sel1 bank1_ckb vdd vss deser_clknand
xgate2 word_load sel2 bank2_ckb vdd vss deser_clknand
xgate3 word_load sel3 bank3_ckb vdd vss deser_clknand
xbck0 bank0_ckb bank0_ck vdd vss deser_clkinv
xbck1 bank1_ckb bank1_ck vdd vss deser_clkinv
xbck2 bank2_ckb bank2_ck vdd vss deser_clkinv
xbck3 bank3_ckb bank3_ck vdd vss deser_clkinv

* banks, bit 0 first in time
xbank0 r2 f2 r1 f1 r0 f0 sr_rise fall_q bank0_ck bank0_ckb
+ q0_0 q0_1 q0_2 q0_3 q0_4 q0_5 q0_6 q0_7 vdd vss deser_bank
xbank1 r2 f2 r1 f1 r0 f0 sr_rise fall_q bank1_ck bank1_ckb
+ q1_0 q1_1 q1_2 q1_3 q1_4 q1_5 q1_6 q1_7 vdd vss deser_bank
xbank2 r2 f2 r1 f1 r0 f0 sr_rise fall_q bank2_ck bank2_ckb
+ q2_0 q2_1 q2_2 q2_3 q2_4 q2_5 q2_6 q2_7 vdd vss deser_bank
xbank3 r2 f2 r1 f1 r0 f0 sr_rise fall_q bank3_ck bank3_ckb
+ q3_0 q3_1 q3_2 q3_3 q3_4 q3_5 q3_6 q3_7 vdd vss deser_bank

* wire loads
* bank data lines across four banks, about 60 um each
xcw_r2 r2 vss cparasitic c=9f
xcw_f2 f2 vss cparasitic c=9f
xcw_r1 r1 vss cparasitic c=9f
xcw_f1 f1 vss cparasitic c=9f
xcw_r0 r0 vss cparasitic c=9f
xcw_f0 f0 vss cparasitic c=9f
xcw_sr_rise sr_rise vss cparasitic c=9f
xcw_fall_q fall_q vss cparasitic c=9f
* clock and pointer lines, about 30 um each
xcw_ckr ckr vss cparasitic c=4.5f
xcw_ckr_b ckr_b vss cparasitic c=4.5f
xcw_ckf_b ckf_b vss cparasitic c=4.5f
xcw_ckf ckf vss cparasitic c=4.5f
xcw_word_load word_load vss cparasitic c=4.5f
xcw_wp0 wp0 vss cparasitic c=4.5f
xcw_wp0_b wp0_b vss cparasitic c=4.5f
xcw_wp1 wp1 vss cparasitic c=4.5f
xcw_wp1_b wp1_b vss cparasitic c=4.5f

.ends deser
