"""Stand-in session for tests that write decks without running them."""

from pathlib import Path
from types import SimpleNamespace


def deck_session(folder, vdd=1.2):
    netlist = Path(folder) / "cells.spice"
    netlist.write_text("* no cells\n")
    return SimpleNamespace(corner=SimpleNamespace(vdd=vdd), netlist=netlist,
                           deck_prelude=lambda title: f"* {title}\n")
