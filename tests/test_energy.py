import tomllib
import unittest
from pathlib import Path

from kabdq.measure.energy import energy_per_dq_bit, supply_energy

CASES = Path(__file__).resolve().parent / "cases"


class SupplyEnergyTest(unittest.TestCase):

    def setUp(self):
        cases = tomllib.loads((CASES / "energy_supply.toml").read_text())
        self.pulse = cases["pulse"]
        self.sag = cases["sag"]

    def energy(self, case, start=None, stop=None, current=None):
        time = case["time"]
        return supply_energy(time, case["volts"], case["current"] if current is None else current,
                             time[0] if start is None else start, time[-1] if stop is None else stop)

    def test_whole_pulse(self):
        self.assertAlmostEqual(self.energy(self.pulse), self.pulse["whole"], delta=1e-18)

    def test_window_cut_inside_an_edge(self):
        start, stop = self.pulse["window"]
        self.assertAlmostEqual(self.energy(self.pulse, start, stop), self.pulse["part"], delta=1e-18)

    def test_windows_add_up(self):
        start, stop = self.pulse["window"]
        parts = (self.energy(self.pulse, stop=start) + self.energy(self.pulse, start, stop)
                 + self.energy(self.pulse, start=stop))
        self.assertAlmostEqual(parts, self.pulse["whole"], delta=1e-18)

    def test_sagging_supply(self):
        self.assertAlmostEqual(self.energy(self.sag), self.sag["whole"], delta=1e-18)

    def test_absorbing_source_is_negative(self):
        current = [-value for value in self.pulse["current"]]
        self.assertAlmostEqual(self.energy(self.pulse, current=current), -self.pulse["whole"], delta=1e-18)

    def test_bad_window_fails(self):
        time = self.pulse["time"]
        for start, stop in ((1e-9, 1e-9), (2e-9, 1e-9), (-1e-12, 1e-9), (1e-9, 3.1e-9),
                            (None, 1e-9), (float("nan"), 1e-9)):
            with self.subTest(start=start, stop=stop), self.assertRaises(ValueError):
                supply_energy(time, self.pulse["volts"], self.pulse["current"], start, stop)

    def test_garbled_waveform_fails(self):
        time = list(self.pulse["time"])
        volts = list(self.pulse["volts"])
        current = list(self.pulse["current"])
        backwards = time[:]
        backwards[2], backwards[3] = backwards[3], backwards[2]
        not_finite = current[:]
        not_finite[3] = float("inf")
        for changed in ((time, volts, current[:-1]), (time, volts[1:], current), (backwards, volts, current),
                        (time, volts, not_finite), (time, None, current), (time, volts, []),
                        (time, ["1.2"] * 6, current)):
            with self.subTest(changed=changed), self.assertRaises(ValueError):
                supply_energy(*changed, 0.0, 2e-9)


class EnergyPerBitTest(unittest.TestCase):

    def test_dqs_counts_one_eighth(self):
        self.assertAlmostEqual(energy_per_dq_bit([3e-12, 5e-12], [8e-12, 0.8e-12], 2), 4.55e-12, delta=1e-24)

    def test_swapped_paths_differ(self):
        self.assertAlmostEqual(energy_per_dq_bit([8e-12, 0.8e-12], [3e-12, 5e-12], 2), 4.9e-12, delta=1e-24)

    def test_single_values(self):
        self.assertAlmostEqual(energy_per_dq_bit(8e-12, 8e-12, 1), 9e-12, delta=1e-24)

    def test_bad_input_fails(self):
        for dq, dqs, bits in (([1e-12], [1e-12], 0), ([1e-12], [1e-12], -2), ([1e-12], [1e-12], 1.5),
                              ([1e-12], [1e-12], None), ([1e-12], [1e-12], True), ([], [1e-12], 1),
                              ([1e-12], [], 1), (None, [1e-12], 1), ([1e-12], None, 1),
                              ([float("nan")], [1e-12], 1), (["1e-12"], [1e-12], 1),
                              ([-8e-12], [1e-12], 1), ([0.0], [0.0], 1)):
            with self.subTest(dq=dq, dqs=dqs, bits=bits), self.assertRaises(ValueError):
                energy_per_dq_bit(dq, dqs, bits)


if __name__ == "__main__":
    unittest.main()
