import math
import tempfile
import threading
import time
import unittest
from pathlib import Path

import numpy

from kabdq import model
from kabdq.blocks import tables
from kabdq.spice import SimulationError

HEADER = """* run at tt, 1.2 V, 25 C
.lib /kit/models/cornerMOSlv.lib mos_tt
.option seed=1
.temp 25
.param vdd=1.2
"""


class HeaderTest(unittest.TestCase):

    def test_temperature_line_is_replaced(self):
        text = tables.header_at(HEADER, -40)
        self.assertIn(".temp -40\n", text)
        self.assertNotIn(".temp 25", text)
        self.assertIn(".lib /kit/models/cornerMOSlv.lib mos_tt", text)
        self.assertIn(".param vdd=1.2", text)

    def test_garbled_header_fails(self):
        for text in (HEADER.replace(".temp 25\n", ""),
                     HEADER + ".temp 105\n",
                     HEADER.replace(".temp 25", ".temp hot"),
                     HEADER.replace(".temp 25", ".temp"),
                     HEADER + ".options temp=105\n"):
            with self.subTest(text=text), self.assertRaises(ValueError):
                tables.header_at(text, 105)

    def test_rows(self):
        self.assertEqual(model.temperature_rows(25.0), [-40.0, 25.0, 105.0])
        self.assertEqual(model.temperature_rows(105.0), [-40.0, 32.5, 105.0])
        self.assertEqual(model.temperature_rows(-40.0), [-40.0, 32.5, 105.0])


class StepTableTest(unittest.TestCase):

    def wave(self, delay, low, high, tau):
        # an uneven grid, as ngspice writes it
        time = numpy.sort(numpy.concatenate([numpy.linspace(0, 20e-9, 1500), [5.0001e-9, 7.3e-9]]))
        volts = numpy.where(time < delay, low, high + (low - high) * numpy.exp(-(time - delay) / tau))
        return time, volts

    def test_known_step(self):
        time, volts = self.wave(4e-9, 0.55, 1.2, 200e-12)
        table = tables.step_table(time, volts, 1e-9, 10e-12, 12e-9)
        self.assertEqual(table.size, 1201)
        self.assertAlmostEqual(table[0], 550.0, delta=0.01)
        # the step starts 3 ns after the edge, and one tau later it is 63 percent of the way
        self.assertAlmostEqual(table[298], 550.0, delta=0.01)
        self.assertAlmostEqual(table[320], 550.0 + 650.0 * (1 - math.exp(-1)), delta=3.0)
        self.assertAlmostEqual(table[-1], 1200.0, delta=0.1)

    def test_grid_outside_the_wave_fails(self):
        time, volts = self.wave(4e-9, 0.55, 1.2, 200e-12)
        with self.assertRaises(ValueError):
            tables.step_table(time, volts, 10e-9, 10e-12, 12e-9)
        with self.assertRaises(ValueError):
            tables.step_table(time, volts, -1e-9, 10e-12, 2e-9)

    def test_garbled_wave_fails(self):
        time, volts = self.wave(4e-9, 0.55, 1.2, 200e-12)
        volts[700] = float("nan")
        with self.assertRaises(ValueError):
            tables.step_table(time, volts, 1e-9, 10e-12, 12e-9)
        with self.assertRaises(ValueError):
            tables.step_table(time[:-5], volts, 1e-9, 10e-12, 12e-9)

    def test_step_direction(self):
        rise = numpy.linspace(550.0, 1200.0, 50)
        tables.check_step("rise", rise, True, 100.0)
        tables.check_step("fall", rise[::-1], False, 100.0)
        with self.assertRaises(ValueError):
            tables.check_step("rise", rise[::-1], True, 100.0)
        with self.assertRaises(ValueError):
            tables.check_step("fall", rise, False, 100.0)
        with self.assertRaises(ValueError):
            tables.check_step("rise", numpy.full(50, 900.0), True, 100.0)

    def test_pad_delay(self):
        time, volts = self.wave(4e-9, 0.55, 1.2, 200e-12)
        # 0.875 V is half the swing, reached tau ln 2 after the edge
        delay = tables.pad_delay(time, volts, 0.875, 1e-9, True)
        self.assertAlmostEqual(delay, 3e-9 + 200e-12 * math.log(2), delta=2e-12)
        time, volts = self.wave(4e-9, 1.2, 0.55, 100e-12)
        delay = tables.pad_delay(time, volts, 0.875, 1e-9, False)
        self.assertAlmostEqual(delay, 3e-9 + 100e-12 * math.log(2), delta=2e-12)
        with self.assertRaises(ValueError):
            tables.pad_delay(time, volts, 0.875, 1e-9, True)
        with self.assertRaises(ValueError):
            tables.pad_delay(time, volts, 0.875, 8e-9, False)


class StepAnalysisTest(unittest.TestCase):

    def wave(self, edge_at, delay, rising, sample):
        # a pad that crosses 0.9 V `delay` after the edge, and a gate that follows it without ripple
        time = numpy.arange(0, edge_at + 16.5e-9, sample)
        progress = numpy.clip((time - edge_at - delay) / 200e-12 + 0.5, 0.0, 1.0)
        low, high = 0.57, 1.2
        level = low + (high - low) * (progress if rising else 1 - progress)
        return {"time": time, "gate": level, "pad": level, "reference": numpy.full(time.size, 0.885),
                "edge_at": edge_at}

    def test_known_steps_on_their_own_time_axes(self):
        waves = {"rise": self.wave(2e-9, 3.90e-9, True, 2e-12), "fall": self.wave(16e-9, 3.96e-9, False, 5e-12)}
        found = tables.step_analysis(waves, 1.2)
        # the pads cross 0.885 V 3 ps before and after the edge's midpoint
        self.assertAlmostEqual(found["dqs_pad_ps"], 3930.0, delta=1.0)
        rise, fall = numpy.array(found["step_rise_mv"]), numpy.array(found["step_fall_mv"])
        self.assertEqual(rise.size, 1601)
        self.assertAlmostEqual(rise[0], 570.0, delta=0.5)
        self.assertAlmostEqual(rise[-1], 1200.0, delta=0.5)
        self.assertAlmostEqual(fall[0], 1200.0, delta=0.5)
        # halfway at 3.90 ns and 3.96 ns after each run's own edge
        self.assertAlmostEqual(rise[390], 885.0, delta=1.0)
        self.assertAlmostEqual(fall[396], 885.0, delta=1.0)
        self.assertGreater(fall[390], 885.0 + 10)

    def test_swapped_or_missing_step_fails(self):
        waves = {"rise": self.wave(2e-9, 3.9e-9, False, 2e-12), "fall": self.wave(2e-9, 3.9e-9, True, 2e-12)}
        with self.assertRaises(ValueError):
            tables.step_analysis(waves, 1.2)
        flat = self.wave(2e-9, 3.9e-9, True, 2e-12)
        flat["pad"] = numpy.full(flat["time"].size, 0.57)
        with self.assertRaises(ValueError):
            tables.step_analysis({"rise": flat, "fall": self.wave(2e-9, 3.9e-9, False, 2e-12)}, 1.2)
        with self.assertRaises(ValueError):
            tables.step_analysis({"rise": self.wave(2e-9, 3.9e-9, True, 2e-12)}, 1.2)


class RippleTest(unittest.TestCase):

    PERIOD = 1562.5e-12

    def ripple(self, time, amplitude, width):
        # a kickback spike each clock period, rising over 20 ps from 100 ps into the period, then decaying
        age = (time - 120e-12) % self.PERIOD
        rising = numpy.clip((age - self.PERIOD + 20e-12) / 20e-12, 0.0, 1.0)
        return amplitude * numpy.where(rising > 0, rising, numpy.exp(-age / width))

    def waves(self):
        time = numpy.arange(0, 16e-9, 2e-12)
        progress = numpy.where(time < 5e-9, 0.0, 1 - numpy.exp(-(time - 5e-9) / 300e-12))
        low = self.ripple(time, 0.040, 150e-12)
        high = self.ripple(time, -0.070, 250e-12)
        rise = 0.57 + 0.63 * progress + (1 - progress) * low + progress * high
        fall = 1.2 - 0.63 * progress + (1 - progress) * high + progress * low
        return time, progress, rise, fall

    def test_ripple_is_taken_out(self):
        time, progress, rise, fall = self.waves()
        quiet = 5e-9 - 0.3e-9 - self.PERIOD
        low = tables.periodic_part(time, rise, quiet, self.PERIOD)
        high = tables.periodic_part(time, fall, quiet, self.PERIOD)
        clean_rise = tables.without_ripple(time, rise, low, high, self.PERIOD)
        clean_fall = tables.without_ripple(time, fall, high, low, self.PERIOD)
        # the spikes' averages over a period stay in the levels
        self.assertAlmostEqual(low[2], 0.57 + 0.0040, delta=0.0005)
        self.assertAlmostEqual(high[2], 1.2 - 0.0112, delta=0.0005)
        expected = (1 - progress) * low[2] + progress * (high[2] - 0.63) + 0.63 * progress
        self.assertLess(numpy.max(numpy.abs(clean_rise - expected)), 0.004)
        self.assertLess(numpy.ptp(clean_fall[time < 4.5e-9]), 0.005)
        self.assertLess(numpy.ptp(clean_fall[time > 12e-9]), 0.005)
        # the raw wave carries the whole ripple, and ripples of swapped levels start where the step ends
        self.assertGreater(numpy.ptp(rise[time < 4.5e-9]), 0.035)
        with self.assertRaises(ValueError):
            tables.without_ripple(time, rise, high, low, self.PERIOD)

    def test_bad_window_or_flat_wave_fails(self):
        time, _, rise, fall = self.waves()
        with self.assertRaises(ValueError):
            tables.periodic_part(time, rise, 15e-9, self.PERIOD)
        with self.assertRaises(ValueError):
            tables.periodic_part(time, rise, -1e-9, self.PERIOD)
        low = tables.periodic_part(time, rise, 2e-9, self.PERIOD)
        flat = numpy.full(time.size, 0.57) + self.ripple(time, 0.040, 150e-12)
        with self.assertRaises(ValueError):
            tables.without_ripple(time, flat, low, low, self.PERIOD)


class RingTableTest(unittest.TestCase):

    def test_periods_follow_the_delays(self):
        added = [18.0 * code for code in range(128)]
        periods = {0: 900.0, 64: 900.0 + 2 * added[64], 127: 900.0 + 2 * added[127]}
        ring = tables.ring_table(periods, added)
        self.assertEqual(len(ring), 128)
        self.assertAlmostEqual(ring[0], 900.0, delta=1e-9)
        self.assertAlmostEqual(ring[100], 900.0 + 3600.0, delta=1e-9)

    def test_residual_spreads_between_measured_codes(self):
        added = [18.0 * code for code in range(128)]
        periods = {0: 900.0, 64: 900.0 + 2 * added[64] + 40.0, 127: 900.0 + 2 * added[127] + 10.0}
        ring = tables.ring_table(periods, added)
        self.assertAlmostEqual(ring[32], 900.0 + 2 * added[32] + 20.0, delta=1e-9)
        self.assertAlmostEqual(ring[64], periods[64], delta=1e-9)
        self.assertAlmostEqual(ring[127], periods[127], delta=1e-9)
        self.assertAlmostEqual(ring[95] - 900.0 - 2 * added[95], 40.0 - 30.0 * 31 / 63, delta=1e-9)

    def test_missing_or_bad_period_fails(self):
        added = [18.0 * code for code in range(128)]
        for periods in ({0: 900.0, 64: 3200.0}, {64: 3200.0, 127: 5500.0},
                        {0: 900.0, 64: float("nan"), 127: 5500.0}, {0: -1.0, 127: 5500.0}):
            with self.subTest(periods=periods), self.assertRaises(ValueError):
                tables.ring_table(periods, added)
        with self.assertRaises(ValueError):
            tables.ring_table({0: 900.0, 127: 5500.0}, added[:-1] + [float("inf")])


class DelayTablesTest(unittest.TestCase):

    FIGURES = {"dqs_insertion_ps": 430.0, "dqs_path_dcd_ps": 20.0, "dqs_line_dcd_ps": 6.0,
               "dqs_buf_skew_ps": 3.0, "dqs_step_ps": 19.0}

    def test_insertion_is_the_mean_of_both_edges(self):
        line = {code: (300.0 + 16.0 * code) * 1e-12 for code in range(128)}
        ring = {0: 0.62, 64: 0.62 + 2 * 1.024, 127: 0.62 + 2 * 2.032}
        result = tables.delay_tables(self.FIGURES, line, ring)
        self.assertAlmostEqual(result["dqs_insertion_ps"], 420.0, delta=1e-9)
        self.assertAlmostEqual(result["dqs_delay_ps"][0], 0.0, delta=1e-9)
        self.assertAlmostEqual(result["dqs_delay_ps"][127], 2032.0, delta=1e-6)
        self.assertAlmostEqual(result["ring_period_ps"][127], 620.0 + 4064.0, delta=1e-6)
        # the strobe's distortion comes from the run through the channel
        self.assertNotIn("rx_dcd_ps", result)

    def test_missing_code_fails(self):
        line = {code: (300.0 + 16.0 * code) * 1e-12 for code in range(128) if code != 77}
        with self.assertRaises(KeyError):
            tables.delay_tables(self.FIGURES, line, {0: 0.62, 64: 2.668, 127: 4.684})


class ApertureTest(unittest.TestCase):

    WINDOW = (0.5e-9, 1.05e-9)

    def test_spread_over_amplitude(self):
        flips = {(0.1, 1): 0.766e-9, (0.2, 1): 0.782e-9, (0.1, -1): 0.831e-9, (0.2, -1): 0.816e-9}
        self.assertAlmostEqual(tables.aperture_ps(flips, self.WINDOW), 16.0, delta=1e-6)

    def test_larger_spread_wins_in_either_direction(self):
        rising = {(0.1, 1): 0.70e-9, (0.2, 1): 0.73e-9, (0.1, -1): 0.80e-9, (0.2, -1): 0.81e-9}
        falling = {(0.1, 1): 0.70e-9, (0.2, 1): 0.71e-9, (0.1, -1): 0.83e-9, (0.2, -1): 0.80e-9}
        self.assertAlmostEqual(tables.aperture_ps(rising, self.WINDOW), 30.0, delta=1e-6)
        self.assertAlmostEqual(tables.aperture_ps(falling, self.WINDOW), 30.0, delta=1e-6)

    def test_unbracketed_or_missing_flip_fails(self):
        good = {(0.1, 1): 0.70e-9, (0.2, 1): 0.73e-9, (0.1, -1): 0.80e-9, (0.2, -1): 0.81e-9}
        for key, value in (((0.1, 1), 0.5e-9), ((0.2, -1), 1.05e-9), ((0.2, 1), float("nan"))):
            flips = dict(good)
            flips[key] = value
            with self.subTest(key=key, value=value), self.assertRaises(ValueError):
                tables.aperture_ps(flips, self.WINDOW)
        flips = dict(good)
        del flips[(0.2, -1)]
        with self.assertRaises(ValueError):
            tables.aperture_ps(flips, self.WINDOW)


class TrimRuleTest(unittest.TestCase):

    def figures(self, offsets):
        return {f"slicer_trim_offset_{code:02d}_mv": value for code, value in enumerate(offsets)}

    def test_nearest_zero_in_either_order(self):
        rising = [-60.0 + 4.0 * code for code in range(32)]
        rising[15] = -1.5
        rising[16] = 2.5
        self.assertEqual(tables.trim_rule(self.figures(rising)), 15)
        falling = [-value for value in rising]
        self.assertEqual(tables.trim_rule(self.figures(falling)), 15)
        rising[16] = 1.0
        self.assertEqual(tables.trim_rule(self.figures(rising)), 16)

    def test_missing_code_fails(self):
        figures = self.figures([-60.0 + 4.0 * code for code in range(32)])
        del figures["slicer_trim_offset_31_mv"]
        with self.assertRaises(KeyError):
            tables.trim_rule(figures)


class PortsTest(unittest.TestCase):

    def test_ports_by_name(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cell.sp"
            path.write_text("* cell\n.subckt cell a b\n+ c vdd vss w=1u\nx1 a b c vss cparasitic c=1f\n.ends cell\n")
            ports = tables.subckt_ports(path, "cell")
            self.assertEqual(ports, ["a", "b", "c", "vdd", "vss"])
            line = tables.instance("x1", "cell", ports, {"vss": "0", "vdd": "vdd", "c": "n3", "b": "n2", "a": "n1"})
            self.assertEqual(line, "x1 n1 n2 n3 vdd 0 cell")
            with self.assertRaises(ValueError):
                tables.instance("x1", "cell", ports, {"a": "n1", "b": "n2", "c": "n3", "vdd": "vdd"})
            with self.assertRaises(ValueError):
                tables.instance("x1", "cell", ports, {"a": "n1", "b": "n2", "c": "n3", "vdd": "vdd", "vss": "0",
                                                      "vref": "vref"})
            with self.assertRaises(ValueError):
                tables.subckt_ports(path, "other")


class TableFileTest(unittest.TestCase):

    def test_written_file_reads_back(self):
        tables_in = model.placeholder_tables(25.0, 1.2)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "tables.txt"
            tables.write(path, tables_in, ["test tables"])
            back = model.read_tables(path)
        self.assertEqual(back["rpu_ohm"][1][32], float(f"{tables_in['rpu_ohm'][1][32]:.9g}"))

    def test_missing_code_fails(self):
        tables_in = model.placeholder_tables(25.0, 1.2)
        tables_in["dqs_delay_ps"][2] = tables_in["dqs_delay_ps"][2][:-1]
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(model.ModelError):
            tables.write(Path(folder) / "tables.txt", tables_in, ["test tables"])


if __name__ == "__main__":
    unittest.main()


class JobsTest(unittest.TestCase):

    def test_results_flow_to_the_jobs_that_need_them(self):
        with tables.Jobs(limit=2, stream=None) as jobs:
            first = jobs.submit("first", lambda: 3)
            second = jobs.submit("second", lambda: 4)
            total = jobs.submit("total", lambda a, b: 10 * a + b, first, second, simulates=False)
            known = jobs.submit("known", lambda value: value + 1, jobs.done(41))
            self.assertEqual(total.result(), 34)
            self.assertEqual(known.result(), 42)

    def test_no_more_than_the_limit_at_once(self):
        lock = threading.Lock()
        count = {"now": 0, "most": 0}

        def busy():
            with lock:
                count["now"] += 1
                count["most"] = max(count["most"], count["now"])
            time.sleep(0.02)
            with lock:
                count["now"] -= 1

        with tables.Jobs(limit=2, stream=None) as jobs:
            futures = [jobs.submit(f"job {index}", busy) for index in range(6)]
            for future in futures:
                future.result()
        self.assertEqual(count["most"], 2)

    def test_first_submitted_ready_job_goes_first(self):
        gate = threading.Event()
        order = []
        with tables.Jobs(limit=1, stream=None) as jobs:
            blocker = jobs.submit("blocker", lambda: gate.wait(5))
            late = jobs.submit("late", lambda _: order.append("late"), blocker)
            early = jobs.submit("early", lambda: order.append("early"))
            # "early" has waited since it was submitted, yet "late" ranks ahead of it
            time.sleep(0.05)
            gate.set()
            late.result()
            early.result()
        self.assertEqual(order, ["late", "early"])

    def test_arithmetic_queues_its_simulations_ahead(self):
        gate = threading.Event()
        order = []
        with tables.Jobs(limit=1, stream=None) as jobs:
            blocker = jobs.submit("blocker", lambda: gate.wait(5))
            codes = jobs.submit("codes", lambda _: 7, blocker, simulates=False)
            step = jobs.submit("step", lambda code: order.append(("step", code)), codes)
            other = jobs.submit("other", lambda: order.append(("other", None)))
            time.sleep(0.05)
            gate.set()
            step.result()
            other.result()
        self.assertEqual(order, [("step", 7), ("other", None)])

    def test_failure_reaches_every_job_that_needs_it(self):
        def garbled():
            raise ValueError("no crossing")

        with tables.Jobs(limit=2, stream=None) as jobs:
            bad = jobs.submit("read_step_rise", garbled)
            after = jobs.submit("step analysis", lambda wave: wave, bad, simulates=False)
            later = jobs.submit("tables", lambda found: found, after)
            fine = jobs.submit("fine", lambda: 1)
            for future in (bad, after, later):
                with self.assertRaisesRegex(SimulationError, "read_step_rise: no crossing"):
                    future.result()
            self.assertEqual(fine.result(), 1)


class FarTablesTest(unittest.TestCase):

    CORNER = {"dqs_delay_ps": [16.0 * code for code in range(128)],
              "line_ps": [300.0 + 16.0 * code for code in range(128)],
              "ring_period_ps": [700.0 + 32.0 * code for code in range(128)], "max_step_ps": 18.0}

    @staticmethod
    def measured(pad=(330e-12, 336e-12), total_127=(4360e-12, 4372e-12), buf=(50e-12, 53e-12)):
        # line at twice the corner's added delay, from 302 ps at code 0
        return {0: {True: {"pad": pad[0], "total": 300e-12, "buf": buf[0]},
                    False: {"pad": pad[1], "total": 304e-12, "buf": buf[1]}},
                127: {True: {"pad": 2000e-12, "total": total_127[0], "buf": 51e-12},
                      False: {"pad": 2010e-12, "total": total_127[1], "buf": 51e-12}}}

    def test_scaled_by_the_code_127_ratio(self):
        found = tables.dqs_far_tables(self.measured(), self.CORNER)
        self.assertAlmostEqual(found["dqs_insertion_ps"], 333.0, delta=1e-6)
        self.assertAlmostEqual(found["dqs_delay_ps"][127], 4064.0, delta=1e-6)
        self.assertAlmostEqual(found["dqs_delay_ps"][10], 320.0, delta=1e-6)
        self.assertAlmostEqual(found["line_ps"][10], 622.0, delta=1e-6)
        self.assertAlmostEqual(found["ring_period_ps"][10], 1020.0 * 622.0 / 460.0, delta=1e-6)
        self.assertAlmostEqual(found["max_step_ps"], 36.0, delta=1e-6)
        self.assertAlmostEqual(found["buf_skew_ps"], 3.0, delta=1e-6)
        self.assertNotIn("rx_dcd_ps", found)

    def test_missing_code_fails(self):
        measured = self.measured()
        del measured[127]
        with self.assertRaises(KeyError):
            tables.dqs_far_tables(measured, self.CORNER)



class DccTablesTest(unittest.TestCase):
    """dcc_ps and dcc_rise_ps from one buffer a DCC code."""

    @staticmethod
    def shifts(code):
        """clk_r and clk_f delays a code adds, in s: 7 ps a code on clk_r above 8, 8 ps on clk_f below."""
        return 7e-12 * max(code - 8, 0), 8e-12 * max(8 - code, 0)

    def edges(self):
        clock_r, clock_f = {}, {}
        for code in range(tables.DCC_CODES):
            late_r, late_f = self.shifts(code)
            rises = [1e-9 + cycle * tables.CK + 400e-12 + late_r for cycle in range(4)]
            clock_r[code] = rises
            clock_f[code] = [1e-9 + cycle * tables.CK + tables.UI + 430e-12 + late_f for cycle in range(4)]
        return clock_r, clock_f

    def test_known_answer(self):
        clock_r, clock_f = self.edges()
        found = tables.dcc_tables(clock_r, clock_f, 1e-9 + 1.5 * tables.CK)
        for code in range(tables.DCC_CODES):
            late_r, late_f = self.shifts(code)
            with self.subTest(code=code):
                self.assertAlmostEqual(found["dcc_ps"][code], 1e12 * (late_f - late_r), delta=1e-6)
                self.assertAlmostEqual(found["dcc_rise_ps"][code], 1e12 * late_r, delta=1e-6)
        self.assertEqual((found["dcc_ps"][8], found["dcc_rise_ps"][8]), (0.0, 0.0))

    def test_swapped_clocks_flip_the_tables(self):
        # clk_f read as clk_r pairs each with the next clk_r, so the change of the lag turns over
        clock_r, clock_f = self.edges()
        found = tables.dcc_tables(clock_f, clock_r, 1e-9 + 1.5 * tables.CK)
        self.assertAlmostEqual(found["dcc_ps"][0], -64.0, delta=1e-6)
        self.assertAlmostEqual(found["dcc_ps"][15], 49.0, delta=1e-6)
        self.assertAlmostEqual(found["dcc_rise_ps"][0], 64.0, delta=1e-6)

    def test_missing_or_garbled_runs_fail(self):
        clock_r, clock_f = self.edges()
        without = {code: edges for code, edges in clock_r.items() if code != 5}
        nan = {**clock_f, 3: clock_f[3][:3] + [float("nan")]}
        short = {**clock_r, 12: clock_r[12][:2]}
        for label, (rises, falls) in {"code missing": (without, clock_f), "not a number": (clock_r, nan),
                                      "edges missing": (short, clock_f)}.items():
            with self.subTest(case=label), self.assertRaises(ValueError):
                tables.dcc_tables(rises, falls, 1e-9 + 1.5 * tables.CK)
