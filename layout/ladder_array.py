#!/usr/bin/env python3
"""Ladder array layout"""

import sys

import klayout.db as db

# Feedback capacitor, kept equal to XCFP and XCFM in the schematic
CF_W = 14.0
CF_L = 46.0

# Unit resistors (res_high_po), marker lengths as in the schematic
WIDTH = 3.5
LENGTH_R = 106.56
LENGTH_LEG = 106.455
LENGTH_RING = 4.0
HEAD = 2.1
GAP = 1.0
PITCH = 4.3

# Upper row of units, its bottom markers above the lower row's top heads
ROW_B = LENGTH_R + HEAD + GAP + HEAD

# Metal3 links of one column, offset from its centre so that three can pass
LINK_OFFSET = {("A", "bottom"): -1.1, ("A", "top"): 0.0, ("B", "bottom"): 1.1}

# Channel above the array, one metal2 track per net
TRACKS = (["INP", "INM", "OUTM", "OUTP"] + [f"tapp{i}" for i in range(7)]
          + [f"tapm{i}" for i in range(7)] + ["VSSA"])
TRACK_PITCH = 1.0

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "marker": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "boundary": (235, 4),
    "m1.label": (68, 5), "m2.label": (69, 5), "m3.label": (70, 5),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ladder_array")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def grid(value):
    return int(round(value * 200)) * 5


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.Box(grid(min(x1, x2)), grid(min(y1, y2)),
                                           grid(max(x1, x2)), grid(max(y1, y2))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.shapes(index[layer + ".label"]).insert(db.Text(text, db.Trans(grid(x), grid(y))))


# Via stacks
def via1(x, y):
    for dx in (-0.175, 0.175):
        square("via1", x + dx, y, 0.15)


def via2(x, y):
    square("via2", x, y, 0.2)


def stack_to_m3(x, y):
    via1(x, y)
    box("m2", x - 0.45, y - 0.3, x + 0.45, y + 0.3)
    via2(x, y)


# Resistor heads
LICON_COLUMNS = int((WIDTH - 0.57 - 0.19) / 0.71) + 1
MCON_COLUMNS = int((WIDTH / 2 - 0.195) / 0.18) + 1


def head(x0, y_end, outward, contacted=True):
    """Poly contact region beyond one end of a resistor marker."""
    def span(near, far):
        return y_end + outward * near, y_end + outward * far

    y1, y2 = span(0, HEAD)
    box("poly", x0, y1, x0 + WIDTH, y2)
    for column in range(LICON_COLUMNS):
        x = x0 + WIDTH / 2 - 0.095 + (column - (LICON_COLUMNS - 1) / 2) * 0.71
        y1, y2 = span(0.02, 2.02)
        box("licon", x, y1, x + 0.19, y2)
    if not contacted:
        return
    y1, y2 = span(-0.06, 2.10)
    box("li", x0, y1, x0 + WIDTH, y2)
    for row in range(6):
        for column in range(MCON_COLUMNS):
            x = x0 + WIDTH / 2 + (column - (MCON_COLUMNS - 1) / 2) * 0.36
            y = y_end + outward * (0.12 + row * 0.36)
            square("mcon", x, y, 0.17)
    y1, y2 = span(-0.035, 2.07)
    box("m1", x0 + 0.05, y1, x0 + WIDTH - 0.05, y2)


def resistor(x0, y0, length, contacted=True):
    box("marker", x0, y0, x0 + WIDTH, y0 + length)
    box("poly", x0, y0, x0 + WIDTH, y0 + length)
    head(x0, y0, -1, contacted)
    head(x0, y0 + length, 1, contacted)


# Drivers: fingers upright, nfet_01v8_lvt on the left and pfet_01v8 in its well on the right.
# The binary driver is nfet w=36 nf=1 and pfet w=195 nf=4, the unary driver a quarter of
# it (nfet w=9, one pfet finger of 48.75 um). Every gate finger runs from a contacted poly
# bar below the devices to another above them, and the gate input reaches both bars, so a
# finger is fed from both ends and its poly RC stays under 0.2 ns.
DRIVERS = {
    "binary": {"n_fingers": 1, "n_finger": 36.0, "p_fingers": 4, "p_finger": 48.75},
    "unary": {"n_fingers": 1, "n_finger": 9.0, "p_fingers": 1, "p_finger": 48.75},
}
GATE_X = 0.7
PTAP_X = 3.55
N_X = 4.6
P_X = 6.53
SPINE_X = 2.865
DRIVER_GAP = 1.0
FINGER_HEIGHT = max(kind["p_finger"] for kind in DRIVERS.values())
for kind in DRIVERS.values():
    kind["width"] = P_X + kind["p_fingers"] * (0.29 + 0.18) + 0.29 + 1.2


def driver_spans(kind, finger_bottom):
    spec = DRIVERS[kind]
    n_bottom = finger_bottom + (FINGER_HEIGHT - spec["n_finger"]) / 2
    p_bottom = finger_bottom + (FINGER_HEIGHT - spec["p_finger"]) / 2
    return (n_bottom, n_bottom + spec["n_finger"]), (p_bottom, p_bottom + spec["p_finger"])


def source_drain(x, y_bottom, y_top):
    """Contacted source or drain stripe, 0.29 um wide."""
    center = x + 0.145
    y = y_bottom + 0.12
    while y + 0.17 <= y_top - 0.12:
        box("licon", center - 0.085, y, center + 0.085, y + 0.17)
        y += 0.34
    box("li", center - 0.085, y_bottom + 0.04, center + 0.085, y_top - 0.04)
    y = y_bottom + 0.15
    while y + 0.17 <= y_top - 0.15:
        box("mcon", center - 0.085, y, center + 0.085, y + 0.17)
        y += 0.4
    box("m1", center - 0.13, y_bottom + 0.08, center + 0.13, y_top - 0.08)
    return center


def tap_column(x, y_bottom, y_top, implant):
    """Contacted tap stripe, 0.5 um wide, with metal1 on top."""
    box("tap", x, y_bottom, x + 0.5, y_top)
    box(implant, x - 0.125, y_bottom - 0.125, x + 0.625, y_top + 0.125)
    center = x + 0.25
    y = y_bottom + 0.12
    while y + 0.17 <= y_top - 0.12:
        box("licon", center - 0.085, y, center + 0.085, y + 0.17)
        box("mcon", center - 0.085, y, center + 0.085, y + 0.17)
        y += 0.5
    box("li", center - 0.165, y_bottom + 0.04, center + 0.165, y_top - 0.04)
    return center


def gate_bar(x_left, x_right, y_bottom, y_top, x_input):
    """Poly bar strapped with li1, contacted up to metal3 at x_input."""
    y = (y_bottom + y_top) / 2
    box("poly", x_left, y_bottom, x_right, y_top)
    columns = [x_input + k * 0.5 for k in range(int((x_right - 0.2 - x_input) / 0.5) + 1)]
    for x in columns:
        square("licon", x, y, 0.17)
    box("npc", columns[0] - 0.185, y - 0.185, columns[-1] + 0.185, y + 0.185)
    box("li", columns[0] - 0.165, y - 0.25, columns[-1] + 0.165, y + 0.25)
    square("mcon", x_input, y, 0.17)
    square("m1", x_input, y, 0.4)
    square("via1", x_input, y, 0.15)
    square("m2", x_input, y, 0.5)
    square("via2", x_input, y, 0.2)
    return y


def fingers(left, bottom, top, count, length, implant, bars):
    """Gate fingers of one transistor between contacted stripes, even stripes first."""
    pitch = 0.29 + length
    even, odd = [], []
    for stripe in range(count + 1):
        x = left + stripe * pitch
        center = source_drain(x, bottom, top)
        (even if stripe % 2 == 0 else odd).append(center)
        if stripe < count:
            box("poly", x + 0.29, bars[0], x + pitch, bars[1])
    right = left + count * pitch + 0.29
    box("diff", left, bottom, right, top)
    box(implant, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
    return even, odd, right


def driver(x0, kind, gate_net, leg_x, rows):
    spec = DRIVERS[kind]
    (n_bottom, n_top), (p_bottom, p_top) = driver_spans(kind, FINGER_BOTTOM)
    bars = (LOW_BAR[0], HIGH_BAR[1])

    # Tie the NMOS body to the VSSA tap below
    center = tap_column(x0 + PTAP_X, n_bottom, n_top, "psdm")
    box("m1", center - 0.2, VSSA_Y - 0.2, center + 0.2, n_top - 0.08)

    # Draw the NMOS, source on the left
    n_left = x0 + N_X
    n_sources, n_drains, n_right = fingers(n_left, n_bottom, n_top, spec["n_fingers"], 0.15,
                                           "nsdm", bars)
    box("lvtn", n_left - 0.18, n_bottom - 0.18, n_right + 0.18, n_top + 0.18)

    # Draw the PMOS, sources on both outer stripes
    p_left = x0 + P_X
    p_sources, p_drains, p_right = fingers(p_left, p_bottom, p_top, spec["p_fingers"], 0.18,
                                           "psdm", bars)

    # Draw the well and its VREFH tap
    ntap = tap_column(p_right + 0.4, p_bottom, p_top, "nsdm")
    box("m1", ntap - 0.2, p_bottom + 0.08, ntap + 0.2, p_top - 0.08)
    well_right = p_right + 1.2
    box("nwell", p_left - 0.4, p_bottom - 0.5, well_right, p_top + 0.5)

    # Feed the gates from both bars
    gate_x = x0 + GATE_X
    low_y = gate_bar(gate_x - 0.35, p_right - 0.29, *LOW_BAR, gate_x)
    high_y = gate_bar(gate_x - 0.35, p_right - 0.29, *HIGH_BAR, gate_x)
    if gate_net == "VREFH":
        box("m3", gate_x - 0.2, low_y - 0.2, gate_x + 0.2, high_y + 0.2)
        for y, net in rows:
            if net == "VREFH":
                via2(gate_x, y)
    else:
        box("m3", gate_x - 0.2, low_y - 0.2, gate_x + 0.2, TOP_Y)
        label("m3", gate_net, gate_x, TOP_Y - 0.2)

    # Join drains to the leg spine and sources to the reference rows
    drains = n_drains + p_drains
    for y, net in rows:
        if net == "leg":
            box("m2", min(leg_x, drains[0]) - 0.45, y - 0.25, max(leg_x, drains[-1]) + 0.45,
                y + 0.25)
            via2(leg_x, y)
            centers = drains
        elif net == "VREFH":
            centers = p_sources + [ntap]
        else:
            centers = n_sources
        for center in centers:
            bottom, top = (n_bottom, n_top) if center < p_left else (p_bottom, p_top)
            if bottom + 0.25 <= y <= top - 0.25:
                square("via1", center, y, 0.15)
    return well_right


# Feedback capacitor: top plate on metal4, bottom plate on metal3
def feedback_cap(cap_left, top_net, bottom_net, top_x, bottom_x):
    cap_bottom = FINGER_BOTTOM + 0.5
    cap_right, cap_top = cap_left + CF_W, cap_bottom + CF_L
    box("capm", cap_left, cap_bottom, cap_right, cap_top)
    box("m3", cap_left - 0.3, cap_bottom - 0.3, cap_right + 0.3, cap_top + 0.3)
    x = cap_left + 1.0
    while x + 0.2 <= cap_right - 1.0:
        y = cap_bottom + 1.0
        while y + 0.2 <= cap_top - 1.0:
            box("via3", x, y, x + 0.2, y + 0.2)
            y += 1.2
        x += 1.2
    box("m4", cap_left + 0.5, cap_bottom + 0.5, cap_right - 0.5, cap_top - 0.5)

    # Bring the bottom plate down to its track
    y = track_y(bottom_net)
    box("m3", bottom_x - 0.3, y - 0.3, bottom_x + 0.3, cap_bottom - 0.3)
    via2(bottom_x, y)

    # Bring the top plate down to its track on metal4
    y = track_y(top_net)
    box("m4", top_x - 0.5, y - 0.5, top_x + 0.5, cap_bottom + 1.5)
    square("via3", top_x, y, 0.2)
    square("m3", top_x, y, 0.6)
    via2(top_x, y)


# Columns of the array: each holds a lower unit (row A) and an upper unit (row B), given as
# (length, top net, bottom net). Units that meet across the gap on the same net are joined.
DUMMY = (LENGTH_R, "VSSA", "VSSA")


def leg_column(ladder, bit):
    leg, mid = f"leg{ladder}{bit}", f"mid{ladder}{bit}"
    tap = f"tap{ladder}0" if bit == "t" else f"tap{ladder}{bit}"
    return {"A": (LENGTH_LEG, mid, leg), "B": (LENGTH_LEG, tap, mid)}


def series_column(ladder, lower):
    nets = [f"tap{ladder}{lower + k}" for k in range(3)]
    return {"A": (LENGTH_R, nets[1], nets[0]), "B": (LENGTH_R, nets[2], nets[1])}


def binary_section(ladder):
    """Columns of one binary section from the outer edge inwards."""
    summing = "INP" if ladder == "p" else "INM"
    output = "OUTM" if ladder == "p" else "OUTP"
    middle = f"rf{ladder}"
    chain = [f"tap{ladder}6"] + [f"s{ladder}{k}" for k in range(1, 7)] + [summing]
    columns = [
        {"A": DUMMY, "B": DUMMY},
        {"A": (LENGTH_R, summing, output), "B": (LENGTH_R, middle, summing)},
        {"A": (LENGTH_R, summing, "VSSA"), "B": (LENGTH_R, middle, output)},
        {"A": (LENGTH_R, chain[1], chain[0]), "B": (LENGTH_R, chain[2], chain[1])},
        {"A": (LENGTH_R, chain[3], chain[4]), "B": (LENGTH_R, chain[2], chain[3])},
        {"A": (LENGTH_R, chain[5], chain[4]), "B": (LENGTH_R, chain[6], chain[5])},
        {"A": DUMMY, "B": (LENGTH_R, chain[6], chain[7])},
    ]
    for item in ["t", 0, "SA", 1, 2, "SB", 3, 4, "SC", 5, 6]:
        if isinstance(item, str) and item.startswith("S"):
            columns.append(series_column(ladder, 2 * "ABC".index(item[1])))
        else:
            columns.append(leg_column(ladder, item))
    return columns


def unary_leg(ladder, line):
    """Four columns of eight R' units in a serpentine, both ends at the bottom of row A."""
    summing = "INP" if ladder == "p" else "INM"
    chain = [f"uleg{ladder}{line}"] + [f"u{ladder}{line}_{k}" for k in range(1, 8)] + [summing]
    unit = lambda upper, lower: (LENGTH_LEG, chain[upper], chain[lower])
    return [{"A": unit(1, 0), "B": unit(2, 1)}, {"A": unit(3, 4), "B": unit(2, 3)},
            {"A": unit(5, 4), "B": unit(6, 5)}, {"A": unit(7, 8), "B": unit(6, 7)}]


# Unary legs by place, in leg pitches from the centre (positive towards ladder M's binary
# section). Ladder P's line j and ladder M's line j switch on the same code edge and sit at
# mirror images, and each ladder's lines alternate sides from the centre out.
P_OFFSETS = [0.5, -1.5, 2.5, -3.5, 4.5, -5.5, 6.5]
UNARY_ORDER = sorted([(offset, "p", line) for line, offset in enumerate(P_OFFSETS)]
                     + [(-offset, "m", line) for line, offset in enumerate(P_OFFSETS)])


left = binary_section("p")
middle = [column for _, ladder, line in UNARY_ORDER for column in unary_leg(ladder, line)]
right = list(reversed(binary_section("m")))
columns = left + middle + right
for position, column in enumerate(columns):
    column["side"] = -1 if position < len(columns) / 2 else 1

X0 = 3.0
for position, column in enumerate(columns):
    column["x0"] = X0 + position * PITCH
    column["center"] = column["x0"] + WIDTH / 2
x_end = columns[-1]["x0"] + WIDTH
x_middle = (X0 + x_end) / 2
left_edge, right_edge = X0 - 2.5, x_end + 2.5


def y_head(row, end, length):
    if row == "A":
        return -1.0 if end == "bottom" else LENGTH_LEG + 1.0
    return ROW_B - 1.0 if end == "bottom" else ROW_B + LENGTH_LEG + 1.0


# Draw the unit resistors
for column in columns:
    for row, y0 in (("A", 0.0), ("B", ROW_B)):
        resistor(column["x0"], y0, column[row][0])

# Draw the dummy rows that close the ring
row_top = ROW_B + LENGTH_R
ring_bottom = -HEAD - GAP - HEAD - LENGTH_RING
ring_top = row_top + HEAD + GAP + HEAD
for column in columns:
    resistor(column["x0"], ring_bottom, LENGTH_RING, contacted=False)
    resistor(column["x0"], ring_top, LENGTH_RING, contacted=False)
for y_end, outward in ((ring_bottom, -1), (ring_bottom + LENGTH_RING, 1),
                       (ring_top, -1), (ring_top + LENGTH_RING, 1)):
    y1, y2 = y_end + outward * -0.06, y_end + outward * 2.10
    box("li", left_edge, y1, right_edge, y2)
    for x in (left_edge + 0.5, right_edge - 0.5):
        for step in range(4):
            square("mcon", x, y_end + outward * (0.3 + step * 0.45), 0.17)

# Cover the resistor field with its implant and markers
field_bottom = ring_bottom - HEAD
field_top = ring_top + LENGTH_RING + HEAD
box("rpm", X0 - 0.29, field_bottom - 0.2, x_end + 0.29, field_top + 0.2)
box("psdm", X0 - 0.11, field_bottom - 0.11, x_end + 0.11, field_top + 0.11)
box("npc", X0 - 0.095, field_bottom - 0.095, x_end + 0.095, field_top + 0.095)

# Place the channel and the driver row above the field
TRACK_Y0 = field_top + 1.95


def track_y(net):
    return TRACK_Y0 + TRACKS.index(net) * TRACK_PITCH


VSSA_Y = track_y("VSSA")
VSSA_BAR = (field_bottom - 1.7, field_bottom - 0.7)

# Strap neighbouring ends on the same net
STRAP_Y = {("A", "bottom"): (-2.02, -0.05),
           ("A", "top"): (LENGTH_R + 0.05, LENGTH_LEG + 2.02),
           ("B", "bottom"): (ROW_B - 2.02, ROW_B - 0.05),
           ("B", "top"): (ROW_B + LENGTH_R + 0.05, ROW_B + LENGTH_LEG + 2.02)}


def net_at(column, row, end):
    length, upper, lower = column[row]
    return upper if end == "top" else lower


for (row, end), (y1, y2) in STRAP_Y.items():
    for left_column, right_column in zip(columns, columns[1:]):
        if net_at(left_column, row, end) == net_at(right_column, row, end):
            box("m1", left_column["x0"] + 0.05, y1, right_column["x0"] + WIDTH - 0.05, y2)
for column in columns:
    if net_at(column, "A", "top") == net_at(column, "B", "bottom"):
        box("m1", column["x0"] + 0.05, LENGTH_R + 0.05, column["x0"] + WIDTH - 0.05,
            ROW_B - 0.05)

# Group the ends that the straps join
ENDS = [("A", "bottom"), ("B", "top"), ("A", "top"), ("B", "bottom")]
owner = {}


def find(end):
    while owner.setdefault(end, end) != end:
        end = owner[end]
    return end


def join(first, second):
    owner[find(first)] = find(second)


for position, column in enumerate(columns):
    for row, end in ENDS:
        find((position, row, end))
        if position and net_at(columns[position - 1], row, end) == net_at(column, row, end):
            join((position - 1, row, end), (position, row, end))
    if net_at(column, "A", "top") == net_at(column, "B", "bottom"):
        join((position, "A", "top"), (position, "B", "bottom"))
members = {}
for position in range(len(columns)):
    for row, end in ENDS:
        members.setdefault(find((position, row, end)), []).append((position, row, end))
groups = []
for ends in members.values():
    ends.sort(key=lambda item: (item[0], ENDS.index(item[1:])))
    position, row, end = ends[0]
    groups.append({"net": net_at(columns[position], row, end),
                   "ends": [(columns[p], r, e) for p, r, e in ends]})

# Connect each group once: top heads on metal1, the others on metal3 links
LEG_NETS = {f"{prefix}{ladder}{bit}" for prefix in ("leg", "uleg") for ladder in "pm"
            for bit in list(range(7)) + ["t"]}
pins = {net: [] for net in TRACKS}
links = {}
for group in groups:
    net = group["net"]
    if net not in TRACKS and net not in LEG_NETS:
        continue
    column, row, end = group["ends"][0]
    y = y_head(row, end, column[row][0])
    if (row, end) == ("B", "top"):
        x = column["center"]
        box("m1", x - 0.35, y, x + 0.35, track_y(net) + 0.35)
        if net != "VSSA":
            via1(x, track_y(net))
            pins[net].append(x)
        continue
    if (row, end) == ("A", "bottom") and net == "VSSA":
        x = column["center"]
        box("m1", x - 0.35, VSSA_BAR[0], x + 0.35, y)
        continue
    x = column["center"] + LINK_OFFSET[(row, end)] * column["side"]
    stack_to_m3(x, y)
    if net in LEG_NETS:
        assert (row, end) == ("A", "bottom"), net
        links[net] = (x, y)
        continue
    box("m3", x - 0.3, y - 0.3, x + 0.3, track_y(net) + 0.3)
    via2(x, track_y(net))
    if net != "VSSA":
        pins[net].append(x)


# Place the drivers over their legs, pushed towards the centre where they crowd, and the
# feedback capacitors at the outer ends
def gate_of(net):
    ladder, bit = net[-2], net[-1]
    if bit == "t":
        return "VREFH"
    if net.startswith("uleg"):
        return f"UN{bit}" if ladder == "p" else f"U{bit}"
    return f"DN{bit}" if ladder == "p" else f"D{bit}"


cap_left_p = X0 + 1.5
cap_right_m = x_end - 1.5
drivers = sorted(({"net": net, "link": x, "kind": "unary" if net.startswith("uleg") else "binary",
                   "gate": gate_of(net)} for net, (x, y) in links.items()),
                 key=lambda item: item["link"])
half = [item for item in drivers if item["link"] < x_middle]
limit = cap_left_p + CF_W + 2.0
for item in half:
    item["x0"] = max(item["link"] - SPINE_X, limit)
    limit = item["x0"] + DRIVERS[item["kind"]]["width"] + DRIVER_GAP
inner_left = limit
half = [item for item in drivers if item["link"] >= x_middle]
limit = cap_right_m - CF_W - 2.0
for item in reversed(half):
    width = DRIVERS[item["kind"]]["width"]
    item["x0"] = min(item["link"] - SPINE_X, limit - width)
    limit = item["x0"] - DRIVER_GAP
assert inner_left <= limit + DRIVER_GAP, "drivers overlap at the centre"
for item in drivers:
    low, high = item["x0"] + 1.6, item["x0"] + DRIVERS[item["kind"]]["width"] - 0.6
    item["spine"] = min(max(item["link"], low), high)

# Stack the jogs so that none crosses a spine below it: the innermost jog is lowest
JOG_PITCH = 0.8
jogs = [item for item in drivers if abs(item["spine"] - item["link"]) > 1e-6]
jogs.sort(key=lambda item: abs(item["link"] - x_middle))
levels = {}
for side in (-1, 1):
    ranked = [item for item in jogs if (item["link"] - x_middle) * side > 0]
    for level, item in enumerate(ranked):
        levels[item["net"]] = level
        assert (item["spine"] - x_middle) * side > 0, "a jog crosses the centre"
JOG_LEVELS = max(levels.values(), default=-1) + 1
JOG_Y0 = VSSA_Y + 1.0
FINGER_BOTTOM = JOG_Y0 + JOG_LEVELS * JOG_PITCH + 1.8
FINGER_TOP = FINGER_BOTTOM + FINGER_HEIGHT
LOW_BAR = (FINGER_BOTTOM - 1.1, FINGER_BOTTOM - 0.3)
HIGH_BAR = (FINGER_TOP + 0.3, FINGER_TOP + 1.1)
TOP_Y = max(HIGH_BAR[1] + 1.2, FINGER_BOTTOM + 0.5 + CF_L + 0.8)

# Cross the fingers with metal2 rows, repeating leg, VREFH, leg, VREFL, and drop the
# reference rows that miss their own device
(n_span, p_span) = driver_spans("binary", FINGER_BOTTOM)
ROWS = [(FINGER_BOTTOM + 0.75 + k * 1.0, ("leg", "VREFH", "leg", "VREFL")[k % 4])
        for k in range(int(FINGER_HEIGHT - 0.5))]
ROWS = [(y, net) for y, net in ROWS
        if net == "leg"
        or net == "VREFH" and p_span[0] + 0.25 <= y <= p_span[1] - 0.25
        or net == "VREFL" and n_span[0] + 0.25 <= y <= n_span[1] - 0.25]
LEG_TOP_Y = max(y for y, net in ROWS if net == "leg")
quarter_n = driver_spans("unary", FINGER_BOTTOM)[0]
assert any(net == "VREFL" and quarter_n[0] + 0.25 <= y <= quarter_n[1] - 0.25
           for y, net in ROWS), "no VREFL row on the unary NMOS"

# Draw the drivers and their spines
driver_left, driver_right = None, None
for item in drivers:
    right = driver(item["x0"], item["kind"], item["gate"], item["spine"], ROWS)
    driver_left = item["x0"] if driver_left is None else min(driver_left, item["x0"])
    driver_right = right if driver_right is None else max(driver_right, right)
    x, y = links[item["net"]]
    if item["net"] in levels:
        jog_y = JOG_Y0 + levels[item["net"]] * JOG_PITCH
        box("m3", x - 0.3, y - 0.3, x + 0.3, jog_y + 0.2)
        box("m3", min(x, item["spine"]) - 0.3, jog_y - 0.2, max(x, item["spine"]) + 0.3,
            jog_y + 0.2)
        box("m3", item["spine"] - 0.3, jog_y - 0.2, item["spine"] + 0.3, LEG_TOP_Y + 0.3)
    else:
        box("m3", x - 0.3, y - 0.3, x + 0.3, LEG_TOP_Y + 0.3)
    label("m3", item["net"], x, 5.0)

# Draw the feedback capacitors over the outer columns, their drops in the gaps between
# columns, clear of the links
gap_x = [column["x0"] + WIDTH + 0.4 for column in columns]
feedback_cap(cap_left_p, "INP", "OUTM", gap_x[2], gap_x[0])
feedback_cap(cap_right_m - CF_W, "INM", "OUTP", gap_x[-4], gap_x[-2])
pins["INP"].append(gap_x[2])
pins["OUTM"].append(gap_x[0])
pins["INM"].append(gap_x[-4])
pins["OUTP"].append(gap_x[-2])

# Draw the substrate tap under the VSSA track
box("tap", left_edge, VSSA_Y - 0.3, right_edge, VSSA_Y + 0.3)
box("psdm", left_edge - 0.125, VSSA_Y - 0.425, right_edge + 0.125, VSSA_Y + 0.425)
box("li", left_edge, VSSA_Y - 0.17, right_edge, VSSA_Y + 0.17)
box("m1", left_edge, VSSA_Y - 0.2, right_edge, VSSA_Y + 0.2)
x = left_edge + 0.2
while x + 0.17 <= right_edge - 0.2:
    box("licon", x, VSSA_Y - 0.085, x + 0.17, VSSA_Y + 0.085)
    box("mcon", x, VSSA_Y - 0.085, x + 0.17, VSSA_Y + 0.085)
    x += 0.5
x = left_edge + 1.0
while x <= right_edge - 1.0:
    square("via1", x, VSSA_Y, 0.15)
    x += 2.0

# Tie the VSSA bar, ring and tap together at both edges
box("m1", left_edge, VSSA_BAR[0], right_edge, VSSA_BAR[1])
for x in (left_edge, right_edge - 1.0):
    box("m1", x, VSSA_BAR[0], x + 1.0, VSSA_Y + 0.2)

# Run the reference rows along the driver row
for y, net in ROWS:
    if net != "leg":
        box("m2", driver_left + 0.3, y - 0.25, driver_right + 0.3, y + 0.25)
for net in ("VREFH", "VREFL"):
    label("m2", net, driver_left + 0.5, next(y for y, row in ROWS if row == net))

# Draw the channel tracks and name the probed nets
for net, xs in pins.items():
    y = track_y(net)
    if net == "VSSA":
        box("m2", left_edge, y - 0.25, right_edge, y + 0.25)
        label("m2", net, left_edge + 0.5, y)
        continue
    box("m2", min(xs) - 0.6, y - 0.25, max(xs) + 0.6, y + 0.25)
    label("m2", net, min(xs), y)

box("boundary", left_edge - 0.5, VSSA_BAR[0] - 0.5, right_edge + 0.5, TOP_Y)

if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ladder_array.gds"
    layout.write(target)
    area = (right_edge - left_edge + 1.0) * (TOP_Y - VSSA_BAR[0] + 0.5)
    print(f"wrote {target}, {len(columns)} columns, {len(drivers)} drivers, "
          f"{JOG_LEVELS} jog levels, {area:.0f} um2")
