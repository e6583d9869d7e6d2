* Bench DRAM with a 34 ohm driver, 40 ohm termination to VDDQ and 1.0 pF pins

.subckt dram_model dq dqs vddq_dram vss dq_drive dqs_drive drv_en odt_en
.model dram_switch sw vt=0.6 vh=0 ron=10m roff=1g

* read driver
rdq_driver dq_drive dq_driver 34
sdq_driver dq_driver dq drv_en vss dram_switch
rdqs_driver dqs_drive dqs_driver 34
sdqs_driver dqs_driver dqs drv_en vss dram_switch

* write termination
* Both pins draw their termination current from vddq_dram, so the lane can count it.
rdq_termination vddq_dram dq_termination 40
sdq_termination dq_termination dq odt_en vss dram_switch
rdqs_termination vddq_dram dqs_termination 40
sdqs_termination dqs_termination dqs odt_en vss dram_switch

* pin capacitance
cdq dq vss 1.0p
cdqs dqs vss 1.0p
.ends dram_model
