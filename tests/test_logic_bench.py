import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

from kabdq import logic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


class FigureTest(unittest.TestCase):
    def test_whole_number_is_read(self):
        text = "case boot_full: pass\nfailures = 3\nreset_unknowns = 0\n"
        self.assertEqual(logic.parse_figure(text, "failures"), 3)
        self.assertEqual(logic.parse_figure(text, "reset_unknowns"), 0)

    def test_missing_figure_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.parse_figure("case boot_full: pass\n", "failures")

    def test_garbled_figure_fails(self):
        for garbled in ("failures = 3x", "failures = -1", "failures = ", "failures = 2.5",
                        "failures = nan"):
            with self.subTest(garbled=garbled), self.assertRaises(logic.BenchError):
                logic.parse_figure(garbled + "\n", "failures")

    def test_figure_printed_twice_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.parse_figure("failures = 0\nfailures = 1\n", "failures")

    def test_other_name_is_not_taken(self):
        with self.assertRaises(logic.BenchError):
            logic.parse_figure("rule_failures = 0\n", "failures")


class VerdictTest(unittest.TestCase):
    def test_pass_and_fail(self):
        self.assertEqual(logic.parse_verdict("case boot_full: pass\n", "boot_full"), (True, ""))
        passed, reason = logic.parse_verdict("# note\ncase zq_open_pin: FAIL pu code 12\n",
                                             "zq_open_pin")
        self.assertFalse(passed)
        self.assertEqual(reason, "pu code 12")

    def test_missing_or_doubled_verdict_fails(self):
        self.assertFalse(logic.parse_verdict("failures = 0\n", "boot_full")[0])
        self.assertFalse(logic.parse_verdict("case boot_full: pass\ncase boot_full: pass\n",
                                             "boot_full")[0])

    def test_verdict_of_another_case_is_not_taken(self):
        self.assertFalse(logic.parse_verdict("case boot_half: pass\n", "boot_full")[0])

    def test_garbled_verdict_fails(self):
        self.assertFalse(logic.parse_verdict("case boot_full: passed\n", "boot_full")[0])
        self.assertFalse(logic.parse_verdict("case boot_full:\n", "boot_full")[0])


class PlanTest(unittest.TestCase):
    def test_plan_is_read(self):
        self.assertEqual(logic.parse_plan("# eye\nplan = +dqs_insertion_ps=123.4\n"),
                         ["+dqs_insertion_ps=123.4"])

    def test_empty_plan_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.parse_plan("case r2_k0_switch: FAIL nothing to plan\n")


class RunTest(unittest.TestCase):
    """A stand-in binary that prints a given verdict and exits with a given status."""

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        saved = logic.BUILD
        self.addCleanup(setattr, logic, "BUILD", saved)
        logic.BUILD = self.folder / "build"

    def bench(self, text, status=0):
        script = self.folder / "bench"
        script.write_text(f"#!/bin/sh\nprintf '{text}'\nexit {status}\n")
        script.chmod(0o755)
        return script

    def test_pass_with_a_clean_exit(self):
        self.assertEqual(logic.run_case(self.bench("case boot_full: pass\\n"), "boot_full", "t"),
                         (True, ""))

    def test_crash_after_a_pass_fails(self):
        passed, reason = logic.run_case(self.bench("case boot_full: pass\\n", 3), "boot_full", "t")
        self.assertFalse(passed)
        self.assertIn("exit 3", reason)

    def test_silent_run_fails(self):
        self.assertFalse(logic.run_case(self.bench(""), "boot_full", "t")[0])

    def test_planned_case_without_a_plan_fails(self):
        passed, reason = logic.run_case(self.bench("case r2_k0_switch: pass\\n"), "r2_k0_switch", "t")
        self.assertFalse(passed)
        self.assertIn("planned nothing", reason)


class CaseListTest(unittest.TestCase):
    def test_bench_and_runner_list_the_same_cases(self):
        bench = (ROOT / "tests" / "logic" / "logic_tb.sv").read_text()
        dispatch = bench[bench.index("case (case_name)\n      \"boot_full\""):]
        dispatch = dispatch[:dispatch.index("endcase")]
        self.assertEqual(set(re.findall(r'"(\w+)"', dispatch)), set(logic.CASES))

    def test_planned_cases_are_planned_by_the_bench(self):
        bench = (ROOT / "tests" / "logic" / "logic_tb.sv").read_text()
        planner = bench[bench.index("task automatic plan();"):]
        planner = planner[planner.index("case (case_name)"):planner.index("endcase")]
        planned = {name for name, (_, needs_plan) in logic.CASES.items() if needs_plan}
        self.assertEqual(set(re.findall(r'"(\w+)"', planner)), planned)


class BuildTest(unittest.TestCase):
    def test_missing_sources_fail_the_build(self):
        here = os.getcwd()
        with tempfile.TemporaryDirectory() as folder:
            os.chdir(folder)
            try:
                with self.assertRaises(logic.BenchError):
                    logic.build()
                self.assertEqual(logic.main([]), 1)
            finally:
                os.chdir(here)


class ExpectationTest(unittest.TestCase):
    """The bench's own answers on tables whose answers are known by hand."""

    @classmethod
    def setUpClass(cls):
        folder = tempfile.TemporaryDirectory()
        cls.addClassCleanup(folder.cleanup)
        logic_dir = ROOT / "tests" / "logic"
        subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                        "--top-module", "logic_tb_pkg_test", "--Mdir", folder.name, "-o", "known",
                        str(logic_dir / "logic_tb_pkg.sv"), str(logic_dir / "logic_tb_pkg_test.sv")],
                       check=True, capture_output=True)
        proc = subprocess.run([str(Path(folder.name) / "known"),
                               f"+tables={CASES / 'logic_tables_known.txt'}",
                               f"+garbled={CASES / 'logic_tables_garbled.txt'}"],
                              check=True, capture_output=True, text=True)
        cls.figures = dict(re.findall(r"^(\w+) = (\S+)$", proc.stdout, re.MULTILINE))

    def figure(self, name):
        return float(self.figures[name])

    def test_tables_are_read_and_bad_ones_refused(self):
        self.assertEqual(self.figures["read"], "1")
        self.assertEqual(self.figures["read_garbled"], "0")
        self.assertEqual(self.figures["read_missing"], "0")

    def test_zq_trips(self):
        self.assertAlmostEqual(self.figure("pu_trip"), 41.5, delta=0.01)
        self.assertAlmostEqual(self.figure("pd_trip"), 30.25, delta=0.01)

    def test_trim_follows_the_sign_of_the_offset(self):
        self.assertAlmostEqual(self.figure("trim_plus"), 8.0, delta=0.01)
        self.assertAlmostEqual(self.figure("trim_minus"), 23.0, delta=0.01)
        self.assertEqual(self.figure("trim_beyond"), -1.0)

    def test_vref_code(self):
        self.assertAlmostEqual(self.figure("vref_code"), 20.0, delta=0.01)

    def test_strobe_path_and_its_scaling(self):
        self.assertAlmostEqual(self.figure("strobe_first"), 4300.0, delta=0.01)
        self.assertAlmostEqual(self.figure("strobe_last"), 5570.0, delta=0.01)
        self.assertAlmostEqual(self.figure("strobe_last_scaled"), 4835.0, delta=0.01)
        self.assertAlmostEqual(self.figure("strobe_middle_scaled"), 4520.0, delta=0.01)

    def test_latency_rounds_up(self):
        expected = {"latency_2800_full": 2, "latency_2800_half": 1, "latency_3140_full": 3,
                    "latency_9375_full": 6, "latency_9375_half": 3, "latency_9390_half": 4}
        for name, cycles in expected.items():
            with self.subTest(name=name):
                self.assertEqual(int(self.figures[name]), cycles)

    def test_gate_bracket(self):
        # 2.8 ns lies in (1562.5, 3125], a flight on a step's end belongs to the step below
        expected = {"step_2800": 1, "step_3125": 1, "step_3126": 2, "centre_1": 2344, "centre_2": 3906}
        for name, value in expected.items():
            with self.subTest(name=name):
                self.assertEqual(int(self.figures[name]), value)

    def test_eye_edges_from_the_later_crossings(self):
        # ones hold from the rise crossing at 4050 ps, zeros from the fall crossing at 4090 ps,
        # and each bit ends at the next bit's crossing one UI later
        self.assertAlmostEqual(self.figure("full_left"), 4090.0, delta=2.5)
        self.assertAlmostEqual(self.figure("full_right"), 4050.0 + 781.25, delta=2.5)
        self.assertAlmostEqual(self.figure("full_centre"), (4090.0 + 4831.25) / 2, delta=2.5)
        self.assertAlmostEqual(self.figure("full_height"), 600.0, delta=0.5)
        self.assertAlmostEqual(self.figure("full_level"), 800.0, delta=0.5)
        self.assertAlmostEqual(self.figure("half_centre"), (4090.0 + 4050.0 + 1562.5) / 2, delta=2.5)

    def test_level_at_a_sample_time(self):
        # at 4100 ps the rise has ended at 1100 mV and the fall is 60 ps into its 6 mV/ps ramp,
        # 740 mV; at 4200 ps both have settled; at 4060 ps the one stands at 860 mV and the zero at 980 mV
        self.assertEqual(self.figures["full_open_4100"], "1")
        self.assertAlmostEqual(self.figure("full_top_4100"), 1100.0, delta=0.5)
        self.assertAlmostEqual(self.figure("full_bottom_4100"), 740.0, delta=0.5)
        self.assertAlmostEqual(self.figure("full_level_4100"), 920.0, delta=0.5)
        self.assertAlmostEqual(self.figure("full_level_4200"), 800.0, delta=0.5)
        self.assertEqual(self.figures["full_open_4060"], "0")

    def test_band_edges_belong_to_the_band_above(self):
        self.assertEqual(self.figures["bands_temperature"], "001234")
        self.assertEqual(self.figures["bands_supply"], "0112")

    def test_prbs_matches_the_dram_stream(self):
        self.assertEqual(self.figures["prbs_start"], "0000001000001100001010001111")


if __name__ == "__main__":
    unittest.main()
