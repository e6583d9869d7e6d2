import tomllib
import unittest
from pathlib import Path

import numpy

from kabdq.measure.sampler import crossings, sample, strobe_sample

CASES = Path(__file__).resolve().parent / "cases"
TIME = [0.0, 1e-9, 2e-9, 3e-9]
TRIANGLE = [0.0, 1.0, 0.0, 1.0]


class CrossingsTest(unittest.TestCase):

    def assertTimes(self, actual, expected):
        self.assertEqual(len(actual), len(expected))
        self.assertTrue(numpy.allclose(actual, expected, rtol=0, atol=1e-21), f"{actual} != {expected}")

    def test_edges_of_a_triangle(self):
        self.assertTimes(crossings(TIME, TRIANGLE, 0.25, "rise"), [0.25e-9, 2.25e-9])
        self.assertTimes(crossings(TIME, TRIANGLE, 0.25, "fall"), [1.75e-9])
        self.assertTimes(crossings(TIME, TRIANGLE, 0.25, "both"), [0.25e-9, 1.75e-9, 2.25e-9])

    def test_sample_on_the_level_counts_once(self):
        self.assertTimes(crossings([0.0, 1e-9, 2e-9], [0.0, 0.5, 1.0], 0.5, "rise"), [1e-9])
        self.assertTimes(crossings([0.0, 1e-9, 2e-9], [0.0, 0.5, 1.0], 0.5, "fall"), [])

    def test_no_crossing_is_empty(self):
        self.assertEqual(crossings(TIME, TRIANGLE, 1.5, "both").size, 0)

    def test_bad_edge_or_level_fails(self):
        for edge in ("up", "Rise", None, ["rise"]):
            with self.subTest(edge=edge), self.assertRaises(ValueError):
                crossings(TIME, TRIANGLE, 0.25, edge)
        for level in (float("nan"), None, "0.25"):
            with self.subTest(level=level), self.assertRaises(ValueError):
                crossings(TIME, TRIANGLE, level, "rise")

    def test_garbled_waveform_fails(self):
        for time, volts in ((TIME, TRIANGLE[:-1]), ([0.0, 2e-9, 1e-9, 3e-9], TRIANGLE), (TIME, None),
                            ([], []), ([0.0], [0.0]), (TIME, [0.0, float("nan"), 0.0, 1.0])):
            with self.subTest(time=time, volts=volts), self.assertRaises(ValueError):
                crossings(time, volts, 0.25, "both")


class SampleTest(unittest.TestCase):

    def test_decisions(self):
        bits = sample(TIME, TRIANGLE, [0.5e-9, 1e-9, 1.9e-9, 3e-9], 0.4)
        self.assertEqual(bits.tolist(), [1, 1, 0, 1])
        self.assertEqual(sample(TIME, TRIANGLE, [0.5e-9, 1e-9, 1.9e-9, 3e-9], 0.6).tolist(), [0, 1, 0, 1])

    def test_time_outside_the_waveform_fails(self):
        for at_times in ([3.1e-9], [-0.1e-9, 1e-9], [], None, [float("nan")]):
            with self.subTest(at_times=at_times), self.assertRaises(ValueError):
                sample(TIME, TRIANGLE, at_times, 0.4)

    def test_value_on_the_threshold_fails(self):
        with self.assertRaises(ValueError):
            sample(TIME, TRIANGLE, [1e-9], 1.0)
        with self.assertRaises(ValueError):
            sample([0.0, 1e-9], [0.5, 0.5], [0.3e-9], 0.5)


class StrobeSampleTest(unittest.TestCase):

    def setUp(self):
        self.case = tomllib.loads((CASES / "strobe_write.toml").read_text())

    def strobe(self, first_edge_after, **options):
        case = self.case
        return strobe_sample(case["time"], case["dq"], case["dqs"], case["dqs_level"],
                             case["dq_threshold"], first_edge_after, **options).tolist()

    def test_burst_after_the_preamble(self):
        expect = self.case["expect"]
        self.assertEqual(self.strobe(self.case["t_first"], count=8), expect["bits"])
        self.assertEqual(self.strobe(self.case["t_first"]), expect["bits"] + [expect["after_burst"]])

    def test_preamble_edge_is_taken_when_asked(self):
        expect = self.case["expect"]
        self.assertEqual(self.strobe(0.0), [1] + expect["bits"] + [expect["after_burst"]])

    def test_offset_moves_one_bit_each_way(self):
        bits = self.case["expect"]["bits"]
        ui = self.case["ui"]
        self.assertEqual(self.strobe(self.case["t_first"], offset=ui, count=8), bits[1:] + [1])
        self.assertEqual(self.strobe(self.case["t_first"], offset=-ui, count=8), [1] + bits[:-1])

    def test_missing_strobe_edges_fail(self):
        with self.assertRaises(ValueError):
            self.strobe(self.case["t_first"], count=12)
        with self.assertRaises(ValueError):
            self.strobe(self.case["time"][-1])
        with self.assertRaises(ValueError):
            strobe_sample(self.case["time"], self.case["dq"], [1.2] * len(self.case["time"]),
                          0.875, 0.875, 0.0)

    def test_bad_input_fails(self):
        case = self.case
        for dq, dqs in ((case["dq"][:-1], case["dqs"]), (case["dq"], None), (None, case["dqs"])):
            with self.assertRaises(ValueError):
                strobe_sample(case["time"], dq, dqs, 0.875, 0.875, case["t_first"])
        for options in ({"count": 0}, {"count": 2.0}, {"offset": float("nan")}, {"offset": 10e-9}):
            with self.subTest(options=options), self.assertRaises(ValueError):
                self.strobe(case["t_first"], **options)


if __name__ == "__main__":
    unittest.main()
