# =============================================================================
# part_latch.py   StrongARM latch and isolated SR latch
# =============================================================================

import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (AXIS, DIFF, HEIGHT, MET1, MET2, MET3, MET4, NWELL, VIA1, VIA2, boxes, device, label,
                 rails, rect, snap, via, wire)

# -----------------------------------------------------------------------------
# Floor plan (um)
# -----------------------------------------------------------------------------

# StrongARM columns (the P half is drawn once and mirrored about the axis)
PAIR_X      = 3.6     # XM1 over XM0
CROSS_X     = 8.5     # XM3 under XM5
PRECHARGE_X = 12.6    # XM9 under XM7
ISOLATE_X   = 16.2    # XI1SN under XI1SP
X1_X        = 14.1    # met3 drop of the inner node to XM9
STROBE_X    = 14.8    # met3 strobe spine, run over the full height

# crossing of the outputs onto the opposite gates
GATE_STUB   = 7.9
OUTPUT_STUB = 8.895
BALANCE     = 1.4       # metal-3 strap on RSTN beside the crossing

# SR latch columns and rows
LOGIC_X     = 19.7
LOGIC_PITCH = 3.4
LOW_VDD     = (8.3, 9.1)      # supply line of the lower row
HIGH_VSS    = (49.0, 49.8)    # ground line of the upper row
LOW_JOG     = 5.1
HIGH_JOG    = 53.18

# met4 supply straps (x0, x1)
VSS_PAIR   = (4.5, 6.5)
VDD_CROSS  = (6.9, 12.2)
VSS_SIDE   = (15.55, 16.1)
VDD_SIDE   = (16.5, 17.1)
CROSS_OPEN = (7.4, 9.4)       # gap in VDD_CROSS over the output crossing

DEC_Y = 52.4


# -----------------------------------------------------------------------------
# Placed devices
# -----------------------------------------------------------------------------


class Placed:
    """A kit device referenced at (x, y), optionally turned by 90 degrees,
    with its first-metal strips, gate pads and guard ring in parent units."""

    def __init__(self, parent, cell, x, y, turned=False):
        if parent is not None:
            parent.add(gdstk.Reference(cell, (x, y), rotation=math.pi / 2 if turned else 0))
        self.x, self.y, self.turned = x, y, turned
        dx0, dy0, dx1, dy1 = boxes(cell, DIFF)[0]
        strips, top, bottom, ring = [], [], [], []
        for box in boxes(cell, MET1):
            x0, y0, x1, y1 = box
            inside = x0 >= dx0 - 0.01 and x1 <= dx1 + 0.01
            if inside and abs(y0 - dy0) < 0.03 and abs(y1 - dy1) < 0.03:
                strips.append(box)
            elif inside and y0 >= dy1:
                top.append(box)
            elif inside and y1 <= dy0:
                bottom.append(box)
            else:
                ring.append(box)
        self.strips = [self.move(b) for b in sorted(strips)]
        self.top = [self.move(b) for b in sorted(top)]
        self.bottom = [self.move(b) for b in sorted(bottom)]
        self.ring = [self.move(b) for b in ring]
        (bx0, by0), (bx1, by1) = cell.bounding_box()
        self.box = self.move((bx0, by0, bx1, by1))

        # The narrow gate pads are below the metal-1 minimum area on their
        # own, so each one is lengthened away from the channel.
        if parent is not None and not turned:
            for pad in top + bottom:
                width = pad[2] - pad[0]
                grow = snap(max(0.0, 0.085 / width - (pad[3] - pad[1])) + 0.005)
                if grow > 0.005:
                    y0, y1 = (pad[1], pad[3] + grow) if pad in top else (pad[1] - grow, pad[3])
                    rect(parent, MET1, *self.move((pad[0], y0, pad[2], y1)))

    def move(self, box):
        x0, y0, x1, y1 = box
        if self.turned:
            x0, y0, x1, y1 = -y1, x0, -y0, x1
        return (snap(self.x + x0), snap(self.y + y0), snap(self.x + x1), snap(self.y + y1))

    def ring_side(self, side):
        key = {"left": lambda b: b[0], "right": lambda b: -b[2],
               "bottom": lambda b: b[1], "top": lambda b: -b[3]}[side]
        return min(self.ring, key=key)


def mos(lib, kind, w, l=0.15, nf=1, sides=""):
    params = {"w": w, "l": l, "nf": nf}
    for side in sides:
        params[f"viag{side}"] = 100
    return device(lib, f"{kind}_01v8", **params)


def place(parent, lib, kind, w, x, y, l=0.15, nf=1, sides="", turned=False):
    return Placed(parent, mos(lib, kind, w, l, nf, sides), x, y, turned)


def centre(box):
    return (snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2))


# -----------------------------------------------------------------------------
# StrongARM half (P side, mirrored for the N side)
# -----------------------------------------------------------------------------


def draw_half(lib):
    half = gdstk.Cell("latch_half")
    a, b, c, d = PAIR_X, CROSS_X, PRECHARGE_X, ISOLATE_X

    # input device XM1
    xm1 = place(half, lib, "nfet", 8, a, 36.7, 0.5, 2, "r")
    tail_left, _, tail_right = xm1.strips
    pad_y0, pad_y1 = xm1.bottom[0][1], xm1.bottom[0][3]
    rect(half, MET1, xm1.bottom[0][0], pad_y0, xm1.bottom[-1][2], pad_y1)

    # input from the left edge, entering the gates under the ring
    rect(half, MET2, 0, 32.85, 1.16, 33.15)
    via(half, MET1, MET2, 1.0, 33.0)
    rect(half, MET1, 0.84, pad_y0, 1.16, 33.16)
    rect(half, MET1, 0.84, pad_y0, xm1.bottom[0][0], pad_y1)

    # tail bars from the XM0 centre strip
    for strip in (tail_left, tail_right):
        x = centre(strip)[0]
        via(half, MET1, MET2, x, 34.8, 0.32, 4.0)
        rect(half, MET2, x - 0.16, AXIS - 0.1, x + 0.16, 36.8)

    # inner node X1, up to met3 and across to XM3 and XM9
    via(half, MET1, MET3, a, 39.5, 0.32, 1.6)
    wire(half, MET2, [(a, 39.5), (b - 0.395, 39.5), (b - 0.395, 36.0)], 0.3)
    wire(half, MET3, [(a, 39.5), (X1_X, 39.5), (X1_X, 33.5)], 0.4)

    # ground of the pair, XM0 and XM3 rings
    ring = xm1.ring_side("right")
    via(half, MET1, MET4, centre(ring)[0], 36.0, 0.32, 2.0)
    rect(half, MET1, centre(ring)[0] - 0.16, AXIS + 0.9, centre(ring)[0] + 0.16, ring[1] + 0.1)
    via(half, MET1, MET4, centre(ring)[0], 31.7, 0.32, 0.8)

    # NMOS cross device XM3
    xm3 = place(half, lib, "nfet", 4, b, 35.5, 0.5, 1, "l")
    source, output = xm3.strips
    ring3 = xm3.ring_side("left")
    rect(half, MET1, ring[2] - 0.05, 33.0, ring3[0] + 0.05, 33.4)
    via(half, MET1, MET4, 5.9, 33.2, 0.6, 0.4)
    via(half, MET1, MET2, centre(source)[0], 35.5, 0.32, 2.0)
    via(half, MET1, MET2, centre(output)[0], 35.5, 0.32, 2.0)

    # PMOS cross device XM5, gate tied to XM3 under it
    xm5 = place(half, lib, "pfet", 4, b, 43.1, 0.5, 2, "lr")
    left, _, right = xm5.strips
    rect(half, MET1, xm5.bottom[0][0], xm5.bottom[0][1], xm5.bottom[-1][2], xm5.bottom[0][3])
    rect(half, MET1, b - 0.115, xm3.top[0][1], b + 0.115, xm5.bottom[0][3])
    for strip, side in ((left, "left"), (right, "right")):
        ring5 = xm5.ring_side(side)
        inner = (ring5[2], strip[0]) if side == "left" else (strip[2], ring5[0])
        rect(half, MET1, inner[0] - 0.01, 41.6, inner[1] + 0.01, 44.6)
        via(half, MET1, MET4, centre(ring5)[0], 43.1, 0.32, 2.0)

    # output SETN: XM5 drain, XM3 drain, stub to the crossing, XM7 and XI1S
    via(half, MET1, MET2, b, 42.0, 0.32, 1.0)
    wire(half, MET2, [(b, 42.0), (b, 40.2), (d, 40.2), (d, 35.3)], 0.3)
    wire(half, MET2, [(OUTPUT_STUB, 40.2), (OUTPUT_STUB, AXIS + 0.5)], 0.3)
    wire(half, MET2, [(c + 1.3, 40.2), (c + 1.3, 37.0)], 0.3)

    # gate stub of XM3 and XM5 (the opposite output)
    rect(half, MET1, b - 0.115, 31.45, b + 0.115, xm3.bottom[0][3])
    rect(half, MET1, GATE_STUB - 0.16, 31.45, b + 0.115, 31.75)
    via(half, MET1, MET2, GATE_STUB, 31.6)
    wire(half, MET2, [(GATE_STUB, 31.6), (GATE_STUB, AXIS + 0.5)], 0.3)

    # precharge XM9 (X1) and XM7 (SETN), gates on the strobe
    xm9 = place(half, lib, "pfet", 1, c, 33.5, sides="l")
    xm7 = place(half, lib, "pfet", 1, c, 37.0, sides="l")
    rect(half, NWELL, xm9.box[0], xm9.box[3] - 0.1, xm9.box[2], xm7.box[1] + 0.1)
    rect(half, MET1, c - 0.145, AXIS, c + 0.145, xm9.bottom[0][3])
    rect(half, MET1, c - 0.145, xm9.top[0][1], c + 0.145, xm7.bottom[0][3])
    for pmos, stop in ((xm9, X1_X + 0.16), (xm7, c + 1.46)):
        ring9 = pmos.ring_side("left")
        rect(half, MET1, ring9[2] - 0.01, pmos.y - 0.3, pmos.strips[0][0] + 0.01, pmos.y + 0.3)
        via(half, MET1, MET4, centre(ring9)[0], pmos.y, 0.32, 0.8)
        rect(half, MET1, pmos.strips[1][0], pmos.y - 0.15, stop, pmos.y + 0.15)
    via(half, MET1, MET3, X1_X, 33.5)
    via(half, MET1, MET2, c + 1.3, 37.0)

    # isolation inverter XI1SP/XI1SN on SETN
    low = place(half, lib, "nfet", 0.42, d, 33.5, sides="b")
    high = place(half, lib, "pfet", 0.84, d, 37.5, sides="t")
    inverter(half, low, high, d)
    via(half, MET1, MET2, d, 35.3)
    via(half, MET1, MET4, VSS_SIDE[0] + 0.275, centre(low.ring_side("bottom"))[1], 0.32, 0.32)
    via(half, MET1, MET4, VDD_SIDE[0] + 0.3, centre(high.ring_side("top"))[1], 0.32, 0.32)

    # SETI up to the first gate of the upper logic row
    via(half, MET1, MET2, d + 1.4, 37.5)
    wire(half, MET2, [(d + 1.4, 37.5), (d + 1.4, 54.5), (LOGIC_X, 54.5)], 0.3)
    via(half, MET1, MET2, LOGIC_X, 54.5)
    return half


def tie(cell, fet, side):
    """Source strip out past the ring's left side and round to its metal side."""
    ring = fet.ring_side(side)
    x = fet.x
    rect(cell, MET1, x - 1.0, fet.y - 0.15, fet.strips[0][2] - 0.01, fet.y + 0.15)
    if side == "bottom":
        rect(cell, MET1, x - 1.0, ring[1], x - 0.77, fet.y + 0.15)
    else:
        rect(cell, MET1, x - 1.0, fet.y - 0.15, x - 0.77, ring[3])
    rect(cell, MET1, x - 1.0, ring[1], ring[0] + 0.1, ring[3])


def inverter(cell, low, high, x, output=True, tied=True):
    """Gate line between the pads, sources to the rings, drains to x + 1.4."""
    rect(cell, MET1, x - 0.145, low.top[0][1], x + 0.145, high.bottom[0][3])
    for fet, side in ((low, "bottom"), (high, "top")):
        if tied or fet is high:
            tie(cell, fet, side)
    if output:
        for fet in (low, high):
            rect(cell, MET1, fet.strips[1][0], fet.y - 0.15, x + 1.515, fet.y + 0.15)
        rect(cell, MET1, x + 1.285, low.y - 0.15, x + 1.515, high.y + 0.15)


# -----------------------------------------------------------------------------
# SR latch rows
# -----------------------------------------------------------------------------


def logic_pair(cell, lib, x, upper, n_w, p_w):
    """NMOS under PMOS with their rings on the row's ground and supply."""
    n_box = Placed(None, mos(lib, "nfet", n_w, sides="b"), 0, 0).box
    p_box = Placed(None, mos(lib, "pfet", p_w, sides="t"), 0, 0).box
    if upper:
        yn, yp = HIGH_VSS[1] - 0.2 - n_box[1], HEIGHT - 1.85 - p_box[3]
        floor, roof = HIGH_VSS[0], HEIGHT - 1.0
    else:
        yn, yp = 1.85 - n_box[1], LOW_VDD[0] + 0.2 - p_box[3]
        floor, roof = 1.0, LOW_VDD[1]
    low = place(cell, lib, "nfet", n_w, x, snap(yn), sides="b")
    high = place(cell, lib, "pfet", p_w, x, snap(yp), sides="t")
    bottom, top = low.ring_side("bottom"), high.ring_side("top")
    rect(cell, MET1, bottom[0], floor, bottom[2], bottom[3])
    rect(cell, MET1, top[0], top[1], top[2], roof)
    return low, high


def exit_to(cell, fet, x):
    """Right strip out over the ring to a via landing at x."""
    rect(cell, MET1, fet.strips[1][0], fet.y - 0.15, x + 0.16, fet.y + 0.15)
    via(cell, MET1, MET2, x, fet.y)


def draw_row(cell, lib, upper):
    xs = [snap(LOGIC_X + i * LOGIC_PITCH) for i in range(5)]
    jog = HIGH_JOG if upper else LOW_JOG
    pairs = []

    # second isolation inverter (XI2S or XI2R)
    pairs.append(logic_pair(cell, lib, xs[0], upper, 0.42, 0.84))
    inverter(cell, *pairs[0], xs[0])

    # NAND: series NMOS on the isolated input, then on the other output
    pairs.append(logic_pair(cell, lib, xs[1], upper, 0.84, 0.84))
    inverter(cell, *pairs[1], xs[1], tied=False)
    pairs.append(logic_pair(cell, lib, xs[2], upper, 0.84, 0.84))
    inverter(cell, *pairs[2], xs[2], output=False)
    rect(cell, MET1, xs[0] + 1.285, jog - 0.115, xs[1] + 0.145, jog + 0.115)

    series, stacked = pairs[1][0], pairs[2][0]
    rect(cell, MET1, xs[1] - 1.16, series.y - 0.15, series.strips[0][2], series.y + 0.15)
    via(cell, MET1, MET2, xs[1] - 1.0, series.y)
    exit_to(cell, stacked, xs[2] + 1.0)
    wire(cell, MET2, [(xs[1] - 1.0, series.y), (xs[2] + 1.0, stacked.y)], 0.3)

    pullup = pairs[2][1]
    exit_to(cell, pullup, xs[2] + 1.0)
    via(cell, MET1, MET2, xs[1] + 1.4, pullup.y)
    wire(cell, MET2, [(xs[2] + 1.0, pullup.y), (xs[1] + 1.4, pullup.y)], 0.3)

    # output load: buffer in the upper row, dummy in the lower
    pairs.append(logic_pair(cell, lib, xs[3], upper, 0.42, 0.84))
    inverter(cell, *pairs[3], xs[3])
    if upper:
        pairs.append(logic_pair(cell, lib, xs[4], upper, 1.26, 2.52))
        inverter(cell, *pairs[4], xs[4])
        rect(cell, MET1, xs[3] + 1.285, jog - 0.115, xs[4] + 0.145, jog + 0.115)

    # one well for the row
    wells = [pair[1].box for pair in pairs]
    for left, right in zip(wells, wells[1:]):
        rect(cell, NWELL, left[2] - 0.1, max(left[1], right[1]), right[0] + 0.1, min(left[3], right[3]))
    return xs, pairs


def draw_logic(cell, lib, width):
    xs, _ = draw_row(cell, lib, True)
    draw_row(cell, lib, False)
    q_x, qb_x = snap(xs[1] + 2.0), snap(xs[1] + 2.8)

    # row supply lines
    rect(cell, MET1, VDD_SIDE[0], LOW_VDD[0], width - 0.3, LOW_VDD[1])
    via(cell, MET1, MET4, VDD_SIDE[0] + 0.3, sum(LOW_VDD) / 2, 0.32, 0.8)
    rect(cell, MET1, VSS_SIDE[0], HIGH_VSS[0], width - 0.3, HIGH_VSS[1])
    via(cell, MET1, MET4, VSS_SIDE[0] + 0.275, sum(HIGH_VSS) / 2, 0.32, 0.8)

    # Q: upper NAND to the buffer and the lower NAND
    via(cell, MET1, MET2, xs[1] + 1.4, 54.3)
    wire(cell, MET2, [(xs[1] + 1.4, 54.3), (xs[3], 54.3)], 0.3)
    via(cell, MET1, MET2, xs[3], 54.3)
    via(cell, MET2, MET3, q_x, 54.3)
    wire(cell, MET3, [(q_x, 54.3), (q_x, 4.5)], 0.3)
    via(cell, MET2, MET3, q_x, 4.5)
    wire(cell, MET2, [(q_x, 4.5), (xs[2], 4.5)], 0.3)
    via(cell, MET1, MET2, xs[2], 4.5)

    # QB: lower NAND to the dummy and the upper NAND
    via(cell, MET1, MET2, xs[1] + 1.4, 5.9)
    wire(cell, MET2, [(xs[1] + 1.4, 5.9), (xs[3], 5.9)], 0.3)
    via(cell, MET1, MET2, xs[3], 5.9)
    via(cell, MET2, MET3, qb_x, 5.9)
    wire(cell, MET3, [(qb_x, 5.9), (qb_x, 55.5)], 0.4)
    rect(cell, MET3, qb_x - 0.2, 55.17, xs[2] + 0.185, 55.83)
    via(cell, MET1, MET3, xs[2], 55.5)

    # DEC to the right edge
    via(cell, MET1, MET2, xs[4] + 1.4, DEC_Y)
    rect(cell, MET2, xs[4] + 1.24, DEC_Y - 0.15, width, DEC_Y + 0.15)


# -----------------------------------------------------------------------------
# Part
# -----------------------------------------------------------------------------


def draw(lib):
    cell = gdstk.Cell("latch")
    half = draw_half(lib)
    lib.add(half, cell)
    cell.add(gdstk.Reference(half))
    cell.add(gdstk.Reference(half, (0, HEIGHT), x_reflection=True))
    a = PAIR_X
    width = snap(LOGIC_X + 4 * LOGIC_PITCH + 2.1)

    # tail switch XM0, turned so that its gates sit at the two ends
    xm0 = place(cell, lib, "nfet", 4, a, AXIS, 0.15, 2, "lr", turned=True)
    lower, _, upper = sorted(xm0.strips, key=lambda b: b[1])
    top_ring = xm0.ring_side("top")
    bottom_ring = xm0.ring_side("bottom")
    for x in (a - 0.79, a + 0.79):
        via(cell, MET1, MET2, x, AXIS, 0.32, 0.32)

    # sources out over the ring ends to the ring sides
    rect(cell, MET1, upper[2] - 0.01, upper[1], a + 3.1, upper[3])
    rect(cell, MET1, a + 2.87, upper[1], a + 3.1, top_ring[3])
    rect(cell, MET1, top_ring[2] - 0.1, top_ring[1], a + 3.1, top_ring[3])
    rect(cell, MET1, a - 3.1, lower[1], lower[0] + 0.01, lower[3])
    rect(cell, MET1, a - 3.1, bottom_ring[1], a - 2.87, lower[3])
    rect(cell, MET1, a - 3.1, bottom_ring[1], bottom_ring[0] + 0.1, bottom_ring[3])

    # strobe: right gate on met1, left gate over a met3 bridge
    gate_right = max(xm0.top + xm0.bottom, key=lambda b: b[0])
    gate_left = min(xm0.top + xm0.bottom, key=lambda b: b[0])
    rect(cell, MET1, gate_right[0], gate_right[1], 7.06, gate_right[3])
    via(cell, MET1, MET3, 6.9, centre(gate_right)[1])

    # The left gate pad is 0.16 um from the tail strip, too close for the
    # square landing of kit.via, so its via1 takes the narrow 0.055 um
    # enclosure along x.
    gx, gy = centre(gate_left)
    rect(cell, MET1, gx - 0.13, gy - 0.16, gx + 0.13, gy + 0.16)
    rect(cell, VIA1, gx - 0.075, gy - 0.075, gx + 0.075, gy + 0.075)
    rect(cell, MET2, gx - 0.185, gy - 0.185, gx + 0.185, gy + 0.185)
    rect(cell, VIA2, gx - 0.1, gy - 0.1, gx + 0.1, gy + 0.1)
    rect(cell, MET3, gx - 0.19, AXIS - 0.425, 7.09, gy + 0.19)
    rect(cell, MET1, 6.74, AXIS - 0.15, STROBE_X + 0.16, AXIS + 0.15)
    via(cell, MET1, MET3, STROBE_X, AXIS)
    rect(cell, MET3, STROBE_X - 0.15, 0.5, STROBE_X + 0.15, HEIGHT - 2.2)
    via(cell, MET2, MET3, STROBE_X, 0.6)
    rect(cell, MET2, STROBE_X - 0.15, 0, STROBE_X + 0.15, 0.6)

    # outputs onto the opposite gates
    wire(cell, MET3, [(OUTPUT_STUB, AXIS + 0.6), (OUTPUT_STUB, AXIS), (GATE_STUB, AXIS),
                      (GATE_STUB, AXIS - 0.6)], 0.4)
    via(cell, MET2, MET3, OUTPUT_STUB, AXIS + 0.6)
    via(cell, MET2, MET3, GATE_STUB, AXIS - 0.6)
    wire(cell, MET2, [(GATE_STUB, AXIS + 0.5), (GATE_STUB, AXIS), (OUTPUT_STUB, AXIS),
                      (OUTPUT_STUB, AXIS - 0.5)], 0.3)

    # The crossing puts SETN on metal 3 and RSTN on metal 2, which left SETN
    # 0.26 fF heavier, about 0.6 mV of latch offset (dowchop design faults,
    # section 15). A metal-3 strap on RSTN under the VDD strap balances the two
    # outputs; its length is set on the extraction, within 0.01 fF.
    rect(cell, MET3, OUTPUT_STUB - 0.2, AXIS - 0.5 - BALANCE, OUTPUT_STUB + 0.2, AXIS - 0.5)
    via(cell, MET2, MET3, OUTPUT_STUB, AXIS - 0.85)

    draw_logic(cell, lib, width)

    # rails and straps
    # The straps stop 0.3 um short of the edges, so no met4 of a part
    # abutted above or below can touch them.
    rails(cell, width)
    for x0, x1 in (VSS_PAIR, VSS_SIDE, VDD_SIDE):
        rect(cell, MET4, x0, 0.3, x1, HEIGHT - 0.3)
    for x0, x1 in (VSS_PAIR, VSS_SIDE):
        via(cell, MET1, MET4, (x0 + x1) / 2, 1.0, x1 - x0, 1.4)

    # The met3 half of the output crossing would see the VDD strap above it
    # and the met2 half would not, so the strap is opened over the crossing.
    x0, x1 = VDD_CROSS
    rect(cell, MET4, x0, 0.3, CROSS_OPEN[0], HEIGHT - 0.3)
    rect(cell, MET4, CROSS_OPEN[1], 0.3, x1, HEIGHT - 0.3)
    rect(cell, MET4, CROSS_OPEN[0], 0.3, CROSS_OPEN[1], AXIS - 1.1)
    rect(cell, MET4, CROSS_OPEN[0], AXIS + 1.1, CROSS_OPEN[1], HEIGHT - 0.3)
    for x0, x1 in (VDD_CROSS, VDD_SIDE):
        via(cell, MET1, MET4, (x0 + x1) / 2, HEIGHT - 1.0, x1 - x0, 1.4)

    pins = {"BP": (MET2, 0.0, 33.0), "BN": (MET2, 0.0, 27.0), "STB": (MET2, STROBE_X, 0.0),
            "DEC": (MET2, width, DEC_Y), "VDD": (MET1, 0.0, HEIGHT - 1.0), "VSS": (MET1, 0.0, 1.0)}
    return cell, pins


if __name__ == "__main__":
    lib = gdstk.Library()
    cell, pins = draw(lib)
    for net, (layer, x, y) in pins.items():
        if y == 0:
            y = 0.1
        elif x == 0:
            x = 0.1
        else:
            x -= 0.1
        label(cell, layer, net, x, y)
    lib.write_gds("/tmp/lay_latch/latch.gds")
