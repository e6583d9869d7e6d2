"""Duty-cycle distortion of the slicer clocks over a read burst."""

import numpy

from kabdq.measure import edge_times, positive_scalar, whole_number


def strobe_distortion(clock_r, clock_f, after, cycles, ui):
    """Mean of clk_f less clk_r less one UI over the first `cycles` clk_r rises after `after`, in s.

    Each clk_r rise is paired with the first clk_f rise after it, which must come between half a
    UI and one and a half UI later, so a missing, extra or swapped edge fails rather than shifting
    the pairs.
    """
    clock_r = edge_times("clk_r rises", clock_r)
    clock_f = edge_times("clk_f rises", clock_f)
    ui = positive_scalar("ui", ui)
    cycles = whole_number("cycles", cycles)
    if cycles < 1:
        raise ValueError("at least one cycle is needed")
    rises = clock_r[clock_r > after]
    if rises.size < cycles:
        raise ValueError(f"{rises.size} clk_r rises after {after:.6g} s, not {cycles}")
    lags = []
    for rise in rises[:cycles]:
        later = clock_f[clock_f > rise]
        if later.size == 0:
            raise ValueError(f"no clk_f rise after the clk_r rise at {rise:.6g} s")
        gap = later[0] - rise
        if not 0.5 * ui < gap < 1.5 * ui:
            raise ValueError(f"clk_f rises {1e12 * gap:.1f} ps after clk_r at {rise:.6g} s, not about one UI")
        lags.append(gap - ui)
    return float(numpy.mean(lags))
