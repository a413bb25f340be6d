import math
import sys
from pathlib import Path

import gdstk

# SIZES
# Every drawn size is here, in um. Finger widths follow the schematic's W/nf.
PAIR_N = dict(w=4.5, l=0.15, fingers=5)     # a quad half; W=45 nf=9 does not split in two
PAIR_P = dict(w=5, l=0.15, fingers=20)
VARACTOR = dict(w=5, l=0.5, fingers=10)
COUPLER = (2.95, 11.6, 61.2)                # capm x from the axis, inner and outer, and its length
GATE_STRAP = (4.5, 9.5)                     # met3 from the varactor's gate bar to its coupler
BIAS_RES = 20                               # XRP, XRN
VARBIAS_X = 3.2                             # varbias met4 drops, clear of the band lines
VB_DIODE = dict(w=2, l=1.35)                # XVD
VB_PMOS = dict(w=4, l=0.5)                  # XVP and XVO1-8, two fingers each
VB_FINGERS = 2                              # XVF
VB_OUTPUTS = 8
UNIT_CAP = 3.6                              # MIM W = L
PAD_W, PAD_L = 12.0, 12.0
BANK_SWITCH = dict(w=8.5, l=0.15)
PULL_DOWN = dict(w=0.42, l=6)
PULL_UP = dict(w=0.42, l=2)
BIT_ORDER = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]   # bottom to top
MIRROR = dict(w=6, l=0.5)
DIODE_FINGERS = 4
ALWAYS_ON = 33
LEG_FINGERS = [3, 6, 12, 24]
MIRROR_ROWS = 3
LEG_SWITCH = dict(w=3, l=0.15)
LEG_SWITCHES = [1, 2, 4, 8]
ENABLE = dict(w=6, l=0.15, fingers=8)
KEEP_ALIVE = dict(w=0.42, l=3.3)
BLOCK = dict(w=10, l=0.15)                  # iref block switch, two fingers
PATH = dict(w=4, l=0.15)                    # diode path, and the restore's drain switches
SLEEP = dict(w=1, l=0.15)                   # sleep switches, XRC, the enable complement's PMOS
INVERTER = dict(w=0.5, l=0.15)
KEEPER_N = dict(w=8, l=4)                   # XKN1, and each of the eight units of XKN2
KEEPER_P = dict(w=4, l=16)
TRIODE = dict(w=1, l=17)
START_N = dict(w=0.42, l=4)
START_P = dict(w=0.42, l=8)
START_PULL = dict(w=0.42, l=1)
KEEPER_CAP = dict(w=5, l=5)
KEEPER_RES = 25                             # um a strip
KEEPER_STRIPS = 7
STACK = 16                                  # fingers in each series stack
RESTORE_PAIR = dict(w=5, l=0.35, lvt=True)
RESTORE_OUTER = dict(w=20, l=0.35, fingers=4)   # XRS
RESTORE_INNER = dict(w=20, l=0.15, fingers=2)   # XRS2
RESTORE_TAIL = dict(w=4, l=0.5, fingers=9)
BIAS_P = dict(w=1, l=0.5)
BIAS_CAP = dict(w=10, l=10)
SINK_RES = 2

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13), "lvtn": (125, 44),
    "boundary": (235, 4),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
GRID = 0.005
SD = 0.33                                   # contacted source or drain strip
BAR_GAP = 0.30                              # diffusion to gate contact bar

# PLACEMENT
TANK_X = 18.85                              # centre of the met4 tank bars, beside the MIM column
TANK_BAR = 2.2
MIM_X = 15.75                               # centre of the bank's MIM column
VSS_RAIL = (21.2, 22.0)
VDD_RAIL = (20.1, 20.9)
EDGE = 22.2


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Sheet:
    def __init__(self, cell, flip=False):
        self.cell = cell
        self.flip = flip

    def rect(self, layer, x0, y0, x1, y1):
        if self.flip:
            x0, x1 = -x0, -x1
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            return
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def label(self, layer, text, x, y):
        number, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(-x if self.flip else x), snap(y)), layer=number, texttype=texttype))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        pitch = size + space
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        sx = snap(x0 + (x1 - x0 - (nx * size + (nx - 1) * space)) / 2)
        sy = snap(y0 + (y1 - y0 - (ny * size + (ny - 1) * space)) / 2)
        for i in range(nx):
            for j in range(ny):
                self.rect(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)

    # VIAS
    def via1(self, x, y, nx=1, ny=1):
        w, h = nx * 0.32 - 0.17, ny * 0.32 - 0.17
        self.cuts("via1", x - w / 2, y - h / 2, x + w / 2, y + h / 2, 0.15, 0.17)
        for layer in ("met1", "met2"):
            self.rect(layer, x - w / 2 - 0.085, y - h / 2 - 0.085, x + w / 2 + 0.085, y + h / 2 + 0.085)

    def via2(self, x, y, nx=1, ny=1):
        w, h = nx * 0.4 - 0.2, ny * 0.4 - 0.2
        self.cuts("via2", x - w / 2, y - h / 2, x + w / 2, y + h / 2, 0.2, 0.2)
        self.rect("met2", x - w / 2 - 0.085, y - h / 2 - 0.085, x + w / 2 + 0.085, y + h / 2 + 0.085)
        self.rect("met3", x - w / 2 - 0.15, y - h / 2 - 0.15, x + w / 2 + 0.15, y + h / 2 + 0.15)

    def via3(self, x, y, nx=1, ny=1):
        w, h = nx * 0.4 - 0.2, ny * 0.4 - 0.2
        self.cuts("via3", x - w / 2, y - h / 2, x + w / 2, y + h / 2, 0.2, 0.2)
        for layer in ("met3", "met4"):
            self.rect(layer, x - w / 2 - 0.15, y - h / 2 - 0.15, x + w / 2 + 0.15, y + h / 2 + 0.15)

    def stack(self, x, y, bottom, top):
        if bottom <= 1 < top:
            self.via1(x, y)
        if bottom <= 2 < top:
            self.via2(x, y)
        if bottom <= 3 < top:
            self.via3(x, y)

    # TAPS
    def tap(self, x0, y0, x1, y1, kind):
        self.rect("tap", x0, y0, x1, y1)
        self.rect("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
        self.rect("li", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
        self.cuts("mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.19)
        self.rect("met1", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)

    # TRANSISTOR
    def mos(self, x, y, w, l, nf, kind, bars=None, bare=()):
        """Vertical fingers on one diffusion. Every strip is contacted in li, and up
        to met1 unless it is listed in bare.

        bars lists (first gate, last gate, side) runs of gates joined by a
        contacted poly bar above ("top") or below ("bottom") the diffusion."""
        pitch = l + SD
        width = nf * pitch + SD
        self.rect("diff", x, y, x + width, y + w)
        self.rect("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + width + 0.125, y + w + 0.125)
        strips = [x + k * pitch + SD / 2 for k in range(nf + 1)]
        gates = [x + SD + k * pitch + l / 2 for k in range(nf)]

        count = max(1, int((w - 0.29) / 0.34 + 1e-6) + 1)
        span = count * 0.34 - 0.17
        cy = y + (w - span) / 2
        mcount = max(1, int((w - 0.29) / 0.36 + 1e-6) + 1)
        mspan = mcount * 0.36 - 0.19
        my = y + (w - mspan) / 2
        for k, sx in enumerate(strips):
            for j in range(count):
                self.rect("licon", sx - 0.085, cy + j * 0.34, sx + 0.085, cy + j * 0.34 + 0.17)
            self.rect("li", sx - 0.085, min(y, cy - 0.08), sx + 0.085, max(y + w, cy + span + 0.08))
            if k in bare:
                continue
            for j in range(mcount):
                self.rect("mcon", sx - 0.085, my + j * 0.36, sx + 0.085, my + j * 0.36 + 0.17)
            self.rect("met1", sx - 0.13, min(y, my - 0.06), sx + 0.13, max(y + w, my + mspan + 0.06))

        if bars is None:
            bars = [(0, nf - 1, "top")]
        reach = [set() for _ in range(nf)]
        for first, last, side in bars:
            for k in range(first, last + 1):
                reach[k].add(side)
        for k, gx in enumerate(gates):
            top = y + w + (BAR_GAP if "top" in reach[k] else 0.13)
            bottom = y - (BAR_GAP if "bottom" in reach[k] else 0.13)
            self.rect("poly", gx - l / 2, bottom, gx + l / 2, top)

        contacts = []
        for first, last, side in bars:
            bx0, bx1 = gates[first] - l / 2, gates[last] + l / 2
            if bx1 - bx0 < 0.47:
                middle = (bx0 + bx1) / 2
                bx0, bx1 = middle - 0.235, middle + 0.235
            by0 = y + w + BAR_GAP if side == "top" else y - BAR_GAP - 0.37
            self.rect("poly", bx0, by0, bx1, by0 + 0.37)
            n = max(1, int((bx1 - bx0 - 0.33) / 0.34 + 1e-6) + 1)
            s = n * 0.34 - 0.17
            lx = snap(bx0 + (bx1 - bx0 - s) / 2)
            for i in range(n):
                self.rect("licon", lx + i * 0.34, by0 + 0.1, lx + i * 0.34 + 0.17, by0 + 0.27)
            self.rect("npc", lx - 0.1, by0, lx + s + 0.1, by0 + 0.37)
            self.rect("li", lx - 0.08, by0 + 0.07, lx + s + 0.08, by0 + 0.30)
            m = max(1, int((s - 0.01) / 0.36 + 1e-6) + 1)
            ms = m * 0.36 - 0.19
            mx = snap(lx + (s - ms) / 2)
            for i in range(m):
                self.rect("mcon", mx + i * 0.36, by0 + 0.1, mx + i * 0.36 + 0.17, by0 + 0.27)
            box = (min(mx - 0.06, lx - 0.08), by0 + 0.04, max(mx + ms + 0.06, lx + s + 0.08), by0 + 0.33)
            self.rect("met1", *box)
            contacts.append(box)
        return dict(strips=strips, gates=gates, x0=x, x1=x + width, y0=y, y1=y + w, bars=contacts)

    def rotated(self, draw, dx, dy):
        """Draw with a scratch sheet and place it turned by 90 degrees."""
        scratch = gdstk.Cell("scratch")
        result = draw(Sheet(scratch))
        for polygon in scratch.polygons:
            polygon.rotate(math.pi / 2)
            polygon.translate(dx, dy)
            if self.flip:
                polygon.mirror((0, 0), (0, 1))
            polygon.points[:] = [[snap(px), snap(py)] for px, py in polygon.points]
            self.cell.add(polygon)
        return result

    # MIM CAPACITOR
    def mim(self, x0, y0, x1, y1, stripes, reach):
        """Top plate contacted by via3 rows under met4 stripes that run out to x = reach.

        The met4 covers little of the capm, because Magic counts met4 over capm as
        coupling to the bottom plate although the top plate shields it."""
        self.rect("capm", x0, y0, x1, y1)
        pitch = (y1 - y0) / stripes
        for k in range(stripes):
            cy = snap(y0 + (k + 0.5) * pitch)
            self.cuts("via3", x0 + 0.2, cy - 0.1, x1 - 0.2, cy + 0.1, 0.2, 0.2)
            self.rect("met4", min(x0 + 0.1, reach), cy - 0.25, max(x1 - 0.1, reach), cy + 0.25)

    # POLY RESISTOR
    def resistor(self, x, y, length):
        """res_high_po_0p35 along x from x, centred on y, with slot contacts at both ends."""
        body0, body1 = x + 2.08, x + 2.08 + length
        end = body1 + 2.08
        self.rect("poly", x, y - 0.175, end, y + 0.175)
        self.rect("polyres", body0, y - 0.175, body1, y + 0.175)
        self.rect("rpm", x - 0.2, y - 0.635, end + 0.2, y + 0.635)
        self.rect("psdm", x - 0.775, y - 0.95, end + 0.775, y + 0.95)
        self.rect("npc", x - 0.095, y - 0.27, end + 0.095, y + 0.27)
        terminals = []
        for c0 in (x + 0.08, body1):
            self.rect("licon", c0, y - 0.095, c0 + 2.0, y + 0.095)
            self.rect("li", c0 - 0.08, y - 0.175, c0 + 2.08, y + 0.175)
            self.cuts("mcon", c0, y - 0.085, c0 + 2.0, y + 0.085, 0.17, 0.19)
            self.rect("met1", c0 - 0.08, y - 0.145, c0 + 2.08, y + 0.145)
            terminals.append((c0 + 1.0, y))
        return terminals


# PAIR
def quad(sheet, y, size, kind, bus_x):
    """Common-centroid quad: device A (drain tankp) and B (drain tankn), each in two halves.

    Sources are contacted in li only and collected by a met1 bus outside the
    diffusion, which keeps met1 beside the drains to the drain strips alone.
    bus_x gives, for the left half, where its bus ends; the right half mirrors it."""
    w, l, nf = size["w"], size["l"], size["fingers"]
    half = nf * (l + SD) + SD
    gap = 0.75
    lower, upper = y, y + w + 1.7
    target = {"A": -TANK_X, "B": TANK_X}
    other = {"A": "B", "B": "A"}
    tracks = (w / 2, w - 0.6)
    sources = set(range(0, nf + 1, 2))
    buses = []
    # (row, (device, bar side) left, right); in the upper row the gates cross over on met2
    rows = ((lower, ("B", "top"), ("A", "top")), (upper, ("A", "top"), ("B", "bottom")))
    for row_y, left, right in rows:
        crossing = target[left[0]] > 0
        for index, (x0, (name, side)) in enumerate(((-gap - half, left), (gap, right))):
            device = sheet.mos(x0, row_y, w, l, nf, kind, bars=[(0, nf - 1, side)], bare=sources)
            track = row_y + tracks[index if crossing else 0]
            for k, sx in enumerate(device["strips"]):
                if k not in sources:
                    sheet.via1(sx, track)
            tx = target[name]
            sheet.rect("met2", min(x0, tx) - 0.25, track - 0.2, max(device["x1"], tx) + 0.25, track + 0.2)
            sheet.stack(tx, track, 2, 4)

            # source bus on the side away from the gate bar
            if side == "top":
                bus0, bus1, li0, li1 = row_y - 0.66, row_y - 0.31, row_y - 0.62, row_y
            else:
                bus0, bus1, li0, li1 = row_y + w + 0.31, row_y + w + 0.66, row_y + w, row_y + w + 0.62
            first, last = device["strips"][0], device["strips"][-1]
            for k in sources:
                sx = device["strips"][k]
                sheet.rect("li", sx - 0.085, li0, sx + 0.085, li1)
            lb0, lb1 = (bus0 + 0.04, bus1 - 0.04)
            sheet.rect("li", first - 0.085, lb0, last + 0.085, lb1)
            sheet.cuts("mcon", first - 0.085, lb0 + 0.05, last + 0.085, lb1 - 0.05, 0.17, 0.19)
            outward = -1 if x0 < 0 else 1
            end = outward * bus_x
            sheet.rect("met1", min(first - 0.13, end), bus0, max(last + 0.13, end), bus1)
            buses.append((end, (bus0 + bus1) / 2))

            # gate to the far tank net
            bx0, by0, bx1, by1 = device["bars"][0]
            gx = target[other[name]]
            cy = (by0 + by1) / 2
            if row_y == upper:
                # the jumper runs out from the bar, clear of the other half's source bus; below, it
                # lands on the lower row's gate stack of the same net
                vx = bx1 - 0.16 if gx > 0 else bx0 + 0.16
                jy = cy + 0.6 if side == "top" else lower + w + 0.485
                sheet.via1(vx, cy)
                sheet.rect("met2", vx - 0.16, min(cy, jy), vx + 0.16, max(cy, jy))
                sheet.rect("met2", min(vx, gx) - 0.16, jy - 0.16, max(vx, gx) + 0.16, jy + 0.16)
                sheet.stack(gx, jy, 2, 4)
            else:
                sheet.rect("met1", min(bx0, gx), by0, max(bx1, gx), by1)
                sheet.stack(gx, cy, 1, 4)

    # stacks of one tank net on one side are merged, so they keep no narrow gaps
    for tx in (-TANK_X, TANK_X):
        sheet.rect("met3", tx - 0.25, lower + tracks[0] - 0.25, tx + 0.25, upper + w + 1.085 + 0.25)
    return dict(lower=lower, upper=upper, top=upper + w + 0.67, bottom=lower - 0.67,
                width=gap + half, buses=buses)


def pmos_pair(sheet, y):
    rail = (VDD_RAIL[0] + VDD_RAIL[1]) / 2
    q = quad(sheet, y, PAIR_P, "p", rail + 0.16)
    for x, cy in q["buses"]:
        sheet.via1(x - 0.16 * (1 if x > 0 else -1), cy)
    for row_y in (q["lower"], q["upper"]):
        sheet.tap(-0.35, row_y + 0.2, 0.35, row_y + PAIR_P["w"] - 0.2, "n")
        sheet.rect("met1", -0.31, row_y - 0.66, 0.31, row_y + PAIR_P["w"] - 0.2)
        sheet.rect("met1", -0.9, row_y - 0.66, 0.9, row_y - 0.31)
    sheet.rect("nwell", -q["width"] - 0.4, q["lower"] - 0.9, q["width"] + 0.4, q["upper"] + PAIR_P["w"] + 0.9)
    return q


# VARACTOR
def varactor(sheet, y):
    """Both halves with their gate bars below, stacked up to the met3 straps that run down to
    the couplers; then XRP and XRN across the axis, and varbias up to met4 at the axis.
    Returns the gate bars' y, varbias's y and the lowest y used."""
    w, l, nf = VARACTOR["w"], VARACTOR["l"], VARACTOR["fingers"]
    half = nf * (l + SD) + SD
    gap = 1.2
    bar_y = None
    for flip in (False, True):
        side = Sheet(sheet.cell, flip)
        device = side.mos(-gap - half, y, w, l, nf, "p", bars=[(0, nf - 1, "bottom")])
        for sx in device["strips"]:
            side.via1(sx, y + w / 2)
        bx0, by0, bx1, by1 = device["bars"][0]
        bar_y = (by0 + by1) / 2
        side.rect("met1", -GATE_STRAP[1], by0, bx1, by1)
        for x in (-9.0, -7.0, -5.0):
            side.stack(x, bar_y, 1, 3)
    sheet.rect("met2", -gap - half - 0.2, y + w / 2 - 0.2, gap + half + 0.2, y + w / 2 + 0.2)
    sheet.tap(-0.4, y + 0.3, 0.4, y + w - 0.3, "n")
    sheet.via1(0, y + w / 2)
    sheet.rect("nwell", -gap - half - 0.4, y - 1.0, gap + half + 0.4, y + w + 0.5)
    sheet.label("met2", "vtune", 0, y + w / 2)

    # bias resistors, XRP gatep to varbias and XRN mirrored below it
    upper, lower = y - 3.0, y - 5.6
    middle = (upper + lower) / 2
    x = -(BIAS_RES + 4.16) / 2
    for row_y, flip in ((upper, False), (lower, True)):
        side = Sheet(sheet.cell, flip)
        (gate_x, _), (bias_x, _) = side.resistor(x, row_y, BIAS_RES)
        side.stack(gate_x, row_y, 1, 3)
        side.rect("met3", gate_x - 0.25, row_y - 0.25, -GATE_STRAP[0] - 0.5, row_y + 0.25)
        side.via1(bias_x, row_y)
        side.rect("met2", bias_x - 0.16, min(row_y, middle), bias_x + 0.16, max(row_y, middle))
    sheet.rect("met2", x + 1.0 - 0.16, middle - 0.15, -x - 1.0 + 0.16, middle + 0.15)
    for sign in (-1, 1):
        sheet.stack(sign * VARBIAS_X, middle, 2, 4)
    sheet.rect("met4", -VARBIAS_X - 0.25, middle - 0.25, VARBIAS_X + 0.25, middle + 0.25)
    return dict(bar_y=bar_y, varbias_y=middle, bottom=lower - 0.95)


def couplers(sheet, strap_top, top, units):
    """XCP and XCN over the bank's switches, top plates joined to the tank through the unit
    stripes, bottom plates on the gate straps."""
    inner, outer, length = COUPLER
    for flip in (False, True):
        side = Sheet(sheet.cell, flip)
        x0, x1 = -outer, -inner
        side.rect("capm", x0, top - length, x1, top)
        side.rect("met3", x0 - 0.14, top - length - 0.14, x1 + 0.14, top + 0.14)
        side.rect("met3", -GATE_STRAP[1], top, -GATE_STRAP[0], strap_top)
        for cy in units:
            if top - length + 0.5 <= cy <= top - 0.5:
                side.cuts("via3", x0 + 0.2, cy - 0.1, x1 - 0.2, cy + 0.1, 0.2, 0.2)
                side.rect("met4", -MIM_X + UNIT_CAP / 2 - 0.35, cy - 0.25, x1 - 0.1, cy + 0.25)


# BANK
UNIT_PITCH = UNIT_CAP + 1.5                 # bottom plates 1.2 apart
BAND_X = [-1.35, -0.45, 0.45, 1.35]
PLATE_VIA_X = MIM_X - UNIT_CAP / 2 - 0.65


def bank_unit(sheet, y, bit):
    ws, ls = BANK_SWITCH["w"], BANK_SWITCH["l"]

    # switch, turned so that its gate runs along the unit
    sheet.rotated(lambda s: s.mos(0, 0, ws, ls, 1, "n"), ws / 2, y + 0.25)
    sheet.rect("met1", -ws / 2 - 0.63, y + 0.49, -ws / 2 - 0.34, y + 2.95)

    # bit line across the unit, onto its band line
    gate_x = ws / 2 + 1.09 + 2 * SD + PULL_DOWN["l"] - SD - PULL_UP["l"] / 2
    sheet.rect("met1", -gate_x - 0.15, y + 2.66, gate_x + 0.15, y + 2.95)
    sheet.stack(BAND_X[bit], y + 2.805, 1, 3)

    for flip, line in ((False, 0.895), (True, 0.415)):
        side = Sheet(sheet.cell, flip)
        line_y = y + line

        # plate connection
        side.via1(-ws / 2 + 0.35, line_y)
        side.rect("met2", -PLATE_VIA_X - 0.2, line_y - 0.16, -ws / 2 + 0.51, line_y + 0.16)
        side.rect("met2", -PLATE_VIA_X - 0.16, line_y - 0.16, -PLATE_VIA_X + 0.16, y + 1.285)
        side.via2(-PLATE_VIA_X, y + 1.1)
        cap0 = y + (UNIT_PITCH - UNIT_CAP) / 2
        side.mim(-MIM_X - UNIT_CAP / 2, cap0, -MIM_X + UNIT_CAP / 2, cap0 + UNIT_CAP, 1, -TANK_X)
        side.rect("met3", -MIM_X - UNIT_CAP / 2 - 0.14, cap0 - 0.14, -PLATE_VIA_X + 0.35, cap0 + UNIT_CAP + 0.14)

        # pull-down to vss
        x0 = -ws / 2 - 1.09 - 2 * SD - PULL_DOWN["l"]
        down = side.mos(x0, y + 1.9, PULL_DOWN["w"], PULL_DOWN["l"], 1, "n")
        inner, outer = down["strips"][1], down["strips"][0]
        side.via1(inner, y + 2.11)
        side.rect("met2", inner - 0.16, line_y - 0.16, inner + 0.16, y + 2.27)
        side.rect("met1", outer - 0.13, y + 1.2, outer + 0.13, y + 1.9)
        side.rect("met1", -VSS_RAIL[1] + 0.2, y + 1.2, outer + 0.13, y + 1.5)
        side.via1(-(VSS_RAIL[0] + VSS_RAIL[1]) / 2, y + 1.35)
        side.tap(x0 - 1.3, y + 1.05, x0 - 0.7, y + 1.65, "p")

        # pull-up to vdd
        up = side.mos(x0, y + 3.35, PULL_UP["w"], PULL_UP["l"], 1, "p")
        inner, outer = up["strips"][1], up["strips"][0]
        side.via1(inner, y + 3.56)
        side.rect("met2", inner - 0.16, line_y - 0.16, inner + 0.16, y + 3.72)
        side.via1(outer, y + 3.56)
        side.rect("met2", -VDD_RAIL[1], y + 3.40, outer + 0.16, y + 3.72)
        side.tap(x0 - 1.1, y + 3.35, x0 - 0.6, y + 3.77, "n")
        side.via1(x0 - 0.85, y + 3.56)
        side.rect("nwell", x0 - 1.35, y + 3.1, up["x1"] + 0.24, y + 4.02)
        gx = up["gates"][0]
        side.rect("met1", gx - 0.15, y + 2.66, gx + 0.15, y + 4.40)


def pads(sheet, y):
    """Fixed pads with one vss bottom plate; returns the top of the plate."""
    cap0 = y + 1.04
    stripes = max(1, round(PAD_L / 4))
    sheet.mim(-1.5 - PAD_W, cap0, -1.5, cap0 + PAD_L, stripes, -TANK_X)
    sheet.mim(1.5, cap0, 1.5 + PAD_W, cap0 + PAD_L, stripes, TANK_X)
    sheet.rect("met3", -1.64 - PAD_W, y, 1.64 + PAD_W, cap0 + PAD_L + 0.14)
    sheet.via2(0, y + 0.6, nx=int((2 * PAD_W) / 0.4) - 1)
    sheet.via1(0, y + 0.25, nx=int((2 * PAD_W) / 0.32) - 1)
    sheet.rect("met2", -PAD_W, y + 0.09, PAD_W, y + 0.7)
    sheet.rect("met1", -VSS_RAIL[1] + 0.2, y + 0.05, VSS_RAIL[1] - 0.2, y + 0.45)
    for x in (-(VSS_RAIL[0] + VSS_RAIL[1]) / 2, (VSS_RAIL[0] + VSS_RAIL[1]) / 2):
        sheet.via1(x, y + 0.25)
    for x in (-18.6, -6.0, 6.0, 18.6):
        sheet.tap(x - 0.4, y - 0.05, x + 0.4, y + 0.55, "p")
    return cap0 + PAD_L + 0.14


# TAIL
RAIL_X = [-12.9, -13.8, -14.7, -15.6, -16.5, -17.4]     # met4 risers, left side
RISER = dict(zip(["rail", "leg0", "leg1", "leg2", "leg3", "ref"], RAIL_X))
# met4 risers below the mirror rows, one a net
COLUMN = dict(enb=-4.99, ngate=0.0, cs=2.0, md=5.0, od=6.0, mn=7.0, pd=8.0, pt=9.0, casc=10.0, vb=11.2,
              cx=12.4, k=13.6, kn2=-18.0, ky=-17.0, kn1=-12.0, kmid=-12.4, ksrc=14.6)
EN_X = 17.4
NGATE_X = 18.5                              # met2 spine of the finger gates
STACK_X = -17.6                             # puts XKV's bar under the vb riser
WELL_X = 15.9                               # right edge of the restore and keeper well
TAIL_X = 3.0                                # met3 drops from the NMOS pair sources
TAP_X = (-19.0, -6.0, 6.0, 19.0)


def vss_line(sheet, y, taps=TAP_X):
    """met1 ground line with its substrate taps, tied to both vss rails."""
    sheet.rect("met1", -VSS_RAIL[1] + 0.2, y, VSS_RAIL[1] - 0.2, y + 0.3)
    for x in (-(VSS_RAIL[0] + VSS_RAIL[1]) / 2, (VSS_RAIL[0] + VSS_RAIL[1]) / 2):
        sheet.via1(x, y + 0.15)
    for x in taps:
        sheet.tap(x - 0.4, y - 0.1, x + 0.4, y + 0.4, "p")


def riser(sheet, net, y):
    x = RISER[net]
    sheet.via2(x, y)
    sheet.via3(x, y)


def enable_row(sheet, y):
    w, l, nf = ENABLE["w"], ENABLE["l"], ENABLE["fingers"]
    width = nf * (l + SD) + SD
    device = sheet.mos(-width / 2, y, w, l, nf, "n")
    tail_y, rail_y = y + 1.0, y + w - 1.0
    for k, sx in enumerate(device["strips"]):
        sheet.via1(sx, tail_y if k % 2 == 0 else rail_y)
    sheet.rect("met2", RISER["rail"] - 0.25, rail_y - 0.2, device["x1"], rail_y + 0.2)
    riser(sheet, "rail", rail_y)
    bx0, by0, bx1, by1 = device["bars"][0]
    sheet.rect("met1", bx0, by0, EN_X + 0.25, by1)
    sheet.stack(EN_X, (by0 + by1) / 2, 1, 4)
    sheet.label("met1", "en", (bx0 + bx1) / 2, (by0 + by1) / 2)
    en_y = (by0 + by1) / 2

    # keep-alive leg beside it, drain on the tail track
    keep = sheet.mos(4.0, tail_y - KEEP_ALIVE["w"] / 2, KEEP_ALIVE["w"], KEEP_ALIVE["l"], 1, "n")
    sheet.via1(keep["strips"][0], tail_y)
    sheet.rect("met2", -TAIL_X - 0.25, tail_y - 0.2, keep["strips"][0] + 0.2, tail_y + 0.2)
    sheet.rect("met1", keep["strips"][1] - 0.13, y - 0.75, keep["strips"][1] + 0.13, keep["y1"])
    bx0, by0, bx1, by1 = keep["bars"][0]
    sheet.rect("met1", bx0, by0, NGATE_X + 0.2, by1)
    sheet.via1(NGATE_X, (by0 + by1) / 2)
    vss_line(sheet, y - 0.75)
    return dict(tail_y=tail_y, en_y=en_y, gate_y=(by0 + by1) / 2)


def switch_row(sheet, y):
    w, l = LEG_SWITCH["w"], LEG_SWITCH["l"]
    strips, gates = [], []
    for bit, count in enumerate(LEG_SWITCHES):
        for k in range(count):
            if not strips:
                strips.append(f"leg{bit}")
            gates.append(bit)
            strips.append("rail" if strips[-1] != "rail" else f"leg{bit}")
    nf = len(gates)
    width = nf * (l + SD) + SD
    runs = []
    for k, bit in enumerate(gates):
        if runs and runs[-1][2] == bit:
            runs[-1][1] = k
        else:
            runs.append([k, k, bit])
    # neighbouring runs alternate sides, since two widened bars on adjacent gates would be too close
    sides = ["top" if i % 2 == 0 else "bottom" for i in range(len(runs))]
    device = sheet.mos(-width / 2, y, w, l, nf, "n", bars=[(a, b, side) for (a, b, _), side in zip(runs, sides)])
    order = ["rail", "leg0", "leg1", "leg2", "leg3"]
    track = {net: y + 0.35 + 0.6 * i for i, net in enumerate(order)}
    for sx, net in zip(device["strips"], strips):
        sheet.via1(sx, track[net])
    for net in order:
        right = max(sx for sx, n in zip(device["strips"], strips) if n == net)
        sheet.rect("met2", RISER[net] - 0.25, track[net] - 0.15, right + 0.2, track[net] + 0.15)
        riser(sheet, net, track[net])
    for (a, b, bit), box in zip(runs, device["bars"]):
        sheet.label("met1", f"amp{bit}", (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    vss_line(sheet, y - 1.5)
    return device["bars"][0][3]


def mirror_plan():
    """Fingers paired on shared drains and spread over the rows; diode pairs in the middle row."""
    groups = [("rail", ALWAYS_ON)] + [(f"leg{bit}", n) for bit, n in enumerate(LEG_FINGERS)]
    rows = [[] for _ in range(MIRROR_ROWS)]
    middle = MIRROR_ROWS // 2
    rows[middle] += [("ref", "g")] * (DIODE_FINGERS // 2)
    singles = []
    turn = 0
    for net, count in groups:
        for _ in range(count // 2):
            rows[turn % MIRROR_ROWS].append((net, "ngate"))
            turn += 1
        if count % 2:
            singles.append(net)
    assert len(singles) <= 2, "at most two groups may have an odd finger count"
    plans = []
    for index, tokens in enumerate(rows):
        counts = {}
        for net, gate in tokens:
            counts[net] = counts.get(net, 0) + 1
        seen, placed = {}, []
        for net, gate in tokens:
            i = seen.get(net, 0)
            seen[net] = i + 1
            position = (i + 0.5) / counts[net]
            placed.append((0.5 if net == "ref" else position, net, gate))
        placed.sort(key=lambda item: (item[0], item[1]))
        ends = singles if index == 0 else []
        plans.append(([(net, gate) for _, net, gate in placed], ends))
    return plans


def mirror_row(sheet, y, tokens, ends):
    """Shared-source fingers with a shorted dummy at each end."""
    left = ends[0] if len(ends) > 0 else None
    right = ends[1] if len(ends) > 1 else None
    strips, gates = [], []
    if left:
        strips += [left, left, "vss"]
        gates += [("dummy", left), (left, "ngate")]
    else:
        strips += ["vss", "vss"]
        gates += [("dummy", "vss")]
    for net, gate in tokens:
        strips += [net, "vss"]
        gates += [(net, gate), (net, gate)]
    if right:
        strips += [right, right]
        gates += [(right, "ngate"), ("dummy", right)]
    else:
        strips += ["vss"]
        gates += [("dummy", "vss")]
    nf = len(gates)
    w, l = MIRROR["w"], MIRROR["l"]
    runs = []
    for k, (kind, gate) in enumerate(gates):
        key = "dummy" if kind == "dummy" else gate
        if runs and runs[-1][2] == key and key != "dummy":
            runs[-1][1] = k
        else:
            runs.append([k, k, key])
    x0 = RISER["rail"] + 0.5
    device = sheet.mos(x0, y, w, l, nf, "n", bars=[(a, b, "top") for a, b, _ in runs])
    assert device["x1"] < NGATE_X - 0.6, "mirror row too long"

    order = [net for net in ["rail", "leg0", "leg1", "leg2", "leg3", "ref"] if net in strips]
    track = {net: y + 0.25 + 0.5 * i for i, net in enumerate(order)}
    for sx, net in zip(device["strips"], strips):
        if net == "vss":
            sheet.rect("met1", sx - 0.13, y - 0.75, sx + 0.13, y)
        else:
            sheet.via1(sx, track[net])
    for net in order:
        right_end = max(sx for sx, n in zip(device["strips"], strips) if n == net)
        sheet.rect("met2", RISER[net] - 0.25, track[net] - 0.15, right_end + 0.2, track[net] + 0.15)
        riser(sheet, net, track[net])

    gate_y = y + w + 1.1
    sheet.rect("met2", x0, gate_y - 0.15, NGATE_X + 0.16, gate_y + 0.15)
    diode_x = None
    for (a, b, key), box in zip(runs, device["bars"]):
        cx, cy = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
        if key == "ngate":
            sheet.via1(cx, cy)
            sheet.rect("met2", cx - 0.16, cy, cx + 0.16, gate_y)
        elif key == "g":
            sheet.via1(cx, cy)
            sheet.via2(cx, cy)
            sheet.via3(cx, cy)
            diode_x = cx
        else:
            # dummy: tie the gate to the outer strip beside it
            k = a
            outer = device["strips"][0] if k == 0 else device["strips"][-1]
            sheet.rect("met1", outer - 0.13, y + w - 0.1, outer + 0.13, box[3])
            sheet.rect("met1", min(outer - 0.13, box[0]), box[1], max(outer + 0.13, box[2]), box[3])
    vss_line(sheet, y - 0.75, taps=(-19.0, 19.0))
    for sx, net in list(zip(device["strips"], strips))[2::8]:
        if net == "vss":
            sheet.tap(sx - 0.4, y - 0.85, sx + 0.4, y - 0.35, "p")
    return dict(top=gate_y + 0.15, diode_x=diode_x, ref_y=track.get("ref"))


# ROWS OF FINGERS
def row(sheet, x, y, size, kind, strips, gates, sides=None, bare=()):
    """Fingers of one size on one diffusion, each strip and gate named by its net.

    Neighbouring gates of one net share a bar, on the side that sides gives for the
    net (top by default). A bar at either end on the net of the end strip is tied to it."""
    w, l = size["w"], size["l"]
    sides = sides or {}
    runs = []
    for k, net in enumerate(gates):
        if runs and runs[-1][2] == net:
            runs[-1][1] = k
        else:
            runs.append([k, k, net])
    bars = [(a, b, sides.get(net, "top")) for a, b, net in runs]
    device = sheet.mos(x, y, w, l, len(gates), kind, bars=bars,
                       bare=[k for k, net in enumerate(strips) if net in bare])
    device["nets"] = strips
    device["runs"] = [(net, side, box) for (a, b, net), (_, _, side), box in zip(runs, bars, device["bars"])]
    for (a, b, net), (_, _, side), box in zip(runs, bars, device["bars"]):
        for gate, strip in ((0, 0), (len(gates) - 1, len(gates))):
            if a <= gate <= b and strips[strip] == net:
                tie(sheet, device, strip, box, side)
    if size.get("lvt"):
        sheet.rect("lvtn", x - 0.18, y - 0.18, device["x1"] + 0.18, y + w + 0.18)
    return device


def tie(sheet, device, strip, box, side):
    """met1 from a strip round to the bar beside it."""
    sx = device["strips"][strip]
    if side == "top":
        sheet.rect("met1", sx - 0.13, device["y1"] - 0.1, sx + 0.13, box[3])
    else:
        sheet.rect("met1", sx - 0.13, box[1], sx + 0.13, device["y0"] + 0.1)
    sheet.rect("met1", min(sx - 0.13, box[0]), box[1], max(sx + 0.13, box[2]), box[3])


def track(sheet, device, net, y, reach=()):
    """met2 along the row at y, on every strip of net, as wide as a via2 landing so that
    no notch opens between landings. Tracks stand 0.55 apart."""
    xs = [sx for sx, n in zip(device["strips"], device["nets"]) if n == net]
    for sx in xs:
        sheet.via1(sx, y)
    xs += list(reach)
    sheet.rect("met2", min(xs) - 0.185, y - 0.185, max(xs) + 0.185, y + 0.185)


def line(sheet, device, net, reach=()):
    """met1 joining the bars of net, out to reach; returns its centre."""
    boxes = [box for n, _, box in device["runs"] if n == net]
    xs = [b[0] for b in boxes] + [b[2] for b in boxes] + [x + sign * 0.16 for x in reach for sign in (-1, 1)]
    y0, y1 = boxes[0][1], boxes[0][3]
    sheet.rect("met1", min(xs), y0, max(xs), y1)
    return (y0 + y1) / 2


def strap(sheet, device, net, y):
    """met1 from every strip of net to a supply line at y."""
    for sx, n in zip(device["strips"], device["nets"]):
        if n == net:
            sheet.rect("met1", sx - 0.13, min(y, device["y0"]), sx + 0.13, max(y, device["y1"]))


def vdd_line(sheet, y, taps):
    """met1 supply line with its well taps, tied to both vdd rails."""
    sheet.rect("met1", -VDD_RAIL[1] + 0.2, y, VDD_RAIL[1] - 0.2, y + 0.3)
    for x in (-(VDD_RAIL[0] + VDD_RAIL[1]) / 2, (VDD_RAIL[0] + VDD_RAIL[1]) / 2):
        sheet.via1(x, y + 0.15)
    for x in taps:
        sheet.tap(x - 0.4, y - 0.1, x + 0.4, y + 0.4, "n")


class Risers:
    """met4 risers, one a net, each at the x its table gives."""

    def __init__(self, sheet, x):
        self.sheet, self.x, self.ys = sheet, dict(x), {}

    def join(self, net, y, bottom=4):
        """Stack from layer bottom up to the riser at y; bottom 4 only marks a reach."""
        self.sheet.stack(self.x[net], y, bottom, 4)
        self.ys.setdefault(net, []).append(y)

    def draw(self):
        for net, ys in self.ys.items():
            x = self.x[net]
            self.sheet.rect("met4", x - 0.25, min(ys) - 0.25, x + 0.25, max(ys) + 0.25)


# SWITCHES
# Each group: kind, size, strip nets, gate net; one bar under its fingers
SWITCHES = [
    ("n", BLOCK, ("iref", "g", "iref"), "en"),     # XB
    ("n", PATH, ("g", "casc"), "en"),              # XPATH
    ("n", INVERTER, ("enb", "vss"), "en"),         # XIN
    ("n", SLEEP, ("mn", "k", "g"), "enb"),         # XMK, XGK
    ("n", SLEEP, ("k", "ngate"), "enb"),           # XNK
    ("n", PATH, ("md", "mn"), "en"),               # XRD
    ("n", PATH, ("od", "ngate"), "en"),            # XRE
    ("n", SLEEP, ("cx", "vss"), "enb"),            # XRC
    ("p", SLEEP, ("enb", "vdd"), "en"),            # XIP
]
CHANNEL = ["enb", "mn", "md", "od", "cx", "casc", "ngate", "en", "iref", "g", "k"]
SWITCH_START = -19.5


def switches(sheet, top, risers):
    """One row of small devices hanging from top over a met3 channel, with the block
    switch's nets below its long fingers."""
    level = {net: top - 5.4 - 0.9 * i for i, net in enumerate(CHANNEL)}
    reach = {net: [] for net in CHANNEL}
    vss_y, vdd_y = top + 0.45, top + 1.25

    def drop(net, x, y, shift=0.0):
        sheet.via1(x, y)
        sheet.rect("met2", x - 0.16, min(y, level[net]), x + 0.16, max(y, level[net]))
        sheet.via2(x + shift, level[net])
        reach[net].append(x + shift)

    x, well = SWITCH_START, None
    for kind, size, nets, gate in SWITCHES:
        if kind == "p" and well is None:
            well, n_end = x + 0.3, x - 1.4
            x += 1.3
        w = size["w"]
        y0 = top - w
        device = row(sheet, x, y0, size, kind, list(nets), [gate] * (len(nets) - 1), sides={gate: "bottom"})
        # strips 0.48 apart: the outer via2 step outwards, so that a drop passing them keeps
        # its space, and the middle strip's net runs lowest
        strips = device["strips"]
        for sx, net in zip(strips, nets):
            if net == "vss":
                sheet.rect("met1", sx - 0.13, y0, sx + 0.13, vss_y + 0.3)
            elif net == "vdd":
                sheet.via1(sx, y0 + w / 2)
                sheet.rect("met2", sx - 0.16, y0 + w / 2, sx + 0.16, vdd_y + 0.3)
            else:
                drop(net, sx, y0 + w / 2, {strips[0]: -0.1, strips[-1]: 0.1}.get(sx, 0.0))
            if net == "iref" and sx == strips[0]:
                sheet.label("met1", "iref", sx, y0 + w / 2)
        bx0, by0, bx1, by1 = device["bars"][0]
        gx = device["x1"] + 0.5
        sheet.rect("met1", bx0, by0, gx + 0.16, by1)
        drop(gate, gx, (by0 + by1) / 2)
        x = device["x1"] + 1.4

    # well, taps and supplies
    deepest = max(size["w"] for kind, size, _, _ in SWITCHES if kind == "p")
    sheet.tap(well - 0.25, top - 0.42, well + 0.25, top, "n")
    sheet.via1(well, top - 0.21)
    sheet.rect("met2", well - 0.16, top - 0.21, well + 0.16, vdd_y + 0.3)
    sheet.rect("nwell", well - 0.5, top - deepest - 0.4, x + 0.3, top + 0.3)
    sheet.rect("met2", -VDD_RAIL[1], vdd_y, x, vdd_y + 0.3)
    vss_line(sheet, vss_y, taps=(SWITCH_START, (SWITCH_START + n_end) / 2, n_end))

    # sink resistor XRI, nbias at its left end
    (left_x, left_y), (right_x, right_y) = sheet.resistor(x + 2.0, top - 2.0, SINK_RES)
    sheet.label("met1", "nbias", left_x, left_y)
    drop("ngate", right_x, right_y)

    # channel
    for net in CHANNEL:
        if net in risers.x:
            reach[net].append(risers.x[net])
            risers.join(net, level[net], 3)
    reach["ngate"].append(NGATE_X)
    sheet.via2(NGATE_X, level["ngate"])
    for net, xs in reach.items():
        sheet.rect("met3", min(xs) - 0.25, level[net] - 0.25, max(xs) + 0.25, level[net] + 0.25)
    return dict(bottom=level[CHANNEL[-1]] - 0.25, ngate_y=level["ngate"])


# VARACTOR BIAS
def varactor_bias(sheet, top, varbias_y):
    """XVB, XVD, XVE and XVF hang under the enable row's ground line, bars below; the PMOS
    mirror XVP, XVO1-8 and the sleep switch XVU sit in a well under them. varbias rises on
    met4 at the axis to the varactor. Returns the lowest y used."""
    y1 = top - 0.5
    switch = LEG_SWITCH["w"]
    xvb = row(sheet, -12.0, y1 - switch, LEG_SWITCH, "n", ["vss", "vds", "vss"], ["en", "en"], sides={"en": "bottom"})
    xvd = row(sheet, xvb["x1"] + 0.8, y1 - VB_DIODE["w"], VB_DIODE, "n", ["vds", "varbias"], ["varbias"],
              sides={"varbias": "bottom"})
    xve = row(sheet, 4.0, y1 - switch, LEG_SWITCH, "n", ["vfd", "vpg"], ["en"], sides={"en": "bottom"})
    xvf = row(sheet, xve["x1"] + 0.8, y1 - MIRROR["w"], MIRROR, "n", ["vss", "vfd", "vss"], ["ngate"] * VB_FINGERS,
              sides={"ngate": "bottom"})
    for device in (xvb, xvf):
        strap(sheet, device, "vss", top + 0.15)
    track(sheet, xvb, "vds", y1 - 0.45, reach=[xvd["strips"][0]])
    sheet.via1(xvd["strips"][0], y1 - 0.45)
    track(sheet, xve, "vfd", y1 - 0.45, reach=[xvf["strips"][1]])
    sheet.via1(xvf["strips"][1], y1 - 0.45)
    track(sheet, xvd, "varbias", y1 - 1.2, reach=[0.0])
    sheet.stack(0.0, y1 - 1.2, 2, 4)

    # en on met2 to its riser, ngate on met1 to its spine
    en_y = (xvb["bars"][0][1] + xvb["bars"][0][3]) / 2
    for device in (xvb, xve):
        bx0, by0, bx1, by1 = device["bars"][0]
        sheet.via1((bx0 + bx1) / 2, en_y)
    sheet.rect("met2", (xvb["bars"][0][0] + xvb["bars"][0][2]) / 2 - 0.16, en_y - 0.16, EN_X + 0.185, en_y + 0.16)
    sheet.stack(EN_X, en_y, 2, 4)
    ngate_y = line(sheet, xvf, "ngate", reach=[NGATE_X])
    sheet.via1(NGATE_X, ngate_y)

    # PMOS mirror, bar up, XVP's drain tied to it
    pmos_top = y1 - MIRROR["w"] - 0.67 - 1.17
    y0 = pmos_top - VB_PMOS["w"]
    strips = ["vdd", "vpg"] + ["vdd", "varbias"] * VB_OUTPUTS + ["vdd"]
    mirror = row(sheet, -8.0, y0, VB_PMOS, "p", strips, ["vpg"] * (len(strips) - 1))
    tie(sheet, mirror, 1, mirror["bars"][0], "top")
    level = row(sheet, mirror["x1"] + 0.9, y0, SLEEP, "p", ["varbias", "vdd"], ["en"])
    vb_y = y0 + 0.5
    track(sheet, mirror, "varbias", vb_y, reach=[level["strips"][0]])
    sheet.via1(level["strips"][0], vb_y)
    sheet.stack(0.0, vb_y, 2, 4)
    sheet.rect("met4", -0.25, vb_y - 0.25, 0.25, varbias_y + 0.25)

    # vpg and the sleep switch's en on met3
    vx = xve["strips"][1]
    sheet.via1(vx, y1 - 1.5)
    sheet.via2(vx, y1 - 1.5)
    bx0, by0, bx1, by1 = mirror["bars"][0]
    sheet.via1(vx, (by0 + by1) / 2)
    sheet.via2(vx, (by0 + by1) / 2)
    sheet.rect("met3", vx - 0.25, (by0 + by1) / 2, vx + 0.25, y1 - 1.5)
    bx0, by0, bx1, by1 = level["bars"][0]
    gx, gy = (bx0 + bx1) / 2, (by0 + by1) / 2
    sheet.stack(gx, gy, 1, 3)
    sheet.via2(gx, en_y)
    sheet.rect("met3", gx - 0.25, gy, gx + 0.25, en_y)

    vdd_y = y0 - 1.25
    for device in (mirror, level):
        strap(sheet, device, "vdd", vdd_y + 0.15)
    vdd_line(sheet, vdd_y, taps=(-10.0, 0.0, 8.5))
    sheet.rect("nwell", -12.0, vdd_y - 0.5, level["x1"] + 1.0, pmos_top + 0.87)
    return vdd_y - 0.6


# RESTORE
MIRROR_ORDER = "MOOMMOOMMOOMMOOM"           # XRM and XRO pairs on shared drains, common centroid
PAIR_ORDER = "ABABABABBABABABA"             # XRA and XRB pairs on shared drains, common centroid
ROW_X = -19.6


def restore_mirror(sheet, y, risers):
    """XRM and XRO interleaved with a dummy at each end, then the cascodes XC1-4."""
    strips, gates = ["vss", "vss"], ["vss"]
    for unit in MIRROR_ORDER:
        strips += ["md" if unit == "M" else "od", "vss"]
        gates += ["mn", "mn"]
    strips.append("vss")
    gates.append("vss")
    mirror = row(sheet, ROW_X, y, MIRROR, "n", strips, gates)
    cascode = row(sheet, mirror["x1"] + 0.7, y, MIRROR, "n", ["ref", "casc"] * 2 + ["ref"], ["vb"] * 4)

    for i, (device, net) in enumerate([(mirror, "md"), (mirror, "od"), (cascode, "ref"), (cascode, "casc")]):
        track(sheet, device, net, y + 0.5 + 0.55 * i, reach=[risers.x[net]])
        risers.join(net, y + 0.5 + 0.55 * i, 2)
    mn_y = line(sheet, mirror, "mn")
    risers.join("mn", mn_y, 1)
    sheet.label("met1", "mn", risers.x["mn"], mn_y)
    risers.join("vb", line(sheet, cascode, "vb", reach=[risers.x["vb"]]), 1)

    strap(sheet, mirror, "vss", y - 0.75)
    vss_line(sheet, y - 0.75, taps=(-19.0, mirror["x1"] + 0.1, 19.0))
    return y - 0.85


def restore_pair(sheet, top, risers):
    """XRA and XRB in one lvt row, with the tail fingers XRT beside it; vdd line below."""
    w = RESTORE_PAIR["w"]
    y = top - w - 0.67
    strips, gates = ["cs", "cs"], ["cs"]
    for unit in PAIR_ORDER:
        strips += ["mn" if unit == "A" else "ngate", "cs"]
        gates += ["g", "g"] if unit == "A" else ["ngate", "ngate"]
    strips.append("cs")
    gates.append("cs")
    pair = row(sheet, ROW_X, y, RESTORE_PAIR, "p", strips, gates, sides={"ngate": "bottom", "cs": "bottom"})
    nf = RESTORE_TAIL["fingers"]
    tail = row(sheet, pair["x1"] + 0.65, y, RESTORE_TAIL, "p", ["vdd", "pd"] * ((nf + 1) // 2), ["pt"] * nf)

    for device, net, ty in ((pair, "cs", y + 0.5), (pair, "mn", y + 1.05), (pair, "ngate", y + 1.6), (tail, "pd", y + 0.5)):
        track(sheet, device, net, ty, reach=[risers.x[net]])
        risers.join(net, ty, 2)
    for net, reach in (("g", [risers.x["g"]]), ("ngate", [])):
        line_y = line(sheet, pair, net, reach=reach)
        risers.join(net, line_y, 1)
        sheet.label("met1", net, risers.x[net], line_y)
    risers.join("pt", line(sheet, tail, "pt"), 1)

    vdd_y = y - 1.25
    strap(sheet, tail, "vdd", vdd_y)
    vdd_line(sheet, vdd_y, taps=(-19.0, -6.0, 6.0, 14.5))
    return dict(y=y, vdd_y=vdd_y)


def restore_tail(sheet, top, risers):
    """The enable T turned on its side, inner switch XRS2 over outer XRS with both bars up
    the left side on the enb riser, and the PMOS bias stack XRP beside them."""
    left = risers.x["enb"] + 0.485
    y = top - 0.5
    for size, nets in ((RESTORE_INNER, ["cx", "cs", "cx"]), (RESTORE_OUTER, ["pd", "cx", "pd", "cx", "pd"])):
        nf = size["fingers"]
        y -= nf * (size["l"] + SD) + SD
        switch = sheet.rotated(lambda s: s.mos(0, 0, size["w"], size["l"], nf, "p"), left + size["w"], y)
        for strip, net in zip(switch["strips"], nets):
            risers.join(net, y + strip, 1)
        bx0, by0, bx1, by1 = switch["bars"][0]
        risers.join("enb", y + (bx0 + bx1) / 2, 1)
        y -= 0.7

    base = y + 0.7
    inner = [f"rp{k}" for k in range(1, STACK)]
    stack = row(sheet, ROW_X, base, BIAS_P, "p", ["pt"] + inner + ["vdd"], ["pt"] * STACK,
                sides={"pt": "bottom"}, bare=inner)
    strap(sheet, stack, "vdd", top + 0.15)
    risers.join("pt", line(sheet, stack, "pt", reach=[risers.x["pt"]]), 1)
    return base - 0.7


# KEEPER
def keeper_pmos(sheet, top, risers):
    """Start-up devices and the restore's MOS capacitor under a vdd line, then the
    mirror XKP1-3 as two rows about a second vdd line, XKP3's fingers on the diagonal."""
    tops = top - 0.5                        # device tops under the line
    vdd_line(sheet, top, taps=(-19.0, -14.0, 1.0, 14.0))

    # start-up and capacitor, bars below
    start = row(sheet, ROW_X, tops - START_P["w"], START_P, "p", ["ky", "vdd"], ["kn2"], sides={"kn2": "bottom"})
    pull = row(sheet, start["x1"] + 0.64, tops - START_PULL["w"], START_PULL, "p", ["kn1", "vdd"], ["ky"],
               sides={"ky": "bottom"})
    cap = row(sheet, pull["x1"] + 0.74, tops - BIAS_CAP["w"], BIAS_CAP, "p", ["vdd"] * 3, ["pt"] * 2,
              sides={"pt": "bottom"})
    for device in (start, pull, cap):
        strap(sheet, device, "vdd", top + 0.15)
    middle = tops - START_P["w"] / 2
    track(sheet, start, "ky", middle, reach=[risers.x["ky"]])
    track(sheet, pull, "kn1", middle, reach=[risers.x["kn1"]])
    risers.join("ky", middle, 2)
    risers.join("kn1", middle, 2)
    risers.join("kn2", line(sheet, start, "kn2"), 1)
    bx0, by0, bx1, by1 = pull["bars"][0]
    gx, gy = (bx0 + bx1) / 2, (by0 + by1) / 2
    sheet.via1(gx, gy)
    sheet.rect("met2", risers.x["ky"] - 0.16, gy - 0.15, gx + 0.16, gy + 0.15)
    sheet.rect("met2", risers.x["ky"] - 0.16, gy, risers.x["ky"] + 0.16, middle)
    risers.join("pt", line(sheet, cap, "pt"), 1)

    # mirror, bars outside
    w = KEEPER_P["w"]
    upper = cap["y0"] - 1.64 - w
    lower = upper - 1.75 - w
    first = row(sheet, ROW_X, upper, KEEPER_P, "p", ["kn1", "vdd", "vb"], ["kn2"] * 2)
    second = row(sheet, ROW_X, lower, KEEPER_P, "p", ["vb", "vdd", "kn2"], ["kn2"] * 2, sides={"kn2": "bottom"})
    for device, net, ty in ((first, "kn1", upper + 0.5), (first, "vb", upper + 1.05),
                            (second, "vb", lower + 0.5), (second, "kn2", lower + 1.05)):
        track(sheet, device, net, ty, reach=[risers.x[net]])
        risers.join(net, ty, 2)
    risers.join("kn2", line(sheet, first, "kn2"), 1)
    risers.join("kn2", line(sheet, second, "kn2"), 1)
    vdd_y = upper - 1.25
    strap(sheet, first, "vdd", vdd_y + 0.15)
    strap(sheet, second, "vdd", vdd_y + 0.15)
    vdd_line(sheet, vdd_y, taps=(-19.0, -6.0, 6.0, 14.5))
    return lower - 0.4


def keeper_nmos(sheet, top, risers):
    """XKN2's eight units, then XKN1 with the start-up pull-down and the vb capacitor,
    then one row for XKV, XKS01-16 and XRN01-16 back to back, and the triode stack."""
    vss_line(sheet, top - 0.4, taps=(-19.0, -6.0, 6.0, 19.0))
    w = KEEPER_N["w"]
    y = top - 0.8 - 0.67 - w
    units = row(sheet, ROW_X, y, KEEPER_N, "n", ["ksrc", "kn2"] * 4 + ["ksrc"], ["kn1"] * 8)
    for net, ty in (("kn2", y + 0.5), ("ksrc", y + 1.05)):
        track(sheet, units, net, ty, reach=[risers.x[net]])
        risers.join(net, ty, 2)
    risers.join("kn1", line(sheet, units, "kn1"), 1)

    # XKU1, XKN1, XKC on one vss line
    y -= 0.45 + 0.67 + w
    start = row(sheet, ROW_X, y, START_N, "n", ["ky", "k"], ["kn2"])
    diode = row(sheet, start["x1"] + 0.64, y, KEEPER_N, "n", ["kn1", "vss"], ["kn1"])
    cap = row(sheet, 0.5, y, KEEPER_CAP, "n", ["vss"] * 3, ["vb"] * 2)
    middle = y + START_N["w"] / 2
    track(sheet, start, "ky", middle, reach=[risers.x["ky"]])
    track(sheet, start, "k", middle, reach=[risers.x["k"]])
    risers.join("ky", middle, 2)
    risers.join("k", middle, 2)
    risers.join("kn2", line(sheet, start, "kn2"), 1)
    risers.join("kn1", line(sheet, diode, "kn1"), 1)
    risers.join("vb", line(sheet, cap, "vb", reach=[risers.x["vb"]]), 1)
    for device in (diode, cap):
        strap(sheet, device, "vss", y - 0.75)
    vss_line(sheet, y - 0.75, taps=(-19.0, -6.0, 14.0, 19.0))

    # pt rn1..rn15 vss ks15..ks1 k vb k vb k, gates on k but XKV's four on vb
    y -= 0.95 + 0.67 + 0.1 + MIRROR["w"]
    inner = [f"rn{k}" for k in range(1, STACK)] + [f"ks{k}" for k in range(1, STACK)]
    strips = ["pt"] + inner[:STACK - 1] + ["vss"] + inner[STACK - 1:][::-1] + ["k", "vb", "k", "vb", "k"]
    stacks = row(sheet, STACK_X, y, MIRROR, "n", strips, ["k"] * 2 * STACK + ["vb"] * 4, bare=inner)
    # XKS01's gate drops to the k track beside XKV, whose bar is too near for a met1 tie
    jog = stacks["strips"][2 * STACK] - 1.0
    for net, ty in (("pt", y + 0.5), ("k", y + 1.05), ("vb", y + 1.6)):
        track(sheet, stacks, net, ty, reach=[risers.x[net]] + ([jog] if net == "k" else []))
        risers.join(net, ty, 2)
    gate_y = line(sheet, stacks, "k")
    sheet.via1(jog, gate_y)
    sheet.rect("met2", jog - 0.16, y + 1.05, jog + 0.16, gate_y)
    risers.join("vb", line(sheet, stacks, "vb"), 1)
    sheet.label("met2", "k", jog, y + 1.05)
    strap(sheet, stacks, "vss", y - 0.75)
    vss_line(sheet, y - 0.75, taps=(-19.0, -6.0, 14.0, 19.0))

    # triode stack, gates on vdd, in two rows joined on met2 at kt2
    upper = y - 0.95 - 0.67 - 0.1 - TRIODE["w"]
    lower = upper - 2.1
    first = row(sheet, ROW_X, upper, TRIODE, "n", ["kmid", "kt1", "kt2"], ["vdd"] * 2, bare=["kt1"])
    second = row(sheet, ROW_X, lower, TRIODE, "n", ["vss", "kt3", "kt2"], ["vdd"] * 2, bare=["kt3"])
    joint = first["strips"][2]
    sheet.via1(joint, upper + 0.5)
    sheet.via1(joint, lower + 0.5)
    sheet.rect("met2", joint - 0.16, lower + 0.5, joint + 0.16, upper + 0.5)
    rail = (VDD_RAIL[0] + VDD_RAIL[1]) / 2
    for device in (first, second):
        sheet.via1(rail, line(sheet, device, "vdd", reach=[rail]))
    track(sheet, first, "kmid", upper + 0.5, reach=[risers.x["kmid"]])
    risers.join("kmid", upper + 0.5, 2)
    strap(sheet, second, "vss", lower - 0.75)
    vss_line(sheet, lower - 0.75, taps=(-6.0, 6.0, 19.0))
    return lower - 0.85


def keeper_resistor(sheet, top, risers):
    """XKR1-7 as one meander of straight strips, ksrc at the top right, kmid at the bottom left."""
    right = risers.x["ksrc"]
    x = right - KEEPER_RES - 3.08
    ys = [top - 1.5 - 2.4 * k for k in range(KEEPER_STRIPS)]
    ends = [sheet.resistor(x, y, KEEPER_RES) for y in ys]
    for k in range(KEEPER_STRIPS - 1):
        side = 0 if k % 2 == 0 else 1
        (x_a, y_a), (_, y_b) = ends[k][side], ends[k + 1][side]
        sheet.rect("met1", x_a - 0.145, y_b, x_a + 0.145, y_a)
    risers.join("ksrc", ys[0], 1)
    risers.join("kmid", ys[-1], 1)
    return ys[-1] - 1.5


# CORE
def build():
    library = gdstk.Library()
    cell = library.new_cell("vco_core")
    sheet = Sheet(cell)

    # top down: PMOS pair, varactor, bank, pads, NMOS pair, tail
    top_edge = 0.0
    pmos = pmos_pair(sheet, top_edge - 1.0 - (2 * PAIR_P["w"] + 1.7 + 0.67))
    varactor_y = pmos["lower"] - 7.8
    tuning = varactor(sheet, varactor_y)
    unit_y = [tuning["bottom"] - 0.6 - (len(BIT_ORDER) - i) * UNIT_PITCH for i in range(len(BIT_ORDER))]
    for y, bit in zip(unit_y, BIT_ORDER):
        bank_unit(sheet, y, bit)
    couplers(sheet, tuning["bar_y"] + 0.25, unit_y[-1] + UNIT_PITCH - 0.5, [y + 2.55 for y in unit_y])
    pad_y = unit_y[0] + 0.61 - 1.22 - (1.18 + PAD_L)
    pads(sheet, pad_y)
    nmos = quad(sheet, pad_y - 1.3 - 1.335 - 2 * PAIR_N["w"] - 1.7, PAIR_N, "n", TAIL_X + 0.16)

    # band lines rise from the lowest unit to the top edge
    for x in BAND_X:
        sheet.rect("met3", x - 0.25, unit_y[0] + 2.5, x + 0.25, top_edge)
    for bit, x in enumerate(BAND_X):
        sheet.label("met3", f"band{bit}", x, top_edge - 0.3)

    # tail
    enable_y = nmos["lower"] - 8.1
    enable = enable_row(sheet, enable_y)
    risers = Risers(sheet, {**RISER, **COLUMN, "en": EN_X})
    risers.join("rail", enable_y + ENABLE["w"] - 1.0)
    risers.join("en", enable["en_y"])
    for x, cy in nmos["buses"]:
        x -= 0.16 if x > 0 else -0.16
        sheet.via1(x, cy)
        sheet.via2(x, cy)
    for sign in (-1, 1):
        x = sign * TAIL_X
        sheet.via2(x, enable["tail_y"])
        sheet.rect("met3", x - 0.25, enable["tail_y"], x + 0.25, max(cy for bx, cy in nmos["buses"] if bx * sign > 0))

    bias_bottom = varactor_bias(sheet, enable_y - 0.75, tuning["varbias_y"])
    switch_y = bias_bottom - 4.4
    switch_row(sheet, switch_y)
    for i, net in enumerate(["rail", "leg0", "leg1", "leg2", "leg3"]):
        risers.join(net, switch_y + 0.35 + 0.6 * i)

    mirror_y = switch_y - MIRROR["w"] - 3.25
    for tokens, ends in mirror_plan():
        mirror = mirror_row(sheet, mirror_y, tokens, ends)
        for i, net in enumerate(n for n in RISER if n in {t[0] for t in tokens} | set(ends)):
            risers.join(net, mirror_y + 0.25 + 0.5 * i)
        if mirror["diode_x"] is not None:
            risers.x["g"] = mirror["diode_x"]
            risers.join("g", mirror_y + MIRROR["w"] + 0.485)
        last_mirror = mirror_y
        mirror_y -= MIRROR["w"] + 2.5

    # restore
    bank = switches(sheet, last_mirror - 2.4, risers)
    sheet.rect("met2", NGATE_X - 0.16, bank["ngate_y"], NGATE_X + 0.16, enable["gate_y"])
    mirror_bottom = restore_mirror(sheet, bank["bottom"] - 7.3, risers)
    pair = restore_pair(sheet, mirror_bottom - 0.35, risers)
    restore_bottom = restore_tail(sheet, pair["vdd_y"], risers)

    # keeper, its PMOS in the restore's well
    well_bottom = keeper_pmos(sheet, restore_bottom - 0.5, risers)
    sheet.rect("nwell", ROW_X - 0.4, well_bottom, WELL_X, pair["y"] + RESTORE_PAIR["w"] + 0.4)
    bottom = keeper_resistor(sheet, keeper_nmos(sheet, well_bottom - 0.5, risers), risers)
    bottom_edge = bottom - 0.6
    risers.draw()

    # tank bars to the top edge, where the coil connects
    for sign, name in ((-1, "tankp"), (1, "tankn")):
        x = sign * TANK_X
        sheet.rect("met4", x - TANK_BAR / 2, nmos["lower"] + 2.25, x + TANK_BAR / 2, top_edge)
        sheet.label("met4", name, x, top_edge - 0.5)

    # supply rails
    for sign in (-1, 1):
        sheet.rect("met2", sign * VSS_RAIL[0], bottom_edge, sign * VSS_RAIL[1], top_edge)
        sheet.rect("met2", sign * VDD_RAIL[0], bottom_edge, sign * VDD_RAIL[1], top_edge)
    sheet.label("met2", "vss", -(VSS_RAIL[0] + VSS_RAIL[1]) / 2, top_edge - 0.5)
    sheet.label("met2", "vdd", -(VDD_RAIL[0] + VDD_RAIL[1]) / 2, top_edge - 0.5)
    sheet.rect("boundary", -EDGE, bottom_edge, EDGE, top_edge)
    blocks = [("PMOS pair", top_edge, varactor_y + 6), ("varactor", varactor_y + 6, unit_y[-1] + UNIT_PITCH),
              ("bank", unit_y[-1] + UNIT_PITCH, pad_y + PAD_L + 1.2), ("pads", pad_y + PAD_L + 1.2, nmos["top"] + 1),
              ("NMOS pair", nmos["top"] + 1, enable_y + ENABLE["w"] + 1), ("enable", enable_y + ENABLE["w"] + 1, enable_y - 0.75),
              ("varactor bias", enable_y - 0.75, bias_bottom), ("tail", bias_bottom, last_mirror - 1),
              ("switches", last_mirror - 1, bank["bottom"]), ("restore", bank["bottom"], restore_bottom),
              ("keeper", restore_bottom, bottom_edge)]
    return library, cell, blocks


def plot(cell, path, blocks):
    """Landscape view, top edge (coil side) on the left."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon

    colours = {(64, 20): "#c8e6c9", (65, 20): "#43a047", (65, 44): "#9ccc65", (66, 20): "#e53935",
               (68, 20): "#42a5f5", (69, 20): "#ab47bc", (70, 20): "#26c6da", (89, 44): "#ffb300",
               (71, 20): "#3949ab"}
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(10, 2.3), dpi=100)
    for key, colour in colours.items():
        for polygon in cell.get_polygons(layer=key[0], datatype=key[1]):
            points = [(-py, px) for px, py in polygon.points]
            axes.add_patch(Polygon(points, closed=True, facecolor=colour, edgecolor="none", alpha=0.5))
    for index, (name, top, bottom) in enumerate(blocks):
        axes.annotate(name, ((-top - bottom) / 2, x1 + 1 + 7 * (index % 2)), ha="center", va="bottom",
                      fontsize=7, annotation_clip=False)
    axes.set_xlim(-y1, -y0)
    axes.set_ylim(x0, x1)
    axes.set_aspect("equal")
    axes.set_xlabel("distance from the coil edge (um)", fontsize=7)
    axes.set_yticks([x0, 0, x1])
    axes.tick_params(labelsize=6)
    figure.tight_layout()
    # the block names sit above the axes, so the saved box must take them in
    figure.savefig(path, bbox_inches="tight")


if __name__ == "__main__":
    root = Path(__file__).resolve().parent.parent
    library, cell, blocks = build()
    out = root / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    library.write_gds(out / "vco_core.gds")
    if "--plot" in sys.argv:
        plot(cell, root / "doc" / "vco_core_layout.png", blocks)
