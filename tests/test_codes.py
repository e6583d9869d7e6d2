import unittest

from kabdq import codes


def tag(bin_name="full", celsius=25.0, volts=1.2):
    return codes.Tag(codes.Conditions.present(bin_name, celsius, volts), "tests")


class BandTest(unittest.TestCase):
    def test_corners_fall_in_distinct_bands(self):
        self.assertEqual(codes.temperature_band(25.0), 2)
        self.assertEqual(codes.temperature_band(105.0), 4)
        self.assertEqual(codes.temperature_band(-40.0), 0)
        self.assertEqual(codes.supply_band(1.2), 1)
        self.assertEqual(codes.supply_band(1.14), 0)
        self.assertEqual(codes.supply_band(1.26), 2)

    def test_band_edge_belongs_to_the_band_above(self):
        self.assertEqual(codes.temperature_band(19.999), 1)
        self.assertEqual(codes.temperature_band(20.0), 2)

    def test_reading_outside_the_range_fails(self):
        for bad in (-41.0, 106.0, float("nan"), None, "25"):
            with self.assertRaises(ValueError):
                codes.temperature_band(bad)
        with self.assertRaises(ValueError):
            codes.supply_band(1.3)

    def test_unknown_bin_fails(self):
        with self.assertRaises(ValueError):
            codes.Conditions.present("quarter", 25.0, 1.2)


class CodeTest(unittest.TestCase):
    def test_bits_are_least_significant_first(self):
        code = codes.Code("drv_pu", 0b000110, 6, tag())
        self.assertEqual(code.bits(), [0, 1, 1, 0, 0, 0])

    def test_code_that_does_not_fit_fails(self):
        with self.assertRaises(ValueError):
            codes.Code("vref", 64, 6, tag())
        with self.assertRaises(ValueError):
            codes.Code("vref", -1, 6, tag())
        with self.assertRaises(ValueError):
            codes.Code("vref", 3.0, 6, tag())

    def test_stale_tags_are_named(self):
        present = codes.Conditions.present("full", 25.0, 1.2)
        code_set = codes.CodeSet([codes.Code("vref", 40, 6, tag()),
                                  codes.Code("drv_pd", 30, 6, tag(celsius=90.0)),
                                  codes.Code("drv_pu", 30, 6, tag(bin_name="half"))])
        self.assertEqual(code_set.stale(present), ["drv_pd", "drv_pu"])

    def test_same_name_twice_fails(self):
        with self.assertRaises(ValueError):
            codes.CodeSet([codes.Code("vref", 1, 6, tag()), codes.Code("vref", 2, 6, tag())])


class ReadBackTest(unittest.TestCase):
    def test_known_code(self):
        self.assertEqual(codes.read_back([1.2, 0.0, 1.19, 0.01, 0.0, 1.2], 1.2), 0b100101)

    def test_bit_order_is_not_reversed(self):
        volts = [1.2, 0.0, 0.0, 0.0, 0.0, 0.0]
        self.assertEqual(codes.read_back(volts, 1.2), 1)
        self.assertEqual(codes.read_back(list(reversed(volts)), 1.2), 32)

    def test_level_near_mid_supply_fails(self):
        with self.assertRaises(ValueError):
            codes.read_back([1.2, 0.6, 0.0], 1.2)

    def test_missing_or_garbled_input_fails(self):
        with self.assertRaises(ValueError):
            codes.read_back([], 1.2)
        with self.assertRaises(ValueError):
            codes.read_back([float("nan")], 1.2)
        with self.assertRaises(ValueError):
            codes.read_back([1.2], 0.0)


if __name__ == "__main__":
    unittest.main()
