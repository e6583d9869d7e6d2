* Vref ladder, 64 taps on rppd with a two-level transmission-gate tree
* Junction areas and perimeters are left unset, so the model derives them from w and ng.

* one ladder unit, about 50 ohm
.subckt vref_ladder_unit a b vss
xr a b vss rppd w=4u l=0.5u b=0 m=1
.ends vref_ladder_unit

* eight units in series for the end strings
.subckt vref_ladder_string a b vss
x0 a n1 vss vref_ladder_unit
x1 n1 n2 vss vref_ladder_unit
x2 n2 n3 vss vref_ladder_unit
x3 n3 n4 vss vref_ladder_unit
x4 n4 n5 vss vref_ladder_unit
x5 n5 n6 vss vref_ladder_unit
x6 n6 n7 vss vref_ladder_unit
x7 n7 b vss vref_ladder_unit
.ends vref_ladder_string

.subckt vref_ladder_tg a b sel sel_b vddq vss wn=1u wp=4u
xn a sel b vss sg13_lv_nmos w={wn} l=0.13u ng=1
xp a sel_b b vddq sg13_lv_pmos w={wp} l=0.13u ng=1
.ends vref_ladder_tg

* sel is high while a, b and c are all high, so each instance gets the true or complement bits of its value
.subckt vref_ladder_decode a b c sel sel_b vddq vss
xpa sel_b a vddq vddq sg13_lv_pmos w=0.6u l=0.13u ng=1
xpb sel_b b vddq vddq sg13_lv_pmos w=0.6u l=0.13u ng=1
xpc sel_b c vddq vddq sg13_lv_pmos w=0.6u l=0.13u ng=1
xna sel_b a mid1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
xnb mid1 b mid2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
xnc mid2 c vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1
xpo sel sel_b vddq vddq sg13_lv_pmos w=1.2u l=0.13u ng=1
xno sel sel_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends vref_ladder_decode

.subckt vref_ladder c0 c1 c2 c3 c4 c5 vref vddq vss

* code complements
xcp0 c0_b c0 vddq vddq sg13_lv_pmos w=0.6u l=0.13u ng=1
xcn0 c0_b c0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp1 c1_b c1 vddq vddq sg13_lv_pmos w=0.6u l=0.13u ng=1
xcn1 c1_b c1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp2 c2_b c2 vddq vddq sg13_lv_pmos w=0.6u l=0.13u ng=1
xcn2 c2_b c2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp3 c3_b c3 vddq vddq sg13_lv_pmos w=0.6u l=0.13u ng=1
xcn3 c3_b c3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp4 c4_b c4 vddq vddq sg13_lv_pmos w=0.6u l=0.13u ng=1
xcn4 c4_b c4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp5 c5_b c5 vddq vddq sg13_lv_pmos w=0.6u l=0.13u ng=1
xcn5 c5_b c5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* bottom string, 107 units, puts tap 0 at 107/186 of VDDQ
xbottom0 vss bottom1 vss vref_ladder_string
xbottom1 bottom1 bottom2 vss vref_ladder_string
xbottom2 bottom2 bottom3 vss vref_ladder_string
xbottom3 bottom3 bottom4 vss vref_ladder_string
xbottom4 bottom4 bottom5 vss vref_ladder_string
xbottom5 bottom5 bottom6 vss vref_ladder_string
xbottom6 bottom6 bottom7 vss vref_ladder_string
xbottom7 bottom7 bottom8 vss vref_ladder_string
xbottom8 bottom8 bottom9 vss vref_ladder_string
xbottom9 bottom9 bottom10 vss vref_ladder_string
xbottom10 bottom10 bottom11 vss vref_ladder_string
xbottom11 bottom11 bottom12 vss vref_ladder_string
xbottom12 bottom12 bottom13 vss vref_ladder_string
xbottom13 bottom13 bottom14 vss vref_ladder_unit
xbottom14 bottom14 bottom15 vss vref_ladder_unit
xbottom15 bottom15 tap0 vss vref_ladder_unit

* 63 tap units
xtap0 tap0 tap1 vss vref_ladder_unit
xtap1 tap1 tap2 vss vref_ladder_unit
xtap2 tap2 tap3 vss vref_ladder_unit
xtap3 tap3 tap4 vss vref_ladder_unit
xtap4 tap4 tap5 vss vref_ladder_unit
xtap5 tap5 tap6 vss vref_ladder_unit
xtap6 tap6 tap7 vss vref_ladder_unit
xtap7 tap7 tap8 vss vref_ladder_unit
xtap8 tap8 tap9 vss vref_ladder_unit
xtap9 tap9 tap10 vss vref_ladder_unit
xtap10 tap10 tap11 vss vref_ladder_unit
xtap11 tap11 tap12 vss vref_ladder_unit
xtap12 tap12 tap13 vss vref_ladder_unit
xtap13 tap13 tap14 vss vref_ladder_unit
xtap14 tap14 tap15 vss vref_ladder_unit
xtap15 tap15 tap16 vss vref_ladder_unit
xtap16 tap16 tap17 vss vref_ladder_unit
xtap17 tap17 tap18 vss vref_ladder_unit
xtap18 tap18 tap19 vss vref_ladder_unit
xtap19 tap19 tap20 vss vref_ladder_unit
xtap20 tap20 tap21 vss vref_ladder_unit
xtap21 tap21 tap22 vss vref_ladder_unit
xtap22 tap22 tap23 vss vref_ladder_unit
xtap23 tap23 tap24 vss vref_ladder_unit
xtap24 tap24 tap25 vss vref_ladder_unit
xtap25 tap25 tap26 vss vref_ladder_unit
xtap26 tap26 tap27 vss vref_ladder_unit
xtap27 tap27 tap28 vss vref_ladder_unit
xtap28 tap28 tap29 vss vref_ladder_unit
xtap29 tap29 tap30 vss vref_ladder_unit
xtap30 tap30 tap31 vss vref_ladder_unit
xtap31 tap31 tap32 vss vref_ladder_unit
xtap32 tap32 tap33 vss vref_ladder_unit
xtap33 tap33 tap34 vss vref_ladder_unit
xtap34 tap34 tap35 vss vref_ladder_unit
xtap35 tap35 tap36 vss vref_ladder_unit
xtap36 tap36 tap37 vss vref_ladder_unit
xtap37 tap37 tap38 vss vref_ladder_unit
xtap38 tap38 tap39 vss vref_ladder_unit
xtap39 tap39 tap40 vss vref_ladder_unit
xtap40 tap40 tap41 vss vref_ladder_unit
xtap41 tap41 tap42 vss vref_ladder_unit
xtap42 tap42 tap43 vss vref_ladder_unit
xtap43 tap43 tap44 vss vref_ladder_unit
xtap44 tap44 tap45 vss vref_ladder_unit
xtap45 tap45 tap46 vss vref_ladder_unit
xtap46 tap46 tap47 vss vref_ladder_unit
xtap47 tap47 tap48 vss vref_ladder_unit
xtap48 tap48 tap49 vss vref_ladder_unit
xtap49 tap49 tap50 vss vref_ladder_unit
xtap50 tap50 tap51 vss vref_ladder_unit
xtap51 tap51 tap52 vss vref_ladder_unit
xtap52 tap52 tap53 vss vref_ladder_unit
xtap53 tap53 tap54 vss vref_ladder_unit
xtap54 tap54 tap55 vss vref_ladder_unit
xtap55 tap55 tap56 vss vref_ladder_unit
xtap56 tap56 tap57 vss vref_ladder_unit
xtap57 tap57 tap58 vss vref_ladder_unit
xtap58 tap58 tap59 vss vref_ladder_unit
xtap59 tap59 tap60 vss vref_ladder_unit
xtap60 tap60 tap61 vss vref_ladder_unit
xtap61 tap61 tap62 vss vref_ladder_unit
xtap62 tap62 tap63 vss vref_ladder_unit

* top string, 16 units
xtop0 tap63 top1 vss vref_ladder_string
xtop1 top1 vddq vss vref_ladder_string

* tap within a group of eight, code bits 0 to 2
xfine0 c0_b c1_b c2_b fine0 fine0_b vddq vss vref_ladder_decode
xfine1 c0 c1_b c2_b fine1 fine1_b vddq vss vref_ladder_decode
xfine2 c0_b c1 c2_b fine2 fine2_b vddq vss vref_ladder_decode
xfine3 c0 c1 c2_b fine3 fine3_b vddq vss vref_ladder_decode
xfine4 c0_b c1_b c2 fine4 fine4_b vddq vss vref_ladder_decode
xfine5 c0 c1_b c2 fine5 fine5_b vddq vss vref_ladder_decode
xfine6 c0_b c1 c2 fine6 fine6_b vddq vss vref_ladder_decode
xfine7 c0 c1 c2 fine7 fine7_b vddq vss vref_ladder_decode

* group, code bits 3 to 5
xcoarse0 c3_b c4_b c5_b coarse0 coarse0_b vddq vss vref_ladder_decode
xcoarse1 c3 c4_b c5_b coarse1 coarse1_b vddq vss vref_ladder_decode
xcoarse2 c3_b c4 c5_b coarse2 coarse2_b vddq vss vref_ladder_decode
xcoarse3 c3 c4 c5_b coarse3 coarse3_b vddq vss vref_ladder_decode
xcoarse4 c3_b c4_b c5 coarse4 coarse4_b vddq vss vref_ladder_decode
xcoarse5 c3 c4_b c5 coarse5 coarse5_b vddq vss vref_ladder_decode
xcoarse6 c3_b c4 c5 coarse6 coarse6_b vddq vss vref_ladder_decode
xcoarse7 c3 c4 c5 coarse7 coarse7_b vddq vss vref_ladder_decode

* first level, eight taps into each group node
* Vref sits above 57 % of VDDQ, where the PMOS of each gate carries most of the current, so it is the wide one.
xtg0_0 tap0 group0 fine0 fine0_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg0_1 tap1 group0 fine1 fine1_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg0_2 tap2 group0 fine2 fine2_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg0_3 tap3 group0 fine3 fine3_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg0_4 tap4 group0 fine4 fine4_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg0_5 tap5 group0 fine5 fine5_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg0_6 tap6 group0 fine6 fine6_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg0_7 tap7 group0 fine7 fine7_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg1_0 tap8 group1 fine0 fine0_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg1_1 tap9 group1 fine1 fine1_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg1_2 tap10 group1 fine2 fine2_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg1_3 tap11 group1 fine3 fine3_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg1_4 tap12 group1 fine4 fine4_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg1_5 tap13 group1 fine5 fine5_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg1_6 tap14 group1 fine6 fine6_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg1_7 tap15 group1 fine7 fine7_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg2_0 tap16 group2 fine0 fine0_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg2_1 tap17 group2 fine1 fine1_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg2_2 tap18 group2 fine2 fine2_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg2_3 tap19 group2 fine3 fine3_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg2_4 tap20 group2 fine4 fine4_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg2_5 tap21 group2 fine5 fine5_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg2_6 tap22 group2 fine6 fine6_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg2_7 tap23 group2 fine7 fine7_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg3_0 tap24 group3 fine0 fine0_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg3_1 tap25 group3 fine1 fine1_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg3_2 tap26 group3 fine2 fine2_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg3_3 tap27 group3 fine3 fine3_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg3_4 tap28 group3 fine4 fine4_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg3_5 tap29 group3 fine5 fine5_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg3_6 tap30 group3 fine6 fine6_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg3_7 tap31 group3 fine7 fine7_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg4_0 tap32 group4 fine0 fine0_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg4_1 tap33 group4 fine1 fine1_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg4_2 tap34 group4 fine2 fine2_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg4_3 tap35 group4 fine3 fine3_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg4_4 tap36 group4 fine4 fine4_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg4_5 tap37 group4 fine5 fine5_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg4_6 tap38 group4 fine6 fine6_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg4_7 tap39 group4 fine7 fine7_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg5_0 tap40 group5 fine0 fine0_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg5_1 tap41 group5 fine1 fine1_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg5_2 tap42 group5 fine2 fine2_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg5_3 tap43 group5 fine3 fine3_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg5_4 tap44 group5 fine4 fine4_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg5_5 tap45 group5 fine5 fine5_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg5_6 tap46 group5 fine6 fine6_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg5_7 tap47 group5 fine7 fine7_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg6_0 tap48 group6 fine0 fine0_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg6_1 tap49 group6 fine1 fine1_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg6_2 tap50 group6 fine2 fine2_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg6_3 tap51 group6 fine3 fine3_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg6_4 tap52 group6 fine4 fine4_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg6_5 tap53 group6 fine5 fine5_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg6_6 tap54 group6 fine6 fine6_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg6_7 tap55 group6 fine7 fine7_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg7_0 tap56 group7 fine0 fine0_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg7_1 tap57 group7 fine1 fine1_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg7_2 tap58 group7 fine2 fine2_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg7_3 tap59 group7 fine3 fine3_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg7_4 tap60 group7 fine4 fine4_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg7_5 tap61 group7 fine5 fine5_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg7_6 tap62 group7 fine6 fine6_b vddq vss vref_ladder_tg wn=1.5u wp=6u
xtg7_7 tap63 group7 fine7 fine7_b vddq vss vref_ladder_tg wn=1.5u wp=6u

* second level, groups into vref
xtg0 group0 vref coarse0 coarse0_b vddq vss vref_ladder_tg wn=3u wp=12u
xtg1 group1 vref coarse1 coarse1_b vddq vss vref_ladder_tg wn=3u wp=12u
xtg2 group2 vref coarse2 coarse2_b vddq vss vref_ladder_tg wn=3u wp=12u
xtg3 group3 vref coarse3 coarse3_b vddq vss vref_ladder_tg wn=3u wp=12u
xtg4 group4 vref coarse4 coarse4_b vddq vss vref_ladder_tg wn=3u wp=12u
xtg5 group5 vref coarse5 coarse5_b vddq vss vref_ladder_tg wn=3u wp=12u
xtg6 group6 vref coarse6 coarse6_b vddq vss vref_ladder_tg wn=3u wp=12u
xtg7 group7 vref coarse7 coarse7_b vddq vss vref_ladder_tg wn=3u wp=12u

* select lines run across all eight groups, about 200 um each
xcw_fine0 fine0 vss cparasitic c=30f
xcw_fine0_b fine0_b vss cparasitic c=30f
xcw_fine1 fine1 vss cparasitic c=30f
xcw_fine1_b fine1_b vss cparasitic c=30f
xcw_fine2 fine2 vss cparasitic c=30f
xcw_fine2_b fine2_b vss cparasitic c=30f
xcw_fine3 fine3 vss cparasitic c=30f
xcw_fine3_b fine3_b vss cparasitic c=30f
xcw_fine4 fine4 vss cparasitic c=30f
xcw_fine4_b fine4_b vss cparasitic c=30f
xcw_fine5 fine5 vss cparasitic c=30f
xcw_fine5_b fine5_b vss cparasitic c=30f
xcw_fine6 fine6 vss cparasitic c=30f
xcw_fine6_b fine6_b vss cparasitic c=30f
xcw_fine7 fine7 vss cparasitic c=30f
xcw_fine7_b fine7_b vss cparasitic c=30f

* code complements reach eight decoders, about 50 um each
xcw_c0_b c0_b vss cparasitic c=7.5f
xcw_c1_b c1_b vss cparasitic c=7.5f
xcw_c2_b c2_b vss cparasitic c=7.5f
xcw_c3_b c3_b vss cparasitic c=7.5f
xcw_c4_b c4_b vss cparasitic c=7.5f
xcw_c5_b c5_b vss cparasitic c=7.5f

* group nodes run along the ladder, about 60 um each
xcw_group0 group0 vss cparasitic c=9f
xcw_group1 group1 vss cparasitic c=9f
xcw_group2 group2 vss cparasitic c=9f
xcw_group3 group3 vss cparasitic c=9f
xcw_group4 group4 vss cparasitic c=9f
xcw_group5 group5 vss cparasitic c=9f
xcw_group6 group6 vss cparasitic c=9f
xcw_group7 group7 vss cparasitic c=9f

* decoupling, 2 pF against slicer kickback
xdecouple0 vref vss cap_cmim w=25.8u l=25.8u
xdecouple1 vref vss cap_cmim w=25.8u l=25.8u

.ends vref_ladder
