import math
import re
import unittest
from pathlib import Path
from types import SimpleNamespace

from kabdq.blocks import zq
from kabdq.spice import SimulationError, parse_results

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


class CannedSession:
    """Answers every deck with the RESULT lines of a recorded run."""

    def __init__(self, text, vdd=1.2):
        self.text = text
        self.corner = SimpleNamespace(vdd=vdd)

    def deck_prelude(self, title):
        return f"* {title}\n"

    def run(self, name, deck, expect=()):
        return parse_results(name, 0, self.text, expect)


class SearchResultTest(unittest.TestCase):

    def test_pull_up_and_pull_down(self):
        self.assertEqual(zq.search_result(35, 36, 0, 1, rising=True), 36)
        self.assertEqual(zq.search_result(36.0, 37.0, 1.0, 0.0, rising=False), 37)

    def test_wrong_direction_fails(self):
        with self.assertRaises(ValueError):
            zq.search_result(35, 36, 1, 0, rising=True)
        with self.assertRaises(ValueError):
            zq.search_result(35, 36, 0, 1, rising=False)

    def test_open_pin_fails(self):
        # both ends decide alike, so the search never narrowed
        with self.assertRaisesRegex(ValueError, "no trip"):
            zq.search_result(0, 63, 0, 0, rising=True)

    def test_codes_must_be_adjacent(self):
        for low, high in ((35, 37), (36, 35), (36, 36)):
            with self.subTest(low=low, high=high), self.assertRaises(ValueError):
                zq.search_result(low, high, 0, 1, rising=True)

    def test_garbled_values_fail(self):
        for args in ((35.5, 36.5, 0, 1), (35, 64, 0, 1), (-1, 0, 0, 1), (float("nan"), 36, 0, 1),
                     (None, 36, 0, 1), (35, 36, 0, 2), (35, 36, "0", 1)):
            with self.subTest(args=args), self.assertRaises(ValueError):
                zq.search_result(*args, rising=True)


class ChoppedCodeTest(unittest.TestCase):

    def test_mean_in_both_orders(self):
        self.assertEqual(zq.chopped_code(35, 37), 36)
        self.assertEqual(zq.chopped_code(37, 35), 36)
        self.assertEqual(zq.chopped_code(10, 20), 15)

    def test_half_takes_the_lower_code(self):
        self.assertEqual(zq.chopped_code(36, 35), 35)
        self.assertEqual(zq.chopped_code(35, 36), 35)

    def test_garbled_codes_fail(self):
        for straight, swapped in ((64, 30), (-1, 3), (35.0, 36), (True, 3), (None, 3), ("35", 36)):
            with self.subTest(straight=straight, swapped=swapped), self.assertRaises(ValueError):
                zq.chopped_code(straight, swapped)


class PhaseTripsTest(unittest.TestCase):

    def setUp(self):
        self.text = (CASES / "zq_phase1_tt.txt").read_text()

    def test_recorded_searches(self):
        figures = zq.phase_trips(CannedSession(self.text), 1, pu_code=36)
        self.assertEqual(figures["zq_pd_trip_code"], 37)
        self.assertEqual(figures["zq_pd_trip_code_swapped"], 38)
        self.assertEqual(figures["zq_pd_code"], 37)
        self.assertAlmostEqual(figures["zq_pd_decision_ps"], 290.118)

    def test_pull_down_read_as_pull_up_fails(self):
        with self.assertRaisesRegex(ValueError, "wrong way"):
            zq.phase_trips(CannedSession(self.text.replace("RESULT pd_", "RESULT pu_")), 0)

    def test_missing_result_fails(self):
        text = re.sub(r"^RESULT pd_1_high .*$", "", self.text, flags=re.M)
        with self.assertRaisesRegex(SimulationError, "pd_1_high"):
            zq.phase_trips(CannedSession(text), 1, pu_code=36)

    def test_garbled_result_fails(self):
        text = self.text.replace("RESULT pd_0_high 37", "RESULT pd_0_high 3x7")
        with self.assertRaises(SimulationError):
            zq.phase_trips(CannedSession(text), 1, pu_code=36)

    def test_undecided_cmp_fails(self):
        text = re.sub(r"^RESULT worst_margin .*$", "RESULT worst_margin 0.05", self.text, flags=re.M)
        with self.assertRaisesRegex(ValueError, "VDDQ/2"):
            zq.phase_trips(CannedSession(text), 1, pu_code=36)


class DeckTest(unittest.TestCase):

    def test_instance_matches_the_subcircuit_ports(self):
        text = (ROOT / "circuits" / "zq_cal.sp").read_text()
        ports = re.search(r"^\.subckt zq_cal (.*)$", text, re.M).group(1).split()
        sources = {name: "0" for name in zq.INPUTS + ["clock"]}
        lines = zq.instance_text(sources).splitlines()
        line = next(line for line in lines if line.startswith("xzq "))
        nodes = line.split()[1:-1]
        self.assertEqual(line.split()[-1], "zq_cal")
        self.assertEqual(len(nodes), len(ports))
        for node, port in zip(nodes, ports):
            if port not in ("vddq", "vss"):
                self.assertTrue(node.endswith(port) or (port, node) == ("zq", "zq_pin"), node)

    def test_code_bits_in_the_control_lines(self):
        # code 37 is 100101, and each input sits behind an inverter
        lines = zq.set_code("pu", "code")
        expressions = [line for line in lines if line.startswith("let level_b")]
        self.assertEqual(len(expressions), zq.LEGS)
        for bit, expression in enumerate(expressions):
            names = {"floor": math.floor, "vdd_level": 1.0, "code": 37}
            value = eval(expression.split("=", 1)[1], names)
            self.assertEqual(value, 1 - ((37 >> bit) & 1))


if __name__ == "__main__":
    unittest.main()
