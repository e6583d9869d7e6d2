"""Bench channel as lossless line segments between lumped loss cells, and its netlist."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from kabdq import channel_check
from kabdq.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "benches" / "parts" / "channel.sp"
DECK = ROOT / "benches" / "channel.sp"
LIGHT = 299792458.0

# stripline cross-section
LENGTH = 0.552
WIDTH = 90e-6
THICKNESS = 17.5e-6
RESISTIVITY = 1.72e-8
PERMITTIVITY = 4.2
IMPEDANCE = 50.0
TAN_DELTA = 0.025
DC_RESISTANCE = RESISTIVITY * LENGTH / (WIDTH * THICKNESS)
# Rdc sqrt(1 + j f/fc) meets Wheeler's incremental-inductance rule, 0.69 Rs/W, at high frequency.
SKIN_CORNER = DC_RESISTANCE ** 2 / (2 * numpy.pi * 4e-7 * numpy.pi * RESISTIVITY
                                    * (0.69 * LENGTH / WIDTH) ** 2)
DEBYE_CORNERS = (1e6, 1e7, 1e8, 1e9, 1e10, 1e11)

# model
# Equal lumps put a stop band where the spacing is half a wavelength, 10.8 GHz for 80 of them.
LUMPS = 80
SKIN_POLES = (30e6, 237e6, 1.88e9, 15e9)
SKIN_FIT_BAND = (10e6, 4e9)
# The 100 GHz branch is a plain capacitor below 10 GHz, so it goes into the line.
FOLDED_CORNERS = (1e11,)

# FFT of the POD write
FFT_STEP = 1e-12
FFT_PERIOD = 512e-9
FFT_TOP = 25e9


def _omega(frequency):
    return 2 * numpy.pi * numpy.asarray(frequency, dtype=float)


@dataclass
class Trace:
    """Totals of the whole trace, from its cross-section."""

    delay: float = LENGTH * numpy.sqrt(PERMITTIVITY) / LIGHT

    @property
    def inductance(self):
        return self.delay * IMPEDANCE

    @property
    def capacitance_1ghz(self):
        return self.delay / IMPEDANCE

    @property
    def branch_capacitance(self):
        return 2 * numpy.log(10) / numpy.pi * TAN_DELTA * self.capacitance_1ghz

    @property
    def high_frequency_capacitance(self):
        share = sum(1 / (1 + (1e9 / corner) ** 2) for corner in DEBYE_CORNERS)
        return self.capacitance_1ghz - self.branch_capacitance * share

    def conductor(self, frequency):
        """Rdc sqrt(1 + j f/fc), the resistance and internal inductance of the conductor."""
        return DC_RESISTANCE * numpy.sqrt(1 + 1j * numpy.asarray(frequency, dtype=float)
                                          / SKIN_CORNER)

    def debye(self, frequency, corners=DEBYE_CORNERS):
        s = 1j * _omega(frequency)
        return sum(s * self.branch_capacitance / (1 + s / (2 * numpy.pi * corner))
                   for corner in corners)

    def abcd(self, frequency):
        """Chain matrix of the distributed line."""
        s = 1j * _omega(frequency)
        impedance = s * self.inductance + self.conductor(frequency)
        admittance = s * self.high_frequency_capacitance + self.debye(frequency)
        gamma = numpy.sqrt(impedance * admittance)
        characteristic = numpy.sqrt(impedance / admittance)
        return numpy.array([[numpy.cosh(gamma), characteristic * numpy.sinh(gamma)],
                            [numpy.sinh(gamma) / characteristic, numpy.cosh(gamma)]])


def fit_skin(poles=SKIN_POLES, band=SKIN_FIT_BAND):
    """R||L cells at fixed poles whose sum with Rdc follows Rdc sqrt(1 + j f/fc) across the band.

    The resistances come from a least-squares fit of the relative error. One heavy row holds the
    low-frequency internal inductance, Rdc / (4 pi fc), exact. Returns (ohm, henry) pairs.
    """
    if len(poles) == 0 or min(poles) <= 0 or band[0] <= 0 or band[1] <= band[0]:
        raise ValueError("the skin fit needs positive poles and a rising band")
    frequency = numpy.geomspace(band[0], band[1], 400)
    s = 1j * _omega(frequency)
    excess = Trace().conductor(frequency) - DC_RESISTANCE
    weight = 1 / numpy.abs(excess + DC_RESISTANCE)
    rate = 2 * numpy.pi * numpy.asarray(poles, dtype=float)
    basis = s[:, None] / (s[:, None] + rate[None, :])
    internal = DC_RESISTANCE / (4 * numpy.pi * SKIN_CORNER)
    matrix = numpy.vstack([basis.real * weight[:, None], basis.imag * weight[:, None],
                           100.0 / (rate * internal)[None, :]])
    target = numpy.concatenate([excess.real * weight, excess.imag * weight, [100.0]])
    resistance = numpy.linalg.lstsq(matrix, target, rcond=None)[0]
    if numpy.any(resistance <= 0):
        raise ValueError("the skin fit gave a cell without positive resistance")
    return [(float(value), float(value / pole)) for value, pole in zip(resistance, rate)]


def cells_impedance(frequency, cells):
    s = 1j * _omega(frequency)
    return DC_RESISTANCE + sum(r * s * l / (r + s * l) for r, l in cells)


@dataclass
class LumpedChannel:
    """Equal lossless segments, each with a lump of 1/lumps of the loss in its middle."""

    lumps: int = LUMPS
    trace: Trace = field(default_factory=Trace)
    cells: list = field(default_factory=fit_skin)

    def __post_init__(self):
        if self.lumps < 1:
            raise ValueError("the channel needs at least one lump")

    @property
    def branch_corners(self):
        return tuple(corner for corner in DEBYE_CORNERS if corner not in FOLDED_CORNERS)

    @property
    def line_capacitance(self):
        return (self.trace.high_frequency_capacitance
                + self.trace.branch_capacitance * len(FOLDED_CORNERS))

    @property
    def line_impedance(self):
        return float(numpy.sqrt(self.trace.inductance / self.line_capacitance))

    @property
    def segment_delay(self):
        return float(numpy.sqrt(self.trace.inductance * self.line_capacitance)) / self.lumps

    def abcd(self, frequency):
        half = line_abcd(frequency, self.line_impedance, self.segment_delay / 2)
        lump = multiply(series_abcd(cells_impedance(frequency, self.cells) / self.lumps),
                        shunt_abcd(self.trace.debye(frequency, self.branch_corners) / self.lumps))
        segment = multiply(multiply(half, lump), half)
        result = segment
        for _ in range(self.lumps - 1):
            result = multiply(result, segment)
        return result

    def netlist(self):
        impedance = f"{self.line_impedance:.4g}"
        lines = [
            f"* Bench channel, {LENGTH * 1e3:.0f} mm of {IMPEDANCE:.0f} ohm FR-4 stripline, "
            "written by python3 -m kabdq.channel_fit",
            "",
            f"* {self.lumps} lossless segments of {self.segment_delay * 1e12:.2f} ps with a loss "
            "lump in the middle of each.",
            "* rel=10 stops a line from forcing a breakpoint at every delayed slope.",
            ".subckt channel near far",
            f"tline0 near 0 n0 0 z0={impedance} td={spice_value(self.segment_delay / 2)} rel=10",
        ]
        for index in range(1, self.lumps + 1):
            after = "far" if index == self.lumps else f"n{index}"
            delay = self.segment_delay / (2 if index == self.lumps else 1)
            lines.append(f"xlump{index} n{index - 1} m{index} channel_lump")
            lines.append(f"tline{index} m{index} 0 {after} 0 z0={impedance} "
                         f"td={spice_value(delay)} rel=10")
        lines += [".ends channel", "", f"* 1/{self.lumps} of the loss", ".subckt channel_lump a b",
                  f"* DC resistance and skin cells from {_frequency(SKIN_POLES[0])} to "
                  f"{_frequency(SKIN_POLES[-1])}"]
        lines.append(f"rdc a c0 {spice_value(DC_RESISTANCE / self.lumps)}")
        for index, (resistance, inductance) in enumerate(self.cells, start=1):
            after = "b" if index == len(self.cells) else f"c{index}"
            lines.append(f"rskin{index} c{index - 1} {after} "
                         f"{spice_value(resistance / self.lumps)}")
            lines.append(f"lskin{index} c{index - 1} {after} "
                         f"{spice_value(inductance / self.lumps)}")
        lines += ["", f"* Debye branches from {_frequency(self.branch_corners[0])} to "
                      f"{_frequency(self.branch_corners[-1])}",
                  f"* The {' and '.join(_frequency(corner) for corner in FOLDED_CORNERS)} branch "
                  "is a plain capacitor in the band, so it sits in the lines' capacitance."]
        capacitance = self.trace.branch_capacitance / self.lumps
        for index, corner in enumerate(self.branch_corners, start=1):
            resistance = 1 / (2 * numpy.pi * corner * capacitance)
            lines.append(f"rdebye{index} b d{index} {spice_value(resistance)}")
            lines.append(f"cdebye{index} d{index} 0 {spice_value(capacitance)}")
        lines.append(".ends channel_lump")
        return "\n".join(lines) + "\n"


def multiply(left, right):
    return numpy.einsum("ijf,jkf->ikf", left, right)


def series_abcd(impedance):
    one, zero = numpy.ones_like(impedance), numpy.zeros_like(impedance)
    return numpy.array([[one, impedance], [zero, one]])


def shunt_abcd(admittance):
    one, zero = numpy.ones_like(admittance), numpy.zeros_like(admittance)
    return numpy.array([[one, zero], [admittance, one]])


def line_abcd(frequency, impedance, delay):
    angle = _omega(frequency) * delay
    return numpy.array([[numpy.cos(angle) + 0j, 1j * impedance * numpy.sin(angle)],
                        [1j * numpy.sin(angle) / impedance, numpy.cos(angle) + 0j]])


def s_parameters(abcd, reference=50.0):
    """S11, S21 and S22 of a chain matrix between equal real port impedances."""
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    denominator = a + b / reference + c * reference + d
    return ((a + b / reference - c * reference - d) / denominator, 2 / denominator,
            (-a + b / reference - c * reference + d) / denominator)


def spice_value(number):
    for suffix, scale in (("meg", 1e6), ("k", 1e3), ("", 1.0), ("m", 1e-3), ("u", 1e-6),
                          ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(number) >= 0.9995 * scale:
            return f"{number / scale:.4g}{suffix}"
    return f"{number:.4g}"


def _frequency(value):
    for suffix, scale in (("GHz", 1e9), ("MHz", 1e6), ("kHz", 1e3)):
        if value >= scale:
            return f"{value / scale:g} {suffix}"
    return f"{value:g} Hz"


def _deck_number(text, pattern):
    match = re.search(pattern, text, re.MULTILINE)
    if not match:
        raise SimulationError(f"channel deck has no line matching {pattern!r}")
    value = match.group(1)
    scale = {"p": 1e-12, "f": 1e-15, "n": 1e-9}.get(value[-1], 1.0)
    return float(value.rstrip("pfn")) * scale


def pod_setup(vdd, deck=DECK):
    """Driver source breakpoints and the loads of the channel deck's POD write."""
    text = Path(deck).read_text()
    match = re.search(r"^vpod pod_source 0 pwl\((.*?)\)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise SimulationError("channel deck has no POD source")
    words = match.group(1).replace("+", " ").replace("{vdd}", repr(vdd)).split()
    numbers = [float(word[:-1]) * 1e-12 if word.endswith("p") else float(word) for word in words]
    loads = {
        "driver": _deck_number(text, r"^rdriver pod_source pod_near (\S+)"),
        "near": _deck_number(text, r"^cnear pod_near 0 (\S+)"),
        "termination": _deck_number(text, r"^rterm pod_far vddq (\S+)"),
        "far": _deck_number(text, r"^cfar pod_far 0 (\S+)"),
    }
    return numpy.array(numbers[0::2]), numpy.array(numbers[1::2]), loads


def pod_write(abcd_function, vdd, deck=DECK, record=32e-9):
    """Near and far ends of the channel deck's POD write, by FFT of the linear network.

    The source holds its last level for 8 ns past the record and then falls, so the response
    has settled at the low before the period wraps.
    """
    times, levels, loads = pod_setup(vdd, deck)
    times = numpy.append(times, [record + 8e-9, record + 8.04e-9])
    levels = numpy.append(levels, [levels[-1], 0.0])
    count = int(round(FFT_PERIOD / FFT_STEP))
    time = numpy.arange(count) * FFT_STEP
    source = numpy.interp(time, times, levels, right=0.0)
    frequency = numpy.fft.rfftfreq(count, FFT_STEP)
    used = frequency <= FFT_TOP
    band = frequency[used].copy()
    band[0] = 1e-3
    s = 1j * _omega(band)
    far_load = shunt_abcd(s * loads["far"] + 1 / loads["termination"])
    far = multiply(abcd_function(band), far_load)
    whole = multiply(multiply(series_abcd(numpy.full(len(band), loads["driver"] + 0j)),
                              shunt_abcd(s * loads["near"])), far)
    spectrum = numpy.fft.rfft(source)
    columns = {"time": time, "v(pod_source)": source, "v(vddq)": numpy.full(count, vdd)}
    for name, transfer in (("v(pod_near)", far[0, 0] / whole[0, 0]),
                           ("v(pod_far)", 1 / whole[0, 0])):
        full = numpy.zeros(len(spectrum), dtype=complex)
        full[used] = transfer
        # the termination pulls every node towards VDDQ by what the source does not
        columns[name] = numpy.fft.irfft(spectrum * full, count) + (1 - transfer[0].real) * vdd
    kept = time <= record
    return {name: values[kept] for name, values in columns.items()}


def compare(vdd):
    """Figures of the lumped model and of the distributed line it stands for."""
    model = LumpedChannel()
    sweep = numpy.arange(1, 1001) * 10e6
    rows = {}
    for name, abcd_function in (("model", model.abcd), ("line", model.trace.abcd)):
        reflection_near, transmission, reflection_far = s_parameters(abcd_function(sweep))
        loss = -20 * numpy.log10(abs(s_parameters(abcd_function(numpy.array([640e6])))[1][0]))
        pod = pod_write(abcd_function, vdd)
        figures = {"loss_db": loss}
        for top in (5e9, 10e9):
            kept = sweep <= top
            worst = max(abs(reflection_near[kept]).max(), abs(reflection_far[kept]).max())
            figures[f"return_loss_{top / 1e9:.0f}ghz_db"] = -20 * numpy.log10(worst)
        figures.update(channel_check.pod_figures(pod))
        figures["delay_ns"] = 1e9 * channel_check.channel_delay(pod)
        rows[name] = figures
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--compare", action="store_true",
                        help="print the model's figures beside the distributed line's, write nothing")
    parser.add_argument("--vdd", type=float, default=1.2, help="VDDQ of the POD write")
    args = parser.parse_args(argv)
    if args.compare:
        rows = compare(args.vdd)
        print(f"{'figure':24s} {'model':>10s} {'line':>10s}")
        for name in rows["model"]:
            print(f"{name:24s} {rows['model'][name]:10.4g} {rows['line'][name]:10.4g}")
        return 0
    NETLIST.write_text(LumpedChannel().netlist())
    print(f"wrote {NETLIST}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
