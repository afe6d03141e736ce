# =============================================================================
# dowchop/pairs.py
# Wiring capacitance of mirrored net pairs
# =============================================================================

"""Wiring capacitance of each mirrored pair of nets in the extracted core.

Run as ``python3 -m dowchop.pairs NETLIST``. Each net's total is the sum of
every extracted capacitor on it. The coupling of the strobe and of the pair
drives onto each plate is printed too, because a drive that couples more to
one side than to the other is an input offset.
"""

from __future__ import annotations

import sys
from collections import defaultdict
from pathlib import Path

from .measure import MeasureError

PAIRS = (
    ("POUTP", "POUTN"),
    ("XOUT_AP", "XOUT_AN"),
    ("BP", "BN"),
    ("SETN", "RSTN"),
    ("XSR_SETI", "XSR_RSTI"),
)

DRIVES = ("STB", "TAS", "TASB", "TAX", "TAXB", "TBS", "TBSB", "TBX", "TBXB",
          "RA", "RAB", "RB", "RBB", "SH", "SHB")

SUFFIX = {"f": 1e-15, "a": 1e-18, "p": 1e-12}


def value(text):
    text = text.lower()
    if text[-1] in SUFFIX:
        return float(text[:-1]) * SUFFIX[text[-1]]
    return float(text)


def wiring(path):
    """({net: total}, {(net, net): coupling}) of the extracted capacitors, in F."""
    totals = defaultdict(float)
    couplings = defaultdict(float)
    count = 0
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("c"):
            continue
        first, second, farads = fields[1].upper(), fields[2].upper(), value(fields[3])
        totals[first] += farads
        totals[second] += farads
        couplings[tuple(sorted((first, second)))] += farads
        count += 1
    if not count:
        raise MeasureError(f"{path} holds no extracted capacitor")
    return totals, couplings


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m dowchop.pairs NETLIST")
    try:
        totals, couplings = wiring(argv[0])
    except (MeasureError, OSError, ValueError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    print("| Nets | P side (fF) | N side (fF) | Difference (fF) |")
    print("|---|---|---|---|")
    for positive, negative in PAIRS:
        if positive not in totals or negative not in totals:
            print(f"{argv[0]}: no extracted capacitance on {positive} or {negative}", file=sys.stderr)
            return 1
        p, n = totals[positive] * 1e15, totals[negative] * 1e15
        print(f"| {positive}/{negative} | {p:.3f} | {n:.3f} | {p - n:+.3f} |")
    print()
    print("| Drive | onto BP (fF) | onto BN (fF) | onto AP (fF) | onto AN (fF) |")
    print("|---|---|---|---|---|")
    for drive in DRIVES:
        row = [couplings.get(tuple(sorted((drive, net))), 0.0) * 1e15
               for net in ("BP", "BN", "XOUT_AP", "XOUT_AN")]
        print(f"| {drive} | " + " | ".join(f"{entry:.3f}" for entry in row) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
