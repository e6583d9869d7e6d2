import tempfile
import unittest

import numpy

from kabdq.blocks import dqs_path, trim_path
from kabdq.blocks import arm_path
from kabdq.interface import CK, WORD
from tests.decks import deck_session


class WordReadsTest(unittest.TestCase):

    def test_three_reads_after_the_second_ring_edge(self):
        reads = trim_path.word_reads([5e-9, 8e-9, 11e-9], 26.5e-9)
        numpy.testing.assert_allclose(reads, [1e-9 + 2 * WORD, 1e-9 + 3 * WORD, 1e-9 + 4 * WORD])

    def test_the_last_three_reads_when_more_fit(self):
        reads = trim_path.word_reads([2e-9, 3e-9], 45e-9)
        numpy.testing.assert_allclose(reads, [1e-9 + 5 * WORD, 1e-9 + 6 * WORD, 1e-9 + 7 * WORD])

    def test_a_late_ring_leaves_too_few_reads(self):
        with self.assertRaises(ValueError):
            trim_path.word_reads([5e-9, 14e-9], 26.5e-9)

    def test_missing_or_garbled_edges_fail(self):
        for rises in ([], [5e-9], [8e-9, 5e-9], [5e-9, float("nan")]):
            with self.assertRaises(ValueError):
                trim_path.word_reads(rises, 26.5e-9)
        with self.assertRaises(ValueError):
            trim_path.word_reads([5e-9, 8e-9], 0.0)

    def test_run_fits_three_reads_after_restart(self):
        self.assertLess(trim_path.RING_RESTART[1], trim_path.FIRST_EDGE + 2 * WORD)
        self.assertGreater(trim_path.STOP, trim_path.FIRST_EDGE + 4 * WORD)


class SkewDeckTest(unittest.TestCase):

    def session(self, folder):
        return deck_session(folder)

    def test_sweep_slots_move_earlier_whole(self):
        with tempfile.TemporaryDirectory() as folder:
            deck, slots = dqs_path.skew_deck(self.session(folder))
        _, _, sweep_slots, sweep_stop = dqs_path.sweep_schedule(dqs_path.SKEW_CODES)
        shift = 6000.0 - dqs_path.STATIC_PREAMBLE * 1e12
        self.assertEqual([code for code, _, _ in slots], dqs_path.SKEW_CODES)
        for (_, start, stop), (_, sweep_start, sweep_stop_slot) in zip(slots, sweep_slots):
            self.assertAlmostEqual(start * 1e12, sweep_start - shift, places=3)
            self.assertAlmostEqual((stop - start) * 1e12, sweep_stop_slot - sweep_start, places=3)
        # the first DQS rise of the sweep lands on the quick start's
        self.assertAlmostEqual(slots[0][1] + 200e-12, dqs_path.STATIC_FIRST_RISE, delta=1e-15)
        self.assertIn(f"tran 100p {(sweep_stop - shift) * 1e-12:.6g} uic", deck)
        self.assertIn("vdd vdd 0 pwl(0 0 5.000e-10 {vdd})", deck)
        self.assertEqual(deck.count(".option klu"), 1)

    def test_only_the_read_vectors_are_saved(self):
        with tempfile.TemporaryDirectory() as folder:
            deck, _ = dqs_path.skew_deck(self.session(folder))
        saves = [line for line in deck.splitlines() if line.startswith(".save")]
        self.assertEqual(saves, [".save " + " ".join(dqs_path.SWEEP_NODES.values())])


class GateScheduleTest(unittest.TestCase):

    def setUp(self):
        self.dqs, self.high, self.checks, self.stop = dqs_path.gate_schedule()
        self.ck = CK * 1e12

    def arm_runs(self):
        """(first, last) CK steps of each stretch of arm high."""
        steps = sorted(self.high)
        runs = [[steps[0], steps[0]]]
        for step in steps[1:]:
            if step == runs[-1][1] + 1:
                runs[-1][1] = step
            else:
                runs.append([step, step])
        return runs

    def test_isolated_reads_armed_zero_to_four_steps_ahead(self):
        runs = self.arm_runs()
        reads = [burst for kind, _, _, burst in self.checks if kind == "arm"]
        self.assertEqual(len(reads), 5)
        for lead, ((first, last), burst) in enumerate(zip(runs, reads)):
            preamble = burst[0][0] - self.ck
            grid = dqs_path.grid_ps(first + lead)
            self.assertAlmostEqual(preamble - grid, self.ck / 4, places=6)
            # the arm falls on the last grid edge before the fourth falling DQS edge
            fourth_fall = [time for time, rising in burst if not rising][3]
            self.assertAlmostEqual(fourth_fall - dqs_path.grid_ps(last + 1), 0.75 * self.ck, places=6)

    def test_gapped_second_arm_moves_a_step_at_a_time(self):
        runs = self.arm_runs()[5:]
        pairs = [burst for kind, _, _, burst in self.checks if kind == "gapped"]
        self.assertEqual(len(pairs), 5)
        for lag, burst in enumerate(pairs):
            first, second = runs[2 * lag], runs[2 * lag + 1]
            last_fall = [time for time, rising in burst[:8] if not rising][3]
            self.assertAlmostEqual(dqs_path.grid_ps(second[0]) - last_fall, (lag + 0.25) * self.ck, places=6)
            self.assertEqual(second[0] - first[1], lag + 2)
            # the second preamble nine CK after the first
            self.assertAlmostEqual(burst[8][0] - burst[0][0], 9 * self.ck, places=6)

    def test_windows_tile_the_run(self):
        for earlier, later in zip(self.checks, self.checks[1:]):
            self.assertEqual(earlier[2], later[1])
        self.assertEqual(self.checks[-1][2], self.stop)

    def test_deck_arms_through_arm_ser(self):
        with tempfile.TemporaryDirectory() as folder:
            deck, _ = dqs_path.gate_deck(deck_session(folder))
        self.assertIn(f"\n{arm_path.INSTANCE.format(vdd='vdd', vss='0')}\n", deck)
        self.assertIn("\nxdiv ck_i wclk rst_n ck2 ck2_b ck4 ck4_b vdd 0 clkdiv\n", deck)
        self.assertIn("\nxgate dqs_in arm ring_en vdd gated vdd vss dqs_gate\n", deck)
        self.assertNotIn("varm", deck)
        words = arm_path.words_from_steps(self.high, 60)
        # the first read's arm, steps 12 to 15, is bits 1 to 3 of word 2 and bit 0 of word 3
        self.assertEqual(words[:4], [0, 0, 0b1110, 0b0001])


if __name__ == "__main__":
    unittest.main()
