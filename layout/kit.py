# =============================================================================
# kit.py   sky130 layers, kit devices and drawing primitives
# =============================================================================

import math
import os
import subprocess
from pathlib import Path

import gdstk

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC  = f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc"
DEVICES  = Path(os.environ.get("BUILD", "build")) / "layout" / "devices"

# -----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# -----------------------------------------------------------------------------

NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
VIA3  = (70, 44)
MET4  = (71, 20)
CAPM  = (89, 44)

# label datatype of each conducting layer
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# Cut size, spacing and the enclosure by the layers below and above. The
# enclosures are the larger of each rule pair, applied on every side, so any
# via drawn here is legal whatever way its wires leave.
CUTS = {
    MCON: (0.17, 0.19, 0.0,  0.06),
    VIA1: (0.15, 0.17, 0.085, 0.085),
    VIA2: (0.20, 0.20, 0.085, 0.085),
    VIA3: (0.20, 0.20, 0.09,  0.09),
}
STACK = [LI, MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4]
MIN_AREA = {LI: 0.0561, MET1: 0.083, MET2: 0.0676, MET3: 0.24, MET4: 0.24}

# -----------------------------------------------------------------------------
# Part frame
# -----------------------------------------------------------------------------

# Every part of the core is one row of this height, symmetric about AXIS, with
# its VSS and VDD rails in metal 1 along the bottom and top edges, so the parts
# abut side by side and their rails join.
HEIGHT = 60.0
AXIS   = 30.0
RAIL   = 2.0


def snap(value):
    """value on the kit's 5 nm grid."""
    return round(round(value / 0.005) * 0.005, 3)


def rails(cell, width):
    """VSS rail along the bottom edge and VDD rail along the top edge of a part."""
    rect(cell, MET1, 0.0, 0.0, width, RAIL)
    rect(cell, MET1, 0.0, HEIGHT - RAIL, width, HEIGHT)


# -----------------------------------------------------------------------------
# Kit devices
# -----------------------------------------------------------------------------


def device(lib, kind, **params):
    """Draw one device with the kit's Magic generator and add its cell to lib.

    kind is the generator's name without the sky130_fd_pr__ prefix (nfet_01v8,
    pfet_01v8_lvt, res_high_po_0p69, cap_mim_m3_1); params override its
    defaults, in Magic's terms (w is the width of one finger).
    """
    tag = "_".join(f"{key}{value}" for key, value in sorted(params.items()))
    name = f"{kind}_{tag}".replace(".", "p").replace("-", "m")
    for cell in lib.cells:
        if cell.name == name:
            return cell
    DEVICES.mkdir(parents=True, exist_ok=True)
    gds = DEVICES / f"{name}.gds"
    if not gds.exists():
        settings = "\n".join(f"dict set p {key} {value}" for key, value in params.items())
        script = (f"load {name} -force\n"
                  f"set p [sky130::sky130_fd_pr__{kind}_defaults]\n"
                  f"{settings}\n"
                  f"sky130::sky130_fd_pr__{kind}_draw $p\n"
                  f"save {name}\n"
                  f"gds write {name}.gds\n"
                  "quit -noprompt\n")
        (DEVICES / f"{name}.tcl").write_text(script)
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, f"{name}.tcl"],
                       cwd=DEVICES, check=True, capture_output=True)
    cell = gdstk.read_gds(str(gds)).cells[0]
    cell.name = name
    lib.add(cell)
    return cell

# -----------------------------------------------------------------------------
# Drawing primitives
# -----------------------------------------------------------------------------


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def wire(cell, layer, points, width):
    """Manhattan path of the given width with square ends."""
    cell.add(gdstk.FlexPath(points, width, layer=layer[0], datatype=layer[1],
                            ends="extended", simple_path=True))


def cuts(cell, via, x0, y0, x1, y1):
    """Array of cuts that fits the rectangle with the layer below's enclosure."""
    size, space, below, _ = CUTS[via]
    pitch = size + space
    nx = max(1, int((x1 - x0 - 2 * below + space) // pitch))
    ny = max(1, int((y1 - y0 - 2 * below + space) // pitch))
    xs = (x0 + x1 - nx * pitch + space) / 2
    ys = (y0 + y1 - ny * pitch + space) / 2
    for i in range(nx):
        for j in range(ny):
            rect(cell, via, xs + i * pitch, ys + j * pitch,
                 xs + i * pitch + size, ys + j * pitch + size)


def via(cell, bottom, top, x, y, width=0.0, height=0.0):
    """Via stack from layer bottom to layer top centred on (x, y).

    The landing on each layer is at least width x height, grown to enclose the
    cuts, and every cut layer between gets as many cuts as fit.
    """
    low, high = STACK.index(bottom), STACK.index(top)
    for index in range(low + 1, high, 2):
        size, space, below, above = CUTS[STACK[index]]
        w = max(width, size + 2 * max(below, above))
        h = max(height, size + 2 * max(below, above))
        for layer in (STACK[index - 1], STACK[index + 1]):
            grown = max(h, math.ceil(MIN_AREA[layer] / w / 0.01 + 0.5) * 0.01)
            rect(cell, layer, x - w / 2, y - grown / 2, x + w / 2, y + grown / 2)
        cuts(cell, STACK[index], x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def boxes(cell, layer):
    """Bounding boxes (x0, y0, x1, y1) of the cell's own polygons on one layer."""
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return found


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
