import re
import tempfile
import unittest
from pathlib import Path
from types import SimpleNamespace

from kabdq.blocks import driver, slicer_deser, tables, zq

# v(node) or i(source) in a control line, the kit's own functions aside
VECTOR = re.compile(r"\b([vi])\(([A-Za-z0-9_.#]+)\)")


def read_vectors(deck):
    """Vectors the control block reads, and those the deck's .save line keeps."""
    control = deck.split(".control", 1)[1]
    read = {f"{kind}({name})" for kind, name in VECTOR.findall(control)}
    saved = [line.split()[1:] for line in deck.splitlines() if line.lower().startswith(".save")]
    if len(saved) != 1:
        raise ValueError(f"{len(saved)} .save lines, not one")
    return read, set(saved[0])


class SavedVectorsTest(unittest.TestCase):

    def session(self, folder):
        netlist = Path(folder) / "cells.spice"
        netlist.write_text(".subckt slicer inp inn clk t0 t1 t2 t3 t4 cal_en outp outn vdd vss\n.ends slicer\n"
                           ".subckt dqs_ref vref_dqs vdd vss\n.ends dqs_ref\n")
        return SimpleNamespace(corner=SimpleNamespace(vdd=1.2), netlist=netlist,
                               deck_prelude=lambda title: f"* {title}\n")

    def trim_deck(self, session):
        captured = []

        def run(name, deck, expect=()):
            captured.append(deck)
            raise RuntimeError("deck taken")

        session.run = run
        with self.assertRaises(RuntimeError):
            slicer_deser.trim_sweep(session, 1.2)
        return captured[0]

    def decks(self, session):
        return {
            "slicer_trim": self.trim_deck(session),
            "read_step_rise": tables.read_step_deck(session, 35, 36, 29, 15, "rise"),
            "io_pin_fixture": driver.pin_deck(session, 35, 36),
            "drv_edges": driver.edge_deck(session, 35, 36),
            "vref_settle": driver.vref_settle_deck(session),
            "zq_phase0": zq.search_deck(session, 0),
            "zq_phase1": zq.search_deck(session, 1, 36),
            "zq_settle": zq.settle_deck(session, 36),
            "slicer_aperture": tables.aperture_deck(session, 15, 0.001),
        }

    def test_every_read_vector_is_saved(self):
        with tempfile.TemporaryDirectory() as folder:
            decks = self.decks(self.session(folder))
        for name, deck in decks.items():
            with self.subTest(deck=name):
                read, saved = read_vectors(deck)
                self.assertTrue(read, "the control block reads no vector")
                self.assertEqual(read, saved)

    def test_a_missing_vector_shows(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = driver.pin_deck(self.session(folder), 35, 36)
        read, saved = read_vectors(deck.replace(" i(vdin)", "", 1))
        self.assertEqual(read - saved, {"i(vdin)"})
        with self.assertRaises(ValueError):
            read_vectors(deck.replace(".save", "* save"))


if __name__ == "__main__":
    unittest.main()
