"""Edge timing: duty-cycle distortion, skew, set-up and hold, delays."""

import numpy

from kabdq.measure import edge_times, finite_array, finite_scalar, positive_scalar


def duty_cycle_distortion(edges, ui):
    """Return the largest deviation of the time between adjacent edges from a whole number of UI."""
    edges = edge_times("edges", edges)
    ui = positive_scalar("ui", ui)
    if edges.size < 3:
        raise ValueError(f"{edges.size} edges give no high and low time to compare")
    widths = numpy.diff(edges)
    return float(numpy.max(numpy.abs(widths - numpy.round(widths / ui) * ui)))


def grid_offsets(edges, origin, ui, earliest):
    """Return each edge's offset from the grid origin + n * ui, taken in the range earliest to earliest + ui."""
    edges = edge_times("edges", edges)
    origin = finite_scalar("origin", origin)
    ui = positive_scalar("ui", ui)
    earliest = finite_scalar("earliest", earliest)
    grid = origin + numpy.floor((edges - origin - earliest) / ui) * ui
    return edges - grid


def single_edge(edges, moment, tolerance):
    """Return the one edge closer than tolerance to moment, raising ValueError if there is none or several."""
    near = _near(edge_times("edges", edges), finite_scalar("moment", moment),
                 positive_scalar("tolerance", tolerance))
    if near.size != 1:
        raise ValueError(f"{near.size} edges within {tolerance:.6g} s of {moment:.6g} s, one wanted")
    return float(near[0])


def bit_centre(edges, start, ui):
    """Return the midpoint of the edges within half a UI of a bit's start and end, or None unless each has exactly one."""
    edges = edge_times("edges", edges)
    start = finite_scalar("start", start)
    ui = positive_scalar("ui", ui)
    lead = _near(edges, start, ui / 2)
    trail = _near(edges, start + ui, ui / 2)
    if lead.size != 1 or trail.size != 1:
        return None
    return float((lead[0] + trail[0]) / 2)


def signed_worst(values):
    """Return the value of largest magnitude with its sign, the earlier one on a tie."""
    values = finite_array("values", values)
    return float(values[numpy.argmax(numpy.abs(values))])


def complement_skew(true_rising, true_falling, complement_rising, complement_falling):
    """Return the largest time from an edge of a clock to the nearest opposite edge of its complement."""
    pairs = ((edge_times("true_rising", true_rising), edge_times("complement_falling", complement_falling)),
             (edge_times("true_falling", true_falling), edge_times("complement_rising", complement_rising)))
    skew = 0.0
    for own, other in pairs:
        nearest = numpy.min(numpy.abs(other[None, :] - own[:, None]), axis=1)
        skew = max(skew, float(nearest.max()))
    return skew


def setup_time(clock_edges, data_edges):
    """Return the smallest time from a data edge to the next clock edge at or after it."""
    clock_edges = edge_times("clock_edges", clock_edges)
    data_edges = edge_times("data_edges", data_edges)
    before = numpy.searchsorted(data_edges, clock_edges, side="right") - 1
    found = before >= 0
    if not numpy.any(found):
        raise ValueError("no data edge comes at or before any clock edge")
    return float(numpy.min(clock_edges[found] - data_edges[before[found]]))


def hold_time(clock_edges, data_edges):
    """Return the smallest time from a clock edge to the next data edge after it."""
    clock_edges = edge_times("clock_edges", clock_edges)
    data_edges = edge_times("data_edges", data_edges)
    after = numpy.searchsorted(data_edges, clock_edges, side="right")
    found = after < data_edges.size
    if not numpy.any(found):
        raise ValueError("no data edge comes after any clock edge")
    return float(numpy.min(data_edges[after[found]] - clock_edges[found]))


def first_after(times, moment):
    """Return the first time later than moment, raising ValueError if there is none."""
    times = edge_times("times", times)
    moment = finite_scalar("moment", moment)
    index = numpy.searchsorted(times, moment, side="right")
    if index == times.size:
        raise ValueError(f"no time after {moment:.6g} s")
    return float(times[index])


def delays_to_next(starts, ends):
    """Return the time from each start to the first end after it, raising ValueError if one has none."""
    starts = edge_times("starts", starts)
    ends = edge_times("ends", ends)
    index = numpy.searchsorted(ends, starts, side="right")
    missing = numpy.flatnonzero(index == ends.size)
    if missing.size:
        raise ValueError(f"no end after the start at {starts[missing[0]]:.6g} s")
    return ends[index] - starts


def first_within(times, start, stop):
    """Return the first time later than start and earlier than stop, raising ValueError if there is none."""
    times = edge_times("times", times)
    start = finite_scalar("start", start)
    stop = finite_scalar("stop", stop)
    if stop <= start:
        raise ValueError(f"stop {stop:.6g} s is not after start {start:.6g} s")
    index = numpy.searchsorted(times, start, side="right")
    if index == times.size or times[index] >= stop:
        raise ValueError(f"no time between {start:.6g} and {stop:.6g} s")
    return float(times[index])


def burst_delay(starts, ends, cycle, spread):
    """Return the time from start number `cycle` to end number `cycle`, both counted from the burst's first.

    Ends may lag their starts by more than the start spacing, so they pair by order, not by the
    next end. Every pair up to `cycle` must lie within `spread` of the first pair's delay, or an
    end was missing or extra, and ValueError is raised.
    """
    starts = edge_times("starts", starts)
    ends = edge_times("ends", ends)
    spread = positive_scalar("spread", spread)
    if isinstance(cycle, bool) or not isinstance(cycle, int) or cycle < 0:
        raise ValueError(f"cycle must be a whole number from 0, got {cycle!r}")
    if starts.size <= cycle or ends.size <= cycle:
        raise ValueError(f"{starts.size} starts and {ends.size} ends give no cycle {cycle}")
    delays = ends[:cycle + 1] - starts[:cycle + 1]
    if delays.min() <= 0.0:
        raise ValueError("an end comes before its own start")
    if numpy.abs(delays - delays[0]).max() >= spread:
        raise ValueError("the ends do not follow the starts one for one")
    return float(delays[cycle])


def window_delays(starts, ends, windows):
    """Return for each (open, close) window the time from its first start to the first end after that start.

    Both edges must fall inside the window, or ValueError is raised.
    """
    starts = edge_times("starts", starts)
    ends = edge_times("ends", ends)
    delays = []
    for opening, closing in _windows(windows):
        source = first_within(starts, opening, closing)
        delays.append(first_within(ends, source, closing) - source)
    return numpy.array(delays)


def unmatched_windows(rising, falling, windows, latest):
    """Return how many windows do not show exactly their expected edges.

    A window is (open, close, expected), with expected a time-ordered list of (time, rising) pairs.
    It matches when the edges seen inside it pair off one to one with the expected ones, each in
    the same direction and later than its expected edge by more than zero and less than latest.
    Either edge list may be empty, since a circuit that never switched is a result.
    """
    rising = _edges_or_none("rising", rising)
    falling = _edges_or_none("falling", falling)
    latest = positive_scalar("latest", latest)
    if windows is None or len(windows) == 0:
        raise ValueError("no window to check")
    bad = 0
    for window in windows:
        try:
            opening, closing, expected = window
        except (TypeError, ValueError) as error:
            raise ValueError(f"window {window!r} is not (open, close, expected)") from error
        ((opening, closing),) = _windows([(opening, closing)])
        expected = _expected_edges(expected)
        seen = sorted([(float(t), True) for t in rising[(rising >= opening) & (rising < closing)]]
                      + [(float(t), False) for t in falling[(falling >= opening) & (falling < closing)]])
        good = len(seen) == len(expected)
        if good:
            for (want_time, want_rising), (seen_time, seen_rising) in zip(expected, seen):
                if want_rising != seen_rising or not 0.0 < seen_time - want_time < latest:
                    good = False
                    break
        bad += not good
    return bad


def _windows(windows):
    """Checked (open, close) pairs, each closing after it opens."""
    if windows is None or len(windows) == 0:
        raise ValueError("no window given")
    checked = []
    for window in windows:
        try:
            opening, closing = window
        except (TypeError, ValueError) as error:
            raise ValueError(f"window {window!r} is not an (open, close) pair") from error
        opening = finite_scalar("open", opening)
        closing = finite_scalar("close", closing)
        if closing <= opening:
            raise ValueError(f"window closes at {closing:.6g} s, not after it opens at {opening:.6g} s")
        checked.append((opening, closing))
    return checked


def _edges_or_none(name, values):
    """Checked edge times, where an empty list stands for a signal that never crossed."""
    if values is not None and numpy.size(values) == 0:
        return numpy.zeros(0)
    return edge_times(name, values)


def _expected_edges(expected):
    """Checked time-ordered (time, rising) pairs."""
    if expected is None or len(expected) == 0:
        raise ValueError("a window needs at least one expected edge")
    pairs = []
    for entry in expected:
        try:
            moment, rising = entry
        except (TypeError, ValueError) as error:
            raise ValueError(f"expected edge {entry!r} is not (time, rising)") from error
        if not isinstance(rising, (bool, numpy.bool_)):
            raise ValueError(f"edge direction {rising!r} is not a bool")
        pairs.append((finite_scalar("expected time", moment), bool(rising)))
    if any(later[0] < earlier[0] for earlier, later in zip(pairs, pairs[1:])):
        raise ValueError("expected edges are not in time order")
    return pairs


def _near(edges, moment, tolerance):
    """Edges closer than tolerance to moment."""
    return edges[numpy.abs(edges - moment) < tolerance]
