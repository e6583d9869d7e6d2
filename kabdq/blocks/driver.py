"""Driver, pad and Vref ladder bench for predrv, drv_slice, pad, vref_ladder and the io_pin level."""

import numpy

from kabdq.codes import read_back
from kabdq.interface import UI
from kabdq.measure.levels import settled_levels, settling_time
from kabdq.measure.resistance import pull_down_ohm, pull_up_ohm
from kabdq.measure.sampler import crossings
from kabdq.measure.tables import largest_step, lsb_percent, mean_step, nearest_code, reversals
from kabdq.measure.timing import delays_to_next, duty_cycle_distortion, first_after
from kabdq.sources import code_bits
from kabdq.spice import ROOT, SimulationError, read_columns

CODES = 64
LEGS = 6
# code 0 turns every leg off, so the tables start at code 1
FIRST_CODE = 1
SLICE_OHM = 240.0
DRIVE_SLICES = 7
EDGE = 50e-12
IO_PIN = ROOT / "circuits" / "levels" / "io_pin.sp"

# pin fixture, one state every 2 ns, then a 100 mV ramp for the capacitance
STATE = 2e-9
SAMPLE = 0.5e-9
RAMP_START = 7e-9
RAMP = 1e-9
RAMP_MV = 100

# pad edges, 1010 from the operating point, with one more 0 for the path delay
PATTERN = [0, 1, 0, 1, 0, 0]
LINE_DELAY = 300e-12

# a gate within this far of its off rail counts as off
GATE_MARGIN = 0.3

# Vref code steps, end to end both ways
VREF_STEPS = [(0, 63), (63, 0)]
# the slowest step settles in about 51 ns (ss)
VREF_HOLD = 80e-9
VREF_START = 2e-9

# The first Newton pass of a whole pin from zero meets a singular matrix on an undriven gate bus
# and can end in source stepping at ss, so the operating point goes straight to gmin stepping.
NO_OP_ITERATION = ".option noopiter\n"

BENCH_CELLS = """\
* bench buffers, never part of the IP
.subckt bench_inv a y vdd vss wp=1u wn=0.5u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends bench_inv
.subckt bench_buf a y vdd vss
x1 a m vdd vss bench_inv wp=1u wn=0.5u
x2 m y vdd vss bench_inv wp=4u wn=2u
.ends bench_buf
"""


def code_nets(code, one="vddq", zero="0"):
    return " ".join(one if bit else zero for bit in code_bits(code, LEGS))


def pwl(points):
    """PWL text from (time, fraction of vdd) pairs, or (time, expression) pairs."""
    def value(level):
        return f"{{{level}}}" if isinstance(level, str) else f"{{{level:g}*vdd}}"
    return "pwl(" + " ".join(f"{time:.5e} {value(level)}" for time, level in points) + ")"


# slice resistance over every code, gates tied to the rails

def slice_sweep_deck(session):
    lines = [session.deck_prelude("drv_slice resistance over codes"),
             "vddq vddq 0 {vdd}\nvhold hold 0 {vdd/2}\n"]
    for code in range(1, CODES):
        lines.append(f"vup{code} pin_up{code} hold 0\n"
                     f"xup{code} pin_up{code} {code_nets(code, one='0', zero='vddq')} 0 0 0 0 0 0 "
                     "vddq 0 drv_slice\n"
                     f"vdown{code} pin_down{code} hold 0\n"
                     f"xdown{code} pin_down{code} vddq vddq vddq vddq vddq vddq {code_nets(code)} "
                     "vddq 0 drv_slice\n")
    lines.append(".control\nop\n"
                 'echo "RESULT sweep_rail $&v(vddq)"\necho "RESULT sweep_pin $&v(hold)"\n')
    for code in range(1, CODES):
        lines.append(f'echo "RESULT sweep_up{code} $&i(vup{code})"\n'
                     f'echo "RESULT sweep_down{code} $&i(vdown{code})"\n')
    lines.append(".endc\n.end\n")
    return "".join(lines)


def slice_sweep(session):
    expect = ["sweep_rail", "sweep_pin"] + [f"sweep_{side}{code}" for code in range(1, CODES)
                                            for side in ("up", "down")]
    result = session.run("drv_slice_sweep", slice_sweep_deck(session), expect)
    rail, pin = result["sweep_rail"], result["sweep_pin"]
    # sense sources run from the pin into the fixture, and code 0 leaves every leg off
    pull_up = [pull_up_ohm(rail, pin, result[f"sweep_up{code}"]) for code in range(FIRST_CODE, CODES)]
    pull_down = [pull_down_ohm(pin, -result[f"sweep_down{code}"]) for code in range(FIRST_CODE, CODES)]
    return numpy.array(pull_up), numpy.array(pull_down)


# whole pin with the pad held, at the rule codes

def pin_deck(session, pu_code, pd_code):
    low, high = f"vdd/2-{RAMP_MV / 2000:g}", f"vdd/2+{RAMP_MV / 2000:g}"
    hold = [(0, 0.5), (RAMP_START - 0.5 * RAMP, 0.5), (RAMP_START - 0.25 * RAMP, low),
            (RAMP_START, low), (RAMP_START + RAMP, high)]
    din = [(0, 1), (STATE, 1), (STATE + EDGE, 0)]
    oe = [(0, 1), (2 * STATE, 1), (2 * STATE + EDGE, 0)]
    odt = [(0, 0), (2 * STATE, 0), (2 * STATE + EDGE, 1), (3 * STATE, 1), (3 * STATE + EDGE, 0)]
    window = [RAMP_START + 0.3 * RAMP, RAMP_START + 0.7 * RAMP]
    slope = RAMP_MV * 1e-3 / RAMP
    lines = [session.deck_prelude("io_pin resistance and capacitance"),
             f".include {IO_PIN}\n",
             "vddq vddq 0 {vdd}\n",
             "* high, low, termination, off, then a ramp on the held pad\n",
             f"vdin din 0 {pwl(din)}\nvoe oe 0 {pwl(oe)}\nvodt odt_en 0 {pwl(odt)}\n",
             f"xpin din oe odt_en {code_nets(pu_code)} {code_nets(pd_code)} pin vddq 0 io_pin\n",
             f"vpin pin 0 {pwl(hold)}\n",
             "* pad cell alone on the same ramp\n",
             f"xpad pad_only vddq 0 pad\nvpad pad_only 0 {pwl(hold)}\n",
             NO_OP_ITERATION,
             ".save i(vpin) i(vpad) i(vdin) v(vddq) v(pin)\n",
             ".control\n",
             f"tran 5p {RAMP_START + RAMP:.5e} 0 50p\n"]
    for name, state in (("up", 1), ("down", 2), ("odt", 3)):
        lines.append(f"meas tran pin_{name} avg i(vpin) from={state * STATE - SAMPLE:.5e} "
                     f"to={state * STATE - EDGE:.5e}\n")
    lines += [f"meas tran pin_rail avg v(vddq) from=0 to={STATE:.5e}\n",
              f"meas tran pin_hold avg v(pin) from={STATE - SAMPLE:.5e} to={STATE - EDGE:.5e}\n",
              f"meas tran ramp_pin avg i(vpin) from={window[0]:.5e} to={window[1]:.5e}\n",
              f"meas tran ramp_pad avg i(vpad) from={window[0]:.5e} to={window[1]:.5e}\n",
              f"meas tran din_charge integ i(vdin) from={STATE - EDGE:.5e} to={STATE + 10 * EDGE:.5e}\n"]
    for name in ("pin_up", "pin_down", "pin_odt", "pin_rail", "pin_hold", "ramp_pin", "ramp_pad",
                 "din_charge"):
        lines.append(f'echo "RESULT {name} $&{name}"\n')
    lines.append(f'echo "RESULT ramp_slope {slope:.6e}"\n.endc\n.end\n')
    return "".join(lines)


def pin_figures(session, pu_code, pd_code):
    expect = ["pin_up", "pin_down", "pin_odt", "pin_rail", "pin_hold", "ramp_pin", "ramp_pad",
              "din_charge", "ramp_slope"]
    result = session.run("io_pin_fixture", pin_deck(session, pu_code, pd_code), expect)
    rail, pin, slope = result["pin_rail"], result["pin_hold"], result["ramp_slope"]
    # i(v) is the current from the pin into the fixture, and the ramp charges the pin from it
    return {
        "drv_pu_ohm_rule": pull_up_ohm(rail, pin, result["pin_up"]),
        "drv_pd_ohm_rule": pull_down_ohm(pin, -result["pin_down"]),
        "odt_ohm_rule": pull_up_ohm(rail, pin, result["pin_odt"]),
        "pad_cap_ff": -1e15 * result["ramp_pad"] / slope,
        "drv_pin_cap_ff": -1e15 * result["ramp_pin"] / slope,
        # charge a falling din returns to its source, over the full swing
        "drv_din_cap_ff": 1e15 * result["din_charge"] / rail,
    }


# pad edges into a 50 ohm line

def edge_deck(session, pu_code, pd_code):
    points = [(0.0, PATTERN[0])]
    for index in range(1, len(PATTERN)):
        if PATTERN[index] != PATTERN[index - 1]:
            start = index * UI
            points += [(start, PATTERN[index - 1]), (start + EDGE, PATTERN[index])]
    stop = (len(PATTERN) + 0.1) * UI
    gates = " ".join(f"v(xpin.pg1_{k}) v(xpin.ng1_{k})" for k in range(LEGS))
    return "".join([
        session.deck_prelude("io_pin edges into a 50 ohm line"),
        f".include {IO_PIN}\n",
        BENCH_CELLS,
        "vdd vdd 0 {vdd}\nvddq vddq 0 {vdd}\nvoe oe 0 {vdd}\n",
        f"vdata data 0 {pwl(points)}\n",
        "xdata data din vdd 0 bench_buf\n",
        f"xpin din oe 0 {code_nets(pu_code)} {code_nets(pd_code)} pad vddq 0 io_pin\n",
        "* matched line to a POD termination\n",
        f"tline pad 0 far 0 z0=50 td={LINE_DELAY:.3e}\n",
        "rfar far vddq 50\n",
        NO_OP_ITERATION,
        f".save v(din) v(pad) v(vddq) {gates}\n",
        ".control\nset wr_singlescale\nset wr_vecnames\n",
        # Edge widths need a grid of a few picoseconds.
        f"tran 2p {stop:.5e} 0 10p\n",
        f"wrdata drv_edges.txt v(din) v(pad) v(vddq) {gates}\n",
        'echo "RESULT edges_done 1"\n',
        ".endc\n.end\n"])


def edge_figures(session, pu_code, pd_code):
    session.run("drv_edges", edge_deck(session, pu_code, pd_code), ["edges_done"])
    up_names = [f"v(xpin.pg1_{k})" for k in range(LEGS) if (pu_code >> k) & 1]
    down_names = [f"v(xpin.ng1_{k})" for k in range(LEGS) if (pd_code >> k) & 1]
    columns = read_columns(session.dir / "drv_edges.txt",
                           ["time", "v(din)", "v(pad)", "v(vddq)"] + up_names + down_names)
    time, din, pad = columns["time"], columns["v(din)"], columns["v(pad)"]
    rail = float(numpy.median(columns["v(vddq)"]))
    settled = UI / 2

    # levels over the settled part, where edges take a small share of the time
    high, low = settled_levels(time, pad, settled)
    if not high - low > 0.2 * rail:
        raise SimulationError(f"driver: pad swing {high - low:.3f} V is too small to measure")
    middle = (high + low) / 2
    rising = crossings(time, pad, middle, "rise")
    falling = crossings(time, pad, middle, "fall")
    rising, falling = rising[rising > settled], falling[falling > settled]
    edges = numpy.sort(numpy.concatenate([rising, falling]))
    expected = sum(1 for index in range(1, len(PATTERN)) if PATTERN[index] != PATTERN[index - 1])
    if edges.size != expected:
        raise SimulationError(f"driver: {edges.size} pad edges where the pattern has {expected}")
    dcd = duty_cycle_distortion(edges, UI)

    # 20 to 80 percent of the swing
    lower, upper = low + 0.2 * (high - low), low + 0.8 * (high - low)
    rise = [first_after(crossings(time, pad, upper, "rise"), edge)
            - first_after(crossings(time, pad, lower, "rise"), edge - UI / 2) for edge in rising]
    fall = [first_after(crossings(time, pad, lower, "fall"), edge)
            - first_after(crossings(time, pad, upper, "fall"), edge - UI / 2) for edge in falling]

    # din to pad, and the input's own distortion
    din_rising = crossings(time, din, rail / 2, "rise")
    din_falling = crossings(time, din, rail / 2, "fall")
    din_dcd = duty_cycle_distortion(crossings(time, din, rail / 2, "both"), UI)
    delays = numpy.concatenate([delays_to_next(din_rising, rising), delays_to_next(din_falling, falling)])

    # dead time in slice 1, from the outgoing set's last gate off to the incoming set's first gate on
    up_gate = numpy.min([columns[name] for name in up_names], axis=0)
    down_gate = numpy.max([columns[name] for name in down_names], axis=0)
    up_on = up_off = rail - GATE_MARGIN
    up_turn_on = crossings(time, up_gate, up_on, "fall")
    dead = [first_after(up_turn_on, edge)
            - first_after(crossings(time, down_gate, GATE_MARGIN, "fall"), edge) for edge in din_rising]
    dead += [first_after(crossings(time, down_gate, GATE_MARGIN, "rise"), edge)
             - first_after(crossings(time, up_gate, up_off, "rise"), edge) for edge in din_falling]
    pull_up_on = delays_to_next(din_rising, up_turn_on)

    return {
        "drv_rise_ps": 1e12 * float(numpy.max(rise)),
        "drv_fall_ps": 1e12 * float(numpy.max(fall)),
        "drv_dcd_ps": 1e12 * dcd,
        "drv_din_dcd_ps": 1e12 * din_dcd,
        "drv_delay_ps": 1e12 * float(numpy.mean(delays)),
        "drv_dead_ps": 1e12 * float(min(dead)),
        "drv_pu_on_ps": 1e12 * float(max(pull_up_on)),
    }


# Vref ladder over codes and its settling

def vref_loads():
    return "".join([
        "* two slicer inputs and the DQS receiver reference, a copy of each input device\n",
        "xload_rise sink_rise vref tail 0 sg13_lv_nmos w=4u l=0.13u ng=2\n",
        "xload_fall sink_fall vref tail 0 sg13_lv_nmos w=4u l=0.13u ng=2\n",
        "xload_dqs sink_dqs vref tail 0 sg13_lv_nmos w=4u l=0.13u ng=2\n",
        "vsink sink 0 {vdd}\nrsink_rise sink sink_rise 1k\nrsink_fall sink sink_fall 1k\n",
        "rsink_dqs sink sink_dqs 1k\nvtail tail 0 0.3\n",
        "* Vref route to both slicers and the receiver, about 200 um\n",
        "xcw_vref vref 0 cparasitic c=30f\n"])


def gray_bit(k):
    """Bit k of the Gray code of the swept value v(code), as a source expression."""
    def binary(j):
        return f"(floor((v(code)+0.5)/{2 ** j}) - 2*floor((v(code)+0.5)/{2 ** (j + 1)}))"
    return f"abs({binary(k)} - {binary(k + 1)})"


def gray(index):
    return index ^ (index >> 1)


def vref_dc_deck(session):
    lines = [session.deck_prelude("vref_ladder over codes"),
             "vddq vddq 0 {vdd}\n",
             "* One DC sweep covers every code. Behavioural sources in the bench turn the swept value\n",
             "* into Gray-coded static levels on the code inputs, so one bit moves a step.\n",
             "vcode code 0 0\n"]
    for k in range(LEGS):
        lines.append(f"bcode{k} c{k} 0 v={{vdd}}*{gray_bit(k)}\n")
    lines.append("xvref c0 c1 c2 c3 c4 c5 vref vddq 0 vref_ladder\n")
    lines.append(vref_loads())
    lines.append(".control\nset wr_singlescale\nset wr_vecnames\n"
                 f"dc vcode 0 {CODES - 1} 1\n"
                 "wrdata vref_dc.txt v(code) v(vref) v(vddq) " + " ".join(f"v(c{k})" for k in range(LEGS)) +
                 "\n" 'echo "RESULT vref_dc_done 1"\n.endc\n.end\n')
    return "".join(lines)


def vref_settle_deck(session):
    lines = [session.deck_prelude("vref_ladder settling after code steps"), BENCH_CELLS,
             "vdd vdd 0 {vdd}\nvddq vddq 0 {vdd}\n"]
    stop = VREF_START + len(VREF_STEPS) * VREF_HOLD
    for k in range(LEGS):
        level = (VREF_STEPS[0][0] >> k) & 1
        points = [(0, level)]
        for index, (_, code) in enumerate(VREF_STEPS):
            start = VREF_START + index * VREF_HOLD
            points += [(start, level), (start + EDGE, (code >> k) & 1)]
            level = (code >> k) & 1
        lines.append(f"vcode{k} code_in{k} 0 {pwl(points)}\n"
                     f"xcode{k} code_in{k} c{k} vdd 0 bench_buf\n")
    lines.append("xvref c0 c1 c2 c3 c4 c5 vref vddq 0 vref_ladder\n")
    lines.append(vref_loads())
    lines.append(".save v(vref)\n.control\nset wr_singlescale\nset wr_vecnames\n"
                 f"tran 0.1n {stop:.5e} 0 0.5n\n"
                 "wrdata vref_settle.txt v(vref)\n"
                 'echo "RESULT settle_done 1"\n.endc\n.end\n')
    return "".join(lines)


def vref_table(session):
    """Vref in V at every code from one DC sweep, with the supply it was taken on."""
    session.run("vref_dc", vref_dc_deck(session), ["vref_dc_done"])
    names = [f"v(c{k})" for k in range(LEGS)]
    columns = read_columns(session.dir / "vref_dc.txt", ["v(code)", "v(vref)", "v(vddq)"] + names)
    rail = float(columns["v(vddq)"][0])
    index = numpy.rint(columns["v(code)"]).astype(int)
    if not numpy.array_equal(index, numpy.arange(CODES)):
        raise SimulationError("vref_ladder: the DC sweep did not cover every code once")
    # the code the block saw, read back from its inputs
    seen = numpy.array([read_back([columns[name][point] for name in names], rail)
                        for point in range(CODES)])
    if not numpy.array_equal(seen, [gray(value) for value in index]):
        raise SimulationError("vref_ladder: code inputs do not follow the Gray sweep")
    vref = numpy.empty(CODES)
    vref[seen] = columns["v(vref)"]
    return vref, rail


def vref_figures(session, settle=True):
    vref, rail = vref_table(session)
    figures = {
        "vref_low_pct": 100 * vref[0] / rail,
        "vref_high_pct": 100 * vref[-1] / rail,
        "vref_step_mv": 1e3 * largest_step(vref),
        "vref_reversals": reversals(vref),
    }
    if settle:
        figures["vref_settle_ns"] = vref_settle_ns(session, vref)
    return vref, rail, figures


def vref_settle_ns(session, vref):
    lsb = mean_step(vref)
    session.run("vref_settle", vref_settle_deck(session), ["settle_done"])
    columns = read_columns(session.dir / "vref_settle.txt", ["time", "v(vref)"])
    time, wave = columns["time"], columns["v(vref)"]
    starts = [VREF_START + step * VREF_HOLD for step in range(len(VREF_STEPS))]
    settle = [settling_time(time, wave, vref[code], lsb, start, start + VREF_HOLD)
              for start, (_, code) in zip(starts, VREF_STEPS)]
    return 1e9 * max(settle)


def run(session):
    # A measurement that cannot be made fails the bench the way a failed simulation does.
    try:
        return measure(session)
    except ValueError as error:
        raise SimulationError(f"driver: {error}") from error


def blocks(session):
    """What the blocks bench needs: the slice and Vref tables, the pin at the rule codes and the
    Vref rule. The pad edges and the Vref settling feed no row or table there, and the lane
    prints them from its own run of this bench."""
    try:
        return measure(session, timing=False)
    except ValueError as error:
        raise SimulationError(f"driver: {error}") from error


def measure(session, timing=True):
    figures = {}

    pull_up, pull_down = slice_sweep(session)
    session.tables["slice_ohm"] = (pull_up, pull_down)
    target = SLICE_OHM / DRIVE_SLICES
    pu_code = nearest_code(pull_up / DRIVE_SLICES, target, first=FIRST_CODE)
    pd_code = nearest_code(pull_down / DRIVE_SLICES, target, first=FIRST_CODE)
    figures["drv_pu_code_rule"] = pu_code
    figures["drv_pd_code_rule"] = pd_code
    figures.update(pin_figures(session, pu_code, pd_code))
    for side, values in (("pu", pull_up), ("pd", pull_down)):
        figures[f"drv_{side}_slice_ohm_code1"] = float(values[1 - FIRST_CODE])
        figures[f"drv_{side}_slice_ohm_code63"] = float(values[CODES - 1 - FIRST_CODE])
    figures["drv_pu_lsb_pct"] = lsb_percent(pull_up, pu_code, first=FIRST_CODE)
    figures["drv_pd_lsb_pct"] = lsb_percent(pull_down, pd_code, first=FIRST_CODE)
    if timing:
        figures.update(edge_figures(session, pu_code, pd_code))

    vref, rail, found = vref_figures(session, settle=timing)
    session.tables["vref_v"] = (vref, rail)
    figures.update(found)
    pull_down_rule, termination_rule = figures["drv_pd_ohm_rule"], figures["odt_ohm_rule"]
    low = rail * pull_down_rule / (pull_down_rule + termination_rule)
    vref_code = nearest_code(vref, (rail + low) / 2)
    figures["vref_code_rule"] = vref_code
    figures["vref_rule_v"] = float(vref[vref_code])
    return figures
