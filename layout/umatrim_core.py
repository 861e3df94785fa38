import sys

from draw import (BOUNDARY, CAPM, GAP, LI, LVTN, MCON, MET1, MET2, MET3, MET4, NSDM, NWELL, POLY, PSDM, SD, VIA3,
                  around, begin, column, cuts, finish, gate_contact, label, mcon, mcon_column, middle, rect, stack, strip,
                  tap_strip, via1, via2, via3, wire)

# Side of the Cp unit in um (top plate on fg, bottom plate on vss, at most 2); 0 leaves it out.
CP_SIDE = 1.1

begin("umatrim_core")


# STORAGE CAPACITOR
# Four Ci units in a 2 x 2 block on one metal3 bottom plate (out). The plate runs on 1 um below
# the block, so that out lands on it clear of the capm.
# Metal4 touches the top plates only at their inner corners. Magic counts metal4 over the bottom
# plate as coupling to out (84 aF/um2) even where the capm lies between them, and it puts the
# sheet's edge fringe on the substrate. With a full sheet, signoff extract gave 94 fF across Ci
# and 4 fF from fg to vss.
UNIT = 15.62
PLATE = 2 * UNIT + 1.0 + 0.28
CORNER = 1.7  # side of each unit's contacted corner
rect(MET3, 0, -1.0, PLATE, PLATE)
for unit_x in (0.14, 0.14 + UNIT + 1.0):
    for unit_y in (0.14, 0.14 + UNIT + 1.0):
        rect(CAPM, unit_x, unit_y, unit_x + UNIT, unit_y + UNIT)
        corner_x = unit_x + UNIT - CORNER if unit_x < 1 else unit_x
        corner_y = unit_y + UNIT - CORNER if unit_y < 1 else unit_y
        for x in cuts(corner_x, corner_x + CORNER, size=0.2, space=0.2, margin=0.14):
            for y in cuts(corner_y, corner_y + CORNER, size=0.2, space=0.2, margin=0.14):
                around(VIA3, x, y, 0.1)
around(MET4, PLATE / 2, PLATE / 2, CORNER + 0.5)
label(MET4, "fg", PLATE / 2, PLATE / 2)
label(MET3, "out", 8.0, -0.5)

# An n-well under the plate takes out's substrate capacitance and fg's last fringe onto VDD.
rect(NWELL, 0.2, -0.5, PLATE - 0.2, PLATE - 0.2)

# FG DESCENT
# fg runs down the gap between the units on metal4 and drops to a metal1 bar over the n-well,
# so that its wiring faces VDD rather than the substrate.
FG_X, FG_Y = PLATE / 2, -2.6
rect(MET4, FG_X - 0.25, -1.95, FG_X + 0.25, PLATE / 2)
via3(FG_X, -1.7)
via2(FG_X, -1.7)
wire(MET2, [(FG_X, -1.7), (FG_X, FG_Y)], 0.32)
via1(FG_X, FG_Y)
fg_stubs = []  # (x, lowest y of its li)

TOP = -3.6  # diffusion top of the devices on fg
LEVEL_A, LEVEL_B, LEVEL_C = -6.515, -7.415, -8.2
SHIELD_Y = -5.9
VREP_RUN, COARSEUP_RUN = -14.3, -15.0
VSS_Y = -35.2  # vss bus along the bottom
BOTTOM = -35.7  # where the control and bias lines end

# HOLD INPUT AND REPLICA
# Six 10 um fingers A A B B A A (A = xin on fg, B = xrep on vrep) share one centroid.
PAIR_X = 1.3
pair, pair_terminals = strip(PAIR_X, TOP, [(2, 10)] * 6)
rect(PSDM, PAIR_X - 0.125, TOP - 10.125, PAIR_X + 15.345, TOP + 0.125)
for index in (0, 1, 4, 5):
    x1, x2, bottom, top = pair[index]
    rect(POLY, x1, top, x2, top + GAP + 0.25)
    gate_contact(middle(pair[index]), top + GAP + 0.085)
    fg_stubs.append((middle(pair[index]), top + GAP))
REPLICA_X, REPLICA_Y = pair_terminals[3][0], TOP - 10 - GAP - 0.085
for index in (2, 3):
    x1, x2, bottom, top = pair[index]
    rect(POLY, x1, bottom - GAP - 0.25, x2, bottom)
    gate_contact(middle(pair[index]), REPLICA_Y)
rect(LI, middle(pair[2]) - 0.085, REPLICA_Y - 0.165, middle(pair[3]) + 0.085, REPLICA_Y + 0.165)
rect(LI, REPLICA_X - 0.085, REPLICA_Y, REPLICA_X + 0.085, pair_terminals[3][1] + 0.1)
stack(REPLICA_X, REPLICA_Y, 2)

# Sources go down to a VDD bus over the n-tap, drains up to the Ci plate.
VDD_Y = TOP - 10 - 1.1
for index in (0, 2, 4, 6):
    x, bottom, top = pair_terminals[index]
    mcon_column(x, bottom, top)
    rect(MET1, x - 0.115, VDD_Y, x + 0.115, bottom + 0.5)
for index in (1, 5):
    x, bottom, top = pair_terminals[index]
    mcon_column(x, bottom, top)
    via1(x, TOP - 0.05)
    wire(MET2, [(x, TOP - 0.05), (x, -0.5)], 0.32)
    via2(x, -0.5)
OUT_X = pair_terminals[1][0]
via1(OUT_X, TOP - 9.75)
for x in tap_strip(PAIR_X - 0.3, PAIR_X + 15.52, VDD_Y, NSDM)[::2]:
    around(MCON, x, VDD_Y, 0.085)
rect(MET1, PAIR_X - 0.3, VDD_Y - 0.15, PAIR_X + 15.52, VDD_Y + 0.15)
label(MET1, "vdd", PAIR_X + 4.0, VDD_Y)
rect(NWELL, PAIR_X - 0.48, VDD_Y - 0.385, PAIR_X + 15.7, -0.5)

# T-SWITCHES
# up and down share one strip, mirrored about the middle fg region:
# vrep | up_b | sinkup | up | fg | up_b | fg | down_b | fg | down | sourcedown | down_b | vrep
SWITCH_X = 18.2
switches, switch_terminals = strip(SWITCH_X, TOP, [(0.5, 0.84), (0.5, 0.84), (0.5, 0.42), (0.5, 0.42), (0.5, 0.84), (0.5, 0.84)])
rect(NSDM, SWITCH_X - 0.125, TOP - 0.965, SWITCH_X + 6.345, TOP + 0.125)
fg_stubs += [(switch_terminals[index][0], switch_terminals[index][2] - 0.2) for index in (2, 3, 4)]
LEVELS = [LEVEL_A, LEVEL_B, LEVEL_A, LEVEL_A, LEVEL_B, LEVEL_A]
switch_x = [middle(span) for span in switches]
for span, level in zip(switches, LEVELS):
    rect(POLY, span[0], level - 0.165, span[1], span[2])
    gate_contact(middle(span), level)
for first, second in ((0, 2), (3, 5)):
    mcon(switch_x[first], LEVEL_A)
    mcon(switch_x[second], LEVEL_A)
    wire(MET1, [(switch_x[first], LEVEL_A), (switch_x[second], LEVEL_A)], 0.29)
CONTROLS = {}  # name: (x, y where its metal3 line starts)
for index, name in ((1, "up"), (2, "up_b"), (3, "down_b"), (4, "down")):
    stack(switch_x[index], LEVELS[index], 3)
    CONTROLS[name] = (switch_x[index], LEVELS[index])

# RESET T-SWITCH
# fg | reset_b (xrstd) | fg | reset (xrstf) | mid | reset (xrsto) | out, all LVT.
RESET_X = 25.2
resets, reset_terminals = strip(RESET_X, TOP, [(0.5, 0.42), (0.5, 0.84), (0.5, 2.0)])
rect(NSDM, RESET_X - 0.125, TOP - 2.125, RESET_X + 3.465, TOP + 0.125)
rect(LVTN, RESET_X - 0.18, TOP - 2.18, RESET_X + 3.52, TOP + 0.18)
fg_stubs += [(reset_terminals[index][0], reset_terminals[index][2] - 0.2) for index in (0, 1)]
for span in resets:
    rect(POLY, span[0], LEVEL_A - 0.165, span[1], span[2])
rect(POLY, resets[1][0], LEVEL_A - 0.165, resets[2][1], LEVEL_A + 0.165)
for name, span in (("reset_b", resets[0]), ("reset", resets[2])):
    gate_contact(middle(span), LEVEL_A)
    stack(middle(span), LEVEL_A, 3)
    CONTROLS[name] = (middle(span), LEVEL_A)
reset_out_x = reset_terminals[3][0]
rect(LI, reset_out_x - 0.085, reset_terminals[3][2] - 0.2, reset_out_x + 0.085, TOP + 0.3)
stack(reset_out_x, TOP + 0.3, 2)
wire(MET2, [(reset_out_x, TOP + 0.3), (reset_out_x, -0.5)], 0.32)
via2(reset_out_x, -0.5)

# FG BAR
for x, low in fg_stubs:
    rect(LI, x - 0.085, low, x + 0.085, FG_Y + 0.175)
    mcon(x, FG_Y)
rect(MET1, min(fg_stubs)[0] - 0.2, FG_Y - 0.15, max(fg_stubs)[0] + 0.2, FG_Y + 0.15)
rect(NWELL, PAIR_X + 15.7, TOP + 0.34, RESET_X + 3.7, -0.5)

# SHIELD
# VDD metal1 under the switch diffusions keeps fg above it and the control pads and lines below.
# It ties to the last source column of the input pair and feeds the down sources' n-well.
SHIELD_END = 32.2
rect(MET1, pair_terminals[6][0] - 0.115, SHIELD_Y - 0.15, SHIELD_END + 0.15, SHIELD_Y + 0.15)

# STEERING
# sinkup | coarse | coarseup | coarse_b | vrep | coarse_b | coarsedown | coarse | sourcedown,
# with its outer terminals right under sinkup and sourcedown of the T-switches.
STEER_X, STEER_TOP = SWITCH_X + 0.96, -9.0
steering, steering_terminals = strip(STEER_X, STEER_TOP, [(0.5, 0.84)] * 4)
rect(NSDM, STEER_X - 0.125, STEER_TOP - 0.965, STEER_X + 4.425, STEER_TOP + 0.125)
COARSE_B_Y = STEER_TOP - 0.84 - GAP - 0.085
COARSE_Y = COARSE_B_Y - 0.9
STEER_VREP = steering_terminals[2][0]
for index in (1, 2):
    rect(POLY, steering[index][0], COARSE_B_Y - 0.165, steering[index][1], steering[index][2])
rect(POLY, steering[1][0], COARSE_B_Y - 0.165, steering[2][1], COARSE_B_Y + 0.165)
gate_contact(STEER_VREP, COARSE_B_Y)
mcon(STEER_VREP, COARSE_B_Y)
wire(MET1, [(STEER_VREP, COARSE_B_Y), (switch_x[5], COARSE_B_Y)], 0.3)
via1(switch_x[5], COARSE_B_Y)
via2(switch_x[5], COARSE_B_Y)
CONTROLS["coarse_b"] = (switch_x[5], COARSE_B_Y)
for index in (0, 3):
    rect(POLY, steering[index][0], COARSE_Y - 0.165, steering[index][1], steering[index][2])
    gate_contact(middle(steering[index]), COARSE_Y)
    mcon(middle(steering[index]), COARSE_Y)
wire(MET1, [(switch_x[0], COARSE_Y), (middle(steering[3]), COARSE_Y)], 0.29)
via1(switch_x[0], COARSE_Y)
via2(switch_x[0], COARSE_Y)
CONTROLS["coarse"] = (switch_x[0], COARSE_Y)

# RESET CLAMP
# xrstc ties mid to vrep while reset is off; it sits under the reset strip's mid contact.
MID_X = reset_terminals[2][0]
clamp, clamp_terminals = strip(MID_X - 0.23, STEER_TOP, [(0.5, 0.42)])
rect(NSDM, MID_X - 0.355, STEER_TOP - 0.545, MID_X + 1.315, STEER_TOP + 0.125)
rect(LI, MID_X - 0.085, clamp_terminals[0][1], MID_X + 0.085, reset_terminals[2][1])
CLAMP_GATE_Y = STEER_TOP - 0.42 - GAP - 0.085
rect(POLY, clamp[0][0], CLAMP_GATE_Y - 0.165, clamp[0][1], clamp[0][2])
gate_contact(middle(clamp[0]), CLAMP_GATE_Y)
mcon(middle(clamp[0]), CLAMP_GATE_Y)
wire(MET1, [(CONTROLS["reset_b"][0], CLAMP_GATE_Y), (middle(clamp[0]), CLAMP_GATE_Y)], 0.3)
via1(CONTROLS["reset_b"][0], CLAMP_GATE_Y)
via2(CONTROLS["reset_b"][0], CLAMP_GATE_Y)

# VREP
# One metal1 bar under the switches joins the T-switch ends, the steering middle and the clamp.
for x, bottom, top in (switch_terminals[0], switch_terminals[6], steering_terminals[2], clamp_terminals[1]):
    rect(LI, x - 0.085, min(bottom, LEVEL_C), x + 0.085, max(top, LEVEL_C))
    mcon(x, LEVEL_C)
wire(MET1, [(switch_terminals[0][0], LEVEL_C), (clamp_terminals[1][0], LEVEL_C)], 0.3)
via1(switch_terminals[0][0], LEVEL_C)
label(MET2, "vrep", 13.0, VREP_RUN)

# SELF-CASCODED LOADS
# out | nbias | load | nbias | vss | nbias | repload | nbias | vrep: xcas, xload, then xrepload and
# xrepcas at half width, on one strip with the inner nodes left bare. The upper gates' bar
# joins the lower one on metal2 at the strip's left edge.
LOADS_X, LOADS_Y = 1.3, -26.0
loads, load_terminals = strip(LOADS_X, LOADS_Y, [(1, 8), (2, 8), (2, 4), (1, 4)], align="bottom", bare=(1, 3))
rect(NSDM, LOADS_X - 0.125, LOADS_Y - 0.125, LOADS_X + 8.425, LOADS_Y + 8.125)
UPPER_GATE_Y = LOADS_Y + 8 + GAP + 0.085
for index in (0, 3):
    rect(POLY, loads[index][0], loads[index][3], loads[index][1], UPPER_GATE_Y + 0.165)
    gate_contact(middle(loads[index]), UPPER_GATE_Y)
rect(LI, middle(loads[0]) - 0.085, UPPER_GATE_Y - 0.165, middle(loads[3]) + 0.085, UPPER_GATE_Y + 0.165)
mcon(middle(loads[0]), UPPER_GATE_Y)
wire(MET1, [(middle(loads[0]), UPPER_GATE_Y), (0.7, UPPER_GATE_Y)], 0.3)
via1(0.7, UPPER_GATE_Y)
NBIAS_Y = LOADS_Y - GAP - 0.085
wire(MET2, [(0.7, UPPER_GATE_Y), (0.7, NBIAS_Y), (middle(loads[1]), NBIAS_Y)], 0.3)
for index in (1, 2):
    rect(POLY, loads[index][0], NBIAS_Y - 0.165, loads[index][1], loads[index][2])
rect(POLY, loads[1][0], NBIAS_Y - 0.165, loads[2][1], NBIAS_Y + 0.165)
gate_contact(middle(loads[1]), NBIAS_Y)
stack(middle(loads[1]), NBIAS_Y, 2)
LINK_Y = LOADS_Y + 8 + 1.1
for index, net_x in ((0, OUT_X), (4, REPLICA_X)):
    x, bottom, top = load_terminals[index]
    rect(LI, x - 0.085, top - 0.1, x + 0.085, LINK_Y)
    stack(x, LINK_Y, 2)
    wire(MET2, [(x, LINK_Y), (net_x, LINK_Y)], 0.3)
wire(MET2, [(OUT_X, TOP - 9.75), (OUT_X, LINK_Y)], 0.3)
# vrep and coarseup pass below the input pair rather than over its fg gates.
wire(MET2, [(switch_terminals[0][0], LEVEL_C), (switch_terminals[0][0], VREP_RUN), (REPLICA_X, VREP_RUN)], 0.3)
wire(MET2, [(REPLICA_X, REPLICA_Y), (REPLICA_X, LINK_Y)], 0.32)
PTAP_Y = LOADS_Y - 1.1
vss_x, vss_bottom, vss_top = load_terminals[2]
rect(LI, vss_x - 0.085, PTAP_Y, vss_x + 0.085, vss_bottom + 0.1)
for x in tap_strip(1.0, 10.0, PTAP_Y, PSDM)[::2]:
    around(MCON, x, PTAP_Y, 0.085)
rect(MET1, 1.0, PTAP_Y - 0.15, 10.65, PTAP_Y + 0.15)
wire(MET1, [(10.5, PTAP_Y), (10.5, VSS_Y)], 0.3)

# UP SOURCES
# The fine stack stands in four columns under sinkup on one poly sheet. xcoarseup's gate runs on
# into the sheet, so nbias needs one contact.
STACK_TOP = -16.0
ROW_TOP, ROW_BOTTOM = STACK_TOP - SD / 2, STACK_TOP - 17.92 + SD / 2
SHEET_BOTTOM, SHEET_TOP = STACK_TOP - 17 - SD, STACK_TOP - SD
UP_X = [switch_terminals[1][0] - 0.9 * n for n in range(4)]
for x in UP_X:
    column(x - 0.25, STACK_TOP, 0.5, 17)
rect(POLY, UP_X[3] - 0.38, SHEET_BOTTOM, UP_X[0] + 0.38, SHEET_TOP)
rect(NSDM, 13.875, STACK_TOP - 17.92 - 0.125, UP_X[0] + 0.375, STACK_TOP + 0.125)
for first, second, y in ((0, 1, ROW_BOTTOM), (1, 2, ROW_TOP), (2, 3, ROW_BOTTOM)):
    rect(LI, UP_X[second] - 0.165, y - 0.085, UP_X[first] + 0.165, y + 0.085)
rect(LI, UP_X[0] - 0.085, ROW_TOP, UP_X[0] + 0.085, switch_terminals[1][1])
column(14.0, STACK_TOP, 2.0, 8)
rect(POLY, 13.87, STACK_TOP - 8 - SD, UP_X[3] - 0.38, SHEET_TOP)
rect(POLY, 13.5, -17.165, 13.87, -16.835)
gate_contact(13.665, -17.0)
stack(13.665, -17.0, 2)
wire(MET2, [(13.665, -17.0), (10.2, -17.0), (10.2, NBIAS_Y), (middle(loads[1]), NBIAS_Y)], 0.3)
wire(MET2, [(10.2, NBIAS_Y), (10.2, BOTTOM + 0.15)], 0.3)
label(MET2, "nbias", 10.2, BOTTOM + 0.3)
COARSEUP_X = steering_terminals[1][0]
rect(LI, COARSEUP_X - 0.085, -11.6, COARSEUP_X + 0.085, steering_terminals[1][1])
stack(COARSEUP_X, -11.6, 2)
wire(MET2, [(COARSEUP_X, -11.6), (COARSEUP_X, COARSEUP_RUN), (14.5, COARSEUP_RUN), (14.5, ROW_TOP)], 0.3)
stack(14.5, ROW_TOP, 2)
UPPER_TAP_Y = -15.48
tap_strip(15.6, 18.9, UPPER_TAP_Y, PSDM)
rect(LI, UP_X[3] - 0.085, ROW_TOP, UP_X[3] + 0.085, UPPER_TAP_Y)
mcon(15.8, UPPER_TAP_Y)
mcon(15.8, STACK_TOP - 8.92 + SD / 2)
wire(MET1, [(15.8, UPPER_TAP_Y), (15.8, VSS_Y)], 0.3)

# DOWN SOURCES
# The mirror of the up sources in an n-well: six columns under sourcedown, xcoarsedown beside them.
DOWN_X = [switch_terminals[5][0] + 0.9 * n for n in range(6)]
COARSEDOWN_L = 10
for x in DOWN_X:
    column(x - 0.25, STACK_TOP, 0.5, 17)
rect(POLY, DOWN_X[0] - 0.38, SHEET_BOTTOM, DOWN_X[5] + 0.38, SHEET_TOP)
rect(PSDM, DOWN_X[0] - 0.375, STACK_TOP - 17.92 - 0.125, 30.625, STACK_TOP + 0.125)
for first, second, y in ((0, 1, ROW_BOTTOM), (1, 2, ROW_TOP), (2, 3, ROW_BOTTOM), (3, 4, ROW_TOP), (4, 5, ROW_BOTTOM)):
    rect(LI, DOWN_X[first] - 0.165, y - 0.085, DOWN_X[second] + 0.165, y + 0.085)
rect(LI, DOWN_X[0] - 0.085, ROW_TOP, DOWN_X[0] + 0.085, switch_terminals[5][1])
column(28.5, STACK_TOP, 2.0, COARSEDOWN_L)
rect(POLY, DOWN_X[5] + 0.38, STACK_TOP - COARSEDOWN_L - SD, 30.63, SHEET_TOP)
rect(POLY, 30.63, -17.165, 31.0, -16.835)
gate_contact(30.835, -17.0)
stack(30.835, -17.0, 2)
wire(MET2, [(30.835, -17.0), (30.835, BOTTOM + 0.15)], 0.3)
label(MET2, "pbias", 30.835, BOTTOM + 0.3)
COARSEDOWN_X = steering_terminals[3][0]
rect(LI, COARSEDOWN_X - 0.085, -11.6, COARSEDOWN_X + 0.085, steering_terminals[3][1])
stack(COARSEDOWN_X, -11.6, 2)
wire(MET2, [(COARSEDOWN_X, -11.6), (30.0, -11.6), (30.0, ROW_TOP)], 0.3)
stack(30.0, ROW_TOP, 2)
tap_strip(23.6, 32.4, UPPER_TAP_Y, NSDM)
LOWER_NTAP_Y = STACK_TOP - 17.92 - 0.505
tap_strip(23.0, 31.4, LOWER_NTAP_Y, NSDM)
rect(LI, DOWN_X[5] - 0.085, ROW_TOP, DOWN_X[5] + 0.085, UPPER_TAP_Y)
rect(LI, 28.5, STACK_TOP - COARSEDOWN_L - 0.92 + SD / 2 - 0.085, 31.335, STACK_TOP - COARSEDOWN_L - 0.92 + SD / 2 + 0.085)
rect(LI, 31.165, LOWER_NTAP_Y - 0.085, 31.335, UPPER_TAP_Y)
rect(NWELL, DOWN_X[0] - 0.43, LOWER_NTAP_Y - 0.385, 32.58, UPPER_TAP_Y + 0.385)
wire(MET1, [(SHIELD_END, SHIELD_Y), (SHIELD_END, UPPER_TAP_Y)], 0.3)
mcon(SHIELD_END, UPPER_TAP_Y)

# SUBSTRATE TIES
# A p-tap under the reset region keeps every n-diffusion there within latch-up reach.
tap_strip(24.0, 29.0, -11.8, PSDM)
mcon(28.75, -11.8)
wire(MET1, [(28.75, -11.8), (31.6, -11.8), (31.6, VSS_Y)], 0.3)
BUS_END = 34.8
for x in tap_strip(1.0, BUS_END, VSS_Y, PSDM)[::2]:
    around(MCON, x, VSS_Y, 0.085)
rect(MET1, 1.0, VSS_Y - 0.15, BUS_END, VSS_Y + 0.15)
label(MET1, "vss", 2.0, VSS_Y)

# CONTROL LINES
# Metal3, straight down to the bottom edge from their pads under the shield.
for name, (x, y) in CONTROLS.items():
    wire(MET3, [(x, y), (x, BOTTOM + 0.15)], 0.3)
    label(MET3, name, x, BOTTOM + 0.3)

# CP
# Room is kept right of Ci, level with the gap between its units, so that a metal4 strap along
# the gap reaches the Cp top plate. Its bottom plate drops to the vss bus on metal3.
CP_X, CP_ROOM = PLATE + 1.2, 2.5
if CP_SIDE > 0:
    cp_bottom = PLATE / 2 - CP_SIDE / 2
    rect(MET3, CP_X, cp_bottom - 0.14, CP_X + CP_SIDE + 0.28, cp_bottom + CP_SIDE + 0.14)
    rect(CAPM, CP_X + 0.14, cp_bottom, CP_X + 0.14 + CP_SIDE, cp_bottom + CP_SIDE)
    contact = min(CORNER, CP_SIDE)  # via3 must land on the capm, never on the bottom plate
    for x in cuts(CP_X + 0.14, CP_X + 0.14 + contact, size=0.2, space=0.2, margin=0.14):
        for y in cuts(PLATE / 2 - contact / 2, PLATE / 2 + contact / 2, size=0.2, space=0.2, margin=0.14):
            around(VIA3, x, y, 0.1)
    around(MET4, CP_X + 0.14 + contact / 2, PLATE / 2, contact / 2)
    wire(MET4, [(PLATE / 2, PLATE / 2), (CP_X + 0.14 + contact / 2, PLATE / 2)], 0.5)
    wire(MET3, [(BUS_END - 0.3, cp_bottom), (BUS_END - 0.3, VSS_Y)], 0.3)
    via2(BUS_END - 0.3, VSS_Y)
    via1(BUS_END - 0.3, VSS_Y)
rect(BOUNDARY, 0, BOTTOM, CP_X + CP_ROOM + 0.28, PLATE)

finish(sys.argv[1], shift_y=-BOTTOM)
