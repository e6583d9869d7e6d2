"""Levels of a simulated waveform: excursion from a rail, settled high and low, settling time."""

import math

import numpy

from kabdq.measure import finite_scalar, positive_scalar, waveform

MAX_POINTS = 10_000_000


def rail_excursion(time, volts, rail, start, stop):
    """Return the largest distance of the samples between start and stop from rail."""
    time, volts = waveform("volts", time, volts)
    inside = _window(time, start, stop, include_stop=True)
    return float(numpy.max(numpy.abs(volts[inside] - finite_scalar("rail", rail))))


def settled_levels(time, volts, start, share=5.0, step=1e-12):
    """Return the high and low levels after start, as percentiles that leave out share percent at each end."""
    time, volts = waveform("volts", time, volts)
    start = finite_scalar("start", start)
    share = finite_scalar("share", share)
    step = positive_scalar("step", step)
    if not 0 <= share < 50:
        raise ValueError(f"share must be at least 0 and below 50 percent, got {share}")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:.6g} s lies outside the waveform's {time[0]:.6g} to {time[-1]:.6g} s")

    # Levels are read on a uniform grid so the simulator's time steps weigh nothing.
    count = math.ceil((time[-1] - start) / step)
    if count > MAX_POINTS:
        raise ValueError(f"{count} grid points at {step:.3g} s, more than {MAX_POINTS}, "
                         "so time and step are probably not both in seconds")
    grid = numpy.arange(start, time[-1], step)
    high, low = numpy.percentile(numpy.interp(grid, time, volts), [100 - share, share])
    return float(high), float(low)


def settling_time(time, volts, target, tolerance, start, stop):
    """Return the time after start of the last sample before stop outside target plus or minus tolerance."""
    time, volts = waveform("volts", time, volts)
    target = finite_scalar("target", target)
    tolerance = positive_scalar("tolerance", tolerance)
    start = finite_scalar("start", start)
    inside = _window(time, start, stop, include_stop=False)
    outside = inside & (numpy.abs(volts - target) > tolerance)
    if outside[numpy.flatnonzero(inside)[-1]]:
        raise ValueError(f"still outside {target:.6g} plus or minus {tolerance:.3g} at {stop:.6g} s")
    if not numpy.any(outside):
        return 0.0
    return float(time[outside].max() - start)


def _window(time, start, stop, include_stop):
    """Mask of the samples from start to stop, raising ValueError if it holds none."""
    start = finite_scalar("start", start)
    stop = finite_scalar("stop", stop)
    if stop <= start:
        raise ValueError(f"stop {stop:.6g} s is not after start {start:.6g} s")
    inside = (time >= start) & ((time <= stop) if include_stop else (time < stop))
    if not numpy.any(inside):
        raise ValueError(f"no sample from {start:.6g} to {stop:.6g} s")
    return inside
