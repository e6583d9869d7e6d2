import unittest

import numpy

from kabdq.measure.timing import (bit_centre, burst_delay, complement_skew, delays_to_next, duty_cycle_distortion,
                                  first_after, first_within, grid_offsets, hold_time, setup_time,
                                  signed_worst, single_edge, unmatched_windows, window_delays)

UI = 781.25e-12
PS = 1e-12
CLOSE = 1e-3 * PS

GARBLED_EDGES = (None, [], [1e-9, float("nan")], [2e-9, 1e-9], ["1e-9"], [[1e-9, 2e-9]])


class DutyCycleDistortionTest(unittest.TestCase):

    def test_long_high_and_short_low(self):
        edges = [0.0, UI + 18.75 * PS, 2 * UI, 3 * UI]
        self.assertAlmostEqual(duty_cycle_distortion(edges, UI), 18.75 * PS, delta=CLOSE)

    def test_larger_deviation_wins_in_either_order(self):
        early_short = [0.0, UI + 10 * PS, 2 * UI - 10 * PS, 3 * UI]
        late_short = [0.0, UI - 20 * PS, 2 * UI - 10 * PS, 3 * UI]
        for edges in (early_short, late_short):
            with self.subTest(edges=edges):
                self.assertAlmostEqual(duty_cycle_distortion(edges, UI), 20 * PS, delta=CLOSE)

    def test_widths_of_several_ui(self):
        edges = [0.0, 2 * UI + 20 * PS, 3 * UI, 6 * UI - 7 * PS]
        self.assertAlmostEqual(duty_cycle_distortion(edges, UI), 20 * PS, delta=CLOSE)

    def test_clean_edges_give_zero(self):
        self.assertEqual(duty_cycle_distortion([UI, 2 * UI, 4 * UI, 5 * UI], UI), 0.0)

    def test_bad_input_fails(self):
        for edges in GARBLED_EDGES + ([0.0, UI],):
            with self.subTest(edges=edges), self.assertRaises(ValueError):
                duty_cycle_distortion(edges, UI)
        for ui in (0.0, -UI, None, float("inf")):
            with self.subTest(ui=ui), self.assertRaises(ValueError):
                duty_cycle_distortion([0.0, UI, 2 * UI], ui)


class GridOffsetsTest(unittest.TestCase):

    def test_offsets_from_a_quarter_ui_early_to_three_quarters_late(self):
        origin = 1e-9
        edges = origin + 3 * UI + numpy.array([-190, -100, 100, 500, 600]) * PS
        offsets = grid_offsets(edges, origin, UI, -UI / 4)
        expected = numpy.array([-190, -100, 100, 500, 600 - 781.25]) * PS
        self.assertTrue(numpy.allclose(offsets, expected, rtol=0, atol=CLOSE), offsets)

    def test_earliest_moves_the_range(self):
        offsets = grid_offsets([3 * UI - 100 * PS], 0.0, UI, 0.0)
        self.assertAlmostEqual(offsets[0], UI - 100 * PS, delta=CLOSE)

    def test_bad_input_fails(self):
        for edges in GARBLED_EDGES:
            with self.subTest(edges=edges), self.assertRaises(ValueError):
                grid_offsets(edges, 0.0, UI, 0.0)
        for origin, ui, earliest in ((None, UI, 0.0), (0.0, 0.0, 0.0), (0.0, UI, float("nan"))):
            with self.subTest(origin=origin, ui=ui, earliest=earliest), self.assertRaises(ValueError):
                grid_offsets([1e-9], origin, ui, earliest)


class SingleEdgeTest(unittest.TestCase):

    EDGES = [1e-9, 2e-9, 2.3e-9]

    def test_the_one_near_edge(self):
        self.assertEqual(single_edge(self.EDGES, 1.2e-9, 0.5e-9), 1e-9)

    def test_none_or_several_fail(self):
        for moment in (5e-9, 2.2e-9):
            with self.subTest(moment=moment), self.assertRaises(ValueError):
                single_edge(self.EDGES, moment, 0.5e-9)

    def test_bad_input_fails(self):
        for edges in GARBLED_EDGES:
            with self.subTest(edges=edges), self.assertRaises(ValueError):
                single_edge(edges, 1e-9, 0.5e-9)
        for moment, tolerance in ((None, 0.5e-9), (1e-9, 0.0), (1e-9, -0.5e-9), (float("inf"), 0.5e-9)):
            with self.subTest(moment=moment, tolerance=tolerance), self.assertRaises(ValueError):
                single_edge(self.EDGES, moment, tolerance)


class BitCentreTest(unittest.TestCase):

    START = 5e-9

    def test_centre_from_both_edges(self):
        edges = [self.START - 3 * UI, self.START + 10 * PS, self.START + UI - 20 * PS, self.START + 3 * UI]
        self.assertAlmostEqual(bit_centre(edges, self.START, UI), self.START + UI / 2 - 5 * PS, delta=CLOSE)

    def test_late_edges_move_the_centre_late(self):
        edges = [self.START + 100 * PS, self.START + UI + 100 * PS]
        self.assertAlmostEqual(bit_centre(edges, self.START, UI), self.START + UI / 2 + 100 * PS, delta=CLOSE)

    def test_missing_or_doubled_edge_gives_none(self):
        for edges in ([self.START], [self.START + UI], [self.START, self.START + 0.1 * UI, self.START + UI]):
            with self.subTest(edges=edges):
                self.assertIsNone(bit_centre(edges, self.START, UI))

    def test_bad_input_fails(self):
        for edges in GARBLED_EDGES:
            with self.subTest(edges=edges), self.assertRaises(ValueError):
                bit_centre(edges, self.START, UI)
        for start, ui in ((None, UI), (self.START, 0.0), (self.START, -UI)):
            with self.subTest(start=start, ui=ui), self.assertRaises(ValueError):
                bit_centre([self.START, self.START + UI], start, ui)


class SignedWorstTest(unittest.TestCase):

    def test_keeps_the_sign_in_either_order(self):
        self.assertEqual(signed_worst([-3.0, 2.0]), -3.0)
        self.assertEqual(signed_worst([2.0, -3.0]), -3.0)
        self.assertEqual(signed_worst([3.0, -2.0]), 3.0)
        self.assertEqual(signed_worst([-2.0, 3.0]), 3.0)

    def test_bad_input_fails(self):
        for values in (None, [], [1.0, float("nan")], ["1"]):
            with self.subTest(values=values), self.assertRaises(ValueError):
                signed_worst(values)


class ComplementSkewTest(unittest.TestCase):

    NS = 1e-9
    RISING = [0.0, 2 * NS, 4 * NS]
    FALLING = [1 * NS, 3 * NS]
    # the complement falls with the clock's rises and rises with its falls, a few ps apart
    COMPLEMENT_FALLING = [5 * PS, 2 * NS - 3 * PS, 4 * NS + 1 * PS]
    COMPLEMENT_RISING = [1 * NS + 2 * PS, 3 * NS + 4 * PS]

    def test_worst_pair(self):
        skew = complement_skew(self.RISING, self.FALLING, self.COMPLEMENT_RISING, self.COMPLEMENT_FALLING)
        self.assertAlmostEqual(skew, 5 * PS, delta=CLOSE)

    def test_falling_pair_can_be_the_worst(self):
        skew = complement_skew(self.RISING, self.FALLING, [1 * self.NS + 2 * PS, 3 * self.NS + 9 * PS],
                               self.COMPLEMENT_FALLING)
        self.assertAlmostEqual(skew, 9 * PS, delta=CLOSE)

    def test_complement_edges_swapped_show_a_half_period(self):
        skew = complement_skew(self.RISING, self.FALLING, self.COMPLEMENT_FALLING, self.COMPLEMENT_RISING)
        self.assertGreater(skew, 0.9 * self.NS)

    def test_clock_that_never_switched_fails(self):
        for index in range(4):
            edges = [self.RISING, self.FALLING, self.COMPLEMENT_RISING, self.COMPLEMENT_FALLING]
            edges[index] = []
            with self.subTest(index=index), self.assertRaises(ValueError):
                complement_skew(*edges)


class SetupHoldTest(unittest.TestCase):

    NS = 1e-9
    CLOCK = [1 * NS, 2 * NS, 3 * NS]
    DATA = [0.7 * NS, 1.9 * NS, 2.2 * NS, 2.95 * NS]

    def test_setup_and_hold(self):
        self.assertAlmostEqual(setup_time(self.CLOCK, self.DATA), 0.05 * self.NS, delta=CLOSE)
        self.assertAlmostEqual(hold_time(self.CLOCK, self.DATA), 0.2 * self.NS, delta=CLOSE)

    def test_worst_clock_edge_first(self):
        data = [0.96 * self.NS, 1.05 * self.NS, 1.9 * self.NS, 2.7 * self.NS]
        self.assertAlmostEqual(setup_time(self.CLOCK, data), 0.04 * self.NS, delta=CLOSE)
        self.assertAlmostEqual(hold_time(self.CLOCK, data), 0.05 * self.NS, delta=CLOSE)

    def test_clock_and_data_swapped_differ(self):
        self.assertAlmostEqual(setup_time(self.DATA, self.CLOCK), 0.2 * self.NS, delta=CLOSE)
        self.assertAlmostEqual(hold_time(self.DATA, self.CLOCK), 0.05 * self.NS, delta=CLOSE)

    def test_data_on_the_clock_edge_has_no_setup(self):
        self.assertEqual(setup_time(self.CLOCK, [0.5 * self.NS, 2 * self.NS]), 0.0)
        self.assertAlmostEqual(hold_time(self.CLOCK, [0.5 * self.NS, 2 * self.NS]), 1 * self.NS, delta=CLOSE)

    def test_clock_edges_without_data_around_them_are_left_out(self):
        self.assertAlmostEqual(setup_time(self.CLOCK, [1.5 * self.NS]), 0.5 * self.NS, delta=CLOSE)
        self.assertAlmostEqual(hold_time(self.CLOCK, [1.5 * self.NS]), 0.5 * self.NS, delta=CLOSE)

    def test_no_data_on_one_side_fails(self):
        with self.assertRaises(ValueError):
            setup_time(self.CLOCK, [4 * self.NS])
        with self.assertRaises(ValueError):
            hold_time(self.CLOCK, [0.5 * self.NS])

    def test_bad_input_fails(self):
        for edges in GARBLED_EDGES:
            for function in (setup_time, hold_time):
                with self.subTest(edges=edges, function=function.__name__):
                    with self.assertRaises(ValueError):
                        function(self.CLOCK, edges)
                    with self.assertRaises(ValueError):
                        function(edges, self.DATA)


class DelayTest(unittest.TestCase):

    NS = 1e-9

    def test_first_after(self):
        self.assertEqual(first_after([1 * self.NS, 2 * self.NS, 3 * self.NS], 2 * self.NS), 3 * self.NS)
        self.assertEqual(first_after([1 * self.NS, 2 * self.NS, 3 * self.NS], 0.0), 1 * self.NS)
        with self.assertRaises(ValueError):
            first_after([1 * self.NS, 2 * self.NS], 2 * self.NS)

    def test_delays_to_the_next_end(self):
        delays = delays_to_next([1 * self.NS, 3 * self.NS], [0.5 * self.NS, 1.4 * self.NS, 3.25 * self.NS])
        self.assertTrue(numpy.allclose(delays, [0.4 * self.NS, 0.25 * self.NS], rtol=0, atol=CLOSE), delays)

    def test_start_without_an_end_fails(self):
        with self.assertRaises(ValueError):
            delays_to_next([1 * self.NS, 3 * self.NS], [1.4 * self.NS, 3 * self.NS])

    def test_bad_input_fails(self):
        for edges in GARBLED_EDGES:
            with self.subTest(edges=edges):
                with self.assertRaises(ValueError):
                    first_after(edges, 0.0)
                with self.assertRaises(ValueError):
                    delays_to_next(edges, [1 * self.NS])
                with self.assertRaises(ValueError):
                    delays_to_next([0.0], edges)
        with self.assertRaises(ValueError):
            first_after([1 * self.NS], None)


class WindowTest(unittest.TestCase):

    NS = 1e-9
    STARTS = [1 * NS, 3 * NS, 5 * NS]
    ENDS = [0.5 * NS, 1.2 * NS, 3.45 * NS, 5.05 * NS, 5.5 * NS]

    def test_first_within(self):
        self.assertEqual(first_within(self.ENDS, 1 * self.NS, 4 * self.NS), 1.2 * self.NS)
        self.assertEqual(first_within(self.ENDS, 1.2 * self.NS, 4 * self.NS), 3.45 * self.NS)
        for start, stop in ((1.3 * self.NS, 3.4 * self.NS), (6 * self.NS, 7 * self.NS)):
            with self.subTest(start=start, stop=stop), self.assertRaises(ValueError):
                first_within(self.ENDS, start, stop)

    def test_window_delays(self):
        windows = [(0.8 * self.NS, 2 * self.NS), (2.5 * self.NS, 4 * self.NS), (4.5 * self.NS, 6 * self.NS)]
        delays = window_delays(self.STARTS, self.ENDS, windows)
        self.assertTrue(numpy.allclose(delays, [0.2 * self.NS, 0.45 * self.NS, 0.05 * self.NS],
                                       rtol=0, atol=CLOSE), delays)

    def test_starts_and_ends_swapped_give_other_delays(self):
        delays = window_delays(self.ENDS, self.STARTS, [(0.0, 2 * self.NS)])
        self.assertAlmostEqual(delays[0], 0.5 * self.NS, delta=CLOSE)

    def test_window_without_its_edges_fails(self):
        for window in ((1.5 * self.NS, 2.5 * self.NS), (0.8 * self.NS, 1.1 * self.NS)):
            with self.subTest(window=window), self.assertRaises(ValueError):
                window_delays(self.STARTS, self.ENDS, [window])

    def test_bad_input_fails(self):
        for edges in GARBLED_EDGES:
            with self.subTest(edges=edges):
                with self.assertRaises(ValueError):
                    window_delays(edges, self.ENDS, [(0.0, 2 * self.NS)])
                with self.assertRaises(ValueError):
                    window_delays(self.STARTS, edges, [(0.0, 2 * self.NS)])
        for windows in (None, [], [(2 * self.NS, 1 * self.NS)], [(0.0,)], [(0.0, float("nan"))], [5.0]):
            with self.subTest(windows=windows), self.assertRaises(ValueError):
                window_delays(self.STARTS, self.ENDS, windows)
        for start, stop in ((2 * self.NS, 1 * self.NS), (None, 1 * self.NS), (0.0, float("inf"))):
            with self.subTest(start=start, stop=stop), self.assertRaises(ValueError):
                first_within(self.ENDS, start, stop)


class UnmatchedWindowsTest(unittest.TestCase):

    NS = 1e-9
    # a burst of one rising and one falling edge in each window
    WINDOWS = [(0.0, 10 * NS, [(2 * NS, True), (3 * NS, False)]),
               (10 * NS, 20 * NS, [(12 * NS, True), (13 * NS, False)])]

    def count(self, rising, falling, latest=0.5 * NS):
        return unmatched_windows(rising, falling, self.WINDOWS, latest)

    def test_edges_just_after_the_expected_ones_match(self):
        self.assertEqual(self.count([2.2 * self.NS, 12.3 * self.NS], [3.1 * self.NS, 13.4 * self.NS]), 0)

    def test_each_kind_of_miss_counts_its_window(self):
        cases = {
            "missing edge": ([2.2 * self.NS, 12.3 * self.NS], [13.4 * self.NS]),
            "extra edge": ([2.2 * self.NS, 5 * self.NS, 12.3 * self.NS], [3.1 * self.NS, 6 * self.NS, 13.4 * self.NS]),
            "too late": ([2.2 * self.NS, 12.3 * self.NS], [3.6 * self.NS, 13.4 * self.NS]),
            "before its edge": ([1.9 * self.NS, 12.3 * self.NS], [3.1 * self.NS, 13.4 * self.NS]),
            "directions swapped": ([3.1 * self.NS, 12.3 * self.NS], [2.2 * self.NS, 13.4 * self.NS]),
        }
        for name, (rising, falling) in cases.items():
            with self.subTest(case=name):
                self.assertEqual(self.count(rising, falling), 1)

    def test_a_signal_that_never_switched_misses_every_window(self):
        self.assertEqual(self.count([], []), 2)

    def test_bad_input_fails(self):
        good = ([2.2 * self.NS, 12.3 * self.NS], [3.1 * self.NS, 13.4 * self.NS])
        for edges in GARBLED_EDGES[:1] + GARBLED_EDGES[2:]:
            with self.subTest(edges=edges), self.assertRaises(ValueError):
                self.count(edges, good[1])
        for latest in (0.0, -1 * self.NS, None, float("nan")):
            with self.subTest(latest=latest), self.assertRaises(ValueError):
                self.count(*good, latest=latest)
        for windows in (None, [], [(0.0, 10 * self.NS)], [(10 * self.NS, 0.0, [(2 * self.NS, True)])],
                        [(0.0, 10 * self.NS, [])], [(0.0, 10 * self.NS, [(2 * self.NS, 1)])],
                        [(0.0, 10 * self.NS, [(3 * self.NS, True), (2 * self.NS, False)])]):
            with self.subTest(windows=windows), self.assertRaises(ValueError):
                unmatched_windows(*good, windows, 0.5 * self.NS)


if __name__ == "__main__":
    unittest.main()


class BurstDelayTest(unittest.TestCase):

    CK = 2 * UI

    def starts(self):
        return 5e-9 + self.CK * numpy.arange(4)

    def test_ends_later_than_the_next_start_pair_by_order(self):
        # 2.5 ns lies past the next start, so the next end after a start is the wrong one
        ends = self.starts() + numpy.array([2500, 2502, 2505, 2531]) * PS
        self.assertAlmostEqual(burst_delay(self.starts(), ends, 3, UI / 2), 2531 * PS, delta=CLOSE)
        self.assertAlmostEqual(burst_delay(self.starts(), ends, 0, UI / 2), 2500 * PS, delta=CLOSE)

    def test_a_missing_or_extra_end_fails(self):
        ends = self.starts() + 2500 * PS
        with self.assertRaises(ValueError):
            burst_delay(self.starts(), numpy.delete(ends, 1), 2, UI / 2)
        with self.assertRaises(ValueError):
            burst_delay(self.starts(), numpy.sort(numpy.append(ends, ends[0] + 400 * PS)), 3, UI / 2)

    def test_an_end_before_its_start_fails(self):
        with self.assertRaises(ValueError):
            burst_delay(self.starts(), self.starts() - 10 * PS, 3, UI / 2)

    def test_too_few_edges_or_a_bad_cycle_fail(self):
        ends = self.starts() + 500 * PS
        with self.assertRaises(ValueError):
            burst_delay(self.starts()[:3], ends, 3, UI / 2)
        with self.assertRaises(ValueError):
            burst_delay(self.starts(), ends[:3], 3, UI / 2)
        for cycle in (-1, 1.0, True, None):
            with self.subTest(cycle=cycle), self.assertRaises(ValueError):
                burst_delay(self.starts(), ends, cycle, UI / 2)
        with self.assertRaises(ValueError):
            burst_delay(self.starts(), ends, 3, 0.0)

    def test_garbled_edges_fail(self):
        for garbled in GARBLED_EDGES:
            with self.subTest(edges=garbled):
                with self.assertRaises(ValueError):
                    burst_delay(garbled, self.starts() + 500 * PS, 0, UI / 2)
                with self.assertRaises(ValueError):
                    burst_delay(self.starts(), garbled, 0, UI / 2)
