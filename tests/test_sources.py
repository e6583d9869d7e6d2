import unittest

from kabdq import channel_fit, lane
from kabdq.sources import POWER_UP, code_bits, powered, pwl_text, ramps


class CodeBitsTest(unittest.TestCase):

    def test_least_significant_first(self):
        self.assertEqual(code_bits(6, 4), [0, 1, 1, 0])
        self.assertEqual(code_bits(1, 3), [1, 0, 0])

    def test_code_too_wide_fails(self):
        for value in (8, -1):
            with self.subTest(value=value), self.assertRaises(ValueError):
                code_bits(value, 3)


class RampsTest(unittest.TestCase):

    def assertPoints(self, got, expected):
        self.assertEqual(len(got), len(expected))
        for (time, level), (want_time, want_level) in zip(got, expected):
            self.assertAlmostEqual(time, want_time, delta=1e-18)
            self.assertEqual(level, want_level)

    def test_centred_and_starting_edges(self):
        steps = [(1e-9, 1.2), (2e-9, 1.2), (3e-9, 0.0)]
        self.assertPoints(ramps(0.0, steps, 100e-12),
                          [(0.0, 0.0), (0.95e-9, 0.0), (1.05e-9, 1.2), (2.95e-9, 1.2), (3.05e-9, 0.0)])
        self.assertPoints(ramps(0.0, steps, 100e-12, centred=False)[1:3], [(1e-9, 0.0), (1.1e-9, 1.2)])

    def test_overlapping_edges_fail(self):
        with self.assertRaises(ValueError):
            ramps(0.0, [(1e-9, 1.2), (1.05e-9, 0.0)], 100e-12)

    def test_powered_rises_with_the_supplies(self):
        points = powered([(0.0, 1.2), (2e-9, 0.0)], 50e-12)
        self.assertPoints(points, [(0.0, 0.0), (POWER_UP[0], 0.0), (POWER_UP[1], 1.2), (2e-9, 1.2), (2.05e-9, 0.0)])
        with self.assertRaises(ValueError):
            powered([(0.0, 1.2), (POWER_UP[1] / 2, 0.0)], 50e-12)

    def test_text(self):
        self.assertEqual(pwl_text([(0.0, 0.0), (1.5e-9, 1.2)]), "pwl(0.000000000e+00 0 1.500000000e-09 1.2)")


class ChannelDelayTest(unittest.TestCase):

    def test_pod_edge_lags_the_lossless_line_by_a_little(self):
        lossless = channel_fit.Trace().delay
        delay = lane.channel_delay(1.2)
        self.assertGreater(delay, lossless)
        self.assertLess(delay, lossless + 0.2e-9)


if __name__ == "__main__":
    unittest.main()
