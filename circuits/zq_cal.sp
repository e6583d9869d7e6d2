* ZQ calibration, replica slices against the ZQ pin and against each other
* Junction areas and perimeters are left unset, so the model derives them from w and ng.

* gates of the replica's own gate drive, as in the pre-driver
.subckt zq_cal_inv a y vddq vss wp=0.6u wn=0.3u
xp y a vddq vddq sg13_lv_pmos w={wp} l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends zq_cal_inv

* a switches, b is the static input next to the rail
.subckt zq_cal_nand2 a b y vddq vss wp=0.6u wn=0.6u
xpa y a vddq vddq sg13_lv_pmos w={wp} l=0.13u ng=1
xpb y b vddq vddq sg13_lv_pmos w={wp} l=0.13u ng=1
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u ng=1
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends zq_cal_nand2

.subckt zq_cal zq pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 phase swap clk en cmp vddq vss

* phase enables
* pin_en turns on the pin slice's pull-up in phase 0, pair_en both halves of the pair slice in phase 1.
xphase_inv phase phase_b vddq vss zq_cal_inv wp=0.6u wn=0.3u
xen_inv en en_b vddq vss zq_cal_inv wp=0.6u wn=0.3u
xswap_inv swap swap_b vddq vss zq_cal_inv wp=1u wn=0.5u
xpin_nand phase_b en pin_en_b vddq vss zq_cal_nand2 wp=0.6u wn=0.6u
xpin_inv pin_en_b pin_en vddq vss zq_cal_inv wp=2u wn=1u
xpair_nand phase en pair_en_b vddq vss zq_cal_nand2 wp=0.6u wn=0.6u
xpair_inv pair_en_b pair_en vddq vss zq_cal_inv wp=2u wn=1u

* pin slice gates, the pre-driver's pull-up leg gating
xpin_pg0 pin_en pu0 pin_pg0 vddq vss zq_cal_nand2 wp=0.5u wn=0.3u
xpin_pg1 pin_en pu1 pin_pg1 vddq vss zq_cal_nand2 wp=0.5u wn=0.3u
xpin_pg2 pin_en pu2 pin_pg2 vddq vss zq_cal_nand2 wp=0.5u wn=0.3u
xpin_pg3 pin_en pu3 pin_pg3 vddq vss zq_cal_nand2 wp=1u wn=0.6u
xpin_pg4 pin_en pu4 pin_pg4 vddq vss zq_cal_nand2 wp=2u wn=1.2u
xpin_pg5 pin_en pu5 pin_pg5 vddq vss zq_cal_nand2 wp=4u wn=2.4u

* pin slice, its pull-down held off
xpad zq vddq vss pad
xpin_slice zq pin_pg0 pin_pg1 pin_pg2 pin_pg3 pin_pg4 pin_pg5 vss vss vss vss vss vss vddq vss drv_slice

* pair slice gates
xpair_pg0 pair_en pu0 pair_pg0 vddq vss zq_cal_nand2 wp=0.5u wn=0.3u
xpair_pg1 pair_en pu1 pair_pg1 vddq vss zq_cal_nand2 wp=0.5u wn=0.3u
xpair_pg2 pair_en pu2 pair_pg2 vddq vss zq_cal_nand2 wp=0.5u wn=0.3u
xpair_pg3 pair_en pu3 pair_pg3 vddq vss zq_cal_nand2 wp=1u wn=0.6u
xpair_pg4 pair_en pu4 pair_pg4 vddq vss zq_cal_nand2 wp=2u wn=1.2u
xpair_pg5 pair_en pu5 pair_pg5 vddq vss zq_cal_nand2 wp=4u wn=2.4u
xpair_gate0 pair_en pd0 pair_gate_b0 vddq vss zq_cal_nand2 wp=0.9u wn=0.6u
xpair_gate1 pair_en pd1 pair_gate_b1 vddq vss zq_cal_nand2 wp=0.9u wn=0.6u
xpair_gate2 pair_en pd2 pair_gate_b2 vddq vss zq_cal_nand2 wp=0.9u wn=0.6u
xpair_gate3 pair_en pd3 pair_gate_b3 vddq vss zq_cal_nand2 wp=0.9u wn=0.75u
xpair_gate4 pair_en pd4 pair_gate_b4 vddq vss zq_cal_nand2 wp=1.9u wn=1.5u
xpair_gate5 pair_en pd5 pair_gate_b5 vddq vss zq_cal_nand2 wp=3.8u wn=3u
xpair_ng0 pair_gate_b0 pair_ng0 vddq vss zq_cal_inv wp=1.2u wn=0.6u
xpair_ng1 pair_gate_b1 pair_ng1 vddq vss zq_cal_inv wp=1.2u wn=0.6u
xpair_ng2 pair_gate_b2 pair_ng2 vddq vss zq_cal_inv wp=1.2u wn=0.6u
xpair_ng3 pair_gate_b3 pair_ng3 vddq vss zq_cal_inv wp=1.2u wn=0.6u
xpair_ng4 pair_gate_b4 pair_ng4 vddq vss zq_cal_inv wp=2.5u wn=1.1u
xpair_ng5 pair_gate_b5 pair_ng5 vddq vss zq_cal_inv wp=5u wn=2.2u

* pair slice, pull-up at the pu code against pull-down at the pd code
xpair_slice pair pair_pg0 pair_pg1 pair_pg2 pair_pg3 pair_pg4 pair_pg5
+ pair_ng0 pair_ng1 pair_ng2 pair_ng3 pair_ng4 pair_ng5 vddq vss drv_slice

* VDDQ/2 reference
* About 5.8 kohm a side, 100 uA while enabled. The head and foot switches are about 30 ohm each
* and within a few ohm of each other at every corner, so they move the midpoint by under 1 mV.
* The 2 x 44 um strips keep the divider's own mismatch small, because chopping cannot remove an
* error of the reference.
xhead top en_b vddq vddq sg13_lv_pmos w=32u l=0.13u ng=8
xrtop top half vss rppd w=2u l=44u b=0 m=1
xrbot half foot vss rppd w=2u l=44u b=0 m=1
xfoot foot en vss vss sg13_lv_nmos w=12u l=0.13u ng=4
* 0.6 pF holds the reference against the comparator's kickback
xchalf half vss cap_cmim w=20u l=20u

* phase select, the sensed node on the comparator side
* The comparator draws no DC current, so the switches' resistance does not move the trip. Its
* kickback does, unless both inputs see the same network, so the reference passes copies of
* the select switches, one on and one off, and both sides carry the same 0.6 pF cmim.
xsel_pin_n zq phase_b sense vss sg13_lv_nmos w=8u l=0.13u ng=4
xsel_pin_p zq phase sense vddq sg13_lv_pmos w=16u l=0.13u ng=4
xsel_pair_n pair phase sense vss sg13_lv_nmos w=8u l=0.13u ng=4
xsel_pair_p pair phase_b sense vddq sg13_lv_pmos w=16u l=0.13u ng=4
xsel_ref_n half vddq ref vss sg13_lv_nmos w=8u l=0.13u ng=4
xsel_ref_p half vss ref vddq sg13_lv_pmos w=16u l=0.13u ng=4
xsel_off_n half vss ref vss sg13_lv_nmos w=8u l=0.13u ng=4
xsel_off_p half vddq ref vddq sg13_lv_pmos w=16u l=0.13u ng=4
xcsense sense vss cap_cmim w=20u l=20u
xcref ref vss cap_cmim w=20u l=20u

* chopping switches, swap exchanges the comparator inputs
xstraight_sp_n sense swap_b inp vss sg13_lv_nmos w=8u l=0.13u ng=4
xstraight_sp_p sense swap inp vddq sg13_lv_pmos w=16u l=0.13u ng=4
xstraight_rn_n ref swap_b inn vss sg13_lv_nmos w=8u l=0.13u ng=4
xstraight_rn_p ref swap inn vddq sg13_lv_pmos w=16u l=0.13u ng=4
xswapped_sn_n sense swap inn vss sg13_lv_nmos w=8u l=0.13u ng=4
xswapped_sn_p sense swap_b inn vddq sg13_lv_pmos w=16u l=0.13u ng=4
xswapped_rp_n ref swap inp vss sg13_lv_nmos w=8u l=0.13u ng=4
xswapped_rp_p ref swap_b inp vddq sg13_lv_pmos w=16u l=0.13u ng=4

* StrongARM, input pair and tail
* The pair runs at 0.55 to 0.65 V common mode, so it is long and wide: 0.5 um keeps the threshold
* mismatch near 2 mV a device, and the 16 um tail leaves most of the gate drive across the pair.
xtail tail clk vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xin_p int_p inp tail vss sg13_lv_nmos w=10u l=0.5u ng=2
xin_n int_n inn tail vss sg13_lv_nmos w=10u l=0.5u ng=2

* regenerative latch, longer than minimum for matching, speed is not needed here
xlatch_np outn outp int_p vss sg13_lv_nmos w=4u l=0.26u ng=2
xlatch_nn outp outn int_n vss sg13_lv_nmos w=4u l=0.26u ng=2
xlatch_pp outn outp vddq vddq sg13_lv_pmos w=4u l=0.26u ng=2
xlatch_pn outp outn vddq vddq sg13_lv_pmos w=4u l=0.26u ng=2

* precharge
xreset_op outp clk vddq vddq sg13_lv_pmos w=1u l=0.13u
xreset_on outn clk vddq vddq sg13_lv_pmos w=1u l=0.13u
xreset_ip int_p clk vddq vddq sg13_lv_pmos w=1u l=0.13u
xreset_in int_n clk vddq vddq sg13_lv_pmos w=1u l=0.13u

* decision latch, set by a falling outn, reset by a falling outp, held while precharged
* The crossing switches ahead of the latch undo the swap, so cmp is high for a node above VDDQ/2
* in both states. They sit ahead of the latch because both their inputs are high while
* precharged, so swap may change at any time the clock is low without touching the held decision.
xset_straight_n outn swap_b set vss sg13_lv_nmos w=0.6u l=0.13u
xset_straight_p outn swap set vddq sg13_lv_pmos w=1.2u l=0.13u
xset_swapped_n outp swap set vss sg13_lv_nmos w=0.6u l=0.13u
xset_swapped_p outp swap_b set vddq sg13_lv_pmos w=1.2u l=0.13u
xreset_straight_n outp swap_b reset vss sg13_lv_nmos w=0.6u l=0.13u
xreset_straight_p outp swap reset vddq sg13_lv_pmos w=1.2u l=0.13u
xreset_swapped_n outn swap reset vss sg13_lv_nmos w=0.6u l=0.13u
xreset_swapped_p outn swap_b reset vddq sg13_lv_pmos w=1.2u l=0.13u
xhold_set set state_b state vddq vss zq_cal_nand2 wp=0.6u wn=0.6u
xhold_reset reset state state_b vddq vss zq_cal_nand2 wp=0.6u wn=0.6u
xout_inv state cmp_b vddq vss zq_cal_inv wp=0.6u wn=0.3u
xout cmp_b cmp vddq vss zq_cal_inv wp=2u wn=1u

* wire loads
* ZQ pad to the pin slice, about 50 um
xcw_zq zq vss cparasitic c=7.5f
* pair node and the sense and reference routes to the switches, about 20 um each
xcw_pair pair vss cparasitic c=3f
xcw_sense sense vss cparasitic c=3f
xcw_half half vss cparasitic c=3f
xcw_ref ref vss cparasitic c=3f
* comparator inputs, about 10 um each
xcw_inp inp vss cparasitic c=1.5f
xcw_inn inn vss cparasitic c=1.5f
* clock over tail and precharge devices, about 15 um
xcw_clk clk vss cparasitic c=2.3f
* cmp back to the logic, about 100 um
xcw_cmp cmp vss cparasitic c=15f
* codes past both slices' gating, about 40 um each
xcw_pu0 pu0 vss cparasitic c=6f
xcw_pu1 pu1 vss cparasitic c=6f
xcw_pu2 pu2 vss cparasitic c=6f
xcw_pu3 pu3 vss cparasitic c=6f
xcw_pu4 pu4 vss cparasitic c=6f
xcw_pu5 pu5 vss cparasitic c=6f
xcw_pd0 pd0 vss cparasitic c=6f
xcw_pd1 pd1 vss cparasitic c=6f
xcw_pd2 pd2 vss cparasitic c=6f
xcw_pd3 pd3 vss cparasitic c=6f
xcw_pd4 pd4 vss cparasitic c=6f
xcw_pd5 pd5 vss cparasitic c=6f

.ends zq_cal
