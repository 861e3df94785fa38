import sys
from collections import defaultdict

from draw import (BOUNDARY, CELL, DIFF, LI, LVTN, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, POLY, PSDM, SD, begin,
                  contact_row, finish, gate_contact, label, mcon, middle, mim, rect, strip, tap_strip, via1, via2, via3,
                  wire)

begin("comparator")

# Every terminal drops on metal1 into the channel above or below its row, onto its net's metal2
# track in that channel. A net on tracks in several channels joins them on its own metal3 riser.
PINS = defaultdict(list)  # channel: [(net, x, y)]
CHANNELS = {}  # channel: y of its lowest track
GATE_Y = 0.385  # diffusion edge to gate contact, so that li ties clear the contact columns by 0.17
PITCH = 0.52  # track pitch
SPACE = 0.65  # between strips, for the implants


def devices(x, edge, parts, gates_to, contacts_to, gates_up=True, kind="n", lvt=False):
    """A strip from parts = [contact, gate, contact, ...]. A contact is a net, None (bare) or ~net
    (no pin); a gate is (L, W, net) or (L, W, net, ties), ties being contacts joined to it on li."""
    contacts, gates = parts[0::2], [(*gate, ())[:4] for gate in parts[1::2]]
    spans, terminals = strip(x, edge, [gate[:2] for gate in gates], align="top" if gates_up else "bottom",
                             bare=[index for index, net in enumerate(contacts) if net is None],
                             implant=PSDM if kind == "p" else NSDM)
    end = x + sum(gate[0] for gate in gates) + SD * len(contacts)
    width = max(gate[1] for gate in gates)
    low, high = (edge - width, edge) if gates_up else (edge, edge + width)
    if lvt:
        rect(LVTN, x - 0.18, low - 0.18, end + 0.18, high + 0.18)
    for terminal, net in zip(terminals, contacts):
        if terminal and not net.startswith("~"):
            y = terminal[1] + 0.165 if gates_up else terminal[2] - 0.165
            mcon(terminal[0], y)
            PINS[contacts_to].append((net, terminal[0], y))

    gate_y = edge + GATE_Y if gates_up else edge - GATE_Y
    rect(NPC, x, gate_y - 0.185, end, gate_y + 0.185)
    first = 0
    while first < len(gates):
        net, last = gates[first][2], first
        while last + 1 < len(gates) and gates[last + 1][2] == net:
            last += 1
        for x1, x2, bottom, top in spans[first:last + 1]:
            rect(POLY, x1, top if gates_up else gate_y, x2, gate_y if gates_up else bottom)
        rect(POLY, spans[first][0], gate_y - 0.165, spans[last][1], gate_y + 0.165)
        gate_x = middle(spans[(first + last) // 2])
        gate_contact(gate_x, gate_y)
        for tie in [tie for gate in gates[first:last + 1] for tie in gate[3]]:
            tie_x, bottom, top = terminals[tie]
            rect(LI, min(gate_x, tie_x) - 0.085, gate_y - 0.085, max(gate_x, tie_x) + 0.085, gate_y + 0.085)
            rect(LI, tie_x - 0.085, top if gates_up else gate_y, tie_x + 0.085, gate_y if gates_up else bottom)
        if not net.startswith("~"):
            mcon(gate_x, gate_y)
            PINS[gates_to].append((net, gate_x, gate_y))
        first = last + 1
    return end


def columns(x, bottom, drains, gate, width=2.0, length=2.0, units=4, source="vdd", kind="p", dummy=False):
    """Series stacks standing side by side, sources at the top, on shared gate bars with a poly comb
    on the left. A dummy has its gate and both ends on the source's li."""
    height = units * length + (units + 1) * SD
    lefts = [x + 0.53 + index * (width + 0.27) for index in range(len(drains))]
    end = lefts[-1] + width
    for left, drain in zip(lefts, drains):
        rect(DIFF, left, bottom, left + width, bottom + height)
        contact_row(left, left + width, bottom + SD / 2)
        contact_row(left, left + width, bottom + height - SD / 2)
        mcon(left + width / 2, bottom + height - SD / 2)
        PINS["c0"].append((source, left + width / 2, bottom + height - SD / 2))
        if not drain.startswith("~"):
            mcon(left + width / 2, bottom + SD / 2)
            PINS["c1"].append((drain, left + width / 2, bottom + SD / 2))
    for unit in range(units):
        low = bottom + SD + unit * (length + SD)
        rect(POLY, x + 0.4, low, end + 0.13, low + length)
    rect(POLY, x, bottom + SD, x + 0.4, bottom + height - SD)
    rect(PSDM if kind == "p" else NSDM, lefts[0] - 0.125, bottom - 0.125, end + 0.125, bottom + height + 0.125)
    gate_y = bottom + SD + 0.3
    gate_contact(x + 0.2, gate_y)
    if dummy:
        rect(LI, x + 0.115, bottom + SD / 2 - 0.085, x + 0.285, bottom + height - SD / 2 + 0.085)
        for unit in range(units + 1):
            y = bottom + SD / 2 + unit * (length + SD)
            if 0 < unit < units:
                contact_row(lefts[0], lefts[0] + width, y)
            rect(LI, x + 0.115, y - 0.085, lefts[0] + 0.2, y + 0.085)
    else:
        mcon(x + 0.2, gate_y)
        PINS["c1"].append((gate, x + 0.2, gate_y))
    return end


def tap(x, y, length, channel, kind="n"):
    """A substrate (n) or n-well (p) tie with one pin."""
    centres = tap_strip(x, x + length, y, PSDM if kind == "n" else NSDM)
    mcon(centres[0], y)
    PINS[channel].append(("vss" if kind == "n" else "vdd", centres[0], y))
    return x + length


def channel(name, low):
    """Tracks of the channel from low up; returns the top track."""
    CHANNELS[name] = low
    return low + PITCH * (len(TRACKS[name]) - 1)


# INPUT PAIR
# Cross-quad of 10 um fingers, each half two fingers on one drain: xin1 (inp, drain1) and xin2
# (inn, drain2) as A B over B A, so both share one centroid, with dummies tied to the tail at both
# ends of each row. Row B sits one contact pitch to the right, so that the drain risers of the two
# rows do not meet in the channel between them.
QUAD = [[("inp", "drain1"), ("inn", "drain2")],  # row A, gates up
        [("inn", "drain2"), ("inp", "drain1")]]  # row B, gates down
PAIR_X = 3.0


def pair_row(x, edge, halves, gates_up):
    parts = ["tail", (2, 10, "~tail", (0,))]
    for gate, drain in halves:
        parts += ["tail", (2, 10, gate), drain, (2, 10, gate)]
    parts += ["tail", (2, 10, "~tail", (6,)), "tail"]
    return devices(x, edge, parts, "c4" if gates_up else "c6", "c5", gates_up, lvt=True)


# DEVICE SIZES (L, W)
UNIT = (2, 2, "tref")
SWITCH = 0.15, 0.42
LOAD = 0.5, 0.5
SECOND = 0.5, 0.75
THIRD = 0.5, 1
SINK = [(2, 1, gate) for gate in ("tref", "tref", "tref", "tref")]  # xpcsink1 to xpcsink4 from pcas

# Folding sources: the local diode at both ends, the two sides alternating in pairs.
ORDER = "P12211221122112P"
DRAIN = {"P": "plocal", "1": "drain1", "2": "drain2"}


def place():
    """Rows from the bottom up, each on the channel below it."""
    top = channel("c6", 0.6)
    row_b = top + 0.5 + GATE_Y
    tap(pair_row(PAIR_X + 0.6, row_b, QUAD[1], False) + 0.6, row_b + 1.0, 1.2, "c6")
    tap(PAIR_X - 1.6, row_b + 1.0, 1.2, "c6")
    top = channel("c5", row_b + 10 + 0.6)
    row_a = top + 0.6 + 10
    tap(pair_row(PAIR_X, row_a, QUAD[0], True) + 0.6, row_a - 1.0, 1.2, "c4")
    tap(PAIR_X - 1.6, row_a - 1.0, 1.2, "c4")

    # BIAS ROW
    # dump and tref stacks, the two feeds of the local diode, and the tail units, W=2 L=2 throughout.
    top = channel("c4", row_a + GATE_Y + 0.5)
    row = max(top + 0.6 + 2, 23.0)  # clear of the capacitors
    x = tap(0.5, row - 1.0, 1.2, "c4") + 0.6
    x = devices(x, row, ["~dump", (2, 2, "dump", (0,)), None, (2, 2, "dump"), None, (2, 2, "dump"), None,
                         (2, 2, "dump"), "vss", UNIT, None, UNIT, None, UNIT, None, (2, 2, "tref", (8,)), "~tref"],
                "c3", "c4") + SPACE
    x = tap(x, row - 1.0, 1.2, "c4") + SPACE
    x = devices(x, row, ["plocal", UNIT, None, UNIT, None, UNIT, None, UNIT, "vss", UNIT, None, UNIT, None, UNIT,
                         None, UNIT, "plocal"], "c3", "c4") + SPACE
    x = tap(x, row - 1.0, 1.2, "c4") + SPACE
    x = devices(x, row, ["tail", UNIT, "vss", UNIT, "tail", UNIT, "vss", UNIT, "gtail", UNIT, "vss"],
                "c3", "c4") + SPACE
    tap(x, row - 1.0, 1.2, "c4")

    # SMALL N DEVICES
    # Second stage, first-stage loads A B between dummies, third-stage loads, gain stage, output
    # inverter and the power-down and wake switches.
    top = channel("c3", row + GATE_Y + 0.5)
    row = top + 0.6 + 2
    x = tap(0.5, row - 1.0, 1.2, "c3") + 0.6
    x = devices(x, row, ["mir", (1, 1, "fold2"), "vss", (1, 1, "fold2"), "mir", (1, 1, "fold2"), "vss",
                         (2, 1, "~vss", (3,)), "vss", (2, 1, "fold2", (5,)), "~fold2"], "c2", "c3") + SPACE
    x = devices(x, row, ["~fold1", (2, 1, "fold1", (0,)), "vss", (2, 1, "~vss", (2,)), "vss", (1, 1, "fold1"), "mid",
                         (1, 1, "fold1"), "vss", (1, 1, "fold1"), "mid"], "c2", "c3") + SPACE
    x = tap(x, row - 1.0, 1.2, "c3") + SPACE
    third_x = x
    x = devices(x, row, ["~gref", (*LOAD, "gref", (0, 2)), "vss", (*LOAD, "gref"), "~gref", (*LOAD, "out1"), "vss",
                         (*LOAD, "gref"), "~out1", (*LOAD, "out1", (4, 6)), "vss", (*LOAD, "out1"), "~out1"],
                "c2", "c3") + SPACE
    x = devices(x, row, ["gain", (0.5, 2, "gref"), "gtail", (0.5, 2, "out1"), "out2"], "c2", "c3", lvt=True) + SPACE
    x = devices(x, row, ["comp", (*SWITCH, "out2"), "vss", (*SWITCH, "cmp_off"), "cmp_late"], "c2", "c3") + SPACE
    x = devices(x, row, ["slow", (*SWITCH, "cmp_on"), "vss", (*SWITCH, "cmp_on"), "cmp_off"], "c2", "c3") + SPACE
    x = devices(x, row, ["wake", (1, 0.42, "tref"), "vss", (*SWITCH, "cmp_off"), "wake"], "c2", "c3") + SPACE
    x = tap(x, row - 1.0, 1.2, "c3") + SPACE
    x = devices(x, row, ["vdd", (1, 0.42, "wake"), "tref", (1, 0.42, "slow"), "vss", (1, 0.42, "wake"), "plocal"],
                "c2", "c3") + SPACE
    x = devices(x, row, ["tref", (0.5, 0.42, "cmp_on"), "refsw", (0.5, 0.42, "cmp_off"), "dump"], "c2", "c3") + SPACE
    x = devices(x, row, ["pcas", SINK[0], None, SINK[1], None, SINK[2], None, SINK[3], "vss"], "c2", "c3") + SPACE
    tap(x, row - 1.0, 1.2, "c3")

    # SMALL P DEVICES
    # Second-stage loads over the second stage, cascodes over the first-stage loads, and the third
    # stage and gain-stage loads over their N halves. The output inverter's P half stands on its
    # own with its gate down, so that out2 stays off the channel above.
    top = channel("c2", row + GATE_Y + 0.5)
    row = top + 1.0 + 1
    well_bottom = row - 1 - 0.3
    x = tap(0.5, row - 0.5, 1.2, "c2", "p") + 0.6
    x = devices(x, row, ["mir", (*SECOND, "mir"), "vdd", (*SECOND, "mir"), "mir", (*SECOND, "mid"), "vdd",
                         (*SECOND, "mir"), "mid", (*SECOND, "mid"), "vdd", (*SECOND, "mid"), "mid"],
                "c1", "c2", kind="p") + SPACE
    x = devices(x, row, ["fold2", (0.5, 1, "pcas"), "drain2", (*SWITCH, "cmp_on"), "vdd"], "c1", "c2", kind="p") + SPACE
    x = devices(x, row, ["vdd", (*SWITCH, "cmp_on"), "drain1", (0.5, 1, "pcas"), "fold1"], "c1", "c2", kind="p") + SPACE
    x = tap(x, row - 0.5, 1.2, "c2", "p") + SPACE
    x = devices(max(x, third_x), row, ["vdd", (*THIRD, "mid"), "gref", (*THIRD, "mid"), "vdd", (*THIRD, "mir"), "out1",
                                       (*THIRD, "mir"), "vdd", (*THIRD, "mid"), "gref", (*THIRD, "mid"), "vdd",
                                       (*THIRD, "mir"), "out1", (*THIRD, "mir"), "vdd"], "c1", "c2", kind="p") + SPACE
    x = devices(x, row, ["gain", (*LOAD, "~gain", (0,)), "vdd", (*LOAD, "~gain"), "out2", (*SWITCH, "cmp_on"), "vdd"],
                "c1", "c2", kind="p") + SPACE
    x = devices(x, row - 1, ["vdd", (*SWITCH, "out2"), "comp"], "c2", "c1", False, kind="p") + SPACE
    x = devices(x, row, ["plocal", (*SWITCH, "cmp_on"), "vdd", (*SWITCH, "cmp_on"), "pcas"], "c1", "c2",
                kind="p") + SPACE
    x = devices(x, row, ["cmp_off", (*SWITCH, "cmp_on"), "vdd", (*SWITCH, "cmp_off"), "cmp_late"], "c1", "c2",
                kind="p") + SPACE
    tap(x, row - 0.5, 1.2, "c2", "p")

    # FOLDING SOURCES AND LOCAL REFERENCES
    # Stacks stand as columns on shared gate bars, with dummy columns outside.
    top = channel("c1", row + GATE_Y + 0.5)
    row = top + 0.6
    x = columns(0.5, row, ["~vdd"], "~vdd", dummy=True) + 0.6
    x = columns(x, row, [DRAIN[side] for side in ORDER], "plocal") + 0.6
    x = columns(x, row, ["~vdd"], "~vdd", dummy=True) + 0.6
    x = columns(x, row, ["refsw"], "pbias") + 0.6

    # An n-tap across the stack tops, contacted under each source riser.
    stack_tap = row + 4 * 2 + 5 * SD + 0.6
    tap_strip(1.0, x - 0.6, stack_tap, NSDM)
    for net, pin_x, pin_y in PINS["c0"]:
        mcon(pin_x, stack_tap)
    x = columns(x, row, ["pcas"], "pcas", width=0.42, length=16, units=1) + 0.6

    # Power-down: xslowa to xslowd in series, then xofftail, on one gate sheet.
    slow_top = row + 20 + 2 * SD
    slow_x = [x + 0.53 + index * 0.69 for index in range(5)]
    for left in slow_x:
        rect(DIFF, left, row, left + 0.42, slow_top)
        contact_row(left, left + 0.42, row + SD / 2)
        contact_row(left, left + 0.42, slow_top - SD / 2)
    rect(POLY, x + 0.4, row + SD, slow_x[-1] + 0.55, slow_top - SD)
    rect(POLY, x, row + SD, x + 0.4, row + SD + 0.6)
    rect(PSDM, slow_x[0] - 0.125, row - 0.125, slow_x[-1] + 0.545, slow_top + 0.125)
    gate_contact(x + 0.2, row + SD + 0.3)
    mcon(x + 0.2, row + SD + 0.3)
    PINS["c1"].append(("cmp_on", x + 0.2, row + SD + 0.3))
    for first, y in ((0, row + SD / 2), (1, slow_top - SD / 2), (2, row + SD / 2)):
        rect(LI, slow_x[first] + 0.045, y - 0.085, slow_x[first + 1] + 0.375, y + 0.085)
    for left, y, net, to in ((slow_x[0], slow_top - SD / 2, "vdd", "c0"), (slow_x[3], slow_top - SD / 2, "slow", "c0"),
                             (slow_x[4], slow_top - SD / 2, "vdd", "c0"), (slow_x[4], row + SD / 2, "tail", "c1")):
        mcon(left + 0.21, y)
        PINS[to].append((net, left + 0.21, y))
    end = slow_x[-1] + 0.42

    top = channel("c0", slow_top + 0.6)
    tap(0.5, top + 0.8, end - 0.5, "c0", "p")
    rect(NWELL, 0.0, well_bottom, end + 0.5, top + 1.3)


# CAPACITORS
# Under the bias row, right of the input pair. Top plates reach their risers on metal4, the
# bottom plates of xctail and xcslow drop to the vss track below.
TAIL_CAP, SLOW_CAP, WAKE_CAP = (22.0, 2.4, 16), (39.8, 2.4, 11), (45.0, 16.0, 8, 4)  # x, y, sides
FIXED = {"tail": 19.9, "slow": SLOW_CAP[0] + 1, "wake": WAKE_CAP[0] + 1, "cmp_late": WAKE_CAP[0] + 3, "vss": -0.3}
REACH = {("c6", "vss"): [TAIL_CAP[0] + 3.1, SLOW_CAP[0] + 3.1]}  # track ends beyond the pins

# TRACK PLAN
# Tracks of each channel from the bottom up. Nets in a tuple share one track end to end.
# inp and inn lie on either side of a vss track, and their risers stand left of the pair with the
# vss riser between them. Side by side over the pair they coupled 3.1 fF, so a 0.7 V step of
# vtarget moved the held vout by 0.43 mV.
TRACKS = {
    "c6": ["inp", "vss", "inn"],
    "c5": ["drain2", "drain1", "tail"],
    "c4": ["inn", "vss", "inp", "plocal", ("tail", "gtail")],
    "c3": ["tref", "dump", "wake", "cmp_off", "cmp_late", ("out2", "slow"), "gtail",
           ("gain", "comp", "plocal", "refsw"), ("mir", "mid", "vdd", "pcas"), "vss"],
    "c2": ["wake", "slow", "tref", "cmp_on", ("out1", "cmp_off"), ("fold2", "fold1", "gref", "out2"),
           "drain1", ("drain2", "cmp_late"), ("mir", "mid", "gain", "plocal", "pcas"), "vdd"],
    "c1": ["vdd", "mid", ("mir", "comp", "cmp_off"), "cmp_on", "pcas", "tail", "drain2", "drain1",
           ("plocal", "pbias", "refsw")],
    "c0": ["slow", "vdd"],
}
RISERS = {**FIXED,  # net: x of its metal3 riser
          "mir": 5.45, "inn": 1.2, "inp": -1.2, "drain1": 16.51, "drain2": 18.78, "mid": 20.82,
          "vdd": 27.86, "gain": 33.99, "out2": 35.845, "comp": 38.24, "plocal": 39.21, "cmp_on": 41.755,
          "cmp_off": 42.88, "tref": 48.95, "pcas": 49.97, "refsw": 51.24, "gtail": 57.65}

place()
pads = {net: mim(cap[0], cap[1], cap[2], cap[-1], contact=2.0)
        for cap, net in zip((TAIL_CAP, SLOW_CAP, WAKE_CAP), ("tail", "slow", "wake"))}


# WIRING
TRACK_Y = {}  # (channel, net): y
for name, nets in TRACKS.items():
    for index, shared in enumerate(nets):
        for net in shared if isinstance(shared, tuple) else [shared]:
            TRACK_Y[(name, net)] = CHANNELS[name] + PITCH * index
METAL1 = defaultdict(list)  # channel: [(net, x, y1, y2)]


def drop(name, net):
    """The net's pins in a channel onto its track, left to right; returns their x."""
    track_y, vias, xs = TRACK_Y[(name, net)], [], []
    for x, y in sorted((x, y) for pin_net, x, y in PINS[name] if pin_net == net):
        wire(MET1, [(x, y), (x, track_y)], 0.23)
        if vias and x - vias[-1] < 0.5:  # too close for a second via: join the first on metal1
            wire(MET1, [(vias[-1], track_y), (x, track_y)], 0.32)
        else:
            via1(x, track_y)
            vias.append(x)
        METAL1[name].append((net, x, min(y, track_y), max(y, track_y)))
        xs.append(x)
    return xs


def track(name, net, xs):
    track_y = TRACK_Y[(name, net)]
    wire(MET2, [(min(xs), track_y), (max(xs), track_y)], 0.37)


def riser(net, ys):
    for y in ys:
        via2(RISERS[net], y)
    wire(MET3, [(RISERS[net], min(ys)), (RISERS[net], max(ys))], 0.3)


pinned = sorted({(name, net) for name, pins in PINS.items() for net, x, y in pins})
for name, net in pinned:
    if (name, net) not in TRACK_Y:
        sys.exit(f"{net} has no track in channel {name}")
spans = {(name, net): REACH.get((name, net), []) + drop(name, net) for name, net in pinned}
levels = defaultdict(list)
for name, net in spans:
    levels[net].append(TRACK_Y[(name, net)])
ends = {(name, net): xs + [RISERS[net]] if len(levels[net]) > 1 else xs for (name, net), xs in spans.items()}
for (name, net), xs in ends.items():
    track(name, net, xs)
for net, ys in levels.items():
    if len(ys) > 1:
        riser(net, ys)

# Nets that share a track must stay 0.7 apart along it.
for (name, net), xs in ends.items():
    for (other_name, other), other_xs in ends.items():
        if (other_name == name and other != net and TRACK_Y[(name, other)] == TRACK_Y[(name, net)]
                and min(xs) <= min(other_xs) <= max(xs) + 0.7):
            sys.exit(f"metal2 of {net} and {other} meet in channel {name}")

# A pin from above and one from below can meet in metal1 where their tracks cross over.
for name, segments in METAL1.items():
    for index, (net, x, y1, y2) in enumerate(segments):
        for other, other_x, other_y1, other_y2 in segments[index + 1:]:
            if other != net and abs(x - other_x) < 0.46 and y1 < other_y2 + 0.3 and other_y1 < y2 + 0.3:
                sys.exit(f"metal1 of {net} and {other} meet in channel {name} at x {x:.2f}")

# CAPACITOR PLATES
for net in ("tail", "slow", "wake"):
    (pad_x, pad_y), riser_x, join_y = pads[net], RISERS[net], min(levels[net])
    wire(MET4, [(pad_x, pad_y), (pad_x, join_y), (riser_x, join_y)], 0.6)
    via3(riser_x, join_y)
wire(MET3, [(RISERS["cmp_late"], WAKE_CAP[1] + 2.0), (RISERS["cmp_late"], min(levels["cmp_late"]))], 0.3)
for cap_x, cap_y, side in (TAIL_CAP, SLOW_CAP):
    rect(MET3, cap_x + 2.6, TRACK_Y[("c6", "vss")] - 0.25, cap_x + 3.6, cap_y)
    via2(cap_x + 3.1, TRACK_Y[("c6", "vss")])

# PORTS
# nbias and ncas are not used inside, so they are bare metal2 stubs at the bottom edge.
for net in ("vdd", "vss", "inp", "inn", "comp", "cmp_on", "pbias"):
    name = min(name for name, pin_net in spans if pin_net == net)
    label(MET2, net, min(spans[(name, net)]), TRACK_Y[(name, net)])
for index, net in enumerate(("nbias", "ncas")):
    rect(MET2, 44.0 + 2 * index, -0.3, 45.0 + 2 * index, 0.0)
    label(MET2, net, 44.5 + 2 * index, -0.15)

box = CELL[0].dbbox()
rect(BOUNDARY, box.left - 0.5, box.bottom - 0.5, box.right + 0.5, box.top + 0.5)
finish(sys.argv[1], shift_x=0.5 - box.left, shift_y=0.5 - box.bottom)
