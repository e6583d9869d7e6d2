"""Source waveforms and code bits for the benches' decks."""

# Every lane-level source starts at 0 V and ramps to its value here, so the operating point at
# time 0 is trivial.
POWER_UP = (0.1e-9, 0.6e-9)


def code_bits(value, width):
    """Bits of a code, least significant first."""
    if not 0 <= value < 1 << width:
        raise ValueError(f"code {value} does not fit in {width} bits")
    return [(value >> index) & 1 for index in range(width)]


def ramps(start_level, steps, edge, centred=True):
    """PWL points from a level at time 0 and (time, level) steps, each change taking `edge`.

    A change is centred on its time, or starts at it when `centred` is false. A step that repeats
    the present level adds nothing.
    """
    lead = edge / 2 if centred else 0.0
    points = [(0.0, start_level)]
    level = start_level
    for time, new_level in steps:
        if new_level == level:
            continue
        if time - lead < points[-1][0]:
            raise ValueError(f"edge at {time:.6g} s overlaps the one before it")
        points.append((time - lead, level))
        points.append((time - lead + edge, new_level))
        level = new_level
    return points


def powered(steps, edge):
    """PWL points that rise with the supplies to the first step's level, then follow the later
    steps with changes of `edge` starting at their times."""
    first = steps[0][1]
    later = list(steps[1:])
    if later and later[0][0] < POWER_UP[1]:
        raise ValueError(f"a step at {later[0][0]:.6g} s comes before the supplies are up")
    return [(0.0, 0.0), (POWER_UP[0], 0.0), (POWER_UP[1], first)] + ramps(first, later, edge, centred=False)[1:]


def pwl_text(points):
    """Format PWL points as an ngspice pwl() argument list."""
    return "pwl(" + " ".join(f"{time:.9e} {level:.6g}" for time, level in points) + ")"
