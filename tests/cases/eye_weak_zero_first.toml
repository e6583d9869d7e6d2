# Eye with 200 ps rises and 100 ps falls centred on the bit boundaries, where the weak 0 (0.70 V) comes before the weak 1 (1.0 V)
ui = 781.25e-12
t_first = 2.0e-9
threshold = 0.8
bits = [0, 0, 1, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0]
time = [0.0, 3.4625e-09, 3.6625e-09, 4.293750000000001e-09, 4.39375e-09, 5.0249999999999995e-09, 5.225e-09, 7.418750000000001e-09, 7.51875e-09, 8.15e-09, 8.349999999999999e-09, 8.98125e-09, 9.08125e-09, 1.0493750000000001e-08, 1.069375e-08, 1.1324999999999999e-08, 1.1425e-08, 1.205625e-08, 1.2256249999999998e-08, 1.366875e-08, 1.376875e-08, 1.4799999999999999e-08]
volts = [0.55, 0.55, 1.2, 1.2, 0.55, 0.55, 1.2, 1.2, 0.7, 0.7, 1.2, 1.2, 0.55, 0.55, 1.0, 1.0, 0.55, 0.55, 1.2, 1.2, 0.55, 0.55]

# The height is 1.0 - 0.70 V from phase 100 ps to UI - 100 ps. The weak 0 sets both
# width edges, falling through 0.8 V at 30 ps and rising through it at UI - 60 ps, and the
# phase lies midway between them.
[expect]
height = 0.3
width = 691.25e-12
left = 30e-12
right = 721.25e-12
phase = 375.625e-12
