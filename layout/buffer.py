import sys

from draw import (BOUNDARY, CAPM, LI, LVTN, MCON, MET1, MET2, MET3, MET4, NSDM, NWELL, POLY, PSDM, SD, VIA3,
                  around, begin, column, cuts, finish, gate_contact, label, mcon, mcon_column, rect, stack, strip,
                  tap_strip, via1, via2, via3, wire)

BAR = 0.505  # diffusion edge to the centre of a gate bar, clear of the gates left out of it
RUN = 0.2  # metal2 signal runs

begin("buffer")


def bar(spans, y):
    """Joins the gates in spans with a poly bar centred at y."""
    for x1, x2, bottom, top in spans:
        rect(POLY, x1, min(y, bottom), x2, max(y, top))
    rect(POLY, min(s[0] for s in spans), y - 0.165, max(s[1] for s in spans), y + 0.165)


def metal(contact):
    """Metal1 over a contact's li; returns its x."""
    x, bottom, top = contact
    mcon_column(x, bottom, top)
    return x


# The pairs, the folding sources and the cascodes take one mcon at the end of each li rather than
# metal1 along it, which keeps metal1 off the gates beside first, fold, dp and dn.
def end(contact, y=None):
    """One mcon at the low end of a contact's li (or at y); returns the mcon's x and y."""
    x, bottom, _ = contact
    y = bottom + 0.2 if y is None else y
    mcon(x, y)
    return x, y


def drop(x, y1, y2, width=0.23):
    rect(MET1, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


# CASCODES, LOADS AND NULLING DEVICE
# zero | xnull | first | xcaslp | firstb | xloadp | vss | xloadn | foldb | xcasln | fold, with the
# inner nodes left bare, so that first and fold are each one diffusion.
combo, combo_terminals = strip(-1.51, 0, [(1.05, 0.45), (1, 8), (6, 1), (6, 1), (1, 8)], "bottom", (2, 4), NSDM)
FIRST_X, FOLD_X = combo_terminals[1][0], combo_terminals[5][0]
LINK_Y = 7.8  # top of first and fold in the NMOS cascodes
end(combo_terminals[1], LINK_Y)
end(combo_terminals[5], LINK_Y)
ZERO_X = combo_terminals[0][0]
NCAS_Y = -BAR
bar([combo[1], combo[4]], NCAS_Y)
gate_contact(4.9, NCAS_Y)
mcon(4.9, NCAS_Y)
label(MET1, "ncas", 4.9, NCAS_Y)
# The load gates take fold at one tab each, under the PMOS pair's fold drains, and a short poly
# bridge over their common source joins them. A bar along the whole gates put more poly on fold.
LOAD_Y = 1 + BAR
for x in (3.23, 13.07):
    rect(POLY, x - 0.165, 1.0, x + 0.165, LOAD_Y)
    gate_contact(x, LOAD_Y)
    mcon(x, LOAD_Y)
for x in (7.4, 8.57):
    rect(POLY, x, 1.0, x + 0.33, LOAD_Y + 0.165)
rect(POLY, 7.4, LOAD_Y - 0.165, 8.9, LOAD_Y + 0.165)
mcon(FOLD_X, LOAD_Y)
wire(MET1, [(13.07, LOAD_Y), (FOLD_X, LOAD_Y)], 0.2)
vss_x, _, vss_top = combo_terminals[3]
rect(LI, vss_x - 0.085, -1.3, vss_x + 0.085, vss_top)

# xnull's gate rises beside first to a contact joined on li to the xnullb diode above it.
NULL_GATE_Y = 0.45 + 0.335
rect(POLY, combo[0][0], 0.45, combo[0][1], NULL_GATE_Y + 0.165)
gate_contact(-0.525, NULL_GATE_Y)
stack(ZERO_X, 0.225, 3)
via3(ZERO_X, 0.225)

# NULLING DIODE
diode, diode_terminals = strip(-2.1, 2.0, [(1, 1)], "bottom", implant=NSDM)
gate_contact(-1.14, 3.335)
rect(POLY, diode[0][0], 3.0, diode[0][1], 3.5)
rect(LI, -1.225, 3.17, -0.325, 3.5)
GNULL_X = diode_terminals[1][0]
rect(LI, GNULL_X - 0.085, NULL_GATE_Y - 0.1, GNULL_X + 0.085, 3.5)
metal(diode_terminals[1])
REP_X = metal(diode_terminals[0])
rect(LVTN, -1.82, -0.18, 0.18, 3.18)

# SUBSTRATE TIE UNDER THE CASCODES
VSS_Y = -21.9  # substrate tie and vss rail along the bottom
for x in tap_strip(-1.7, 16.5, -1.3, PSDM)[::2]:
    around(MCON, x, -1.3, 0.085)
rect(MET1, -1.7, -1.45, 17.05, -1.15)
VSS_LINK_X, VSS_JOG_Y = 16.9, -12.0
wire(MET1, [(VSS_LINK_X, -1.3), (VSS_LINK_X, VSS_JOG_Y)], 0.3)
via1(VSS_LINK_X, VSS_JOG_Y)
via1(22.5, VSS_JOG_Y)
wire(MET2, [(VSS_LINK_X, VSS_JOG_Y), (22.5, VSS_JOG_Y)], 0.3)

# NMOS INPUT PAIR
# A A B B B B A A with A = xinp, B = xinn: drains dp and dn, sources on tail.
PAIR_TOP = -2.6
pair, pair_terminals = strip(2.08, PAIR_TOP, [(1, 12)] * 8, implant=NSDM)
rect(LVTN, pair[0][0] - 0.18, PAIR_TOP - 12.18, pair[7][1] + 0.18, PAIR_TOP + 0.18)
for x in (1.0, 14.3):  # dummy poly beyond each end
    rect(POLY, x, PAIR_TOP - 12.13, x + 1, PAIR_TOP + 0.13)
INP_Y, INN_Y = PAIR_TOP + BAR, PAIR_TOP - 12 - BAR
bar([pair[index] for index in (0, 1, 6, 7)], INP_Y)
gate_contact(8.15, INP_Y)
stack(8.15, INP_Y, 2)
bar([pair[index] for index in (2, 3, 4, 5)], INN_Y)
gate_contact(7.42, INN_Y)
stack(7.42, INN_Y, 2)
TAIL_Y, DP_LOW_Y, DN_LOW_Y = -15.8, -16.7, -17.6
for index, y in ((0, TAIL_Y), (1, DP_LOW_Y), (2, TAIL_Y), (3, DN_LOW_Y), (4, TAIL_Y), (5, DN_LOW_Y), (6, TAIL_Y),
                 (7, DP_LOW_Y), (8, TAIL_Y)):
    x, top = end(pair_terminals[index])
    drop(x, top, y)
    via1(x, y)
DP_X, INP_X, REP_RUN_X, DN_X, INN_X = -2.3, -3.9, -4.7, 18.4, 20.6
wire(MET2, [(pair_terminals[0][0], TAIL_Y), (pair_terminals[8][0], TAIL_Y)], RUN)
wire(MET2, [(DP_X, DP_LOW_Y), (pair_terminals[7][0], DP_LOW_Y)], RUN)
wire(MET2, [(pair_terminals[3][0], DN_LOW_Y), (DN_X, DN_LOW_Y)], RUN)
wire(MET2, [(INP_X, INP_Y), (8.15, INP_Y)], RUN)
wire(MET2, [(7.42, INN_Y), (INN_X, INN_Y)], RUN)

# PMOS CASCODES
PMOS_Y = 9.5
casp, casp_terminals = strip(-0.96, PMOS_Y, [(0.5, 4)], "bottom", implant=PSDM)
casn, casn_terminals = strip(15.84, PMOS_Y, [(0.5, 4)], "bottom", implant=PSDM)
PCAS_Y = PMOS_Y + 4 + 0.335
for span in (casp[0], casn[0]):
    x = (span[0] + span[1]) / 2
    rect(POLY, span[0], PMOS_Y + 4, span[1], PCAS_Y)
    gate_contact(x, PCAS_Y)
    stack(x, PCAS_Y, 2)
end(casp_terminals[1], PMOS_Y + 0.2)
end(casn_terminals[0], PMOS_Y + 0.2)
rect(MET1, 0.085, LINK_Y - 0.16, 0.44, PMOS_Y + 0.36)  # first, NMOS to PMOS cascode
drop(FOLD_X, LINK_Y, PMOS_Y + 0.2)
DP_MID_Y = 11.5
for contact, net_x in ((casp_terminals[0], DP_X), (casn_terminals[1], DN_X)):
    x, _ = end(contact, DP_MID_Y)
    via1(x, DP_MID_Y)
    wire(MET2, [(x, DP_MID_Y), (net_x, DP_MID_Y)], RUN)

# PMOS INPUT PAIR
# fold | B A A B | fold with A = xpinp, B = xpinn, in an n-well of its own on ptail.
ppair, ppair_terminals = strip(3.0, PMOS_Y, [(2, 8)] * 4, "bottom", implant=PSDM)
PINP_Y, PINN_Y = PMOS_Y + 8 + BAR, PMOS_Y - BAR
bar([ppair[1], ppair[2]], PINP_Y)
gate_contact(6.92, PINP_Y)
stack(6.92, PINP_Y, 2)
bar([ppair[0], ppair[3]], PINN_Y)
rect(POLY, ppair[3][1], PINN_Y - 0.165, 14.165, PINN_Y + 0.165)
gate_contact(14.0, PINN_Y)
stack(14.0, PINN_Y, 2)
wire(MET2, [(INP_X, PINP_Y), (6.92, PINP_Y)], RUN)
wire(MET2, [(14.0, PINN_Y), (INN_X, PINN_Y)], RUN)
PTAIL_TAP_Y = 18.8
tap_strip(3.2, 13.1, PTAIL_TAP_Y, NSDM)
for index in (1, 3):
    x, _, top = ppair_terminals[index]
    rect(LI, x - 0.085, top - 0.1, x + 0.085, PTAIL_TAP_Y)
rect(NWELL, 2.7, 9.0, 13.6, 19.3)

# first runs on metal2 over the loads, fold on metal1 down to the load gates.
FIRST_RUN = 3.0
x, top = end(ppair_terminals[2])
drop(x, top, FIRST_RUN)
via1(x, FIRST_RUN)
end(combo_terminals[1], FIRST_RUN)
via1(FIRST_X, FIRST_RUN)
wire(MET2, [(FIRST_X, FIRST_RUN), (x, FIRST_RUN)], RUN)
for index in (0, 4):
    x, top = end(ppair_terminals[index])
    drop(x, top, LOAD_Y)

# PMOS TAIL
ptail, ptail_terminals = strip(15.6, 16.0, [(2, 1.5)], "bottom", implant=PSDM)
PBIAS_X = 17.06
rect(POLY, ptail[0][0], 17.5, ptail[0][1], 17.835)
gate_contact(PBIAS_X, 17.835)
mcon(PBIAS_X, 17.835)
x, _, top = ptail_terminals[0]
rect(LI, x - 0.085, top - 0.1, x + 0.085, PTAIL_TAP_Y + 0.085)
mcon(x, PTAIL_TAP_Y)
mcon(12.7, PTAIL_TAP_Y)
wire(MET1, [(12.7, PTAIL_TAP_Y), (x, PTAIL_TAP_Y)], 0.29)
PTAIL_VDD_X = metal(ptail_terminals[1])
tap_strip(17.9, 19.1, 15.2, NSDM)
mcon(PTAIL_VDD_X, 15.2)

# FOLDING SOURCES
# dp | A B B A | dp with A = xsrcp, B = xsrcn, sources on vdd between them.
SOURCE_Y = 22.6
sources, source_terminals = strip(-9.0, SOURCE_Y, [(8, 12.5)] * 4, "bottom", implant=PSDM)
PBIAS_Y = SOURCE_Y - BAR
bar(sources, PBIAS_Y)
gate_contact(PBIAS_X, PBIAS_Y)
mcon(PBIAS_X, PBIAS_Y)
drop(PBIAS_X, 17.835, PBIAS_Y)
label(MET1, "pbias", PBIAS_X, 20.0)
DP_HIGH_Y, DN_HIGH_Y = 21.4, 20.4
for index, y in ((0, DP_HIGH_Y), (2, DN_HIGH_Y), (4, DP_HIGH_Y)):
    x, top = end(source_terminals[index])
    drop(x, top, y)
    via1(x, y)
wire(MET2, [(source_terminals[0][0], DP_HIGH_Y), (source_terminals[4][0], DP_HIGH_Y)], RUN)
wire(MET2, [(source_terminals[2][0], DN_HIGH_Y), (DN_X, DN_HIGH_Y)], RUN)
VDD_Y = 35.9
for index in (1, 3):
    x, _, top = source_terminals[index]
    rect(LI, x - 0.085, top - 0.1, x + 0.085, VDD_Y)

# CASCODE GATE BIAS
# xpcasd and xpcass stand as columns on the right, the diode in the n-well.
column(26.0, 30.42, 0.42, 20)
rect(POLY, 25.87, 9.96, 26.55, 29.96)
rect(PSDM, 25.875, 9.375, 26.545, 30.545)
rect(POLY, 26.4, 10.135, 26.92, 10.465)
gate_contact(26.755, 10.3)
rect(LI, 26.125, 9.645, 26.84, 10.3)
mcon(26.21, 9.73)
drop(26.21, 9.73, PCAS_Y)
via1(26.21, PCAS_Y)
mcon(26.21, 30.19)
drop(26.21, 30.19, VDD_Y)
wire(MET2, [((casp[0][0] + casp[0][1]) / 2, PCAS_Y), (26.21, PCAS_Y)], RUN)

column(21.0, 7.0, 2.0, 16)
rect(POLY, 20.87, -9.46, 23.13, 6.54)
rect(NSDM, 20.875, -10.045, 23.125, 7.125)
rect(POLY, 20.335, -9.165, 21.0, -8.835)
gate_contact(20.5, -9.0)
mcon(20.5, -9.0)
mcon(22.0, 6.77)
drop(22.0, 6.77, PCAS_Y)
via1(22.0, PCAS_Y)
tap_strip(21.0, 23.0, -10.6, PSDM)
rect(LI, 21.915, -10.6, 22.085, -9.69)
mcon(22.5, -10.6)
wire(MET1, [(22.5, -10.6), (22.5, VSS_Y)], 0.3)

# OUTPUT STAGE
# xdrive is one finger, as in the schematic: two fingers of 9.15 um simulated 0.4 deg less margin
# at ff. Its gate reaches first at the foot of the NMOS cascode, and its drain drops to the
# capacitor's plate.
DRIVE_Y = 1.5
drive, drive_terminals = strip(-6.8, DRIVE_Y, [(0.5, 18.3)], "bottom", implant=PSDM)
DRIVE_GATE_Y = DRIVE_Y - 0.335
rect(POLY, drive[0][0], DRIVE_GATE_Y, drive[0][1], DRIVE_Y)
gate_contact(-6.09, DRIVE_GATE_Y)
stack(-6.09, DRIVE_GATE_Y, 2)
end(combo_terminals[1], DRIVE_GATE_Y)
via1(FIRST_X, DRIVE_GATE_Y)
wire(MET2, [(-6.09, DRIVE_GATE_Y), (FIRST_X, DRIVE_GATE_Y)], RUN)
OUT_X = metal(drive_terminals[1])
via1(OUT_X, DRIVE_Y + 0.6)
via2(OUT_X, DRIVE_Y + 0.6)
wire(MET3, [(OUT_X, DRIVE_Y + 0.6), (OUT_X, -1.5)], 0.3)
rect(NWELL, -8.4, DRIVE_Y - 0.3, -5.0, 9.3)
tap_strip(-8.1, -7.3, DRIVE_Y + 0.5, NSDM)
rect(LI, -8.0, DRIVE_Y + 0.415, drive_terminals[0][0], DRIVE_Y + 0.585)
LEFT_TAP_Y = 20.35
tap_strip(-9.3, -4.2, LEFT_TAP_Y, NSDM)
x, _, top = drive_terminals[0]
rect(LI, x - 0.085, top - 0.1, x + 0.085, LEFT_TAP_Y)
for x in (-8.97, -6.57):
    mcon(x, LEFT_TAP_Y)
rect(MET1, -9.3, LEFT_TAP_Y - 0.15, -4.2, LEFT_TAP_Y + 0.15)
wire(MET1, [(-6.57, LEFT_TAP_Y), (-6.57, VDD_Y)], 0.3)

# NULLING GATE BIAS
null_source, null_source_terminals = strip(-9.2, PMOS_Y, [(0.5, 1.6)], "bottom", implant=PSDM)
rect(POLY, null_source[0][0], PMOS_Y + 1.6, null_source[0][1], PMOS_Y + 1.6 + 0.335)
gate_contact(-8.49, PMOS_Y + 1.935)
stack(-8.49, PMOS_Y + 1.935, 2)
wire(MET2, [(-8.49, PMOS_Y + 1.935), (REP_RUN_X, PMOS_Y + 1.935)], RUN)
x = metal(null_source_terminals[0])
drop(x, PMOS_Y + 0.2, LEFT_TAP_Y)
GNULL_RUN = 6.0
x = metal(null_source_terminals[1])
drop(x, PMOS_Y + 0.2, GNULL_RUN)
via1(x, GNULL_RUN)
wire(MET2, [(x, GNULL_RUN), (GNULL_X, GNULL_RUN)], RUN)
via1(GNULL_X, GNULL_RUN)
drop(GNULL_X, 2.5, GNULL_RUN)

# N-WELLS
rect(NWELL, -9.6, 9.2, 0.75, 36.4)
rect(NWELL, 14.9, 9.2, 26.9, 36.4)
rect(NWELL, -9.6, 20.6, 26.9, 36.4)
for x in tap_strip(-9.3, 26.6, VDD_Y, NSDM)[::2]:
    around(MCON, x, VDD_Y, 0.085)
rect(MET1, -9.3, VDD_Y - 0.15, 26.6, VDD_Y + 0.15)
label(MET1, "vdd", 4.0, VDD_Y)
drop(PTAIL_VDD_X, 15.2, VDD_Y)

# NBIAS MIRRORS
# rep | xnulls | vss | xtail | tail on one nbias bar, which runs on to xpcass and down the side of
# xsink. xsink lies across, in one finger as in the schematic: two fingers of 5.5 um drew about 2%
# less supply current and simulated 0.3 deg less margin at ff.
BOTTOM_TOP = -18.0
mirrors, mirror_terminals = strip(-1.0, BOTTOM_TOP, [(8, 2), (2, 2.5)], implant=NSDM)
NBIAS_Y = BOTTOM_TOP + BAR
bar(mirrors, NBIAS_Y)
SINK_X, SINK_TOP = 11.0, -18.3
column(SINK_X, SINK_TOP, 11.0, 2)
rect(NSDM, SINK_X - 0.5, SINK_TOP - 2.92 - 0.125, SINK_X + 11.125, SINK_TOP + 0.125)
rect(POLY, SINK_X - 0.13, SINK_TOP - 2 - SD, SINK_X + 11.13, SINK_TOP - SD)
rect(POLY, SINK_X + 11.13, SINK_TOP - 2 - SD, SINK_X + 11.46, NBIAS_Y + 0.165)
rect(POLY, mirrors[1][1], NBIAS_Y - 0.165, SINK_X + 11.46, NBIAS_Y + 0.165)
SINK_OUT_Y, SINK_VSS_Y = SINK_TOP - SD / 2, SINK_TOP - 2 - 1.5 * SD
for x in cuts(SINK_X + 0.2, SINK_X + 10.8, space=0.19, margin=0.0):
    around(MCON, x, SINK_OUT_Y, 0.085)
rect(MET1, SINK_X + 0.1, SINK_OUT_Y - 0.145, SINK_X + 10.9, SINK_OUT_Y + 0.145)
for x in (SINK_X + 1.0, SINK_X + 5.5, SINK_X + 10.0):
    rect(LI, x - 0.085, VSS_Y, x + 0.085, SINK_VSS_Y)
gate_contact(3.5, NBIAS_Y)
mcon(3.5, NBIAS_Y)
label(MET1, "nbias", 3.5, NBIAS_Y)
gate_contact(20.5, NBIAS_Y)
mcon(20.5, NBIAS_Y)
drop(20.5, NBIAS_Y, -9.0)
REP_LOW_Y, OUT_LOW_Y = -19.0, SINK_OUT_Y
x = metal(mirror_terminals[0])
via1(x, REP_LOW_Y)
wire(MET2, [(x, REP_LOW_Y), (REP_RUN_X, REP_LOW_Y)], RUN)
via1(SINK_X + 0.3, OUT_LOW_Y)
x = metal(mirror_terminals[2])
drop(x, BOTTOM_TOP - 0.2, TAIL_Y)
via1(x, TAIL_Y)
x, bottom, _ = mirror_terminals[1]
rect(LI, x - 0.085, VSS_Y, x + 0.085, bottom + 0.1)
for x in tap_strip(-1.2, 23.4, VSS_Y, PSDM)[::2]:
    around(MCON, x, VSS_Y, 0.085)
rect(MET1, -1.2, VSS_Y - 0.15, 23.4, VSS_Y + 0.15)
label(MET1, "vss", 4.0, VSS_Y)

# MILLER CAPACITOR
# The bottom plate (out) reaches right past the capm for out's via2 and xdrive's metal3. The top
# plate is contacted at its upper right corner only, so that little metal4 faces out.
CAP_X, CAP_Y, SIDE, CORNER = -26.5, -21.36, 20.0, 1.7
rect(MET3, CAP_X - 0.14, CAP_Y - 0.14, -5.45, CAP_Y + SIDE + 0.14)
rect(CAPM, CAP_X, CAP_Y, CAP_X + SIDE, CAP_Y + SIDE)
corner_x, corner_y = CAP_X + SIDE - CORNER, CAP_Y + SIDE - CORNER
for x in cuts(corner_x, corner_x + CORNER, size=0.2, space=0.2, margin=0.14):
    for y in cuts(corner_y, corner_y + CORNER, size=0.2, space=0.2, margin=0.14):
        around(VIA3, x, y, 0.1)
rect(MET4, corner_x, corner_y, corner_x + CORNER, corner_y + CORNER)
wire(MET4, [(corner_x + CORNER / 2, corner_y + CORNER / 2), (ZERO_X, corner_y + CORNER / 2), (ZERO_X, 0.225)], 0.5)
stack(-5.8, OUT_LOW_Y, 3)
wire(MET2, [(-5.8, OUT_LOW_Y), (SINK_X + 0.3, OUT_LOW_Y)], RUN)
label(MET3, "out", -8.0, -10.0)

# LONG RUNS
# Metal3 up the sides: dp and inp on the left, dn and inn on the right, rep beside the capacitor.
for x, y1, y2 in ((DP_X, DP_LOW_Y, DP_HIGH_Y), (INP_X, INP_Y, PINP_Y), (DN_X, DN_LOW_Y, DN_HIGH_Y),
                  (INN_X, INN_Y, PINN_Y), (REP_RUN_X, REP_LOW_Y, PMOS_Y + 1.935)):
    wire(MET3, [(x, y1), (x, y2)], 0.3)
    via2(x, y1)
    via2(x, y2)
via2(DP_X, DP_MID_Y)
via2(DN_X, DP_MID_Y)
via1(REP_X, 2.5)
wire(MET2, [(REP_X, 2.5), (REP_RUN_X, 2.5)], RUN)
via2(REP_RUN_X, 2.5)
label(MET3, "inp", INP_X, 5.0)
label(MET3, "inn", INN_X, 0.0)

rect(BOUNDARY, -27.0, -22.5, 27.5, 37.0)
finish(sys.argv[1], shift_x=27.0, shift_y=22.5)
