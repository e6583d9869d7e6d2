"""The lane's command benches: `blocks` measures every block at the corner and trains the logic on
the byte-lane model, `cases` runs the design-review cases, and `lane` runs the whole transistor
lane on the codes the logic found."""

import argparse
import concurrent.futures
import functools
import importlib
import resource
import sys
import time

from kabdq.spice import Session, SimulationError

# Block benches for the rows, the model tables and the ZQ block. The write path feeds neither,
# and the cases and the lane print its figures from their own runs.
BLOCK_BENCHES = ["driver", "slicer_deser", "dqs_path", "zq"]

# the lane trains on the model, so it needs the tables' block runs but not the ZQ block's, and
# it takes the serialiser latency from the write path
LANE_BENCHES = ["write_path", "driver", "slicer_deser", "dqs_path"]

# rows of the byte-lane run that blocks prints as they come from the model
MODEL_ROWS = ["training_converged", "bin_switch_clocks", "bin_switch_searches", "bin_switch_errors",
              "model_assert_failures", "timing_margin_ui", "training_time_us", "model_eye_mv",
              "sample_point_ps", "sample_k", "drift_ps", "read_bits_checked"]
CASE_BENCHES = ["write_path", "slicer_deser", "dqs_path", "trim_path", "arm_path"]


def print_figures(figures, stream=sys.stdout):
    for key, value in figures.items():
        if isinstance(value, bool):
            value = int(value)
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}", file=stream)
    stream.flush()


def run_short(name, session, run, errors=()):
    """A short bench: its figures with `NAME_cpu_s`, the CPU seconds of the bench and every
    simulator it waited for, printed, and the exit status."""
    started = time.time()
    try:
        figures = run(session)
    except (SimulationError, *errors) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        return 1
    figures[f"{name}_cpu_s"] = 60 * cpu_minutes()
    print(f"# {name}: {time.time() - started:.1f} s", file=sys.stderr)
    print_figures(figures)
    return 0


def short_bench(name, cells, run, argv=None, description=None, errors=()):
    """Command line of a short bench of the cases configuration at the corner signoff gives, or at
    --corner in a run folder of its own."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default=None, help="development runs outside signoff")
    parser.add_argument("--dir", default=None, help="run folder for development runs")
    args = parser.parse_args(argv)

    session = Session.from_environment(args.dir, args.corner, cells)
    # nothing waits for these benches, so they run at the lowest priority as the cases do
    session.niceness = 19
    return run_short(name, session, run, errors)


def run_blocks(session, mode, only=None):
    """Figures of the block benches: `run` for the lane, `cases` for the cases and `blocks` for
    blocks, where a module has it (else `run`).

    The benches write decks of their own names into the run folder and share no results, so
    they run side by side, one ngspice each.
    """
    names = only if only is not None else CASE_BENCHES if mode == "cases" else BLOCK_BENCHES \
        if mode == "blocks" else LANE_BENCHES
    names = [name for name in names if name != "none"]
    entry_name = {"blocks": "blocks", "cases": "cases", "lane": "run"}[mode]

    def one(module_name):
        module = importlib.import_module(f"kabdq.blocks.{module_name}")
        started = time.time()
        found = getattr(module, entry_name, module.run)(session)
        print(f"# {module_name}: {time.time() - started:.1f} s", file=sys.stderr)
        return found

    figures = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, len(names))) as pool:
        results = [pool.submit(one, name) for name in names]
        for result in results:
            figures.update(result.result())
    return figures


def run_graph(session, mode):
    """Block figures and the tables file of blocks or the lane, every deck started as soon as its
    own inputs exist.

    The code sweep's parts and the ring run go first, because the DQS tables wait for them alone.
    The read step runs wait for the driver's and slicer's codes and the far rows' code-end runs
    for nothing.
    """
    from kabdq.blocks import dqs_path, tables
    names = BLOCK_BENCHES if mode == "blocks" else LANE_BENCHES
    generator = f"python3 -m kabdq.bench {mode}"

    def entry(name):
        module = importlib.import_module(f"kabdq.blocks.{name}")
        return functools.partial(getattr(module, mode if mode == "blocks" else "run", module.run), session)

    def path_figures(ring, *parts):
        return dqs_path.finish(session, list(parts), ring)

    with tables.Jobs() as jobs:
        parts = [jobs.submit(f"dqs_path, {name}", functools.partial(dqs_path.sweep_part, session, name))
                 for name in dqs_path.SWEEP_PARTS]
        ring = jobs.submit("dqs_path, dqs_ring", functools.partial(dqs_path.ring_figures, session))
        runs = {"dqs_path": jobs.submit("dqs_path", path_figures, ring, *parts, simulates=False)}
        for name in ("driver", "slicer_deser"):
            runs[name] = jobs.submit(name, entry(name))
        # the lane trains at the corner's temperature alone, so it runs no deck at another
        path = tables.submit_file(session, jobs, runs["driver"], runs["slicer_deser"], runs["dqs_path"], generator,
                                  far_rows=mode == "blocks")
        # The ZQ block waits for the driver's and slicer's runs too, so the step runs take the first
        # free places. The lane's write path does not, because the lane needs its latency as soon
        # as the tables.
        held = (runs["driver"], runs["slicer_deser"]) if mode == "blocks" else ()
        for name in names:
            if name not in runs:
                runs[name] = jobs.submit(name, lambda *_, name=name: entry(name)(), *held)
        figures = {}
        for name in names:
            figures.update(runs[name].result())
        return figures, path.result()


def cpu_minutes():
    """CPU time of this bench and every simulator it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def run_model(session, path):
    """The logic trained on the byte-lane model of this corner's tables file, then driver and
    termination on transistors at the full-bin codes the logic found."""
    from kabdq import model
    from kabdq.blocks import zq

    started = time.time()
    run = model.run_byte_lane(path, session.dir / "byte_lane")
    print(f"# byte lane: {time.time() - started:.1f} s", file=sys.stderr)
    found = {name: run[name] for name in MODEL_ROWS}
    for bin_name in ("full", "half"):
        for code in model.BIN_CODES:
            found[f"{bin_name}_{code}"] = int(round(run[f"{bin_name}_{code}"]))
    found.update(zq.pin_ohms(session, found["full_pu"], found["full_pd"], name="logic_io_pin"))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["blocks", "cases", "lane"])
    parser.add_argument("--corner", default=None, help="development runs outside signoff")
    parser.add_argument("--dir", default=None, help="run folder for development runs")
    parser.add_argument("--only", nargs="*", help="block benches to run (development)")
    parser.add_argument("--cells", nargs="*", help="circuits/ files for the netlist (development)")
    parser.add_argument("--dram-rl-ps", type=int, default=None,
                        help="the lane's DRAM read latency in ps, for runs outside CI")
    args = parser.parse_args(argv)

    session = Session.from_environment(args.dir, args.corner, args.cells)
    # The lane starts only once every mismatch sample has started, and its transient waits for
    # the block decks, so the cases, which nothing waits for, take the cores those leave.
    session.niceness = 19 if args.mode == "cases" else 0
    try:
        path = None
        if args.mode in ("blocks", "lane") and args.only is None:
            figures, path = run_graph(session, args.mode)
        else:
            figures = run_blocks(session, args.mode, args.only)
        if args.mode == "blocks" and path is not None:
            figures.update(run_model(session, path))
            figures["blocks_cpu_min"] = cpu_minutes()
        if args.mode == "cases":
            figures["cases_cpu_min"] = cpu_minutes()
        if args.mode == "lane":
            from kabdq import lane
            figures.update(lane.run(session, figures, path, args.dram_rl_ps))
    except SimulationError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
