import tempfile
import unittest

from kabdq.blocks import slicer_deser
from tests.decks import deck_session


def results(low=14, kept=14, probes=(-2.0, 5.0), decisions=(1, 0), label="fall_high"):
    return {f"flip_low_{label}": low, f"trim_{label}": kept,
            f"flip_low_decision_{label}": decisions[0], f"flip_high_decision_{label}": decisions[1],
            f"probe_low_{label}": probes[0], f"probe_high_{label}": probes[1]}


class TrimmedCodeTest(unittest.TestCase):

    def test_smaller_probe_keeps_its_code_in_both_orders(self):
        self.assertEqual(slicer_deser.trimmed_code(results(), "fall_high"), 14)
        self.assertEqual(slicer_deser.trimmed_code(results(kept=15, probes=(-5.0, 2.0)), "fall_high"), 15)

    def test_tie_keeps_the_high_code(self):
        self.assertEqual(slicer_deser.trimmed_code(results(kept=15, probes=(-3.0, 3.0)), "fall_high"), 15)

    def test_wrong_kept_code_fails(self):
        for kept, probes in ((15, (-2.0, 5.0)), (14, (-5.0, 2.0)), (13, (-2.0, 5.0))):
            with self.subTest(kept=kept, probes=probes), self.assertRaisesRegex(ValueError, "kept"):
                slicer_deser.trimmed_code(results(kept=kept, probes=probes), "fall_high")

    def test_no_flip_fails(self):
        for decisions in ((1, 1), (0, 0), (0, 1)):
            with self.subTest(decisions=decisions), self.assertRaisesRegex(ValueError, "no flip"):
                slicer_deser.trimmed_code(results(decisions=decisions), "fall_high")

    def test_probe_at_the_window_edge_fails(self):
        edge = 1e6 * slicer_deser.PROBE_WINDOW
        for probes in ((-edge, 1.0), (1.0, edge)):
            with self.subTest(probes=probes), self.assertRaisesRegex(ValueError, "edge"):
                slicer_deser.trimmed_code(results(kept=14 if abs(probes[0]) < abs(probes[1]) else 15,
                                                  probes=probes), "fall_high")

    def test_missing_or_garbled_fails(self):
        garbled = results(probes=(float("nan"), 5.0))
        with self.assertRaises(ValueError):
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
