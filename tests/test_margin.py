import unittest
import warnings

from kabdq.measure.margin import SampleOutsideEye, timing_margin_ui

UI = 781.25

# Every term differs from the others, so a dropped, doubled or swapped term moves the answer.
# Eye 100 to 700 ps with the sample at 380 ps: 2 x 280 - 2 x 7 x 13 - (11 + 23 + 5 + 37 + 2) = 300 ps.
TERMS = {"step_ps": 11.0, "dcd_ps": 23.0, "skew_ps": 5.0, "aperture_ps": 37.0, "drift_ps": 2.0,
         "rj_rms_ps": 13.0, "q": 7.0}
KNOWN = {"sample_ps": 380.0, "eye_left_ps": 100.0, "eye_right_ps": 700.0, "ui_ps": UI, **TERMS}


def margin(**changes):
    with warnings.catch_warnings():
        warnings.simplefilter("error", SampleOutsideEye)
        return timing_margin_ui(**{**KNOWN, **changes})


class TimingMarginTest(unittest.TestCase):

    def test_known_answer(self):
        self.assertAlmostEqual(margin(), 300 / UI, delta=1e-9)

    def test_nearer_edge_on_either_side(self):
        self.assertAlmostEqual(margin(sample_ps=420.0), 300 / UI, delta=1e-9)
        self.assertAlmostEqual(margin(sample_ps=400.0), 340 / UI, delta=1e-9)

    def test_each_term_counts_once(self):
        for name in ("step_ps", "dcd_ps", "skew_ps", "aperture_ps", "drift_ps"):
            with self.subTest(term=name):
                self.assertAlmostEqual(margin(**{name: 0.0}), (300 + TERMS[name]) / UI, delta=1e-9)
                self.assertAlmostEqual(margin(**{name: 2 * TERMS[name]}), (300 - TERMS[name]) / UI, delta=1e-9)
        self.assertAlmostEqual(margin(rj_rms_ps=0.0), 482 / UI, delta=1e-9)
        self.assertAlmostEqual(margin(rj_rms_ps=26.0), 118 / UI, delta=1e-9)
        self.assertAlmostEqual(margin(q=14.0), 118 / UI, delta=1e-9)

    def test_ss_budget(self):
        # An eye of 688 ps centred on the sample point, 2 x 7.03 x 15 = 210.9 ps of jitter (211 when
        # rounded) and 30 + 25 + 10 + 20 + 15 ps of other terms leave 377.1 ps.
        figure = timing_margin_ui(1200.0, 856.0, 1544.0, UI, 30.0, 25.0, 10.0, 20.0, 15.0)
        self.assertAlmostEqual(figure, 377.1 / UI, delta=1e-9)
        self.assertAlmostEqual(figure, 0.482688, delta=1e-6)

    def test_sample_outside_the_eye_is_negative_and_said(self):
        for sample, outside in ((50.0, 50.0), (760.0, 60.0)):
            with self.subTest(sample=sample), self.assertWarns(SampleOutsideEye):
                figure = timing_margin_ui(**{**KNOWN, "sample_ps": sample})
            self.assertAlmostEqual(figure, (-2 * outside - 260) / UI, delta=1e-9)

    def test_bad_input_fails(self):
        for name in KNOWN:
            for value in (None, float("nan"), float("inf"), "1.0", True):
                with self.subTest(name=name, value=value), self.assertRaises(ValueError):
                    margin(**{name: value})
        for name in TERMS:
            with self.subTest(name=name), self.assertRaises(ValueError):
                margin(**{name: -1.0})
        for changes in ({"ui_ps": 0.0}, {"ui_ps": -UI}, {"q": 0.0}, {"eye_right_ps": 100.0},
                        {"eye_left_ps": 700.0, "eye_right_ps": 100.0}, {"ui_ps": 781.25e-12}, {"ui_ps": 1.0},
                        {"eye_left_ps": 0.0, "eye_right_ps": 800.0}):
            with self.subTest(changes=changes), self.assertRaises(ValueError):
                margin(**changes)


if __name__ == "__main__":
    unittest.main()
