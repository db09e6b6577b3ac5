"""Kit PCells and drawing helpers of the layout scripts"""

import os
import sys
import tempfile
from pathlib import Path

# Load the kit's PCells
# The kit writes its preprocessed modules under fixed names in the temporary folder, so each run gets its own.
tempfile.tempdir = tempfile.mkdtemp()
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PSD = (14, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

R0, R90, R180, R270, MIRROR = db.DTrans.R0, db.DTrans.R90, db.DTrans.R180, db.DTrans.R270, db.DTrans.M90

layout = db.Layout()
layout.dbu = 0.001
variants = {}


class Device:
    """A placed PCell: its Metal1 columns, gates and active area, in the parent's coordinates."""

    def __init__(self, columns, gates, active):
        self.columns, self.gates, self.active = columns, gates, active

    def moved(self, trans):
        active = trans * self.active if self.active else None
        return Device([trans * box for box in self.columns], [trans * box for box in self.gates], active)


def pcell(name, **params):
    """PCell variant and its shapes in its own coordinates, columns and gates ordered along x."""
    params = {key: f"{value:g}u" if isinstance(value, float) else value for key, value in params.items()}
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        cell = layout.create_cell(name, "SG13_dev", params)

        def boxes(layer):
            region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
            return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()),
                          key=lambda box: (box.left, box.bottom))

        active = boxes(ACTIV)
        variants[key] = (cell, Device(boxes(METAL1), boxes(GATPOLY), active[0] if active else None))
    return variants[key]


def place(parent, variant, x, y, turn=R0):
    """Instance of a PCell variant, turned about its origin and then moved to (x, y)."""
    cell, local = variant
    trans = db.DTrans(turn, db.DVector(x, y))
    parent.insert(db.DCellInstArray(cell.cell_index(), trans))
    return local.moved(trans)


def nmos(w, l, ng=1):
    return pcell("nmos", model="sg13_lv_nmos", w=w, l=l, ng=ng)


def pmos(w, l, ng=1):
    return pcell("pmos", model="sg13_lv_pmos", w=w, l=l, ng=ng)


def ptap(parent, x, y):
    place(parent, pcell("ptap1", w=0.8, l=0.4), x, y)


def ntap(parent, x, y, l=1.0):
    # Keep the tie 1 um wide, since a narrower nBuLay fails NBL.a
    place(parent, pcell("ntap1", w=1.0, l=l), x, y)


def rect(parent, layer, left, bottom, right, top):
    parent.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


def hwire(parent, layer, y, x1, x2, width=0.2):
    rect(parent, layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def vwire(parent, layer, x, y1, y2, width=0.16):
    rect(parent, layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def contact(parent, x, y):
    """Gate contact: poly pad, contact and a Metal1 pad large enough for M1.d."""
    rect(parent, GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(parent, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(parent, METAL1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via(parent, x, y, top=METAL2):
    """Via from Metal1 to Metal2, or on to Metal3; the narrow Metal2 pad must join a wire."""
    rect(parent, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(parent, METAL1, x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    if top == METAL2:
        rect(parent, METAL2, x - 0.145, y - 0.1, x + 0.145, y + 0.1)
        return
    rect(parent, METAL2, x - 0.25, y - 0.145, x + 0.25, y + 0.145)
    rect(parent, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(parent, METAL3, x - 0.25, y - 0.145, x + 0.25, y + 0.145)


def port(parent, name, layer, x, y):
    rect(parent, layer, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    parent.shapes(layout.layer(*TEXT[layer])).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def centre(box):
    return (box.left + box.right) / 2


def level(box):
    return (box.bottom + box.top) / 2


def write(path):
    """Write the layout without time stamps, so the GDS is the same from run to run."""
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(path, options)
