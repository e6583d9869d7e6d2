# Eye with no transition time: every edge jumps between 0.55 and 1.2 V at one instant, 100 ps after a bit start
ui = 781.25e-12
t_first = 2.0e-9
threshold = 0.8
bits = [0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0, 1, 0, 0]
time = [0.0, 2.88125e-09, 2.88125e-09, 4.44375e-09, 4.44375e-09, 5.225e-09, 5.225e-09, 6.00625e-09, 6.00625e-09, 7.56875e-09, 7.56875e-09, 8.35e-09, 8.35e-09, 9.13125e-09, 9.13125e-09, 1.1475e-08, 1.1475e-08, 1.225625e-08, 1.225625e-08, 1.30375e-08, 1.30375e-08, 1.60625e-08]
volts = [0.55, 0.55, 1.2, 1.2, 0.55, 0.55, 1.2, 1.2, 0.55, 0.55, 1.2, 1.2, 0.55, 0.55, 1.2, 1.2, 0.55, 0.55, 1.2, 1.2, 0.55, 0.55]

# The crossings all fall 100 ps into the bit windows, so no phase on the grid sees the eye close.
[expect]
crossing_ps = 100.0
