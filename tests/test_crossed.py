import tempfile
import unittest
from pathlib import Path

from kabdq.crossed import (BENCHES, LIMIT_FILES, blob_hash, judge, judged_rows, load_rows,
                           operating_point_failures, powered_up_deck)
from kabdq.spice import ROOT

CASES = ROOT / "tests" / "cases"


class JudgeTest(unittest.TestCase):

    def test_window(self):
        row = {"min": 30.6, "max": 37.4}
        self.assertTrue(judge(34.3, row))
        self.assertTrue(judge(30.6, row))
        self.assertFalse(judge(30.5, row))
        self.assertFalse(judge(37.5, row))

    def test_one_sided_rows(self):
        self.assertTrue(judge(6.5, {"min": 6.0}))
        self.assertFalse(judge(3.0, {"min": 6.0}))
        self.assertTrue(judge(0, {"max": 0}))
        self.assertFalse(judge(1, {"max": 0}))
        # a factor of 2 either way is caught
        self.assertFalse(judge(2 * 18.6, {"max": 30.0}))
        self.assertFalse(judge(6.75 / 2, {"min": 6.0}))

    def test_sign_matters(self):
        row = {"min": -10.0, "max": 10.0}
        self.assertTrue(judge(-9.0, row))
        self.assertFalse(judge(-11.0, row))
        self.assertFalse(judge(11.0, row))

    def test_garbled_value_never_passes(self):
        for value in (None, float("nan"), float("inf"), "0", True, [0]):
            with self.subTest(value=value):
                self.assertFalse(judge(value, {"max": 1e9}))


class RowsTest(unittest.TestCase):

    def setUp(self):
        self.rows = load_rows([CASES / "crossed_limits.toml"])

    def test_rows_by_figure_without_samples(self):
        self.assertEqual(sorted(self.rows), ["deser_margin_ns", "dqs_step_ps", "drv_pu_ohm"])
        self.assertEqual(len(self.rows["drv_pu_ohm"]), 2)

    def test_binding_stretch_and_corner_rows(self):
        figures = {"drv_pu_ohm": 36.0, "dqs_step_ps": 31.0, "deser_margin_ns": 5.9}
        lines = judged_rows(figures, None, ("drv_pu_ohm", "dqs_step_ps", "deser_margin_ns"), self.rows)
        status = {name: (state, counts) for name, _, _, _, state, counts in lines}
        self.assertEqual(status["drv_pu_ohm"], ("pass", False))
        self.assertEqual(status["drv_pu_5pct"], ("outside (stretch)", False))
        self.assertEqual(status["dqs_step_ps"], ("outside (binds at ss)", False))
        self.assertEqual(status["deser_margin_ns"], ("FAIL", True))

    def test_rule_code_figure_is_judged_on_its_stem_row(self):
        lines = judged_rows({"drv_pu_ohm_rule": 40.0}, None, ("drv_pu_ohm_rule",), self.rows)
        status = {name: (state, counts) for name, _, _, _, state, counts in lines}
        self.assertEqual(status["drv_pu_ohm"], ("outside (rule codes)", False))

    def test_missing_figure_fails(self):
        lines = judged_rows({"drv_pu_ohm": 34.0}, None, ("drv_pu_ohm", "deser_margin_ns"), self.rows)
        missing = [line for line in lines if line[0] == "deser_margin_ns"]
        self.assertEqual([(line[4], line[5]) for line in missing], [("missing", True)])

    def test_bench_error_fails_every_row(self):
        lines = judged_rows({}, "ngspice exited with 1", ("drv_pu_ohm", "deser_margin_ns"), self.rows)
        self.assertEqual(len(lines), 3)
        self.assertTrue(all(line[4] == "error" and line[5] for line in lines))

    def test_figure_with_no_row_is_refused(self):
        with self.assertRaises(ValueError):
            judged_rows({"ser_dcd_ps": 3.0}, None, ("ser_dcd_ps",), self.rows)

    def test_garbled_limit_files_fail(self):
        for name in ("crossed_garbled_limits.toml", "crossed_no_prefix_limits.toml"):
            with self.subTest(name=name), self.assertRaises(ValueError):
                load_rows([CASES / name])
        with self.assertRaises(FileNotFoundError):
            load_rows([CASES / "no_such_limits.toml"])

    def test_every_judged_figure_has_a_locked_row(self):
        rows = load_rows(LIMIT_FILES)
        for bench in BENCHES:
            for figure in bench.judged:
                with self.subTest(bench=bench.name, figure=figure):
                    self.assertTrue(judged_rows({figure: 0.0}, None, (figure,), rows))


class PoweredUpTest(unittest.TestCase):

    def test_supply_ramps_and_transients_skip_the_operating_point(self):
        deck = ("* deck\nvdd vdd 0 {vdd}\nvddq vddq 0 {vdd}\n.control\ntran 100p 144n 0 100p\n"
                "tran 5p 10n 0 50p uic\n.endc\n.tran 5p 4.5e-08 0 50p\n.end\n")
        text = powered_up_deck(deck)
        self.assertIn("vdd vdd 0 pwl(0 0 1n {vdd})\n", text)
        self.assertIn("vddq vddq 0 {vdd}\n", text)
        self.assertIn("tran 100p 144n 0 100p uic\n", text)
        self.assertIn("tran 5p 10n 0 50p uic\n", text)
        self.assertNotIn("uic uic", text)
        self.assertIn(".tran 5p 4.5e-08 0 50p uic\n", text)

    def test_failed_decks_are_found_by_their_logs(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "deser.log").write_text(
                "Error: The operating point could not be simulated successfully.\n")
            Path(folder, "slicer_trim.log").write_text("RESULT offset_0 1.5\n")
            Path(folder, "deser.sp").write_text("operating point could not be simulated\n")
            self.assertEqual(operating_point_failures(folder), {"deser"})
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(operating_point_failures(folder), set())

    def test_deck_without_transient_is_left_alone(self):
        deck = "* deck\nvdd vdd 0 1.2\n.control\nop\n.endc\n.end\n"
        self.assertEqual(powered_up_deck(deck), deck)


class VersionTest(unittest.TestCase):

    def test_blob_hash_matches_git(self):
        self.assertEqual(blob_hash(b""), "e69de29bb2d1d6434b8b29ae775ad8c2e48c5391")
        self.assertEqual(blob_hash(b"hello\n"), "ce013625030ba8dba906f756967f9e9ca394464a")


if __name__ == "__main__":
    unittest.main()
