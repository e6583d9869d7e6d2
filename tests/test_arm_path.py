import tempfile
import unittest

import numpy

from kabdq.blocks import arm_path
from kabdq.interface import CK, WORD
from tests.decks import deck_session


def ideal_edges(windows, delay):
    rising = [time + delay for _, _, expected in windows for time, up in expected if up]
    falling = [time + delay for _, _, expected in windows for time, up in expected if not up]
    return numpy.array(rising), numpy.array(falling)


class WordsTest(unittest.TestCase):

    def test_rise_and_fall_words(self):
        self.assertEqual([arm_path.rise_word(p) for p in range(4)], [0b1111, 0b1110, 0b1100, 0b1000])
        self.assertEqual([arm_path.fall_word(p) for p in range(4)], [0b0000, 0b0001, 0b0011, 0b0111])

    def test_contract_edge(self):
        edge = arm_path.arm_edge(10e-9, 2, 1, 2 * CK)
        self.assertAlmostEqual(edge, 10e-9 + (arm_path.ARM_SER_CK + 2) * 2 * CK + CK, delta=1e-16)


class ScheduleTest(unittest.TestCase):

    def test_every_position_and_half_in_tiled_windows(self):
        for period in (CK, 2 * CK):
            words, windows, stop = arm_path.schedule(period)
            self.assertEqual(len(windows), 8)
            for earlier, later in zip(windows, windows[1:]):
                self.assertEqual(earlier[1], later[0])
            self.assertEqual(stop, windows[-1][1])
            first = arm_path.FIRST_EDGE + arm_path.LEAD_WORDS * 4 * period
            self.assertAlmostEqual(windows[0][2][0][0], first + arm_path.ARM_SER_CK * period, delta=1e-16)
            # the fall of the last case, bit 3 with arm_half, half a cycle after its rising edge
            self.assertAlmostEqual(windows[-1][2][1][0] - windows[-1][2][0][0], 4 * period, delta=1e-16)
            self.assertEqual(sorted({half for _, half in words}), [0, 1])

    def test_deck_words_follow_the_schedule(self):
        with tempfile.TemporaryDirectory() as folder:
            text = arm_path.deck(deck_session(folder), "half")
        self.assertIn("xarm arm_word0 arm_word1 arm_word2 arm_word3 arm_half ck_i ck2 ck2_b ck4 ck4_b arm", text)
        self.assertIn(f"vck_i ck_i_source 0 pulse(0 1.2 ", text)
        self.assertIn(f" {2 * CK:.5e})\n", text)
        self.assertIn(".save v(arm)", text)


class GridDelaysTest(unittest.TestCase):

    def setUp(self):
        _, self.windows, _ = arm_path.schedule(CK)

    def test_known_delay(self):
        rising, falling = ideal_edges(self.windows, 200e-12)
        errors, delays = arm_path.grid_delays(rising, falling, self.windows, arm_path.LATEST)
        self.assertEqual(errors, 0)
        numpy.testing.assert_allclose(delays, [200e-12] * 16, atol=1e-15)

    def test_an_edge_a_cycle_late_or_past_a_quarter_cycle(self):
        rising, falling = ideal_edges(self.windows, 200e-12)
        late = rising.copy()
        late[3] += CK
        errors, delays = arm_path.grid_delays(late, falling, self.windows, arm_path.LATEST)
        self.assertEqual(errors, 1)
        self.assertEqual(len(delays), 14)
        slow = falling.copy()
        slow[5] += 200e-12
        errors, _ = arm_path.grid_delays(rising, slow, self.windows, arm_path.LATEST)
        self.assertEqual(errors, 1)

    def test_swapped_edges_fail(self):
        rising, falling = ideal_edges(self.windows, 200e-12)
        errors, _ = arm_path.grid_delays(falling, rising, self.windows, arm_path.LATEST)
        self.assertEqual(errors, len(self.windows))

    def test_worst_in_both_orders(self):
        for first, second in ((100e-12, 250e-12), (250e-12, 100e-12)):
            rising, falling = ideal_edges(self.windows, first)
            falling[-1] += second - first
            _, delays = arm_path.grid_delays(rising, falling, self.windows, arm_path.LATEST)
            self.assertAlmostEqual(max(delays), 250e-12, delta=1e-15)
            self.assertAlmostEqual(min(delays), 100e-12, delta=1e-15)

    def test_garbled_input_fails(self):
        rising, falling = ideal_edges(self.windows, 200e-12)
        bad = rising.copy()
        bad[2] = float("nan")
        for args in ((bad, falling, self.windows), (rising, falling, []), (rising, falling, None)):
            with self.assertRaises(ValueError):
                arm_path.grid_delays(*args, arm_path.LATEST)


class LatencyTest(unittest.TestCase):

    def test_known_latency(self):
        edge = 5e-9
        rising = numpy.array([1e-9, edge + 2 * CK + 3 * CK + 180e-12])
        self.assertAlmostEqual(arm_path.word_latency(rising, edge, 2, 0, CK), 3 * CK + 180e-12, delta=1e-16)
        rising = numpy.array([edge + 3.5 * 2 * CK + 150e-12])
        self.assertAlmostEqual(arm_path.word_latency(rising, edge, 0, 1, 2 * CK), 3 * 2 * CK + 150e-12,
                               delta=1e-16)

    def test_missing_or_garbled_rise_fails(self):
        with self.assertRaises(ValueError):
            arm_path.word_latency(numpy.array([1e-9]), 5e-9, 0, 0, CK)
        with self.assertRaises(ValueError):
            arm_path.word_latency(numpy.array([5e-9 + 10 * WORD]), 5e-9, 0, 0, CK)
        with self.assertRaises(ValueError):
            arm_path.word_latency(numpy.array([6e-9]), float("nan"), 0, 0, CK)


if __name__ == "__main__":
    unittest.main()



class LogicLatencyTest(unittest.TestCase):
    def test_latency_is_the_logic_localparam(self):
        self.assertEqual(arm_path.ARM_SER_CK, 3)

    def test_missing_or_doubled_localparam_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = f"{folder}/phy_pkg.sv"
            for text in ("package phy_pkg; endpackage\n",
                         "localparam int ARM_SER_CK = 3;\nlocalparam int ARM_SER_CK = 4;\n"):
                with open(path, "w") as file:
                    file.write(text)
                with self.assertRaises(arm_path.SimulationError):
                    arm_path.logic_latency(path)
