import re
import tomllib
import unittest
from pathlib import Path

import numpy

from kabdq.measure.eye import eye_opening

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ("eye_weak_one_first", "eye_weak_zero_first")
PS = 1e-12


def load(name):
    return tomllib.loads((CASES / f"{name}.toml").read_text())


def arguments(case, **changes):
    values = {key: case[key] for key in ("time", "volts", "bits", "t_first", "ui", "threshold")}
    values.update(changes)
    return values


class EyeKnownAnswerTest(unittest.TestCase):

    def test_height_width_and_phase(self):
        for name in NAMES:
            case = load(name)
            expect = case["expect"]
            with self.subTest(case=name):
                eye = eye_opening(**arguments(case))
                self.assertAlmostEqual(eye["height"], expect["height"], delta=1e-9)
                self.assertAlmostEqual(eye["width"], expect["width"], delta=0.05e-12)
                self.assertAlmostEqual(eye["phase"], expect["phase"], delta=1e-12)
                self.assertAlmostEqual(eye["left"], expect["left"], delta=0.05e-12)
                self.assertAlmostEqual(eye["right"], expect["right"], delta=0.05e-12)
                self.assertEqual(eye["bits"], 16)

    def test_phase_is_the_middle_of_a_lopsided_eye(self):
        # The full opening lies from 600 ps to the UI's end, so the phase of the tallest point
        # would read 125 ps late.
        case = load("eye_late_top")
        expect = case["expect"]
        for moved in (0.0, 150 * PS, -200 * PS):
            with self.subTest(moved=moved):
                eye = eye_opening(**arguments(case, t_first=case["t_first"] + moved))
                self.assertAlmostEqual(eye["height"], expect["height"], delta=1e-9)
                self.assertAlmostEqual(eye["width"], expect["width"], delta=0.05e-12)
                self.assertAlmostEqual(eye["left"], expect["left"] - moved, delta=0.05e-12)
                self.assertAlmostEqual(eye["right"], expect["right"] - moved, delta=0.05e-12)
                self.assertAlmostEqual(eye["phase"], expect["phase"] - moved, delta=0.05e-12)

    def test_inverted_bits_give_a_negative_height(self):
        for name in NAMES:
            case = load(name)
            with self.subTest(case=name):
                eye = eye_opening(**arguments(case, bits=[1 - bit for bit in case["bits"]]))
                self.assertAlmostEqual(eye["height"], 0.55 - 1.2, delta=1e-9)
                self.assertEqual(eye["width"], 0.0)
                self.assertIsNone(eye["left"])
                self.assertIsNone(eye["right"])
                self.assertAlmostEqual(eye["phase"], case["ui"] / 2, delta=1e-12)

    def test_earlier_start_moves_the_phase_later(self):
        for name in NAMES:
            case = load(name)
            expect = case["expect"]
            with self.subTest(case=name):
                eye = eye_opening(**arguments(case, t_first=case["t_first"] - 20e-12))
                self.assertAlmostEqual(eye["phase"], expect["phase"] + 20e-12, delta=1e-12)
                self.assertAlmostEqual(eye["width"], expect["width"], delta=0.05e-12)
                self.assertAlmostEqual(eye["height"], expect["height"], delta=1e-9)

    def test_threshold_outside_the_opening_closes_the_width(self):
        case = load(NAMES[0])
        eye = eye_opening(**arguments(case, threshold=1.1))
        self.assertAlmostEqual(eye["height"], 0.3, delta=1e-9)
        self.assertEqual(eye["width"], 0.0)

    def test_finer_step_agrees(self):
        case = load(NAMES[1])
        coarse = eye_opening(**arguments(case))
        fine = eye_opening(**arguments(case), step=0.25e-12)
        self.assertAlmostEqual(fine["width"], coarse["width"], delta=0.05e-12)
        self.assertAlmostEqual(fine["height"], coarse["height"], delta=1e-9)

    def test_skipped_end_bits(self):
        for name in NAMES:
            case = load(name)
            ui = case["ui"]
            time = numpy.array(case["time"])
            volts = numpy.array(case["volts"])
            start = case["t_first"] + 0.5 * ui
            stop = case["t_first"] + 15.5 * ui
            inside = (time > start) & (time < stop)
            cut_time = numpy.concatenate(([start], time[inside], [stop]))
            cut_volts = numpy.interp(cut_time, time, volts)
            with self.subTest(case=name):
                with self.assertRaises(ValueError):
                    eye_opening(**arguments(case, time=cut_time, volts=cut_volts))
                eye = eye_opening(**arguments(case, time=cut_time, volts=cut_volts), skip_ends=True)
                self.assertEqual(eye["bits"], 14)
                self.assertAlmostEqual(eye["height"], case["expect"]["height"], delta=1e-9)
                self.assertAlmostEqual(eye["width"], case["expect"]["width"], delta=0.05e-12)


class EyeAlignmentTest(unittest.TestCase):

    # The open eye of both cases runs from 30 ps to UI - 60 ps after a bit start, so its middle is
    # 15 ps before the middle of the true window, and a t_first moved by d puts it at -d - 15 ps.

    def offset_in_error(self, case, moved):
        with self.assertRaises(ValueError) as caught:
            eye_opening(**arguments(case, t_first=case["t_first"] + moved))
        message = str(caught.exception)
        self.assertIn("misaligned", message)
        found = re.search(r"centred about ([-+]\d+\.\d+) ps", message)
        self.assertIsNotNone(found, message)
        return float(found.group(1)), message

    def test_late_and_early_reference_give_the_offset(self):
        for name in NAMES:
            case = load(name)
            for moved, offset, crossings in ((600 * PS, -615.0, "from 121.25 to 211.25 ps"),
                                             (-600 * PS, 585.0, "from 540.00 to 630.00 ps"),
                                             (1000 * PS, -1015.0, "from 502.50 to 592.50 ps")):
                with self.subTest(case=name, moved=moved):
                    found, message = self.offset_in_error(case, moved)
                    self.assertAlmostEqual(found, offset, delta=0.5)
                    self.assertIn(crossings, message)

    def test_half_ui_limit(self):
        for name in NAMES:
            case = load(name)
            for moved in (370 * PS, -400 * PS):
                with self.subTest(case=name, moved=moved):
                    eye = eye_opening(**arguments(case, t_first=case["t_first"] + moved))
                    self.assertAlmostEqual(eye["width"], case["expect"]["width"], delta=0.05e-12)
                    self.assertAlmostEqual(eye["phase"], case["expect"]["phase"] - moved, delta=1e-12)
            for moved, offset in ((400 * PS, -415.0), (-420 * PS, 405.0)):
                with self.subTest(case=name, moved=moved):
                    self.assertAlmostEqual(self.offset_in_error(case, moved)[0], offset, delta=0.5)

    def test_one_instant_eye_says_so(self):
        case = load("eye_one_instant")
        for moved in (0.0, -50 * PS, 250 * PS):
            with self.subTest(moved=moved), self.assertRaises(ValueError) as caught:
                eye_opening(**arguments(case, t_first=case["t_first"] + moved))
            message = str(caught.exception)
            self.assertIn("zero width", message)
            self.assertIn("one instant", message)
            phase = (case["expect"]["crossing_ps"] - moved / PS) % (case["ui"] / PS)
            self.assertIn(f"{phase:.2f} ps into the bit windows", message)


class DifferentialEyeTest(unittest.TestCase):

    # The plus gate carries the weak-one case and the minus gate its mirror about 0.8 V, both with
    # a common-mode swing of 0.15 V that must cancel, so the eye is twice the single-ended one.

    def setUp(self):
        self.case = load(NAMES[0])
        time = numpy.array(self.case["time"])
        volts = numpy.array(self.case["volts"])
        common = 0.15 * numpy.sin(2 * numpy.pi * time / 3.3e-9)
        self.positive = volts + common
        self.negative = 1.6 - volts + common

    def differential(self, positive, negative):
        case = self.case
        return eye_opening(case["time"], numpy.asarray(positive) - numpy.asarray(negative), case["bits"],
                           case["t_first"], case["ui"], 0.0)

    def test_gate_eye(self):
        expect = self.case["expect"]
        eye = self.differential(self.positive, self.negative)
        self.assertAlmostEqual(eye["height"], 2 * expect["height"], delta=1e-9)
        self.assertAlmostEqual(eye["width"], expect["width"], delta=0.05e-12)
        self.assertAlmostEqual(eye["phase"], expect["phase"], delta=1e-12)

    def test_swapped_gates_close_the_eye(self):
        eye = self.differential(self.negative, self.positive)
        self.assertAlmostEqual(eye["height"], 2 * (0.55 - 1.2), delta=1e-9)
        self.assertEqual(eye["width"], 0.0)


class EyeInputTest(unittest.TestCase):

    def setUp(self):
        self.case = load(NAMES[0])

    def test_start_off_the_transitions_gives_the_same_eye(self):
        expect = self.case["expect"]
        for offset in (-350e-12, -200e-12, 200e-12, 290e-12):
            with self.subTest(offset=offset):
                eye = eye_opening(**arguments(self.case, t_first=self.case["t_first"] + offset))
                self.assertAlmostEqual(eye["height"], expect["height"], delta=1e-9)
                self.assertAlmostEqual(eye["width"], expect["width"], delta=0.05e-12)
                self.assertAlmostEqual(eye["phase"], expect["phase"] - offset, delta=1e-12)

    def test_bits_outside_the_waveform_fail(self):
        with self.assertRaises(ValueError):
            eye_opening(**arguments(self.case, t_first=-1e-9))
        with self.assertRaises(ValueError):
            eye_opening(**arguments(self.case, bits=self.case["bits"] * 2))

    def test_garbled_waveform_fails(self):
        time = list(self.case["time"])
        volts = list(self.case["volts"])
        backwards = time[:]
        backwards[5], backwards[6] = backwards[6], backwards[5]
        not_finite = volts[:]
        not_finite[4] = float("nan")
        for changes in ({"volts": volts[:-1]}, {"volts": not_finite}, {"time": backwards},
                        {"volts": None}, {"time": []}, {"volts": ["1.2"] * len(volts)},
                        {"volts": [volts, volts]}):
            with self.subTest(changes=list(changes)), self.assertRaises(ValueError):
                eye_opening(**arguments(self.case, **changes))

    def test_garbled_bits_fail(self):
        bits = list(self.case["bits"])
        for bad in ([2] + bits[1:], [1] * 16, [0] * 16, [], None, [0.5] + bits[1:]):
            with self.subTest(bits=bad), self.assertRaises(ValueError):
                eye_opening(**arguments(self.case, bits=bad))

    def test_bad_settings_fail(self):
        for changes in ({"ui": 0.0}, {"ui": -781.25e-12}, {"ui": None}, {"ui": 781.25},
                        {"threshold": float("nan")}, {"t_first": float("inf")}, {"threshold": "0.8"}):
            with self.subTest(changes=changes), self.assertRaises(ValueError):
                eye_opening(**arguments(self.case, **changes))
        for step in (2e-12, 0.0, -1e-12):
            with self.subTest(step=step), self.assertRaises(ValueError):
                eye_opening(**arguments(self.case), step=step)
        with self.assertRaises(ValueError):
            eye_opening(**arguments(self.case, bits=[0, 1]), skip_ends=True)


if __name__ == "__main__":
    unittest.main()
