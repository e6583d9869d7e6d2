* One pin with its seven pre-driver and slice pairs as separate copies, for mismatch

.subckt io_pin_slices din oe odt_en pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad vddq vss

* slice 1
xpredrv1 din oe odt_en pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pg1_0 pg1_1 pg1_2 pg1_3 pg1_4 pg1_5 ng1_0 ng1_1 ng1_2 ng1_3 ng1_4 ng1_5 vddq vss predrv
xslice1 pad pg1_0 pg1_1 pg1_2 pg1_3 pg1_4 pg1_5 ng1_0 ng1_1 ng1_2 ng1_3 ng1_4 ng1_5 vddq vss drv_slice

* slice 2
xpredrv2 din oe odt_en pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pg2_0 pg2_1 pg2_2 pg2_3 pg2_4 pg2_5 ng2_0 ng2_1 ng2_2 ng2_3 ng2_4 ng2_5 vddq vss predrv
xslice2 pad pg2_0 pg2_1 pg2_2 pg2_3 pg2_4 pg2_5 ng2_0 ng2_1 ng2_2 ng2_3 ng2_4 ng2_5 vddq vss drv_slice

* slice 3
xpredrv3 din oe odt_en pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pg3_0 pg3_1 pg3_2 pg3_3 pg3_4 pg3_5 ng3_0 ng3_1 ng3_2 ng3_3 ng3_4 ng3_5 vddq vss predrv
xslice3 pad pg3_0 pg3_1 pg3_2 pg3_3 pg3_4 pg3_5 ng3_0 ng3_1 ng3_2 ng3_3 ng3_4 ng3_5 vddq vss drv_slice

* slice 4
xpredrv4 din oe odt_en pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pg4_0 pg4_1 pg4_2 pg4_3 pg4_4 pg4_5 ng4_0 ng4_1 ng4_2 ng4_3 ng4_4 ng4_5 vddq vss predrv
xslice4 pad pg4_0 pg4_1 pg4_2 pg4_3 pg4_4 pg4_5 ng4_0 ng4_1 ng4_2 ng4_3 ng4_4 ng4_5 vddq vss drv_slice

* slice 5
xpredrv5 din oe odt_en pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pg5_0 pg5_1 pg5_2 pg5_3 pg5_4 pg5_5 ng5_0 ng5_1 ng5_2 ng5_3 ng5_4 ng5_5 vddq vss predrv
xslice5 pad pg5_0 pg5_1 pg5_2 pg5_3 pg5_4 pg5_5 ng5_0 ng5_1 ng5_2 ng5_3 ng5_4 ng5_5 vddq vss drv_slice

* slice 6
xpredrv6 din oe odt_en pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pg6_0 pg6_1 pg6_2 pg6_3 pg6_4 pg6_5 ng6_0 ng6_1 ng6_2 ng6_3 ng6_4 ng6_5 vddq vss predrv
xslice6 pad pg6_0 pg6_1 pg6_2 pg6_3 pg6_4 pg6_5 ng6_0 ng6_1 ng6_2 ng6_3 ng6_4 ng6_5 vddq vss drv_slice

* slice 7 drives but never terminates, six slices make the 40 ohm termination
xpredrv7 din oe vss pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pg7_0 pg7_1 pg7_2 pg7_3 pg7_4 pg7_5 ng7_0 ng7_1 ng7_2 ng7_3 ng7_4 ng7_5 vddq vss predrv
xslice7 pad pg7_0 pg7_1 pg7_2 pg7_3 pg7_4 pg7_5 ng7_0 ng7_1 ng7_2 ng7_3 ng7_4 ng7_5 vddq vss drv_slice

xpad pad vddq vss pad

* gate buses, predrv abuts its slice, about 15 um each
xcw_pg1_0 pg1_0 vss cparasitic c=2.2f
xcw_ng1_0 ng1_0 vss cparasitic c=2.2f
xcw_pg1_1 pg1_1 vss cparasitic c=2.2f
xcw_ng1_1 ng1_1 vss cparasitic c=2.2f
xcw_pg1_2 pg1_2 vss cparasitic c=2.2f
xcw_ng1_2 ng1_2 vss cparasitic c=2.2f
xcw_pg1_3 pg1_3 vss cparasitic c=2.2f
xcw_ng1_3 ng1_3 vss cparasitic c=2.2f
xcw_pg1_4 pg1_4 vss cparasitic c=2.2f
xcw_ng1_4 ng1_4 vss cparasitic c=2.2f
xcw_pg1_5 pg1_5 vss cparasitic c=2.2f
xcw_ng1_5 ng1_5 vss cparasitic c=2.2f
xcw_pg2_0 pg2_0 vss cparasitic c=2.2f
xcw_ng2_0 ng2_0 vss cparasitic c=2.2f
xcw_pg2_1 pg2_1 vss cparasitic c=2.2f
xcw_ng2_1 ng2_1 vss cparasitic c=2.2f
xcw_pg2_2 pg2_2 vss cparasitic c=2.2f
xcw_ng2_2 ng2_2 vss cparasitic c=2.2f
xcw_pg2_3 pg2_3 vss cparasitic c=2.2f
xcw_ng2_3 ng2_3 vss cparasitic c=2.2f
xcw_pg2_4 pg2_4 vss cparasitic c=2.2f
xcw_ng2_4 ng2_4 vss cparasitic c=2.2f
xcw_pg2_5 pg2_5 vss cparasitic c=2.2f
xcw_ng2_5 ng2_5 vss cparasitic c=2.2f
xcw_pg3_0 pg3_0 vss cparasitic c=2.2f
xcw_ng3_0 ng3_0 vss cparasitic c=2.2f
xcw_pg3_1 pg3_1 vss cparasitic c=2.2f
xcw_ng3_1 ng3_1 vss cparasitic c=2.2f
xcw_pg3_2 pg3_2 vss cparasitic c=2.2f
xcw_ng3_2 ng3_2 vss cparasitic c=2.2f
xcw_pg3_3 pg3_3 vss cparasitic c=2.2f
xcw_ng3_3 ng3_3 vss cparasitic c=2.2f
xcw_pg3_4 pg3_4 vss cparasitic c=2.2f
xcw_ng3_4 ng3_4 vss cparasitic c=2.2f
xcw_pg3_5 pg3_5 vss cparasitic c=2.2f
xcw_ng3_5 ng3_5 vss cparasitic c=2.2f
xcw_pg4_0 pg4_0 vss cparasitic c=2.2f
xcw_ng4_0 ng4_0 vss cparasitic c=2.2f
xcw_pg4_1 pg4_1 vss cparasitic c=2.2f
xcw_ng4_1 ng4_1 vss cparasitic c=2.2f
xcw_pg4_2 pg4_2 vss cparasitic c=2.2f
xcw_ng4_2 ng4_2 vss cparasitic c=2.2f
xcw_pg4_3 pg4_3 vss cparasitic c=2.2f
xcw_ng4_3 ng4_3 vss cparasitic c=2.2f
xcw_pg4_4 pg4_4 vss cparasitic c=2.2f
xcw_ng4_4 ng4_4 vss cparasitic c=2.2f
xcw_pg4_5 pg4_5 vss cparasitic c=2.2f
xcw_ng4_5 ng4_5 vss cparasitic c=2.2f
xcw_pg5_0 pg5_0 vss cparasitic c=2.2f
xcw_ng5_0 ng5_0 vss cparasitic c=2.2f
xcw_pg5_1 pg5_1 vss cparasitic c=2.2f
xcw_ng5_1 ng5_1 vss cparasitic c=2.2f
xcw_pg5_2 pg5_2 vss cparasitic c=2.2f
xcw_ng5_2 ng5_2 vss cparasitic c=2.2f
xcw_pg5_3 pg5_3 vss cparasitic c=2.2f
xcw_ng5_3 ng5_3 vss cparasitic c=2.2f
xcw_pg5_4 pg5_4 vss cparasitic c=2.2f
xcw_ng5_4 ng5_4 vss cparasitic c=2.2f
xcw_pg5_5 pg5_5 vss cparasitic c=2.2f
xcw_ng5_5 ng5_5 vss cparasitic c=2.2f
xcw_pg6_0 pg6_0 vss cparasitic c=2.2f
xcw_ng6_0 ng6_0 vss cparasitic c=2.2f
xcw_pg6_1 pg6_1 vss cparasitic c=2.2f
xcw_ng6_1 ng6_1 vss cparasitic c=2.2f
xcw_pg6_2 pg6_2 vss cparasitic c=2.2f
xcw_ng6_2 ng6_2 vss cparasitic c=2.2f
xcw_pg6_3 pg6_3 vss cparasitic c=2.2f
xcw_ng6_3 ng6_3 vss cparasitic c=2.2f
xcw_pg6_4 pg6_4 vss cparasitic c=2.2f
xcw_ng6_4 ng6_4 vss cparasitic c=2.2f
xcw_pg6_5 pg6_5 vss cparasitic c=2.2f
xcw_ng6_5 ng6_5 vss cparasitic c=2.2f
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

.ends io_pin_slices
