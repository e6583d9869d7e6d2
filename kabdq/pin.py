"""The `pin` command bench: the slice's code order, and io_pin against its separate slices."""

import concurrent.futures
import sys

import numpy

from kabdq.blocks import driver
from kabdq.interface import UI
from kabdq.measure import finite_array, finite_scalar
from kabdq.measure.resistance import pull_down_ohm, pull_up_ohm
from kabdq.measure.sampler import crossings
from kabdq.measure.tables import nearest_code, reversals
from kabdq.sources import code_bits
from kabdq.spice import ROOT, SimulationError, read_columns

IO_PIN_SLICES = ROOT / "circuits" / "levels" / "io_pin_slices.sp"
CELLS = ["predrv", "drv_slice", "pad"]

# the two pins of every deck, by fixture name
PINS = {"merged": "io_pin", "separate": "io_pin_slices"}

# Pattern in UI: a write 010, the turn to termination with din low, the far end driving low, and
# the termination let go under it. The far end reaches the pad one line delay later.
LINE_DELAY = 300e-12
DIN = [(0, 0), (0.5, 1), (1.5, 0)]
OE = [(0, 1), (2.5, 0)]
ODT = [(0, 0), (2.5, 1), (4.5, 0)]
FAR = [(0, 1), (3.5, 0)]
STOP = 5.2 * UI

# Crossings of the pad, as fractions of the rail. The write and read swings both cross 0.75,
# and only the termination's release crosses 0.3.
EDGES = {0.75: ("rise", "fall", "rise", "fall"), 0.3: ("fall",)}

# fixture states with the pad held at VDDQ/2, as (din, oe, odt_en)
STATES = {"drive": (1, 1, 0), "pull_down": (0, 1, 0), "termination": (0, 0, 1)}
ALL_LEGS = driver.CODES - 1


# measurements

def code_reversals(pull_up, pull_down):
    """Steps to the next code at which the slice's pull-up or pull-down resistance rises.

    Every code adds leg width, so both tables must fall. Code 0 turns every leg off and lies
    above any table, so the tables start at code 1.
    """
    count = 0
    for name, table in (("pull-up", pull_up), ("pull-down", pull_down)):
        ohms = finite_array(f"{name} table", table)
        if ohms.size < 2:
            raise ValueError(f"the {name} table needs at least two codes")
        low = numpy.flatnonzero(ohms <= 0)
        if low.size:
            raise ValueError(f"the {name} table holds {ohms[low[0]]:.6g} ohm at index {low[0]}")
        count += reversals(1 / ohms)
    return count


def edge_error(time, merged, separate, rail, edges=EDGES):
    """Largest time between matching pad crossings of the merged and separate pins, in seconds.

    Each pin must cross every level of `edges` (a fraction of the rail) exactly in the listed
    directions, so a pin that misses an edge fails rather than matching nothing.
    """
    rail = finite_scalar("rail", rail)
    if rail <= 0:
        raise ValueError(f"rail must be positive, got {rail}")
    if not edges:
        raise ValueError("no crossing level to compare")
    worst = 0.0
    for share, directions in edges.items():
        level = finite_scalar("level", share) * rail
        times = []
        for name, wave in (("merged", merged), ("separate", separate)):
            rising = crossings(time, wave, level, "rise")
            falling = crossings(time, wave, level, "fall")
            found = numpy.concatenate([rising, falling])
            order = numpy.argsort(found, kind="stable")
            seen = tuple(["rise"] * rising.size + ["fall"] * falling.size)
            seen = tuple(seen[index] for index in order)
            if seen != tuple(directions):
                raise ValueError(f"the {name} pad crosses {level:.3f} V as {', '.join(seen) or 'nothing'}, "
                                 f"not {', '.join(directions)}")
            times.append(found[order])
        worst = max(worst, float(numpy.max(numpy.abs(times[0] - times[1]))))
    return worst


def ohm_error(merged, separate):
    """Largest difference in ohm between the merged and separate pins' resistances of one name."""
    if not merged or not separate or set(merged) != set(separate):
        raise ValueError(f"the pins give resistances {sorted(merged or ())} and {sorted(separate or ())}")
    return max(abs(finite_scalar(f"merged {name}", merged[name])
                   - finite_scalar(f"separate {name}", separate[name])) for name in merged)


# decks

def includes():
    return f".include {driver.IO_PIN}\n.include {IO_PIN_SLICES}\n"


def pattern(points, edge=driver.EDGE):
    """PWL of (UI, level) steps, each taking `edge` from its moment."""
    wave = [(0.0, points[0][1])]
    for (_, before), (at, level) in zip(points, points[1:]):
        wave += [(at * UI, before), (at * UI + edge, level)]
    return driver.pwl(wave)


def edge_deck(session, pu_code, pd_code):
    lines = [session.deck_prelude("io_pin against io_pin_slices, pad edges through a line"),
             includes(), driver.BENCH_CELLS,
             "vdd vdd 0 {vdd}\nvddq vddq 0 {vdd}\n",
             f"vdata data 0 {pattern(DIN)}\nvoe oe 0 {pattern(OE)}\nvodt odt_en 0 {pattern(ODT)}\n",
             f"vfar far_drive 0 {pattern(FAR)}\n"]
    for name, cell in PINS.items():
        lines.append(f"* {name} pin on a matched line, its far end a POD driver or termination\n"
                     f"xdata_{name} data din_{name} vdd 0 bench_buf\n"
                     f"xpin_{name} din_{name} oe odt_en {driver.code_nets(pu_code)} "
                     f"{driver.code_nets(pd_code)} pad_{name} vddq 0 {cell}\n"
                     f"tline_{name} pad_{name} 0 far_{name} 0 z0=50 td={LINE_DELAY:.3e}\n"
                     f"rfar_{name} far_{name} far_drive 50\n")
    pads = " ".join(f"v(pad_{name})" for name in PINS)
    lines += [".save v(vddq) " + pads + "\n", driver.NO_OP_ITERATION,
              ".control\nset wr_singlescale\nset wr_vecnames\n",
              f"tran 2p {STOP:.5e} 0 20p\n",
              f"wrdata pin_edges.txt v(vddq) {pads}\n",
              'echo "RESULT edges_done 1"\n.endc\n.end\n']
    return "".join(lines)


def ohm_file(pair, state):
    return f"pin_ohms_{pair}_{state}.txt"


def ohm_columns():
    columns = ["v(vddq)"]
    for name in PINS:
        columns += [f"v(pad_{name})", f"i(vhold_{name})"]
    return columns


def ohm_deck(session, code_pairs):
    """Both pins with the pad held at VDDQ/2, one operating point for each code pair and state.

    Every plot is destroyed once written, so an operating point that fails leaves no vector
    behind for the next file to take as its own. The files carry nine digits where an echo
    carries six.
    """
    vdd = session.corner.vdd
    lines = [session.deck_prelude("io_pin against io_pin_slices, resistance at VDDQ/2"), includes(),
             "vddq vddq 0 {vdd}\nvdin din 0 0\nvoe oe 0 0\nvodt odt_en 0 0\n"]
    codes = " ".join(f"{side}{k}" for side in ("pu", "pd") for k in range(driver.LEGS))
    lines += [f"v{side}{k} {side}{k} 0 0\n" for side in ("pu", "pd") for k in range(driver.LEGS)]
    for name, cell in PINS.items():
        lines.append(f"xpin_{name} din oe odt_en {codes} pad_{name} vddq 0 {cell}\n"
                     f"vhold_{name} pad_{name} 0 {{vdd/2}}\n")
    lines += [driver.NO_OP_ITERATION, ".control\nset wr_singlescale\nset wr_vecnames\n"]
    for pair, (pu_code, pd_code) in enumerate(code_pairs):
        for side, code in (("pu", pu_code), ("pd", pd_code)):
            lines += [f"alter v{side}{k} dc = {vdd * bit:g}\n"
                      for k, bit in enumerate(code_bits(code, driver.LEGS))]
        for state, levels in STATES.items():
            lines += [f"alter {source} dc = {vdd * bit:g}\n"
                      for source, bit in zip(("vdin", "voe", "vodt"), levels)]
            lines += ["op\n", f"wrdata {ohm_file(pair, state)} {' '.join(ohm_columns())}\n",
                      "destroy all\n"]
    lines.append('echo "RESULT ohms_done 1"\n.endc\n.end\n')
    return "".join(lines)


def pin_ohms(values, name):
    """Drive, pull-down and termination ohms of one pin, from each state's operating point."""
    ohms = {}
    for state in STATES:
        point = values.get(state, {})
        keys = ["v(vddq)", f"v(pad_{name})", f"i(vhold_{name})"]
        missing = [key for key in keys if key not in point]
        if missing:
            raise ValueError(f"the {state} operating point has no {', '.join(missing)}")
        rail, pad, current = (point[key] for key in keys)
        # the held source's current runs from the pad into the fixture
        ohms[state] = (pull_down_ohm(pad, -current) if state == "pull_down"
                       else pull_up_ohm(rail, pad, current))
    return ohms


# runs

def slice_order(session):
    pull_up, pull_down = driver.slice_sweep(session)
    rule = [nearest_code(table / driver.DRIVE_SLICES, driver.SLICE_OHM / driver.DRIVE_SLICES,
                         first=driver.FIRST_CODE) for table in (pull_up, pull_down)]
    return {"drv_code_reversals": code_reversals(pull_up, pull_down),
            "pin_pu_code_rule": rule[0], "pin_pd_code_rule": rule[1]}


def merge_edges(session, pu_code, pd_code):
    (session.dir / "pin_edges.txt").unlink(missing_ok=True)
    session.run("pin_edges", edge_deck(session, pu_code, pd_code), ["edges_done"])
    names = [f"v(pad_{name})" for name in PINS]
    columns = read_columns(session.dir / "pin_edges.txt", ["time", "v(vddq)"] + names)
    rail = float(numpy.median(columns["v(vddq)"]))
    error = edge_error(columns["time"], *(columns[name] for name in names), rail)
    return {"slice_merge_error_ps": 1e12 * error}


def merge_ohms(session, code_pairs):
    files = {(pair, state): session.dir / ohm_file(pair, state)
             for pair in range(len(code_pairs)) for state in STATES}
    for path in files.values():
        path.unlink(missing_ok=True)
    session.run("pin_ohms", ohm_deck(session, code_pairs), ["ohms_done"])
    errors, figures = [], {}
    for pair in range(len(code_pairs)):
        values = {}
        for state in STATES:
            columns = read_columns(files[pair, state], ohm_columns())
            if columns["v(vddq)"].size != 1:
                raise SimulationError(f"pin: {files[pair, state].name} holds "
                                      f"{columns['v(vddq)'].size} operating points, not one")
            values[state] = {key: float(columns[key][0]) for key in ohm_columns()}
        ohms = {name: pin_ohms(values, name) for name in PINS}
        errors.append(ohm_error(ohms["merged"], ohms["separate"]))
        if pair == 0:
            figures.update({f"pin_{state}_ohm": value for state, value in ohms["merged"].items()})
    figures["slice_merge_ohm_error"] = max(errors)
    return figures


def run(session):
    try:
        figures = slice_order(session)
        rule = (figures["pin_pu_code_rule"], figures["pin_pd_code_rule"])
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            edges = pool.submit(merge_edges, session, *rule)
            ohms = pool.submit(merge_ohms, session, [rule, (ALL_LEGS, ALL_LEGS)])
            figures.update(edges.result())
            figures.update(ohms.result())
    except ValueError as error:
        raise SimulationError(f"pin: {error}") from error
    return figures


def main(argv=None):
    from kabdq.bench import short_bench

    return short_bench("pin", CELLS, run, argv, __doc__)


if __name__ == "__main__":
    sys.exit(main())
