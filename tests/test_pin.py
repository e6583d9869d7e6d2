import re
import tempfile
import unittest
from pathlib import Path
from types import SimpleNamespace

import numpy

from kabdq import mismatch, pin
from kabdq.spice import ROOT, SimulationError

PS = 1e-12


def slice_table(weights):
    """Ohms of a slice at codes 1 to 63 whose code bit k switches a leg of conductance weights[k]."""
    codes = numpy.arange(1, 64)
    conductance = sum(((codes >> k) & 1) * weight for k, weight in enumerate(weights))
    return 1 / conductance


def pad_wave(time, edges, low=0.5, high=1.2, width=40 * PS):
    """A pad that ramps between two levels at the given (time, 'rise' or 'fall') edges."""
    wave = numpy.full(time.size, low if edges[0][1] == "rise" else high)
    for at, direction in edges:
        start, end = (low, high) if direction == "rise" else (high, low)
        ramp = numpy.clip((time - at) / width + 0.5, 0, 1)
        wave = numpy.where(time >= at - width / 2, start + (end - start) * ramp, wave)
    return wave


class CodeReversalsTest(unittest.TestCase):

    def test_binary_legs_are_monotonic(self):
        table = slice_table([1e-3 * 2 ** k for k in range(6)])
        self.assertEqual(pin.code_reversals(table, table), 0)

    def test_known_tables(self):
        self.assertEqual(pin.code_reversals([240, 120, 160, 80], [240, 160, 120, 80]), 1)
        self.assertEqual(pin.code_reversals([240, 160, 120, 80], [240, 120, 160, 80]), 1)
        self.assertEqual(pin.code_reversals([240, 120, 160, 80], [240, 250, 120, 130]), 3)

    def test_equal_neighbours_are_no_reversal(self):
        self.assertEqual(pin.code_reversals([240, 120, 120, 80], [240, 160, 120, 80]), 0)

    def test_reversed_legs_count_every_rise(self):
        table = slice_table([1e-3 * 2 ** (5 - k) for k in range(6)])
        rises = int(numpy.count_nonzero(numpy.diff(table) > 0))
        self.assertGreater(rises, 20)
        straight = slice_table([1e-3 * 2 ** k for k in range(6)])
        self.assertEqual(pin.code_reversals(table, straight), rises)
        self.assertEqual(pin.code_reversals(straight, table), rises)

    def test_garbled_tables_fail(self):
        good = [240, 120, 80]
        for bad in ([240, float("nan"), 80], [240, -120, 80], [240, 0, 80], [240], [], None,
                    ["240", "120"], [[240, 120], [80, 60]]):
            with self.subTest(bad=bad):
                with self.assertRaises(ValueError):
                    pin.code_reversals(bad, good)
                with self.assertRaises(ValueError):
                    pin.code_reversals(good, bad)


class EdgeErrorTest(unittest.TestCase):

    time = numpy.arange(0, 4e-9, 1 * PS)
    edges = [(0.5e-9, "rise"), (1.5e-9, "fall"), (2.5e-9, "rise"), (3.2e-9, "fall")]
    levels = {0.75: ("rise", "fall", "rise", "fall")}

    def shifted(self, shifts):
        return pad_wave(self.time, [(at + shift, direction)
                                    for (at, direction), shift in zip(self.edges, shifts)])

    def test_known_shift(self):
        merged = self.shifted([0, 0, 0, 0])
        separate = self.shifted([3 * PS, 3 * PS, 3 * PS, 3 * PS])
        self.assertAlmostEqual(pin.edge_error(self.time, merged, separate, 1.2, self.levels),
                               3 * PS, delta=0.01 * PS)
        self.assertAlmostEqual(pin.edge_error(self.time, merged, merged, 1.2, self.levels), 0.0, delta=1e-18)

    def test_largest_in_both_orders(self):
        merged = self.shifted([0, 0, 0, 0])
        separate = self.shifted([2 * PS, -5 * PS, 1 * PS, 0])
        for first, second in ((merged, separate), (separate, merged)):
            self.assertAlmostEqual(pin.edge_error(self.time, first, second, 1.2, self.levels),
                                   5 * PS, delta=0.01 * PS)

    def test_worst_level_counts(self):
        merged = self.shifted([0, 0, 0, 0])
        separate = self.shifted([0, 0, 0, 4 * PS])
        levels = {0.75: ("rise", "fall", "rise", "fall"), 0.5: ("rise", "fall", "rise", "fall")}
        self.assertAlmostEqual(pin.edge_error(self.time, merged, separate, 1.2, levels),
                               4 * PS, delta=0.01 * PS)

    def test_missing_or_swapped_edge_fails(self):
        merged = self.shifted([0, 0, 0, 0])
        missing = pad_wave(self.time, self.edges[:3])
        inverted = 1.7 - merged
        flat = numpy.full(self.time.size, 0.5)
        for bad in (missing, inverted, flat):
            with self.subTest(bad=bad[:1]):
                with self.assertRaises(ValueError):
                    pin.edge_error(self.time, merged, bad, 1.2, self.levels)
                with self.assertRaises(ValueError):
                    pin.edge_error(self.time, bad, merged, 1.2, self.levels)

    def test_garbled_input_fails(self):
        merged = self.shifted([0, 0, 0, 0])
        broken = merged.copy()
        broken[100] = float("nan")
        for args in ((self.time, merged, broken, 1.2), (self.time, merged, merged[:-5], 1.2),
                     (self.time, merged, merged, float("nan")), (self.time, merged, merged, -1.2),
                     (self.time, None, merged, 1.2)):
            with self.subTest(args=len(args)), self.assertRaises(ValueError):
                pin.edge_error(*args, self.levels)
        with self.assertRaises(ValueError):
            pin.edge_error(self.time, merged, merged, 1.2, {})


class OhmErrorTest(unittest.TestCase):

    def test_largest_difference_in_both_orders(self):
        merged = {"drive": 34.36, "pull_down": 34.15, "termination": 40.09}
        separate = {"drive": 34.37, "pull_down": 34.12, "termination": 40.11}
        self.assertAlmostEqual(pin.ohm_error(merged, separate), 0.03, delta=1e-9)
        self.assertAlmostEqual(pin.ohm_error(separate, merged), 0.03, delta=1e-9)
        self.assertEqual(pin.ohm_error(merged, dict(merged)), 0.0)

    def test_garbled_fails(self):
        merged = {"drive": 34.36, "pull_down": 34.15, "termination": 40.09}
        for separate in ({"drive": 34.36, "pull_down": 34.15}, {}, None,
                         {"drive": float("nan"), "pull_down": 34.15, "termination": 40.09},
                         {"drive": "34.36", "pull_down": 34.15, "termination": 40.09}):
            with self.subTest(separate=separate), self.assertRaises(ValueError):
                pin.ohm_error(merged, separate)
        with self.assertRaises(ValueError):
            pin.ohm_error({}, {})


class PinOhmsTest(unittest.TestCase):

    def point(self, current):
        return {"v(vddq)": 1.2, "v(pad_merged)": 0.6, "i(vhold_merged)": current}

    def test_known_fixture(self):
        values = {"drive": self.point(0.6 / 34), "pull_down": self.point(-0.6 / 30),
                  "termination": self.point(0.6 / 40)}
        ohms = pin.pin_ohms(values, "merged")
        self.assertAlmostEqual(ohms["drive"], 34.0, delta=1e-9)
        self.assertAlmostEqual(ohms["pull_down"], 30.0, delta=1e-9)
        self.assertAlmostEqual(ohms["termination"], 40.0, delta=1e-9)

    def test_wrong_sign_fails(self):
        for state in ("drive", "pull_down", "termination"):
            values = {"drive": self.point(0.6 / 34), "pull_down": self.point(-0.6 / 30),
                      "termination": self.point(0.6 / 40)}
            values[state] = self.point(-values[state]["i(vhold_merged)"])
            with self.subTest(state=state), self.assertRaises(ValueError):
                pin.pin_ohms(values, "merged")

    def test_missing_column_fails(self):
        values = {"drive": self.point(0.6 / 34), "pull_down": self.point(-0.6 / 30),
                  "termination": self.point(0.6 / 40)}
        for garbled in ({"drive": values["drive"]}, dict(values, termination={"v(vddq)": 1.2})):
            with self.subTest(states=sorted(garbled)), self.assertRaises(ValueError):
                pin.pin_ohms(garbled, "merged")
        with self.assertRaises(ValueError):
            pin.pin_ohms(values, "separate")


class DeckTest(unittest.TestCase):

    def session(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name)
        return SimpleNamespace(dir=path, corner=SimpleNamespace(vdd=1.2),
                               deck_prelude=lambda title: f"* {title}\n")

    def test_both_pins_in_both_decks(self):
        session = self.session()
        for deck in (pin.edge_deck(session, 35, 36), pin.ohm_deck(session, [(35, 36), (63, 63)])):
            self.assertRegex(deck, r"(?m)^xpin_merged .* io_pin$")
            self.assertRegex(deck, r"(?m)^xpin_separate .* io_pin_slices$")
            self.assertIn(str(pin.IO_PIN_SLICES), deck)

    def test_every_operating_point_is_written_then_destroyed(self):
        deck = pin.ohm_deck(self.session(), [(35, 36), (63, 63)])
        control = deck[deck.index(".control"):].splitlines()
        ops = [index for index, line in enumerate(control) if line == "op"]
        self.assertEqual(len(ops), 6)
        for index in ops:
            self.assertTrue(control[index + 1].startswith("wrdata pin_ohms_"))
            self.assertEqual(control[index + 2], "destroy all")

    def test_codes_reach_the_sources(self):
        deck = pin.ohm_deck(self.session(), [(35, 36)])
        # 35 is 100011 and 36 is 100100, least significant bit first on pu0 and pd0
        for source, level in (("vpu0", 1.2), ("vpu1", 1.2), ("vpu2", 0), ("vpu5", 1.2),
                              ("vpd0", 0), ("vpd2", 1.2), ("vpd5", 1.2), ("vpd1", 0)):
            self.assertIn(f"alter {source} dc = {level:g}\n", deck)


class CannedSession:
    """Answers every deck by writing the given files into a scratch folder, or none at all."""

    def __init__(self, test, files):
        folder = tempfile.TemporaryDirectory()
        test.addCleanup(folder.cleanup)
        self.dir = Path(folder.name)
        self.corner = SimpleNamespace(vdd=1.2)
        self.files = files

    def deck_prelude(self, title):
        return f"* {title}\n"

    def run(self, name, deck, expect=()):
        for file_name, text in self.files.items():
            (self.dir / file_name).write_text(text)
        return {key: 1.0 for key in expect}


def table_text(names, rows):
    return " ".join(names) + "\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows)


def ohm_files(separate_drive_ohm):
    """Operating point files of two code pairs, the separate pin's drive at its own ohms in pair 1."""
    files = {}
    for pair in range(2):
        for state, (sign, ohm) in {"drive": (1, 34.0), "pull_down": (-1, 30.0),
                                   "termination": (1, 40.0)}.items():
            separate = separate_drive_ohm if (pair, state) == (1, "drive") else ohm
            row = [1.2, 1.2, 0.6, sign * 0.6 / ohm, 0.6, sign * 0.6 / separate]
            files[pin.ohm_file(pair, state)] = table_text(["vddq"] + pin.ohm_columns(), [row])
    return files


class MergeRunsTest(unittest.TestCase):

    def edge_file(self, shift):
        time = numpy.arange(0, 4e-9, 1 * PS)
        names = ["time", "v(vddq)", "v(pad_merged)", "v(pad_separate)"]

        def pad(late):
            points = [(0, 0.5), (0.5e-9, 0.5), (0.55e-9, 1.2), (1.2e-9, 1.2), (1.25e-9, 0.5),
                      (2e-9, 0.5), (2.05e-9, 1.2), (2.8e-9 + late, 1.2), (2.85e-9 + late, 0.67),
                      (3.5e-9, 0.67), (3.55e-9, 0), (4e-9, 0)]
            return numpy.interp(time, *zip(*points))

        return table_text(names, zip(time, numpy.full(time.size, 1.2), pad(0), pad(shift)))

    def test_edges_from_the_file(self):
        session = CannedSession(self, {"pin_edges.txt": self.edge_file(0.3 * PS)})
        figures = pin.merge_edges(session, 35, 36)
        self.assertAlmostEqual(figures["slice_merge_error_ps"], 0.3, delta=0.01)

    def test_ohms_from_the_files(self):
        session = CannedSession(self, ohm_files(34.02))
        figures = pin.merge_ohms(session, [(35, 36), (63, 63)])
        self.assertAlmostEqual(figures["slice_merge_ohm_error"], 0.02, delta=1e-6)
        self.assertAlmostEqual(figures["pin_drive_ohm"], 34.0, delta=1e-6)
        self.assertAlmostEqual(figures["pin_pull_down_ohm"], 30.0, delta=1e-6)
        self.assertAlmostEqual(figures["pin_termination_ohm"], 40.0, delta=1e-6)

    def test_missing_or_stale_files_fail(self):
        session = CannedSession(self, {})
        (session.dir / "pin_edges.txt").write_text(self.edge_file(0))
        for name, text in ohm_files(34.0).items():
            (session.dir / name).write_text(text)
        with self.assertRaises(SimulationError):
            pin.merge_edges(session, 35, 36)
        with self.assertRaises(SimulationError):
            pin.merge_ohms(session, [(35, 36), (63, 63)])

    def test_garbled_operating_point_fails(self):
        files = ohm_files(34.0)
        name = pin.ohm_file(0, "termination")
        files[name] = files[name] + files[name].splitlines()[1] + "\n"
        with self.assertRaises(SimulationError):
            pin.merge_ohms(CannedSession(self, files), [(35, 36), (63, 63)])
        files = ohm_files(34.0)
        files[name] = files[name].replace("i(vhold_separate)", "i(vhold_other)")
        with self.assertRaises(SimulationError):
            pin.merge_ohms(CannedSession(self, files), [(35, 36), (63, 63)])


class CopyCountTest(unittest.TestCase):
    """A device or wire load that misses the copy count would leave the merged slices short."""

    def lines(self, name):
        return [line for line in (ROOT / "circuits" / name).read_text().splitlines()
                if line and not line.startswith("*")]

    def test_every_device_takes_the_count(self):
        for name in ("predrv.sp", "drv_slice.sp"):
            for line in self.lines(name):
                if re.search(r"\b(sg13_lv_[np]mos|rppd)\b", line):
                    with self.subTest(line=line):
                        self.assertTrue(line.endswith(" m={copies}"))
                elif re.search(r"\bpredrv_\w+\b", line) and line.startswith("x"):
                    with self.subTest(line=line):
                        self.assertTrue(line.endswith(" copies={copies}"))

    def test_merged_slices_scale_their_wire_loads(self):
        lines = self.lines("levels/io_pin.sp")
        for line in lines:
            if re.match(r"xcw_[pn]g1_", line):
                with self.subTest(line=line):
                    self.assertIn("c={terminating*", line)
        self.assertEqual(sum(1 for line in lines if re.match(r"x(predrv|slice)1 .* copies=\{terminating\}$", line)), 2)
        self.assertIn(".param terminating=6", lines)

    def test_mismatch_keeps_separate_copies(self):
        text = mismatch.pin_text()
        self.assertIn(str(pin.IO_PIN_SLICES), text)
        self.assertRegex(text, r"(?m)^xio .* io_pin_slices$")
        separate = self.lines("levels/io_pin_slices.sp")
        self.assertFalse(any("copies" in line for line in separate))
        self.assertEqual(sum(1 for line in separate if re.match(r"xslice\d ", line)), 7)


if __name__ == "__main__":
    unittest.main()
