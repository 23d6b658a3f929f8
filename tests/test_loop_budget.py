import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import loop  # noqa: E402

CELLS = """.subckt inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt buffer a y vdd vss
xfirst a mid vdd vss inverter  $ first stage
xsecond mid y vdd vss inverter
+ 
cmid mid vss 1f
.ends
"""


def test_count_follows_the_hierarchy(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(CELLS)
    deck = "title\nxone in out vdd 0 buffer\nxtwo out\n+ last vdd 0 inverter\nrload last 0 1k\n"
    assert loop.transistor_count(deck, [netlist]) == 6


def test_unknown_cell_counts_nothing(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(CELLS)
    assert loop.transistor_count("title\nxone a b vdd 0 nothing_here\n", [netlist]) == 0


def test_blocks_are_counted_by_instance(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(CELLS)
    (tmp_path / "kit_cells.sp").write_text("")
    deck = ("title\nxone in out vdd 0 buffer\nxtwo out last vdd 0 inverter\n"
            "xport_a a b vdd 0 buffer\nxport_b b c vdd 0 inverter\nrload last 0 1k\n")
    assert loop.block_counts(tmp_path, netlist, deck) == {"xone": 4, "xtwo": 2, "xport": 6}
