"""Supply energy of a transient and the energy per DQ bit."""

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


def energy_per_dq_bit(dq_joules, dqs_joules, bits):
    """Return (DQ-path energy + DQS-path energy / 8) / bits in joules."""
    dq = finite_array("dq_joules", numpy.atleast_1d(dq_joules))
    dqs = finite_array("dqs_joules", numpy.atleast_1d(dqs_joules))
    bits = whole_number("bits", bits)
    if bits < 1:
        raise ValueError(f"bits must be at least 1, got {bits}")

    # A total at or below zero can only come from a flipped current sign, never a real run.
    total = dq.sum() + dqs.sum() / 8
    if total <= 0:
        raise ValueError(f"the supplies delivered {total:.6g} J in all, so a branch current sign is wrong")
    return float(total / bits)

