* DQS receiver

* Junction areas and perimeters are left to the model, which computes them from w and ng.

* dqs_out is low while the pad is above Vref, the polarity the read gate's single path gate wants.
.subckt dqs_rx dqs_pad vref iref en dqs_out vdd vss

* bias, the bench reference current lands on this diode
xbias iref iref vss vss sg13_lv_nmos w=4u l=0.5u
xen_b en en_b vdd vss dqs_rx_inv

* input pair with rppd loads, about 800 uA in the tail
xtail1 tail1 iref tail1_off vss sg13_lv_nmos w=64u l=0.5u ng=16
xenable1 tail1_off en vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xpad_in pad_d dqs_pad tail1 vss sg13_lv_nmos w=16u l=0.13u ng=4
xref_in ref_d vref tail1 vss sg13_lv_nmos w=16u l=0.13u ng=4
* 580 ohm each, 460 mV of swing
xload_pad vdd pad_d vss rppd w=2u l=4.5u b=0 m=1
xload_ref vdd ref_d vss rppd w=2u l=4.5u b=0 m=1
* 200 uA bleeds hold both loads below vdd, so the next pair keeps its tail headroom
xbleed_pad pad_d iref bleed_pad_off vss sg13_lv_nmos w=16u l=0.5u ng=4
xbleed_ref ref_d iref bleed_ref_off vss sg13_lv_nmos w=16u l=0.5u ng=4
xbleed_pad_en bleed_pad_off en vss vss sg13_lv_nmos w=2u l=0.13u
xbleed_ref_en bleed_ref_off en vss vss sg13_lv_nmos w=2u l=0.13u

* Two identical gain stages with swapped inputs. Each has one fast and one slow
* output edge, and blending the two paths on one node averages the pair, so the slow
* edge lands on both DQS edges alike.
xrise ref_d pad_d iref en rise vdd vss dqs_rx_mirror_stage
xfall pad_d ref_d iref en fall vdd vss dqs_rx_mirror_stage

* powered down, rise idles high and fall low so dqs_out idles low, as for DQS high
xoff_rise rise en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xoff_fall fall en_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* blend, one inverter from rise and two from fall drive dqs_out
* The blend PMOS devices are a little wider than usual, because dqs_out rises only once both
* paths have switched.
xfall_b fall fall_b vdd vss dqs_rx_inv wn=0.8 wp=1.6
xblend_r rise dqs_out vdd vss dqs_rx_inv wn=0.8 wp=1.9
xblend_f fall_b dqs_out vdd vss dqs_rx_inv wn=0.8 wp=1.9

.ends dqs_rx

.subckt dqs_rx_inv a y vdd vss wn=0.3 wp=0.6
xp y a vdd vdd sg13_lv_pmos w={wp*1u} l=0.13u
xn y a vss vss sg13_lv_nmos w={wn*1u} l=0.13u
.ends dqs_rx_inv

* NMOS pair with a PMOS mirror, out follows plus, about 400 uA in the tail
* Small devices for their current, because the output slews on the tail current and the inputs
* load the first pair.
.subckt dqs_rx_mirror_stage plus minus iref en out vdd vss
xtail tail iref tail_off vss sg13_lv_nmos w=32u l=0.5u ng=8
xenable tail_off en vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xplus_in mirror plus tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xminus_in out minus tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xload_d mirror mirror vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xload_m out mirror vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
.ends dqs_rx_mirror_stage
