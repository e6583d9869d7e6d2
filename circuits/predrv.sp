* Pre-driver for one driver slice, leg gating of data with the codes
* Junction areas and perimeters are left unset, so the model derives them from w and ng.

.subckt predrv_inv a y vddq vss wp=0.6u wn=0.3u copies=1
xp y a vddq vddq sg13_lv_pmos w={wp} l=0.13u ng=1 m={copies}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m={copies}
.ends predrv_inv

* a switches, b is the static input next to the rail
.subckt predrv_nand2 a b y vddq vss wp=0.6u wn=0.6u copies=1
xpa y a vddq vddq sg13_lv_pmos w={wp} l=0.13u ng=1 m={copies}
xpb y b vddq vddq sg13_lv_pmos w={wp} l=0.13u ng=1 m={copies}
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u ng=1 m={copies}
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m={copies}
.ends predrv_nand2

* y = not (((a or b) and c) or d), the data input b and the feedback d switch
.subckt predrv_enable a b c d y vddq vss wp=1.2u wn=0.6u wnd=0.6u copies=1
xpa top a vddq vddq sg13_lv_pmos w={wp} l=0.13u ng=1 m={copies}
xpb middle b top vddq sg13_lv_pmos w={wp} l=0.13u ng=1 m={copies}
xpc middle c vddq vddq sg13_lv_pmos w={wp} l=0.13u ng=1 m={copies}
xpd y d middle vddq sg13_lv_pmos w={wp} l=0.13u ng=1 m={copies}
xna low a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m={copies}
xnb low b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m={copies}
xnc y c low vss sg13_lv_nmos w={wn} l=0.13u ng=1 m={copies}
xnd y d vss vss sg13_lv_nmos w={wnd} l=0.13u ng=1 m={copies}
.ends predrv_enable

.subckt predrv din oe odt_en pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+ pg0 pg1 pg2 pg3 pg4 pg5 ng0 ng1 ng2 ng3 ng4 ng5 vddq vss copies=1

* input stages, one inverter of at most 2/1 um per input
* din gets 1.4/1 um, which keeps its two edges equal at ss as well as tt
xdin din din_b vddq vss predrv_inv wp=1.4u wn=1u copies={copies}
xoe oe oe_b vddq vss predrv_inv wp=2u wn=1u copies={copies}
xodt odt_en odt_b vddq vss predrv_inv wp=2u wn=1u copies={copies}
xoe_buf oe_b oe_buf vddq vss predrv_inv wp=0.6u wn=0.3u copies={copies}

* enables
* The pad of a POD pin follows the pull-down alone, because the far-end termination lifts it as
* soon as the pull-down lets go, so the pull-down path is built of stages balanced for both edges.
* The pull-up waits for a replica of the pull-down gate to turn off. The pull-down path from din_b
* is four stages longer than the pull-up's, so the pull-down turns on well after the pull-up is off.
* up is high for (oe and din) or odt_en, down is high for oe and not din.
* oe and odt_en must never be high together. With din low the pull-down would then turn on under
* the terminating pull-up, which lets go only when the replica turns it off.
xup oe_b din_b odt_b gate_down up vddq vss predrv_enable wp=7u wn=6u wnd=1u copies={copies}
xdown_b din_b oe_buf down_b vddq vss predrv_nand2 wp=1u wn=1.2u copies={copies}
xdelay1 down_b delay1 vddq vss predrv_inv wp=1u wn=0.5u copies={copies}
xdelay2 delay1 delay2 vddq vss predrv_inv wp=2.5u wn=1.2u copies={copies}
xdown delay2 down vddq vss predrv_inv wp=5u wn=2u copies={copies}

* replica of a pull-down leg gate
* Its driver has no more width per femtofarad of load than any leg gate driver, so the replica
* turns off no sooner than the legs, and the pull-up never turns on under a leg still on.
xreplica_down down vddq replica_down vddq vss predrv_nand2 wp=1.9u wn=1.5u copies={copies}
xgate_down replica_down gate_down vddq vss predrv_inv wp=2.2u wn=1.1u copies={copies}

* pull-up leg gates, scaled with the legs
* The gate rises through one PMOS and falls through two NMOS in series, so a leg turns off faster than it turns on.
xpg0 up pu0 pg0 vddq vss predrv_nand2 wp=0.5u wn=0.3u copies={copies}
xpg1 up pu1 pg1 vddq vss predrv_nand2 wp=0.5u wn=0.3u copies={copies}
xpg2 up pu2 pg2 vddq vss predrv_nand2 wp=0.5u wn=0.3u copies={copies}
xpg3 up pu3 pg3 vddq vss predrv_nand2 wp=1u wn=0.6u copies={copies}
xpg4 up pu4 pg4 vddq vss predrv_nand2 wp=2u wn=1.2u copies={copies}
xpg5 up pu5 pg5 vddq vss predrv_nand2 wp=4u wn=2.4u copies={copies}

* pull-down leg gating
xgate0 down pd0 gate_b0 vddq vss predrv_nand2 wp=0.9u wn=0.6u copies={copies}
xgate1 down pd1 gate_b1 vddq vss predrv_nand2 wp=0.9u wn=0.6u copies={copies}
xgate2 down pd2 gate_b2 vddq vss predrv_nand2 wp=0.9u wn=0.6u copies={copies}
xgate3 down pd3 gate_b3 vddq vss predrv_nand2 wp=0.9u wn=0.75u copies={copies}
xgate4 down pd4 gate_b4 vddq vss predrv_nand2 wp=1.9u wn=1.5u copies={copies}
xgate5 down pd5 gate_b5 vddq vss predrv_nand2 wp=3.8u wn=3u copies={copies}

* pull-down leg gate drivers, sized for equal edges
xng0 gate_b0 ng0 vddq vss predrv_inv wp=1.2u wn=0.6u copies={copies}
xng1 gate_b1 ng1 vddq vss predrv_inv wp=1.2u wn=0.6u copies={copies}
xng2 gate_b2 ng2 vddq vss predrv_inv wp=1.2u wn=0.6u copies={copies}
xng3 gate_b3 ng3 vddq vss predrv_inv wp=1.2u wn=0.6u copies={copies}
xng4 gate_b4 ng4 vddq vss predrv_inv wp=2.5u wn=1.1u copies={copies}
xng5 gate_b5 ng5 vddq vss predrv_inv wp=5u wn=2.2u copies={copies}

.ends predrv
