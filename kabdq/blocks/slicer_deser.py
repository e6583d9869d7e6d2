"""Slicer and deserialiser benches."""

import numpy

from kabdq.interface import CK, POD_LOW_SHARE, POD_MID_SHARE, UI, WORD
from kabdq.measure.banks import bank_errors, capture_setup, johnson_index, read_sweep
from kabdq.measure import finite_scalar
from kabdq.measure.decisions import calibration_flip, decision_wrong
from kabdq.measure.prbs import prbs7
from kabdq.measure.sampler import crossings
from kabdq.measure.tables import largest_step, reach_either_side, reversals
from kabdq.sources import code_bits, pwl_text
from kabdq.spice import SimulationError, read_columns


# POD pin levels as shares of VDDQ, 34 ohm against 40 ohm to VDDQ

# Vref source, an estimate of the ladder's output resistance, and its decoupling
VREF_OHM = 2000
VREF_FARAD = 2e-12

TRIM_CODES = 32

# Trim at each common mode before the decisions, as the logic trims: a search for the flip with
# cal_en high, then the code of the flip with the smaller calibration-mode offset kept, which a
# probe current from the - gate into the + gate finds. Eight halvings of 60 uA put the low
# code's offset within about 0.1 mV.
PROBE_WINDOW = 60e-6
PROBE_STEPS = 8
PROBED_NODES = ("gate_p", "gate_n", "front_p", "front_n", "front_c")

# bisection windows in volts
FULL_WINDOW = 0.128
FULL_STEPS = 11
NEXT_BELOW = 0.002
NEXT_ABOVE = 0.008
NEXT_STEPS = 6

# Both clocks are low at the operating point, where a StrongARM solves reliably. The fall clock
# then rises to its idle level, and reads start once its kickback on Vref has settled, to 0.1 mV
# for the decisions and to about 1 mV for the deserialiser, whose inputs are 300 mV from Vref.
FALL_START = 0.1e-9
IDLE_SETTLE = 20e-9
DESER_IDLE = 8e-9

# read phase sweep
READ_STEP = 0.5e-9
READ_SPAN = 12.5e-9
READ_GUARD = 1e-9

DESER_OUTPUTS = [f"q{bank}_{bit}" for bank in range(4) for bit in range(8)]

# Words after the first six, bit 0 first. Each flips bits 6 and 7 of the bank it loads, and the
# burst and the single words each give every pair (bit 5, bit 7) and (bit 4, bit 6) once, because
# a bank flop can only lose a race against the latch that feeds it when that latch changes.
RACE_BURST = [
    [0, 1, 1, 1, 0, 0, 1, 1],
    [1, 1, 0, 1, 0, 1, 0, 1],
    [0, 0, 0, 0, 1, 0, 1, 1],
    [1, 1, 1, 0, 1, 1, 0, 1],
    [0, 0, 1, 0, 1, 0, 0, 0],
    [0, 1, 0, 0, 0, 1, 1, 0],
]
RACE_SINGLES = [
    [1, 1, 0, 1, 0, 0, 0, 0],
    [1, 0, 1, 0, 0, 1, 1, 0],
    [1, 1, 0, 1, 1, 0, 1, 1],
    [1, 1, 1, 0, 1, 1, 0, 1],
]

# bit 7 flop clock inside each bank
BIT7_CLOCK = "late"

BENCH_CELLS = """\
.subckt slicer_bench_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends slicer_bench_inv

.subckt slicer_bench_clock a y vdd vss
xn1 mid a vss vss sg13_lv_nmos w=1u l=0.13u
xp1 mid a vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2 y mid vss vss sg13_lv_nmos w=4u l=0.13u
xp2 y mid vdd vdd sg13_lv_pmos w=8u l=0.13u
.ends slicer_bench_clock

* the deserialiser's input gates on one slicer, with the done gate of the fall side
.subckt slicer_bench_load outp outn vdd vss
xin_p outp outp_b vdd vss deser_ininv
xin_n outn outn_b vdd vss deser_ininv
xdone outp outn done vdd vss deser_clknand
xdone_inv done done_b vdd vss deser_inv
.ends slicer_bench_load
"""


def run(session):
    """Offset against trim code, for the block figures and the lane's trim codes."""
    return guarded(session, trim_sweep)


def cases(session):
    """Calibration switches, common-mode range, kickback and the deserialiser's timing cases."""
    return guarded(session, calibration_sweep, decisions, deserialiser)


def guarded(session, *benches):
    # A measurement that cannot be made fails the bench the way a failed simulation does.
    vdd = session.corner.vdd
    figures = {}
    try:
        for bench in benches:
            figures.update(bench(session, vdd))
    except ValueError as error:
        raise SimulationError(f"slicer_deser: {error}") from error
    return figures


# trim sweep

def single_slicer(session, vdd, title):
    """A deck's circuit of one slicer clocked at 0.1 ns, with its pad, Vref, cal_en and trim sources."""
    deck = session.deck_prelude(title)
    deck += BENCH_CELLS
    deck += f"""
vdd vdd 0 {{vdd}}
vclock clock_source 0 pulse(0 {{vdd}} 0.1n 40p 40p 1n 2n)
xclock clock_source clk vdd 0 slicer_bench_clock
vref vref_source 0 {{{POD_MID_SHARE}*vdd}}
rref vref_source vref {VREF_OHM}
cref vref 0 {VREF_FARAD}
vdiff pad_source vref_source 0
rpad pad_source pad 50
vcal cal_en 0 0
"""
    for bit in range(5):
        deck += f"vt{bit} t{bit} 0 0\n"
    deck += "xslicer pad vref clk t0 t1 t2 t3 t4 cal_en outp outn vdd 0 slicer\n"
    deck += "xload outp outn vdd 0 slicer_bench_load\n"
    # precharged start values let every step's operating point converge without gmin stepping
    precharged = ["outp", "outn", "xslicer.int_p", "xslicer.int_n"]
    precharged += [f"xslicer.trim_{side}{weight}" for side in "pn" for weight in "01234x"]
    deck += ".nodeset " + " ".join(f"v({node})={vdd:g}" for node in precharged)
    deck += f" v(xslicer.tail)={POD_MID_SHARE * vdd - 0.08:g} v(xload.done_b)={vdd:g} "
    deck += " ".join(f"v(xload.{node})=0" for node in ("outp_b", "outn_b", "done", "xdone.mid")) + "\n"
    return deck


def trim_sweep(session, vdd):
    deck = single_slicer(session, vdd, "slicer offset against trim code")

    # One transient per bisection step. The window for each code starts from the previous
    # code's offset, and any result pinned at a window edge is searched again over the full span.
    control = [".save v(outp) v(outn)", ".control", f"let vdd_level = {vdd}", "let code = 0",
               "let previous = 0", f"while code lt {TRIM_CODES}"]
    for bit in range(5):
        control += [f"let level = vdd_level * (floor(code / {2 ** bit}) - 2 * floor(code / {2 ** (bit + 1)}))",
                    f"alter vt{bit} dc = $&level"]
    control += [
        f"let low = previous - {NEXT_BELOW}",
        f"let high = previous + {NEXT_ABOVE}",
        f"let steps = {NEXT_STEPS}",
        "if code eq 0",
        f"let low = -{FULL_WINDOW}",
        f"let high = {FULL_WINDOW}",
        f"let steps = {FULL_STEPS}",
        "end",
        "let pass = 0",
        "while pass lt 2",
        "let low_start = low",
        "let high_start = high",
        "let step = 0",
        "while step lt steps",
        "let middle = (low + high) / 2",
        "alter vdiff dc = $&middle",
        "tran 20p 0.55n",
        "let last = length(v(outp)) - 1",
        "let split = v(outp)[last] - v(outn)[last]",
        "if split gt 0",
        "let high = middle",
        "else",
        "let low = middle",
        "end",
        "destroy all",
        "let step = step + 1",
        "end",
        "let pinned = ((high_start - high) lt 1e-9) or ((low - low_start) lt 1e-9)",
        "if (pinned ne 0) and (pass eq 0) and (code gt 0)",
        f"let low = -{FULL_WINDOW}",
        f"let high = {FULL_WINDOW}",
        f"let steps = {FULL_STEPS}",
        "let pass = 1",
        "else",
        "let pass = 2",
        "end",
        "end",
        "let previous = (low + high) / 2",
        "let offset_mv = previous * 1000",
        "let edge = ((high_start - high) lt 1e-9) or ((low - low_start) lt 1e-9)",
        'echo "RESULT offset_$&code $&offset_mv"',
        'echo "RESULT pinned_$&code $&edge"',
        "let code = code + 1",
        "end",
        ".endc",
        ".end",
    ]
    deck += "\n".join(control) + "\n"
    names = [f"offset_{code}" for code in range(TRIM_CODES)]
    pinned = [f"pinned_{code}" for code in range(TRIM_CODES)]
    results = session.run("slicer_trim", deck, expect=names + pinned)
    stuck = [code for code in range(TRIM_CODES) if results[f"pinned_{code}"]]
    if stuck:
        raise SimulationError(f"slicer_trim: offset outside the search span at codes {stuck}")
    offsets = [results[name] for name in names]
    figures = trim_figures(offsets)
    for code, offset in enumerate(offsets):
        figures[f"slicer_trim_offset_{code:02d}_mv"] = offset
    return figures


def calibration_offsets(session, vdd, codes):
    """Offset in calibration mode at each of `codes`, in mV at the gates: a probe current from the
    - gate into the + gate is bisected to the flip and the gate difference read there."""
    deck = single_slicer(session, vdd, "slicer offset in calibration mode")
    deck += "iprobe xslicer.gate_n xslicer.gate_p 0\n"
    # with the probe current on, the operating point needs the gates and sections near Vref
    deck += ".nodeset " + " ".join(f"v(xslicer.{node})={POD_MID_SHARE * vdd:g}" for node in PROBED_NODES) + "\n"
    control = [".save v(outp) v(outn) v(xslicer.gate_p) v(xslicer.gate_n)", ".control",
               f"let vdd_level = {vdd}", "alter vcal dc = $&vdd_level"]
    for code in codes:
        for bit, set_bit in enumerate(code_bits(code, 5)):
            control.append(f"alter vt{bit} dc = {set_bit * vdd}")
        control += [f"let below = -{PROBE_WINDOW}", f"let above = {PROBE_WINDOW}", "let step = 0",
                    f"while step lt {FULL_STEPS}",
                    "let middle = (below + above) / 2",
                    "alter iprobe dc = $&middle",
                    "tran 20p 0.55n",
                    "let last = length(v(outp)) - 1",
                    "if (v(outp)[last] - v(outn)[last]) gt 0",
                    "let above = middle",
                    "else",
                    "let below = middle",
                    "end",
                    "destroy all",
                    "let step = step + 1",
                    "end",
                    "let middle = (below + above) / 2",
                    "alter iprobe dc = $&middle",
                    "op",
                    "let offset_mv = 1000 * (v(xslicer.gate_p) - v(xslicer.gate_n))",
                    "let probe_ua = 1e6 * middle",
                    f'echo "RESULT calibration_{code} $&offset_mv"',
                    f'echo "RESULT probe_{code} $&probe_ua"',
                    "destroy all"]
    control += [".endc", ".end"]
    deck += "\n".join(control) + "\n"
    expect = [f"{item}_{code}" for code in codes for item in ("calibration", "probe")]
    results = session.run("slicer_calibration_offset", deck, expect=expect)
    edge = 1e6 * PROBE_WINDOW * (1 - 2 ** -FULL_STEPS)
    offsets = []
    for code in codes:
        probe = finite_scalar(f"probe current at code {code}", results[f"probe_{code}"])
        if abs(probe) >= edge:
            raise SimulationError(f"slicer_calibration_offset: code {code} at the edge of the probe window")
        offsets.append(finite_scalar(f"calibration offset at code {code}", results[f"calibration_{code}"]))
    return offsets


def trim_figures(offsets):
    """Step, range and reversals of an offset table in mV indexed by code."""
    return {
        "slicer_trim_step_mv": largest_step(offsets),
        "slicer_trim_range_mv": reach_either_side(offsets),
        "slicer_trim_reversals": reversals(offsets),
    }


# offset calibration mode

def calibration_sweep(session, vdd):
    """Every trim code once with cal_en high while the pad swings 300 mV either side of Vref."""
    first_edge = 0.6e-9
    clock_edge = 40e-12
    stop = first_edge + TRIM_CODES * CK
    deck = session.deck_prelude("slicer decisions in calibration mode over every trim code")
    deck += BENCH_CELLS
    trims = [[(0, code_bits(0, 5)[bit] * vdd)] for bit in range(5)]
    pad = [(0, POD_MID_SHARE * vdd + 0.3)]
    for code in range(1, TRIM_CODES):
        # codes and pad move while the slicer is reset
        moment = first_edge + code * CK - UI / 2
        for bit in range(5):
            level = code_bits(code, 5)[bit] * vdd
            trims[bit] += [(moment, trims[bit][-1][1]), (moment + clock_edge, level)]
        level = POD_MID_SHARE * vdd + (0.3 if code % 2 == 0 else -0.3)
        pad += [(moment, pad[-1][1]), (moment + 100e-12, level)]
    deck += f"""
vdd vdd 0 {{vdd}}
vclock clock_source 0 pulse(0 {{vdd}} {first_edge} {clock_edge} {clock_edge} {UI - clock_edge} {CK})
xclock clock_source clk vdd 0 slicer_bench_clock
vpad pad_source 0 {pwl_text(pad)}
rpad pad_source pad 50
vref vref_source 0 {{{POD_MID_SHARE}*vdd}}
rref vref_source vref {VREF_OHM}
cref vref 0 {VREF_FARAD}
vcal cal_en 0 {{vdd}}
"""
    for bit in range(5):
        deck += f"vt{bit} t{bit} 0 {pwl_text(trims[bit])}\n"
    deck += "xslicer pad vref clk t0 t1 t2 t3 t4 cal_en outp outn vdd 0 slicer\n"
    deck += "xload outp outn vdd 0 slicer_bench_load\n"
    control = [".save v(outp) v(outn)", ".control", f"tran 10p {stop * 1e9:.4f}n", "let split = v(outp) - v(outn)"]
    for code in range(TRIM_CODES):
        moment = first_edge + code * CK + UI - 60e-12
        control += [f"meas tran split_{code} find split at={moment:.5e}",
                    f'echo "RESULT split_{code} $&split_{code}"']
    control += [".endc", ".end"]
    deck += "\n".join(control) + "\n"
    results = session.run("slicer_calibration", deck, expect=[f"split_{code}" for code in range(TRIM_CODES)])
    errors, flip = calibration_flip([results[f"split_{code}"] for code in range(TRIM_CODES)], vdd)
    return {"slicer_cal_errors": errors, "slicer_cal_flip_code": flip}


# decisions at both ends of the common-mode range

def code_lines(label, variable):
    """Control lines that put the trim code held in `variable` on the slicer `label`."""
    lines = []
    for bit in range(5):
        value = f"floor({variable} / {2 ** bit}) - 2 * floor({variable} / {2 ** (bit + 1)})"
        lines += [f"let level = vdd_level * ({value})", f"alter vt{bit}_{label} dc = $&level"]
    return lines


def trim_control(outputs):
    """Control lines that trim every slicer of `outputs` (label: plus and minus output nodes) by
    the logic's rule, one short transient from the operating point a decision, all slicers at
    once. Slicer `label` is driven by the sources vt0_label to vt4_label and iprobe_label."""
    labels = list(outputs)
    step = ["tran 20p 0.55n", "let last = length(time) - 1"]
    step += [f"let decision_{label} = (v({plus})[last] - v({minus})[last]) gt 0"
             for label, (plus, minus) in outputs.items()]
    step += ["destroy all"]

    # Vectors made before the first analysis live in the constant plot, which outlasts every
    # transient's `destroy all`.
    lines = ["let last = 0"]
    for label in labels:
        lines += [f"let {item}_{label} = 0" for item in
                  ("decision", "low", "high", "middle", "low_decision", "high_decision", "below", "above",
                   "probe", "low_probe", "kept")]

    # the flip: code 0 decides high and code 31 low, five halvings close the span
    for label in labels:
        lines += [f"let high_{label} = {TRIM_CODES - 1}"]
    for end in ("low", "high"):
        for label in labels:
            lines += code_lines(label, f"{end}_{label}")
        lines += step
        lines += [f"let {end}_decision_{label} = decision_{label}" for label in labels]
    lines += ["let round = 0", "while round lt 5"]
    for label in labels:
        lines += [f"let middle_{label} = floor((low_{label} + high_{label}) / 2)"]
        lines += code_lines(label, f"middle_{label}")
    lines += step
    for label in labels:
        lines += [f"if (high_{label} - low_{label}) gt 1", f"if decision_{label} eq 1",
                  f"let low_{label} = middle_{label}", "else", f"let high_{label} = middle_{label}",
                  "end", "end"]
    lines += ["let round = round + 1", "end"]

    # Calibration-mode offset at the low code, on the probe current. The high code then decides
    # once with the opposite current: a 1 means its offset lies nearer zero than the low code's,
    # since the current meets the same two switches at both codes.
    for label in labels:
        lines += code_lines(label, f"low_{label}")
        lines += [f"let below_{label} = -{PROBE_WINDOW}", f"let above_{label} = {PROBE_WINDOW}"]
    lines += ["let round = 0", f"while round lt {PROBE_STEPS}"]
    for label in labels:
        lines += [f"let probe_{label} = (below_{label} + above_{label}) / 2",
                  f"alter iprobe_{label} dc = $&probe_{label}"]
    lines += step
    for label in labels:
        lines += [f"if decision_{label} gt 0", f"let above_{label} = probe_{label}",
                  "else", f"let below_{label} = probe_{label}", "end"]
    lines += ["let round = round + 1", "end"]
    for label in labels:
        lines += [f"let low_probe_{label} = (below_{label} + above_{label}) / 2",
                  f"let probe_{label} = -low_probe_{label}", f"alter iprobe_{label} dc = $&probe_{label}"]
        lines += code_lines(label, f"high_{label}")
    lines += step
    for label in labels:
        lines += [f"let kept_{label} = low_{label} + decision_{label}", f"alter iprobe_{label} dc = 0"]
        lines += code_lines(label, f"kept_{label}")
        lines += [f'echo "RESULT trim_{label} $&kept_{label}"',
                  f'echo "RESULT flip_low_{label} $&low_{label}"',
                  f'echo "RESULT flip_low_decision_{label} $&low_decision_{label}"',
                  f'echo "RESULT flip_high_decision_{label} $&high_decision_{label}"',
                  f"let probe_ua = 1e6 * low_probe_{label}",
                  f'echo "RESULT probe_low_{label} $&probe_ua"',
                  f'echo "RESULT high_nearer_{label} $&decision_{label}"']
    return lines


def trimmed_code(results, label):
    """The code a slicer's trim loop kept, checked against its flip, its probe current and the
    high code's decision."""
    low = finite_scalar(f"{label} flip code", results[f"flip_low_{label}"])
    code = finite_scalar(f"{label} kept code", results[f"trim_{label}"])
    if low != round(low) or not 0 <= low < TRIM_CODES - 1:
        raise ValueError(f"{label}: flip code {low!r} is not a code below {TRIM_CODES - 1}")
    flip = [finite_scalar(f"{label} decision", results[f"flip_{end}_decision_{label}"]) for end in ("low", "high")]
    if flip != [1, 0]:
        raise ValueError(f"{label}: no flip between trim codes 0 and {TRIM_CODES - 1}")
    probe = finite_scalar(f"{label} probe", results[f"probe_low_{label}"])
    if abs(probe) >= 1e6 * PROBE_WINDOW * (1 - 2 ** -PROBE_STEPS):
        raise ValueError(f"{label}: calibration offset at the edge of the probe window ({probe} uA)")
    high_nearer = finite_scalar(f"{label} high code's decision", results[f"high_nearer_{label}"])
    if high_nearer not in (0, 1):
        raise ValueError(f"{label}: the high code decided {high_nearer!r}")
    if code != low + high_nearer:
        raise ValueError(f"{label}: kept code {code} is not the flip code with the smaller offset")
    return int(code)


def decisions(session, vdd):
    """Decisions of 10 mV at 0.80 V and 0.95 V, with both slicers of a pair on one Vref node.

    Each slicer of a pair is first trimmed at its common mode by the logic's rule. Each 10 mV
    decision then follows a large opposite one on the same slicer. A third Vref node carries a
    slicer alone at the middle code, for the kickback of one slicer without its partner.
    """
    # pad minus Vref for each bit, rise slicer on even bits, fall slicer on odd bits
    sequence = [0.3, -0.3, -0.01, 0.01, -0.3, 0.3, 0.01, -0.01]
    first_edge = IDLE_SETTLE + UI / 2
    data_edge = 100e-12
    clock_edge = 40e-12
    stop = first_edge + len(sequence) * UI
    rise_clock = [(0, 0)]
    fall_clock = [(0, 0), (FALL_START, 0), (FALL_START + clock_edge, vdd)]
    for index in range(len(sequence)):
        moment = first_edge + index * UI
        level = vdd if index % 2 == 0 else 0
        rise_clock += [(moment, vdd - level), (moment + clock_edge, level)]
        fall_clock += [(moment, level), (moment + clock_edge, vdd - level)]
    deck = session.deck_prelude("slicer decisions at both ends of the common-mode range")
    deck += BENCH_CELLS
    # While trimming, the rise clock follows the fall clock's first edge, so every slicer decides
    # at 0.1 ns of each short transient.
    deck += f"""
vdd vdd 0 {{vdd}}
vclock_rise rise_pattern 0 {pwl_text(rise_clock)}
vclock_fall fall_source 0 {pwl_text(fall_clock)}
vtrim_mode trim_mode 0 0
brise rise_source 0 v = v(trim_mode) * v(fall_source) + (1 - v(trim_mode)) * v(rise_pattern)
xclock_rise rise_source clk_r vdd 0 slicer_bench_clock
xclock_fall fall_source clk_f vdd 0 slicer_bench_clock
vlow t_low 0 0
vhigh t_high 0 {{vdd}}
vcal cal_en 0 0
"""
    pairs = (("low", 0.80), ("high", 0.95))
    labels = [f"{side}_{name}" for name, _ in pairs for side in ("rise", "fall")]

    def trims(label):
        return " ".join(f"t{bit}_{label}" for bit in range(5))

    for label in labels:
        deck += "".join(f"vt{bit}_{label} t{bit}_{label} 0 0\n" for bit in range(5))
        deck += f"iprobe_{label} x{label}.gate_n x{label}.gate_p 0\n"
    # Precharged start values and the gates at Vref let each trim step's operating point converge
    # without gmin stepping, as in the trim sweep.
    nodes = []
    instances = [(f"x{side}_{name}", f"xload_{side}_{name}", (f"{side}_p_{name}", f"{side}_n_{name}"), common)
                 for name, common in pairs for side in ("rise", "fall")]
    instances.append(("xalone", "xload_alone", ("alone_p", "alone_n"), POD_MID_SHARE * vdd))
    for slicer, load, outputs, common in instances:
        nodes += [f"v({output})={vdd:g}" for output in outputs]
        nodes += [f"v({slicer}.int_{polarity})={vdd:g}" for polarity in "pn"]
        nodes += [f"v({slicer}.trim_{polarity}{weight})={vdd:g}" for polarity in "pn" for weight in "01234x"]
        nodes += [f"v({slicer}.tail)={common - 0.08:g}", f"v({load}.done_b)={vdd:g}"]
        nodes += [f"v({load}.{node})=0" for node in ("outp_b", "outn_b", "done", "xdone.mid")]
        nodes += [f"v({slicer}.{node})={common:g}" for node in PROBED_NODES]
    deck += ".nodeset " + " ".join(nodes) + "\n"
    for name, common in pairs:
        points = [(0, common + sequence[0])]
        for index, value in enumerate(sequence[1:], start=1):
            boundary = first_edge + (index - 0.5) * UI
            points += [(boundary, points[-1][1]), (boundary + data_edge, common + value)]
        deck += f"""
vpad_{name} pad_source_{name} 0 {pwl_text(points)}
rpad_{name} pad_source_{name} pad_{name} 50
vref_{name} vref_source_{name} 0 {common}
rref_{name} vref_source_{name} vref_{name} {VREF_OHM}
cref_{name} vref_{name} 0 {VREF_FARAD}
xrise_{name} pad_{name} vref_{name} clk_r {trims("rise_" + name)} cal_en rise_p_{name} rise_n_{name} vdd 0 slicer
xfall_{name} pad_{name} vref_{name} clk_f {trims("fall_" + name)} cal_en fall_p_{name} fall_n_{name} vdd 0 slicer
xload_rise_{name} rise_p_{name} rise_n_{name} vdd 0 slicer_bench_load
xload_fall_{name} fall_p_{name} fall_n_{name} vdd 0 slicer_bench_load
"""
    alone = [(0, POD_MID_SHARE * vdd + sequence[0])]
    for index, value in enumerate(sequence[1:], start=1):
        boundary = first_edge + (index - 0.5) * UI
        alone += [(boundary, alone[-1][1]), (boundary + data_edge, POD_MID_SHARE * vdd + value)]
    deck += f"""
vpad_alone pad_source_alone 0 {pwl_text(alone)}
rpad_alone pad_source_alone pad_alone 50
vref_alone vref_source_alone 0 {{{POD_MID_SHARE}*vdd}}
rref_alone vref_source_alone vref_alone {VREF_OHM}
cref_alone vref_alone 0 {VREF_FARAD}
xalone pad_alone vref_alone clk_r t_low t_low t_low t_low t_high t_low alone_p alone_n vdd 0 slicer
xload_alone alone_p alone_n vdd 0 slicer_bench_load
"""
    saves = ["v(clk_r)", "v(clk_f)"] + [f"v(vref_{name})" for name in ("low", "high", "alone")]
    saves += [f"v({side}_{polarity}_{name})" for name, _ in pairs
              for side in ("rise", "fall") for polarity in "pn"]
    control = [".save " + " ".join(saves), ".control", f"let vdd_level = {vdd}", "let level = 0",
               "let round = 0", "let probe_ua = 0", "alter vtrim_mode dc = 1", "alter vcal dc = $&vdd_level"]
    control += trim_control({f"{side}_{name}": (f"{side}_p_{name}", f"{side}_n_{name}")
                             for name, _ in pairs for side in ("rise", "fall")})
    control += ["alter vtrim_mode dc = 0", "alter vcal dc = 0",
                f"tran 5p {stop * 1e9:.4f}n 0 50p", f"let half = {vdd / 2}"]
    checks = []
    for name, _ in pairs:
        for side, clock in (("rise", "clk_r"), ("fall", "clk_f")):
            control.append(f"let split_{side}_{name} = v({side}_p_{name}) - v({side}_n_{name})")
            for index, value in enumerate(sequence):
                if (index % 2 == 0) != (side == "rise"):
                    continue
                label = f"{side}_{name}_{index}"
                edge = first_edge + index * UI
                control += [f"meas tran split_{label} find split_{side}_{name} at={edge + UI - 60e-12:.5e}",
                            f'echo "RESULT split_{label} $&split_{label}"']
                checks.append((label, value))
                if abs(value) < 0.05:
                    sign = "" if value > 0 else "-"
                    control += [
                        f"meas tran clock_{label} when v({clock})=half rise=1 from={edge - UI / 4:.5e}",
                        f"meas tran decided_{label} when split_{side}_{name}={sign}half cross=1 "
                        f"from={edge - 50e-12:.5e}",
                        f"let delay_{label} = decided_{label} - clock_{label}",
                        f'echo "RESULT delay_{label} $&delay_{label}"',
                    ]
    for name in ("low", "high", "alone"):
        control += [
            f"meas tran rest_{name} find v(vref_{name}) at={first_edge - UI / 2:.5e}",
            f"meas tran top_{name} max v(vref_{name}) from={first_edge - UI / 2:.5e} to={stop:.5e}",
            f"meas tran bottom_{name} min v(vref_{name}) from={first_edge - UI / 2:.5e} to={stop:.5e}",
            f"let kick_{name} = max(top_{name} - rest_{name}, rest_{name} - bottom_{name})",
            f'echo "RESULT kick_{name} $&kick_{name}"',
        ]
    control += [".endc", ".end"]
    deck += "\n".join(control) + "\n"
    expect = [f"split_{label}" for label, _ in checks]
    expect += [f"delay_{label}" for label, value in checks if abs(value) < 0.05]
    expect += ["kick_low", "kick_high", "kick_alone"]
    expect += [f"{item}_{label}" for label in labels
               for item in ("trim", "flip_low", "flip_low_decision", "flip_high_decision", "probe_low", "high_nearer")]
    results = session.run("slicer_decisions", deck, expect=expect)
    codes = {label: trimmed_code(results, label) for label in labels}

    small = [(label, value) for label, value in checks if abs(value) < 0.05]
    errors = sum(decision_wrong(results[f"split_{label}"], value, vdd) for label, value in small)
    delays = [results[f"delay_{label}"] for label, _ in small]
    return {
        "slicer_cm_errors": errors,
        "slicer_decision_ps": max(delays) * 1e12,
        "slicer_kickback_mv": max(results["kick_low"], results["kick_high"]) * 1e3,
        "slicer_kickback_alone_mv": results["kick_alone"] * 1e3,
        **{f"slicer_cm_trim_{label}": code for label, code in codes.items()},
    }


# deserialiser

def read_schedule():
    """Word start times: four words back to back, two single words one word apart, then the
    race words as a burst of six and four single words."""
    first = numpy.ceil(DESER_IDLE / UI) * UI
    starts = [first + index * WORD for index in range(4)]
    single = starts[-1] + WORD + 2 * CK
    starts += [single, single + 2 * WORD]
    burst = starts[-1] + WORD + 2 * CK
    starts += [burst + index * WORD for index in range(len(RACE_BURST))]
    single = starts[-1] + WORD + 2 * CK
    starts += [single + index * 2 * WORD for index in range(len(RACE_SINGLES))]
    return starts


def read_words():
    """PRBS7 for the first six words, then the race words, checked to flip bits 6 and 7 of their banks."""
    bits = prbs7(48).tolist()
    words = [bits[8 * index:8 * index + 8] for index in range(6)] + RACE_BURST + RACE_SINGLES
    for index in range(6, len(words)):
        before = words[index - 4]
        if words[index][6] == before[6] or words[index][7] == before[7]:
            raise ValueError(f"word {index} leaves bit 6 or 7 of bank {index % 4} unchanged")
    for group in (RACE_BURST, RACE_SINGLES):
        for earlier, later in ((5, 7), (4, 6)):
            if len({(word[earlier], word[later]) for word in group}) != 4:
                raise ValueError(f"race words miss a pair of bits {earlier} and {later}")
    return words


def deserialiser(session, vdd):
    starts = read_schedule()
    words = read_words()
    low = POD_LOW_SHARE * vdd
    data_edge = 100e-12
    clock_edge = 40e-12

    # pad data, terminated high between reads
    slots = {}
    for start, word in zip(starts, words):
        for index, bit in enumerate(word):
            slots[round(start / UI) + index] = bit
    data = [(0, vdd)]
    for slot in range(round(starts[-1] / UI) + 9):
        level = vdd if slots.get(slot, 1) else low
        if level != data[-1][1]:
            moment = slot * UI
            data += [(moment, data[-1][1]), (moment + data_edge, level)]

    # gated strobe after the delay line, low between reads, rising at each even bit centre
    strobe = [(0, 0)]
    strobe_b = [(0, 0), (FALL_START, 0), (FALL_START + clock_edge, vdd)]
    for start in starts:
        for index in range(8):
            moment = start + (index + 0.5) * UI
            level = vdd if index % 2 == 0 else 0
            strobe += [(moment, vdd - level), (moment + clock_edge, level)]
            strobe_b += [(moment, level), (moment + clock_edge, vdd - level)]
    stop = starts[-1] + WORD + 1.5e-9

    outputs = " ".join(DESER_OUTPUTS)
    deck = session.deck_prelude("deserialiser with both slicers")
    deck += BENCH_CELLS
    deck += f"""
* Relaxed from 1e-3 because this deck only needs bank timing to a few picoseconds,
* and it cuts the transient's CPU time by a third.
.option reltol=3e-3

vdd vdd 0 {{vdd}}
vstrobe strobe_source 0 {pwl_text(strobe)}
vstrobe_b strobe_b_source 0 {pwl_text(strobe_b)}
xclock_rise strobe_source clk_r vdd 0 slicer_bench_clock
xclock_fall strobe_b_source clk_f vdd 0 slicer_bench_clock
vpad pad_source 0 {pwl_text(data)}
rpad pad_source pad 50
vref vref_source 0 {{{POD_MID_SHARE}*vdd}}
rref vref_source vref {VREF_OHM}
cref vref 0 {VREF_FARAD}
vreset ptr_rst 0 pwl(0 {{vdd}} 2n {{vdd}} 2.05n 0)
vlow t_low 0 0
vhigh t_high 0 {{vdd}}
xslicer_rise pad vref clk_r t_low t_low t_low t_low t_high t_low rise_p rise_n vdd 0 slicer
xslicer_fall pad vref clk_f t_low t_low t_low t_low t_high t_low fall_p fall_n vdd 0 slicer
xdeser rise_p rise_n fall_p fall_n clk_r clk_f ptr_rst {outputs} sr_rise sr_fall vdd 0 deser
xsync_rise sr_rise sync_rise vdd 0 slicer_bench_inv
xsync_fall sr_fall sync_fall vdd 0 slicer_bench_inv
"""
    for name in DESER_OUTPUTS:
        deck += f"xread_{name} {name} read_{name} vdd 0 slicer_bench_inv\n"
    probes = " ".join(f"v({name})" for name in DESER_OUTPUTS)
    probes += " v(xdeser.wp0) v(xdeser.wp1)"
    probes += " " + " ".join(f"v(xdeser.bank{bank}_ck)" for bank in range(4))
    probes += " v(clk_r) v(clk_f) v(sr_rise) v(xdeser.fall_q)"
    probes += " " + " ".join(f"v(xdeser.xbank{bank}.{BIT7_CLOCK})" for bank in range(4))
    deck += f"""
.save {probes}
.control
set wr_singlescale
set wr_vecnames
tran 100p {stop * 1e9:.4f}n 0 100p
wrdata deser_waves.dat {probes}
echo "RESULT deser_stop {stop:.6e}"
.endc
.end
"""
    session.run("deser", deck, expect=["deser_stop"])
    names = [f"v({name})" for name in DESER_OUTPUTS]
    pointer_names = ["v(xdeser.wp0)", "v(xdeser.wp1)"]
    clock_names = [f"v(xdeser.bank{bank}_ck)" for bank in range(4)]
    late_names = [f"v(xdeser.xbank{bank}.{BIT7_CLOCK})" for bank in range(4)]
    race_names = ["v(clk_r)", "v(clk_f)", "v(sr_rise)", "v(xdeser.fall_q)"]
    columns = read_columns(session.dir / "deser_waves.dat",
                           ["time"] + names + pointer_names + clock_names + late_names + race_names)
    time = columns["time"]
    threshold = vdd / 2
    banks = [numpy.vstack([columns[f"v(q{bank}_{bit})"] for bit in range(8)]) > threshold
             for bank in range(4)]
    pointer = johnson_index(columns["v(xdeser.wp0)"] > threshold, columns["v(xdeser.wp1)"] > threshold)
    loads = [crossings(time, columns[name], threshold, "rise") for name in clock_names]

    # continuous reads, each checked after its last load
    after_burst = starts[3] + WORD + 2 * CK - 0.3e-9
    burst_errors = bank_errors(time, banks, after_burst, words[:4])
    after_burst = starts[11] + WORD + 2 * CK - 0.3e-9
    burst_errors += bank_errors(time, banks, after_burst, words[8:12])

    # single words, and the two older words kept through the first two
    after_single = starts[5] + WORD + 1.4e-9
    gapped_errors = bank_errors(time, banks, after_single, [words[4], words[5], words[2], words[3]])
    gapped_errors += bank_errors(time, banks, stop - 0.1e-9, words[12:16])

    # Bits 6 and 7 come straight from the SR latches, launched by the strobe edge before the load.
    # A flop input counts as settled at 90 % of its swing, since the master follows it through a
    # small transmission gate.
    def settled(name):
        rising = crossings(time, columns[name], 0.9 * vdd, "rise")
        falling = crossings(time, columns[name], 0.1 * vdd, "fall")
        return numpy.sort(numpy.concatenate([rising, falling]))

    def rising(name):
        return crossings(time, columns[name], threshold, "rise")

    bank_clocks = numpy.sort(numpy.concatenate(loads))
    late_clocks = numpy.sort(numpy.concatenate([rising(name) for name in late_names]))
    bit6_setup = capture_setup(bank_clocks, settled("v(sr_rise)"), rising("v(clk_r)"))
    bit7_setup = capture_setup(late_clocks, settled("v(xdeser.fall_q)"), rising("v(clk_f)"))

    # Word-clock reads two words behind the pointer, swept over two word periods. The sweep
    # starts once the pointer has reached the third word, as it would have in a long read, and
    # ends before the fifth word moves it on, so only banks 0 and 1 may be read.
    phases = numpy.arange(0, READ_SPAN - 1e-15, READ_STEP)
    reads = starts[2] + UI / 2 + READ_GUARD + phases
    phase_errors, margin = read_sweep(time, banks, pointer, loads, reads, [words[0], words[1], None, None],
                                      lag=2, guard=READ_GUARD)
    return {
        "deser_bit_errors": burst_errors,
        "deser_gapped_errors": gapped_errors,
        "deser_phase_errors": phase_errors,
        "deser_margin_ns": margin * 1e9,
        "deser_bit6_setup_ps": bit6_setup * 1e12,
        "deser_bit7_setup_ps": bit7_setup * 1e12,
    }
