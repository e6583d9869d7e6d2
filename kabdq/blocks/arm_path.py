"""Block case of the read-gate arm serialiser (clkdiv and arm_ser) in both bins."""

import argparse
import concurrent.futures
import re
import sys
from pathlib import Path

from kabdq.interface import CK
from kabdq.blocks.write_path import clock
from kabdq.lane import pwl as powered_pwl, timed_logic
from kabdq.measure import finite_scalar
from kabdq.measure.sampler import crossings
from kabdq.measure.timing import unmatched_windows
from kabdq.spice import Session, SimulationError, read_columns



def logic_latency(path=Path(__file__).resolve().parents[2] / "rtl" / "phy_pkg.sv"):
    """ARM_SER_CK as the logic and the model carry it, which the circuit must meet."""
    found = re.findall(r"localparam int ARM_SER_CK = (\d+);", Path(path).read_text())
    if len(found) != 1:
        raise SimulationError(f"{path} holds {len(found)} ARM_SER_CK localparams, not one")
    return int(found[0])


# CK cycles of the bin from the word-clock edge after which a word is presented to its bit 0 at
# arm: ck4 loads the word two cycles after that edge and ck_i retimes bit 0 one cycle later.
ARM_SER_CK = logic_latency()
# An arm edge must follow its CK edge by less than a quarter of the full-bin CK in both bins.
LATEST = CK / 4
BINS = {"full": 1, "half": 2}
CELLS = ["clkdiv", "arm_ser", "dqs_gate"]

FIRST_EDGE = 1e-9
LOGIC_DELAY = 150e-12
LOGIC_SOURCE_OHM = 200
# zero words while clkdiv starts after the reset and before arm_half changes
LEAD_WORDS = 2
GAP_WORDS = 1
VECTORS = ["v(arm)"]
STEP_LIMIT = 100e-12


def rise_word(position):
    return (0b1111 << position) & 0b1111


def fall_word(position):
    return (1 << position) - 1


def arm_edge(word_edge, position, half, period):
    """The CK edge of an arm change in CK cycle `position` of the word presented after
    `word_edge`."""
    return word_edge + (ARM_SER_CK + position) * period + half * period / 2


def schedule(period):
    """Words and arm_half from word-clock edge 0 on, and the check windows that tile the cases.

    Every bit position rises in one word and falls in the next, with arm_half low and then high.
    A window runs from a quarter CK before the earliest edge its case can show to the next
    window, so an edge a cycle early or late falls into the wrong window.
    """
    word = 4 * period
    words = [(0, 0)] * LEAD_WORDS
    cases = []
    for half in (0, 1):
        if half:
            words += [(0, 0)] * GAP_WORDS
        for position in range(4):
            index = len(words)
            cases.append((index, position, half))
            words += [(rise_word(position), half), (fall_word(position), half)]
    windows = []
    for number, (index, position, half) in enumerate(cases):
        start = FIRST_EDGE + index * word
        opening = start + (ARM_SER_CK - 0.25) * period
        if number + 1 < len(cases):
            closing = FIRST_EDGE + cases[number + 1][0] * word + (ARM_SER_CK - 0.25) * period
        else:
            closing = arm_edge(start + word, position, half, period) + period
        expected = [(arm_edge(start, position, half, period), True),
                    (arm_edge(start + word, position, half, period), False)]
        windows.append((opening, closing, expected))
    return words, windows, windows[-1][1]


def grid_delays(rising, falling, windows, latest):
    """Windows that do not show exactly their expected edges, and each edge's delay from its
    expected time in the windows that do."""
    if windows is None or len(windows) == 0:
        raise ValueError("no window to check")
    errors = 0
    delays = []
    for window in windows:
        if unmatched_windows(rising, falling, [window], latest):
            errors += 1
            continue
        opening, closing, expected = window
        seen = sorted([float(t) for t in rising if opening <= t < closing]
                      + [float(t) for t in falling if opening <= t < closing])
        delays += [seen_time - want_time for (want_time, _), seen_time in zip(expected, seen)]
    return errors, delays


def word_latency(rising, word_edge, position, half, period):
    """Word-clock edge to the arm's first rise after it, which the word's bit `position` made."""
    word_edge = finite_scalar("word edge", word_edge)
    after = [float(t) for t in rising if t > word_edge]
    if not after:
        raise ValueError(f"no arm rise after {word_edge:.6g} s")
    latency = after[0] - word_edge
    offset = latency - (position * period + half * period / 2)
    if not 0.0 < offset < 8 * period:
        raise ValueError(f"arm rise {latency * 1e12:.0f} ps after its word edge")
    return offset


def words_from_steps(high, count):
    """Arm words 0 to count-1, bit p of word w high when CK step 4 w + p + ARM_SER_CK is in `high`."""
    return [sum(1 << bit for bit in range(4) if 4 * word + bit + ARM_SER_CK in high) for word in range(count)]


def source_lines(vdd, period, words, halves=None, first_edge=FIRST_EDGE, reset=True):
    """Behavioural word-clock logic for arm_ser: words presented a logic delay after word-clock
    edges 0, 1, ..., arm_half likewise, and with `reset` the clocks from their first edge at
    first_edge and clkdiv's reset released after edge 0."""
    word = 4 * period
    changes = [first_edge + index * word + LOGIC_DELAY for index in range(len(words))]
    lines = []
    if reset:
        # Pulse sources set a breakpoint at every ramp corner, so every clock edge is resolved.
        # With behavioural clocks and a 200 ps step limit, clkdiv's counter once skipped a count at
        # tt in the read gate's deck.
        lines.append("* clocks through a clock buffer's impedance")
        for name, interval in (("ck_i", period), ("wclk", word)):
            lines.append(clock(name, name, interval, first_edge, vdd).rstrip("\n"))
    lines.append("* word-clock logic")
    controls = {"rst_n": [(0.0, 0.0), (changes[0], vdd)]} if reset else {}
    for bit in range(4):
        controls[f"arm_word{bit}"] = [(0.0, 0.0)] + [(when, vdd * ((value >> bit) & 1))
                                                      for when, value in zip(changes, words)]
    halves = halves if halves is not None else [0] * len(words)
    controls["arm_half"] = [(0.0, 0.0)] + [(when, vdd * half) for when, half in zip(changes, halves)]
    for name, steps in controls.items():
        lines.append(f"b{name} {name}_src 0 {timed_logic(steps)}")
        lines.append(f"r{name} {name}_src {name} {LOGIC_SOURCE_OHM}")
    return lines


INSTANCE = "xarm arm_word0 arm_word1 arm_word2 arm_word3 arm_half ck_i ck2 ck2_b ck4 ck4_b arm {vdd} {vss} arm_ser"
CLOCK_LINES = ["xdiv ck_i wclk rst_n ck2 ck2_b ck4 ck4_b vdd 0 clkdiv",
               INSTANCE.format(vdd="vdd", vss="0"),
               "* clock wires, 50 um from the bench buffer and 30 um from clkdiv",
               "xcw_ck_i ck_i 0 cparasitic c=7.5f",
               "xcw_ck2 ck2 0 cparasitic c=4.5f", "xcw_ck2_b ck2_b 0 cparasitic c=4.5f",
               "xcw_ck4 ck4 0 cparasitic c=4.5f", "xcw_ck4_b ck4_b 0 cparasitic c=4.5f"]


def deck(session, bin_name):
    vdd = session.corner.vdd
    period = CK * BINS[bin_name]
    words, _, stop = schedule(period)
    lines = [session.deck_prelude(f"arm_ser in the {bin_name} bin, every bit position and arm_half"),
             ".option klu",
             f"vdd vdd 0 {powered_pwl([(0.0, vdd)])}"]
    lines += source_lines(vdd, period, [value for value, _ in words], [half for _, half in words])
    lines += ["* blocks"] + CLOCK_LINES
    # the read gate's arm inputs, its set gate with the other inputs as when it opens
    lines += ["xgate_arm_b arm arm_b vdd 0 dqs_gate_inv",
              "xgate_set vdd vdd arm set_b vdd 0 dqs_gate_nand3"]
    vectors = " ".join(VECTORS)
    lines += [f".save {vectors}",
              ".control",
              "set wr_singlescale", "set wr_vecnames",
              f"tran 2p {stop:.6e} 0 {STEP_LIMIT:.3e}",
              f"wrdata arm_ser_{bin_name}.txt {vectors}",
              "echo \"RESULT done 1\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bin_figures(session, bin_name):
    """Step errors, clock-to-q of every edge and the latency of bit 0 in one bin."""
    period = CK * BINS[bin_name]
    session.run(f"arm_ser_{bin_name}", deck(session, bin_name), expect=["done"])
    data = read_columns(session.dir / f"arm_ser_{bin_name}.txt", ["time"] + VECTORS)
    level = session.corner.vdd / 2
    rising = crossings(data["time"], data["v(arm)"], level, "rise")
    falling = crossings(data["time"], data["v(arm)"], level, "fall")
    words, windows, _ = schedule(period)
    errors, delays = grid_delays(rising, falling, windows, LATEST)
    if not delays:
        raise ValueError(f"arm_ser {bin_name} bin: no case showed its edges")
    first = windows[0][2][0][0] - ARM_SER_CK * period
    return {f"arm_ser_{bin_name}_step_errors": errors,
            f"arm_ser_{bin_name}_latency_ps": 1e12 * word_latency(rising, first, 0, 0, period),
            f"arm_ser_{bin_name}_clock_to_q_ps": 1e12 * max(delays),
            f"arm_ser_{bin_name}_clock_to_q_min_ps": 1e12 * min(delays)}


def cases(session):
    """Both bins side by side, one deck each."""
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(BINS)) as pool:
            parts = [pool.submit(bin_figures, session, name) for name in BINS]
            found = {}
            for part in parts:
                found.update(part.result())
    except ValueError as error:
        raise SimulationError(f"arm_path: {error}") from error
    figures = {"arm_ser_step_errors": sum(found[f"arm_ser_{name}_step_errors"] for name in BINS),
               "arm_ser_clock_to_q_ps": max(found[f"arm_ser_{name}_clock_to_q_ps"] for name in BINS)}
    figures.update(found)
    return figures


run = cases


def main(argv=None):
    from kabdq.bench import print_figures

    parser = argparse.ArgumentParser(description="arm_ser block case outside signoff")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args(argv)
    session = Session.from_environment(args.dir, args.corner, CELLS)
    try:
        figures = cases(session)
    except SimulationError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1
    figures["arm_path_cpu_s"] = session.cpu_seconds
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
