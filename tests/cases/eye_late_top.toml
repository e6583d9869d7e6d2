# Eye with 600 ps rises and 100 ps falls starting at the bit boundaries, so its tallest part lies late
ui = 7.8125e-10
t_first = 2e-09
threshold = 0.6
bits = [0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0, 1, 0, 0]
time = [0.0, 2.78125e-09, 3.38125e-09, 4.3437500000000004e-09, 4.4437500000000005e-09, 5.1249999999999996e-09, 5.725e-09, 5.90625e-09, 6.0062500000000004e-09, 7.46875e-09, 8.06875e-09, 8.25e-09, 8.349999999999999e-09, 9.03125e-09, 9.63125e-09, 1.1375e-08, 1.1474999999999999e-08, 1.2156249999999998e-08, 1.2756249999999999e-08, 1.29375e-08, 1.3037499999999998e-08, 1.684375e-08]
volts = [0.0, 0.0, 1.2, 1.2, 0.0, 0.0, 1.2, 1.2, 0.0, 0.0, 1.2, 1.2, 0.0, 0.0, 1.2, 1.2, 0.0, 0.0, 1.2, 1.2, 0.0, 0.0]

# A rising 1 crosses 0.6 V at 300 ps and a falling 1 at UI + 50 ps, which are the width edges.
# The opening is the full 1.2 V only from 600 ps to UI, where the rising 1 has arrived.
[expect]
height = 1.2
width = 531.25e-12
left = 300e-12
right = 831.25e-12
phase = 565.625e-12
