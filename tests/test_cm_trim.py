import tempfile
import unittest

from kabdq.blocks import slicer_deser
from tests.decks import deck_session


def results(low=14, kept=14, probe=-2.0, high_nearer=0, decisions=(1, 0), label="fall_high"):
    return {f"flip_low_{label}": low, f"trim_{label}": kept,
            f"flip_low_decision_{label}": decisions[0], f"flip_high_decision_{label}": decisions[1],
            f"probe_low_{label}": probe, f"high_nearer_{label}": high_nearer}


class TrimmedCodeTest(unittest.TestCase):

    def test_high_code_decision_picks_the_code(self):
        self.assertEqual(slicer_deser.trimmed_code(results(), "fall_high"), 14)
        self.assertEqual(slicer_deser.trimmed_code(results(kept=15, high_nearer=1), "fall_high"), 15)

    def test_wrong_kept_code_fails(self):
        for kept, high_nearer in ((15, 0), (14, 1), (13, 0), (16, 1)):
            with self.subTest(kept=kept, high_nearer=high_nearer), self.assertRaisesRegex(ValueError, "kept"):
                slicer_deser.trimmed_code(results(kept=kept, high_nearer=high_nearer), "fall_high")

    def test_no_flip_fails(self):
        for decisions in ((1, 1), (0, 0), (0, 1)):
            with self.subTest(decisions=decisions), self.assertRaisesRegex(ValueError, "no flip"):
                slicer_deser.trimmed_code(results(decisions=decisions), "fall_high")

    def test_probe_at_the_window_edge_fails(self):
        edge = 1e6 * slicer_deser.PROBE_WINDOW
        for probe in (-edge, edge):
            with self.subTest(probe=probe), self.assertRaisesRegex(ValueError, "edge"):
                slicer_deser.trimmed_code(results(probe=probe), "fall_high")

    def test_missing_or_garbled_fails(self):
        for garbled in (results(probe=float("nan")), results(high_nearer=0.5), results(high_nearer=None)):
            with self.subTest(garbled=garbled), self.assertRaises(ValueError):
                slicer_deser.trimmed_code(garbled, "fall_high")
        for low in (31, 14.5, None):
            with self.subTest(low=low), self.assertRaises(ValueError):
                slicer_deser.trimmed_code(results(low=low), "fall_high")
        with self.assertRaises(KeyError):
            slicer_deser.trimmed_code(results(), "rise_high")


class DecisionsDeckTest(unittest.TestCase):

    def deck(self):
        captured = []

        def run(name, deck, expect=()):
            captured.append((deck, expect))
            raise RuntimeError("deck taken")

        with tempfile.TemporaryDirectory() as folder:
            session = deck_session(folder)
            session.run = run
            with self.assertRaises(RuntimeError):
                slicer_deser.decisions(session, 1.2)
        return captured[0]

    def test_every_paired_slicer_is_trimmed_before_the_decisions(self):
        deck, expect = self.deck()
        control = deck.split(".control", 1)[1]
        decisions_run = control.index("tran 5p")
        for label in ("rise_low", "fall_low", "rise_high", "fall_high"):
            with self.subTest(label=label):
                self.assertIn(f"iprobe_{label} x{label}.gate_n x{label}.gate_p 0", deck)
                self.assertLess(control.index(f"alter vt4_{label} dc"), decisions_run)
                self.assertIn(f"trim_{label}", expect)
        self.assertLess(control.index("alter vcal dc = 0"), decisions_run)
        self.assertLess(control.index("alter vtrim_mode dc = 0"), decisions_run)
        self.assertIn("xalone pad_alone vref_alone clk_r t_low t_low t_low t_low t_high t_low", deck)


if __name__ == "__main__":
    unittest.main()
