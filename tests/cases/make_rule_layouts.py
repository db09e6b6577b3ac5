#!/usr/bin/env python3
"""Layouts for the rule check tests"""

import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)


def new_layout(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def draw(layout, cell, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


def tie(layout, cell, left, bottom, contact=True):
    """A 1 um square substrate tie, with one contact unless told otherwise."""
    draw(layout, cell, ACTIV, left, bottom, left + 1, bottom + 1)
    draw(layout, cell, PSD, left - 0.2, bottom - 0.2, left + 1.2, bottom + 1.2)
    if contact:
        draw(layout, cell, CONT, left + 0.41, bottom + 0.41, left + 0.57, bottom + 0.57)


def nplus(layout, cell, left, bottom, right, top):
    draw(layout, cell, ACTIV, left, bottom, right, top)


def latchup(name, farthest, tied=True, contact=True):
    """N+ 1 um wide beside a tie at the origin, its far edge `farthest` um from the tie."""
    layout, cell = new_layout(name)
    if tied:
        # Place the tie in a subcell, as a ptap1 PCell is
        tie_cell = layout.create_cell("tie")
        tie(layout, tie_cell, 0, 0, contact)
        cell.insert(db.DCellInstArray(tie_cell.cell_index(), db.DTrans()))
    nplus(layout, cell, farthest, 0, farthest + 1, 1)
    return layout


def latchup_diagonal():
    layout, cell = new_layout("lu_b_diagonal")
    tie(layout, cell, 0, 0)
    nplus(layout, cell, 13, 13, 14, 14)
    return layout


def latchup_in_nwell():
    layout, cell = new_layout("lu_b_in_nwell")
    nplus(layout, cell, 0, 0, 1, 1)
    draw(layout, cell, CONT, 0.41, 0.41, 0.57, 0.57)
    draw(layout, cell, NWELL, -0.5, -0.5, 1.5, 1.5)
    return layout


def pair(name, layer, width, length, space, offset=0.0):
    """Two lines side by side, the second shifted along its length by `offset`."""
    layout, cell = new_layout(name)
    draw(layout, cell, layer, 0, 0, width, length)
    draw(layout, cell, layer, width + space, offset, 2 * width + space, offset + length)
    return layout


def two_tops():
    layout, cell = new_layout("first")
    draw(layout, cell, METAL1, 0, 0, 1, 1)
    draw(layout, layout.create_cell("second"), METAL1, 0, 0, 1, 1)
    return layout


CASES = {
    "lu_b_near": lambda: latchup("lu_b_near", 15),
    "lu_b_far": lambda: latchup("lu_b_far", 30),
    "lu_b_no_tie": lambda: latchup("lu_b_no_tie", 15, tied=False),
    "lu_b_no_contact": lambda: latchup("lu_b_no_contact", 15, contact=False),
    "lu_b_diagonal": latchup_diagonal,
    "lu_b_in_nwell": latchup_in_nwell,
    "m1_space_025": lambda: pair("m1_space_025", METAL1, 0.5, 2, 0.25),
    "m1_space_020": lambda: pair("m1_space_020", METAL1, 0.5, 2, 0.20),
    "m1_narrow_020": lambda: pair("m1_narrow_020", METAL1, 0.3, 2, 0.20),
    "m1_short_run": lambda: pair("m1_short_run", METAL1, 0.5, 2, 0.20, offset=1.0),
    "m2_space_026": lambda: pair("m2_space_026", METAL2, 0.5, 2, 0.26),
    "m2_space_022": lambda: pair("m2_space_022", METAL2, 0.5, 2, 0.22),
    "m1_wide_07": lambda: pair("m1_wide_07", METAL1, 12, 12, 0.7),
    "m1_wide_05": lambda: pair("m1_wide_05", METAL1, 12, 12, 0.5),
    "tm2_space_6": lambda: pair("tm2_space_6", TOPMETAL2, 5.5, 60, 6),
    "tm2_space_4": lambda: pair("tm2_space_4", TOPMETAL2, 5.5, 60, 4),
    "two_tops": two_tops,
}


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: make_rule_layouts.py FOLDER")
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)

    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    for name, build in CASES.items():
        build().write(str(folder / f"{name}.gds"), options)
        print(f"make_rule_layouts: wrote {name}.gds")

    # Write a file that is no GDS at all
    (folder / "not_gds.gds").write_text("not a layout\n")
    print("make_rule_layouts: wrote not_gds.gds")


if __name__ == "__main__":
    main()
