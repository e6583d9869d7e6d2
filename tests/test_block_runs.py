import tempfile
import unittest
from pathlib import Path
from types import SimpleNamespace

from kabdq.blocks import dqs_path, zq
from kabdq.interface import CK

CK_PS = CK * 1e12


class DeckTest(unittest.TestCase):

    def session(self, folder):
        netlist = Path(folder) / "cells.spice"
        netlist.write_text("* no cells\n")
        return SimpleNamespace(corner=SimpleNamespace(vdd=1.2), netlist=netlist,
                               deck_prelude=lambda title: f"* {title}\n")

    def test_klu_only_where_asked(self):
        with tempfile.TemporaryDirectory() as folder:
            session = self.session(folder)
            plain, _ = dqs_path.sweep_deck(session, [0, 1], "plain")
            fast, _ = dqs_path.sweep_deck(session, [0, 1], "fast", klu=True)
        self.assertNotIn(".option klu", plain)
        self.assertEqual(fast.count(".option klu"), 1)
        self.assertEqual(fast.replace(".option klu\n", "").replace("fast", "plain"), plain)

    def test_sweep_keeps_its_start(self):
        with tempfile.TemporaryDirectory() as folder:
            deck, _ = dqs_path.sweep_deck(self.session(folder), [0, 1], "plain")
        self.assertIn("vdd vdd 0 pwl(0 0 2n {vdd})", deck)

    def test_ring_starts_at_1_ns_on_a_quick_supply(self):
        with tempfile.TemporaryDirectory() as folder:
            deck, starts, stop = dqs_path.ring_deck(self.session(folder), [(0.5e-9, 2e-9)] * 3)
        self.assertIn("vdd vdd 0 pwl(0 0 5.000e-10 {vdd})", deck)
        self.assertIn(".option klu", deck)
        self.assertAlmostEqual(starts[0], 1.5e-9)
        self.assertAlmostEqual(starts[1], 4.0e-9)
        self.assertAlmostEqual(stop, 8.5e-9)

    def test_default_schedule_unchanged(self):
        levels, _, slots, stop = dqs_path.sweep_schedule([0, 127])
        self.assertEqual(levels[1], (6000.0, 0))
        self.assertAlmostEqual(slots[0][1], 6000.0 + CK_PS - 200.0)
        self.assertAlmostEqual(stop, 20640.0)


class PinOhmsTest(unittest.TestCase):

    def session(self, result):
        def run(name, deck, expect=()):
            return result
        return SimpleNamespace(corner=SimpleNamespace(vdd=1.2), tables={}, run=run,
                               deck_prelude=lambda title: f"* {title}\n")

    def test_known_currents_give_the_ohms(self):
        # 0.3 A into VDDQ/2 from 1.2 V through 2 ohm, and so on
        result = {"pin_up": 0.3, "pin_down": -0.2, "pin_odt": 0.15, "pin_rail": 1.2, "pin_hold": 0.6}
        found = zq.pin_ohms(self.session(result), 35, 36, name="logic_io_pin")
        self.assertAlmostEqual(found["drv_pu_ohm"], 2.0)
        self.assertAlmostEqual(found["drv_pd_ohm"], 3.0)
        self.assertAlmostEqual(found["odt_ohm"], 4.0)


if __name__ == "__main__":
    unittest.main()
