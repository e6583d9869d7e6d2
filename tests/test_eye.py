import tomllib
import unittest
from pathlib import Path

import numpy

from kabdq.measure.eye import eye_opening

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ("eye_weak_one_first", "eye_weak_zero_first")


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
                self.assertEqual(eye["bits"], 16)

    def test_inverted_bits_give_a_negative_height(self):
        for name in NAMES:
            case = load(name)
            with self.subTest(case=name):
                eye = eye_opening(**arguments(case, bits=[1 - bit for bit in case["bits"]]))
                self.assertAlmostEqual(eye["height"], 0.55 - 1.2, delta=1e-9)
                self.assertEqual(eye["width"], 0.0)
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
