"""Data-aided eye opening of a simulated waveform."""

import math

import numpy

from kabdq.measure import bit_array, finite_scalar, waveform
from kabdq.measure.sampler import crossings

MAX_PHASES = 100_000


def eye_opening(time, volts, bits, t_first, ui, threshold, skip_ends=False, step=1e-12):
    """Return the eye height (V), width (s), phase (s), left and right edges (s) and bit count.

    The phase is the middle of the width, between the left and right edges, all three counted from
    t_first. A closed eye has no edges (None), and its phase is the middle of its largest opening.
    """
    time, volts = waveform("volts", time, volts)
    bits = bit_array("bits", bits)
    t_first = finite_scalar("t_first", t_first)
    ui = finite_scalar("ui", ui)
    threshold = finite_scalar("threshold", threshold)
    step = finite_scalar("step", step)
    if ui <= 0:
        raise ValueError(f"ui must be positive, got {ui}")
    if not 0 < step <= 1e-12:
        raise ValueError(f"step must be positive and at most 1 ps, got {step}")

    index = numpy.arange(bits.size)
    if skip_ends:
        if bits.size < 3:
            raise ValueError("skipping the end bits needs at least three bits")
        index = index[1:-1]
    used = bits[index]
    if used.min() == used.max():
        raise ValueError("the bits need both ones and zeros to open an eye")

    # phase grid
    count = max(1, math.ceil(ui / step - 1e-9))
    if count > MAX_PHASES:
        raise ValueError(f"ui {ui:.6g} s needs {count} phases at {step:.3g} s, more than {MAX_PHASES}, "
                         "so ui and step are probably not both in seconds")
    phases = numpy.linspace(0.0, ui, count + 1)

    def levels(start):
        times = start + index[:, None] * ui + phases[None, :]
        # Bit times may overrun the waveform ends by rounding alone, far below one step.
        slack = 1e-6 * step
        if times[0, 0] < time[0] - slack or times[-1, -1] > time[-1] + slack:
            raise ValueError(f"the bits span {times[0, 0]:.6g} to {times[-1, -1]:.6g} s, "
                             f"outside the waveform's {time[0]:.6g} to {time[-1]:.6g} s")
        values = numpy.interp(times, time, volts)
        return values[used == 1].min(axis=0), values[used == 0].max(axis=0)

    # The UI window is centred on the open eye, found over two UI around t_first, so a t_first
    # within half a UI of the bit transitions gives the same eye. An open eye centred further off
    # lies nearer a neighbouring bit's window, which means the bits are misaligned, so it fails.
    # The end bits are left out of that search because their windows may reach into the idle line.
    # The phase is still reported from the t_first given.
    inner = index[1:-1] if index.size >= 3 else index
    around = numpy.linspace(-0.5 * ui, 1.5 * ui, 2 * count + 1)
    values = numpy.interp(t_first + inner[:, None] * ui + around[None, :], time, volts)
    ones = values[bits[inner] == 1]
    zeros = values[bits[inner] == 0]
    shift = 0.0
    if ones.size and zeros.size:
        low = ones.min(axis=0)
        high = zeros.max(axis=0)
        margin = numpy.minimum(low - threshold, threshold - high)
        # a closed eye is centred on its largest opening instead
        inside = margin > 0 if margin.max() > 0 else (low - high) == (low - high).max()
        first, last = _run(inside, int(numpy.argmax(numpy.where(inside, low - high, -numpy.inf))))
        shift = 0.5 * (around[first] + around[last]) - 0.5 * ui
        if margin.max() > 0 and abs(shift) > 0.5 * ui + step:
            span = (t_first + index[0] * ui, t_first + (index[-1] + 1) * ui)
            raise ValueError(_misaligned(time, volts, threshold, span, t_first, ui, shift))
    ones_low, zeros_high = levels(t_first + shift)
    opening = ones_low - zeros_high

    # largest opening, the middle of its first plateau
    height = opening.max()
    first = int(numpy.argmax(opening))
    last = first
    while last + 1 < phases.size and opening[last + 1] == height:
        last += 1
    centre = (first + last) // 2
    phase = 0.5 * (phases[first] + phases[last])

    # width from threshold margins around that point, edges interpolated between grid points
    margin = numpy.minimum(ones_low - threshold, threshold - zeros_high)
    width = 0.0
    left_edge = right_edge = None
    if margin[centre] > 0:
        closed = numpy.flatnonzero(margin <= 0)
        before = closed[closed < centre]
        after = closed[closed > centre]
        if before.size == 0 or after.size == 0:
            span = (t_first + shift + index[0] * ui, t_first + shift + (index[-1] + 1) * ui)
            raise ValueError(_unclosed(time, volts, threshold, span, t_first, ui, step))
        left = before[-1]
        right = after[0]
        left_edge = phases[left] + (phases[left + 1] - phases[left]) \
            * margin[left] / (margin[left] - margin[left + 1])
        right_edge = phases[right - 1] + (phases[right] - phases[right - 1]) \
            * margin[right - 1] / (margin[right - 1] - margin[right])
        width = right_edge - left_edge
        # The tallest point of a lopsided eye can lie near one edge, so the phase is the middle of the width.
        phase = 0.5 * (left_edge + right_edge)
        left_edge = float(left_edge + shift)
        right_edge = float(right_edge + shift)
    return {"height": float(height), "width": float(width), "phase": float(phase + shift),
            "left": left_edge, "right": right_edge, "bits": int(used.size)}


def _crossing_phases(time, volts, threshold, span, t_first, ui):
    """Return the crossings within span and the first and last of their phases from t_first, as one cluster."""
    found = crossings(time, volts, threshold, "both")
    found = found[(found >= span[0]) & (found <= span[1])]
    if found.size == 0:
        return found, None, None

    # phases modulo the UI, cut open at their widest gap
    phases = numpy.sort(numpy.mod(found - t_first, ui))
    gaps = numpy.diff(numpy.concatenate((phases, [phases[0] + ui])))
    widest = int(numpy.argmax(gaps))
    earliest = phases[(widest + 1) % phases.size]
    latest = earliest + ui - gaps[widest]
    if latest > ui:
        earliest -= ui
        latest -= ui
    return found, earliest, latest


def _misaligned(time, volts, threshold, span, t_first, ui, shift):
    """Explain an open eye centred more than half a UI from the window at t_first."""
    found, earliest, latest = _crossing_phases(time, volts, threshold, span, t_first, ui)
    offset = shift
    where = ""
    if found.size:
        # The offset is the crossing phase plus whole UI. The search gives only the whole UI,
        # because an eye that runs past the end of the search range is cut short.
        middle = 0.5 * (earliest + latest)
        offset = middle + ui * numpy.round((shift - middle) / ui)
        where = (f"the {found.size} threshold crossings fall from {_ps(earliest)} to "
                 f"{_ps(latest)} ps into the bit windows from t_first, and ")
    return (f"the bits are misaligned with the strobe reference: {where}the eye of these bits is centred about "
            f"{_ps(offset, '+')} ps ({offset / ui:+.3f} UI) from the middle of the window at t_first, "
            "more than half a UI")


def _unclosed(time, volts, threshold, span, t_first, ui, step):
    """Explain an eye that finds no closing point on one side of its centre within the UI."""
    found, earliest, latest = _crossing_phases(time, volts, threshold, span, t_first, ui)
    if found.size == 0:
        return (f"the eye never closes across the UI and the waveform never crosses {threshold:.6g} V "
                f"from {span[0]:.6g} to {span[1]:.6g} s")
    if latest - earliest <= step:
        return (f"the eye has zero width to measure: all {found.size} threshold crossings fall on one "
                f"instant, {_ps(earliest)} ps into the bit windows from t_first, so the eye never "
                "closes on the phase grid")
    return (f"the eye never closes across the UI although the {found.size} threshold crossings spread from "
            f"{_ps(earliest)} to {_ps(latest)} ps into the bit windows from t_first")


def _ps(seconds, sign=""):
    """Format seconds as picoseconds to two places, without a negative zero."""
    return f"{round(1e12 * seconds, 2) + 0.0:{sign}.2f}"


def _run(mask, start):
    """First and last index of the run of true values in mask that holds start."""
    first = last = start
    while first > 0 and mask[first - 1]:
        first -= 1
    while last + 1 < mask.size and mask[last + 1]:
        last += 1
    return first, last
