"""Pulse response of the bench channel from its S21, held against the transient, and its port and POD write figures."""

import argparse
import os
import sys
from pathlib import Path

import numpy

from kabdq.spice import SimulationError, read_columns

SPARAMETER_FILE = "channel_sparameters.txt"
PULSE_FILE = "channel_pulse.txt"
POD_FILE = "channel_pod.txt"
POD_COLUMNS = ["time", "v(pod_source)", "v(pod_near)", "v(pod_far)", "v(vddq)"]

# A 30 ps edge still has content near 20 GHz, so a shorter sweep would truncate the pulse.
LOWEST_TOP_FREQUENCY = 20e9
RETURN_LOSS_TOP = 5e9


def _read(path, names):
    try:
        columns = read_columns(path, names)
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable waveform data ({error})") from error
    for name in names:
        if len(columns[name]) < 4:
            raise SimulationError(f"{path}: only {len(columns[name])} rows")
        if not numpy.all(numpy.isfinite(columns[name])):
            raise SimulationError(f"{path}: column {name} is not finite")
    return columns


def _read_grid(path, names):
    columns = _read(path, ["frequency"] + names)
    frequency = columns["frequency"]
    step = (frequency[-1] - frequency[0]) / (len(frequency) - 1)
    if step <= 0:
        raise SimulationError(f"{path}: frequency does not rise")
    grid = numpy.arange(len(frequency)) * step
    if numpy.max(numpy.abs(frequency - grid)) > 1e-3 * step:
        raise SimulationError(f"{path}: frequencies are not a linear grid from DC")
    if frequency[-1] < LOWEST_TOP_FREQUENCY:
        raise SimulationError(f"{path}: sweep stops at {frequency[-1]:.3g} Hz, "
                              f"below {LOWEST_TOP_FREQUENCY:.3g} Hz")
    return step, columns


def read_s21(path):
    """Return the frequency step and S21 on the grid k * step, k = 0, 1, ..."""
    step, columns = _read_grid(path, ["s21_real", "s21_imag"])
    return step, columns["s21_real"] + 1j * columns["s21_imag"]


def read_reflections(path):
    """Return the frequencies and S11 and S22 of the same sweep."""
    _, columns = _read_grid(path, ["s11_real", "s11_imag", "s22_real", "s22_imag"])
    return (columns["frequency"], columns["s11_real"] + 1j * columns["s11_imag"],
            columns["s22_real"] + 1j * columns["s22_imag"])


def return_loss(frequency, near, far, top=RETURN_LOSS_TOP):
    """Worst return loss in dB of either port from the first point to the top frequency."""
    kept = frequency <= top
    if frequency[-1] < top or not numpy.any(kept):
        raise SimulationError(f"reflection sweep does not reach {top:.3g} Hz")
    worst = max(numpy.max(numpy.abs(near[kept])), numpy.max(numpy.abs(far[kept])))
    # A passive port reflects at most what it is sent, so more means a wrong formula.
    if worst > 1.0 + 1e-6:
        raise SimulationError(f"reflection {worst:.4g} above 1 at a passive port")
    if worst == 0:
        raise SimulationError("reflection is zero at every frequency")
    return float(-20 * numpy.log10(worst))


def _check_time(path, time):
    if time[0] != 0 or numpy.any(numpy.diff(time) <= 0):
        raise SimulationError(f"{path}: time must start at 0 and rise")


def read_pulse(path):
    """Return time, source voltage and far-end voltage of the transient."""
    columns = _read(path, ["time", "v(source)", "v(far)"])
    _check_time(path, columns["time"])
    return columns["time"], columns["v(source)"], columns["v(far)"]


def read_pod(path):
    """Return the columns of the POD write transient by name."""
    columns = _read(path, POD_COLUMNS)
    _check_time(path, columns["time"])
    return columns


def pulse_from_s21(step, s21, time, source):
    """Far-end voltage for the source waveform, from S21 by FFT, on the transient's time points.

    S21 is taken between matched ports, so the far end sees S21 / 2 of the open-circuit source.
    """
    period = 1.0 / step
    if time[-1] >= period:
        raise SimulationError(f"transient of {time[-1]:.3g} s is not shorter than the "
                              f"FFT period of {period:.3g} s")
    peak = numpy.max(numpy.abs(source))
    if peak == 0:
        raise SimulationError("source pulse is zero")

    # The source is taken as zero outside the transient, so it must start and end there.
    if abs(source[0]) > 1e-3 * peak or abs(source[-1]) > 1e-3 * peak:
        raise SimulationError("source pulse does not start and end at zero")

    median_step = float(numpy.median(numpy.diff(time)))
    count = max(int(numpy.ceil(period / median_step)), 2 * len(s21))
    uniform = numpy.arange(count) * (period / count)
    sampled = numpy.interp(uniform, time, source, right=0.0)

    spectrum = numpy.fft.rfft(sampled)
    transfer = numpy.zeros(len(spectrum), dtype=complex)
    used = min(len(s21), len(spectrum))
    transfer[:used] = s21[:used] / 2
    response = numpy.fft.irfft(spectrum * transfer, count)
    return numpy.interp(time, uniform, response)


def compare(step, s21, time, source, far):
    """Return the largest difference in percent of the transient's peak, and that peak in volts."""
    computed = pulse_from_s21(step, s21, time, source)
    peak = numpy.max(numpy.abs(far))
    if peak == 0:
        raise SimulationError("transient pulse response is zero")
    error_pct = 100.0 * numpy.max(numpy.abs(computed - far)) / peak
    return float(error_pct), float(peak)


def _crossings(time, signal, level, rising):
    """Times at which the signal crosses the level in one direction, linearly interpolated."""
    above = signal >= level
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def longest_low_run(time, source, vddq):
    """Return the start and end of the longest run of zeros in the driver source, and one UI.

    Only runs with both edges in the record count. The UI is the shortest time between edges.
    """
    level = 0.5 * vddq
    falls = _crossings(time, source, level, rising=False)
    rises = _crossings(time, source, level, rising=True)
    edges = numpy.sort(numpy.concatenate([falls, rises]))
    if len(edges) < 3:
        raise SimulationError("driver source has too few edges for a run of zeros")
    runs = [(fall, rises[rises > fall][0]) for fall in falls if numpy.any(rises > fall)]
    if not runs:
        raise SimulationError("driver source has no run of zeros that ends in the record")
    start, end = max(runs, key=lambda run: run[1] - run[0])
    return start, end, float(numpy.min(numpy.diff(edges)))


def low_drop(time, source, vddq, near, far):
    """Far-end low level less near-end low level at the end of the longest run of zeros.

    Each end is read half a UI before it crosses the midpoint of its own swing on the edge that
    ends the run, so the far end is read one channel delay after the near end.
    """
    start, end, unit = longest_low_run(time, source, vddq)
    levels = []
    crossing = end - unit / 2
    for name, signal in (("near", near), ("far", far)):
        middle = 0.5 * (numpy.min(signal) + numpy.max(signal))
        later = _crossings(time, signal, middle, rising=True)
        later = later[later > crossing]
        if len(later) == 0:
            raise SimulationError(f"{name} end never rises after the longest run of zeros")
        crossing = later[0]
        window = (time > crossing - (end - start) + unit / 2) & (time < crossing - unit / 2)
        if not numpy.any(window) or numpy.any(signal[window] >= middle):
            raise SimulationError(f"{name} end is not low for the run before its edge at "
                                  f"{crossing:.4g} s")
        levels.append(numpy.interp(crossing - unit / 2, time, signal))
    return float(levels[1] - levels[0])


def channel_delay(columns):
    """Mean delay from the near end to the far end, each edge taken at the midpoint of its own swing.

    Every midpoint crossing at the near end is paired with the far-end crossing of the same edge,
    so both ends must cross in the same order and direction.
    """
    time = columns["time"]
    ends = []
    for name in ("v(pod_near)", "v(pod_far)"):
        signal = columns[name]
        middle = 0.5 * (numpy.min(signal) + numpy.max(signal))
        rises = _crossings(time, signal, middle, rising=True)
        falls = _crossings(time, signal, middle, rising=False)
        ends.append(sorted([(moment, True) for moment in rises]
                           + [(moment, False) for moment in falls]))
    near, far = ends
    if len(near) < 2:
        raise SimulationError("near end has too few edges for a delay")
    far = [edge for edge in far if edge[0] > near[0][0]]
    count = min(len(near), len(far))
    if count < 2:
        raise SimulationError("far end has too few edges after the first near-end edge")
    delays = []
    for (near_time, near_rising), (far_time, far_rising) in zip(near[:count], far[:count]):
        if near_rising != far_rising:
            raise SimulationError(f"far-end edge at {far_time:.4g} s does not match the near-end "
                                  f"edge at {near_time:.4g} s")
        delays.append(far_time - near_time)
    delays = numpy.array(delays)
    # Every edge sees nearly the same line, so a spread of half a UI means edges paired wrongly.
    unit = numpy.min(numpy.diff([edge[0] for edge in near]))
    if numpy.max(delays) - numpy.min(delays) > unit / 2:
        raise SimulationError("edge delays spread over more than half a UI")
    return float(numpy.mean(delays))


def pod_figures(columns):
    """Near-end excursion above VDDQ, worst over the record, and the low drop."""
    time, source, vddq = columns["time"], columns["v(pod_source)"], columns["v(vddq)"]
    supply = float(numpy.median(vddq))
    if supply <= 0:
        raise SimulationError("VDDQ is not positive")
    overshoot = numpy.max(columns["v(pod_near)"] - vddq)
    drop = low_drop(time, source, supply, columns["v(pod_near)"], columns["v(pod_far)"])
    return {"pod_overshoot_mv": 1e3 * float(overshoot), "pod_low_drop_mv": 1e3 * drop}


def check(folder):
    folder = Path(folder)
    step, s21 = read_s21(folder / SPARAMETER_FILE)
    reflections = read_reflections(folder / SPARAMETER_FILE)
    time, source, far = read_pulse(folder / PULSE_FILE)
    pod = read_pod(folder / POD_FILE)

    error_pct, peak = compare(step, s21, time, source, far)
    figures = {"pulse_fft_error_pct": error_pct, "pulse_peak_mv": 1e3 * peak}
    figures["return_loss_db"] = return_loss(*reflections)
    figures.update(pod_figures(pod))
    figures["delay_ns"] = 1e9 * channel_delay(pod)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder of the channel deck (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        print("channel check: no run folder and no $SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = check(args.folder)
    except SimulationError as error:
        print(f"channel check failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
