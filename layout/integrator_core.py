#!/usr/bin/env python3
"""Draws integrator_core (OTA B and the switched-capacitor array) as one flat cell."""

import os
import sys
from pathlib import Path

try:
    import gdstk
except ImportError:  # KLayout's own Python, which only draws the picture
    gdstk = None

# sky130A GDS layers (klayout/tech/sky130A.map)
NWELL, DIFF, TAP, POLY, POLYRES = (64, 20), (65, 20), (65, 44), (66, 20), (66, 13)
LICON, LI, MCON, M1, VIA1 = (66, 44), (67, 20), (67, 44), (68, 20), (68, 44)
M2, VIA2, M3, VIA3, M4 = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM, NSDM, PSDM, LVTN, NPC, RPM = (89, 44), (93, 44), (94, 20), (125, 44), (95, 20), (86, 20)
BOUNDARY, M3_TEXT = (235, 4), (70, 5)

PORTS = ("vcds vrefp vrefn vcm ibias amp_inn amp_out vint int_rst test p1 p2 p1d p1d_b "
         "sin sin_b sref sref_b dp dp_b dn dn_b vdd vss").split()

# The schematic's devices, one line each: model, total w, l, drawn fingers, drain, gate, source,
# body. The fingers are parallel devices, which LVS adds up again.
DEVICES = {
    # OTA B (integrator_ota, inp = vcm, inn = amp_inn, out = amp_out)
    "mb0": ("nfet_01v8", 2, 1, 2, "ibias", "ibias", "vss", "vss"),
    "mb1": ("nfet_01v8", 1, 1, 1, "vbp1", "ibias", "vss", "vss"),
    "mb3": ("nfet_01v8", 0.5, 1, 1, "vbp2", "ibias", "vss", "vss"),
    "mb4": ("nfet_01v8", 0.5, 1, 1, "vbc", "ibias", "vss", "vss"),
    "mp1": ("pfet_01v8_lvt", 5.64, 2, 1, "vbp1", "vbp1", "vdd", "vdd"),
    "mpr1": ("pfet_01v8_lvt", 14.7, 2, 4, "vsr", "vbp1", "vdd", "vdd"),
    "mpr2": ("pfet_01v8_lvt", 11.025, 2, 3, "vbn2", "vbp1", "vdd", "vdd"),
    "mrdc": ("nfet_01v8", 6, 1, 1, "vsr", "vbn2", "drd", "vss"),
    "mrd": ("nfet_01v8", 5, 1, 1, "drd", "vsr", "vss", "vss"),
    "mrs": ("nfet_01v8", 5, 1, 1, "nrep", "vsr", "vss", "vss"),
    "mrc": ("nfet_01v8", 1, 1, 1, "vbn2", "vbn2", "nrep", "vss"),
    "mcap": ("nfet_01v8", 6, 6, 1, "vss", "vbn2", "vss", "vss"),
    "mpbt": ("pfet_01v8_lvt", 0.5, 6, 1, "pbt", "vbp2", "vdd", "vdd"),
    "mpbs": ("pfet_01v8_lvt", 1.24, 1, 1, "vbp2", "vbp2", "pbt", "pbt"),
    "m0": ("pfet_01v8_lvt", 60, 2, 10, "tail", "vbp1", "vdd", "vdd"),
    "m1": ("pfet_01v8_lvt", 21.4, 0.5, 4, "pd_l", "vcm", "tail", "tail"),
    "m2": ("pfet_01v8_lvt", 21.4, 0.5, 4, "pd_r", "amp_inn", "tail", "tail"),
    "mbc": ("pfet_01v8_lvt", 2.82, 4, 1, "vbc", "vbc", "tail", "tail"),
    "m11": ("pfet_01v8_lvt", 10.8, 0.35, 2, "fold_l", "vbc", "pd_l", "pd_l"),
    "m12": ("pfet_01v8_lvt", 10.8, 0.35, 2, "fold_r", "vbc", "pd_r", "pd_r"),
    "m7": ("pfet_01v8_lvt", 14.1, 2, 4, "src_l", "vbp1", "vdd", "vdd"),
    "m8": ("pfet_01v8_lvt", 14.1, 2, 4, "src_r", "vbp1", "vdd", "vdd"),
    "m9": ("pfet_01v8_lvt", 6.2, 1, 2, "mirror", "vbp2", "src_l", "src_l"),
    "m10": ("pfet_01v8_lvt", 6.2, 1, 2, "amp_out", "vbp2", "src_r", "src_r"),
    "m5": ("nfet_01v8", 14, 1, 2, "mirror", "vbn2", "fold_l", "vss"),
    "m6": ("nfet_01v8", 14, 1, 2, "amp_out", "vbn2", "fold_r", "vss"),
    "m3": ("nfet_01v8", 15, 1, 3, "fold_l", "mirror", "vss", "vss"),
    "m4": ("nfet_01v8", 15, 1, 3, "fold_r", "mirror", "vss", "vss"),
    # reset delay and local complements
    "fb1n": ("nfet_01v8", 0.42, 0.15, 1, "int_fb_b", "int_rst", "vss", "vss"),
    "fb1p": ("pfet_01v8", 1, 0.15, 1, "int_fb_b", "int_rst", "vdd", "vdd"),
    "fb2n": ("nfet_01v8", 0.42, 0.15, 1, "int_fb", "int_fb_b", "vss", "vss"),
    "fb2p": ("pfet_01v8", 1, 0.15, 1, "int_fb", "int_fb_b", "vdd", "vdd"),
    "late1n": ("nfet_01v8", 0.42, 0.15, 1, "late_b", "rst_rc", "vss", "vss"),
    "late1p": ("pfet_01v8", 1, 0.15, 1, "late_b", "rst_rc", "vdd", "vdd"),
    "late2n": ("nfet_01v8", 0.42, 0.15, 1, "int_late", "late_b", "vss", "vss"),
    "late2p": ("pfet_01v8", 1, 0.15, 1, "int_late", "late_b", "vdd", "vdd"),
    "late3n": ("nfet_01v8", 0.42, 0.15, 1, "int_late_b", "int_late", "vss", "vss"),
    "late3p": ("pfet_01v8", 1, 0.15, 1, "int_late_b", "int_late", "vdd", "vdd"),
    "inv_testn": ("nfet_01v8", 0.42, 0.15, 1, "test_b", "test", "vss", "vss"),
    "inv_testp": ("pfet_01v8", 1, 0.15, 1, "test_b", "test", "vdd", "vdd"),
    # sampler reference select
    "ssel_pn": ("nfet_01v8_lvt", 3.36, 0.5, 1, "vsref", "test_b", "vrefp", "vss"),
    "ssel_pp": ("pfet_01v8_lvt", 6.72, 0.35, 2, "vsref", "test", "vrefp", "vdd"),
    "ssel_mn": ("nfet_01v8_lvt", 3.36, 0.5, 1, "vsref", "test", "vcm", "vss"),
    "ssel_mp": ("pfet_01v8_lvt", 6.72, 0.35, 2, "vsref", "test_b", "vcm", "vdd"),
    # input plates of Cs and Cr
    "ssinn": ("nfet_01v8_lvt", 1.68, 0.5, 1, "cs_in", "sin", "vcds", "vss"),
    "ssinp": ("pfet_01v8_lvt", 3.36, 0.35, 1, "cs_in", "sin_b", "vcds", "vdd"),
    "ssrefn": ("nfet_01v8_lvt", 1.68, 0.5, 1, "cs_in", "sref", "vsref", "vss"),
    "ssrefp": ("pfet_01v8_lvt", 3.36, 0.35, 1, "cs_in", "sref_b", "vsref", "vdd"),
    "scrmn": ("nfet_01v8_lvt", 1.68, 0.5, 1, "cr_in", "p1d", "vcm", "vss"),
    "scrmp": ("pfet_01v8_lvt", 3.36, 0.35, 1, "cr_in", "p1d_b", "vcm", "vdd"),
    "scrpn": ("nfet_01v8_lvt", 1.68, 0.5, 1, "cr_in", "dp", "vrefp", "vss"),
    "scrpp": ("pfet_01v8_lvt", 3.36, 0.35, 1, "cr_in", "dp_b", "vrefp", "vdd"),
    "scrnn": ("nfet_01v8_lvt", 1.68, 0.5, 1, "cr_in", "dn", "vrefn", "vss"),
    "scrnp": ("pfet_01v8_lvt", 3.36, 0.35, 1, "cr_in", "dn_b", "vrefn", "vdd"),
    # switches at the inverting input
    "sfb": ("nfet_01v8_lvt", 0.84, 0.5, 1, "vint", "p1", "amp_inn", "vss"),
    "sci": ("nfet_01v8_lvt", 0.84, 0.5, 1, "ci_in", "p2", "amp_inn", "vss"),
    "srst_ci": ("nfet_01v8_lvt", 0.84, 0.5, 1, "ci_in", "int_fb", "amp_inn", "vss"),
    # Cint outer plates
    "srst_c1": ("nfet_01v8_lvt", 0.84, 0.5, 1, "ci1_out", "int_late", "vcm", "vss"),
    "srst_c2": ("nfet_01v8_lvt", 0.84, 0.5, 1, "ci2_out", "int_late", "vrefn", "vss"),
    "sint1n": ("nfet_01v8_lvt", 1.68, 0.5, 1, "ci1_out", "int_late_b", "vint", "vss"),
    "sint1p": ("pfet_01v8_lvt", 3.36, 0.35, 1, "ci1_out", "int_late", "vint", "vdd"),
    "sint2n": ("nfet_01v8_lvt", 1.68, 0.5, 1, "ci2_out", "int_late_b", "vint", "vss"),
    "sint2p": ("pfet_01v8_lvt", 3.36, 0.35, 1, "ci2_out", "int_late", "vint", "vdd"),
}

# Rows above the capacitor array, bottom up. A flipped row has its gates on top, so that its sources
# and drains face the row below: the switch row faces the array. "pair" is the input pair strip and
# "summing" the strip of the three switches at the inverting input. The Cs plate switches stand on
# its left and the Cr plate switches on its right, each side in the same order outwards. Next to the
# summing strip come the Cint switches, whose gates are still during a conversion.
ROWS = [
    (True, ["inv_testn", "fb1n", "fb2n", "late1n", "late2n", "late3n",
            "inv_testp", "fb1p", "fb2p", "late1p", "late2p", "late3p",
            "ssel_pp", "ssel_mp", "ssrefp", "ssinp", "sint1p",
            "ssel_pn", "ssel_mn", "ssrefn", "ssinn", "sint1n", "srst_c1", "summing",
            "srst_c2", "sint2n", "scrmn", "scrpn", "scrnn",
            "sint2p", "scrmp", "scrpp", "scrnp"]),
    (False, ["mpbs", "m9", "m11", "pair", "m12", "m10", "mbc"]),
    (False, ["mcap", "mrc", "mrdc", "mrd", "mrs", "mb0", "mb1", "mb3", "mb4", "m3", "m5", "m6", "m4"]),
    (False, ["mpbt", "mpr2", "mpr1", "mp1", "m7", "m0", "m8"]),
]
# The delay resistor stands right of the rows, wired down into the channel below the row given here
# (rows counted from 1 above the array).
PASSIVES = [("resistor", 1)]

# MIM units of 200 fF in one row inside a ring of dummies, left to right: (name, top plate, bottom
# plate), and the lanes in the gaps between them, which run to the switch row. The top plates of Cs
# and Cr meet on metal 4 over the middle lane, a vss shield, and leave on the inverting input's own
# spine (see draw_inverting_input). The outer vss lanes keep ci_in off the bottom plates of Cs and Cr:
# a coupling to cr_in would carry the previous decision into the next one. The delay capacitor takes
# the ring's corner next to the resistor, where no active unit sees it.
UNIT = 9.85
ARRAY = [("cint1", "ci_in", "ci1_out"), ("cs", "amp_inn", "cs_in"),
         ("cr", "amp_inn", "cr_in"), ("cint2", "ci_in", "ci2_out")]
LANES = [("ci1_out", "ci_in", "vss"), ("cs_in", "vss", "cr_in"), ("vss", "ci_in", "ci2_out")]
DELAY_CAP = ("rst_rc", "vss")
DELAY_RES = (0.35, 297, 12, "int_fb", "rst_rc")  # width, length, straight segments in series, ends

# Tracks that go first in their bands, next to the row below, and last, next to the row above after
# a spare track (None marks another spare). The output side keeps a track away from ci_in.
FIRST = ("p2", "p1", "int_fb")
LAST = ("ci2_out", "ci1_out", "vint", None, "ci_in")

# The phase lines whose couplings to OTA B's inverting input must cancel reach the summing strip
# from opposite sides, so that neither track passes over the other's side of the inverting input.
SIDES = {"p1": -1, "p2": +1}

# OTA B's inverting input is not routed in the channels. In phase 1 it sits at VCM while ci_in floats
# one integrator state away and VINT returns to VCM, so any wiring capacitance to ci_in or VINT hands
# Cx/Cint of the state back each cycle, and a clock edge that lands on it adds a fixed charge each
# cycle. It runs on metal 4 over a vss shield on metal 3 (SHIELD um either side of the spine), and
# drops to metal 1 only onto its own contacts.
INVERTING = "amp_inn"
SPINE, SHIELD, HOLE = 0.5, 1.5, 0.7

SD = 0.36  # source and drain strips between gates
PITCH = 0.6  # routing tracks
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    """Boxes and the wire ends ("terminals") that the routing channels between rows pick up."""

    def __init__(self):
        self.boxes, self.terminals, self.labels = [], [], []
        self.places = {}  # x span of each device or lane, for lining blocks up

    def left(self):
        return min(box[1] for box in self.boxes)

    def box(self, layer, x0, y0, x1, y1):
        self.boxes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, side):
        # the centre goes on the grid first, so that a cut keeps its exact size
        x, y = snap(x), snap(y)
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def terminal(self, net, x, y, way, layer=M1, width=0.26):
        """A wire end to be run up or down to its net's track in the next channel."""
        self.terminals.append((net, x, y, way, layer, width))

    def label(self, net, x, y):
        self.labels.append((net, x, y))

    def bottom(self):
        return min(box[2] for box in self.boxes)

    def top(self):
        return max(box[4] for box in self.boxes)

    def right(self):
        return max(box[3] for box in self.boxes)

    def flip(self):
        """Mirror top to bottom in place; terminals turn round with the shapes."""
        axis = self.bottom() + self.top()
        self.boxes = [(layer, x0, axis - y1, x1, axis - y0) for layer, x0, y0, x1, y1 in self.boxes]
        self.terminals = [(net, x, axis - y, {"up": "down", "down": "up"}[way], layer, width)
                          for net, x, y, way, layer, width in self.terminals]

    def add(self, part, dx, dy):
        self.boxes += [(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy) for layer, x0, y0, x1, y1 in part.boxes]
        return [(net, x + dx, y + dy, way, layer, width) for net, x, y, way, layer, width in part.terminals]

    def cell(self, name):
        cell = gdstk.Cell(name)
        for layer, x0, y0, x1, y1 in self.boxes:
            cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))
        for net, x, y in self.labels:
            cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=M3_TEXT[0], texttype=M3_TEXT[1]))
        return cell


def spread(low, high, side, pitch):
    """Centres of as many cuts of one side as fit between low and high."""
    count = max(1, int((high - low - side) / pitch + 1e-9) + 1)
    start = snap((low + high) / 2 - (count - 1) * pitch / 2)
    return [start + n * pitch for n in range(count)]


def contact_column(d, x, y0, y1):
    """licon, li1 and mcon up a source, drain or tap strip; returns the lowest point for metal 1."""
    for y in spread(y0 + 0.12, y1 - 0.12, 0.17, 0.34):
        d.square(LICON, x, y, 0.17)
    d.box(LI, x - 0.085, y0 + 0.03, x + 0.085, y1 - 0.03)
    cuts = spread(y0 + 0.12, y1 - 0.12, 0.17, 0.36)
    for y in cuts:
        d.square(MCON, x, y, 0.17)
    return cuts[0] - 0.145


def poly_contact(d, x, y):
    d.square(LICON, x, y, 0.17)
    d.square(NPC, x, y, 0.37)
    d.square(LI, x, y, 0.33)
    d.square(MCON, x, y, 0.17)
    d.square(M1, x, y, 0.29)


def mos(d, x, y, model, length, height, drains, gates, body, tapped=True):
    """One diffusion strip with its gates, gate contacts below and a body tap at its right end.

    drains lists the nets of the source and drain strips from the left, gates the net of each
    finger. Neighbouring fingers of one gate net share a poly bar and one contact. Returns the
    right edge."""
    p = model.startswith("pfet")
    edges, columns, cx = [], [], x
    for n in range(len(gates) + 1):
        columns.append(cx + SD / 2)
        if n < len(gates):
            edges.append(cx + SD)
            cx += SD + length
    right = cx + SD
    d.box(DIFF, x, y, right, y + height)
    d.box(PSDM if p else NSDM, x - 0.125, y - 0.125, right + 0.125, y + height + 0.125)
    if model.endswith("lvt"):
        d.box(LVTN, x - 0.18, y - 0.18, right + 0.18, y + height + 0.18)

    # fingers and their gate contacts
    for left in edges:
        d.box(POLY, left, y - 0.3, left + length, y + height + 0.15)
    first = 0
    while first < len(gates):
        last = first
        while last + 1 < len(gates) and gates[last + 1] == gates[first]:
            last += 1
        x0, x1 = edges[first], edges[last] + length
        middle = (x0 + x1) / 2
        d.box(POLY, min(x0, middle - 0.225), y - 0.75, max(x1, middle + 0.225), y - 0.3)
        poly_contact(d, middle, y - 0.525)
        d.terminal(gates[first], middle, y - 0.38, "down", width=0.29)
        first = last + 1

    # source and drain strips
    for column, net in zip(columns, drains):
        d.terminal(net, column, contact_column(d, column, y, y + height), "up")

    # body tap
    if not tapped:
        if p:
            d.box(NWELL, x - 0.25, y - 0.25, right + 0.25, y + height + 0.25)
        return right
    tap = right + 0.3
    top = y + max(height, 0.42)
    d.box(TAP, tap, y, tap + 0.41, top)
    d.box(NSDM if p else PSDM, tap - 0.125, y - 0.125, tap + 0.535, top + 0.125)
    d.terminal(body, tap + 0.205, contact_column(d, tap + 0.205, y, top), "up")
    if p:
        d.box(NWELL, x - 0.25, y - 0.25, tap + 0.66, top + 0.25)
    return tap + 0.41


def device_strip(name):
    """(model, l, finger height, strip nets, gate nets, body) of one table entry."""
    model, width, length, fingers, drain, gate, source, body = DEVICES[name]
    height = snap(width / fingers)
    drains = [source if n % 2 == 0 else drain for n in range(fingers + 1)]
    return model, length, height, drains, [gate] * fingers, body


def pair_strip(fingers):
    """m1 and m2 in common centroid, A A B B B B A A, with a dummy at each end.

    Every run of one device's fingers must start and end on the tail, so the fingers per side are a
    multiple of 4. The dummies have every terminal on the tail."""
    if fingers % 4:
        sys.exit("integrator_core: the input pair needs a multiple of 4 fingers per side")
    model, width, length, _, drain_a, gate_a, tail, body = DEVICES["m1"]
    drain_b, gate_b = DEVICES["m2"][4], DEVICES["m2"][5]
    quarter = fingers // 2
    gates = [tail] + [gate_a] * quarter + [gate_b] * fingers + [gate_a] * quarter + [tail]
    drains = [tail]
    for gate in gates:
        after = {gate_a: drain_a, gate_b: drain_b, tail: tail}[gate]
        drains.append(after if drains[-1] == tail else tail)
    return model, length, snap(width / fingers), drains, gates, body


def summing_strip():
    """sfb, sci and srst_ci in one strip: vint, p1, amp_inn, p2, ci_in, int_fb, amp_inn.

    sfb and sci share an amp_inn strip, so that the two switches whose charge must cancel see the
    same junction, with p1 on one side of it and p2 on the other."""
    model, _, length, __, vint, p1, amp_inn, body = DEVICES["sfb"]
    ci_in, p2, int_fb = DEVICES["sci"][4], DEVICES["sci"][5], DEVICES["srst_ci"][5]
    return model, length, DEVICES["sfb"][1], [vint, amp_inn, ci_in, amp_inn], [p1, p2, int_fb], body


def strip_of(name):
    if name == "pair":
        return pair_strip(DEVICES["m1"][3])
    return summing_strip() if name == "summing" else device_strip(name)


def draw_row(d, names, y):
    """Devices side by side. Neighbours on one well or on the substrate share body taps, placed so
    that no diffusion is more than about 11 um from one; wide devices are drawn in several strips."""
    strips, owners = [], []
    for name in names:
        model, length, height, drains, gates, body = strip_of(name)
        most = max(1, int((11.0 - SD) / (SD + length)))
        for first in range(0, len(gates), most):
            strips.append((model, length, height, drains[first:first + most + 1], gates[first:first + most], body))
            owners.append(name)
    groups = [(model[:4], body) for model, _, __, ___, ____, body in strips]
    widths = [(len(gates) + 1) * SD + len(gates) * length for _, length, __, ___, gates, ____ in strips]
    x, start, tapped = 0.0, 0.0, True
    for n, (model, length, height, drains, gates, body) in enumerate(strips):
        if n:
            before = strips[n - 1]
            if groups[n] != groups[n - 1]:
                gap = 1.9 if "pfet" in (model[:4], before[0][:4]) else 0.7
            elif not tapped and before[0].endswith("lvt") == model.endswith("lvt"):
                # one implant and one well over both
                gap, low = 0.35, y + min(height, before[2])
                d.box(NSDM if model[0] == "n" else PSDM, x, y - 0.125, x + gap, low + 0.125)
            else:
                gap = 0.7
            if groups[n] == groups[n - 1] and model[0] == "p":
                d.box(NWELL, x, y - 0.25, x + gap, y + max(0.42, min(height, before[2])) + 0.25)
            x += gap
        start = x if tapped else start
        tapped = (n + 1 == len(strips) or groups[n + 1] != groups[n] or owners[n] == "summing"
                  or x + widths[n] + 0.35 + widths[n + 1] - start > 11.0)
        left, x = x, mos(d, x, y, model, length, height, drains, gates, body, tapped)
        low, high = d.places.get(owners[n], (left, left + widths[n]))
        d.places[owners[n]] = (min(low, left), max(high, left + widths[n]))
    return x


def mim(d, x, y, side):
    """A cap_mim_m3_1 square with its corner at x, y: bottom plate on metal 3, top plate on metal 4."""
    d.box(CAPM, x, y, x + side, y + side)
    d.box(M3, x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
    d.box(M4, x, y, x + side, y + side)
    for cx in spread(x + 0.3, x + side - 0.3, 0.2, 0.8):
        for cy in spread(y + 0.3, y + side - 0.3, 0.2, 0.8):
            d.square(VIA3, cx, cy, 0.2)


def draw_array(d):
    """The active units in one row inside a ring of dummies, wired down by the lanes between them."""
    plate, count = UNIT + 0.28, len(ARRAY)
    gaps = [1.5] + [3.0 + 0.8 * (len(lanes) - 1) for lanes in LANES] + [1.5]
    columns = [1.5]
    for gap in gaps:
        columns.append(columns[-1] + plate + gap)
    rows = [3.0 + n * (plate + 1.5) for n in range(3)]  # bottom up: the side facing the switches first
    frame_left, frame_right = -0.6, columns[-1] + plate + 1.5
    frame_top, bar = rows[-1] + plate + 1.5, 0.5

    # dummy ring, both plates on vss
    for c, px in enumerate(columns):
        for r, py in enumerate(rows):
            if 0 < c <= count and r == 1:
                continue
            mim(d, px + 0.14, py + 0.14, UNIT)
            cx, cy = px + plate / 2, py + plate / 2
            if (c, r) == (count + 1, 0):
                # the delay capacitor: its top plate down to the channel, its bottom plate on the frame
                d.box(M3, px + plate, cy - 0.5, frame_right + 0.6, cy + 0.5)
                d.box(M4, cx - 0.5, py - 1.7, cx + 0.5, py + 0.5)
                d.square(VIA3, cx, py - 1.45, 0.2)
                d.terminal(DELAY_CAP[0], cx, py - 1.25, "down", M3, 0.4)
                continue
            if c == 0:
                tab, via = (frame_left, cy - 0.5, px, cy + 0.5), (px - 0.75, cy)
            elif c == count + 1:
                tab, via = (px + plate, cy - 0.5, frame_right + 0.6, cy + 0.5), (px + plate + 0.75, cy)
            elif r:
                tab, via = (cx - 0.5, py + plate, cx + 0.5, frame_top + 0.6), (cx, py + plate + 0.75)
            else:
                tab, via = (cx - 0.5, bar, cx + 0.5, py), (cx, py - 0.75)
                d.square(VIA2, cx, bar + 0.25, 0.2)
            d.box(M3, *tab)
            d.square(VIA3, *via, 0.2)
            d.box(M4, min(via[0] - 0.3, px + 0.14), min(via[1] - 0.3, cy - 0.3),
                  max(via[0] + 0.3, px + plate - 0.14), max(via[1] + 0.3, cy + 0.3))
    d.box(M3, frame_left, bar, frame_left + 0.6, frame_top + 0.6)
    d.box(M3, frame_right, bar, frame_right + 0.6, frame_top + 0.6)
    d.box(M3, frame_left, frame_top, frame_right + 0.6, frame_top + 0.6)
    d.box(M2, frame_left, bar, frame_right + 0.6, bar + 0.5)
    for fx in (frame_left, frame_right):
        d.square(VIA2, fx + 0.3, bar + 0.25, 0.2)
    d.terminal("vss", frame_left + 0.3, bar, "down", M3, 0.6)

    # lanes, from their tabs down to the channel; shields from the bar to the frame
    py = rows[1]
    middle = py + plate / 2
    reach = {}
    for g, lanes in enumerate(LANES):
        for n, net in enumerate(lanes):
            x = columns[g + 1] + plate + 1.5 + 0.8 * n
            if net == "vss":
                d.box(M3, x - 0.2, bar, x + 0.2, frame_top + 0.6)
                d.square(VIA2, x, bar + 0.25, 0.2)
                # beside a Cint top plate the lane gets metal 4 too, level with the plates; the
                # lane between Cs and Cr lies under their own metal 4
                plates = {ARRAY[g][1], ARRAY[g + 1][1]}
                if plates == {INVERTING}:
                    d.places["shield"] = (x, x)
                elif INVERTING in plates:
                    d.box(M4, x - 0.2, bar + 1.0, x + 0.2, frame_top)
                    for y in (bar + 1.3, frame_top - 0.3):
                        d.square(VIA3, x, y, 0.2)
                continue
            reach[g, net] = x
            d.places[(g, net)] = (x, x)

    # active units: the bottom plate by a metal 3 tab to the lane next to it, the top plate by a
    # metal 4 tab over the bottom lane and a via 3
    for a, (_, top, bottom) in enumerate(ARRAY):
        px = columns[a + 1]
        mim(d, px + 0.14, py + 0.14, UNIT)
        sides = [(g, edge) for g, edge in ((a - 1, px), (a, px + plate)) if 0 <= g < len(LANES)]
        for g, edge in sides:
            x = reach.get((g, bottom))
            if x is not None:
                d.box(M3, edge, middle - 1.5, x + (0.2 if x > edge else -0.2), middle - 0.5)
            x = reach.get((g, top))
            if x is not None:
                inner = edge - 0.5 if x > edge else edge + 0.5
                d.box(M4, inner, middle + 0.5, x + (0.3 if x > edge else -0.3), middle + 1.5)
                d.square(VIA3, x, middle + 1.0, 0.2)
    for (g, net), x in reach.items():
        top = any(net == unit[1] for unit in ARRAY)
        d.terminal(net, x, middle + (1.5 if top else -0.5), "down", M3, 0.4)

    # the top plates of Cs and Cr, joined over the middle lane and run to the array's edge
    cs, cr = (columns[1 + [unit[0] for unit in ARRAY].index(name)] for name in ("cs", "cr"))
    lane = d.places["shield"][0]
    d.box(M4, cs + plate - 0.64, middle + 0.5, cr + 0.64, middle + 1.5)
    d.box(M4, lane - SPINE / 2, bar, lane + SPINE / 2, middle + 1.5)


def drop(d, x, y, width=0.29, height=0.4):
    """A via stack from metal 4 down to a metal 1 pad at x, y, or to metal 2 without a pad size."""
    if width:
        d.box(M1, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        d.square(VIA1, x, y, 0.15)
    d.square(M2, x, y, 0.4)
    d.square(VIA2, x, y, 0.2)
    d.square(M3, x, y, 0.5)
    d.square(VIA3, x, y, 0.2)
    d.square(M4, x, y, 0.5)


def shield(d, x0, y0, x1, y1, holes):
    """A metal 3 rectangle with square holes (centre x, y) of half-width HOLE, cut into boxes."""
    cuts = sorted({y0, y1} | {y for _, hy in holes for y in (hy - HOLE, hy + HOLE) if y0 < y < y1})
    for low, high in zip(cuts, cuts[1:]):
        inside = sorted(hx for hx, hy in holes if hy - HOLE <= low and high <= hy + HOLE)
        left = x0
        for hx in inside:
            if hx - HOLE > left:
                d.box(M3, left, low, hx - HOLE, high)
            left = max(left, hx + HOLE)
        if left < x1:
            d.box(M3, left, low, x1, high)


def draw_inverting_input(d, axis, array_top, narrow_top, contacts, gate):
    """OTA B's inverting input: a metal 4 spine on the axis from the array to the input pair's gate
    contact, over a vss shield, dropping onto the summing strip's contact between p1 and p2 and onto
    the pair's gate contact.

    The drop between p1 and p2 sees both gates alike, so their charges cancel, and a vss bar on
    metal 2 keeps the p1 and p2 tracks above the gate contacts off it. The strip's other amp_inn
    contact leaves on metal 2 away from ci_in's contact, past the strip's body tap, and meets a
    metal 4 jog over the shield below the strip. Between the array and the top of the Cs and Cr
    tracks the shield is the middle lane's width, since the cs_in and cr_in lanes run either side
    of it; above, it covers the strip and SHIELD either side of the axis. Returns the shield's x
    span."""
    (near, strip_y), (far, _) = sorted(contacts, key=lambda contact: abs(contact[0] - axis))
    below = strip_y - DEVICES["sfb"][1] / 2 - 1.2
    side = far + 1.4
    left, right = min(axis - SHIELD, side - 1.0), max(axis + SHIELD, side + 1.0)

    # spine, drops and the jog to the far contact
    d.box(M4, axis - SPINE / 2, array_top - 1.0, axis + SPINE / 2, gate[1])
    drop(d, near, strip_y, 0.26, 0.7)
    d.box(M1, far - 0.13, strip_y - 0.35, far + 0.13, strip_y + 0.35)
    d.square(VIA1, far, strip_y, 0.15)
    d.box(M2, far - 0.2, strip_y - 0.2, side + 0.2, strip_y + 0.2)
    d.box(M2, side - 0.2, below, side + 0.2, strip_y + 0.2)
    drop(d, side, below, None)
    d.box(M4, min(near, side) - SPINE / 2, below - SPINE / 2, max(near, side) + SPINE / 2, below + SPINE / 2)
    drop(d, *gate)
    d.label(INVERTING, *gate)

    # shields
    d.box(M3, axis - 0.2, array_top - 0.5, axis + 0.2, narrow_top)
    shield(d, left, narrow_top, right, gate[1] - HOLE - 0.3, [(near, strip_y), (side, below)])
    guard = strip_y + DEVICES["sfb"][1] / 2 + 0.75
    d.box(M2, left, guard - 0.15, right, guard + 0.15)
    for x in (left + 0.2, right - 0.2):
        d.square(VIA2, x, guard, 0.2)
    return left, right


def draw_resistor(d, x, y):
    """res_high_po in straight segments joined by li1 at alternate ends; both ends at the bottom."""
    width, length, segments, start, end = DELAY_RES
    body = snap(length / segments)
    head, pitch = 2.08, 1.2
    top = y + 2 * head + body
    for n in range(segments):
        sx = x + n * pitch
        d.box(POLY, sx, y, sx + width, top)
        d.box(POLYRES, sx, y + head, sx + width, top - head)
        for hy in (y, top - head):
            d.box(LICON, sx + (width - 0.19) / 2, hy + 0.08, sx + (width + 0.19) / 2, hy + head)
            d.box(LI, sx, hy, sx + width, hy + head + 0.08)
        if n + 1 < segments:
            hy = y if n % 2 else top - head
            d.box(LI, sx, hy, sx + pitch + width, hy + head + 0.08)
    right = x + (segments - 1) * pitch + width
    for layer, grow in ((RPM, 0.3), (PSDM, 0.25), (NPC, 0.2)):
        d.box(layer, x - grow, y - grow, right + grow, top + grow)
    for sx, net in ((x, start), (right - width, end)):
        cuts = spread(y + 0.08, y + head, 0.17, 0.36)
        for cy in cuts:
            d.square(MCON, sx + width / 2, cy, 0.17)
        d.box(M1, sx + width / 2 - 0.13, cuts[0] - 0.145, sx + width / 2 + 0.13, cuts[-1] + 0.145)
        d.terminal(net, sx + width / 2, cuts[-1] + 0.145, "down")
    return right + 0.3


def draw_delay_resistor():
    """The delay resistor, wired down from its lower edge."""
    d = Drawing()
    draw_resistor(d, 0, 0)
    return d


def main(out):
    # the array (wired upwards), then the rows, each drawn on its own
    array = Drawing()
    draw_array(array)
    array.flip()
    blocks = [array]
    for flipped, names in ROWS:
        row = Drawing()
        draw_row(row, names, 0.75)
        if flipped:
            row.flip()
        blocks.append(row)
    passives = [(draw_delay_resistor(), row) for _, row in PASSIVES]

    # the amp_inn lane, the summing strip's amp_inn strip and the input pair line up
    def centre(block, name):
        low, high = block.places[name]
        return (low + high) / 2

    # the axis runs through the summing strip's amp_inn contact between the p1 and p2 gates
    axis = blocks[1].places["summing"][0] + SD / 2 + SD + DEVICES["sfb"][2]
    shifts = [axis - centre(array, "shield"), 0.0, axis - centre(blocks[2], "pair")]
    shifts += [axis - (block.left() + block.right()) / 2 for block in blocks[3:]]
    least = min(shift + block.left() for shift, block in zip(shifts, blocks))
    shifts = [shift - least for shift in shifts]
    axis -= least

    # channel k lies between blocks k - 1 and k: a lower band of tracks for the wires coming up from
    # below and an upper band for those coming down. The array's lanes are on metal 3, clear of the
    # switch row's metal 1, so both use one band.
    def band(block, way):
        if way == "up":
            return (block + 1, "up" if block == 0 else "low")
        return (block, "up")

    nets = {}
    for number, block in enumerate(blocks):
        for terminal in block.terminals:
            if terminal[0] != INVERTING:
                nets.setdefault(band(number, terminal[3]), set()).add(terminal[0])
    for passive, row in passives:
        for terminal in passive.terminals:
            nets.setdefault((row, "up"), set()).add(terminal[0])
    d, wires, tracks, bottoms, y, inverting = Drawing(), [], {}, [], 0.0, []
    for k in range(len(blocks) + 1):
        if k:
            y += 0.8
            for half in ("low", "up"):
                here = nets.get((k, half), set())
                first = [net for net in FIRST if net in here]
                last = [net for net in LAST if net in here or net is None and here & set(LAST[:LAST.index(None)])]
                middle = sorted(here - set(first) - set(last))
                for net in first + middle + ([None] if last and first + middle else []) + last:
                    if net:
                        tracks[k, half, net] = y
                    y += PITCH
                y += 0.6
            y += 0.2
        if k < len(blocks):
            bottoms.append(y)
            placed = d.add(blocks[k], shifts[k], y - blocks[k].bottom())
            wires += [(band(k, terminal[3]), terminal) for terminal in placed if terminal[0] != INVERTING]
            inverting += [(k, terminal) for terminal in placed if terminal[0] == INVERTING]
            y += blocks[k].top() - blocks[k].bottom()
    # each passive clears the rows beside it and the rows whose channel tracks it reaches
    spans = [(bottoms[k], bottoms[k] + blocks[k].top() - blocks[k].bottom()) for k in range(len(blocks))]
    obstacles = []
    for passive, row in passives:
        y0 = bottoms[row] + 0.5
        y1 = y0 + passive.top() - passive.bottom()
        near = [k for k, (b0, b1) in enumerate(spans)
                if b0 < y1 and y0 < b1 or 0 < k and spans[k - 1][1] < y1 and y0 < b0]
        x0 = max([shifts[k] + blocks[k].right() + 2.5 for k in near]
                 + [b + 1.0 for a, b, c, e in obstacles if c < y1 and y0 < e])
        wires += [((row, "up"), terminal) for terminal in d.add(passive, x0, y0 - passive.bottom())]
        obstacles.append((x0 - 1.0, x0 + passive.right() + 1.0, y0 - 1.0, y1 + 1.0))
    right, top = max(box[3] for box in d.boxes), max(max(box[4] for box in d.boxes), y)

    # OTA B's inverting input by hand; the flipped switch row's terminals sit at the outer ends of
    # the summing strip's contact columns
    height = DEVICES["sfb"][1]
    inset = height / 2 - (spread(0.12, height - 0.12, 0.17, 0.36)[0] - 0.145)
    strip = [(x, y - inset) for k, (_, x, y, *__) in inverting if k == 1]
    gates = [(x, y - 0.145) for k, (_, x, y, *__) in inverting if k == 2]
    if len(strip) != 2 or len(gates) != 1:
        sys.exit("integrator_core: the inverting input needs two strip contacts and one pair gate contact")
    narrow = max(tracks[1, "up", net] for net in ("cs_in", "cr_in")) + 0.6
    low, high = draw_inverting_input(d, axis, spans[0][1], narrow, strip, gates[0])
    obstacles.append((low - 0.8, high + 0.8, spans[0][1], gates[0][1] + 1.0))

    # supply rings, vdd outside vss; their tracks end on the left sides
    ring = {"vss": (-4.0, right + 2.0, top + 2.0), "vdd": (-7.0, right + 5.0, top + 5.0)}
    for net, (x0, x1, y1) in ring.items():
        for box in ((x0, x0, x0 + 2, y1), (x1, x0, x1 + 2, y1), (x0, x0, x1 + 2, x0 + 2), (x0, y1 - 2, x1 + 2, y1)):
            d.box(M3, *box)
        d.label(net, x0 + 1, (x0 + y1) / 2)

    # a vertical metal 3 spine for each net on several tracks and for each port, clear of the lanes
    # and of other spines, and well clear of amp_inn's; a net's own lane may serve as its spine
    by_net = {}
    for (k, half), terminal in wires:
        by_net.setdefault(terminal[0], {}).setdefault((k, half), []).append(terminal)
    taken = [(net, x, min(y, tracks[k, half, net]), max(y, tracks[k, half, net]))
             for (k, half), (net, x, y, _, layer, __) in wires if layer == M3]
    spines = {}
    for net in sorted(set(by_net) - {"vdd", "vss"} | set(PORTS) - {"vdd", "vss", INVERTING},
                      key=lambda net: (-len(by_net.get(net, ())), net)):
        if len(by_net.get(net, ())) == 1 and net not in PORTS:
            continue
        ends = [t for ends in by_net.get(net, {}).values() for t in ends] or [(net, right / 2)]
        spans = [(min(t[1] for t in group), max(t[1] for t in group)) for group in by_net.get(net, {}).values()]
        ys = [tracks[k, half, net] for k, half in by_net.get(net, ())] or [bottoms[-1] - 2.0]
        y0, y1 = min(ys) - 0.2, max(max(ys) + 0.2, min(ys) + 0.8)
        lanes = {t[1] for t in ends if len(t) > 4 and t[4] == M3}

        def cost(slot):
            """Track length added, then own lanes first, then nearness to a terminal."""
            added = sum(max(0.0, low - slot, slot - high) for low, high in spans)
            return round(added, 3), slot not in lanes, min(abs(slot - t[1]) for t in ends)

        slots = sorted(lanes | {1.0 + 0.8 * n for n in range(int((right - 2.0) / 0.8))}, key=cost)
        slot = next(slot for slot in slots
                    if all(other == net and slot == x or abs(slot - x) >= 0.8
                           or y0 > b + 0.6 or y1 < a - 0.6 for other, x, a, b in taken)
                    and not any(a < slot < b and y0 < e and c < y1 for a, b, c, e in obstacles)
                    and (slot - axis) * SIDES.get(net, 0) >= 0)
        taken.append((net, slot, y0, y1))
        spines[net] = slot
        d.box(M3, slot - 0.2, y0, slot + 0.2, y1)
        if net in PORTS:
            d.label(net, slot, y0 + 0.2)

    # tracks, with a via where each terminal lands and where the spine or ring crosses
    for net, halves in by_net.items():
        for (k, half), ends in halves.items():
            ty = tracks[k, half, net]
            reach = ring[net][0] + 1 if net in ring else spines.get(net)
            xs = [t[1] for t in ends] + ([] if reach is None else [reach])
            d.box(M2, min(xs) - 0.3, ty - 0.17, max(xs) + 0.3, ty + 0.17)
            if reach is not None:
                d.square(VIA2, reach, ty, 0.2)
            for _, x, y, way, layer, width in ends:
                over = 0.17 if layer == M1 else 0.2
                d.box(layer, x - width / 2, y, x + width / 2, ty + over if way == "up" else ty - over)
                d.square(VIA1 if layer == M1 else VIA2, x, ty, 0.15 if layer == M1 else 0.2)

    d.box(BOUNDARY, -7.0, -7.0, right + 7.0, top + 5.0)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(d.cell("integrator_core"))
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    print(f"{out}: {right + 14.0:.2f} x {top + 12.0:.2f} um")


def picture(gds, png):
    import pya

    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    view.save_image(png, round(800 * box.width() / box.height()), 800)


# klayout -zz -r this_file -rd gds=... -rd png=... draws the picture instead
if "png" in globals():
    picture(globals()["gds"], globals()["png"])
elif __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/integrator_core.gds"))
