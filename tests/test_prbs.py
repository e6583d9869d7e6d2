import tomllib
import unittest
from pathlib import Path

import numpy

from kabdq.measure.prbs import PERIOD, compare, find_alignment, period, prbs7

CASES = Path(__file__).resolve().parent / "cases"


def as_text(bits):
    return "".join(str(int(bit)) for bit in bits)


class Prbs7Test(unittest.TestCase):

    def setUp(self):
        self.start = tomllib.loads((CASES / "prbs7_start.toml").read_text())

    def test_first_bits_from_all_ones(self):
        expected = self.start["seed_all_ones"]
        self.assertEqual(as_text(prbs7(len(expected))), expected)
        self.assertEqual(as_text(prbs7(len(expected), seed=0x7F)), expected)

    def test_first_bits_from_seed_one(self):
        expected = self.start["seed_one"]
        self.assertEqual(as_text(prbs7(len(expected), seed=0x01)), expected)

    def test_recurrence_of_the_polynomial(self):
        # x^7 + x + 1, the reciprocal, would give b[n] = b[n-1] ^ b[n-7] instead
        bits = prbs7(400, seed=0x35).astype(int)
        self.assertTrue(numpy.array_equal(bits[7:], bits[1:-6] ^ bits[:-7]))

    def test_period_is_maximal(self):
        bits = period()
        self.assertEqual(bits.size, PERIOD)
        self.assertEqual(int(bits.sum()), 64)
        self.assertTrue(numpy.array_equal(prbs7(2 * PERIOD)[PERIOD:], bits))
        looped = numpy.concatenate((bits, bits[:6]))
        windows = {as_text(looped[index:index + 7]) for index in range(PERIOD)}
        self.assertEqual(len(windows), PERIOD)

    def test_longest_runs(self):
        text = as_text(numpy.concatenate((period(), period())))
        self.assertIn("1" * 7, text)
        self.assertNotIn("1" * 8, text)
        self.assertIn("0" * 6, text)
        self.assertNotIn("0" * 7, text)

    def test_bad_count_or_seed_fails(self):
        for count in (0, -3, 2.5, None, "8", True):
            with self.subTest(count=count), self.assertRaises(ValueError):
                prbs7(count)
        for seed in (0, 128, -1, None, 1.0, "0x7F"):
            with self.subTest(seed=seed), self.assertRaises(ValueError):
                prbs7(10, seed=seed)


class CompareTest(unittest.TestCase):

    def test_counts_flipped_bits(self):
        sent = period()
        received = sent.copy()
        received[[3, 100]] ^= 1
        self.assertEqual(compare(sent, received), (2, 127))
        self.assertEqual(compare(sent, sent.copy()), (0, 127))
        self.assertEqual(compare(sent, 1 - sent), (127, 127))

    def test_accepts_lists_and_bools(self):
        self.assertEqual(compare([1, 0, 1], [True, True, True]), (1, 3))

    def test_length_mismatch_fails_both_ways(self):
        sent = period()
        with self.assertRaises(ValueError):
            compare(sent, sent[:-1])
        with self.assertRaises(ValueError):
            compare(sent[:-1], sent)
        with self.assertRaises(ValueError):
            compare(sent, sent[:1])

    def test_garbled_input_fails(self):
        good = [0, 1, 1, 0]
        for bad in (None, [], [0, 2, 1, 0], [0, 1, float("nan"), 0], "0110", [[0, 1], [1, 0]],
                    [0, 1, None, 0], [0, 0.5, 1, 0]):
            with self.subTest(bad=bad):
                with self.assertRaises(ValueError):
                    compare(good, bad)
                with self.assertRaises(ValueError):
                    compare(bad, good)


class AlignmentTest(unittest.TestCase):

    def test_finds_a_late_window(self):
        sent = period()
        result = find_alignment(sent, sent[10:70])
        self.assertEqual(result, {"shift": 10, "errors": 0, "compared": 60})

    def test_finds_an_early_window_with_errors(self):
        sent = period()
        received = numpy.concatenate(([1, 1, 1], sent[:60]))
        received[[20, 40]] ^= 1
        result = find_alignment(sent, received)
        self.assertEqual(result, {"shift": -3, "errors": 2, "compared": 60})

    def test_prefers_fewer_errors_in_either_order(self):
        clean = prbs7(20, seed=0x2B)
        flawed = clean.copy()
        flawed[7] ^= 1
        first = find_alignment(numpy.concatenate((clean, flawed)), clean, min_overlap=20)
        self.assertEqual(first, {"shift": 0, "errors": 0, "compared": 20})
        second = find_alignment(numpy.concatenate((flawed, clean)), clean, min_overlap=20)
        self.assertEqual(second, {"shift": 20, "errors": 0, "compared": 20})

    def test_bad_overlap_or_input_fails(self):
        sent = period()
        for overlap in (0, 128, -1, 1.5):
            with self.subTest(overlap=overlap), self.assertRaises(ValueError):
                find_alignment(sent, sent, min_overlap=overlap)
        for bad in (None, [], [0, 3]):
            with self.subTest(bad=bad), self.assertRaises(ValueError):
                find_alignment(sent, bad)


if __name__ == "__main__":
    unittest.main()
