import unittest

from kabdq.measure.levels import rail_excursion, settled_levels, settling_time

NS = 1e-9
TIME = [0.0, 1 * NS, 2 * NS, 3 * NS, 4 * NS]
GLITCH = [0.0, 0.02, -0.05, 0.01, 0.0]
GARBLED = ((TIME, GLITCH[:-1]), (TIME, None), ([0.0, 2 * NS, 1 * NS, 3 * NS, 4 * NS], GLITCH),
           (TIME, [0.0, float("nan"), 0.0, 0.0, 0.0]), ([], []), (TIME, ["0"] * 5))


class RailExcursionTest(unittest.TestCase):

    def test_largest_distance_either_way(self):
        self.assertAlmostEqual(rail_excursion(TIME, GLITCH, 0.0, 0.0, 4 * NS), 0.05, delta=1e-12)
        self.assertAlmostEqual(rail_excursion(TIME, GLITCH, 0.0, 2.5 * NS, 4 * NS), 0.01, delta=1e-12)

    def test_window_holds_its_end_samples(self):
        self.assertAlmostEqual(rail_excursion(TIME, GLITCH, 0.0, 0.5 * NS, 1 * NS), 0.02, delta=1e-12)

    def test_high_rail(self):
        self.assertAlmostEqual(rail_excursion(TIME[:3], [1.2, 1.18, 1.25], 1.2, 0.0, 2 * NS), 0.05, delta=1e-12)

    def test_bad_window_or_waveform_fails(self):
        for start, stop in ((1.2 * NS, 1.8 * NS), (3 * NS, 1 * NS), (None, 1 * NS), (0.0, float("nan"))):
            with self.subTest(start=start, stop=stop), self.assertRaises(ValueError):
                rail_excursion(TIME, GLITCH, 0.0, start, stop)
        for time, volts in GARBLED:
            with self.subTest(time=time, volts=volts), self.assertRaises(ValueError):
                rail_excursion(time, volts, 0.0, 0.0, 4 * NS)


class SettledLevelsTest(unittest.TestCase):

    def test_pod_square_wave(self):
        # 0.55 and 1.2 V in turn every 1 ns, with 10 ps edges
        time = [0.0]
        volts = [0.55]
        for index in range(1, 10):
            level = 1.2 if index % 2 else 0.55
            time += [index * NS, index * NS + 10e-12]
            volts += [volts[-1], level]
        time.append(10 * NS)
        volts.append(volts[-1])
        high, low = settled_levels(time, volts, 0.5 * NS)
        self.assertAlmostEqual(high, 1.2, delta=1e-9)
        self.assertAlmostEqual(low, 0.55, delta=1e-9)

    def test_share_on_a_ramp(self):
        time, ramp = [0.0, 1 * NS], [0.0, 1.0]
        high, low = settled_levels(time, ramp, 0.0)
        self.assertAlmostEqual(high, 0.95, delta=2e-3)
        self.assertAlmostEqual(low, 0.05, delta=2e-3)
        high, low = settled_levels(time, ramp, 0.0, share=20.0)
        self.assertAlmostEqual(high, 0.8, delta=2e-3)
        self.assertAlmostEqual(low, 0.2, delta=2e-3)

    def test_start_counts(self):
        high, low = settled_levels([0.0, 1 * NS, 2 * NS], [0.0, 1.0, 1.0], 1 * NS)
        self.assertAlmostEqual(low, 1.0, delta=1e-12)
        self.assertAlmostEqual(high, 1.0, delta=1e-12)

    def test_bad_settings_fail(self):
        for options in ({"start": 4 * NS}, {"start": -1 * NS}, {"start": None}, {"share": 50.0},
                        {"share": -1.0}, {"step": 0.0}, {"step": 1e-18}):
            arguments = {"start": 0.0}
            arguments.update(options)
            with self.subTest(options=options), self.assertRaises(ValueError):
                settled_levels(TIME, GLITCH, **arguments)
        for time, volts in GARBLED:
            with self.subTest(time=time, volts=volts), self.assertRaises(ValueError):
                settled_levels(time, volts, 0.0)


class SettlingTimeTest(unittest.TestCase):

    TIME = [0.0, 1 * NS, 1.1 * NS, 1.5 * NS, 2 * NS, 3 * NS, 5 * NS]
    STEP = [0.0, 0.0, 0.8, 0.95, 0.99, 1.0, 1.0]

    def settle(self, target=1.0, tolerance=0.02, start=1 * NS, stop=5 * NS):
        return settling_time(self.TIME, self.STEP, target, tolerance, start, stop)

    def test_last_sample_outside_the_band(self):
        self.assertAlmostEqual(self.settle(), 0.5 * NS, delta=1e-15)
        self.assertAlmostEqual(self.settle(tolerance=0.1), 0.1 * NS, delta=1e-15)

    def test_settled_from_the_start(self):
        self.assertEqual(self.settle(start=2 * NS), 0.0)

    def test_not_settled_by_the_end_fails(self):
        with self.assertRaises(ValueError):
            self.settle(stop=1.6 * NS)
        with self.assertRaises(ValueError):
            self.settle(target=0.0)

    def test_bad_input_fails(self):
        for changes in ({"tolerance": 0.0}, {"tolerance": -0.02}, {"target": None}, {"stop": 1 * NS},
                        {"start": 5.5 * NS, "stop": 6 * NS}):
            with self.subTest(changes=changes), self.assertRaises(ValueError):
                self.settle(**changes)
        for time, volts in GARBLED:
            with self.subTest(time=time, volts=volts), self.assertRaises(ValueError):
                settling_time(time, volts, 0.0, 0.02, 0.0, 4 * NS)


if __name__ == "__main__":
    unittest.main()
