#!/usr/bin/env python3
"""Ladder array layout"""

import sys

import klayout.db as db

# Feedback capacitor, kept equal to XCFP and XCFM in the schematic
CF_W = 17.31
CF_L = 17.31

# Unit resistors (res_high_po), marker lengths as in the schematic
WIDTH = 5.73
LENGTH_R = 175.25
LENGTH_LEG = 175.075
LENGTH_RING = 4.0
HEAD = 2.1
PITCH = 6.53

# Channel above the array, one metal2 track per net
TRACKS = (["INP", "INM", "OUTM", "OUTP"] + [f"tapp{i}" for i in range(9)]
          + [f"tapm{i}" for i in range(9)] + ["VSSA"])
TRACK_Y0 = 188.5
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


def track_y(net):
    return TRACK_Y0 + TRACKS.index(net) * TRACK_PITCH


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
def head(x0, y_end, outward, contacted=True):
    """Poly contact region beyond one end of a resistor marker."""
    def span(near, far):
        return y_end + outward * near, y_end + outward * far

    y1, y2 = span(0, HEAD)
    box("poly", x0, y1, x0 + WIDTH, y2)
    for column in range(8):
        x = x0 + 0.285 + column * 0.71
        y1, y2 = span(0.02, 2.02)
        box("licon", x, y1, x + 0.19, y2)
    if not contacted:
        return
    y1, y2 = span(-0.06, 2.10)
    box("li", x0, y1, x0 + WIDTH, y2)
    for row in range(6):
        for column in range(15):
            x = x0 + WIDTH / 2 + (column - 7) * 0.36
            y = y_end + outward * (0.12 + row * 0.36)
            square("mcon", x, y, 0.17)
    y1, y2 = span(-0.035, 2.07)
    box("m1", x0 + 0.05, y1, x0 + WIDTH - 0.05, y2)


def resistor(x0, y0, length, contacted=True):
    box("marker", x0, y0, x0 + WIDTH, y0 + length)
    box("poly", x0, y0, x0 + WIDTH, y0 + length)
    head(x0, y0, -1, contacted)
    head(x0, y0 + length, 1, contacted)


# Driver pair: nfet_01v8_lvt w=36 nf=1 and pfet_01v8 w=195 nf=4, fingers upright.
# Every gate finger runs from a contacted poly bar below the devices to another
# above them, and the gate input reaches both bars, so a finger is fed from both
# ends and its poly RC stays under 0.2 ns.
N_FINGERS, N_FINGER = 1, 36.0
P_FINGERS, P_FINGER = 4, 48.75
GATE_X = 0.7
PTAP_X = 3.55
N_X = 4.6
P_X = 6.53

# Center both devices on the taller one
FINGER_BOTTOM = 212.3
FINGER_TOP = FINGER_BOTTOM + max(N_FINGER, P_FINGER)
N_BOTTOM = FINGER_BOTTOM + (FINGER_TOP - FINGER_BOTTOM - N_FINGER) / 2
N_TOP = N_BOTTOM + N_FINGER
P_BOTTOM = FINGER_BOTTOM + (FINGER_TOP - FINGER_BOTTOM - P_FINGER) / 2
P_TOP = P_BOTTOM + P_FINGER
LOW_BAR = (FINGER_BOTTOM - 1.1, FINGER_BOTTOM - 0.3)
HIGH_BAR = (FINGER_TOP + 0.3, FINGER_TOP + 1.1)

# Horizontal metal2 rows across the fingers, repeating leg, VREFH, leg, VREFL
ROW_PITCH = 1.0
ROWS = [(FINGER_BOTTOM + 0.75 + k * ROW_PITCH, ("leg", "VREFH", "leg", "VREFL")[k % 4])
        for k in range(int(FINGER_TOP - FINGER_BOTTOM - 0.5))]

# Drop the reference rows that miss their own device
ROWS = [(y, net) for y, net in ROWS
        if net == "leg"
        or net == "VREFH" and P_BOTTOM + 0.25 <= y <= P_TOP - 0.25
        or net == "VREFL" and N_BOTTOM + 0.25 <= y <= N_TOP - 0.25]
LEG_TOP_Y = max(y for y, net in ROWS if net == "leg")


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


def fingers(left, bottom, top, count, length, implant):
    """Gate fingers of one transistor between contacted stripes, even stripes first."""
    pitch = 0.29 + length
    even, odd = [], []
    for stripe in range(count + 1):
        x = left + stripe * pitch
        center = source_drain(x, bottom, top)
        (even if stripe % 2 == 0 else odd).append(center)
        if stripe < count:
            box("poly", x + 0.29, LOW_BAR[0], x + pitch, HIGH_BAR[1])
    right = left + count * pitch + 0.29
    box("diff", left, bottom, right, top)
    box(implant, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
    return even, odd, right


def driver(x0, gate_net, leg_x):
    vssa_y = track_y("VSSA")

    # Tie the NMOS body to the VSSA tap below
    center = tap_column(x0 + PTAP_X, N_BOTTOM, N_TOP, "psdm")
    box("m1", center - 0.2, vssa_y - 0.2, center + 0.2, N_TOP - 0.08)

    # Draw the NMOS, source on the left
    n_left = x0 + N_X
    n_sources, n_drains, n_right = fingers(n_left, N_BOTTOM, N_TOP, N_FINGERS, 0.15, "nsdm")
    box("lvtn", n_left - 0.18, N_BOTTOM - 0.18, n_right + 0.18, N_TOP + 0.18)

    # Draw the PMOS, sources on both outer stripes
    p_left = x0 + P_X
    p_sources, p_drains, p_right = fingers(p_left, P_BOTTOM, P_TOP, P_FINGERS, 0.18, "psdm")

    # Draw the well and its VREFH tap
    ntap = tap_column(p_right + 0.4, P_BOTTOM, P_TOP, "nsdm")
    box("m1", ntap - 0.2, P_BOTTOM + 0.08, ntap + 0.2, P_TOP - 0.08)
    well_right = p_right + 1.2
    box("nwell", p_left - 0.4, P_BOTTOM - 0.5, well_right, P_TOP + 0.5)

    # Feed the gates from both bars
    gate_x = x0 + GATE_X
    low_y = gate_bar(gate_x - 0.35, p_right - 0.29, *LOW_BAR, gate_x)
    high_y = gate_bar(gate_x - 0.35, p_right - 0.29, *HIGH_BAR, gate_x)
    if gate_net == "VREFH":
        box("m3", gate_x - 0.2, low_y - 0.2, gate_x + 0.2, high_y + 0.2)
        for y, net in ROWS:
            if net == "VREFH":
                via2(gate_x, y)
    else:
        box("m3", gate_x - 0.2, low_y - 0.2, gate_x + 0.2, TOP_Y)
        label("m3", gate_net, gate_x, TOP_Y - 0.2)

    # Join drains to the leg spine and sources to the reference rows
    for y, net in ROWS:
        if net == "leg":
            box("m2", leg_x - 0.45, y - 0.25, p_drains[-1] + 0.3, y + 0.25)
            via2(leg_x, y)
            centers = n_drains + p_drains
        elif net == "VREFH":
            centers = p_sources + [ntap]
        else:
            centers = n_sources
        for center in centers:
            bottom, top = (N_BOTTOM, N_TOP) if center < p_left else (P_BOTTOM, P_TOP)
            if bottom + 0.25 <= y <= top - 0.25:
                square("via1", center, y, 0.15)
    return well_right


# Feedback capacitor: top plate on metal4, bottom plate on metal3
def feedback_cap(x0, top_net, bottom_net, top_x, bottom_x):
    cap_left, cap_bottom = x0 + 1.5, 212.8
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

    # Bring the top plate out on metal4 and down to its track
    y = track_y(top_net)
    box("m4", cap_right - 1.0, cap_bottom + 0.5, top_x + 0.5, cap_bottom + 1.5)
    box("m4", top_x - 0.5, y - 0.5, top_x + 0.5, cap_bottom + 1.5)
    square("via3", top_x, y, 0.2)
    square("m3", top_x, y, 0.6)
    via2(top_x, y)


# Floorplan: cells alternate P and M, MSBs in the middle
def leg_cell(side, bit, gate):
    ladder = "p" if side == "P" else "m"
    leg, mid = f"leg{ladder}{bit}", f"mid{ladder}{bit}"
    if bit == "T":
        tap, lower = f"tap{ladder}0", None
    elif bit == 9:
        tap, lower = ("INP" if side == "P" else "INM"), f"tap{ladder}8"
    else:
        tap, lower = f"tap{ladder}{bit}", (f"tap{ladder}{bit - 1}" if bit else None)
    stripes = [(LENGTH_LEG, leg, mid), (LENGTH_LEG, tap, mid)]
    stripes.append((LENGTH_R, tap, lower) if lower else (LENGTH_R, "VSSA", "VSSA"))
    return {"stripes": stripes, "gate": gate, "leg": leg}


def feedback_cell(summing, output, middle):
    stripes = [(LENGTH_R, output, summing), (LENGTH_R, output, middle),
               (LENGTH_R, summing, middle), (LENGTH_R, summing, "VSSA")]
    return {"stripes": stripes, "cap": (summing, output)}


def dummy_cell():
    return {"stripes": [(LENGTH_R, "VSSA", "VSSA")] * 2}


bits = ["T", 1, 3, 5, 7, 9, 8, 6, 4, 2, 0]
cells = [dummy_cell(), feedback_cell("INP", "OUTM", "rfp")]
for bit in bits:
    for side in "PM":
        gate = "VREFH" if bit == "T" else (f"DN{bit}" if side == "P" else f"D{bit}")
        cells.append(leg_cell(side, bit, gate))
cells += [feedback_cell("INM", "OUTP", "rfm"), dummy_cell()]

TOP_Y = max(HIGH_BAR[1] + 1.2, 212.8 + CF_L + 0.8)
X0 = 3.0
stripes = []
x = X0
for cell in cells:
    cell["x0"] = x
    for length, upper, lower in cell["stripes"]:
        stripes.append({"x0": x, "center": x + WIDTH / 2, "length": length,
                        "top": upper, "bottom": lower})
        x += PITCH
x_end = x - PITCH + WIDTH
left_edge, right_edge = X0 - 2.5, x_end + 2.5

# Draw the unit resistors
for stripe in stripes:
    resistor(stripe["x0"], 0.0, stripe["length"])

# Draw the dummy rows that close the ring
ring_bottom = -HEAD - 1.0 - HEAD - LENGTH_RING
ring_top = LENGTH_R + HEAD + 1.0 + HEAD
for stripe in stripes:
    resistor(stripe["x0"], ring_bottom, LENGTH_RING, contacted=False)
    resistor(stripe["x0"], ring_top, LENGTH_RING, contacted=False)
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

# Strap neighbouring ends on the same net
for end in ("top", "bottom"):
    for left, right in zip(stripes, stripes[1:]):
        if left[end] == right[end]:
            if end == "top":
                y1, y2 = LENGTH_R + 0.05, LENGTH_LEG + 2.02
            else:
                y1, y2 = -2.02, -0.05
            box("m1", left["x0"] + 0.05, y1, right["x0"] + WIDTH - 0.05, y2)

# Connect each strapped group once
VSSA_BAR = (-13.0, -12.0)
pins = {net: [] for net in TRACKS}
spines = {}
for end in ("top", "bottom"):
    previous = None
    for stripe in stripes:
        net = stripe[end]
        if net == previous:
            continue
        previous = net
        x = stripe["center"]
        y_head = stripe["length"] + 1.0 if end == "top" else -1.0
        if net.startswith("mid") or net.startswith("rf"):
            continue
        if net.startswith("leg"):
            stack_to_m3(x, y_head)
            box("m3", x - 0.3, y_head - 0.3, x + 0.3, LEG_TOP_Y + 0.3)
            spines[net] = x
        elif end == "top":
            y = track_y(net)
            box("m1", x - 0.35, y_head, x + 0.35, y + 0.35)
            if net != "VSSA":
                via1(x, y)
            pins[net].append(x)
        elif net == "VSSA":
            box("m1", x - 0.35, VSSA_BAR[0], x + 0.35, y_head)
        else:
            y = track_y(net)
            stack_to_m3(x, y_head)
            box("m3", x - 0.3, y_head - 0.3, x + 0.3, y + 0.3)
            via2(x, y)
            pins[net].append(x)

# Draw the drivers and feedback capacitors
driver_left, driver_right = None, None
for cell in cells:
    x0 = cell["x0"]
    if "gate" in cell:
        right = driver(x0, cell["gate"], spines[cell["leg"]])
        driver_left = driver_left if driver_left is not None else x0
        driver_right = right
    if "cap" in cell:
        summing, output = cell["cap"]
        top_x = x0 + 3 * PITCH + WIDTH / 2
        bottom_x = x0 + PITCH + WIDTH / 2
        feedback_cap(x0, summing, output, top_x, bottom_x)
        pins[summing].append(top_x)
        pins[output].append(bottom_x)

# Draw the substrate tap under the VSSA track
vssa_y = track_y("VSSA")
box("tap", left_edge, vssa_y - 0.3, right_edge, vssa_y + 0.3)
box("psdm", left_edge - 0.125, vssa_y - 0.425, right_edge + 0.125, vssa_y + 0.425)
box("li", left_edge, vssa_y - 0.17, right_edge, vssa_y + 0.17)
box("m1", left_edge, vssa_y - 0.2, right_edge, vssa_y + 0.2)
x = left_edge + 0.2
while x + 0.17 <= right_edge - 0.2:
    box("licon", x, vssa_y - 0.085, x + 0.17, vssa_y + 0.085)
    box("mcon", x, vssa_y - 0.085, x + 0.17, vssa_y + 0.085)
    x += 0.5
x = left_edge + 1.0
while x <= right_edge - 1.0:
    square("via1", x, vssa_y, 0.15)
    x += 2.0

# Tie the VSSA bar, ring and tap together at both edges
box("m1", left_edge, VSSA_BAR[0], right_edge, VSSA_BAR[1])
for x in (left_edge, right_edge - 1.0):
    box("m1", x, VSSA_BAR[0], x + 1.0, vssa_y + 0.2)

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
for net in ("legp9", "legm9"):
    label("m3", net, spines[net], LENGTH_LEG + 5.0)

box("boundary", left_edge - 0.5, VSSA_BAR[0] - 0.5, right_edge + 0.5, TOP_Y)

if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ladder_array.gds"
    layout.write(target)
    print(f"wrote {target}")
