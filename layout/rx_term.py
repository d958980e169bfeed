#!/usr/bin/env python3
"""rx_term layout: two mirrored 50 ohm legs around one switch tub (klayout.db)."""
import os
import sys

import klayout.db as db

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/rx_term.gds"

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "poly_res": (66, 13), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
}
LABELS = {"m1": (68, 5), "m3": (70, 5), "m4": (71, 5)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("rx_term")
index = {name: layout.layer(*gds) for name, gds in LAYERS.items()}
label_index = {name: layout.layer(*gds) for name, gds in LABELS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(db.DBox(snap(min(x0, x1)), snap(min(y0, y1)),
                                            snap(max(x0, x1)), snap(max(y0, y1))))


def label(layer, text, x, y):
    top.shapes(label_index[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def cuts(layer, size, x0, y0, x1, y1, space):
    """Centred array of square cuts filling a box."""
    nx = max(1, int((x1 - x0 + space) // (size + space)))
    ny = max(1, int((y1 - y0 + space) // (size + space)))
    sx = x0 + (x1 - x0 - nx * size - (nx - 1) * space) / 2
    sy = y0 + (y1 - y0 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x = sx + i * (size + space)
            y = sy + j * (size + space)
            rect(layer, x, y, x + size, y + size)


def spine_stack(x, y):
    """Two vias a level from a metal 1 head up to metal 4."""
    for dx in (-0.16, 0.16):
        rect("via1", x + dx - 0.075, y - 0.075, x + dx + 0.075, y + 0.075)
    for dx in (-0.2, 0.2):
        rect("via2", x + dx - 0.1, y - 0.1, x + dx + 0.1, y + 0.1)
        rect("via3", x + dx - 0.1, y - 0.1, x + dx + 0.1, y + 0.1)
    rect("m2", x - 0.4, y - 0.2, x + 0.4, y + 0.2)
    rect("m3", x - 0.4, y - 0.25, x + 0.4, y + 0.25)


# sizes of the schematic
UNIT_W, UNIT_L = 1.41, 5.365          # res_high_po unit
GATE_RES_W, GATE_RES_L = 0.35, 50.0   # gate resistor
HEAD = 2.08                           # poly head of a precision resistor, contact included
PITCH, SD, GATE_L = 0.44, 0.29, 0.15  # switch finger pitch, source/drain strip, channel length
FINGER_W = 2.0

# Branches of one leg: resistor columns and switch fingers in each of the four rows.
# Column 0 is the second LSB unit, whose far head is b0, so it sits at the inner end.
BRANCHES = [
    ("b0", [0, 1], 2),
    ("b1", [2], 4),
    ("b2", [3, 4], 8),
    ("b3", list(range(5, 9)), 16),
    ("b4", list(range(9, 17)), 32),
    ("bf", list(range(17, 41)), 96),
]
COLUMN_PITCH = UNIT_W + 0.48
U0 = 1.0   # inner edge of column 0, measured from the mirror axis

# Switch rows in two pairs, each pair mirrored about the drain rail it shares. A row is
# measured outward from its drain rail: diffusion, gate bar, then the vcm rail with its p-tap.
T_DIFF = 0.25            # the facing poly end caps of a pair set this
T_BAR = (T_DIFF + 2.18, T_DIFF + 2.45)
T_GATE = T_DIFF + 2.315   # gate contact on the bar
T_VCM = T_DIFF + 2.9
DRAIN_RAILS = [0.0, 2 * T_VCM]
VCM_RAILS = [-T_VCM, T_VCM, 3 * T_VCM]
ROWS = [(direction, y) for y in DRAIN_RAILS for direction in (-1, 1)]


def column_u(j):
    return U0 + j * COLUMN_PITCH


def place_segments():
    """x span of each branch's switch segment, centred under its resistors where room allows."""
    spans, end = [], -1e9
    for name, columns, fingers in BRANCHES:
        width = fingers * PITCH + SD
        if name == "b0":
            centre = column_u(0) + UNIT_W / 2
        else:
            centre = (column_u(columns[0]) + column_u(columns[-1]) + UNIT_W) / 2
        start = snap(max(centre - width / 2, end + 0.27))
        spans.append((start, start + width))
        end = start + width
    return spans


SEGMENTS = place_segments()
U_TUB = SEGMENTS[-1][1] + 1.0          # inner edge of the n-well ring, sides
Y_TUB_LOW = VCM_RAILS[0] - 0.9        # inner edge of the ring, bottom
Y_TUB_HIGH = VCM_RAILS[-1] + 0.9       # inner edge of the ring, top
RING = 1.43                            # n-well ring: 0.4 outside the deep n-well, 1.03 inside
Y_RES = Y_TUB_HIGH + RING + 1.0        # bottom of the resistor columns
Y_GATE_RES = Y_TUB_LOW - RING - 2.0    # top gate resistor (bit 4)


def gate_u(k):
    """Gate vertical of bit k: over the first drain strip of its segment."""
    return SEGMENTS[k][0] + PITCH + SD / 2


def drain_u(k):
    """Drain vertical of bit k: in the overlap of its segment and its resistors, away from the gate."""
    if k == 0:
        return gate_u(0) + 0.42
    start, end = SEGMENTS[k]
    columns = BRANCHES[k][1]
    low = max(start + 0.2, column_u(columns[0]) + 0.2, gate_u(k) + 0.5)
    high = min(end, column_u(columns[-1]) + UNIT_W) - 0.2
    assert high >= low, k
    return snap((low + high) / 2)


# ---------------------------------------------------------------- one leg
def draw_leg(sign):
    def r(layer, u0, y0, u1, y1):
        rect(layer, sign * u0, y0, sign * u1, y1)

    def cut(layer, size, u0, y0, u1, y1, space):
        cuts(layer, size, min(sign * u0, sign * u1), y0, max(sign * u0, sign * u1), y1, space)

    def v1(u, y):
        r("via1", u - 0.075, y - 0.075, u + 0.075, y + 0.075)

    # resistor columns
    top_y = Y_RES + UNIT_L + 2 * HEAD
    for j in range(41):
        u = column_u(j)
        r("poly", u, Y_RES, u + UNIT_W, top_y)
        r("poly_res", u, Y_RES + HEAD, u + UNIT_W, Y_RES + HEAD + UNIT_L)
        for y0 in (Y_RES, top_y - HEAD):
            flip = y0 != Y_RES
            c0, c1 = (y0 + 0.08, y0 + 2.08) if not flip else (top_y - 2.08, top_y - 0.08)
            for cx in (0.255, 0.965):
                r("licon", u + cx, c0, u + cx + 0.19, c1)
            l0, l1 = (y0, y0 + 2.16) if not flip else (top_y - 2.16, top_y)
            r("li", u, l0, u + UNIT_W, l1)
            cut("mcon", 0.17, u + 0.08, l0 + 0.095, u + 1.33, l1 - 0.095, 0.19)
            m0, m1 = (y0 + 0.03, y0 + 2.135) if not flip else (top_y - 2.135, top_y - 0.03)
            r("m1", u + 0.05, m0, u + 1.36, m1)
    u_first, u_last = column_u(0), column_u(40) + UNIT_W
    r("rpm", u_first - 0.2, Y_RES - 0.2, u_last + 0.2, top_y + 0.2)
    r("psdm", u_first - 0.11, Y_RES - 0.11, u_last + 0.11, top_y + 0.11)
    r("npc", u_first - 0.095, Y_RES - 0.095, u_last + 0.095, top_y + 0.095)

    # pad spine on metal 4 over the pad-side heads (column 0's far head is b0)
    head_y = top_y - HEAD / 2
    for j in range(1, 41):
        spine_stack(sign * (column_u(j) + UNIT_W / 2), head_y)
    r("m4", column_u(1), head_y - 1.0, u_last, head_y + 1.0)

    # branch straps over the switch-side heads
    for name, columns, fingers in BRANCHES:
        r("m1", column_u(columns[0]) + 0.05, Y_RES + 0.03, column_u(columns[-1]) + 1.36, Y_RES + 2.135)

    # switch rows
    for direction, y_rail in ROWS:
        def ry(layer, u0, t0, u1, t1):
            r(layer, u0, y_rail + direction * t0, u1, y_rail + direction * t1)

        for k, (name, columns, fingers) in enumerate(BRANCHES):
            start, end = SEGMENTS[k]
            ry("diff", start, T_DIFF, end, T_DIFF + FINGER_W)
            for i in range(fingers + 1):
                x = start + i * PITCH
                for c in range(5):
                    ry("licon", x + 0.06, T_DIFF + 0.235 + 0.34 * c, x + 0.23, T_DIFF + 0.405 + 0.34 * c)
                if i % 2 == 0:
                    ry("li", x + 0.06, T_DIFF + 0.155, x + 0.23, T_VCM)
                else:
                    ry("li", x + 0.06, -0.085, x + 0.23, T_DIFF + FINGER_W - 0.155)
                    ry("mcon", x + 0.06, -0.085, x + 0.23, 0.085)
                if i < fingers:
                    ry("poly", x + SD, T_DIFF - 0.13, x + SD + GATE_L, T_BAR[1])
            first_gate, last_gate = start + SD, start + SD + (fingers - 1) * PITCH + GATE_L
            ry("poly", first_gate, T_BAR[0], last_gate, T_BAR[1])
            ry("npc", first_gate - 0.1, T_BAR[0] - 0.05, last_gate + 0.1, T_BAR[1] + 0.05)
            ry("m1", start, -0.2, end, 0.2)

            # One gate contact a bar. The fixed branch's is at its outer end and strapped to the ring (vdd).
            xc = (start + (fingers - 1) * PITCH if name == "bf" else start + PITCH) + SD / 2
            ry("licon", xc - 0.085, T_GATE - 0.085, xc + 0.085, T_GATE + 0.085)
            ry("li", xc - 0.085, T_GATE - 0.17, xc + 0.085, T_GATE + 0.17)
            ry("mcon", xc - 0.085, T_GATE - 0.085, xc + 0.085, T_GATE + 0.085)
            ry("m1", xc - 0.17, T_GATE - 0.13, U_TUB + RING / 2 if name == "bf" else xc + 0.17, T_GATE + 0.13)
        first, last = SEGMENTS[0][0], SEGMENTS[-1][1]
        # implants run across the drain rail, so a pair of rows shares one
        ry("nsdm", first - 0.125, 0.0, last + 0.125, T_DIFF + FINGER_W + 0.125)
        ry("lvtn", first - 0.18, 0.0, last + 0.18, T_DIFF + FINGER_W + 0.18)

    # verticals: each switched bit's drain up to its resistors, its gate down to its gate resistor
    gate_contacts = [y + d * T_GATE for d, y in ROWS]
    for k, (name, columns, fingers) in enumerate(BRANCHES[:5]):
        u = drain_u(k)
        y_top = (top_y - HEAD / 2) if k == 0 else Y_RES + HEAD / 2
        r("m2", u - 0.13, DRAIN_RAILS[0] - 0.16, u + 0.13, y_top + 0.16)
        for y in DRAIN_RAILS + [y_top]:
            v1(u, y)
        u = gate_u(k)
        y_res = Y_GATE_RES - (4 - k) * 0.83 - GATE_RES_W / 2
        r("m2", u - 0.13, y_res - 0.16, u + 0.13, max(gate_contacts) + 0.16)
        for y in gate_contacts + [y_res]:
            v1(u, y)

    # fixed branch: several drain verticals, since its node carries the most current
    start, end = SEGMENTS[5]
    for j in range(18, 41, 4):
        u = column_u(j) + UNIT_W / 2
        if start + 0.3 < u < end - 0.3:
            r("m2", u - 0.13, DRAIN_RAILS[0] - 0.16, u + 0.13, Y_RES + HEAD / 2 + 0.16)
            for y in DRAIN_RAILS + [Y_RES + HEAD / 2]:
                v1(u, y)

    # gate resistors, stacked bit 4 on top, each with its gate head under its own segment
    for k in range(5):
        y0 = Y_GATE_RES - (4 - k) * 0.83 - GATE_RES_W
        u0 = gate_u(k) - 1.08
        length = GATE_RES_L + 2 * HEAD
        r("poly", u0, y0, u0 + length, y0 + GATE_RES_W)
        r("poly_res", u0 + HEAD, y0, u0 + HEAD + GATE_RES_L, y0 + GATE_RES_W)
        for h0 in (u0, u0 + length - HEAD):
            flip = h0 != u0
            c0, c1 = (h0 + 0.08, h0 + 2.08) if not flip else (h0, h0 + 2.0)
            r("licon", c0, y0 + 0.08, c1, y0 + 0.27)
            l0, l1 = (h0, h0 + 2.16) if not flip else (h0 - 0.08, h0 + HEAD)
            r("li", l0, y0, l1, y0 + GATE_RES_W)
            cut("mcon", 0.17, l0 + 0.095, y0 + 0.09, l1 - 0.095, y0 + 0.26, 0.19)
            r("m1", l0 + 0.03, y0 + 0.045, l1 - 0.03, y0 + 0.305)
        # code end: stub down to the bus of this bit
        u = u0 + length - 1.08
        v1(u, y0 + GATE_RES_W / 2)
        y_bus = Y_CODE - k * 0.7
        r("m2", u - 0.13, y_bus - 0.17, u + 0.13, y0 + GATE_RES_W / 2 + 0.16)
        r("m2", u - 0.185, y_bus - 0.185, u + 0.185, y_bus + 0.185)
        r("via2", u - 0.1, y_bus - 0.1, u + 0.1, y_bus + 0.1)
    y_low = Y_GATE_RES - 4 * 0.83 - GATE_RES_W
    u_far = gate_u(4) - 1.08 + GATE_RES_L + 2 * HEAD
    r("rpm", gate_u(0) - 1.08 - 0.2, y_low - 0.2, u_far + 0.2, Y_GATE_RES + 0.2)
    r("psdm", gate_u(0) - 1.08 - 0.11, y_low - 0.11, u_far + 0.11, Y_GATE_RES + 0.11)
    r("npc", gate_u(0) - 1.08 - 0.095, y_low - 0.095, u_far + 0.095, Y_GATE_RES + 0.095)


Y_CODE = Y_GATE_RES - 4 * 0.83 - GATE_RES_W - 1.2    # bus of bit 0, the others below it
for sign in (-1, 1):
    draw_leg(sign)

# ---------------------------------------------------------------- shared tub
def p_tap_strip(half, y):
    """Horizontal p-tap strip from -half to +half, strapped on li and metal 1."""
    rect("tap", -half, y - 0.2, half, y + 0.2)
    rect("psdm", -half - 0.125, y - 0.325, half + 0.125, y + 0.325)
    rect("li", -half, y - 0.2, half, y + 0.2)
    rect("m1", -half, y - 0.2, half, y + 0.2)
    cuts("licon", 0.17, -half + 0.12, y - 0.085, half - 0.12, y + 0.085, 0.17)
    cuts("mcon", 0.17, -half + 0.06, y - 0.085, half - 0.06, y + 0.085, 0.19)


u_rail = SEGMENTS[-1][1] + 0.3
for y in VCM_RAILS:
    p_tap_strip(u_rail, y)
rect("m1", -0.3, VCM_RAILS[0], 0.3, VCM_RAILS[-1])

inner = (-U_TUB, Y_TUB_LOW, U_TUB, Y_TUB_HIGH)
rect("dnwell", inner[0] - 1.03, inner[1] - 1.03, inner[2] + 1.03, inner[3] + 1.03)
outer = (inner[0] - RING, inner[1] - RING, inner[2] + RING, inner[3] + RING)
for x0, y0, x1, y1 in ((outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
                       (outer[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], outer[2], inner[3])):
    rect("nwell", x0, y0, x1, y1)

# ring tap, centred in the n-well band
a, b = RING / 2 - 0.2, RING / 2 + 0.2
for x0, y0, x1, y1, horizontal in (
        (inner[0] - b, inner[1] - b, inner[2] + b, inner[1] - a, True),
        (inner[0] - b, inner[3] + a, inner[2] + b, inner[3] + b, True),
        (inner[0] - b, inner[1] - b, inner[0] - a, inner[3] + b, False),
        (inner[2] + a, inner[1] - b, inner[2] + b, inner[3] + b, False)):
    rect("tap", x0, y0, x1, y1)
    rect("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    rect("li", x0, y0, x1, y1)
    rect("m1", x0, y0, x1, y1)
    if horizontal:
        cuts("licon", 0.17, x0 + 0.5, y0 + 0.1, x1 - 0.5, y1 - 0.1, 0.17)
        cuts("mcon", 0.17, x0 + 0.5, y0 + 0.06, x1 - 0.5, y1 - 0.06, 0.19)
    else:
        cuts("licon", 0.17, x0 + 0.1, y0 + 0.5, x1 - 0.1, y1 - 0.5, 0.17)
        cuts("mcon", 0.17, x0 + 0.06, y0 + 0.5, x1 - 0.06, y1 - 0.5, 0.19)

# ---------------------------------------------------------------- code buses and substrate tap
u_bus = gate_u(4) - 1.08 + GATE_RES_L + 2 * HEAD
for k in range(5):
    y = Y_CODE - k * 0.7
    rect("m3", -u_bus, y - 0.17, u_bus, y + 0.17)
    label("m3", f"code{k}", 0.0, y)
y_sub = Y_CODE - 4 * 0.7 - 1.2
x_sub = inner[2] + RING
p_tap_strip(x_sub, y_sub)

# ---------------------------------------------------------------- pins
head_y = Y_RES + UNIT_L + 1.5 * HEAD
label("m4", "inp", -(column_u(20) + UNIT_W / 2), head_y)
label("m4", "inn", column_u(20) + UNIT_W / 2, head_y)
label("m1", "vcm", 0.0, VCM_RAILS[1])
label("m1", "vdd", 0.0, inner[3] + RING / 2)
label("m1", "vss", 0.0, y_sub)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
