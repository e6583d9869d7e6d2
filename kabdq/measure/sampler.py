"""Threshold crossings and bit decisions on simulated waveforms."""

import numpy

from kabdq.measure import finite_array, finite_scalar, waveform, whole_number

EDGES = ("rise", "fall", "both")


def crossings(time, volts, level, edge):
    """Return the sorted times at which the waveform crosses level on the given edge, interpolated linearly."""
    time, volts = waveform("volts", time, volts)
    level = finite_scalar("level", level)
    if not isinstance(edge, str) or edge not in EDGES:
        raise ValueError(f"edge must be one of {', '.join(EDGES)}, got {edge!r}")

    # A sample exactly on the level counts as above it, so a crossing is never counted twice.
    above = volts >= level
    change = numpy.flatnonzero(above[1:] != above[:-1])
    if edge == "rise":
        change = change[~above[change]]
    elif edge == "fall":
        change = change[above[change]]
    start = time[change]
    span = time[change + 1] - start
    fraction = (level - volts[change]) / (volts[change + 1] - volts[change])
    return start + fraction * span


def sample(time, volts, at_times, threshold):
    """Return the bits of the waveform decided against threshold at the given times."""
    time, volts = waveform("volts", time, volts)
    at_times = finite_array("at_times", numpy.atleast_1d(at_times))
    threshold = finite_scalar("threshold", threshold)
    outside = numpy.flatnonzero((at_times < time[0]) | (at_times > time[-1]))
    if outside.size:
        raise ValueError(f"sample time {at_times[outside[0]]:.6g} s lies outside the waveform's "
                         f"{time[0]:.6g} to {time[-1]:.6g} s")

    # a value exactly on the threshold is no decision at all, so it raises
    values = numpy.interp(at_times, time, volts)
    undecided = numpy.flatnonzero(values == threshold)
    if undecided.size:
        raise ValueError(f"the waveform sits exactly on the threshold at {at_times[undecided[0]]:.6g} s")
    return (values > threshold).astype(numpy.uint8)


def strobe_sample(time, dq, dqs, dqs_level, dq_threshold, first_edge_after, offset=0.0, count=None):
    """Return the DQ bits at the DQS crossings (both edges) after first_edge_after, each delayed by offset."""
    time, dq = waveform("dq", time, dq)
    time, dqs = waveform("dqs", time, dqs)
    first_edge_after = finite_scalar("first_edge_after", first_edge_after)
    offset = finite_scalar("offset", offset)
    edges = crossings(time, dqs, dqs_level, "both")
    edges = edges[edges > first_edge_after]
    if edges.size == 0:
        raise ValueError(f"no DQS crossing of {dqs_level} after {first_edge_after:.6g} s")
    if count is not None:
        count = whole_number("count", count)
        if count < 1:
            raise ValueError(f"count must be at least 1, got {count}")
        if edges.size < count:
            raise ValueError(f"{edges.size} DQS crossings after {first_edge_after:.6g} s, {count} wanted")
        edges = edges[:count]
    return sample(time, dq, edges + offset, dq_threshold)
