"""Block bench of the DQS receive path (dqs_rx, dqs_gate, delay_line, dqs_buf)."""

import argparse
import concurrent.futures
import sys

import numpy

from kabdq import dram
from kabdq.blocks import arm_path
from kabdq.interface import CK, POD_MID_SHARE, UI, WORD
from kabdq.measure import bit_array, edge_times, positive_scalar
from kabdq.measure.eye import eye_opening
from kabdq.measure.prbs import prbs7
from kabdq.measure.sampler import crossings
from kabdq.measure.tables import largest_step, nearest_code, reversals, span
from kabdq.measure.taps import assemble_codes, assembly_error
from kabdq.measure.timing import burst_delay, delays_to_next, first_within, unmatched_windows, window_delays
from kabdq.sources import pwl_text, ramps
from kabdq.spice import ROOT, Session, SimulationError, read_columns

UI_PS = UI * 1e12
CK_PS = CK * 1e12
WORD_PS = WORD * 1e12
# every transient starts from zero while the supply ramps up, and settles within this time
SETTLE = 3e-9
# The code sweep drops ring_en as soon as the supply is up, because the line rings while it is
# held, and a nanosecond more of that cost a tenth of a sweep deck's timepoints.
SWEEP_CLEAR = 2e-9
POD_LOW = 0.55
STAGES = 32
CODES = 4 * STAGES
CELLS = ["dqs_ref", "dqs_rx", "dqs_gate", "delay_line", "dqs_buf", "slicer", "deser", "pad", "clkdiv", "arm_ser"]

# A direct run of all 128 codes costs about 20 CPU minutes a corner, far more than the blocks
# bench has. The bench therefore simulates codes 0 to 11 and 127 directly and builds every other
# code from the stage arrival times of the code-127 run. Code 64, simulated too, only checks that
# table. The direct sweep of all codes is an entry point of its own (--full-sweep).
DIRECT_CODES = list(range(12)) + [CODES - 1]
CHECK_CODES = [64]
LONG_CODE = CODES - 1
# The sweep runs as two decks side by side, each from its own power-up, with the stage probes on
# the long code. The short codes share one deck, because a deck of codes 6 to 11 would need a
# lead-in slot and a start of its own, about a fifth of the short codes' CPU, while the receiver
# settles over the first slots after power-up.
SWEEP_PARTS = {"dqs_sweep_short": list(range(12)), "dqs_sweep_long": CHECK_CODES + [LONG_CODE]}
FINE_SOURCE = 2
# Skew codes: both return inputs of stage 0 with every fine load, and the longest code, whose
# line output edge comes down the whole return chain.
SKEW_CODES = list(range(8)) + [CODES - 1]

# duty-cycle corrector at its centre code 8, dcc0 to dcc3
DCC_CENTRE = "vss vss vss vdd"

# the lane's rule: the code whose pad-to-clock delay is nearest half a UI
TARGET_PS = UI_PS / 2
# Decks that share no results run side by side, one ngspice each, at most this many at once.
DECK_WORKERS = 3

LANE_FIRST_BATCH = 4
LANE_BATCH_LIMIT = 16
FULL_SWEEP_CHUNK = 16


def pwl(points, edge):
    """PWL text for a two-level signal given as (time s, level V) steps with ramps of edge s."""
    return pwl_text(ramps(points[0][1], points[1:], edge, centred=False))


def clock_loads(session, names):
    """Slicer and deserialiser loads on the slicer clocks, real devices when the netlist has them."""
    text = session.netlist.read_text()
    lines = []
    if ".subckt slicer " in text and ".subckt deser_clkinv " in text:
        for name in names:
            # the deserialiser sees each clock through one clock inverter driving another
            lines += [
                f"xslicer_{name} load_inp load_inn {name} vss vss vss vss vss vss "
                f"load_{name}_p load_{name}_n vdd vss slicer",
                f"xdeser_{name}_p load_{name}_p load_{name}_pb vdd vss deser_ininv",
                f"xdeser_{name}_n load_{name}_n load_{name}_nb vdd vss deser_ininv",
                f"xdeser_{name}_1 {name} load_{name}_ck_b vdd vss deser_clkinv",
                f"xdeser_{name}_2 load_{name}_ck_b load_{name}_ck vdd vss deser_clkinv",
            ]
        lines += ["vload_inn load_inn 0 {vref_level}", "vload_inp load_inp 0 {vref_level+0.02}"]
    else:
        for name in names:
            lines.append(f"xcl_{name} {name} vss cparasitic c=25f")
    for name in names:
        # to the slicer pair and the deserialiser, about 50 um
        lines.append(f"xcw_{name} {name} vss cparasitic c=7.5f")
    return "\n".join(lines) + "\n"


def common(session, title, reference=True, precise=True, supply_ramp=None):
    deck = session.deck_prelude(title)
    if precise:
        # default step control lets crossings drift by several ps, trtol=1 keeps them near 1 ps
        deck += ".option trtol=1\n"
    # a supply ramp, 2 ns unless given, settles the start from zero in fewer steps
    deck += (f".param vref_level={{(vdd+{POD_LOW})/2}}\n"
             f"vdd vdd 0 pwl(0 0 {'2n' if supply_ramp is None else f'{supply_ramp:.3e}'} {{vdd}})\n"
             "vss vss 0 0\n")
    if reference:
        deck += "iref vdd iref 50u\n"
    return deck


def code_sources(schedule, vdd, edge=100e-12):
    """Code inputs from logic, through 500 ohm, following a list of (time s, code)."""
    lines = []
    for bit in range(7):
        points = [(time, vdd if (code >> bit) & 1 else 0.0) for time, code in schedule]
        lines.append(f"vcode{bit} code{bit}_src 0 {pwl(points, edge)}")
        lines.append(f"rcode{bit} code{bit}_src c{bit} 500")
    return "\n".join(lines) + "\n"


def wave_path(session, name):
    return session.dir / f"{name}.txt"


def write_control(stop, name, vectors, step="100p", max_step=None, saved=False):
    """Control block of a transient that writes `vectors`; with `saved`, the run keeps only those."""
    limit = f" 0 {max_step}" if max_step else ""
    keep = f".save {' '.join(vectors)}\n" if saved else ""
    return (keep + ".control\n"
            f"tran {step} {stop:.6g}{limit} uic\n"
            "set wr_singlescale\n"
            "set wr_vecnames\n"
            f"wrdata {name}.txt {' '.join(vectors)}\n"
            "echo \"RESULT done 1\"\n"
            ".endc\n.end\n")


def edges(data, column, level, rising):
    return crossings(data["time"], data[column], level, "rise" if rising else "fall")


# receiver duty cycle


RX_CASES = [(0.80, 80), (0.80, 150), (0.95, 80), (0.95, 150)]


def rx_deck(session):
    vdd = session.corner.vdd
    deck = common(session, "dqs_rx duty cycle", reference=False)
    periods = 3
    for index, (vref, edge_ps) in enumerate(RX_CASES):
        # 20 to 80 percent edge, so the linear ramp runs edge / 0.6
        ramp = edge_ps / 0.6 * 1e-12
        points = [(0.0, vdd)]
        for period in range(periods):
            start = SETTLE + period * CK_PS * 1e-12
            points += [(start, POD_LOW), (start + UI_PS * 1e-12, vdd)]
        deck += (f"vpad{index} pad{index}_src 0 {pwl(points, ramp)}\n"
                 f"rpad{index} pad{index}_src pad{index} 50\n"
                 f"vvref{index} vref{index} 0 {vref}\n"
                 f"iref{index} vdd iref{index} 50u\n"
                 f"xrx{index} pad{index} vref{index} iref{index} en rx{index} vdd vss dqs_rx\n"
                 f"xgate{index} rx{index} vss vss vss gated{index} vdd vss dqs_gate\n"
                 f"xcw_rx{index} rx{index} vss cparasitic c=3f\n")
    # a powered-down copy, whose output must idle at the DQS-high level
    deck += ("vpad_off pad_off 0 {vref_level}\n"
             "xrx_off pad_off vref_off iref_off vss rx_off vdd vss dqs_rx\n"
             "iref_off vdd iref_off 50u\n"
             "vvref_off vref_off 0 {vref_level}\n"
             "xgate_off rx_off vss vss vss gated_off vdd vss dqs_gate\n"
             "ven en 0 {vdd}\n")
    stop = SETTLE + periods * CK_PS * 1e-12 + 0.5e-9
    vectors = []
    for index in range(len(RX_CASES)):
        vectors += [f"v(pad{index})", f"v(rx{index})"]
    vectors.append("v(rx_off)")
    return deck + write_control(stop, "dqs_rx", vectors, saved=True), stop


def rx_figures(session):
    """Pad to receiver output delays; the output falls while the pad rises."""
    deck, stop = rx_deck(session)
    session.run("dqs_rx", deck, expect=["done"])
    names = []
    for index in range(len(RX_CASES)):
        names += [f"v(pad{index})", f"v(rx{index})"]
    data = read_columns(wave_path(session, "dqs_rx"), ["time"] + names + ["v(rx_off)"])
    vdd = session.corner.vdd
    if data["v(rx_off)"][-1] > 0.1 * vdd:
        raise SimulationError("dqs_rx: output does not idle at the DQS-high level with en low")
    worst_dcd = 0.0
    delays = []
    for index, (vref, _) in enumerate(RX_CASES):
        pad, out = f"v(pad{index})", f"v(rx{index})"
        means = []
        for rising in (True, False):
            pad_edges = edges(data, pad, vref, rising)
            pad_edges = pad_edges[pad_edges > SETTLE]
            if pad_edges.size == 0:
                raise SimulationError(f"dqs_rx: case {index} has no pad edges to compare")
            delay = delays_to_next(pad_edges, edges(data, out, vdd / 2, not rising))
            means.append(delay.mean())
            delays += list(delay)
        worst_dcd = max(worst_dcd, abs(means[0] - means[1]))
    return {"dqs_rx_dcd_ps": worst_dcd * 1e12, "dqs_rx_delay_ps": max(delays) * 1e12}


# read gate


def read_pattern(start):
    """DQS levels for a one-word read: preamble at start, 4 cycles, then the postamble."""
    steps = [(start, 0)]
    time = start + CK_PS
    burst = []
    for _ in range(4):
        steps.append((time, 1))
        burst.append((time, True))
        time += UI_PS
        steps.append((time, 0))
        burst.append((time, False))
        time += UI_PS
    time += UI_PS
    steps.append((time, 1))
    return steps, burst, time


# The arm comes from arm_ser on the bench's CK, so it moves on the full-bin CK steps of the grid
# below. Every preamble starts a quarter CK after a grid edge, so that no DQS edge meets an arm edge.
GATE_FIRST_EDGE = SETTLE
GATE_FIRST_STEP = 12
GATE_READ_STEPS = 10
GATE_PAIR_STEPS = 16
GATE_PAIR_SECOND = 9


def grid_ps(step):
    return GATE_FIRST_EDGE * 1e12 + step * CK_PS


def gate_schedule():
    """Isolated reads armed 0 to 4 CK ahead of the grid edge before their preamble, then gapped
    pairs whose second arm rises 0 to 4 CK after the edge behind the first burst's last fall.

    Every arm falls on the last grid edge before its burst's fourth falling edge. Returns the DQS
    levels (ps, level), the CK steps at which arm is high, the check windows and the stop (ps).
    """
    dqs = [(0.0, 1)]
    high = set()
    checks = []
    step = GATE_FIRST_STEP
    for lead in range(5):
        steps, burst, end = read_pattern(grid_ps(step) + CK_PS / 4)
        dqs += steps
        high.update(range(step - lead, step + 4))
        checks.append(("arm", end + 1000.0, burst))
        step += GATE_READ_STEPS
    for lag in range(5):
        second = step + GATE_PAIR_SECOND
        first_steps, first_burst, _ = read_pattern(grid_ps(step) + CK_PS / 4)
        second_steps, second_burst, second_end = read_pattern(grid_ps(second) + CK_PS / 4)
        high.update(range(step - 2, step + 4))
        high.update(range(step + 5 + lag, second + 4))
        dqs += first_steps + second_steps
        checks.append(("gapped", second_end + 1000.0, first_burst + second_burst))
        step += GATE_PAIR_STEPS
    # windows tile the run, so an edge between reads counts against the read that follows
    tiled = []
    start = SETTLE * 1e12
    for kind, stop, burst in checks:
        tiled.append((kind, start, stop, burst))
        start = stop
    return dqs, high, tiled, start


def gate_deck(session):
    vdd = session.corner.vdd
    dqs, high, checks, stop_ps = gate_schedule()
    pad_points = [(t * 1e-12, vdd if level else POD_LOW) for t, level in dqs]
    words = arm_path.words_from_steps(high, int((stop_ps * 1e-12 - GATE_FIRST_EDGE) / WORD) + 1)
    # a short supply ramp, because clkdiv under a 2 ns ramp from zero stalls the step control
    deck = common(session, "dqs_gate read windows", precise=False, supply_ramp=0.5e-9)
    # 80 ps from 20 to 80 percent
    deck += (f"vpad pad_src 0 {pwl(pad_points, 133e-12)}\n"
             "rpad pad_src pad 50\n"
             "vvref vref 0 {vref_level}\n"
             "ven en 0 {vdd}\n"
             # ring_en clears the gate after power-up, and ring_in rests high as clk_r would
             # after a ring run that ended with the gate output low
             f"vring ring_src 0 {pwl([(0.0, vdd), (SETTLE, 0.0)], 100e-12)}\n"
             "rring ring_src ring_en 500\n"
             "xrx pad vref iref en dqs_in vdd vss dqs_rx\n"
             "xgate dqs_in arm ring_en vdd gated vdd vss dqs_gate\n"
             "xcw_dqs_in dqs_in vss cparasitic c=3f\n"
             "xcw_gated gated vss cparasitic c=3f\n"
             # the delay line input devices, stage 0 selected as at code 0
             "xline_in gated line_f1 vdd line_r0 vdd vdd vss vdd vss delay_line_stage\n")
    # The arm comes from arm_ser on clkdiv's clocks, the words a logic delay after each word-clock
    # edge. With behavioural clocks, Sparse 1.3 or a 1 ns first step stopped this deck on a
    # timestep too small at tt and ff, at a different time in each run, so it takes KLU and a 2 ps
    # first step. The trapezoidal rule still stopped it on a timestep too small at ff, in a quiet
    # stretch after a read, so it integrates with Gear.
    deck += ".option klu\n.option method=gear\n"
    deck += "\n".join(arm_path.source_lines(vdd, CK, words, first_edge=GATE_FIRST_EDGE)
                      + arm_path.CLOCK_LINES) + "\n"
    stop = stop_ps * 1e-12
    # only edge counts are taken here, so the quiet stretches may take long steps
    return deck + write_control(stop, "dqs_gate", ["v(gated)"], step="2p", max_step="200p", saved=True), checks


def gate_figures(session):
    deck, checks = gate_deck(session)
    session.run("dqs_gate", deck, expect=["done"])
    data = read_columns(wave_path(session, "dqs_gate"), ["time", "v(gated)"])
    level = session.corner.vdd / 2
    rising, falling = edges(data, "v(gated)", level, True), edges(data, "v(gated)", level, False)
    figures = {}
    for kind in ("arm", "gapped"):
        windows = [(start * 1e-12, stop * 1e-12, [(t * 1e-12, up) for t, up in burst])
                   for name, start, stop, burst in checks if name == kind]
        figures[f"gate_{kind}_errors"] = unmatched_windows(rising, falling, windows, 1.5e-9)
    return figures


# delay sweep


def estimate_delay_ps(code):
    """Generous gate-to-clock delay guess for laying out the sweep, slow corner included."""
    return 520.0 + 95.0 * (code // 4)


def sweep_schedule(codes):
    """Code changes and DQS levels: one rising and one falling edge per code slot.

    After a change of the coarse code the newly enabled stages take about one line delay
    to settle, so such a slot waits twice that long before its first edge. A change of the
    fine code only switches the output load.
    """
    levels = [(0.0, 1), (6000.0, 0)]
    code_steps = [(0.0, codes[0])]
    slots = []
    change = 6000.0
    for index, code in enumerate(codes):
        settle = 2 * estimate_delay_ps(code)
        if index:
            code_steps.append((change, code))
            if code // 4 == codes[index - 1] // 4:
                settle = 300.0
        rise = max(change + settle, 6000.0 + CK_PS)
        fall = rise + UI_PS
        levels += [(rise, 1), (fall, 0)]
        change = fall + estimate_delay_ps(code) + 300.0
        slots.append((code, rise - 200.0, change))
    return levels, code_steps, slots, change


def path_deck(session, title, precise=True, supply_ramp=None, klu=False):
    deck = common(session, title, precise=precise, supply_ramp=supply_ramp)
    if klu:
        # same timepoints and crossings as the default solver, with cheaper matrix factors
        deck += ".option klu\n"
    deck += (f".include {ROOT / 'circuits' / 'levels' / 'dqs_path.sp'}\n"
             f"xpath pad iref en arm ring_en c0 c1 c2 c3 c4 c5 c6 {DCC_CENTRE} clk_r clk_f ring_out "
             "vdd vss dqs_path\n"
             "ven en 0 {vdd}\n"
             # ring_out runs to the word-clock logic, one gate input there
             "xring_out_load ring_out ring_out_b vdd vss dqs_gate_inv\n")
    return deck + clock_loads(session, ["clk_r", "clk_f"])


# dqs_in is the receiver output, low while DQS is high
SWEEP_NODES = {"pad": "v(pad)", "dqs_in": "v(xpath.dqs_rx_out)", "dqs_gated": "v(xpath.dqs_gated)",
               "line_out": "v(xpath.line_out)", "clk_r": "v(clk_r)", "clk_f": "v(clk_f)"}
STAGE_NODES = [f"v(xpath.xline.f{i})" for i in range(1, STAGES)] \
    + [f"v(xpath.xline.r{i})" for i in range(1, STAGES)]


def sweep_deck(session, codes, name, stage_probes=False, klu=False, clear=SETTLE, saved=False):
    vdd = session.corner.vdd
    levels, code_steps, slots, stop_ps = sweep_schedule(codes)
    deck = path_deck(session, f"dqs_path code sweep {name}", klu=klu)
    points = [(t * 1e-12, vdd if level else POD_LOW) for t, level in levels]
    deck += (f"vpad pad_src 0 {pwl(points, 133e-12)}\n"
             "rpad pad_src pad 50\n"
             f"varm arm_src 0 {pwl([(0.0, 0.0), (4e-9, vdd)], 100e-12)}\n"
             "rarm arm_src arm 500\n"
             f"vring ring_src 0 {pwl([(0.0, vdd), (clear, 0.0)], 100e-12)}\n"
             "rring ring_src ring_en 500\n")
    deck += code_sources([(t * 1e-12, code) for t, code in code_steps], vdd)
    vectors = list(SWEEP_NODES.values()) + (STAGE_NODES if stage_probes else [])
    return deck + write_control(stop_ps * 1e-12, name, vectors, saved=saved), slots


def run_sweep(session, codes, name, stage_probes=False, klu=False, clear=SETTLE, saved=False):
    """Simulate the codes in one transient and return the waveforms with the slot windows in s."""
    deck, slots = sweep_deck(session, codes, name, stage_probes, klu, clear, saved)
    session.run(name, deck, expect=["done"])
    vectors = list(SWEEP_NODES.values()) + (STAGE_NODES if stage_probes else [])
    data = read_columns(wave_path(session, name), ["time"] + vectors)
    return data, [(code, start * 1e-12, stop * 1e-12) for code, start, stop in slots]


def slot_delays(data, slots, vdd):
    """Per slot and DQS edge, in s: pad to clock, gate input to clock, and line output to clock.

    clk_r rises on the DQS rising edge and clk_f on the falling one. The receiver output moves
    the other way, and the gate output and the line output move with DQS.
    """
    vref = (vdd + POD_LOW) / 2
    windows = [(start, stop) for _, start, stop in slots]
    result = {code: {} for code, _, _ in slots}
    for rising in (True, False):
        clock = edges(data, SWEEP_NODES["clk_r" if rising else "clk_f"], vdd / 2, True)
        pad = window_delays(edges(data, SWEEP_NODES["pad"], vref, rising), clock, windows)
        total = window_delays(edges(data, SWEEP_NODES["dqs_in"], vdd / 2, not rising), clock, windows)
        buf = window_delays(edges(data, SWEEP_NODES["line_out"], vdd / 2, rising), clock, windows)
        for index, (code, _, _) in enumerate(slots):
            result[code][rising] = {"pad": pad[index], "total": total[index], "buf": buf[index]}
    return result


def stage_times(data, slot, vdd, rising):
    """Forward and return arrival times at every stage in the long code's traversal."""
    _, start, stop = slot
    level = vdd / 2
    gated = first_within(edges(data, SWEEP_NODES["dqs_gated"], level, rising), start, stop)
    forward = {0: gated}
    back = {0: first_within(edges(data, SWEEP_NODES["line_out"], level, rising), gated, stop)}
    for stage in range(1, STAGES):
        direction = rising if stage % 2 == 0 else not rising
        forward[stage] = first_within(
            edges(data, f"v(xpath.xline.f{stage})", level, direction), gated, stop)
        back[stage] = first_within(
            edges(data, f"v(xpath.xline.r{stage})", level, direction), forward[stage], stop)
    return forward, back


def code_figures(delays_rise, delays_fall):
    """Range, largest step and reversals over all codes, worst of the two DQS edges."""
    tables = [numpy.array([delays[code] for code in range(CODES)]) for delays in (delays_rise, delays_fall)]
    return {"dqs_range_ns": min(span(table) for table in tables) * 1e9,
            "dqs_step_ps": max(largest_step(table) for table in tables) * 1e12,
            "dqs_reversals": max(reversals(table) for table in tables)}


def lane_code(pad_delays):
    """The code whose mean pad-to-clock delay in s comes nearest half a UI, searched from code 0 up."""
    codes = sorted(pad_delays)
    if codes != list(range(len(codes))):
        raise SimulationError("the pad-to-clock delays must start at code 0 with no code missing")
    return nearest_code([pad_delays[code] for code in codes], TARGET_PS * 1e-12)


def sweep_part(session, name):
    """One deck of the sweep: its slot delays by code, and the long code's waveforms and slot."""
    codes = SWEEP_PARTS[name]
    long = LONG_CODE in codes
    data, slots = run_sweep(session, codes, name, stage_probes=long, klu=True, clear=SWEEP_CLEAR, saved=True)
    measured = slot_delays(data, slots, session.corner.vdd)
    if not long:
        return {"measured": measured}
    return {"measured": measured, "data": data, "slot": next(slot for slot in slots if slot[0] == LONG_CODE)}


def sweep_figures(session):
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(SWEEP_PARTS)) as pool:
        parts = [pool.submit(sweep_part, session, name) for name in SWEEP_PARTS]
        return sweep_analysis(session.corner.vdd, [part.result() for part in parts])


def sweep_analysis(vdd, parts):
    """Figures and the line delay in s of every code from the sweep's parts."""
    measured = {}
    for part in parts:
        measured.update(part["measured"])
    missing = [code for code in DIRECT_CODES + CHECK_CODES if code not in measured]
    if missing:
        raise ValueError(f"the sweep has no slot for codes {missing}")
    measured = {code: measured[code] for code in sorted(measured)}
    long = [part for part in parts if "slot" in part]
    if len(long) != 1:
        raise ValueError(f"{len(long)} parts of the sweep hold the long code, not one")
    data, long_slot = long[0]["data"], long[0]["slot"]
    delays = {}
    errors = []
    for rising in (True, False):
        direct = {code: measured[code][rising]["total"] for code in DIRECT_CODES}
        checks = {code: measured[code][rising]["total"] for code in CHECK_CODES}
        forward, back = stage_times(data, long_slot, vdd, rising)
        delays[rising] = assemble_codes(direct, forward, back, STAGES, FINE_SOURCE)
        errors.append(assembly_error(delays[rising], checks))
    figures = code_figures(delays[True], delays[False])

    # pad to slicer clock at code 0, clk_r on the DQS rising edge and clk_f on the falling one
    to_clk_r, to_clk_f = measured[0][True]["pad"], measured[0][False]["pad"]
    figures["dqs_insertion_ps"] = max(to_clk_r, to_clk_f) * 1e12
    figures["dqs_path_dcd_ps"] = abs(to_clk_r - to_clk_f) * 1e12

    # pad-to-clock delay of every code, the receiver's share taken from the direct codes
    receiver = numpy.mean([(entry[True]["pad"] - entry[True]["total"]
                            + entry[False]["pad"] - entry[False]["total"]) / 2
                           for entry in measured.values()])
    mean = {code: (delays[True][code] + delays[False][code]) / 2 for code in range(CODES)}
    pad_delays = {code: mean[code] + receiver for code in range(CODES)}
    for code in DIRECT_CODES:
        pad_delays[code] = (measured[code][True]["pad"] + measured[code][False]["pad"]) / 2
    figures["dqs_delay_code_rule"] = lane_code(pad_delays)

    figures["dqs_buf_skew_ps"] = max(abs(entry[True]["buf"] - entry[False]["buf"])
                                     for entry in measured.values()) * 1e12
    figures["dqs_line_dcd_ps"] = max(abs(delays[True][code] - delays[False][code])
                                     for code in range(CODES)) * 1e12
    figures["dqs_assembly_error_ps"] = max(errors) * 1e12
    return figures, mean


# stage boundaries on static codes


# Codes 4k+3 and 4k+4 at stage boundaries 0, 1, 2, 7, 15, 23 and 30, each held static in its
# own copy of the path. Every copy of a run sees the same pad edges, so a pair compares like for
# like. The pairs run in three transients of their own length, because a copy costs as much
# while it idles as while its edge travels.
STATIC_GROUPS = [[0, 1, 2], [7, 15], [23, 30]]
STATIC_SUPPLY = 0.5e-9
STATIC_CLEAR = 1.0e-9
STATIC_ARM = 1.1e-9
STATIC_PREAMBLE = 1.3e-9
STATIC_FIRST_RISE = STATIC_PREAMBLE + CK


def boundary_codes(boundaries):
    return [4 * boundary + offset for boundary in boundaries for offset in (3, 4)]


def quick_start(session, title, cycles, first_rise=STATIC_FIRST_RISE):
    """A short start for decks of several path copies: supplies, the gate cleared and armed, and
    a pad that gives a one-cycle preamble and `cycles` DQS cycles from first_rise."""
    vdd = session.corner.vdd
    deck = session.deck_prelude(title)
    deck += (".option trtol=1\n"
             f".param vref_level={{(vdd+{POD_LOW})/2}}\n"
             f"vdd vdd 0 pwl(0 0 {STATIC_SUPPLY:.3e} {{vdd}})\n"
             "vss vss 0 0\n"
             f".include {ROOT / 'circuits' / 'levels' / 'dqs_path.sp'}\n")
    # DQS idles high after the last cycle, as after a postamble
    levels = [(0.0, 1), (first_rise - CK, 0)]
    for cycle in range(cycles):
        start = first_rise + cycle * CK
        levels += [(start, 1), (start + UI, 0)]
    levels.append((first_rise + cycles * CK, 1))
    points = [(t, vdd if level else POD_LOW) for t, level in levels]
    deck += (f"vpad pad_src 0 {pwl(points, 133e-12)}\n"
             "rpad pad_src pad 50\n"
             "ven en 0 {vdd}\n"
             f"varm arm_src 0 {pwl([(0.0, 0.0), (STATIC_ARM, vdd)], 100e-12)}\n"
             "rarm arm_src arm 500\n"
             f"vring ring_src 0 {pwl([(0.0, vdd), (STATIC_CLEAR, 0.0)], 100e-12)}\n"
             "rring ring_src ring_en 500\n")
    return deck


def static_deck(session, codes, name, stop, first_rise, cycles=1, title="stage boundaries on static codes",
                klu=False):
    deck = quick_start(session, f"dqs_path {title}, {name}", cycles, first_rise)
    if klu:
        deck += ".option klu\n"
    names = []
    for code in codes:
        bits = " ".join("vdd" if (code >> bit) & 1 else "vss" for bit in range(7))
        deck += (f"iref{code} vdd iref{code} 50u\n"
                 f"xpath{code} pad iref{code} en arm ring_en {bits} {DCC_CENTRE} clk_r{code} clk_f{code} "
                 f"ring_out{code} vdd vss dqs_path\n"
                 f"xring_out_load{code} ring_out{code} ring_out_b{code} vdd vss dqs_gate_inv\n")
        names += [f"clk_r{code}", f"clk_f{code}"]
    deck += clock_loads(session, names)
    vectors = ["v(pad)"] + [f"v({name})" for name in names]
    return deck + write_control(stop, name, vectors), vectors


def boundary_steps(delays, codes):
    """Largest step and reversal count over the 4k+3 to 4k+4 pairs of {code: delay}."""
    steps = []
    for low in codes:
        if low % 4 == 3:
            if low + 1 not in delays or low not in delays:
                raise ValueError(f"codes {low} and {low + 1} must both be simulated")
            steps.append(delays[low + 1] - delays[low])
    if not steps:
        raise ValueError("no stage-boundary pair among the codes")
    steps = numpy.array(steps)
    return float(numpy.abs(steps).max()), int(numpy.count_nonzero(steps <= 0))


def static_group(session, index, mean=None):
    """Pad-to-clock delays in s of one group's static codes, {rising: {code: delay}}."""
    vdd = session.corner.vdd
    level = (vdd + POD_LOW) / 2
    codes = boundary_codes(STATIC_GROUPS[index])
    longest = max(codes)
    line = 1.2 * mean[longest] if mean else estimate_delay_ps(longest) * 1e-12
    # Edges launched while ring_en clears the gate must leave a long line before the first
    # DQS rise, or they come out as clock edges after it.
    first_rise = max(STATIC_FIRST_RISE, STATIC_CLEAR + line + 1e-9)
    # the line delay, the receiver and gate ahead of it, and the fall one UI after the rise
    stop = first_rise + UI + line + 0.6e-9
    name = f"dqs_static{index}"
    deck, vectors = static_deck(session, codes, name, stop, first_rise)
    session.run(name, deck, expect=["done"])
    data = read_columns(wave_path(session, name), ["time"] + vectors)
    rise = first_within(edges(data, "v(pad)", level, True), first_rise - 0.5e-9, first_rise + 0.5e-9)
    fall = first_within(edges(data, "v(pad)", level, False), rise, rise + 2 * UI)
    delays = {True: {}, False: {}}
    for code in codes:
        delays[True][code] = first_within(edges(data, f"v(clk_r{code})", vdd / 2, True), rise, stop) - rise
        delays[False][code] = first_within(edges(data, f"v(clk_f{code})", vdd / 2, True), fall, stop) - fall
    return delays


def static_summary(groups):
    """Boundary figures from the delays of every static group."""
    delays = {True: {}, False: {}}
    for group in groups:
        for rising in (True, False):
            delays[rising].update(group[rising])
    codes = sorted(delays[True])
    worst, reversed_pairs = 0.0, 0
    for rising in (True, False):
        step, count = boundary_steps(delays[rising], codes)
        worst = max(worst, step)
        reversed_pairs += count
    figures = {"dqs_static_step_ps": worst * 1e12, "dqs_static_reversals": reversed_pairs}
    for code in codes:
        figures[f"dqs_static_{code:03d}_ps"] = (delays[True][code] + delays[False][code]) / 2 * 1e12
    return figures


def static_figures(session, mean=None):
    """Boundary steps on static codes; `mean` (line delays in s by code) sets each run's length."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=DECK_WORKERS) as pool:
        groups = [pool.submit(static_group, session, index, mean) for index in range(len(STATIC_GROUPS))]
        return static_summary([group.result() for group in groups])


# held codes on a running strobe


# Whole coarse groups held from power-up, one path copy a code, timed on the fourth cycle of a
# one-word burst. By then clk_r has come back round to the gate, and at ss its rise passes the
# falling strobe's crossing of the gate within these groups.
HELD_GROUPS = [list(range(20, 24)), list(range(88, 96))]
HELD_CYCLES = 4
HELD_CORNERS = ("ss",)


def held_group(session, index):
    """Pad-to-clock delays in s on the last burst cycle of one group's held codes, {rising: {code: delay}}."""
    vdd = session.corner.vdd
    level = (vdd + POD_LOW) / 2
    codes = HELD_GROUPS[index]
    line = estimate_delay_ps(max(codes)) * 1e-12
    # edges launched while ring_en clears the gate leave the line before the preamble
    first_rise = max(STATIC_FIRST_RISE, STATIC_CLEAR + line + 1e-9)
    stop = first_rise + (HELD_CYCLES - 1) * CK + UI + line + 0.6e-9
    name = f"dqs_held{index}"
    deck, vectors = static_deck(session, codes, name, stop, first_rise, HELD_CYCLES, "held codes on a running strobe",
                                klu=True)
    session.run(name, deck, expect=["done"])
    data = read_columns(wave_path(session, name), ["time"] + vectors)
    start = first_rise - UI / 2
    delays = {True: {}, False: {}}
    for rising in (True, False):
        pads = edges(data, "v(pad)", level, rising)
        pads = pads[pads > start]
        for code in codes:
            clocks = edges(data, f"v(clk_{'r' if rising else 'f'}{code})", vdd / 2, True)
            delays[rising][code] = burst_delay(pads, clocks[clocks > start], HELD_CYCLES - 1, UI / 2)
    return delays


def held_steps(delays):
    """Largest step and reversal count over the adjacent codes of {code: delay}."""
    if not delays:
        raise ValueError("no held code")
    pairs = [(code, code + 1) for code in sorted(delays) if code + 1 in delays]
    if not pairs:
        raise ValueError("no two adjacent codes among the held ones")
    steps = numpy.array([delays[high] - delays[low] for low, high in pairs])
    return float(numpy.abs(steps).max()), int(numpy.count_nonzero(steps <= 0))


def held_summary(groups):
    delays = {True: {}, False: {}}
    for group in groups:
        for rising in (True, False):
            delays[rising].update(group[rising])
    figures = {}
    for rising, clock in ((True, "r"), (False, "f")):
        step, count = held_steps(delays[rising])
        figures[f"dqs_held_step_{clock}_ps"] = step * 1e12
        figures[f"dqs_held_reversals_{clock}"] = count
    figures["dqs_held_step_ps"] = max(figures["dqs_held_step_r_ps"], figures["dqs_held_step_f_ps"])
    figures["dqs_held_reversals"] = figures["dqs_held_reversals_r"] + figures["dqs_held_reversals_f"]
    return figures, delays


def held_figures(session):
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(HELD_GROUPS)) as pool:
        groups = [pool.submit(held_group, session, index) for index in range(len(HELD_GROUPS))]
        figures, delays = held_summary([group.result() for group in groups])
    for rising, clock in ((True, "r"), (False, "f")):
        session.tables[f"dqs_held_{clock}_ps"] = {code: value * 1e12 for code, value in sorted(delays[rising].items())}
    return figures


# read gate against its ring input, outside CI


RING_INPUT_CYCLES = 4
RING_INPUT_FIRST_RISE = 3e-9


def ring_input_deck(session):
    """Two gates open on one strobe, ring_en low, one with its ring input held high and one low,
    and a third whose ring input takes a full clk_r swing while the gate is closed."""
    vdd = session.corner.vdd
    levels = [(0.0, 1), (RING_INPUT_FIRST_RISE - CK, 0)]
    for cycle in range(RING_INPUT_CYCLES):
        start = RING_INPUT_FIRST_RISE + cycle * CK
        levels += [(start, 1), (start + UI, 0)]
    stop = RING_INPUT_FIRST_RISE + RING_INPUT_CYCLES * CK
    levels.append((stop, 1))
    points = [(t, vdd if level else 0.0) for t, level in levels]
    deck = session.deck_prelude("dqs_gate against its ring input")
    deck += (".option trtol=1\n"
             f"vdd vdd 0 pwl(0 0 {STATIC_SUPPLY:.3e} {{vdd}})\n"
             "vss vss 0 0\n"
             # the receiver's output inverter makes the strobe's edges at the gate input
             f"vstrobe strobe 0 {pwl(points, 80e-12)}\n"
             "xstrobe strobe dqs_in vdd vss dqs_rx_inv wn=2.6 wp=5.7\n"
             "xcw_dqs_in dqs_in vss cparasitic c=3f\n"
             f"varm arm 0 {pwl([(0.0, 0.0), (STATIC_ARM, vdd)], 100e-12)}\n"
             f"vring ring_src 0 {pwl([(0.0, vdd), (STATIC_CLEAR, 0.0)], 100e-12)}\n"
             "rring ring_src ring_en 500\n"
             "vring_high ring_high 0 {vdd}\n"
             "vring_low ring_low 0 0\n")
    for name in ("high", "low"):
        # each gate drives stage 0 of a line at code 0, as in the path
        deck += (f"xgate_{name} dqs_in arm ring_en ring_{name} gated_{name} vdd vss dqs_gate\n"
                 f"xcw_gated_{name} gated_{name} vss cparasitic c=3f\n"
                 f"xline_{name} gated_{name} line_f1_{name} vdd line_r0_{name} vdd vdd vss vdd vss "
                 "delay_line_stage\n")
    swing = [(0.0, 0.0), (RING_INPUT_FIRST_RISE, vdd)]
    deck += ("xgate_load vdd vss ring_en ring_load gated_load vdd vss dqs_gate\n"
             f"vring_load ring_load 0 {pwl(swing, 100e-12)}\n")
    settled = RING_INPUT_FIRST_RISE - 0.5e-9
    vectors = ["v(dqs_in)", "v(gated_high)", "v(gated_low)"]
    deck += (f".save {' '.join(vectors)} i(vring_load)\n"
             ".control\n"
             f"tran 2p {stop + 1e-9:.4e} uic\n"
             f"meas tran ring_charge integ i(vring_load) from={settled - 1e-9:.4e} to={stop:.4e}\n"
             "set wr_singlescale\n"
             "set wr_vecnames\n"
             f"wrdata dqs_ring_input.txt {' '.join(vectors)}\n"
             "echo \"RESULT ring_charge $&ring_charge\"\n"
             "echo \"RESULT done 1\"\n"
             ".endc\n.end\n")
    return deck, vectors


def gate_delays(dqs_in, gated, rising):
    """Mean time in s from each dqs_in edge to the gated edge it makes, for the DQS edge `rising`.

    The gate inverts, so a rising DQS edge is a falling dqs_in edge and a rising gated edge."""
    starts = dqs_in["fall" if rising else "rise"]
    return float(numpy.mean(delays_to_next(starts, gated["rise" if rising else "fall"])))


def ring_input_figures(session):
    deck, vectors = ring_input_deck(session)
    results = session.run("dqs_ring_input", deck, expect=["ring_charge", "done"])
    data = read_columns(wave_path(session, "dqs_ring_input"), ["time"] + vectors)
    vdd = session.corner.vdd
    first = RING_INPUT_FIRST_RISE - UI / 2
    found = {}
    for node in vectors:
        found[node] = {}
        for direction in ("rise", "fall"):
            times = crossings(data["time"], data[node], vdd / 2, direction)
            found[node][direction] = times[times > first]
    figures = {}
    for rising, edge in ((True, "rise"), (False, "fall")):
        for name in ("high", "low"):
            figures[f"gate_{edge}_ring_{name}_ps"] = gate_delays(found["v(dqs_in)"], found[f"v(gated_{name})"],
                                                                  rising) * 1e12
    figures["gate_ring_dependence_ps"] = max(
        abs(figures[f"gate_{edge}_ring_low_ps"] - figures[f"gate_{edge}_ring_high_ps"]) for edge in ("rise", "fall"))
    # the source delivers the ring input's charge, so its current is negative
    figures["ring_input_ff"] = -results["ring_charge"] / vdd * 1e15
    return figures


# DQ Vref against the strobe


# the POD midpoint lies near Vref code 29 at every corner
VREF_TRAINED = 29
VREF_EXCURSION = 10
VREF_CYCLES = 2


def vref_share(code):
    """Vref ladder tap as a share of VDDQ: 107 units below tap 0 and 186 in all."""
    return (107 + code) / 186


def vref_deck(session):
    deck = quick_start(session, "dqs_path against the DQ Vref code", VREF_CYCLES)
    # three path copies make a matrix where KLU factors faster than the default solver
    deck += ".option klu\n"
    deck += "vload_inp load_inp 0 {vref_level+0.02}\n"
    vectors = ["v(pad)"]
    for name, code in vref_codes().items():
        # the DQ Vref of the slicers on this copy's clocks, ladder output resistance and decoupling
        deck += (f"iref_{name} vdd iref_{name} 50u\n"
                 f"xpath_{name} pad iref_{name} en arm ring_en vss vss vss vss vss vss vss {DCC_CENTRE} "
                 f"clk_r_{name} clk_f_{name} ring_out_{name} vdd vss dqs_path\n"
                 f"xring_out_load_{name} ring_out_{name} ring_out_b_{name} vdd vss dqs_gate_inv\n"
                 f"vvref_{name} vref_src_{name} 0 {{{vref_share(code)}*vdd}}\n"
                 f"rvref_{name} vref_src_{name} vref_{name} 2k\n"
                 f"cvref_{name} vref_{name} 0 2p\n")
        for clock in ("clk_r", "clk_f"):
            deck += (f"xslicer_{clock}_{name} load_inp vref_{name} {clock}_{name} vss vss vss vss vdd vss "
                     f"out_{clock}_{name}_p out_{clock}_{name}_n vdd vss slicer\n"
                     f"xdeser_{clock}_{name}_1 {clock}_{name} {clock}_{name}_b vdd vss deser_clkinv\n"
                     f"xdeser_{clock}_{name}_2 {clock}_{name}_b {clock}_{name}_ck vdd vss deser_clkinv\n"
                     f"xcw_{clock}_{name} {clock}_{name} vss cparasitic c=7.5f\n")
        vectors += [f"v(clk_r_{name})", f"v(clk_f_{name})"]
    stop = STATIC_FIRST_RISE + VREF_CYCLES * CK + 1e-9
    return deck + write_control(stop, "dqs_vref", vectors, saved=True), vectors


def vref_codes():
    return {"low": VREF_TRAINED - VREF_EXCURSION, "trained": VREF_TRAINED,
            "high": VREF_TRAINED + VREF_EXCURSION}


def clock_skew(pad_rises, pad_falls, clock_r, clock_f):
    """Mean delay from pad rise to clk_r less mean delay from pad fall to clk_f, in s."""
    return float(numpy.mean(delays_to_next(pad_rises, clock_r)) - numpy.mean(delays_to_next(pad_falls, clock_f)))


def vref_figures(session):
    deck, vectors = vref_deck(session)
    session.run("dqs_vref", deck, expect=["done"])
    data = read_columns(wave_path(session, "dqs_vref"), ["time"] + vectors)
    vdd = session.corner.vdd
    level = (vdd + POD_LOW) / 2
    rises = edges(data, "v(pad)", level, True)
    falls = edges(data, "v(pad)", level, False)
    rises = rises[rises > STATIC_FIRST_RISE - 0.5e-9]
    falls = falls[falls > rises[0]]
    skews = [clock_skew(rises, falls, edges(data, f"v(clk_r_{name})", vdd / 2, True),
                        edges(data, f"v(clk_f_{name})", vdd / 2, True)) for name in vref_codes()]
    return {"dqs_vref_skew_ps": (max(skews) - min(skews)) * 1e12}


# slicer clock skew


def skew_deck(session):
    """The sweep's schedule of the skew codes on the quick start of the static decks.

    The buffer's skew is taken from the line output, so it does not wait for the receiver to
    settle, and the sweep's slots move earlier as a whole.
    """
    vdd = session.corner.vdd
    levels, code_steps, slots, stop_ps = sweep_schedule(SKEW_CODES)
    shift = levels[1][0] - STATIC_PREAMBLE * 1e12

    def moved(time):
        return max(time - shift, 0.0) * 1e-12

    deck = path_deck(session, "dqs_path slicer clock skew", supply_ramp=STATIC_SUPPLY, klu=True)
    points = [(moved(t), vdd if level else POD_LOW) for t, level in levels]
    deck += (f"vpad pad_src 0 {pwl(points, 133e-12)}\n"
             "rpad pad_src pad 50\n"
             f"varm arm_src 0 {pwl([(0.0, 0.0), (STATIC_ARM, vdd)], 100e-12)}\n"
             "rarm arm_src arm 500\n"
             f"vring ring_src 0 {pwl([(0.0, vdd), (STATIC_CLEAR, 0.0)], 100e-12)}\n"
             "rring ring_src ring_en 500\n")
    deck += code_sources([(moved(t), code) for t, code in code_steps], vdd)
    vectors = list(SWEEP_NODES.values())
    deck += write_control(moved(stop_ps), "dqs_skew", vectors, saved=True)
    return deck, [(code, moved(start), moved(stop)) for code, start, stop in slots]


def skew_figures(session):
    """Largest rise-to-fall skew of the slicer clocks behind the line output, over SKEW_CODES."""
    deck, slots = skew_deck(session)
    session.run("dqs_skew", deck, expect=["done"])
    data = read_columns(wave_path(session, "dqs_skew"), ["time"] + list(SWEEP_NODES.values()))
    measured = slot_delays(data, slots, session.corner.vdd)
    skew = max(abs(entry[True]["buf"] - entry[False]["buf"]) for entry in measured.values())
    return {"dqs_buf_skew_ps": skew * 1e12}


# duty-cycle corrector


DCC_CODES = 16
DCC_START = 1.5e-9


def dcc_deck(session):
    """Every DCC code in a static copy of dqs_buf, each driven by a copy of stage 0's return NAND
    from one source and loaded by the slicer and deserialiser clock pins, for one clock pulse."""
    vdd = session.corner.vdd
    deck = session.deck_prelude("dqs_buf duty-cycle corrector codes")
    deck += (".option trtol=1\n.option klu\n"
             f".param vref_level={{(vdd+{POD_LOW})/2}}\n"
             f"vdd vdd 0 pwl(0 0 {STATIC_SUPPLY:.3e} {{vdd}})\n"
             "vss vss 0 0\n")
    # the NAND inverts, so its input falls for the rising edge of in
    points = [(0.0, vdd), (DCC_START, 0.0), (DCC_START + UI, vdd)]
    deck += f"vin line_src 0 {pwl(points, 80e-12)}\n"
    names = []
    for code in range(DCC_CODES):
        bits = " ".join("vdd" if (code >> bit) & 1 else "vss" for bit in range(4))
        deck += (f"xline{code} line_src vdd in{code} vdd vss delay_line_nand2 "
                 "wna=5.5 wnb=6.8 wpa=6.2 wpb=6.2 ng=2\n"
                 f"xcw_in{code} in{code} vss cparasitic c=4.5f\n"
                 f"xbuf{code} in{code} clk_r{code} clk_f{code} {bits} vdd vss dqs_buf\n")
        names += [f"clk_r{code}", f"clk_f{code}"]
    deck += clock_loads(session, names)
    vectors = ["v(in0)"] + [f"v({name})" for name in names]
    stop = DCC_START + UI + 0.8e-9
    return deck + write_control(stop, "dqs_dcc", vectors, saved=True), vectors


def dcc_table(rise, fall, clocks_r, clocks_f):
    """clk_f less clk_r less the input's high time in s for each code, with the input's rising
    edge at rise and falling edge at fall, from the first rising edge of each code's clocks after
    them."""
    if len(clocks_r) != len(clocks_f) or not clocks_r:
        raise ValueError("every code needs both clocks")
    offsets = []
    for clock_r, clock_f in zip(clocks_r, clocks_f):
        to_r = delays_to_next([rise], clock_r)[0]
        to_f = delays_to_next([fall], clock_f)[0]
        offsets.append(to_f - to_r)
    return numpy.array(offsets)


def dcc_figures_from(offsets, centre=8):
    """Change against the centre code in s, and step figures, from clk_f less clk_r by code.

    Each step up must move clk_f earlier against clk_r, so a step that does not counts as a
    reversal."""
    offsets = numpy.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size <= centre or not numpy.isfinite(offsets).all():
        raise ValueError("the corrector table needs a finite value for every code through the centre")
    change = offsets - offsets[centre]
    steps = -numpy.diff(change)
    return {"dcc_ps": change,
            "dcc_step_max_ps": float(steps.max()), "dcc_step_min_ps": float(steps.min()),
            "dcc_reversals": int(numpy.count_nonzero(steps <= 0)),
            "dcc_up_ps": float(change[-1]), "dcc_down_ps": float(change[0]),
            "dcc_centre_skew_ps": float(offsets[centre])}


def dcc_figures(session):
    deck, vectors = dcc_deck(session)
    session.run("dqs_dcc", deck, expect=["done"])
    data = read_columns(wave_path(session, "dqs_dcc"), ["time"] + vectors)
    level = session.corner.vdd / 2
    rise = first_within(edges(data, "v(in0)", level, True), DCC_START - UI, DCC_START + UI)
    fall = first_within(edges(data, "v(in0)", level, False), rise, rise + 2 * UI)
    offsets = dcc_table(rise, fall, [edges(data, f"v(clk_r{code})", level, True) for code in range(DCC_CODES)],
                        [edges(data, f"v(clk_f{code})", level, True) for code in range(DCC_CODES)])
    figures = dcc_figures_from(offsets)
    table = figures.pop("dcc_ps")
    session.tables["dcc_ps"] = {code: value * 1e12 for code, value in enumerate(table)}
    return {key: value * 1e12 if key.endswith("_ps") else value for key, value in figures.items()}


# ring mode


RING_CODES = [0, 64, 127]


def ring_deck(session, windows):
    """Ring mode at each code in turn. The code only changes while ring_en is low, because a
    change in a running loop leaves several edges circulating in it."""
    vdd = session.corner.vdd
    # A 20 ps step limit keeps the periods within 0.2 percent of a run with trtol=1 at half its
    # cost. Default step control alone ran the line 13 percent slow at ss.
    deck = path_deck(session, "dqs_path ring mode", precise=False, supply_ramp=STATIC_SUPPLY, klu=True)
    codes, ring = [], [(0.0, 0.0)]
    # the supply is up at half this time, and the first code's settle window follows
    time = STATIC_CLEAR
    starts = []
    for code, (settle, length) in zip(RING_CODES, windows):
        codes.append((time, code))
        time += settle
        ring.append((time, vdd))
        starts.append(time)
        time += length
        ring.append((time, 0.0))
    # DQS idles high at the pad
    deck += ("vpad pad 0 {vdd}\n"
             "varm arm 0 0\n"
             f"vring ring_src 0 {pwl(ring, 100e-12)}\n"
             "rring ring_src ring_en 500\n")
    deck += code_sources(codes, vdd)
    vectors = ["v(clk_r)", "v(ring_out)", "v(xpath.xline.ring_clock)"]
    return deck + write_control(time, "dqs_ring", vectors, max_step="20p", saved=True), starts, time


# The sweep's delay guess, scaled to the process, lays out the ring run, so it needs no sweep.
# The scales give every corner about the room the slow one has. The ring's half period ran
# 0.90 to 0.96 of the guess at ss, 0.64 to 0.69 at tt and 0.47 to 0.52 at ff.
RING_GUESS_SCALE = {"tt": 0.75, "ff": 0.55}


def ring_windows(process):
    """Settle and run time in s of each ring code.

    A period is taken between the first two rising clk_r edges, the first about one loop delay
    after ring_en and the second two more later. At code 0 the run lasts until the divider output
    first rises, 16 loop delays and the ripple through four stages. Each run leaves 10 percent on
    top of the guess.
    """
    scale = RING_GUESS_SCALE.get(process, 1.0)
    guess = {code: scale * estimate_delay_ps(code) * 1e-12 for code in RING_CODES}
    lengths = [1.1 * 16 * guess[0] + 1e-9, 1.1 * 3 * guess[64] + 0.5e-9, 1.1 * 3 * guess[127] + 0.5e-9]
    return [(guess[code] + 0.5e-9, length) for code, length in zip(RING_CODES, lengths)]


def ring_figures(session):
    """Ring periods at three codes and the line they predict. How well that line fits the sweep's
    delays is ring_delay_error_ps."""
    windows = ring_windows(session.corner.process)
    deck, starts, stop = ring_deck(session, windows)
    session.run("dqs_ring", deck, expect=["done"])
    data = read_columns(wave_path(session, "dqs_ring"),
                        ["time", "v(clk_r)", "v(ring_out)", "v(xpath.xline.ring_clock)"])
    vdd = session.corner.vdd
    rises = edges(data, "v(clk_r)", vdd / 2, True)
    periods = {}
    for index, code in enumerate(RING_CODES):
        stop_window = starts[index] + windows[index][1]
        first = first_within(rises, starts[index], stop_window)
        periods[code] = first_within(rises, first, stop_window) - first
    # ring_out must rise on the eighth divider clock edge after ring_en, a division by 16
    out_rise = first_within(edges(data, "v(ring_out)", vdd / 2, True), starts[0], starts[1])
    clocks = edges(data, "v(xpath.xline.ring_clock)", vdd / 2, True)
    counted = int(((clocks > starts[0]) & (clocks < out_rise)).sum())
    per_code = (periods[127] - periods[0]) / (2 * 127)
    code0 = periods[0] / 2
    return {
        "ring_period_code0_ns": periods[0] * 1e9,
        "ring_period_code64_ns": periods[64] * 1e9,
        "ring_period_code127_ns": periods[127] * 1e9,
        "ring_ps_per_code": per_code * 1e12,
        "ring_code0_ps": code0 * 1e12,
        "ring_divide_ratio": 2 * counted,
    }


def ring_delay_error_ps(ring, mean):
    """Largest gap in ps between the line delays in s by code and the line of the ring figures."""
    code0, per_code = ring["ring_code0_ps"] * 1e-12, ring["ring_ps_per_code"] * 1e-12
    return max(abs(code0 + code * per_code - mean[code]) for code in mean) * 1e12


# read timing at code 0


# 24 bits of PRBS7 from the one before its run of seven ones, so the longest run and the lone
# bits around it are all in the read
CODE0_BITS = 24
CODE0_OFFSET = 0
TERMINATION_OHM = 40
# generous bound of the channel's delay, for laying out the run only
CHANNEL_FLIGHT = 4.2e-9


def code0_early(boundaries, bits, data_edges, clock_r, clock_f, ui):
    """Data eye centre at the slicer gates less the slicer clock, worst bit, in s.

    Bit k starts at DQS pad crossing k (rising for even k), and its clock is the first clk_r
    (even k) or clk_f (odd k) rise after that crossing. The data enter bit k through one edge at
    the gates whenever bits[k] differs from the bit before it, the line idling high before bit 0.
    The eye's left edge is the latest of those entries and its right edge one UI after the
    earliest, both taken from their own crossing.
    """
    bits = bit_array("bits", bits)
    boundaries = edge_times("boundaries", boundaries)
    data_edges = edge_times("data_edges", data_edges)
    clock_r = edge_times("clock_r", clock_r)
    clock_f = edge_times("clock_f", clock_f)
    ui = positive_scalar("ui", ui)
    if boundaries.size < bits.size:
        raise ValueError(f"{boundaries.size} DQS crossings for {bits.size} bits")
    boundaries = boundaries[:bits.size]
    spacing = numpy.diff(boundaries)
    if spacing.size and (spacing.min() < 0.5 * ui or spacing.max() > 1.5 * ui):
        raise ValueError("DQS crossings are not one UI apart, so edges are missing or extra")

    previous = numpy.concatenate([[1], bits[:-1]])
    entries = numpy.flatnonzero(bits != previous)
    if entries.size < 2:
        raise ValueError("the bits need at least two transitions to place an eye")
    # The data may cross before their own DQS crossing, so each transition takes the data edges
    # in order within half a UI either side of its crossing.
    window = data_edges[(data_edges > boundaries[0] - 0.5 * ui) & (data_edges < boundaries[-1] + 0.5 * ui)]
    if window.size != entries.size:
        raise ValueError(f"{window.size} data edges for {entries.size} transitions")
    delays = window - boundaries[entries]
    if numpy.abs(delays).max() >= 0.5 * ui:
        raise ValueError("a data edge lies half a UI or more from its DQS crossing")
    delays = numpy.array(delays)
    centre = 0.5 * (delays.max() + delays.min() + ui)

    clocks = []
    for index, start in enumerate(boundaries):
        edges_after = (clock_r if index % 2 == 0 else clock_f)
        edges_after = edges_after[edges_after > start]
        if edges_after.size == 0:
            raise ValueError(f"no slicer clock after DQS crossing {index}")
        clocks.append(edges_after[0] - start)
    clocks = numpy.array(clocks)
    return {"early": float(centre - clocks.max()), "centre": float(centre),
            "clock": float(clocks.max()), "data_spread": float(delays.max() - delays.min())}


def code0_bits():
    sequence = prbs7(127 + CODE0_BITS)
    run = next(index for index in range(127) if sequence[index:index + 7].all())
    start = max(run - 1, 0) + CODE0_OFFSET
    return [int(bit) for bit in sequence[start:start + CODE0_BITS]]


def code0_deck(session):
    """DQ and DQS of one read from the bench DRAM through equal channels to terminated pads, the DQS
    path at code 0 and both slicers with their deserialiser inputs."""
    vdd = session.corner.vdd
    bits = code0_bits()
    # The channel starts uncharged, so the DRAM's preamble waits about one flight for both lines to
    # reach their idle level. It then reaches the pads long after the gate is armed.
    dram_first = CHANNEL_FLIGHT + 2 * UI
    dq_points, dqs_points = dram.read_burst_pwl(bits, dram_first, UI, vdd)
    deck = session.deck_prelude("dqs_path and slicers, read timing at code 0")
    deck += ".option klu\n"
    deck += (".option trtol=1\n"
             f"vdd vdd 0 pwl(0 0 {STATIC_SUPPLY:.3e} {{vdd}})\n"
             "vss vss 0 0\n"
             "iref vdd iref 50u\n"
             f".include {ROOT / 'circuits' / 'levels' / 'dqs_path.sp'}\n"
             f".include {ROOT / 'benches' / 'parts' / 'channel.sp'}\n"
             f".include {ROOT / 'benches' / 'parts' / 'dram.sp'}\n"
             f"vdram_dq dram_dq_drive 0 {pwl_text(dq_points)}\n"
             f"vdram_dqs dram_dqs_drive 0 {pwl_text(dqs_points)}\n"
             "vdram_on dram_on 0 {vdd}\n"
             "xdram dq_dram dqs_dram vdd vss dram_dq_drive dram_dqs_drive dram_on vss dram_model\n"
             "xchannel_dq dq_pad dq_dram channel\n"
             "xchannel_dqs dqs_pad dqs_dram channel\n")
    for pin in ("dq_pad", "dqs_pad"):
        # the pin's termination at about its rule code, and its pad cell and route
        deck += (f"rterm_{pin} vdd {pin} {TERMINATION_OHM}\n"
                 f"xpad_{pin} {pin} vdd vss pad\n"
                 f"xcw_{pin} {pin} vss cparasitic c=25f\n")
    deck += (f"xpath dqs_pad iref en arm ring_en vss vss vss vss vss vss vss {DCC_CENTRE} clk_r clk_f "
             "ring_out vdd vss dqs_path\n"
             "ven en 0 {vdd}\n"
             "xring_out_load ring_out ring_out_b vdd vss dqs_gate_inv\n"
             f"varm arm_src 0 {pwl([(0.0, 0.0), (STATIC_ARM, vdd)], 100e-12)}\n"
             "rarm arm_src arm 500\n"
             f"vring ring_src 0 {pwl([(0.0, vdd), (STATIC_CLEAR, 0.0)], 100e-12)}\n"
             "rring ring_src ring_en 500\n"
             f"vvref vref_src 0 {{{POD_MID_SHARE}*vdd}}\n"
             "rvref vref_src vref 2k\n"
             "cvref vref 0 2p\n"
             "vtrim_high trim_high 0 {vdd}\n")
    for name in ("clk_r", "clk_f"):
        deck += (f"xslicer_{name} dq_pad vref {name} vss vss vss vss trim_high vss "
                 f"out_{name}_p out_{name}_n vdd vss slicer\n"
                 f"xdeser_{name}_p out_{name}_p out_{name}_pb vdd vss deser_ininv\n"
                 f"xdeser_{name}_n out_{name}_n out_{name}_nb vdd vss deser_ininv\n"
                 f"xdeser_{name}_1 {name} {name}_ck_b vdd vss deser_clkinv\n"
                 f"xdeser_{name}_2 {name}_ck_b {name}_ck vdd vss deser_clkinv\n"
                 f"xcw_{name} {name} vss cparasitic c=7.5f\n")
    stop = dram_first + CHANNEL_FLIGHT + (CODE0_BITS + 1) * UI + 0.8e-9
    return deck + write_control(stop, "dqs_code0", CODE0_VECTORS, saved=True), bits


CODE0_VECTORS = ["v(dqs_pad)", "v(dq_pad)", "v(vref)", "v(xpath.vref_dqs)", "v(clk_r)", "v(clk_f)",
                 "v(xslicer_clk_r.gate_p)", "v(xslicer_clk_r.gate_n)"]


def code0_figures(session):
    deck, bits = code0_deck(session)
    session.run("dqs_code0", deck, expect=["done"])
    return code0_analysis(session, bits)


def code0_analysis(session, bits):
    data = read_columns(wave_path(session, "dqs_code0"), ["time"] + CODE0_VECTORS)
    vdd = session.corner.vdd
    time = data["time"]
    # bit 0 starts at the first rise after the preamble's fall, both against the receiver's own reference
    reference = float(data["v(xpath.vref_dqs)"][-1])
    falls = crossings(time, data["v(dqs_pad)"], reference, "fall")
    if falls.size == 0:
        raise ValueError("no DQS preamble at the pad")
    boundaries = crossings(time, data["v(dqs_pad)"], reference, "both")
    boundaries = boundaries[boundaries > falls[0] + 0.5 * UI]
    split = data["v(xslicer_clk_r.gate_p)"] - data["v(xslicer_clk_r.gate_n)"]
    data_edges = crossings(time, split, 0.0, "both")
    timing = code0_early(boundaries, bits, data_edges, edges(data, "v(clk_r)", vdd / 2, True),
                         edges(data, "v(clk_f)", vdd / 2, True), UI)
    figures = {"code0_early_ps": timing["early"] * 1e12,
               "code0_clock_ps": timing["clock"] * 1e12,
               "code0_data_centre_ps": timing["centre"] * 1e12,
               "code0_data_spread_ps": timing["data_spread"] * 1e12}

    # the same bits' eye at the pad and at the gates, for the cost of the input sections
    pad_eye = eye_opening(time, data["v(dq_pad)"] - data["v(vref)"], bits, boundaries[0], UI, 0.0)
    gate_eye = eye_opening(time, split, bits, boundaries[0], UI, 0.0)
    figures.update({"code0_pad_eye_mv": pad_eye["height"] * 1e3, "code0_pad_eye_ui": pad_eye["width"] / UI,
                    "code0_gate_eye_mv": gate_eye["height"] * 1e3, "code0_gate_eye_ui": gate_eye["width"] / UI})
    return figures


# entry points


def run(session):
    """The blocks bench: code table, insertion, lane code and ring mode.

    The static stage-boundary copies cost about ten CPU minutes a corner, which the blocks bench
    and its two fault reruns cannot carry in CI, so they run as `make dqs-static` (static_run).
    """
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(SWEEP_PARTS) + 1) as pool:
            parts = [pool.submit(sweep_part, session, name) for name in SWEEP_PARTS]
            ring = pool.submit(ring_figures, session)
            return finish(session, [part.result() for part in parts], ring.result())
    except ValueError as error:
        raise SimulationError(f"dqs_path: {error}") from error


def finish(session, parts, ring):
    """The block figures from the sweep's parts and the ring figures, the line delays kept in
    session.tables["dqs_line_ps"] in ps."""
    figures, mean = sweep_analysis(session.corner.vdd, parts)
    figures["dqs_assembled_step_ps"] = figures["dqs_step_ps"]
    session.tables["dqs_line_ps"] = {code: value * 1e12 for code, value in mean.items()}
    figures.update(ring)
    figures["ring_delay_error_ps"] = ring_delay_error_ps(ring, mean)
    return figures


def static_run(session):
    """The sweep, then the static boundary copies beside it: step and reversals from both."""
    try:
        figures, mean = sweep_figures(session)
        figures["dqs_assembled_step_ps"] = figures["dqs_step_ps"]
        with concurrent.futures.ThreadPoolExecutor(max_workers=DECK_WORKERS) as pool:
            groups = [pool.submit(static_group, session, index, mean) for index in range(len(STATIC_GROUPS))]
            static = static_summary([group.result() for group in groups])
        figures.update(static)
        figures["dqs_step_ps"] = max(figures["dqs_step_ps"], figures["dqs_static_step_ps"])
        figures["dqs_reversals"] += figures["dqs_static_reversals"]
    except ValueError as error:
        raise SimulationError(f"dqs_path static: {error}") from error
    return figures


def cases(session):
    """The design-review cases: receiver duty cycle at both Vref ends, read gate, clock skew, code-0
    timing, Vref skew, and at ss the held codes on a running strobe."""
    figures = {}
    try:
        # longest decks first, so the short ones fill in beside them
        started = [code0_figures, vref_figures, skew_figures, gate_figures, rx_figures]
        if session.corner.name in HELD_CORNERS:
            started.insert(0, held_figures)
        with concurrent.futures.ThreadPoolExecutor(max_workers=DECK_WORKERS) as pool:
            parts = {bench: pool.submit(bench, session) for bench in started}
            for bench in started:
                figures.update(parts[bench].result())
    except ValueError as error:
        raise SimulationError(f"dqs_path cases: {error}") from error
    return figures


def codes(session):
    """What the lane needs: the delay code by the lane's rule and the insertion, from direct runs only.

    Codes are simulated from 0 upwards in small batches until one lies past half a UI. The direct
    pad-to-clock delays, mean of both DQS edges, go to session.tables["dqs_delay_ps"].
    """
    vdd = session.corner.vdd
    pad_delays = {}
    insertion = None
    batch = list(range(LANE_FIRST_BATCH))
    try:
        for number in range(LANE_BATCH_LIMIT):
            data, slots = run_sweep(session, batch, f"dqs_codes{number}")
            measured = slot_delays(data, slots, vdd)
            for code in batch:
                pad_delays[code] = (measured[code][True]["pad"] + measured[code][False]["pad"]) / 2
            if insertion is None:
                insertion = max(measured[0][True]["pad"], measured[0][False]["pad"])
            last = batch[-1]
            if pad_delays[last] > TARGET_PS * 1e-12 or last == CODES - 1:
                break
            # the next batch reaches just past half a UI at the slope seen so far, at least 4 codes
            slope = max((pad_delays[last] - pad_delays[0]) / last, 1e-12)
            needed = int(numpy.ceil((TARGET_PS * 1e-12 - pad_delays[last]) / slope)) + 1
            batch = list(range(last + 1, min(CODES, last + 1 + max(needed, 4))))
        else:
            raise SimulationError("dqs_path codes: no code reached half a UI within the batch limit")
    except ValueError as error:
        raise SimulationError(f"dqs_path codes: {error}") from error
    session.tables["dqs_delay_ps"] = {code: value * 1e12 for code, value in sorted(pad_delays.items())}
    return {"dqs_delay_code_rule": lane_code(pad_delays), "dqs_insertion_ps": insertion * 1e12}


def full_sweep(session):
    """Range, step and reversals from direct runs of all 128 codes, in transients of 16 codes."""
    vdd = session.corner.vdd
    delays = {True: {}, False: {}}
    try:
        for first in range(0, CODES, FULL_SWEEP_CHUNK):
            chunk = list(range(first, first + FULL_SWEEP_CHUNK))
            data, slots = run_sweep(session, chunk, f"dqs_full{first:03d}")
            measured = slot_delays(data, slots, vdd)
            for rising in (True, False):
                for code in chunk:
                    delays[rising][code] = measured[code][rising]["total"]
    except ValueError as error:
        raise SimulationError(f"dqs_path full sweep: {error}") from error
    figures = code_figures(delays[True], delays[False])
    session.tables["dqs_full_sweep_ps"] = {
        code: (delays[True][code] + delays[False][code]) / 2 * 1e12 for code in range(CODES)}
    return figures


def sweep_dev(session):
    figures, mean = sweep_figures(session)
    session.tables["dqs_line_ps"] = {code: mean[code] * 1e12 for code in range(16)}
    return figures


DEV_DECKS = {"sweep": sweep_dev, "ring": ring_figures, "code0": code0_figures, "skew": skew_figures,
             "vref": vref_figures, "rx": rx_figures, "gate": gate_figures, "dcc": dcc_figures,
             "held": held_figures, "ring_input": ring_input_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(description="DQS path bench outside signoff")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--full-sweep", action="store_true", help="direct runs of all 128 codes")
    mode.add_argument("--lane-codes", action="store_true", help="the codes entry point of the lane")
    mode.add_argument("--static", action="store_true", help="the sweep and the static boundary copies")
    mode.add_argument("--gate", action="store_true", help="the read gate's case alone, arm from arm_ser")
    mode.add_argument("--decks", nargs="+", choices=sorted(DEV_DECKS), help="single decks of the benches, in turn")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args(argv)

    session = Session.from_environment(args.dir, args.corner, CELLS)
    try:
        if args.decks:
            figures = {}
            for name in args.decks:
                figures.update(DEV_DECKS[name](session))
        elif args.full_sweep:
            figures = full_sweep(session)
        elif args.gate:
            figures = gate_figures(session)
        else:
            figures = static_run(session) if args.static else codes(session)
    except (SimulationError, ValueError) as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    for name, table in session.tables.items():
        print(f"{name} = " + " ".join(f"{code}:{value:.1f}" for code, value in table.items()))
    print(f"cpu_s = {session.cpu_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
