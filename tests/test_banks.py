import tomllib
import unittest
from pathlib import Path

import numpy

from kabdq.measure.banks import bank_errors, capture_setup, changes, johnson_index, read_sweep

CASES = Path(__file__).resolve().parent / "cases"


def load():
    case = tomllib.loads((CASES / "deser_banks.toml").read_text())
    case["banks"] = [numpy.array(bank, dtype=bool) for bank in case["banks"]]
    return case


class JohnsonIndexTest(unittest.TestCase):

    def test_counts_in_order(self):
        case = load()
        self.assertEqual(johnson_index(case["first"], case["second"]).tolist(), case["pointer"])

    def test_swapped_bits_count_backwards(self):
        case = load()
        self.assertEqual(johnson_index(case["second"], case["first"]).tolist(),
                         [(4 - value) % 4 for value in case["pointer"]])

    def test_bad_bits_fail(self):
        for first, second in (([0, 1], [0]), ([0, 2], [0, 1]), (None, [0]), ([], [])):
            with self.subTest(first=first, second=second), self.assertRaises(ValueError):
                johnson_index(first, second)


class BankLevelTest(unittest.TestCase):

    def setUp(self):
        self.case = load()

    def test_changes_at_the_sample_after_the_load(self):
        time, banks = self.case["time"], self.case["banks"]
        self.assertTrue(numpy.allclose(changes(time, banks[0]), [2e-9], rtol=0, atol=1e-21))
        self.assertTrue(numpy.allclose(changes(time, banks[3]), [11e-9], rtol=0, atol=1e-21))
        self.assertEqual(changes(time, numpy.zeros((2, 13), dtype=bool)).size, 0)

    def test_bank_is_read_at_the_first_sample_at_or_after(self):
        time, bank = self.case["time"], self.case["banks"][0]
        self.assertEqual(bank_errors(time, [bank], 1e-9, [[0, 0]]), 0)
        self.assertEqual(bank_errors(time, [bank], 1.2e-9, [[0, 0]]), 1)

    def test_moment_outside_the_waveform_fails(self):
        time, bank = self.case["time"], self.case["banks"][0]
        for moment in (0.0, -1e-9, 12.5e-9, float("nan"), None):
            with self.subTest(moment=moment), self.assertRaises(ValueError):
                bank_errors(time, [bank], moment, [[1, 0]])

    def test_bank_errors_after_every_load(self):
        time, banks, words = self.case["time"], self.case["banks"], self.case["words"]
        self.assertEqual(bank_errors(time, banks, 11.5e-9, words), 0)
        self.assertEqual(bank_errors(time, banks, 11.5e-9, [words[1], words[0], words[2], words[3]]), 4)
        # at 3.5 ns only bank 0 holds its word, and the others still read 00
        self.assertEqual(bank_errors(time, banks, 3.5e-9, words), 4)

    def test_garbled_banks_fail(self):
        time, banks, words = self.case["time"], self.case["banks"], self.case["words"]
        short = [bank[:, :-1] for bank in banks]
        analog = [bank * 0.5 for bank in banks]
        for changed in ({"banks": short}, {"banks": analog}, {"banks": []}, {"banks": None},
                        {"expected": words[:3]}, {"expected": None}, {"expected": [[1, 0, 1]] * 4},
                        {"expected": [[1, 2]] * 4},
                        {"time": list(reversed(time))}):
            arguments = {"time": time, "banks": banks, "moment": 11.5e-9, "expected": words}
            arguments.update(changed)
            with self.subTest(changed=list(changed)), self.assertRaises(ValueError):
                bank_errors(**arguments)


class ReadSweepTest(unittest.TestCase):

    def setUp(self):
        self.case = load()
        words = self.case["words"]
        self.expected = [words[0], words[1], None, None]

    def sweep(self, reads=None, expected=None, **changes):
        case = self.case
        arguments = {"time": case["time"], "banks": case["banks"], "pointer": numpy.array(case["pointer"]),
                     "loads": case["loads"], "reads": case["sweep"]["reads"] if reads is None else reads,
                     "expected": self.expected if expected is None else expected, "lag": 2, "guard": 1e-9}
        arguments.update(changes)
        return read_sweep(**arguments)

    def test_reads_two_banks_behind(self):
        errors, margin = self.sweep()
        self.assertEqual(errors, 0)
        self.assertAlmostEqual(margin, self.case["sweep"]["margin"], delta=1e-15)

    def test_guard_counts_reads_near_a_change(self):
        errors, _ = self.sweep(guard=5e-9)
        self.assertEqual(errors, self.case["sweep"]["errors_within_5ns"])

    def test_load_edge_sets_the_margin_when_nearer(self):
        loads = [list(times) for times in self.case["loads"]]
        loads[1] = [6.0e-9]
        _, margin = self.sweep(loads=loads)
        self.assertAlmostEqual(margin, 2.5e-9, delta=1e-15)

    def test_wrong_words_are_errors(self):
        words = self.case["words"]
        errors, _ = self.sweep(expected=[words[1], words[0], None, None])
        self.assertEqual(errors, 4)
        # one bank behind, the reads at 8.5 and 9.5 ns reach bank 2, which no read should
        errors, _ = self.sweep(lag=1)
        self.assertEqual(errors, 2)

    def test_lag_counts_behind_the_pointer(self):
        # Two banks behind is the same bank either way round, so one and three tell the sign.
        words = self.case["words"]
        self.assertEqual(self.sweep(lag=1, expected=words, guard=0.1e-9)[0], 0)
        self.assertEqual(self.sweep(lag=3, expected=words, guard=0.1e-9)[0], 2)

    def test_read_of_an_unexpected_bank_is_an_error(self):
        errors, _ = self.sweep(reads=[2.5e-9, 6.5e-9, 11.5e-9])
        self.assertEqual(errors, 2)

    def test_no_change_near_any_read_fails(self):
        still = [numpy.zeros((2, 13), dtype=bool)] * 4
        with self.assertRaises(ValueError):
            self.sweep(banks=still, loads=[[], [], [], []], expected=[[0, 0], [0, 0], None, None])

    def test_bad_input_fails(self):
        case = self.case
        pointer = numpy.array(case["pointer"])
        for changes in ({"reads": [13e-9]}, {"reads": []}, {"reads": ["6.5e-9"]}, {"pointer": pointer + 2},
                        {"pointer": pointer[:-1]}, {"pointer": pointer * 0.5}, {"loads": case["loads"][:3]},
                        {"loads": [[1.5e-9], [float("nan")], [], []]}, {"loads": None},
                        {"expected": self.expected[:3]},
                        {"guard": 0.0}, {"guard": None}, {"lag": 1.5}):
            with self.subTest(changes=list(changes)), self.assertRaises(ValueError):
                self.sweep(**changes)


class CaptureSetupTest(unittest.TestCase):

    # launches every 2 ns, bank clocks 1.0 ns after the first and third
    LAUNCHES = [0.0, 2e-9, 4e-9, 6e-9]
    CLOCKS = [1e-9, 5e-9]

    def test_time_from_data_to_clock(self):
        self.assertAlmostEqual(capture_setup(self.CLOCKS, [0.3e-9, 4.6e-9], self.LAUNCHES), 0.4e-9, delta=1e-18)
        self.assertAlmostEqual(capture_setup(self.CLOCKS, [0.6e-9, 4.3e-9], self.LAUNCHES), 0.4e-9, delta=1e-18)

    def test_late_data_is_negative(self):
        self.assertAlmostEqual(capture_setup(self.CLOCKS, [0.3e-9, 5.2e-9], self.LAUNCHES), -0.2e-9, delta=1e-18)

    def test_last_edge_of_a_glitch_counts(self):
        self.assertAlmostEqual(capture_setup(self.CLOCKS, [0.2e-9, 0.9e-9], self.LAUNCHES), 0.1e-9, delta=1e-18)

    def test_edges_of_other_launches_are_left_out(self):
        # an edge after the next launch belongs to the next bit, one before the launch to the last
        self.assertAlmostEqual(capture_setup(self.CLOCKS, [2.5e-9, 3.9e-9, 4.8e-9], self.LAUNCHES),
                               0.2e-9, delta=1e-18)

    def test_still_data_fails(self):
        for data in ([], [2.5e-9, 6.5e-9]):
            with self.subTest(data=data), self.assertRaises(ValueError):
                capture_setup(self.CLOCKS, data, self.LAUNCHES)

    def test_bad_input_fails(self):
        data = [0.3e-9, 4.6e-9]
        for clocks, edges, launches in (([-1e-9], data, self.LAUNCHES), (None, data, self.LAUNCHES),
                                        ([], data, self.LAUNCHES), (self.CLOCKS, None, self.LAUNCHES),
                                        (self.CLOCKS, data, []), (self.CLOCKS, data, None),
                                        ([5e-9, 1e-9], data, self.LAUNCHES),
                                        (self.CLOCKS, [4.6e-9, 0.3e-9], self.LAUNCHES),
                                        (self.CLOCKS, [float("nan")], self.LAUNCHES)):
            with self.subTest(clocks=clocks, data=edges, launches=launches), self.assertRaises(ValueError):
                capture_setup(clocks, edges, launches)


if __name__ == "__main__":
    unittest.main()
