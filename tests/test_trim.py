import random
import tempfile
import unittest
from pathlib import Path

from kabdq import model, trim
from kabdq.spice import Corner, SimulationError

CASES = Path(__file__).resolve().parent / "cases"
SWEEP = CASES / "trim_sweep_tt.txt"
RECORDED = CASES / "offset_step_tt.txt"
TT = Corner(name="tt", process="tt", vdd=1.2, temp=25.0)
SWEEP_NAMES = [f"slicer_trim_offset_{code:02d}_mv" for code in range(trim.TRIM_CODES)]


def sweep_figures():
    return model.parse_figures(SWEEP.read_text(), SWEEP_NAMES)


def fake_binary(folder, text):
    path = Path(folder) / "build" / "lane_train" / "lane_train"
    path.parent.mkdir(parents=True)
    output = Path(folder) / "output.txt"
    output.write_text(text)
    path.write_text(f"#!/bin/sh\ncat '{output}'\n")
    path.chmod(0o755)
    return Path(folder) / "build"


def replaced(text, name, value):
    lines = [f"{name} = {value}" if line.startswith(f"{name} = ") else line for line in text.splitlines()]
    return "\n".join(lines) + "\n"


class OffsetStepFiguresTest(unittest.TestCase):

    def run_text(self, folder, text):
        tables = Path(folder) / "tables.txt"
        model.write_tables(tables, trim.offset_tables(TT, trim.sweep_offsets(sweep_figures())), ["test"])
        return model.run_offset_step(tables, Path(folder) / "run", 25.0, 1200.0, out_dir=fake_binary(folder, text))

    def test_recorded_run_is_read(self):
        with tempfile.TemporaryDirectory() as folder:
            found = self.run_text(folder, RECORDED.read_text())
        self.assertEqual(found["offset_trim_converged"], 1)
        self.assertEqual((found["trim_rise_code"], found["trim_fall_code"]), (15, 15))
        self.assertEqual((found["trim_started_count"], found["trim_converged_count"], found["trim_timeout_count"]),
                         (1, 1, 0))
        self.assertIsInstance(found["offset_step_words"], int)

    def test_step_that_did_not_converge_reads_zero(self):
        text = RECORDED.read_text()
        timed_out = replaced(replaced(replaced(text, "offset_trim_converged", 0), "trim_converged_count", 0),
                             "trim_timeout_count", 1)
        never_ended = replaced(replaced(replaced(text, "offset_trim_converged", 0), "trim_converged_count", 0),
                               "offset_step_ended", 0)
        for label, case in (("timed out", timed_out), ("never ended", never_ended)):
            with self.subTest(case=label), tempfile.TemporaryDirectory() as folder:
                self.assertEqual(self.run_text(folder, case)["offset_trim_converged"], 0)

    def test_garbled_runs_fail(self):
        text = RECORDED.read_text()
        cases = {
            "converged beside a timeout": replaced(text, "trim_timeout_count", 1),
            "not converged on clean counts": replaced(text, "offset_trim_converged", 0),
            "converged but never started": replaced(text, "trim_started_count", 0),
            "ended without a count": replaced(text, "offset_step_ended", 0),
            "flag of 2": replaced(text, "offset_trim_converged", 2),
            "code past the table": replaced(text, "trim_fall_code", 32),
            "fractional count": replaced(text, "trim_started_count", 1.5),
            "negative count": replaced(text, "trim_timeout_count", -1),
            "unreadable flag": replaced(text, "offset_trim_converged", "l"),
            "model assertion": replaced(text, "model_assert_failures", 1),
            "missing figure": "\n".join(line for line in text.splitlines() if not line.startswith("trim_rise_code")),
            "empty": "",
        }
        for label, case in cases.items():
            with self.subTest(case=label), tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(model.ModelError):
                    self.run_text(folder, case)

    def test_failed_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            out_dir = fake_binary(folder, RECORDED.read_text())
            script = out_dir / "lane_train" / "lane_train"
            script.write_text(script.read_text() + "exit 3\n")
            tables = Path(folder) / "tables.txt"
            model.write_tables(tables, trim.offset_tables(TT, [0.0] * trim.TRIM_CODES), ["test"])
            with self.assertRaises(model.ModelError):
                model.run_offset_step(tables, Path(folder) / "run", 25.0, 1200.0, out_dir=out_dir)
            with self.assertRaises(model.ModelError):
                model.run_offset_step(tables, Path(folder) / "run", 25.0, 1200.0, out_dir=Path(folder) / "none")


class TrimBenchTest(unittest.TestCase):

    def test_offsets_in_code_order(self):
        figures = sweep_figures()
        names = list(figures)
        random.Random(5).shuffle(names)
        offsets = trim.sweep_offsets({name: figures[name] for name in names})
        self.assertEqual(len(offsets), 32)
        self.assertEqual((offsets[0], offsets[15], offsets[31]), (-72.5625, 1.26563, 87.7031))

    def test_missing_code_fails(self):
        figures = sweep_figures()
        del figures["slicer_trim_offset_17_mv"]
        with self.assertRaises(SimulationError):
            trim.sweep_offsets(figures)

    def test_tables_carry_the_sweep_in_every_row(self):
        offsets = trim.sweep_offsets(sweep_figures())
        tables = trim.offset_tables(TT, offsets)
        placeholder = model.placeholder_tables(25.0, 1.2)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "tables.txt"
            model.write_tables(path, tables, ["test"])
            again = model.read_tables(path)
        self.assertEqual(again["trim_offset_mv"], [offsets] * 3)
        self.assertEqual(again["temp_c"], [[-40.0], [25.0], [105.0]])
        self.assertEqual(tables["step_rise_mv"], placeholder["step_rise_mv"])
        with self.assertRaises(ValueError):
            trim.offset_tables(TT, offsets[:31])

    def test_residual(self):
        offsets = trim.sweep_offsets(sweep_figures())
        self.assertEqual(trim.residual(offsets, 14), -3.6875)
        self.assertEqual(trim.residual(offsets, 16), 7.0)
        for code in (-1, 32):
            with self.subTest(code=code), self.assertRaises(ValueError):
                trim.residual(offsets, code)


class CalibrationShiftTest(unittest.TestCase):

    def test_flip_codes(self):
        offsets = trim.sweep_offsets(sweep_figures())
        self.assertEqual(trim.flip_codes(offsets), (14, 15))
        self.assertEqual(trim.flip_codes([-3.0, 0.0, 2.0]), (1, 2))
        self.assertIsNone(trim.flip_codes([-95.0] * 32))
        self.assertIsNone(trim.flip_codes([-value for value in offsets]))

    def test_larger_shift_in_both_orders(self):
        self.assertEqual(trim.calibration_shift([-2.0, 3.0], [-2.5, 3.2]), (-0.5, -0.1))
        self.assertEqual(trim.calibration_shift([-2.0, 3.0], [-1.8, 2.0]), (-1.0, -0.2))
        shift, steps = trim.calibration_shift([-4.0, 1.0], [-4.1, 0.9])
        self.assertAlmostEqual(shift, -0.1)
        self.assertAlmostEqual(steps, -0.02)

    def test_falling_or_missing_codes_fail(self):
        for read, calibration in (([3.0, -2.0], [3.0, -2.0]), ([1.0, 1.0], [1.0, 1.0]), ([1.0], [1.0]),
                                  ([-2.0, 3.0], [1.0])):
            with self.subTest(read=read, calibration=calibration), self.assertRaises(ValueError):
                trim.calibration_shift(read, calibration)


class OffsetStepModelTest(unittest.TestCase):
    """The logic's offset step on the model (needs `python3 -m kabdq.model build`)."""

    def offset_step(self, offsets):
        with tempfile.TemporaryDirectory() as folder:
            tables = Path(folder) / "tables.txt"
            model.write_tables(tables, trim.offset_tables(TT, offsets), ["test"])
            return model.run_offset_step(tables, Path(folder) / "run", 25.0, 1200.0)

    def test_count_keeps_the_code_nearer_zero(self):
        # The sweep crosses zero between codes 14 and 15. Within the decision noise of 0.4 mV the
        # count sees which of the two lies nearer zero, in either order.
        offsets = trim.sweep_offsets(sweep_figures())
        for near, code in ((14, 14), (15, 15)):
            shift = (-0.3 if near == 14 else 0.3) - offsets[near]
            with self.subTest(near=near):
                found = self.offset_step([value + shift for value in offsets])
                self.assertEqual(found["offset_trim_converged"], 1)
                self.assertEqual((found["trim_rise_code"], found["trim_fall_code"]), (code, code))

    def test_search_ends_on_the_flip(self):
        # Both codes of the flip lie over 1 mV from zero, so every read at the lower code is a 1
        # and every read at the upper code a 0, and the tie keeps the upper code. 10 mV moves the
        # crossing by two codes.
        offsets = trim.sweep_offsets(sweep_figures())
        for shift, code in ((0.0, 15), (10.0, 13), (-10.0, 17)):
            with self.subTest(shift=shift):
                found = self.offset_step([value + shift for value in offsets])
                self.assertEqual(found["offset_trim_converged"], 1)
                self.assertEqual((found["trim_rise_code"], found["trim_fall_code"]), (code, code))
                self.assertEqual((found["trim_converged_count"], found["trim_timeout_count"]), (1, 0))

    def test_table_that_cannot_null_the_offset_times_out(self):
        offsets = trim.sweep_offsets(sweep_figures())
        cases = {
            "stuck low": ([-103.0] * 32, 31),
            "stuck high": ([103.0] * 32, 0),
            "sign swapped": ([-value for value in offsets], 31),
        }
        for label, (table, code) in cases.items():
            with self.subTest(case=label):
                found = self.offset_step(table)
                self.assertEqual(found["offset_trim_converged"], 0)
                self.assertEqual((found["trim_converged_count"], found["trim_timeout_count"]), (0, 1))
                self.assertEqual((found["trim_rise_code"], found["trim_fall_code"]), (code, code))


if __name__ == "__main__":
    unittest.main()
