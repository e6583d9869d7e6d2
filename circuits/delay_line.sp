* DQS delay line

* Junction areas and perimeters are left to the model, which computes them from w and ng.

.subckt delay_line_inv a y vdd vss wn=0.3 wp=0.6
xp y a vdd vdd sg13_lv_pmos w={wp*1u} l=0.13u
xn y a vss vss sg13_lv_nmos w={wn*1u} l=0.13u
.ends delay_line_inv

* input a sits next to the output, b next to the rail
.subckt delay_line_nand2 a b y vdd vss wna=0.6 wnb=0.6 wpa=0.6 wpb=0.6 ng=1
xpa y a vdd vdd sg13_lv_pmos w={wpa*1u} l=0.13u ng={ng}
xpb y b vdd vdd sg13_lv_pmos w={wpb*1u} l=0.13u ng={ng}
xna y a mid vss sg13_lv_nmos w={wna*1u} l=0.13u ng={ng}
xnb mid b vss vss sg13_lv_nmos w={wnb*1u} l=0.13u ng={ng}
.ends delay_line_nand2

.subckt delay_line_nand3 a b c y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpc y c vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xna y a mid1 vss sg13_lv_nmos w=0.45u l=0.13u
xnb mid1 b mid2 vss sg13_lv_nmos w=0.45u l=0.13u
xnc mid2 c vss vss sg13_lv_nmos w=0.45u l=0.13u
.ends delay_line_nand3

.subckt delay_line_nor2 a b y vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpb y b mid vdd sg13_lv_pmos w=0.6u l=0.13u
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends delay_line_nor2

* y = not (a and b or c)
.subckt delay_line_aoi21 a b c y vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpb mid b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpc y c mid vdd sg13_lv_pmos w=0.6u l=0.13u
xna y a stack vss sg13_lv_nmos w=0.3u l=0.13u
xnb stack b vss vss sg13_lv_nmos w=0.3u l=0.13u
xnc y c vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends delay_line_aoi21

* y = not ((a or b) and c)
.subckt delay_line_oai21 a b c y vdd vss
xpa stack a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpb y b stack vdd sg13_lv_pmos w=0.6u l=0.13u
xpc y c vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xna y a mid vss sg13_lv_nmos w=0.3u l=0.13u
xnb y b mid vss sg13_lv_nmos w=0.3u l=0.13u
xnc mid c vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends delay_line_oai21

* One stage: forward NAND, turn NAND, return NAND and its select.
* select is high from the turn stage onwards, so every stage past the turn holds its
* return input high and the forward chain stops at the turn.
* Forward and return devices are about twice the width the load needs, so the stage wires stay
* a small part of it, and the turn PMOS (tpa) gives both edge directions the same stage time.
.subckt delay_line_stage fin fout rin rout hit low below vdd vss
+ fa=2.4 fb=6.0 fpa=4.0 fpb=0.6 ta=1.1 tb=1.1 tpa=1.23 tpb=0.3 ra=2.4 rb=3.0 rpa=3.2 rpb=3.2
+ wire=1.2
xselect_b hit low below select_b vdd vss delay_line_aoi21
xselect select_b select vdd vss delay_line_inv wn=0.3 wp=0.45
* the rail-side enable devices are wide because they never switch on the signal path
xforward fin select_b fout vdd vss delay_line_nand2 wna={fa} wnb={fb} wpa={fpa} wpb={fpb} ng=2
xturn fin select turn vdd vss delay_line_nand2 wna={ta} wnb={tb} wpa={tpa} wpb={tpb}
xreturn rin turn rout vdd vss delay_line_nand2 wna={ra} wnb={rb} wpa={rpa} wpb={rpb} ng=2
* fout and rout each run one stage pitch, about 8 um
xcw_fout fout vss cparasitic c={wire*1f}
xcw_rout rout vss cparasitic c={wire*1f}
.ends delay_line_stage

* Toggle stage of the ring divider, static master and slave. While rb is low (r high) q is
* held high and the master output low, so releasing rb never toggles q by itself.
.subckt delay_line_toggle clk rb r q vdd vss
xclock_b clk clk_b vdd vss delay_line_inv
xmaster_n next clk_b master vss sg13_lv_nmos w=0.3u l=0.13u
xmaster_p next clk master vdd sg13_lv_pmos w=0.3u l=0.13u
xmaster_b master r master_b vdd vss delay_line_nor2
xmaster_k master_b master_k vdd vss delay_line_inv wn=0.15 wp=0.15
xmaster_kn master_k clk master vss sg13_lv_nmos w=0.15u l=0.13u
xmaster_kp master_k clk_b master vdd sg13_lv_pmos w=0.15u l=0.13u
xslave_n master_b clk slave vss sg13_lv_nmos w=0.3u l=0.13u
xslave_p master_b clk_b slave vdd sg13_lv_pmos w=0.3u l=0.13u
xslave_q slave rb q vdd vss delay_line_nand2 wna=0.3 wnb=0.3 wpa=0.3 wpb=0.3
xslave_k q next vdd vss delay_line_inv wn=0.15 wp=0.15
xslave_kn next clk_b slave vss sg13_lv_nmos w=0.15u l=0.13u
xslave_kp next clk slave vdd sg13_lv_pmos w=0.15u l=0.13u
.ends delay_line_toggle

.subckt delay_line in c0 c1 c2 c3 c4 c5 c6 ring_en out ring_out vdd vss

* code complements
xc2_b c2 c2_b vdd vss delay_line_inv
xc3_b c3 c3_b vdd vss delay_line_inv
xc4_b c4 c4_b vdd vss delay_line_inv
xc5_b c5 c5_b vdd vss delay_line_inv
xc6_b c6 c6_b vdd vss delay_line_inv

* low decode, code[3:2] at most b
xlow0 c3 c2 low0 vdd vss delay_line_nor2
xlow1 c3 low1 vdd vss delay_line_inv
xlow2 c3 c2 low2 vdd vss delay_line_nand2 wna=0.3 wnb=0.3 wpa=0.3 wpb=0.3

* group decode, code[6:4] equal to a
xhit0_b c6_b c5_b c4_b hit0_b vdd vss delay_line_nand3
xhit1_b c6_b c5_b c4 hit1_b vdd vss delay_line_nand3
xhit2_b c6_b c5 c4_b hit2_b vdd vss delay_line_nand3
xhit3_b c6_b c5 c4 hit3_b vdd vss delay_line_nand3
xhit4_b c6 c5_b c4_b hit4_b vdd vss delay_line_nand3
xhit5_b c6 c5_b c4 hit5_b vdd vss delay_line_nand3
xhit6_b c6 c5 c4_b hit6_b vdd vss delay_line_nand3
xhit7_b c6 c5 c4 hit7_b vdd vss delay_line_nand3
xhit0 hit0_b hit0 vdd vss delay_line_inv
xhit1 hit1_b hit1 vdd vss delay_line_inv
xhit2 hit2_b hit2 vdd vss delay_line_inv
xhit3 hit3_b hit3 vdd vss delay_line_inv
xhit4 hit4_b hit4 vdd vss delay_line_inv
xhit5 hit5_b hit5 vdd vss delay_line_inv
xhit6 hit6_b hit6 vdd vss delay_line_inv
xhit7 hit7_b hit7 vdd vss delay_line_inv

* group decode, code[6:4] below a
xbelow1 hit0_b below1 vdd vss delay_line_inv
xbelow2 c6 c5 below2 vdd vss delay_line_nor2
xbelow3 c5 c4 c6 below3 vdd vss delay_line_aoi21
xbelow4 c6 below4 vdd vss delay_line_inv
xbelow5 c5 c4 c6 below5 vdd vss delay_line_oai21
xbelow6 c6 c5 below6 vdd vss delay_line_nand2 wna=0.3 wnb=0.3 wpa=0.3 wpb=0.3
xbelow7 c6 c5 c4 below7 vdd vss delay_line_nand3

* decode wires, low lines along all 32 stages (190 um), group lines along four (24 um)
xcw_low0 low0 vss cparasitic c=29f
xcw_low1 low1 vss cparasitic c=29f
xcw_low2 low2 vss cparasitic c=29f
xcw_hit0 hit0 vss cparasitic c=3.6f
xcw_hit1 hit1 vss cparasitic c=3.6f
xcw_hit2 hit2 vss cparasitic c=3.6f
xcw_hit3 hit3 vss cparasitic c=3.6f
xcw_hit4 hit4 vss cparasitic c=3.6f
xcw_hit5 hit5 vss cparasitic c=3.6f
xcw_hit6 hit6 vss cparasitic c=3.6f
xcw_hit7 hit7 vss cparasitic c=3.6f

* stages, stage 0 next to the output
* Stage 0 drives the fine load and the buffer, so its return NAND is twice the others and its
* turn NAND 1.8 times as wide. Any speed stage 0 gains over stage 1 on codes 0 to 3 lands whole
* on the step from code 3 to 4, which a turn NAND 2.4 times as wide pushed to 38 ps at ss. The
* wider return NMOS keeps the falling fine step equal to the rising one.
xstage0 in f1 r1 out hit0 low0 vss vdd vss delay_line_stage ra=5.5 rb=6.8 rpa=6.2 rpb=6.2 ta=2.0 tb=2.0 tpa=2.05
xstage1 f1 f2 r2 r1 hit0 low1 vss vdd vss delay_line_stage
xstage2 f2 f3 r3 r2 hit0 low2 vss vdd vss delay_line_stage
xstage3 f3 f4 r4 r3 hit0 vdd vss vdd vss delay_line_stage
xstage4 f4 f5 r5 r4 hit1 low0 below1 vdd vss delay_line_stage
xstage5 f5 f6 r6 r5 hit1 low1 below1 vdd vss delay_line_stage
xstage6 f6 f7 r7 r6 hit1 low2 below1 vdd vss delay_line_stage
xstage7 f7 f8 r8 r7 hit1 vdd below1 vdd vss delay_line_stage
xstage8 f8 f9 r9 r8 hit2 low0 below2 vdd vss delay_line_stage
xstage9 f9 f10 r10 r9 hit2 low1 below2 vdd vss delay_line_stage
xstage10 f10 f11 r11 r10 hit2 low2 below2 vdd vss delay_line_stage
xstage11 f11 f12 r12 r11 hit2 vdd below2 vdd vss delay_line_stage
xstage12 f12 f13 r13 r12 hit3 low0 below3 vdd vss delay_line_stage
xstage13 f13 f14 r14 r13 hit3 low1 below3 vdd vss delay_line_stage
xstage14 f14 f15 r15 r14 hit3 low2 below3 vdd vss delay_line_stage
xstage15 f15 f16 r16 r15 hit3 vdd below3 vdd vss delay_line_stage
xstage16 f16 f17 r17 r16 hit4 low0 below4 vdd vss delay_line_stage
xstage17 f17 f18 r18 r17 hit4 low1 below4 vdd vss delay_line_stage
xstage18 f18 f19 r19 r18 hit4 low2 below4 vdd vss delay_line_stage
xstage19 f19 f20 r20 r19 hit4 vdd below4 vdd vss delay_line_stage
xstage20 f20 f21 r21 r20 hit5 low0 below5 vdd vss delay_line_stage
xstage21 f21 f22 r22 r21 hit5 low1 below5 vdd vss delay_line_stage
xstage22 f22 f23 r23 r22 hit5 low2 below5 vdd vss delay_line_stage
xstage23 f23 f24 r24 r23 hit5 vdd below5 vdd vss delay_line_stage
xstage24 f24 f25 r25 r24 hit6 low0 below6 vdd vss delay_line_stage
xstage25 f25 f26 r26 r25 hit6 low1 below6 vdd vss delay_line_stage
xstage26 f26 f27 r27 r26 hit6 low2 below6 vdd vss delay_line_stage
xstage27 f27 f28 r28 r27 hit6 vdd below6 vdd vss delay_line_stage
xstage28 f28 f29 r29 r28 hit7 low0 below7 vdd vss delay_line_stage
xstage29 f29 f30 r30 r29 hit7 low1 below7 vdd vss delay_line_stage
xstage30 f30 f31 r31 r30 hit7 low2 below7 vdd vss delay_line_stage
xstage31 f31 f32 vdd r31 hit7 vdd below7 vdd vss delay_line_stage

* fine load, code[1:0] switches one and two unit caps onto the output
* Unit caps and switches scale with the stage 0 return NAND. The caps are a little larger than a
* quarter of a stage, which leaves room in the step from code 3 to 4 for the faster stage 0.
* The switches are pass gates on the top plates. A switch on the bottom plate lets the
* floating plate of an off cap swing below ground on a falling edge and load the output.
xc0_b c0 c0_b vdd vss delay_line_inv
xc1_b c1 c1_b vdd vss delay_line_inv
xswitch0_n out c0 fine0 vss sg13_lv_nmos w=1.95u l=0.13u
xswitch0_p out c0_b fine0 vdd sg13_lv_pmos w=3.9u l=0.13u
xswitch1_n out c1 fine1 vss sg13_lv_nmos w=3.9u l=0.13u ng=2
xswitch1_p out c1_b fine1 vdd sg13_lv_pmos w=7.8u l=0.13u ng=2
xfine0 fine0 vss cap_cmim w=3.5u l=3.5u
xfine1 fine1 vss cap_cmim w=3.5u l=3.5u m=2

* ring divider by 16, stopped and held while ring_en is low
xring_clock out ring_en ring_clock vdd vss delay_line_nand2 wna=0.3 wnb=0.3 wpa=0.3 wpb=0.3
xring_en_b ring_en ring_en_b vdd vss delay_line_inv
xdivide1 ring_clock ring_en ring_en_b divide1 vdd vss delay_line_toggle
xdivide2 divide1 ring_en ring_en_b divide2 vdd vss delay_line_toggle
xdivide3 divide2 ring_en ring_en_b divide3 vdd vss delay_line_toggle
xdivide4 divide3 ring_en ring_en_b divide4 vdd vss delay_line_toggle
xring_out divide4 ring_out vdd vss delay_line_inv
* ring_out runs to the word-clock logic, about 100 um
xcw_ring_out ring_out vss cparasitic c=15f
xcw_out out vss cparasitic c=1.5f

.ends delay_line
