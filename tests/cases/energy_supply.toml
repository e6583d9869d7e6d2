# A 1.2 V source delivering a 20 mA trapezoid (0.1 ns edges, 1.0 ns flat), and a sagging source at 10 mA
[pulse]
time = [0.0, 1.0e-9, 1.1e-9, 2.1e-9, 2.2e-9, 3.0e-9]
volts = [1.2, 1.2, 1.2, 1.2, 1.2, 1.2]
current = [0.0, 0.0, -0.02, -0.02, 0.0, 0.0]
# 22 pC at 1.2 V
whole = 26.4e-12
# 10.75 pC from 1.05 to 1.6 ns, cut inside the rising edge
window = [1.05e-9, 1.6e-9]
part = 12.9e-12

[sag]
time = [0.0, 0.25e-9, 0.5e-9, 0.75e-9, 1.0e-9]
volts = [1.2, 1.15, 1.1, 1.05, 1.0]
current = [-0.01, -0.01, -0.01, -0.01, -0.01]
# 10 mA for 1 ns at a mean of 1.1 V
whole = 11.0e-12
