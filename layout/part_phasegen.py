# =============================================================================
# part_phasegen.py   phase generator in two rows of kit transistors
# =============================================================================

import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dowchop_core  # noqa: E402
from kit import (DIFF, LI, MET1, MET2, MET3, NWELL, TAP, VIA1, VIA2, boxes, device, label,  # noqa: E402
                 rect, snap, via)

# -----------------------------------------------------------------------------
# Floor plan (um)
# -----------------------------------------------------------------------------

# The upper row is drawn as designed and the lower row is its mirror image
# about the shared VDD rail. The P rings of the two rows sit SPLIT either
# side of the rail centre, because two rows of rings on one line would
# overlap out of step.
ROW    = 6.9                  # P ring to N ring, centre to centre
SPLIT  = 0.25
EDGE   = 0.6                  # N ring centre to the cell edge
VDD_Y  = EDGE + ROW + SPLIT
HEIGHT = 2 * VDD_Y

# In the lane the upper VSS rail merges with the core's into metal wider
# than 3 um, which needs 0.28 um to any other metal 1. The rails therefore
# just cover the N ring straps, and the N sources reach their rings in li1
# rather than in metal 1 hanging from the rail.
RAIL   = EDGE + 0.145

PIN_Y  = 3.95                 # gate pins, above the P ring
LANE   = 0.14                 # metal-2 lanes and drops
DRIVE  = 0.3                  # metal-2 wires to the core, as wide as its pins
TRACK  = 0.37                 # metal-3 tracks
LAND2  = 0.37                 # via-2 landing

SPACE = {MET2: 0.14, MET3: 0.3}
PSDM  = (94, 20)
NSDM  = (93, 44)

# -----------------------------------------------------------------------------
# Kit transistors
# -----------------------------------------------------------------------------


class Mos:
    """A kit transistor with its gate contact towards the other device of its
    column and its guard ring strapped on the rail side. The ring sides have
    no contacts, so that gates of other heights can share them."""

    def __init__(self, lib, kind, w, l):
        if kind == "n":
            self.cell = device(lib, "nfet_01v8", w=w, l=l, nf=1, topc=0, viagt=100, glc=0, grc=0)
        else:
            self.cell = device(lib, "pfet_01v8", w=w, l=l, nf=1, botc=0, viagb=100, glc=0, grc=0)
        dx0, dy0, dx1, dy1 = boxes(self.cell, DIFF)[0]
        strips, pads = [], []
        for box in boxes(self.cell, MET1):
            if abs(box[1] - dy0) < 0.03 and abs(box[3] - dy1) < 0.03:
                strips.append(box)
            elif box[2] - box[0] < dx1 - dx0:
                pads.append(box)
        self.strip = snap((strips[1][0] + strips[1][2]) / 2)
        self.diff = (snap(dy0), snap(dy1))
        self.pad = tuple(snap(value) for value in pads[0])
        taps = boxes(self.cell, TAP)
        bar = max(taps, key=lambda box: box[1]) if kind == "n" else min(taps, key=lambda box: box[1])
        side = max(taps, key=lambda box: box[0])
        self.ring_y = snap((bar[1] + bar[3]) / 2)
        self.ring_x = snap((side[0] + side[2]) / 2)


def strip_via(cell, x, y):
    """Via 1 on a source or drain strip, narrow across the strip so that both
    strips of a device can take one at the same height."""
    for layer in (MET1, MET2):
        rect(cell, layer, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


# -----------------------------------------------------------------------------
# Gate templates
# -----------------------------------------------------------------------------

# N width, P width and length of every column, as in the schematic
SIZES = {
    "inv":    (0.42, 0.84, 0.15),
    "drv":    (1.26, 2.52, 0.15),
    "slow":   (0.42, 0.42, 1.0),
    "delay":  (0.42, 0.42, 0.6),
    "slower": (0.42, 0.42, 1.6),
    "nand2":  (0.64, 0.84, 0.15),
    "nand3":  (0.84, 0.84, 0.15),
    "nor2":   (0.42, 1.26, 0.15),
    "nor3":   (0.42, 1.68, 0.15),
    "tg":     (0.42, 0.42, 0.15),
}
COLUMNS = {"nand2": 2, "nand3": 3, "nor2": 2, "nor3": 3}
PORTS = {
    "inv": "A Y", "drv": "A Y", "slow": "A Y", "delay": "A Y", "slower": "A Y",
    "nand2": "A B Y", "nand3": "A B C Y", "nor2": "A B Y", "nor3": "A B C Y",
    "tg": "A Y EN ENB",
}


class Template:
    """A gate drawn once in the upper row's orientation: NMOS over PMOS in
    each column, x from the first column's centre and y from its P ring. The
    output lane runs on the left strip of the first column."""

    def __init__(self, lib, kind, inner=False):
        n_w, p_w, l = SIZES[kind]
        self.kind = kind
        self.cell = gdstk.Cell(f"pg_{kind}_inner" if inner else f"pg_{kind}")
        lib.add(self.cell)
        self.n = Mos(lib, "n", n_w, l)
        self.p = Mos(lib, "p", p_w, l)
        self.count = COLUMNS.get(kind, 1)
        self.pitch = 2 * self.n.ring_x
        self.width = self.count * self.pitch
        self.n_y = snap(ROW - self.n.ring_y)
        self.p_y = snap(-self.p.ring_y)
        self.metal2 = []          # (port, x0, y0, x1, y1)
        self.pins = {}            # port: [(x, y0, y1)] where a drop may start
        for k in range(self.count):
            self.cell.add(gdstk.Reference(self.n.cell, (k * self.pitch, self.n_y)))
            self.cell.add(gdstk.Reference(self.p.cell, (k * self.pitch, self.p_y)))
        if kind in ("nand2", "nand3"):
            self.stack("n", "p")
        elif kind in ("nor2", "nor3"):
            self.stack("p", "n")
        elif kind == "tg":
            self.transmission()
        else:
            self.inverter(inner)

    # column geometry
    def strip(self, k, side, kind):
        mos, y = (self.n, self.n_y) if kind == "n" else (self.p, self.p_y)
        x = k * self.pitch + (mos.strip if side == "R" else -mos.strip)
        return snap(x), snap(y + mos.diff[0]), snap(y + mos.diff[1])

    def middle(self, kind):
        mos, y = (self.n, self.n_y) if kind == "n" else (self.p, self.p_y)
        return snap(y + (mos.diff[0] + mos.diff[1]) / 2)

    def rail_end(self, kind):
        """Height of a strip via at the rail end of the strips."""
        if kind == "n":
            return snap(self.n_y + self.n.diff[1] - 0.16)
        return snap(self.p_y + self.p.diff[0] + 0.16)

    # drawing steps
    def tie(self, k, side, kind):
        x, _, y1 = self.strip(k, side, kind)
        if kind == "n":
            ring = k * self.pitch + (self.n.ring_x if side == "R" else -self.n.ring_x)
            rect(self.cell, LI, min(x, ring) - 0.085, y1 - 0.1, max(x, ring) + 0.085, ROW)
        else:
            rect(self.cell, MET1, x - 0.115, 0.0, x + 0.115, y1)

    def jumper(self, k, kind):
        x0, x1, y = self.strip(k, "R", kind)[0], self.strip(k + 1, "L", kind)[0], self.middle(kind)
        rect(self.cell, MET1, x0 - 0.115, y - 0.115, x1 + 0.115, y + 0.115)

    def gate_line(self, k):
        x, bottom, top = k * self.pitch, self.p_y + self.p.pad[3], self.n_y + self.n.pad[1]
        rect(self.cell, MET1, x - 0.145, bottom, x + 0.145, top)

    def pin(self, port, x, y, stub_from=None):
        if stub_from is not None:
            rect(self.cell, MET1, min(x, stub_from), y - 0.16, max(x, stub_from), y + 0.16)
        via(self.cell, MET1, MET2, x, y)
        self.pins.setdefault(port, []).append((snap(x), snap(y), snap(y)))
        self.metal2.append((port, x - 0.16, y - 0.16, x + 0.16, y + 0.16))

    def lane(self, port, points, width=LANE):
        """Metal-2 path through points, with a strip via at each of them."""
        for x, y in points:
            strip_via(self.cell, x, y)
            self.metal2.append((port, x - 0.13, y - 0.16, x + 0.13, y + 0.16))
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            half = width / 2
            box = (min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)
            rect(self.cell, MET2, *box)
            self.metal2.append((port,) + box)
        x, y0 = points[0]
        y1 = points[1][1]
        self.pins.setdefault(port, []).append((snap(x), min(y0, y1), max(y0, y1)))

    # gates
    def inverter(self, inner):
        x = self.strip(0, "L", "n")[0]
        self.tie(0, "R", "n")
        self.tie(0, "R", "p")
        self.gate_line(0)
        self.lane("Y", [(x, self.middle("n")), (x, self.middle("p"))],
                  DRIVE if self.kind == "drv" else LANE)
        if self.kind in ("slow", "delay", "slower"):
            self.pin("A", 0.0, PIN_Y)
        elif inner:
            self.pin("A", x - 0.5, PIN_Y, stub_from=0.0)
        else:
            self.pin("A", 0.32, PIN_Y, stub_from=0.0)

    def stack(self, series, parallel):
        """NAND (series N, parallel P) or its dual NOR (series P, parallel N).

        The output bar runs at the rail end of the parallel strips, so that
        the pins can drop past those devices onto tracks short of the bar.
        """
        last = self.count - 1
        for k in range(self.count):
            self.gate_line(k)
            self.pin("ABC"[k], k * self.pitch + 0.32, PIN_Y, stub_from=k * self.pitch)
            if k < last:
                self.jumper(k, series)
        self.tie(last, "R", series)
        for k in range(0, self.count, 2):
            self.tie(k, "R", parallel)
            if k < last:
                self.tie(k + 1, "L", parallel)
        if self.count == 3:
            self.jumper(1, parallel)
        x_series, x_parallel = self.strip(0, "L", series)[0], self.strip(1, "R", parallel)[0]
        y = self.rail_end(parallel)
        self.lane("Y", [(x_series, self.middle(series)), (x_series, y), (x_parallel, y)])

    def transmission(self):
        x = self.n.strip
        self.lane("A", [(-x, self.middle("n")), (-x, self.middle("p"))])
        self.lane("Y", [(x, self.middle("n")), (x, self.middle("p"))])

        # separate gates, each pad led out past a strip
        pad_n, pad_p = self.n_y + self.n.pad[1], self.p_y + self.p.pad[3]
        rect(self.cell, MET1, -0.145, pad_n - 0.4, 0.78, pad_n)
        rect(self.cell, MET1, -0.78, pad_p, 0.145, pad_p + 0.4)
        self.pin("EN", 0.62, pad_n - 0.24)
        self.pin("ENB", -0.62, pad_p + 0.24)


# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

# A gate is placed by the left edge of its footprint (ring centre to ring
# centre): a core target plus an offset, the target that its output lane
# must meet, or None to abut the gate before it in the same row. A mirrored
# gate has its output lane on the right.
#
#  name     kind      row      place            mirrored  nets, ports in order
GATES = [
    # chopper drive and chop latch
    ("XCSB",  "drv",    "upper", "CSB",           True,  "CS0 CSB"),
    ("XCXB",  "drv",    "upper", "CXB",           True,  "CX0 CXB"),
    ("XCSD",  "drv",    "upper", "CS",            False, "CSB CS"),
    ("XCXD",  "drv",    "upper", "CX",            False, "CXB CX"),
    ("XCS",   "nor2",   "lower", ("CSB", -3.13),  True,  "LQ CXS CS0"),
    ("XCX",   "nor2",   "lower", None,            False, "LQB CSS CX0"),
    ("XCSS",  "slower", "lower", None,            False, "CSB CSS"),
    ("XCXS",  "slower", "lower", None,            False, "CXB CXS"),
    ("XLQ",   "inv",    "lower", None,            False, "LQB LQ"),
    ("XLQB",  "inv",    "lower", None,            False, "LN LQB"),
    ("XLI",   "tg",     "lower", None,            False, "CHOPR LN EN ENB"),
    ("XLF",   "tg",     "lower", None,            False, "LQ LN ENB EN"),
    ("XENB",  "inv",    "lower", None,            False, "EN ENB"),
    ("XEN",   "nor2",   "lower", None,            False, "CKB TRK EN"),

    # clock, reset pulse and track gating
    ("XICKB", "inv",    "lower", ("RA", -32.85),  False, "CLK CKB"),
    ("XICK",  "inv",    "lower", None,            False, "CKB CK"),
    ("XD1",   "delay",  "lower", None,            False, "CKB D1"),
    ("XD2",   "delay",  "lower", None,            False, "D1 D2"),
    ("XD3",   "delay",  "lower", None,            False, "D2 D3"),
    ("XD4",   "delay",  "lower", None,            False, "D3 CKBD"),
    ("XPUL",  "nand2",  "lower", None,            False, "CKB D3 PULN"),
    ("XTB",   "nand3",  "lower", None,            False, "CKB CKBD REQB TBN"),
    ("XTA",   "nand3",  "lower", None,            False, "CKB CKBD REQA TAN"),
    ("XTAX",  "nor2",   "lower", None,            False, "TAN POLAB TAX0"),
    ("XTAS",  "nor2",   "lower", None,            False, "TAN POLA TAS0"),

    # pair resets, each pair mirrored about the middle of its two lanes
    ("XRAD",  "drv",    "lower", "RA",            True,  "RAB RA"),
    ("XIPLA", "inv",    "lower", None,            False, "POLA POLAB"),
    ("XIRQA", "inv",    "lower", ("RAB", -6.89),  False, "REQA REQAB"),
    ("XRA",   "nor3",   "lower", None,            False, "PULN REQAB SHL RA0"),
    ("XRAB",  "drv",    "lower", "RAB",           False, "RA0 RAB"),
    ("XIRQB", "inv",    "lower", None,            False, "REQB REQBB"),
    ("XRBD",  "drv",    "lower", "RB",            True,  "RBB RB"),
    ("XRB",   "nor3",   "lower", None,            False, "PULN REQBB SHL RB0"),
    ("XRBB",  "drv",    "lower", "RBB",           False, "RB0 RBB"),
    ("XTBS",  "nor2",   "lower", None,            False, "TBN POLB TBS0"),
    ("XTBX",  "nor2",   "lower", None,            False, "TBN POLBB TBX0"),
    ("XIPLB", "inv",    "lower", None,            False, "POLB POLBB"),

    # share gating and the sense of pair A
    ("XIRQS", "inv",    "upper", ("RA", -17.66),  False, "REQS REQSB"),
    ("XSH",   "nor3",   "upper", None,            False, "CKB REQSB TRK SH0"),
    ("XTRK",  "nand2",  "upper", None,            False, "OFFA OFFB TRK"),
    ("XOFA",  "nor2",   "upper", None,            False, "SAS SAX OFFA"),
    ("XSAX",  "slow",   "upper", None,            False, "TAXB SAX"),
    ("XSAS",  "slow",   "upper", None,            False, "TASB SAS"),

    # track and share drivers, each pair mirrored under its two lanes
    ("XTASD", "drv",    "upper", "TAS",           True,  "TASB TAS"),
    ("XTASB", "drv",    "upper", "TASB",          False, "TAS0 TASB"),
    ("XTAXD", "drv",    "upper", "TAX",           True,  "TAXB TAX"),
    ("XTAXB", "drv",    "upper", "TAXB",          False, "TAX0 TAXB"),
    ("XTBSD", "drv",    "upper", "TBS",           True,  "TBSB TBS"),
    ("XTBSB", "drv",    "upper", "TBSB",          False, "TBS0 TBSB"),
    ("XTBXD", "drv",    "upper", "TBX",           True,  "TBXB TBX"),
    ("XTBXB", "drv",    "upper", "TBXB",          False, "TBX0 TBXB"),
    ("XSHD",  "drv",    "upper", "SH",            True,  "SHB SH"),
    ("XSHB",  "drv",    "upper", "SHB",           False, "SH0 SHB"),

    # share sense, strobe gating and the sense of pair B
    ("XSHL",  "slow",   "upper", None,            False, "SHB SHL"),
    ("XST",   "nor3",   "upper", None,            False, "CK REQAB SHL STN"),
    ("XSBS",  "slow",   "upper", None,            False, "TBSB SBS"),
    ("XSBX",  "slow",   "upper", None,            False, "TBXB SBX"),
    ("XOFB",  "nor2",   "upper", None,            False, "SBS SBX OFFB"),

    # strobe drivers
    ("XSTB",  "drv",    "upper", ("STB", -2.59),  False, "STN STBB"),
    ("XSTD",  "drv",    "upper", "STB",           True,  "STBB STB"),
]

# The track and share drivers sit 2 um apart with their lanes facing, so
# their inputs enter between the two lanes, clear of the reset lanes that
# pass just outside them.
INNER = {"XTASD", "XTASB", "XTAXD", "XTAXB", "XTBSD", "XTBSB", "XTBXD", "XTBXB", "XSHD", "XSHB"}

# Metal-3 track of each net: "direct" for pins in one line, one height for
# all the pins, or pieces of (height, gates whose pins it takes) joined by a
# pin that reaches both. Heights are on a 0.7 um grid about the VDD rail, and
# the gate pins sit on 3.55 and 11.95.
TRACKS = {
    # chopper drive and chop latch
    "CS0":   "direct", "CX0":   8.45,     "CSB":   9.85,     "CXB":   10.55,
    "CSS":   5.65,     "CXS":   4.25,     "LQ":    4.95,     "LQB":   2.85,
    "LN":    4.25,     "EN":    2.85,     "ENB":   5.65,     "CHOPR": "direct",

    # clock and reset pulse
    "CLK":   "direct", "CK":    9.85,     "D1":    2.85,     "D2":    2.15,
    "D3":    2.85,     "CKBD":  2.15,     "PULN":  7.05,
    "CKB":   [(4.25, "XEN XICKB XICK XD1 XPUL XTB XTA"), (11.25, "XICKB XSH")],

    # requests
    "REQA":  4.25,     "REQAB": 7.75,     "REQB":  3.55,     "REQBB": 4.25,
    "REQS":  9.15,     "REQSB": 10.55,    "POLA":  2.85,     "POLAB": 2.15,
    "POLB":  2.85,     "POLBB": 2.15,

    # track gating and resets
    "TAN":   2.85,     "TAS0":  6.35,     "TAX0":  5.65,     "TBN":   8.45,
    "TBS0":  6.35,     "TBX0":  5.65,     "RA0":   2.85,     "RAB":   4.95,
    "RB0":   2.15,     "RBB":   2.85,

    # sense, share and strobe
    "TASB":  11.95,    "TAXB":  10.55,    "TBSB":  12.65,    "TBXB":  10.55,
    "SAS":   12.65,    "SAX":   11.95,    "SBS":   11.95,    "SBX":   12.65,
    "OFFA":  11.95,    "OFFB":  11.25,    "TRK":   7.75,     "SH0":   9.15,
    "SHB":   11.95,    "STN":   14.75,    "STBB":  11.95,
    "SHL":   [(13.35, "XSHL XST"), (0.75, "XSHL XRA XRB")],
}

# inputs on the bottom edge, under a gate's pin or at a target plus an offset
INPUTS = {
    "CLK":   "XICKB", "REQA":  "XIRQA", "REQB":  "XIRQB", "REQS":  ("RA", -33.28),
    "CHOPR": "XLI",   "POLA":  "XIPLA", "POLB":  "XIPLB",
}

# metal-2 ground straps between the two VSS rails, besides those at the ends
STRAPS = [("STB", -15.0)]


class Gate:
    """A template placed in a row, by its origin, optionally mirrored."""

    def __init__(self, template, name, row, left, mirrored, nets):
        self.template, self.name, self.row, self.mirrored = template, name, row, mirrored
        self.nets = dict(zip(PORTS[template.kind].split(), nets.split()))
        self.left, self.right = snap(left), snap(left + template.width)
        half = template.pitch / 2
        self.origin = snap(self.right - half if mirrored else self.left + half)
        self.base = VDD_Y - SPLIT if row == "lower" else VDD_Y + SPLIT

    def point(self, x, y):
        x = -x if self.mirrored else x
        y = -y if self.row == "lower" else y
        return snap(self.origin + x), snap(self.base + y)

    def box(self, x0, y0, x1, y1):
        (ax, ay), (bx, by) = self.point(x0, y0), self.point(x1, y1)
        return min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)

    def reference(self):
        flip = self.mirrored != (self.row == "lower")
        return gdstk.Reference(self.template.cell, (self.origin, self.base),
                               rotation=math.pi if self.mirrored else 0, x_reflection=flip)

    def pins(self):
        for port, spots in self.template.pins.items():
            for x, y0, y1 in spots:
                (px, a), (_, b) = self.point(x, y0), self.point(x, y1)
                yield self.nets[port], px, min(a, b), max(a, b)

    def metal2(self):
        for port, *box in self.template.metal2:
            yield self.nets[port], self.box(*box)


def place(lib, targets):
    templates, gates, last = {}, {}, {}
    for name, kind, row, where, mirrored, nets in GATES:
        key = (kind, name in INNER)
        if key not in templates:
            templates[key] = Template(lib, *key)
        template = templates[key]
        if where is None:
            left = last[row].right
        elif isinstance(where, str):
            strip = template.n.strip
            left = targets[where] + (-strip if mirrored else strip) - template.pitch / 2
        else:
            left = targets[where[0]] + where[1]
        gates[name] = last[row] = Gate(template, name, row, left, mirrored, nets)
    return templates, gates


# -----------------------------------------------------------------------------
# Wiring
# -----------------------------------------------------------------------------


def via2(cell, x, y):
    for layer in (MET2, MET3):
        rect(cell, layer, x - LAND2 / 2, y - LAND2 / 2, x + LAND2 / 2, y + LAND2 / 2)
    rect(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def pieces(net):
    found = TRACKS.get(net)
    if found is None:
        raise SystemExit(f"phasegen: net {net} has no track")
    if isinstance(found, (int, float)):
        return [(found, None)]
    return [(y, owners.split()) for y, owners in found]


def route(cell, pins, metal2, metal3):
    """Drop every pin of a net in metal 2 onto its track and run the track in
    metal 3."""
    for net, spots in sorted(pins.items()):
        if TRACKS.get(net) == "direct":
            if len({x for _, x, _, _ in spots}) != 1:
                raise SystemExit(f"phasegen: net {net} is not in one line")
            box = (spots[0][1] - LANE / 2, min(spot[2] for spot in spots),
                   spots[0][1] + LANE / 2, max(spot[3] for spot in spots))
            rect(cell, MET2, *box)
            metal2.append((net, box))
            continue

        reached = set()
        for y, owners in pieces(net):
            taken = [spot for spot in spots if owners is None or spot[0] in owners]
            if owners is not None and len({spot[0] for spot in taken}) < len(owners):
                raise SystemExit(f"phasegen: a gate of {owners} has no pin on {net}")
            reached.update(spot[0] for spot in taken)
            placed = []
            for _, x, y0, y1 in taken:
                # A short drop is as wide as a landing, or the landings at
                # its two ends would leave a notch beside it.
                if not y0 <= y <= y1:
                    end = y0 if y < y0 else y1
                    half = LANE / 2 if abs(y - end) > 0.7 else 0.13
                    box = (x - half, min(y, end), x + half, max(y, end))
                    rect(cell, MET2, *box)
                    metal2.append((net, box))

                # two pins closer than the cut spacing share one cut
                landing = (x - LAND2 / 2, y - LAND2 / 2, x + LAND2 / 2, y + LAND2 / 2)
                if all(abs(x - other) >= 0.4 for other in placed):
                    via2(cell, x, y)
                else:
                    rect(cell, MET2, *landing)
                metal2.append((net, landing))
                placed.append(x)
            box = (min(placed) - LAND2 / 2, y - TRACK / 2, max(placed) + LAND2 / 2, y + TRACK / 2)
            rect(cell, MET3, *box)
            metal3.append((net, box))
        missed = [spot[0] for spot in spots if spot[0] not in reached]
        if missed:
            raise SystemExit(f"phasegen: pins of {net} on {missed} reach no track")


def spacing(a, b):
    dx = max(0.0, max(a[0], b[0]) - min(a[2], b[2]))
    dy = max(0.0, max(a[1], b[1]) - min(a[3], b[3]))
    return math.hypot(dx, dy)


def check(layer, shapes):
    """Raise when shapes of two nets come closer than the layer's spacing:
    two tracks in metal 3, two drops or a drop and a gate in metal 2."""
    space = SPACE[layer] - 1e-6
    ordered = sorted(shapes, key=lambda item: item[1][0])
    clashes = []
    for i, (net, box) in enumerate(ordered):
        for other, near in ordered[i + 1:]:
            if near[0] > box[2] + space:
                break
            if other != net and spacing(box, near) < space:
                clashes.append(f"{net} and {other} at ({box[0]:.2f}, {box[1]:.2f})")
    if clashes:
        name = "metal 2" if layer == MET2 else "metal 3"
        raise SystemExit(f"phasegen: {name} clashes:\n  " + "\n  ".join(clashes))


# -----------------------------------------------------------------------------
# Part
# -----------------------------------------------------------------------------


def fill_gaps(cell, gates):
    """Neighbouring gates abut or stand clear; where they stand less than
    0.9 um apart their ring implants are joined, or the implants would sit
    closer than their spacing rule."""
    for row in ("upper", "lower"):
        line = sorted((gate for gate in gates.values() if gate.row == row), key=lambda g: g.left)
        for a, b in zip(line, line[1:]):
            gap = b.left - a.right
            if gap < -0.01 or 0.01 < gap < 0.45:
                raise SystemExit(f"phasegen: {a.name} and {b.name} neither abut nor clear")
            if not 0.01 < gap < 0.9:
                continue
            for layer, kind in ((PSDM, "n"), (NSDM, "p")):
                ends = []
                for t in (a.template, b.template):
                    mos, y = (t.n, t.n_y) if kind == "n" else (t.p, t.p_y)
                    found = boxes(mos.cell, layer)
                    ends.append((y + min(bx[1] for bx in found), y + max(bx[3] for bx in found)))
                box = a.box(0, max(end[0] for end in ends), 0, min(end[1] for end in ends))
                rect(cell, layer, a.right - 0.2, box[1], b.left + 0.2, box[3])


def draw(lib, targets):
    cell = gdstk.Cell("dowchop_phasegen")
    lib.add(cell)
    templates, gates = place(lib, targets)
    width = snap(max(gate.right for gate in gates.values()) + 1.0)

    pins, metal2, metal3, ports = {}, [], [], {}
    for gate in gates.values():
        cell.add(gate.reference())
        metal2 += list(gate.metal2())
        for net, x, y0, y1 in gate.pins():
            pins.setdefault(net, []).append((gate.name, x, y0, y1))

    # outputs straight up to the top edge
    for name, _, _, where, _, nets in GATES:
        if isinstance(where, str):
            net = nets.split()[-1]
            spot = next(spot for spot in pins[net] if spot[0] == name)
            _, x, y0, _ = spot
            box = (x - DRIVE / 2, y0, x + DRIVE / 2, HEIGHT)
            rect(cell, MET2, *box)
            metal2.append((net, box))
            pins[net][pins[net].index(spot)] = (name, x, y0, HEIGHT)
            ports[net] = (MET2, x, HEIGHT)
            label(cell, MET2, net, x, HEIGHT - 0.1)

    # inputs from the bottom edge
    for net, where in INPUTS.items():
        if isinstance(where, str):
            x = next(spot[1] for spot in gates[where].pins() if spot[0] == net)
        else:
            x = snap(targets[where[0]] + where[1])
        pins[net].append(("input", x, 0.0, 0.0))
        ports[net] = (MET2, x, 0.0)
        label(cell, MET2, net, x, 0.1)

    route(cell, {net: spots for net, spots in pins.items() if len(spots) > 1}, metal2, metal3)

    # rails, one well and the ground straps
    rect(cell, MET1, 0.0, 0.0, width, RAIL)
    rect(cell, MET1, 0.0, VDD_Y - SPLIT - 0.15, width, VDD_Y + SPLIT + 0.15)
    rect(cell, MET1, 0.0, HEIGHT - RAIL, width, HEIGHT)
    well = max(t.p_y + max(box[3] for box in boxes(t.p.cell, NWELL)) for t in templates.values())
    rect(cell, NWELL, 0.0, VDD_Y - SPLIT - well, width, VDD_Y + SPLIT + well)
    rect(cell, NSDM, 0.0, VDD_Y - SPLIT, width, VDD_Y + SPLIT)
    fill_gaps(cell, gates)
    for x in [snap(targets[anchor] + offset) for anchor, offset in STRAPS] + [0.3, width - 0.3]:
        box = (x - 0.3, 0.0, x + 0.3, HEIGHT)
        rect(cell, MET2, *box)
        metal2.append(("VSS", box))
        for y in (0.3, HEIGHT - 0.3):
            via(cell, MET1, MET2, x, y, 0.6, 0.5)

    check(MET2, metal2)
    check(MET3, metal3)
    ports["VDD"] = (MET1, 0.0, VDD_Y)
    ports["VSS"] = (MET1, 0.0, HEIGHT - RAIL / 2)
    label(cell, MET1, "VDD", 1.0, VDD_Y)
    label(cell, MET1, "VSS", 1.0, HEIGHT - RAIL / 2)
    return cell, ports


def main():
    _, core, _ = dowchop_core.draw()
    targets = {item.text: item.origin[0] for item in core.labels if item.origin[1] == 0.0}
    lib = gdstk.Library()
    cell, _ = draw(lib, targets)
    (x0, y0), (x1, y1) = cell.bounding_box()
    dowchop_core.BUILD.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(dowchop_core.BUILD / "dowchop_phasegen.gds"))
    print(f"dowchop_phasegen {x1 - x0:.2f} x {y1 - y0:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
