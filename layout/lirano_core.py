#!/usr/bin/env python3
"""Draws lirano_core on IHP SG13G2 and writes build/gds/lirano_core.gds (run with $PYTHON_EXE)."""

import os
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")
PCELLS = os.path.join(OUT, "pcells")

# Device sizes, as in cells/lirano_core.spice
SIZES = {
    "pair": dict(w=10.0, l=0.13, fingers=32),            # per device, 10 um fingers
    "switch": dict(w=5.0, l=0.13, fingers=6),
    "varactor": dict(w=2.0, l=1.0, fingers=14, rows=3),  # 42 fingers a side in three rows
    "small_n": dict(w=0.5, l=0.13),
    "small_p": dict(w=1.0, l=0.13),
    "bypass_p": dict(w=1.0, l=1.0),
    "driver": dict(w=0.5, l=0.13),
    "c1": 32.6, "c2": 8.9, "cc": 57.7, "cf": 39.5, "unit": 9.0,
    # rppd: width, stripe length, bends (total length as the schematic's)
    "rg": dict(w=1.0, l=18.05, b=3),     # 76 um
    "rv": dict(w=0.5, l=51.79, b=43),    # 2310 um
    "ru": dict(w=0.5, l=8.955, b=3),     # 38 um
}
BANK_ORDER = ["XU2A", "XU1A", "XU2B", "XU0", "XU2C", "XU1B", "XU2D"]
BANK_BIT = {"XU0": 0, "XU1A": 1, "XU1B": 1, "XU2A": 2, "XU2B": 2, "XU2C": 2, "XU2D": 2}

# Layers from the kit's layer table (sg13g2.lyp)
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
# via size, spacing, enclosure below, enclosure above
VIA_RULE = {1: (0.19, 0.29, 0.05, 0.05), 2: (0.19, 0.29, 0.05, 0.05), 3: (0.19, 0.29, 0.05, 0.05),
            4: (0.19, 0.29, 0.05, 0.05), 5: (0.42, 0.42, 0.1, 0.42), 6: (0.9, 1.06, 0.5, 0.5)}
TEXTTYPE = 25
# port bars along the top edge
VBIAS_Y, VTUNE_Y, VDD_Y, PORT_Y = 212.0, 216.0, 220.0, 224.0
M1, M2, M3, M4, M5, TM1, TM2 = 1, 2, 3, 4, 5, 6, 7

top = gdstk.Cell("lirano_core")
library = gdstk.Library("lirano_core", unit=1e-6, precision=1e-9)
library.add(top)


# Kit PCells, each made alone in KLayout and read back
def make_pcell(kind, name, **params):
    path = os.path.join(PCELLS, name + ".gds")
    if not os.path.exists(path):
        import klayout.db as kdb
        tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
        for extra in (tech, os.path.join(tech, "pycell4klayout-api", "source", "python")):
            if extra not in sys.path:
                sys.path.insert(0, extra)
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        layout = kdb.Layout()
        known = [p.name for p in kdb.Library.library_by_name("SG13_dev").layout()
                 .pcell_declaration(kind).get_parameters()]
        for key in params:
            if key not in known:
                raise SystemExit(f"{kind}: no PCell parameter {key}")
        cell = layout.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
        if cell is None:
            raise SystemExit(f"{kind}: PCell not made")
        flat = layout.create_cell(name)
        flat.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans()))
        flat.flatten(True)
        options = kdb.SaveLayoutOptions()
        options.write_context_info = False
        options.add_cell(flat.cell_index())
        os.makedirs(PCELLS, exist_ok=True)
        layout.write(path, options)
    source = gdstk.read_gds(path)
    cell = [c for c in source.cells if c.name == name][0]
    # TEXT 63/0 and device labels inside subcells carry no meaning here
    cell.filter([(63, 0)], remove=True)
    cell.remove(*cell.labels)
    if name not in [c.name for c in library.cells]:
        library.add(cell)
    return [c for c in library.cells if c.name == name][0]


def place(cell, x, y, rotation=0, x_reflection=False):
    top.add(gdstk.Reference(cell, (x, y), rotation=rotation, x_reflection=x_reflection))


def mos(kind, w, l, fingers):
    name = f"{kind}_w{w * fingers:g}_l{l:g}_ng{fingers}".replace(".", "p")
    return make_pcell(kind, name, w=f"{w * fingers:g}u", l=f"{l:g}u", ng=fingers)


def rect(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                            layer=layer[0], datatype=layer[1]))


def metal(level, x0, y0, x1, y1):
    rect(METAL[level], x0, y0, x1, y1)


def array(layer, x0, y0, x1, y1, size, space):
    nx = max(1, int((x1 - x0 + space) // (size + space)))
    ny = max(1, int((y1 - y0 + space) // (size + space)))
    sx = x0 + (x1 - x0 - nx * size - (nx - 1) * space) / 2
    sy = y0 + (y1 - y0 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            px, py = sx + i * (size + space), sy + j * (size + space)
            rect(layer, px, py, px + size, py + size)


def stack(x0, y0, x1, y1, low, high):
    """Metal from level low to high over one rectangle, with full via arrays between."""
    x0, x1 = min(x0, x1), max(x0, x1)
    y0, y1 = min(y0, y1), max(y0, y1)
    for level in range(low, high + 1):
        metal(level, x0, y0, x1, y1)
    for level in range(low, high):
        size, space, below, above = VIA_RULE[level]
        inset = max(below, above)
        array(VIA[level], x0 + inset, y0 + inset, x1 - inset, y1 - inset, size, space)


def contacts(x0, y0, x1, y1):
    array(CONT, x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07, 0.16, 0.2)


def label(level, text, x, y):
    top.add(gdstk.Label(text, (x, y), layer=METAL[level][0], texttype=TEXTTYPE))


def ptap(x, y, w=0.78, h=0.78):
    """Substrate tie drawn as p+ Activ with contacts and Metal1."""
    rect(ACTIV, x, y, x + w, y + h)
    rect(PSD, x - 0.1, y - 0.1, x + w + 0.1, y + h + 0.1)
    contacts(x, y, x + w, y + h)
    metal(M1, x, y, x + w, y + h)


def ring(x0, y0, x1, y1, width=0.8):
    for a, b, c, d in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                       (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
        rect(ACTIV, a, b, c, d)
        rect(PSD, a - 0.1, b - 0.1, c + 0.1, d + 0.1)
        metal(M1, a, b, c, d)
    # contacts along each side, kept off the corners
    contacts(x0, y0, x1, y0 + width)
    contacts(x0, y1 - width, x1, y1)
    contacts(x0, y0 + width + 0.2, x0 + width, y1 - width - 0.2)
    contacts(x1 - width, y0 + width + 0.2, x1, y1 - width - 0.2)


def mirror(fn, *args):
    """Draws a group on the left and its mirror image on the right of x = 0."""
    fn(-1, *args)
    fn(+1, *args)


# Multi-finger MOS: strip and gate positions of a PCell placed with its Activ at (x, y)
def strips(x, pitch, count):
    return [x + 0.15 + pitch * i for i in range(count + 1)]


def gates(x, pitch, l, count):
    return [x + 0.34 + l / 2 + pitch * i for i in range(count)]


def strap_strips(centres, y0, y1, width=0.21):
    for c in centres:
        metal(M1, c - width / 2, y0, c + width / 2, y1)


def via1_column(xc, y0, y1):
    array(VIA[1], xc - 0.095, y0 + 0.05, xc + 0.095, y1 - 0.05, 0.19, 0.29)


def gate_pad(xc, y_from, y_pad):
    """Poly from the gate end to a 0.3 um pad with one contact, centred at y_pad."""
    rect(GATPOLY, xc - 0.065, min(y_from, y_pad), xc + 0.065, max(y_from, y_pad))
    rect(GATPOLY, xc - 0.15, y_pad - 0.15, xc + 0.15, y_pad + 0.15)
    rect(CONT, xc - 0.08, y_pad - 0.08, xc + 0.08, y_pad + 0.08)


# Cross-coupled pair: 66 fingers in one row, dummies at both ends, ABBA in pairs of fingers
def draw_pair():
    size = SIZES["pair"]
    count = 2 * size["fingers"] + 2
    cell = mos("nmos", size["w"], size["l"], count)
    pitch = 0.51
    width = count * pitch + 0.3
    x = -width / 2
    place(cell, x, 0)
    w = size["w"]
    centres = strips(x, pitch, count)
    poly = gates(x, pitch, size["l"], count)
    strap_strips(centres, 0, w)

    role = {}
    for i in range(count + 1):
        role[i] = "tail"
    for k in range(size["fingers"]):
        role[2 * k + 2] = "a" if k % 4 in (0, 3) else "b"
    bands = {"a": (0.6, 2.6), "tail": (4.0, 6.0), "b": (7.4, 9.4)}
    for i, c in enumerate(centres):
        via1_column(c, *bands[role[i]])
    for net, (y0, y1) in bands.items():
        x0, x1 = (x - 2.2, -x + 2.2) if net == "tail" else (x, -x)
        metal(M2, x0, y0, x1, y1)

    # gates: A (gp) rail above, B (gn) rail above it
    y_a, y_b = w + 0.55, w + 1.35
    for j, g in enumerate(poly):
        if j in (0, count - 1):
            # dummy gate tied to its outer strip, so gate, source and drain are all on TAIL
            outer = centres[0] if j == 0 else centres[-1]
            gate_pad(g, 0, -0.75)
            metal(M1, outer - 0.105, -0.9, outer + 0.105, 0)
            metal(M1, min(outer, g) - 0.15, -0.9, max(outer, g) + 0.15, -0.45)
            continue
        device = "a" if ((j - 1) // 2) % 4 in (0, 3) else "b"
        gate_pad(g, w, y_a if device == "a" else y_b)
    metal(M1, x, y_a - 0.15, -x + 3.0, y_a + 0.15)
    metal(M1, x - 3.0, y_b - 0.15, -x, y_b + 0.15)

    # drains up to the tank buses, tail down to its port
    stack(-16.5, 0.6, -12.5, 2.6, M2, TM2)
    stack(12.5, 7.4, 16.5, 9.4, M2, TM2)
    for side in (-1, 1):
        xs = side * (-x + 2.2)
        metal(M2, xs - side * 1.2, -8.0, xs, 6.0)
    metal(M2, x - 2.2, -8.0, -x + 2.2, -6.5)
    label(M2, "TAIL", 0, -7.25)

    # gate rails out of the ring on Metal2
    stack(-x + 2.2, y_a - 0.15, -x + 3.0, y_a + 0.65, M1, M2)
    stack(x - 3.0, y_b - 0.15, x - 2.2, y_b + 0.65, M1, M2)

    # guard ring
    ring(x - 4.0, -4.2, -x + 4.0, w + 3.6)
    return x


def cap(size, x, y):
    """cap_cmim with its MIM from (x, y); returns its top plate (TopMetal1) box."""
    name = f"cmim_{size:g}".replace(".", "p")
    cell = make_pcell("cmim", name, w=f"{size:g}u", l=f"{size:g}u")
    place(cell, x, y)
    plate = [p for p in cell.polygons if (p.layer, p.datatype) == METAL[TM1]][0].bounding_box()
    return x + plate[0][0], y + plate[0][1], x + plate[1][0], y + plate[1][1]


def top_vias(plate, x0=None, y0=None, x1=None, y1=None):
    """TopVia2 from a cap's top plate to TopMetal2 over the part of the plate given."""
    bx0, by0, bx1, by1 = plate
    x0 = bx0 if x0 is None else max(x0, bx0)
    x1 = bx1 if x1 is None else min(x1, bx1)
    y0 = by0 if y0 is None else max(y0, by0)
    y1 = by1 if y1 is None else min(y1, by1)
    array(VIA[6], x0 + 0.6, y0 + 0.6, x1 - 0.6, y1 - 0.6, 0.9, 1.06)
    metal(TM2, x0, y0, x1, y1)


def rppd(size, x, y, flip=False):
    """Bent rppd with its stripes from y up; returns the two heads' Metal1 centres (left, right)."""
    name = f"rppd_w{size['w']:g}_l{size['l']:g}_b{size['b']}".replace(".", "p")
    cell = make_pcell("rppd", name, w=f"{size['w']:g}u", l=f"{size['l']:g}u", b=size["b"])
    place(cell, x, y)
    pitch = size["w"] + 0.18
    last = x + size["b"] * pitch + size["w"] / 2
    first = x + size["w"] / 2
    return (first, y - 0.28), (last, y - 0.3)


def via1(xc, yc):
    rect(VIA[1], xc - 0.095, yc - 0.095, xc + 0.095, yc + 0.095)
    metal(M1, xc - 0.15, yc - 0.15, xc + 0.15, yc + 0.15)
    metal(M2, xc - 0.15, yc - 0.15, xc + 0.15, yc + 0.15)


def via_up(xc, yc, low, high, half=0.2):
    stack(xc - half, yc - half, xc + half, yc + half, low, high)


# Bank: units stacked on the centre line, each drawn symmetric about it
TRUNK_X = {"bias0": -4.0, "bias1": -3.0, "bias2": -2.0, "B0": 2.0, "B1": 3.0, "B2": 4.0}
VSS_X = 5.2


def draw_unit(y0, bit, name):
    size = SIZES["switch"]
    for side in (-1, 1):
        box = cap(SIZES["unit"], 12.0 if side > 0 else -21.0, y0 + 1.5)
        top_vias(box)
        xs = side * 10.2
        stack(xs - 0.6, y0 + 0.9, xs + 0.6, y0 + 8.7, M1, M5)
        metal(M5, side * 11.6, y0 + 0.9, side * 10.8, y0 + 3.0)
        ptap(side * VSS_X - 0.39, y0 + 10.2)
        stack(side * VSS_X - 0.39, y0 + 10.2, side * VSS_X + 0.39, y0 + 10.98, M1, M4)

    # resistors: left one from x = -8.8, right one mirrored by its heads
    ru = SIZES["ru"]
    span = ru["b"] * (ru["w"] + 0.18) + ru["w"]
    left_head, left_bias = rppd(ru, -8.8, y0 + 1.3)
    right_bias, right_head = rppd(ru, 8.8 - span, y0 + 1.3)
    metal(M1, -10.2, left_head[1] - 0.15, left_head[0] + 0.23, left_head[1] + 0.15)
    metal(M1, right_head[0] - 0.23, right_head[1] - 0.15, 10.2, right_head[1] + 0.15)
    via1(*left_bias)
    via1(*right_bias)
    metal(M2, left_bias[0] - 0.15, y0 + 0.75, right_bias[0] + 0.15, y0 + 1.25)
    via_up(TRUNK_X[f"bias{bit}"], y0 + 1.0, M2, M3)

    # switch: fingers vertical, na strips to the left band, nb strips to the right band
    cell = mos("nmos", size["w"], size["l"], size["fingers"])
    width = size["fingers"] * 0.51 + 0.3
    x = -width / 2
    ys = y0 + 4.0
    place(cell, x, ys)
    centres = strips(x, 0.51, size["fingers"])
    strap_strips(centres, ys, ys + size["w"])
    for i, c in enumerate(centres):
        via1_column(c, *((ys + 0.3, ys + 1.5) if i % 2 == 0 else (ys + 3.5, ys + 4.7)))
    metal(M2, -10.8, ys + 0.3, -x, ys + 1.5)
    metal(M2, x, ys + 3.5, 10.8, ys + 4.7)
    # inner net names, so that extraction tells the identical units apart
    label(M2, f"{name.lower()}/na", -8.0, ys + 0.9)
    label(M2, f"{name.lower()}/nb", 8.0, ys + 4.1)
    poly = gates(x, 0.51, size["l"], size["fingers"])
    for g in poly:
        gate_pad(g, ys, ys - 0.5)
    trunk = TRUNK_X[f"B{bit}"]
    metal(M1, poly[0] - 0.15, ys - 0.65, trunk + 0.2, ys - 0.35)
    via_up(trunk, ys - 0.5, M1, M3)


def draw_bank(y_start, pitch):
    for row, name in enumerate(BANK_ORDER):
        draw_unit(y_start + row * pitch, BANK_BIT[name], name)
    return y_start + len(BANK_ORDER) * pitch


def gate_pad_at(xg, y_from, xp, yp):
    """Poly from a gate end over to a contact pad at (xp, yp)."""
    rect(GATPOLY, xg - 0.065, min(y_from, yp), xg + 0.065, max(y_from, yp))
    rect(GATPOLY, min(xg, xp) - 0.065, yp - 0.15, max(xg, xp) + 0.065, yp + 0.15)
    rect(GATPOLY, xp - 0.15, yp - 0.15, xp + 0.15, yp + 0.15)
    rect(CONT, xp - 0.08, yp - 0.08, xp + 0.08, yp + 0.08)
    metal(M1, xp - 0.15, yp - 0.15, xp + 0.15, yp + 0.15)


def ntap(x, y):
    """ntap1 of 1 um with Metal1 up to Metal5 for VDD."""
    place(make_pcell("ntap1", "ntap1_1u", w="1u", l="1u"), x, y)
    stack(x + 0.08, y + 0.08, x + 0.92, y + 0.92, M1, M5)


def inverter(x, y, wn, wp, vss_x, source_to_ntap):
    """NMOS below, PMOS above, gates joined; NMOS source to a tie at vss_x.

    Returns the input pad, the output via and the PMOS source end."""
    place(mos("nmos", wn, 0.13, 1), x, y)
    yp = y + 2.5
    place(mos("pmos", wp, 0.13, 1), x, yp)
    left, right, gate = x + 0.15, x + 0.66, x + 0.405
    yg = y + wn + 1.0
    rect(GATPOLY, gate - 0.065, y + wn, gate + 0.065, yp)
    gate_pad_at(gate, yg, x - 0.2, yg)
    via1(x - 0.2, yg)

    # output: NMOS right strip, over to the PMOS left strip
    metal(M1, right - 0.105, y, right + 0.105, y + 2.2)
    metal(M1, left - 0.105, y + 1.9, right + 0.105, y + 2.2)
    y_out = yp + wp + 0.75
    metal(M1, left - 0.105, y + 1.9, left + 0.105, y_out + 0.15)
    via1(left, y_out)

    # NMOS source to its substrate tie
    metal(M1, left - 0.105, y - 0.6, left + 0.105, y)
    metal(M1, min(vss_x, left) - 0.4, y - 0.75, max(vss_x, left) + 0.105, y - 0.45)
    ptap(vss_x - 0.39, y - 1.0)
    stack(vss_x - 0.39, y - 1.0, vss_x + 0.39, y - 0.22, M1, M4)

    # PMOS source and well
    metal(M1, right - 0.105, yp, right + 0.105, yp + wp + 0.75)
    metal(M1, right - 0.105, yp + wp + 0.45, x + 4.0, yp + wp + 0.75)
    ntap(x + 1.6, yp - 0.3)
    rect(NWELL, x - 0.6, yp - 0.6, x + 3.0, yp + max(wp, 1.0) + 0.31)
    if source_to_ntap:
        metal(M1, x + 1.68, yp + 0.6, x + 2.52, yp + wp + 0.75)
    return (x - 0.2, yg), (left, y_out), (x + 3.8, yp + wp + 0.6)


def draw_drivers(y_start):
    x = 8.5
    for bit in range(3):
        y = y_start + 6.0 * bit
        pad, out, source = inverter(x, y, SIZES["driver"]["w"], SIZES["driver"]["w"], VSS_X, False)
        trunk = TRUNK_X[f"B{bit}"]
        metal(M2, trunk - 0.2, pad[1] - 0.15, pad[0] + 0.15, pad[1] + 0.15)
        via_up(trunk, pad[1], M2, M3)
        trunk = TRUNK_X[f"bias{bit}"]
        metal(M2, trunk - 0.2, out[1] - 0.15, out[0] + 0.15, out[1] + 0.15)
        via_up(trunk, out[1], M2, M3)
        via_up(source[0], source[1], M1, M3)
    metal(M3, x + 3.6, y_start + 3.0, x + 4.0, VBIAS_Y + 1.5)
    metal(M5, x + 1.7, y_start + 2.0, x + 2.5, VDD_Y + 1.5)
    return y_start + 18.0


def draw_varactors(y_start):
    size = SIZES["varactor"]
    fingers, rows = size["fingers"], size["rows"]
    pitch = size["l"] + 0.38
    width = fingers * pitch + 0.3
    cell = mos("nmos", size["w"], size["l"], fingers)
    for side in (-1, 1):
        x = -1.38 - width if side < 0 else 1.38
        for row in range(rows):
            y = y_start + 4.5 * row
            place(cell, x, y)
            centres = strips(x, pitch, fingers)
            strap_strips(centres, y, y + size["w"])
            for c in centres:
                via1_column(c, y + 0.5, y + 1.5)
            metal(M2, min(x, side * 22.6), y + 0.5, max(x + width, side * 22.6), y + 1.5)
            via_up(side * 22.2, y + 1.0, M2, M3)
            first = x + 0.34
            last = x + 0.34 + pitch * (fingers - 1) + size["l"]
            rect(GATPOLY, first, y + size["w"] + 0.1, last, y + size["w"] + 0.55)
            array(CONT, first + 0.07, y + size["w"] + 0.25, last - 0.07, y + size["w"] + 0.48, 0.16, 0.2)
            metal(M1, min(first, side * 24.8), y + size["w"] + 0.22, max(last, side * 24.8),
                  y + size["w"] + 0.53)
            ptap(side * VSS_X - 0.39, y + size["w"] + 0.9)
            stack(side * VSS_X - 0.39, y + size["w"] + 0.9, side * VSS_X + 0.39,
                  y + size["w"] + 1.68, M1, M4)
        metal(M3, side * 22.4, y_start + 0.8, side * 22.0, VTUNE_Y + 1.5)
    return y_start + 4.5 * rows


# Wing: the tank-side caps of one half, top plates on that half's tank node
WING = {"c1": (0.0, SIZES["c1"]), "cf": (38.0, SIZES["cf"]), "cc": (84.0, SIZES["cc"])}


def draw_wing(side, y_var, y_rv):
    def box(x_inner, y, size):
        x0 = x_inner if side > 0 else -x_inner - size
        return cap(size, x0, y)

    boxes = {}
    for name, (y, size) in WING.items():
        boxes[name] = box(27.0, y, size)
    # tank straps on TopMetal2
    straps = {"c1": (8.0, 24.0, 50.0), "cf": (48.0, 68.0, 55.0), "cc": (100.0, 118.0, 70.0)}
    for name, (y0, y1, reach) in straps.items():
        metal(TM2, side * 21.0, y0, side * reach, y1)
        top_vias(boxes[name], y0=y0, y1=y1, x0=min(side * 27, side * reach), x1=max(side * 27, side * reach))

    # gate node: pair rail, divider bottom plate, C2 top plate, bias resistor
    y_rail = 11.6 if side < 0 else 10.8
    metal(M2, side * 19.98, y_rail - 0.4, side * 25.2, y_rail + 0.4)
    stack(side * 25.2, y_rail - 0.8, side * 26.4, y_rail + 0.8, M2, M5)
    edge = 27.0 + SIZES["c1"] + 0.6
    x_c2 = edge + 5.9
    box(x_c2, 0.0, SIZES["c2"])
    stack(side * (edge + 1.2), 2.0, side * (edge + 3.0), 4.0, M1, TM1)
    metal(M5, side * edge, 2.0, side * (edge + 1.2), 4.0)
    metal(TM1, side * (edge + 3.0), 2.0, side * (x_c2 + 0.4), 4.0)
    rg = SIZES["rg"]
    span = rg["b"] * (rg["w"] + 0.18) + rg["w"]
    x_rg = -74.5 if side < 0 else 74.5 - span
    first, last = rppd(rg, x_rg, 14.0)
    node, bias = (last, first) if side < 0 else (first, last)
    metal(M1, node[0] - 0.2, 2.8, node[0] + 0.2, node[1] + 0.15)
    metal(M1, min(node[0] - 0.2, side * (edge + 1.8)), 2.8, max(node[0] + 0.2, side * (edge + 1.8)), 3.2)
    metal(M1, min(bias[0], side * 79.6), bias[1] - 0.15, max(bias[0], side * 79.6), bias[1] + 0.15)
    via_up(side * 79.6, bias[1], M1, M3)
    metal(M3, side * 79.2, bias[1] - 0.2, side * 80.0, VBIAS_Y + 1.5)

    # grounded plates to the wing's VSS rail
    y = WING["cf"][0] + 2.0
    metal(M5, side * (27.0 + SIZES["cf"] + 0.6), y, side * 92.0, y + 2.0)
    stack(side * 90.0, y, side * 92.0, y + 2.0, M4, M5)
    metal(M5, side * (x_c2 + SIZES["c2"] + 0.6), 0.0, side * 92.0, 2.0)
    stack(side * 90.0, 0.0, side * 92.0, 2.0, M4, M5)
    metal(M4, side * 90.0, -14.0, side * 92.0, 42.0)
    stack(side * 90.0, -14.0, side * 92.0, -12.0, M3, M4)
    stack(side * 20.0, -14.0, side * 21.0, -12.0, M1, M3)
    metal(M1, side * 20.18, -14.0, side * 20.98, -4.2)

    # varactor gate node: coupling cap bottom plate, varactor gate rails, bias resistor, bypass
    y_top = y_rv + SIZES["rv"]["l"] + 1.0
    stack(side * 24.8, y_var - 2.0, side * 26.4, y_rv, M1, M5)
    metal(M3, side * 25.2, y_var - 2.0, side * 26.0, y_top + 7.3)
    rv = SIZES["rv"]
    span = rv["b"] * (rv["w"] + 0.18) + rv["w"]
    x_rv = -31.3 if side < 0 else 31.3 - span
    first, last = rppd(rv, x_rv, y_rv)
    node, bias = (first, last) if side < 0 else (last, first)
    metal(M1, min(node[0] - 0.15, side * 24.8), node[1] - 0.15, max(node[0] + 0.15, side * 24.8),
          node[1] + 0.15)
    metal(M1, min(bias[0], 0.0) - 0.15, bias[1] - 0.15, max(bias[0], 0.0) + 0.15, bias[1] + 0.15)
    return y_top


def draw_settle(y):
    # settle inverter: SETTLE in, settleb out
    pad, out, _ = inverter(-9.0, y, SIZES["small_n"]["w"], SIZES["small_p"]["w"], -VSS_X, True)
    metal(M2, -10.7, pad[1] - 0.15, pad[0] + 0.15, pad[1] + 0.15)
    via_up(-10.5, pad[1], M2, M3)
    metal(M3, -10.7, pad[1] - 0.2, -10.3, PORT_Y)
    metal(M5, -9.0 + 1.7, y + 2.0, -9.0 + 2.5, VDD_Y + 1.5)
    y_sb = y + 7.5
    metal(M2, out[0] - 0.15, out[1] - 0.15, out[0] + 0.15, y_sb + 0.2)
    metal(M2, -23.8, y_sb - 0.2, 23.8, y_sb + 0.2)
    y_vb = y_sb + 1.0
    metal(M2, -23.0, y_vb - 0.2, 23.0, y_vb + 0.2)
    via_up(0.0, y_vb, M2, M3)

    # bypass PMOS pair: VBIAS to the varactor gate node while settleb is low
    w, length = SIZES["bypass_p"]["w"], SIZES["bypass_p"]["l"]
    longer = length - 0.13
    width = 0.81 + longer
    for side in (-1, 1):
        x = -23.5 if side < 0 else 23.5 - width
        yp = y + 3.0
        place(mos("pmos", w, length, 1), x, yp)
        node_strip, bias_strip = (x + 0.15, x + 0.66 + longer) if side < 0 else (x + 0.66 + longer, x + 0.15)
        # The stub leaves the long gate flush with its outer edge, so no poly notch forms beside it.
        stub = x + 0.405 + longer / 2 + side * longer / 2
        pad_x = stub + side * 0.35
        pad_y = yp + w + 0.5
        gate_pad_at(stub, yp + w, pad_x, pad_y)
        via1(pad_x, pad_y)
        metal(M2, pad_x - 0.15, pad_y, pad_x + 0.15, y_sb + 0.2)
        metal(M1, min(node_strip, side * 25.6) - 0.105, yp + 0.6, max(node_strip, side * 25.6) + 0.105,
              yp + 0.9)
        via_up(side * 25.6, yp + 0.75, M1, M3)
        metal(M1, bias_strip - 0.105, yp, bias_strip + 0.105, y_vb + 0.15)
        via1(bias_strip, y_vb)
        xt = x - 2.0 if side > 0 else x + width + 0.89
        ntap(xt, yp + 0.5)
        metal(M5, xt + 0.1, yp + 0.6, xt + 0.9, VDD_Y + 1.5)
        rect(NWELL, min(x, xt) - 0.6, yp - 0.6, max(x + width, xt + 1.0) + 0.6, yp + w + 0.35)
    return y + 10.0


def main():
    draw_pair()
    y = draw_bank(18.0, 12.0)
    y = draw_drivers(y + 3.0)
    y_var = y + 3.0
    y_rv = draw_varactors(y_var) + 2.5
    for side in (-1, 1):
        y_top = draw_wing(side, y_var, y_rv)
    y_end = draw_settle(y_top + 3.0)
    if y_end > VBIAS_Y - 1.0:
        raise SystemExit(f"the core's devices reach y = {y_end:.1f} um, into the port bars")

    # trunks
    for name, x in TRUNK_X.items():
        metal(M3, x - 0.2, 18.5, x + 0.2, PORT_Y if name.startswith("B") else 122.0)
        if name.startswith("B"):
            label(M3, name, x, PORT_Y - 0.3)
    for side in (-1, 1):
        metal(M4, side * VSS_X - 0.4, 12.8, side * VSS_X + 0.4, y_top + 3.0)
        stack(side * VSS_X - 0.4, 12.8, side * VSS_X + 0.4, 13.6, M1, M4)
        metal(TM2, side * 12.0, 0.6, side * 21.0, 120.0)
    metal(M3, -0.2, y_rv - 0.5, 0.2, VBIAS_Y + 1.5)
    via_up(0.0, y_rv - 0.3, M1, M3)

    # top bars and labels
    x_span = 81.0
    metal(M4, -x_span, VBIAS_Y, x_span, VBIAS_Y + 1.5)
    for x in (-79.6, -0.0, 79.6, 12.3):
        via_up(x, VBIAS_Y + 0.75, M3, M4)
    metal(M4, -x_span, VTUNE_Y, x_span, VTUNE_Y + 1.5)
    for x in (-22.2, 22.2):
        via_up(x, VTUNE_Y + 0.75, M3, M4)
    metal(M5, -x_span, VDD_Y, x_span, VDD_Y + 1.5)
    metal(M3, -92.0, -14.0, 92.0, -12.0)
    label(M4, "VBIAS", -40.0, VBIAS_Y + 0.75)
    label(M4, "VTUNE", -40.0, VTUNE_Y + 0.75)
    label(M5, "VDD", -40.0, VDD_Y + 0.75)
    label(M3, "VSS", -40.0, -13.0)
    label(M3, "SETTLE", -10.5, PORT_Y - 0.3)
    label(TM2, "TANKP", -16.5, 60.0)
    label(TM2, "TANKN", 16.5, 60.0)

    os.makedirs(OUT, exist_ok=True)
    library.write_gds(os.path.join(OUT, "lirano_core.gds"))


if __name__ == "__main__":
    main()
