# Rows for the crossed-corner judging tests, in the form of the locked limit files

[[spec]]
name = "drv_pu_ohm"
figure = "blocks.drv_pu_ohm"
min = 30.6
max = 37.4
unit = "ohm"

[[spec]]
name = "drv_pu_5pct"
figure = "blocks.drv_pu_ohm"
min = 32.3
max = 35.7
unit = "ohm"
stretch = true

[[spec]]
name = "dqs_step_ps"
figure = "blocks.dqs_step_ps"
max = 30.0
unit = "ps"
corners = ["ss"]

[[spec]]
name = "deser_margin_ns"
figure = "cases.deser_margin_ns"
min = 6.0
unit = "ns"

[[spec]]
name = "offset_mv"
figure = "mismatch.offset_mv"
max = 12.0
samples = 30
