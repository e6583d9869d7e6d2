import unittest

from kabdq.measure.taps import assemble_codes, assembly_error

STAGES = 32
FINE_SOURCE = 2
# a uniform line, 40 ps forward and 50 ps back a stage, 22 ps fine steps, 200 ps at code 0
FORWARD_PS = 40.0
BACK_PS = 50.0
FINE_PS = 22.0
CODE0_PS = 200.0


def ideal(code):
    coarse, step = divmod(code, 4)
    return CODE0_PS + coarse * (FORWARD_PS + BACK_PS) + step * FINE_PS


def traversal(slow_segment=None, slow_ps=0.0):
    """Arrival times of the code-127 edge, which turns at stage 31 and returns to stage 0.

    Return segment k runs from stage k + 1 back to stage k, and one of them may be slow.
    """
    forward = {stage: 1000.0 + FORWARD_PS * stage for stage in range(STAGES)}
    segment = [BACK_PS + (slow_ps if k == slow_segment else 0.0) for k in range(STAGES - 1)]
    back = {STAGES - 1: forward[STAGES - 1] + 30.0}
    for stage in range(STAGES - 2, -1, -1):
        back[stage] = back[stage + 1] + segment[stage]
    return forward, back


def direct_codes(codes):
    return {code: ideal(code) for code in codes}


BASE_CODES = list(range(12)) + [127]


class AssembleTest(unittest.TestCase):

    def test_uniform_line_comes_out_exact(self):
        forward, back = traversal()
        delays = assemble_codes(direct_codes(BASE_CODES), forward, back, STAGES, FINE_SOURCE)
        self.assertEqual(sorted(delays), list(range(128)))
        for code in (12, 13, 50, 64, 99, 126):
            with self.subTest(code=code):
                self.assertAlmostEqual(delays[code], ideal(code), delta=1e-9)

    def test_gap_to_the_last_code_is_spread_evenly(self):
        forward, back = traversal()
        direct = direct_codes(BASE_CODES)
        # the last code simulated 29 ps later than the traversal says, 1 ps for each of 29 stages
        direct[127] += 29.0
        delays = assemble_codes(direct, forward, back, STAGES, FINE_SOURCE)
        self.assertAlmostEqual(delays[48], ideal(48) + 10.0, delta=1e-9)
        self.assertAlmostEqual(delays[49], ideal(49) + 10.0, delta=1e-9)
        self.assertAlmostEqual(delays[124], ideal(124) + 29.0, delta=1e-9)

    def test_direct_codes_win_over_assembly(self):
        forward, back = traversal()
        direct = direct_codes(BASE_CODES + [64])
        direct[64] += 7.0
        delays = assemble_codes(direct, forward, back, STAGES, FINE_SOURCE)
        self.assertAlmostEqual(delays[64], ideal(64) + 7.0, delta=1e-9)
        self.assertAlmostEqual(delays[65], ideal(65) + 7.0, delta=1e-9)

    def test_slow_stage_shows_only_past_it(self):
        forward, back = traversal(slow_segment=20, slow_ps=20.0)
        direct = direct_codes(BASE_CODES)
        direct[127] += 20.0
        delays = assemble_codes(direct, forward, back, STAGES, FINE_SOURCE)
        self.assertAlmostEqual(delays[80] - delays[76], FORWARD_PS + BACK_PS, delta=1e-9)
        self.assertAlmostEqual(delays[84] - delays[80], FORWARD_PS + BACK_PS + 20.0, delta=1e-9)

        # forward and return times swapped move the slow step and turn it smaller
        swapped = assemble_codes(direct, back, forward, STAGES, FINE_SOURCE)
        self.assertGreater(abs(swapped[84] - swapped[80] - delays[84] + delays[80]), 30.0)

    def test_missing_or_garbled_input_fails(self):
        forward, back = traversal()
        direct = direct_codes(BASE_CODES)
        for missing in (8, 11, 127):
            partial = dict(direct)
            del partial[missing]
            with self.subTest(missing=missing), self.assertRaises(ValueError):
                assemble_codes(partial, forward, back, STAGES, FINE_SOURCE)
        # code 4 lies below the fine source and nothing else can give it
        partial = dict(direct)
        del partial[4]
        with self.assertRaises(ValueError):
            assemble_codes(partial, forward, back, STAGES, FINE_SOURCE)
        short = dict(forward)
        del short[17]
        bad_values = dict(back)
        bad_values[3] = float("nan")
        for arguments in ((direct, short, back), (direct, forward, bad_values), (None, forward, back),
                          ({**direct, 128: 1.0}, forward, back), ({**direct, 2.5: 1.0}, forward, back),
                          ({**direct, 3: "1"}, forward, back), (direct, [1.0] * STAGES, back)):
            with self.subTest(arguments=arguments), self.assertRaises(ValueError):
                assemble_codes(*arguments, STAGES, FINE_SOURCE)
        for stages, fine_source in ((1, 0), (STAGES, STAGES - 1), (STAGES, -1), (STAGES, 2.0), (None, 2)):
            with self.subTest(stages=stages, fine_source=fine_source), self.assertRaises(ValueError):
                assemble_codes(direct, forward, back, stages, fine_source)


class AssemblyErrorTest(unittest.TestCase):

    ASSEMBLED = {10: 100.0, 20: 200.0, 30: 300.0}

    def test_largest_gap_in_either_order(self):
        self.assertAlmostEqual(assembly_error(self.ASSEMBLED, {10: 103.0, 20: 195.0}), 5.0, delta=1e-12)
        self.assertAlmostEqual(assembly_error(self.ASSEMBLED, {20: 195.0, 10: 103.0}), 5.0, delta=1e-12)
        self.assertAlmostEqual(assembly_error(self.ASSEMBLED, {10: 95.0, 30: 303.0}), 5.0, delta=1e-12)
        self.assertAlmostEqual(assembly_error(self.ASSEMBLED, {30: 303.0, 10: 95.0}), 5.0, delta=1e-12)

    def test_exact_checks_give_zero(self):
        self.assertEqual(assembly_error(self.ASSEMBLED, {30: 300.0}), 0.0)

    def test_missing_or_garbled_input_fails(self):
        for assembled, checks in ((self.ASSEMBLED, {}), (self.ASSEMBLED, None), ({}, {10: 1.0}),
                                  (self.ASSEMBLED, {40: 1.0}), (self.ASSEMBLED, {10: float("nan")}),
                                  ({10: None}, {10: 1.0})):
            with self.subTest(assembled=assembled, checks=checks), self.assertRaises(ValueError):
                assembly_error(assembled, checks)


if __name__ == "__main__":
    unittest.main()
