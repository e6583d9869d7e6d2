import unittest

import numpy

from kabdq.blocks.dqs_path import (boundary_steps, clock_skew, code0_early, dcc_figures_from, dcc_table,
                                   gate_delays, held_steps, held_summary, static_summary)

UI = 781.25e-12
PS = 1e-12
CLOSE = 1e-3 * PS

BITS = [0, 1, 1, 0, 1, 0, 0, 1]
START = 10e-9


def boundaries(count=len(BITS)):
    return START + UI * numpy.arange(count)


def data_edges(delays):
    """One gate crossing per transition of BITS, entering bit k at its boundary plus delays[k]."""
    previous = [1] + BITS[:-1]
    return numpy.array([START + k * UI + delays[k] for k in range(len(BITS)) if BITS[k] != previous[k]])


def clocks(rise_delay, fall_delay):
    edges = boundaries()
    return edges[0::2] + rise_delay, edges[1::2] + fall_delay


class Code0EarlyTest(unittest.TestCase):

    def test_known_answer(self):
        # entries at 100 to 140 ps put the eye centre at 120 ps + UI/2 = 510.625 ps
        delays = [100 * PS + 10 * PS * (k % 5) for k in range(len(BITS))]
        clock_r, clock_f = clocks(450 * PS, 440 * PS)
        result = code0_early(boundaries(), BITS, data_edges(delays), clock_r, clock_f, UI)
        entries = [delays[k] for k in range(len(BITS)) if BITS[k] != ([1] + BITS[:-1])[k]]
        centre = 0.5 * (max(entries) + min(entries) + UI)
        self.assertAlmostEqual(result["centre"], centre, delta=CLOSE)
        self.assertAlmostEqual(result["clock"], 450 * PS, delta=CLOSE)
        self.assertAlmostEqual(result["early"], centre - 450 * PS, delta=CLOSE)

    def test_late_clock_is_negative(self):
        delays = [100 * PS] * len(BITS)
        clock_r, clock_f = clocks(600 * PS, 600 * PS)
        result = code0_early(boundaries(), BITS, data_edges(delays), clock_r, clock_f, UI)
        self.assertAlmostEqual(result["early"], 100 * PS + UI / 2 - 600 * PS, delta=CLOSE)
        self.assertLess(result["early"], 0)

    def test_later_clock_wins_in_either_order(self):
        delays = [100 * PS] * len(BITS)
        for rise, fall in ((450 * PS, 420 * PS), (420 * PS, 450 * PS)):
            with self.subTest(rise=rise, fall=fall):
                clock_r, clock_f = clocks(rise, fall)
                result = code0_early(boundaries(), BITS, data_edges(delays), clock_r, clock_f, UI)
                self.assertAlmostEqual(result["clock"], 450 * PS, delta=CLOSE)

    def test_data_delay_moves_the_centre_one_for_one(self):
        clock_r, clock_f = clocks(450 * PS, 450 * PS)
        first = code0_early(boundaries(), BITS, data_edges([100 * PS] * len(BITS)), clock_r, clock_f, UI)
        second = code0_early(boundaries(), BITS, data_edges([180 * PS] * len(BITS)), clock_r, clock_f, UI)
        self.assertAlmostEqual(second["early"] - first["early"], 80 * PS, delta=CLOSE)

    def test_missing_or_extra_edges_fail(self):
        delays = [100 * PS] * len(BITS)
        clock_r, clock_f = clocks(450 * PS, 450 * PS)
        edges = data_edges(delays)
        for broken in (edges[1:], numpy.sort(numpy.append(edges, START + 2 * UI + 300 * PS))):
            with self.subTest(count=broken.size), self.assertRaises(ValueError):
                code0_early(boundaries(), BITS, broken, clock_r, clock_f, UI)
        with self.assertRaises(ValueError):
            code0_early(boundaries(len(BITS) - 1), BITS, edges, clock_r, clock_f, UI)
        with self.assertRaises(ValueError):
            code0_early(numpy.delete(boundaries(len(BITS) + 1), 3), BITS, edges, clock_r, clock_f, UI)
        with self.assertRaises(ValueError):
            code0_early(boundaries(), BITS, edges, clock_r[:2], clock_f, UI)

    def test_garbled_input_fails(self):
        delays = [100 * PS] * len(BITS)
        clock_r, clock_f = clocks(450 * PS, 450 * PS)
        edges = data_edges(delays)
        for bits in (None, [], [0, 2, 1], "0110"):
            with self.subTest(bits=bits), self.assertRaises(ValueError):
                code0_early(boundaries(), bits, edges, clock_r, clock_f, UI)
        for garbled in ([1e-9, float("nan")], [2e-9, 1e-9], None):
            with self.subTest(edges=garbled), self.assertRaises(ValueError):
                code0_early(boundaries(), BITS, garbled, clock_r, clock_f, UI)
        with self.assertRaises(ValueError):
            code0_early(boundaries(), BITS, edges, clock_r, clock_f, -UI)


class BoundaryStepTest(unittest.TestCase):

    def test_known_steps(self):
        delays = {3: 100 * PS, 4: 118 * PS, 7: 200 * PS, 8: 226 * PS}
        step, reversed_pairs = boundary_steps(delays, [3, 4, 7, 8])
        self.assertAlmostEqual(step, 26 * PS, delta=CLOSE)
        self.assertEqual(reversed_pairs, 0)

    def test_larger_step_wins_in_either_order(self):
        for first, second in ((12, 31), (31, 12)):
            with self.subTest(first=first, second=second):
                delays = {3: 0.0, 4: first * PS, 7: 100 * PS, 8: (100 + second) * PS}
                self.assertAlmostEqual(boundary_steps(delays, [3, 4, 7, 8])[0], 31 * PS, delta=CLOSE)

    def test_reversal_is_counted(self):
        delays = {3: 100 * PS, 4: 95 * PS, 7: 200 * PS, 8: 220 * PS}
        step, reversed_pairs = boundary_steps(delays, [3, 4, 7, 8])
        self.assertAlmostEqual(step, 20 * PS, delta=CLOSE)
        self.assertEqual(reversed_pairs, 1)

    def test_missing_partner_fails(self):
        with self.assertRaises(ValueError):
            boundary_steps({3: 100 * PS, 7: 200 * PS, 8: 220 * PS}, [3, 7, 8])
        with self.assertRaises(ValueError):
            boundary_steps({4: 100 * PS, 8: 200 * PS}, [4, 8])


class HeldStepTest(unittest.TestCase):

    def test_known_steps_over_adjacent_codes_only(self):
        # 23 to 88 is no step, however large the gap
        delays = {20: 960 * PS, 21: 985 * PS, 22: 1006 * PS, 23: 1033 * PS, 88: 2485 * PS, 89: 2510 * PS}
        step, reversed_steps = held_steps(delays)
        self.assertAlmostEqual(step, 27 * PS, delta=CLOSE)
        self.assertEqual(reversed_steps, 0)

    def test_larger_step_wins_in_either_order(self):
        for first, second in ((25, 32), (32, 25)):
            with self.subTest(first=first, second=second):
                delays = {20: 0.0, 21: first * PS, 22: (first + second) * PS}
                self.assertAlmostEqual(held_steps(delays)[0], 32 * PS, delta=CLOSE)

    def test_reversal_is_counted(self):
        step, reversed_steps = held_steps({20: 100 * PS, 21: 96 * PS, 22: 120 * PS})
        self.assertAlmostEqual(step, 24 * PS, delta=CLOSE)
        self.assertEqual(reversed_steps, 1)

    def test_no_adjacent_codes_fails(self):
        for delays in ({}, {20: 100 * PS}, {20: 100 * PS, 22: 130 * PS}):
            with self.subTest(delays=delays), self.assertRaises(ValueError):
                held_steps(delays)

    @staticmethod
    def group(rise, fall):
        return {True: {code: value * PS for code, value in rise.items()},
                False: {code: value * PS for code, value in fall.items()}}

    def test_summary_takes_the_worse_clock_in_either_order(self):
        even = {20: 960, 21: 986, 22: 1012}
        uneven = {20: 948, 21: 981, 22: 1005}
        for rise, fall in ((even, uneven), (uneven, even)):
            with self.subTest(rise=rise[20]):
                figures, _ = held_summary([self.group(rise, fall)])
                self.assertAlmostEqual(figures["dqs_held_step_ps"], 33.0, delta=1e-6)
        figures, delays = held_summary([self.group(even, uneven), self.group({88: 2485, 89: 2470}, {88: 2464, 89: 2491})])
        self.assertAlmostEqual(figures["dqs_held_step_r_ps"], 26.0, delta=1e-6)
        self.assertAlmostEqual(figures["dqs_held_step_f_ps"], 33.0, delta=1e-6)
        self.assertEqual(figures["dqs_held_reversals"], 1)
        self.assertEqual(sorted(delays[False]), [20, 21, 22, 88, 89])


class GateDelayTest(unittest.TestCase):

    # dqs_in falls on a rising DQS edge; the gate output rises 58 ps later and falls 72 ps after
    # each dqs_in rise
    FALLS = START + 2 * UI * numpy.arange(4)
    RISES = FALLS + UI

    def edges(self):
        return ({"rise": self.RISES, "fall": self.FALLS},
                {"rise": self.FALLS + 58 * PS, "fall": self.RISES + 72 * PS})

    def test_known_delays_of_each_edge(self):
        dqs_in, gated = self.edges()
        self.assertAlmostEqual(gate_delays(dqs_in, gated, True), 58 * PS, delta=CLOSE)
        self.assertAlmostEqual(gate_delays(dqs_in, gated, False), 72 * PS, delta=CLOSE)

    def test_mean_over_the_burst(self):
        dqs_in, gated = self.edges()
        gated["rise"] = self.FALLS + numpy.array([56, 58, 60, 62]) * PS
        self.assertAlmostEqual(gate_delays(dqs_in, gated, True), 59 * PS, delta=CLOSE)

    def test_missing_or_garbled_edges_fail(self):
        dqs_in, gated = self.edges()
        with self.assertRaises(ValueError):
            gate_delays(dqs_in, {"rise": self.FALLS[:2] + 58 * PS, "fall": gated["fall"]}, True)
        for garbled in (None, [], [1e-9, float("nan")], [2e-9, 1e-9]):
            with self.subTest(edges=garbled), self.assertRaises(ValueError):
                gate_delays({"rise": self.RISES, "fall": garbled}, gated, True)
        with self.assertRaises(KeyError):
            gate_delays({"rise": self.RISES}, gated, True)


class StaticSummaryTest(unittest.TestCase):

    @staticmethod
    def group(rise, fall):
        return {True: {code: value * PS for code, value in rise.items()},
                False: {code: value * PS for code, value in fall.items()}}

    def test_groups_merge_and_worst_edge_wins_in_either_order(self):
        short = self.group({3: 100, 4: 112}, {3: 104, 4: 130})
        long = self.group({123: 3000, 124: 3015}, {123: 3010, 124: 3020})
        for groups in ([short, long], [long, short]):
            with self.subTest(first=sorted(groups[0][True])[0]):
                figures = static_summary(groups)
                self.assertAlmostEqual(figures["dqs_static_step_ps"], 26.0, delta=1e-6)
                self.assertEqual(figures["dqs_static_reversals"], 0)
                self.assertAlmostEqual(figures["dqs_static_004_ps"], 121.0, delta=1e-6)
                self.assertAlmostEqual(figures["dqs_static_123_ps"], 3005.0, delta=1e-6)

        swapped = static_summary([self.group({3: 104, 4: 130}, {3: 100, 4: 112}), long])
        self.assertAlmostEqual(swapped["dqs_static_step_ps"], 26.0, delta=1e-6)

    def test_reversals_add_over_both_edges(self):
        figures = static_summary([self.group({3: 100, 4: 96, 7: 200, 8: 190}, {3: 100, 4: 97, 7: 200, 8: 215})])
        self.assertEqual(figures["dqs_static_reversals"], 3)
        self.assertAlmostEqual(figures["dqs_static_step_ps"], 15.0, delta=1e-6)

    def test_pair_split_across_groups_is_still_found_and_a_lone_code_fails(self):
        figures = static_summary([self.group({3: 100}, {3: 100}), self.group({4: 120}, {4: 110})])
        self.assertAlmostEqual(figures["dqs_static_step_ps"], 20.0, delta=1e-6)
        with self.assertRaises(ValueError):
            static_summary([self.group({3: 100}, {3: 100}), self.group({8: 120}, {8: 110})])
        with self.assertRaises(ValueError):
            static_summary([])


class ClockSkewTest(unittest.TestCase):

    def test_known_skew_and_sign(self):
        rises = START + 2 * UI * numpy.arange(4)
        falls = rises + UI
        self.assertAlmostEqual(clock_skew(rises, falls, rises + 500 * PS, falls + 488 * PS), 12 * PS,
                               delta=CLOSE)
        self.assertAlmostEqual(clock_skew(rises, falls, rises + 488 * PS, falls + 500 * PS), -12 * PS,
                               delta=CLOSE)

    def test_missing_clock_fails(self):
        rises = START + 2 * UI * numpy.arange(4)
        falls = rises + UI
        with self.assertRaises(ValueError):
            clock_skew(rises, falls, rises[:-1] + 500 * PS, falls + 500 * PS)


if __name__ == "__main__":
    unittest.main()


class DutyCycleCorrectorTest(unittest.TestCase):
    RISE = 2e-9
    FALL = RISE + UI

    def clocks(self, offsets):
        """Clocks whose clk_f less clk_r less one UI is offsets[code], each with an earlier edge too."""
        clocks_r = [numpy.array([0.5e-9, self.RISE + 120 * PS]) for _ in offsets]
        clocks_f = [numpy.array([0.4e-9, self.FALL + 120 * PS + offset]) for offset in offsets]
        return clocks_r, clocks_f

    def test_known_table(self):
        offsets = [(8 - code) * 10 * PS + 3 * PS for code in range(16)]
        table = dcc_table(self.RISE, self.FALL, *self.clocks(offsets))
        self.assertTrue(numpy.allclose(table, numpy.array(offsets), atol=CLOSE))
        figures = dcc_figures_from(table)
        self.assertAlmostEqual(figures["dcc_ps"][0], 80 * PS, delta=CLOSE)
        self.assertAlmostEqual(figures["dcc_up_ps"], -70 * PS, delta=CLOSE)
        self.assertAlmostEqual(figures["dcc_down_ps"], 80 * PS, delta=CLOSE)
        self.assertAlmostEqual(figures["dcc_step_max_ps"], 10 * PS, delta=CLOSE)
        self.assertAlmostEqual(figures["dcc_step_min_ps"], 10 * PS, delta=CLOSE)
        self.assertAlmostEqual(figures["dcc_centre_skew_ps"], 3 * PS, delta=CLOSE)
        self.assertEqual(figures["dcc_reversals"], 0)

    def test_unequal_steps_both_orders(self):
        steps = [12 * PS if code % 2 else 6 * PS for code in range(15)]
        falling = numpy.concatenate([[0.0], -numpy.cumsum(steps)])
        for table in (falling, falling[::-1]):
            with self.subTest(first=table[0]):
                figures = dcc_figures_from(table)
                if table[0] == 0.0:
                    self.assertAlmostEqual(figures["dcc_step_max_ps"], 12 * PS, delta=CLOSE)
                    self.assertAlmostEqual(figures["dcc_step_min_ps"], 6 * PS, delta=CLOSE)
                    self.assertEqual(figures["dcc_reversals"], 0)
                else:
                    # clk_f later at every step up is the wrong sign
                    self.assertEqual(figures["dcc_reversals"], 15)
                    self.assertLess(figures["dcc_step_max_ps"], 0)

    def test_missing_or_garbled_input(self):
        clocks_r, clocks_f = self.clocks([0.0] * 16)
        clocks_f[5] = numpy.array([0.4e-9])
        with self.assertRaises(ValueError):
            dcc_table(self.RISE, self.FALL, clocks_r, clocks_f)
        with self.assertRaises(ValueError):
            dcc_table(self.RISE, self.FALL, clocks_r, clocks_f[:15])
        with self.assertRaises(ValueError):
            dcc_figures_from([0.0] * 8)
        with self.assertRaises(ValueError):
            dcc_figures_from([0.0] * 8 + [float("nan")] * 8)
