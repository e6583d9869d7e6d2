"""PWL sources for the bench DRAM model."""

import math
import numbers

from kabdq.sources import ramps


def _check_time(name, value, positive=True):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, not {value!r}")


def read_burst_pwl(bits, t_first_edge, ui, vddq, edge=80e-12):
    """Return the dq_drive and dqs_drive PWL points of one read burst.

    Bit 0 starts at the first DQS rising edge, t_first_edge, and every bit starts at a DQS edge.
    DQS is driven low for one clock cycle (2 UI) before that edge, and after the last bit it stays
    low for half a cycle. Both outputs are high (released) otherwise. Edges are centred on their
    nominal times.
    """
    bits = list(bits)
    if not bits:
        raise ValueError("a read burst needs at least one bit")
    for bit in bits:
        if not isinstance(bit, numbers.Integral) or bit not in (0, 1):
            raise ValueError(f"bits must be 0 or 1, not {bit!r}")
    _check_time("ui", ui)
    _check_time("vddq", vddq)
    _check_time("edge", edge)
    _check_time("t_first_edge", t_first_edge, positive=False)
    if edge >= ui:
        raise ValueError(f"edge of {edge:.3g} s does not fit in a UI of {ui:.3g} s")
    if t_first_edge - 2 * ui - edge / 2 < 0:
        raise ValueError("the preamble would start before time 0")

    starts = [t_first_edge + index * ui for index in range(len(bits))]
    end = t_first_edge + len(bits) * ui

    dq = [(start, vddq * bit) for start, bit in zip(starts, bits)]
    dq.append((end, vddq))

    # preamble, one DQS level a bit, postamble, release
    dqs = [(t_first_edge - 2 * ui, 0.0)]
    dqs += [(start, vddq if index % 2 == 0 else 0.0) for index, start in enumerate(starts)]
    dqs.append((end, 0.0))
    dqs.append((end + ui, vddq))

    return ramps(vddq, dq, edge), ramps(vddq, dqs, edge)


def control_pwl(windows, high=1.2, edge=80e-12):
    """Return PWL points that are high inside each (start, stop) window and 0 elsewhere."""
    _check_time("high", high)
    _check_time("edge", edge)
    transitions = []
    for window in windows:
        start, stop = window
        _check_time("window start", start, positive=False)
        _check_time("window stop", stop)
        if stop - start <= edge:
            raise ValueError(f"window {window!r} is not longer than one edge")
        if start - edge / 2 < 0:
            raise ValueError(f"window {window!r} starts before time 0")
        if transitions and start - transitions[-1][0] <= edge:
            raise ValueError(f"window {window!r} overlaps or touches the one before it")
        transitions += [(start, high), (stop, 0.0)]
    if not transitions:
        raise ValueError("no control window")
    return ramps(0.0, transitions, edge)
