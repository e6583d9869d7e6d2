"""The lane's command benches: `blocks` measures every block at the corner, `cases` runs the
design-review cases, and `lane` finds its codes and runs the whole transistor lane."""

import argparse
import importlib
import sys
import time

from kabdq.spice import Session, SimulationError

# Block benches for the leaf blocks' figures; the design-review cases have their own
# configuration, and the lane runs only what its codes and timing need.
BLOCK_BENCHES = ["write_path", "driver", "slicer_deser", "dqs_path"]
CASE_BENCHES = ["write_path", "slicer_deser", "dqs_path", "trim_path"]


def print_figures(figures, stream=sys.stdout):
    for key, value in figures.items():
        if isinstance(value, bool):
            value = int(value)
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}", file=stream)
    stream.flush()


def run_blocks(session, mode, only=None):
    """Figures of the block benches: `run` for blocks, `cases` for the cases, `codes` for the lane."""
    figures = {}
    names = only if only is not None else CASE_BENCHES if mode == "cases" else BLOCK_BENCHES
    entry_name = {"blocks": "run", "cases": "cases", "lane": "codes"}[mode]
    for module_name in names:
        if module_name == "none":
            continue
        module = importlib.import_module(f"kabdq.blocks.{module_name}")
        started = time.time()
        entry = getattr(module, entry_name, module.run)
        figures.update(entry(session))
        print(f"# {module_name}: {time.time() - started:.1f} s", file=sys.stderr)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["blocks", "cases", "lane"])
    parser.add_argument("--corner", default=None, help="development runs outside signoff")
    parser.add_argument("--dir", default=None, help="run folder for development runs")
    parser.add_argument("--only", nargs="*", help="block benches to run (development)")
    parser.add_argument("--cells", nargs="*", help="circuits/ files for the netlist (development)")
    args = parser.parse_args(argv)

    session = Session.from_environment(args.dir, args.corner, args.cells)
    try:
        figures = run_blocks(session, args.mode, args.only)
        if args.mode == "lane":
            from kabdq import lane
            figures.update(lane.run(session, figures))
    except SimulationError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
