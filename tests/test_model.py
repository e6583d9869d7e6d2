import math
import subprocess
import tempfile
import unittest
import warnings
from pathlib import Path

import numpy

from kabdq import model
from kabdq.measure.prbs import period

CASES = Path(__file__).resolve().parent / "cases"
TABLES = CASES / "tables_tt.txt"
LANE_TABLES = CASES / "tables_tt_lane.txt"
UI_PS = 781.25


def table_lines():
    return TABLES.read_text().splitlines()


class TableFileTest(unittest.TestCase):

    def test_round_trip(self):
        tables = model.read_tables(TABLES)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "tables.txt"
            model.write_tables(path, tables, ["round trip"])
            again = model.read_tables(path)
        self.assertEqual(list(again), list(tables))
        for name, rows in tables.items():
            for row, other in zip(rows, again[name]):
                numpy.testing.assert_allclose(other, row, rtol=1e-8, err_msg=name)
        self.assertEqual(tables["temp_c"], [[-40.0], [25.0], [105.0]])
        self.assertEqual(len(tables["dqs_delay_ps"][1]), 128)
        self.assertEqual(tables["rpu_ohm"][0][0], model.CODE_OFF_OHM)

    def test_writer_refuses_bad_tables(self):
        tables = model.read_tables(TABLES)
        cases = {
            "missing table": lambda t: t.pop("ring_period_ps"),
            "short row": lambda t: t["vref_share"][1].pop(),
            "not finite": lambda t: t["dqs_pad_ps"][2].__setitem__(0, math.nan),
            "two rows": lambda t: t["temp_c"].pop(),
            "temperatures out of order": lambda t: t["temp_c"].reverse(),
            "unknown table": lambda t: t.__setitem__("rpu_kohm", t["rpu_ohm"]),
        }
        for label, change in cases.items():
            with self.subTest(case=label), tempfile.TemporaryDirectory() as folder:
                copy = {name: [list(row) for row in rows] for name, rows in tables.items()}
                change(copy)
                with self.assertRaises(model.ModelError):
                    model.write_tables(Path(folder) / "tables.txt", copy, [])

    def test_garbled_files_fail(self):
        lines = table_lines()
        first = next(index for index, line in enumerate(lines) if line.startswith("dqs_delay_ps 1 5 "))
        cases = {
            "five fields": lines[:first] + [lines[first] + " 1"] + lines[first + 1:],
            "three fields": lines[:first] + [" ".join(lines[first].split()[:3])] + lines[first + 1:],
            "not a number": lines[:first] + ["dqs_delay_ps 1 5 8O.0"] + lines[first + 1:],
            "entry twice": lines[:first] + [lines[first]] + lines[first:],
            "entry missing": lines[:first] + lines[first + 1:],
            "row out of range": lines[:first] + ["dqs_delay_ps 3 5 80.0"] + lines[first + 1:],
            "unknown table": lines + ["dqs_delay_ns 1 0 0.0"],
            "empty": [],
        }
        for label, text in cases.items():
            with self.subTest(case=label), tempfile.TemporaryDirectory() as folder:
                path = Path(folder) / "tables.txt"
                path.write_text("\n".join(text) + "\n")
                with self.assertRaises(model.ModelError):
                    model.read_tables(path)

    def test_temperature_rows(self):
        self.assertEqual(model.temperature_rows(25.0), [-40.0, 25.0, 105.0])
        self.assertEqual(model.temperature_rows(105.0), [-40.0, 32.5, 105.0])
        self.assertEqual(model.temperature_rows(-40.0), [-40.0, 32.5, 105.0])


class FigureTest(unittest.TestCase):

    def test_figures_are_read(self):
        text = "# comment\nmodel assertion at 5 ps: text\npu = 33\nsample_point_ps = 614.50\n- Verilator: done\n"
        self.assertEqual(model.parse_figures(text, ["pu", "sample_point_ps"]), {"pu": 33.0, "sample_point_ps": 614.5})

    def test_missing_figure_fails(self):
        with self.assertRaises(model.ModelError):
            model.parse_figures("pu = 33\n", ["pu", "pd"])

    def test_unreadable_figure_fails(self):
        for text in ("pu = x33\n", "pu = nan\n"):
            with self.subTest(text=text), self.assertRaises(model.ModelError):
                model.parse_figures(text, ["pu"])

    def test_missing_binary_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(model.ModelError):
                model.run_byte_lane(TABLES, Path(folder) / "run", out_dir=Path(folder) / "none")
            with self.assertRaises(model.ModelError):
                model.run_lane_train(TABLES, Path(folder) / "run", 25.0, 1200.0, out_dir=Path(folder) / "none")

    def fake_binary(self, folder, top, text):
        path = Path(folder) / "build" / top / top
        path.parent.mkdir(parents=True)
        path.write_text("#!/bin/sh\n" + text)
        path.chmod(0o755)
        return Path(folder) / "build"

    def test_failed_run_fails(self):
        figures = "".join(f"echo '{name} = 1'\n" for name in model.LANE_TRAIN_FIGURES)
        for label, text in (("exit code", figures + "exit 3\n"), ("missing figure", figures.replace("echo 'pd = 1'", ""))):
            with self.subTest(case=label), tempfile.TemporaryDirectory() as folder:
                out_dir = self.fake_binary(folder, "lane_train", text)
                with self.assertRaises(model.ModelError):
                    model.run_lane_train(TABLES, Path(folder) / "run", 25.0, 1200.0, out_dir=out_dir)

    def test_run_that_did_not_converge_fails(self):
        figures = "".join(f"echo '{name} = {0 if name == 'training_converged' else 1}'\n"
                          for name in model.LANE_TRAIN_FIGURES)
        with tempfile.TemporaryDirectory() as folder:
            out_dir = self.fake_binary(folder, "lane_train", figures)
            with self.assertRaises(model.ModelError):
                model.run_lane_train(TABLES, Path(folder) / "run", 25.0, 1200.0, out_dir=out_dir)

    def test_complete_run_is_read(self):
        figures = "".join(f"echo '{name} = {0 if name in ('read_errors', 'model_assert_failures') else 1}'\n"
                          for name in model.LANE_TRAIN_FIGURES)
        with tempfile.TemporaryDirectory() as folder:
            out_dir = self.fake_binary(folder, "lane_train", figures)
            result = model.run_lane_train(TABLES, Path(folder) / "run", 25.0, 1200.0, out_dir=out_dir)
        self.assertEqual(result["training_converged"], 1)
        self.assertEqual(result["read_errors"], 0)


class TimingMarginTest(unittest.TestCase):
    FIGURES = {"model_eye_left_ps": 200.0, "model_eye_right_ps": 900.0, "sample_point_ps": 500.0, "drift_ps": 5.0,
               "full_dcc": 8}

    def test_known_answer(self):
        tables = model.read_tables(TABLES)
        # distance 300 ps to the left edge, less 2 x 7.03 x 15 of jitter and 18.6 + 11 + 2.8 + 20 + 5
        expect = (600.0 - 210.9 - 57.4) / UI_PS
        self.assertAlmostEqual(model.timing_margin(self.FIGURES, tables), expect, delta=1e-9)

    def test_trained_dcc_code_leaves_the_residual(self):
        tables = model.read_tables(TABLES)
        # code 9 takes 9 ps off the 11 ps, code 11 overshoots to 16 ps
        for code, residual in ((9, 2.0), (11, 16.0)):
            with self.subTest(code=code):
                expect = (600.0 - 210.9 - (18.6 + residual + 2.8 + 20 + 5)) / UI_PS
                found = model.timing_margin(dict(self.FIGURES, full_dcc=code), tables)
                self.assertAlmostEqual(found, expect, delta=1e-9)

    def test_missing_or_garbled_dcc_code_fails(self):
        tables = model.read_tables(TABLES)
        without = {name: value for name, value in self.FIGURES.items() if name != "full_dcc"}
        with self.assertRaises(KeyError):
            model.timing_margin(without, tables)
        for code in (16, -1, 8.5):
            with self.subTest(code=code), self.assertRaises(ValueError):
                model.timing_margin(dict(self.FIGURES, full_dcc=code), tables)

    def test_nearer_edge_is_taken_from_either_side(self):
        tables = model.read_tables(TABLES)
        late = dict(self.FIGURES, sample_point_ps=700.0)
        early = dict(self.FIGURES, sample_point_ps=400.0)
        self.assertAlmostEqual(model.timing_margin(late, tables), model.timing_margin(early, tables), delta=1e-9)

    def test_swapped_edges_fail(self):
        tables = model.read_tables(TABLES)
        swapped = dict(self.FIGURES, model_eye_left_ps=900.0, model_eye_right_ps=200.0)
        with warnings.catch_warnings(), self.assertRaises(ValueError):
            warnings.simplefilter("ignore")
            model.timing_margin(swapped, tables)


def eye_from_tables(tables, vref_code, trim_code, delay_code, row=1, vdd_mv=1200.0, step=0.5):
    """PRBS7 eye at the slicer gates from the step responses, computed here without the model."""
    dt = tables["step_dt_ps"][row][0]
    rise = numpy.array(tables["step_rise_mv"][row]) * vdd_mv / (1e3 * tables["vddq_v"][row][0])
    fall = numpy.array(tables["step_fall_mv"][row]) * vdd_mv / (1e3 * tables["vddq_v"][row][0])
    high, low = rise[-1], fall[-1]
    window = dt * (rise.size - 1)
    bits = numpy.concatenate([period(), period()])
    threshold = vdd_mv * tables["vref_share"][row][vref_code] + tables["trim_offset_mv"][row][trim_code]
    pad = tables["dqs_pad_ps"][row][0]
    phases = numpy.arange(pad - 0.25 * UI_PS, pad + 2 * UI_PS, step)
    index = numpy.arange(127, 254)
    times = index[:, None] * UI_PS + phases[None, :]
    newest = numpy.minimum(numpy.floor(times / UI_PS).astype(int), 253)
    volts = numpy.where(bits[newest] == 1, high, low).astype(float)
    for bit in range(1, 254):
        if bits[bit] == bits[bit - 1]:
            continue
        age = times - bit * UI_PS
        inside = (age >= 0) & (age < window)
        table, final = (rise, high) if bits[bit] else (fall, low)
        volts += numpy.where(inside, numpy.interp(numpy.clip(age, 0, window), dt * numpy.arange(table.size), table)
                             - final, 0.0)
    ones = volts[bits[index] == 1].min(axis=0)
    zeros = volts[bits[index] == 0].max(axis=0)
    open_phases = phases[(ones > threshold) & (zeros < threshold)]
    strobe = tables["dqs_insertion_ps"][row][0] + tables["dqs_delay_ps"][row][delay_code]
    return {"height": float((ones - zeros).max()), "left": float(open_phases.min() - pad),
            "right": float(open_phases.max() - pad), "strobe": strobe}


class ModelKnownAnswerTest(unittest.TestCase):
    """lane_model alone against answers worked from the table file (needs `python3 -m kabdq.model build`)."""

    @classmethod
    def setUpClass(cls):
        cls.tables = model.read_tables(TABLES)
        cls.folder = tempfile.TemporaryDirectory()
        cls.figures = model.run_model_check(TABLES, Path(cls.folder.name) / "check")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_zq_trips(self):
        rpu = numpy.array(self.tables["rpu_ohm"][1])
        rpd = numpy.array(self.tables["rpd_ohm"][1])
        trip_pu = next(code for code in range(1, 64) if 240.0 / (240.0 + rpu[code]) > 0.5)
        trip_pd = next(code for code in range(1, 64) if rpd[code] / (rpd[code] + rpu[trip_pu]) <= 0.5)
        self.assertEqual(self.figures["zq_trip_pu"], trip_pu)
        self.assertEqual(self.figures["zq_trip_pu_swapped"], trip_pu)
        self.assertEqual(self.figures["zq_trip_pd"], trip_pd)

    def test_zq_decision_shows_on_the_second_edge(self):
        self.assertEqual(self.figures["zq_first_edge_changed"], 0)
        self.assertEqual(self.figures["zq_second_edge_changed"], 1)

    def test_trim_trips(self):
        trim = numpy.array(self.tables["trim_offset_mv"][1])
        trip = int(numpy.flatnonzero(trim >= 0)[0])
        self.assertEqual(self.figures["cal_trip_rise"], trip)
        self.assertEqual(self.figures["cal_trip_fall"], trip)

    def test_ring_divides_by_sixteen(self):
        ring = self.tables["ring_period_ps"]
        # ring_out edges fall on bit clock edges, so eight periods carry up to one UI of error
        for name, expect in (("ring_out_period_0_ps", 16 * ring[1][0]), ("ring_out_period_127_ps", 16 * ring[1][127]),
                             ("ring_out_period_64_hot_ps", 16 * (ring[1][64] + ring[2][64]) / 2)):
            with self.subTest(figure=name):
                self.assertAlmostEqual(self.figures[name], expect, delta=UI_PS / 8 + 1)

    def test_read_gate_and_data(self):
        # the arm may rise up to the strobe's first rising edge, one CK after the preamble's fall
        first_rise = model.DRAM_RL_PS + self.tables["dqs_pad_ps"][1][0] + 2 * UI_PS
        self.assertEqual(self.figures["gate_last_step"], math.ceil(first_rise / (2 * UI_PS)) - 1)
        self.assertEqual(self.figures["read_opened_early_arm"], 1)
        self.assertEqual(self.figures["read_errors_early_arm"], 0)
        self.assertEqual(self.figures["read_overrun_early_arm"], 0)
        self.assertEqual(self.figures["read_opened_late_arm"], 0)
        self.assertEqual(self.figures["read_late_late_arm"], 1)
        self.assertEqual(self.figures["read_overrun_late_fall"], 1)
        self.assertGreater(self.figures["read_errors_early_fall"], 0)
        self.assertEqual(self.figures["model_assert_failures"], 0)

    def test_eye_against_the_tables(self):
        expect = eye_from_tables(self.tables, vref_code=30, trim_code=16, delay_code=20)
        self.assertAlmostEqual(self.figures["model_eye_mv"], expect["height"], delta=1.0)
        self.assertAlmostEqual(self.figures["model_eye_left_ps"], expect["left"], delta=3.0)
        self.assertAlmostEqual(self.figures["model_eye_right_ps"], expect["right"], delta=3.0)
        # clk_r samples at the strobe and clk_f the distortion later at DCC code 8, and the
        # figure is the slicer nearer an edge of the eye
        lag = self.tables["rx_dcd_ps"][1][0] + self.tables["dcc_ps"][1][8]
        samples = (expect["strobe"], expect["strobe"] + lag)
        worse = min(samples, key=lambda sample: min(sample - expect["left"], expect["right"] - sample))
        self.assertAlmostEqual(self.figures["sample_point_ps"], worse, delta=0.01)
        self.assertEqual(self.figures["sample_k"], 0)


class ModelRefusesTablesTest(unittest.TestCase):
    """The model stops at time 0 on a table file it cannot use (needs `python3 -m kabdq.model build`)."""

    def run_check(self, folder, text):
        path = Path(folder) / "tables.txt"
        if text is not None:
            path.write_text(text)
        executable = model.binary("model_check")
        if not executable.is_file():
            self.fail(f"no binary {executable}; run python3 -m kabdq.model build")
        return subprocess.run([str(executable.resolve()), f"+tables={path}"], capture_output=True, text=True,
                              cwd=folder, timeout=60)

    def test_garbled_tables_stop_the_model(self):
        lines = table_lines()
        first = next(index for index, line in enumerate(lines) if line.startswith("ring_period_ps 2 7 "))
        cases = {
            "missing file": None,
            "five fields": lines[:first] + [lines[first] + " 1"] + lines[first + 1:],
            "not a number": lines[:first] + ["ring_period_ps 2 7 4l0.0"] + lines[first + 1:],
            "entry missing": lines[:first] + lines[first + 1:],
            "unknown table": lines + ["ring_period_ns 1 0 0.0"],
        }
        for label, text in cases.items():
            with self.subTest(case=label), tempfile.TemporaryDirectory() as folder:
                result = self.run_check(folder, None if text is None else "\n".join(text) + "\n")
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("lane_model", result.stdout + result.stderr)
                self.assertNotIn("zq_trip_pu =", result.stdout)


if __name__ == "__main__":
    unittest.main()


class LaneTrainTest(unittest.TestCase):
    """The logic trained on the model at tt (needs `python3 -m kabdq.model build`)."""

    def test_training_lands_inside_the_eye(self):
        tables = model.read_tables(TABLES)
        with tempfile.TemporaryDirectory() as folder:
            figures = model.run_lane_train(TABLES, Path(folder) / "run", 25.0, 1200.0)
        rpu = numpy.array(tables["rpu_ohm"][1])
        trip_pu = next(code for code in range(1, 64) if 240.0 / (240.0 + rpu[code]) > 0.5)
        self.assertLessEqual(abs(figures["pu"] - trip_pu), 1)
        self.assertEqual((figures["tag_bin"], figures["tag_temperature_band"], figures["tag_supply_band"]), (0, 2, 1))
        self.assertLess(figures["model_eye_left_ps"], figures["sample_point_ps"])
        self.assertLess(figures["sample_point_ps"], figures["model_eye_right_ps"])
        self.assertGreater(figures["model_eye_mv"], 100.0)

    def test_dcc_evens_the_strobe(self):
        # clk_f less clk_r less one UI at the trained code within one DCC step of zero, on tables
        # whose distortion lies between codes and on tables that need the far end of the range
        for name, distortion in (("tables_tt.txt", None), ("tables_tt_lane.txt", None), ("tables_tt.txt", 50.0)):
            self.check_dcc(name, distortion)

    # Listed miss (signoff/pending, gate_step_code0_reads): the gate step judges its reads at
    # delay code 0 and the start Vref, where on these tables a fall clock 40 ps early already errs,
    # so the gate times out before the DCC step can run.
    @unittest.expectedFailure
    def test_dcc_far_end_with_an_early_fall_clock(self):
        self.check_dcc("tables_tt.txt", -40.0)

    def check_dcc(self, name, distortion):
        tables = model.read_tables(CASES / name)
        with self.subTest(tables=name, distortion=distortion), tempfile.TemporaryDirectory() as folder:
            path = CASES / name
            if distortion is not None:
                tables["rx_dcd_ps"] = [[distortion]] * 3
                path = Path(folder) / "tables.txt"
                model.write_tables(path, tables, ["rx_dcd_ps changed for this test"])
            figures = model.run_lane_train(path, Path(folder) / "run", 25.0, 1200.0)
            steps = numpy.abs(numpy.diff(tables["dcc_ps"][1]))
            residual = tables["rx_dcd_ps"][1][0] + tables["dcc_ps"][1][figures["dqs_dcc"]]
            self.assertLessEqual(abs(residual), steps.max() + 0.01)

    def test_distortion_beyond_the_dcc_range_keeps_the_end_code_and_times_out(self):
        # 9 ps a code reaches -63 ps at code 15, short of 80 ps
        tables = model.read_tables(TABLES)
        tables["rx_dcd_ps"] = [[80.0]] * 3
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "tables.txt"
            model.write_tables(path, tables, ["rx_dcd_ps beyond the DCC range for this test"])
            arguments = [f"+tables={path}", "+temp_c=25.0", "+vdd_mv=1200.0", "+no_mismatch"]
            figures = model._run("lane_train", arguments, Path(folder) / "run", model.LANE_TRAIN_FIGURES)
            with self.assertRaises(model.ModelError):
                model.run_lane_train(path, Path(folder) / "again", 25.0, 1200.0)
        self.assertEqual(figures["dqs_dcc"], 15)
        self.assertEqual(figures["training_converged"], 0)

    def test_measured_tables_train_on_eye_centre(self):
        # One burst passed in the crossing on these tables, and the eye search once took it for the next eye.
        with tempfile.TemporaryDirectory() as folder:
            for bin_index in (0, 1):
                with self.subTest(bin=bin_index):
                    figures = model.run_lane_train(LANE_TABLES, Path(folder) / f"bin{bin_index}", 25.0, 1200.0,
                                                   arguments=[f"+bin={bin_index}"])
                    left, right = figures["model_eye_left_ps"], figures["model_eye_right_ps"]
                    self.assertEqual(figures["sample_k"], 0)
                    self.assertLess(abs(figures["sample_point_ps"] - (left + right) / 2), 0.1 * (right - left))

    def test_code0_past_the_centre_stays_on_code0(self):
        # bit 0's eye centre lies near 564 ps here, so an insertion of 650 ps puts code 0 past it
        with tempfile.TemporaryDirectory() as folder:
            figures = model.run_lane_train(LANE_TABLES, Path(folder) / "run", 25.0, 1200.0,
                                           arguments=["+dqs_insertion_ps=650"])
        self.assertEqual((figures["dqs_delay"], figures["sample_k"], figures["read_errors"]), (0, 0, 0))
        self.assertLess(figures["model_eye_left_ps"], figures["sample_point_ps"])
        self.assertLess(figures["sample_point_ps"], figures["model_eye_right_ps"])
