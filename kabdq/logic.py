"""The `logic` command bench: phy_ctrl's self-checking cases on the byte-lane model, and its reset test."""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

BUILD = Path("build/logic")
TABLES = Path("tests/cases/tables_tt_measured.txt")
RTL = Path("rtl")
MODEL = Path("model/lane_model.sv")
BENCH = [Path("tests/logic/logic_tb_pkg.sv"), Path("tests/logic/phy_ctrl_rules.sv"),
         Path("tests/logic/logic_tb.sv")]
RESET_BENCH = Path("tests/logic/reset_tb.sv")
RESET_BITS = (8, 1)

# A hung simulation is a failed case; the bench's own limits are word counts and end far sooner.
CASE_SECONDS = 900

NO_MISMATCH = ["+no_mismatch"]

# Case name, model plusargs, and whether the bench plans a strobe insertion first
CASES = {
    "boot_full": (NO_MISMATCH + ["+offset_bit=3", "+extra_offset_mv=15"], False),
    "boot_half": (NO_MISMATCH + ["+offset_bit=6", "+extra_offset_mv=-12"], False),
    "zq_open_pin": (NO_MISMATCH, False),
    "offset_out_of_range": (NO_MISMATCH + ["+offset_bit=5", "+extra_offset_mv=150"], False),
    # mismatch on: at the model's seed 2 several slicers dither at their flip during the search
    "trim_on_flip": (["+seed=2"], False),
    "r6_near_zero_full": (NO_MISMATCH + ["+flight_ps=9390"], False),
    "r6_near_one_full": (NO_MISMATCH + ["+flight_ps=9360"], False),
    "r6_near_zero_half": (NO_MISMATCH + ["+flight_ps=9390"], False),
    "r6_near_one_half": (NO_MISMATCH + ["+flight_ps=9360"], False),
    "r1_range_1050ps": (NO_MISMATCH + ["+dqs_range_ps=1050", "+dqs_insertion_ps=200"], False),
    "r2_k0_switch": (NO_MISMATCH, True),
    "r2_k1_switch": (NO_MISMATCH, True),
    "l14_code0_at_centre": (NO_MISMATCH, True),
    "l14_code0_early": (NO_MISMATCH, True),
    "r4_crossing_request": (NO_MISMATCH, False),
    "s4_request_in_pass": (NO_MISMATCH, False),
    "l11_request_in_rerun": (NO_MISMATCH, False),
    "l12_dither_1lsb": (NO_MISMATCH, False),
    "l12_dither_2lsb": (NO_MISMATCH, False),
    "deferral_bound": (NO_MISMATCH, False),
    "gate_rounding": (NO_MISMATCH, False),
    "gate_example_2800": (NO_MISMATCH + ["+flight_ps=2800"], False),
    "gate_flights_full": (NO_MISMATCH, False),
    "gate_flights_half": (NO_MISMATCH, False),
    "t13_half_rerun_switch": (NO_MISMATCH, False),
    "gate_flight_sweep": (NO_MISMATCH, False),
}


class BenchError(Exception):
    """A build or run that could not be made."""


def parse_figure(text, name):
    """The whole number printed as `name = N`, exactly once."""
    found = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"`{name}` printed {len(found)} times")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"`{name}` is not a whole number: {value!r}")
    return int(value)


def parse_verdict(text, name):
    """(passed, reason) from the single `case NAME: ...` line of a run."""
    found = re.findall(rf"^case {re.escape(name)}: (.*)$", text, re.MULTILINE)
    if len(found) != 1:
        return False, f"{len(found)} verdict lines"
    verdict = found[0].strip()
    if verdict == "pass":
        return True, ""
    if verdict.startswith("FAIL"):
        return False, verdict[4:].strip() or "no reason given"
    return False, f"garbled verdict {verdict!r}"


def parse_plan(text):
    """Plusargs the bench planned, from lines `plan = +NAME=VALUE`."""
    planned = re.findall(r"^plan = (\+\S+)$", text, re.MULTILINE)
    if not planned:
        raise BenchError("the bench planned nothing")
    return planned


def sources():
    packages = sorted(RTL.glob("*_pkg.sv"))
    modules = sorted(set(RTL.glob("*.sv")) - set(packages))
    return packages + modules, [MODEL] + BENCH


def stale(target, inputs, command):
    """A target older than an input, or made by another command line."""
    stamp = target.with_name(target.name + ".command")
    return (not target.exists() or not stamp.exists() or stamp.read_text() != " ".join(command)
            or any(path.stat().st_mtime > target.stat().st_mtime for path in inputs))


def run_tool(command, target, log):
    stamp = target.with_name(target.name + ".command")
    stamp.unlink(missing_ok=True)
    proc = subprocess.run(command, capture_output=True, text=True)
    log.write_text(" ".join(command) + "\n" + proc.stdout + proc.stderr)
    if proc.returncode != 0 or not target.exists():
        raise BenchError(f"{command[0]} failed, see {log}")
    stamp.write_text(" ".join(command))


def build():
    rtl, others = sources()
    missing = [path for path in rtl + others + [RESET_BENCH, TABLES] if not path.exists()]
    if not rtl or missing:
        raise BenchError(f"missing {', '.join(map(str, missing)) or 'rtl/*.sv'}")
    BUILD.mkdir(parents=True, exist_ok=True)

    bench = BUILD / "bench" / "logic_tb"
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "logic_tb", "--Mdir", str(BUILD / "bench"), "-o", "logic_tb",
               "-j", "2"] + [str(path) for path in rtl + others]
    if stale(bench, rtl + others, command):
        run_tool(command, bench, BUILD / "verilator.log")

    for bits in RESET_BITS:
        image = BUILD / f"reset_dq{bits}.vvp"
        command = ["iverilog", "-g2012", "-s", "reset_tb", f"-Preset_tb.DQ_BITS={bits}",
                   "-o", str(image), str(RESET_BENCH)] + [str(path) for path in rtl]
        if stale(image, rtl + [RESET_BENCH], command):
            run_tool(command, image, BUILD / f"iverilog_dq{bits}.log")
    return bench


def run_case(bench, name, tables):
    plusargs, planned = CASES[name]
    command = [str(bench), f"+case={name}", f"+tables={tables}"] + plusargs
    runs = BUILD / "runs"
    runs.mkdir(parents=True, exist_ok=True)
    try:
        if planned:
            plan = subprocess.run(command + ["+plan"], capture_output=True, text=True,
                                  timeout=CASE_SECONDS)
            (runs / f"{name}.plan.log").write_text(plan.stdout + plan.stderr)
            command += parse_plan(plan.stdout)
        proc = subprocess.run(command, capture_output=True, text=True, timeout=CASE_SECONDS)
    except subprocess.TimeoutExpired:
        return False, f"no verdict within {CASE_SECONDS} s"
    except BenchError as error:
        return False, str(error)
    (runs / f"{name}.log").write_text(" ".join(command) + "\n" + proc.stdout + proc.stderr)
    passed, reason = parse_verdict(proc.stdout, name)
    if proc.returncode != 0:
        return False, f"exit {proc.returncode}" + (f", {reason}" if reason else "")
    return passed, reason


def reset_unknowns():
    total = 0
    for bits in RESET_BITS:
        proc = subprocess.run(["vvp", "-n", str(BUILD / f"reset_dq{bits}.vvp")],
                              capture_output=True, text=True, timeout=CASE_SECONDS)
        (BUILD / f"reset_dq{bits}.log").write_text(proc.stdout + proc.stderr)
        if proc.returncode != 0:
            raise BenchError(f"reset test with DQ_BITS = {bits} exited with {proc.returncode}")
        if parse_figure(proc.stdout, "dq_bits") != bits:
            raise BenchError(f"reset test ran with the wrong DQ_BITS, not {bits}")
        count = parse_figure(proc.stdout, "reset_unknowns")
        for line in proc.stdout.splitlines():
            if line.startswith("unknown:"):
                print(f"# DQ_BITS = {bits}, {line}")
        total += count
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", nargs="*", choices=sorted(CASES), help="cases to run (development)")
    parser.add_argument("--tables", default=str(TABLES))
    parser.add_argument("--build", action="store_true", help="build the bench and the reset test only")
    args = parser.parse_args(argv)

    started = time.time()
    try:
        bench = build()
        print(f"# built in {time.time() - started:.1f} s", file=sys.stderr)
        if args.build:
            return 0
        unknowns = reset_unknowns()
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 1

    failures = 0
    for name in args.case or CASES:
        case_started = time.time()
        passed, reason = run_case(bench, name, args.tables)
        failures += not passed
        # signoff reads every `name = value` line, so a reason carries no equals sign
        reason = reason.replace("=", " is ")
        print(f"case {name}: pass" if passed else f"case {name}: FAIL {reason}")
        print(f"# {name}: {time.time() - case_started:.1f} s", file=sys.stderr)
        sys.stdout.flush()
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
