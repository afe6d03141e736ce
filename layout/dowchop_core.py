# =============================================================================
# dowchop_core.py   drawn slicer core: parts, wires and ports
# =============================================================================

import os
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import HEIGHT, MET1, MET2, RAIL, label, rect  # noqa: E402
import part_frontend  # noqa: E402
import part_latch  # noqa: E402
import part_outchop  # noqa: E402

BUILD  = Path(os.environ.get("BUILD", "build")) / "layout"
GAP = 3.0

# nets that cross from one part into the next, at the part edges
JOINS = [
    ("frontend", "POUTP", "outchop", "INP"),
    ("frontend", "POUTN", "outchop", "INN"),
    ("outchop",  "BP",    "latch",   "BP"),
    ("outchop",  "BN",    "latch",   "BN"),
]

# ports of the core, as (part, pin of the part)
PORTS = {
    "INP": ("frontend", "INP"), "INN": ("frontend", "INN"), "NB": ("frontend", "NB"),
    "CS": ("frontend", "CS"), "CSB": ("frontend", "CSB"),
    "CX": ("frontend", "CX"), "CXB": ("frontend", "CXB"),
    **{name: ("outchop", name) for name in
       ("TAS", "TASB", "TAX", "TAXB", "TBS", "TBSB", "TBX", "TBXB",
        "RA", "RAB", "RB", "RBB", "SH", "SHB")},
    "STB": ("latch", "STB"), "DEC": ("latch", "DEC"),
}


def draw():
    lib = gdstk.Library()
    top = lib.new_cell("dowchop_core")

    # parts, left to right with a gap
    origin, pins, widths = {}, {}, {}
    x = 0.0
    for name, module in (("frontend", part_frontend), ("outchop", part_outchop),
                         ("latch", part_latch)):
        cell, part_pins = module.draw(lib)
        (left, bottom), (right, _) = cell.bounding_box()
        width = round(max(right, max(p[1] for p in part_pins.values())), 3)
        top.add(gdstk.Reference(cell, (x, 0)))
        origin[name], pins[name], widths[name] = x, part_pins, width
        x = round(x + width + GAP, 3)
    width = round(x - GAP, 3)

    # supply rails bridged across the gaps
    for name in ("outchop", "latch"):
        start = origin[name] - GAP
        rect(top, MET1, start, 0, origin[name], RAIL)
        rect(top, MET1, start, HEIGHT - RAIL, origin[name], HEIGHT)

    # signal path between parts, straight across each gap in metal2
    for source, source_pin, target, target_pin in JOINS:
        _, sx, sy = pins[source][source_pin]
        _, tx, ty = pins[target][target_pin]
        if abs(sy - ty) > 1e-6:
            raise SystemExit(f"{source}.{source_pin} and {target}.{target_pin} are not level")
        rect(top, MET2, origin[source] + sx, sy - 0.15, origin[target] + tx, sy + 0.15)

    # port labels
    for port, (part, pin) in PORTS.items():
        layer, px, py = pins[part][pin]
        label(top, layer, port, origin[part] + px, py)
    label(top, MET1, "VDD", 1.0, HEIGHT - RAIL / 2)
    label(top, MET1, "VSS", 1.0, RAIL / 2)
    return lib, top, width


def main():
    lib, top, width = draw()
    BUILD.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(BUILD / "dowchop_core.gds"))
    print(f"dowchop_core {width:.2f} x {HEIGHT:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
