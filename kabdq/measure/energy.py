"""Supply energy of a transient and the energy per DQ bit."""

from collections.abc import Iterable, Mapping

import numpy

from kabdq.measure import finite_array, finite_scalar, waveform, whole_number


def supply_energy(time, volts, branch_current, t_start, t_stop):
    """Return the energy in joules a source delivers between two times, from its ngspice branch current."""
    time, volts = waveform("volts", time, volts)
    current = finite_array("branch_current", branch_current)
    if current.size != time.size:
        raise ValueError(f"branch_current has {current.size} samples against {time.size} time points")
    t_start = finite_scalar("t_start", t_start)
    t_stop = finite_scalar("t_stop", t_stop)
    if t_stop <= t_start:
        raise ValueError(f"t_stop {t_stop:.6g} s is not after t_start {t_start:.6g} s")
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(f"{t_start:.6g} to {t_stop:.6g} s lies outside the waveform's "
                         f"{time[0]:.6g} to {time[-1]:.6g} s")

    # The power is cut at both ends by linear interpolation, the same line the
    # trapezoid rule draws, so adjacent windows add up to the whole.
    power = volts * current
    inside = (time > t_start) & (time < t_stop)
    edges = numpy.interp([t_start, t_stop], time, power)
    points = numpy.concatenate(([t_start], time[inside], [t_stop]))
    values = numpy.concatenate(([edges[0]], power[inside], [edges[1]]))
    delivered = -numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(points))
    return float(delivered)


def energy_per_dq_bit(dq_joules, dqs_joules, bits, absorbing=()):
    """Return (DQ-path energy + DQS-path energy / 8) / bits in joules.

    Each path is one value, a list or a mapping from supply name to joules. A supply below zero
    fails unless absorbing names it.
    """
    dq_names, dq_labels, dq = _supplies("dq_joules", dq_joules)
    dqs_names, dqs_labels, dqs = _supplies("dqs_joules", dqs_joules)
    bits = whole_number("bits", bits)
    if bits < 1:
        raise ValueError(f"bits must be at least 1, got {bits}")
    if isinstance(absorbing, str) or not isinstance(absorbing, Iterable):
        raise ValueError(f"absorbing must be a collection of supply names, got {absorbing!r}")
    absorbing = list(absorbing)
    names = dq_names + dqs_names
    both = sorted(set(dq_names) & set(dqs_names))
    if both:
        raise ValueError(f"supply {both[0]} is named in both the DQ and the DQS path")
    unknown = [name for name in absorbing if name not in names]
    if unknown:
        raise ValueError(f"absorbing names {unknown[0]!r}, which is not one of the named supplies "
                         f"({', '.join(names) or 'none'})")

    # A supply can take energy back only where the circuit lets it, such as a termination rail
    # fed by another driver. Anywhere else a term below zero is a flipped branch current.
    for label, joules in zip(dq_labels + dqs_labels, numpy.concatenate((dq, dqs))):
        if joules < 0 and label not in absorbing:
            raise ValueError(f"{label} delivered {joules:.6g} J, below zero, so its branch current sign "
                             "is wrong or it must be named as a supply that can absorb energy")

    # A total at or below zero can only come from a flipped current sign, never a real run.
    total = dq.sum() + dqs.sum() / 8
    if total <= 0:
        raise ValueError(f"the supplies delivered {total:.6g} J in all, so a branch current sign is wrong")
    return float(total / bits)


def _supplies(name, joules):
    """Return the supply names (none for a list), the labels used in errors and the energies of one path."""
    if isinstance(joules, Mapping):
        names = list(joules)
        for supply in names:
            if not isinstance(supply, str) or not supply:
                raise ValueError(f"{name} names a supply {supply!r}, not a non-empty string")
        return names, names, finite_array(name, list(joules.values()))
    values = finite_array(name, numpy.atleast_1d(joules))
    return [], [f"{name}[{index}]" for index in range(values.size)], values
