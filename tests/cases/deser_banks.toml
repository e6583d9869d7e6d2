# Four 2-bit banks sampled every 1 ns. Each bank loads its word at 1.5, 4.5, 7.5 and 10.5 ns,
# its outputs change at the next sample, and the Johnson pointer moves on 1.5 ns after each load.
time = [0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9, 7e-9, 8e-9, 9e-9, 10e-9, 11e-9, 12e-9]
first = [0, 0, 0, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0]
second = [0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 0]
pointer = [0, 0, 0, 1, 1, 1, 2, 2, 2, 3, 3, 3, 0]
loads = [[1.5e-9], [4.5e-9], [7.5e-9], [10.5e-9]]
words = [[1, 0], [0, 1], [1, 1], [1, 0]]
banks = [
    [[0, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1], [0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0]],
    [[0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 1]],
    [[0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1], [0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1]],
    [[0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1], [0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0]],
]

# Reads two banks behind the pointer at 6.5 and 7.5 ns take bank 0, whose last change was the
# sample at 2 ns, and at 8.5 and 9.5 ns take bank 1, changed at 5 ns. The nearest change to any
# read is 3.5 ns, and three reads lie within 5 ns of one.
[sweep]
reads = [6.5e-9, 7.5e-9, 8.5e-9, 9.5e-9]
margin = 3.5e-9
errors_within_5ns = 3
