"""Deserialiser banks: write pointer, bank contents and reads on the word clock."""

import numpy

from kabdq.measure import bit_array, edge_times, finite_array, finite_scalar, positive_scalar, whole_number


def johnson_index(first, second):
    """Return the bank index of a two-bit Johnson pointer, which counts 00, 10, 11, 01 in turn."""
    first = bit_array("first", first)
    second = bit_array("second", second)
    if first.size != second.size:
        raise ValueError(f"pointer bits have {first.size} and {second.size} samples")
    return numpy.where(first == 1, numpy.where(second == 1, 2, 1), numpy.where(second == 1, 3, 0))


def changes(time, levels):
    """Return the sample times at which any bit of a bank (one row a bit) differs from the sample before."""
    time = _time(time)
    levels = _levels("levels", levels, time.size)
    moved = numpy.any(levels[:, 1:] != levels[:, :-1], axis=0)
    return time[1:][moved]


def bank_errors(time, banks, moment, expected):
    """Return the bits that differ between each bank and its expected word at the first sample at or after moment."""
    time = _time(time)
    banks = _banks(banks, time.size)
    if expected is None or len(expected) != len(banks):
        raise ValueError(f"expected words must be one for each of the {len(banks)} banks")
    index = _index(time, moment)
    errors = 0
    for number, (bank, word) in enumerate(zip(banks, expected)):
        errors += int(numpy.count_nonzero(bank[:, index] != _word(f"word {number}", word, bank.shape[0])))
    return errors


def read_sweep(time, banks, pointer, loads, reads, expected, lag, guard):
    """Return (bad reads, nearest bank change to any read) for reads of the bank lag behind the write pointer."""
    time = _time(time)
    banks = _banks(banks, time.size)
    pointer = numpy.asarray(pointer)
    if pointer.shape != time.shape or pointer.dtype.kind not in "iu":
        raise ValueError(f"pointer must be one integer bank index per sample, got {pointer.dtype} {pointer.shape}")
    if pointer.min() < 0 or pointer.max() >= len(banks):
        raise ValueError(f"pointer leaves the banks 0 to {len(banks) - 1}")
    if loads is None or expected is None or len(loads) != len(banks) or len(expected) != len(banks):
        raise ValueError(f"loads and expected words must be one for each of the {len(banks)} banks")
    loads = [_optional_times(f"loads {number}", times) for number, times in enumerate(loads)]
    words = [None if word is None else _word(f"word {number}", word, banks[number].shape[0])
             for number, word in enumerate(expected)]
    reads = finite_array("reads", reads)
    lag = whole_number("lag", lag)
    guard = positive_scalar("guard", guard)

    # A read is bad when its bank differs from the expected word, or changes or loads closer than
    # guard. An expected word of None marks a bank that no read should reach.
    bank_changes = [numpy.concatenate([changes(time, bank), load]) for bank, load in zip(banks, loads)]
    errors = 0
    margin = numpy.inf
    for moment in reads:
        index = _index(time, moment)
        bank = (int(pointer[index]) - lag) % len(banks)
        moved = bank_changes[bank]
        distance = float(numpy.min(numpy.abs(moved - moment))) if moved.size else numpy.inf
        margin = min(margin, distance)
        right = words[bank] is not None and numpy.array_equal(banks[bank][:, index], words[bank])
        if distance < guard or not right:
            errors += 1

    # banks that never change give no margin at all, and the sweep proves nothing
    if not numpy.isfinite(margin):
        raise ValueError("no bank that was read ever changed or loaded")
    return errors, margin


def capture_setup(clocks, data, launches):
    """Return the smallest time from the data edge each bank clock captures to that clock edge.

    The captured edge is the last data edge between the launch before the clock edge and the
    launch after it, so data that lands after its clock gives a negative figure. Captures whose
    data did not move in that span are left out.
    """
    clocks = edge_times("clocks", clocks)
    data = _optional_times("data", data)
    launches = edge_times("launches", launches)
    opening = numpy.searchsorted(launches, clocks, side="right") - 1
    if numpy.any(opening < 0):
        raise ValueError(f"clock edge at {clocks[opening < 0][0]:.6g} s comes before any launch")
    margins = []
    for clock, index in zip(clocks, opening):
        closing = launches[index + 1] if index + 1 < launches.size else numpy.inf
        moved = data[(data >= launches[index]) & (data < closing)]
        if moved.size:
            margins.append(clock - moved[-1])
    if not margins:
        raise ValueError("no captured data edge, so the data never tried the race")
    return float(min(margins))


def _time(time):
    """Sample times of at least two samples, never running backwards."""
    time = edge_times("time", time)
    if time.size < 2:
        raise ValueError("time needs at least two samples")
    return time


def _index(time, moment):
    """Index of the first sample at or after moment."""
    moment = finite_scalar("moment", moment)
    index = int(numpy.searchsorted(time, moment))
    if index <= 0 or index >= time.size:
        raise ValueError(f"{moment:.6g} s lies outside the waveform's {time[0]:.6g} to {time[-1]:.6g} s")
    return index


def _levels(name, levels, samples):
    """A bank as a boolean array, one row a bit and one column a sample."""
    if levels is None:
        raise ValueError(f"{name} is missing")
    array = numpy.asarray(levels)
    if array.ndim != 2 or array.shape[1] != samples or array.shape[0] == 0:
        raise ValueError(f"{name} must be bits by {samples} samples, got shape {array.shape}")
    if array.dtype.kind not in "biu" or numpy.any((array != 0) & (array != 1)):
        raise ValueError(f"{name} must hold bits")
    return array.astype(bool)


def _banks(banks, samples):
    """Every bank checked, with equal widths."""
    if banks is None or len(banks) == 0:
        raise ValueError("no banks")
    banks = [_levels(f"bank {number}", bank, samples) for number, bank in enumerate(banks)]
    if len({bank.shape[0] for bank in banks}) != 1:
        raise ValueError("banks differ in width")
    return banks


def _word(name, word, width):
    """A word as booleans of the bank width."""
    bits = bit_array(name, word).astype(bool)
    if bits.size != width:
        raise ValueError(f"{name} has {bits.size} bits for a {width}-bit bank")
    return bits


def _optional_times(name, times):
    """Edge times that may be empty, as when a bank is never loaded."""
    times = numpy.asarray(times, dtype=float) if times is not None else None
    if times is None or times.ndim != 1:
        raise ValueError(f"{name} must be a list of times")
    return edge_times(name, times) if times.size else times
