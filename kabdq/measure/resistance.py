"""Driver and termination resistance from a DC fixture."""

import numpy

from kabdq.measure import checked_array


def pull_up_ohm(v_rail, v_pin, i_out):
    """Return (v_rail - v_pin) / i_out, with i_out flowing out of the pin into the fixture."""
    v_rail, v_pin, i_out, scalar = _operands(v_rail=v_rail, v_pin=v_pin, i_out=i_out)
    _positive("i_out", i_out, "must flow out of the pin")
    drop = v_rail - v_pin
    _positive("v_rail - v_pin", drop, "must be positive for a pull-up")
    return _result(drop / i_out, scalar)


def pull_down_ohm(v_pin, i_in):
    """Return v_pin / i_in, with i_in flowing from the fixture into the pin."""
    v_pin, i_in, scalar = _operands(v_pin=v_pin, i_in=i_in)
    _positive("i_in", i_in, "must flow into the pin")
    _positive("v_pin", v_pin, "must be above ground for a pull-down")
    return _result(v_pin / i_in, scalar)


def _operands(**named):
    """Return the named values as finite float arrays of one broadcast shape, then whether all were scalars."""
    arrays = []
    for name, value in named.items():
        array = checked_array(name, value, one_dimensional=False).astype(float)
        if not numpy.all(numpy.isfinite(array)):
            raise ValueError(f"{name} is not finite")
        arrays.append(array)
    scalar = all(array.ndim == 0 for array in arrays)
    try:
        arrays = numpy.broadcast_arrays(*arrays)
    except ValueError as error:
        raise ValueError(f"{', '.join(named)} have shapes that do not match") from error
    return (*arrays, scalar)


def _positive(name, values, reason):
    """Raise ValueError unless every value is above zero."""
    bad = numpy.flatnonzero(numpy.ravel(values) <= 0)
    if bad.size:
        raise ValueError(f"{name} {reason}, got {numpy.ravel(values)[bad[0]]:.6g}")


def _result(values, scalar):
    """Return a float for scalar inputs, otherwise a fresh array."""
    return float(values) if scalar else numpy.array(values)
