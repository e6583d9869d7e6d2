import unittest

from kabdq.measure.tables import (largest_step, lsb_percent, mean_step, nearest_code, reach_either_side, reversals,
                                  span)

GARBLED = (None, [], [1.0], [1.0, float("nan")], ["1", "2"], [[1.0, 2.0], [3.0, 4.0]])


class StepTest(unittest.TestCase):

    def test_largest_step(self):
        self.assertAlmostEqual(largest_step([0.0, 1.0, 3.0, 3.5]), 2.0, delta=1e-12)

    def test_falling_step_counts_by_its_size(self):
        self.assertAlmostEqual(largest_step([0.0, 1.0, -5.0, -4.0]), 6.0, delta=1e-12)
        self.assertAlmostEqual(largest_step([-4.0, -5.0, 1.0, 0.0]), 6.0, delta=1e-12)

    def test_reversals(self):
        self.assertEqual(reversals([0.0, 1.0, 2.0, 1.5, 3.0]), 1)
        self.assertEqual(reversals([0.0, 1.0, 1.0, 3.0]), 0)
        self.assertEqual(reversals([3.0, 2.0, 1.5, 1.0]), 3)

    def test_mean_step(self):
        self.assertAlmostEqual(mean_step([1.0, 2.0, 4.0, 7.0]), 2.0, delta=1e-12)
        self.assertAlmostEqual(mean_step([7.0, 4.0, 2.0, 1.0]), -2.0, delta=1e-12)

    def test_span(self):
        self.assertAlmostEqual(span([0.5, 1.0, 3.0, 2.0]), 1.5, delta=1e-12)
        self.assertAlmostEqual(span([2.0, 3.0, 1.0, 0.5]), -1.5, delta=1e-12)

    def test_reach_either_side(self):
        self.assertAlmostEqual(reach_either_side([-60.0, -2.0, 2.0, 67.0]), 60.0, delta=1e-12)
        self.assertAlmostEqual(reach_either_side([-70.0, 0.0, 50.0]), 50.0, delta=1e-12)

    def test_table_on_one_side_of_zero_reaches_short(self):
        self.assertAlmostEqual(reach_either_side([10.0, 30.0, 60.0]), -10.0, delta=1e-12)
        self.assertAlmostEqual(reach_either_side([60.0, 0.0, -60.0]), -60.0, delta=1e-12)

    def test_bad_input_fails(self):
        for function in (largest_step, reversals, mean_step, reach_either_side, span):
            for values in GARBLED:
                with self.subTest(function=function.__name__, values=values), self.assertRaises(ValueError):
                    function(values)


class NearestCodeTest(unittest.TestCase):

    def test_nearest(self):
        self.assertEqual(nearest_code([10.0, 20.0, 30.0], 24.0), 1)
        self.assertEqual(nearest_code([10.0, 20.0, 30.0], 26.0), 2)
        self.assertEqual(nearest_code([30.0, 20.0, 10.0], 24.0), 1)
        self.assertEqual(nearest_code([30.0, 20.0, 10.0], 14.0), 2)

    def test_first_code_offsets_the_answer(self):
        self.assertEqual(nearest_code([10.0, 20.0, 30.0], 24.0, first=1), 2)

    def test_tie_goes_to_the_lower_code(self):
        self.assertEqual(nearest_code([10.0, 20.0, 30.0], 25.0), 1)
        self.assertEqual(nearest_code([30.0, 20.0, 10.0], 25.0), 0)

    def test_bad_input_fails(self):
        for values, target, first in ((None, 1.0, 0), ([], 1.0, 0), ([1.0, float("nan")], 1.0, 0),
                                      ([1.0, 2.0], None, 0), ([1.0, 2.0], float("inf"), 0),
                                      ([1.0, 2.0], 1.0, 0.5), ([1.0, 2.0], 1.0, None)):
            with self.subTest(values=values, target=target, first=first), self.assertRaises(ValueError):
                nearest_code(values, target, first=first)


class LsbPercentTest(unittest.TestCase):

    TABLE = [100.0, 90.0, 85.0]

    def test_larger_neighbouring_step(self):
        self.assertAlmostEqual(lsb_percent(self.TABLE, 1), 100 * 10 / 90, delta=1e-9)
        self.assertAlmostEqual(lsb_percent([100.0, 95.0, 85.0], 1), 100 * 10 / 95, delta=1e-9)

    def test_end_codes_have_one_neighbour(self):
        self.assertAlmostEqual(lsb_percent(self.TABLE, 0), 10.0, delta=1e-9)
        self.assertAlmostEqual(lsb_percent(self.TABLE, 2), 100 * 5 / 85, delta=1e-9)

    def test_first_code_offsets_the_index(self):
        self.assertAlmostEqual(lsb_percent(self.TABLE, 2, first=1), 100 * 10 / 90, delta=1e-9)

    def test_bad_input_fails(self):
        for code in (3, -1, 1.5, None):
            with self.subTest(code=code), self.assertRaises(ValueError):
                lsb_percent(self.TABLE, code)
        with self.assertRaises(ValueError):
            lsb_percent(self.TABLE, 0, first=1)
        with self.assertRaises(ValueError):
            lsb_percent([10.0, 0.0, 5.0], 1)
        for values in GARBLED:
            with self.subTest(values=values), self.assertRaises(ValueError):
                lsb_percent(values, 0)


if __name__ == "__main__":
    unittest.main()
