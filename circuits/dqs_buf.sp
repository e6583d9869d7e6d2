* Last DQS buffer

* Junction areas and perimeters are left to the model, which computes them from w and ng.

.subckt dqs_buf_inv a y vdd vss wn=0.3
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn y a vss vss sg13_lv_nmos w={wn*1u} l=0.13u
.ends dqs_buf_inv

.subckt dqs_buf_nand2 a b y vdd vss wn=0.3
xpa y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xna y a mid vss sg13_lv_nmos w={wn*1u} l=0.13u
xnb mid b vss vss sg13_lv_nmos w={wn*1u} l=0.13u
.ends dqs_buf_nand2

* Load unit of the duty-cycle corrector, a cmim whose lower plate a PMOS holds at the rail while
* control is low. Off, the plate follows the split output down and only reverse-biases the
* switch's drain, so the unit leaves a fraction of a femtofarad on the split output.
.subckt dqs_buf_load node control vdd vss units=1 c=2
xcap node plate cap_cmim w={c*1u} l={c*units*1u}
xswitch plate control vdd vdd sg13_lv_pmos w=0.5u l=0.13u m={units}
.ends dqs_buf_load

.subckt dqs_buf in clk_r clk_f dcc0 dcc1 dcc2 dcc3 vdd vss

* split, an inverter on one side and an always-on pass gate of equal delay on the other
* The pass gate has two thirds of the inverter width, which brings both clocks to the same delay.
xsplit_p in_b in vdd vdd sg13_lv_pmos w=5.4u l=0.13u
xsplit_n in_b in vss vss sg13_lv_nmos w=2.7u l=0.13u
xpass_p in_t vss in vdd sg13_lv_pmos w=3.6u l=0.13u
xpass_n in_t vdd in vss sg13_lv_nmos w=1.8u l=0.13u

* weak cross-coupled pair pulls the two crossings together
xlock_bp in_t in_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlock_bn in_t in_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xlock_tp in_b in_t vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlock_tn in_b in_t vss vss sg13_lv_nmos w=0.15u l=0.13u

* duty-cycle corrector
* The falling split outputs start the rising clocks, so a load on in_b delays clk_r and one on
* in_t delays clk_f. Code 8 loads neither. Above it dcc0 to dcc2 put 1, 2 and 4 units on in_b,
* below it their complements and one unit more go on in_t, so every step moves one unit.
xdcc0_b dcc0 dcc0_b vdd vss dqs_buf_inv
xdcc1_b dcc1 dcc1_b vdd vss dqs_buf_inv
xdcc2_b dcc2 dcc2_b vdd vss dqs_buf_inv
xdcc3_b dcc3 dcc3_b vdd vss dqs_buf_inv
xlate_r0 dcc3 dcc0 late_r0 vdd vss dqs_buf_nand2
xlate_r1 dcc3 dcc1 late_r1 vdd vss dqs_buf_nand2
xlate_r2 dcc3 dcc2 late_r2 vdd vss dqs_buf_nand2
xlate_f0 dcc3_b dcc0_b late_f0 vdd vss dqs_buf_nand2
xlate_f1 dcc3_b dcc1_b late_f1 vdd vss dqs_buf_nand2
xlate_f2 dcc3_b dcc2_b late_f2 vdd vss dqs_buf_nand2
xlate_f3 dcc3_b late_f3 vdd vss dqs_buf_inv
* in_b comes from an inverter that pulls down harder than the pass gate, so its unit is wider
xload_r0 in_b late_r0 vdd vss dqs_buf_load units=1 c=3.2
xload_r1 in_b late_r1 vdd vss dqs_buf_load units=2 c=3.2
xload_r2 in_b late_r2 vdd vss dqs_buf_load units=4 c=3.2
xload_f0 in_t late_f0 vdd vss dqs_buf_load units=1 c=2.45
xload_f1 in_t late_f1 vdd vss dqs_buf_load units=2 c=2.45
xload_f2 in_t late_f2 vdd vss dqs_buf_load units=4 c=2.45
xload_f3 in_t late_f3 vdd vss dqs_buf_load units=1 c=2.45

* drivers, each into one slicer clock and the deserialiser clock pins, about 50 fF, fan-out 2.5
xdrive_rp clk_r in_b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
xdrive_rn clk_r in_b vss vss sg13_lv_nmos w=6u l=0.13u ng=4
xdrive_fp clk_f in_t vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
xdrive_fn clk_f in_t vss vss sg13_lv_nmos w=6u l=0.13u ng=4

.ends dqs_buf
