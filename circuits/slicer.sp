* StrongARM read slicer with capacitive offset trim

* Junction areas and perimeters are left unset, so the models compute them from w and ng.

.subckt slicer inp inn clk t0 t1 t2 t3 t4 cal_en outp outn vdd vss

* input networks
* Each input reaches its switches through an rppd and a cmim, with a clamp pair between them as
* in the kit's secondary protection. On inp the section is also the matched delay that holds the
* data back to the strobe. inn carries the same section, so kickback sees the same impedance on
* both gates and stays common mode.
* The rppd is the kit cell's own (about 590 ohm). A larger section delays the data further but
* holds a 300 mV step long enough to turn a 10 mV decision two bits later.
xfront_p inp front_p vss rppd w=1u l=2u b=0 m=1
xfront_n inn front_n vss rppd w=1u l=2u b=0 m=1
* A third section from inn feeds the + gate in calibration, so the gates keep separate sections
* there as they do in reading. On one shared section the kickback of the unbalanced trim banks
* was shunted between the gates, and the trim moved the threshold less than in reading.
xfront_c inn front_c vss rppd w=1u l=2u b=0 m=1
* clamps at the junction areas of the kit cell's antenna diodes
xclamp_down_p vdd front_p vss diodevss_2kv dev_a=2 dev_p=7.5 sub_a=10 sub_p=13
xclamp_up_p vdd front_p vss diodevdd_2kv dev_a=3.2 dev_p=11.2 sub_a=10 sub_p=13
xclamp_down_n vdd front_n vss diodevss_2kv dev_a=2 dev_p=7.5 sub_a=10 sub_p=13
xclamp_up_n vdd front_n vss diodevdd_2kv dev_a=3.2 dev_p=11.2 sub_a=10 sub_p=13
xclamp_down_c vdd front_c vss diodevss_2kv dev_a=2 dev_p=7.5 sub_a=10 sub_p=13
xclamp_up_c vdd front_c vss diodevdd_2kv dev_a=3.2 dev_p=11.2 sub_a=10 sub_p=13
xcfront_p front_p vss cap_cmim w=2.5u l=2.5u
xcfront_n front_n vss cap_cmim w=2.5u l=2.5u
xcfront_c front_c vss cap_cmim w=2.5u l=2.5u

* calibration switches
* Each gate reaches its section through one switch of the same size, the + gate from front_p or,
* with cal_en, from front_c. Every section carries one switch pair only, because a section with
* more junctions recovers from kickback more slowly and turns common-mode kickback into offset.
* The idle switch on the - gate matches the idle one on the + gate and runs to inn.
* 12 um and 24 um keep a switch below 1.3 kohm at the POD low (0.55 V) at ss and -40 C.
xcalinv_n cal_b cal_en vss vss sg13_lv_nmos w=1u l=0.13u
xcalinv_p cal_b cal_en vdd vdd sg13_lv_pmos w=2u l=0.13u
xpad_n front_p cal_b gate_p vss sg13_lv_nmos w=12u l=0.13u ng=4
xpad_p front_p cal_en gate_p vdd sg13_lv_pmos w=24u l=0.13u ng=4
xcal_n front_c cal_en gate_p vss sg13_lv_nmos w=12u l=0.13u ng=4
xcal_p front_c cal_b gate_p vdd sg13_lv_pmos w=24u l=0.13u ng=4
xref_n front_n vdd gate_n vss sg13_lv_nmos w=12u l=0.13u ng=4
xref_p front_n vss gate_n vdd sg13_lv_pmos w=24u l=0.13u ng=4
xrefoff_n inn vss gate_n vss sg13_lv_nmos w=12u l=0.13u ng=4
xrefoff_p inn vdd gate_n vdd sg13_lv_pmos w=24u l=0.13u ng=4

* input pair and tail
* The 10 um pair gives about 5 mV of offset sigma for about 6 mV of kickback into 2 pF.
* The 12 um tail keeps the tail node low at 0.80 V common mode.
xtail tail clk vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xin_p int_p gate_p tail vss sg13_lv_nmos w=10u l=0.13u ng=2
xin_n int_n gate_n tail vss sg13_lv_nmos w=10u l=0.13u ng=2

* regenerative latch
xlatch_np outn outp int_p vss sg13_lv_nmos w=5u l=0.13u ng=2
xlatch_nn outp outn int_n vss sg13_lv_nmos w=5u l=0.13u ng=2
xlatch_pp outn outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xlatch_pn outp outn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* precharge
xreset_op outp clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xreset_on outn clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xreset_ip int_p clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xreset_in int_n clk vdd vdd sg13_lv_pmos w=2u l=0.13u

* fixed load on the integrating nodes
* About 38 fF each, which sets the trim step near 4.5 mV and the decision near 330 ps at ss.
xcfix_p int_p vss cap_cmim w=5u l=5u
xcfix_n int_n vss cap_cmim w=5u l=5u

* trim code buffers
xtinv0_n tb0 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xtinv0_p tb0 t0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xtinv1_n tb1 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xtinv1_p tb1 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xtinv2_n tb2 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xtinv2_p tb2 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xtinv3_n tb3 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xtinv3_p tb3 t3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xtinv4_n tb4 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xtinv4_p tb4 t4 vdd vdd sg13_lv_pmos w=1u l=0.13u

* trim banks
* Code c puts c units on int_p and 32 - c on int_n, so code 16 is balanced and every code above
* 16 raises the threshold (inp - inn where the decision flips) by about 4.5 mV. The unit is the
* kit's smallest cap_cmim, 1.14 um square or about 2.1 fF. Switches scale with their caps, so
* every weight settles with the same time constant.

* plus side, a set bit adds its weight
xsw_p0 trim_p0 tb0 int_p vdd sg13_lv_pmos w=0.3u l=0.13u
xsw_p1 trim_p1 tb1 int_p vdd sg13_lv_pmos w=0.6u l=0.13u
xsw_p2 trim_p2 tb2 int_p vdd sg13_lv_pmos w=1.2u l=0.13u
xsw_p3 trim_p3 tb3 int_p vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
xsw_p4 trim_p4 tb4 int_p vdd sg13_lv_pmos w=4.8u l=0.13u ng=4
xsw_px trim_px vdd int_p vdd sg13_lv_pmos w=0.3u l=0.13u
xcap_p0 trim_p0 vss cap_cmim w=1.14u l=1.14u m=1
xcap_p1 trim_p1 vss cap_cmim w=1.14u l=1.14u m=2
xcap_p2 trim_p2 vss cap_cmim w=1.14u l=1.14u m=4
xcap_p3 trim_p3 vss cap_cmim w=1.14u l=1.14u m=8
xcap_p4 trim_p4 vss cap_cmim w=1.14u l=1.14u m=16
xcap_px trim_px vss cap_cmim w=1.14u l=1.14u m=1

* minus side, a cleared bit adds its weight, plus one fixed unit
xsw_n0 trim_n0 t0 int_n vdd sg13_lv_pmos w=0.3u l=0.13u
xsw_n1 trim_n1 t1 int_n vdd sg13_lv_pmos w=0.6u l=0.13u
xsw_n2 trim_n2 t2 int_n vdd sg13_lv_pmos w=1.2u l=0.13u
xsw_n3 trim_n3 t3 int_n vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
xsw_n4 trim_n4 t4 int_n vdd sg13_lv_pmos w=4.8u l=0.13u ng=4
xsw_nx trim_nx vss int_n vdd sg13_lv_pmos w=0.3u l=0.13u
xcap_n0 trim_n0 vss cap_cmim w=1.14u l=1.14u m=1
xcap_n1 trim_n1 vss cap_cmim w=1.14u l=1.14u m=2
xcap_n2 trim_n2 vss cap_cmim w=1.14u l=1.14u m=4
xcap_n3 trim_n3 vss cap_cmim w=1.14u l=1.14u m=8
xcap_n4 trim_n4 vss cap_cmim w=1.14u l=1.14u m=16
xcap_nx trim_nx vss cap_cmim w=1.14u l=1.14u m=1

* wire loads
* integrating nodes across the trim bank, about 20 um each
xcw_int_p int_p vss cparasitic c=3f
xcw_int_n int_n vss cparasitic c=3f
* clock spine over tail and precharge devices, about 15 um
xcw_clk clk vss cparasitic c=2.3f
* outputs to the deserialiser, about 20 um each
xcw_outp outp vss cparasitic c=3f
xcw_outn outn vss cparasitic c=3f

.ends slicer
