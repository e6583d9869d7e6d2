"""The deck cache: a deck runs once for the same text, models and netlist, and never across a change."""

import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from kabdq import spice

NETLIST = """* The cells of bench blocks
.subckt inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends
.subckt BUF a y vdd vss
xfirst a mid vdd vss inv
xsecond mid y vdd vss
+ inv
.ends
.subckt nand2 a b y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends
"""


class CacheKey(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        (self.folder / ".spiceinit").write_text("set num_threads=1\n")
        self.header = self.folder / "header.spice"
        self.netlist = self.folder / "cells.spice"
        self.header.write_text(".temp 25\n")
        self.netlist.write_text(NETLIST)
        self.deck = (f"* t\n.include {self.header}\n.include {self.netlist}\n"
                     "xbuf a y vdd vss buf\n"
                     ".control\ntran 1p 1n\nwrdata out.txt v(a)\n.endc\n.end\n")

    def key(self, deck=None, corner="tt"):
        return spice.cache_key(deck or self.deck, self.folder,
                               {self.header: "HEADER", self.netlist: "NETLIST"}, corner)

    def test_same_content_same_key(self):
        first = self.key()
        self.netlist.write_text(NETLIST.replace("bench blocks", "bench lane"))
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
        # inv is reached through buf, on a continuation line too
        self.netlist.write_text(NETLIST.replace("w=0.6u l=0.13u\n.ends\n.subckt BUF", "w=1.2u l=0.13u\n.ends\n.subckt BUF"))
        self.assertNotEqual(self.key(), first)
        self.netlist.write_text(NETLIST.replace("xsecond mid y vdd vss\n+ inv", "xsecond mid y vdd vss\n+ nand2"))
        self.assertNotEqual(self.key(), first)
        self.netlist.write_text(NETLIST + ".param skew=1\n")
        self.assertNotEqual(self.key(), first)

    def test_unused_cell_keeps_key(self):
        first = self.key()
        self.netlist.write_text(NETLIST.replace(".subckt nand2 a b y vdd vss\nxp y a vdd vdd sg13_lv_pmos w=0.6u",
                                                ".subckt nand2 a b y vdd vss\nxp y b vdd vdd sg13_lv_pmos w=0.6u"))
        self.assertEqual(self.key(), first)
        # a deck that names nand2 reruns after the same change
        deck = self.deck.replace("xbuf a y vdd vss buf\n", "xbuf a y vdd vss buf\nxgate a y z vdd vss nand2\n")
        self.netlist.write_text(NETLIST)
        before = self.key(deck)
        self.netlist.write_text(NETLIST.replace(".subckt nand2 a b y vdd vss\nxp y a vdd vdd sg13_lv_pmos w=0.6u",
                                                ".subckt nand2 a b y vdd vss\nxp y b vdd vdd sg13_lv_pmos w=0.6u"))
        self.assertNotEqual(self.key(deck), before)

    def test_cells_of_an_included_file_count(self):
        level = self.folder / "level.sp"
        level.write_text(".subckt path a y vdd vss\nxgate a a y vdd vss nand2\n.ends\n")
        deck = self.deck.replace("xbuf a y vdd vss buf\n", f".include {level}\nxpath a y vdd vss path\n")
        first = self.key(deck)
        self.netlist.write_text(NETLIST.replace(".subckt nand2 a b y vdd vss\nxp y a vdd vdd sg13_lv_pmos w=0.6u",
                                                ".subckt nand2 a b y vdd vss\nxp y b vdd vdd sg13_lv_pmos w=0.6u"))
        self.assertNotEqual(self.key(deck), first)
        level.write_text(".subckt path a y vdd vss\n.include other.sp\n.ends\n")
        self.assertIsNone(self.key(deck))

    def test_project_copy_same_key(self):
        # a fault's copy of the project keeps its run folder and sources at other paths
        root = Path(tempfile.mkdtemp())
        (root / "level.sp").write_text(".subckt path a y vdd vss\n.ends\n")
        deck = self.deck + f".include {root}/level.sp\n* wave {self.folder}/wave.txt\n"
        with mock.patch.object(spice, "ROOT", root):
            first = self.key(deck)
        copy_root, copy_folder = Path(tempfile.mkdtemp()), Path(tempfile.mkdtemp())
        (copy_root / "level.sp").write_text((root / "level.sp").read_text())
        for name in (".spiceinit", "header.spice", "cells.spice"):
            (copy_folder / name).write_text((self.folder / name).read_text())
        moved = deck.replace(str(root), str(copy_root)).replace(str(self.folder), str(copy_folder))
        with mock.patch.object(spice, "ROOT", copy_root):
            key = spice.cache_key(moved, copy_folder, {copy_folder / "header.spice": "HEADER",
                                                       copy_folder / "cells.spice": "NETLIST"}, "tt")
        self.assertEqual(key, first)


    def test_other_outputs_and_missing_includes_are_not_cached(self):
        self.assertIsNone(self.key(self.deck.replace("wrdata", "write")))
        self.assertIsNone(self.key(self.deck.replace(".endc", "print v(a) > file.txt\n.endc")))
        self.assertIsNone(self.key(self.deck.replace(".end\n", ".include /nonexistent/file.sp\n.end\n")))
        self.assertIsNone(self.key("* t\nr1 a 0 1\n.end\n"))

    def test_waveform_names(self):
        self.assertEqual(spice.WAVEFORMS.findall(spice.control_part(self.deck)), ["out.txt"])


if __name__ == "__main__":
    unittest.main()
