# A row with no limit, which the crossed-corner judging must refuse

[[spec]]
name = "ser_dcd_ps"
figure = "cases.ser_dcd_ps"
unit = "ps"
