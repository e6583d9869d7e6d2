# Write burst of 8 bits at the DRAM pin, DQS centred in every DQ bit after a one-cycle preamble
ui = 781.25e-12
t_first = 4.0e-9
dqs_level = 0.875
dq_threshold = 0.875
time = [0.0, 2.187500000000003e-10, 2.7881250000000004e-09, 2.868125e-09, 4.350625000000001e-09, 4.4306250000000005e-09, 4.731250000000001e-09, 4.83125e-09, 5.131875e-09, 5.211875e-09, 5.5125000000000006e-09, 5.6125e-09, 5.913125000000001e-09, 5.9931250000000004e-09, 6.694375e-09, 6.7743749999999996e-09, 7.0750000000000005e-09, 7.175e-09, 7.475625e-09, 7.555625000000001e-09, 8.256874999999999e-09, 8.336875e-09, 8.6375e-09, 8.737500000000001e-09, 9.038125e-09, 9.118125000000001e-09, 9.41875e-09, 9.51875e-09, 9.819374999999999e-09, 9.899375e-09, 1.0199999999999999e-08, 1.03e-08, 1.1381874999999999e-08, 1.1461875e-08, 1.259375e-08]
dq = [1.2, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2, 0.55, 0.55, 0.55, 0.55, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2, 0.55, 0.55, 0.55, 0.55, 0.55, 0.55, 1.2, 1.2, 1.2, 1.2, 0.55, 0.55, 0.55, 0.55, 1.2, 1.2, 1.2, 1.2]
dqs = [1.2, 1.2, 1.2, 0.55, 0.55, 1.2, 1.2, 1.2, 1.2, 0.55, 0.55, 0.55, 0.55, 1.2, 1.2, 0.55, 0.55, 0.55, 0.55, 1.2, 1.2, 0.55, 0.55, 0.55, 0.55, 1.2, 1.2, 1.2, 1.2, 0.55, 0.55, 0.55, 0.55, 1.2, 1.2]

# DQ idles high after the burst, so the postamble edge at the centre of bit 9 reads a 1.
[expect]
bits = [1, 0, 1, 1, 0, 0, 1, 0]
after_burst = 1
