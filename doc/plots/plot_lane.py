"""Generates doc/plots/read_eye_tt.png, the read eye at the slicer input from a lane run folder."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kabdq import lane  # noqa: E402
from kabdq.measure import sampler  # noqa: E402
from kabdq.spice import read_columns  # noqa: E402

OUTPUT = ROOT / "doc" / "plots" / "read_eye_tt.png"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="run folder holding lane.dat and lane.sp")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--run", default=None, help="name of the run for the title")
    args = parser.parse_args(argv)

    columns = read_columns(args.folder / "lane.dat", ["time", "v(dq_pad)", "v(dqs_pad)", "v(vref)"])
    time = columns["time"]
    dq = columns["v(dq_pad)"]
    vref = float(numpy.median(columns["v(vref)"][time > time[-1] / 2]))

    # the read burst starts on the first strobe edge after the turnaround, the longest gap
    edges = sampler.crossings(time, columns["v(dqs_pad)"], vref, "rise")
    if edges.size < 2:
        sys.exit("no read strobe found in the run")
    edges = edges[int(numpy.argmax(numpy.diff(edges))) + 1:]
    start = edges[0]
    stop = start + lane.BITS * lane.UI

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    grid = numpy.arange(start, stop, 2e-12)
    folded = (grid - start + 0.5 * lane.UI) % (2 * lane.UI)
    values = numpy.interp(grid, time, dq)
    order = numpy.argsort(grid)
    axes.plot(1e12 * folded[order], values[order], ",", color="tab:blue", alpha=0.6)
    axes.axhline(vref, color="tab:red", linewidth=0.8, label=f"Vref {vref:.3f} V")
    axes.set_xlabel("time in two UI (ps)")
    axes.set_ylabel("slicer input (V)")
    axes.set_title(f"Read eye at the slicer input, schematic, {args.run or args.folder.name}", fontsize=9)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
