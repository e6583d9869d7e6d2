import functools
import tempfile
import unittest
from types import SimpleNamespace
from unittest import mock

from kabdq.blocks import dqs_path, zq
from kabdq.interface import CK
from tests.decks import deck_session

CK_PS = CK * 1e12


class DeckTest(unittest.TestCase):

    def session(self, folder):
        return deck_session(folder)

    def test_klu_only_where_asked(self):
        with tempfile.TemporaryDirectory() as folder:
            session = self.session(folder)
            plain, _ = dqs_path.sweep_deck(session, [0, 1], "plain")
            fast, _ = dqs_path.sweep_deck(session, [0, 1], "fast", klu=True)
        self.assertNotIn(".option klu", plain)
        self.assertEqual(fast.count(".option klu"), 1)
        self.assertEqual(fast.replace(".option klu\n", "").replace("fast", "plain"), plain)

    def test_sweep_keeps_its_start(self):
        with tempfile.TemporaryDirectory() as folder:
            deck, _ = dqs_path.sweep_deck(self.session(folder), [0, 1], "plain")
        self.assertIn("vdd vdd 0 pwl(0 0 2n {vdd})", deck)

    def test_ring_starts_at_1_ns_on_a_quick_supply(self):
        with tempfile.TemporaryDirectory() as folder:
            deck, starts, stop = dqs_path.ring_deck(self.session(folder), [(0.5e-9, 2e-9)] * 3)
        self.assertIn("vdd vdd 0 pwl(0 0 5.000e-10 {vdd})", deck)
        self.assertIn(".option klu", deck)
        self.assertAlmostEqual(starts[0], 1.5e-9)
        self.assertAlmostEqual(starts[1], 4.0e-9)
        self.assertAlmostEqual(stop, 8.5e-9)

    def test_sweep_parts_save_what_they_read(self):
        with tempfile.TemporaryDirectory() as folder:
            session = self.session(folder)
            case, _ = dqs_path.sweep_deck(session, [0, 1], "plain", klu=True)
            kept, _ = dqs_path.sweep_deck(session, [0, 1], "plain", klu=True, clear=dqs_path.SWEEP_CLEAR,
                                          saved=True)
        # the case decks keep their clear pulse and every vector
        self.assertNotIn(".save", case)
        self.assertIn("vring ring_src 0 pwl(0.000000000e+00 1.2 3.000000000e-09 1.2 3.100000000e-09 0)", case)
        self.assertIn("vring ring_src 0 pwl(0.000000000e+00 1.2 2.000000000e-09 1.2 2.100000000e-09 0)", kept)
        saved = [line for line in kept.splitlines() if line.startswith(".save")]
        self.assertEqual(saved, [".save " + " ".join(dqs_path.SWEEP_NODES.values())])
        written = next(line for line in kept.splitlines() if line.startswith("wrdata"))
        self.assertEqual(written.split()[2:], saved[0].split()[1:])

    def test_blocks_decks_ask_for_the_short_clear(self):
        from kabdq.blocks import tables
        asked = []

        def run_sweep(session, codes, name, stage_probes=False, klu=False, clear=dqs_path.SETTLE, saved=False):
            asked.append((name, clear, saved, klu))
            raise ValueError("stop here")

        with mock.patch.object(dqs_path, "run_sweep", run_sweep):
            for call in (lambda: dqs_path.sweep_part(None, "dqs_sweep_short"), lambda: tables.dqs_ends(None)):
                with self.assertRaises(ValueError):
                    call()
        self.assertEqual(asked, [("dqs_sweep_short", dqs_path.SWEEP_CLEAR, True, True),
                                 ("dqs_ends", dqs_path.SWEEP_CLEAR, True, True)])

    def test_ring_saves_what_it_reads(self):
        with tempfile.TemporaryDirectory() as folder:
            deck, _, _ = dqs_path.ring_deck(self.session(folder), [(0.5e-9, 2e-9)] * 3)
        self.assertIn(".save v(clk_r) v(ring_out) v(xpath.xline.ring_clock)\n.control", deck)

    def test_default_schedule_unchanged(self):
        levels, _, slots, stop = dqs_path.sweep_schedule([0, 127])
        self.assertEqual(levels[1], (6000.0, 0))
        self.assertAlmostEqual(slots[0][1], 6000.0 + CK_PS - 200.0)
        self.assertAlmostEqual(stop, 20640.0)


class PinOhmsTest(unittest.TestCase):

    def session(self, result):
        def run(name, deck, expect=()):
            return result
        return SimpleNamespace(corner=SimpleNamespace(vdd=1.2), tables={}, run=run,
                               deck_prelude=lambda title: f"* {title}\n")

    def test_known_currents_give_the_ohms(self):
        # 0.3 A into VDDQ/2 from 1.2 V through 2 ohm, and so on
        result = {"pin_up": 0.3, "pin_down": -0.2, "pin_odt": 0.15, "pin_rail": 1.2, "pin_hold": 0.6}
        found = zq.pin_ohms(self.session(result), 35, 36, name="logic_io_pin")
        self.assertAlmostEqual(found["drv_pu_ohm"], 2.0)
        self.assertAlmostEqual(found["drv_pd_ohm"], 3.0)
        self.assertAlmostEqual(found["odt_ohm"], 4.0)


if __name__ == "__main__":
    unittest.main()


def uniform_sweep(codes, receiver=(20e-12, 24e-12), buffer=(51e-12, 52e-12)):
    """Slot delays of a line that adds 16 ps a code from 300 ps, the falling edge 2 ps later."""
    measured = {}
    for code in codes:
        measured[code] = {}
        for rising, extra, skew, offset in ((True, 0.0, buffer[0], receiver[0]),
                                            (False, 2e-12, buffer[1], receiver[1])):
            total = (300 + 16 * code) * 1e-12 + extra
            measured[code][rising] = {"pad": total + offset, "total": total, "buf": skew}
    return measured


def uniform_traversal(data, slot, vdd, rising):
    """Stage times of the same line's longest code, 40 ps forward and 24 ps back a stage."""
    forward = {stage: 1e-9 + 40e-12 * stage for stage in range(dqs_path.STAGES)}
    turn = forward[dqs_path.STAGES - 1]
    back = {stage: turn + 24e-12 * (dqs_path.STAGES - 1 - stage) for stage in range(dqs_path.STAGES)}
    return forward, back


class SweepPartsTest(unittest.TestCase):

    def parts(self, names):
        found = []
        for name in names:
            part = {"measured": uniform_sweep(dqs_path.SWEEP_PARTS[name])}
            if dqs_path.LONG_CODE in dqs_path.SWEEP_PARTS[name]:
                part.update(data=None, slot=(dqs_path.LONG_CODE, 0.0, 1.0))
            found.append(part)
        return found

    def test_parts_cover_every_code_once(self):
        measured = [code for codes in dqs_path.SWEEP_PARTS.values() for code in codes]
        self.assertEqual(sorted(measured), sorted(dqs_path.DIRECT_CODES + dqs_path.CHECK_CODES))
        # codes only rise along a deck, and the long code carries the stage probes in the last one
        for codes in dqs_path.SWEEP_PARTS.values():
            self.assertEqual(codes, sorted(codes))
        self.assertEqual(list(dqs_path.SWEEP_PARTS.values())[-1][-1], dqs_path.LONG_CODE)

    def test_uniform_line_in_parts(self):
        with mock.patch.object(dqs_path, "stage_times", uniform_traversal):
            figures, mean = dqs_path.sweep_analysis(1.2, self.parts(dqs_path.SWEEP_PARTS))
            backwards, _ = dqs_path.sweep_analysis(1.2, self.parts(reversed(dqs_path.SWEEP_PARTS)))
        self.assertAlmostEqual(figures["dqs_range_ns"], 2.032, delta=1e-9)
        self.assertAlmostEqual(figures["dqs_step_ps"], 16.0, delta=1e-6)
        self.assertEqual(figures["dqs_reversals"], 0)
        self.assertAlmostEqual(figures["dqs_insertion_ps"], 326.0, delta=1e-6)
        self.assertAlmostEqual(figures["dqs_path_dcd_ps"], 6.0, delta=1e-6)
        self.assertAlmostEqual(figures["dqs_line_dcd_ps"], 2.0, delta=1e-6)
        self.assertAlmostEqual(figures["dqs_buf_skew_ps"], 1.0, delta=1e-6)
        self.assertAlmostEqual(figures["dqs_assembly_error_ps"], 0.0, delta=1e-6)
        # mean pad-to-clock delay 323 ps plus 16 ps a code, nearest half a UI at code 4
        self.assertEqual(figures["dqs_delay_code_rule"], 4)
        self.assertAlmostEqual(mean[100] * 1e12, 1901.0, delta=1e-6)
        self.assertEqual(figures, backwards)

    def test_larger_buffer_skew_wins_in_either_order(self):
        for buffer in ((51e-12, 56e-12), (56e-12, 51e-12)):
            parts = self.parts(dqs_path.SWEEP_PARTS)
            parts[0]["measured"][3] = uniform_sweep([3], buffer=buffer)[3]
            with self.subTest(buffer=buffer), mock.patch.object(dqs_path, "stage_times", uniform_traversal):
                figures, _ = dqs_path.sweep_analysis(1.2, parts)
            self.assertAlmostEqual(figures["dqs_buf_skew_ps"], 5.0, delta=1e-6)

    def test_missing_code_or_long_part_fails(self):
        with mock.patch.object(dqs_path, "stage_times", uniform_traversal):
            parts = self.parts(dqs_path.SWEEP_PARTS)
            del parts[0]["measured"][7]
            with self.assertRaises(ValueError):
                dqs_path.sweep_analysis(1.2, parts)
            short = [part for part in self.parts(dqs_path.SWEEP_PARTS) if "slot" not in part]
            with self.assertRaises(ValueError):
                dqs_path.sweep_analysis(1.2, short)
            twice = self.parts(dqs_path.SWEEP_PARTS)
            twice[0].update(data=None, slot=(dqs_path.LONG_CODE, 0.0, 1.0))
            with self.assertRaises(ValueError):
                dqs_path.sweep_analysis(1.2, twice)


class RingWindowTest(unittest.TestCase):

    # ring periods in ns at codes 0, 64 and 127 from the CI run of 2026-12-21, schematic
    PERIODS = {"tt": (0.669226, 2.74572, 4.79681), "ss": (0.933718, 3.80241, 6.64332),
               "ff": (0.491491, 2.04802, 3.58061)}

    def test_slow_guess_without_a_scale(self):
        windows = dqs_path.ring_windows("nokit")
        self.assertAlmostEqual(windows[0][0], 1.02e-9, delta=1e-15)
        self.assertAlmostEqual(windows[0][1], 1.1 * 16 * 0.52e-9 + 1e-9, delta=1e-15)
        self.assertAlmostEqual(windows[2][0], 3.965e-9, delta=1e-15)
        self.assertAlmostEqual(windows[2][1], 1.1 * 3 * 3.465e-9 + 0.5e-9, delta=1e-15)
        self.assertEqual(dqs_path.ring_windows("ss"), windows)

    def test_every_corner_has_room_for_its_periods(self):
        for process, periods in self.PERIODS.items():
            windows = dqs_path.ring_windows(process)
            loops = [period * 1e-9 / 2 for period in periods]
            with self.subTest(process=process):
                # first edge a loop delay after ring_en, then one period; the divider needs 16 loops
                self.assertGreater(windows[0][1], 16.5 * loops[0] + 0.5e-9)
                for index in (1, 2):
                    self.assertGreater(windows[index][1], 3.3 * loops[index])
                for (settle, _), loop in zip(windows, loops):
                    self.assertGreater(settle, loop)

    def test_faster_process_shorter_run(self):
        total = {process: sum(settle + length for settle, length in dqs_path.ring_windows(process))
                 for process in self.PERIODS}
        self.assertLess(total["ff"], total["tt"])
        self.assertLess(total["tt"], total["ss"])


class GraphTest(unittest.TestCase):

    def run_graph(self, mode):
        from kabdq import bench
        from kabdq.blocks import driver, slicer_deser, tables, write_path

        calls = []

        def fake(name, value):
            def run(*args):
                calls.append(name)
                return value
            return run

        def submit_file(session, jobs, driver_run, slicer_run, path_run, generator, far_rows=True):
            return jobs.submit("tables file", lambda *found: (generator, found, far_rows), driver_run, slicer_run,
                               path_run, simulates=False)

        quiet = functools.partial(tables.Jobs, stream=None)
        with mock.patch.object(dqs_path, "sweep_part", lambda session, name: calls.append(name) or {"name": name}), \
                mock.patch.object(dqs_path, "ring_figures", fake("dqs_ring", {"ring_divide_ratio": 16})), \
                mock.patch.object(dqs_path, "finish", lambda session, parts, ring: {"parts": len(parts), **ring}), \
                mock.patch.object(driver, "run", fake("driver run", {"drv_pu_code_rule": 1})), \
                mock.patch.object(driver, "blocks", fake("driver blocks", {"drv_pu_code_rule": 2})), \
                mock.patch.object(slicer_deser, "run", fake("slicer", {"slicer_trim_offset_00_mv": 0.5})), \
                mock.patch.object(write_path, "run", fake("write_path", {"ser_latency_ps": 500.0})), \
                mock.patch.object(zq, "run", fake("zq", {"zq_pu_code": 30})), \
                mock.patch.object(tables, "submit_file", submit_file), mock.patch.object(tables, "Jobs", quiet):
            figures, path = bench.run_graph(SimpleNamespace(), mode)
        return figures, path, calls

    def test_blocks_and_lane_share_the_graph(self):
        for mode, own, driver_call, driver_rule in (("blocks", "zq", "driver blocks", 2),
                                                    ("lane", "write_path", "driver run", 1)):
            with self.subTest(mode=mode):
                figures, path, calls = self.run_graph(mode)
                self.assertEqual(sorted(calls), sorted(list(dqs_path.SWEEP_PARTS) + ["dqs_ring", driver_call,
                                                                                     "slicer", own]))
                self.assertEqual(figures["parts"], len(dqs_path.SWEEP_PARTS))
                self.assertEqual(figures["drv_pu_code_rule"], driver_rule)
                self.assertEqual(path[0], f"python3 -m kabdq.bench {mode}")
                self.assertEqual(path[1][0], {"drv_pu_code_rule": driver_rule})
                # only blocks runs the far temperatures
                self.assertEqual(path[2], mode == "blocks")
