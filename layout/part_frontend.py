# =============================================================================
# part_frontend.py   input chopper and preamplifier of the slicer core
# =============================================================================

import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (AXIS, HEIGHT, LI, MET1, MET2, MET3, MET4, NWELL, RAIL, device,  # noqa: E402
                 label, rails, rect, snap, via, wire)


def place(cell, device_cell, x, y):
    cell.add(gdstk.Reference(device_cell, (snap(x), snap(y))))


def mirror(y):
    return snap(2 * AXIS - y)


# -----------------------------------------------------------------------------
# Input chopper
# -----------------------------------------------------------------------------

# Device centres above the axis; the lower half is the mirror image.
CHOP_Y      = 33.65
CHOP_INP    = 33.00                    # straight input, also the INP pin
CHOP_INN    = 33.65                    # crossed input
CHOP_OUT    = 34.30                    # PINP
RISER_INP   = 1.0
RISER_INN   = 1.8
JOG_X       = 15.0
GATE_BUS    = 36.75                    # PINP on the pair's gates

# column x, kind, drive, input of the upper device
COLUMNS = [
    (3.755,  "pfet", "CSB", CHOP_INP),
    (7.065,  "pfet", "CXB", CHOP_INN),
    (10.02,  "nfet", "CS",  CHOP_INP),
    (13.02,  "nfet", "CX",  CHOP_INN),
]

# strip offset, strip half length, gate pad inner and outer edge, pad half width
SWITCH = {
    "nfet": (0.22, 1.0, 1.16, 1.39, 0.145),
    "pfet": (0.32, 2.0, 2.205, 2.435, 0.155),
}


def draw_chopper(lib, cell, pins):
    nswitch = device(lib, "nfet_01v8_lvt", w=2, l=0.15)
    pswitch = device(lib, "pfet_01v8_lvt", w=4, l=0.35)
    lower_y = mirror(CHOP_Y)

    for x, kind, drive, upper_in in COLUMNS:
        strip, half, pad_in, pad_out, pad_half = SWITCH[kind]
        place(cell, nswitch if kind == "nfet" else pswitch, x, CHOP_Y)
        place(cell, nswitch if kind == "nfet" else pswitch, x, lower_y)

        # inputs on the left strip, outputs on the right
        via(cell, MET1, MET2, x - strip, upper_in)
        via(cell, MET1, MET2, x - strip, mirror(upper_in))
        via(cell, MET1, MET2, x + strip, CHOP_OUT)
        via(cell, MET1, MET2, x + strip, mirror(CHOP_OUT))

        # gates from the pads facing the axis, outer pads grown to min area
        gate = snap(half + 0.17 + 0.16)
        via(cell, MET1, MET3, x, CHOP_Y - gate)
        via(cell, MET1, MET3, x, lower_y + gate)
        rect(cell, MET1, x - pad_half, CHOP_Y + pad_in, x + pad_half, CHOP_Y + pad_out + 0.06)
        rect(cell, MET1, x - pad_half, lower_y - pad_in, x + pad_half, lower_y - pad_out - 0.06)

        # drive lane, as long above the axis as below
        rect(cell, MET2, x - 0.15, 0.0, x + 0.15, 0.9)
        via(cell, MET2, MET3, x, 0.8)
        rect(cell, MET3, x - 0.2, 0.6, x + 0.2, HEIGHT - 0.6)
        pins[drive] = (MET2, x, 0.0)

    # one well for the four PMOS switches
    rect(cell, NWELL, 2.6, lower_y - 3.095, 8.22, CHOP_Y + 3.095)

    # well taps to VDD, substrate taps to VSS
    for y in (CHOP_Y, lower_y):
        for x in (3.755 + 0.89, 7.065 - 0.89):
            via(cell, LI, MET1, x, y)
        rect(cell, MET1, 3.755 + 0.89, y - 0.145, 7.065 - 0.89, y + 0.145)
        for x in (10.02 + 0.79, 13.02 - 0.79):
            via(cell, LI, MET1, x, y)
        rect(cell, MET1, 10.02 + 0.79, y - 0.145, 13.02 - 0.79, y + 0.145)
    rect(cell, MET1, 5.26, lower_y - 0.145, 5.56, HEIGHT - RAIL)
    rect(cell, MET1, 11.37, RAIL, 11.67, CHOP_Y + 0.145)

    # inputs from the left edge, crossed over on the risers
    rect(cell, MET2, 0, CHOP_INP - 0.16, 10.02 - 0.06, CHOP_INP + 0.16)
    rect(cell, MET2, 0, mirror(CHOP_INP) - 0.16, 10.02 - 0.06, mirror(CHOP_INP) + 0.16)
    wire(cell, MET2, [(RISER_INN, CHOP_INN), (13.02 - 0.22, CHOP_INN)], 0.32)
    wire(cell, MET2, [(RISER_INP, mirror(CHOP_INN)), (13.02 - 0.22, mirror(CHOP_INN))], 0.32)
    via(cell, MET1, MET2, RISER_INP, CHOP_INP)
    via(cell, MET1, MET2, RISER_INP, mirror(CHOP_INN))
    wire(cell, MET1, [(RISER_INP, CHOP_INP), (RISER_INP, mirror(CHOP_INN))], 0.32)
    via(cell, MET1, MET2, RISER_INN, mirror(CHOP_INP))
    via(cell, MET1, MET2, RISER_INN, CHOP_INN)
    wire(cell, MET1, [(RISER_INN, mirror(CHOP_INP)), (RISER_INN, CHOP_INN)], 0.32)
    pins["INP"] = (MET2, 0.0, CHOP_INP)
    pins["INN"] = (MET2, 0.0, mirror(CHOP_INP))

    # outputs to the pair's gate buses
    wire(cell, MET2, [(3.755 + 0.32, CHOP_OUT), (JOG_X, CHOP_OUT), (JOG_X, GATE_BUS)], 0.32)
    wire(cell, MET2, [(3.755 + 0.32, mirror(CHOP_OUT)), (JOG_X, mirror(CHOP_OUT)),
                      (JOG_X, mirror(GATE_BUS))], 0.32)


# -----------------------------------------------------------------------------
# Input pair
# -----------------------------------------------------------------------------

DUMMY_LEFT  = 16.5
PAIR_X      = [20.405, 26.285, 32.165, 38.045]          # A1 B1 B2 A2
DUMMY_RIGHT = 41.95
PAIR_PITCH  = 0.79
OUT_P       = 33.0
OUT_N       = 27.0


def draw_pair(lib, cell):
    finger = device(lib, "nfet_01v8_lvt", w=11, l=0.5, nf=6)
    dummy  = device(lib, "nfet_01v8_lvt", w=11, l=0.5, nf=1)

    for index, x in enumerate(PAIR_X):
        place(cell, finger, x, AXIS)
        on_inp = index in (0, 3)
        strips = [snap(x - 2.37 + PAIR_PITCH * k) for k in range(7)]

        # sources on the tail, drains on the outputs
        for k, xs in enumerate(strips):
            if k % 2 == 0:
                via(cell, MET1, MET2, xs, AXIS, 0.32, 1.0)
            else:
                via(cell, MET1, MET2, xs, OUT_N if on_inp else OUT_P)

        # gate straps; INP takes the top ones, INN the bottom ones
        for side in (1, -1):
            rect(cell, MET1, x - 2.205, AXIS + side * 5.66, x + 2.205, AXIS + side * 5.89)
        side = 1 if on_inp else -1
        for xs in strips[1::2]:
            rect(cell, MET1, xs - 0.16, AXIS + side * 5.66, xs + 0.16, AXIS + side * 6.91)
            via(cell, MET1, MET2, xs, AXIS + side * (GATE_BUS - AXIS))

    # dummies with gate, source and drain on the ring
    for x in (DUMMY_LEFT, DUMMY_RIGHT):
        place(cell, dummy, x, AXIS)
        for side in (1, -1):
            rect(cell, MET1, x - 0.51, AXIS + side * 5.4, x + 0.51, AXIS + side * 6.43)
            via(cell, LI, MET1, x, AXIS + side * 6.285)

    # Only the left dummy is strapped to the rail. The right one reaches ground
    # through the strap down to the lower clamp's ring.
    rect(cell, MET1, DUMMY_LEFT - 0.5, RAIL, DUMMY_LEFT + 0.5, AXIS - 6.0)

    left, right = PAIR_X[0] - 2.6, PAIR_X[-1] + 2.6
    rect(cell, MET2, left, AXIS - 0.5, right, AXIS + 0.5)
    wire(cell, MET2, [(JOG_X, GATE_BUS), (PAIR_X[-1] + 1.58, GATE_BUS)], 0.4)
    wire(cell, MET2, [(JOG_X, mirror(GATE_BUS)), (PAIR_X[-1] + 1.58, mirror(GATE_BUS))], 0.4)


# -----------------------------------------------------------------------------
# Tail mirror
# -----------------------------------------------------------------------------

# The first slot of each row is a dummy with every terminal on ground, so the
# four tail units keep the same neighbours.
CASCODE_Y = 19.5
MIRROR_Y  = 12.5
MIRROR_X  = [19.825 + 3.43 * k for k in range(5)]       # dummy XMT1..4
CASCODE_X = [20.26 + 4.3 * k for k in range(5)]         # dummy XMC1..4
NB_X      = 17.6
NB_Y      = 18.0
NB_TAP_X  = 22.41                                       # between the dummy and XMC1
SPLIT_Y   = 16.0                                        # TAILX
TAIL_Y    = 20.5


def draw_tail(lib, cell, pins):
    mirror_unit  = device(lib, "nfet_01v8", w=4, l=2)
    cascode_unit = device(lib, "nfet_01v8", w=4, l=0.5, nf=4)

    # mirror: sources down to the rail, drains up to the split bus
    for index, x in enumerate(MIRROR_X):
        place(cell, mirror_unit, x, MIRROR_Y)
        via(cell, MET1, MET2, x - 1.145, MIRROR_Y - 0.5)
        wire(cell, MET2, [(x - 1.145, MIRROR_Y - 0.5), (x - 1.145, 1.0)], 0.32)
        via(cell, MET1, MET2, x - 1.145, 1.0)
        if index == 0:
            # dummy: drain and gate onto the source
            rect(cell, MET1, x - 1.26, MIRROR_Y + 1.9, x + 1.26, MIRROR_Y + 2.39)
        else:
            via(cell, MET1, MET2, x + 1.145, MIRROR_Y + 0.5)
            wire(cell, MET2, [(x + 1.145, MIRROR_Y + 0.5), (x + 1.145, SPLIT_Y)], 0.32)
        via(cell, LI, MET1, x, MIRROR_Y - 2.785)
        rect(cell, MET1, x - 0.25, RAIL, x + 0.25, MIRROR_Y - 2.785)
    rect(cell, MET1, MIRROR_X[1] - 1.055, MIRROR_Y + 2.16, MIRROR_X[-1] + 0.98, MIRROR_Y + 2.39)

    # cascodes: sources down to the split bus, drains on the tail bus
    for index, x in enumerate(CASCODE_X):
        place(cell, cascode_unit, x, CASCODE_Y)
        if index == 0:
            # dummy: strips and gates onto the ring
            rect(cell, MET1, x - 1.695, CASCODE_Y + 1.9, x + 1.695, CASCODE_Y + 2.39)
            rect(cell, MET1, x - 0.145, CASCODE_Y + 2.2, x + 0.145, CASCODE_Y + 2.785)
            via(cell, LI, MET1, x, CASCODE_Y + 2.785)
            continue
        strips = [snap(x - 1.58 + PAIR_PITCH * k) for k in range(5)]
        for xs in strips[0::2]:
            via(cell, MET1, MET2, xs, CASCODE_Y - 1.5)
            wire(cell, MET2, [(xs, CASCODE_Y - 1.5), (xs, SPLIT_Y)], 0.32)
        for xs in strips[1::2]:
            via(cell, MET1, MET2, xs, TAIL_Y)
    rect(cell, MET1, NB_TAP_X - 0.21, CASCODE_Y + 2.16, CASCODE_X[-1] + 1.415, CASCODE_Y + 2.39)

    # TAILX under the four tail units
    wire(cell, MET2, [(CASCODE_X[1] - 1.58, SPLIT_Y), (CASCODE_X[-1] + 1.58, SPLIT_Y)], 0.4)
    wire(cell, MET2, [(CASCODE_X[1] - 0.79, TAIL_Y), (CASCODE_X[-1] + 0.79, TAIL_Y)], 0.4)

    # tail riser to the pair, carried past the axis as far again
    centre = snap((PAIR_X[0] + PAIR_X[-1]) / 2)
    via(cell, MET2, MET3, centre, TAIL_Y, 1.0, 0.4)
    via(cell, MET2, MET3, centre, AXIS, 1.0, 1.0)
    rect(cell, MET3, centre - 0.5, TAIL_Y - 0.2, centre + 0.5, mirror(TAIL_Y) + 0.2)

    # NB over the dummies onto both gate straps
    mirror_gate, cascode_gate = MIRROR_Y + 2.275, CASCODE_Y + 2.275
    rect(cell, MET2, 0, NB_Y - 0.16, NB_X, NB_Y + 0.16)
    wire(cell, MET2, [(MIRROR_X[1], mirror_gate), (NB_X, mirror_gate), (NB_X, cascode_gate),
                      (NB_TAP_X, cascode_gate)], 0.32)
    via(cell, MET1, MET2, MIRROR_X[1], mirror_gate)
    via(cell, MET1, MET2, NB_TAP_X, cascode_gate)
    pins["NB"] = (MET2, 0.0, NB_Y)

    # substrate ring of the cascodes to the clamps' ground strap
    ring = CASCODE_X[-1] + 2.15
    via(cell, LI, MET1, ring, CASCODE_Y)
    rect(cell, MET1, ring, CASCODE_Y - 0.145, DUMMY_RIGHT + 0.15, CASCODE_Y + 0.145)


# -----------------------------------------------------------------------------
# Output clamp and neutralization
# -----------------------------------------------------------------------------

# XMKN lies along the bottom edge below the pair's right dummy and XMKP along
# the top edge, XMKP being XMKN turned by 180 degrees about the dummy's centre.
# Each clamp has its gates and sources on the output of its own half (near) and
# its drains on the other (far). The two outputs rise over the dummy in metal 3,
# side by side, and each crosses the axis once. A grounded metal 3 shield runs
# on either side of them. Both gate risers pass on their left, nearer the POUTP
# line, and without the shields that line took about 0.3 fF more from each gate
# bus than the POUTN line did.
CLAMP_DY     = -24.2                   # XMKN centre from the axis
CLAMP_BUS    = 1.0                     # source and drain buses from the centre
CLAMP_LINE   = 0.6                     # output lines from the dummy's centre
CLAMP_SHIELD = 1.6                     # shields from the dummy's centre
CLAMP_RISE   = 3.95                    # far output into metal 3, 1.34 um off the MIM
CLAMP_RING   = 2.785                   # ring sides from the centre

# The capacitor of each half lies over its clamp, with its bottom plate on the
# near output. The two are mirror images about the axis, so each gate bus gets
# the same metal 4 riser and each output the same plate.
NEUTRAL_X   = 40.0                     # capacitor centre
NEUTRAL_TAP = 2.1                      # bottom plate onto the source bus, beside the MIM
GATE_RISER  = 39.6                     # top plate riser, at the gate buses' ends


def draw_clamp(lib, cell):
    unit = device(lib, "nfet_01v8_lvt", w=4, l=0.5, nf=8)
    strips = [snap(-3.16 + PAIR_PITCH * k) for k in range(9)]
    near, far = OUT_N - AXIS - CLAMP_DY, OUT_P - AXIS - CLAMP_DY

    for turn in (1, -1):
        def at(u, v):
            return (snap(DUMMY_RIGHT + turn * u), snap(AXIS + turn * (CLAMP_DY + v)))

        def box(layer, u0, v0, u1, v1):
            rect(cell, layer, *at(u0, v0), *at(u1, v1))

        cell.add(gdstk.Reference(unit, at(0, 0), rotation=0 if turn == 1 else math.pi))

        # gates onto the sources along the side that faces the axis
        box(MET1, strips[0] - 0.115, 2.16, strips[-1] + 0.115, 2.39)
        for u in strips[0::2]:
            box(MET1, u - 0.115, 2.0, u + 0.115, 2.16)

        # source and drain buses
        for u in strips[0::2]:
            via(cell, MET1, MET2, *at(u, -CLAMP_BUS))
        for u in strips[1::2]:
            via(cell, MET1, MET2, *at(u, CLAMP_BUS))
        wire(cell, MET2, [at(strips[0], -CLAMP_BUS), at(strips[-1], -CLAMP_BUS)], 0.32)
        wire(cell, MET2, [at(strips[1], CLAMP_BUS), at(strips[-2], CLAMP_BUS)], 0.32)

        # near output from the capacitor's bottom plate
        box(MET3, CLAMP_LINE - 0.2, 2.3, CLAMP_LINE + 0.2, near)
        via(cell, MET2, MET3, *at(CLAMP_LINE, near), 0.4)

        # far output across the axis
        wire(cell, MET2, [at(-CLAMP_LINE, CLAMP_BUS), at(-CLAMP_LINE, CLAMP_RISE)], 0.32)
        via(cell, MET2, MET3, *at(-CLAMP_LINE, CLAMP_RISE), 0.4)
        box(MET3, -CLAMP_LINE - 0.2, CLAMP_RISE, -CLAMP_LINE + 0.2, far)
        via(cell, MET2, MET3, *at(-CLAMP_LINE, far), 0.4)

        # shields, grounded level with the cascodes' ring strap
        tie = CASCODE_Y - AXIS - CLAMP_DY
        for u in (-CLAMP_SHIELD, CLAMP_SHIELD):
            box(MET3, u - 0.2, CLAMP_RISE - 0.25, u + 0.2, -CLAMP_DY)
            via(cell, MET1, MET3, *at(u, tie))
        box(MET1, -CLAMP_SHIELD - 0.2, tie - 0.145, CLAMP_SHIELD + 0.2, tie + 0.145)

        # ring to the dummy's ring
        via(cell, LI, MET1, *at(0, CLAMP_RING))
        box(MET1, -0.15, CLAMP_RING, 0.15, -6.2 - CLAMP_DY)

    # The load's left dummy strap crosses XMKN in metal 3, so it is carried on
    # over XMKP to load both clamps alike.
    strap = LOAD_X - 2.925
    rect(cell, MET3, strap - 0.2, AXIS + LOAD_HEAD, strap + 0.2, HEIGHT - 1.0)

    # XMKN's ring down to the rail
    ring = AXIS + CLAMP_DY - CLAMP_RING
    for u in (-2.4, 0.0, 2.4):
        via(cell, LI, MET1, DUMMY_RIGHT + u, ring)
        rect(cell, MET1, DUMMY_RIGHT + u - 0.15, RAIL - 0.1, DUMMY_RIGHT + u + 0.15, ring)


def draw_neutralization(lib, cell):
    cap = device(lib, "cap_mim_m3_1", w=4.5, l=4.5)
    for side in (1, -1):
        y = AXIS + side * CLAMP_DY
        cell.add(gdstk.Reference(cap, (NEUTRAL_X, y), x_reflection=side == -1))

        # bottom plate onto the clamp's source bus
        via(cell, MET2, MET3, NEUTRAL_X + NEUTRAL_TAP, y - side * CLAMP_BUS)

        # top plate onto the gate bus of this half
        bus = mirror(GATE_BUS) if side == 1 else GATE_BUS
        rect(cell, MET4, GATE_RISER - 0.2, y, GATE_RISER + 0.2, bus)
        via(cell, MET2, MET4, GATE_RISER, bus, 0.4, 0.4)


# -----------------------------------------------------------------------------
# Load resistors
# -----------------------------------------------------------------------------

# Six segments D R2a R1a R1b R2b D. R2 (OUTP) runs VDD at the top of R2a,
# down and back up to OUTP at the top of R2b; R1 is its mirror about the axis.
LOAD_X    = 47.645
LOAD_HEAD = 17.6                       # head centre from the axis
WIDTH     = 52.7


def draw_loads(lib, cell, pins):
    segments = device(lib, "res_high_po_0p69", l=33.25, nx=6)
    place(cell, segments, LOAD_X, AXIS)
    x = [snap(LOAD_X - 2.925 + 1.17 * k) for k in range(6)]
    top, bottom = AXIS + LOAD_HEAD, AXIS - LOAD_HEAD

    # R2
    rect(cell, MET1, x[1] - 0.295, top, x[1] + 0.295, HEIGHT - RAIL)
    via(cell, MET1, MET2, x[1], bottom - 0.9)
    via(cell, MET1, MET2, x[4], bottom - 0.9)
    wire(cell, MET2, [(x[1], bottom - 0.9), (x[4], bottom - 0.9)], 0.32)
    via(cell, MET1, MET2, x[4], top - 0.6)
    wire(cell, MET2, [(x[4], top - 0.6), (x[4], OUT_P)], 0.32)

    # R1
    via(cell, MET1, MET3, x[2], bottom + 0.65)
    rect(cell, MET3, x[2] - 0.2, bottom + 0.65, x[2] + 0.2, HEIGHT - 1.0)
    via(cell, MET1, MET3, x[2], HEIGHT - 1.0)
    rect(cell, MET1, x[2] - 0.295, top - 1.03, x[3] + 0.295, top + 1.075)
    via(cell, MET1, MET2, x[3], bottom + 0.65)
    wire(cell, MET2, [(x[3], bottom + 0.65), (x[3], OUT_N)], 0.32)

    # dummies, both ends on VSS
    for xd in (x[0], x[5]):
        via(cell, MET1, MET3, xd, top)
        via(cell, MET1, MET3, xd, bottom)
        via(cell, MET1, MET3, xd, 1.0)
        rect(cell, MET3, xd - 0.2, 1.0, xd + 0.2, top)

    # substrate ring
    for xr in (LOAD_X - 1.755, LOAD_X, LOAD_X + 1.755):
        via(cell, LI, MET1, xr, AXIS - 19.27)
    rect(cell, MET1, LOAD_X - 2.0, RAIL, LOAD_X + 2.0, AXIS - 19.27 + 0.145)

    for y in (OUT_P, OUT_N):
        rect(cell, MET2, PAIR_X[0] - 2.57, y - 0.2, WIDTH, y + 0.2)
    pins["POUTP"] = (MET2, WIDTH, OUT_P)
    pins["POUTN"] = (MET2, WIDTH, OUT_N)


# -----------------------------------------------------------------------------
# Part
# -----------------------------------------------------------------------------

def draw(lib):
    cell = gdstk.Cell("frontend")
    lib.add(cell)
    pins = {}

    draw_chopper(lib, cell, pins)
    draw_pair(lib, cell)
    draw_tail(lib, cell, pins)
    draw_clamp(lib, cell)
    draw_neutralization(lib, cell)
    draw_loads(lib, cell, pins)

    rails(cell, WIDTH)
    pins["VSS"] = (MET1, 0.0, RAIL / 2)
    pins["VDD"] = (MET1, 0.0, HEIGHT - RAIL / 2)
    return cell, pins


if __name__ == "__main__":
    library = gdstk.Library()
    top, ports = draw(library)
    for net, (layer, x, y) in ports.items():
        inset_x = min(max(x, 0.1), WIDTH - 0.1)
        inset_y = min(max(y, 0.1), HEIGHT - 0.1)
        label(top, layer, net, inset_x, inset_y)
    library.write_gds("/tmp/lay_frontend/frontend.gds")
