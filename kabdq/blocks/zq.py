"""ZQ calibration bench: comparator trip codes of zq_cal, and the pin at given codes."""

from kabdq.blocks import driver
from kabdq.measure import bit_array, finite_scalar
from kabdq.measure.resistance import pull_down_ohm, pull_up_ohm
from kabdq.spice import ROOT, SimulationError

CODES = 64
LEGS = 6
ZQ_PIN = ROOT / "benches" / "parts" / "zq_pin.sp"

WORD = 6.25e-9
EDGE = 50e-12

# Every search decision is a transient of its own from the operating point, with one clock edge.
CLOCK_EDGE_AT = 0.3e-9

BENCH_CELLS = """\
* logic-side buffers, never part of the IP
.subckt zq_bench_inv a y vdd vss wp=1u wn=0.5u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends zq_bench_inv
"""

INPUTS = [f"pu{k}" for k in range(LEGS)] + [f"pd{k}" for k in range(LEGS)] + ["phase", "swap", "en"]


def instance_text(sources, prefix="zq"):
    """zq_cal on its board resistor, every control input behind a logic-side inverter.

    `sources` maps each input and `clock` to a source value; the inputs' sources give inverted
    levels. The earlier of the two StrongARM outputs is copied to `<prefix>_split`, which falls at
    the decision.
    """
    lines = [f".include {ZQ_PIN}", BENCH_CELLS]
    for name in INPUTS:
        lines += [f"v{prefix}_{name} {prefix}_{name}_b 0 {sources[name]}",
                  f"x{prefix}_{name}_inv {prefix}_{name}_b {prefix}_{name} vdd 0 zq_bench_inv"]
    lines += [f"v{prefix}_clock {prefix}_clock_source 0 {sources['clock']}",
              f"x{prefix}_clock1 {prefix}_clock_source {prefix}_clock_mid vdd 0 zq_bench_inv",
              f"x{prefix}_clock2 {prefix}_clock_mid {prefix}_clk vdd 0 zq_bench_inv wp=2u wn=1u",
              f"x{prefix} {prefix}_pin "
              + " ".join(f"{prefix}_{name}" for name in INPUTS[:2 * LEGS])
              + f" {prefix}_phase {prefix}_swap {prefix}_clk {prefix}_en {prefix}_cmp vdd 0 zq_cal",
              f"x{prefix}_board {prefix}_pin 0 zq_pin",
              "* logic input on cmp",
              f"x{prefix}_load {prefix}_cmp {prefix}_cmp_b vdd 0 zq_bench_inv",
              f"b{prefix}_split {prefix}_split 0 v=min(v(x{prefix}.outp), v(x{prefix}.outn))"]
    return "\n".join(lines) + "\n"


def level_pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {{{level}*vdd}}" for time, level in points) + ")"


def one_edge():
    """The clock of a search decision, low at the operating point and rising at CLOCK_EDGE_AT."""
    return level_pwl([(0, 0), (CLOCK_EDGE_AT - EDGE / 2, 0), (CLOCK_EDGE_AT + EDGE / 2, 1)])


def inverted(level):
    """Source value for an input that should sit at `level` (0 or 1) behind its inverter."""
    return "{vdd}" if level == 0 else "0"


def set_code(side, variable, prefix="zq"):
    """Control lines that put the code held in `variable` on the pu or pd inputs."""
    lines = []
    for k in range(LEGS):
        inverse = f"1 - floor({variable} / {2 ** k}) + 2 * floor({variable} / {2 ** (k + 1)})"
        lines += [f"let level_b = vdd_level * ({inverse})",
                  f"alter v{prefix}_{side}{k} dc = $&level_b"]
    return lines


def set_level(name, variable, prefix="zq"):
    return [f"let level_b = vdd_level * (1 - {variable})", f"alter v{prefix}_{name} dc = $&level_b"]


def decide(side, code, prefix="zq", read_after=WORD):
    """Control lines for one decision at the code held in `code`, leaving `decision` (0 or 1).

    cmp is read `read_after` the clock edge, by default one word clock, where the logic samples
    it. `worst_margin` keeps the smallest distance of cmp from VDDQ/2 and `slowest` the latest
    StrongARM decision.
    """
    return [f"let code_now = {code}"] + set_code(side, "code_now", prefix) + [
        f"tran 20p {CLOCK_EDGE_AT + read_after:.6e} 0 250p",
        f"let cmp_level = v({prefix}_cmp)[length(v({prefix}_cmp)) - 1]",
        "let decision = cmp_level gt half_level",
        "let margin = abs(cmp_level - half_level)",
        "if margin lt worst_margin", "let worst_margin = margin", "end",
        f"meas tran split when v({prefix}_split) = $&half_level fall = 1",
        f"let took = split - {CLOCK_EDGE_AT:.6e}",
        "if took gt slowest", "let slowest = took", "end",
        "destroy all"]


def search_lines(name, side, prefix="zq", read_after=WORD):
    """Control lines of one search between codes 0 and 63 that ends on two adjacent codes.

    It echoes `<name>_low`, `<name>_high` and the decisions at both. The codes at both ends are
    decided first, so a node that never crosses (an open pin) shows as equal end decisions.
    """
    lines = ["let low = 0", f"let high = {CODES - 1}"]
    lines += decide(side, "low", prefix, read_after) + ["let low_decision = decision"]
    lines += decide(side, "high", prefix, read_after) + ["let high_decision = decision",
                                              "if low_decision ne high_decision",
                                              "while high - low gt 1",
                                              "let middle = floor((low + high) / 2)"]
    lines += decide(side, "middle", prefix, read_after)
    lines += ["if decision eq high_decision", "let high = middle", "else", "let low = middle",
              "end", "end", "end",
              f'echo "RESULT {name}_low $&low"', f'echo "RESULT {name}_high $&high"',
              f'echo "RESULT {name}_low_decision $&low_decision"',
              f'echo "RESULT {name}_high_decision $&high_decision"']
    return lines


def walk_lines(name, side, prefix="zq", read_after=WORD, start=32, limit=80):
    """Control lines of the logic's search: one code a decision from `start`, up while the node
    is on the weak side, down otherwise, until two adjacent codes decide differently.

    It echoes what search_lines does and `<name>_decisions`. A walk that meets no flip within
    `limit` decisions ends with equal decisions on one code.
    """
    weaker = "gt" if side == "pu" else "lt"
    lines = [f"let code_walk = {start}"] + decide(side, "code_walk", prefix, read_after)
    lines += ["let previous = decision", "let previous_code = code_walk", "let found = 0",
              "let count = 1",
              f"while (found eq 0) and (count lt {limit})",
              # a pull-up above VDDQ/2 is too strong; a pull-down above it is too weak
              f"if decision {weaker} 0",
              "if code_walk gt 1", "let code_walk = code_walk - 1", "end",
              "else",
              f"if code_walk lt {CODES - 1}", "let code_walk = code_walk + 1", "end",
              "end"]
    lines += decide(side, "code_walk", prefix, read_after)
    lines += ["let count = count + 1",
              "if (decision ne previous) and (abs(code_walk - previous_code) eq 1)",
              "let found = 1",
              "else", "let previous = decision", "let previous_code = code_walk", "end",
              "end",
              "let low = code_walk", "let high = code_walk",
              "let low_decision = decision", "let high_decision = decision",
              "if found gt 0",
              "if code_walk lt previous_code",
              "let high = previous_code", "let high_decision = previous",
              "else",
              "let low = previous_code", "let low_decision = previous",
              "end", "end",
              f'echo "RESULT {name}_low $&low"', f'echo "RESULT {name}_high $&high"',
              f'echo "RESULT {name}_low_decision $&low_decision"',
              f'echo "RESULT {name}_high_decision $&high_decision"',
              f'echo "RESULT {name}_decisions $&count"']
    return lines


# Every vector the searches set is made before the first transient, because `destroy all` after
# each decision removes the vectors that the transient's plot holds.
DECLARED = [f"let {name} = 0" for name in (
    "code_now", "level_b", "cmp_level", "decision", "margin", "took", "low", "high", "middle",
    "low_decision", "high_decision", "code_walk", "previous", "previous_code", "found", "count")]


def search_deck(session, phase, pu_code=0):
    """Straight and swapped searches at one phase; in phase 1 the pull-up inputs hold pu_code."""
    side = "pu" if phase == 0 else "pd"
    sources = {name: inverted(0) for name in INPUTS}
    sources["en"] = inverted(1)
    sources["phase"] = inverted(phase)
    for k in range(LEGS):
        if phase == 1:
            sources[f"pu{k}"] = inverted((pu_code >> k) & 1)
    sources["clock"] = one_edge()
    vdd = session.corner.vdd
    lines = [session.deck_prelude(f"zq_cal searches, phase {phase}"),
             "vdd vdd 0 {vdd}", instance_text(sources), ".save v(zq_cmp) v(zq_split)", ".control",
             f"let vdd_level = {vdd}", f"let half_level = {vdd / 2}",
             f"let worst_margin = {vdd}", "let slowest = 0"] + DECLARED
    for swap in (0, 1):
        lines += set_level("swap", str(swap))
        lines += search_lines(f"{side}_{swap}", side)
    lines += ['let slowest_ps = slowest * 1e12',
              'echo "RESULT worst_margin $&worst_margin"',
              'echo "RESULT slowest_ps $&slowest_ps"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


# trip codes

def chopped_code(straight, swapped):
    """Mean of the straight and swapped trip codes, the lower code on a half."""
    for name, value in (("straight", straight), ("swapped", swapped)):
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < CODES:
            raise ValueError(f"{name} trip code {value!r} is not a code")
    return (straight + swapped) // 2


def search_result(low, high, low_decision, high_decision, rising):
    """Return the code past the trip from a search's two final codes and their decisions.

    The codes must be adjacent and their decisions must differ, 0 then 1 when `rising`, 1 then 0
    otherwise. Equal decisions mean the node never crossed VDDQ/2 (an open pin, for example).
    """
    low = _code("low", low)
    high = _code("high", high)
    decisions = bit_array("decisions", [low_decision, high_decision])
    if decisions[0] == decisions[1]:
        raise ValueError(f"no trip between codes {low} and {high}, both decide {int(decisions[0])}")
    if high != low + 1:
        raise ValueError(f"the search ended on codes {low} and {high}, which are not adjacent")
    if bool(decisions[1]) != bool(rising):
        raise ValueError(f"the decisions flip the wrong way between codes {low} and {high}")
    return high


def _code(name, value):
    value = finite_scalar(name, value)
    if value != round(value) or not 0 <= value < CODES:
        raise ValueError(f"{name} code {value!r} is not a code")
    return int(value)


def phase_trips(session, phase, pu_code=0):
    side = "pu" if phase == 0 else "pd"
    expect = [f"{side}_{swap}_{item}" for swap in (0, 1)
              for item in ("low", "high", "low_decision", "high_decision")]
    expect += ["worst_margin", "slowest_ps"]
    results = session.run(f"zq_phase{phase}", search_deck(session, phase, pu_code), expect)

    # A level near mid-supply is no decision.
    if results["worst_margin"] < 0.3 * session.corner.vdd:
        raise ValueError(f"cmp came within {1e3 * results['worst_margin']:.0f} mV of VDDQ/2")

    # pull-up: the node rises above VDDQ/2 with code; pull-down: it falls below
    rising = phase == 0
    trips = [search_result(*(results[f"{side}_{swap}_{item}"]
                             for item in ("low", "high", "low_decision", "high_decision")), rising)
             for swap in (0, 1)]
    return {
        f"zq_{side}_trip_code": trips[0],
        f"zq_{side}_trip_code_swapped": trips[1],
        f"zq_{side}_code": chopped_code(*trips),
        f"zq_{side}_decision_ps": results["slowest_ps"],
    }


# full-scale code steps one word clock ahead of the clock edge

def settle_deck(session, upper):
    """Code 0 to `upper` + 1, then 63 to `upper` - 2, on the pin, each a word clock before its edge.

    Each end code lies one code beyond the flip, because the codes next to it are decided by a
    millivolt or less and the reference keeps some kickback of the decision before.
    """
    steps = [(0.0, 0), (1e-9, min(upper + 1, CODES - 1)), (1e-9 + 1.75 * WORD, CODES - 1),
             (1e-9 + 3 * WORD, max(upper - 2, 0))]
    edges = [1e-9 + WORD, 1e-9 + 4 * WORD]
    sources = {name: inverted(0) for name in INPUTS}
    sources["en"] = inverted(1)
    for k in range(LEGS):
        points = [(0.0, 1 - ((steps[0][1] >> k) & 1))]
        for (_, before), (moment, after) in zip(steps, steps[1:]):
            points += [(moment, 1 - ((before >> k) & 1)), (moment + EDGE, 1 - ((after >> k) & 1))]
        sources[f"pu{k}"] = level_pwl(points)
    clock = [(0.0, 0)]
    for edge in edges:
        clock += [(edge - EDGE / 2, 0), (edge + EDGE / 2, 1),
                  (edge + WORD / 2, 1), (edge + WORD / 2 + EDGE, 0)]
    sources["clock"] = level_pwl(clock)
    lines = [session.deck_prelude("zq_cal decisions after full-scale code steps"),
             "vdd vdd 0 {vdd}", instance_text(sources), ".save v(zq_cmp)", ".control",
             f"tran 20p {edges[-1] + WORD / 2:.6e} 0 250p"]
    for index, edge in enumerate(edges):
        lines += [f"meas tran settled_{index} find v(zq_cmp) at={edge + WORD / 2 - EDGE:.6e}",
                  f'echo "RESULT settled_{index} $&settled_{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_errors(session, upper):
    """Wrong decisions after the steps of settle_deck: the step up must decide 1, the other 0."""
    results = session.run("zq_settle", settle_deck(session, upper), ["settled_0", "settled_1"])
    supply = session.corner.vdd
    decisions = []
    for index in range(2):
        level = results[f"settled_{index}"]
        if abs(level - supply / 2) < 0.3 * supply:
            raise ValueError(f"cmp sits at {level:.3f} V after step {index}")
        decisions.append(int(level > supply / 2))
    return int(decisions[0] != 1) + int(decisions[1] != 0)


def trip_figures(session):
    figures = phase_trips(session, 0)
    figures["zq_settle_errors"] = settle_errors(session, figures["zq_pu_trip_code"])
    figures.update(phase_trips(session, 1, figures["zq_pu_code"]))
    if max(figures["zq_pu_decision_ps"], figures["zq_pd_decision_ps"]) >= 1e12 * WORD:
        raise SimulationError("zq_cal: a decision took longer than one word clock")
    return figures


def pin_ohms(session, pu_code, pd_code, name="zq_io_pin"):
    """Seven-slice drive and six-slice termination at VDDQ/2, transistor io_pin at the codes."""
    expect = ["pin_up", "pin_down", "pin_odt", "pin_rail", "pin_hold"]
    result = session.run(name, driver.pin_deck(session, pu_code, pd_code), expect)
    rail, pin = result["pin_rail"], result["pin_hold"]
    try:
        return {
            "drv_pu_ohm": pull_up_ohm(rail, pin, result["pin_up"]),
            "drv_pd_ohm": pull_down_ohm(pin, -result["pin_down"]),
            "odt_ohm": pull_up_ohm(rail, pin, result["pin_odt"]),
        }
    except ValueError as error:
        raise SimulationError(f"zq io_pin: {error}") from error


def run(session):
    try:
        figures = trip_figures(session)
        found = pin_ohms(session, figures["zq_pu_code"], figures["zq_pd_code"])
        figures.update({f"zq_{name}": value for name, value in found.items()})
        return figures
    except ValueError as error:
        raise SimulationError(f"zq: {error}") from error
