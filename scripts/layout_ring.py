#!/usr/bin/env python3
"""Ring oscillator layout"""

import math
import sys
from pathlib import Path

from layout_kit import (
    db, layout, GATPOLY, CONT, METAL1, METAL2, METAL3, NWELL, PSD, R0, R90, R180, MIRROR, pcell,
    place, nmos, pmos, ptap, ntap, rect, hwire, vwire, contact, via, port, centre, level, write,
)

# Sizes of circuits/ring.sp that the compensation sets
BIAS_W, BIAS_L, BIAS_NG = 5.72, 4.2, 1    # xbias
DEGENERATE_W, DEGENERATE_L = 1.0, 45.6    # xdegenerate
LOAD_W, LOAD_L = 2.0, 1.0                 # xload and xload1
STARVE_W, STARVE_NG = 3.2, 2              # xstarve, xstarve1 and xbuffer_starve
DIODE_W, DIODE_NG = 6.4, 4                # xdiode
DIODE_SWITCH_W, DIODE_SWITCH_L = 4.0, 0.4 # xdiode_switch
RAIL_L = 0.8                              # length of the rail devices and the diode

# Check the bias finger
# The kit's PCell draws a finger under 0.3 um that is no multiple of 10 nm without contacts, and no warning.
BIAS_FINGER = BIAS_W / BIAS_NG
if BIAS_FINGER < 0.15 or (BIAS_FINGER < 0.3 and abs(BIAS_FINGER * 100 - round(BIAS_FINGER * 100)) > 1e-6):
    sys.exit(f"layout_ring: error: the bias NMOS finger of {BIAS_FINGER:.4g} um cannot be drawn; "
             "it must be 0.15 um or more, and a multiple of 10 nm under 0.3 um")

# Turn the rail device across the row, so its rail and drain rows alternate and its gates join on the left
# The diode is drawn as two halves of its fingers, one in each row, in the same turn.
STARVE = pmos(STARVE_W, RAIL_L, STARVE_NG)
DIODE_HALF = pmos(DIODE_W / 2, RAIL_L, DIODE_NG // 2)
LOAD = pmos(LOAD_W, LOAD_L)
FINGER_W = STARVE_W / STARVE_NG
DIODE_FINGER = DIODE_W / DIODE_NG
STARVE_ROWS = [centre(column) for column in STARVE[1].columns]
DIODE_ROWS = [centre(column) for column in DIODE_HALF[1].columns]

# Set the levels of row A, from its vss rail up to the fold that row B mirrors
RAIL_TOP = 0.56
NMOS_METAL_BOTTOM = 0.76
WELL_BOTTOM = 1.57
PMOS_BOTTOM = 1.88
INPUT_Y = 1.59
RAIL_Y = PMOS_BOTTOM + STARVE_ROWS[0]
OUT_Y = PMOS_BOTTOM + STARVE_ROWS[1]
BIAS_CONTACT_Y = round((RAIL_Y + OUT_Y) / 2, 2)
LOAD_BOTTOM = OUT_Y + 0.34
SWITCH_GATE_Y = 1.1
SOURCE_LINK_Y = 3.5
SUPPLY_BOTTOM = max(LOAD_BOTTOM + LOAD_W + 0.1, PMOS_BOTTOM + STARVE_ROWS[-1] + 0.35,
                    PMOS_BOTTOM + DIODE_ROWS[-1] + 0.35)
IMPLANT_TOP = max(PMOS_BOTTOM + STARVE[1].active.right + 0.18, PMOS_BOTTOM + DIODE_HALF[1].active.right + 0.18,
                  LOAD_BOTTOM + LOAD_W + 0.3)
FOLD = max(SUPPLY_BOTTOM + 0.4, IMPLANT_TOP + 0.4)

# Set the columns of a stage
STARVE_X = LOAD[1].active.right + 0.52
OUT_X = STARVE_X + FINGER_W + 0.26
PITCH = math.ceil(round((OUT_X + 0.37) / 0.05, 6)) * 0.05
INPUT_X = 1.1


def pull_down(parent, w, l, drain_x, to_rail=True):
    """NMOS on the stage row with its drain column centred on drain_x."""
    variant = nmos(w, l)
    drain = variant[1].columns[1]
    device = place(parent, variant, drain_x - centre(drain), NMOS_METAL_BOTTOM - drain.bottom)
    if to_rail:
        vwire(parent, METAL1, centre(device.columns[0]), RAIL_TOP / 2, device.columns[0].top)
    return device


def rail_gates(parent, x, device):
    """Gates of a rail device or diode half, joined on the left and taken up to the vbp strap."""
    bias_x = x + STARVE_X - 0.23
    rect(parent, GATPOLY, bias_x - 0.15, device.gates[0].bottom, x + STARVE_X - 0.08, device.gates[-1].top)
    contact(parent, bias_x, BIAS_CONTACT_Y)
    via(parent, bias_x, BIAS_CONTACT_Y)
    vwire(parent, METAL2, bias_x, BIAS_CONTACT_Y, FOLD, 0.2)


def draw_stage(parent, x, up_w=1.0, down=(0.15, 0.6), load=True, stub=True, stacked=False, input_x=INPUT_X, tie=True):
    """Starved stage with its input on the left: pull-up, rail device on vbp, pull-down, node load."""
    up = place(parent, pmos(up_w, 0.13), x, PMOS_BOTTOM)
    starve = place(parent, STARVE, x + STARVE_X + FINGER_W, PMOS_BOTTOM, R90)
    device = pull_down(parent, down[0], down[1], x + OUT_X, to_rail=not stacked)
    rails, drains = starve.columns[0::2], starve.columns[1::2]

    # Join the pull-up and pull-down gates by a bar in the gap
    # The pull-down gate rises narrow, so the buffer's next bar clears it, except in the first
    # stage, whose input contact sits over the whole gate.
    gate, lower = up.gates[0], device.gates[0]
    rect(parent, GATPOLY, gate.left, INPUT_Y - 0.15, lower.left + 0.2, INPUT_Y + 0.15)
    rect(parent, GATPOLY, gate.left, INPUT_Y, gate.right, gate.bottom)
    rect(parent, GATPOLY, lower.left, lower.top - 0.01, lower.right if stacked else lower.left + 0.2, INPUT_Y)
    contact(parent, x + input_x, INPUT_Y)
    if stub:
        hwire(parent, METAL1, INPUT_Y, x + OUT_X - PITCH - 0.08, x + input_x + 0.16)

    # Run the rail from the pull-up drain into the rail device, its rows joined on Metal2
    hwire(parent, METAL1, RAIL_Y, centre(up.columns[1]) - 0.08, x + STARVE_X + 0.2, 0.16)
    if len(rails) > 1:
        link_x = x + STARVE_X + 0.3
        for row in rails:
            via(parent, link_x, level(row))
        vwire(parent, METAL2, link_x, RAIL_Y, level(rails[-1]), 0.2)

    # Take the rail gates up to the vbp strap
    rail_gates(parent, x, starve)

    # Join the drain rows to the output column, which rises from the pull-down
    for row in drains:
        hwire(parent, METAL1, level(row), row.right - 0.1, x + OUT_X + 0.08, 0.16)
    vwire(parent, METAL1, x + OUT_X, device.columns[1].bottom, level(drains[-1]) + 0.08)

    # Raise the pull-up source to vdd
    vwire(parent, METAL1, centre(up.columns[0]), up.columns[0].bottom, SUPPLY_BOTTOM + 0.1)

    # Place the node load, its gate contact clear of the pull-up gate below
    if load:
        node_load = place(parent, LOAD, x, LOAD_BOTTOM)
        load_x = max(node_load.gates[0].left + 0.15, up.gates[0].right + 0.33)
        rect(parent, GATPOLY, load_x - 0.15, OUT_Y - 0.15, load_x + 0.15, node_load.gates[0].bottom + 0.01)
        rect(parent, CONT, load_x - 0.08, OUT_Y - 0.08, load_x + 0.08, OUT_Y + 0.08)
        rect(parent, METAL1, load_x - 0.08, OUT_Y - 0.13, x + STARVE_X + 0.1, OUT_Y + 0.13)
        for column in node_load.columns:
            vwire(parent, METAL1, centre(column), column.bottom, SUPPLY_BOTTOM + 0.1)

    if tie:
        ptap(parent, x + 0.3, 0.08)
    return up, device


def straight_gate(parent, upper, lower, y):
    """Gate shared by a PMOS above and an NMOS below, contacted at y."""
    rect(parent, GATPOLY, upper.left, lower.top - 0.01, upper.right, upper.bottom + 0.01)
    contact(parent, centre(upper), y)


def draw_diode(parent):
    """Half of the diode and of its source switch, drawn where a stage has its pull-up and rail device."""
    # Place the switch half in the pull-up's place and two fingers in the rail device's
    # The whole switch does not fit beside the fingers, so each row carries half of it in parallel.
    switch = place(parent, pmos(DIODE_SWITCH_W / 2, DIODE_SWITCH_L), 0.0, PMOS_BOTTOM)
    diode = place(parent, DIODE_HALF, STARVE_X + DIODE_FINGER, PMOS_BOTTOM, R90)
    sources, drains = diode.columns[0::2], diode.columns[1::2]

    # Take the diode gates up to the vbp strap, as in a stage
    rail_gates(parent, 0.0, diode)

    # Join the switch drain to both source rows
    drain_x = centre(switch.columns[1])
    vwire(parent, METAL1, drain_x, switch.columns[1].bottom, level(sources[-1]) + 0.08)
    for row in sources:
        hwire(parent, METAL1, level(row), drain_x - 0.08, STARVE_X + 0.2, 0.16)
    via(parent, drain_x, SOURCE_LINK_Y, METAL3)

    # Take the drain row up to the vbp strap
    for row in drains:
        via(parent, STARVE_X + 1.2, level(row))
        vwire(parent, METAL2, STARVE_X + 1.2, level(row), FOLD, 0.2)

    # Raise the switch source to vdd, and contact its gate below the input wire that crosses the cell
    vwire(parent, METAL1, centre(switch.columns[0]), switch.columns[0].bottom, SUPPLY_BOTTOM + 0.1)
    gate = switch.gates[0]
    rect(parent, GATPOLY, centre(gate) - 0.15, SWITCH_GATE_Y, centre(gate) + 0.15, gate.bottom + 0.01)
    contact(parent, centre(gate), SWITCH_GATE_Y)
    via(parent, centre(gate), SWITCH_GATE_Y, METAL3)

    ptap(parent, 0.3, 0.08)
    return switch, drain_x


print("layout_ring: drawing the stages")

# Draw the regular stage once, for stages 2 to 17
stage = layout.create_cell("stage")
draw_stage(stage, 0.0)

# Draw the first stage, a NAND of n17, sleep_b and bias_ok, with the standard stage in its right pitch
first = layout.create_cell("first_stage")
up1, down1 = draw_stage(first, PITCH, down=(0.45, 0.6), stub=False, stacked=True, input_x=PITCH - INPUT_X, tie=False)
hold_down = place(first, nmos(0.45, 0.6), 0.1, NMOS_METAL_BOTTOM)
wake_down = place(first, nmos(0.45, 0.6), 1.7, NMOS_METAL_BOTTOM)
hold = place(first, pmos(0.3, 0.13), 0.4, PMOS_BOTTOM)
wake = place(first, pmos(0.3, 0.13), 1.98, PMOS_BOTTOM)
SIDE_CONTACT_Y = 1.45
straight_gate(first, hold.gates[0], hold_down.gates[0], SIDE_CONTACT_Y)
straight_gate(first, wake.gates[0], wake_down.gates[0], SIDE_CONTACT_Y)

# Chain the first stage's pull-downs
link_y = NMOS_METAL_BOTTOM + 0.225
vwire(first, METAL1, centre(hold_down.columns[0]), RAIL_TOP / 2, hold_down.columns[0].top)
hwire(first, METAL1, link_y, hold_down.columns[1].left, wake_down.columns[0].right)
hwire(first, METAL1, link_y, wake_down.columns[1].left, down1.columns[0].right)

# Join the wake and hold pull-ups to vdd, and their drains to rail1 on Metal2
RAIL1_Y = 2.5
rail_x = centre(up1.columns[1])
for device in (hold, wake):
    vwire(first, METAL1, centre(device.columns[0]), device.columns[0].bottom, SUPPLY_BOTTOM + 0.1)
    vwire(first, METAL1, centre(device.columns[1]), device.columns[1].bottom, RAIL1_Y + 0.1)
    via(first, centre(device.columns[1]), RAIL1_Y)
via(first, rail_x, RAIL1_Y)
hwire(first, METAL2, RAIL1_Y, centre(hold.columns[1]), rail_x)

# Draw the output buffer, a starved stage on n17 and an inverter that drives clk
buffer = layout.create_cell("output_buffer")
draw_stage(buffer, 0.0, up_w=0.3, load=False)
buffer_up = place(buffer, pmos(1.0, 0.13), PITCH, PMOS_BOTTOM)
buffer_down = pull_down(buffer, 0.5, 0.13, PITCH + 0.66)
rect(buffer, GATPOLY, OUT_X - 0.15, INPUT_Y - 0.15, buffer_up.gates[0].right, INPUT_Y + 0.15)
rect(buffer, GATPOLY, buffer_up.gates[0].left, buffer_down.gates[0].top - 0.01,
     buffer_up.gates[0].right, buffer_up.gates[0].bottom + 0.01)
contact(buffer, OUT_X, INPUT_Y)
CLK_X = centre(buffer_up.columns[1])
vwire(buffer, METAL1, CLK_X, buffer_down.columns[1].bottom, buffer_up.columns[1].top)
vwire(buffer, METAL1, centre(buffer_up.columns[0]), buffer_up.columns[0].bottom, SUPPLY_BOTTOM + 0.1)

# Draw the diode cell
diode_cell = layout.create_cell("diode_half")
diode_switch, SWITCH_DRAIN_X = draw_diode(diode_cell)
SWITCH_GATE_X = centre(diode_switch.gates[0])

# Place the rows
# Row A runs left to right from the first stage to stage 9, and row B, turned by 180 degrees,
# returns from stage 10 to stage 17 and the buffer, so stage 17 ends above stage 1. The diode
# halves take one column in the middle of both rows, so the mirror sees the rail devices' own
# neighbourhood on both sides.
DIODE_COLUMN = 6
ROW_END = 11 * PITCH


def column_of(base):
    return base + (base >= DIODE_COLUMN)


def insert(cell, x, y, turn=R0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(turn, db.DVector(x, y))))


top = layout.create_cell("ring")
insert(first, 0, 0)
for index in range(2, 10):
    insert(stage, column_of(index) * PITCH, 0)
for index in range(10, 18):
    insert(stage, (column_of(19 - index) + 1) * PITCH, 2 * FOLD, R180)
insert(buffer, 2 * PITCH, 2 * FOLD, R180)
insert(diode_cell, DIODE_COLUMN * PITCH, 0)
insert(diode_cell, (DIODE_COLUMN + 1) * PITCH, 2 * FOLD, R180)


def mirror_y(y):
    return 2 * FOLD - y


# Turn n9 from row A to row B on Metal3
TURN_X = ROW_END + PITCH - OUT_X + 0.3
hwire(top, METAL1, INPUT_Y, ROW_END - PITCH + OUT_X - 0.08, TURN_X + 0.15)
hwire(top, METAL1, mirror_y(INPUT_Y), ROW_END + PITCH - OUT_X - 0.08, TURN_X + 0.15)
via(top, TURN_X, INPUT_Y, METAL3)
via(top, TURN_X, mirror_y(INPUT_Y), METAL3)
vwire(top, METAL3, TURN_X, INPUT_Y, mirror_y(INPUT_Y), 0.2)

# Drop n17 from the buffer's input to the first stage on Metal3
DROP_X = 2 * PITCH - INPUT_X
via(top, DROP_X, INPUT_Y, METAL3)
via(top, DROP_X, mirror_y(INPUT_Y), METAL3)
vwire(top, METAL3, DROP_X, INPUT_Y, mirror_y(INPUT_Y), 0.2)

# Carry the outputs beside the diode column across it, n5 in row A and n13 in row B
DIODE_LEFT, DIODE_RIGHT = DIODE_COLUMN * PITCH, (DIODE_COLUMN + 1) * PITCH
hwire(top, METAL1, INPUT_Y, DIODE_LEFT - PITCH + OUT_X - 0.08, DIODE_LEFT + OUT_X + 0.08)
hwire(top, METAL1, mirror_y(INPUT_Y), DIODE_RIGHT - OUT_X - 0.08, DIODE_RIGHT + PITCH - OUT_X + 0.08)

# Join the two halves' switch drains across the fold on Metal3
row_a_x, row_b_x = DIODE_LEFT + SWITCH_DRAIN_X, DIODE_RIGHT - SWITCH_DRAIN_X
vwire(top, METAL3, row_a_x, SOURCE_LINK_Y, FOLD, 0.2)
hwire(top, METAL3, FOLD, row_a_x - 0.1, row_b_x + 0.1)
vwire(top, METAL3, row_b_x, FOLD, mirror_y(SOURCE_LINK_Y), 0.2)

print("layout_ring: drawing the bias branch")

# Place the bias branch at the right end
# The clamp and the bias switch form a column, with the bias NMOS beside them, upright on the
# ground rail of row A. It grows to the right and up with its size, so a new size moves nothing
# in the rows. The rppd lies along the bottom of the block, under the ground rail, from the
# block's left edge.
BIAS_X = ROW_END + 3.2
clamp = place(top, nmos(0.3, 0.13), BIAS_X + 0.81, NMOS_METAL_BOTTOM, MIRROR)
bias_switch = place(top, nmos(1.0, 0.13), BIAS_X + 0.81, 2.0, MIRROR)
BIAS_LEFT = BIAS_X + 2.1
BIAS_BOTTOM = 1.22
bias = place(top, nmos(float(BIAS_W), float(BIAS_L), int(BIAS_NG)), BIAS_LEFT, BIAS_BOTTOM)
degenerate_variant = pcell("rppd", w=DEGENERATE_W, l=DEGENERATE_L, b=0)
RESISTOR_Y = -1.0 - DEGENERATE_W
resistor_left = (db.DTrans(R90) * degenerate_variant[0].dbbox()).left
resistor = place(top, degenerate_variant, -1.84 - resistor_left, RESISTOR_Y, R90)

# Join the clamp and bias switch drains to the vbp strap on Metal2
vbp_x = centre(clamp.columns[1])
vwire(top, METAL1, vbp_x, clamp.columns[1].bottom, bias_switch.columns[1].top)
via(top, vbp_x, 2.5)
vwire(top, METAL2, vbp_x, 2.5, FOLD, 0.2)
vwire(top, METAL1, centre(clamp.columns[0]), RAIL_TOP / 2, clamp.columns[0].top)

# Contact the clamp gate, sleep, to its right
SLEEP_X = BIAS_X + 1.1
CLAMP_CONTACT_Y = 1.45
gate = clamp.gates[0]
rect(top, GATPOLY, gate.left, gate.top - 0.01, gate.right, CLAMP_CONTACT_Y)
rect(top, GATPOLY, gate.left, CLAMP_CONTACT_Y - 0.15, SLEEP_X, CLAMP_CONTACT_Y + 0.15)
contact(top, SLEEP_X, CLAMP_CONTACT_Y)
via(top, SLEEP_X, CLAMP_CONTACT_Y, METAL3)

# Feed sleep to the diode switches on Metal3, along the ground rail of row A and up the diode column
# The riser runs at the right edge of the column, clear of the Metal3 that joins the switch drains.
RISER_X = DIODE_RIGHT - 0.25
row_b_gate_x = DIODE_RIGHT - SWITCH_GATE_X
vwire(top, METAL3, SLEEP_X, RAIL_TOP / 2, CLAMP_CONTACT_Y, 0.2)
hwire(top, METAL3, RAIL_TOP / 2, RISER_X - 0.1, SLEEP_X + 0.1)
vwire(top, METAL3, RISER_X, RAIL_TOP / 2, mirror_y(SWITCH_GATE_Y), 0.2)
hwire(top, METAL3, SWITCH_GATE_Y, DIODE_LEFT + SWITCH_GATE_X, RISER_X + 0.1)
hwire(top, METAL3, mirror_y(SWITCH_GATE_Y), row_b_gate_x, RISER_X + 0.1)

# Contact the bias switch gate, sleep_b, to its left and feed it along the bottom of row A on Metal2
SLEEP_B_X = BIAS_X - 0.45
SWITCH_CONTACT_Y = bias_switch.active.top + 0.45
gate = bias_switch.gates[0]
rect(top, GATPOLY, gate.left, gate.top - 0.01, gate.right, SWITCH_CONTACT_Y)
rect(top, GATPOLY, SLEEP_B_X, SWITCH_CONTACT_Y - 0.15, gate.right, SWITCH_CONTACT_Y + 0.15)
contact(top, SLEEP_B_X, SWITCH_CONTACT_Y)
via(top, SLEEP_B_X, SWITCH_CONTACT_Y)
vwire(top, METAL2, SLEEP_B_X, RAIL_TOP / 2, SWITCH_CONTACT_Y, 0.2)
sleep_b_x = centre(wake.gates[0])
via(top, sleep_b_x, SIDE_CONTACT_Y)
vwire(top, METAL2, sleep_b_x, RAIL_TOP / 2, SIDE_CONTACT_Y, 0.2)
hwire(top, METAL2, RAIL_TOP / 2, sleep_b_x - 0.1, SLEEP_B_X + 0.1, 0.3)

# Join the bias gates in a bar below the device, contacted on its left for vctrl
# The sources drop on Metal2 across the bar and the ground rail to the rppd, and the drains rise to a bar above.
VCTRL_X, VCTRL_Y = BIAS_LEFT - 0.3, 0.9
rect(top, GATPOLY, VCTRL_X - 0.15, VCTRL_Y - 0.15, bias.gates[-1].right, bias.gates[0].bottom + 0.01)
contact(top, VCTRL_X, VCTRL_Y)

# Join the bias sources to the rppd's right end, and its left end to the ground rail
ground_end, source_end = sorted(resistor.columns, key=lambda box: box.left)
source_link_y = level(source_end)
for column in bias.columns[0::2]:
    via(top, centre(column), column.bottom + 0.3)
    vwire(top, METAL2, centre(column), source_link_y, column.bottom + 0.3, 0.2)
via(top, centre(source_end), source_link_y)
link_ends = sorted((centre(bias.columns[0]), centre(source_end)))
hwire(top, METAL2, source_link_y, link_ends[0] - 0.1, link_ends[1] + 0.1)
vwire(top, METAL1, centre(ground_end), level(ground_end), RAIL_TOP / 2, 0.3)

# Join the bias drains above the device, and take them to the bias switch
BIAS_DRAIN_Y = bias.active.top + 0.28
drains = bias.columns[1::2]
for column in drains:
    vwire(top, METAL1, centre(column), column.top, BIAS_DRAIN_Y)
BIAS_RISER_X = BIAS_X + 1.6
switch_source = bias_switch.columns[0]
link_y = min(max(BIAS_DRAIN_Y, switch_source.bottom + 0.1), switch_source.top - 0.1)
hwire(top, METAL1, BIAS_DRAIN_Y, BIAS_RISER_X - 0.1, centre(drains[-1]) + 0.08)
hwire(top, METAL1, link_y, centre(switch_source) - 0.08, BIAS_RISER_X + 0.1)
if link_y != BIAS_DRAIN_Y:
    vwire(top, METAL1, BIAS_RISER_X, link_y, BIAS_DRAIN_Y, 0.2)

# Tie the substrate along the bias NMOS, under it on the rail at most 10 um apart, and up its right side
span = bias.active.right - 0.8 - BIAS_LEFT
steps = math.ceil(span / 10) if span > 1.5 else 0
for index in range(steps + 1):
    ptap(top, round(BIAS_LEFT + (span * index / steps if steps else 0), 2), 0.08)
TIE_X = bias.active.right + 0.5
place(top, pcell("ptap1", w=0.8, l=round(bias.active.top - 0.08, 3)), TIE_X, 0.08)

# Draw the vdd band along the fold
rect(top, METAL1, -1.84, SUPPLY_BOTTOM, BIAS_X - 1.0, mirror_y(SUPPLY_BOTTOM))

# Draw the ground rails, joined at the left end, row A's under the whole bias branch
rect(top, METAL1, -1.84, 0, TIE_X + 1.1, RAIL_TOP)
rect(top, METAL1, -1.84, mirror_y(RAIL_TOP), ROW_END + 2.5, mirror_y(0))
via(top, -1.1, RAIL_TOP / 2)
via(top, -1.1, mirror_y(RAIL_TOP / 2))
vwire(top, METAL2, -1.1, RAIL_TOP / 2, mirror_y(RAIL_TOP / 2), 0.3)

# Draw the vbp strap along the fold, from the first stage to the clamp
strap_left = min(PITCH + STARVE_X - 0.23, 2 * PITCH - STARVE_X + 0.23) - 0.1
rect(top, METAL2, strap_left, FOLD - 0.25, vbp_x + 0.1, FOLD + 0.25)

# Draw the well and the PMOS implant, and tie the well and the substrate
# The implant of each row stops short of the fold, so the ties in the middle of the rows fit there
# and keep LU.a. Each lies inside the nBuLay that the kit derives under the wide well (NBL.b).
rect(top, NWELL, -1.84, WELL_BOTTOM, BIAS_X - 0.9, mirror_y(WELL_BOTTOM))
rect(top, PSD, 0.2, PMOS_BOTTOM - 0.3, ROW_END + 0.3, IMPLANT_TOP)
rect(top, PSD, 0.2, mirror_y(IMPLANT_TOP), ROW_END + 0.3, mirror_y(PMOS_BOTTOM - 0.3))
tie_length = mirror_y(IMPLANT_TOP) - IMPLANT_TOP - 0.12
for index in (3, 8):
    ntap(top, index * PITCH + PITCH / 2 - 0.5, FOLD - tie_length / 2, tie_length)
ntap(top, -1.6, FOLD - 0.5)
ptap(top, -1.5, 0.08)
ptap(top, -1.5, mirror_y(0.48))

# Label the ports
port(top, "vdd", METAL1, -1.1, FOLD)
port(top, "vss", METAL1, -0.5, RAIL_TOP / 2)
port(top, "sleep", METAL1, SLEEP_X, CLAMP_CONTACT_Y)
port(top, "sleep_b", METAL2, SLEEP_B_X, RAIL_TOP / 2)
port(top, "bias_ok", METAL1, centre(hold.gates[0]), SIDE_CONTACT_Y)
port(top, "vctrl", METAL1, VCTRL_X, VCTRL_Y)
port(top, "vbp", METAL2, PITCH + STARVE_X, FOLD)
port(top, "clk", METAL1, 2 * PITCH - CLK_X, mirror_y(2.4))

# Write the layout
Path("build/layout").mkdir(parents=True, exist_ok=True)
write("build/layout/ring.gds")
print(f"layout_ring: wrote build/layout/ring.gds, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
