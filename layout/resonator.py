#------------------------------------------------------------------------------
# resonator.py  drawn resonator core for sky130A
#------------------------------------------------------------------------------
"""Usage: $PYTHON_EXE layout/resonator.py OUT.gds

Devices stand in rows, each row on its own substrate or n-well tap rail with a
channel of horizontal metal2 tracks above it. Every terminal rises on metal1
to the track of its net, or drops to the rail for a supply. Nets that leave a
row run on vertical metal3 spines at the left edge, where the ports are
labelled.
"""

import math
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

NWELL  = (64, 20)
DIFF   = (65, 20)
TAP    = (65, 44)
POLY   = (66, 20)
LICON  = (66, 44)
NPC    = (95, 20)
NSDM   = (93, 44)
PSDM   = (94, 20)
LI     = (67, 20)
MCON   = (67, 44)
MET1   = (68, 20)
VIA1   = (68, 44)
MET2   = (69, 20)
VIA2   = (69, 44)
MET3   = (70, 20)
MET3_LABEL = (70, 5)
VIA3   = (70, 44)
MET4   = (71, 20)
CAPM   = (89, 44)

# ------------------------------------------------------------------------------
# Geometry (um)
# ------------------------------------------------------------------------------

GRID         = 0.005
ENDCAP       = 0.13    # poly past diffusion
CONTACT_END  = 0.145   # contact centre to diffusion end
PITCH_MIN    = 0.50    # between terminal centres in a row, so metal1 stubs clear
SERIES_GAP   = 0.30    # bare diffusion between series gates
DEVICE_GAP   = 0.40    # diffusion to diffusion in a row
TAP_HEIGHT   = 0.41
TAP_GAP      = 0.45    # tap top to device diffusion
PAD_GAP      = 0.30    # tallest diffusion to poly contact
TRACK_PITCH  = 0.50
TRACK_WIDTH  = 0.32
SPINE_PITCH  = 0.70
SPINE_WIDTH  = 0.40
CAP_GAP      = 2.00    # capm to capm, keeps bottom plates 1.2 apart
CAP_CHANNEL  = 1.80    # capm top to first track, clears unrelated metal3 by 1.34
CAP_BASE     = 1.20    # row start to capm, clears the metal3 of the row below



ROW_LEFT     = 1.50    # last spine to row start


# ------------------------------------------------------------------------------
# Circuit tables
# ------------------------------------------------------------------------------
# Devices are named as in the flattened schematic (xgm2.x1). A MIM of the
# schematic is drawn as equal units named NAME.1, NAME.2, which LVS merges.

class Mos:
    def __init__(self, kind, w, l, d, g, s, series=1):
        self.kind, self.w, self.l, self.series = kind, w, l, series
        self.nets = (d, g, s)


class Mim:
    def __init__(self, top, bottom, side):
        self.kind, self.top, self.bottom, self.side = "mim", top, bottom, side


def nfet(w, l, d, g, s, series=1):
    return Mos("nfet", w, l, d, g, s, series)


def pfet(w, l, d, g, s):
    return Mos("pfet", w, l, d, g, s)


def ota_kj(name, inp, inn, outp, outn, cmi, win, lin, wdeg, ldeg, wtail, ltop, lbot):
    local = lambda net: f"{name}.{net}"
    a1, a2, s1, s2, mid, q1, q2 = map(local, ("a1", "a2", "s1", "s2", "mid", "q1", "q2"))
    return {
        f"{name}.x1":  nfet(win, lin, a1, inp, s1),
        f"{name}.x2":  nfet(win, lin, a2, inn, s2),
        f"{name}.x3":  nfet(wdeg, ldeg, s1, inp, mid),
        f"{name}.x4":  nfet(wdeg, ldeg, s2, inn, mid),
        f"{name}.x5":  nfet(wtail, 8, s1, "vbn", "VSS"),
        f"{name}.x6":  nfet(wtail, 8, s2, "vbn", "VSS"),
        f"{name}.x7":  nfet(4, 0.5, outn, "IBN", a1),
        f"{name}.x8":  nfet(4, 0.5, outp, "IBN", a2),
        f"{name}.x9":  pfet(0.42, ltop, q1, cmi, "VDD"),
        f"{name}.x10": pfet(0.42, lbot, outn, cmi, q1),
        f"{name}.x11": pfet(0.42, ltop, q2, cmi, "VDD"),
        f"{name}.x12": pfet(0.42, lbot, outp, cmi, q2),
    }


def cmfb(name, inp, inn, vcm, cmo):
    local = lambda net: f"{name}.{net}"
    d, sense, ref, q = map(local, ("d", "sense", "ref", "q"))
    devices = {f"{name}.xs{i}": pfet(1, 8, d, "IBP", "VDD") for i in range(1, 5)}
    devices |= {f"{name}.xc{i}": pfet(1, 8, cmo, "IBP", "VDD") for i in range(1, 4)}
    devices |= {
        f"{name}.xd":  nfet(2, 8, d, d, sense),
        f"{name}.xo":  nfet(2, 8, cmo, d, ref),
        f"{name}.xtp": nfet(0.42, 16, "VSS", inp, sense, series=4),
        f"{name}.xtn": nfet(0.42, 16, "VSS", inn, sense, series=4),
        f"{name}.xr1": nfet(0.42, 16, "VSS", vcm, ref, series=4),
        f"{name}.xr2": nfet(0.42, 16, "VSS", vcm, ref, series=4),
        f"{name}.xa":  pfet(0.42, 16, q, cmo, "VDD"),
        f"{name}.xb":  pfet(0.42, 4, cmo, cmo, q),
    }
    return devices


def mim(name, top, bottom, w, l, units=2):
    side = math.sqrt(w * l / units)
    return {f"{name}.{unit}": Mim(top, bottom, side) for unit in range(1, units + 1)}


DEVICES = {}

# bias
DEVICES |= {f"xb{i}": pfet(1, 8, "IBP", "IBP", "VDD") for i in range(1, 5)}
DEVICES |= {
    "xb5": nfet(4.2, 8, "vbn", "vbn", "VSS"),
    "xb6": nfet(0.42, 8, "IBN", "IBN", "vbn"),
}

# transconductors          inp    inn    outp   outn   cmi     win   lin wdeg  ldeg wtail  ltop  lbot
DEVICES |= ota_kj("xgm2",  "BPP", "BPN", "ITP", "ITN", "CMI2", 0.42, 4,  0.42, 4,   2.6,  7.6,  1.9)
DEVICES |= ota_kj("xgm3",  "ITP", "ITN", "BPN", "BPP", "CMI1", 0.42, 4,  0.42, 4,   12.6, 1.43, 0.36)
DEVICES |= ota_kj("xgm4",  "BPP", "BPN", "BPN", "BPP", "CMI1", 0.42, 8,  0.42, 8,   1.68, 8.6,  2.15)

# common-mode loops
DEVICES |= cmfb("xcm1", "BPP", "BPN", "VCM1", "CMO1")
DEVICES |= cmfb("xcm2", "ITP", "ITN", "VCM2", "CMO2")

# integrating capacitors       top    bottom  w      l
DEVICES |= mim("xcb1",         "BPP", "BPN",  14.45, 14.45)
DEVICES |= mim("xcb2",         "BPN", "BPP",  14.45, 14.45)
DEVICES |= mim("xcg1",         "BPP", "VSS",  16.4,  16.4)
DEVICES |= mim("xcg2",         "BPN", "VSS",  16.4,  16.4)
DEVICES |= mim("xci1",         "ITP", "ITN",  16.85, 16.85)
DEVICES |= mim("xci2",         "ITN", "ITP",  16.85, 16.85)

# oxide share
for node in ("bp", "bn", "ip", "in"):
    net = {"bp": "BPP", "bn": "BPN", "ip": "ITP", "in": "ITN"}[node]
    DEVICES |= {f"xg{node}{i}": nfet(4, 4, "VSS", net, "VSS") for i in range(1, 5)}

# row-end dummies, every terminal on the row's supply
DUMMY = {"nfet": "VSS", "pfet": "VDD"}


def dummy(kind, w, l):
    rail = DUMMY[kind]
    return Mos(kind, w, l, rail, rail, rail)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Rows from the bottom up: (kind, devices left to right, tracks bottom to top).
# An empty track or spine is left free, so that no two of bp and it lie side
# by side. "dummy" takes the size of its neighbour.
#
# The input and degeneration devices of gm2 and gm3 stand in ABBA order of the
# two halves (x1 x3 against x2 x4), so both halves share one centroid. Each
# OTA's cascodes come first, which keeps its output tracks short.

def matched(ota):
    return [f"{ota}.x7", f"{ota}.x8", "dummy", f"{ota}.x1", f"{ota}.x4", f"{ota}.x2", f"{ota}.x3", "dummy",
            f"{ota}.x5", f"{ota}.x6"]


def inner(ota):
    return [f"{ota}.{net}" for net in ("a1", "a2", "s1", "s2", "mid")]


def loads(ota):
    return [f"{ota}.x9", f"{ota}.x10", f"{ota}.x12", f"{ota}.x11"]


def abba(first, second):
    return [f"{first}.1", f"{second}.1", f"{second}.2", f"{first}.2"]


def interleaved(positive, negative):
    order = []
    for a, b in ((1, 2), (3, 4)):
        order += [f"xg{positive}{a}", f"xg{negative}{a}", f"xg{negative}{b}", f"xg{positive}{b}"]
    return order


ROWS = [
    ("mim",  ["xcg1.1", "xcg2.1"] + abba("xcb1", "xcb2"), ["VSS", "", "BPP", "", "BPN"]),
    ("mim",  ["xcg2.2", "xcg1.2"] + abba("xci1", "xci2"), ["VSS", "", "BPP", "", "BPN", "", "ITP", "", "ITN"]),
    ("nfet", interleaved("bp", "bn") + interleaved("ip", "in"),
             ["BPP", "", "BPN", "", "ITP", "", "ITN"]),
    ("nfet", matched("xgm4"), ["BPP", "", "BPN", "IBN", *inner("xgm4"), "vbn"]),
    ("nfet", matched("xgm2"), ["ITN", "", "ITP", "IBN", *inner("xgm2"), "BPP", "vbn", "BPN"]),
    ("nfet", matched("xgm3"), ["BPN", "", "BPP", "IBN", *inner("xgm3"), "ITP", "vbn", "ITN"]),
    ("pfet", loads("xgm3") + loads("xgm4") + loads("xgm2"),
             ["BPP", "CMI1", "BPN", "xgm3.q1", "xgm3.q2", "xgm4.q1", "xgm4.q2", "xgm2.q1", "xgm2.q2",
              "ITP", "CMI2", "ITN"]),
    ("nfet", ["xcm1.xtp"], ["xcm1.sense", "", "BPP"]),
    ("nfet", ["xcm1.xtn"], ["xcm1.sense", "", "BPN"]),
    ("nfet", ["xcm2.xtp"], ["xcm2.sense", "", "ITP"]),
    ("nfet", ["xcm2.xtn"], ["xcm2.sense", "", "ITN"]),
    ("nfet", ["xcm1.xr1"], ["xcm1.ref", "VCM1"]),
    ("nfet", ["xcm1.xr2"], ["xcm1.ref", "VCM1"]),
    ("nfet", ["xcm2.xr1"], ["xcm2.ref", "VCM2"]),
    ("nfet", ["xcm2.xr2"], ["xcm2.ref", "VCM2"]),
    ("nfet", ["xb5", "xb6", "xcm1.xd", "xcm1.xo", "xcm2.xd", "xcm2.xo"],
             ["vbn", "IBN", "xcm1.d", "xcm1.sense", "xcm1.ref", "CMO1",
              "xcm2.d", "xcm2.sense", "xcm2.ref", "CMO2"]),
    ("pfet", [f"xb{i}" for i in range(1, 5)] + [f"xcm1.xs{i}" for i in range(1, 5)],
             ["IBP", "xcm1.d"]),
    ("pfet", [f"xcm1.xc{i}" for i in range(1, 4)] + [f"xcm2.xc{i}" for i in range(1, 4)],
             ["IBP", "CMO1", "CMO2"]),
    ("pfet", [f"xcm2.xs{i}" for i in range(1, 5)] + ["xcm1.xa", "xcm1.xb", "xcm2.xa", "xcm2.xb"],
             ["IBP", "xcm2.d", "xcm1.q", "CMO1", "xcm2.q", "CMO2"]),
]

# vertical metal3, left to right; every port has one
SPINES = ["VSS", "VDD", "IBP", "IBN", "vbn", "VCM1", "VCM2", "CMO1", "CMI1", "CMO2", "CMI2",
          "xcm1.d", "xcm1.ref", "xcm1.sense", "xcm2.d", "xcm2.ref", "xcm2.sense",
          "ITP", "", "ITN", "", "BPP", "", "BPN"]

PORTS = ["VDD", "VSS", "BPP", "BPN", "IBP", "IBN", "VCM1", "VCM2", "CMO1", "CMI1", "CMO2", "CMI2"]


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {}
        self.rows = []

    def box(self, layer, x0, y0, x1, y1):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.layers[layer]).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        self.cell.shapes(self.layers[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.15)
        self.square(MET1, x, y, 0.32)
        self.square(MET2, x, y, 0.32)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.20)
        self.square(MET2, x, y, 0.37)
        self.square(MET3, x, y, 0.40)

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.20)
        self.square(MET3, x, y, 0.50)
        self.square(MET4, x, y, 0.40)


def column(draw, x, y0, y1):
    """Contacts from diffusion or tap up to metal1, centred at x over y0..y1."""
    count = max(1, int((y1 - y0 - 0.17) / 0.34 + 1e-9) + 1)
    start = (y0 + y1) / 2 - (count * 0.34 - 0.17) / 2
    for i in range(count):
        draw.box(LICON, x - 0.085, start + i * 0.34, x + 0.085, start + i * 0.34 + 0.17)
    li0, li1 = start - 0.08, start + count * 0.34 - 0.17 + 0.08
    draw.box(LI, x - 0.165, li0, x + 0.165, li1)
    mcons = max(1, int((li1 - li0 - 0.33) / 0.36 + 1e-9) + 1)
    first = (li0 + li1) / 2 - (mcons * 0.36 - 0.19) / 2
    for i in range(mcons):
        draw.box(MCON, x - 0.085, first + i * 0.36, x + 0.085, first + i * 0.36 + 0.17)
    draw.box(MET1, x - 0.16, li0, x + 0.16, li1)
    return li0, li1


def mos_width(device):
    extra = max(0.14, PITCH_MIN - device.l / 2)
    gates = device.series * device.l + (device.series - 1) * SERIES_GAP
    return 2 * CONTACT_END + 2 * extra + gates


def draw_mos(draw, device, x0, yd, y_pad):
    """One device with its diffusion bottom at yd; returns [(x, net, y_top)] of its terminals."""
    drain, gate, source = device.nets
    assert device.l >= 0.33, "the gate neck is wider than the gate"
    extra = max(0.14, PITCH_MIN - device.l / 2)
    x1 = x0 + mos_width(device)
    draw.box(DIFF, x0, yd, x1, yd + device.w)

    terminals = []
    for x, net in ((x0 + CONTACT_END, source), (x1 - CONTACT_END, drain)):
        _, top = column(draw, x, yd + 0.06, yd + device.w - 0.06)
        terminals.append((x, net, yd, top))

    left = x0 + CONTACT_END + extra
    for _ in range(device.series):
        centre = left + device.l / 2
        draw.box(POLY, left, yd - ENDCAP, left + device.l, yd + device.w + ENDCAP)
        draw.box(POLY, centre - 0.165, yd + device.w, centre + 0.165, y_pad + 0.25)
        draw.box(LICON, centre - 0.085, y_pad, centre + 0.085, y_pad + 0.17)
        draw.box(LI, centre - 0.165, y_pad - 0.08, centre + 0.165, y_pad + 0.25)
        draw.box(MCON, centre - 0.085, y_pad, centre + 0.085, y_pad + 0.17)
        draw.box(MET1, centre - 0.16, y_pad - 0.075, centre + 0.16, y_pad + 0.245)
        terminals.append((centre, gate, y_pad - 0.075, y_pad + 0.245))
        left += device.l + SERIES_GAP
    return terminals


def draw_mim(draw, device, x0, y0):
    """A MIM unit with capm from (x0, y0); returns its bottom and top terminals.

    Metal4 covers only one column of vias, because Magic counts every metal4
    over the bottom plate as wiring capacitance on top of the device.
    """
    side = snap(device.side)
    x1, y1 = x0 + side, y0 + side
    draw.box(CAPM, x0, y0, x1, y1)
    draw.box(MET3, x0 - 0.14, y0 - 0.14, x1 + 0.14, y1 + 0.14)
    top_x = x1 - 0.6
    draw.box(MET4, top_x - 0.2, y0 + 0.3, top_x + 0.2, y1)
    count = int((side - 0.9) / 0.8) + 1
    start = y0 + (side - (count - 1) * 0.8) / 2
    for j in range(count):
        draw.square(VIA3, top_x, start + j * 0.8, 0.2)
    return [(x0 + 0.6, device.bottom, "met3", y1 + 0.14), (top_x, device.top, "met4", y1)]


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

def build(name="resonator"):
    draw = Drawing(name)
    spine_x = {net: 0.5 + i * SPINE_PITCH for i, net in enumerate(SPINES) if net}
    row_x0 = 0.5 + (len(SPINES) - 1) * SPINE_PITCH + ROW_LEFT
    spine_hits = {net: [] for net in spine_x}
    y0 = 0.0

    for kind, names, tracks in ROWS:
        devices = []
        for i, device_name in enumerate(names):
            if device_name == "dummy":
                neighbour = DEVICES[names[i + 1] if i + 1 < len(names) and names[i + 1] != "dummy" else names[i - 1]]
                devices.append(dummy(kind, neighbour.w, neighbour.l))
            else:
                device = DEVICES[device_name]
                assert device.kind == kind, f"{device_name} is not a {kind}"
                devices.append(device)

        # devices and their terminals
        if kind == "mim":
            top_edge = y0 + CAP_BASE + max(snap(device.side) for device in devices)
            track_y0 = top_edge + CAP_CHANNEL
            x, stubs = row_x0 + 1.0, []
            for device in devices:
                stubs += draw_mim(draw, device, x, y0 + CAP_BASE)
                x += snap(device.side) + CAP_GAP
            row_x1 = x
        else:
            rail_y = y0 + TAP_HEIGHT / 2
            yd = y0 + TAP_HEIGHT + TAP_GAP
            tallest = max(device.w for device in devices)
            y_pad = yd + tallest + PAD_GAP
            track_y0 = y_pad + 0.25 + 0.5
            x, stubs = row_x0, []
            for device in devices:
                for tx, net, bottom, top in draw_mos(draw, device, x, yd, y_pad):
                    stubs.append((tx, net, bottom, top))
                x += mos_width(device) + DEVICE_GAP
            row_x1 = x - DEVICE_GAP
            draw_rail(draw, kind, row_x0, row_x1, y0, yd + tallest, y_pad)
            supply = DUMMY[kind]
            spine_hits[supply].append(rail_y)
            draw.box(MET1, spine_x[supply] - 0.2, rail_y - 0.235, row_x0, rail_y + 0.235)
            draw.via1(spine_x[supply], rail_y)
            draw.via2(spine_x[supply], rail_y)

        # tracks and stubs
        track_y = {net: track_y0 + i * TRACK_PITCH for i, net in enumerate(tracks) if net}
        reach = {net: [] for net in track_y}
        for stub in stubs:
            if kind == "mim":
                tx, net, layer, start = stub
                ty = track_y[net]
                if layer == "met3":
                    draw.box(MET3, tx - 0.2, start - 0.2, tx + 0.2, ty + 0.2)
                else:
                    draw.box(MET4, tx - 0.2, start - 0.2, tx + 0.2, ty + 0.2)
                    draw.via3(tx, ty)
                draw.via2(tx, ty)
            else:
                tx, net, bottom, top = stub
                if net == DUMMY[kind]:
                    draw.box(MET1, tx - 0.16, rail_y, tx + 0.16, top)
                    continue
                ty = track_y[net]
                draw.box(MET1, tx - 0.16, bottom, tx + 0.16, ty + 0.16)
                draw.via1(tx, ty)
            reach[net].append(tx)
        for net, ty in track_y.items():
            xs = reach[net]
            if net in spine_x:
                xs = xs + [spine_x[net]]
                draw.via2(spine_x[net], ty)
                spine_hits[net].append(ty)
            assert len(xs) > 1, f"net {net} has one end in its row"
            draw.box(MET2, min(xs) - 0.16, ty - TRACK_WIDTH / 2, max(xs) + 0.16, ty + TRACK_WIDTH / 2)
        top = track_y0 + len(tracks) * TRACK_PITCH + 0.2
        draw.rows.append((kind, names[0], row_x1 - row_x0, top - y0))
        y0 = top

    # spines and port labels
    for net, hits in spine_hits.items():
        assert len(hits) > 1 or net in PORTS, f"spine {net} reaches one row"
        x = spine_x[net]
        draw.box(MET3, x - SPINE_WIDTH / 2, min(hits) - 0.3, x + SPINE_WIDTH / 2, max(hits) + 0.3)
        if net in PORTS:
            draw.label(MET3_LABEL, net, x, min(hits))
    return draw


def draw_rail(draw, kind, x0, x1, y0, diff_top, y_pad):
    """Tap strip with its implant, the devices' implant, and the n-well of a pfet row."""
    left, right = x0 - 0.2, x1 + 0.2
    draw.box(TAP, left, y0, right, y0 + TAP_HEIGHT)
    x = left + 0.2
    while x + 0.2 < right:
        draw.box(LICON, x, y0 + 0.12, x + 0.17, y0 + 0.29)
        draw.box(MCON, x, y0 + 0.12, x + 0.17, y0 + 0.29)
        x += 0.68
    draw.box(LI, left, y0 + 0.04, right, y0 + 0.37)
    draw.box(MET1, left, y0 - 0.03, right, y0 + TAP_HEIGHT + 0.03)
    split = y0 + TAP_HEIGHT + 0.13
    tap_implant, device_implant = (PSDM, NSDM) if kind == "nfet" else (NSDM, PSDM)
    draw.box(tap_implant, left - 0.13, y0 - 0.13, right + 0.13, split)
    draw.box(device_implant, left - 0.13, split, right + 0.13, diff_top + 0.13)
    draw.box(NPC, left, y_pad - 0.1, right, y_pad + 0.27)
    if kind == "pfet":
        draw.box(NWELL, left - 0.2, y0 - 0.2, right + 0.2, diff_top + 0.2)


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    draw = build()
    draw.layout.write(sys.argv[1])
    box = draw.cell.dbbox()
    print(f"{sys.argv[1]}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
