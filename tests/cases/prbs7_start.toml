# First bits of x^7 + x^6 + 1 from the recurrence b[n] = b[n-6] ^ b[n-7]
# Seed 0x7F sets b[-1] to b[-7] to 1. Seed 0x01 sets b[-1] to 1 and b[-2] to b[-7] to 0.
seed_all_ones = "0000001000001100001010001111"
seed_one = "00000110000101"
