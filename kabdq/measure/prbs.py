"""PRBS7 patterns and bit error counts."""

from fractions import Fraction

import numpy

from kabdq.measure import bit_array, whole_number

PERIOD = 127


def prbs7(count, seed=0x7F):
    """Return count bits of the x^7 + x^6 + 1 pattern in time order, starting from a 7-bit seed."""
    count = whole_number("count", count)
    if count < 1:
        raise ValueError(f"count must be at least 1, got {count}")
    seed = whole_number("seed", seed)
    if not 1 <= seed <= 0x7F:
        raise ValueError(f"seed must be 1 to 127 (zero locks the register), got {seed}")

    # Register bit 0 holds the newest bit, so x^7 and x^6 tap bits 6 and 5. Each output
    # bit is the feedback bit as it enters bit 0, which gives b[n] = b[n-6] ^ b[n-7].
    bits = numpy.empty(count, dtype=numpy.uint8)
    state = seed
    for index in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


def period():
    """Return one full period of PRBS7 from the all-ones seed."""
    return prbs7(PERIOD)


def compare(sent, received):
    """Return (errors, compared) for two bit streams of exactly the same length and alignment."""
    sent = bit_array("sent", sent)
    received = bit_array("received", received)
    if sent.size != received.size:
        raise ValueError(f"received {received.size} bits against {sent.size} sent")
    return int(numpy.count_nonzero(sent != received)), int(sent.size)


def find_alignment(sent, received, min_overlap=None):
    """Return the shift s (received[k] against sent[k + s]) with the fewest errors per bit, for diagnostics."""
    sent = bit_array("sent", sent)
    received = bit_array("received", received)
    shortest = min(sent.size, received.size)
    if min_overlap is None:
        min_overlap = max(1, shortest // 2)
    min_overlap = whole_number("min_overlap", min_overlap)
    if not 1 <= min_overlap <= shortest:
        raise ValueError(f"min_overlap must be 1 to {shortest}, got {min_overlap}")

    # ties go to the longer overlap, then to the smaller shift
    best = None
    for shift in range(min_overlap - received.size, sent.size - min_overlap + 1):
        first = max(0, -shift)
        last = min(received.size, sent.size - shift)
        errors = int(numpy.count_nonzero(received[first:last] != sent[first + shift:last + shift]))
        compared = last - first
        key = (Fraction(errors, compared), -compared, abs(shift), shift)
        if best is None or key < best[0]:
            best = (key, {"shift": shift, "errors": errors, "compared": compared})
    return best[1]
