import tempfile
import unittest

import numpy

from kabdq.blocks import dqs_path, trim_path
from kabdq.interface import WORD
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


if __name__ == "__main__":
    unittest.main()
