# A row whose figure names no configuration

[[spec]]
name = "ser_dcd_ps"
figure = "ser_dcd_ps"
max = 20.0
