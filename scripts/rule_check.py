#!/usr/bin/env python3
"""Latch-up and wide-line spacing figures"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LU_B_LIMIT_UM = 20.0
HALO_POINTS = 64

# Rules beside wide lines: (line wider than, parallel run over, least space), all in um
METAL_RULES = [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]
WIDE_RULES = {
    "Metal1": ((8, 0), [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)]),
    "Metal2": ((10, 0), METAL_RULES),
    "Metal3": ((30, 0), METAL_RULES),
    "Metal4": ((50, 0), METAL_RULES),
    "Metal5": ((67, 0), METAL_RULES),
    "TopMetal2": ((134, 0), [(5.0, 50.0, 5.0)]),
}


class LayoutError(Exception):
    pass


def load(path, top_name):
    if not path.is_file():
        raise LayoutError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from error

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {top_name}")
        return layout, cell

    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, name one with --top")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def halo(radius):
    step = 2 * math.pi / HALO_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(HALO_POINTS)])


def lu_b_distance(layout, cell):
    """Largest distance (um) from N+ outside NWell to a contacted substrate tie, None without such N+."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    outside = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)

    # Derive N+ and the ties as the kit's deck does
    nplus = activ - psd - region(layout, cell, NSD_BLOCK) - outside
    if nplus.is_empty():
        return None
    ties = ((activ & psd) - outside).overlapping(region(layout, cell, CONT))
    if ties.is_empty():
        return math.inf

    # Bisect on the halo radius that covers every N+ point.
    # The halo polygon is inscribed in its circle, so the figure can read up to 0.12% high, never low.
    box = (nplus + ties).bbox()
    low = 0
    high = math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / HALO_POINTS)) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - ties.minkowski_sum(halo(middle))).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu


def wide_space(layout, cell, layer, rules):
    """Worst (margin, space, rule) in um beside wide lines, or the reason there is none."""
    metal = region(layout, cell, layer)
    dbu = layout.dbu
    worst = None
    wide_found = False
    for width, run, space in rules:
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        wide_found = True

        # Search out to twice the rule, with shielding off.
        # A shielded check finds nothing here, because the wide lines are part of the metal they are checked against.
        least = round(space / dbu)
        pairs = metal.separation_check(wide, 2 * least, False, db.Metrics.Projection,
                                       None, round(run / dbu) + 1, None, False)
        for pair in pairs.each():
            if worst is None or pair.distance() - least < worst[0]:
                worst = (pair.distance() - least, pair.distance(), least)

    if worst is not None:
        return tuple(value * dbu for value in worst)
    return "no neighbour within twice the rule" if wide_found else "no wide lines"


def check(path, top_name):
    """Print every figure of one layout and return how many break their rule."""
    layout, cell = load(path, top_name)
    name = cell.name
    print(f"{name}: read {path}, top cell {name}")
    failures = 0

    print(f"{name}: measuring LU.b")
    distance = lu_b_distance(layout, cell)
    if distance is None:
        print(f"{name}: lu_b_max_distance_um absent (no N+ outside NWell)")
    else:
        note = ", N+ outside NWell but no contacted substrate tie" if distance == math.inf else ""
        print(f"{name}: lu_b_max_distance_um = {distance:.3f} (limit {LU_B_LIMIT_UM:g}{note})")
        failures += distance > LU_B_LIMIT_UM

    for layer_name, (layer, rules) in WIDE_RULES.items():
        print(f"{name}: measuring the wide-line spaces on {layer_name}")
        result = wide_space(layout, cell, layer, rules)
        if isinstance(result, str):
            print(f"{name}: wide_space_margin_um.{layer_name} absent ({result})")
            continue
        margin, found, space = result
        print(f"{name}: wide_space_margin_um.{layer_name} = {margin:.3f} (space {found:.3f}, rule {space:g})")
        failures += margin < 0

    return failures


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules of SG13G2 layouts.")
    parser.add_argument("layouts", nargs="+", type=Path, help="GDS files")
    parser.add_argument("--top", help="cell to check (default: the file's only top cell)")
    arguments = parser.parse_args()

    failures = 0
    errors = 0
    for path in arguments.layouts:
        try:
            failures += check(path, arguments.top)
        except LayoutError as error:
            print(f"rule_check: error: {error}")
            errors += 1

    if errors:
        print(f"rule_check: ERROR, {errors} layout(s) could not be checked")
        return 2
    if failures:
        print(f"rule_check: FAIL, {failures} figure(s) break their rule")
        return 1
    print("rule_check: PASS, every rule holds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
