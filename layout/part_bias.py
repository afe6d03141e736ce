# =============================================================================
# part_bias.py   tail bias leaf with power-down
# =============================================================================

import os
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (HEIGHT, LI, MET1, MET2, MET3, RAIL, device, label, rails,  # noqa: E402
                 rect, snap, via, wire)
from part_latch import Placed, inverter, mos  # noqa: E402

BUILD = Path(os.environ.get("BUILD", "build")) / "layout"

# -----------------------------------------------------------------------------
# Floor plan (um)
# -----------------------------------------------------------------------------

# The reference branch uses the tail's unit devices on the tail's rows, each
# between two dummies, so it sees what an inner tail unit sees.
WIDTH         = 14.0
CENTRE        = 7.0                    # XMR over XMRC
MIRROR_Y      = 12.5
CASCODE_Y     = 19.5
MIRROR_PITCH  = 3.43
CASCODE_PITCH = 4.3
BIAS_Y        = 16.0                   # BIASX
STRIP         = 0.79

# NB riser and the drop to XMOFF, both right of the reference branch
NB_RISER_X    = CENTRE + 2.15          # between XMRC and its right dummy
NB_DROP_X     = NB_RISER_X - 0.31      # via landing flush with the riser
GROUND_X      = CENTRE + 6.45          # ground strap on the right ring sides

# power-down row on the ground rail
INVERTER_X    = 3.0
OFF_X         = NB_DROP_X + 0.22       # drain strip under the NB drop
VDD_FEED_X    = 0.8
VDD_LINE      = (8.3, 9.1)

# pins
INP_Y         = 33.0
INN_Y         = 27.0
NB_Y          = 18.0
IREF_Y        = CASCODE_Y + 2.275      # on the gate strap of XMRC
EN_Y          = 5.0


def place(cell, device_cell, x, y):
    cell.add(gdstk.Reference(device_cell, (snap(x), snap(y))))


# -----------------------------------------------------------------------------
# Reference branch
# -----------------------------------------------------------------------------


def draw_mirror(lib, cell):
    unit = device(lib, "nfet_01v8", w=4, l=2)
    x = CENTRE

    # dummies: drains, sources and the lower gate pad onto the ring
    for xd in (x - MIRROR_PITCH, x + MIRROR_PITCH):
        place(cell, unit, xd, MIRROR_Y)
        rect(cell, MET1, xd - 1.26, MIRROR_Y - 2.39, xd + 1.26, MIRROR_Y - 1.9)
        rect(cell, MET1, xd - 0.145, MIRROR_Y - 2.785, xd + 0.145, MIRROR_Y - 2.39)
        via(cell, LI, MET1, xd, MIRROR_Y - 2.785)

    # XMR: source down to the rail, drain up to BIASX
    place(cell, unit, x, MIRROR_Y)
    via(cell, MET1, MET2, x - 1.145, MIRROR_Y - 0.5)
    wire(cell, MET2, [(x - 1.145, MIRROR_Y - 0.5), (x - 1.145, 1.0)], 0.32)
    via(cell, MET1, MET2, x - 1.145, 1.0)
    via(cell, MET1, MET2, x + 1.145, MIRROR_Y + 0.5)
    wire(cell, MET2, [(x + 1.145, MIRROR_Y + 0.5), (x + 1.145, BIAS_Y)], 0.32)
    rect(cell, MET1, x - 0.98, MIRROR_Y + 2.16, NB_RISER_X + 0.15, MIRROR_Y + 2.39)

    # ring to the ground strap
    ring = x + MIRROR_PITCH + 1.715
    via(cell, LI, MET1, ring, MIRROR_Y)
    rect(cell, MET1, ring, MIRROR_Y - 0.145, GROUND_X, MIRROR_Y + 0.145)


def draw_cascode(lib, cell):
    unit = device(lib, "nfet_01v8", w=4, l=0.5, nf=4)
    x = CENTRE

    # dummies: every strip and the upper gate pads onto the ring
    for xd in (x - CASCODE_PITCH, x + CASCODE_PITCH):
        place(cell, unit, xd, CASCODE_Y)
        rect(cell, MET1, xd - 1.695, CASCODE_Y + 1.9, xd + 1.695, CASCODE_Y + 2.39)
        rect(cell, MET1, xd - 0.145, CASCODE_Y + 2.2, xd + 0.145, CASCODE_Y + 2.785)
        via(cell, LI, MET1, xd, CASCODE_Y + 2.785)

    # XMRC: sources down to BIASX, drains bridged onto the gate strap
    place(cell, unit, x, CASCODE_Y)
    strips = [snap(x - 1.58 + STRIP * k) for k in range(5)]
    for xs in strips[0::2]:
        via(cell, MET1, MET2, xs, CASCODE_Y - 1.5)
        wire(cell, MET2, [(xs, CASCODE_Y - 1.5), (xs, BIAS_Y)], 0.32)
    for xs in strips[1::2]:
        rect(cell, MET1, xs - 0.115, CASCODE_Y + 1.9, xs + 0.115, CASCODE_Y + 2.2)
    rect(cell, MET1, x - 1.415, CASCODE_Y + 2.16, NB_RISER_X + 0.15, CASCODE_Y + 2.39)
    wire(cell, MET2, [(strips[0], BIAS_Y), (strips[-1], BIAS_Y)], 0.4)

    # ring to the ground strap
    via(cell, LI, MET1, GROUND_X, CASCODE_Y)


def draw_nb(cell, pins):
    rect(cell, MET1, NB_RISER_X - 0.15, MIRROR_Y + 2.16, NB_RISER_X + 0.15, CASCODE_Y + 2.39)

    # IREF in from the left edge, NB out to the core on the right
    rect(cell, MET2, 0, IREF_Y - 0.16, NB_RISER_X, IREF_Y + 0.16)
    via(cell, MET1, MET2, NB_RISER_X, IREF_Y)
    via(cell, MET1, MET2, NB_RISER_X, NB_Y)
    rect(cell, MET2, NB_RISER_X, NB_Y - 0.16, WIDTH, NB_Y + 0.16)
    pins["IREF"] = (MET2, 0.0, IREF_Y)
    pins["NB"] = (MET2, WIDTH, NB_Y)


# -----------------------------------------------------------------------------
# Power-down
# -----------------------------------------------------------------------------

# Of the power-down devices only the drain of XMOFF is on NB, and ENB crosses
# the NB drop once, so the wake-up load on NB stays small.


def ground_ring(cell, fet):
    bottom = fet.ring_side("bottom")
    rect(cell, MET1, bottom[0], 1.0, bottom[2], bottom[3])


def draw_power_down(lib, cell, pins):
    low_box = Placed(None, mos(lib, "nfet", 0.42, sides="b"), 0, 0).box
    high_box = Placed(None, mos(lib, "pfet", 0.84, sides="t"), 0, 0).box
    off_box = Placed(None, mos(lib, "nfet", 1, sides="b"), 0, 0).box

    # inverter XMENN/XMENP, EN on the gate line
    low = Placed(cell, mos(lib, "nfet", 0.42, sides="b"), INVERTER_X, snap(1.85 - low_box[1]))
    high = Placed(cell, mos(lib, "pfet", 0.84, sides="t"),
                  INVERTER_X, snap(VDD_LINE[0] + 0.2 - high_box[3]))
    inverter(cell, low, high, INVERTER_X)
    ground_ring(cell, low)
    top = high.ring_side("top")
    rect(cell, MET1, top[0], top[1], top[2], VDD_LINE[1])
    rect(cell, MET1, VDD_FEED_X - 0.2, VDD_LINE[0], top[2], VDD_LINE[1])
    via(cell, MET1, MET2, INVERTER_X, EN_Y)
    rect(cell, MET2, 0, EN_Y - 0.16, INVERTER_X, EN_Y + 0.16)
    pins["EN"] = (MET2, 0.0, EN_Y)

    # VDD down from the top rail
    via(cell, MET1, MET3, VDD_FEED_X, sum(VDD_LINE) / 2)
    via(cell, MET1, MET3, VDD_FEED_X, HEIGHT - RAIL / 2)
    rect(cell, MET3, VDD_FEED_X - 0.2, sum(VDD_LINE) / 2, VDD_FEED_X + 0.2, HEIGHT - RAIL / 2)

    # XMOFF: drain up to NB, source round the right side onto its ring
    off = Placed(cell, mos(lib, "nfet", 1, sides="b"), OFF_X, snap(1.85 - off_box[1]))
    ground_ring(cell, off)
    bottom = off.ring_side("bottom")
    source = off.strips[1]
    rect(cell, MET1, source[0] + 0.01, off.y - 0.15, OFF_X + 1.0, off.y + 0.15)
    rect(cell, MET1, OFF_X + 0.77, bottom[1], OFF_X + 1.0, off.y + 0.15)
    rect(cell, MET1, bottom[2] - 0.1, bottom[1], OFF_X + 1.0, bottom[3])
    via(cell, MET1, MET2, NB_DROP_X, off.y)
    via(cell, MET1, MET2, NB_DROP_X, MIRROR_Y + 2.275)
    wire(cell, MET2, [(NB_DROP_X, MIRROR_Y + 2.275), (NB_DROP_X, off.y)], 0.32)

    # ENB from the inverter output onto the upper gate pad of XMOFF
    pad = off.top[0]
    rect(cell, MET1, INVERTER_X + 1.285, pad[1], pad[2], pad[3])


# -----------------------------------------------------------------------------
# Part
# -----------------------------------------------------------------------------

def draw(lib):
    cell = gdstk.Cell("bias")
    lib.add(cell)
    pins = {}

    draw_mirror(lib, cell)
    draw_cascode(lib, cell)
    draw_nb(cell, pins)
    draw_power_down(lib, cell, pins)

    # ground strap of both rings
    rect(cell, MET1, GROUND_X - 0.25, RAIL, GROUND_X + 0.25, CASCODE_Y + 0.3)

    # input feed-throughs to the core, mirrored about the axis
    for name, y in (("INP", INP_Y), ("INN", INN_Y)):
        rect(cell, MET2, 0, y - 0.16, WIDTH, y + 0.16)
        pins[name] = (MET2, 0.0, y)
        pins[f"{name}_RIGHT"] = (MET2, WIDTH, y)

    rails(cell, WIDTH)
    pins["VSS"] = (MET1, 0.0, RAIL / 2)
    pins["VDD"] = (MET1, 0.0, HEIGHT - RAIL / 2)
    return cell, pins


def main():
    """The leaf alone as dowchop_bias, for its own DRC and LVS.

    Only the schematic's ports are labelled. IREF is the NB net itself, and the
    input feed-throughs have no devices.
    """
    lib = gdstk.Library()
    part, pins = draw(lib)
    top = lib.new_cell("dowchop_bias")
    top.add(gdstk.Reference(part))
    for port in ("NB", "EN", "VDD", "VSS"):
        layer, x, y = pins[port]
        label(top, layer, port, min(max(x, 0.1), WIDTH - 0.1), y)
    BUILD.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(BUILD / "dowchop_bias.gds"))
    print(f"dowchop_bias {WIDTH:.2f} x {HEIGHT:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
