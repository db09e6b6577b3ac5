#!/usr/bin/env python3
"""Non-overlap generator layout"""

import math
from pathlib import Path

from layout_kit import (
    db, layout, GATPOLY, CONT, METAL1, METAL2, METAL3, NWELL, PSD, R0, R90, R270, MIRROR, place,
    nmos, pmos, ptap, ntap, rect, hwire, vwire, contact, via, port, centre, level, write,
)

# Sizes of circuits/nonoverlap.sp that the compensation sets
LOAD_W, LOAD_L = 0.6, 1.0                 # xload of the delay cell
STARVE_W, STARVE_NG = 3.2, 1              # xstarve of the delay cell
RAIL_L = 0.8                              # length of the rail device

# Turn the rail device across the row, as in a ring stage
STARVE = pmos(STARVE_W, RAIL_L, STARVE_NG)
LOAD = pmos(LOAD_W, LOAD_L)
FINGER_W = STARVE_W / STARVE_NG
STARVE_ROWS = [centre(column) for column in STARVE[1].columns]

# Set the row levels, from the vss rail up to the vdd rail
RAIL_TOP = 0.56
NMOS_METAL_BOTTOM = 0.76
WELL_BOTTOM = 1.89
PMOS_BOTTOM = 2.20
INPUT_Y = 1.85
RAIL_Y = PMOS_BOTTOM + STARVE_ROWS[0]
OUT_Y = PMOS_BOTTOM + STARVE_ROWS[1]
BIAS_CONTACT_Y = round((RAIL_Y + OUT_Y) / 2, 2)
LOAD_BOTTOM = OUT_Y + 0.34
IMPLANT_TOP = max(PMOS_BOTTOM + STARVE[1].active.right + 0.18, LOAD_BOTTOM + LOAD_W + 0.3)
SUPPLY_BOTTOM = max(LOAD_BOTTOM + LOAD_W + 0.1, PMOS_BOTTOM + STARVE_ROWS[-1] + 0.35)
SUPPLY_TOP = SUPPLY_BOTTOM + 0.7
STRAP_Y = (SUPPLY_BOTTOM + SUPPLY_TOP) / 2
PHASE_Y = 2.35

# Set the columns of a delay cell, equal to a ring stage
STARVE_X = LOAD[1].active.right + 0.52
OUT_X = STARVE_X + FINGER_W + 0.26
PITCH = math.ceil(round((OUT_X + 0.37) / 0.05, 6)) * 0.05
INPUT_X = 1.1


def pull_down(parent, w, l, drain_x):
    """NMOS on the row with its drain column centred on drain_x and its source on the rail."""
    variant = nmos(w, l)
    drain = variant[1].columns[1]
    device = place(parent, variant, drain_x - centre(drain), NMOS_METAL_BOTTOM - drain.bottom)
    vwire(parent, METAL1, centre(device.columns[0]), RAIL_TOP / 2, device.columns[0].top)
    return device


def draw_delay(parent, x):
    """Starved delay inverter, a ring stage with its own node load, input on the left."""
    up = place(parent, pmos(1.0, 0.13), x, PMOS_BOTTOM)
    starve = place(parent, STARVE, x + STARVE_X + FINGER_W, PMOS_BOTTOM, R90)
    down = pull_down(parent, 0.15, 0.6, x + OUT_X)
    rails, drains = starve.columns[0::2], starve.columns[1::2]

    # Join the pull-up and pull-down gates by a bar in the gap
    gate, lower = up.gates[0], down.gates[0]
    rect(parent, GATPOLY, gate.left, INPUT_Y - 0.15, lower.left + 0.2, INPUT_Y + 0.15)
    rect(parent, GATPOLY, gate.left, INPUT_Y, gate.right, gate.bottom)
    rect(parent, GATPOLY, lower.left, lower.top - 0.01, lower.left + 0.2, INPUT_Y)
    contact(parent, x + INPUT_X, INPUT_Y)
    hwire(parent, METAL1, INPUT_Y, x + OUT_X - PITCH - 0.08, x + INPUT_X + 0.16)

    # Run the rail from the pull-up drain into the rail device, its rows joined on Metal2
    hwire(parent, METAL1, RAIL_Y, centre(up.columns[1]) - 0.08, x + STARVE_X + 0.2, 0.16)
    if len(rails) > 1:
        link_x = x + STARVE_X + 0.3
        for row in rails:
            via(parent, link_x, level(row))
        vwire(parent, METAL2, link_x, RAIL_Y, level(rails[-1]), 0.2)

    # Take the rail gates up to the vbp strap
    bias_x = x + STARVE_X - 0.23
    rect(parent, GATPOLY, bias_x - 0.15, starve.gates[0].bottom, x + STARVE_X - 0.08, starve.gates[-1].top)
    contact(parent, bias_x, BIAS_CONTACT_Y)
    via(parent, bias_x, BIAS_CONTACT_Y)
    vwire(parent, METAL2, bias_x, BIAS_CONTACT_Y, STRAP_Y, 0.2)

    # Join the drain rows to the output column, which rises from the pull-down
    for row in drains:
        hwire(parent, METAL1, level(row), row.right - 0.1, x + OUT_X + 0.08, 0.16)
    vwire(parent, METAL1, x + OUT_X, down.columns[1].bottom, level(drains[-1]) + 0.08)
    vwire(parent, METAL1, centre(up.columns[0]), up.columns[0].bottom, SUPPLY_BOTTOM + 0.1)

    # Place the node load, its gate contact clear of the pull-up gate below
    node_load = place(parent, LOAD, x, LOAD_BOTTOM)
    load_x = max(node_load.gates[0].left + 0.15, up.gates[0].right + 0.33)
    rect(parent, GATPOLY, load_x - 0.15, OUT_Y - 0.15, load_x + 0.15, node_load.gates[0].bottom + 0.01)
    rect(parent, CONT, load_x - 0.08, OUT_Y - 0.08, load_x + 0.08, OUT_Y + 0.08)
    rect(parent, METAL1, load_x - 0.08, OUT_Y - 0.13, x + STARVE_X + 0.1, OUT_Y + 0.13)
    for column in node_load.columns:
        vwire(parent, METAL1, centre(column), column.bottom, SUPPLY_BOTTOM + 0.1)

    ptap(parent, x + 0.3, 0.08)


def draw_nor3(parent, x):
    """Three-input NOR on shared diffusion: the PMOS in series above, the NMOS in parallel below.

    Drawn with its output on the right; the gates from left to right are c, b and a.
    Returns the contact positions of a, b and c and the output column."""
    top_c = place(parent, pmos(1.0, 0.13), x, PMOS_BOTTOM)
    top_b = place(parent, pmos(1.0, 0.13), x + 0.51, PMOS_BOTTOM)
    top_a = place(parent, pmos(1.0, 0.13), x + 1.02, PMOS_BOTTOM)
    down_c = place(parent, nmos(0.3, 0.13), x, NMOS_METAL_BOTTOM)
    down_b = place(parent, nmos(0.3, 0.13), x + 1.32, NMOS_METAL_BOTTOM, MIRROR)
    down_a = place(parent, nmos(0.3, 0.13), x + 1.02, NMOS_METAL_BOTTOM)

    # Run the gates straight through, contacting c and b below the PMOS and a above
    for upper, lower in ((top_c, down_c), (top_b, down_b), (top_a, down_a)):
        rect(parent, GATPOLY, upper.gates[0].left, lower.gates[0].top - 0.01,
             upper.gates[0].right, upper.gates[0].bottom + 0.01)
    contact(parent, centre(top_c.gates[0]), INPUT_Y)
    contact(parent, centre(top_b.gates[0]), INPUT_Y)
    a_y = top_a.active.top + 0.36
    rect(parent, GATPOLY, top_a.gates[0].left, top_a.gates[0].top - 0.01, top_a.gates[0].right, a_y)
    contact(parent, centre(top_a.gates[0]), a_y)

    # Join both NMOS drains and the top of the PMOS stack into the output
    y_x = centre(top_a.columns[1])
    line_y = NMOS_METAL_BOTTOM + 0.58
    vwire(parent, METAL1, y_x, down_a.columns[1].bottom, top_a.columns[1].top)
    vwire(parent, METAL1, centre(down_c.columns[1]), down_c.columns[1].bottom, line_y + 0.1)
    hwire(parent, METAL1, line_y, centre(down_c.columns[1]) - 0.08, y_x + 0.08)

    # Take the sources to the rails
    for column in (down_c.columns[0], down_a.columns[0]):
        vwire(parent, METAL1, centre(column), RAIL_TOP / 2, column.top)
    vwire(parent, METAL1, centre(top_c.columns[0]), top_c.columns[0].bottom, SUPPLY_BOTTOM + 0.1)
    return (centre(top_a.gates[0]), a_y), (centre(top_b.gates[0]), INPUT_Y), (centre(top_c.gates[0]), INPUT_Y), y_x


def draw_inverter(parent, x, up_w, down_w, input_left=True):
    """Inverter with a straight gate, its input contacted beside the gate in the gap."""
    turn = R0 if input_left else MIRROR
    offset = 0.0 if input_left else 0.81
    up = place(parent, pmos(up_w, 0.13), x + offset, PMOS_BOTTOM, turn)
    down = place(parent, nmos(down_w, 0.13), x + offset, NMOS_METAL_BOTTOM, turn)
    gate = up.gates[0]
    rect(parent, GATPOLY, gate.left, down.gates[0].top - 0.01, gate.right, gate.bottom + 0.01)
    input_x = x - 0.24 if input_left else x + 1.05
    rect(parent, GATPOLY, min(input_x, gate.left), INPUT_Y - 0.15, max(input_x, gate.right), INPUT_Y + 0.15)
    contact(parent, input_x, INPUT_Y)

    output_x = centre(up.columns[1])
    vwire(parent, METAL1, output_x, down.columns[1].bottom, up.columns[1].top)
    vwire(parent, METAL1, centre(down.columns[0]), RAIL_TOP / 2, down.columns[0].top)
    vwire(parent, METAL1, centre(up.columns[0]), up.columns[0].bottom, SUPPLY_BOTTOM + 0.1)
    return input_x, output_x


def draw_driver(parent, x):
    """Phase driver: output stage on the left, with its pins, and the pre-driver on the right.

    The output devices are turned so that their width runs along the row."""
    out_up = place(parent, pmos(4.0, 0.18), x, PMOS_BOTTOM + 0.86, R270)
    out_down = place(parent, nmos(2.0, 0.13), x + 4.0, NMOS_METAL_BOTTOM, R90)

    # Join the gates beyond the right end, where the pre-driver output lands
    mid_x = x + 4.43
    up_gate, down_gate = out_up.gates[0], out_down.gates[0]
    rect(parent, GATPOLY, up_gate.right - 0.01, down_gate.bottom, mid_x + 0.1, up_gate.top)
    contact(parent, mid_x, INPUT_Y)

    # Join the drains into the phase, and the sources to the rails
    for stub_x in (x + 2.5, x + 3.5):
        vwire(parent, METAL1, stub_x, out_down.columns[1].bottom, out_up.columns[1].top, 0.3)
    rect(parent, METAL1, out_down.active.left, RAIL_TOP / 2, out_down.active.right, out_down.columns[0].top)
    for stub_x in (x + 0.5, x + 1.5, x + 2.5, x + 3.5):
        vwire(parent, METAL1, stub_x, out_up.columns[0].bottom, SUPPLY_BOTTOM + 0.1, 0.3)

    # Mirror the pre-driver, so that its output faces the output stage
    input_x, output_x = draw_inverter(parent, x + 4.95, 1.0, 0.5, input_left=False)
    hwire(parent, METAL1, INPUT_Y, mid_x, output_x)
    ptap(parent, x + 0.4, 0.08)
    return input_x


print("layout_nonoverlap: drawing one half")

# Draw one half: the driver at the outer end, then the NOR, then the delay chain towards the axis
half = layout.create_cell("half")
DRIVER_X = 0.2
NOR_X = 6.6
DELAY_X = 9.0
driver_input_x = draw_driver(half, DRIVER_X)
nor = layout.create_cell("nor3")
nor_a, nor_b, nor_c, nor_out_x = draw_nor3(nor, 0.0)
NOR_WIDTH = 1.83
half.insert(db.DCellInstArray(nor.cell_index(), db.DTrans(MIRROR, db.DVector(NOR_X + NOR_WIDTH, 0))))


def in_half(point):
    """Position of a NOR contact in the half, where the NOR is mirrored."""
    return NOR_X + NOR_WIDTH - point[0], point[1]


NOR_A, NOR_B, NOR_C = in_half(nor_a), in_half(nor_b), in_half(nor_c)
NOR_OUT_X = NOR_X + NOR_WIDTH - nor_out_x
hwire(half, METAL1, INPUT_Y, driver_input_x, NOR_OUT_X)

draw_delay(half, DELAY_X)
draw_delay(half, DELAY_X + PITCH)
CHAIN_OUT_X = DELAY_X + PITCH + OUT_X

# Carry the phase into the first delay cell on Metal3
PHASE_X = DRIVER_X + 3.5
CHAIN_IN_X = DELAY_X + OUT_X - PITCH + 0.08
via(half, PHASE_X, INPUT_Y, METAL3)
via(half, CHAIN_IN_X, INPUT_Y, METAL3)
hwire(half, METAL3, INPUT_Y, PHASE_X, CHAIN_IN_X)

print("layout_nonoverlap: mirroring the halves about the clk inverter")

# Place the halves as mirror images about the clk inverter's gate, the drivers at the outer ends
top = layout.create_cell("nonoverlap")
AXIS = DELAY_X + 2 * PITCH + 0.805
top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(R0, db.DVector(0, 0))))
top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(MIRROR, db.DVector(2 * AXIS, 0))))


def mirrored(x):
    return 2 * AXIS - x


clock_input_x, clock_output_x = draw_inverter(top, AXIS - 0.405, 0.6, 0.3)

# Carry each chain's end to the other half's NOR input a on Metal3
CROSS_HIGH, CROSS_LOW = NOR_A[1] - 0.15, NOR_A[1] - 0.65
via(top, CHAIN_OUT_X, CROSS_HIGH, METAL3)
hwire(top, METAL3, CROSS_HIGH, CHAIN_OUT_X, mirrored(NOR_A[0]) + 0.1)
vwire(top, METAL3, mirrored(NOR_A[0]), CROSS_HIGH, NOR_A[1], 0.2)
via(top, mirrored(NOR_A[0]), NOR_A[1], METAL3)
via(top, mirrored(CHAIN_OUT_X), CROSS_LOW, METAL3)
hwire(top, METAL3, CROSS_LOW, mirrored(CHAIN_OUT_X), NOR_A[0] - 0.1)
vwire(top, METAL3, NOR_A[0], CROSS_LOW, NOR_A[1], 0.2)
via(top, NOR_A[0], NOR_A[1], METAL3)

# Carry clk to the first NOR and the inverter, and clk_b to the second NOR, on Metal2 above the gap
CLOCK_Y = 2.4
for x in (NOR_B[0], mirrored(NOR_B[0])):
    via(top, x, INPUT_Y)
    vwire(top, METAL2, x, INPUT_Y, CLOCK_Y, 0.2)
via(top, clock_input_x, INPUT_Y)
vwire(top, METAL2, clock_input_x, INPUT_Y, CLOCK_Y, 0.2)
via(top, clock_output_x, CLOCK_Y)
hwire(top, METAL2, CLOCK_Y, NOR_B[0] - 0.1, clock_input_x + 0.1)
hwire(top, METAL2, CLOCK_Y, clock_output_x - 0.145, mirrored(NOR_B[0]) + 0.1)

# Carry hold to both NORs along the bottom on Metal2
for x in (NOR_C[0], mirrored(NOR_C[0])):
    via(top, x, INPUT_Y)
    vwire(top, METAL2, x, RAIL_TOP / 2, INPUT_Y, 0.2)
hwire(top, METAL2, RAIL_TOP / 2, NOR_C[0] - 0.1, mirrored(NOR_C[0]) + 0.1, 0.3)

# Draw the rails and the vbp strap
LEFT, RIGHT = -1.84, mirrored(-1.84)
rect(top, METAL1, LEFT, 0, RIGHT, RAIL_TOP)
rect(top, METAL1, LEFT, SUPPLY_BOTTOM, RIGHT, SUPPLY_TOP)
rect(top, METAL2, DELAY_X + STARVE_X - 0.33, STRAP_Y - 0.25, mirrored(DELAY_X + STARVE_X - 0.33), STRAP_Y + 0.25)

# Draw the well and the PMOS implant, and tie the well at both ends and above the clk inverter
# The kit derives nBuLay 1 um inside a wide well. Each tie's own nBuLay either spans that band or
# lies within it, because a partial overlap leaves a neck narrower than NBL.a. The implant leaves
# a gap for the middle tie.
rect(top, NWELL, LEFT, WELL_BOTTOM, RIGHT, SUPPLY_TOP)
middle_tie_y = PMOS_BOTTOM + 0.96
rect(top, PSD, DRIVER_X - 0.3, PMOS_BOTTOM - 0.3, AXIS - 0.53, IMPLANT_TOP)
rect(top, PSD, AXIS - 0.53, PMOS_BOTTOM - 0.3, AXIS + 0.53, middle_tie_y - 0.03)
rect(top, PSD, AXIS + 0.53, PMOS_BOTTOM - 0.3, mirrored(DRIVER_X - 0.3), IMPLANT_TOP)
band_bottom, band_top = WELL_BOTTOM + 1.0, SUPPLY_TOP - 1.0
if band_top - band_bottom >= 1.48:
    tie_y = band_bottom + 0.24
else:
    tie_y = (band_bottom + band_top) / 2 - 0.5
for x, y in ((LEFT + 0.24, tie_y), (AXIS - 0.5, middle_tie_y), (mirrored(LEFT + 0.24) - 1.0, tie_y)):
    ntap(top, x, y)
    vwire(top, METAL1, x + 0.5, y + 0.5, SUPPLY_BOTTOM + 0.1, 0.84)
for x in (LEFT + 0.34, mirrored(LEFT + 0.34) - 0.8):
    ptap(top, x, 0.08)

# Label the ports
port(top, "vdd", METAL1, LEFT + 0.74, SUPPLY_BOTTOM + 0.35)
port(top, "vss", METAL1, LEFT + 0.74, RAIL_TOP / 2)
port(top, "clk", METAL2, clock_input_x, CLOCK_Y)
port(top, "hold", METAL2, AXIS, RAIL_TOP / 2)
port(top, "vbp", METAL2, AXIS, STRAP_Y)
port(top, "phi1", METAL1, DRIVER_X + 0.3, PHASE_Y)
port(top, "phi2", METAL1, mirrored(DRIVER_X + 0.3), PHASE_Y)

# Write the layout
Path("build/layout").mkdir(parents=True, exist_ok=True)
write("build/layout/nonoverlap.gds")
print(f"layout_nonoverlap: wrote build/layout/nonoverlap.gds, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
