# Read burst 1011 at 1.28 Gb/s with the first DQS rising edge at 4 ns
bits = [1, 0, 1, 1]
t_first_edge_ps = 4000.0
ui_ps = 781.25
vddq = 1.2
edge_ps = 80.0

# (time in ps, volts)
dq = [
    [0.0, 1.2],
    [4741.25, 1.2], [4821.25, 0.0],
    [5522.5, 0.0], [5602.5, 1.2],
]
dqs = [
    [0.0, 1.2],
    [2397.5, 1.2], [2477.5, 0.0],
    [3960, 0.0], [4040, 1.2],
    [4741.25, 1.2], [4821.25, 0.0],
    [5522.5, 0.0], [5602.5, 1.2],
    [6303.75, 1.2], [6383.75, 0.0],
    [7866.25, 0.0], [7946.25, 1.2],
]
