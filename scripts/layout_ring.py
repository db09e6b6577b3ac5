#!/usr/bin/env python3
"""Ring oscillator layout"""

import math
from pathlib import Path

from layout_kit import (
    db, layout, GATPOLY, CONT, METAL1, METAL2, METAL3, NWELL, PSD, R0, R90, R180, MIRROR, pcell,
    place, nmos, pmos, ptap, ntap, rect, hwire, vwire, contact, via, port, centre, level, write,
)

# Sizes of circuits/ring.sp that the compensation sets
BIAS_W, BIAS_L = 5.1, 4.2                 # xbias
DEGENERATE_W, DEGENERATE_L = 1.0, 57.7    # xdegenerate
LOAD_W, LOAD_L = 1.0, 1.0                 # xload and xload1
STARVE_W, STARVE_NG = 1.6, 1              # xstarve, xstarve1 and xbuffer_starve
DIODE_W, DIODE_NG = 6.4, 4                # xdiode
RAIL_L = 0.8                              # length of the rail devices and the diode

# Turn the rail device across the row, so its rail and drain rows alternate and its gates join on the left
STARVE = pmos(STARVE_W, RAIL_L, STARVE_NG)
LOAD = pmos(LOAD_W, LOAD_L)
FINGER_W = STARVE_W / STARVE_NG
STARVE_ROWS = [centre(column) for column in STARVE[1].columns]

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
SUPPLY_BOTTOM = max(LOAD_BOTTOM + LOAD_W + 0.1, PMOS_BOTTOM + STARVE_ROWS[-1] + 0.35)
IMPLANT_TOP = max(PMOS_BOTTOM + STARVE[1].active.right + 0.18, LOAD_BOTTOM + LOAD_W + 0.3)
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
    bias_x = x + STARVE_X - 0.23
    rect(parent, GATPOLY, bias_x - 0.15, starve.gates[0].bottom, x + STARVE_X - 0.08, starve.gates[-1].top)
    contact(parent, bias_x, BIAS_CONTACT_Y)
    via(parent, bias_x, BIAS_CONTACT_Y)
    vwire(parent, METAL2, bias_x, BIAS_CONTACT_Y, FOLD, 0.2)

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

# Place the rows
# Row A runs left to right from the first stage to stage 9, and row B, turned by 180 degrees,
# returns from stage 10 to stage 17 and the buffer, so stage 17 ends above stage 1.
top = layout.create_cell("ring")
ROW_END = 10 * PITCH
top.insert(db.DCellInstArray(first.cell_index(), db.DTrans(R0, db.DVector(0, 0))))
for index in range(2, 10):
    top.insert(db.DCellInstArray(stage.cell_index(), db.DTrans(R0, db.DVector(index * PITCH, 0))))
for index in range(10, 18):
    top.insert(db.DCellInstArray(stage.cell_index(), db.DTrans(R180, db.DVector((20 - index) * PITCH, 2 * FOLD))))
top.insert(db.DCellInstArray(buffer.cell_index(), db.DTrans(R180, db.DVector(2 * PITCH, 2 * FOLD))))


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

print("layout_ring: drawing the bias branch")

# Place the bias branch at the right end
# The clamp and the bias switch form a column, with the bias NMOS beside them and then the diode,
# turned upright, with its switch in a well of their own. The rppd lies under the ground rail of
# row A and grows to the left, so a new bias size moves nothing in the rows.
BIAS_X = ROW_END + 3.2
clamp = place(top, nmos(0.3, 0.13), BIAS_X + 0.81, NMOS_METAL_BOTTOM, MIRROR)
bias_switch = place(top, nmos(1.0, 0.13), BIAS_X + 0.81, 2.0, MIRROR)
bias_variant = nmos(BIAS_W, BIAS_L)
bias = place(top, bias_variant, BIAS_X + 1.6 + bias_variant[1].active.right, 1.0, MIRROR)
RESISTOR_END = centre(bias.columns[0])
resistor = place(top, pcell("rppd", w=DEGENERATE_W, l=DEGENERATE_L, b=0), RESISTOR_END - 0.28, -1.0 - DEGENERATE_W, R90)
diode_variant = pmos(DIODE_W, RAIL_L, DIODE_NG)
DIODE_X = bias.active.right + 1.5
diode = place(top, diode_variant, DIODE_X + DIODE_W / DIODE_NG, 2.0, R90)
SWITCH_X = DIODE_X + 2.4
diode_switch = place(top, pmos(4.0, 0.4), SWITCH_X + 1.08, FOLD - 1.0, MIRROR)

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

# Join the bias drain to the switch, and the bias source to the rppd under the rail
BIAS_DRAIN_Y = 2.2
drain, source = bias.columns[1], bias.columns[0]
vwire(top, METAL1, centre(drain), drain.bottom, BIAS_DRAIN_Y + 0.08)
hwire(top, METAL1, BIAS_DRAIN_Y, centre(bias_switch.columns[0]) - 0.08, centre(drain) + 0.08, 0.16)
source_end, ground_end = resistor.columns[0], resistor.columns[-1]
via(top, centre(source), source.bottom + 0.3)
via(top, centre(source_end), level(source_end))
vwire(top, METAL2, centre(source), level(source_end), source.bottom + 0.3, 0.2)
vwire(top, METAL1, centre(ground_end), level(ground_end), RAIL_TOP / 2, 0.3)

# Contact the bias gate, vctrl, above it
gate = bias.gates[0]
VCTRL_Y = bias.active.top + 0.45
rect(top, GATPOLY, centre(gate) - 0.15, gate.top - 0.01, centre(gate) + 0.15, VCTRL_Y)
contact(top, centre(gate), VCTRL_Y)

# Join the diode's gates and drain rows in a strip on its left, and its source rows on its right
STRIP_X = DIODE_X - 0.35
rect(top, GATPOLY, DIODE_X - 0.55, diode.gates[0].bottom, DIODE_X - 0.08, diode.gates[-1].top)
for gate in diode.gates:
    rect(top, CONT, STRIP_X - 0.08, level(gate) - 0.08, STRIP_X + 0.08, level(gate) + 0.08)
vwire(top, METAL1, STRIP_X, diode.active.bottom, diode.active.top, 0.3)
for row in diode.columns[1::2]:
    hwire(top, METAL1, level(row), STRIP_X, row.left + 0.1, 0.16)
SOURCE_X = DIODE_X + DIODE_W / DIODE_NG + 0.35
vwire(top, METAL1, SOURCE_X, diode.active.bottom, diode.active.top, 0.3)
for row in diode.columns[0::2]:
    hwire(top, METAL1, level(row), row.right - 0.1, SOURCE_X, 0.16)

# Join the diode to the vbp strap
via(top, STRIP_X, FOLD)

# Join the diode switch to the source strip, and its gate to sleep at the clamp on Metal3
switch_drain, switch_source = diode_switch.columns[1], diode_switch.columns[0]
for y in (switch_drain.bottom + 0.5, switch_drain.top - 0.5):
    hwire(top, METAL1, y, SOURCE_X, centre(switch_drain), 0.2)
gate = diode_switch.gates[0]
SWITCH_GATE_Y = gate.bottom - 0.27
rect(top, GATPOLY, centre(gate) - 0.15, SWITCH_GATE_Y, centre(gate) + 0.15, gate.bottom + 0.01)
contact(top, centre(gate), SWITCH_GATE_Y)
via(top, centre(gate), SWITCH_GATE_Y, METAL3)
hwire(top, METAL3, CLAMP_CONTACT_Y, SLEEP_X - 0.1, centre(gate) + 0.1)
vwire(top, METAL3, centre(gate), CLAMP_CONTACT_Y, SWITCH_GATE_Y, 0.2)

# Draw the vdd band along the fold, and carry vdd on Metal2 to the switch source
SUPPLY_X = BIAS_X - 1.08
SUPPLY_LINK_Y = FOLD + 1.67
rect(top, METAL1, -1.84, SUPPLY_BOTTOM, SUPPLY_X + 0.08, mirror_y(SUPPLY_BOTTOM))
vwire(top, METAL1, SUPPLY_X, FOLD, SUPPLY_LINK_Y + 0.1)
via(top, SUPPLY_X, SUPPLY_LINK_Y)
via(top, centre(switch_source), SUPPLY_LINK_Y)
hwire(top, METAL2, SUPPLY_LINK_Y, SUPPLY_X, centre(switch_source), 0.2)

# Tie the diode well above the diode, where the tie's nBuLay only widens the one the kit derives (NBL.a)
TIE_X = DIODE_X + 1.0
TIE_Y = max(diode.active.top, diode_switch.active.top) + 0.4
ntap(top, TIE_X, TIE_Y)
vwire(top, METAL1, centre(switch_source), switch_source.top, TIE_Y + 0.5, 0.2)
hwire(top, METAL1, TIE_Y + 0.5, TIE_X + 0.5, centre(switch_source) + 0.1, 0.3)

# Draw the ground rails, joined at the left end, row A's over the whole rppd
rect(top, METAL1, min(-1.84, ground_end.left - 0.2), 0, diode_switch.active.right + 0.5, RAIL_TOP)
rect(top, METAL1, -1.84, mirror_y(RAIL_TOP), ROW_END + 2.5, mirror_y(0))
via(top, -1.1, RAIL_TOP / 2)
via(top, -1.1, mirror_y(RAIL_TOP / 2))
vwire(top, METAL2, -1.1, RAIL_TOP / 2, mirror_y(RAIL_TOP / 2), 0.3)

# Draw the vbp strap along the fold, from the first stage to the diode
strap_left = min(PITCH + STARVE_X - 0.23, 2 * PITCH - STARVE_X + 0.23) - 0.1
rect(top, METAL2, strap_left, FOLD - 0.25, STRIP_X + 0.15, FOLD + 0.25)

# Draw the wells and the PMOS implant, and tie the wells and the substrate
# The implant of each row stops short of the fold, so the ties in the middle of the rows fit there
# and keep LU.a. Each lies inside the nBuLay that the kit derives under the wide well (NBL.b).
rect(top, NWELL, -1.84, WELL_BOTTOM, BIAS_X - 0.9, mirror_y(WELL_BOTTOM))
rect(top, NWELL, DIODE_X - 0.31, diode.active.bottom - 0.31, diode_switch.active.right + 0.31, TIE_Y + 1.24)
rect(top, PSD, 0.2, PMOS_BOTTOM - 0.3, ROW_END + 0.3, IMPLANT_TOP)
rect(top, PSD, 0.2, mirror_y(IMPLANT_TOP), ROW_END + 0.3, mirror_y(PMOS_BOTTOM - 0.3))
rect(top, PSD, DIODE_X - 0.3, diode.active.bottom - 0.3, DIODE_X + DIODE_W / DIODE_NG + 0.3, diode.active.top + 0.3)
rect(top, PSD, DIODE_X - 0.3, diode_switch.active.bottom - 0.3, diode_switch.active.right + 0.3,
     diode_switch.active.top + 0.3)
tie_length = mirror_y(IMPLANT_TOP) - IMPLANT_TOP - 0.12
for index in (3, 6):
    ntap(top, index * PITCH + PITCH / 2 - 0.5, FOLD - tie_length / 2, tie_length)
ntap(top, -1.6, FOLD - 0.5)
ptap(top, -1.5, 0.08)
ptap(top, -1.5, mirror_y(0.48))
ptap(top, bias.active.right + 0.3, 0.08)

# Label the ports
port(top, "vdd", METAL1, -1.1, FOLD)
port(top, "vss", METAL1, -0.5, RAIL_TOP / 2)
port(top, "sleep", METAL1, SLEEP_X, CLAMP_CONTACT_Y)
port(top, "sleep_b", METAL2, SLEEP_B_X, RAIL_TOP / 2)
port(top, "bias_ok", METAL1, centre(hold.gates[0]), SIDE_CONTACT_Y)
port(top, "vctrl", METAL1, centre(bias.gates[0]), VCTRL_Y)
port(top, "vbp", METAL2, PITCH + STARVE_X, FOLD)
port(top, "clk", METAL1, 2 * PITCH - CLK_X, mirror_y(2.4))

# Write the layout
Path("build/layout").mkdir(parents=True, exist_ok=True)
write("build/layout/ring.gds")
print(f"layout_ring: wrote build/layout/ring.gds, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
