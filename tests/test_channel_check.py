import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

from kabdq import channel_check, channel_fit
from kabdq.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

UI = 781.25e-12
EDGE = 30e-12
START = 100e-12

# A 4 pF shunt capacitor between 50 ohm ports has S21 = 1 / (1 + j w (25 ohm) C).
TAU = 25.0 * 4e-12

# POD write with a run of seven zeros (bits 4 to 10) and one of four (bits 19 to 22)
POD_BITS = [1, 0, 1, 1, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 0, 1, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1]
POD_EDGE = 40e-12
POD_DELAY = 2.5e-9
VDDQ = 1.2
NEAR_LOW = {1: 0.55, 4: 0.53, 7: 0.50}
FAR_LOW = {1: 0.65, 4: 0.70, 7: 0.62}


def unit_ramp(time):
    return numpy.maximum(time, 0.0)


def rc_ramp(time):
    time = numpy.maximum(time, 0.0)
    return time - TAU * (1.0 - numpy.exp(-time / TAU))


def one_bit(ramp, time):
    return (ramp(time - START) - ramp(time - START - EDGE)
            - ramp(time - START - UI) + ramp(time - START - UI - EDGE)) / EDGE


def rc_s21(frequency):
    return 1.0 / (1.0 + 2j * numpy.pi * frequency * TAU)


def rc_s11(frequency):
    return -2j * numpy.pi * frequency * TAU / (1.0 + 2j * numpy.pi * frequency * TAU)


def write_table(path, names, columns):
    data = numpy.column_stack(columns)
    numpy.savetxt(path, data, fmt="%.10e", header=" ".join(names), comments="")


def run_lengths(bits):
    """Length of the run of equal bits that each bit belongs to, and the bits left to its end."""
    lengths, left = [], []
    start = 0
    for index in range(1, len(bits) + 1):
        if index == len(bits) or bits[index] != bits[start]:
            lengths += [index - start] * (index - start)
            left += list(range(index - start - 1, -1, -1))
            start = index
    return lengths, left


def bit_wave(time, levels, delay=0.0):
    """Per-bit levels joined by 40 ps ramps centred on the bit boundaries."""
    points_time, points_value = [0.0], [levels[0]]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            points_time += [k * UI - POD_EDGE / 2, k * UI + POD_EDGE / 2]
            points_value += [levels[k - 1], levels[k]]
    return numpy.interp(time - delay, points_time, points_value)


def bump(time, centre, height):
    return height * numpy.clip(1.0 - numpy.abs(time - centre) / 100e-12, 0.0, 1.0)


def pod_columns(bits=POD_BITS, near_low=NEAR_LOW, far_low=FAR_LOW, bumps=((12e-9, 0.045),),
                delay=POD_DELAY):
    """Driver source, near and far ends with known low levels, and bumps above VDDQ at the near end.

    Both ends settle inside a run of zeros. The low levels of the table hold over the last two bits
    only, so reading both ends at the same instant gives a drop 40 mV larger.
    """
    time = numpy.arange(0, len(bits) * UI + delay + 2e-9, 2e-12)
    lengths, left = run_lengths(bits)
    near_levels = [VDDQ if bit else near_low[length] - (0.03 if rest > 1 else 0.0)
                   for bit, length, rest in zip(bits, lengths, left)]
    far_levels = [VDDQ if bit else far_low[length] + (0.04 if rest > 1 else 0.0)
                  for bit, length, rest in zip(bits, lengths, left)]
    near = bit_wave(time, near_levels)
    for centre, height in bumps:
        near = near + bump(time, centre, height)
    return {"time": time, "v(pod_source)": bit_wave(time, [VDDQ * bit for bit in bits]),
            "v(pod_near)": near, "v(pod_far)": bit_wave(time, far_levels, delay),
            "v(vddq)": numpy.full(len(time), VDDQ)}


def write_pod(path, columns):
    write_table(path, channel_check.POD_COLUMNS, [columns[name] for name in channel_check.POD_COLUMNS])


class RcChannel(unittest.TestCase):
    """A single-pole channel whose pulse response is known in closed form."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="channel_check_"))
        self.addCleanup(shutil.rmtree, self.folder)

        # same grids as the channel deck, breakpoints included as ngspice keeps them
        self.frequency = numpy.arange(2501) * 10e6
        self.frequency[0] = 1e-3
        corners_fs = numpy.array([100000, 130000, 881250, 911250])
        self.time = 1e-15 * numpy.union1d(numpy.arange(0, 20000000, 2000), corners_fs)
        self.source = one_bit(unit_ramp, self.time)
        self.far = 0.5 * one_bit(rc_ramp, self.time)

    def write(self, s21=None, far=None, frequency=None):
        s21 = rc_s21(self.frequency) if s21 is None else s21
        frequency = self.frequency if frequency is None else frequency
        far = self.far if far is None else far
        s11 = rc_s11(frequency)
        write_table(self.folder / channel_check.SPARAMETER_FILE,
                    ["frequency", "s21_real", "s21_imag", "s11_real", "s11_imag", "s22_real",
                     "s22_imag"], [frequency, s21.real, s21.imag, s11.real, s11.imag, s11.real,
                                   s11.imag])
        write_table(self.folder / channel_check.PULSE_FILE, ["time", "v(source)", "v(far)"],
                    [self.time, self.source, far])
        write_pod(self.folder / channel_check.POD_FILE, pod_columns())

    def test_known_answer(self):
        self.write()
        figures = channel_check.check(self.folder)
        self.assertLess(figures["pulse_fft_error_pct"], 0.2)
        self.assertAlmostEqual(figures["pulse_peak_mv"], 1e3 * numpy.max(self.far), places=3)
        # |S11| of the shunt capacitor rises with frequency, so the worst is at 5 GHz
        product = 2 * numpy.pi * 5e9 * TAU
        self.assertAlmostEqual(figures["return_loss_db"],
                               -20 * numpy.log10(product / numpy.hypot(1, product)), places=4)
        self.assertAlmostEqual(figures["delay_ns"], 1e9 * POD_DELAY, delta=0.005)

    def test_fft_alone_matches_closed_form(self):
        computed = channel_check.pulse_from_s21(10e6, rc_s21(self.frequency), self.time,
                                                self.source)
        error = numpy.max(numpy.abs(computed - self.far)) / numpy.max(self.far)
        self.assertLess(error, 2e-3)

    def test_factor_of_two_in_both_orders(self):
        self.write(far=2.0 * self.far)
        self.assertGreater(channel_check.check(self.folder)["pulse_fft_error_pct"], 40.0)
        self.write(s21=2.0 * rc_s21(self.frequency))
        self.assertGreater(channel_check.check(self.folder)["pulse_fft_error_pct"], 90.0)

    def test_one_ui_late(self):
        late = 0.5 * one_bit(rc_ramp, self.time - UI)
        self.write(far=late)
        self.assertGreater(channel_check.check(self.folder)["pulse_fft_error_pct"], 50.0)

    def test_sign(self):
        self.write(far=-self.far)
        self.assertGreater(channel_check.check(self.folder)["pulse_fft_error_pct"], 150.0)

    def test_uneven_frequency_grid_raises(self):
        uneven = self.frequency.copy()
        uneven[100] += 1e6
        self.write(frequency=uneven)
        with self.assertRaises(SimulationError):
            channel_check.check(self.folder)

    def test_short_sweep_raises(self):
        self.frequency = self.frequency[:1001]
        self.write()
        with self.assertRaises(SimulationError):
            channel_check.check(self.folder)

    def test_missing_files_raise(self):
        with self.assertRaises(SimulationError):
            channel_check.check(self.folder)
        for name in (channel_check.PULSE_FILE, channel_check.POD_FILE):
            with self.subTest(missing=name):
                self.write()
                (self.folder / name).unlink()
                with self.assertRaises(SimulationError):
                    channel_check.check(self.folder)

    def test_garbled_files_raise(self):
        cases = [
            ("channel_s21_garbled.txt", channel_check.SPARAMETER_FILE),
            ("channel_sparameters_no_s22.txt", channel_check.SPARAMETER_FILE),
            ("channel_pulse_truncated.txt", channel_check.PULSE_FILE),
            ("channel_pulse_nan.txt", channel_check.PULSE_FILE),
            ("channel_pod_no_vddq.txt", channel_check.POD_FILE),
        ]
        for case, target in cases:
            with self.subTest(case=case):
                self.write()
                shutil.copy(CASES / case, self.folder / target)
                with self.assertRaises(SimulationError):
                    channel_check.check(self.folder)

    def test_command_prints_only_figures(self):
        self.write()
        result = subprocess.run([sys.executable, "-m", "kabdq.channel_check", str(self.folder)],
                                cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(len(lines), 6)
        for line in lines:
            self.assertRegex(line, re.compile(r"^[a-z_]+ = [-+0-9.e]+$"))

    def test_command_fails_without_data(self):
        result = subprocess.run([sys.executable, "-m", "kabdq.channel_check", str(self.folder)],
                                cwd=ROOT, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


class ReturnLoss(unittest.TestCase):
    """Reflections set by hand on the deck's 10 MHz grid."""

    def setUp(self):
        self.frequency = numpy.arange(2501) * 10e6
        self.frequency[0] = 1e-3

    def flat(self, level, peak=None):
        values = numpy.full(len(self.frequency), level, dtype=complex)
        if peak is not None:
            frequency, height = peak
            values[numpy.argmin(numpy.abs(self.frequency - frequency))] = height * 1j
        return values

    def test_known_answer(self):
        figure = channel_check.return_loss(self.frequency, self.flat(0.1), self.flat(0.05))
        self.assertAlmostEqual(figure, 20.0, places=6)

    def test_peak_above_five_ghz_is_ignored(self):
        near = self.flat(0.1, peak=(6e9, 0.5))
        self.assertAlmostEqual(channel_check.return_loss(self.frequency, near, self.flat(0.05)),
                               20.0, places=6)
        near = self.flat(0.1, peak=(4.99e9, 0.5))
        self.assertAlmostEqual(channel_check.return_loss(self.frequency, near, self.flat(0.05)),
                               -20 * numpy.log10(0.5), places=6)

    def test_factor_of_two(self):
        figure = channel_check.return_loss(self.frequency, self.flat(0.2), self.flat(0.05))
        self.assertAlmostEqual(figure, 20.0 - 20 * numpy.log10(2), places=6)

    def test_worst_port_in_both_orders(self):
        for near, far in ((0.1, 0.2), (0.2, 0.1)):
            with self.subTest(near=near, far=far):
                figure = channel_check.return_loss(self.frequency, self.flat(near), self.flat(far))
                self.assertAlmostEqual(figure, -20 * numpy.log10(0.2), places=6)

    def test_reflection_above_one_raises(self):
        with self.assertRaises(SimulationError):
            channel_check.return_loss(self.frequency, self.flat(0.1, peak=(2e9, 1.5)),
                                      self.flat(0.1))

    def test_short_sweep_raises(self):
        kept = self.frequency < 4e9
        with self.assertRaises(SimulationError):
            channel_check.return_loss(self.frequency[kept], self.flat(0.1)[kept],
                                      self.flat(0.1)[kept])

    def test_file_without_far_port_raises(self):
        with self.assertRaises(SimulationError):
            channel_check.read_reflections(CASES / "channel_sparameters_no_s22.txt")


class PodWrite(unittest.TestCase):
    """Waveforms whose low levels and excursion above VDDQ are set by hand."""

    def figures(self, **changes):
        return channel_check.pod_figures(pod_columns(**changes))

    def test_known_answer(self):
        figures = self.figures()
        self.assertAlmostEqual(figures["pod_low_drop_mv"], 120.0, delta=0.5)
        self.assertAlmostEqual(figures["pod_overshoot_mv"], 45.0, delta=0.1)

    def test_factor_of_two(self):
        figures = self.figures(far_low={1: 0.65, 4: 0.70, 7: 0.74}, bumps=((12e-9, 0.090),))
        self.assertAlmostEqual(figures["pod_low_drop_mv"], 240.0, delta=0.5)
        self.assertAlmostEqual(figures["pod_overshoot_mv"], 90.0, delta=0.1)

    def test_negative_drop_keeps_its_sign(self):
        figures = self.figures(far_low={1: 0.65, 4: 0.70, 7: 0.38})
        self.assertAlmostEqual(figures["pod_low_drop_mv"], -120.0, delta=0.5)

    def test_swapped_ends_raise(self):
        columns = pod_columns()
        columns["v(pod_near)"], columns["v(pod_far)"] = columns["v(pod_far)"], columns["v(pod_near)"]
        with self.assertRaises(SimulationError):
            channel_check.pod_figures(columns)

    def test_worst_overshoot_in_both_orders(self):
        for bumps in (((12e-9, 0.030), (20.5e-9, 0.045)), ((12e-9, 0.045), (20.5e-9, 0.030))):
            with self.subTest(bumps=bumps):
                self.assertAlmostEqual(self.figures(bumps=bumps)["pod_overshoot_mv"], 45.0, delta=0.1)

    def test_longest_run_in_both_orders(self):
        late = [1, 0, 1, 1, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 0, 1, 0, 0, 0, 0, 0, 0, 0,
                1, 1, 1, 1, 1, 1, 1]
        for bits in (POD_BITS, late):
            with self.subTest(bits="".join(map(str, bits))):
                self.assertAlmostEqual(self.figures(bits=bits)["pod_low_drop_mv"], 120.0, delta=0.5)

    def test_run_open_at_record_start_is_skipped(self):
        bits = [0] * 9 + POD_BITS[2:]
        near_low = {**NEAR_LOW, 9: 0.40}
        far_low = {**FAR_LOW, 9: 0.90}
        figures = self.figures(bits=bits, near_low=near_low, far_low=far_low, bumps=())
        self.assertAlmostEqual(figures["pod_low_drop_mv"], 120.0, delta=0.5)

    def test_no_run_of_zeros_raises(self):
        columns = pod_columns(bits=[1] * 30)
        with self.assertRaises(SimulationError):
            channel_check.pod_figures(columns)

    def test_far_end_that_never_falls_raises(self):
        columns = pod_columns()
        columns["v(pod_far)"] = numpy.full(len(columns["time"]), VDDQ)
        with self.assertRaises(SimulationError):
            channel_check.pod_figures(columns)

    def test_delay_known_answer(self):
        self.assertAlmostEqual(channel_check.channel_delay(pod_columns()), POD_DELAY, delta=5e-12)

    def test_delay_factor_of_two(self):
        delay = channel_check.channel_delay(pod_columns(delay=2 * POD_DELAY))
        self.assertAlmostEqual(delay, 2 * POD_DELAY, delta=5e-12)

    def test_delay_with_swapped_ends_raises(self):
        columns = pod_columns()
        columns["v(pod_near)"], columns["v(pod_far)"] = columns["v(pod_far)"], columns["v(pod_near)"]
        with self.assertRaises(SimulationError):
            channel_check.channel_delay(columns)

    def test_delay_with_missing_far_edge_raises(self):
        columns = pod_columns()
        far = columns["v(pod_far)"]
        # hold the far end high over one low bit, so its edges pair with the wrong ones
        window = (columns["time"] > 17 * UI + POD_DELAY - 0.2e-9) & \
                 (columns["time"] < 18 * UI + POD_DELAY + 0.2e-9)
        far[window] = VDDQ
        with self.assertRaises(SimulationError):
            channel_check.channel_delay(columns)

    def test_delay_with_flat_far_end_raises(self):
        columns = pod_columns()
        columns["v(pod_far)"] = numpy.full(len(columns["time"]), VDDQ)
        with self.assertRaises(SimulationError):
            channel_check.channel_delay(columns)

    def test_garbled_files_raise(self):
        folder = Path(tempfile.mkdtemp(prefix="channel_pod_"))
        self.addCleanup(shutil.rmtree, folder)
        columns = pod_columns()
        columns["v(pod_far)"][500] = numpy.nan
        write_pod(folder / channel_check.POD_FILE, columns)
        with self.assertRaises(SimulationError):
            channel_check.read_pod(folder / channel_check.POD_FILE)
        shutil.copy(CASES / "channel_pod_no_vddq.txt", folder / channel_check.POD_FILE)
        with self.assertRaises(SimulationError):
            channel_check.read_pod(folder / channel_check.POD_FILE)


class LumpedChannel(unittest.TestCase):
    """The channel netlist's generator against the distributed line it stands for."""

    def test_matched_lossless_line(self):
        frequency = numpy.array([100e6, 1e9, 3e9])
        for delay in (1e-9, 2e-9):
            with self.subTest(delay=delay):
                near, through, far = channel_fit.s_parameters(
                    channel_fit.line_abcd(frequency, 50.0, delay))
                self.assertLess(numpy.max(numpy.abs(near)), 1e-12)
                self.assertLess(numpy.max(numpy.abs(far)), 1e-12)
                expected = numpy.exp(-2j * numpy.pi * frequency * delay)
                self.assertLess(numpy.max(numpy.abs(through - expected)), 1e-12)

    def test_skin_cells_follow_the_conductor(self):
        cells = channel_fit.fit_skin()
        internal = channel_fit.DC_RESISTANCE / (4 * numpy.pi * channel_fit.SKIN_CORNER)
        self.assertAlmostEqual(sum(inductance for _, inductance in cells) / internal, 1.0, places=3)
        frequency = numpy.geomspace(10e6, 5e9, 200)
        fitted = channel_fit.cells_impedance(frequency, cells)
        target = channel_fit.Trace().conductor(frequency)
        self.assertLess(numpy.max(numpy.abs(fitted.real / target.real - 1)), 0.05)
        self.assertLess(numpy.max(numpy.abs(fitted.imag / target.imag - 1)), 0.06)

    def test_model_follows_the_line(self):
        model = channel_fit.LumpedChannel()
        frequency = numpy.array([640e6])
        loss_model = -20 * numpy.log10(abs(channel_fit.s_parameters(model.abcd(frequency))[1][0]))
        loss_line = -20 * numpy.log10(abs(channel_fit.s_parameters(model.trace.abcd(frequency))[1][0]))
        self.assertAlmostEqual(loss_model, loss_line, delta=0.1)
        self.assertGreater(loss_model, 4.0)
        sweep = numpy.arange(1, 1001) * 10e6
        near, _, far = channel_fit.s_parameters(model.abcd(sweep))
        self.assertLess(max(numpy.max(numpy.abs(near)), numpy.max(numpy.abs(far))), 0.1)

    def test_pod_write_through_a_short_channel(self):
        def through(frequency):
            return channel_fit.series_abcd(numpy.zeros(len(frequency), dtype=complex))

        for vdd in (1.2, 2.4):
            with self.subTest(vdd=vdd):
                columns = channel_fit.pod_write(through, vdd)
                low = numpy.interp(2e-9, columns["time"], columns["v(pod_near)"])
                self.assertAlmostEqual(low, vdd * 34 / 74, delta=1e-4)
                self.assertLess(numpy.max(numpy.abs(columns["v(pod_far)"] - columns["v(pod_near)"])),
                                1e-9)

    def test_netlist_is_generated(self):
        self.assertEqual(channel_fit.NETLIST.read_text(), channel_fit.LumpedChannel().netlist())

    def test_bad_parameters_raise(self):
        with self.assertRaises(ValueError):
            channel_fit.LumpedChannel(lumps=0)
        with self.assertRaises(ValueError):
            channel_fit.fit_skin(poles=(30e6, -1e9))
        with self.assertRaises(ValueError):
            channel_fit.fit_skin(band=(4e9, 10e6))


if __name__ == "__main__":
    unittest.main()
