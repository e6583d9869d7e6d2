"""ngspice runs for the block and lane benches."""

import os
import re
import subprocess
import sys
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"

RESULT = re.compile(r"^RESULT\s+([A-Za-z_][A-Za-z0-9_]*)\s+(\S+)\s*$")

class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    seed: str = ""

    def header_text(self):
        # development runs only; under signoff the header comes from $SIGNOFF_HEADER
        mos = f"mos_{self.process}"
        lines = [
            f"* {self.name}",
            f".lib {MODELS}/cornerMOSlv.lib {mos}",
            f".lib {MODELS}/cornerMOShv.lib {mos}",
            f".lib {MODELS}/cornerRES.lib res_{self.res}",
            f".lib {MODELS}/cornerCAP.lib cap_{self.cap}",
            f".lib {MODELS}/cornerHBT.lib hbt_{self.hbt}",
            f".lib {MODELS}/cornerDIO.lib dio_{self.process}",
            f".include {MODELS}/sg13g2_bondpad.lib",
            ".option seed=1",
            f".temp {self.temp:g}",
            f".param vdd={self.vdd:g}",
        ]
        return "\n".join(lines) + "\n"


def locked_corners():
    text = (ROOT / "signoff" / "lane.limits.toml").read_text()
    corners = {}
    for entry in tomllib.loads(text)["corner"]:
        corners[entry["name"]] = Corner(
            name=entry["name"], process=entry["process"], vdd=float(entry["vdd"]),
            temp=float(entry["temp"]), res=entry.get("res", "typ"),
            cap=entry.get("cap", "typ"), hbt=entry.get("hbt", "typ"))
    return corners


class Session:
    """One bench run: a folder, a model header, the block netlist and the corner."""

    def __init__(self, run_dir, corner, header, netlist):
        self.dir = Path(run_dir)
        self.dir.mkdir(parents=True, exist_ok=True)
        self.corner = corner
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.figures = {}
        self.tables = {}
        self.cpu_seconds = 0.0
        # benches off CI's critical path run their simulator at a lower priority
        self.niceness = 0
        self.lock = threading.Lock()
        (self.dir / ".spiceinit").write_text(
            "set num_threads=1\n"
            f"osdi '{OSDI}/psp103.osdi'\n"
            f"osdi '{OSDI}/psp103_nqs.osdi'\n"
            f"osdi '{OSDI}/r3_cmc.osdi'\n"
            f"osdi '{OSDI}/mosvar.osdi'\n")

    @classmethod
    def from_environment(cls, run_dir=None, corner_name=None, cells=None):
        corners = locked_corners()
        if os.environ.get("SIGNOFF_HEADER"):
            name = os.environ["SIGNOFF_CORNER"]
            corner = corners[name]
            corner.vdd = float(os.environ.get("SIGNOFF_VDD", corner.vdd))
            corner.temp = float(os.environ.get("SIGNOFF_TEMP", corner.temp))
            corner.seed = os.environ.get("SIGNOFF_SEED", "")
            return cls(os.environ["SIGNOFF_DIR"], corner,
                       os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        corner = corners[corner_name or "tt"]
        run_dir = Path(run_dir or ROOT / "build" / "dev" / corner.name).resolve()
        run_dir.mkdir(parents=True, exist_ok=True)
        header = run_dir / "header.spice"
        header.write_text(corner.header_text())
        netlist = run_dir / "cells.spice"
        files = sorted((ROOT / "circuits").glob("*.sp"))
        if cells is not None:
            files = [ROOT / "circuits" / f"{cell}.sp" for cell in cells]
        netlist.write_text("".join(path.read_text() + "\n" for path in files))
        return cls(run_dir, corner, header, netlist)

    def deck_prelude(self, title):
        return (f"* {title}\n"
                f".include {self.header}\n"
                f".include {self.netlist}\n")

    def run(self, name, deck, expect=(), timeout=3600):
        """Run one deck in the session folder and return its RESULT figures.

        Every name in `expect` must be printed as a number, or the run fails.
        """
        deck_path = self.dir / f"{name}.sp"
        log_path = self.dir / f"{name}.log"
        deck_path.write_text(deck)
        returncode, text, _ = self.simulate(name, deck_path, log_path, timeout)
        return parse_results(name, returncode, text, expect)

    def simulate(self, name, deck_path, log_path, timeout):
        """One ngspice run: its exit status, its output and its own CPU seconds."""
        # each run's own rusage, because other threads' runs end while this one waits
        out_path = self.dir / f"{name}.stdout"
        err_path = self.dir / f"{name}.stderr"
        with open(out_path, "w") as out, open(err_path, "w") as err:
            niceness = self.niceness
            proc = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=self.dir, stdout=out, stderr=err,
                                    preexec_fn=(lambda: os.nice(niceness)) if niceness else None)
            killed = threading.Event()

            def kill():
                killed.set()
                proc.kill()

            timer = threading.Timer(timeout, kill)
            timer.start()
            try:
                _, status, usage = os.wait4(proc.pid, 0)
            finally:
                timer.cancel()
            proc.returncode = os.waitstatus_to_exitcode(status)
        used = usage.ru_utime + usage.ru_stime
        with self.lock:
            self.cpu_seconds += used
        print(f"# deck {name}: {used:.1f} CPU s", file=sys.stderr, flush=True)
        stdout = out_path.read_text(errors="replace")
        stderr = err_path.read_text(errors="replace")
        out_path.unlink()
        err_path.unlink()
        log_path.write_text(stdout + "\n--- stderr ---\n" + stderr)
        if killed.is_set():
            raise SimulationError(f"{name}: ngspice timed out after {timeout} s")
        return proc.returncode, stdout + stderr, used


def parse_results(name, returncode, text, expect=()):
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {returncode}")
    for line in text.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "singular matrix" in low \
                or "timestep too small" in low or low.endswith("failed!"):
            raise SimulationError(f"{name}: {line.strip()}")
    results = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match:
            key, value = match.groups()
            try:
                results[key] = float(value)
            except ValueError as error:
                raise SimulationError(f"{name}: unparsed result line {line.strip()!r}") from error
    missing = [key for key in expect if key not in results]
    if missing:
        raise SimulationError(f"{name}: no result for {', '.join(missing)}")
    return results


def read_columns(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    import numpy
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"missing waveform file {path}")
    with path.open() as handle:
        header = handle.readline().split()
    data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header):
        raise SimulationError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    columns = {key: data[:, index] for index, key in enumerate(header)}
    missing = [key for key in names if key not in columns]
    if missing:
        raise SimulationError(f"{path}: no column {', '.join(missing)}")
    return columns
