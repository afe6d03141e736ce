# =============================================================================
# part_outchop.py   output chopper, sampling pairs and their capacitors
# =============================================================================

import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import AXIS, HEIGHT, MCON, MET1, MET2, MET3, MET4, cuts, device, label, rails, rect, via

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

WIDTH = 55.8

# band buses on met3, P side (the N side is the mirror image)
# A grounded shield runs between the B and A plate buses: side by side they
# coupled 5 fF, through which pair B's track moved the held pair A by 3.7%
# of its swing and let 4% of the preamplifier offset through the share.
BUS_BP  = 30.85
SHIELD  = 31.5
BUS_AP  = 32.15
BUS_INP = 33.0
BUS_INN = 33.8
BUS_W   = 0.4

# supply lines on met1, P side
VDD_BAND = (34.35, 34.85)
VSS_ROW  = (35.03, 35.40)
VDD_ROW  = (40.035, 40.405)

# switch rows
ROW_N = 37.25
ROW_P = 43.05
COLUMN_X     = [5.0 + 4.6 * k for k in range(5)]
COLUMN_SHIFT = 1.6

# reset switches on the axis, rotated so their gates lie on it
AXIS_N = [6.6, 18.6]
AXIS_P = [12.6, 24.6]

# straps, replica and capacitor array
VSS_STRAP = (0.4, 1.2)
VDD_STRAP = (28.6, 29.4)
REPLICA_X = 31.4
TAIL_X    = 34.7
BP_DROP   = 30.2
AP_DROP   = 36.5
ARRAY_X   = 37.9
RIGHT_X   = 54.6

UNIT      = 3.5
TRIM      = 1.9       # A-plate trim capacitor, set on the extraction (outchop schematic)
UNIT_W    = 5.36
ROWS_UP   = [32.7, 37.1, 41.8, 46.2, 50.9]
TRACK_BP  = 30.35
TRACK_AP  = 39.45
TRACK_BP2 = 48.55

# -----------------------------------------------------------------------------
# Device data
# -----------------------------------------------------------------------------
# sx  source/drain strip centre     vy  via height on a strip
# pad gate pad span                 ring  bottom ring side span
# rx  ring half width               gy  gate stack height

SWITCH = {
    "n":  dict(kind="nfet_01v8_lvt", params=dict(w=2.5, l=0.15, nf=1), sx=0.22, vy=0.7,
               pad=(1.41, 1.64), ring=(1.95, 2.12), rx=0.875, gy=2.45),
    "p":  dict(kind="pfet_01v8_lvt", params=dict(w=4, l=0.35, nf=1), sx=0.32, vy=1.2,
               pad=(2.205, 2.435), ring=(2.745, 2.915), rx=0.975, gy=3.25),
    "ns": dict(kind="nfet_01v8_lvt", params=dict(w=1, l=0.15, nf=1), sx=0.22, vy=0.25,
               pad=(0.66, 0.89), ring=(1.2, 1.37), rx=0.875, gy=1.7),
    "ps": dict(kind="pfet_01v8_lvt", params=dict(w=2, l=0.35, nf=1), sx=0.32, vy=0.5,
               pad=(1.205, 1.435), ring=(1.745, 1.915), rx=0.975, gy=2.25),
}

# column: (N kind, P kind, source net, drain net, N drive, P drive), P side
COLUMNS = [
    ("n", "p", "INP", "AP", "TAS", "TASB"),
    ("n", "p", "INN", "AP", "TAX", "TAXB"),
    ("n", "p", "INP", "BP", "TBS", "TBSB"),
    ("n", "p", "INN", "BP", "TBX", "TBXB"),
    ("ns", "ps", "AP", "BP", "SH", "SHB"),
]
BUS = {"BP": BUS_BP, "AP": BUS_AP, "INP": BUS_INP, "INN": BUS_INN}

# axis device: (kind, x, plate net, ring supply, stub x, ring stub x, drive, drive x)
RESETS = [
    ("n", AXIS_N[0], "AP", "VSS", 6.92, 7.9, "RA", 4.15),
    ("p", AXIS_P[0], "AP", "VDD", 11.52, 12.5, "RAB", 16.5),
    ("n", AXIS_N[1], "BP", "VSS", 19.02, 17.1, "RB", 21.15),
    ("p", AXIS_P[1], "BP", "VDD", 23.62, 21.9, "RBB", 27.85),
]


def bus_via(cell, x, y):
    """met2 stub onto a 0.4 um met3 bus without spilling onto its neighbours."""
    via(cell, MET2, MET3, x, y, 0.62, 0.0)


# -----------------------------------------------------------------------------
# Sampling, share and reset switches (P side)
# -----------------------------------------------------------------------------


def draw_switch(lib, half, kind, x, ring_y, source, drain):
    """One switch whose bottom ring side sits at ring_y."""
    data = SWITCH[kind]
    dev = device(lib, data["kind"], **data["params"])
    y = ring_y + data["ring"][1]
    half.add(gdstk.Reference(dev, (x, y)))
    sx, vy = data["sx"], data["vy"]

    # source and drain stubs down to the band
    via(half, MET1, MET2, x - sx, y + vy)
    stub = x - sx - 0.45
    rect(half, MET2, stub - 0.15, y + vy - 0.16, x - sx + 0.16, y + vy + 0.16)
    rect(half, MET2, stub - 0.15, BUS[source], stub + 0.15, y + vy + 0.16)
    bus_via(half, stub, BUS[source])
    via(half, MET1, MET2, x + sx, y - vy)
    rect(half, MET2, x + sx - 0.15, BUS[drain], x + sx + 0.15, y - vy + 0.16)
    bus_via(half, x + sx, BUS[drain])

    # ring taps onto the row line
    rx, ring = data["rx"], data["ring"]
    cuts(half, MCON, x - rx, y - ring[1], x + rx, y - ring[0])

    # gate pad up to the drive; the unused pad below is grown to minimum area
    pad = data["pad"]
    rect(half, MET1, x - 0.2, y - pad[1], x + 0.2, y - pad[0])
    gy = y + data["gy"]
    rect(half, MET1, x - 0.145, y + data["pad"][0], x + 0.145, gy)
    via(half, MET1, MET4, x, gy)


def draw_switches(lib, half):
    drives = {}
    for x, (n_kind, p_kind, source, drain, n_drive, p_drive) in zip(COLUMN_X, COLUMNS):
        draw_switch(lib, half, n_kind, x, VSS_ROW[0] + 0.1, source, drain)
        draw_switch(lib, half, p_kind, x + COLUMN_SHIFT, VDD_ROW[0] + 0.1, source, drain)
        drives[n_drive] = x
        drives[p_drive] = x + COLUMN_SHIFT

    # row supply lines
    rect(half, MET1, VSS_STRAP[0], VSS_ROW[0], 27.6, VSS_ROW[1])
    rect(half, MET1, 3.6, VDD_ROW[0], VDD_STRAP[1], VDD_ROW[1])
    rect(half, MET1, 3.6, VDD_BAND[0], VDD_STRAP[1], VDD_BAND[1])
    return drives


def draw_reset_stubs(half):
    """Plate and ring stubs of the axis devices, P side."""
    for kind, x, plate, supply, stub, ring_stub, _, _ in RESETS:
        data = SWITCH[kind]
        strip = AXIS + data["sx"]

        # the N strips are 0.21 apart, so their via landings move off centre
        if kind == "n":
            strip += 0.05
        via(half, MET1, MET2, stub, strip)
        rect(half, MET2, stub - 0.15, strip, stub + 0.15, BUS[plate])
        bus_via(half, stub, BUS[plate])

        # rotated ring: the side above the axis
        inner, outer = data["rx"] - 0.17, data["rx"]
        length = data["ring"][1]
        cuts(half, MCON, x - length + 0.2, AXIS + inner, x + length - 0.2, AXIS + outer)
        rect(half, MET1, x - length + 0.2, AXIS + inner - 0.06, x + length - 0.2, AXIS + outer + 0.06)
        ring_y = AXIS + (inner + outer) / 2
        line = VSS_ROW if supply == "VSS" else VDD_BAND
        via(half, MET1, MET2, ring_stub, ring_y)
        via(half, MET1, MET2, ring_stub, sum(line) / 2)
        rect(half, MET2, ring_stub - 0.15, ring_y, ring_stub + 0.15, sum(line) / 2)


def draw_resets(lib, cell):
    drives = {}
    for kind, x, _, _, _, _, drive, drive_x in RESETS:
        data = SWITCH[kind]
        dev = device(lib, data["kind"], **data["params"])
        cell.add(gdstk.Reference(dev, (x, AXIS), rotation=math.pi / 2))
        pad = data["pad"][0] if drive_x > x else -data["pad"][0]
        rect(cell, MET1, x + pad, AXIS - 0.145, drive_x, AXIS + 0.145)
        rect(cell, MET1, x - pad, AXIS - 0.2, x - pad - math.copysign(0.23, pad), AXIS + 0.2)
        via(cell, MET1, MET4, drive_x, AXIS)
        drives[drive] = drive_x
    return drives


# -----------------------------------------------------------------------------
# Buses, inputs and plate routing (P side)
# -----------------------------------------------------------------------------


def draw_buses(half):
    rect(half, MET3, 1.2, BUS_INP - BUS_W / 2, 27.6, BUS_INP + BUS_W / 2)
    rect(half, MET3, 2.45, BUS_INN - BUS_W / 2, 27.6, BUS_INN + BUS_W / 2)
    rect(half, MET3, 4.0, BUS_AP - BUS_W / 2, AP_DROP + 0.15, BUS_AP + BUS_W / 2)
    rect(half, MET3, 4.0, BUS_BP - BUS_W / 2, BP_DROP + 0.4, BUS_BP + BUS_W / 2)

    # shield between the plate buses, grounded on the VSS strap
    rect(half, MET3, 0.6, SHIELD - 0.15, AP_DROP + 0.15, SHIELD + 0.15)
    via(half, MET1, MET3, sum(VSS_STRAP) / 2, SHIELD)

    # input pin
    rect(half, MET2, 0.0, BUS_INP - 0.2, 1.6, BUS_INP + 0.2)
    bus_via(half, 1.4, BUS_INP)

    # BP down to its centre track
    via(half, MET3, MET4, BP_DROP, BUS_BP, 0.8, 0.0)
    rect(half, MET4, BP_DROP - 0.4, TRACK_BP - 0.15, BP_DROP + 0.4, BUS_BP)
    rect(half, MET4, BP_DROP - 0.15, TRACK_BP - 0.15, RIGHT_X + 0.15, TRACK_BP + 0.15)

    # AP up to its track
    rect(half, MET3, AP_DROP - 0.15, BUS_AP - BUS_W / 2, AP_DROP + 0.15, TRACK_AP)
    via(half, MET3, MET4, AP_DROP, TRACK_AP)
    unit_x = ARRAY_X + UNIT_W / 2 + UNIT_W - 0.73
    rect(half, MET4, AP_DROP - 0.15, TRACK_AP - 0.15, unit_x + 0.5, TRACK_AP + 0.15)
    rect(half, MET4, unit_x - 0.5, ROWS_UP[1], unit_x + 0.5, ROWS_UP[2])

    # BP outer track, right riser and output pin
    rect(half, MET4, unit_x - 0.5, TRACK_BP, unit_x + 0.5, ROWS_UP[0])
    rect(half, MET4, unit_x - 0.5, ROWS_UP[3], unit_x + 0.5, TRACK_BP2)
    rect(half, MET4, unit_x - 0.5, TRACK_BP2 - 0.15, RIGHT_X + 0.15, TRACK_BP2 + 0.15)
    rect(half, MET4, RIGHT_X - 0.15, TRACK_BP - 0.15, RIGHT_X + 0.15, TRACK_BP2 + 0.15)
    via(half, MET2, MET4, RIGHT_X, 33.0)
    rect(half, MET2, RIGHT_X, 32.8, WIDTH, 33.2)


# -----------------------------------------------------------------------------
# Latch-load replica (P side device)
# -----------------------------------------------------------------------------


def draw_replica(lib, half):
    dev = device(lib, "nfet_01v8", w=8, l=0.5, nf=2)
    x, y = REPLICA_X, AXIS + 6.6
    half.add(gdstk.Reference(dev, (x, y)))

    # gate pads joined below, up to the AP bus
    rect(half, MET1, x - 0.625, y - 4.39, x + 2.06, y - 4.16)
    via(half, MET1, MET3, x + 1.9, y - 4.275)

    # sources to the tail device on the axis
    for strip in (x - 0.79, x + 0.79):
        via(half, MET1, MET2, strip, AXIS + 3.2)
    rect(half, MET2, x - 0.95, AXIS + 3.04, TAIL_X + 0.15, AXIS + 3.36)
    rect(half, MET2, TAIL_X - 0.15, AXIS + 1.5, TAIL_X + 0.15, AXIS + 3.36)
    via(half, MET1, MET2, TAIL_X, AXIS + 1.5)

    # drain to the VDD strap
    via(half, MET1, MET2, x, y + 3.2)
    via(half, MET1, MET2, sum(VDD_STRAP) / 2, y + 3.2)
    rect(half, MET2, sum(VDD_STRAP) / 2, y + 3.04, x + 0.16, y + 3.36)

    # ring to the replica VSS strap
    cuts(half, MCON, x - 1.445, y - 4.7, x - 1.275, y + 4.7)


def draw_tail(lib, cell):
    dev = device(lib, "nfet_01v8", w=4, l=0.15, nf=2)
    x = TAIL_X
    cell.add(gdstk.Reference(dev, (x, AXIS)))

    # gate pads onto the outer strips
    rect(cell, MET1, x + 0.365, AXIS + 2.0, x + 0.595, AXIS + 2.39)
    rect(cell, MET1, x + 0.095, AXIS + 2.16, x + 0.595, AXIS + 2.39)
    rect(cell, MET1, x - 0.595, AXIS - 2.39, x - 0.365, AXIS - 2.0)
    rect(cell, MET1, x - 0.595, AXIS - 2.39, x - 0.095, AXIS - 2.16)

    # outer strips onto the ring sides
    for side in (-1, 1):
        ring = x + side * 1.05
        cuts(cell, MCON, ring - 0.085, AXIS - 2.0, ring + 0.085, AXIS + 2.0)
        rect(cell, MET1, ring - 0.15, AXIS - 2.0, ring + 0.15, AXIS + 2.0)
    rect(cell, MET1, x + 0.365, AXIS - 0.6, x + 1.2, AXIS - 0.2)
    rect(cell, MET1, x - 1.2, AXIS + 0.2, x - 0.365, AXIS + 0.6)

    # ground through the capacitor bottom plate
    rect(cell, MET1, x + 0.9, AXIS - 0.16, x + 1.76, AXIS + 0.16)
    via(cell, MET1, MET3, x + 1.6, AXIS)
    rect(cell, MET3, x + 1.6, AXIS - 0.3, ARRAY_X + 0.1, AXIS + 0.3)


# -----------------------------------------------------------------------------
# Capacitor array
# -----------------------------------------------------------------------------


def draw_array(lib, cell):
    unit = device(lib, "cap_mim_m3_1", w=UNIT, l=UNIT)
    rows = ROWS_UP[::-1] + [HEIGHT - y for y in ROWS_UP]
    rows.sort()
    active = set(ROWS_UP[:4]) | {HEIGHT - y for y in ROWS_UP[:4]}
    trims = {ROWS_UP[2], HEIGHT - ROWS_UP[2]}
    for column in range(3):
        x = ARRAY_X + UNIT_W / 2 + column * UNIT_W
        for y in rows:
            if column == 0 and y in trims:
                draw_trim(lib, cell, x, y)
                continue
            cell.add(gdstk.Reference(unit, (x, y)))
            if column != 1 or y not in active:
                rect(cell, MET4, x + 0.8, y - 0.3, x + 2.2, y + 0.3)

    # shared bottom plate, down onto the VSS rail
    top = ROWS_UP[-1] + 1.95
    rect(cell, MET3, ARRAY_X, 0.3, ARRAY_X + 3 * UNIT_W, top)
    via(cell, MET1, MET3, ARRAY_X + 1.5 * UNIT_W, 1.0, 3 * UNIT_W - 1.0, 1.2)


def draw_trim(lib, cell, x, y):
    """Trim capacitor of an A plate in the dummy slot beside its unit.

    Turned, so that its top plate faces the A unit in the next column and
    joins that unit's top plate in metal 4.
    """
    trim = device(lib, "cap_mim_m3_1", w=TRIM, l=TRIM)
    cell.add(gdstk.Reference(trim, (x, y), rotation=math.pi))
    rect(cell, MET4, x + 1.0, y - 0.3, x + UNIT_W - 2.0, y + 0.3)


# -----------------------------------------------------------------------------
# Part
# -----------------------------------------------------------------------------


def draw(lib):
    cell = lib.new_cell("outchop")
    half = lib.new_cell("outchop_half")

    drives = draw_switches(lib, half)
    draw_reset_stubs(half)
    draw_buses(half)
    draw_replica(lib, half)
    cell.add(gdstk.Reference(half))
    cell.add(gdstk.Reference(half, (0, HEIGHT), x_reflection=True))

    drives.update(draw_resets(lib, cell))
    draw_tail(lib, cell)
    draw_array(lib, cell)

    # rails and straps
    rails(cell, WIDTH)
    rect(cell, MET1, VSS_STRAP[0], 0.0, VSS_STRAP[1], VSS_ROW[1])
    rect(cell, MET1, VDD_STRAP[0], HEIGHT - VDD_ROW[1], VDD_STRAP[1], HEIGHT)
    rect(cell, MET1, REPLICA_X - 1.5, 1.0, REPLICA_X - 1.22, HEIGHT - 2.3)

    # inputs cross to the far band
    rect(cell, MET2, 2.45, HEIGHT - BUS_INP, 2.75, BUS_INN)
    bus_via(cell, 2.6, HEIGHT - BUS_INP)
    bus_via(cell, 2.6, BUS_INN)
    rect(cell, MET2, 3.15, HEIGHT - BUS_INN, 3.45, BUS_INP)
    bus_via(cell, 3.3, BUS_INP)
    bus_via(cell, 3.3, HEIGHT - BUS_INN)

    # drives: met2 pins at the bottom edge, met4 risers symmetric about the axis
    pins = {"INP": (MET2, 0.0, BUS_INP), "INN": (MET2, 0.0, HEIGHT - BUS_INP),
            "BP": (MET2, WIDTH, 33.0), "BN": (MET2, WIDTH, HEIGHT - 33.0),
            "VDD": (MET1, 0.0, HEIGHT - 1.0), "VSS": (MET1, 0.0, 1.0)}
    for net, x in drives.items():
        rect(cell, MET2, x - 0.15, 0.0, x + 0.15, 2.6)
        via(cell, MET2, MET4, x, 2.6)
        rect(cell, MET4, x - 0.15, 2.3, x + 0.15, HEIGHT - 2.3)
        pins[net] = (MET2, x, 0.0)
    return cell, pins


if __name__ == "__main__":
    lib = gdstk.Library()
    cell, pins = draw(lib)
    for net, (layer, x, y) in pins.items():
        inset = {0.0: 0.1, WIDTH: -0.1}
        label(cell, layer, net, x + inset.get(x, 0.0), y + (0.1 if y == 0.0 else 0.0))
    Path("/tmp/lay_outchop").mkdir(exist_ok=True)
    lib.write_gds("/tmp/lay_outchop/outchop.gds")
    for net, pin in sorted(pins.items()):
        print(f"{net:5} {pin[0]} {pin[1]:7.3f} {pin[2]:7.3f}")
