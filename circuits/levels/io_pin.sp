* One pin, seven pre-driver and slice pairs on one pad

.subckt io_pin din oe odt_en pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad vddq vss

* Slices 1 to 6 share every net, so they run as one instance of six copies. A copy count
* reaches every device of predrv and drv_slice, while an instance m would stop at the first
* subcircuit without a formal m.
.param terminating=6

* slices 1 to 6
xpredrv1 din oe odt_en pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pg1_0 pg1_1 pg1_2 pg1_3 pg1_4 pg1_5 ng1_0 ng1_1 ng1_2 ng1_3 ng1_4 ng1_5 vddq vss predrv copies={terminating}
xslice1 pad pg1_0 pg1_1 pg1_2 pg1_3 pg1_4 pg1_5 ng1_0 ng1_1 ng1_2 ng1_3 ng1_4 ng1_5 vddq vss drv_slice copies={terminating}

* slice 7 drives but never terminates, six slices make the 40 ohm termination
xpredrv7 din oe vss pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pg7_0 pg7_1 pg7_2 pg7_3 pg7_4 pg7_5 ng7_0 ng7_1 ng7_2 ng7_3 ng7_4 ng7_5 vddq vss predrv
xslice7 pad pg7_0 pg7_1 pg7_2 pg7_3 pg7_4 pg7_5 ng7_0 ng7_1 ng7_2 ng7_3 ng7_4 ng7_5 vddq vss drv_slice

xpad pad vddq vss pad

* gate buses, predrv abuts its slice, about 15 um each
* cparasitic takes no m, so the six buses of a merged leg are one load of six times the capacitance
xcw_pg1_0 pg1_0 vss cparasitic c={terminating*2.2f}
xcw_ng1_0 ng1_0 vss cparasitic c={terminating*2.2f}
xcw_pg1_1 pg1_1 vss cparasitic c={terminating*2.2f}
xcw_ng1_1 ng1_1 vss cparasitic c={terminating*2.2f}
xcw_pg1_2 pg1_2 vss cparasitic c={terminating*2.2f}
xcw_ng1_2 ng1_2 vss cparasitic c={terminating*2.2f}
xcw_pg1_3 pg1_3 vss cparasitic c={terminating*2.2f}
xcw_ng1_3 ng1_3 vss cparasitic c={terminating*2.2f}
xcw_pg1_4 pg1_4 vss cparasitic c={terminating*2.2f}
xcw_ng1_4 ng1_4 vss cparasitic c={terminating*2.2f}
xcw_pg1_5 pg1_5 vss cparasitic c={terminating*2.2f}
xcw_ng1_5 ng1_5 vss cparasitic c={terminating*2.2f}
xcw_pg7_0 pg7_0 vss cparasitic c=2.2f
xcw_ng7_0 ng7_0 vss cparasitic c=2.2f
xcw_pg7_1 pg7_1 vss cparasitic c=2.2f
xcw_ng7_1 ng7_1 vss cparasitic c=2.2f
xcw_pg7_2 pg7_2 vss cparasitic c=2.2f
xcw_ng7_2 ng7_2 vss cparasitic c=2.2f
xcw_pg7_3 pg7_3 vss cparasitic c=2.2f
xcw_ng7_3 ng7_3 vss cparasitic c=2.2f
xcw_pg7_4 pg7_4 vss cparasitic c=2.2f
xcw_ng7_4 ng7_4 vss cparasitic c=2.2f
xcw_pg7_5 pg7_5 vss cparasitic c=2.2f
xcw_ng7_5 ng7_5 vss cparasitic c=2.2f

* pad net along seven slices to the pad, about 120 um
xcw_pad pad vss cparasitic c=18f

* data, enables and codes run past seven pre-drivers, about 100 um each
xcw_din din vss cparasitic c=15f
xcw_oe oe vss cparasitic c=15f
xcw_odt_en odt_en vss cparasitic c=15f
xcw_pu0 pu0 vss cparasitic c=15f
xcw_pu1 pu1 vss cparasitic c=15f
xcw_pu2 pu2 vss cparasitic c=15f
xcw_pu3 pu3 vss cparasitic c=15f
xcw_pu4 pu4 vss cparasitic c=15f
xcw_pu5 pu5 vss cparasitic c=15f
xcw_pd0 pd0 vss cparasitic c=15f
xcw_pd1 pd1 vss cparasitic c=15f
xcw_pd2 pd2 vss cparasitic c=15f
xcw_pd3 pd3 vss cparasitic c=15f
xcw_pd4 pd4 vss cparasitic c=15f
xcw_pd5 pd5 vss cparasitic c=15f

.ends io_pin
