import unittest

import numpy

from kabdq.measure.resistance import pull_down_ohm, pull_up_ohm


class PullUpTest(unittest.TestCase):

    def test_known_driver(self):
        self.assertAlmostEqual(pull_up_ohm(1.2, 0.6, 0.6 / 34), 34.0, delta=1e-9)
        self.assertAlmostEqual(pull_up_ohm(1.14, 0.3, 0.84 / 40), 40.0, delta=1e-9)

    def test_arrays(self):
        result = pull_up_ohm(1.2, numpy.array([0.3, 0.6, 0.9]), numpy.array([0.9 / 30, 0.6 / 34, 0.3 / 38]))
        self.assertIsInstance(result, numpy.ndarray)
        self.assertTrue(numpy.allclose(result, [30.0, 34.0, 38.0], rtol=1e-12, atol=0))

    def test_rail_and_pin_swapped_fails(self):
        with self.assertRaises(ValueError):
            pull_up_ohm(0.6, 1.2, 0.6 / 34)

    def test_bad_current_fails(self):
        for current in (-0.6 / 34, 0.0, float("nan"), float("inf"), None, "0.0176", [], [0.01, -0.01]):
            with self.subTest(current=current), self.assertRaises(ValueError):
                pull_up_ohm(1.2, 0.6, current)

    def test_missing_or_mismatched_input_fails(self):
        for rail, pin, current in ((None, 0.6, 0.01), (1.2, None, 0.01), (1.2, [0.3, 0.6], [0.01, 0.02, 0.03]),
                                   (float("nan"), 0.6, 0.01), (1.2, 1.2, 0.01)):
            with self.subTest(rail=rail, pin=pin, current=current), self.assertRaises(ValueError):
                pull_up_ohm(rail, pin, current)


class PullDownTest(unittest.TestCase):

    def test_known_driver(self):
        self.assertAlmostEqual(pull_down_ohm(0.6, 0.6 / 34), 34.0, delta=1e-9)
        self.assertAlmostEqual(pull_down_ohm(0.57, 0.57 / 240), 240.0, delta=1e-9)

    def test_arrays(self):
        result = pull_down_ohm(numpy.array([0.3, 0.6, 0.9]), numpy.array([0.3 / 30, 0.6 / 34, 0.9 / 38]))
        self.assertTrue(numpy.allclose(result, [30.0, 34.0, 38.0], rtol=1e-12, atol=0))

    def test_bad_current_fails(self):
        for current in (-0.6 / 34, 0.0, float("nan"), None, "0.0176", [], [0.01, 0.0]):
            with self.subTest(current=current), self.assertRaises(ValueError):
                pull_down_ohm(0.6, current)

    def test_bad_pin_voltage_fails(self):
        for pin in (0.0, -0.1, None, float("inf"), [0.3, 0.6]):
            with self.subTest(pin=pin), self.assertRaises(ValueError):
                pull_down_ohm(pin, [0.01, 0.02, 0.03])


if __name__ == "__main__":
    unittest.main()
