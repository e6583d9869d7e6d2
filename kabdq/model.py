"""Table file of the lane model, the Verilator builds of the model tops, and their figures."""

import argparse
import math
import numbers
import re
import subprocess
import sys
from pathlib import Path

from kabdq.interface import UI

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path("build") / "model"
TEMPERATURE_ROWS = 3
HOT_C = 105.0
COLD_C = -40.0

# entries a row of each table; a step response may have any length from 2 up
TABLES = {
    "temp_c": 1,
    "vddq_v": 1,
    "rpu_ohm": 64,
    "rpd_ohm": 64,
    "vref_share": 64,
    "trim_offset_mv": 32,
    "zq_offset_mv": 1,
    "offset_sigma_mv": 1,
    "dqs_pad_ps": 1,
    "dqs_insertion_ps": 1,
    "dqs_delay_ps": 128,
    "ring_period_ps": 128,
    "step_dt_ps": 1,
    "step_rise_mv": None,
    "step_fall_mv": None,
    "rx_dcd_ps": 1,
    "buf_skew_ps": 1,
    "aperture_ps": 1,
    "max_step_ps": 1,
    "dcc_ps": 16,
    "dcc_rise_ps": 16,
}
STEP_MAX = 4096
DRAM_RL_PS = 4710.0
CODE_OFF_OHM = 1e9

# rtl/phy_pkg.sv must come ahead of the other rtl files
SOURCES = {
    "byte_lane": ["rtl/phy_pkg.sv", "rtl", "model/lane_model.sv", "tests/logic/phy_ctrl_rules.sv", "model/byte_lane.sv"],
    "lane_train": ["rtl/phy_pkg.sv", "rtl", "model/lane_model.sv", "model/lane_train.sv"],
    "model_check": ["rtl/phy_pkg.sv", "model/lane_model.sv", "model/model_check.sv"],
}
TOPS = ("model_check", "lane_train", "byte_lane")
BYTE_LANE_FIGURES = ["training_converged", "bin_switch_clocks", "bin_switch_searches", "bin_switch_errors",
                     "model_assert_failures", "training_time_us", "model_eye_mv", "model_eye_left_ps",
                     "model_eye_right_ps", "sample_point_ps", "sample_k", "drift_ps", "read_bits_checked"]
# codes and tag of each bin's set after boot training, printed as full_<code> and half_<code>
BIN_CODES = (["pu", "pd", "vref", "dqs_delay", "trim_rise0", "trim_fall0", "sample_ps", "sample_k", "flight_ps",
              "latency_ck", "arm_rise_step", "arm_fall_step", "dcc", "tag_bin", "tag_temperature_band", "tag_supply_band"]
             + [f"trim_{edge}{bit}" for bit in range(1, 8) for edge in ("rise", "fall")])
BYTE_LANE_FIGURES += [f"{bin_name}_{code}" for bin_name in ("full", "half") for code in BIN_CODES]
LANE_TRAIN_FIGURES = ["pu", "pd", "vref", "dqs_delay", "dqs_dcc", "trim_rise", "trim_fall", "tag_bin", "tag_temperature_band",
                      "tag_supply_band", "arm_rise_word", "arm_rise_bits", "arm_fall_word",
                      "arm_fall_bits", "arm_half", "arm_rise_step", "arm_fall_step", "flight_ps", "latency_ck",
                      "word0_bank", "word0_edge", "sample_point_ps", "sample_k",
                      "model_eye_mv", "model_eye_left_ps", "model_eye_right_ps", "drift_ps", "read_errors",
                      "training_converged", "model_assert_failures"]

# lane_train with +offset_step, ended once the slicer offset step has converged or timed out
OFFSET_STEP_FIGURES = ["offset_step_ended", "offset_trim_converged", "trim_started_count", "trim_converged_count",
                       "trim_timeout_count", "trim_rise_code", "trim_fall_code", "offset_step_words",
                       "model_assert_failures"]
TRIM_CODES = 32


class ModelError(Exception):
    pass


# table file


def _check_tables(tables):
    for name in TABLES:
        if name not in tables:
            raise ModelError(f"table {name} is missing")
    for name, rows in tables.items():
        if name not in TABLES:
            raise ModelError(f"unknown table {name}")
        if len(rows) != TEMPERATURE_ROWS:
            raise ModelError(f"table {name} has {len(rows)} temperature rows, not {TEMPERATURE_ROWS}")
        count = TABLES[name]
        for t, row in enumerate(rows):
            if count is not None and len(row) != count:
                raise ModelError(f"table {name} row {t} has {len(row)} entries, not {count}")
            if count is None and not 2 <= len(row) <= STEP_MAX:
                raise ModelError(f"table {name} row {t} has {len(row)} entries, not 2 to {STEP_MAX}")
            for index, value in enumerate(row):
                if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                    raise ModelError(f"table {name} t {t} i {index} is {value!r}, not a finite number")
    temps = [row[0] for row in tables["temp_c"]]
    if not temps[0] < temps[1] < temps[2]:
        raise ModelError(f"temperature rows {temps} are not in ascending order")
    for name in ("step_rise_mv", "step_fall_mv"):
        if {len(row) for row in tables[name]} != {len(tables["step_rise_mv"][0])}:
            raise ModelError("the step responses must have the same length in every row")
    for t in range(TEMPERATURE_ROWS):
        if tables["step_dt_ps"][t][0] <= 0 or tables["vddq_v"][t][0] <= 0:
            raise ModelError(f"step_dt_ps and vddq_v must be positive (row {t})")


def write_tables(path, tables, comments):
    """Write the tables in the model's text format, each comment as a `#` line ahead of them."""
    _check_tables(tables)
    lines = [f"# {line}" for text in comments for line in str(text).splitlines()]
    for name, rows in tables.items():
        for t, row in enumerate(rows):
            lines += [f"{name} {t} {index} {float(value):.9g}" for index, value in enumerate(row)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_tables(path):
    """Read a table file back into {name: [row0, row1, row2]}, failing on any line it cannot use."""
    text = Path(path).read_text()
    entries = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ModelError(f"{path}:{number}: {len(fields)} fields, not 4: {line!r}")
        name, t, index, value = fields
        if name not in TABLES:
            raise ModelError(f"{path}:{number}: unknown table {name!r}")
        try:
            t, index, value = int(t), int(index), float(value)
        except ValueError:
            raise ModelError(f"{path}:{number}: unreadable number in {line!r}") from None
        if not 0 <= t < TEMPERATURE_ROWS or index < 0 or not math.isfinite(value):
            raise ModelError(f"{path}:{number}: entry out of range: {line!r}")
        key = (name, t, index)
        if key in entries:
            raise ModelError(f"{path}:{number}: {name} t {t} i {index} given twice")
        entries[key] = value

    tables = {}
    for name in TABLES:
        rows = []
        for t in range(TEMPERATURE_ROWS):
            indices = sorted(index for (entry, row, index) in entries if entry == name and row == t)
            if indices != list(range(len(indices))):
                raise ModelError(f"{path}: table {name} row {t} has gaps in its entries")
            rows.append([entries[(name, t, index)] for index in indices])
        tables[name] = rows
    _check_tables(tables)
    return tables


def temperature_rows(corner_c):
    """Temperatures of the three rows: -40 C, the corner's, 105 C, with the midpoint when the corner is an end."""
    middle = corner_c if COLD_C < corner_c < HOT_C else (COLD_C + HOT_C) / 2
    return [COLD_C, middle, HOT_C]


# placeholder tables


def _smooth_step(time_ps, start_ps, rise_ps):
    """Raised-cosine edge of 0 to 100 % in rise_ps, starting at start_ps."""
    if time_ps <= start_ps:
        return 0.0
    if time_ps >= start_ps + rise_ps:
        return 1.0
    return 0.5 - 0.5 * math.cos(math.pi * (time_ps - start_ps) / rise_ps)


def _step_response(time_ps, delay_ps, rise_ps, tail_share, tail_ps):
    fast = _smooth_step(time_ps, delay_ps, rise_ps)
    slow = 0.0 if time_ps <= delay_ps else 1.0 - math.exp(-(time_ps - delay_ps) / tail_ps)
    return (1 - tail_share) * fast + tail_share * slow


def placeholder_tables(corner_c=25.0, vddq=1.2):
    """Hand-made tables of tt-like values for developing the model and the logic, never measured."""
    temps = temperature_rows(corner_c)
    tables = {name: [] for name in TABLES}
    for temp in temps:
        heat = (temp - 25.0) / 65.0
        leg_scale = 1 + 0.18 * heat
        poly_scale = 1 - 0.03 * heat
        tables["temp_c"].append([temp])
        tables["vddq_v"].append([vddq])
        tables["rpu_ohm"].append([CODE_OFF_OHM] + [100 * poly_scale + 4480 * leg_scale / code
                                                   for code in range(1, 64)])
        tables["rpd_ohm"].append([CODE_OFF_OHM] + [95 * poly_scale + 4600 * leg_scale / code
                                                   for code in range(1, 64)])
        tables["vref_share"].append([0.575 + code * (0.914 - 0.575) / 63 for code in range(64)])
        tables["trim_offset_mv"].append([(code - 15.5) * 60.6 / 31 * (1 + 0.05 * heat) for code in range(32)])
        tables["zq_offset_mv"].append([0.0])
        tables["offset_sigma_mv"].append([5.0])
        tables["dqs_pad_ps"].append([3860.0])
        insertion = 300 * (1 + 0.12 * heat)
        tables["dqs_insertion_ps"].append([insertion])
        delay_scale = 1 + 0.15 * heat
        # every fourth code crosses a stage boundary, which is a little longer
        delays = [delay_scale * (16.0 * code + 2.5 * (code // 4 - code / 4)) for code in range(128)]
        delays = [value - delays[0] for value in delays]
        tables["dqs_delay_ps"].append(delays)
        ring_code0 = insertion - 110 * (1 + 0.1 * heat)
        tables["ring_period_ps"].append([2 * (ring_code0 + value) for value in delays])
        tables["step_dt_ps"].append([10.0])
        low, high = 1e3 * vddq * 34 / 74, 1e3 * vddq
        swing = high - low
        arrival = 3860 + 45 * (1 + 0.1 * heat)
        rise = [low + swing * _step_response(10.0 * k, arrival, 380 * (1 + 0.1 * heat), 0.34, 900)
                for k in range(1200)]
        fall = [high - swing * _step_response(10.0 * k, arrival - 10, 340 * (1 + 0.1 * heat), 0.3, 800)
                for k in range(1200)]
        tables["step_rise_mv"].append(rise)
        tables["step_fall_mv"].append(fall)
        tables["rx_dcd_ps"].append([11.0])
        tables["buf_skew_ps"].append([2.8])
        tables["aperture_ps"].append([20.0])
        tables["max_step_ps"].append([18.6])
        tables["dcc_ps"].append([-9.0 * (code - 8) for code in range(16)])
        tables["dcc_rise_ps"].append([9.0 * max(code - 8, 0) for code in range(16)])
    return tables


PLACEHOLDER_COMMENTS = [
    "Placeholder tables for developing the model and the logic. Hand-made, not measured.",
    "Generator: python3 -m kabdq.model placeholder tests/cases/tables_tt.txt",
    "offset_sigma_mv is 5.0 until the mismatch bench measures it.",
    "dcc_ps is 9 ps a code, earlier clk_f at higher codes, with code 8 at 0. Above code 8 the DCC "
    "delays clk_r (dcc_rise_ps), below it clk_f.",
    "The code-0 strobe path (300 ps) stands for a repaired path that meets the read timing at code 0.",
]


# builds and runs


def verilator_command(top, out_dir):
    """The Verilator command that builds one model top into out_dir."""
    files = []
    for source in SOURCES[top]:
        path = ROOT / source
        if path.is_dir():
            files += [str(item) for item in sorted(path.glob("*.sv")) if str(item) not in files]
        elif not path.is_file():
            raise ModelError(f"{top} needs {source}, which does not exist")
        else:
            files.append(str(path))
    return ["verilator", "--binary", "--timing", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
            "--top-module", top, "-Mdir", str(Path(out_dir) / top), "-o", top,
            "-CFLAGS", "-O2", *files]


def build(out_dir=BUILD, tops=TOPS):
    for top in tops:
        command = verilator_command(top, out_dir)
        (Path(out_dir) / top).mkdir(parents=True, exist_ok=True)
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise ModelError(f"building {top} failed:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    return {top: binary(top, out_dir) for top in tops}


def binary(top, out_dir=BUILD):
    return Path(out_dir) / top / top


def parse_figures(text, required):
    """`name = value` lines of a run, failing when a required figure is missing or unreadable."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise ModelError(f"figure {name} has an unreadable value {value!r}") from None
        if not math.isfinite(figures[name]):
            raise ModelError(f"figure {name} is not finite")
    missing = [name for name in required if name not in figures]
    if missing:
        raise ModelError(f"figures missing from the run: {', '.join(missing)}")
    return figures


def _run(top, arguments, run_dir, required, out_dir=BUILD):
    executable = binary(top, out_dir)
    if not executable.is_file():
        raise ModelError(f"no binary {executable}; build the model first")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([str(executable.resolve()), *arguments], capture_output=True, text=True, cwd=run_dir)
    (run_dir / f"{top}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"{top} ended with exit code {result.returncode}:\n{result.stdout[-2000:]}"
                         f"{result.stderr[-2000:]}")
    return parse_figures(result.stdout, required)


def timing_margin(figures, tables, corner_row=1):
    """timing_margin_ui from the model eye edges, the sample point, the drift and the corner's terms.

    The strobe's duty-cycle distortion is what the full bin's trained DCC code (full_dcc) leaves of
    rx_dcd_ps."""
    from kabdq.measure import margin
    term = {name: tables[name][corner_row][0] for name in ("max_step_ps", "rx_dcd_ps", "buf_skew_ps", "aperture_ps")}
    code = figures["full_dcc"]
    if code != int(code) or not 0 <= code < TABLES["dcc_ps"]:
        raise ValueError(f"full_dcc {code} is not a DCC code")
    residual = abs(term["rx_dcd_ps"] + tables["dcc_ps"][corner_row][int(code)])
    return margin.timing_margin_ui(sample_ps=figures["sample_point_ps"], eye_left_ps=figures["model_eye_left_ps"],
                                   eye_right_ps=figures["model_eye_right_ps"], ui_ps=UI * 1e12,
                                   step_ps=term["max_step_ps"], dcd_ps=residual,
                                   skew_ps=term["buf_skew_ps"], aperture_ps=term["aperture_ps"],
                                   drift_ps=figures["drift_ps"])


def run_byte_lane(tables_path, run_dir, temp_c=None, vdd_mv=None, out_dir=BUILD, arguments=()):
    """The byte-lane run at the corner's temperature and supply (by default the table's middle row)."""
    tables_path = Path(tables_path).resolve()
    tables = read_tables(tables_path)
    temp_c = tables["temp_c"][1][0] if temp_c is None else float(temp_c)
    vdd_mv = 1e3 * tables["vddq_v"][1][0] if vdd_mv is None else float(vdd_mv)
    arguments = [f"+tables={tables_path}", f"+corner_c={temp_c}", f"+corner_mv={vdd_mv}", *arguments]
    figures = _run("byte_lane", arguments, run_dir, BYTE_LANE_FIGURES, out_dir)
    for name in BYTE_LANE_FIGURES:
        if not name.endswith(("_ps", "_mv", "_us")):
            figures[name] = int(round(figures[name]))

    # An untrained lane can leave no open eye around its sample, and then it has no margin to print.
    try:
        figures["timing_margin_ui"] = timing_margin(figures, tables)
    except ValueError as error:
        print(f"model: no timing_margin_ui: {error}", file=sys.stderr)
    return figures


def run_lane_train(tables_path, run_dir, temp_c, vdd_mv, out_dir=BUILD, arguments=()):
    tables_path = Path(tables_path).resolve()
    read_tables(tables_path)
    arguments = [f"+tables={tables_path}", f"+temp_c={float(temp_c)}", f"+vdd_mv={float(vdd_mv)}", "+no_mismatch",
                 *arguments]
    figures = _run("lane_train", arguments, run_dir, LANE_TRAIN_FIGURES, out_dir)
    for name in LANE_TRAIN_FIGURES:
        if not name.endswith(("_ps", "_mv")):
            figures[name] = int(round(figures[name]))
    if figures["training_converged"] != 1 or figures["read_errors"] != 0 or figures["model_assert_failures"] != 0:
        raise ModelError(f"lane training on the model did not converge cleanly: training_converged "
                         f"{figures['training_converged']}, read_errors {figures['read_errors']}, "
                         f"model_assert_failures {figures['model_assert_failures']}")
    return figures


def run_offset_step(tables_path, run_dir, temp_c, vdd_mv, out_dir=BUILD):
    """Boot training on the model up to the end of the slicer offset step, without mismatch, so
    every slicer carries the trim table's offset alone."""
    tables_path = Path(tables_path).resolve()
    read_tables(tables_path)
    arguments = [f"+tables={tables_path}", f"+temp_c={float(temp_c)}", f"+vdd_mv={float(vdd_mv)}", "+no_mismatch",
                 "+offset_step"]
    return offset_step_figures(_run("lane_train", arguments, run_dir, OFFSET_STEP_FIGURES, out_dir))


def offset_step_figures(figures):
    """The offset step's figures as whole numbers, failing on any value the logic cannot have given.

    offset_trim_converged is the logic's own verdict. It is checked against the counts it was read
    with, so a garbled run fails here rather than passing on one wrong figure."""
    found = {}
    for name in OFFSET_STEP_FIGURES:
        value = figures[name]
        if value != int(value) or value < 0:
            raise ModelError(f"offset step figure {name} is {value}, not a whole number of at least 0")
        found[name] = int(value)
    for name in ("offset_step_ended", "offset_trim_converged"):
        if found[name] not in (0, 1):
            raise ModelError(f"offset step figure {name} is {found[name]}, not 0 or 1")
    for name in ("trim_rise_code", "trim_fall_code"):
        if found[name] >= TRIM_CODES:
            raise ModelError(f"offset step figure {name} is {found[name]}, beyond code {TRIM_CODES - 1}")
    ended = found["trim_converged_count"] + found["trim_timeout_count"] > 0
    if found["offset_step_ended"] != ended:
        raise ModelError(f"offset_step_ended is {found['offset_step_ended']} with "
                         f"{found['trim_converged_count']} converged and {found['trim_timeout_count']} timed out")
    clean = ended and found["trim_started_count"] > 0 and found["trim_converged_count"] > 0 \
        and found["trim_timeout_count"] == 0
    if found["offset_trim_converged"] != clean:
        raise ModelError(f"offset_trim_converged is {found['offset_trim_converged']} with "
                         f"{found['trim_started_count']} started, {found['trim_converged_count']} converged and "
                         f"{found['trim_timeout_count']} timed out")
    if found["model_assert_failures"] != 0:
        raise ModelError(f"the model raised {found['model_assert_failures']} assertions in the offset step")
    return found


def flight_sweep(tables_path, run_dir, temp_c, vdd_mv, step_ps=50.0, out_dir=BUILD):
    """Boot training and reads in each bin over one word of DRAM latency (R6), by lane_train runs.

    Returns the number of runs and the flights (ps) whose run did not converge, read a wrong bit or
    raised a model assertion."""
    tables_path = Path(tables_path).resolve()
    tables = read_tables(tables_path)
    start = DRAM_RL_PS + tables["dqs_pad_ps"][1][0]
    runs, failures = 0, []
    for bin_index, word_ps in ((0, 8 * UI * 1e12), (1, 16 * UI * 1e12)):
        for step in range(int(round(word_ps / step_ps))):
            flight = start + step * step_ps
            arguments = [f"+tables={tables_path}", f"+temp_c={float(temp_c)}", f"+vdd_mv={float(vdd_mv)}",
                         "+no_mismatch", f"+flight_ps={flight}", f"+bin={bin_index}"]
            figures = _run("lane_train", arguments, Path(run_dir) / f"bin{bin_index}_{step:03d}", LANE_TRAIN_FIGURES,
                           out_dir)
            runs += 1
            if figures["training_converged"] != 1 or figures["read_errors"] != 0 \
                    or figures["model_assert_failures"] != 0:
                failures.append((bin_index, flight))
    return runs, failures


def run_model_check(tables_path, run_dir, out_dir=BUILD, arguments=("+no_mismatch",)):
    """Known-answer run of the model alone."""
    return _run("model_check", [f"+tables={Path(tables_path).resolve()}", *arguments], run_dir, [], out_dir)


def _print(figures):
    for name, value in figures.items():
        if isinstance(value, float) and value.is_integer() and abs(value) < 1e15:
            value = int(value)
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("placeholder", help="write the hand-made development tables")
    command.add_argument("path")
    command.add_argument("--corner-c", type=float, default=25.0)
    command.add_argument("--vddq", type=float, default=1.2)
    command = commands.add_parser("build", help="build the model tops with Verilator")
    command.add_argument("--dir", default=str(BUILD))
    command.add_argument("--tops", nargs="+", choices=TOPS, default=list(TOPS))
    command = commands.add_parser("byte-lane", help="run the byte lane on a table file")
    command.add_argument("tables")
    command.add_argument("--dir", default="build/model/byte_lane_run")
    command = commands.add_parser("flight-sweep", help="lane training over one word of DRAM latency, both bins")
    command.add_argument("tables")
    command.add_argument("--temp-c", type=float, default=25.0)
    command.add_argument("--vdd-mv", type=float, default=1200.0)
    command.add_argument("--dir", default="build/model/flight_sweep")
    command = commands.add_parser("offset-step", help="boot training up to the end of the slicer offset step")
    command.add_argument("tables")
    command.add_argument("--temp-c", type=float, default=25.0)
    command.add_argument("--vdd-mv", type=float, default=1200.0)
    command.add_argument("--dir", default="build/model/offset_step_run")
    command = commands.add_parser("lane-train", help="run the lane training top on a table file")
    command.add_argument("tables")
    command.add_argument("--temp-c", type=float, default=25.0)
    command.add_argument("--vdd-mv", type=float, default=1200.0)
    command.add_argument("--dir", default="build/model/lane_train_run")
    args = parser.parse_args(argv)

    try:
        if args.command == "placeholder":
            write_tables(args.path, placeholder_tables(args.corner_c, args.vddq), PLACEHOLDER_COMMENTS)
        elif args.command == "build":
            for top, path in build(args.dir, args.tops).items():
                print(f"# {top}: {path}", file=sys.stderr)
        elif args.command == "flight-sweep":
            runs, failures = flight_sweep(args.tables, args.dir, args.temp_c, args.vdd_mv)
            for bin_index, flight in failures:
                print(f"# failed: bin {bin_index}, flight {flight:.1f} ps", file=sys.stderr)
            _print({"flight_sweep_runs": runs, "flight_sweep_failures": len(failures)})
        elif args.command == "byte-lane":
            _print(run_byte_lane(args.tables, args.dir))
        elif args.command == "offset-step":
            _print(run_offset_step(args.tables, args.dir, args.temp_c, args.vdd_mv))
        else:
            _print(run_lane_train(args.tables, args.dir, args.temp_c, args.vdd_mv))
    except (ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
