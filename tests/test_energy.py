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

    def test_named_supplies_match_the_lists(self):
        dq = {"vdd_dq": 3e-12, "vddq_dq": 5e-12}
        dqs = {"vdd_dqs": 8e-12, "vddq_dqs": 0.8e-12}
        self.assertAlmostEqual(energy_per_dq_bit(dq, dqs, 2), 4.55e-12, delta=1e-24)

    def test_flipped_supply_fails_while_the_total_stays_positive(self):
        dq = {"vdd_dq": 0.4e-12, "vddq_dq": -3.4e-12, "vterm_dq": 5e-12}
        dqs = {"vdd_dqs": 0.2e-12, "vddq_dqs": 1.1e-12, "vterm_dqs": 2.3e-12}
        flipped_dqs = {"vdd_dqs": 0.2e-12, "vddq_dqs": -1.1e-12, "vterm_dqs": 2.3e-12}
        unflipped = {"vdd_dq": 0.4e-12, "vddq_dq": 3.4e-12, "vterm_dq": 5e-12}
        for first, second, culprit in ((dq, dqs, "vddq_dq"), (unflipped, flipped_dqs, "vddq_dqs"),
                                       (list(dq.values()), list(dqs.values()), "dq_joules[1]"),
                                       (list(unflipped.values()), list(flipped_dqs.values()), "dqs_joules[1]")):
            with self.subTest(culprit=culprit), self.assertRaises(ValueError) as caught:
                energy_per_dq_bit(first, second, 2)
            self.assertTrue(str(caught.exception).startswith(f"{culprit} delivered"), caught.exception)
        with self.assertRaises(ValueError):
            energy_per_dq_bit(dq, dqs, 2, absorbing=["vterm_dq"])

    def test_absorbing_supply_may_go_negative(self):
        dq = {"vdd_dq": 3e-12, "vddq_dq": 5e-12, "vterm_dq": -0.5e-12}
        dqs = {"vdd_dqs": 8e-12, "vterm_dqs": 0.8e-12}
        self.assertAlmostEqual(energy_per_dq_bit(dq, dqs, 2, absorbing=("vterm_dq",)), 4.3e-12, delta=1e-24)
        dqs = {"vdd_dqs": 8e-12, "vterm_dqs": -0.8e-12}
        self.assertAlmostEqual(energy_per_dq_bit(dq, dqs, 2, absorbing=["vterm_dqs", "vterm_dq"]), 4.2e-12,
                               delta=1e-24)

    def test_absorbing_total_at_zero_still_fails(self):
        with self.assertRaises(ValueError):
            energy_per_dq_bit({"vdd_dq": 1e-12, "vterm_dq": -1e-12}, {"vdd_dqs": 0.0}, 1, absorbing=["vterm_dq"])

    def test_bad_supply_names_fail(self):
        dq = {"vdd_dq": 3e-12, "vterm_dq": -0.5e-12}
        dqs = {"vdd_dqs": 8e-12}
        for first, second, absorbing in ((dq, dqs, "vterm_dq"), (dq, dqs, ["vterm_dqs"]), (dq, dqs, None),
                                         (dq, dqs, [None]), (dq, dqs, 1), ([3e-12, -0.5e-12], dqs, ["dq_joules[1]"]),
                                         ({"vdd_dq": 3e-12, 7: 1e-12}, dqs, ()), ({"": 3e-12}, dqs, ()),
                                         ({"vdd": 3e-12}, {"vdd": 1e-12}, ()), ({}, dqs, ()),
                                         ({"vdd_dq": None}, dqs, ()), ({"vdd_dq": float("nan")}, dqs, ())):
            with self.subTest(dq=first, dqs=second, absorbing=absorbing), self.assertRaises(ValueError):
                energy_per_dq_bit(first, second, 1, absorbing=absorbing)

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
