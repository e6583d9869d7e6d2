"""Figures of a table measured at every code, such as a resistance or offset against its trim code."""

import numpy

from kabdq.measure import finite_array, finite_scalar, whole_number


def largest_step(values):
    """Return the largest magnitude of a step between adjacent codes."""
    return float(numpy.max(numpy.abs(numpy.diff(_table(values)))))


def reversals(values):
    """Return how many steps fall in a table that should rise with code."""
    return int(numpy.count_nonzero(numpy.diff(_table(values)) < 0))


def span(values):
    """Return the entry at the last code less the entry at the first."""
    values = _table(values)
    return float(values[-1] - values[0])


def mean_step(values):
    """Return the span from the first code to the last over the number of steps."""
    values = _table(values)
    return float((values[-1] - values[0]) / (values.size - 1))


def reach_either_side(values):
    """Return the smaller of how far a rising table reaches below zero at its first code and above zero at its last."""
    values = _table(values)

    # A table that stays on one side of zero reaches the other side by a negative amount.
    return float(min(-values[0], values[-1]))


def nearest_code(values, target, first=0):
    """Return the code whose entry comes nearest target, the lower code on a tie."""
    values = finite_array("values", values)
    target = finite_scalar("target", target)
    first = whole_number("first", first)
    return first + int(numpy.argmin(numpy.abs(values - target)))


def lsb_percent(values, code, first=0):
    """Return the larger step from code to a neighbouring code, in percent of the entry at code."""
    values = _table(values)
    first = whole_number("first", first)
    index = whole_number("code", code) - first
    if not 0 <= index < values.size:
        raise ValueError(f"code {code} is outside the table's codes {first} to {first + values.size - 1}")
    if values[index] <= 0:
        raise ValueError(f"the entry at code {code} is {values[index]:.6g}, so a percentage of it means nothing")
    neighbours = [other for other in (index - 1, index + 1) if 0 <= other < values.size]
    steps = numpy.abs(values[neighbours] - values[index])
    return float(100 * steps.max() / values[index])


def _table(values):
    """The table as a checked array of at least two codes."""
    values = finite_array("values", values)
    if values.size < 2:
        raise ValueError("a table needs at least two codes")
    return values
