import unittest

from kabdq.measure.decisions import calibration_flip, decision_wrong

VDD = 1.2


class DecisionTest(unittest.TestCase):

    def test_right_and_wrong_sign(self):
        self.assertEqual(decision_wrong(0.8, 0.01, VDD), 0)
        self.assertEqual(decision_wrong(-0.8, -0.01, VDD), 0)
        self.assertEqual(decision_wrong(-0.8, 0.01, VDD), 1)
        self.assertEqual(decision_wrong(0.8, -0.01, VDD), 1)

    def test_split_under_half_the_supply_is_wrong(self):
        self.assertEqual(decision_wrong(0.55, 0.01, VDD), 1)
        self.assertEqual(decision_wrong(0.65, 0.01, VDD), 0)
        self.assertEqual(decision_wrong(0.65, 0.01, 1.4), 1)

    def test_bad_input_fails(self):
        for split, applied, supply in ((0.8, 0.0, VDD), (None, 0.01, VDD), (0.8, float("nan"), VDD),
                                       (0.8, 0.01, 0.0), (0.8, 0.01, None), ("0.8", 0.01, VDD)):
            with self.subTest(split=split, applied=applied, supply=supply), self.assertRaises(ValueError):
                decision_wrong(split, applied, supply)


class CalibrationFlipTest(unittest.TestCase):

    def test_clean_flip(self):
        self.assertEqual(calibration_flip([1.1, 1.0, 0.9, -1.0, -1.1], VDD), (0, 3))

    def test_return_to_high_is_an_error(self):
        self.assertEqual(calibration_flip([1.1, 1.0, -0.9, 1.0, -1.1], VDD), (1, 2))

    def test_undecided_outputs_are_errors(self):
        self.assertEqual(calibration_flip([1.1, 0.3, -1.0], VDD), (1, 2))
        self.assertEqual(calibration_flip([1.1, -0.3, -1.0], VDD), (1, 1))

    def test_no_flip_inside_the_codes_is_an_error(self):
        self.assertEqual(calibration_flip([1.1, 1.0, 0.9], VDD), (1, 3))
        self.assertEqual(calibration_flip([-1.1, -1.0, -0.9], VDD), (1, 0))

    def test_low_to_high_counts_every_code(self):
        self.assertEqual(calibration_flip([-1.1, -1.0, 1.0, 1.1], VDD), (3, 0))

    def test_bad_input_fails(self):
        for splits in (None, [], [1.0], [1.0, float("nan")], ["1.0", "-1.0"]):
            with self.subTest(splits=splits), self.assertRaises(ValueError):
                calibration_flip(splits, VDD)
        for supply in (0.0, -1.2, None):
            with self.subTest(supply=supply), self.assertRaises(ValueError):
                calibration_flip([1.0, -1.0], supply)


if __name__ == "__main__":
    unittest.main()
