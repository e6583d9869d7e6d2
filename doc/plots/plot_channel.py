"""Generates doc/plots/channel_loss.png, the bench channel's S-parameters and POD write from the channel deck."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kabdq.channel_check import (POD_FILE, SPARAMETER_FILE, read_pod, read_reflections,  # noqa: E402
                                  read_s21, return_loss)
from kabdq.spice import locked_corners  # noqa: E402

DECK = ROOT / "benches" / "channel.sp"
OUTPUT = ROOT / "doc" / "plots" / "channel_loss.png"


def run_deck(folder):
    """Run the deck at the typical corner, whose supply signoff would otherwise put in its header."""
    folder.mkdir(parents=True, exist_ok=True)
    corner = locked_corners()["tt"]
    body = DECK.read_text().split("\n", 1)[1]
    deck = folder / "run.sp"
    deck.write_text(f"* run at {corner.name}, {corner.vdd:g} V\n.param vdd={corner.vdd:g}\n{body}")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    (folder / "channel.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / POD_FILE).exists():
        sys.exit(f"channel deck failed, see {folder / 'channel.log'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", type=Path,
                        help="run folder of the channel deck (default: run it in build/plots/channel)")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)

    folder = args.folder
    if folder is None:
        folder = ROOT / "build" / "plots" / "channel"
        run_deck(folder)
    folder = folder.resolve()

    step, s21 = read_s21(folder / SPARAMETER_FILE)
    frequency = numpy.arange(len(s21)) * step
    shown = frequency <= 5e9
    gain_db = 20 * numpy.log10(numpy.abs(s21))
    loss_640 = -numpy.interp(640e6, frequency, gain_db)
    _, s11, s22 = read_reflections(folder / SPARAMETER_FILE)
    worst = return_loss(frequency, s11, s22)

    figure, (loss_axes, pod_axes) = plt.subplots(2, 1, figsize=(6.0, 6.2), dpi=100)
    loss_axes.plot(frequency[shown] / 1e9, gain_db[shown], color="tab:blue", label="S21")
    loss_axes.plot(frequency[shown] / 1e9, 20 * numpy.log10(numpy.abs(s11[shown])),
                   color="tab:green", linewidth=0.9, label="S11")
    loss_axes.plot(frequency[shown] / 1e9, 20 * numpy.log10(numpy.abs(s22[shown])),
                   color="tab:olive", linewidth=0.9, linestyle="--", label="S22")
    loss_axes.axvline(0.64, color="tab:red", linestyle="--", linewidth=1)
    loss_axes.plot([0.64], [-loss_640], "o", color="tab:red")
    loss_axes.annotate(f"640 MHz: {loss_640:.2f} dB", (0.64, -loss_640), xytext=(12, 6),
                       textcoords="offset points", color="tab:red")
    loss_axes.set_xlim(0, 5)
    loss_axes.set_xlabel("frequency (GHz)")
    loss_axes.set_ylabel("magnitude (dB)")
    loss_axes.set_title(f"worst return loss to 5 GHz: {worst:.1f} dB", fontsize=8)
    loss_axes.legend(loc="lower left", fontsize=7)
    loss_axes.grid(True, alpha=0.4)

    pod = read_pod(folder / POD_FILE)
    time_ns = 1e9 * pod["time"]
    pod_axes.plot(time_ns, pod["v(pod_near)"], color="tab:blue", linewidth=0.9, label="near end")
    pod_axes.plot(time_ns, pod["v(pod_far)"], color="tab:orange", linewidth=0.9, label="far end")
    pod_axes.plot(time_ns, pod["v(vddq)"], color="0.4", linestyle="--", linewidth=0.8, label="VDDQ")
    pod_axes.set_xlim(0, time_ns[-1])
    pod_axes.set_xlabel("time (ns)")
    pod_axes.set_ylabel("POD write (V)")
    pod_axes.legend(loc="lower right", fontsize=7)
    pod_axes.grid(True, alpha=0.4)

    try:
        shown_folder = folder.relative_to(ROOT)
    except ValueError:
        shown_folder = folder
    caption = "Schematic, benches/channel.sp"
    deck = folder / "run.sp"
    if deck.exists():
        caption += ", " + deck.read_text().splitlines()[0].lstrip("* ")
    caption += f", folder {shown_folder}"
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
