* DQS receiver

* Junction areas and perimeters are left to the model, which computes them from w and ng.

* dqs_out is low while the pad is above vref_dqs, the polarity the read gate's single path gate wants.
.subckt dqs_rx dqs_pad vref_dqs iref en dqs_out vdd vss

* secondary protection
* Half the series resistance of the kit's input cell (about 300 ohm), because every picosecond
* here adds to the strobe's insertion delay. The clamps are the kit's ESD diodes drawn at the
* junction areas of that cell's antenna diodes, whose models slow every transient tenfold.
xprotect dqs_pad pad_in vss rppd w=2u l=2u b=0 m=1
xclamp_down vdd pad_in vss diodevss_2kv dev_a=2 dev_p=7.5 sub_a=10 sub_p=13
xclamp_up vdd pad_in vss diodevdd_2kv dev_a=3.2 dev_p=11.2 sub_a=10 sub_p=13

* bias
* The reference device sits under a copy of the input device at one eighth of its width, so its
* drain rests where the first tail's drain rests and the 1:16 mirror gives 800 uA at every corner.
* Powered down, the mirror gate line is pulled to ground, which keeps switches out of the tails.
* A pass gate between the reference and the line must be avoided: at ss and -40 C it barely
* conducts, the tails' drains kick the line, and the duty-cycle distortion reached 95 ps.
xbias_in iref vref_dqs bias_drain vss sg13_lv_nmos w=2u l=0.13u
xbias bias_drain iref vss vss sg13_lv_nmos w=4u l=0.5u
xen_b en en_b vdd vss dqs_rx_inv
xbias_off iref en_b vss vss sg13_lv_nmos w=1u l=0.13u
* With one gain stage the read-gate deck stopped on a time step at ss, with the mirror gate line
* kicked by the tails' drains, so the line holds 24 fF more. Four times that cap slowed the line's
* start and left 28 ps of duty-cycle distortion at ff.
xbias_hold iref vss cap_cmim w=4u l=4u

* input pair with rppd loads, 800 uA in the tail (815 to 890 uA over the corners)
xtail1 tail1 iref vss vss sg13_lv_nmos w=64u l=0.5u ng=16
xpad_in pad_d pad_in tail1 vss sg13_lv_nmos w=16u l=0.13u ng=4
xref_in ref_d vref_dqs tail1 vss sg13_lv_nmos w=16u l=0.13u ng=4
* 580 ohm each, 460 mV of swing
* The loads carry no bleed current, so the gain stage sees an input common mode of VDD less
* 230 mV and its tail keeps 0.25 V or more at ss.
xload_pad vdd pad_d vss rppd w=2u l=4.5u b=0 m=1
xload_ref vdd ref_d vss rppd w=2u l=4.5u b=0 m=1

* gain stage
* One mirror stage and one inverter. The rising output edge comes through the mirror and the
* falling one does not, which leaves the receiver 9 to 21 ps of duty-cycle distortion over the
* corners. Two swapped stages blended on one node had half that, but their second path needed an
* inverter more and held dqs_out until it switched, about 60 ps at ss.
xrise ref_d pad_d iref rise vdd vss dqs_rx_mirror_stage

* powered down, rise idles high so dqs_out idles low, as for DQS high
xoff_rise rise en vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* output into the read gate's path gate, about 20 fF
* The NMOS is wider than the usual ratio because the pad's rising edge, which this NMOS passes,
* reaches the pad through the channel more slowly than its falling edge.
xout rise dqs_out vdd vss dqs_rx_inv wn=2.6 wp=5.7

.ends dqs_rx

.subckt dqs_rx_inv a y vdd vss wn=0.3 wp=0.6
xp y a vdd vdd sg13_lv_pmos w={wp*1u} l=0.13u
xn y a vss vss sg13_lv_nmos w={wn*1u} l=0.13u
.ends dqs_rx_inv

* NMOS pair with a PMOS mirror, out follows plus, 400 uA in the tail by the mirror ratio
* The tail device runs near the edge of saturation, so it carries 310 uA at ss and 440 uA at ff.
* Small devices for their current, because the output slews on the tail current and the inputs
* load the first pair.
.subckt dqs_rx_mirror_stage plus minus bias out vdd vss
xtail tail bias vss vss sg13_lv_nmos w=32u l=0.5u ng=8
xplus_in mirror plus tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xminus_in out minus tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xload_d mirror mirror vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xload_m out mirror vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
.ends dqs_rx_mirror_stage
