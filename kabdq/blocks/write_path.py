"""Write path bench for clkdiv, ser and ser_dqs."""

import numpy

from kabdq.interface import CK, UI, WORD
from kabdq.measure.energy import supply_energy
from kabdq.measure.levels import rail_excursion
from kabdq.measure.prbs import compare, prbs7
from kabdq.measure.sampler import crossings, sample
from kabdq.measure.timing import (bit_centre, complement_skew, delays_to_next, duty_cycle_distortion,
                                  grid_offsets, hold_time, setup_time, signed_worst, single_edge)
from kabdq.sources import pwl_text, ramps
from kabdq.spice import SimulationError, read_columns

EDGE = 40e-12
SOURCE_OHM = 100
LOGIC_DELAY = 150e-12

# first ck_i and wclk rising edge, which takes the reset release
START = 0.4e-9
RESET_RELEASE = START - 250e-12

# two 1010 words, one 0101 word, then PRBS7
PATTERN_WORDS = [0x55, 0x55, 0xAA]
PRBS_WORDS = 3
STROBE_FIRST_WORD = 1
LATENCY_UI = 7

WAVE_NAMES = ["v(dout)", "v(dqs_out)", "v(wclk)", "v(ck4)", "v(ck4_b)", "v(ck2)", "v(ck2_b)",
              "v(d0)", "v(xser.ci)", "v(xser.p)", "v(xser.q)",
              "i(vdd_ser)", "i(vdd_div)", "i(vdd_dqs)"]


def words():
    stream = prbs7(8 * PRBS_WORDS).tolist()
    prbs = [sum(stream[8 * n + k] << k for k in range(8)) for n in range(PRBS_WORDS)]
    return PATTERN_WORDS + prbs


def word_edge(n):
    return START + n * WORD


def slot_start(n, k):
    """Nominal start of bit k of word n at dout, before the output delay."""
    return word_edge(n) + (LATENCY_UI + k) * UI


def pwl(levels, times, vdd):
    """Piecewise-linear source text for a logic level changing at the given edge midpoints."""
    return pwl_text(ramps(levels[0] * vdd, [(time, level * vdd) for level, time in zip(levels[1:], times)], EDGE))


def clock(name, node, period, delay, vdd):
    high = period / 2 - EDGE
    return (f"v{name} {node}_source 0 pulse(0 {vdd:g} {delay - EDGE / 2:.5e} {EDGE:g} {EDGE:g} "
            f"{high:.5e} {period:.5e})\n"
            f"r{name} {node}_source {node} {SOURCE_OHM}\n")


def deck(session, stop):
    vdd = session.corner.vdd
    data = words()
    changes = [word_edge(n) + LOGIC_DELAY for n in range(len(data) + 1)]
    lines = [session.deck_prelude("write path: clkdiv, ser and ser_dqs"), ".option klu\n"]

    lines.append("* separate supplies so each block's energy can be read\n"
                 "vdd_div vdd_div 0 {vdd}\nvdd_ser vdd_ser 0 {vdd}\n"
                 "vdd_dqs vdd_dqs 0 {vdd}\nvddq vddq 0 {vdd}\n")

    lines.append("* bench clocks\n")
    lines.append(clock("ck_i", "ck_i", CK, START, vdd))
    lines.append(clock("ck_q", "ck_q", CK, START + CK / 4, vdd))
    lines.append(clock("wclk", "wclk", WORD, START, vdd))

    lines.append("* word clock logic\n")
    reset = pwl([0, 1], [RESET_RELEASE], vdd)
    lines.append(f"vrst_n rst_n_source 0 {reset}\nrrst_n rst_n_source rst_n {SOURCE_OHM}\n")
    enable = pwl([0, 1, 0], [changes[STROBE_FIRST_WORD], changes[len(data)]], vdd)
    lines.append(f"vwen wen_source 0 {enable}\nrwen wen_source wen {SOURCE_OHM}\n")
    for k in range(8):
        levels = [0] + [(word >> k) & 1 for word in data] + [0]
        text = pwl(levels, changes, vdd)
        lines.append(f"vd{k} d{k}_source 0 {text}\nrd{k} d{k}_source d{k} {SOURCE_OHM}\n")

    lines.append(
        "* blocks\n"
        "xdiv ck_i wclk rst_n ck2 ck2_b ck4 ck4_b vdd_div 0 clkdiv\n"
        "xser d0 d1 d2 d3 d4 d5 d6 d7 ck_i ck2 ck2_b ck4 ck4_b dout vdd_ser 0 ser\n"
        "xdqs ck_q wen dqs_out vdd_dqs 0 ser_dqs\n"
        "* clock wires, 50 um from the bench buffer and 30 um from clkdiv to ser\n"
        "xcw_ck_i ck_i 0 cparasitic c=7.5f\nxcw_ck_q ck_q 0 cparasitic c=7.5f\n"
        "xcw_ck2 ck2 0 cparasitic c=4.5f\nxcw_ck2_b ck2_b 0 cparasitic c=4.5f\n"
        "xcw_ck4 ck4 0 cparasitic c=4.5f\nxcw_ck4_b ck4_b 0 cparasitic c=4.5f\n")

    lines.append("* seven predriver inputs on each output, and 100 um of wire\n")
    for net in ("dout", "dqs_out"):
        lines.append(f"xload_p_{net} {net}_load {net} vddq vddq sg13_lv_pmos w=2u l=0.13u ng=1 m=7\n"
                     f"xload_n_{net} {net}_load {net} 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=7\n"
                     f"xcw_{net} {net} 0 cparasitic c=15f\n")

    names = " ".join(WAVE_NAMES)
    lines.append(
        f".save {names}\n"
        ".control\n"
        "set wr_singlescale\nset wr_vecnames\n"
        # A 25 ps step limit keeps the width and skew figures within 0.5 ps of a 10 ps run.
        f"tran 1p {stop:.5e} 0 25p\n"
        f"wrdata write_path.txt {names}\n"
        "echo \"RESULT write_path_done 1\"\n"
        ".endc\n.end\n")
    return "".join(lines)


def bit_errors(time, dout, level, stream, delay):
    """Compare dout with the sent bits at the slot centres moved by the output delay.

    The delay is a fraction of a UI and the bit alignment is fixed, so a bit that leaves one slot
    early or late counts as an error.
    """
    if not 0 <= delay < 3 * UI / 4:
        raise SimulationError(f"write_path: output delay {delay * 1e12:.0f} ps outside 0 to 0.75 UI")
    centres = [slot_start(0, index) + delay + UI / 2 for index in range(len(stream))]
    errors, _ = compare(stream, sample(time, dout, centres, level))
    return errors


def run(session):
    # A measurement that cannot be made fails the bench the way a failed simulation does.
    try:
        return measure(session)
    except ValueError as error:
        raise SimulationError(f"write_path: {error}") from error


def measure(session):
    sent = words()
    stream = [(word >> k) & 1 for word in sent for k in range(8)]
    stop = slot_start(len(sent) - 1, 8) + 0.4e-9
    session.run("write_path", deck(session, stop), expect=["write_path_done"])
    waves = read_columns(session.dir / "write_path.txt", ["time"] + WAVE_NAMES)
    time = waves["time"]
    vdd = session.corner.vdd
    level = vdd / 2

    def edges(name, edge="both"):
        return crossings(time, waves[f"v({name})"], level, edge)

    figures = {}
    dout_edges = edges("dout")

    # every dout edge against the UI grid, rising and falling, all data histories
    # Offsets run from -UI/4 to 3UI/4 of each nominal slot start, so output delays up to 0.75 UI
    # are taken as delay and not as a shifted bit.
    offsets = grid_offsets(dout_edges, slot_start(0, 0), UI, -UI / 4)
    offsets = offsets[dout_edges > slot_start(0, 1) - UI / 2]
    if len(offsets) == 0:
        raise SimulationError("write_path: dout never switched")
    figures["ser_edge_spread_ps"] = 1e12 * float(numpy.ptp(offsets))
    delay = float(numpy.median(offsets))

    figures["ser_bit_errors"] = bit_errors(time, waves["v(dout)"], level, stream, delay)
    figures["ser_bits_compared"] = len(stream)

    # 1010 and 0101 words, skipping the first edge, which follows start-up values
    first_edge, last_edge = slot_start(0, 1) - UI / 2, slot_start(2, 7) + UI / 2
    pattern_edges = dout_edges[(dout_edges >= first_edge) & (dout_edges <= last_edge)]
    figures["ser_dcd_ps"] = 1e12 * duty_cycle_distortion(pattern_edges, UI)

    # latency to bit 0 of the first strobed word, a rising edge after the 0 of bit 7
    wclk_rising = edges("wclk", "rise")
    launch = single_edge(wclk_rising, word_edge(STROBE_FIRST_WORD), WORD / 2)
    bit0 = single_edge(dout_edges, slot_start(STROBE_FIRST_WORD, 0) + delay, UI / 2)
    figures["ser_latency_ps"] = 1e12 * (bit0 - launch)

    # strobe, matched edge for edge against the even bits it should centre
    strobe = edges("dqs_out", "rise")
    # the strobe retiming flops hold start-up values for the first three ck_q cycles
    strobe = strobe[strobe > slot_start(0, 0) - UI / 4]
    strobed_words = len(sent) - STROBE_FIRST_WORD
    figures["ser_dqs_edges"] = len(strobe)
    figures["ser_dqs_words"] = strobed_words
    if len(strobe) != 4 * strobed_words:
        raise SimulationError(f"write_path: {len(strobe)} strobe edges for {strobed_words} words")

    def centre(n, k):
        return bit_centre(dout_edges, slot_start(n, k) + delay, UI)

    skews = []
    for index, edge in enumerate(strobe):
        bit_middle = centre(STROBE_FIRST_WORD + index // 4, 2 * (index % 4))
        if bit_middle is not None:
            skews.append(edge - bit_middle)
    if centre(STROBE_FIRST_WORD, 0) is None:
        raise SimulationError("write_path: no edges around bit 0 of the first strobed word")
    figures["ser_dqs_skew_ps"] = 1e12 * signed_worst(skews)
    strobe_falling = edges("dqs_out", "fall")
    highs = delays_to_next(strobe, strobe_falling)
    figures["ser_dqs_dcd_ps"] = 1e12 * signed_worst(highs - UI)

    # glitches where the mux switches between equal bits, and on the idle strobe
    excursions = [rail_excursion(time, waves["v(dout)"], vdd * stream[index],
                                 slot_start(0, index) + delay - UI / 4,
                                 slot_start(0, index) + delay + UI / 4)
                  for index in range(2, len(stream)) if stream[index] == stream[index - 1]]
    figures["ser_glitch_mv"] = 1e3 * max(excursions)
    idle = [(slot_start(0, 0), strobe[0] - 3 * UI / 4), (strobe_falling[-1] + UI / 4, time[-1])]
    figures["ser_dqs_glitch_mv"] = 1e3 * max(rail_excursion(time, waves["v(dqs_out)"], 0, *span)
                                             for span in idle)

    # divider start and load-stage setup
    ck4_rising = edges("ck4", "rise")
    if len(ck4_rising) == 0:
        raise SimulationError("write_path: ck4 never rose")
    if ck4_rising[0] < wclk_rising[0]:
        raise SimulationError("write_path: ck4 rose while the divider was held in reset")
    figures["clkdiv_start_ns"] = 1e9 * (ck4_rising[0] - wclk_rising[0])
    figures["clkdiv_setup_ns"] = 1e9 * setup_time(ck4_rising, wclk_rising)
    figures["ser_load_setup_ns"] = 1e9 * setup_time(ck4_rising, edges("d0"))
    figures["clkdiv_ck2_skew_ps"] = 1e12 * complement_skew(
        edges("ck2", "rise"), edges("ck2", "fall"), edges("ck2_b", "rise"), edges("ck2_b", "fall"))
    figures["clkdiv_ck4_skew_ps"] = 1e12 * complement_skew(
        edges("ck4", "rise"), edges("ck4", "fall"), edges("ck4_b", "rise"), edges("ck4_b", "fall"))

    # retiming of the mux tree on the ck_i rising edge, inside the serialiser
    retime = edges("xser.ci", "rise")
    retime = retime[retime > word_edge(0) + 2 * CK]
    tree = numpy.sort(numpy.concatenate([edges(f"xser.{node}") for node in ("p", "q")]))
    figures["ser_retime_setup_ps"] = 1e12 * setup_time(retime, tree)
    figures["ser_retime_hold_ps"] = 1e12 * hold_time(retime, tree)

    # energy over the PRBS words at dout
    first = len(PATTERN_WORDS)
    bits = 8 * (len(sent) - first)
    supply = numpy.full_like(time, vdd)
    for block, current in (("ser", "i(vdd_ser)"), ("clkdiv", "i(vdd_div)"), ("ser_dqs", "i(vdd_dqs)")):
        joules = supply_energy(time, supply, waves[current], slot_start(first, 0), slot_start(len(sent) - 1, 8))
        figures[f"{block}_energy_pj"] = 1e12 * joules / bits
    return figures
