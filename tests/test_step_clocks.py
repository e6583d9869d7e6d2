"""Slicer clocks of the read step bench: increasing PWL times, the right phase, one opening edge."""

import unittest

import numpy

from kabdq.blocks import tables
from kabdq.interface import UI

VDD = 1.2


def level_at(points, moment):
    times, levels = zip(*points)
    return float(numpy.interp(moment, times, levels))


class SlicerClocks(unittest.TestCase):
    def check(self, arrival, clock_start=0.5e-9, stop=18e-9):
        rise, fall = tables.slicer_clocks(arrival, clock_start, stop, VDD)
        for points in (rise, fall):
            times = [moment for moment, _ in points]
            self.assertEqual(times[0], 0.0)
            self.assertTrue(all(later > earlier for earlier, later in zip(times, times[1:])), times[:8])
            self.assertEqual(points[0][1], 0.0)
        # exactly one clock is high between the opening and the first pattern edge
        opened = clock_start + tables.CLOCK_EDGE
        self.assertAlmostEqual(level_at(rise, opened) + level_at(fall, opened), VDD)
        # the rise clock rises half a UI after a data edge at the pad, every other UI
        rises = [moment for (moment, level), (_, before) in zip(rise[1:], rise) if level == VDD and before == 0.0]
        self.assertTrue(rises)
        for moment in rises:
            if moment > opened:
                phase = (moment - tables.CLOCK_EDGE - arrival - UI / 2) / (2 * UI)
                self.assertAlmostEqual(phase, round(phase), places=6)
        # and the fall clock rises a UI away from it
        falls = [moment for (moment, level), (_, before) in zip(fall[1:], fall) if level == VDD and before == 0.0]
        later = [moment for moment in falls if moment > opened]
        phase = (later[0] - tables.CLOCK_EDGE - arrival - UI / 2 - UI) / (2 * UI)
        self.assertAlmostEqual(phase, round(phase), places=6)
        return rise, fall

    def test_first_edge_before_the_opening(self):
        # 7 ps before time zero in the old layout, as at tt: the rise clock opens
        arrival = 2e-9 + 1.5e-9 - UI / 2 - 7e-12 - 2 * UI
        rise, fall = self.check(arrival)
        self.assertEqual(level_at(rise, 0.6e-9), VDD)
        self.assertEqual(level_at(fall, 0.6e-9), 0.0)

    def test_first_edge_after_the_opening(self):
        rise, fall = self.check(2e-9 + 1.5e-9 - UI / 2 + 0.3e-9 - 2 * UI)
        self.assertEqual(level_at(fall, 0.6e-9), VDD)
        self.assertEqual(level_at(rise, 0.6e-9), 0.0)

    def test_many_arrivals(self):
        for arrival in numpy.linspace(2.5e-9, 4.5e-9, 41):
            self.check(float(arrival))
            self.check(float(arrival), clock_start=1e-9, stop=32e-9)


if __name__ == "__main__":
    unittest.main()
