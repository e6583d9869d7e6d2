"""Short block benches at the crossed corners, judged against the locked rows."""

import argparse
import concurrent.futures
import datetime
import hashlib
import json
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

from kabdq.spice import ROOT, Corner, Session, SimulationError

LIMIT_FILES = [ROOT / "signoff" / "lane.limits.toml", ROOT / "signoff" / "cases.toml"]


@dataclass(frozen=True)
class CrossedCorner:
    corner: Corner
    group: str


CORNERS = [
    CrossedCorner(Corner("ss_cold", "ss", 1.14, -40, "wcs", "wcs", "wcs"), "slow and cold"),
    CrossedCorner(Corner("ff_hot_low", "ff", 1.14, 105, "bcs", "bcs", "bcs"), "fast and hot at low supply"),
    CrossedCorner(Corner("tt_wcs", "tt", 1.2, 25, "wcs", "wcs", "wcs"), "passives against transistors"),
    CrossedCorner(Corner("tt_bcs", "tt", 1.2, 25, "bcs", "bcs", "bcs"), "passives against transistors"),
    CrossedCorner(Corner("ss_hot_bcs", "ss", 1.14, 105, "bcs", "bcs", "bcs"), "passives against transistors"),
    CrossedCorner(Corner("ff_cold_wcs", "ff", 1.26, -40, "wcs", "wcs", "wcs"), "passives against transistors"),
]
CORNER_NAMES = [entry.corner.name for entry in CORNERS]


# benches

def write_path_bench(session):
    from kabdq.blocks import write_path
    return write_path.run(session)


def driver_bench(session):
    from kabdq.blocks import driver
    return driver.run(session)


def deser_bench(session):
    from kabdq.blocks import slicer_deser
    return slicer_deser.guarded(session, slicer_deser.deserialiser)


def slicer_bench(session):
    from kabdq.blocks import slicer_deser
    return slicer_deser.guarded(session, slicer_deser.trim_sweep, slicer_deser.calibration_sweep,
                                slicer_deser.decisions)


def dqs_rx_bench(session):
    from kabdq.blocks import dqs_path
    return dqs_path.rx_figures(session)


def dqs_gate_bench(session):
    from kabdq.blocks import dqs_path
    return dqs_path.gate_figures(session)


def arm_ser_bench(session):
    from kabdq.blocks import arm_path
    return arm_path.cases(session)


def dqs_delay_bench(session):
    # The direct codes include both return inputs of stage 0 with every fine load, so the buffer
    # skew of this sweep covers the codes of the separate skew case. Step and reversals combine
    # the assembled table with the static boundary codes, as the blocks bench does.
    from kabdq.blocks import dqs_path
    figures, mean = dqs_path.sweep_figures(session)
    figures.update(dqs_path.static_figures(session, mean))
    figures["dqs_step_ps"] = max(figures["dqs_step_ps"], figures["dqs_static_step_ps"])
    figures["dqs_reversals"] += figures["dqs_static_reversals"]
    return figures


def dqs_code0_bench(session):
    from kabdq.blocks import dqs_path
    return dqs_path.code0_figures(session)


def dqs_vref_bench(session):
    from kabdq.blocks import dqs_path
    return dqs_path.vref_figures(session)


def trim_path_bench(session):
    from kabdq.blocks import trim_path
    return trim_path.run(session)


def zq_bench(session):
    from kabdq.blocks import zq
    figures = zq.trip_figures(session)
    figures.update(zq.pin_ohms(session, figures["zq_pu_code"], figures["zq_pd_code"]))
    return figures


@dataclass(frozen=True)
class Bench:
    name: str
    function: object
    module: str
    # circuit files whose version is printed with the results
    files: tuple
    # figures judged against the rows, a figure ending in _rule against the row of its stem
    judged: tuple
    # figures recorded beside them with no row of their own
    recorded: tuple = ()


READ_PATH_FILES = ("dqs_ref.sp", "dqs_rx.sp", "dqs_gate.sp", "delay_line.sp", "dqs_buf.sp",
                   "levels/dqs_path.sp")

BENCHES = [
    Bench("write_path", write_path_bench, "write_path", ("clkdiv.sp", "ser.sp", "ser_dqs.sp"),
          ("ser_bit_errors", "ser_dcd_ps", "ser_dqs_skew_ps"),
          ("ser_latency_ps", "ser_dqs_dcd_ps", "clkdiv_setup_ns", "ser_load_setup_ns",
           "ser_retime_setup_ps", "ser_retime_hold_ps")),
    Bench("driver", driver_bench, "driver",
          ("predrv.sp", "drv_slice.sp", "pad.sp", "vref_ladder.sp", "levels/io_pin.sp"),
          ("drv_pu_ohm_rule", "drv_pd_ohm_rule", "odt_ohm_rule", "vref_low_pct", "vref_high_pct",
           "vref_step_mv", "vref_reversals"),
          ("drv_pu_code_rule", "drv_pd_code_rule", "vref_code_rule", "drv_rise_ps", "drv_fall_ps",
           "drv_dcd_ps", "drv_dead_ps", "vref_settle_ns")),
    Bench("deser", deser_bench, "slicer_deser", ("slicer.sp", "deser.sp"),
          ("deser_bit_errors", "deser_gapped_errors", "deser_phase_errors", "deser_margin_ns",
           "deser_bit6_setup_ps", "deser_bit7_setup_ps")),
    Bench("zq", zq_bench, "zq",
          ("zq_cal.sp", "predrv.sp", "drv_slice.sp", "pad.sp", "levels/io_pin.sp"),
          ("drv_pu_ohm", "drv_pd_ohm", "odt_ohm"),
          ("zq_pu_code", "zq_pd_code", "zq_pu_trip_code", "zq_pu_trip_code_swapped",
           "zq_pd_trip_code", "zq_pd_trip_code_swapped", "zq_pu_decision_ps", "zq_pd_decision_ps")),
    Bench("slicer", slicer_bench, "slicer_deser", ("slicer.sp", "deser.sp"),
          ("slicer_cm_errors", "slicer_cal_errors"),
          ("slicer_trim_step_mv", "slicer_trim_range_mv", "slicer_trim_reversals",
           "slicer_decision_ps", "slicer_kickback_mv")),
    Bench("dqs_rx", dqs_rx_bench, "dqs_path", READ_PATH_FILES, ("dqs_rx_dcd_ps",), ("dqs_rx_delay_ps",)),
    Bench("dqs_gate", dqs_gate_bench, "dqs_path", READ_PATH_FILES + ("clkdiv.sp", "arm_ser.sp"),
          ("gate_arm_errors", "gate_gapped_errors")),
    Bench("arm_ser", arm_ser_bench, "arm_path", ("clkdiv.sp", "arm_ser.sp", "dqs_gate.sp"), ("arm_ser_step_errors",),
          ("arm_ser_clock_to_q_ps", "arm_ser_full_latency_ps", "arm_ser_half_latency_ps")),
    Bench("dqs_delay", dqs_delay_bench, "dqs_path", READ_PATH_FILES + ("slicer.sp", "deser.sp"),
          ("dqs_range_ns", "dqs_step_ps", "dqs_reversals", "dqs_insertion_ps", "dqs_buf_skew_ps"),
          ("dqs_static_step_ps", "dqs_path_dcd_ps", "dqs_line_dcd_ps", "dqs_assembly_error_ps",
           "dqs_delay_code_rule")),
    Bench("dqs_code0", dqs_code0_bench, "dqs_path", READ_PATH_FILES + ("slicer.sp", "deser.sp", "pad.sp"),
          ("code0_early_ps",), ("code0_clock_ps", "code0_data_centre_ps", "code0_data_spread_ps")),
    Bench("dqs_vref", dqs_vref_bench, "dqs_path", READ_PATH_FILES + ("slicer.sp", "deser.sp"),
          ("dqs_vref_skew_ps",)),
    Bench("trim_path", trim_path_bench, "trim_path",
          READ_PATH_FILES + ("slicer.sp", "deser.sp", "vref_ladder.sp"),
          ("trim_ring_errors",), ("trim_ring_clock_ns",)),
]
BENCH_NAMES = [bench.name for bench in BENCHES]


# rows

def load_rows(paths=LIMIT_FILES):
    """Rows of the limit files by figure name, without the configuration prefix."""
    rows = {}
    for path in paths:
        text = Path(path).read_text()
        for spec in tomllib.loads(text).get("spec", []):
            if "samples" in spec:
                continue
            figure = spec.get("figure", "")
            if "." not in figure:
                raise ValueError(f"{path}: row {spec.get('name')!r} has no configuration.figure")
            if "min" not in spec and "max" not in spec and not spec.get("stretch"):
                raise ValueError(f"{path}: row {spec.get('name')!r} has neither min nor max")
            rows.setdefault(figure.split(".", 1)[1], []).append(spec)
    return rows


def row_stem(figure):
    return figure[:-len("_rule")] if figure.endswith("_rule") else figure


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return "none"


def judge(value, row):
    """True when a figure meets its row; a value that is not a finite number never does."""
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)):
        return False
    if not math.isfinite(value):
        return False
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


def judged_rows(figures, error, judged, rows):
    """One line a row: (row name, figure, value, limit, status, counts).

    `counts` is true where a miss fails the crossed record: rows that bind at every corner, judged
    on their own figure. Rows set at one locked corner, stretch rows and the driver's rule codes are
    printed against their limits but do not fail it. A figure that the bench did not give fails
    every row it bears on.
    """
    lines = []
    for figure in judged:
        matching = rows.get(row_stem(figure))
        if not matching:
            raise ValueError(f"figure {figure} bears on no row of the limit files")
        for row in matching:
            value = figures.get(figure) if figures else None
            if row.get("stretch"):
                kind = "stretch"
            elif row.get("corners"):
                kind = "binds at " + ", ".join(row["corners"])
            elif figure.endswith("_rule"):
                kind = "rule codes"
            else:
                kind = ""
            if value is None:
                status = "error" if error else "missing"
                lines.append((row["name"], figure, None, limit_text(row), status, True))
                continue
            passed = judge(value, row)
            status = ("pass" if passed else "FAIL") if not kind else \
                f"{'within' if passed else 'outside'} ({kind})"
            lines.append((row["name"], figure, value, limit_text(row), status, not kind and not passed))
    return lines


# versions of the files a run used

def blob_hash(data):
    return hashlib.sha1(b"blob %d\0" % len(data) + data).hexdigest()


def head_blobs():
    try:
        text = subprocess.run(["git", "ls-tree", "-r", "HEAD", "circuits", "kabdq", "benches"],
                              cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return None
    blobs = {}
    for line in text.splitlines():
        meta, path = line.split("\t", 1)
        blobs[path] = meta.split()[2]
    return blobs


def source_files():
    patterns = ["circuits/*.sp", "circuits/levels/*.sp", "benches/parts/*.sp", "kabdq/blocks/*.py"]
    return [str(path.relative_to(ROOT)) for pattern in patterns for path in sorted(ROOT.glob(pattern))]


def file_versions(paths):
    """Each file as `HEAD`, or its own blob hash with `modified` or `new` against HEAD."""
    head = head_blobs()
    versions = {}
    for path in paths:
        full = ROOT / path
        if not full.exists():
            versions[path] = "absent"
            continue
        blob = blob_hash(full.read_bytes())
        if head is None:
            versions[path] = f"{blob[:10]} (no git)"
        elif head.get(path) == blob:
            versions[path] = "HEAD"
        else:
            versions[path] = f"{blob[:10]} ({'modified' if path in head else 'new'})"
    return versions


# runs

OPERATING_POINT_FAILED = "operating point could not be simulated"
POWER_UP_NS = 1


def powered_up_deck(deck):
    """The deck with its main supply ramped from 0 V and every transient started without an
    operating point."""
    deck = re.sub(r"^vdd vdd 0 \{vdd\}$", f"vdd vdd 0 pwl(0 0 {POWER_UP_NS}n {{vdd}})", deck,
                  count=1, flags=re.MULTILINE)
    return re.sub(r"^(\.?tran (?!.*\buic\b).*)$", r"\1 uic", deck, flags=re.MULTILINE)


class PoweredUpSession(Session):
    """A session that powers up only the decks named in `decks` and runs the others as they are."""

    decks = frozenset()

    def run(self, name, deck, expect=(), timeout=3600):
        if name in self.decks:
            deck = powered_up_deck(deck)
        return super().run(name, deck, expect, timeout)


def open_session(corner, folder, kind=Session):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corner.header_text())
    netlist = folder / "cells.spice"
    files = sorted((ROOT / "circuits").glob("*.sp"))
    netlist.write_text("".join(path.read_text() + "\n" for path in files))
    return kind(folder, corner, header, netlist)


def operating_point_failures(folder):
    """Names of the decks in a run folder whose log says that the operating point failed."""
    return frozenset(path.stem for path in Path(folder).glob("*.log")
                     if OPERATING_POINT_FAILED in path.read_text(errors="replace"))


def measure(bench, corner, folder, kind=Session):
    """Figures of one bench, or the error that stopped it, with the session's CPU time."""
    session = None
    try:
        session = open_session(corner, folder, kind)
        figures = bench.function(session)
        figures = {key: (int(value) if isinstance(value, bool) else value)
                   for key, value in figures.items() if isinstance(value, (int, float))}
        error = None
    except (SimulationError, ValueError) as failure:
        figures, error = {}, str(failure)
    except Exception as failure:  # a bench that crashes is recorded as failed, never skipped
        figures, error = {}, f"{type(failure).__name__}: {failure}"
    return figures, error, session.cpu_seconds if session else 0.0


def result_path(base, corner_name, bench_name):
    return Path(base) / corner_name / bench_name / "result.json"


def run_one(base, corner_name, bench_name):
    corner = next(entry.corner for entry in CORNERS if entry.corner.name == corner_name)
    bench = next(entry for entry in BENCHES if entry.name == bench_name)
    folder = Path(base) / corner_name / bench_name
    versions = file_versions(source_files())
    record = {"corner": asdict(corner), "bench": bench_name,
              "started": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
              "versions": versions, "figures": {}, "error": None, "powered_up": None}
    started = time.time()
    shutil.rmtree(folder, ignore_errors=True)
    record["figures"], record["error"], cpu = measure(bench, corner, folder)

    # Some benches start every source at its final value, and at a few crossed corners ngspice
    # finds no operating point. We record that failure and measure again from a supply ramp.
    failed_decks = operating_point_failures(folder) if record["error"] else None
    if failed_decks:
        record["powered_up"] = record["error"]
        record["powered_up_decks"] = sorted(failed_decks)
        kind = type("PoweredUp", (PoweredUpSession,), {"decks": failed_decks})
        record["figures"], record["error"], more = measure(bench, corner, folder / "powered_up", kind)
        cpu += more
    record["cpu_s"] = round(cpu, 1)
    record["wall_s"] = round(time.time() - started, 1)
    path = result_path(base, corner_name, bench_name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return record


def load_record(base, corner_name, bench_name):
    path = result_path(base, corner_name, bench_name)
    if not path.exists():
        return None
    record = json.loads(path.read_text())
    if record.get("bench") != bench_name or record.get("corner", {}).get("name") != corner_name:
        raise ValueError(f"{path} holds another run")
    return record


# table

def corner_title(entry):
    corner = entry.corner
    passives = corner.res if corner.res == corner.cap == corner.hbt else \
        f"res {corner.res}, cap {corner.cap}, hbt {corner.hbt}"
    return (f"{entry.group}: {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
            f"passives {passives})")


def bench_files(bench, versions):
    names = [f"circuits/{name}" for name in bench.files] + [f"kabdq/blocks/{bench.module}.py"]
    # new cells of the DQS path level are not known here by name
    if "levels/dqs_path.sp" in bench.files:
        names += [path for path, label in versions.items()
                  if label.endswith("(new)") and path.startswith("circuits/") and "zq" not in path]
    return list(dict.fromkeys(names))


def changed_files(record, bench):
    """Files of the bench that differ from HEAD, with their hashes."""
    versions = record.get("versions", {})
    parts = [f"{Path(path).name} {versions[path]}" for path in bench_files(bench, versions)
             if path in versions and versions[path] != "HEAD"]
    return ", ".join(parts) if parts else "all at HEAD"


def stale(base, corner_name, bench):
    """True when a run is missing, failed, or used other versions of the bench's files than now."""
    record = load_record(base, corner_name, bench.name)
    if record is None or record.get("error"):
        return True
    now = file_versions(source_files())
    return any(record["versions"].get(path) != now.get(path) for path in bench_files(bench, now))


def format_value(value):
    if value is None:
        return "-"
    if isinstance(value, int) or float(value).is_integer() and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.4g}"


def report(base, corners, benches, rows, stream=sys.stdout):
    """Print one table a corner and return the rows failed, the benches without a result and
    those that needed a powered-up start."""
    failed, unrun, powered = 0, 0, 0
    for entry in corners:
        print(f"\n## {corner_title(entry)}\n", file=stream)
        print("| Bench | Row | Figure | Value | Limit | Result |", file=stream)
        print("|---|---|---|---|---|---|", file=stream)
        notes = []
        for bench in benches:
            record = load_record(base, entry.corner.name, bench.name)
            if record is None:
                unrun += 1
                print(f"| {bench.name} | | | not run | | FAIL |", file=stream)
                continue
            figures, error = record["figures"], record["error"]
            if error:
                unrun += 1
                notes.append(f"{bench.name} could not run: {error}")
            for name, figure, value, limit, status, counts in judged_rows(figures, error, bench.judged, rows):
                failed += counts
                print(f"| {bench.name} | {name} | {figure} | {format_value(value)} | {limit} | {status} |",
                      file=stream)
            for figure in bench.recorded:
                if figure in figures:
                    print(f"| {bench.name} | | {figure} | {format_value(figures[figure])} | | recorded |",
                          file=stream)
            if record.get("powered_up"):
                powered += 1
                decks = ", ".join(record.get("powered_up_decks", []))
                notes.append(f"{bench.name} found no operating point ({record['powered_up']}), so "
                             f"{decks} ran again from a {POWER_UP_NS} ns supply ramp with no operating point")
            notes.append(f"{bench.name}: run {record['started']}, {record['wall_s']:g} s wall, "
                         f"{record['cpu_s']:g} CPU s; {changed_files(record, bench)}")
        print("", file=stream)
        for note in notes:
            print(f"- {note}", file=stream)
    return failed, unrun, powered


# recorded figures that the group tables carry beside the rows
SHOWN = ("zq_pu_code", "zq_pd_code", "vref_settle_ns", "slicer_trim_step_mv", "slicer_trim_range_mv",
         "slicer_trim_reversals", "dqs_static_step_ps")


def marked(value, status):
    text = format_value(value) if value is not None else status
    if status == "FAIL":
        return text + " (fail)"
    if status.startswith("outside"):
        kind = status[status.index("(") + 1:-1]
        return text + (" (miss)" if kind == "stretch" else f" (outside, {kind})")
    return text


def group_tables(base, corners, benches, rows, stream=sys.stdout):
    """Print one table a corner group, a row a line and a column a corner."""
    stretch_rows = {row["name"]: bool(row.get("stretch")) for matching in rows.values() for row in matching}
    groups = {}
    for entry in corners:
        groups.setdefault(entry.group, []).append(entry)
    for group, members in groups.items():
        names = [entry.corner.name for entry in members]
        print(f"\n### {group[0].upper()}{group[1:]}\n", file=stream)
        print("| Bench | Row | Limit | " + " | ".join(names) + " |", file=stream)
        print("|---|---|---|" + "---|" * len(names), file=stream)
        for bench in benches:
            records = [load_record(base, name, bench.name) for name in names]
            table = {}
            for column, record in enumerate(records):
                figures = record["figures"] if record else {}
                error = record["error"] if record else "not run"
                for name, figure, value, limit, status, _ in judged_rows(figures, error, bench.judged, rows):
                    stretch = stretch_rows.get(name, False)
                    if stretch and figure.endswith("_rule"):
                        continue
                    label = name if figure == name else f"{name} ({figure})"
                    if stretch:
                        limit += ", stretch"
                    line = table.setdefault(label, [limit] + ["-"] * len(names))
                    line[column + 1] = marked(value, status) if record else "not run"
                for figure in bench.recorded:
                    if figure in SHOWN:
                        line = table.setdefault(figure, ["no row"] + ["-"] * len(names))
                        line[column + 1] = format_value(figures.get(figure))
            for label, line in table.items():
                print(f"| {bench.name} | {label} | " + " | ".join(line) + " |", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=str(ROOT / "build" / "crossed"), help="run folder")
    parser.add_argument("--corners", nargs="*", choices=CORNER_NAMES, default=CORNER_NAMES)
    parser.add_argument("--benches", nargs="*", choices=BENCH_NAMES, default=BENCH_NAMES)
    parser.add_argument("--jobs", type=int, default=1, help="benches run at once, one ngspice each")
    parser.add_argument("--table", action="store_true", help="print the stored results, run nothing")
    parser.add_argument("--groups", action="store_true",
                        help="with --table, one table a corner group instead of one a corner")
    parser.add_argument("--stale", action="store_true",
                        help="run only benches whose stored run failed or used other file versions")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    corners = [entry for entry in CORNERS if entry.corner.name in args.corners]
    # benches run in the order given
    benches = [next(bench for bench in BENCHES if bench.name == name) for name in dict.fromkeys(args.benches)]
    rows = load_rows()

    if not args.table:
        jobs = [(entry.corner.name, bench.name) for bench in benches for entry in corners
                if not args.stale or stale(args.dir, entry.corner.name, bench)]
        # One fresh process a bench, so each imports the bench code whose version it records.
        with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs, max_tasks_per_child=1) as pool:
            futures = {pool.submit(run_one, args.dir, *job): job for job in jobs}
            for future in concurrent.futures.as_completed(futures):
                corner_name, bench_name = futures[future]
                record = future.result()
                state = f"failed: {record['error']}" if record["error"] else "done"
                print(f"# {corner_name} {bench_name}: {state}, {record['wall_s']:g} s", file=sys.stderr,
                      flush=True)

    if args.table and args.groups:
        group_tables(args.dir, corners, benches, rows)
        return 0
    failed, unrun, powered = report(args.dir, corners, benches, rows)
    print(f"\ncrossed: {len(corners)} corners, {len(benches)} benches, {failed} binding rows failed, "
          f"{unrun} benches without a result, {powered} from a powered-up start")
    return 1 if failed or unrun else 0


if __name__ == "__main__":
    sys.exit(main())
