import sys

from draw import (BOUNDARY, GAP, LI, LICON, MCON, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM, SD, around, begin,
                  finish, gate_contact, label, mcon, mcon_column, middle, rect, stack, strip, tap_strip, via1, wire)

RPM, POLYRES = (86, 20), (66, 13)

begin("bias")


def resistor(x, bottom, length):
    """A res_high_po_0p35 segment with its poly's lower left at (x, bottom): 2.08 um heads, each
    under one 0.19 x 2.0 um licon slot and li. Returns the x of its middle."""
    centre, body_low, body_high = x + 0.175, bottom + 2.08, bottom + 2.08 + length
    rect(POLY, x, bottom, x + 0.35, body_high + 2.08)
    rect(POLYRES, x, body_low, x + 0.35, body_high)
    rect(NPC, x - 0.095, bottom - 0.095, x + 0.445, body_high + 2.175)
    for low, high in ((body_low - 2.0, body_low), (body_high, body_high + 2.0)):
        rect(LICON, centre - 0.095, low, centre + 0.095, high)
    rect(LI, x, bottom, x + 0.35, body_low + 0.08)
    rect(LI, x, body_high - 0.08, x + 0.35, body_high + 2.08)
    return centre


# RESISTOR BANK
# One row of 23.5 um segments: dummy, 11 of xr2, the 4 of xr1, 11 of xr2, dummy. The strings
# zigzag through li at the heads, every outside connection leaves at the top, and xr2's halves
# meet under xr1 on metal1.
# The bank carries rpm and no urpm, because Magic reads a resistor under urpm as res_xhigh_po.
SEGMENT, PITCH, COUNT = 23.5, 0.83, 28
BANK_X, BANK_Y = 1.0, 0.22
BOTTOM_HEAD, TOP_HEAD = BANK_Y + 1.2, BANK_Y + 2.08 + SEGMENT + 0.88
bank = [resistor(BANK_X + PITCH * index, BANK_Y, SEGMENT) for index in range(COUNT)]
BANK_RIGHT = BANK_X + PITCH * (COUNT - 1) + 0.35
rect(RPM, BANK_X - 0.2, BANK_Y - 0.2, BANK_RIGHT + 0.2, TOP_HEAD + 1.4)
rect(PSDM, BANK_X - 0.2, BANK_Y - 0.2, BANK_RIGHT + 0.2, TOP_HEAD + 1.4)
XR2_LEFT, XR1, XR2_RIGHT = range(1, 12), range(12, 16), range(16, 27)


def zigzag(string, bottom_first):
    """Join neighbouring heads of a string in li, alternately at the bottom and the top."""
    for step, index in enumerate(string[:-1]):
        if (step % 2 == 0) == bottom_first:
            rect(LI, bank[index] - 0.175, BANK_Y, bank[index + 1] + 0.175, BANK_Y + 0.5)
        else:
            rect(LI, bank[index] - 0.175, TOP_HEAD + 0.7, bank[index + 1] + 0.175, TOP_HEAD + 1.2)


zigzag(XR2_LEFT, True)
zigzag(XR1, True)
zigzag(XR2_RIGHT, False)
for index in (11, 16):
    mcon(bank[index], BOTTOM_HEAD)
wire(MET1, [(bank[11], BOTTOM_HEAD), (bank[16], BOTTOM_HEAD)], 0.3)

# Dummies are shorted end to end on metal1 and tied to vss.
for index in (0, COUNT - 1):
    mcon(bank[index], BOTTOM_HEAD)
    mcon(bank[index], TOP_HEAD)
    wire(MET1, [(bank[index], BOTTOM_HEAD), (bank[index], TOP_HEAD)], 0.25)

# SUBSTRATE TIE AND TAIL
PTAP_Y, TAIL_Y = 28.9, 29.9
for x in tap_strip(0.8, 23.9, PTAP_Y, PSDM)[::2]:
    around(MCON, x, PTAP_Y, 0.085)
rect(MET1, 0.8, PTAP_Y - 0.15, 23.9, PTAP_Y + 0.15)
label(MET1, "vss", 0.9, PTAP_Y)
for index in (0, XR1[-1], COUNT - 1):
    rect(LI, bank[index] - 0.085, TOP_HEAD, bank[index] + 0.085, PTAP_Y)
stack(bank[XR1[0]], TOP_HEAD, 2)
wire(MET2, [(bank[XR1[0]], TOP_HEAD), (bank[XR1[0]], TAIL_Y)], 0.3)
via1(bank[XR1[0]], TAIL_Y)

# K BANK
# xn2a xn2b | xn1 | xn2c xn2d with a dummy at each end. xn1 shares no net with the bank, so
# it sits on its own diffusion between the halves.
ROW_Y, UNIT_Y, BANKLOW_Y = 30.8, 41.135, 41.9
left, left_terminals = strip(1.0, ROW_Y, [(2, 10)] * 3, align="bottom")
unit_device, unit_terminals = strip(9.44, ROW_Y, [(2, 10)], align="bottom")
right, right_terminals = strip(12.96, ROW_Y, [(2, 10)] * 3, align="bottom")
rect(NSDM, 1.0 - 0.125, ROW_Y - 0.125, 20.8 + 0.125, ROW_Y + 10.125)
active = [left[1], left[2], unit_device[0], right[0], right[1]]
for span in active:
    rect(POLY, span[0], span[3], span[1], UNIT_Y + 0.165)
    gate_contact(middle(span), UNIT_Y)
rect(LI, middle(active[0]) - 0.085, UNIT_Y - 0.165, middle(active[-1]) + 0.085, UNIT_Y + 0.165)
DUMMY_Y = ROW_Y - GAP - 0.085
# The dummies' gates sit on tail with their sources and drains, so that LVS drops them.
for span in (left[0], right[2]):
    rect(POLY, span[0], DUMMY_Y - 0.165, span[1], span[2])
    gate_contact(middle(span), DUMMY_Y)
    rect(LI, middle(span) - 0.085, TAIL_Y, middle(span) + 0.085, DUMMY_Y)
    mcon(middle(span), TAIL_Y)
tails = [left_terminals[0], left_terminals[1], left_terminals[3], right_terminals[0], right_terminals[2],
         right_terminals[3]]
for x, bottom, top in tails:
    mcon_column(x, bottom, top)
    rect(MET1, x - 0.115, TAIL_Y - 0.15, x + 0.115, bottom + 0.3)
rect(MET1, tails[0][0] - 0.115, TAIL_Y - 0.15, tails[-1][0] + 0.115, TAIL_Y + 0.15)
x, bottom, top = unit_terminals[0]
rect(LI, x - 0.085, PTAP_Y, x + 0.085, bottom + 0.1)

# CASCODES
# xn2cas stands on the bank's drain column and xn1c on xn1's, so both sources run straight up.
# xn1c's drain drops in li to the unit gate bar.
CASCODE_Y, NCAS_Y = 42.6, 52.935
banklow_x, unitlow_x = left_terminals[2][0], unit_terminals[1][0]
bank_cascode, bank_cascode_terminals = strip(banklow_x - SD / 2, CASCODE_Y, [(1, 10)], align="bottom")
unit_cascode, unit_cascode_terminals = strip(unitlow_x - SD - 1 - SD / 2, CASCODE_Y, [(1, 10)], align="bottom")
rect(NSDM, banklow_x - 0.355, CASCODE_Y - 0.125, banklow_x + 1.815, CASCODE_Y + 10.125)
rect(NSDM, unitlow_x - 1.815, CASCODE_Y - 0.125, unitlow_x + 0.355, CASCODE_Y + 10.125)
for x, column in ((banklow_x, left_terminals[2]), (unitlow_x, unit_terminals[1])):
    mcon_column(x, column[1], column[2])
for x, bottom, top in (bank_cascode_terminals[0], unit_cascode_terminals[1]):
    mcon_column(x, bottom, top)
rect(MET1, banklow_x - 0.115, ROW_Y + 5, banklow_x + 0.115, CASCODE_Y + 5)
rect(MET1, unitlow_x - 0.115, ROW_Y + 5, unitlow_x + 0.115, CASCODE_Y + 5)
right_banklow = right_terminals[1]
mcon_column(*right_banklow)
rect(MET1, right_banklow[0] - 0.115, right_banklow[2] - 0.3, right_banklow[0] + 0.115, BANKLOW_Y)
via1(right_banklow[0], BANKLOW_Y)
via1(banklow_x, BANKLOW_Y)
wire(MET2, [(banklow_x, BANKLOW_Y), (right_banklow[0], BANKLOW_Y)], 0.3)
for span in (bank_cascode[0], unit_cascode[0]):
    rect(POLY, span[0], span[3], span[1], NCAS_Y + 0.165)
    gate_contact(middle(span), NCAS_Y)
rect(LI, middle(bank_cascode[0]) - 0.085, NCAS_Y - 0.165, middle(unit_cascode[0]) + 0.085, NCAS_Y + 0.165)
NCAS_TAP_X = 9.0
stack(NCAS_TAP_X, NCAS_Y, 2)
unit_x, unit_bottom, unit_top = unit_cascode_terminals[0]
rect(LI, unit_x - 0.085, UNIT_Y, unit_x + 0.085, unit_bottom + 0.1)
pbias_x, pbias_bottom, pbias_top = bank_cascode_terminals[1]
mcon_column(pbias_x, pbias_bottom, pbias_top)
mcon_column(unit_x, unit_bottom, unit_top)

# NBIAS REFERENCE AND START-UP SINK
# xn3 | vss | xn4 on one diffusion over their own p-tap, with the injector xn5 beside them.
SMALL_Y, SMALL_TAP_Y, SENSE_Y, PBIAS_Y = 43.7, 42.6, 48.5, 50.0
for x in tap_strip(13.8, 22.2, SMALL_TAP_Y, PSDM)[::2]:
    around(MCON, x, SMALL_TAP_Y, 0.085)
rect(MET1, 13.8, SMALL_TAP_Y - 0.15, 22.2, SMALL_TAP_Y + 0.15)
wire(MET1, [(21.9, PTAP_Y), (21.9, SMALL_TAP_Y)], 0.3)
reference, reference_terminals = strip(14.0, SMALL_Y, [(2, 2), (1, 4)], align="bottom")
rect(NSDM, 13.875, SMALL_Y - 0.125, 18.505, SMALL_Y + 4.125)
NBIAS_Y = SMALL_Y - GAP - 0.085 - 0.1
for span in reference:
    rect(POLY, span[0], NBIAS_Y - 0.165, span[1], span[2])
    gate_contact(middle(span), NBIAS_Y)
nbias_x = reference_terminals[0][0]
rect(LI, nbias_x - 0.085, NBIAS_Y - 0.165, middle(reference[1]) + 0.085, NBIAS_Y + 0.165)
rect(LI, nbias_x - 0.085, NBIAS_Y, nbias_x + 0.085, reference_terminals[0][1] + 0.1)
stack(nbias_x, NBIAS_Y, 2)
x, bottom, top = reference_terminals[1]
mcon_column(x, bottom, top)
rect(MET1, x - 0.115, SMALL_TAP_Y, x + 0.115, bottom + 0.3)
sense_x, bottom, top = reference_terminals[2]
mcon_column(sense_x, bottom, top)
rect(MET1, sense_x - 0.115, top - 0.3, sense_x + 0.115, SENSE_Y)
via1(sense_x, SENSE_Y)

# START-UP INJECTOR
injector, injector_terminals = strip(19.4, SMALL_Y, [(1, 1)], align="bottom")
rect(NSDM, 19.275, SMALL_Y - 0.125, 21.445, SMALL_Y + 1.125)
INJECT_GATE_Y = SMALL_Y + 1 + GAP + 0.085 + 0.1
rect(POLY, injector[0][0], injector[0][3], injector[0][1], INJECT_GATE_Y + 0.165)
gate_contact(middle(injector[0]), INJECT_GATE_Y)
rect(LI, sense_x - 0.085, INJECT_GATE_Y - 0.165, middle(injector[0]) + 0.085, INJECT_GATE_Y + 0.165)
x, bottom, top = injector_terminals[0]
mcon_column(x, bottom, top)
rect(MET1, x - 0.115, bottom + 0.3, x + 0.115, PBIAS_Y)
via1(x, PBIAS_Y)
x, bottom, top = injector_terminals[1]
mcon_column(x, bottom, top)
rect(MET1, x - 0.115, SMALL_TAP_Y, x + 0.115, bottom + 0.3)
INJECT_X = injector_terminals[0][0]

# PMOS MIRROR
# xp3 | xp1 xp2 in one n-well row, gates on one li bar at the bottom, xp4 above the n-tap.
P_Y, VDD_Y, XP4_Y, TOP = 55.0, 57.9, 58.6, 60.6
ncas_copy, ncas_copy_terminals = strip(3.5, P_Y, [(2, 2)], align="bottom")
mirror, mirror_terminals = strip(pbias_x - SD / 2, P_Y, [(2, 2), (2, 2)], align="bottom")
rect(PSDM, 3.375, P_Y - 0.125, mirror_terminals[2][0] + 0.355, P_Y + 2.125)
PBIAS_BAR_Y = P_Y - GAP - 0.085 - 0.1
for span in (ncas_copy[0], *mirror):
    rect(POLY, span[0], PBIAS_BAR_Y - 0.165, span[1], span[2])
    gate_contact(middle(span), PBIAS_BAR_Y)
rect(LI, middle(ncas_copy[0]) - 0.085, PBIAS_BAR_Y - 0.165, middle(mirror[1]) + 0.085, PBIAS_BAR_Y + 0.165)
rect(LI, pbias_x - 0.085, PBIAS_BAR_Y, pbias_x + 0.085, mirror_terminals[0][1] + 0.1)
for x, bottom, top in (*ncas_copy_terminals, *mirror_terminals):
    mcon_column(x, bottom, top)
rect(MET1, pbias_x - 0.115, pbias_top - 0.3, pbias_x + 0.115, mirror_terminals[0][1] + 0.3)
for x, bottom, top in (ncas_copy_terminals[1], mirror_terminals[1]):
    rect(MET1, x - 0.115, top - 0.3, x + 0.115, VDD_Y)
UNIT_JOG_Y = 53.6
unit_mirror_x = mirror_terminals[2][0]
wire(MET1, [(unit_x, unit_top - 0.3), (unit_x, UNIT_JOG_Y), (unit_mirror_x, UNIT_JOG_Y),
            (unit_mirror_x, mirror_terminals[2][1] + 0.3)], 0.23)
for x in tap_strip(1.5, 13.5, VDD_Y, NSDM)[::2]:
    around(MCON, x, VDD_Y, 0.085)
rect(MET1, 1.5, VDD_Y - 0.15, 13.5, VDD_Y + 0.15)
label(MET1, "vdd", 13.0, VDD_Y)

# START-UP SENSE
startup, startup_terminals = strip(1.8, XP4_Y, [(20, 0.5)], align="bottom")
rect(PSDM, 1.675, XP4_Y - 0.125, 22.845, XP4_Y + 0.625)
XP4_GATE = (3.0, XP4_Y + 0.5 + GAP + 0.085)
rect(POLY, 2.26, XP4_Y + 0.5, 3.5, XP4_GATE[1] + 0.165)
gate_contact(*XP4_GATE)
stack(*XP4_GATE, 2)
x, bottom, top = startup_terminals[0]
rect(LI, x - 0.085, VDD_Y, x + 0.085, top)
SENSE_X = 21.7
x, bottom, top = startup_terminals[1]
mcon(x, (bottom + top) / 2)
wire(MET1, [(x, (bottom + top) / 2), (SENSE_X, (bottom + top) / 2)], 0.3)
via1(SENSE_X, (bottom + top) / 2)
wire(MET2, [(SENSE_X, (bottom + top) / 2), (SENSE_X, SENSE_Y), (sense_x, SENSE_Y)], 0.3)
rect(NWELL, 1.3, 54.3, 23.2, 59.8)

# OUTPUTS
# ncas, pbias and nbias rise on metal2 to the top edge.
NCAS_X, NBIAS_X = bank[XR2_LEFT[0]], bank[XR2_RIGHT[-1]]
stack(NCAS_X, TOP_HEAD, 2)
stack(NBIAS_X, TOP_HEAD, 2)
wire(MET2, [(NCAS_X, TOP_HEAD), (NCAS_X, TOP)], 0.3)
wire(MET2, [(NCAS_X, NCAS_Y), (NCAS_TAP_X, NCAS_Y)], 0.3)
wire(MET2, [(NCAS_X, 56.0), (ncas_copy_terminals[0][0], 56.0)], 0.3)
via1(ncas_copy_terminals[0][0], 56.0)
wire(MET2, [(NCAS_X, XP4_GATE[1]), XP4_GATE], 0.3)
wire(MET2, [(NBIAS_X, TOP_HEAD), (NBIAS_X, TOP)], 0.3)
wire(MET2, [(NBIAS_X, NBIAS_Y), (nbias_x, NBIAS_Y)], 0.3)
via1(pbias_x, PBIAS_Y)
wire(MET2, [(pbias_x, PBIAS_Y), (INJECT_X, PBIAS_Y), (INJECT_X, TOP)], 0.3)
for name, x in (("ncas", NCAS_X), ("pbias", INJECT_X), ("nbias", NBIAS_X)):
    label(MET2, name, x, TOP - 0.2)

rect(BOUNDARY, 0.5, 0, 24.3, TOP + 0.2)
finish(sys.argv[1], shift_x=-0.5)
