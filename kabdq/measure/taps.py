"""Delay of every code of a folded delay line, built from the stage arrival times of its longest code."""

import numbers

import numpy

from kabdq.measure import finite_scalar, whole_number

FINE_STEPS = 4


def assemble_codes(direct, forward, back, stages, fine_source):
    """Return {code: delay} for every code of a line of `stages` folded stages and four fine steps.

    A code is 4 * coarse + fine. `direct` maps codes to delays simulated directly and must hold
    the four codes of coarse step `fine_source` and the last code. `forward` and `back` give,
    for each stage, when the edge of the longest code passed its forward and its return node,
    stage 0 next to the output. A coarse step adds what its forward and return segments add in
    that traversal. The traversal runs a few ps apart from the direct codes over the line, so it
    is pinned to the direct codes at both ends and the gap is spread evenly between them. The
    fine steps are those of coarse step `fine_source`. Codes below it must be given directly.
    """
    stages = whole_number("stages", stages)
    fine_source = whole_number("fine_source", fine_source)
    if stages < 2:
        raise ValueError(f"a line needs at least two stages, got {stages}")
    if not 0 <= fine_source < stages - 1:
        raise ValueError(f"fine_source {fine_source} is not a coarse step below the last of {stages}")
    last = FINE_STEPS * stages - 1
    direct = _delays("direct", direct, last)
    forward = _stage_times("forward", forward, stages)
    back = _stage_times("back", back, stages)
    base = FINE_STEPS * fine_source
    for code in list(range(base, base + FINE_STEPS)) + [last]:
        if code not in direct:
            raise ValueError(f"code {code} must be given directly")

    fine = [direct[base + step] - direct[base] for step in range(FINE_STEPS)]
    raw = {coarse: direct[base] + (forward[coarse] - forward[fine_source])
           + (back[fine_source] - back[coarse]) for coarse in range(fine_source, stages)}
    gap = raw[stages - 1] + fine[-1] - direct[last]
    delays = {}
    for code in range(last + 1):
        if code in direct:
            delays[code] = direct[code]
            continue
        coarse, step = divmod(code, FINE_STEPS)
        if FINE_STEPS * coarse in direct:
            coarse_delay = direct[FINE_STEPS * coarse]
        elif coarse >= fine_source:
            coarse_delay = raw[coarse] - gap * (coarse - fine_source) / (stages - 1 - fine_source)
        else:
            raise ValueError(f"code {code} lies below the fine source and must be given directly")
        delays[code] = coarse_delay + fine[step]
    return delays


def assembly_error(assembled, checks):
    """Return the largest magnitude of the difference between assembled delays and directly simulated checks."""
    if not isinstance(assembled, dict) or not assembled:
        raise ValueError("no assembled delays")
    if not isinstance(checks, dict) or not checks:
        raise ValueError("no check code to test the assembly against")
    worst = 0.0
    for code, value in checks.items():
        if code not in assembled:
            raise ValueError(f"check code {code!r} is not among the assembled codes")
        difference = finite_scalar(f"assembled code {code}", assembled[code]) \
            - finite_scalar(f"check code {code}", value)
        worst = max(worst, abs(difference))
    return worst


def _delays(name, delays, last):
    """Checked {code: delay} with whole codes from 0 to last."""
    if not isinstance(delays, dict) or not delays:
        raise ValueError(f"{name} must be a non-empty mapping of code to delay")
    checked = {}
    for code, value in delays.items():
        if isinstance(code, (bool, numpy.bool_)) or not isinstance(code, numbers.Integral):
            raise ValueError(f"{name} code {code!r} is not an integer")
        if not 0 <= code <= last:
            raise ValueError(f"{name} code {code} lies outside 0 to {last}")
        checked[int(code)] = finite_scalar(f"{name} code {code}", value)
    return checked


def _stage_times(name, times, stages):
    """Checked arrival times for stages 0 to stages - 1."""
    if not isinstance(times, dict) or sorted(times) != list(range(stages)):
        raise ValueError(f"{name} must give a time for each stage 0 to {stages - 1}")
    return {stage: finite_scalar(f"{name} stage {stage}", value) for stage, value in times.items()}
