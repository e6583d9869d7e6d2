"""Model tables of the corner at three temperatures, from the block runs and the read step bench."""

import argparse
import concurrent.futures
import dataclasses
import functools
import heapq
import itertools
import math
import re
import resource
import sys
import threading
import time
from pathlib import Path

import numpy

from kabdq import dram, model
from kabdq.blocks import driver, dqs_path, slicer_deser
from kabdq.interface import CK, POD_LOW_SHARE, UI
from kabdq.lane import channel_delay
from kabdq.measure import edge_times, finite_array, finite_scalar, positive_scalar, waveform, whole_number
from kabdq.measure.sampler import crossings
from kabdq.measure.strobe import strobe_distortion
from kabdq.model import temperature_rows
from kabdq.sources import POWER_UP, pwl_text
from kabdq.spice import ROOT, Session, SimulationError, read_columns

TRIM_CODES = 32
DELAY_CODES = 128
RING_CODES = (0, 64, 127)
OFF_OHM = 1e9

# read step bench
STEP_DT = 10e-12
STEP_SPAN = 16e-9
STEP_EDGE = 80e-12
STEP_MAX_STEP = 20e-12
# A run from the operating point needs only two clock periods of kickback ahead of the edge's
# arrival. Where the operating point fails (ss at -40 C did), the run starts from zero with the
# supplies ramping, and the power-up wave needs two round trips of the line (15.4 ns) to settle.
DRIVER_EDGE_AT = {"operating": 2e-9, "ramp": 16e-9}
CLOCK_START = {"operating": 0.5e-9, "ramp": 1e-9}
CLOCK_EDGE = 40e-12
# kickback ripple, one clock period ending this far ahead of an edge's arrival at the pad
RIPPLE_GUARD = 0.3e-9
RIPPLE_POINTS = 1024
RIPPLE_PASSES = 4

# aperture bench
APERTURE_AMPLITUDES = (0.1, 0.2)
# Each run starts from its operating point, which holds until the data edge, so the earliest
# edge of the search comes 50 ps after the start.
APERTURE_CLOCK = 0.55e-9
# The flip lies about 300 ps ahead of the clock behind the slicer's input section, and up to
# 100 ps after it without one.
APERTURE_WINDOW = (APERTURE_CLOCK - 0.5e-9, APERTURE_CLOCK + 0.3e-9)
APERTURE_STEPS = 10
APERTURE_DATA_EDGE = 30e-12

# The mismatch bench does not hand its sigma over yet, so the slicer's own offset sigma is
# the design value of the input pair until it does.
OFFSET_SIGMA_MV = 5.0

STEP_STARTS = {"operating": "from its operating point",
               "ramp": "from zero with the supplies ramping, because its operating point failed"}

SCALARS = ("temp_c", "vddq_v", "zq_offset_mv", "offset_sigma_mv", "dqs_pad_ps", "dqs_insertion_ps",
           "step_dt_ps", "rx_dcd_ps", "buf_skew_ps", "aperture_ps", "max_step_ps")
STEP_TABLES = ("step_rise_mv", "step_fall_mv")
NAMES = SCALARS[:2] + ("rpu_ohm", "rpd_ohm", "vref_share", "trim_offset_mv") + SCALARS[2:6] \
    + ("dqs_delay_ps", "ring_period_ps", "step_dt_ps") + STEP_TABLES + SCALARS[7:] + ("dcc_ps", "dcc_rise_ps")


# jobs

# ngspice runs a blocks or lane process keeps going at once, about the machine's cores
DECK_LIMIT = 8


def when_done(needs, action):
    """Call action() in the thread that gives the last of the futures its result, at once if
    there are none."""
    left = [len(needs)]
    lock = threading.Lock()

    def one_done(_):
        with lock:
            left[0] -= 1
            last = left[0] == 0
        if last:
            action()

    if not needs:
        action()
    for need in needs:
        need.add_done_callback(one_done)


class Jobs:
    """Jobs on threads of their own, each started once the futures it needs have their results.

    At most `limit` jobs that simulate run at once. A free place goes to the ready job that was
    submitted first, so the order of submission is the order of priority.
    """

    def __init__(self, limit=DECK_LIMIT, stream=sys.stderr):
        self.stream = stream
        self.free = limit
        self.ready = []
        self.order = itertools.count()
        self.condition = threading.Condition()
        self.threads = []
        self.started = time.time()

    def __enter__(self):
        return self

    def __exit__(self, *failure):
        for thread in self.threads:
            thread.join()

    @staticmethod
    def done(value):
        future = concurrent.futures.Future()
        future.set_result(value)
        return future

    def submit(self, name, function, *needs, simulates=True):
        """The future of function(*results of needs). A ValueError fails the job as a
        SimulationError named after it, and a failed need fails the job with the same error.

        A job that does not simulate runs in the thread that gives its last need a result, before
        that job gives up its place, so the simulations that wait for the arithmetic queue first.
        """
        future = concurrent.futures.Future()
        future.set_running_or_notify_cancel()
        rank = next(self.order)

        def failed():
            errors = [need.exception() for need in needs if need.exception() is not None]
            if errors:
                future.set_exception(errors[0])
            return bool(errors)

        def run(inputs):
            began = time.time()
            try:
                found = function(*inputs)
            except ValueError as error:
                failure = SimulationError(f"{name}: {error}")
                failure.__cause__ = error
                future.set_exception(failure)
            except BaseException as error:
                future.set_exception(error)
            else:
                now = time.time()
                if self.stream is not None:
                    print(f"# {name}: {now - began:.1f} s, done at {now - self.started:.1f} s", file=self.stream)
                future.set_result(found)

        def queue():
            if not failed():
                with self.condition:
                    heapq.heappush(self.ready, rank)
                    self.condition.notify_all()
                thread = threading.Thread(target=simulate, name=name)
                self.threads.append(thread)
                thread.start()

        def simulate():
            self.acquire(rank)
            try:
                run([need.result() for need in needs])
            finally:
                # after the result, so the jobs that needed it queue for this place first
                self.release()

        def calculate():
            if not failed():
                run([need.result() for need in needs])

        when_done(needs, queue if simulates else calculate)
        return future

    def acquire(self, rank):
        with self.condition:
            while self.free == 0 or self.ready[0] != rank:
                self.condition.wait()
            heapq.heappop(self.ready)
            self.free -= 1
            self.condition.notify_all()

    def release(self):
        with self.condition:
            self.free += 1
            self.condition.notify_all()


# temperature rows

TEMP_LINE = re.compile(r"^\s*\.temp\b(.*)$", re.IGNORECASE)
OPTION_TEMP = re.compile(r"^\s*\.options?\b.*\btemp\s*=", re.IGNORECASE)


def header_at(text, celsius):
    """The corner's model header with its one `.temp` line set to celsius; anything else is kept."""
    celsius = finite_scalar("temperature", celsius)
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if TEMP_LINE.match(line)]
    if len(found) != 1:
        raise ValueError(f"the header holds {len(found)} .temp lines, not exactly one")
    if any(OPTION_TEMP.match(line) for line in lines):
        raise ValueError("the header sets the temperature in an .option line too")
    value = TEMP_LINE.match(lines[found[0]]).group(1).split()
    try:
        if len(value) != 1:
            raise ValueError
        float(value[0])
    except ValueError:
        raise ValueError(f"unreadable temperature line {lines[found[0]].strip()!r}") from None
    lines[found[0]] = f".temp {celsius:g}"
    return "\n".join(lines) + "\n"


def session_at(session, celsius):
    """A session in its own subfolder that runs the same decks at another temperature."""
    folder = session.dir / f"temp_{celsius:g}".replace("-", "m")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_at(session.header.read_text(), celsius))
    corner = dataclasses.replace(session.corner, temp=celsius)
    return Session(folder, corner, header, session.netlist)


# driver, Vref and trim

def driver_tables(session):
    """Slice and Vref tables, from the driver block run of the same session where it left them."""
    if "slice_ohm" in session.tables and "vref_v" in session.tables:
        (pull_up, pull_down), (vref, rail) = session.tables["slice_ohm"], session.tables["vref_v"]
    else:
        pull_up, pull_down = driver.slice_sweep(session)
        vref, rail = driver.vref_table(session)
    return {
        "rpu_ohm": [OFF_OHM] + [float(value) for value in pull_up],
        "rpd_ohm": [OFF_OHM] + [float(value) for value in pull_down],
        "vref_share": [float(value) / rail for value in vref],
    }


def trim_table(session, figures=None):
    if figures is None:
        figures = slicer_deser.trim_sweep(session, session.corner.vdd)
    return [figures[f"slicer_trim_offset_{code:02d}_mv"] for code in range(TRIM_CODES)]


# DQS path

def delay_tables(path_figures, line_delays, ring_ns):
    """Insertion, added delay per code, ring period per code and timing terms, all in ps.

    path_figures holds the dqs_path block figures, line_delays the line delay in s of every
    code (mean of both DQS edges) and ring_ns the ring periods in ns at RING_CODES.
    """
    line = finite_array("line delays", [line_delays[code] for code in range(DELAY_CODES)]) * 1e12
    added = line - line[0]
    periods = {code: 1e3 * positive_scalar(f"ring period at code {code}", ring_ns[code]) for code in RING_CODES}
    insertion = path_figures["dqs_insertion_ps"] - path_figures["dqs_path_dcd_ps"] / 2
    return {
        "dqs_insertion_ps": insertion,
        "dqs_delay_ps": [float(value) for value in added],
        "ring_period_ps": ring_table(periods, added),
        "buf_skew_ps": path_figures["dqs_buf_skew_ps"],
        "max_step_ps": path_figures["dqs_step_ps"],
    }


def ring_table(periods, added):
    """Ring period in ps of every code from the ring runs at a few codes and the added delays in ps.

    A ring period is twice the loop delay, so it follows P(0) + 2 d(c). What the ring runs find
    beyond that is spread linearly in code between the measured codes.
    """
    added = finite_array("added delays", added)
    codes = sorted(periods)
    if len(codes) < 2 or codes[0] != 0 or codes[-1] != added.size - 1:
        raise ValueError(f"ring periods at codes {codes} do not span codes 0 to {added.size - 1}")
    base = positive_scalar("ring period at code 0", periods[0])
    residual = [positive_scalar(f"ring period at code {code}", periods[code]) - base - 2 * added[code]
                for code in codes]
    correction = numpy.interp(numpy.arange(added.size), codes, residual)
    return [float(value) for value in base + 2 * added + correction]


# read step response

def subckt_ports(path, name):
    """Port names of subcircuit `name` in a SPICE file, continuation lines included."""
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                fields += more[1:].split()
            return [field for field in fields[2:] if "=" not in field]
    raise ValueError(f"no subcircuit {name} in {path}")


def instance(name, cell, ports, nets):
    """An instance line that connects every port of `cell` by name; a port left out is an error."""
    missing = [port for port in ports if port not in nets]
    extra = [port for port in nets if port not in ports]
    if missing or extra:
        raise ValueError(f"{cell}: ports {missing} have no net and nets {extra} have no port")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def bits(code, width, high):
    return {index: high if (code >> index) & 1 else "0" for index in range(width)}


def read_step_deck(session, termination_code, pull_down_code, vref_code, trim_code, direction,
                   start="operating"):
    """A rising or falling step (direction "rise" or "fall") from the bench DRAM to both slicers,
    from its DC level.

    The deck holds what the lane has between the DRAM and the slicer gates: the channel, the pin
    with its termination on, the Vref ladder and the slicer pair, clocked as in a read. The run
    starts from its operating point, or with start="ramp" from zero with the supplies ramping up.
    """
    vdd = session.corner.vdd
    edge_at = DRIVER_EDGE_AT[start]
    clock_start = CLOCK_START[start]
    stop = edge_at + STEP_SPAN
    ramp = start == "ramp"

    def supplied(level):
        return pwl(powered(level)) if ramp else f"{level:g}"

    def held(level):
        return powered(level) if ramp else [(0.0, level)]
    slicer_ports = subckt_ports(session.netlist, "slicer")
    reference_ports = subckt_ports(session.netlist, "dqs_ref")
    lines = [session.deck_prelude("read channel step response at the slicer gates"),
             f".include {ROOT / 'circuits' / 'levels' / 'io_pin.sp'}",
             f".include {ROOT / 'benches' / 'parts' / 'channel.sp'}",
             f".include {ROOT / 'benches' / 'parts' / 'dram.sp'}",
             slicer_deser.BENCH_CELLS,
             f"vdd vdd 0 {supplied(vdd)}",
             f"vddq vddq 0 {supplied(vdd)}"]

    # The DQS channel and pin equal the DQ ones, and the strobe receiver adds about 1 ps of
    # loading there, so the DQS pad crossing is taken on the DQ pad against the receiver's own
    # reference. That leaves a whole DQS pin and path out of the run.
    lines.append(instance("xreference", "dqs_ref", reference_ports, {"vref_dqs": "vref_dqs", "vdd": "vdd", "vss": "0"}))

    rise_clock, fall_clock = slicer_clocks(edge_at + channel_delay(vdd), clock_start, stop, vdd)
    lines += [f"vclock_rise clock_rise_src 0 {pwl(rise_clock)}",
              f"vclock_fall clock_fall_src 0 {pwl(fall_clock)}"]

    pull_up = driver.code_nets(termination_code)
    pull_down = driver.code_nets(pull_down_code)
    vref_bits = driver.code_nets(vref_code, one="vdd")
    trim = {f"t{index}": net for index, net in bits(trim_code, 5, "vdd").items()}
    if direction not in ("rise", "fall"):
        raise ValueError(f"unknown step direction {direction!r}")
    name = direction
    begin, end = (0.0, vdd) if direction == "rise" else (vdd, 0.0)
    edge = held(begin) + [(edge_at - STEP_EDGE / 2, begin), (edge_at + STEP_EDGE / 2, end)]
    lines += [
        f"\n* {name} step",
        f"vdrive_{name} drive_{name} 0 {pwl(edge)}",
        f"xdram_{name} dq_dram_{name} dqs_idle_{name} vddq 0 drive_{name} 0 vdd 0 dram_model",
        f"xchannel_{name} dq_pad_{name} dq_dram_{name} channel",
        f"xpin_{name} 0 0 vddq {pull_up} {pull_down} dq_pad_{name} vddq 0 io_pin",
        f"xvref_{name} {vref_bits} vref_{name} vddq 0 vref_ladder",
        f"xclock_rise_{name} clock_rise_src clk_r_{name} vdd 0 slicer_bench_clock",
        f"xclock_fall_{name} clock_fall_src clk_f_{name} vdd 0 slicer_bench_clock"]
    for side in ("rise", "fall"):
        nets = {"inp": f"dq_pad_{name}", "inn": f"vref_{name}", "clk": f"clk_{side[0]}_{name}",
                "cal_en": "0", "outp": f"{side}_p_{name}", "outn": f"{side}_n_{name}",
                "vdd": "vdd", "vss": "0", **trim}
        lines += [instance(f"xslicer_{side}_{name}", "slicer", slicer_ports, nets),
                  f"xload_{side}_{name} {side}_p_{name} {side}_n_{name} vdd 0 slicer_bench_load"]
    lines += ["* pad to slicers and receiver, about 150 um, as in the lane",
              f"xcw_dq_pad_{name} dq_pad_{name} 0 cparasitic c=25f",
              f"xcw_vref_{name} vref_{name} 0 cparasitic c=25f"]
    vectors = " ".join(step_vectors(direction))
    lines += [f".save {vectors}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran 2p {stop:.6e} 0 {STEP_MAX_STEP:.3e}",
              f"wrdata read_step_{direction}.txt {vectors}",
              # a failed operating point leaves no time vector, so this line is missing then
              "let reached = time[length(time) - 1]",
              'echo "RESULT step_stop $&reached"',
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def slicer_clocks(arrival, clock_start, stop, vdd):
    """PWL points of the rise and fall slicer clocks for a data edge at the pad at `arrival`.

    The clocks run from clock_start so kickback is periodic before the edge arrives, with their
    edges half a UI after the expected data edges at the pad, as after training. Both start low,
    and the one that is high before the first edge rises at clock_start.
    """
    opened = clock_start + CLOCK_EDGE
    moment = arrival + UI / 2 - math.ceil((arrival + UI / 2 - clock_start - UI) / (2 * UI)) * 2 * UI
    high = True
    while moment <= opened:
        moment, high = moment + UI, not high
    rise_clock, fall_clock = [(0.0, 0.0)], [(0.0, 0.0)]
    (fall_clock if high else rise_clock).extend([(clock_start, 0.0), (opened, vdd)])
    while moment < stop:
        level = vdd if high else 0.0
        rise_clock += [(moment, vdd - level), (moment + CLOCK_EDGE, level)]
        fall_clock += [(moment, level), (moment + CLOCK_EDGE, vdd - level)]
        moment, high = moment + UI, not high
    return rise_clock, fall_clock


def pwl(points):
    return "pwl(" + " ".join(f"{moment:.6e} {level:.6g}" for moment, level in points) + ")"


def powered(level):
    """A level that rises with the supplies, so the run starts from an operating point at zero."""
    return [(0.0, 0.0), (POWER_UP[0], 0.0), (POWER_UP[1], level)]


def step_vectors(direction):
    return [f"v(xslicer_rise_{direction}.gate_p)", f"v(dq_pad_{direction})", "v(vref_dqs)"]


def step_table(time, volts, edge_time, step, span):
    """The waveform in mV on a grid of `step` s from edge_time for `span` s, interpolated linearly."""
    time, volts = waveform("step response", time, volts)
    edge_time = finite_scalar("edge time", edge_time)
    step = positive_scalar("step", step)
    span = positive_scalar("span", span)
    count = int(round(span / step)) + 1
    grid = edge_time + step * numpy.arange(count)
    if grid[0] < time[0] or grid[-1] > time[-1] * (1 + 1e-12):
        raise ValueError(f"the grid from {grid[0]:.6g} to {grid[-1]:.6g} s leaves the waveform's "
                         f"{time[0]:.6g} to {time[-1]:.6g} s")
    return 1e3 * numpy.interp(grid, time, volts)


def check_step(name, table, rising, least_mv):
    """A step must move at least least_mv the right way between its first and last entries."""
    table = finite_array(name, table)
    moved = table[-1] - table[0]
    if (moved if rising else -moved) < least_mv:
        raise ValueError(f"{name} moves {moved:.1f} mV, not at least {least_mv:.1f} mV "
                         f"{'up' if rising else 'down'}")
    return table


def pad_delay(time, volts, level, edge_time, rising):
    """Time in s from edge_time to the first crossing of level after it, in the step's direction."""
    found = crossings(time, volts, level, "rise" if rising else "fall")
    found = found[found > finite_scalar("edge time", edge_time)]
    if found.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V "
                         f"after {edge_time:.6g} s")
    return float(found[0] - edge_time)


def periodic_part(time, volts, start, period, points=RIPPLE_POINTS):
    """One period of the wave from start: (start, deviation from the mean at `points` phases, mean)."""
    time, volts = waveform("ripple", time, volts)
    start = finite_scalar("ripple start", start)
    period = positive_scalar("ripple period", period)
    if start < time[0] or start + period > time[-1]:
        raise ValueError(f"the period from {start:.6g} s does not lie inside the wave's "
                         f"{time[0]:.6g} to {time[-1]:.6g} s")
    values = numpy.interp(start + period * numpy.arange(points) / points, time, volts)
    return start, values - values.mean(), float(values.mean())


def without_ripple(time, volts, before, after, period):
    """The wave less the clock ripple of its first level, blended into that of its final level as
    the step moves. before and after come from periodic_part, taken at the two levels."""
    time, volts = waveform("step response", time, volts)

    def ripple(part):
        start, deviation = part[0], finite_array("ripple", part[1])
        grid = period * numpy.arange(deviation.size) / deviation.size
        return numpy.interp((time - start) % period, grid, deviation, period=period)

    first, last = ripple(before), ripple(after)
    initial = before[2]
    final = periodic_part(time, volts, time[-1] - period, period)[2]
    if abs(final - initial) < 3 * max(numpy.ptp(first), numpy.ptp(last), 1e-6):
        raise ValueError(f"a step of {final - initial:.4g} V is too small against its clock ripple")
    # how far the step has moved decides the blend, and a few passes take the ripple out of that too
    clean = volts - first
    for _ in range(RIPPLE_PASSES):
        share = numpy.clip((clean - initial) / (final - initial), 0.0, 1.0)
        clean = volts - (1 - share) * first - share * last
    return clean


def step_run(session, codes, direction):
    """Waveforms of one step run, from the operating point or, when that fails, from the ramp."""
    failures = []
    for start in DRIVER_EDGE_AT:
        deck = read_step_deck(session, *codes, direction, start)
        try:
            result = session.run(f"read_step_{direction}", deck, ["step_stop"])
            stop = DRIVER_EDGE_AT[start] + STEP_SPAN
            if abs(result["step_stop"] - stop) > STEP_DT:
                raise SimulationError(f"read_step_{direction} stopped at {result['step_stop']:.6g} s, "
                                      f"not {stop:.6g} s")
        except SimulationError as error:
            failures.append(f"{start}: {error}")
            continue
        columns = read_columns(session.dir / f"read_step_{direction}.txt", ["time"] + step_vectors(direction))
        return {"time": columns["time"], "gate": columns[f"v(xslicer_rise_{direction}.gate_p)"],
                "pad": columns[f"v(dq_pad_{direction})"], "reference": columns["v(vref_dqs)"],
                "edge_at": DRIVER_EDGE_AT[start], "start": start}
    raise SimulationError(f"read_step_{direction} failed from both starts: " + "; ".join(failures))


def step_tables(session, termination_code, pull_down_code, vref_code, trim_code):
    """Step tables from a rising and a falling run, side by side."""
    codes = (termination_code, pull_down_code, vref_code, trim_code)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        running = {direction: pool.submit(step_run, session, codes, direction) for direction in ("rise", "fall")}
        waves = {direction: future.result() for direction, future in running.items()}
    tables = step_analysis(waves, session.corner.vdd)
    tables["step_start"] = "ramp" if "ramp" in (waves["rise"]["start"], waves["fall"]["start"]) else "operating"
    return tables


def step_analysis(waves, vdd):
    """Step tables in mV and the DQS pad delay in ps from the rising and falling runs' waveforms.

    waves maps "rise" and "fall" to the run's time, gate, pad and reference arrays and its
    edge_at. Each slicer's kickback puts a ripple at the clock period on its gate, which the
    model would add up once for every edge in the window, so the ripple of the levels before and
    after the step is taken out. Each level's ripple comes from the last clock period before an
    edge arrives, in the run that idles at that level.
    """
    missing = [f"{name} {key}" for name in ("rise", "fall") for key in ("time", "gate", "pad", "reference", "edge_at")
               if key not in waves.get(name, {})]
    if missing:
        raise ValueError(f"the step runs give no {', '.join(missing)}")
    swing_mv = 0.25 * 1e3 * vdd * (1 - POD_LOW_SHARE)
    delays, ripples = {}, {}
    for name, rising in (("rise", True), ("fall", False)):
        wave = waves[name]
        edge_at = finite_scalar("edge time", wave["edge_at"])
        # the reference divider settles slowly behind its decoupling, so its last value is used
        reference = float(finite_array("reference", wave["reference"])[-1])
        delays[name] = pad_delay(wave["time"], wave["pad"], reference, edge_at, rising)
        quiet = edge_at + delays[name] - RIPPLE_GUARD - CK
        ripples[name] = periodic_part(wave["time"], wave["gate"], quiet, CK)

    tables = {"step_dt_ps": STEP_DT * 1e12, "dqs_pad_ps": 1e12 * (delays["rise"] + delays["fall"]) / 2}
    for name, other, rising in (("rise", "fall", True), ("fall", "rise", False)):
        wave = waves[name]
        gate = without_ripple(wave["time"], wave["gate"], ripples[name], ripples[other], CK)
        table = check_step(f"step_{name}_mv", step_table(wave["time"], gate, wave["edge_at"], STEP_DT, STEP_SPAN),
                           rising, swing_mv)
        tables[f"step_{name}_mv"] = [float(value) for value in table]
        tables[f"ripple_{name}_mv"] = 1e3 * float(numpy.ptp(ripples[name][1]))
    return tables


# slicer aperture

def aperture_deck(session, trim_code, threshold):
    """Bisection of the data edge time against the clock at which a single slicer's decision flips.

    Rising and falling data, each at every amplitude of APERTURE_AMPLITUDES either side of the
    slicer's own threshold at the trim code (Vref plus `threshold`, in V). The residual offset
    reaches the model through the trim table, so the aperture is kept a timing figure alone and
    a slicer whose offset the trim cannot null still has its flip bracketed.
    """
    vdd = session.corner.vdd
    clock_at = APERTURE_CLOCK
    trim = {f"t{index}": net for index, net in bits(trim_code, 5, "vdd").items()}
    nets = {"inp": "pad", "inn": "vref", "clk": "clk", "cal_en": "0", "outp": "outp", "outn": "outn",
            "vdd": "vdd", "vss": "0", **trim}
    slicer = instance("xslicer", "slicer", subckt_ports(session.netlist, "slicer"), nets)
    deck = session.deck_prelude("slicer aperture, data edge against clock edge")
    deck += slicer_deser.BENCH_CELLS
    deck += f"""
.param amplitude=0.02 direction=1 data_at={clock_at:.5e} threshold={threshold:.5e}
vdd vdd 0 {{vdd}}
vclock clock_source 0 pwl(0 0 {clock_at - CLOCK_EDGE / 2:.5e} 0 {clock_at + CLOCK_EDGE / 2:.5e} {{vdd}})
xclock clock_source clk vdd 0 slicer_bench_clock
vref vref_source 0 {{{slicer_deser.POD_MID_SHARE}*vdd}}
rref vref_source vref {slicer_deser.VREF_OHM}
cref vref 0 {slicer_deser.VREF_FARAD}
vdiff pad_source vref_source pwl(0 {{threshold-direction*amplitude}} {{data_at-{APERTURE_DATA_EDGE / 2:.4e}}} {{threshold-direction*amplitude}} {{data_at+{APERTURE_DATA_EDGE / 2:.4e}}} {{threshold+direction*amplitude}})
rpad pad_source pad 50
{slicer}
xload outp outn vdd 0 slicer_bench_load
"""
    control = [".save v(outp) v(outn)", ".control", "let case = 0"]
    for amplitude in APERTURE_AMPLITUDES:
        for direction in (1, -1):
            control += [
                f"alterparam amplitude = {amplitude}",
                f"alterparam direction = {direction}",
                f"let low = {APERTURE_WINDOW[0]:.5e}",
                f"let high = {APERTURE_WINDOW[1]:.5e}",
                "let step = 0",
                f"while step lt {APERTURE_STEPS}",
                "let middle = (low + high) / 2",
                "alterparam data_at = $&middle",
                "reset",
                f"tran 5p {clock_at + 0.45e-9:.5e}",
                "let last = length(v(outp)) - 1",
                "let split = v(outp)[last] - v(outn)[last]",
                # an edge early enough is seen, so the decision follows the final level
                f"let seen = {direction} * split gt 0",
                "if seen",
                "let low = middle",
                "else",
                "let high = middle",
                "end",
                "destroy all",
                "let step = step + 1",
                "end",
                "let flip = (low + high) / 2",
                'echo "RESULT flip_$&case $&flip"',
                "let case = case + 1"]
    control += [".endc", ".end"]
    return deck + "\n".join(control) + "\n"


def aperture_ps(flips, window):
    """Largest spread in ps of the flip times over amplitude, for rising and for falling data.

    flips maps (amplitude, direction) to a flip time in s. The difference between rising and
    falling data lies in the step responses already, so only the shift with amplitude counts.
    A flip at a window edge means the search never bracketed it.
    """
    window = (finite_scalar("window start", window[0]), finite_scalar("window end", window[1]))
    resolution = (window[1] - window[0]) / 2 ** APERTURE_STEPS
    spreads = []
    for direction in (1, -1):
        times = finite_array("flip times", [value for (_, sign), value in sorted(flips.items()) if sign == direction])
        if times.size < 2:
            raise ValueError(f"{times.size} flip times for {'rising' if direction > 0 else 'falling'} data, "
                             "at least two wanted")
        pinned = numpy.flatnonzero((times - window[0] < resolution) | (window[1] - times < resolution))
        if pinned.size:
            raise ValueError(f"flip time {times[pinned[0]]:.6g} s lies at the edge of the search window")
        spreads.append(times.max() - times.min())
    return 1e12 * float(max(spreads))


def aperture(session, trim_code, offset_mv):
    cases = [(amplitude, direction) for amplitude in APERTURE_AMPLITUDES for direction in (1, -1)]
    names = [f"flip_{index}" for index in range(len(cases))]
    threshold = finite_scalar("trim offset", offset_mv) * 1e-3
    result = session.run("slicer_aperture", aperture_deck(session, trim_code, threshold), names)
    return aperture_ps({case: result[name] for case, name in zip(cases, names)}, APERTURE_WINDOW)


# strobe through the channel, and the DCC codes

DCC_CODES = 16
DCC_CENTRE = 8
DCC_CENTRE_NETS = "vss vss vss vdd"
# DQS cycles of the channel run, and the first of them that counts. The lag runs 38 to 67 ps
# over the first four cycles after the preamble at tt, until the line's reflection returns, and
# stays within 1 ps of 49.5 from then on, which is most of the lane's burst of 32.
STROBE_CYCLES = 8
STROBE_SETTLED = 4
# the buffer copies run this many cycles and the last DCC_COUNTED count
DCC_CYCLES = 3
DCC_COUNTED = 2
DCC_START = 0.6e-9
DCC_EDGE = 60e-12


def strobe_deck(session):
    """DQS of one read from the bench DRAM through the channel to its terminated pad, the DQS path
    at delay code 0 and DCC code 8, with the slicer clocks loaded as in the lane."""
    vdd = session.corner.vdd
    pad_delay = channel_delay(vdd)
    # the channel starts uncharged and settles about one flight before the preamble
    first_edge = dqs_path.CHANNEL_FLIGHT + 2 * UI
    _, dqs_points = dram.read_burst_pwl([0] * (2 * STROBE_CYCLES), first_edge, UI, vdd)
    deck = dqs_path.common(session, "DQS through the channel to the slicer clocks",
                           supply_ramp=dqs_path.STATIC_SUPPLY)
    deck += ".option klu\n"
    deck += (f".include {ROOT / 'circuits' / 'levels' / 'dqs_path.sp'}\n"
             f".include {ROOT / 'benches' / 'parts' / 'channel.sp'}\n"
             f".include {ROOT / 'benches' / 'parts' / 'dram.sp'}\n"
             f"vdram_dqs dram_dqs_drive 0 {pwl_text(dqs_points)}\n"
             "vdram_on dram_on 0 {vdd}\n"
             "xdram dq_dram dqs_dram vdd vss vdd dram_dqs_drive dram_on vss dram_model\n"
             "xchannel_dqs dqs_pad dqs_dram channel\n"
             f"rterm_dqs_pad vdd dqs_pad {dqs_path.TERMINATION_OHM}\n"
             "xpad_dqs_pad dqs_pad vdd vss pad\n"
             "xcw_dqs_pad dqs_pad vss cparasitic c=25f\n"
             f"xpath dqs_pad iref en arm ring_en vss vss vss vss vss vss vss {DCC_CENTRE_NETS} clk_r clk_f "
             "ring_out vdd vss dqs_path\n"
             "ven en 0 {vdd}\n"
             "xring_out_load ring_out ring_out_b vdd vss dqs_gate_inv\n"
             f"varm arm_src 0 {dqs_path.pwl([(0.0, 0.0), (dqs_path.STATIC_ARM, vdd)], 100e-12)}\n"
             "rarm arm_src arm 500\n"
             f"vring ring_src 0 {dqs_path.pwl([(0.0, vdd), (dqs_path.STATIC_CLEAR, 0.0)], 100e-12)}\n"
             "rring ring_src ring_en 500\n")
    deck += dqs_path.clock_loads(session, ["clk_r", "clk_f"])
    # the last fall at the pad and a generous pad-to-clock delay
    stop = first_edge + STROBE_CYCLES * CK + pad_delay + 1.5e-9
    settled = first_edge + STROBE_SETTLED * CK + pad_delay
    return deck + dqs_path.write_control(stop, "dqs_strobe", ["v(clk_r)", "v(clk_f)"], saved=True), settled


def strobe_run(session):
    """rx_dcd_ps: clk_f less clk_r less one UI, mean over the cycles after the line has settled."""
    deck, settled = strobe_deck(session)
    session.run("dqs_strobe", deck, expect=["done"])
    data = read_columns(dqs_path.wave_path(session, "dqs_strobe"), ["time", "v(clk_r)", "v(clk_f)"])
    level = session.corner.vdd / 2
    lag = strobe_distortion(crossings(data["time"], data["v(clk_r)"], level, "rise"),
                            crossings(data["time"], data["v(clk_f)"], level, "rise"),
                            settled, STROBE_CYCLES - STROBE_SETTLED, UI)
    return {"rx_dcd_ps": 1e12 * lag}


def dcc_deck(session):
    """One dqs_buf a DCC code, each held static and fed from one source of even duty cycle through
    a copy of the delay line's output gate, with the path's wires on the clocks.

    The slicer and deserialiser loads are lumped, because they lie behind the clock drivers and
    a code only loads the split ahead of them, so they move every code alike."""
    vdd = session.corner.vdd
    deck = dqs_path.common(session, "dqs_buf slicer clocks against the DCC code", reference=False,
                           supply_ramp=dqs_path.STATIC_SUPPLY)
    deck += ".option klu\n"
    levels = [(0.0, 0)]
    for cycle in range(DCC_CYCLES):
        levels += [(DCC_START + cycle * CK, 1), (DCC_START + cycle * CK + UI, 0)]
    points = [(moment, vdd if level else 0.0) for moment, level in levels]
    deck += f"vline line_src 0 {dqs_path.pwl(points, DCC_EDGE)}\n"
    names = []
    for code in range(DCC_CODES):
        nets = " ".join("vdd" if (code >> bit) & 1 else "vss" for bit in range(4))
        # the line's stage-0 return gate drives its output at code 0, after an inverter that
        # shapes the source's edges
        deck += (f"xline_a{code} line_src line_b{code} vdd vss delay_line_inv\n"
                 f"xline_b{code} line_b{code} vdd line_out{code} vdd vss delay_line_nand2 "
                 "wna=5.5 wnb=6.8 wpa=6.2 wpb=6.2 ng=2\n"
                 f"xcw_line_out{code} line_out{code} vss cparasitic c=4.5f\n"
                 f"xbuf{code} line_out{code} clk_r{code} clk_f{code} {nets} vdd vss dqs_buf\n"
                 f"xcw_ring{code} clk_r{code} vss cparasitic c=4.5f\n"
                 f"xcw_ring_match{code} clk_f{code} vss cparasitic c=17.5f\n")
        for clock in ("clk_r", "clk_f"):
            deck += f"xcl_{clock}{code} {clock}{code} vss cparasitic c=32.5f\n"
        names += [f"clk_r{code}", f"clk_f{code}"]
    stop = DCC_START + DCC_CYCLES * CK + 0.3e-9
    vectors = [f"v({name})" for name in names]
    return deck + dqs_path.write_control(stop, "dcc_codes", vectors, saved=True), vectors


def dcc_tables(clock_r, clock_f, after, cycles=DCC_COUNTED):
    """dcc_ps and dcc_rise_ps from each code's clk_r and clk_f rises in s, {code: edges}.

    dcc_ps is the change of clk_f less clk_r against code 8, and dcc_rise_ps the change of clk_r,
    each the mean over the first `cycles` clk_r rises after `after`.
    """
    if sorted(clock_r) != list(range(DCC_CODES)) or sorted(clock_f) != list(range(DCC_CODES)):
        raise ValueError(f"the DCC runs must hold codes 0 to {DCC_CODES - 1} once each")
    lags, rises = {}, {}
    for code in range(DCC_CODES):
        lags[code] = strobe_distortion(clock_r[code], clock_f[code], after, cycles, UI)
        edges = edge_times(f"clk_r rises of code {code}", clock_r[code])
        rises[code] = float(numpy.mean(edges[edges > after][:cycles]))
    return {"dcc_ps": [1e12 * (lags[code] - lags[DCC_CENTRE]) for code in range(DCC_CODES)],
            "dcc_rise_ps": [1e12 * (rises[code] - rises[DCC_CENTRE]) for code in range(DCC_CODES)]}


def dcc_run(session):
    deck, vectors = dcc_deck(session)
    session.run("dcc_codes", deck, expect=["done"])
    data = read_columns(dqs_path.wave_path(session, "dcc_codes"), ["time"] + vectors)
    level = session.corner.vdd / 2
    clock_r = {code: crossings(data["time"], data[f"v(clk_r{code})"], level, "rise") for code in range(DCC_CODES)}
    clock_f = {code: crossings(data["time"], data[f"v(clk_f{code})"], level, "rise") for code in range(DCC_CODES)}
    return dcc_tables(clock_r, clock_f, DCC_START + (DCC_CYCLES - DCC_COUNTED) * CK - UI / 2)


# far temperatures

def dqs_ends(session):
    """Slot delays in s of codes 0 and 127, by code and DQS edge, from one run at the session's
    temperature."""
    data, slots = dqs_path.run_sweep(session, [0, DELAY_CODES - 1], "dqs_ends", klu=True,
                                     clear=dqs_path.SWEEP_CLEAR, saved=True)
    return dqs_path.slot_delays(data, slots, session.corner.vdd)


def dqs_far_tables(measured, corner):
    """DQS tables at a temperature away from the corner's, from direct runs of codes 0 and 127.

    The full sweep and ring runs cost several CPU minutes a temperature, so here the corner's
    added delays are scaled by the ratio of the code-127 delays, and each ring period by the
    ratio of the line delays at its code. Insertion and the timing terms come from the direct
    runs (measured, as dqs_ends gives them).
    """
    last = DELAY_CODES - 1

    def mean(code, key):
        return 0.5e12 * (measured[code][True][key] + measured[code][False][key])

    def split(code, key):
        return 1e12 * abs(measured[code][True][key] - measured[code][False][key])

    ratio = (mean(last, "total") - mean(0, "total")) / positive_scalar("corner delay at code 127",
                                                                      corner["dqs_delay_ps"][last])
    added = [value * ratio for value in corner["dqs_delay_ps"]]
    line = [mean(0, "total") + value for value in added]
    ring = [period * here / there for period, here, there in zip(corner["ring_period_ps"], line, corner["line_ps"])]
    return {
        "dqs_insertion_ps": mean(0, "pad"),
        "dqs_delay_ps": added,
        "ring_period_ps": ring,
        "line_ps": line,
        "buf_skew_ps": max(split(0, "buf"), split(last, "buf")),
        "max_step_ps": corner["max_step_ps"] * ratio,
    }


def corner_dqs_tables(session, figures):
    """DQS tables at the corner's temperature from the dqs_path block run of the same session.

    That run leaves its line delays in session.tables["dqs_line_ps"]; without them the sweep and
    ring runs are repeated here.
    """
    line = session.tables.get("dqs_line_ps")
    keys = ("dqs_insertion_ps", "dqs_path_dcd_ps", "dqs_line_dcd_ps", "dqs_buf_skew_ps", "dqs_step_ps")
    if line is None or any(f"ring_period_code{code}_ns" not in figures for code in RING_CODES):
        path_figures = dqs_path.run(session)
        ring, line = path_figures, session.tables["dqs_line_ps"]
    else:
        path_figures, ring = figures, figures
    missing = [key for key in keys if key not in path_figures]
    if missing:
        raise ValueError(f"dqs_path figures {missing} are missing")
    ring_ns = {code: ring[f"ring_period_code{code}_ns"] for code in RING_CODES}
    tables = delay_tables(path_figures, {code: line[code] * 1e-12 for code in range(DELAY_CODES)}, ring_ns)
    tables["line_ps"] = [line[code] for code in range(DELAY_CODES)]
    return tables


# whole file

def trim_rule(figures):
    """The trim code whose offset at zero mismatch lies nearest zero, the lower code on a tie."""
    offsets = trim_table(None, figures)
    return min(range(TRIM_CODES), key=lambda code: (abs(offsets[code]), code))


def step_codes(figures, termination_code=None):
    """Codes of the step bench: termination and pull-down by the driver rule unless given, Vref by
    its rule and the slicer trim nearest zero offset."""
    codes = {
        "termination": figures["drv_pu_code_rule"] if termination_code is None else termination_code,
        "pull_down": figures["drv_pd_code_rule"],
        "vref": figures["vref_code_rule"],
        "trim": trim_rule(figures),
    }
    return {name: whole_number(name, int(round(value))) for name, value in codes.items()}


def submit_rows(session, jobs, driver_run, slicer_run, path_run, termination_code=None, far_rows=True):
    """Submit the runs and the arithmetic of every table, each as soon as its inputs exist, and
    return the future of every table of the model file at the three temperatures, as
    {name: [row, row, row]}.

    driver_run, slicer_run and path_run are futures of the driver, slicer_deser and dqs_path block
    figures of this session. The step runs need the driver's and slicer's rule codes, the aperture
    the slicer's trim, and the far rows' runs nothing, so only the DQS arithmetic waits for the
    code sweep.

    Without far_rows every row repeats the corner's, for a training held at the corner's
    temperature, and no deck runs at another temperature.
    """
    temperatures = temperature_rows(session.corner.temp)
    far = {celsius: session_at(session, celsius) for celsius in temperatures
           if celsius != session.corner.temp} if far_rows else {}

    def codes_of(driver_figures, slicer_figures):
        return step_codes({**driver_figures, **slicer_figures}, termination_code)

    codes = jobs.submit("tables, step codes", codes_of, driver_run, slicer_run, simulates=False)

    # The read channel, the slicer trim and the aperture are measured at the corner's temperature
    # only and stand in every row, because the step run alone costs more than a far row. The far
    # rows keep what moves most with temperature: driver, Vref and the DQS path ends.
    def step_wave(direction, found):
        return step_run(session, (found["termination"], found["pull_down"], found["vref"], found["trim"]), direction)

    waves = {direction: jobs.submit(f"tables, read_step_{direction}", functools.partial(step_wave, direction), codes)
             for direction in ("rise", "fall")}

    def corner_aperture(slicer_figures, _):
        trim = trim_rule(slicer_figures)
        return aperture(session, trim, trim_table(None, slicer_figures)[trim])

    def far_driver_tables(here, _):
        return driver_tables(here)

    # The aperture and the far rows' driver runs wait for the step codes as well, so the two step
    # runs take the first two free places, the longest chain being driver run and step run.
    aperture_run = jobs.submit("tables, slicer_aperture", corner_aperture, slicer_run, codes)
    ends = {celsius: jobs.submit(f"tables, dqs_ends at {celsius:g} C", functools.partial(dqs_ends, here))
            for celsius, here in far.items()}
    far_driver = {celsius: jobs.submit(f"tables, driver at {celsius:g} C", functools.partial(far_driver_tables, here),
                                       codes)
                  for celsius, here in far.items()}

    # arithmetic
    def step_figures(rise, fall):
        tables = step_analysis({"rise": rise, "fall": fall}, session.corner.vdd)
        tables["step_start"] = "ramp" if "ramp" in (rise["start"], fall["start"]) else "operating"
        return tables

    steps = jobs.submit("tables, step analysis", step_figures, waves["rise"], waves["fall"], simulates=False)

    strobe = jobs.submit("tables, dqs_strobe", functools.partial(strobe_run, session))
    dcc = jobs.submit("tables, dcc_codes", functools.partial(dcc_run, session))
    corner = jobs.submit("tables, corner DQS", functools.partial(corner_dqs_tables, session), path_run,
                         simulates=False)

    def rows_of(driver_figures, slicer_figures, step_found, aperture_found, strobe_found, dcc_found, corner_found,
                *far_found):
        shared = dict(step_found)
        shared.update(strobe_found)
        shared.update(dcc_found)
        session.tables["step_start"] = shared.pop("step_start")
        shared["trim_offset_mv"] = trim_table(session, slicer_figures)
        shared["aperture_ps"] = aperture_found
        far_rows = dict(zip(far, zip(far_found[:len(far)], far_found[len(far):])))
        rows = {}
        for celsius in temperatures:
            if celsius == session.corner.temp or not far_rows:
                row = {**driver_tables(session), **corner_found}
            else:
                driver_row, measured = far_rows[celsius]
                row = {**driver_row, **dqs_far_tables(measured, corner_found)}
            row.update(shared)
            row["temp_c"] = celsius
            row["vddq_v"] = session.corner.vdd
            row["zq_offset_mv"] = 0.0
            row["offset_sigma_mv"] = OFFSET_SIGMA_MV
            rows[celsius] = row
        tables = {}
        for name in NAMES:
            tables[name] = [list(rows[celsius][name]) if isinstance(rows[celsius][name], list)
                            else [float(rows[celsius][name])] for celsius in temperatures]
        return tables

    return jobs.submit("tables", rows_of, driver_run, slicer_run, steps, aperture_run, strobe, dcc, corner,
                       *far_driver.values(), *ends.values(), simulates=False)


def comments(session, codes, generator="python3 -m kabdq.bench blocks", far_rows=True):
    corner = session.corner
    if not far_rows:
        rows = [f"Every row repeats the {corner.temp:g} C row of the corner, because this file serves a "
                "training held at the corner's temperature, and no block ran at another temperature."]
    else:
        rows = [
            "step_rise_mv, step_fall_mv, dqs_pad_ps, trim_offset_mv, rx_dcd_ps, dcc_ps and dcc_rise_ps are "
            "measured at the corner's temperature only and repeated in every row. The far rows differ in the "
            "driver, Vref and DQS path tables, which move most with temperature.",
            "Away from the corner's temperature, dqs_delay_ps is the corner's table scaled by the ratio of "
            "the directly simulated code-127 delays, ring_period_ps the corner's scaled by the line delay "
            "of each code, and max_step_ps by the code-127 ratio. Insertion comes from direct runs of codes "
            "0 and 127 at each temperature.",
        ]
    return [
        f"Model tables of corner {corner.name} ({corner.process}, {corner.vdd:g} V), schematic with "
        f"estimated wire loads, run folder {session.dir.name}",
        f"Generator: {generator} --corner {corner.name}",
        f"Step responses: termination code {codes['termination']}, pull-down code {codes['pull_down']}, "
        f"Vref code {codes['vref']}, trim code {codes['trim']}, both slicers clocked half a UI after the data.",
        "The slicers' kickback ripple at the clock period is taken out of the step responses. "
        "dqs_pad_ps is taken on the DQ pad against the strobe receiver's reference.",
        f"The step run started {STEP_STARTS.get(session.tables.get('step_start'), 'from an unknown state')}.",
        *rows,
        "ring_period_ps is P(0) + 2 dqs_delay_ps, corrected by what the ring runs at codes 0, 64 and 127 "
        "find beyond that, spread linearly in code between them.",
        "rx_dcd_ps is clk_f less clk_r less one UI at delay code 0 and DCC code 8, for a DQS from the bench DRAM "
        f"through the channel to the terminated pad, the mean over cycles {STROBE_SETTLED} to {STROBE_CYCLES - 1} "
        "of a read. dcc_ps and dcc_rise_ps are the change of clk_f less clk_r and of clk_r against code 8, from "
        "one dqs_buf a code, each code held static.",
        "aperture_ps is how far the data time at which one slicer's decision flips moves between steps "
        f"of {' and '.join(f'{1e3 * value:g}' for value in APERTURE_AMPLITUDES)} mV either side of Vref, "
        "the larger of rising and falling data, measured from the slicer input at the corner's "
        "temperature and used in every row.",
        "zq_offset_mv is 0 because the ZQ comparator offset is not measured here.",
        f"offset_sigma_mv is {OFFSET_SIGMA_MV:g}, the input pair's design value, until the mismatch bench gives it.",
    ]


def write(path, tables, comment_lines):
    model.write_tables(path, tables, comment_lines)


def write_file(session, figures, termination_code=None, generator="python3 -m kabdq.bench blocks",
               far_rows=True):
    """Measure every table and write tables.txt in the run folder, returning its path.

    figures are those of the driver, slicer_deser and dqs_path block runs of this session.
    """
    with Jobs() as jobs:
        known = jobs.done(figures)
        return submit_file(session, jobs, known, known, known, generator, termination_code, far_rows).result()


def submit_file(session, jobs, driver_run, slicer_run, path_run, generator="python3 -m kabdq.bench blocks",
                termination_code=None, far_rows=True):
    """write_file on futures of the block figures, as submit_rows takes them: the future of the
    path of tables.txt."""
    rows = submit_rows(session, jobs, driver_run, slicer_run, path_run, termination_code, far_rows)

    def written(driver_figures, slicer_figures, found):
        path = session.dir / "tables.txt"
        codes = step_codes({**driver_figures, **slicer_figures}, termination_code)
        write(path, found, comments(session, codes, generator, far_rows))
        return path

    return jobs.submit("tables file", written, driver_run, slicer_run, rows, simulates=False)


# development runs outside signoff

def block_figures(session):
    """The driver, slicer and DQS path block runs the tables need, side by side, with the line
    delays kept."""

    def timed(name, entry):
        started = time.time()
        found = entry(session)
        print(f"# {name}: {time.time() - started:.1f} s", file=sys.stderr)
        return found

    entries = {"driver": driver.run, "slicer_deser": slicer_deser.run, "dqs_path": dqs_path.run}
    figures = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(entries)) as pool:
        running = [pool.submit(timed, name, entry) for name, entry in entries.items()]
        for future in running:
            figures.update(future.result())
    return figures


def children_cpu():
    """CPU seconds of every simulator this process has waited for."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="model tables of one corner outside signoff")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--termination-code", type=int, default=None)
    args = parser.parse_args(argv)

    session = Session.from_environment(args.dir, args.corner)
    started = time.time()
    try:
        figures = block_figures(session)
        blocks_cpu, blocks_wall = children_cpu(), time.time() - started
        path = write_file(session, figures, args.termination_code, "python3 -m kabdq.blocks.tables")
    except SimulationError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1
    print(f"tables = {path}")
    print(f"blocks_cpu_s = {blocks_cpu:.1f}")
    print(f"blocks_wall_s = {blocks_wall:.1f}")
    print(f"tables_cpu_s = {children_cpu() - blocks_cpu:.1f}")
    print(f"tables_wall_s = {time.time() - started - blocks_wall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
