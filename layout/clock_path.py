#!/usr/bin/env python3
# ------------------------------------------------------------------
# clock_path.py  gdstk layout of the interpolator and clock buffer
# ------------------------------------------------------------------
import argparse
import math
import pathlib
import sys

import gdstk

# ==================================================================
# Layers and rules (SKY130 periphery, um)
# ==================================================================
LAYER = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via1":    (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "capm":    (89, 44),
    "rpm":     (86, 20),
    "npc":     (95, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "lvtn":    (125, 44),
}
LABEL_TYPE = 5
PIN_TYPE   = 16
METALS     = ["li", "met1", "met2", "met3", "met4"]

GRID         = 0.005
CUT          = {"licon": 0.17, "mcon": 0.17, "via1": 0.15, "via2": 0.20, "via3": 0.20}
CUT_SPACE    = {"licon": 0.17, "mcon": 0.19, "via1": 0.17, "via2": 0.20, "via3": 0.20}
MIN_WIDTH    = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}
IMPLANT_OVER = 0.125    # nsdm/psdm beyond diff and tap
LVT_OVER     = 0.18     # lvtn beyond the gate
WELL_OVER    = 0.20     # nwell beyond pdiff and ntap
ENDCAP       = 0.13     # gate poly beyond diff
TAP_HEIGHT   = 0.41     # tap strip, 0.12 beyond its licon

# via stacks: cut, lower pad (w, h), upper pad (w, h)
VIA = {
    "via1": ("met1", "met2", (0.32, 0.32), (0.32, 0.32)),
    "via2": ("met2", "met3", (0.37, 0.37), (0.50, 0.50)),
    "via3": ("met3", "met4", (0.50, 0.50), (0.50, 0.50)),
}
CUT_BELOW = {"met1": "via1", "met2": "via2", "met3": "via3"}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# ==================================================================
# Shapes
# ==================================================================
def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


def box(cell, layer, x, y, width, height):
    return rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def wire(cell, layer, points, width=None):
    """Rectilinear wire through points, square ends."""
    half = (width or MIN_WIDTH[layer]) / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def cuts(cell, layer, x0, y0, x1, y1):
    """As many cuts as fit in the box, centred."""
    size, space = CUT[layer], CUT_SPACE[layer]
    pitch = size + space
    nx = max(1, int((x1 - x0 + space + 1e-6) // pitch))
    ny = max(1, int((y1 - y0 + space + 1e-6) // pitch))
    sx = (x0 + x1) / 2 - (nx * pitch - space) / 2
    sy = (y0 + y1) / 2 - (ny * pitch - space) / 2
    for i in range(nx):
        for j in range(ny):
            rect(cell, layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)
    return nx * ny


def via(cell, name, x, y):
    lower, upper, (lw, lh), (uw, uh) = VIA[name]
    box(cell, lower, x, y, lw, lh)
    box(cell, upper, x, y, uw, uh)
    box(cell, name, x, y, CUT[name], CUT[name])


def stack(cell, x, y, bottom, top):
    """Vias from metal bottom up to metal top at one point."""
    order = METALS[1:]
    for metal in order[order.index(bottom):order.index(top)]:
        via(cell, CUT_BELOW[metal], x, y)


def pin(cell, metal, name, x0, y0, x1, y1):
    """Port: metal, pin shape and label text."""
    number = LAYER[metal][0]
    rect(cell, metal, x0, y0, x1, y1)
    x0, y0, x1, y1 = map(snap, (x0, y0, x1, y1))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=PIN_TYPE))
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number, texttype=LABEL_TYPE))


# ==================================================================
# Devices
# ==================================================================
class Row:
    """Terminals of a drawn MOS row."""

    def __init__(self):
        self.sd = []      # (x, y0, y1) of each source/drain met1 strip
        self.gate = []    # (x, y) of each gate's met1 pad
        self.diff = None  # (x0, y0, x1, y1)


def contact_column(cell, x, y0, y1):
    """licon, li, mcon and met1 stacked over a vertical strip of diff or tap."""
    licon_y0, licon_y1 = y0 + 0.06, y1 - 0.06
    n = max(1, int((licon_y1 - licon_y0 + 0.17 + 1e-6) // 0.34))
    start = (y0 + y1) / 2 - (n * 0.34 - 0.17) / 2
    for i in range(n):
        box(cell, "licon", x, start + i * 0.34 + 0.085, 0.17, 0.17)
    li_y0, li_y1 = start - 0.08, start + n * 0.34 - 0.17 + 0.08
    rect(cell, "li", x - 0.085, li_y0, x + 0.085, li_y1)
    cuts(cell, "mcon", x - 0.085, li_y0 + 0.03, x + 0.085, li_y1 - 0.03)
    strip = rect(cell, "met1", x - 0.13, li_y0 - 0.03, x + 0.13, li_y1 + 0.03)
    return (x, strip[1], strip[3])


def poly_contact(cell, x, y):
    """Poly head with licon, li, mcon and a met1 pad centred at (x, y)."""
    box(cell, "poly", x, y, 0.33, 0.33)
    box(cell, "licon", x, y, 0.17, 0.17)
    box(cell, "npc", x, y, 0.37, 0.37)
    box(cell, "li", x, y, 0.17, 0.36)
    box(cell, "mcon", x, y, 0.17, 0.17)
    box(cell, "met1", x, y, 0.32, 0.29)


def mos(cell, x, y, kind, w, l, nodes, gates, heads="t", lvt=False, sd=0.6, well=True):
    """One diffusion row of len(gates) fingers, gates vertical, lower-left corner of diff at (x, y).

    nodes names the source/drain strips left to right, gates the gates; heads gives each gate's
    contact side, 't' or 'b' (one letter applies to all). Names only document the call.
    """
    assert len(nodes) == len(gates) + 1
    heads = heads * len(gates) if len(heads) == 1 else heads
    row = Row()
    count = len(gates)
    x1 = x + (count + 1) * sd + count * l
    row.diff = rect(cell, "diff", x, y, x1, y + w)

    for i in range(count + 1):
        row.sd.append(contact_column(cell, x + sd / 2 + i * (sd + l), y, y + w))

    top, bottom = y + w + 0.33, y - 0.33
    for i in range(count):
        gx = x + (i + 1) * sd + i * l + l / 2
        rect(cell, "poly", gx - l / 2, y - ENDCAP, gx + l / 2, y + w + ENDCAP)
        head = top if heads[i] == "t" else bottom
        rect(cell, "poly", gx - l / 2, min(head, y), gx + l / 2, max(head, y + w))
        if l > 0.33:
            rect(cell, "poly", gx - l / 2, head - 0.165, gx + l / 2, head + 0.165)
        poly_contact(cell, gx, head)
        row.gate.append((gx, head))

    implant = "nsdm" if kind == "n" else "psdm"
    rect(cell, implant, x - IMPLANT_OVER, y - IMPLANT_OVER, x1 + IMPLANT_OVER, y + w + IMPLANT_OVER)
    if lvt:
        rect(cell, "lvtn", x + sd - LVT_OVER, y - LVT_OVER, x1 - sd + LVT_OVER, y + w + LVT_OVER)
    if kind == "p" and well:
        rect(cell, "nwell", x - WELL_OVER, min(y - WELL_OVER, bottom - 0.185), x1 + WELL_OVER,
             max(y + w + WELL_OVER, top + 0.185))
    return row


def tap(cell, kind, x0, y0, x1, y1, well=True):
    """Substrate (p) or well (n) tap with contacts along its long side, li and met1 over it."""
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "psdm" if kind == "p" else "nsdm", x0 - IMPLANT_OVER, y0 - IMPLANT_OVER,
         x1 + IMPLANT_OVER, y1 + IMPLANT_OVER)
    if kind == "n" and well:
        grow = max(WELL_OVER, (0.84 - min(x1 - x0, y1 - y0)) / 2 + 0.02)
        rect(cell, "nwell", x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    cuts(cell, "licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    rect(cell, "li", x0, y0, x1, y1)
    cuts(cell, "mcon", x0 + 0.1, y0 + 0.06, x1 - 0.1, y1 - 0.06)
    rect(cell, "met1", x0, y0, x1, y1)


def guard_ring(cell, kind, x0, y0, x1, y1, width=TAP_HEIGHT):
    """Tap ring whose outer edge is the box."""
    tap(cell, kind, x0, y0, x1, y0 + width)
    tap(cell, kind, x0, y1 - width, x1, y1)
    tap(cell, kind, x0, y0 + width, x0 + width, y1 - width)
    tap(cell, kind, x1 - width, y0 + width, x1, y1 - width)


def res_high_po(cell, x, y, w, l, horizontal=False):
    """res_high_po of width w whose body runs l from (x, y), upwards or to the right, centred on
    the other axis. Returns the met1 boxes of the two heads, lower or left one first."""
    head = 2.08

    def part(layer, a0, b0, a1, b1):
        if horizontal:
            return rect(cell, layer, x + a0, y + b0, x + a1, y + b1)
        return rect(cell, layer, x + b0, y + a0, x + b1, y + a1)

    half = w / 2
    part("poly", -head, -half, l + head, half)
    part("polyres", 0, -half, l, half)
    for layer, over in (("rpm", 0.2), ("psdm", 0.11), ("npc", 0.095)):
        part(layer, -head - over, -half - over, l + head + over, half + over)
    slots = max(1, int((w - 0.51 + 0.52 + 1e-6) // 0.71))
    start = -(slots * 0.71 - 0.52) / 2
    terminals = []
    for lower, upper in ((-head + 0.08, 0), (l, l + head - 0.08)):
        for i in range(slots):
            part("licon", lower, start + i * 0.71, upper, start + i * 0.71 + 0.19)
        part("li", lower - 0.08, -half, upper + 0.08, half)
        if horizontal:
            cuts(cell, "mcon", x + lower - 0.02, y - half + 0.06, x + upper + 0.02, y + half - 0.06)
        else:
            cuts(cell, "mcon", x - half + 0.06, y + lower - 0.02, x + half - 0.06, y + upper + 0.02)
        terminals.append(part("met1", lower - 0.06, -half + 0.02, upper + 0.06, half - 0.02))
    return terminals


def mim(cell, x, y, w, l, plate_over=0.2):
    """cap_mim_m3_1, capm w x l with its lower-left at (x, y).

    Returns the boxes of the met3 (bottom) plate, the met4 (top) plate and capm."""
    capm = rect(cell, "capm", x, y, x + w, y + l)
    bottom = rect(cell, "met3", x - plate_over, y - plate_over, x + w + plate_over, y + l + plate_over)
    cuts(cell, "via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3)
    top = rect(cell, "met4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    return bottom, top, capm


# ==================================================================
# Interpolator unit cell
# ==================================================================
# The cell faces its channel at y = UNIT_HEIGHT, vdd at y = 0; the upper row of the array
# is the same cell mirrored. Columns are X0 + n * 0.45 on the pair row's 0.9 um gate pitch.
UNIT_WIDTH  = 5.0
UNIT_HEIGHT = 12.6
X0          = 0.55
STUB        = 0.2       # met2 stubs into the channel

UNIT_Y = {
    "ntap":   0.20,
    "pfet":   0.91,
    "nfet":   2.57,
    "ptap":   3.37,
    "source": 4.08,
    "nbias":  6.41,
    "switch": 7.44,
    "pair":   10.10,
}


def column(n):
    return X0 + n * 0.45


# The pair row shares diffusion as outp-srci-outn-srcq-outp, so one output owns both end
# strips. Variant "b" swaps the polarity (outn at the ends) and fills half the array, which
# leaves outp and outn with the same junction and wire load.
PAIR_ROW = {
    "a": (["outp", "srci", "outn", "srcq", "outp"], ["in", "ip", "qp", "qn"]),
    "b": (["outn", "srci", "outp", "srcq", "outn"], ["ip", "in", "qn", "qp"]),
}


def draw_unit(variant="a"):
    """pi_cell: select inverter, unit source, I/Q steering switches and pairs."""
    cell = gdstk.Cell(f"pi_cell_{variant}")
    nodes, gates = PAIR_ROW[variant]
    y = UNIT_Y

    # supply taps and well
    tap(cell, "n", 0, y["ntap"], UNIT_WIDTH, y["ntap"] + TAP_HEIGHT, well=False)
    rect(cell, "nwell", -0.2, 0, UNIT_WIDTH + 0.2, 2.2)
    tap(cell, "p", 0, y["ptap"], UNIT_WIDTH, y["ptap"] + TAP_HEIGHT)

    # select inverter
    pfet = mos(cell, column(3) - 0.375, y["pfet"], "p", 1.0, 0.15, ["vdd", "selb"], ["sel"], "t",
               sd=0.75, well=False)
    nfet = mos(cell, column(3) - 0.375, y["nfet"], "n", 0.5, 0.15, ["vss", "selb"], ["sel"], "b", sd=0.75)
    wire(cell, "met1", [(column(3), pfet.sd[0][1]), (column(3), y["ntap"] + 0.2)], 0.26)
    wire(cell, "met1", [(column(3), nfet.sd[0][2]), (column(3), y["ptap"] + 0.2)], 0.26)
    wire(cell, "met1", [(column(5), pfet.sd[1][2]), (column(5), nfet.sd[1][1])], 0.26)

    # unit source, two fingers of w = 2
    source = mos(cell, column(4) - 2.125, y["source"], "n", 2.0, 1.0, ["vss", "src", "vss"],
                 ["nbias", "nbias"], "t", sd=0.75)
    for x, y0, _ in (source.sd[0], source.sd[2]):
        wire(cell, "met1", [(x, y0 + 0.1), (x, y["ptap"] + 0.2)], 0.26)
    for gx, gy in source.gate:
        stack(cell, gx, gy, "met1", "met3")
    rect(cell, "met3", 0, y["nbias"] - 0.25, UNIT_WIDTH, y["nbias"] + 0.25)

    # steering switches and pairs
    switch = mos(cell, column(2) - 0.375, y["switch"], "n", 2.0, 0.15, ["srci", "src", "srcq"],
                 ["sel", "selb"], "b", sd=0.75)
    pair = mos(cell, column(0) - 0.375, y["pair"], "n", 1.68, 0.15, nodes, gates, "t", sd=0.75)

    # implant across the cell for the two wide rows, so that neighbours' implants merge
    for row in (source, pair):
        rect(cell, "nsdm", 0, row.diff[1] - IMPLANT_OVER, UNIT_WIDTH, row.diff[3] + IMPLANT_OVER)
    for upper, lower in ((pair.sd[1], switch.sd[0]), (pair.sd[3], switch.sd[2]), (switch.sd[1], source.sd[1])):
        wire(cell, "met1", [(upper[0], upper[1] + 0.1), (lower[0], lower[2] - 0.1)], 0.26)

    # select and its complement in met2
    sel_x, sel_y = switch.gate[0]
    selb_x, selb_y = switch.gate[1]
    inv_x, inv_y = nfet.gate[0]
    via(cell, "via1", sel_x, sel_y)
    via(cell, "via1", selb_x, selb_y)
    via(cell, "via1", inv_x, inv_y)
    wire(cell, "met2", [(sel_x, sel_y), (sel_x, 0)], STUB)
    wire(cell, "met2", [(sel_x, inv_y), (inv_x, inv_y)], STUB)
    drain_y = (nfet.sd[1][1] + nfet.sd[1][2]) / 2
    via(cell, "via1", selb_x, drain_y)
    wire(cell, "met2", [(selb_x, drain_y), (selb_x, selb_y)], STUB)

    # stubs to the channel
    stubs = {}
    middle = y["pair"] + 0.84
    for index in (0, 2, 4):
        x, net = pair.sd[index][0], nodes[index]
        via(cell, "via1", x, middle)
        wire(cell, "met2", [(x, middle), (x, UNIT_HEIGHT)], STUB)
        stubs.setdefault(net, []).append(x)
    for (gx, gy), net in zip(pair.gate, gates):
        via(cell, "via1", gx, gy)
        wire(cell, "met2", [(gx, gy), (gx, UNIT_HEIGHT)], STUB)
        stubs[net] = [gx]

    return cell, stubs, sel_x


# ==================================================================
# Quadrature buffer
# ==================================================================
# Drawn with its outputs towards the channel at y = 0; the Q buffer is the same cell mirrored.
# Slew capacitors in one row (halfp, vss, vss, halfn plates), load resistors lying above them,
# then the pair, its tail and the crossbar.
BUFFER_WIDTH  = 45.0
CENTRE        = BUFFER_WIDTH / 2

CAP_X = [0.4, 12.0, 23.0, 34.6]   # capm left edges: Chp, Cp, Cn, Chn
BUFFER_Y = {
    "capm":   0.4,
    "ptap":   10.9,
    "res":    13.2,
    "row":    15.0,
    "prow":   17.6,
    "tail":   20.4,
    "ptap2":  24.7,
    "ntap":   25.6,
}
BUFFER_TRACK = {   # met3 tracks and met2 joins
    "signb":  15.2,
    "inp":    16.2,
    "gatep":  17.3,
    "gaten":  19.33,
    "nbias":  20.07,
    "inn":    20.5,
    "sign":   23.0,
    "half":   24.0,
}
BUFFER_DROP = {"outp": CENTRE - 1.2, "outn": CENTRE + 1.2}   # met4 into the channel


def mirror_x(x):
    return BUFFER_WIDTH - x


def draw_buffer():
    """pi_buffer: sign crossbar, limiting pair with resistor load, switched slew capacitors."""
    cell = gdstk.Cell("pi_buffer")
    y, track = BUFFER_Y, BUFFER_TRACK

    # slew capacitors, top plates outp | outn, bottom plates halfp | vss | halfn
    plates = [mim(cell, x, y["capm"], 10, 10)[0] for x in CAP_X]
    rect(cell, "met3", plates[1][0], plates[1][1], plates[2][2], y["ptap"] + 0.7)
    rect(cell, "met4", CAP_X[0] + 0.2, y["capm"] + 0.2, CAP_X[1] + 9.8, y["capm"] + 9.8)
    rect(cell, "met4", CAP_X[2] + 0.2, y["capm"] + 0.2, CAP_X[3] + 9.8, y["capm"] + 9.8)
    for x in BUFFER_DROP.values():
        rect(cell, "met4", x - 0.4, 0, x + 0.4, y["capm"] + 0.3)

    # substrate tap under the vss plate's tab, tied to it
    tap(cell, "p", 0.5, y["ptap"], BUFFER_WIDTH - 0.5, y["ptap"] + TAP_HEIGHT)
    tie_y = y["ptap"] + TAP_HEIGHT / 2
    rect(cell, "met2", plates[1][0] + 0.3, tie_y - 0.185, plates[2][2] - 0.3, tie_y + 0.185)
    for i in range(int(plates[2][2] - plates[1][0] - 1.0)):
        x = plates[1][0] + 0.6 + i * 1.0
        box(cell, "via1", x, tie_y, 0.15, 0.15)
        box(cell, "via2", x, tie_y, 0.2, 0.2)

    # load resistors, outer heads to vdd, inner heads to the outputs and capacitor plates
    res_high_po(cell, CENTRE - 3.0 - 11.8, y["res"], 1.41, 11.8, horizontal=True)
    res_high_po(cell, CENTRE + 3.0, y["res"], 1.41, 11.8, horizontal=True)
    for x in (CENTRE - 2.0, CENTRE + 2.0):
        stack(cell, x, y["res"], "met1", "met4")
        rect(cell, "met4", x - 0.4, y["capm"] + 9.0, x + 0.4, y["res"] + 0.25)

    # limiting pair and tail
    pair = mos(cell, CENTRE - 1.275, y["row"], "n", 4.0, 0.15, ["outp", "tail", "outn"], ["gaten", "gatep"],
               "t", lvt=True, sd=0.75)
    tail = mos(cell, CENTRE - 2.125, y["tail"], "n", 4.0, 1.0, ["vss", "tail", "vss", "tail"],
               ["nbias", "nbias", "nbias"], "b", sd=0.75)
    for (x, y0, _), side in ((pair.sd[0], -1), (pair.sd[2], 1)):
        wire(cell, "met1", [(x, y0 + 0.1), (x, y["row"] - 0.6), (CENTRE + side * 1.9, y["row"] - 0.6),
                            (CENTRE + side * 1.9, y["res"] + 0.4)], 0.26)
    wire(cell, "met1", [(CENTRE, pair.sd[1][2] - 0.1), (CENTRE, tail.sd[1][1] + 0.1)], 0.26)
    middle = y["tail"] + 2.0
    for x, _, _ in (tail.sd[1], tail.sd[3]):
        via(cell, "via1", x, middle)
    wire(cell, "met2", [(tail.sd[1][0], middle), (tail.sd[3][0], middle)], 0.26)
    for x, _, y1 in (tail.sd[0], tail.sd[2]):
        wire(cell, "met1", [(x, y1 - 0.1), (x, y["ptap2"] + 0.2)], 0.26)
    tap(cell, "p", 11.5, y["ptap2"], BUFFER_WIDTH - 0.5, y["ptap2"] + TAP_HEIGHT)
    for gx, gy in tail.gate:
        via(cell, "via1", gx, gy)
    wire(cell, "met2", [(tail.gate[0][0], track["nbias"]), (tail.gate[2][0], track["nbias"])], STUB)
    via(cell, "via2", tail.gate[2][0], track["nbias"])
    rect(cell, "met3", tail.gate[2][0], track["nbias"] - 0.25, BUFFER_WIDTH, track["nbias"] + 0.25)

    # half-rate switches, one beside each outer capacitor
    for side, plate in ((1, plates[0]), (-1, plates[3])):
        def at(x):
            return x if side == 1 else mirror_x(x)
        nodes = ["halfp", "vss"] if side == 1 else ["vss", "halfn"]
        switch = mos(cell, min(at(0.8), at(2.45)), y["row"], "n", 4.0, 0.15, nodes, ["half"], "t", sd=0.75)
        drain = switch.sd[0] if side == 1 else switch.sd[1]
        source = switch.sd[1] if side == 1 else switch.sd[0]
        stack(cell, drain[0], y["row"] + 0.3, "met1", "met3")
        rect(cell, "met3", drain[0] - 0.25, plate[3] - 0.5, drain[0] + 0.25, y["row"] + 0.55)
        wire(cell, "met1", [(source[0], source[1] + 0.1), (source[0], y["ptap"] + 0.2)], 0.26)
        gx, gy = switch.gate[0]
        via(cell, "via1", gx, gy)
        wire(cell, "met2", [(gx, gy), (gx, track["half"])], STUB)
        via(cell, "via2", gx, track["half"])
        if side == -1:
            wire(cell, "met1", [(source[0], source[2] - 0.1), (source[0], y["ptap2"] + 0.2)], 0.26)
    rect(cell, "met3", 0, track["half"] - 0.25, mirror_x(1.625) + 0.25, track["half"] + 0.25)

    # sign inverter
    inv_n = mos(cell, 3.3, y["row"], "n", 0.5, 0.15, ["vss", "signb"], ["sign"], "t", sd=0.75)
    inv_p = mos(cell, 3.3, y["prow"], "p", 1.0, 0.15, ["vdd", "signb"], ["sign"], "b", sd=0.75, well=False)
    wire(cell, "met1", [(inv_n.gate[0][0], inv_n.gate[0][1]), (inv_p.gate[0][0], inv_p.gate[0][1])], 0.26)
    wire(cell, "met1", [(inv_n.sd[1][0], inv_n.sd[1][2] - 0.1), (inv_p.sd[1][0], inv_p.sd[1][1] + 0.1)], 0.26)
    wire(cell, "met1", [(inv_n.sd[0][0], inv_n.sd[0][1] + 0.1), (inv_n.sd[0][0], y["ptap"] + 0.2)], 0.26)
    wire(cell, "met1", [(inv_p.sd[0][0], inv_p.sd[0][2] - 0.1), (inv_p.sd[0][0], y["ntap"] + 0.2)], 0.26)

    # crossbar, n row under p row with their strips joined
    cross_n = mos(cell, 6.0, y["row"], "n", 2.0, 0.15, ["inp", "gatep", "inn", "gaten", "inp"],
                  ["signb", "sign", "signb", "sign"], "b", sd=0.75)
    cross_p = mos(cell, 6.0, y["prow"], "p", 4.0, 0.15, ["inp", "gatep", "inn", "gaten", "inp"],
                  ["sign", "signb", "sign", "signb"], "t", sd=0.75, well=False)
    for lower, upper in zip(cross_n.sd, cross_p.sd):
        wire(cell, "met1", [(lower[0], lower[2] - 0.1), (upper[0], upper[1] + 0.1)], 0.26)
    rect(cell, "nwell", 3.1, y["prow"] - 0.2, 10.6, y["ntap"] + 0.6)

    # sign: met1 under and over the crossbar, met2 column at x = 5.3
    sign_x, signb_x = 5.3, 10.8
    low, high = y["row"] - 0.8, y["prow"] + 4.0 + 0.83
    for gx, gy in (cross_n.gate[1], cross_n.gate[3]):
        wire(cell, "met1", [(gx, gy), (gx, low)], 0.26)
    wire(cell, "met1", [(cross_n.gate[3][0], low), (sign_x, low)], 0.26)
    for gx, gy in (cross_p.gate[0], cross_p.gate[2]):
        wire(cell, "met1", [(gx, gy), (gx, high)], 0.26)
    wire(cell, "met1", [(cross_p.gate[2][0], high), (sign_x, high)], 0.26)
    via(cell, "via1", sign_x, low)
    via(cell, "via1", sign_x, high)
    wire(cell, "met2", [(sign_x, low), (sign_x, track["sign"])], STUB)
    via(cell, "via1", *inv_n.gate[0])
    wire(cell, "met2", [inv_n.gate[0], (sign_x, inv_n.gate[0][1])], STUB)
    via(cell, "via2", sign_x, track["sign"])
    rect(cell, "met3", 0, track["sign"] - 0.25, sign_x + 0.25, track["sign"] + 0.25)

    # signb: met2 over the gate contacts, column at x = 10.8, met3 from the inverter
    for (ga, gb) in ((cross_n.gate[0], cross_n.gate[2]), (cross_p.gate[1], cross_p.gate[3])):
        via(cell, "via1", *ga)
        via(cell, "via1", *gb)
        wire(cell, "met2", [ga, (signb_x, ga[1])], STUB)
    wire(cell, "met2", [(signb_x, cross_n.gate[0][1]), (signb_x, cross_p.gate[1][1])], STUB)
    stack(cell, inv_n.sd[1][0], track["signb"], "met1", "met3")
    wire(cell, "met3", [(inv_n.sd[1][0], track["signb"]), (signb_x, track["signb"])], 0.5)
    via(cell, "via2", signb_x, track["signb"])

    # inputs
    inp_a, inp_b = cross_n.sd[0][0], cross_n.sd[4][0]
    via(cell, "via1", inp_a, track["inp"])
    via(cell, "via1", inp_b, track["inp"])
    wire(cell, "met2", [(inp_a, track["inp"]), (inp_b, track["inp"])], STUB)
    via(cell, "via2", inp_a, track["inp"])
    rect(cell, "met3", 0, track["inp"] - 0.25, inp_a, track["inp"] + 0.25)
    stack(cell, cross_p.sd[2][0], track["inn"], "met1", "met3")
    rect(cell, "met3", 0, track["inn"] - 0.25, cross_p.sd[2][0], track["inn"] + 0.25)

    # crossbar outputs to the pair's gates
    gatep_x, gatep_y = pair.gate[1]
    stack(cell, cross_n.sd[1][0], track["gatep"], "met1", "met3")
    wire(cell, "met3", [(cross_n.sd[1][0], track["gatep"]), (gatep_x, track["gatep"])], 0.5)
    via(cell, "via2", gatep_x, track["gatep"])
    wire(cell, "met2", [(gatep_x, track["gatep"]), (gatep_x, gatep_y)], STUB)
    via(cell, "via1", gatep_x, gatep_y)
    gaten_x, gaten_y = pair.gate[0]
    stack(cell, cross_p.sd[3][0], track["gaten"], "met1", "met3")
    wire(cell, "met3", [(cross_p.sd[3][0], track["gaten"]), (gaten_x, track["gaten"])], 0.5)
    stack(cell, gaten_x, gaten_y, "met1", "met3")

    # vdd: well tap along the top, met2 down to the resistors' outer heads
    tap(cell, "n", 0.5, y["ntap"], BUFFER_WIDTH - 0.5, y["ntap"] + TAP_HEIGHT)
    for x in (5.9, mirror_x(5.9)):
        via(cell, "via1", x, y["ntap"] + 0.2)
        via(cell, "via1", x, y["res"])
        wire(cell, "met2", [(x, y["ntap"] + 0.2), (x, y["res"])], STUB)

    ports = {net: track[net] for net in ("inp", "inn", "sign", "half", "nbias")}
    return cell, ports


# ==================================================================
# Interpolator
# ==================================================================
# Buffers on the left (I above the channel, Q mirrored below), the two rows of unit cells to
# their right facing the channel, and the output loads over the rows.
BUS = {   # channel tracks, met3, y about the channel's centre
    "bip":   2.5,
    "bin":   1.5,
    "outp":  0.5,
    "outn": -0.5,
    "bqn":  -1.5,
    "bqp":  -2.5,
}
CHANNEL_EDGE = 3.0      # cell edges at +-3.0
BUFFER_Y0    = 3.8      # buffer origins at +-3.8
ARRAY_X      = 48.0
NBIAS_X      = 46.6
VDD_X        = 47.4
HALF_X       = -1.0
LEFT_VDD_X   = -1.8
LOAD_Y       = 21.5
RING         = (-3.6, -31.1, 90.0, 31.1)
RAIL_Y       = BUFFER_Y0 + BUFFER_Y["ntap"]

# Cells 2k and 2k + 1 sit point-symmetric about the array's centre, pairs growing outwards, so
# every even prefix of the thermometer code from either end has its centroid there.
ORDER = {
    "top":    [12, 8, 4, 0, 2, 6, 10, 14],
    "bottom": [15, 11, 7, 3, 1, 5, 9, 13],
}
GATE_BUS = {"ip": "bip", "in": "bin", "qp": "bqp", "qn": "bqn", "outp": "outp", "outn": "outn"}


def draw_pi():
    """pi: two quadrature buffers, sixteen unit cells, output loads, guard ring."""
    cell = gdstk.Cell("pi")
    buffer, ports = draw_buffer()
    units = {variant: draw_unit(variant) for variant in PAIR_ROW}
    array_end = ARRAY_X + 8 * UNIT_WIDTH
    x0, y0, x1, y1 = RING

    # buffers
    cell.add(gdstk.Reference(buffer, (0, BUFFER_Y0)))
    cell.add(gdstk.Reference(buffer, (0, -BUFFER_Y0), x_reflection=True))

    # unit cells; odd columns are variant b, mirrored left to right
    for row, sign in (("top", 1), ("bottom", -1)):
        for column, index in enumerate(ORDER[row]):
            mirrored = column % 2 == 1
            unit, stubs, sel_x = units["b" if mirrored else "a"]
            left = ARRAY_X + column * UNIT_WIDTH
            origin = (left + (UNIT_WIDTH if mirrored else 0), sign * (CHANNEL_EDGE + UNIT_HEIGHT))
            cell.add(gdstk.Reference(unit, origin, rotation=math.pi if mirrored else 0,
                                     x_reflection=(row == "top") != mirrored))

            def at(x):
                return origin[0] - x if mirrored else origin[0] + x
            for net, xs in stubs.items():
                for x in xs:
                    ty = BUS[GATE_BUS[net]]
                    wire(cell, "met2", [(at(x), sign * CHANNEL_EDGE), (at(x), ty)], STUB)
                    via(cell, "via2", at(x), ty)
            edge = y1 if row == "top" else y0
            wire(cell, "met2", [(at(sel_x), sign * (CHANNEL_EDGE + UNIT_HEIGHT)), (at(sel_x), edge)], STUB)
            pin(cell, "met2", f"sel{index}", at(sel_x) - STUB / 2, edge - 0.5 if row == "top" else edge,
                at(sel_x) + STUB / 2, edge if row == "top" else edge + 0.5)

    # channel: buffer outputs dropped in met4, array buses, output buses to the right edge
    drops = (("bip", "outp", 1), ("bin", "outn", 1), ("bqp", "outp", -1), ("bqn", "outn", -1))
    for net, buffer_net, sign in drops:
        x, ty = BUFFER_DROP[buffer_net], BUS[net]
        rect(cell, "met4", x - 0.4, ty, x + 0.4, sign * BUFFER_Y0)
        rect(cell, "met3", x - 0.4, ty - 0.25, array_end, ty + 0.25)
        for dx in (-0.2, 0.2):
            via(cell, "via3", x + dx, ty)
    for net in ("outp", "outn"):
        ty = BUS[net]
        rect(cell, "met3", ARRAY_X, ty - 0.25, x1, ty + 0.25)
        pin(cell, "met3", net, x1 - 0.5, ty - 0.25, x1, ty + 0.25)

    # output loads over the rows; each output passes the row in the gap between columns 4 and 5
    passage = ARRAY_X + 5 * UNIT_WIDTH
    for net, sign in (("outp", 1), ("outn", -1)):
        inner, outer = res_high_po(cell, passage + 1.08, sign * LOAD_Y, 2.85, 5.32, horizontal=True)
        via(cell, "via2", passage, BUS[net])
        via(cell, "via1", passage, sign * LOAD_Y)
        wire(cell, "met2", [(passage, BUS[net]), (passage, sign * LOAD_Y)], STUB)
        x = (outer[0] + outer[2]) / 2
        via(cell, "via1", x, sign * LOAD_Y)
        via(cell, "via1", x, sign * (RAIL_Y + 0.2))
        wire(cell, "met2", [(x, sign * LOAD_Y), (x, sign * (RAIL_Y + 0.2))], STUB)

    # bias: a met2 column between the buffers and the array
    buffer_nbias = BUFFER_Y0 + ports["nbias"]
    unit_nbias = CHANNEL_EDGE + UNIT_HEIGHT - UNIT_Y["nbias"]
    for sign in (1, -1):
        rect(cell, "met3", BUFFER_WIDTH, sign * buffer_nbias - 0.25, NBIAS_X + 0.25, sign * buffer_nbias + 0.25)
        via(cell, "via2", NBIAS_X, sign * buffer_nbias)
        rect(cell, "met3", NBIAS_X - 0.25, sign * unit_nbias - 0.25, ARRAY_X, sign * unit_nbias + 0.25)
        via(cell, "via2", NBIAS_X, sign * unit_nbias)
    wire(cell, "met2", [(NBIAS_X, -buffer_nbias), (NBIAS_X, y1)], STUB)
    pin(cell, "met2", "nbias", NBIAS_X - STUB / 2, y1 - 0.5, NBIAS_X + STUB / 2, y1)

    # vdd: well-tap rails along top and bottom, tied to the rows' taps and across at the left
    unit_ntap = CHANNEL_EDGE + UNIT_HEIGHT - UNIT_Y["ntap"] - TAP_HEIGHT
    for sign in (1, -1):
        low = sign * RAIL_Y if sign == 1 else -RAIL_Y - TAP_HEIGHT
        tap(cell, "n", BUFFER_WIDTH - 0.5, low, x1 - 1.5, low + TAP_HEIGHT)
        rect(cell, "met1", LEFT_VDD_X - 0.2, low, 1.0, low + TAP_HEIGHT)
        via(cell, "via1", LEFT_VDD_X, low + TAP_HEIGHT / 2)
        row_low = unit_ntap if sign == 1 else -unit_ntap - TAP_HEIGHT
        rect(cell, "met1", VDD_X - 0.2, row_low, ARRAY_X, row_low + TAP_HEIGHT)
        via(cell, "via1", VDD_X, row_low + TAP_HEIGHT / 2)
        via(cell, "via1", VDD_X, low + TAP_HEIGHT / 2)
        wire(cell, "met2", [(VDD_X, row_low + TAP_HEIGHT / 2), (VDD_X, low + TAP_HEIGHT / 2)], STUB)
    wire(cell, "met2", [(LEFT_VDD_X, -RAIL_Y - 0.2), (LEFT_VDD_X, RAIL_Y + 0.2)], STUB)
    pin(cell, "met1", "vdd", 1.0, RAIL_Y, 3.0, RAIL_Y + TAP_HEIGHT)

    # vss: guard ring, the buffers' and rows' substrate taps run into it
    guard_ring(cell, "p", *RING)
    buffer_ptap = BUFFER_Y0 + BUFFER_Y["ptap"]
    unit_ptap = CHANNEL_EDGE + UNIT_HEIGHT - UNIT_Y["ptap"] - TAP_HEIGHT
    for sign in (1, -1):
        low = buffer_ptap if sign == 1 else -buffer_ptap - TAP_HEIGHT
        tap(cell, "p", x0 + TAP_HEIGHT, low, 0.5, low + TAP_HEIGHT)
        low = unit_ptap if sign == 1 else -unit_ptap - TAP_HEIGHT
        tap(cell, "p", array_end, low, x1 - TAP_HEIGHT, low + TAP_HEIGHT)
    pin(cell, "met1", "vss", x0, y1 - TAP_HEIGHT, x0 + 2.0, y1)

    # inputs on the left edge, half joined between the buffers
    for sign, names in ((1, ("clkip", "clkin", "si")), (-1, ("clkqp", "clkqn", "sq"))):
        for net, name in zip(("inp", "inn", "sign"), names):
            ty = sign * (BUFFER_Y0 + ports[net])
            rect(cell, "met3", x0, ty - 0.25, 0.5, ty + 0.25)
            pin(cell, "met3", name, x0, ty - 0.25, x0 + 0.5, ty + 0.25)
        ty = sign * (BUFFER_Y0 + ports["half"])
        rect(cell, "met3", HALF_X - 0.25, ty - 0.25, 0.5, ty + 0.25)
        via(cell, "via2", HALF_X, ty)
    wire(cell, "met2", [(HALF_X, -BUFFER_Y0 - ports["half"]), (HALF_X, BUFFER_Y0 + ports["half"])], STUB)
    ty = BUFFER_Y0 + ports["half"]
    rect(cell, "met3", x0, ty - 0.25, HALF_X, ty + 0.25)
    pin(cell, "met3", "half", x0, ty - 0.25, x0 + 0.5, ty + 0.25)
    return cell


# ==================================================================
# Clock buffer primitives
# ==================================================================
SD        = 0.75    # source/drain strip pitch less the gate
GATE      = 0.15
PITCH     = SD + GATE
CHANNEL   = 2.5     # p row's lower edge above the n row's upper edge
BUS_DROP  = 0.9     # output bus below the p row
BAR_DROP  = 1.7     # gate bar and input contact below the p row
RPM_WIDTH = 1.27    # narrowest rpm that the KLayout deck takes


def res_narrow(cell, x, y, w, l, horizontal=False):
    """res_high_po as drawn by res_high_po, with rpm grown to its minimum width for w under 0.87."""
    heads = res_high_po(cell, x, y, w, l, horizontal)
    half, reach = RPM_WIDTH / 2, 2.08 + 0.2
    if horizontal:
        rect(cell, "rpm", x - reach, y - half, x + l + reach, y + half)
    else:
        rect(cell, "rpm", x - half, y - reach, x + half, y + l + reach)
    return heads


def inverter(cell, x, y, wp, wn, fingers=1, vdd_y=None, vss_y=None, bus_end=None, nwell=True):
    """CMOS inverter, p row from y up, n row CHANNEL below it, gates running through the channel.

    Strips alternate rail and output from the left; the rail strips reach vdd_y and vss_y in met1.
    The gates join in a poly bar with one contact BAR_DROP below the p row, left of the
    diffusion; the outputs join in a met1 bus BUS_DROP below the p row, out to bus_end.
    Returns the input contact (x, y) and the bus's ends.
    """
    width = (fingers + 1) * SD + fingers * GATE
    fp, fn = wp / fingers, wn / fingers
    yn = y - CHANNEL
    rect(cell, "diff", x, y, x + width, y + fp)
    rect(cell, "diff", x, yn - fn, x + width, yn)
    rect(cell, "psdm", x - IMPLANT_OVER, y - IMPLANT_OVER, x + width + IMPLANT_OVER, y + fp + IMPLANT_OVER)
    rect(cell, "nsdm", x - IMPLANT_OVER, yn - fn - IMPLANT_OVER, x + width + IMPLANT_OVER, yn + IMPLANT_OVER)
    if nwell:
        rect(cell, "nwell", x - WELL_OVER, y - WELL_OVER, x + width + WELL_OVER, y + fp + WELL_OVER)

    outputs = []
    for i in range(fingers + 1):
        sx = x + SD / 2 + i * PITCH
        _, p0, p1 = contact_column(cell, sx, y, y + fp)
        _, n0, n1 = contact_column(cell, sx, yn - fn, yn)
        if i % 2 == 0:
            if vdd_y is not None:
                rect(cell, "met1", sx - 0.13, p1 - 0.1, sx + 0.13, vdd_y)
            if vss_y is not None:
                rect(cell, "met1", sx - 0.13, vss_y, sx + 0.13, n0 + 0.1)
        else:
            rect(cell, "met1", sx - 0.13, n1 - 0.1, sx + 0.13, p0 + 0.1)
            outputs.append(sx)

    bar_y, bus_y = y - BAR_DROP, y - BUS_DROP
    cx = x - 0.45
    last = x + SD + (fingers - 1) * PITCH + GATE / 2
    for i in range(fingers):
        gx = x + SD + i * PITCH + GATE / 2
        rect(cell, "poly", gx - GATE / 2, yn - fn - ENDCAP, gx + GATE / 2, y + fp + ENDCAP)
    rect(cell, "poly", cx, bar_y - 0.075, last + GATE / 2, bar_y + 0.075)
    poly_contact(cell, cx, bar_y)
    end = max(outputs[-1], bus_end if bus_end is not None else outputs[-1])
    wire(cell, "met1", [(outputs[0], bus_y), (end, bus_y)], 0.26)
    return {"in": (cx, bar_y), "bus": (outputs[0], end, bus_y)}


def link(cell, bus, target):
    """Output bus of one stage to the input contact of the next, in met1."""
    _, _, bus_y = bus
    tx, ty = target
    wire(cell, "met1", [(bus[1], bus_y), (tx, bus_y), (tx, ty)], 0.26)


# ==================================================================
# Gated slicer clock driver
# ==================================================================
# p row: vdd | pd | m | a | y | a | m | pd | vdd, two fingers of 7 um for each series device.
# n row: the a pull-down as two fingers of 2 um under the p row's a gates, poly joining them
# through the channel; the pd pull-down of 1 um to its right. The output is offered at a via
# on the left, a leaves on the far left downwards, pd on the right. The rails are the band's.
GATED_WIDTH = 7.8
GATED_X     = 2.0       # a pull-down's left edge; the p row starts a pitch further left
GATED_Y = {
    "ptap":  0.0,
    "nrow":  1.1,       # lower edge of both n rows
    "bus":   4.35,
    "prow":  5.6,
    "ntap":  13.4,
}
GATED_LANE = {"a": 0.3, "y": 1.2, "pd": 7.4}
GATED_PD_X = GATED_X + 2 * PITCH + SD + 0.8     # pd pull-down's left edge


def draw_gated():
    """clkbuf_gated: NOR2 slicer clock driver with a series pd pull-up."""
    cell = gdstk.Cell("clkbuf_gated")
    y, lane = GATED_Y, GATED_LANE
    xa = GATED_X

    pull_up = mos(cell, xa - PITCH, y["prow"], "p", 7.0, GATE,
                  ["vdd", "m", "y", "m", "vdd"], ["pd", "a", "a", "pd"], "tbbt", sd=SD)
    pull_a = mos(cell, xa, y["nrow"], "n", 2.0, GATE,
                 ["vss", "y", "vss"], ["a", "a"], "t", sd=SD)
    pull_pd = mos(cell, GATED_PD_X, y["nrow"], "n", 1.0, GATE, ["y", "vss"], ["pd"], "b", sd=SD)

    # a: poly from each n head up to the p gate above it, joined in met2 and taken left
    for (nx, ny), (px, py) in zip(pull_a.gate, pull_up.gate[1:3]):
        rect(cell, "poly", nx - GATE / 2, ny, nx + GATE / 2, py)
        via(cell, "via1", nx, ny)
    a_y = pull_a.gate[0][1]
    wire(cell, "met2", [(pull_a.gate[1][0], a_y), (lane["a"], a_y), (lane["a"], -1.0)], 0.3)

    # output: p strip down to the n strip, pd pull-down joined in the channel, met2 up on the left
    out_x = pull_up.sd[2][0]
    rect(cell, "met1", out_x - 0.13, pull_a.sd[1][2] - 0.1, out_x + 0.13, pull_up.sd[2][1] + 0.1)
    nd_x = pull_pd.sd[0][0]
    rect(cell, "met1", nd_x - 0.13, pull_pd.sd[0][2] - 0.1, nd_x + 0.13, y["bus"] + 0.13)
    wire(cell, "met1", [(lane["y"], y["bus"]), (nd_x, y["bus"])], 0.26)
    via(cell, "via1", lane["y"], y["bus"])

    # internal node m, the two pairs of series fingers
    m_y = y["prow"] + 3.5
    for index in (1, 3):
        via(cell, "via1", pull_up.sd[index][0], m_y)
    wire(cell, "met2", [(pull_up.sd[1][0], m_y), (pull_up.sd[3][0], m_y)], 0.3)

    # pd: the p row's outer gates and the small pull-down, met2 on the right
    pd_y = pull_up.gate[0][1]
    for index in (0, 3):
        via(cell, "via1", *pull_up.gate[index])
    wire(cell, "met2", [(pull_up.gate[0][0], pd_y), (lane["pd"], pd_y)], 0.3)
    gx, gy = pull_pd.gate[0]
    via(cell, "via1", gx, gy)
    wire(cell, "met2", [(gx, gy), (lane["pd"], gy), (lane["pd"], pd_y)], 0.3)

    # rails
    for index in (0, 4):
        sx, _, top = pull_up.sd[index]
        rect(cell, "met1", sx - 0.13, top - 0.1, sx + 0.13, y["ntap"] + 0.2)
    for row, index in ((pull_a, 0), (pull_a, 2), (pull_pd, 1)):
        sx, bottom, _ = row.sd[index]
        rect(cell, "met1", sx - 0.13, y["ptap"] + 0.2, sx + 0.13, bottom + 0.1)
    rect(cell, "nwell", 0, y["prow"] - 0.6, GATED_WIDTH, y["ntap"] + TAP_HEIGHT + 0.2)
    return cell


# ==================================================================
# Clock buffer
# ==================================================================
# The left half holds the converter path that ends in b3p (inp, gp, pan, hn, qap, ap, b1p to
# b3p), its keepers' gates and the even phase's drivers; the right half is the same cell
# mirrored about x = 0. Capacitors stand in the outer column, resistors in the middle and the
# pairs, tails and inverters towards the centre. The shared devices (input common mode,
# replica and its capacitor), the keepers' crossings and the dummy slicer load beside
# clk_y's driver are drawn in the top cell.
HALF_WIDTH = 29.0       # ring's outer edge at x = -HALF_WIDTH
RING_Y     = -1.2       # ring's lower edge

COLUMN = {              # columns of the left half, um
    "rcp":     -27.4,   # input centre-tap resistor, vertical
    "icm":     -26.4,   # met2 spine of the common mode
    "cap":     -23.5,   # capacitors' left edge
    "vdd":     -13.8,   # met2 spine to the load resistors' outer heads
    "nbias":   -7.25,   # met3 between the tails, down to the port
    "tap":     -2.4,    # inner heads of Rgp and Rhn
}
LEVEL = {               # rails, rows and tracks, um
    "icm":     0.6,     # met2 joining the two halves' common mode
    "rgp":     2.0,
    "gp":      4.0,     # met2
    "ptap1":   4.5,
    "stage1":  5.5,     # first pair and its tail
    "ptail":   7.5,     # met2
    "rpn":     11.5,
    "rhn":     14.0,
    "hn":      16.0,    # met3 from the plate, then met2
    "ptap2":   16.6,
    "stage2":  17.5,    # second pair and its tail
    "qtail":   19.0,    # met2
    "rqp":     27.5,
    "rbp":     30.5,
    "chain":   46.0,    # ptap under the inverter chain
    "k2a":     57.0,    # keeper crossings, met3
    "k2b":     57.9,
    "k3a":     59.4,
    "k3b":     60.3,
    "trunk":   61.8,
    "feed":    62.7,
    "drivers": 63.8,    # ptap under the drivers
}
LEVEL["chain_p"] = LEVEL["chain"] + 5.6
LEVEL["chain_ntap"] = LEVEL["chain"] + 10.2
LEVEL["top"] = LEVEL["drivers"] + GATED_Y["ntap"] + 2.6

CAPS = {   # name: (width, bottom edge of capm), left column
    "cip":  (7.0, 1.0),
    "chn":  (7.0, 13.5),
    "ccp":  (10.0, 22.5),
}
RES = {    # name: w, l, row, and the centre of its outer or inner head
    "rgp":  (0.35, 10.0, "rgp", "inner", COLUMN["tap"]),
    "rpn":  (1.41, 7.47, "rpn", "outer", COLUMN["vdd"]),
    "rhn":  (0.35, 10.0, "rhn", "inner", COLUMN["tap"]),
    "rqp":  (1.41, 8.4,  "rqp", "outer", COLUMN["vdd"]),
    "rbp":  (0.35, 5.0,  "rbp", "outer", COLUMN["vdd"] + 3.3),
}
RCP_L = 51.0
STAGES = {  # row: pair w, l and fingers; tail fingers in one half, their w and l, tail's right edge
    "stage1": (4.0,  0.15, 1, 2, 4.0, 1.0, -2.25),
    "stage2": (16.0, 0.25, 2, 3, 4.0, 1.0, -3.3),
}

CHAIN = [  # name, p width, n width, fingers
    ("m1", 8.0,  4.0, 2),
    ("m2", 8.0,  4.0, 2),
    ("k2", 2.0,  1.0, 2),
    ("m3", 12.0, 6.0, 4),
    ("k3", 6.0,  3.0, 2),
]
REPLICA     = (4.0, 2.0, 2)     # p width, n width, fingers
DESER       = (2.0, 1.0, 1)
CHAIN_GAP   = 1.0
CHAIN_RIGHT = -3.3      # right edge of the last keeper's diffusion
B3_X        = -2.8      # b3p leaves the chain here for the drivers
DRIVER_X    = {"clk_e": -27.6, "clk_x": -19.4}
DESER_X     = -2.35
TIE_VDD_X   = -8.5      # met2 from the chain's well tap to the drivers'


def chain_x():
    widths = [(f + 1) * SD + f * GATE for _, _, _, f in CHAIN]
    x, xs = CHAIN_RIGHT, []
    for width in reversed(widths):
        x -= width
        xs.append(x)
        x -= CHAIN_GAP
    return list(reversed(xs))


def res_row(cell, name):
    """Horizontal resistor of RES; returns the met1 boxes of its outer and inner heads."""
    w, l, row, side, head = RES[name]
    x0 = head + 1.04 if side == "outer" else head - 1.04 - l
    draw = res_narrow if w < 0.87 else res_high_po
    return draw(cell, x0, LEVEL[row], w, l, horizontal=True)


def middle_of(box_):
    return ((box_[0] + box_[2]) / 2, (box_[1] + box_[3]) / 2)


def stage(cell, row, drain, gate, source, ptap, track):
    """Half of a preamplifier: pair device with a source strip on the axis, tail fingers left of it.

    Returns the pair's drain strip, its gates' contacts and the tail."""
    pair_w, pair_l, pair_fingers, fingers, tail_w, tail_l, right = STAGES[row]
    inner = -HALF_WIDTH + TAP_HEIGHT
    y = LEVEL[row]
    nodes = [drain, source] if pair_fingers == 1 else [source, drain, source]
    x0 = -(SD / 2 + pair_fingers * (SD + pair_l))
    pair = mos(cell, x0, y, "n", pair_w / pair_fingers, pair_l, nodes, [gate] * pair_fingers, "b", lvt=True, sd=SD)
    rect(cell, "lvtn", pair.diff[0] + SD - 0.18, pair.diff[1] - 0.18, 0, pair.diff[3] + 0.18)
    width = (fingers + 1) * SD + fingers * tail_l
    tail_nodes = ["vss" if i % 2 == 0 else source for i in range(fingers + 1)]
    tail = mos(cell, right - width, y, "n", tail_w, tail_l, tail_nodes, ["nbias"] * fingers, "t", sd=SD)
    tap(cell, "p", right - width - 0.5, LEVEL[ptap], round(pair.diff[0] - 0.7, 1), LEVEL[ptap] + TAP_HEIGHT)
    rect(cell, "met1", inner, LEVEL[ptap], right - width - 0.5, LEVEL[ptap] + TAP_HEIGHT)
    for (sx, bottom, _), node in zip(tail.sd, tail_nodes):
        if node == "vss":
            rect(cell, "met1", sx - 0.13, LEVEL[ptap] + 0.2, sx + 0.13, bottom + 0.1)
        else:
            via(cell, "via1", sx, LEVEL[track])
    for (sx, _, _), node in zip(pair.sd, nodes):
        if node == source:
            via(cell, "via1", sx, LEVEL[track])
    wire(cell, "met2", [(tail.sd[1][0], LEVEL[track]), (0, LEVEL[track])], 0.3)
    for gx, gy in pair.gate:
        via(cell, "via1", gx, gy)
    wire(cell, "met2", [pair.gate[0], pair.gate[-1]], 0.3)
    return pair.sd[nodes.index(drain)], pair.gate[-1], tail


def draw_converter(cell, ends):
    """Input coupling, preamplifier halves and interstage coupling of one path."""
    caps = {}
    for name, (size, y0) in CAPS.items():
        caps[name] = mim(cell, COLUMN["cap"], y0, size, size)

    # centre-tap resistor: inp below, icm above, the spine back down
    rcp_y0 = 3.0
    res_narrow(cell, COLUMN["rcp"], rcp_y0, 0.35, RCP_L)
    inp_y = LEVEL["rgp"]
    stack(cell, COLUMN["rcp"], inp_y, "met1", "met4")
    wire(cell, "met4", [(COLUMN["rcp"], inp_y), (COLUMN["cap"] + 0.5, inp_y)], 0.6)
    rect(cell, "met4", COLUMN["rcp"] - 0.3, RING_Y, COLUMN["rcp"] + 0.3, inp_y)
    ends["inp"] = COLUMN["rcp"]
    icm_top = rcp_y0 + RCP_L + 1.0
    via(cell, "via1", COLUMN["rcp"], icm_top)
    spine = COLUMN["icm"]
    wire(cell, "met2", [(COLUMN["rcp"], icm_top), (spine, icm_top), (spine, LEVEL["icm"]), (0, LEVEL["icm"])], 0.3)

    # input coupling: Cip's lower plate is gp, Rgp from the spine to the first pair's gate
    outer, gp_head = res_row(cell, "rgp")
    via(cell, "via1", *middle_of(outer))
    wire(cell, "met2", [middle_of(outer), (COLUMN["icm"], LEVEL["rgp"])], 0.3)
    cip = caps["cip"][0]
    rect(cell, "met3", cip[2], LEVEL["gp"] - 0.3, cip[2] + 1.0, LEVEL["gp"] + 0.3)
    via(cell, "via2", cip[2] + 0.6, LEVEL["gp"])
    pan_strip, (gx, gy), tail1 = stage(cell, "stage1", "pan", "gp", "ptail", "ptap1", "ptail")
    hx, hy = middle_of(gp_head)
    via(cell, "via1", hx, hy)
    wire(cell, "met2", [(hx, hy), (hx, LEVEL["gp"])], 0.3)
    wire(cell, "met2", [(cip[2] + 0.6, LEVEL["gp"]), (gx, LEVEL["gp"]), (gx, gy)], 0.3)

    # first load and pan, up in met4 to Chn's upper plate
    _, pan_head = res_row(cell, "rpn")
    px, py = middle_of(pan_head)
    pan_x = pan_strip[0]
    wire(cell, "met1", [(pan_x, pan_strip[2] - 0.1), (pan_x, py), (px, py)], 0.26)
    stack(cell, px, py, "met1", "met4")
    chn_top = caps["chn"][1]
    wire(cell, "met4", [(px, py), (COLUMN["cap"] + 3.5, py), (COLUMN["cap"] + 3.5, chn_top[1] + 0.5)], 0.6)

    # interstage coupling: Chn's lower plate is hn, Rhn from the spine
    rhn_outer, hn_head = res_row(cell, "rhn")
    ox, oy = middle_of(rhn_outer)
    via(cell, "via1", COLUMN["icm"], oy)
    wire(cell, "met1", [(ox, oy), (COLUMN["icm"], oy)], 0.26)
    chn = caps["chn"][0]
    hn_x = COLUMN["vdd"] + 2.3
    rect(cell, "met3", chn[2], LEVEL["hn"] - 0.25, hn_x + 0.25, LEVEL["hn"] + 0.25)
    via(cell, "via2", hn_x, LEVEL["hn"])
    qap_strip, (gx, gy), tail2 = stage(cell, "stage2", "qap", "hn", "qtail", "ptap2", "qtail")
    hx, hy = middle_of(hn_head)
    via(cell, "via1", hx, hy)
    wire(cell, "met2", [(hx, hy), (hx, LEVEL["hn"])], 0.3)
    wire(cell, "met2", [(hn_x, LEVEL["hn"]), (gx, LEVEL["hn"]), (gx, gy)], 0.3)

    # nbias: both tails' gates, met3 between them, across to the other half and down to the port
    for tail in (tail1, tail2):
        for gate in tail.gate:
            via(cell, "via1", *gate)
        bar_y = tail.gate[0][1]
        xs = [gate[0] for gate in tail.gate] + [COLUMN["nbias"]]
        wire(cell, "met2", [(min(xs), bar_y), (max(xs), bar_y)], 0.3)
        via(cell, "via2", COLUMN["nbias"], bar_y)
    bias_y = tail1.gate[0][1]
    rect(cell, "met3", COLUMN["nbias"] - 0.25, RING_Y, COLUMN["nbias"] + 0.25, tail2.gate[0][1] + 0.25)
    wire(cell, "met3", [(COLUMN["nbias"], bias_y), (0, bias_y)], 0.5)
    ends["nbias"] = COLUMN["nbias"]

    # second load and qap, up in met4 onto Ccp's upper plate
    _, qap_head = res_row(cell, "rqp")
    qx, qy = middle_of(qap_head)
    qap_x = qap_strip[0]
    wire(cell, "met1", [(qap_x, qap_strip[2] - 0.1), (qap_x, qy), (qx, qy)], 0.26)
    stack(cell, qx, qy, "met1", "met4")
    wire(cell, "met4", [(qx, qy), (COLUMN["cap"] + 5.0, qy)], 0.6)
    return caps


def draw_half():
    """clkbuf_half: one converter path, its keepers' gates and the drivers on one phase."""
    cell = gdstk.Cell("clkbuf_half")
    gated = draw_gated()
    inner = -HALF_WIDTH + TAP_HEIGHT
    ends = {}
    caps = draw_converter(cell, ends)

    # inverter chain and keepers
    y_p, vss_y, vdd_y = LEVEL["chain_p"], LEVEL["chain"] + 0.2, LEVEL["chain_ntap"] + 0.2
    tap(cell, "p", -26.5, LEVEL["chain"], 0, LEVEL["chain"] + TAP_HEIGHT)
    rect(cell, "met1", inner, LEVEL["chain"], -26.5, LEVEL["chain"] + TAP_HEIGHT)
    tap(cell, "n", -25.8, LEVEL["chain_ntap"], 0, LEVEL["chain_ntap"] + TAP_HEIGHT)
    stages = {}
    for (name, wp, wn, fingers), x in zip(CHAIN, chain_x()):
        stages[name] = inverter(cell, x, y_p, wp, wn, fingers, vdd_y, vss_y, nwell=False)
    first = chain_x()[0]
    rect(cell, "nwell", first - 0.8, y_p - WELL_OVER, 0, LEVEL["chain_ntap"] + TAP_HEIGHT + 0.2)
    link(cell, stages["m1"]["bus"], stages["m2"]["in"])
    link(cell, stages["m2"]["bus"], stages["m3"]["in"])
    link(cell, stages["m3"]["bus"], (B3_X, stages["m3"]["bus"][2]))

    # ac coupling: Ccp's lower plate is ap, to the first inverter and to Rbp
    ccp = caps["ccp"][0]
    ax, ay = stages["m1"]["in"]
    rect(cell, "met3", ax - 0.25, ccp[3], ax + 0.25, ccp[3] + 0.7)
    via(cell, "via2", ax, ccp[3] + 0.4)
    via(cell, "via1", ax, ay)
    wire(cell, "met2", [(ax, ccp[3] + 0.4), (ax, ay)], 0.3)
    ap_head, vm_head = res_row(cell, "rbp")
    bx, by = middle_of(ap_head)
    rect(cell, "met3", ccp[2], by - 0.25, bx + 0.25, by + 0.25)
    via(cell, "via2", bx, by)
    via(cell, "via1", bx, by)
    vx, vy = middle_of(vm_head)
    wire(cell, "met1", [(vx, vy), (0, vy)], 0.26)

    # vdd spine: the load resistors' outer heads up to the chain's well tap
    for name in ("rpn", "rqp"):
        via(cell, "via1", COLUMN["vdd"], LEVEL[RES[name][2]])
    via(cell, "via1", COLUMN["vdd"], vdd_y)
    wire(cell, "met2", [(COLUMN["vdd"], LEVEL["rpn"]), (COLUMN["vdd"], vdd_y)], 0.3)

    # keepers' gates and the taps they cross to, met2 up to the crossing tracks
    crossings = {
        "k2_gate": (stages["k2"]["in"], LEVEL["k2b"]),
        "b2_tap":  (stages["m3"]["in"], LEVEL["k2b"]),
        "k3_gate": (stages["k3"]["in"], LEVEL["k3b"]),
    }
    for name, ((x, y), top) in crossings.items():
        via(cell, "via1", x, y)
        wire(cell, "met2", [(x, y), (x, top + 0.25)], 0.3)
        ends[name] = x

    # b3p: up from the chain to the deserialiser driver, trunk to the slicer drivers' feed
    bus_y = stages["m3"]["bus"][2]
    via(cell, "via1", B3_X, bus_y)
    deser = inverter(cell, DESER_X, LEVEL["drivers"] + GATED_Y["prow"], *DESER,
                     LEVEL["drivers"] + GATED_Y["ntap"] + 0.2, LEVEL["drivers"] + 0.2, bus_end=-0.9, nwell=False)
    wire(cell, "met2", [(B3_X, bus_y), deser["in"]], 0.3)
    via(cell, "via1", *deser["in"])
    via(cell, "via2", B3_X, LEVEL["trunk"])
    lanes = {name: x + GATED_LANE["a"] for name, x in DRIVER_X.items()}
    middle = (lanes["clk_e"] + lanes["clk_x"]) / 2
    wire(cell, "met3", [(B3_X, LEVEL["trunk"]), (middle, LEVEL["trunk"])], 0.5)
    via(cell, "via2", middle, LEVEL["trunk"])
    wire(cell, "met2", [(middle, LEVEL["trunk"]), (middle, LEVEL["feed"])], 0.3)
    via(cell, "via2", middle, LEVEL["feed"])
    wire(cell, "met3", [(lanes["clk_e"], LEVEL["feed"]), (lanes["clk_x"], LEVEL["feed"])], 0.5)

    # slicer clock drivers, each fed from the feed track
    for name, x in DRIVER_X.items():
        cell.add(gdstk.Reference(gated, (x, LEVEL["drivers"])))
        lane = lanes[name]
        wire(cell, "met2", [(lane, LEVEL["feed"]), (lane, LEVEL["drivers"] - 1.0)], 0.3)
        via(cell, "via2", lane, LEVEL["feed"])
        ends[name] = x + GATED_LANE["y"]
        via(cell, "via2", x + GATED_LANE["pd"], LEVEL["drivers"] + GATED_Y["ntap"] - 0.47)

    # deserialiser driver output and well
    out_x = -0.9
    via(cell, "via1", out_x, deser["bus"][2])
    wire(cell, "met2", [(out_x, deser["bus"][2]), (out_x, LEVEL["top"])], 0.3)
    ends["clk_d"] = out_x
    band = LEVEL["drivers"]
    rect(cell, "nwell", DESER_X - 0.4, band + GATED_Y["prow"] - 0.2, 0, band + GATED_Y["ntap"] + 0.6)

    # driver rails and pd
    tap(cell, "p", inner, LEVEL["drivers"], 0, LEVEL["drivers"] + TAP_HEIGHT)
    tap(cell, "n", inner + 0.6, band + GATED_Y["ntap"], 0, band + GATED_Y["ntap"] + TAP_HEIGHT)
    rect(cell, "nwell", DRIVER_X["clk_e"], LEVEL["drivers"] + GATED_Y["prow"] - 0.6,
         DRIVER_X["clk_x"] + GATED_WIDTH, LEVEL["drivers"] + GATED_Y["ntap"] + TAP_HEIGHT + 0.2)
    pd_y = LEVEL["drivers"] + GATED_Y["ntap"] - 0.47
    rect(cell, "met3", -HALF_WIDTH, pd_y - 0.25, 0, pd_y + 0.25)
    ends["pd"] = pd_y

    # vdd from the chain's well tap to the drivers'
    for y in (vdd_y, LEVEL["drivers"] + GATED_Y["ntap"] + 0.2):
        via(cell, "via1", TIE_VDD_X, y)
    wire(cell, "met2", [(TIE_VDD_X, vdd_y), (TIE_VDD_X, LEVEL["drivers"] + GATED_Y["ntap"] + 0.2)], 0.3)
    return cell, ends


def mirrored(cell):
    return gdstk.Reference(cell, (0, 0), rotation=math.pi, x_reflection=True)


# ==================================================================
# Shared devices and dummy load
# ==================================================================
CICM = (5.0, -20.0, 35.0)       # size, left and lower edges of capm
CVM  = (10.0, -5.0, 33.0)
CY   = (2.4, 5.0, 2.0)          # 13.3 fF at tt: 2 fF/um2 over 5.76 um2 and 0.19 fF/um of edge
LOAD_X = 3.8                    # dummy slicer clock input, right of the axis


def draw_shared(cell):
    """Common-mode capacitor, trip-point replica and its capacitor."""
    # icm capacitor, left column, its lower plate tied up to the chain's substrate tap
    size, x0, y0 = CICM
    plate, top, _ = mim(cell, x0, y0, size, size)
    stack(cell, COLUMN["icm"], y0 + 2.5, "met2", "met4")
    wire(cell, "met4", [(COLUMN["icm"], y0 + 2.5), (x0 + 1.0, y0 + 2.5)], 0.6)
    tie_x = x0 + size - 1.0
    rect(cell, "met3", tie_x - 0.25, plate[3] - 0.5, tie_x + 0.25, plate[3] + 1.0)
    via(cell, "via2", tie_x, plate[3] + 0.7)
    wire(cell, "met2", [(tie_x, plate[3] + 0.7), (tie_x, LEVEL["chain"] + 0.2)], 0.3)
    via(cell, "via1", tie_x, LEVEL["chain"] + 0.2)

    # replica at the chain's centre, vm down to Rbp's heads and up to Cvm
    wp, wn, fingers = REPLICA
    width = (fingers + 1) * SD + fingers * GATE
    replica = inverter(cell, -width / 2, LEVEL["chain_p"], wp, wn, fingers,
                       LEVEL["chain_ntap"] + 0.2, LEVEL["chain"] + 0.2, nwell=False)
    cx, cy = replica["in"]
    bus_y = replica["bus"][2]
    wire(cell, "met1", [(cx, cy), (cx, bus_y), (0, bus_y)], 0.26)
    via(cell, "via1", 0, bus_y)
    wire(cell, "met2", [(0, bus_y), (0, LEVEL["rbp"])], 0.3)
    via(cell, "via1", 0, LEVEL["rbp"])
    rect(cell, "nwell", -2.0, LEVEL["chain_p"] - WELL_OVER, 2.0, LEVEL["chain_ntap"] + TAP_HEIGHT + 0.2)

    size, x0, y0 = CVM
    plate, top, _ = mim(cell, x0, y0, size, size)
    stack_y = y0 + size + 1.7
    rect(cell, "met4", -0.4, top[3] - 0.5, 0.4, stack_y + 0.3)
    stack(cell, 0, stack_y, "met2", "met4")
    rect(cell, "met3", -3.25, plate[3] - 0.5, -2.75, plate[3] + 1.0)
    via(cell, "via2", -3.0, plate[3] + 0.7)
    wire(cell, "met2", [(-3.0, plate[3] + 0.7), (-3.0, LEVEL["chain"] + 0.2)], 0.3)
    via(cell, "via1", -3.0, LEVEL["chain"] + 0.2)


def draw_load(cell):
    """Dummy slicer clock input on clk_y: lvt pair input, its pull-ups' gates, 13 fF."""
    yb = LEVEL["drivers"]
    nfet = mos(cell, LOAD_X, yb + 0.9, "n", 5.0, GATE, ["vss"] * 7, ["clk_y"] * 6, "t", lvt=True, sd=SD)
    pfet = mos(cell, LOAD_X + PITCH, yb + 9.0, "p", 3.0, GATE, ["vdd"] * 5, ["clk_y"] * 4, "b", sd=SD)
    for sx, bottom, _ in nfet.sd:
        rect(cell, "met1", sx - 0.13, yb + 0.2, sx + 0.13, bottom + 0.1)
    for sx, _, top in pfet.sd:
        rect(cell, "met1", sx - 0.13, top - 0.1, sx + 0.13, yb + GATED_Y["ntap"] + 0.2)
    for gate in (nfet.gate, pfet.gate):
        wire(cell, "met1", [gate[0], gate[-1]], 0.29)
    rect(cell, "nwell", pfet.diff[0] - 0.2, pfet.diff[1] - 0.6, pfet.diff[2] + 0.2, yb + GATED_Y["ntap"] + 0.2)

    # 13 fF, upper plate to the gates, lower plate onto the pull-down's first strip
    size, x0, y0 = CY
    plate, top, _ = mim(cell, x0, yb + y0, size, size)
    link_x, link_y = 6.0, yb + 7.5
    rect(cell, "met4", link_x - 0.3, top[1], link_x + 0.3, link_y)
    stack(cell, link_x, link_y, "met1", "met4")
    wire(cell, "met1", [(link_x, nfet.gate[0][1]), (link_x, pfet.gate[0][1])], 0.26)
    strip = nfet.sd[0][0]
    rect(cell, "met3", strip - 0.25, yb + y0 + 0.5, plate[0], yb + y0 + 1.0)
    via(cell, "via2", strip, yb + y0 + 0.75)
    via(cell, "via1", strip, yb + y0 + 0.75)
    return link_x, link_y


def draw_clkbuf():
    """clkbuf: converter, keepers, slicer and deserialiser clock drivers, dummy slicer load."""
    cell = gdstk.Cell("clkbuf")
    half, ends = draw_half()
    cell.add(gdstk.Reference(half, (0, 0)))
    cell.add(mirrored(half))
    draw_shared(cell)

    # keeper crossings: each keeper's gate to the other path's node
    for gate, node, low, high in (("k2_gate", "b2_tap", "k2a", "k2b"), ("k3_gate", None, "k3a", "k3b")):
        a = -ends[gate]
        c = -(ends[node] if node else B3_X)
        wire(cell, "met3", [(-a, LEVEL[low]), (c, LEVEL[low])], 0.5)
        wire(cell, "met3", [(-c, LEVEL[high]), (a, LEVEL[high])], 0.5)
        via(cell, "via2", -a, LEVEL[low])
        via(cell, "via2", c, LEVEL[low])
        via(cell, "via2", a, LEVEL[high])
        via(cell, "via2", -c, LEVEL[high])

    # slicer clock outputs up to the top edge; clk_y runs in met1 to the dummy load instead
    out_y = LEVEL["drivers"] + GATED_Y["bus"]
    for x in (ends["clk_e"], ends["clk_x"], -ends["clk_e"]):
        wire(cell, "met2", [(x, out_y), (x, LEVEL["top"])], 0.3)
    link_x, link_y = draw_load(cell)
    bus_end = -(DRIVER_X["clk_x"] + GATED_PD_X + SD / 2)
    turn_x = LOAD_X + 6 * PITCH + SD + 0.6
    wire(cell, "met1", [(bus_end, out_y), (turn_x, out_y), (turn_x, link_y), (link_x, link_y)], 0.26)

    # ring
    guard_ring(cell, "p", -HALF_WIDTH, RING_Y, HALF_WIDTH, LEVEL["top"])

    # ports
    top = LEVEL["top"]
    for name, x in (("clk_e", ends["clk_e"]), ("clk_x", ends["clk_x"]), ("clk_d", ends["clk_d"]),
                    ("clk_o", -ends["clk_e"]), ("clkb_d", -ends["clk_d"])):
        pin(cell, "met2", name, x - 0.15, top - 0.6, x + 0.15, top)
    for name, x in (("inp", ends["inp"]), ("inn", -ends["inp"])):
        pin(cell, "met4", name, x - 0.3, RING_Y, x + 0.3, RING_Y + 0.6)
    pin(cell, "met3", "nbias", ends["nbias"] - 0.25, RING_Y, ends["nbias"] + 0.25, RING_Y + 0.6)
    pin(cell, "met3", "pd", -HALF_WIDTH, ends["pd"] - 0.25, -HALF_WIDTH + 0.6, ends["pd"] + 0.25)
    vdd_y = LEVEL["drivers"] + GATED_Y["ntap"]
    pin(cell, "met1", "vdd", -HALF_WIDTH + TAP_HEIGHT + 0.6, vdd_y, -HALF_WIDTH + 2.6, vdd_y + TAP_HEIGHT)
    pin(cell, "met1", "vss", -HALF_WIDTH, top - TAP_HEIGHT, -HALF_WIDTH + 2.0, top)
    return cell


# ==================================================================
# Picture
# ==================================================================
PICTURE = [  # layer, colour, alpha, drawn in this order
    ("nwell",   "#c8b400", 0.15),
    ("diff",    "#1f9e3a", 0.55),
    ("tap",     "#0b6b22", 0.60),
    ("poly",    "#d62728", 0.60),
    ("rpm",     "#ff9896", 0.25),
    ("li",      "#7f3fbf", 0.30),
    ("met1",    "#1f77b4", 0.30),
    ("met2",    "#e377c2", 0.30),
    ("met3",    "#17becf", 0.25),
    ("capm",    "#8c564b", 0.35),
    ("met4",    "#7f7f7f", 0.25),
]


def picture(cell, path, width_px=1300):
    """PNG of the flattened cell with its port names; the caption says that it is generated."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    flat = cell.copy(cell.name + "_flat").flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()
    width, height = x1 - x0 + 2, y1 - y0 + 6
    figure = plt.figure(figsize=(width_px / 100, width_px / 100 * height / width), dpi=100)
    axes = figure.add_axes([0, 0, 1, 1])
    for name, colour, alpha in PICTURE:
        number, datatype = LAYER[name]
        shapes = [p.points for p in flat.polygons if p.layer == number and p.datatype == datatype]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    for label in flat.labels:
        axes.text(*label.origin, label.text, fontsize=6, ha="center", va="center")
    caption = (f"{cell.name}: {x1 - x0:.1f} x {y1 - y0:.1f} um. "
               "Generated from the drawn GDS by layout/clock_path.py --png.")
    axes.text(x0, y1 + 3, caption, fontsize=9, va="center")
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 5)
    axes.set_aspect("equal")
    axes.axis("off")
    figure.savefig(path, dpi=100, metadata={"Software": "layout/clock_path.py --png"})
    plt.close(figure)


# ==================================================================
# Command line
# ==================================================================
DRAWN = {"pi": draw_pi, "clkbuf": draw_clkbuf}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the clock path's blocks as GDS.")
    parser.add_argument("--out", default="build/gds", help="folder for CELL.gds")
    parser.add_argument("--cells", default="pi,clkbuf", help="comma-separated cells to draw")
    parser.add_argument("--png", help="also write a picture of each cell, layout_CELL.png, into this folder")
    args = parser.parse_args(argv)
    names = [name for name in args.cells.split(",") if name]
    unknown = [name for name in names if name not in DRAWN]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; drawn cells are {', '.join(DRAWN)}")
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        top = DRAWN[name]()
        library.add(top, *top.dependencies(True))
        library.write_gds(out / f"{name}.gds")
        print(f"{name}: {out / (name + '.gds')}")
        if args.png:
            picture(top, pathlib.Path(args.png) / f"layout_{name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
