* DQS read gate

* Junction areas and perimeters are left to the model, which computes them from w and ng.

.subckt dqs_gate_inv a y vdd vss wn=0.3 wp=0.6
xp y a vdd vdd sg13_lv_pmos w={wp*1u} l=0.13u
xn y a vss vss sg13_lv_nmos w={wn*1u} l=0.13u
.ends dqs_gate_inv

* input a sits next to the output, b next to the rail
.subckt dqs_gate_nand2 a b y vdd vss wn=0.45 wp=0.45 ng=1
xpa y a vdd vdd sg13_lv_pmos w={wp*1u} l=0.13u ng={ng}
xpb y b vdd vdd sg13_lv_pmos w={wp*1u} l=0.13u ng={ng}
xna y a mid vss sg13_lv_nmos w={wn*1u} l=0.13u ng={ng}
xnb mid b vss vss sg13_lv_nmos w={wn*1u} l=0.13u ng={ng}
.ends dqs_gate_nand2

.subckt dqs_gate_nand3 a b c y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpc y c vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xna y a mid1 vss sg13_lv_nmos w=0.45u l=0.13u
xnb mid1 b mid2 vss sg13_lv_nmos w=0.45u l=0.13u
xnc mid2 c vss vss sg13_lv_nmos w=0.45u l=0.13u
.ends dqs_gate_nand3

.subckt dqs_gate_nor2 a b y vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpb y b mid vdd sg13_lv_pmos w=0.6u l=0.13u
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends dqs_gate_nor2

* y = not ((a or b) and c and d)
.subckt dqs_gate_oai211 a b c d y vdd vss
xpa stack a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpb y b stack vdd sg13_lv_pmos w=0.6u l=0.13u
xpc y c vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpd y d vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xna y a mid1 vss sg13_lv_nmos w=0.45u l=0.13u
xnb y b mid1 vss sg13_lv_nmos w=0.45u l=0.13u
xnc mid1 c mid2 vss sg13_lv_nmos w=0.45u l=0.13u
xnd mid2 d vss vss sg13_lv_nmos w=0.45u l=0.13u
.ends dqs_gate_oai211

* Flip-flop on the rising edge of clk, static master and slave.
* While hold_n is low the output is forced to the level given by the variant below.
.subckt dqs_gate_flop_clear d clk clk_b hold_n q q_b vdd vss
xhold hold_n hold vdd vss dqs_gate_inv
xmaster_n d clk_b master vss sg13_lv_nmos w=0.3u l=0.13u
xmaster_p d clk master vdd sg13_lv_pmos w=0.3u l=0.13u
xmaster_b master hold_n master_b vdd vss dqs_gate_nand2 wn=0.3 wp=0.3
xmaster_k master_b master_k vdd vss dqs_gate_inv wn=0.15 wp=0.15
xmaster_kn master_k clk master vss sg13_lv_nmos w=0.15u l=0.13u
xmaster_kp master_k clk_b master vdd sg13_lv_pmos w=0.15u l=0.13u
xslave_n master_b clk slave vss sg13_lv_nmos w=0.3u l=0.13u
xslave_p master_b clk_b slave vdd sg13_lv_pmos w=0.3u l=0.13u
xslave_q slave hold q vdd vss dqs_gate_nor2
xslave_k q q_b vdd vss dqs_gate_inv wn=0.15 wp=0.15
xslave_kn q_b clk_b slave vss sg13_lv_nmos w=0.15u l=0.13u
xslave_kp q_b clk slave vdd sg13_lv_pmos w=0.15u l=0.13u
.ends dqs_gate_flop_clear

.subckt dqs_gate_flop_preset d clk clk_b hold_n q vdd vss
xhold hold_n hold vdd vss dqs_gate_inv
xmaster_n d clk_b master vss sg13_lv_nmos w=0.3u l=0.13u
xmaster_p d clk master vdd sg13_lv_pmos w=0.3u l=0.13u
xmaster_b master hold master_b vdd vss dqs_gate_nor2
xmaster_k master_b master_k vdd vss dqs_gate_inv wn=0.15 wp=0.15
xmaster_kn master_k clk master vss sg13_lv_nmos w=0.15u l=0.13u
xmaster_kp master_k clk_b master vdd sg13_lv_pmos w=0.15u l=0.13u
xslave_n master_b clk slave vss sg13_lv_nmos w=0.3u l=0.13u
xslave_p master_b clk_b slave vdd sg13_lv_pmos w=0.3u l=0.13u
xslave_q slave hold_n q vdd vss dqs_gate_nand2 wn=0.3 wp=0.3
xslave_k q q_b vdd vss dqs_gate_inv wn=0.15 wp=0.15
xslave_kn q_b clk_b slave vss sg13_lv_nmos w=0.15u l=0.13u
xslave_kp q_b clk slave vdd sg13_lv_pmos w=0.15u l=0.13u
.ends dqs_gate_flop_preset

* y = not ((a or b) and (c or d)). In normal mode a and d carry DQS, in ring mode b and c carry
* the ring. The PMOS pair on the DQS path is 3.5 times the NMOS width, so the output rises a
* little faster than it falls and makes up part of the slower rising edge of the line behind it.
* The ring pair is only as wide as the NMOS, because its drain on the output slows the DQS path.
.subckt dqs_gate_oai22 a b c d y vdd vss w=2.4
xpa y a top vdd sg13_lv_pmos w={3.5*w*1u} l=0.13u ng=2
xpb top b vdd vdd sg13_lv_pmos w={3.5*w*1u} l=0.13u ng=2
xpc y c side vdd sg13_lv_pmos w={w*1u} l=0.13u ng=2
xpd side d vdd vdd sg13_lv_pmos w={w*1u} l=0.13u ng=2
xna y a mid vss sg13_lv_nmos w={w*1u} l=0.13u ng=2
xnb y b mid vss sg13_lv_nmos w={w*1u} l=0.13u ng=2
xnc mid c vss vss sg13_lv_nmos w={w*1u} l=0.13u ng=2
xnd mid d vss vss sg13_lv_nmos w={w*1u} l=0.13u ng=2
.ends dqs_gate_oai22

* dqs_in is low while DQS is high, as the receiver delivers it
.subckt dqs_gate dqs_in arm ring_en ring_in dqs_gated vdd vss

* local copies for the slow logic, so dqs_in carries little load
xdqs dqs_in dqs vdd vss dqs_gate_inv wn=0.6 wp=1.2
xdqs_b dqs dqs_b vdd vss dqs_gate_inv wn=0.6 wp=1.2
xring_en_b ring_en ring_en_b vdd vss dqs_gate_inv

* ready, set by a DQS-high phase while closed, cleared once open or in ring mode
xready_b dqs ready open_b ring_en_b ready_b vdd vss dqs_gate_oai211
xready ready_b ready vdd vss dqs_gate_inv

* open latch, set while DQS is low after a high phase, cleared by keep or ring_en
xset_b ready dqs_b arm set_b vdd vss dqs_gate_nand3
xopen set_b open_b open vdd vss dqs_gate_nand2
xopen_b open keep ring_en_b open_b vdd vss dqs_gate_nand3

* word counter on DQS falling edges, held at zero while closed
xcount0 count1_b dqs_b dqs open count0 count0_b vdd vss dqs_gate_flop_clear
xcount1 count0 dqs_b dqs open count1 count1_b vdd vss dqs_gate_flop_clear

* keep samples arm on every fourth falling edge and holds high otherwise
xkeep_d arm_b count0_b count1 keep_d vdd vss dqs_gate_nand3
xarm_b arm arm_b vdd vss dqs_gate_inv
xkeep keep_d dqs_b dqs open keep vdd vss dqs_gate_flop_preset

* One gate on the DQS path. It passes DQS while open and holds its output low while closed.
* With ring_en it passes the inverse of ring_in and blocks DQS, so the ring closes from clk_r.
xblock open ring_en_b block vdd vss dqs_gate_nand2

* Outside ring mode the path gate's ring input is cut off from clk_r and held high. Otherwise
* every clk_r edge moves the falling strobe's drive through the gate, and with it the delay step.
xring_pass_n ring_in ring_en ring vss sg13_lv_nmos w=1.2u l=0.13u ng=2
xring_pass_p ring_in ring_en_b ring vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
xring_hold ring ring_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* drives the first forward and turn NANDs of the delay line, about 20 fF
xpath dqs_in block ring ring_en_b dqs_gated vdd vss dqs_gate_oai22 w=2.4

.ends dqs_gate
