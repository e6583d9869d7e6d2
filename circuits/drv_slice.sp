* Output driver slice, 240 ohm each way at VDDQ/2
* Junction areas and perimeters are left unset, so the model derives them from w and ng.

.subckt drv_slice pad pg0 pg1 pg2 pg3 pg4 pg5 ng0 ng1 ng2 ng3 ng4 ng5 vddq vss copies=1

* pull-up, rppd takes about 150 of the 240 ohm at tt
xrup pad pull_up vss rppd w=4u l=2u b=0 m={copies}
* binary legs, every finger 0.7 um so the weights stay exact
xp0 pull_up pg0 vddq vddq sg13_lv_pmos w=0.7u l=0.13u ng=1 m={copies}
xp1 pull_up pg1 vddq vddq sg13_lv_pmos w=1.4u l=0.13u ng=2 m={copies}
xp2 pull_up pg2 vddq vddq sg13_lv_pmos w=2.8u l=0.13u ng=4 m={copies}
xp3 pull_up pg3 vddq vddq sg13_lv_pmos w=5.6u l=0.13u ng=8 m={copies}
xp4 pull_up pg4 vddq vddq sg13_lv_pmos w=11.2u l=0.13u ng=16 m={copies}
xp5 pull_up pg5 vddq vddq sg13_lv_pmos w=22.4u l=0.13u ng=32 m={copies}

* pull-down, same rppd
xrdown pad pull_down vss rppd w=4u l=2u b=0 m={copies}
* binary legs, every finger 0.31 um
xn0 pull_down ng0 vss vss sg13_lv_nmos w=0.31u l=0.13u ng=1 m={copies}
xn1 pull_down ng1 vss vss sg13_lv_nmos w=0.62u l=0.13u ng=2 m={copies}
xn2 pull_down ng2 vss vss sg13_lv_nmos w=1.24u l=0.13u ng=4 m={copies}
xn3 pull_down ng3 vss vss sg13_lv_nmos w=2.48u l=0.13u ng=8 m={copies}
xn4 pull_down ng4 vss vss sg13_lv_nmos w=4.96u l=0.13u ng=16 m={copies}
xn5 pull_down ng5 vss vss sg13_lv_nmos w=9.92u l=0.13u ng=32 m={copies}

.ends drv_slice
