"""The deck cache: a deck runs once for the same text, models and netlist, and never across a change."""

import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from kabdq import spice


class CacheKey(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        (self.folder / ".spiceinit").write_text("set num_threads=1\n")
        self.header = self.folder / "header.spice"
        self.netlist = self.folder / "cells.spice"
        self.header.write_text(".temp 25\n")
        self.netlist.write_text("* The cells of bench blocks\n.subckt inv a y\n.ends\n")
        self.deck = (f"* t\n.include {self.header}\n.include {self.netlist}\n"
                     ".control\ntran 1p 1n\nwrdata out.txt v(a)\n.endc\n.end\n")

    def key(self, deck=None, corner="tt"):
        return spice.cache_key(deck or self.deck, self.folder,
                               {self.header: "HEADER", self.netlist: "NETLIST"}, corner)

    def test_same_content_same_key(self):
        first = self.key()
        self.netlist.write_text("* The cells of bench lane\n.subckt inv a y\n.ends\n")
        self.assertEqual(self.key(), first)

    def test_changes_change_key(self):
        first = self.key()
        self.assertNotEqual(self.key(corner="ss"), first)
        self.assertNotEqual(self.key(self.deck.replace("1n", "2n")), first)
        with mock.patch.dict(os.environ, {"SIGNOFF_SEED": "7"}):
            self.assertNotEqual(self.key(), first)
        self.header.write_text(".temp 105\n")
        self.assertNotEqual(self.key(), first)

    def test_netlist_change_changes_key(self):
        first = self.key()
        self.netlist.write_text("* The cells of bench blocks\n.subckt inv a y b\n.ends\n")
        self.assertNotEqual(self.key(), first)

    def test_other_outputs_and_missing_includes_are_not_cached(self):
        self.assertIsNone(self.key(self.deck.replace("wrdata", "write")))
        self.assertIsNone(self.key(self.deck.replace(".endc", "print v(a) > file.txt\n.endc")))
        self.assertIsNone(self.key(self.deck.replace(".end\n", ".include /nonexistent/file.sp\n.end\n")))
        self.assertIsNone(self.key("* t\nr1 a 0 1\n.end\n"))

    def test_waveform_names(self):
        self.assertEqual(spice.WAVEFORMS.findall(spice.control_part(self.deck)), ["out.txt"])


if __name__ == "__main__":
    unittest.main()
