* StrongARM read slicer with capacitive offset trim

* Junction areas and perimeters are left unset, so the models compute them from w and ng.

.subckt slicer inp inn clk t0 t1 t2 t3 t4 cal_en outp outn vdd vss

* calibration switches
* Each gate reaches its source through one switch of the same size, the + gate from the pad or,
* with cal_en, from inn. The - gate carries a second switch held off to match the idle one on the
* + gate. Kickback then settles alike on both gates in either mode.
* Switches of 2 um and 4 um are about 400 ohm, about 10 ps with the gate load.
xcalinv_n cal_b cal_en vss vss sg13_lv_nmos w=0.5u l=0.13u
xcalinv_p cal_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xpad_n inp cal_b gate_p vss sg13_lv_nmos w=2u l=0.13u
xpad_p inp cal_en gate_p vdd sg13_lv_pmos w=4u l=0.13u
xcal_n inn cal_en gate_p vss sg13_lv_nmos w=2u l=0.13u
xcal_p inn cal_b gate_p vdd sg13_lv_pmos w=4u l=0.13u
xref_n inn vdd gate_n vss sg13_lv_nmos w=2u l=0.13u
xref_p inn vss gate_n vdd sg13_lv_pmos w=4u l=0.13u
xrefoff_n inn vss gate_n vss sg13_lv_nmos w=2u l=0.13u
xrefoff_p inn vdd gate_n vdd sg13_lv_pmos w=4u l=0.13u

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
