"""Offset-trim decisions clocked by ring mode and read from the SR latches on the word clock."""

import numpy

from kabdq.interface import WORD
from kabdq.measure import edge_times, positive_scalar
from kabdq.measure.sampler import crossings, sample
from kabdq.sources import code_bits, powered, pwl_text
from kabdq.spice import ROOT, SimulationError, read_columns

FIRST_EDGE = 1e-9

# ring_en clears the gate at power-up, then drops for longer than the line's delay so the loop
# restarts with one edge in flight; a loop started with the code already set can carry several
RING_RESTART = (1.5e-9, 5.0e-9)

# Three word-clock reads from the first one after the second ring clock, which comes by 11.5 ns
# at ss. The run ends just after the third, because the 50 ps step limit makes an idle
# nanosecond cost about as much as one with the ring running.
STOP = FIRST_EDGE + 4 * WORD + 0.5e-9

# A high delay code gives the slicers a slow clock; code 64 keeps the run short at ss.
RING_CODE = 64
VREF_CODE = 29

# The rise slicer trims to the bottom and the fall slicer to the top, so with both inputs tied to
# Vref one run shows a 1 and a 0 come through the same path.
TRIM_RISE = 0
TRIM_FALL = 31
EXPECTED = {"sr_rise": 1, "sr_fall": 0}

# the logic's synchroniser: two word-clock flops, the last three reads must agree
READS = 3


def ramp(level):
    return pwl_text(powered([(0.0, level)], 50e-12))


def code_lines(prefix, value, width, vdd):
    lines = []
    for bit, set_bit in enumerate(code_bits(value, width)):
        level = vdd * set_bit
        lines.append(f"v{prefix}{bit} {prefix}{bit}_src 0 {ramp(level)}")
        lines.append(f"r{prefix}{bit} {prefix}{bit}_src {prefix}{bit} 1k")
    return lines


def deck(session):
    vdd = session.corner.vdd
    lines = [session.deck_prelude("kabdq offset-trim decision through ring mode"), ".option klu",
             f".include {ROOT}/circuits/levels/dqs_path.sp", ""]
    lines += [f"vvdd vdd 0 {ramp(vdd)}", f"vvddq vddq 0 {ramp(vdd)}", f"iiref vdd iref {ramp(50e-6)}"]

    lines.append("\n* logic outputs: ring on, calibration switches closed, pointers held")
    low, high = RING_RESTART
    ring_en = powered([(0.0, vdd), (low, 0.0), (high, vdd)], 50e-12)
    lines.append(f"vring_en ring_en_src 0 {pwl_text(ring_en)}")
    lines.append("rring_en ring_en_src ring_en 200")
    for name, level in (("cal_en", vdd), ("rx_en", vdd), ("arm", 0.0), ("ptr_rst", vdd)):
        lines.append(f"v{name} {name}_src 0 {ramp(level)}")
        lines.append(f"r{name} {name}_src {name} 200")
    lines += code_lines("dl", RING_CODE, 7, vdd)
    lines += code_lines("vr", VREF_CODE, 6, vdd)
    lines += code_lines("tr", TRIM_RISE, 5, vdd)
    lines += code_lines("tf", TRIM_FALL, 5, vdd)

    lines.append("\n* DQS pad idles high through the termination, the DQ pad at the POD high level")
    lines.append(f"vterm term 0 {ramp(vdd)}")
    lines.append("rdqs_term term dqs_pad 40")
    lines.append("rdq_term term dq_pad 40")
    lines.append("xcw_dq_pad dq_pad 0 cparasitic c=25f")

    dl = " ".join(f"dl{bit}" for bit in range(7))
    tr = " ".join(f"tr{bit}" for bit in range(5))
    tf = " ".join(f"tf{bit}" for bit in range(5))
    vr = " ".join(f"vr{bit}" for bit in range(6))
    banks = " ".join(f"q{word}_{bit}" for word in range(4) for bit in range(8))
    lines += [
        f"xvref {vr} vref vddq 0 vref_ladder",
        f"xdqs dqs_pad iref rx_en arm ring_en {dl} 0 0 0 vdd clk_r clk_f ring_out vdd 0 dqs_path",
        f"xslicer_rise dq_pad vref clk_r {tr} cal_en rise_p rise_n vdd 0 slicer",
        f"xslicer_fall dq_pad vref clk_f {tf} cal_en fall_p fall_n vdd 0 slicer",
        f"xdeser rise_p rise_n fall_p fall_n clk_r clk_f ptr_rst {banks} sr_rise sr_fall vdd 0 deser",
        "* the logic's synchroniser inputs, 200 um away",
        "xcw_sr_rise sr_rise 0 cparasitic c=30f",
        "xcw_sr_fall sr_fall 0 cparasitic c=30f",
        "",
        ".save v(clk_r) v(clk_f) v(sr_rise) v(sr_fall)",
        f".tran 5p {STOP:.3e} 0 50p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata trim_path.dat v(clk_r) v(clk_f) v(sr_rise) v(sr_fall)",
        "echo \"RESULT trim_path_done 1\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def word_reads(rises, end):
    """The last READS word-clock reads after the second ring clock edge and before `end`, in s."""
    rises = edge_times("rises", rises)
    end = positive_scalar("end", end)
    if rises.size < 2:
        raise ValueError(f"{rises.size} ring clock edges, so the ring never ran")
    reads = FIRST_EDGE + WORD * numpy.arange(int((end - FIRST_EDGE) / WORD) + 1)
    reads = reads[(reads > rises[1]) & (reads < end)][-READS:]
    if reads.size < READS:
        raise ValueError(f"{reads.size} word-clock reads after the second ring clock edge, not {READS}")
    return reads


def run(session):
    session.run("trim_path", deck(session), expect=["trim_path_done"], timeout=1800)
    columns = read_columns(session.dir / "trim_path.dat",
                           ["time", "v(clk_r)", "v(clk_f)", "v(sr_rise)", "v(sr_fall)"])
    time = columns["time"]
    vdd = session.corner.vdd
    try:
        rises = crossings(time, columns["v(clk_r)"], vdd / 2, "rise")
        rises = rises[rises > RING_RESTART[1]]
        if rises.size < 3:
            raise SimulationError(f"trim_path: ring mode gave {rises.size} slicer clock edges")
        reads = word_reads(rises, time[-1])
        errors = 0
        for name, expected in EXPECTED.items():
            bits = sample(time, columns[f"v({name})"], reads, vdd / 2)
            errors += int(numpy.count_nonzero(bits != expected))
    except ValueError as error:
        raise SimulationError(f"trim_path: {error}") from error
    return {
        "trim_ring_errors": errors,
        "trim_ring_clock_ns": 1e9 * float(numpy.mean(numpy.diff(rises[1:]))),
    }
