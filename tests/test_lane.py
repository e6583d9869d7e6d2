import math
import tomllib
import types
import unittest
from pathlib import Path

import numpy

from kabdq import lane
from kabdq.interface import CK, UI
from kabdq.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
NS = 1e-9

# The logic's training at tt on tables_tt_lane.txt, its arm as words on CK: the arm rises at CK
# step 4 (bit 1 of word 0) and falls at step 36 (after bit 0 of word 8), a CK after the burst's
# seventh group of four DQS falls and a CK and a half ahead of the eighth.
TRAINING = {"pu": 36, "pd": 37, "vref": 34, "dqs_delay": 9, "dqs_dcc": 11, "trim_rise": 15, "trim_fall": 15, "tag_bin": 0,
            "tag_temperature_band": 2, "tag_supply_band": 1, "arm_rise_word": 0, "arm_rise_bits": 0b1110,
            "arm_fall_word": 8, "arm_fall_bits": 0b0001, "arm_half": 0,
            "word0_bank": 0, "word0_edge": 5, "sample_k": 0, "model_eye_mv": 350.78}


def plan(ser_latency, **changes):
    training = dict(TRAINING, **changes)
    return lane.Plan(vdd=1.2, ser_latency=ser_latency, channel_delay=3.85 * NS, training=training,
                     dram_read_latency=4710 * PS)


class PlanTest(unittest.TestCase):

    # Edge k of the word clock lies at 1 ns + 6.25 ns k and the logic switches 150 ps after it.
    # The first word goes out at edge 1, so with 5712 ps of serialiser latency the last bit ends
    # at 62.962 ns and its postamble at 63.353 ns, just before edge 10.

    def test_drivers_let_go_on_the_first_edge_after_the_postamble(self):
        found = plan(5712 * PS)
        self.assertAlmostEqual(found.write_first_bit, 12.962 * NS, delta=0.1 * PS)
        self.assertEqual(found.command, 10)
        self.assertAlmostEqual(found.windows["oe_dq"][1], 63.65 * NS, delta=0.1 * PS)
        self.assertAlmostEqual(found.windows["odt_dq"][0], 69.9 * NS, delta=0.1 * PS)
        self.assertEqual((found.arm_rise_step, found.arm_fall_step), (4, 36))
        self.assertAlmostEqual(found.read_first_edge_pad, (63.5 + 4.71 + 1.5625 + 3.85) * NS, delta=0.1 * PS)
        self.assertAlmostEqual(found.bank_reads[0][0], 94.75 * NS, delta=0.1 * PS)
        self.assertEqual([bank for _, bank in found.bank_reads], [0, 1, 2, 3, 0, 1, 2, 3])
        self.assertAlmostEqual(found.stop, 138.8 * NS, delta=0.1 * PS)

    def test_a_postamble_past_the_edge_waits_a_word(self):
        found = plan(5900 * PS)
        self.assertEqual(found.command, 11)
        self.assertAlmostEqual(found.windows["oe_dq"][1], 69.9 * NS, delta=0.1 * PS)
        self.assertAlmostEqual(found.stop, 145.05 * NS, delta=0.1 * PS)

    def test_bank_reads_follow_the_training(self):
        found = plan(5712 * PS, word0_edge=6, word0_bank=2)
        self.assertAlmostEqual(found.bank_reads[0][0], 101.0 * NS, delta=0.1 * PS)
        self.assertEqual([bank for _, bank in found.bank_reads], [2, 3, 0, 1, 2, 3, 0, 1])

    def test_rules_refuse_a_broken_plan(self):
        found = plan(5712 * PS)
        last_bit = found.write_first_bit + lane.BITS * UI
        breaks = {"oe_dq": (found.windows["oe_dq"][0], last_bit + 0.4 * UI),
                  "dram_odt": (0.0, last_bit + 3.8 * NS),
                  "odt_dq": (found.read_first_edge_pad - 2 * CK + 10 * PS, None)}
        for name, window in breaks.items():
            with self.subTest(window=name):
                broken = plan(5712 * PS)
                broken.windows[name] = window
                with self.assertRaises(SimulationError):
                    broken.check()
        broken = plan(5712 * PS)
        broken.bank_reads[0] = (broken.read_first_edge_pad + lane.WORD - 10 * PS, 0)
        with self.assertRaises(SimulationError):
            broken.check()
        with self.assertRaises(SimulationError):
            plan(5712 * PS, word0_edge=1)

    def test_an_arm_a_step_later_is_refused(self):
        # Step 4 lies at 69.75 ns, 0.75 ns ahead of the limit one CK before the preamble at the pad
        # (72.06 ns); step 5 lies 0.81 ns past it.
        self.assertAlmostEqual(lane.edge(10) + 4 * CK, 69.75 * NS, delta=0.1 * PS)
        with self.assertRaises(SimulationError):
            plan(5712 * PS, arm_rise_bits=0b1100)
        with self.assertRaises(SimulationError):
            plan(5712 * PS, arm_rise_word=1, arm_rise_bits=0b1111)


class ArmWordsTest(unittest.TestCase):

    def test_words_and_steps(self):
        words, rise, fall = lane.arm_words(TRAINING)
        self.assertEqual(words, [0b1110] + [0b1111] * 7 + [0b0001])
        self.assertEqual((rise, fall), (4, 36))
        words, rise, fall = lane.arm_words(dict(TRAINING, arm_rise_word=1, arm_rise_bits=0b1000,
                                                arm_fall_word=2, arm_fall_bits=0b0000))
        self.assertEqual(words, [0, 0b1000, 0b0000])
        self.assertEqual((rise, fall), (10, 11))

    def test_rise_and_fall_in_one_word(self):
        words, rise, fall = lane.arm_words(dict(TRAINING, arm_rise_word=2, arm_rise_bits=0b1110,
                                                arm_fall_word=2, arm_fall_bits=0b0111))
        self.assertEqual(words, [0, 0, 0b0110])
        self.assertEqual((rise, fall), (12, 14))

    def test_the_training_steps_must_agree(self):
        self.assertEqual(lane.arm_words(dict(TRAINING, arm_rise_step=4, arm_fall_step=36))[1:], (4, 36))
        for changes in ({"arm_rise_step": 5}, {"arm_fall_step": 35}):
            with self.subTest(changes=changes), self.assertRaises(SimulationError):
                plan(5712 * PS, **changes)

    def test_missing_or_garbled_words_fail(self):
        for changes in ({"arm_rise_bits": 0b0101}, {"arm_fall_bits": 0b0110}, {"arm_rise_bits": 0},
                        {"arm_fall_word": 0, "arm_fall_bits": 0b0001}, {"arm_half": 1},
                        {"arm_rise_word": "x"}, {"arm_rise_word": -1}):
            with self.subTest(changes=changes), self.assertRaises(SimulationError):
                lane.arm_words(dict(TRAINING, **changes))
        training = dict(TRAINING)
        del training["arm_fall_bits"]
        with self.assertRaises(SimulationError):
            lane.arm_words(training)


class DeckTest(unittest.TestCase):

    def test_only_the_analysed_vectors_are_saved(self):
        session = types.SimpleNamespace(corner=types.SimpleNamespace(name="tt"), dir=Path("lane_tt"),
                                        deck_prelude=lambda title: f"* {title}\n")
        found = plan(5712 * PS)
        text = lane.deck(session, found, lane.trained_codes(session, TRAINING))
        saves = [line for line in text.splitlines() if line.startswith(".save")]
        self.assertEqual(len(saves), 1)
        self.assertEqual(saves[0].split()[1:], lane.probe_names())
        written = [line for line in text.splitlines() if line.startswith("wrdata")]
        self.assertEqual(written[0].split()[2:], lane.probe_names())
        self.assertIn(f".tran 2p {found.stop:.6e} ", text)
        self.assertIn("v(xslicer_fall.gate_p)", lane.probe_names())

    def test_switching_sources_set_no_breakpoints(self):
        session = types.SimpleNamespace(corner=types.SimpleNamespace(name="tt"), dir=Path("lane_tt"),
                                        deck_prelude=lambda title: f"* {title}\n")
        text = lane.deck(session, plan(5712 * PS), lane.trained_codes(session, TRAINING))
        self.assertNotIn("pulse(", text)
        fixed = [line.split()[0] for line in text.splitlines() if " pwl(" in line and not line.startswith("b")]
        supplies = ["v" + name for name in lane.SUPPLIES_DQ + lane.SUPPLIES_DQS] + ["iiref"]
        codes = ["v" + net for nets in lane.CODE_NETS.values() for net in nets]
        self.assertEqual(sorted(fixed), sorted(supplies + codes))
        for name in ("bck_i", "bck_q", "bwclk", "bd0", "boe_dq", "barm_word0", "barm_half", "bdram_dq",
                     "bdram_dqs", "bdram_odt"):
            self.assertIn(f"\n{name} ", text)

    def test_arm_from_arm_ser_on_the_words(self):
        session = types.SimpleNamespace(corner=types.SimpleNamespace(name="tt"), dir=Path("lane_tt"),
                                        deck_prelude=lambda title: f"* {title}\n")
        found = plan(5712 * PS)
        text = lane.deck(session, found, lane.trained_codes(session, TRAINING))
        self.assertIn("\nxarm arm_word0 arm_word1 arm_word2 arm_word3 arm_half ck_i ck2 ck2_b ck4 ck4_b arm "
                      "vdd_dqs 0 arm_ser\n", text)
        self.assertIn("\nxdqs dqs_pad iref rx_en arm ", text)
        self.assertNotIn("\nbarm ", text)
        sources = {line.split()[0]: line.split(" 0 ", 1)[1] for line in text.splitlines()
                   if line.startswith("barm_")}
        # word 0 after the command edge 1110, words 1 to 7 1111, word 8 0001, then 0
        for when, word in ((lane.edge(10) - 1 * NS, 0), (lane.edge(10) + 1 * NS, 0b1110),
                           (lane.edge(14) + 1 * NS, 0b1111), (lane.edge(18) + 1 * NS, 0b0001),
                           (lane.edge(19) + 1 * NS, 0)):
            for bit in range(4):
                with self.subTest(when=when, bit=bit):
                    self.assertAlmostEqual(evaluate(sources[f"barm_word{bit}"], when), 1.2 * ((word >> bit) & 1),
                                           delta=1e-9)
            self.assertAlmostEqual(evaluate(sources["barm_half"], when), 0.0, delta=1e-9)


def evaluate(source, time):
    """A behavioural source's value at one time, its expression read as Python."""
    expression = source.removeprefix("v = ")
    if " ? " in expression:
        condition, branches = expression.split(" ? ", 1)
        low, high = branches.split(" : ", 1)
        expression = f"({low}) if {condition} else ({high})"
    return eval(expression, {"time": time, "floor": math.floor, "min": min, "max": max, "pwl": pwl_value})


def pwl_value(time, *pairs):
    times, levels = pairs[0::2], pairs[1::2]
    return float(numpy.interp(time, times, levels))


class TimedSourceTest(unittest.TestCase):

    def test_clock_edges(self):
        # midpoint 1 ns, 40 ps ramps, high for half the 1.5625 ns period
        clock = lane.timed_clock("1.2", 1 * NS, CK)
        for time, volts in ((0.5 * NS, 0.0), (0.98 * NS, 0.0), (1 * NS, 0.6), (1.01 * NS, 0.9), (1.3 * NS, 1.2),
                            (1 * NS + CK / 2, 0.6), (1.02 * NS + CK / 2, 0.0), (1 * NS + 7 * CK, 0.6),
                            (1.01 * NS + 7.5 * CK, 0.3), (1.5 * NS + 7.5 * CK, 0.0)):
            with self.subTest(time=time):
                self.assertAlmostEqual(evaluate(clock, time), volts, delta=1e-6)

    def test_pwl_holds_its_last_level(self):
        source = lane.timed_pwl([(0.0, 1.2), (2 * NS, 1.2), (2.08 * NS, 0.0)])
        for time, volts in ((1 * NS, 1.2), (2.04 * NS, 0.6), (3 * NS, 0.0), (200 * NS, 0.0)):
            with self.subTest(time=time):
                self.assertAlmostEqual(evaluate(source, time), volts, delta=1e-9)


class SamplePointTest(unittest.TestCase):

    # Both slicers see the lopsided eye of eye_late_top less its 0.6 V threshold: its width runs
    # from 300 ps to 831.25 ps after each bit start, centred at 565.625 ps. The fall slicer's gates
    # lag the rise slicer's by 40 ps. clk_r rises 400 ps into bit 3 (setup 100 ps, hold 431.25 ps)
    # and clk_f 700 ps into bit 4 (setup 400 ps, hold 131.25 ps), each crossing 0.6 V midway up a
    # 40 ps edge, and both repeat every CK.

    def setUp(self):
        case = tomllib.loads((CASES / "eye_late_top.toml").read_text())
        self.case = case
        self.time = numpy.arange(0.0, case["t_first"] + 22 * UI, 1 * PS)
        volts = numpy.interp(self.time, case["time"], case["volts"]) - case["threshold"]
        self.lag = 40 * PS
        self.gates = {"rise": volts, "fall": numpy.interp(self.time - self.lag, self.time, volts)}
        self.starts = {"rise": case["t_first"], "fall": case["t_first"] + self.lag}
        self.clk_r = self.clock(case["t_first"] + 3 * UI + 400 * PS)
        self.clk_f = self.clock(self.starts["fall"] + 4 * UI + 700 * PS)

    def clock(self, first_rise):
        # high for 0.8 ns from each rise, through 40 ps ramps
        phase = numpy.mod(self.time - first_rise + 20 * PS, CK)
        wave = numpy.clip(phase / (40 * PS), 0.0, 1.0) - numpy.clip((phase - 800 * PS) / (40 * PS), 0.0, 1.0)
        wave[self.time < first_rise - 20 * PS] = 0.0
        return 1.2 * wave

    def figures(self, **changes):
        values = {"time": self.time, "gates": self.gates, "clk_r": self.clk_r, "clk_f": self.clk_f,
                  "bits": self.case["bits"], "starts": self.starts, "after": self.case["t_first"] + 2 * UI,
                  "bit": 3, "clock_level": 0.6}
        values.update(changes)
        return lane.sample_points(**values)

    def test_known_offsets_setup_and_hold(self):
        eye, figures = self.figures()
        self.assertAlmostEqual(eye["width"], 531.25 * PS, delta=0.1 * PS)
        self.assertAlmostEqual(figures["read_setup_ps"], 100.0, delta=0.2)
        self.assertAlmostEqual(figures["read_hold_ps"], 431.25, delta=0.2)
        self.assertAlmostEqual(figures["read_sample_offset_ui"], (400 - 565.625) * PS / UI, delta=0.0003)
        self.assertAlmostEqual(figures["read_fall_setup_ps"], 400.0, delta=0.2)
        self.assertAlmostEqual(figures["read_fall_hold_ps"], 131.25, delta=0.2)
        self.assertAlmostEqual(figures["read_fall_offset_ui"], (700 - 565.625) * PS / UI, delta=0.0003)

    def test_the_fall_slicer_takes_the_clk_f_edge_after_clk_r(self):
        # a CK later, clk_r samples bit 5 and clk_f bit 6
        _, figures = self.figures(after=self.case["t_first"] + 4 * UI, bit=5)
        self.assertAlmostEqual(figures["read_setup_ps"], 100.0, delta=0.2)
        self.assertAlmostEqual(figures["read_fall_setup_ps"], 400.0, delta=0.2)
        self.assertAlmostEqual(figures["read_fall_offset_ui"], (700 - 565.625) * PS / UI, delta=0.0003)

    def test_a_closed_eye_has_no_setup_or_hold(self):
        gates = {side: -wave for side, wave in self.gates.items()}
        _, figures = self.figures(gates=gates)
        self.assertIn("read_sample_offset_ui", figures)
        self.assertIn("read_fall_offset_ui", figures)
        for name in ("read_setup_ps", "read_hold_ps", "read_fall_setup_ps", "read_fall_hold_ps"):
            self.assertNotIn(name, figures)

    def test_missing_or_garbled_inputs_fail(self):
        late = self.time[-1]
        garbled = dict(self.gates, fall=numpy.where(self.time > 5 * NS, numpy.nan, self.gates["fall"]))
        for changes in ({"after": late}, {"clk_f": numpy.zeros_like(self.time)}, {"gates": garbled},
                        {"gates": {"rise": self.gates["rise"][:-1], "fall": self.gates["fall"]}}):
            with self.subTest(changes=list(changes)), self.assertRaises(SimulationError):
                self.figures(**changes)


class GateDelayTest(unittest.TestCase):

    def test_known_delay_and_no_fall(self):
        time = numpy.arange(0.0, 4 * NS, 1 * PS)
        pad = numpy.where(time < 1 * NS, 0.3, -0.3)
        gates = numpy.interp(time - 85 * PS, time, pad)
        self.assertAlmostEqual(lane.gate_delay(time, gates, 1 * NS - 0.5 * PS), 85 * PS, delta=1 * PS)
        with self.assertRaises(SimulationError):
            lane.gate_delay(time, gates, 2 * NS)


if __name__ == "__main__":
    unittest.main()
