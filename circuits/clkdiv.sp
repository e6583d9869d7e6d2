* Serialiser clock divider, ck_i by two and by four
* Junction areas and perimeters are left unset, so the model derives them from w and ng.

.subckt clkdiv_inv a y vdd vss wn=0.3u wp=0.6u ng=1
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
.ends clkdiv_inv

.subckt clkdiv_tinv a y en en_b vdd vss wn=0.3u wp=0.6u
xp1 p1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xp2 y en_b p1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xn2 y en n1 vss sg13_lv_nmos w={wn} l=0.13u ng=1
xn1 n1 a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends clkdiv_tinv

.subckt clkdiv_tg a b en en_b vdd vss wn=0.3u wp=0.6u
xn a en b vss sg13_lv_nmos w={wn} l=0.13u ng=1
xp a en_b b vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends clkdiv_tg

.subckt clkdiv_nand2 a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xna y a n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnb n1 b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends clkdiv_nand2

.subckt clkdiv_nor2 a b y vdd vss
xpa p1 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xpb y b p1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends clkdiv_nor2

* rising edge of ck
.subckt clkdiv_dff d q ck ck_b vdd vss won=0.3u wop=0.6u
xpass1 d m ck_b ck vdd vss clkdiv_tg
xfwd1 m mb vdd vss clkdiv_inv
xkeep1 mb m ck ck_b vdd vss clkdiv_tinv wn=0.15u wp=0.3u
xpass2 mb s ck ck_b vdd vss clkdiv_tg
xfwd2 s sb vdd vss clkdiv_inv
xkeep2 sb s ck_b ck vdd vss clkdiv_tinv wn=0.15u wp=0.3u
xout s q vdd vss clkdiv_inv wn={won} wp={wop}
.ends clkdiv_dff

* rising edge of ck, cleared at once while rst is high
.subckt clkdiv_dffr d q ck ck_b rst rst_n vdd vss
xpass1 d m ck_b ck vdd vss clkdiv_tg
xfwd1 m rst_n mb vdd vss clkdiv_nand2
xkeep1 mb m ck ck_b vdd vss clkdiv_tinv wn=0.15u wp=0.3u
xpass2 mb s ck ck_b vdd vss clkdiv_tg
xfwd2 s rst q vdd vss clkdiv_nor2
xkeep2 q s ck_b ck vdd vss clkdiv_tinv wn=0.15u wp=0.3u
.ends clkdiv_dffr

* true and complement outputs with matched crossings
.subckt clkdiv_split a ct cb vdd vss
xt1 a t1 vdd vss clkdiv_inv wn=0.5u wp=1u
xt2 t1 ct vdd vss clkdiv_inv wn=1u wp=2u
* the pass gate stands in for the delay of xt1
xdelay a c1 vdd vss vdd vss clkdiv_tg wn=0.5u wp=1u
xc2 c1 cb vdd vss clkdiv_inv wn=1u wp=2u
xk1 ct cb vdd vss clkdiv_inv wn=0.15u wp=0.3u
xk2 cb ct vdd vss clkdiv_inv wn=0.15u wp=0.3u
.ends clkdiv_split

.subckt clkdiv ck_i wclk rst_n ck2 ck2_b ck4 ck4_b vdd vss

* reset release taken on wclk, then on the next ck_i falling edge
* The counter then starts on the second ck_i rising edge after wclk, so ck4 rises half a word
* period after wclk. Assertion clears both stages at once and the counter on the next ck_i
* rising edge.
xrst rst_n rst vdd vss clkdiv_inv
xw1 wclk w_b vdd vss clkdiv_inv
xw2 w_b w vdd vss clkdiv_inv
xsync1 vdd armed w w_b rst rst_n vdd vss clkdiv_dffr
xc1 ck_i c_b vdd vss clkdiv_inv
xc2 c_b c vdd vss clkdiv_inv wn=0.6u wp=1.2u
xsync2 armed run c_b c rst rst_n vdd vss clkdiv_dffr
xrun run run_b vdd vss clkdiv_inv

* two-bit counter held at zero until run
xnext0 run_b s0 next0 vdd vss clkdiv_nor2
* counter outputs doubled to drive both splitter branches
xs0 next0 s0 c c_b vdd vss clkdiv_dff won=0.6u wop=1.2u
xinv0 s0 s0_b vdd vss clkdiv_inv
xinv1 s1 s1_b vdd vss clkdiv_inv
xsame s1_b same s0 s0_b vdd vss clkdiv_tinv
xsame_b s1 same s0_b s0 vdd vss clkdiv_tinv
xnext1 run_b same next1 vdd vss clkdiv_nor2
xs1 next1 s1 c c_b vdd vss clkdiv_dff won=0.6u wop=1.2u

* outputs
xout2 s0 ck2 ck2_b vdd vss clkdiv_split
xout4 s1 ck4 ck4_b vdd vss clkdiv_split

* counter clock, 20 um
xcw_c c vss cparasitic c=3f
xcw_c_b c_b vss cparasitic c=3f
.ends clkdiv
