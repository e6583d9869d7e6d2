"""The `mismatch` command bench: one sample of trimmed slicer offset and ZQ-calibrated pin."""

import argparse
import re
import sys

from kabdq.blocks import driver, zq
from kabdq.blocks.slicer_deser import BENCH_CELLS as SLICER_CELLS, VREF_FARAD, VREF_OHM
from kabdq.interface import POD_MID_SHARE
from kabdq.measure import finite_scalar
from kabdq.measure.resistance import pull_down_ohm, pull_up_ohm
from kabdq.pin import IO_PIN_SLICES
from kabdq.spice import MODELS, SimulationError, Session

SLICERS = ("rise", "fall")
TRIM_BITS = 5
TRIM_CODES = 32

# Every decision is one transient from the operating point. The slicers are clocked at 0.1 ns and
# read at 0.55 ns, as in the trim sweep, and zq_cal is read 1.5 ns after its clock edge.
SLICER_CLOCK_AT = 0.1e-9
READ_AFTER = 1.5e-9
SLICER_STOP = 0.55e-9

# residual offset bisection, in volts
WINDOW = 0.048
STEPS = 11

# Calibration-mode offset at both codes of the flip, by bisection on a current driven from the
# - gate into the + gate, in amperes. The gates then differ by the current times the two closed
# switches (about 300 ohm at tt), and that difference is read at the flip. The window holds about
# 18 mV at tt, three times the largest trim step.
CAL_WINDOW = 60e-6

# The sample is one ngspice run of three circuits: the slicers, then zq_cal, then the pin, each
# loaded by `source` from the one before. The pin is io_pin_slices, whose seven slices are
# separate copies, because every device draws its own mismatch. A search runs on its own circuit,
# so a transient does not carry the other blocks' devices. Only the first circuit sets the seed.
# ngspice reseeds its generator at every `.option seed`, so a later circuit that set it again
# would draw the same values as the first, and the replica slices would copy the pin's mismatch.
ZQ_CIRCUIT = "mismatch_zq.sp"
PIN_CIRCUIT = "mismatch_pin.sp"
CONTINUED_HEADER = "header_continued.spice"

MISMATCH_SECTIONS = ("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch")
SEARCH_ITEMS = ("low", "high", "low_decision", "high_decision")


# deck parts

def slicer_text(name, vdd):
    """One slicer with its own Vref and pad sources, trim sources and deserialiser load."""
    lines = [f"vref_{name} vref_source_{name} 0 {{{POD_MID_SHARE}*vdd}}",
             f"rref_{name} vref_source_{name} vref_{name} {VREF_OHM}",
             f"cref_{name} vref_{name} 0 {VREF_FARAD}",
             f"vdiff_{name} pad_source_{name} vref_source_{name} 0",
             f"rpad_{name} pad_source_{name} pad_{name} 50",
             f"vcal_{name} cal_{name} 0 0",
             f"iprobe_{name} xslicer_{name}.gate_n xslicer_{name}.gate_p 0"]
    lines += [f"vt{bit}_{name} t{bit}_{name} 0 0" for bit in range(TRIM_BITS)]
    lines += [f"xclock_{name} slicer_clock_source clk_{name} vdd 0 slicer_bench_clock",
              f"xslicer_{name} pad_{name} vref_{name} clk_{name} "
              + " ".join(f"t{bit}_{name}" for bit in range(TRIM_BITS))
              + f" cal_{name} outp_{name} outn_{name} vdd 0 slicer",
              f"xload_{name} outp_{name} outn_{name} vdd 0 slicer_bench_load"]

    # precharged start values, as in the trim sweep
    precharged = [f"outp_{name}", f"outn_{name}", f"xslicer_{name}.int_p", f"xslicer_{name}.int_n"]
    precharged += [f"xslicer_{name}.trim_{side}{weight}" for side in "pn" for weight in "01234x"]
    nodes = [f"v({node})={vdd:g}" for node in precharged]
    nodes += [f"v(xslicer_{name}.tail)={POD_MID_SHARE * vdd - 0.08:g}",
              f"v(xload_{name}.done_b)={vdd:g}"]
    nodes += [f"v(xload_{name}.{node})=0" for node in ("outp_b", "outn_b", "done", "xdone.mid")]
    # Gates and sections start at Vref, since with the probe current on the operating point
    # otherwise needs gmin stepping and once in 30 samples met a singular matrix.
    nodes += [f"v(xslicer_{name}.{node})={POD_MID_SHARE * vdd:g}"
              for node in ("gate_p", "gate_n", "front_p", "front_n", "front_c")]
    lines.append(".nodeset " + " ".join(nodes))
    return "\n".join(lines) + "\n"


def pin_text():
    """io_pin_slices on a pad held at VDDQ/2, codes from alterable sources, high, low, then terminating."""
    state, edge = driver.STATE, driver.EDGE
    din = [(0, 1), (state, 1), (state + edge, 0)]
    oe = [(0, 1), (2 * state, 1), (2 * state + edge, 0)]
    odt = [(0, 0), (2 * state, 0), (2 * state + edge, 1), (3 * state, 1), (3 * state + edge, 0)]
    codes = " ".join(f"io_{side}{k}" for side in ("pu", "pd") for k in range(zq.LEGS))
    lines = [f".include {IO_PIN_SLICES}"]
    lines += [f"vio_{side}{k} io_{side}{k} 0 0" for side in ("pu", "pd") for k in range(zq.LEGS)]
    lines += [f"vio_din io_din 0 {driver.pwl(din)}", f"vio_oe io_oe 0 {driver.pwl(oe)}",
              f"vio_odt io_odt 0 {driver.pwl(odt)}",
              f"xio io_din io_oe io_odt {codes} io_pad vdd 0 io_pin_slices",
              "vio_pad io_pad 0 {0.5*vdd}"]
    return "\n".join(lines) + "\n"


def pin_control():
    """The pin's transient and its three currents, averaged over the end of each state."""
    state, edge, sample = driver.STATE, driver.EDGE, driver.SAMPLE
    lines = [f"tran 5p {3 * state + edge:.5e} 0 50p"]
    for name, index in (("up", 1), ("down", 2), ("odt", 3)):
        lines.append(f"meas tran pin_{name} avg i(vio_pad) from={index * state - sample:.5e} "
                     f"to={index * state - edge:.5e}")
    lines += [f"meas tran pin_hold avg v(io_pad) from={state - sample:.5e} to={state - edge:.5e}"]
    lines += [f'echo "RESULT {name} $&{name}"'
              for name in ("pin_up", "pin_down", "pin_odt", "pin_hold")]
    return lines


# control parts

def set_bits(sources, variable, bits):
    """Control lines that put the code held in `variable` on the sources named by `sources`."""
    lines = []
    for bit in range(bits):
        value = f"floor({variable} / {2 ** bit}) - 2 * floor({variable} / {2 ** (bit + 1)})"
        lines += [f"let level = vdd_level * ({value})",
                  f"alter {sources.format(bit=bit)} dc = $&level"]
    return lines


def slicer_decision(name):
    last = f"length(v(outp_{name})) - 1"
    return f"let decision_{name} = (v(outp_{name})[{last}] - v(outn_{name})[{last}]) gt 0"


def slicer_step():
    decisions = [slicer_decision(name) for name in SLICERS]
    return [f"tran 20p {SLICER_STOP:.5e}"] + decisions + ["destroy all"]


def trim_search():
    """Both slicers at once with cal_en high: the trim codes where the decision at zero input flips.

    Code 0 decides high and the last code low, or the search reports equal end decisions.
    """
    lines = [f"alter vcal_{name} dc = $&vdd_level" for name in SLICERS]
    for name in SLICERS:
        lines += [f"let trim_low_{name} = 0", f"let trim_high_{name} = {TRIM_CODES - 1}"]
    for end in ("low", "high"):
        for name in SLICERS:
            lines += set_bits(f"vt{{bit}}_{name}", f"trim_{end}_{name}", TRIM_BITS)
        lines += slicer_step()
        lines += [f"let trim_{end}_decision_{name} = decision_{name}" for name in SLICERS]

    # five halvings close a 31-code span
    lines += ["let round = 0", "while round lt 5"]
    for name in SLICERS:
        lines += [f"let trim_middle_{name} = floor((trim_low_{name} + trim_high_{name}) / 2)"]
        lines += set_bits(f"vt{{bit}}_{name}", f"trim_middle_{name}", TRIM_BITS)
    lines += slicer_step()
    for name in SLICERS:
        lines += [f"if (trim_high_{name} - trim_low_{name}) gt 1",
                  f"if decision_{name} eq trim_high_decision_{name}",
                  f"let trim_high_{name} = trim_middle_{name}",
                  "else", f"let trim_low_{name} = trim_middle_{name}", "end", "end"]
    lines += ["let round = round + 1", "end"]
    lines += [f"alter vcal_{name} dc = 0" for name in SLICERS]
    for name in SLICERS:
        for item in ("low", "high", "low_decision", "high_decision"):
            lines.append(f'echo "RESULT trim_{item}_{name} $&trim_{item}_{name}"')
    return lines


def bisection(source):
    """STEPS halvings of both slicers' windows at once, on the sources `source`_rise and _fall."""
    lines = ["let step = 0", f"while step lt {STEPS}"]
    for name in SLICERS:
        lines += [f"let middle_{name} = (below_{name} + above_{name}) / 2",
                  f"alter {source}_{name} dc = $&middle_{name}"]
    lines += slicer_step()
    for name in SLICERS:
        lines += [f"if decision_{name} gt 0", f"let above_{name} = middle_{name}",
                  "else", f"let below_{name} = middle_{name}", "end"]
    return lines + ["let step = step + 1", "end"]


def calibration_search(end):
    """Both slicers at once, with cal_en high at their `end` trim codes: the gate difference at
    which the decision flips, found on the probe current."""
    lines = [f"alter vcal_{name} dc = $&vdd_level" for name in SLICERS]
    for name in SLICERS:
        lines += set_bits(f"vt{{bit}}_{name}", f"trim_{end}_{name}", TRIM_BITS)
        lines += [f"let below_{name} = -{CAL_WINDOW}", f"let above_{name} = {CAL_WINDOW}"]
    lines += bisection("iprobe")
    for name in SLICERS:
        lines += [f"let middle_{name} = (below_{name} + above_{name}) / 2",
                  f"alter iprobe_{name} dc = $&middle_{name}"]
    lines += ["op"]
    for name in SLICERS:
        lines += [f"let offset_mv = 1000 * (v(xslicer_{name}.gate_p) - v(xslicer_{name}.gate_n))",
                  f"let probe_ua = 1e6 * middle_{name}",
                  f"let span_ua = 1e6 * (above_{name} - below_{name})",
                  f'echo "RESULT calibration_{end}_{name} $&offset_mv"',
                  f'echo "RESULT probe_{end}_{name} $&probe_ua"',
                  f'echo "RESULT probe_span_{end}_{name} $&span_ua"']
    lines += ["destroy all"]
    lines += [f"alter iprobe_{name} dc = 0" for name in SLICERS]
    lines += [f"alter vcal_{name} dc = 0" for name in SLICERS]
    return lines


def residual_search(end):
    """Both slicers at once, in normal mode at their `end` trim codes: input offset by bisection."""
    lines = []
    for name in SLICERS:
        lines += set_bits(f"vt{{bit}}_{name}", f"trim_{end}_{name}", TRIM_BITS)
        lines += [f"let below_{name} = -{WINDOW}", f"let above_{name} = {WINDOW}"]
    lines += bisection("vdiff")
    for name in SLICERS:
        lines += [f"let offset_mv = 500 * (below_{name} + above_{name})",
                  f"let span_mv = 1000 * (above_{name} - below_{name})",
                  f'echo "RESULT residual_{end}_{name} $&offset_mv"',
                  f'echo "RESULT span_{end}_{name} $&span_mv"']
        lines += [f"alter vdiff_{name} dc = 0"]
    return lines


def zq_search():
    """Pull-up then pull-down, each straight and swapped, the pull-down against the chopped pull-up.

    The searches walk from code 32 as the logic does.
    """
    lines = zq.set_level("phase", "0")
    for swap in (0, 1):
        lines += zq.set_level("swap", str(swap))
        lines += zq.walk_lines(f"pu_{swap}", "pu", read_after=READ_AFTER)
        lines += [f"let pu_high_{swap} = high"]

    # the chopped pull-up, the lower code on a half, as chopped_code gives it
    lines += ["let pu_code = floor((pu_high_0 + pu_high_1) / 2)", 'echo "RESULT pu_code $&pu_code"']
    lines += zq.set_code("pu", "pu_code")
    lines += zq.set_level("phase", "1")
    for swap in (0, 1):
        lines += zq.set_level("swap", str(swap))
        lines += zq.walk_lines(f"pd_{swap}", "pd", read_after=READ_AFTER)
        lines += [f"let pd_high_{swap} = high"]
    lines += ["let pd_code = floor((pd_high_0 + pd_high_1) / 2)", 'echo "RESULT pd_code $&pd_code"',
              'echo "RESULT worst_margin $&worst_margin"']
    return lines


def continued_header(session):
    """The sample's model header without its seed, for the circuits loaded after the first."""
    lines = []
    for line in session.header.read_text().splitlines():
        if line.lower().startswith(".option"):
            line = " ".join(re.sub(r"\bseed\s*=\s*\S+", "", line, flags=re.IGNORECASE).split())
            if line.lower() == ".option":
                continue
        lines.append(line)
    path = session.dir / CONTINUED_HEADER
    path.write_text("\n".join(lines) + "\n")
    return path


def circuit_text(session, title, body):
    return (f"* {title}\n.include {continued_header(session)}\n.include {session.netlist}\n"
            f"vdd vdd 0 {{vdd}}\n{body}{driver.NO_OP_ITERATION}.end\n")


def sample_deck(session):
    vdd = session.corner.vdd
    sources = {name: zq.inverted(0) for name in zq.INPUTS}
    sources["en"] = zq.inverted(1)
    sources["clock"] = zq.one_edge()
    (session.dir / ZQ_CIRCUIT).write_text(
        circuit_text(session, "mismatch sample, zq_cal on its pin", zq.instance_text(sources)))
    (session.dir / PIN_CIRCUIT).write_text(
        circuit_text(session, "mismatch sample, io_pin_slices at the ZQ codes", pin_text()))

    # Vectors made before the first analysis live in the constant plot, which outlasts every
    # transient's `destroy all` and every circuit change.
    declared = [f"let {name} = 0" for name in ("level", "round", "step", "offset_mv", "span_mv")]
    for name in SLICERS:
        declared += [f"let {item}_{name} = 0" for item in
                     ("decision", "trim_low", "trim_high", "trim_middle", "trim_low_decision",
                      "trim_high_decision", "below", "above", "middle")]
    declared += [f"let {name} = 0" for name in ("pu_high_0", "pu_high_1", "pd_high_0", "pd_high_1",
                                                "pu_code", "pd_code")]
    lines = [session.deck_prelude("one mismatch sample, the slicers"),
             SLICER_CELLS, "vdd vdd 0 {vdd}",
             f"vslicer_clock slicer_clock_source 0 pwl(0 0 {SLICER_CLOCK_AT:.4e} 0 "
             f"{SLICER_CLOCK_AT + 40e-12:.4e} {{vdd}})"]
    lines += [slicer_text(name, vdd) for name in SLICERS]
    lines += [".control",
              f"let vdd_level = {vdd}", f"let half_level = {vdd / 2}", f"let worst_margin = {vdd}",
              "let slowest = 0"] + zq.DECLARED + declared
    lines += trim_search() + calibration_search("low") + calibration_search("high")
    lines += residual_search("low") + residual_search("high")
    lines += [f"source {ZQ_CIRCUIT}"] + zq_search()
    lines += [f"source {PIN_CIRCUIT}"]
    for side in ("pu", "pd"):
        lines += set_bits(f"vio_{side}{{bit}}", f"{side}_code", zq.LEGS)
    lines += pin_control() + [".endc", ".end"]
    return "\n".join(lines) + "\n"


# results

def kept_code(low_mv, high_mv):
    """The code the logic keeps from its calibration-mode offsets at the low and high code of the
    flip ('low' or 'high').

    The logic keeps the code whose share of ones lies nearer one half. With the slicer's noise
    about either code, the expected shares are Phi(-low/sigma) and Phi(-high/sigma), and the
    first lies nearer one half exactly when the low code's offset is the smaller in magnitude,
    whatever sigma is. An exact tie keeps the high code, as the logic does.
    """
    low_mv = finite_scalar("low calibration offset", low_mv)
    high_mv = finite_scalar("high calibration offset", high_mv)
    return "low" if abs(low_mv) < abs(high_mv) else "high"


def nearer_zero(low_mv, high_mv):
    """The residual of the trim code nearer zero, and which code it was ('low' or 'high')."""
    low_mv = finite_scalar("low residual", low_mv)
    high_mv = finite_scalar("high residual", high_mv)
    return (low_mv, "low") if abs(low_mv) <= abs(high_mv) else (high_mv, "high")


def bisection_offset(offset_mv, span_mv, window_mv=1e3 * WINDOW, steps=STEPS):
    """Check one bisection's result: its final span must be the window halved `steps` times and
    the offset must lie inside the window, not pinned at an edge."""
    offset_mv = finite_scalar("offset", offset_mv)
    span_mv = finite_scalar("span", span_mv)
    expected = 2 * window_mv / 2 ** steps
    if abs(span_mv - expected) > 1e-6 * window_mv:
        raise ValueError(f"the bisection ended on a span of {span_mv:.6g} mV, "
                         f"not {expected:.6g} mV")
    if abs(offset_mv) > window_mv - span_mv:
        raise ValueError(f"offset {offset_mv:.3f} mV is pinned at the window edge "
                         f"of {window_mv:g} mV")
    return offset_mv


def slicer_figures(results):
    figures = {}
    for name in SLICERS:
        codes = [results[f"trim_{end}_{name}"] for end in ("low", "high")]
        decisions = [results[f"trim_{end}_decision_{name}"] for end in ("low", "high")]
        high = trim_flip(*codes, *decisions)
        residuals = {end: bisection_offset(results[f"residual_{end}_{name}"],
                                           results[f"span_{end}_{name}"])
                     for end in ("low", "high")}
        for end in ("low", "high"):
            bisection_offset(results[f"probe_{end}_{name}"], results[f"probe_span_{end}_{name}"],
                             window_mv=1e6 * CAL_WINDOW)
        calibration = {end: finite_scalar("calibration offset", results[f"calibration_{end}_{name}"])
                       for end in ("low", "high")}
        kept = kept_code(calibration["low"], calibration["high"])

        # The kept code's residual is the figure. Beside it stand the upper code, where the
        # logic used to end, and the code nearer zero in reading, the best a rule can do.
        nearer, _ = nearer_zero(residuals["low"], residuals["high"])
        figures[f"offset_{name}_mv"] = residuals[kept]
        figures[f"offset_{name}_upper_mv"] = residuals["high"]
        figures[f"offset_{name}_nearer_mv"] = nearer
        figures[f"calibration_{name}_shift_mv"] = max(
            (calibration[end] - residuals[end] for end in ("low", "high")), key=abs)
        figures[f"trim_{name}"] = high - (kept == "low")
    for worst, each in (("offset_mv", "offset_{}_mv"), ("offset_upper_mv", "offset_{}_upper_mv"),
                        ("offset_nearer_mv", "offset_{}_nearer_mv")):
        figures[worst] = max(abs(figures[each.format(name)]) for name in SLICERS)
    figures["calibration_shift_mv"] = max((figures[f"calibration_{name}_shift_mv"] for name in SLICERS), key=abs)
    return figures


def trim_flip(low, high, low_decision, high_decision):
    """The upper trim code of the flip; the decision at zero input falls from 1 to 0 with code."""
    for label, value in (("low", low), ("high", high)):
        value = finite_scalar(f"{label} trim code", value)
        if value != round(value) or not 0 <= value < TRIM_CODES:
            raise ValueError(f"{label} trim code {value!r} is not a code")
    low, high = int(low), int(high)
    if [low_decision, high_decision] != [1, 0]:
        raise ValueError(f"the trim search ended on decisions {low_decision:g}, "
                         f"{high_decision:g}, not 1, 0")
    if high != low + 1:
        raise ValueError(f"the trim search ended on codes {low} and {high}, which are not adjacent")
    return high


def zq_figures(results, supply):
    if results["worst_margin"] < 0.3 * supply:
        raise ValueError(f"cmp came within {1e3 * results['worst_margin']:.0f} mV of VDDQ/2")
    trips = {}
    for side, rising in (("pu", True), ("pd", False)):
        for swap in (0, 1):
            trips[f"{side}_{swap}"] = zq.search_result(
                *(results[f"{side}_{swap}_{item}"] for item in SEARCH_ITEMS), rising)
    figures = {"zq_pu_code": zq.chopped_code(trips["pu_0"], trips["pu_1"]),
               "zq_pd_code": zq.chopped_code(trips["pd_0"], trips["pd_1"])}
    for name, value in (("pu", results["pu_code"]), ("pd", results["pd_code"])):
        if value != figures[f"zq_{name}_code"]:
            raise ValueError(f"the deck's {name} code {value:g} differs from the chopped code "
                             f"{figures[f'zq_{name}_code']}")
    figures.update({f"zq_{key}_trip_code": value for key, value in trips.items()})
    figures["zq_decisions"] = int(sum(results[f"{side}_{swap}_decisions"]
                                      for side in ("pu", "pd") for swap in (0, 1)))
    return figures


def pin_figures(results):
    rail, pin = results["pin_rail"], results["pin_hold"]
    return {
        "drv_pu_ohm": pull_up_ohm(rail, pin, results["pin_up"]),
        "drv_pd_ohm": pull_down_ohm(pin, -results["pin_down"]),
        "odt_ohm": pull_up_ohm(rail, pin, results["pin_odt"]),
    }


def expected_names():
    names = []
    for name in SLICERS:
        names += [f"trim_{item}_{name}" for item in SEARCH_ITEMS]
        names += [f"{kind}_{end}_{name}" for kind in ("residual", "span", "calibration", "probe", "probe_span")
                  for end in ("low", "high")]
    for side in ("pu", "pd"):
        names += [f"{side}_{swap}_{item}" for swap in (0, 1)
                  for item in SEARCH_ITEMS + ("decisions",)]
    names += ["pu_code", "pd_code", "worst_margin", "pin_up", "pin_down", "pin_odt", "pin_hold"]
    return names


def check_mismatch(header):
    """A sample without the kit's mismatch sections would measure nothing but the corner."""
    text = header.read_text()
    missing = [section for section in MISMATCH_SECTIONS if section not in text]
    if missing:
        raise SimulationError(f"mismatch: the model header {header} loads no {', '.join(missing)}")


def run(session):
    check_mismatch(session.header)
    results = session.run("mismatch_sample", sample_deck(session), expected_names())
    results["pin_rail"] = session.corner.vdd
    try:
        figures = slicer_figures(results)
        figures.update(zq_figures(results, session.corner.vdd))
        figures.update(pin_figures(results))
    except ValueError as error:
        raise SimulationError(f"mismatch: {error}") from error
    return figures


# development runs outside signoff draw their own sample

def development_header(session, seed):
    lines = [f"* tt with mismatch, seed {seed}",
             f".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch",
             f".lib {MODELS}/cornerMOShv.lib mos_tt_mismatch",
             f".lib {MODELS}/cornerRES.lib res_typ_mismatch",
             f".lib {MODELS}/cornerCAP.lib cap_typ_mismatch",
             f".lib {MODELS}/cornerHBT.lib hbt_typ_mismatch",
             f".lib {MODELS}/cornerDIO.lib dio_tt",
             f".include {MODELS}/sg13g2_bondpad.lib",
             f".option seed={seed}",
             f".temp {session.corner.temp:g}",
             f".param vdd={session.corner.vdd:g}"]
    session.header.write_text("\n".join(lines) + "\n")


def main(argv=None):
    from kabdq.bench import run_short

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=None, help="run folder for development runs")
    parser.add_argument("--seed", type=int, default=None, help="sample seed for development runs")
    args = parser.parse_args(argv)

    session = Session.from_environment(args.dir, "tt")
    if args.seed is not None:
        development_header(session, args.seed)
    return run_short("mismatch", session, run)


if __name__ == "__main__":
    sys.exit(main())
