* Last DQS buffer

* Junction areas and perimeters are left to the model, which computes them from w and ng.

.subckt dqs_buf in clk_r clk_f vdd vss

* split, an inverter on one side and an always-on pass gate of equal delay on the other
* The pass gate has two thirds of the inverter width, which brings both clocks to the same delay.
xsplit_p in_b in vdd vdd sg13_lv_pmos w=3.6u l=0.13u
xsplit_n in_b in vss vss sg13_lv_nmos w=1.8u l=0.13u
xpass_p in_t vss in vdd sg13_lv_pmos w=2.4u l=0.13u
xpass_n in_t vdd in vss sg13_lv_nmos w=1.2u l=0.13u

* weak cross-coupled pair pulls the two crossings together
xlock_bp in_t in_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlock_bn in_t in_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xlock_tp in_b in_t vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlock_tn in_b in_t vss vss sg13_lv_nmos w=0.15u l=0.13u

* drivers, each into one slicer clock and the deserialiser clock pins, about 50 fF, fan-out 3
xdrive_rp clk_r in_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xdrive_rn clk_r in_b vss vss sg13_lv_nmos w=5u l=0.13u ng=4
xdrive_fp clk_f in_t vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xdrive_fn clk_f in_t vss vss sg13_lv_nmos w=5u l=0.13u ng=4

.ends dqs_buf
