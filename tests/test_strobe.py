"""Slicer clocks' duty-cycle distortion over a read burst."""

import unittest

from kabdq.interface import CK, UI
from kabdq.measure.strobe import strobe_distortion


def burst(lag, cycles=32, start=20e-9):
    """clk_r rises a CK apart and clk_f rises one UI plus `lag` after each, with a small wobble."""
    clock_r = [start + cycle * CK + (2e-12 if cycle % 3 else 0.0) for cycle in range(cycles)]
    clock_f = [rise + UI + lag + (1e-12 if cycle % 2 else -1e-12) for cycle, rise in enumerate(clock_r)]
    return clock_r, clock_f


class StrobeDistortionTest(unittest.TestCase):

    def test_known_answer(self):
        clock_r, clock_f = burst(72e-12)
        self.assertAlmostEqual(strobe_distortion(clock_r, clock_f, 19e-9, 32, UI), 72e-12, delta=0.1e-12)

    def test_early_clk_f_is_negative(self):
        clock_r, clock_f = burst(-30e-12)
        self.assertAlmostEqual(strobe_distortion(clock_r, clock_f, 19e-9, 32, UI), -30e-12, delta=0.1e-12)

    def test_only_the_burst_after_the_start_counts(self):
        clock_r, clock_f = burst(40e-12)
        # an edge pair long before the burst, 200 ps apart
        earlier_r, earlier_f = [5e-9] + clock_r, [5e-9 + UI + 200e-12] + clock_f
        self.assertAlmostEqual(strobe_distortion(earlier_r, earlier_f, 19e-9, 32, UI), 40e-12, delta=0.1e-12)

    def test_swapped_clocks_fail(self):
        # clk_f read as clk_r pairs each with the next clk_r, and the last has none
        clock_r, clock_f = burst(72e-12)
        with self.assertRaises(ValueError):
            strobe_distortion(clock_f, clock_r, 19e-9, 32, UI)

    def test_missing_or_garbled_edges_fail(self):
        clock_r, clock_f = burst(72e-12)
        cases = {
            "clk_f edge missing": (clock_r, clock_f[:10] + clock_f[11:]),
            "too few clk_r edges": (clock_r[:31], clock_f),
            "not a number": (clock_r[:4] + [float("nan")] + clock_r[5:], clock_f),
            "backwards": (clock_r[:4] + [clock_r[6]] + clock_r[5:], clock_f),
            "no edges": ([], []),
        }
        for label, (rises, falls) in cases.items():
            with self.subTest(case=label), self.assertRaises(ValueError):
                strobe_distortion(rises, falls, 19e-9, 32, UI)
        for cycles in (0, 2.5, None):
            with self.subTest(cycles=cycles), self.assertRaises(ValueError):
                strobe_distortion(clock_r, clock_f, 19e-9, cycles, UI)


if __name__ == "__main__":
    unittest.main()
