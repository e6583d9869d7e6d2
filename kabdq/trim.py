"""The `trim` bench: one slicer's offset against trim code on transistors at the corner, then the
logic's slicer offset step on the model with that trim table. The model's other tables are the
hand-made placeholders, because a run without mismatch makes the step's outcome depend on the trim
table alone."""

import sys
import time

from kabdq import model
from kabdq.blocks import slicer_deser
from kabdq.spice import SimulationError

TRIM_CODES = slicer_deser.TRIM_CODES


def sweep_offsets(figures):
    """The offset table in mV, code 0 first, from the trim sweep's figures."""
    offsets = []
    for code in range(TRIM_CODES):
        name = f"slicer_trim_offset_{code:02d}_mv"
        if name not in figures:
            raise SimulationError(f"trim sweep gave no {name}")
        offsets.append(float(figures[name]))
    return offsets


def offset_tables(corner, offsets):
    """Placeholder tables of the corner with the measured trim table in every temperature row."""
    if len(offsets) != TRIM_CODES:
        raise ValueError(f"{len(offsets)} trim offsets, not {TRIM_CODES}")
    tables = model.placeholder_tables(corner.temp, corner.vdd)
    tables["trim_offset_mv"] = [list(offsets) for _ in range(model.TEMPERATURE_ROWS)]
    return tables


def table_comments(session):
    corner = session.corner
    return [
        f"Offset step tables of corner {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C), "
        f"run folder {session.dir.name}",
        f"Generator: python3 -m kabdq.trim --corner {corner.name}",
        "trim_offset_mv is the slicer_trim sweep of this run (schematic with estimated wire loads) at the "
        "corner's temperature, repeated in every row.",
        "Every other table is the hand-made placeholder of python3 -m kabdq.model placeholder, never measured. "
        "The run draws no mismatch, so the offset step depends on trim_offset_mv alone.",
    ]


def flip_codes(offsets):
    """The codes either side of the sweep's zero, the lower one last below zero, or None where the
    sweep does not cross zero upward."""
    for code in range(1, len(offsets)):
        if offsets[code - 1] <= 0 < offsets[code]:
            return code - 1, code
    return None


def calibration_shift(read_mv, calibration_mv):
    """Calibration-mode offset less the read offset at either code of the flip, the larger in
    magnitude, in mV and in steps of the flip."""
    if len(read_mv) != 2 or len(calibration_mv) != 2:
        raise ValueError("a calibration shift needs the two codes of the flip")
    step = read_mv[1] - read_mv[0]
    if not step > 0:
        raise ValueError(f"the read offsets {read_mv} do not rise across the flip")
    shift = max((cal - read for cal, read in zip(calibration_mv, read_mv)), key=abs)
    return shift, shift / step


def residual(offsets, code):
    """Offset in mV left at the code the logic chose."""
    if not 0 <= code < len(offsets):
        raise ValueError(f"trim code {code} outside the table's {len(offsets)} codes")
    return offsets[code]


def run(session):
    started = time.time()
    figures = slicer_deser.run(session)
    print(f"# slicer_trim: {time.time() - started:.1f} s", file=sys.stderr)
    offsets = sweep_offsets(figures)

    # The calibration path is measured at the flip only; a sweep with no flip (a broken trim)
    # goes on to the model, whose search then times out.
    flip = flip_codes(offsets)
    if flip is None:
        print("# trim: the sweep crosses no zero, so no calibration offsets", file=sys.stderr)
    else:
        calibration = slicer_deser.calibration_offsets(session, session.corner.vdd, flip)
        shift, steps = calibration_shift([offsets[code] for code in flip], calibration)
        figures["trim_calibration_shift_mv"] = shift
        figures["trim_calibration_shift_steps"] = steps

    path = session.dir / "offset_tables.txt"
    model.write_tables(path, offset_tables(session.corner, offsets), table_comments(session))
    found = model.run_offset_step(path, session.dir / "offset_step", session.corner.temp, 1e3 * session.corner.vdd)
    figures.update(found)
    figures["trim_rise_offset_mv"] = residual(offsets, found["trim_rise_code"])
    figures["trim_fall_offset_mv"] = residual(offsets, found["trim_fall_code"])
    return figures


def main(argv=None):
    from kabdq.bench import short_bench

    return short_bench("trim", ["slicer", "deser"], run, argv, __doc__, (model.ModelError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
