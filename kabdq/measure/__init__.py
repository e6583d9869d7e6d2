"""Measurements behind the lane figures, with the input checks they share."""

import numbers
import operator

import numpy


def finite_scalar(name, value):
    """Return value as a float, raising ValueError unless it is one finite real number."""
    if value is None or isinstance(value, (bool, numpy.bool_)) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a real number, got {value!r}")
    value = float(value)
    if not numpy.isfinite(value):
        raise ValueError(f"{name} is not finite ({value})")
    return value


def whole_number(name, value):
    """Return value as an int, raising ValueError unless it is an integer."""
    if value is None or isinstance(value, (bool, numpy.bool_)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    try:
        return operator.index(value)
    except TypeError as error:
        raise ValueError(f"{name} must be an integer, got {value!r}") from error


def checked_array(name, values, kinds="iuf", items="numbers", one_dimensional=True):
    """Return values as a non-empty numpy array whose dtype kind is one of `kinds`."""
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = numpy.asarray(values)
    except ValueError as error:
        raise ValueError(f"{name} is not a regular array of {items}") from error
    if array.dtype.kind not in kinds:
        raise ValueError(f"{name} must hold {items}, not {array.dtype}")
    if one_dimensional and array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    return array


def finite_array(name, values):
    """Return values as a non-empty, finite, one-dimensional float array."""
    array = checked_array(name, values).astype(float)
    bad = numpy.flatnonzero(~numpy.isfinite(array))
    if bad.size:
        raise ValueError(f"{name} is not finite at index {bad[0]}")
    return array


def waveform(name, time, values):
    """Return checked time and value arrays of one waveform whose time never runs backwards."""
    time = finite_array("time", time)
    values = finite_array(name, values)
    if time.size != values.size:
        raise ValueError(f"{name} has {values.size} samples against {time.size} time points")
    if time.size < 2:
        raise ValueError(f"{name} needs at least two samples")
    backwards = numpy.flatnonzero(numpy.diff(time) < 0)
    if backwards.size:
        raise ValueError(f"time runs backwards after index {backwards[0]}")
    if time[-1] <= time[0]:
        raise ValueError("time spans no interval")
    return time, values


def bit_array(name, values):
    """Return values as a non-empty uint8 array of bits, raising ValueError on anything but 0 and 1."""
    array = checked_array(name, values, kinds="biuf", items="bits")
    bad = numpy.flatnonzero((array != 0) & (array != 1))
    if bad.size:
        raise ValueError(f"{name} holds {array[bad[0]]!r} at index {bad[0]}, not a bit")
    return array.astype(numpy.uint8)


def edge_times(name, values):
    """Return values as checked edge times, which must never run backwards."""
    times = finite_array(name, values)
    backwards = numpy.flatnonzero(numpy.diff(times) < 0)
    if backwards.size:
        raise ValueError(f"{name} run backwards after index {backwards[0]}")
    return times


def positive_scalar(name, value):
    """Return value as a float, raising ValueError unless it is finite and above zero."""
    value = finite_scalar(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value
