"""The whole transistor lane at the corner: one PRBS7 period written and read through pads and channel."""

import argparse
import math
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from kabdq import codes as codebook
from kabdq import channel_check, channel_fit, dram
from kabdq.interface import CK, POD_MID_SHARE, UI, WORD
from kabdq.measure import energy, eye, prbs, sampler, strobe
from kabdq.sources import pwl_text, powered
from kabdq.spice import ROOT, Session, SimulationError, read_columns

FIRST_EDGE = 1e-9
CLOCK_EDGE = 40e-12
LOGIC_EDGE = 50e-12
LOGIC_DELAY = 150e-12
CLOCK_SOURCE_OHM = 100
LOGIC_SOURCE_OHM = 200
CODE_SOURCE_OHM = 1000
WORDS = 8
BITS = 8 * WORDS
# the transient's step limit, and KLU, which solves the lane's matrix faster than Sparse 1.3
STEP_LIMIT = 20e-12
SOLVER = ".option klu"

CODE_WIDTHS = {"drv_pu": 6, "drv_pd": 6, "vref": 6, "dqs_delay": 7, "trim_rise": 5, "trim_fall": 5, "dqs_dcc": 4}
CODE_NETS = {
    "drv_pu": [f"pu{index}" for index in range(6)],
    "drv_pd": [f"pd{index}" for index in range(6)],
    "vref": [f"vr{index}" for index in range(6)],
    "dqs_delay": [f"dl{index}" for index in range(7)],
    "trim_rise": [f"tr{index}" for index in range(5)],
    "trim_fall": [f"tf{index}" for index in range(5)],
    "dqs_dcc": [f"dc{index}" for index in range(4)],
}
# each slicer's input gates, behind its switch, where its read eye is taken
GATES = {"rise": ("xslicer_rise.gate_p", "xslicer_rise.gate_n"),
         "fall": ("xslicer_fall.gate_p", "xslicer_fall.gate_n")}
SUPPLIES_DQ = ["vdd_dq", "vddq_dq", "vterm_dq"]
SUPPLIES_DQS = ["vdd_dqs", "vddq_dqs", "vterm_dqs"]


def edge(index):
    """Time of word-clock rising edge `index`; CK_I rises with it."""
    return FIRST_EDGE + index * WORD


def logic_edge(index):
    return edge(index) + LOGIC_DELAY


def pwl(points):
    """PWL text from (time, level) steps, each change taking LOGIC_EDGE; a level at time 0 rises with the supplies."""
    return pwl_text(powered(points, LOGIC_EDGE))


# Sources that switch during the run are behavioural functions of time. A pulse or pwl source sets
# a breakpoint at every corner, and ngspice cuts its step to a tenth after each one, which took
# a quarter of the lane's timepoints for the clocks alone.

def timed_pwl(points):
    """Behavioural source text that follows PWL points and holds the last level, with no breakpoints."""
    pairs = list(points) + [(points[-1][0] + 1.0, points[-1][1])]
    return "v = pwl(time, " + ", ".join(f"{time:.9e}, {level:.6g}" for time, level in pairs) + ")"


def timed_logic(steps):
    """timed_pwl of logic steps, as pwl() shapes them."""
    return timed_pwl(powered(steps, LOGIC_EDGE))


def timed_clock(high, delay, period):
    """Behavioural source text of a clock with CLOCK_EDGE ramps, first rising through its midpoint
    at `delay`, with no breakpoints."""
    since = f"(time-{delay - CLOCK_EDGE / 2:.6e})"
    phase = f"({since}-{period:.6e}*floor({since}/{period:.6e}))"
    ramps = f"min({phase}/{CLOCK_EDGE:.3e},({period / 2 + CLOCK_EDGE:.6e}-{phase})/{CLOCK_EDGE:.3e})"
    return f"v = {since} < 0 ? 0 : {high}*max(0,min(1,{ramps}))"


def edge_after(when):
    """Index of the first word-clock edge at or after a time."""
    return math.ceil((when - FIRST_EDGE) / WORD - 1e-9)


def channel_delay(vdd):
    """Near-to-far delay of a POD write edge at its midpoint, from the model the channel netlist is
    written from. The logic finds the same by read-gate training."""
    return channel_check.channel_delay(channel_fit.pod_write(channel_fit.LumpedChannel().abcd, vdd))


ARM_KEYS = ("arm_rise_word", "arm_rise_bits", "arm_fall_word", "arm_fall_bits", "arm_half")


def arm_words(training):
    """The logic's arm words counted from the command edge, and the CK steps of the arm's rise and
    fall in the full bin, which the lane runs.

    A rise in cycle p is the word 1111 shifted left by p, a fall after cycle p - 1 is 2^p - 1, the
    words between are 1111, and step s = 4 w + p + ARM_SER_CK counts full-bin CK from the command
    edge.
    """
    from kabdq.blocks.arm_path import ARM_SER_CK, fall_word, rise_word

    missing = [key for key in ARM_KEYS if key not in training]
    if missing:
        raise SimulationError(f"lane: the training gives no {', '.join(missing)}")
    try:
        rise_at, rise_bits, fall_at, fall_bits, half = (int(training[key]) for key in ARM_KEYS)
    except (TypeError, ValueError) as error:
        raise SimulationError(f"lane: arm words of the training are not integers: {error}") from error
    rises = [position for position in range(4) if rise_word(position) == rise_bits]
    falls = [position for position in range(4) if fall_word(position) == fall_bits]
    if not rises or not falls:
        raise SimulationError(f"lane: arm words {rise_bits:#x} and {fall_bits:#x} are no rise and fall")
    rise_step = 4 * rise_at + rises[0] + ARM_SER_CK
    fall_step = 4 * fall_at + falls[0] + ARM_SER_CK
    if half != 0:
        raise SimulationError("lane: the full bin arms with arm_half low")
    if rise_at < 0 or fall_step <= rise_step:
        raise SimulationError(f"lane: the arm rises at step {rise_step} and falls at step {fall_step}")
    words = [0] * rise_at + [rise_bits] + [0b1111] * (fall_at - rise_at - 1) + [fall_bits]
    if fall_at == rise_at:
        words = [0] * rise_at + [rise_bits & fall_bits]
    return words, rise_step, fall_step


@dataclass
class Plan:
    """Times of the run, in seconds, from the block runs at this corner and the logic's training.

    The word-clock logic changes its outputs LOGIC_DELAY after a word-clock edge. The reset is
    released after edge 0 and the eight words are presented at edges 1 to 8. The read command is
    sampled on edge `command`, and the arm words, the word alignment and the bank of each word are
    the logic's, counted from that edge as the model's DRAM counts them. The arm words go to
    arm_ser, which moves the arm on full-bin CK steps.
    """
    vdd: float
    ser_latency: float
    channel_delay: float
    training: dict
    dram_read_latency: float
    first_word: int = 1
    windows: dict = field(default_factory=dict)
    bank_reads: list = field(default_factory=list)

    def __post_init__(self):
        self.write_first_bit = edge(self.first_word) + self.ser_latency
        write_last_bit = self.write_first_bit + BITS * UI

        # write: drivers on with the first word, so DQS idles low as its preamble, and off after the
        # postamble, half a cycle low behind the last strobe edge in the middle of the last bit
        write_off = edge_after(write_last_bit + UI / 2)
        self.windows["rst_n"] = (logic_edge(0), None)
        self.windows["wen"] = (logic_edge(self.first_word), logic_edge(self.first_word + WORDS))
        self.windows["oe_dq"] = (logic_edge(self.first_word), logic_edge(write_off))
        self.windows["oe_dqs"] = self.windows["oe_dq"]

        # turnaround: our termination a word after the drivers let go, never together with them
        self.windows["odt_dq"] = (logic_edge(write_off + 1), None)
        self.windows["odt_dqs"] = self.windows["odt_dq"]

        # read: the command goes out with the drivers' release, so the preamble reaches the pad
        # more than a cycle after our termination is on
        self.command = write_off
        preamble_dram = edge(self.command) + self.dram_read_latency
        self.read_first_edge_dram = preamble_dram + CK
        self.read_first_edge_pad = self.read_first_edge_dram + self.channel_delay
        drive_on = preamble_dram - 0.5e-9
        self.windows["dram_drive"] = (drive_on, self.read_first_edge_dram + (BITS + 2) * UI)
        self.windows["dram_odt"] = (0.0, drive_on - 0.1e-9)
        self.windows["ptr_rst"] = (0.0, logic_edge(self.command - 2))
        self.arm_words, self.arm_rise_step, self.arm_fall_step = arm_words(self.training)
        for name in ("arm_rise_step", "arm_fall_step"):
            if name in self.training and int(self.training[name]) != getattr(self, name):
                raise SimulationError(f"lane: the training's {name} {self.training[name]} is not the "
                                      f"step of its words, {getattr(self, name)}")
        self.bank_reads = [(edge(self.command + self.training["word0_edge"] + word),
                            (self.training["word0_bank"] + word) % 4) for word in range(WORDS)]
        self.stop = self.bank_reads[-1][0] + 0.3e-9
        self.check()

    def check(self):
        """Refuse a plan whose turnaround or read timing would make the bench, not the IP, fail."""
        if self.windows["oe_dq"][1] < self.write_first_bit + BITS * UI + UI / 2:
            raise SimulationError("lane: the drivers would let go inside the write postamble")
        last_write_at_dram = self.write_first_bit + BITS * UI + self.channel_delay
        if self.windows["dram_odt"][1] < last_write_at_dram:
            raise SimulationError("lane: the DRAM termination would end inside the write burst")
        preamble_pad = self.read_first_edge_pad - CK
        if self.windows["odt_dq"][0] > preamble_pad - CK:
            raise SimulationError("lane: our termination would come on less than a cycle before the preamble")
        if edge(self.command) + self.arm_rise_step * CK > preamble_pad - CK:
            raise SimulationError("lane: the logic arms the gate less than one full-bin CK before the preamble")
        if self.bank_reads[0][0] < self.read_first_edge_pad + WORD:
            raise SimulationError("lane: the logic reads word 0 before its bank can be loaded")


def trained_codes(session, training):
    """The codes the logic found on the model at this corner, with the tag they were found under."""
    bin_name = {0: "full", 1: "half"}[training["tag_bin"]]
    conditions = codebook.Conditions(bin_name, training["tag_temperature_band"], training["tag_supply_band"])
    tag = codebook.Tag(conditions, f"lane_train {session.corner.name} {session.dir.name}")
    return codebook.CodeSet(
        codebook.Code(name, int(training[key]), CODE_WIDTHS[name], tag)
        for name, key in (("drv_pu", "pu"), ("drv_pd", "pd"), ("vref", "vref"), ("dqs_delay", "dqs_delay"),
                          ("trim_rise", "trim_rise"), ("trim_fall", "trim_fall"), ("dqs_dcc", "dqs_dcc")))


def deck(session, plan, code_set):
    from kabdq.blocks import arm_path

    vdd = plan.vdd
    high = f"{vdd:.4g}"
    lines = [session.deck_prelude("kabdq lane, one PRBS7 period written and read"),
             f".include {ROOT}/circuits/levels/io_pin.sp",
             f".include {ROOT}/circuits/levels/dqs_path.sp",
             f".include {ROOT}/benches/parts/channel.sp",
             f".include {ROOT}/benches/parts/dram.sp", ""]

    lines.append("* supplies, DQ and DQS apart so DQS energy can be counted at one eighth")
    for name in SUPPLIES_DQ + SUPPLIES_DQS:
        lines.append(f"v{name} {name} 0 {pwl([(0.0, vdd)])}")
    lines.append(f"iiref vdd_dqs iref {pwl([(0.0, 50e-6)])}")

    lines.append("\n* clocks through a clock buffer's impedance")
    for name, delay, period in (("ck_i", FIRST_EDGE, CK), ("ck_q", FIRST_EDGE + CK / 4, CK),
                                ("wclk", FIRST_EDGE, WORD)):
        lines.append(f"b{name} {name}_src 0 {timed_clock(high, delay, period)}")
        lines.append(f"r{name} {name}_src {name} {CLOCK_SOURCE_OHM}")

    lines.append("\n* word-clock logic outputs")
    bits = prbs.period()
    write_bits = bits[:BITS]
    for bit in range(8):
        steps = [(0.0, 0.0)]
        for word in range(WORDS):
            steps.append((logic_edge(plan.first_word + word), vdd * write_bits[8 * word + bit]))
        steps.append((logic_edge(plan.first_word + WORDS), 0.0))
        lines.append(f"bd{bit} d{bit}_src 0 {timed_logic(steps)}")
        lines.append(f"rd{bit} d{bit}_src d{bit} {LOGIC_SOURCE_OHM}")
    controls = {"rx_en": [(0.0, vdd)], "ring_en": [(0.0, 0.0)], "cal_en": [(0.0, 0.0)]}
    for name in ("rst_n", "wen", "oe_dq", "oe_dqs", "odt_dq", "odt_dqs", "ptr_rst"):
        start, stop = plan.windows[name]
        steps = [(0.0, vdd)] if start <= 0 else [(0.0, 0.0), (start, vdd)]
        if stop is not None:
            steps.append((stop, 0.0))
        controls[name] = steps
    for name, steps in controls.items():
        lines.append(f"b{name} {name}_src 0 {timed_logic(steps)}")
        lines.append(f"r{name} {name}_src {name} {LOGIC_SOURCE_OHM}")

    lines += arm_path.source_lines(vdd, CK, [0] * plan.command + plan.arm_words + [0], reset=False)

    lines.append("\n* codes, static register outputs")
    for code in code_set:
        for net, bit in zip(CODE_NETS[code.name], code.bits()):
            lines.append(f"v{net} {net}_src 0 {pwl([(0.0, vdd * bit)])}")
            lines.append(f"r{net} {net}_src {net} {CODE_SOURCE_OHM}")

    lines.append("\n* write path")
    words = " ".join(f"d{bit}" for bit in range(8))
    lines.append(f"xclkdiv ck_i wclk rst_n ck2 ck2_b ck4 ck4_b vdd_dq 0 clkdiv")
    lines.append(f"xser {words} ck_i ck2 ck2_b ck4 ck4_b dq_dout vdd_dq 0 ser")
    lines.append("xser_dqs ck_q wen dqs_dout vdd_dqs 0 ser_dqs")
    pu = " ".join(CODE_NETS["drv_pu"])
    pd = " ".join(CODE_NETS["drv_pd"])
    lines.append(f"xpin_dq dq_dout oe_dq odt_dq {pu} {pd} dq_pad vddq_dq 0 io_pin")
    lines.append(f"xpin_dqs dqs_dout oe_dqs odt_dqs {pu} {pd} dqs_pad vddq_dqs 0 io_pin")

    lines.append("\n* read path")
    lines.append(f"xvref {' '.join(CODE_NETS['vref'])} vref vddq_dq 0 vref_ladder")
    delay = " ".join(CODE_NETS["dqs_delay"])
    dcc = " ".join(CODE_NETS["dqs_dcc"])
    lines.append(arm_path.INSTANCE.format(vdd="vdd_dqs", vss="0"))
    lines.append(f"xdqs dqs_pad iref rx_en arm ring_en {delay} {dcc} clk_r clk_f ring_out vdd_dqs 0 dqs_path")
    lines.append("* ring_out runs to the word-clock logic, one gate input there")
    lines.append("xring_out_load ring_out ring_out_b vdd_dqs 0 dqs_gate_inv")
    rise = " ".join(CODE_NETS["trim_rise"])
    fall = " ".join(CODE_NETS["trim_fall"])
    lines.append(f"xslicer_rise dq_pad vref clk_r {rise} cal_en rise_p rise_n vdd_dq 0 slicer")
    lines.append(f"xslicer_fall dq_pad vref clk_f {fall} cal_en fall_p fall_n vdd_dq 0 slicer")
    banks = " ".join(f"q{word}_{bit}" for word in range(4) for bit in range(8))
    lines.append(f"xdeser rise_p rise_n fall_p fall_n clk_r clk_f ptr_rst {banks} sr_rise sr_fall vdd_dq 0 deser")
    lines.append("* pad to slicers and pad to receiver, about 150 um each")
    lines.append("xcw_dq_pad dq_pad 0 cparasitic c=25f")
    lines.append("xcw_dqs_pad dqs_pad 0 cparasitic c=25f")
    lines.append("xcw_vref vref 0 cparasitic c=25f")
    lines.append("* slicer clocks to the slicer pair and the deserialiser, about 50 um each, as in the block benches")
    lines.append("xcw_clk_r clk_r 0 cparasitic c=7.5f")
    lines.append("xcw_clk_f clk_f 0 cparasitic c=7.5f")

    lines.append("\n* channels and DRAM")
    lines.append("xchannel_dq dq_pad dq_dram channel")
    lines.append("xchannel_dqs dqs_pad dqs_dram channel")
    read_bits = list(bits[BITS:]) + [bits[0]]
    dq_points, dqs_points = dram.read_burst_pwl(read_bits, plan.read_first_edge_dram, UI, vdd)
    lines.append(f"bdram_dq dram_dq_drive 0 {timed_pwl(dq_points)}")
    lines.append(f"bdram_dqs dram_dqs_drive 0 {timed_pwl(dqs_points)}")
    start, stop = plan.windows["dram_drive"]
    lines.append(f"bdram_drive dram_drive 0 {timed_pwl(dram.control_pwl([(start, stop)]))}")
    lines.append(f"bdram_odt dram_odt 0 {timed_logic([(0.0, vdd), (plan.windows['dram_odt'][1], 0.0)])}")
    lines.append("xdram_dq dq_dram dram_dqs_idle_dq vterm_dq 0 dram_dq_drive 0 dram_drive dram_odt dram_model")
    lines.append("xdram_dqs dram_dq_idle_dqs dqs_dram vterm_dqs 0 0 dram_dqs_drive dram_drive dram_odt dram_model")

    vectors = " ".join(probe_names())
    lines += [
        "",
        f".save {vectors}",
        SOLVER,
        f".tran 2p {plan.stop:.6e} 0 {STEP_LIMIT:.3e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata lane.dat {vectors}",
        "echo \"RESULT lane_done 1\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def probe_names():
    probes = ["dq_pad", "dqs_pad", "dq_dram", "dqs_dram", "vref", "clk_r", "clk_f", "wclk",
              "sr_rise", "sr_fall"]
    probes += [f"q{word}_{bit}" for word in range(4) for bit in range(8)]
    probes += [net for nets in CODE_NETS.values() for net in nets]
    probes += [net for pair in GATES.values() for net in pair]
    return [f"v({net})" for net in probes] + [f"i(v{name})" for name in SUPPLIES_DQ + SUPPLIES_DQS]


def gate_delay(time, gates, pad_fall):
    """Delay from the first falling read bit at the pad to the same fall at a slicer's gates."""
    gate_fall = sampler.crossings(time, gates, 0.0, "fall")
    gate_fall = gate_fall[gate_fall > pad_fall]
    if len(gate_fall) == 0:
        raise SimulationError("lane: the read data never fall at the slicer gates")
    return gate_fall[0] - pad_fall


def slicer_timing(time, gates, clock, bits, gate_first, after, bit, clock_level):
    """One slicer's read eye and its first rising clock edge after `after`, which samples burst bit
    `bit`: the edge's offset from that bit's eye centre in UI, and while the eye is open its setup
    (the edge less the eye's left edge) and hold (the right edge less the edge) in seconds."""
    try:
        found = eye.eye_opening(time, gates, bits, gate_first, UI, 0.0)
    except ValueError as error:
        raise SimulationError(f"lane: read eye at the slicer gates: {error}") from error
    edges = sampler.crossings(time, clock, clock_level, "rise")
    edges = edges[edges > after]
    if len(edges) == 0:
        raise SimulationError(f"lane: no slicer clock edge after {after:.6g} s")
    start = gate_first + bit * UI
    timing = {"eye": found, "edge": edges[0], "offset_ui": (edges[0] - start - found["phase"]) / UI}
    if found["left"] is not None:
        timing["setup"] = edges[0] - start - found["left"]
        timing["hold"] = start + found["right"] - edges[0]
    return timing


def sample_points(time, gates, clk_r, clk_f, bits, starts, after, bit, clock_level):
    """The rise slicer's read eye and both slicers' sample-point figures.

    The first clk_r edge after `after` samples burst bit `bit` and the clk_f edge after it the
    next bit, each against the eye at its own slicer's gates, whose bit 0 starts at starts[side].
    """
    rise = slicer_timing(time, gates["rise"], clk_r, bits, starts["rise"], after, bit, clock_level)
    fall = slicer_timing(time, gates["fall"], clk_f, bits, starts["fall"], rise["edge"], bit + 1, clock_level)
    figures = {}
    for names, found in ((("read_sample_offset_ui", "read_setup_ps", "read_hold_ps"), rise),
                         (("read_fall_offset_ui", "read_fall_setup_ps", "read_fall_hold_ps"), fall)):
        figures[names[0]] = found["offset_ui"]
        if "setup" in found:
            figures[names[1]] = 1e12 * found["setup"]
            figures[names[2]] = 1e12 * found["hold"]
    return rise["eye"], figures


def analyse(session, plan, code_set, started_cpu, training):
    columns = read_columns(session.dir / "lane.dat", ["time"] + probe_names())
    t = columns["time"]
    vdd = plan.vdd
    figures = {}

    # code read-back at the block inputs, early, middle and late in the run
    readback_errors = 0
    for code in code_set:
        for when in (5e-9, plan.stop / 2, plan.stop - 1e-9):
            volts = [float(numpy.interp(when, t, columns[f"v({net})"])) for net in CODE_NETS[code.name]]
            try:
                value = codebook.read_back(volts, vdd)
            except ValueError:
                value = None
            if value != code.value:
                readback_errors += 1
    figures["code_readback_errors"] = readback_errors

    bits = prbs.period()
    write_bits = list(bits[:BITS])
    read_bits = list(bits[BITS:]) + [bits[0]]

    # write check at the DRAM pin, on its DQS edges
    dram_vref = POD_MID_SHARE * vdd
    try:
        written = sampler.strobe_sample(t, columns["v(dq_dram)"], columns["v(dqs_dram)"], dram_vref,
                                        dram_vref, plan.write_first_bit + plan.channel_delay, count=BITS)
        write_errors, write_compared = prbs.compare(write_bits, written)
    except ValueError:
        # fewer strobe edges than bits: every bit of the burst counts as an error
        write_errors, write_compared = BITS, BITS
    figures["write_bit_errors"] = write_errors

    # read check after the deserialiser, on the banks and word-clock edges the logic named
    received = []
    for when, bank in plan.bank_reads:
        received += [int(sampler.sample(t, columns[f"v(q{bank}_{bit})"], [when], vdd / 2)[0]) for bit in range(8)]
    read_errors, read_compared = prbs.compare(read_bits, received)
    rise_edges = sampler.crossings(t, columns["v(clk_r)"], vdd / 2, "rise")
    rise_edges = rise_edges[rise_edges > plan.read_first_edge_pad - UI]
    figures["read_bit_errors"] = read_errors
    figures["read_strobe_edges"] = len(rise_edges)
    # A burst whose clocks cannot be paired leaves the figure out, so its row fails and the
    # rest of the run's figures still print.
    try:
        figures["read_strobe_dcd_ps"] = 1e12 * strobe.strobe_distortion(
            rise_edges, sampler.crossings(t, columns["v(clk_f)"], vdd / 2, "rise"), plan.read_first_edge_pad - UI,
            BITS // 2, UI)
    except ValueError as error:
        print(f"lane: no read_strobe_dcd_ps, slicer clocks over the read burst: {error}", file=sys.stderr)
    if readback_errors == 0:
        figures["bit_errors"] = write_errors + read_errors
        figures["bits_compared"] = write_compared + read_compared

    # read eyes at each slicer's gates, differential, bits placed by the data's own delay from the pad;
    # write eye at the DRAM pin, bits centred on its strobe edges
    vref_level = float(numpy.interp(plan.read_first_edge_pad, t, columns["v(vref)"]))
    read_strobe = sampler.crossings(t, columns["v(dqs_pad)"], vref_level, "rise")
    read_strobe = read_strobe[read_strobe > plan.read_first_edge_pad - UI]
    write_strobe = sampler.crossings(t, columns["v(dqs_dram)"], dram_vref, "rise")
    write_strobe = write_strobe[write_strobe > plan.write_first_bit + plan.channel_delay]
    if len(read_strobe) == 0 or len(write_strobe) == 0 or len(rise_edges) == 0:
        raise SimulationError("lane: no strobe edge to place the eyes on")
    pad_fall = sampler.crossings(t, columns["v(dq_pad)"], vref_level, "fall")
    pad_fall = pad_fall[pad_fall > read_strobe[0] - UI / 2]
    if len(pad_fall) == 0:
        raise SimulationError("lane: the read data never fall at the pad")
    gates = {side: columns[f"v({positive})"] - columns[f"v({negative})"]
             for side, (positive, negative) in GATES.items()}
    pad_to_gate = {side: gate_delay(t, wave, pad_fall[0]) for side, wave in gates.items()}

    starts = {side: read_strobe[0] + delay for side, delay in pad_to_gate.items()}
    read_eye, sample_figures = sample_points(t, gates, columns["v(clk_r)"], columns["v(clk_f)"], read_bits, starts,
                                             plan.read_first_edge_pad - UI, training["sample_k"], vdd / 2)
    figures["read_eye_mv"] = 1e3 * read_eye["height"]
    figures["read_eye_ui"] = read_eye["width"] / UI
    figures["read_pad_to_gate_ps"] = 1e12 * pad_to_gate["rise"]
    figures.update(sample_figures)
    figures["model_eye_mv"] = training["model_eye_mv"]
    figures["model_eye_error_pct"] = 100 * abs(training["model_eye_mv"] - figures["read_eye_mv"]) \
        / figures["read_eye_mv"]
    write_eye = eye.eye_opening(t, columns["v(dq_dram)"], write_bits, write_strobe[0] - UI / 2, UI, dram_vref)
    figures["write_eye_mv"] = 1e3 * write_eye["height"]
    figures["write_eye_ui"] = write_eye["width"] / UI

    # energy from the first written bit to the last read bit
    start = plan.write_first_bit
    stop = plan.read_first_edge_pad + BITS * UI
    dq = []
    dqs = []
    for name in SUPPLIES_DQ + SUPPLIES_DQS:
        joules = energy.supply_energy(t, numpy.full_like(t, vdd), columns[f"i(v{name})"], start, stop)
        (dq if name in SUPPLIES_DQ else dqs).append(joules)
    figures["energy_pj"] = 1e12 * energy.energy_per_dq_bit(dict(zip(SUPPLIES_DQ, dq)),
                                                            dict(zip(SUPPLIES_DQS, dqs)), 2 * BITS)
    figures["cpu_s_per_bit"] = (session.cpu_seconds - started_cpu) / (2 * BITS)
    return figures


def run(session, figures, path=None, dram_rl_ps=None):
    """Tables from this corner's block runs, the logic's boot training on the model, then the
    transistor lane on the codes, arm words and word alignment it found. A DRAM read latency other
    than the model's default goes to both the model and the lane's DRAM."""
    from kabdq import model
    from kabdq.blocks import tables

    corner = session.corner
    if path is None:
        path = tables.write_file(session, figures, generator="python3 -m kabdq.bench lane", far_rows=False)
    try:
        arguments = () if dram_rl_ps is None else (f"+dram_rl_ps={int(dram_rl_ps)}",)
        training = model.run_lane_train(path, session.dir / "lane_train", corner.temp, 1e3 * corner.vdd,
                                        arguments=arguments)
    except model.ModelError as error:
        raise SimulationError(f"lane: {error}") from error
    latency = model.DRAM_RL_PS if dram_rl_ps is None else int(dram_rl_ps)
    plan = Plan(vdd=corner.vdd, ser_latency=1e-12 * figures["ser_latency_ps"],
                channel_delay=channel_delay(corner.vdd), training=training,
                dram_read_latency=1e-12 * latency)
    code_set = trained_codes(session, training)
    present = codebook.Conditions.present("full", corner.temp, corner.vdd)
    stale = code_set.stale(present)
    if stale:
        raise SimulationError(f"lane: codes {', '.join(stale)} carry a tag of other conditions")
    started = session.cpu_seconds
    session.run("lane", deck(session, plan, code_set), expect=["lane_done"], timeout=8400)
    found = analyse(session, plan, code_set, started, training)
    for name in ("pu", "pd", "vref", "dqs_delay", "dqs_dcc", "trim_rise", "trim_fall", "word0_edge", "word0_bank"):
        found[f"logic_{name}"] = training[name]
    for name in ("arm_rise_step", "arm_fall_step"):
        found[f"logic_{name}"] = getattr(plan, name)
    return found


# development runs outside signoff

def earlier_figures(folder):
    """Block figures printed by an earlier lane or blocks run, from its command.log."""
    path = Path(folder) / "command.log"
    if not path.exists():
        raise SimulationError(f"no {path}")
    figures = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.isidentifier():
            try:
                figures[name] = float(value)
            except ValueError:
                continue
    if "ser_latency_ps" not in figures:
        raise SimulationError(f"{path} holds no ser_latency_ps")
    return figures


def main(argv=None):
    from kabdq.bench import print_figures

    parser = argparse.ArgumentParser(description="the lane's transient alone, on the block figures and tables "
                                                 "of an earlier run folder")
    parser.add_argument("--from-run", required=True, help="folder with command.log and tables.txt")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--dram-rl-ps", type=int, default=None, help="DRAM read latency, ps")
    args = parser.parse_args(argv)

    session = Session.from_environment(args.dir, args.corner)
    try:
        tables_path = Path(args.from_run).resolve() / "tables.txt"
        if not tables_path.exists():
            raise SimulationError(f"no {tables_path}")
        figures = run(session, earlier_figures(args.from_run), tables_path, args.dram_rl_ps)
    except SimulationError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
