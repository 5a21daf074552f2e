#------------------------------------------------------------------------------
# resonator.py  drawn resonator core for sky130A
#------------------------------------------------------------------------------
"""Usage: $PYTHON_EXE layout/resonator.py OUT.gds

Sizes and nets come from the schematic. Devices stand in rows on tap rails;
each terminal rises on metal1 to a metal2 track of its net above the row, or
drops to the rail, and nets that leave a row run on metal3 spines at the left
edge, where the ports are labelled.
"""

import math
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ["cells/resonator.spice", "cells/ota_kj.spice", "cells/cmfb.spice"]
TOP = "resonator"
PORTS = ["VDD", "VSS", "BPP", "BPN", "IBP", "IBN", "VCM1", "VCM2", "CMO1", "CMI1", "CMO2", "CMI2", "PON", "PONB"]

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

NWELL      = (64, 20)
DNWELL     = (64, 18)
DIFF       = (65, 20)
TAP        = (65, 44)
POLY       = (66, 20)
LICON      = (66, 44)
NPC        = (95, 20)
NSDM       = (93, 44)
PSDM       = (94, 20)
LVTN       = (125, 44)
LI         = (67, 20)
MCON       = (67, 44)
MET1       = (68, 20)
VIA1       = (68, 44)
MET2       = (69, 20)
VIA2       = (69, 44)
MET3       = (70, 20)
MET3_LABEL = (70, 5)
VIA3       = (70, 44)
MET4       = (71, 20)
CAPM       = (89, 44)

# ------------------------------------------------------------------------------
# Geometry (um)
# ------------------------------------------------------------------------------

GRID         = 0.005
ENDCAP       = 0.13    # poly past diffusion
CONTACT_END  = 0.145   # contact centre to diffusion end
PITCH_MIN    = 0.50    # between terminal centres in a row, so metal1 stubs clear
SERIES_GAP   = 0.30    # bare diffusion between series gates
DEVICE_GAP   = 0.40    # diffusion to diffusion in a row
WELL_GAP     = 2.10    # diffusion to diffusion between n-wells of their own
TAP_HEIGHT   = 0.41
TAP_GAP      = 0.45    # tap top to device diffusion
PAD_GAP      = 0.30    # tallest diffusion to poly contact
SHORT_NECK   = 0.10    # diffusion to the neck of a gate shorter than it
SHORT_CONTACT = 0.14   # gate edge to contact centre of a short device
SHORT_END    = 0.285   # gate edge to diffusion end, the schematic's 0.29
TRACK_PITCH  = 0.50
TRACK_WIDTH  = 0.32
SPINE_PITCH  = 0.70
SPINE_WIDTH  = 0.40
ROW_LEFT     = 1.50    # last spine to row start
PARTNER_SHIFT = 5.00   # sideways offset of a row that shares the channel below it
NWELL_SPACE  = 1.30    # between n-wells that face each other across rails
DNW_INSIDE   = 1.03    # ring n-well inside the deep n-well
DNW_OUTSIDE  = 0.40    # ring n-well outside the deep n-well
DNW_CLEAR    = 0.60    # ring or wall n-well to the rows of an isolated p-well
WALL_WIDTH   = 1.00    # n-well between two isolated p-wells of one deep n-well
DNW_TO_NWELL = 4.50    # extra room between a deep n-well and a pfet row
CAP_GAP      = 1.60    # capm to capm, keeps bottom plates 1.2 apart
CAP_BASE     = 1.20    # row start to capm, clears the metal3 of the row below
CAP_CHANNEL  = 1.80    # capm top to first track, clears unrelated metal3 by 1.34

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

MODELS = {
    "sky130_fd_pr__nfet_01v8":     "nfet",
    "sky130_fd_pr__nfet_01v8_lvt": "nlvt",
    "sky130_fd_pr__pfet_01v8":     "pfet",
    "sky130_fd_pr__cap_mim_m3_1":  "mim",
}
RAIL = {"nfet": "VSS", "pfet": "VDD"}
ROW_KINDS = {"nfet": ("nfet", "nlvt"), "pfet": ("pfet",), "well": ("pfet",)}


class Device:
    def __init__(self, name, kind, nets, w, l):
        self.name, self.kind, self.nets, self.w, self.l = name, kind, nets, w, l


def read_schematic(paths):
    """{subcircuit: (ports, defaults, lines)} from SPICE files."""
    subcircuits, current = {}, None
    for path in paths:
        lines = []
        for raw in (ROOT / path).read_text().splitlines():
            text = raw.split("$")[0].strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
                current = subcircuits[words[1]] = (ports, defaults, [])
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                current[2].append(words)
    return subcircuits


def value(text, scope):
    text = text.strip("{}'")
    return float(eval(text, {"__builtins__": {}}, dict(scope)))


def flatten(subcircuits, name, prefix="", nets=None, scope=None):
    """Every device of subcircuit name, with hierarchical names and nets."""
    ports, defaults, lines = subcircuits[name]
    nets = nets or {port: port for port in ports}
    scope = {**{key: value(text, scope or {}) for key, text in defaults.items()}, **(scope or {})}
    local = lambda net: nets.get(net, f"{prefix}{net}")
    devices = []
    for words in lines:
        # The schematic's wire estimates stand for this drawing.
        if words[0][0].lower() == "c":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model = positional[-1]
        if model in MODELS:
            kind = MODELS[model]
            terminals = positional[:2] if kind == "mim" else positional[:4]
            devices.append(Device(prefix + words[0], kind, [local(net) for net in terminals],
                                  value(params["w"], scope), value(params["l"], scope)))
        elif model in subcircuits:
            inner = subcircuits[model][0]
            assert len(inner) == len(positional) - 1, f"{words[0]}: {model} has {len(inner)} ports"
            child = {port: local(net) for port, net in zip(inner, positional[:-1])}
            overrides = {key: value(text, scope) for key, text in params.items()}
            devices += flatten(subcircuits, model, f"{prefix}{words[0]}.", child, overrides)
        else:
            raise ValueError(f"{prefix}{words[0]}: {model} is neither a kit device nor a subcircuit")
    return devices


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Rows from the bottom up: (kind, items left to right, tracks bottom to top),
# and for nfets on a p-well of their own, the net of that well. An item is a
# device, a tuple of devices in series on one diffusion, or "dummy", which
# takes the size of its neighbour with every terminal on the rail. Rows of
# kind "well" give each item an n-well of its own, tied to its first net. A
# row whose tracks are "above" stands upside down above the row before it and
# shares its channel. A track that no terminal of its rows uses stays free.
#
# The two slices of gm2 form a cross-coupled quad: the input stacks of one
# slice in a row and those of the other, sides swapped, in the row above, each
# slice's degeneration units in ABBA order beside them. The stacks of the
# three slices of gm3 form a checkerboard of two rows, with their degeneration
# units in ABBA order in two more. Every one of these rows ends in dummies.
# The sixteen tail units of each slice form a checkerboard of a row and its
# partner in the same way, s1 against s2, with dummies at the ends. The units
# of every other pair (attenuator and integrating MIMs, oxide units, gm4's
# tails, loads) alternate in ABBA order, and each DC feed lies level with its
# partner, as do their leak returns in a pfet row of their own, so both halves
# see the same wiring. The power-on switches stand side by side in the lower
# row of a channel, nfet halves in the feed rows and pfet halves in the
# leak-return row, with PON or PONB on the channel's first track and two free
# tracks above it: PON once ran beside gm3's gate across a whole row, and its
# 10 fF there left the gate 9 mV off when the pulse ended.

class Group:
    """Names of the schematic's devices that share a stem, in numeric order;
    for MIMs, optionally only those whose top plate is on a given net."""

    def __init__(self, devices):
        self.devices = devices

    def __call__(self, stem, top=None):
        pattern = re.compile(re.escape(stem) + r"(\d+)$")
        found = sorted((int(match.group(1)), name) for name, device in self.devices.items()
                       if (match := pattern.match(name)) and top in (None, device.nets[0]))
        return [name for _, name in found]


NODES = {"BPP", "BPN", "ITP", "ITN", "g2p", "g2n", "g3p", "g3n", "g4p", "g4n"}


def sensitive(net):
    return net in NODES


def channel(*nets):
    """Tracks in this order, with one free track beside every bp, it or
    attenuated gate net and two between two of them, so that none of them
    couples to its neighbour, or to the rail of the next row, at the minimum
    spacing."""
    tracks = []
    for net in nets:
        if tracks:
            gaps = sensitive(net) + sensitive(tracks[-1])
            tracks += [""] * gaps
        tracks.append(net)
    return tracks + [""] * sensitive(tracks[-1])


def abba(first, second):
    """Units of two halves in ABBA order, with AB for an odd last pair."""
    assert len(first) == len(second), "the halves differ in size"
    order = []
    for i in range(0, len(first) - 1, 2):
        order += [first[i], second[i], second[i + 1], first[i + 1]]
    if len(first) % 2:
        order += [first[-1], second[-1]]
    return order


def checker(*halves):
    """Two rows from pairs of halves: alternate pairs of units go to the lower
    and the upper row, in ABBA order within each and with the upper sides
    swapped, so that every half has as many units in each row as it can."""
    lower, upper, turn = [], [], 0
    for first, second in halves:
        pairs = list(zip(first, second))
        mine, theirs = pairs[turn::2], pairs[1 - turn::2]
        lower += abba([p for p, _ in mine], [n for _, n in mine])
        upper += abba([n for _, n in theirs], [p for p, _ in theirs])
        turn = (turn + len(pairs)) % 2
    return lower, upper


def stack(name, units=3):
    return tuple(f"{name}.x{k}.x1" for k in range(1, units + 1))


def unit(ota, *numbers):
    return [f"{ota}.x{number}.x1" for number in numbers]


def load(name):
    return (f"{name}.x1", f"{name}.x2")


def string(cmfb, name):
    """The lvt top device alone, then the regular segments on one diffusion."""
    return [f"{cmfb}.{name}.x1", tuple(f"{cmfb}.{name}.x{k}" for k in range(2, 9))]


def strings(cmfb, sense, ref, node, vcm):
    """Row of a sense and a reference string on their loop's own p-well."""
    return ("nfet", [*string(cmfb, sense), *string(cmfb, ref)],
            channel(f"{cmfb}.sense", node, f"{cmfb}.{sense}.n1", f"{cmfb}.ref", f"{cmfb}.{ref}.n1", vcm),
            f"{cmfb}.sb")


def feed(name):
    """The feed's first three units on one diffusion, then the last one, so
    that n3 is contacted for its leak return."""
    return [tuple(f"{name}.x{k}.x1" for k in range(1, 4)), f"{name}.x4.x1"]


def leak_returns(*names):
    """Leak-return pfets of the feeds, in ABBA order between each feed and its partner."""
    order = []
    for first, second in zip(names[::2], names[1::2]):
        order += abba([f"{first}.xc{k}" for k in (1, 2)], [f"{second}.xc{k}" for k in (1, 2)])
    return order


def tail_chain(name):
    return stack(f"{name}.x1") + stack(f"{name}.x2")


def tail_units(name):
    """The four units of a tail, two in series by two in parallel."""
    return [f"{name}.x{k}.x1" for k in range(1, 5)]


def master_units(name):
    return [device for k in range(1, 5) for device in tail_units(f"{name}.x{k}")]


def slice_tails(ota):
    """Row and partner row of one slice's tail units, s1 against s2."""
    first = tail_units(f"{ota}.x7") + tail_units(f"{ota}.x8")
    second = tail_units(f"{ota}.x9") + tail_units(f"{ota}.x10")
    lower, upper = checker((first, second))
    tracks = channel(f"{ota}.s1", f"{ota}.x7.m", f"{ota}.x8.m", "IBN", f"{ota}.x9.m", f"{ota}.x10.m", f"{ota}.s2")
    return [("nfet", ["dummy", *lower, "dummy"], tracks), ("nfet", ["dummy", *upper, "dummy"], "above")]


def slices(ota, count):
    return [f"{ota}{k}" for k in range(1, count + 1)]


def nets_of(names, net):
    return [f"{name}.{net}" for name in names]


def floorplan(group):
    c = channel
    gm2, gm3 = slices("xgm2", 2), slices("xgm3", 3)
    gm4p = stack("xgm4.x1") + stack("xgm4.x2")
    gm4n = stack("xgm4.x3") + stack("xgm4.x4")
    gm4_tails = checker((tail_units("xgm4.x9"), tail_units("xgm4.x10")))
    halves = lambda stem: (group(f"{stem}p"), group(f"{stem}n"))
    mims = checker((group("xci", "ITP"), group("xci", "ITN")), halves("xmb"),
                   (group("xcb", "BPP"), group("xcb", "BPN")), halves("xag2"), halves("xag4"), halves("xag3"),
                   halves("xmi"))
    oxides = checker(halves("xgb"), halves("xgi"), halves("xog2"), halves("xog3"), halves("xog4"))
    return [
        # integrating and attenuating capacitors
        ("mim",  mims[0], c("g4p", "g2p", "g3p", "ITP", "BPP", "VSS", "BPN", "ITN", "g3n", "g2n", "g4n")),
        ("mim",  mims[1], "above"),
        ("nfet", oxides[0], c("g4p", "g2p", "g3p", "g3n", "g2n", "g4n")),
        ("nfet", oxides[1], "above"),

        # gm2, its two slices as a cross-coupled quad
        ("nfet", ["dummy", stack("xgm21.x1"), stack("xgm21.x2"), *unit("xgm21", 3, 5, 6, 4), "dummy"],
                 c(*nets_of(gm2, "s1"), "g2p", "ITN", *nets_of(gm2, "mid"), "ITP", "g2n", *nets_of(gm2, "s2"))),
        ("nfet", ["dummy", stack("xgm22.x2"), stack("xgm22.x1"), *unit("xgm22", 5, 3, 4, 6), "dummy"], "above"),

        # gm3, the stacks of its three slices in a checkerboard, and their degeneration
        ("nfet", ["dummy", stack("xgm31.x1"), stack("xgm32.x2"), stack("xgm33.x1"), "dummy"],
                 c(*nets_of(gm3, "s1"), "g3p", "BPP", "BPN", "g3n", *nets_of(gm3, "s2"))),
        ("nfet", ["dummy", stack("xgm31.x2"), stack("xgm32.x1"), stack("xgm33.x2"), "dummy"], "above"),
        ("nfet", ["dummy", *unit("xgm31", 3, 5, 6, 4), *unit("xgm33", 3, 5, 6, 4), "dummy"],
                 c(*nets_of(gm3, "s1"), "g3p", *nets_of(gm3, "mid"), "g3n", *nets_of(gm3, "s2"))),
        ("nfet", ["dummy", *unit("xgm32", 5, 3, 4, 6), "dummy"], "above"),

        # gm4
        ("nfet", [gm4p, *unit("xgm4", 5), *gm4_tails[0], "dummy"],
                 c("xgm4.s1", "g4p", "BPP", "xgm4.mid", "IBN", "xgm4.x9.m", "xgm4.x10.m", "BPN", "g4n", "xgm4.s2")),
        ("nfet", [gm4n, *unit("xgm4", 7), *gm4_tails[1], "dummy"], "above"),

        # DC feeds and tail gates, each feed level with its partner
        ("nfet", [*[f"xsg{k}{side}" for k in (2, 4, 3) for side in "pn"], *feed("xdg2p"), tail_chain("xtm")],
                 c("PON", "", "", "IBN", "VCM1", "xtm.y", "xtc.y", "vbp", "vr1", "", "xdg2p.n3", "g2p", "g4p", "BPP",
                   "g3p", "ITP", "ITN", "g3n", "g4n", "g2n", "xdg2n.n3", "BPN")),
        ("nfet", [*feed("xdg2n"), tail_chain("xtc")], "above"),
        ("nfet", [*feed("xdg4p"), *feed("xdg3p")],
                 c("g4p", "BPP", "xdg4p.n3", "vr1", "xdg4n.n3", "BPN", "g4n", "g3p", "ITP", "xdg3p.n3",
                   "vr2", "xdg3n.n3", "ITN", "g3n")),
        ("nfet", [*feed("xdg4n"), *feed("xdg3n")], "above"),
        ("nfet", [tail_chain("xlc"), "xcm1.xd", "xcm1.xo", "xcm2.xd", "xcm2.xo",
                  *group("xr1"), *group("xr2"), "xcm1.xf1", "xcm1.xf2", "xcm2.xf1", "xcm2.xf2"],
                 c("vbl", "xlc.y", "IBN", "VCM1", "xcm1.d", "xcm1.sense", "xcm1.ref", "CMO1",
                   "xcm2.d", "xcm2.sense", "xcm2.ref", "CMO2", "vr1", "vr2", "VCM2", "xcm1.sb", "xcm2.sb")),

        # tails, each slice's s1 and s2 units cross-coupled over two rows;
        # the tail master and the tail copies of the bias
        *[row for ota in gm2 + gm3 for row in slice_tails(ota)],
        ("nfet", ["dummy", *master_units("xtm.x3")[:8], *tail_units("xtc.x3"), "dummy"],
                 c("xtm.y", "xtm.x3.m", *[f"xtm.x3.x{k}.m" for k in range(1, 5)], "IBN", "xtc.y", "xtc.x3.m",
                   "xlc.y", "xlc.x3.m")),
        ("nfet", ["dummy", *master_units("xtm.x3")[8:], *tail_units("xlc.x3"), "dummy"], "above"),

        # common-mode sense and reference strings, on p-wells of their own
        strings("xcm1", "xtp", "xr1", "BPP", "VCM1"),
        strings("xcm1", "xtn", "xr2", "BPN", "VCM1"),
        strings("xcm2", "xtp", "xr1", "ITP", "VCM2"),
        strings("xcm2", "xtn", "xr2", "ITN", "VCM2"),

        # loads, trims and PMOS references
        ("pfet", [load(f"{ota}.x{k}") for ota in gm3 for k in (11, 13, 14, 12)],
                 c("CMI1", "BPP", "vbl", "BPN", "CMI2", "ITN", "ITP")),
        ("pfet", [load(f"{ota}.x{k}") for ota in gm2 for k in (11, 13, 14, 12)]
                 + [load("xgm4.x11"), load("xgm4.x12"), load("xld")],
                 "above"),
        ("pfet", [load("xcm1.xa"), load("xcm2.xa"), load("xtrp.x1"), load("xtrn.x1")]
                 + group("xb") + group("xp") + group("xf"),
                 c("CMO1", "CMO2", "xtrp.n1", "xtrn.n1", "vbl", "IBP", "vbp", "vr1", "vr2")),
        ("well", [load(f"xtr{side}.x{k}") for k in range(5, 1, -1) for side in "pn"],
                 c("BPP", "xtrp.n4", "BPN", "xtrn.n4", "xtrp.n3", "xtrn.n3", "xtrp.n2", "xtrn.n2",
                   "xtrp.n1", "xtrn.n1", "vbl")),
        ("pfet", group("xcm1.xs") + group("xcm2.xs"), c("vbp", "xcm1.d", "xcm2.d")),
        ("pfet", [*[f"xsp{k}{side}" for k in (2, 4, 3) for side in "pn"],
                  *leak_returns("xdg2p", "xdg2n", "xdg4p", "xdg4n", "xdg3p", "xdg3n")],
                 c("PONB", "", "", "BPP", "BPN", "ITP", "ITN", "", "", "g2p", "xdg2p.n3", "xdg2n.n3", "g2n", "g4p", "xdg4p.n3",
                   "xdg4n.n3", "g4n", "g3p", "xdg3p.n3", "xdg3n.n3", "g3n")),
    ]


# vertical metal3, left to right; every port has one, and two free slots
# stand before each spine of bp, it and the attenuated gates
SPINES = ["VSS", "VDD", "IBP", "IBN", "VCM1", "VCM2", "CMO1", "CMI1", "CMO2", "CMI2", "PON", "PONB", "vbp", "vbl", "vr1", "vr2",
          "xtm.y", "xtc.y", "xlc.y", "xdg2p.n3", "xdg2n.n3", "xdg4p.n3", "xdg4n.n3", "xdg3p.n3", "xdg3n.n3",
          "xcm1.d", "xcm1.ref", "xcm1.sense", "xcm1.sb", "xcm2.d", "xcm2.ref", "xcm2.sense", "xcm2.sb",
          "xtrp.n1", "xtrn.n1", "xgm21.s1", "xgm22.s1", "xgm31.s1", "xgm32.s1", "xgm33.s1",
          "xgm21.s2", "xgm22.s2", "xgm31.s2", "xgm32.s2", "xgm33.s2"]
SPINES += [slot for net in ("g2p", "g2n", "g4p", "g4n", "g3p", "g3n", "ITP", "ITN", "BPP", "BPN")
           for slot in ("", "", net)]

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
        self.mirror = None

    def index(self, layer):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        return self.layers[layer]

    def box(self, layer, x0, y0, x1, y1):
        if self.mirror is not None:
            y0, y1 = 2 * self.mirror - y0, 2 * self.mirror - y1
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.index(layer)).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def actual(self, y):
        return y if self.mirror is None else 2 * self.mirror - y

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index(layer)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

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


class Chain:
    """Devices in series on one diffusion: end nets and (gate, length) a segment."""

    def __init__(self, kind, w, left, segments, right):
        self.kind, self.w, self.left, self.segments, self.right = kind, w, left, segments, right


def chain(devices, uses):
    """A Chain from single devices in series order; inner nets must be theirs alone."""
    first = devices[0]
    kinds = {device.kind for device in devices}
    widths = {device.w for device in devices}
    assert len(kinds) == 1 and len(widths) == 1, f"{first.name}: a chain needs one kind and one width"
    if len(devices) == 1:
        drain, gate, source, _ = first.nets
        return Chain(first.kind, first.w, source, [(gate, first.l)], drain)
    drain, _, source, _ = first.nets
    shared = {drain, source} & {devices[1].nets[0], devices[1].nets[2]}
    assert len(shared) == 1, f"{first.name} and {devices[1].name} are not in series"
    end = (shared ^ {drain, source}).pop()
    left, segments = end, []
    for device in devices:
        drain, gate, source, _ = device.nets
        assert end in (drain, source), f"{device.name} breaks the chain at {end}"
        segments.append((gate, device.l))
        end = source if end == drain else drain
        if device is not devices[-1]:
            assert uses[end] == 2, f"{end} inside a chain has other connections"
    return Chain(first.kind, first.w, left, segments, end)


def column(draw, x, y0, y1, contact=None):
    """Contacts from diffusion or tap up to metal1, centred at x over y0..y1;
    with contact, the diffusion contacts stand there and local interconnect
    joins them to the metal1 at x."""
    count = max(1, int((y1 - y0 - 0.17) / 0.34 + 1e-9) + 1)
    start = (y0 + y1) / 2 - (count * 0.34 - 0.17) / 2
    at = x if contact is None else contact
    for i in range(count):
        draw.box(LICON, at - 0.085, start + i * 0.34, at + 0.085, start + i * 0.34 + 0.17)
    li0, li1 = start - 0.08, start + count * 0.34 - 0.17 + 0.08
    draw.box(LI, x - 0.165, li0, x + 0.165, li1)
    if contact is not None:
        draw.box(LI, min(x, contact - 0.085), li0, max(x, contact + 0.085), li1)
    mcons = max(1, int((li1 - li0 - 0.33) / 0.36 + 1e-9) + 1)
    first = (li0 + li1) / 2 - (mcons * 0.36 - 0.19) / 2
    for i in range(mcons):
        draw.box(MCON, x - 0.085, first + i * 0.36, x + 0.085, first + i * 0.36 + 0.17)
    draw.box(MET1, x - 0.16, li0, x + 0.16, li1)
    return li0, li1


def contact_gap(length):
    return max(0.14, PITCH_MIN - length / 2)


def chain_width(item):
    gates = sum(length for _, length in item.segments) + (len(item.segments) - 1) * SERIES_GAP
    return 2 * CONTACT_END + contact_gap(item.segments[0][1]) + contact_gap(item.segments[-1][1]) + gates


def draw_chain(draw, item, x0, yd, y_pad):
    """Diffusion bottom at yd; returns [(x, net, bottom, top)] of its terminals.

    Each gate is contacted through a narrow poly neck, which keeps the poly
    over field, and with it the wiring capacitance of bp and it, small.
    """
    x1 = x0 + chain_width(item)
    terminals = []
    short = len(item.segments) == 1 and item.segments[0][1] < 0.33
    if short:
        # The diffusion of a short device ends as close to its gate as the
        # contacts allow, so its junctions keep the schematic's area, and local
        # interconnect carries each contact out to the usual stub.
        gate_left = x0 + CONTACT_END + contact_gap(item.segments[0][1])
        gate_right = gate_left + item.segments[0][1]
        draw.box(DIFF, gate_left - SHORT_END, yd, gate_right + SHORT_END, yd + item.w)
        for x, contact, net in ((x0 + CONTACT_END, gate_left - SHORT_CONTACT, item.left),
                                (x1 - CONTACT_END, gate_right + SHORT_CONTACT, item.right)):
            bottom, top = column(draw, x, yd + 0.06, yd + item.w - 0.06, contact)
            terminals.append((x, net, bottom, top))
    else:
        draw.box(DIFF, x0, yd, x1, yd + item.w)
        for x, net in ((x0 + CONTACT_END, item.left), (x1 - CONTACT_END, item.right)):
            bottom, top = column(draw, x, yd + 0.06, yd + item.w - 0.06)
            terminals.append((x, net, bottom, top))

    left = x0 + CONTACT_END + contact_gap(item.segments[0][1])
    for gate, length in item.segments:
        # A gate shorter than the neck runs on past the diffusion first, so
        # that the wider neck keeps its spacing to the diffusion.
        neck = yd + item.w + (0 if length >= 0.33 else SHORT_NECK)
        centre = left + length / 2
        draw.box(POLY, left, yd - ENDCAP, left + length, max(yd + item.w + ENDCAP, neck))
        draw.box(POLY, centre - 0.165, neck, centre + 0.165, y_pad + 0.25)
        draw.box(LICON, centre - 0.085, y_pad, centre + 0.085, y_pad + 0.17)
        draw.box(LI, centre - 0.165, y_pad - 0.08, centre + 0.165, y_pad + 0.25)
        draw.box(MCON, centre - 0.085, y_pad, centre + 0.085, y_pad + 0.17)
        draw.box(MET1, centre - 0.16, y_pad - 0.075, centre + 0.16, y_pad + 0.245)
        terminals.append((centre, gate, y_pad - 0.075, y_pad + 0.245))
        left += length + SERIES_GAP
    return terminals


def draw_mim(draw, unit, x0, y0):
    """A MIM unit with capm from (x0, y0); returns its bottom and top terminals.

    Metal4 reaches the top plate through three vias at its top edge only,
    because Magic counts every metal4 over the bottom plate as wiring
    capacitance on top of the device.
    """
    side, top, bottom = unit
    x1, y1 = x0 + side, y0 + side
    draw.box(CAPM, x0, y0, x1, y1)
    draw.box(MET3, x0 - 0.14, y0 - 0.14, x1 + 0.14, y1 + 0.14)
    top_x = x1 - 0.6
    draw.box(MET4, top_x - 0.2, y1 - 2.4, top_x + 0.2, y1)
    for j in range(3):
        draw.square(VIA3, top_x, y1 - 0.5 - j * 0.8, 0.2)
    return [(x0 + 0.6, bottom, "met3", y1 + 0.14), (top_x, top, "met4", y1)]


def draw_tap(draw, left, right, y0, implant):
    """Tap strip from y0 with its contacts, metal1 and implant."""
    draw.box(TAP, left, y0, right, y0 + TAP_HEIGHT)
    x = left + 0.2
    while x + 0.2 < right:
        draw.box(LICON, x, y0 + 0.12, x + 0.17, y0 + 0.29)
        draw.box(MCON, x, y0 + 0.12, x + 0.17, y0 + 0.29)
        x += 0.68
    draw.box(LI, left, y0 + 0.04, right, y0 + 0.37)
    draw.box(MET1, left, y0 - 0.03, right, y0 + TAP_HEIGHT + 0.03)
    draw.box(implant, left - 0.13, y0 - 0.13, right + 0.13, y0 + TAP_HEIGHT + 0.13)


def draw_rail(draw, kind, x0, x1, y0, diff_top, y_pad):
    """Tap strip with its implant, the devices' implant, and the n-well of pfets."""
    left, right = x0 - 0.2, x1 + 0.2
    tap_implant, device_implant = (PSDM, NSDM) if kind == "nfet" else (NSDM, PSDM)
    draw_tap(draw, left, right, y0, tap_implant)
    split = y0 + TAP_HEIGHT + 0.13
    draw.box(device_implant, left - 0.13, split, right + 0.13, diff_top + 0.13)
    draw.box(NPC, left, y_pad - 0.1, right, y_pad + 0.27)
    if kind != "nfet":
        draw.box(NWELL, left - 0.2, y0 - 0.2, right + 0.2, diff_top + 0.2)


def draw_deep_well(draw, left, right, bottom, top, walls):
    """Deep n-well with its n-well ring and walls; returns the ring tap's metal1 centre y."""
    inner = (left - DNW_CLEAR, bottom - DNW_CLEAR, right + DNW_CLEAR, top + DNW_CLEAR)
    deep = (inner[0] - DNW_INSIDE, inner[1] - DNW_INSIDE, inner[2] + DNW_INSIDE, inner[3] + DNW_INSIDE)
    outer = (deep[0] - DNW_OUTSIDE, deep[1] - DNW_OUTSIDE, deep[2] + DNW_OUTSIDE, deep[3] + DNW_OUTSIDE)
    draw.box(DNWELL, *deep)
    draw.box(NWELL, outer[0], outer[1], outer[2], inner[1])
    draw.box(NWELL, outer[0], inner[3], outer[2], outer[3])
    draw.box(NWELL, outer[0], inner[1], inner[0], inner[3])
    draw.box(NWELL, inner[2], inner[1], outer[2], inner[3])
    for wall in walls:
        draw.box(NWELL, inner[0], wall, inner[2], wall + WALL_WIDTH)
    tap_y = (outer[1] + inner[1] - TAP_HEIGHT) / 2
    draw_tap(draw, inner[0], inner[2], tap_y, NSDM)
    return tap_y + TAP_HEIGHT / 2


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

def placed_items(kind, names, devices, uses, rail):
    """The row's items as chains and MIM units (side, top, bottom)."""
    items = []
    for i, name in enumerate(names):
        if name == "dummy":
            neighbour = names[i + 1] if i + 1 < len(names) and names[i + 1] != "dummy" else names[i - 1]
            first = devices[neighbour[0] if isinstance(neighbour, tuple) else neighbour]
            items.append(Chain(first.kind, first.w, rail, [(rail, first.l)], rail))
        elif kind == "mim":
            device = devices[name]
            assert device.kind == "mim", f"{name} is not a MIM"
            items.append((snap(math.sqrt(device.w * device.l)), *device.nets))
        else:
            members = [devices[member] for member in (name if isinstance(name, tuple) else (name,))]
            for member in members:
                assert member.kind in ROW_KINDS[kind], f"{member.name} is not for a {kind} row"
            item = chain(members, uses)
            body = item.left if kind == "well" else rail
            for member in members:
                assert member.nets[3] == body, f"{member.name} has its body on {member.nets[3]}, not {body}"
            items.append(item)
    return items


def check_floorplan(rows, devices):
    """Every schematic device is placed exactly once."""
    placed = [member for _, names, *_ in rows for name in names if name != "dummy"
              for member in (name if isinstance(name, tuple) else (name,))]
    missing = sorted(set(devices) - set(placed))
    twice = sorted({name for name in placed if placed.count(name) > 1})
    unknown = sorted(set(placed) - set(devices))
    assert not (missing or twice or unknown), f"floorplan: missing {missing}, twice {twice}, unknown {unknown}"


def draw_mims(draw, items, x0, y0, track_y, stems):
    """One row of MIM units with their stubs; returns {net: stub x} and the row's right end.

    Every stub is added to stems as (x, lowest y, highest y).
    """
    reach, x = {}, x0
    for item in items:
        for tx, net, layer, start in draw_mim(draw, item, x, y0 + CAP_BASE):
            ty = track_y[net]
            if layer == "met3":
                draw.box(MET3, tx - 0.2, start - 0.2, tx + 0.2, ty + 0.2)
            else:
                draw.box(MET4, tx - 0.2, start - 0.2, tx + 0.2, ty + 0.2)
                draw.via3(tx, ty)
            draw.via2(tx, ty)
            reach.setdefault(net, []).append(tx)
            stems.append((tx, *sorted((draw.actual(start - 0.2), draw.actual(ty + 0.25)))))
        x += item[0] + CAP_GAP
    return reach, x


def row_geometry(y0, items):
    """Rail centre, diffusion bottom, poly contact and first track of a row from y0."""
    yd = y0 + TAP_HEIGHT + TAP_GAP
    y_pad = yd + max(item.w for item in items) + PAD_GAP
    return y0 + TAP_HEIGHT / 2, yd, y_pad, y_pad + 0.25 + 0.5


def draw_devices(draw, kind, items, y0, row_x0, track_y, row_rail, spine_x, spine_hits, stems):
    """One row of chains with its rails and stubs; returns {net: stub x} and the row's right end.

    Every metal1 stub is added to stems as (x, lowest y, highest y).
    """
    rail_y, yd, y_pad, _ = row_geometry(y0, items)
    tallest = max(item.w for item in items)
    stubs, x = [], row_x0
    for item in items:
        rail = item.left if kind == "well" else row_rail
        stubs += [(*stub, rail) for stub in draw_chain(draw, item, x, yd, y_pad)]
        width = chain_width(item)
        if item.kind == "nlvt":
            draw.box(LVTN, x - 0.2, y0 + TAP_HEIGHT + 0.13, x + width + 0.2, yd + item.w + 0.2)
        if kind == "well":
            draw_rail(draw, "pfet", x, x + width, y0, yd + tallest, y_pad)
        x += width + (WELL_GAP if kind == "well" else DEVICE_GAP)
    row_x1 = x - (WELL_GAP if kind == "well" else DEVICE_GAP)
    if kind != "well":
        draw_rail(draw, kind, row_x0, row_x1, y0, yd + tallest, y_pad)
        spine_hits[row_rail].append(draw.actual(rail_y))
        draw.box(MET1, spine_x[row_rail] - 0.2, rail_y - 0.235, row_x0, rail_y + 0.235)
        draw.via1(spine_x[row_rail], rail_y)
        draw.via2(spine_x[row_rail], rail_y)

    reach = {}
    for tx, net, bottom, top, rail in stubs:
        if net == rail:
            draw.box(MET1, tx - 0.16, rail_y, tx + 0.16, top)
            if net not in track_y:
                continue
        assert net in track_y, f"{net} has no track in its row"
        ty = track_y[net]
        draw.box(MET1, tx - 0.16, bottom, tx + 0.16, ty + 0.16)
        draw.via1(tx, ty)
        reach.setdefault(net, []).append(tx)
        stems.append((tx, *sorted((draw.actual(bottom), draw.actual(ty + 0.16)))))
    return reach, row_x1


def build(name=TOP):
    devices = {device.name: device for device in flatten(read_schematic(SCHEMATIC), TOP)}
    rows = floorplan(Group(devices))
    check_floorplan(rows, devices)
    uses = {}
    for device in devices.values():
        for net in device.nets[:3] if device.kind != "mim" else device.nets:
            uses[net] = uses.get(net, 0) + 1

    draw = Drawing(name)
    spine_x = {net: 0.5 + i * SPINE_PITCH for i, net in enumerate(SPINES) if net}
    row_x0 = 0.5 + (len(SPINES) - 1) * SPINE_PITCH + ROW_LEFT
    spine_hits = {net: [] for net in spine_x}
    y0 = 0.0

    deep, previous = None, None
    rows = rows + [("end", [], [])]
    for index, row in enumerate(rows):
        kind, names, tracks = row[:3]
        if tracks == "above":
            continue
        row_rail = row[3] if len(row) > 3 else RAIL.get(kind)
        isolated = kind == "nfet" and row_rail != "VSS"
        partner = rows[index + 1] if index + 1 < len(rows) and rows[index + 1][2] == "above" else None

        # deep n-well around rows on a p-well of their own
        if deep and (not isolated or row_rail != deep["rail"]):
            if isolated:
                deep["walls"].append(y0 + DNW_CLEAR)
                y0 += 2 * DNW_CLEAR + WALL_WIDTH
            else:
                tap = draw_deep_well(draw, row_x0, deep["right"], deep["bottom"], y0, deep["walls"])
                spine_hits["VDD"].append(tap)
                draw.box(MET1, spine_x["VDD"] - 0.2, tap - 0.235, row_x0, tap + 0.235)
                draw.via1(spine_x["VDD"], tap)
                draw.via2(spine_x["VDD"], tap)
                y0 += DNW_CLEAR + DNW_INSIDE + DNW_OUTSIDE + 0.3
                y0 += DNW_TO_NWELL * (kind in ("pfet", "well"))
                deep = None
        if isolated and not deep:
            y0 += DNW_TO_NWELL * (previous in ("pfet", "well"))
            y0 += DNW_OUTSIDE + DNW_INSIDE + DNW_CLEAR
            deep = {"bottom": y0, "right": row_x0, "walls": []}
        if deep:
            deep["rail"] = row_rail
            assert not partner, "a row on a p-well of its own shares no channel"
        if kind == "end":
            break
        items = placed_items(kind, names, devices, uses, row_rail)

        # devices and their stubs
        reach = {}
        if kind == "mim":
            track_y0 = y0 + CAP_BASE + max(item[0] for item in items) + CAP_CHANNEL
            track_y = {net: track_y0 + i * TRACK_PITCH for i, net in enumerate(tracks) if net}
            stems = []
            reach, row_x1 = draw_mims(draw, items, row_x0 + 1.0, y0, track_y, stems)
            top = track_y0 + len(tracks) * TRACK_PITCH + 0.2
        else:
            track_y0 = row_geometry(y0, items)[3]
            track_y = {net: track_y0 + i * TRACK_PITCH for i, net in enumerate(tracks) if net}
            stems = []
            reach, row_x1 = draw_devices(draw, kind, items, y0, row_x0, track_y, row_rail, spine_x, spine_hits,
                                         stems)
            top = track_y0 + len(tracks) * TRACK_PITCH + 0.2

        # A partner row stands upside down above the channel and shares it,
        # moved sideways so that no two stubs meet at one x.
        if partner:
            other = placed_items(partner[0], partner[1], devices, uses, RAIL.get(partner[0]))
            if kind == "mim":
                first_track = CAP_BASE + max(item[0] for item in other) + CAP_CHANNEL
            else:
                first_track = row_geometry(0.0, other)[3]
            draw.mirror = math.ceil((track_y0 + (len(tracks) - 1) * TRACK_PITCH + first_track) / 2 / GRID) * GRID
            mirrored = {net: 2 * draw.mirror - y for net, y in track_y.items()}
            below = list(stems)
            if kind == "mim":
                more, right = draw_mims(draw, other, row_x0 + 1.0 + PARTNER_SHIFT, 0.0, mirrored, stems)
            else:
                more, right = draw_devices(draw, partner[0], other, 0.0, row_x0 + PARTNER_SHIFT, mirrored,
                                           RAIL.get(partner[0]), spine_x, spine_hits, stems)
            clashes = [(a, b) for a in below for b in stems[len(below):]
                       if abs(a[0] - b[0]) < 0.8 and a[1] < b[2] and b[1] < a[2]]
            assert not clashes, f"stubs of {names[0]} and its partner meet at x = {clashes[0][0][0]:.2f}"
            for net, xs in more.items():
                reach.setdefault(net, []).extend(xs)
            row_x1 = max(row_x1, right)
            top = 2 * draw.mirror + 0.7
            if partner[0] != "nfet" and index + 2 < len(rows) and rows[index + 2][0] in ("pfet", "well"):
                top += NWELL_SPACE
            draw.mirror = None

        # tracks
        for net, ty in track_y.items():
            ends = reach.get(net, [])
            if not ends:
                continue
            if net in spine_x:
                ends = ends + [spine_x[net]]
                draw.via2(spine_x[net], ty)
                spine_hits[net].append(ty)
            assert len(ends) > 1, f"track {net} has one end in the row of {names[0]}"
            draw.box(MET2, min(ends) - 0.16, ty - TRACK_WIDTH / 2, max(ends) + 0.16, ty + TRACK_WIDTH / 2)
        previous = partner[0] if partner else kind
        if deep:
            deep["right"] = max(deep["right"], row_x1)
        y0 = top

    # spines and port labels
    lonely = [net for net, hits in spine_hits.items() if not (len(hits) > 1 or net in PORTS and hits)]
    assert not lonely, f"spines that reach one row or none: {lonely}"
    for net, hits in spine_hits.items():
        x = spine_x[net]
        draw.box(MET3, x - SPINE_WIDTH / 2, min(hits) - 0.3, x + SPINE_WIDTH / 2, max(hits) + 0.3)
        if net in PORTS:
            draw.label(MET3_LABEL, net, x, min(hits))
    missing = set(PORTS) - set(spine_hits)
    assert not missing, f"ports without a spine: {sorted(missing)}"
    return draw


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    draw = build()
    draw.layout.write(sys.argv[1])
    box = draw.cell.dbbox()
    print(f"{sys.argv[1]}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
