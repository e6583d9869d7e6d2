"""Slicer decisions read from the split between its outputs (outp minus outn)."""

import numpy

from kabdq.measure import finite_array, finite_scalar, positive_scalar


def decision_wrong(split, applied, supply):
    """Return 1 if the outputs have not split by half the supply in the sign of the applied input, otherwise 0."""
    split = finite_scalar("split", split)
    applied = finite_scalar("applied", applied)
    supply = positive_scalar("supply", supply)
    if applied == 0:
        raise ValueError("a decision needs a nonzero input")
    return int(split * numpy.sign(applied) < supply / 2)


def calibration_flip(splits, supply):
    """Return (errors, first low code) for decisions at zero input that should fall from high to low once over the codes."""
    splits = finite_array("splits", splits)
    supply = positive_scalar("supply", supply)
    if splits.size < 2:
        raise ValueError("a calibration sweep needs at least two codes")

    # An undecided output counts as an error even on the right side of the flip.
    decided = numpy.abs(splits) >= supply / 2
    high = splits > 0
    lows = numpy.flatnonzero(~high)
    flip = int(lows[0]) if lows.size else splits.size
    wanted = numpy.arange(splits.size) < flip
    errors = int(numpy.count_nonzero(high != wanted) + numpy.count_nonzero(~decided))

    # no flip inside the codes is one more error
    if flip in (0, splits.size):
        errors += 1
    return errors, flip
