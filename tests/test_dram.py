import math
import shutil
import subprocess
import tempfile
import tomllib
import unittest
from pathlib import Path

from kabdq.dram import control_pwl, read_burst_pwl
from kabdq.sources import pwl_text
from kabdq.spice import parse_results

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
UI = 781.25e-12


def same_points(first, second):
    """Equal PWL point lists, times within 1 fs and levels within 1 uV."""
    return len(first) == len(second) and all(
        math.isclose(t1, t2, rel_tol=0, abs_tol=1e-15) and math.isclose(v1, v2, rel_tol=0, abs_tol=1e-6)
        for (t1, v1), (t2, v2) in zip(first, second))


def level_at(points, time):
    for (t1, v1), (t2, v2) in zip(points, points[1:]):
        if t1 <= time <= t2:
            return v1 + (v2 - v1) * (time - t1) / (t2 - t1)
    return points[-1][1]


def edges(points, threshold):
    """Times where the waveform crosses threshold, with +1 rising and -1 falling."""
    found = []
    for (t1, v1), (t2, v2) in zip(points, points[1:]):
        if (v1 - threshold) * (v2 - threshold) < 0:
            found.append((t1 + (t2 - t1) * (threshold - v1) / (v2 - v1), 1 if v2 > v1 else -1))
    return found


class ReadBurst(unittest.TestCase):

    def setUp(self):
        with open(CASES / "dram_read_burst.toml", "rb") as handle:
            self.case = tomllib.load(handle)
        self.expected_dq = [(1e-12 * t, v) for t, v in self.case["dq"]]
        self.expected_dqs = [(1e-12 * t, v) for t, v in self.case["dqs"]]

    def burst(self, ui_ps=None):
        case = self.case
        return read_burst_pwl(case["bits"], 1e-12 * case["t_first_edge_ps"],
                              1e-12 * (ui_ps or case["ui_ps"]), case["vddq"],
                              edge=1e-12 * case["edge_ps"])

    def test_known_burst(self):
        dq, dqs = self.burst()
        self.assertTrue(same_points(dq, self.expected_dq), dq)
        self.assertTrue(same_points(dqs, self.expected_dqs), dqs)

    def test_swapped_dqs_edges_are_caught(self):
        # DQS falling into bit 0 and rising into bit 1 instead
        swapped = [(t, 1.2 - v) if 3.9e-9 < t < 6.4e-9 else (t, v) for t, v in self.expected_dqs]
        _, dqs = self.burst()
        self.assertFalse(same_points(dqs, swapped))

    def test_double_ui_is_caught(self):
        dq, dqs = self.burst(ui_ps=2 * self.case["ui_ps"])
        self.assertFalse(same_points(dq, self.expected_dq))
        self.assertFalse(same_points(dqs, self.expected_dqs))

    def test_strobe_recovers_bits(self):
        bits = [0, 1, 1, 0, 1, 0, 0, 0, 1]
        dq, dqs = read_burst_pwl(bits, 3e-9, UI, 1.14)
        crossings = edges(dqs, 0.57)

        # preamble falling edge, one edge a bit, the postamble edge when odd, the release
        self.assertEqual(crossings[0][1], -1)
        self.assertAlmostEqual(crossings[1][0], 3e-9, delta=1e-15)
        self.assertEqual(crossings[1][1], 1)
        strobes = crossings[1:1 + len(bits)]
        self.assertEqual([sign for _, sign in strobes], [1, -1] * 4 + [1])
        seen = [int(level_at(dq, time + UI / 2) > 0.57) for time, _ in strobes]
        self.assertEqual(seen, bits)
        self.assertAlmostEqual(crossings[-1][0], 3e-9 + (len(bits) + 1) * UI, delta=1e-15)
        self.assertEqual(crossings[-1][1], 1)
        self.assertEqual(level_at(dq, 20e-9), 1.14)

    def test_garbled_input_raises(self):
        cases = [
            dict(bits=[]),
            dict(bits=[0, 2, 1]),
            dict(bits=[1, -1]),
            dict(bits=[0.5, 1]),
            dict(bits=["1", 0]),
            dict(bits=[None]),
            dict(ui=-UI),
            dict(ui=0.0),
            dict(ui=float("nan")),
            dict(vddq=0.0),
            dict(edge=UI),
            dict(t_first_edge=1e-9),
        ]
        for change in cases:
            arguments = dict(bits=[1, 0], t_first_edge=3e-9, ui=UI, vddq=1.2, edge=80e-12)
            arguments.update(change)
            with self.subTest(change=change):
                with self.assertRaises(ValueError):
                    read_burst_pwl(**arguments)


class ControlWindows(unittest.TestCase):

    def test_known_windows(self):
        points = control_pwl([(1e-9, 3e-9), (5e-9, 6e-9)], high=1.2, edge=80e-12)
        expected = [(0.0, 0.0), (0.96e-9, 0.0), (1.04e-9, 1.2), (2.96e-9, 1.2), (3.04e-9, 0.0),
                    (4.96e-9, 0.0), (5.04e-9, 1.2), (5.96e-9, 1.2), (6.04e-9, 0.0)]
        self.assertTrue(same_points(points, expected), points)

    def test_bad_windows_raise(self):
        cases = [
            [],
            [(3e-9, 1e-9)],
            [(1e-9, 3e-9), (2e-9, 4e-9)],
            [(1e-9, 3e-9), (3e-9, 4e-9)],
            [(0.0, 1e-9)],
            [(1e-9, 1.05e-9)],
        ]
        for windows in cases:
            with self.subTest(windows=windows):
                with self.assertRaises(ValueError):
                    control_pwl(windows)


class DramModel(unittest.TestCase):
    """The bench DRAM model in ngspice: driver, termination and pin capacitance."""

    DECK = """dram model test
.include {root}/benches/parts/dram.sp

* driving high into 34 ohm to ground, and low into 34 ohm to VDDQ
vvddq1 vddq1 0 1.2
vhigh1 high1 0 1.2
xdrive dq1 dqs1 vddq1 0 high1 0 high1 0 dram_model
rload1 dq1 0 34
rload1s dqs1 high1 34

* terminating pins held at 0.6 V and 0 V
vvddq2 vddq2 0 1.2
venable2 enable2 0 1.2
vhold2 hold2 0 0.6
xterminate hold2 0 vddq2 0 0 0 0 enable2 dram_model

* driving low against its own termination
vvddq3 vddq3 0 1.2
von3 on3 0 1.2
xpod dq3 dqs3 vddq3 0 0 on3 on3 on3 dram_model

* released pin pulled to 0.5 V through 1 Mohm
vvddq4 vddq4 0 1.2
vhalf4 half4 0 0.5
xreleased dq4 dqs4 vddq4 0 0 0 0 0 dram_model
rpull4 dq4 half4 1meg

* driver enabled at 1 ns into the pin, held at 0 V before through 1 Mohm
vvddq5 vddq5 0 1.2
venable5 enable5 0 pwl(0 0 0.99n 0 1.01n 1.2)
xstep dq5 dqs5 vddq5 0 vddq5 0 enable5 0 dram_model
rpull5 dq5 0 1meg

.control
set num_threads=1
tran 0.2p 1.4n 0 0.2p
meas tran drive_high find v(dq1) at=1.3n
meas tran drive_low find v(dqs1) at=1.3n
meas tran termination_current find i(vvddq2) at=1.3n
meas tran pin_current find i(vhold2) at=1.3n
meas tran pod_low find v(dq3) at=1.3n
meas tran pod_high find v(dqs3) at=1.3n
meas tran released find v(dq4) at=1.3n
meas tran rise_time when v(dq5)=0.75854 rise=1
echo "RESULT drive_high $&drive_high"
echo "RESULT drive_low $&drive_low"
echo "RESULT termination_current $&termination_current"
echo "RESULT pin_current $&pin_current"
echo "RESULT pod_low $&pod_low"
echo "RESULT pod_high $&pod_high"
echo "RESULT released $&released"
echo "RESULT rise_time $&rise_time"
.endc
.end
"""

    def test_model(self):
        folder = Path(tempfile.mkdtemp(prefix="dram_model_"))
        self.addCleanup(shutil.rmtree, folder)
        (folder / "dram_test.sp").write_text(self.DECK.format(root=ROOT))
        result = subprocess.run(["ngspice", "-b", "dram_test.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=120)
        names = ["drive_high", "drive_low", "termination_current", "pin_current", "pod_low",
                 "pod_high", "released", "rise_time"]
        figures = parse_results("dram_test", result.returncode, result.stdout + result.stderr,
                                names)

        # 34 ohm against 34 ohm
        self.assertAlmostEqual(figures["drive_high"], 0.6, delta=1e-3)
        self.assertAlmostEqual(figures["drive_low"], 0.6, delta=1e-3)

        # 40 ohm to VDDQ on both pins, drawn from vddq_dram, through the switch's 10 mohm
        self.assertAlmostEqual(figures["termination_current"], -(0.6 + 1.2) / 40.01, delta=1e-5)
        self.assertAlmostEqual(figures["pin_current"], 0.6 / 40.01, delta=1e-5)

        # POD levels, 34 ohm against 40 ohm to VDDQ
        self.assertAlmostEqual(figures["pod_low"], 1.2 * 34 / 74, delta=1e-3)
        self.assertAlmostEqual(figures["pod_high"], 1.2, delta=1e-3)
        self.assertAlmostEqual(figures["released"], 0.5, delta=1e-3)

        # 34 ohm into 1.0 pF reaches 63.2 % one time constant after the switch closes
        self.assertAlmostEqual(figures["rise_time"] - 1e-9, 34e-12, delta=1.5e-12)


class PwlText(unittest.TestCase):

    def test_format(self):
        self.assertEqual(pwl_text([(0.0, 0.0), (1.5e-9, 1.2)]),
                         "pwl(0.000000000e+00 0 1.500000000e-09 1.2)")


if __name__ == "__main__":
    unittest.main()
