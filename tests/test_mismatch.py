import re
import tempfile
import unittest
from pathlib import Path
from types import SimpleNamespace

from kabdq import mismatch
from kabdq.spice import SimulationError, parse_results

CASES = Path(__file__).resolve().parent / "cases"
SPAN_MV = 2 * 48.0 / 2 ** 11


class CannedSession:
    """Answers the sample deck with the RESULT lines of a recorded run, in a scratch folder."""

    def __init__(self, test, text, header_text):
        self.text = text
        folder = tempfile.TemporaryDirectory()
        test.addCleanup(folder.cleanup)
        self.dir = Path(folder.name)
        self.header = self.dir / "header.spice"
        self.header.write_text(header_text)
        self.netlist = self.dir / "cells.spice"
        self.corner = SimpleNamespace(vdd=1.2, temp=25.0)

    def deck_prelude(self, title):
        return f"* {title}\n.include {self.header}\n.include {self.netlist}\n"

    def run(self, name, deck, expect=()):
        return parse_results(name, 0, self.text, expect)


MISMATCH_HEADER = "\n".join([".lib models/cornerMOSlv.lib mos_tt_mismatch",
                             ".lib models/cornerRES.lib res_typ_mismatch",
                             ".lib models/cornerCAP.lib cap_typ_mismatch",
                             ".option seed=7 reltol=1e-4", ".temp 25", ".param vdd=1.2"]) + "\n"


class NearerZeroTest(unittest.TestCase):

    def test_smaller_magnitude_in_both_orders(self):
        self.assertEqual(mismatch.nearer_zero(1.0, -3.0), (1.0, "low"))
        self.assertEqual(mismatch.nearer_zero(-3.0, 1.0), (1.0, "high"))
        self.assertEqual(mismatch.nearer_zero(-2.0, 5.0), (-2.0, "low"))
        self.assertEqual(mismatch.nearer_zero(5.0, -2.0), (-2.0, "high"))

    def test_tie_takes_the_low_code(self):
        self.assertEqual(mismatch.nearer_zero(-2.5, 2.5), (-2.5, "low"))

    def test_garbled_fails(self):
        for low, high in ((float("nan"), 1.0), (None, 1.0), (1.0, "2")):
            with self.subTest(low=low, high=high), self.assertRaises(ValueError):
                mismatch.nearer_zero(low, high)


class KeptCodeTest(unittest.TestCase):

    def test_smaller_calibration_offset_in_both_orders(self):
        self.assertEqual(mismatch.kept_code(-1.0, 3.5), "low")
        self.assertEqual(mismatch.kept_code(-3.5, 1.0), "high")
        self.assertEqual(mismatch.kept_code(-0.2, 0.4), "low")
        self.assertEqual(mismatch.kept_code(-0.4, 0.2), "high")

    def test_tie_keeps_the_high_code(self):
        self.assertEqual(mismatch.kept_code(-2.0, 2.0), "high")

    def test_garbled_fails(self):
        for low, high in ((float("nan"), 1.0), (None, 1.0), (1.0, "2")):
            with self.subTest(low=low, high=high), self.assertRaises(ValueError):
                mismatch.kept_code(low, high)


class BisectionTest(unittest.TestCase):

    def test_inside_the_window(self):
        self.assertEqual(mismatch.bisection_offset(4.33594, SPAN_MV), 4.33594)
        self.assertEqual(mismatch.bisection_offset(-30.0, SPAN_MV), -30.0)

    def test_wrong_span_fails(self):
        for span in (2 * SPAN_MV, SPAN_MV / 2, 0.0, 96.0):
            with self.subTest(span=span), self.assertRaisesRegex(ValueError, "span"):
                mismatch.bisection_offset(1.0, span)

    def test_pinned_at_either_edge_fails(self):
        for offset in (48.0 - SPAN_MV / 2, -48.0 + SPAN_MV / 2):
            with self.subTest(offset=offset), self.assertRaisesRegex(ValueError, "pinned"):
                mismatch.bisection_offset(offset, SPAN_MV)

    def test_garbled_fails(self):
        for offset, span in ((None, SPAN_MV), (float("inf"), SPAN_MV), ("1", SPAN_MV), (1.0, None)):
            with self.subTest(offset=offset, span=span), self.assertRaises(ValueError):
                mismatch.bisection_offset(offset, span)


class TrimFlipTest(unittest.TestCase):

    def test_upper_code_of_the_flip(self):
        self.assertEqual(mismatch.trim_flip(15, 16, 1, 0), 16)
        self.assertEqual(mismatch.trim_flip(15.0, 16.0, 1.0, 0.0), 16)

    def test_rising_decisions_or_no_flip_fail(self):
        for decisions in ((0, 1), (1, 1), (0, 0)):
            with self.subTest(decisions=decisions), self.assertRaises(ValueError):
                mismatch.trim_flip(15, 16, *decisions)

    def test_codes_must_be_adjacent_trim_codes(self):
        for low, high in ((14, 16), (16, 15), (31, 32), (15.5, 16.5), (None, 16)):
            with self.subTest(low=low, high=high), self.assertRaises(ValueError):
                mismatch.trim_flip(low, high, 1, 0)


class SampleTest(unittest.TestCase):

    def setUp(self):
        self.text = (CASES / "mismatch_sample_seed1.txt").read_text()

    def test_recorded_sample(self):
        figures = mismatch.run(CannedSession(self, self.text, MISMATCH_HEADER))
        # the rise slicer keeps its upper code 15, the fall slicer its lower code 14
        self.assertAlmostEqual(figures["offset_rise_mv"], 1.19531)
        self.assertAlmostEqual(figures["offset_fall_mv"], -0.351562)
        self.assertEqual((figures["trim_rise"], figures["trim_fall"]), (15, 14))
        self.assertAlmostEqual(figures["offset_fall_upper_mv"], 4.66406)
        self.assertAlmostEqual(figures["offset_mv"], 1.19531)
        self.assertAlmostEqual(figures["offset_upper_mv"], 4.66406)
        self.assertAlmostEqual(figures["offset_nearer_mv"], 1.19531)
        self.assertAlmostEqual(figures["calibration_rise_shift_mv"], 0.657283 - 1.19531)
        self.assertAlmostEqual(figures["calibration_shift_mv"], 3.7789 - 4.66406)
        self.assertEqual((figures["zq_pu_code"], figures["zq_pd_code"]), (36, 36))
        self.assertEqual(figures["zq_decisions"], 21)
        self.assertAlmostEqual(figures["drv_pu_ohm"], 0.6 / 0.0175636, places=3)
        self.assertAlmostEqual(figures["drv_pd_ohm"], 0.6 / 0.0175281, places=3)
        self.assertAlmostEqual(figures["odt_ohm"], 0.6 / 0.015025, places=3)

    def test_calibration_offsets_choose_the_code(self):
        # swapping the fall slicer's calibration offsets in magnitude moves it to the upper code
        text = self.text.replace("calibration_low_fall -1.17273", "calibration_low_fall -3.7789")
        text = text.replace("calibration_high_fall 3.7789", "calibration_high_fall 1.17273")
        figures = mismatch.run(CannedSession(self, text, MISMATCH_HEADER))
        self.assertEqual(figures["trim_fall"], 15)
        self.assertAlmostEqual(figures["offset_mv"], 4.66406)

    def test_pinned_probe_fails(self):
        text = re.sub(r"^RESULT probe_low_rise .*$", "RESULT probe_low_rise 59.99", self.text, flags=re.M)
        with self.assertRaisesRegex(SimulationError, "pinned"):
            mismatch.run(CannedSession(self, text, MISMATCH_HEADER))

    def test_worst_slicer_by_magnitude_in_both_orders(self):
        for rise, fall, worst in (("-6.5", "2.0", 6.5), ("2.0", "-6.5", 6.5)):
            text = re.sub(r"^RESULT residual_high_rise .*$", f"RESULT residual_high_rise {rise}",
                          self.text, flags=re.M)
            text = re.sub(r"^RESULT residual_low_fall .*$", f"RESULT residual_low_fall {fall}",
                          text, flags=re.M)
            with self.subTest(rise=rise, fall=fall):
                figures = mismatch.run(CannedSession(self, text, MISMATCH_HEADER))
                self.assertAlmostEqual(figures["offset_mv"], worst)

    def test_chopped_code_must_match_the_deck(self):
        text = self.text.replace("RESULT pu_code 36", "RESULT pu_code 37")
        with self.assertRaisesRegex(SimulationError, "chopped"):
            mismatch.run(CannedSession(self, text, MISMATCH_HEADER))

    def test_missing_or_garbled_result_fails(self):
        for text in (self.text.replace("RESULT pin_odt", "RESULT pin_odd"),
                     self.text.replace("residual_high_fall 4.66406", "residual_high_fall nine"),
                     self.text.replace("span_low_rise 0.046875", "span_low_rise 0.09375"),
                     self.text.replace("RESULT calibration_high_rise", "RESULT calibration_hi_rise")):
            with self.subTest(), self.assertRaises(SimulationError):
                mismatch.run(CannedSession(self, text, MISMATCH_HEADER))

    def test_pull_up_current_sign_fails(self):
        text = self.text.replace("RESULT pin_up 0.0175636", "RESULT pin_up -0.0175636")
        with self.assertRaises(SimulationError):
            mismatch.run(CannedSession(self, text, MISMATCH_HEADER))

    def test_header_without_mismatch_fails(self):
        header = MISMATCH_HEADER.replace("mos_tt_mismatch", "mos_tt")
        with self.assertRaisesRegex(SimulationError, "mos_tt_mismatch"):
            mismatch.run(CannedSession(self, self.text, header))


class ContinuedHeaderTest(unittest.TestCase):

    def test_seed_removed_and_options_kept(self):
        session = CannedSession(self, "", MISMATCH_HEADER)
        text = mismatch.continued_header(session).read_text()
        self.assertNotIn("seed", text)
        self.assertIn(".option reltol=1e-4", text)
        self.assertIn("mos_tt_mismatch", text)

    def test_seed_alone_drops_the_line(self):
        session = CannedSession(self, "", ".option seed=12\n.temp 25\n")
        self.assertEqual(mismatch.continued_header(session).read_text(), ".temp 25\n")


if __name__ == "__main__":
    unittest.main()
