# =============================================================================
# dowchop_slicer.py   drawn lane and slicer: bias, core, phase generator
# =============================================================================

import os
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import HEIGHT, MET1, MET2, RAIL, label, rect  # noqa: E402
import dowchop_core  # noqa: E402
import part_bias  # noqa: E402
import part_phasegen  # noqa: E402

BUILD = Path(os.environ.get("BUILD", "build")) / "layout"

# phase generator outputs, taken by the core on its bottom edge
PHASES = ("CS", "CSB", "CX", "CXB", "TAS", "TASB", "TAX", "TAXB", "TBS", "TBSB", "TBX", "TBXB",
          "RA", "RAB", "RB", "RBB", "SH", "SHB", "STB")
REQUESTS = ("CLK", "REQA", "REQB", "REQS", "CHOPR", "POLA", "POLB")

# VDD strap from the phase generator's rail up to the core's, right of the core
STRAP_GAP   = 1.0
STRAP_WIDTH = 2.0


def core_pins(core):
    """{port: (layer, x, y)} from the labels of the drawn core."""
    layers = {(68, 5): MET1, (69, 5): MET2}
    return {text.text: (layers[(text.layer, text.texttype)], *text.origin) for text in core.labels}


def draw_lane(lib, core, core_width):
    lane = lib.new_cell("dowchop_lane")
    pins = core_pins(core)
    targets = {net: pins[net][1] for net in PHASES}
    phasegen, phase_pins = part_phasegen.draw(lib, targets)
    (_, bottom), (_, top) = phasegen.bounding_box()
    if abs(bottom) > 1e-6:
        raise SystemExit(f"phase generator starts at y = {bottom}, not 0")
    rise = round(top, 3)

    lane.add(gdstk.Reference(phasegen, (0, 0)))
    lane.add(gdstk.Reference(core, (0, rise)))

    # phase wires: each output meets its core pin on one vertical
    for net in PHASES:
        layer, x, y = phase_pins[net]
        if layer != MET2 or abs(x - targets[net]) > 1e-6 or abs(y - rise) > 1e-6:
            raise SystemExit(f"phase generator output {net} is not at the core's pin")
        rect(lane, MET2, x - 0.15, rise - 0.3, x + 0.15, rise + 0.3)

    # VDD of the phase generator's middle rail up to the core's top rail
    (_, _), (phase_width, _) = phasegen.bounding_box()
    strap = core_width + STRAP_GAP
    _, _, vdd_y = phase_pins["VDD"]
    rect(lane, MET1, phase_width - 1.0, vdd_y - 0.4, strap + STRAP_WIDTH, vdd_y + 0.4)
    rect(lane, MET1, strap, vdd_y - 0.4, strap + STRAP_WIDTH, rise + HEIGHT)
    rect(lane, MET1, core_width - 1.0, rise + HEIGHT - RAIL, strap + STRAP_WIDTH, rise + HEIGHT)

    # DEC out over the strap to the lane's edge
    _, dec_x, dec_y = pins["DEC"]
    rect(lane, MET2, dec_x, dec_y + rise - 0.15, strap + STRAP_WIDTH, dec_y + rise + 0.15)

    lane_pins = {net: (layer, x, y + rise) for net, (layer, x, y) in pins.items()
                 if net not in PHASES}
    lane_pins["DEC"] = (MET2, strap + STRAP_WIDTH, dec_y + rise)
    lane_pins.update({net: phase_pins[net] for net in REQUESTS})
    return lane, lane_pins, rise, strap + STRAP_WIDTH


def draw():
    lib, core, core_width = dowchop_core.draw()
    lane, lane_pins, rise, lane_width = draw_lane(lib, core, core_width)
    bias, bias_pins = part_bias.draw(lib)
    (_, _), (bias_width, _) = bias.bounding_box()
    bias_width = round(max(bias_width, max(p[1] for p in bias_pins.values())), 3)

    top = lib.new_cell("dowchop_slicer")
    top.add(gdstk.Reference(bias, (0, rise)))
    top.add(gdstk.Reference(lane, (bias_width, 0)))

    # the bias leaf abuts the core: NB, INP and INN meet on its right edge
    for net, core_net in (("NB", "NB"), ("INP_RIGHT", "INP"), ("INN_RIGHT", "INN")):
        _, bx, by = bias_pins[net]
        _, cx, cy = lane_pins[core_net]
        if abs(bx - bias_width) > 1e-6 or abs(by + rise - cy) > 1e-6 or abs(cx) > 1e-6:
            raise SystemExit(f"bias pin {net} does not meet the core")

    # ports
    for net in ("INP", "INN", "IREF", "EN"):
        layer, x, y = bias_pins[net]
        label(top, layer, net, x, y + rise)
    for net in REQUESTS:
        layer, x, y = lane_pins[net]
        label(top, layer, net, x + bias_width, y)
    layer, x, y = lane_pins["DEC"]
    label(top, layer, "DEC", x + bias_width, y)
    label(top, MET1, "VDD", 1.0, rise + HEIGHT - RAIL / 2)
    label(top, MET1, "VSS", 1.0, rise + RAIL / 2)
    return lib, top, bias_width + lane_width, rise + HEIGHT


def main():
    lib, top, width, height = draw()
    BUILD.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(BUILD / "dowchop_slicer.gds"))
    print(f"dowchop_slicer {width:.2f} x {height:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
