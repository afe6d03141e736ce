# =============================================================================
# dowchop/pairs.py
# Wiring capacitance of mirrored net pairs
# =============================================================================

"""Wiring capacitance of each mirrored pair of nets in the extracted core.

Run as ``python3 -m dowchop.pairs NETLIST [CORE [LANE]]``. Each net's total
is the sum of every extracted capacitor on it. The coupling of the strobe and
of the pair drives onto each plate is printed too, because a drive that
couples more to one side than to the other is an input offset. In a flat
extraction of the slicer the core's nets carry the prefix CORE (XLANE_XCORE_)
and the phase drives the prefix LANE (XLANE_), which also adds a table of the
complementary drive pairs.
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

PHASE_PAIRS = (("CS", "CSB"), ("CX", "CXB"), ("TAS", "TASB"), ("TAX", "TAXB"), ("TBS", "TBSB"),
               ("TBX", "TBXB"), ("RA", "RAB"), ("RB", "RBB"), ("SH", "SHB"))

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


def pair_table(totals, pairs, prefix, heading):
    """Markdown rows of each pair's totals and difference; raises when a net is missing."""
    rows = [f"| {heading} | P side (fF) | N side (fF) | Difference (fF) |", "|---|---|---|---|"]
    for positive, negative in pairs:
        first, second = prefix + positive, prefix + negative
        if first not in totals or second not in totals:
            raise MeasureError(f"no extracted capacitance on {first} or {second}")
        p, n = totals[first] * 1e15, totals[second] * 1e15
        rows.append(f"| {positive}/{negative} | {p:.3f} | {n:.3f} | {p - n:+.3f} |")
    return rows


def main(argv):
    if not 1 <= len(argv) <= 3:
        raise SystemExit("usage: python3 -m dowchop.pairs NETLIST [CORE [LANE]]")
    core = argv[1].upper() if len(argv) > 1 else ""
    try:
        totals, couplings = wiring(argv[0])
        rows = pair_table(totals, PAIRS, core, "Nets")
        if len(argv) > 2:
            rows += [""] + pair_table(totals, PHASE_PAIRS, argv[2].upper(), "Drives")
    except (MeasureError, OSError, ValueError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(rows))
    print()
    print("| Drive | onto BP (fF) | onto BN (fF) | onto AP (fF) | onto AN (fF) |")
    print("|---|---|---|---|---|")
    drives = argv[2].upper() if len(argv) > 2 else core
    for drive in DRIVES:
        row = [couplings.get(tuple(sorted((drives + drive, core + net))), 0.0) * 1e15
               for net in ("BP", "BN", "XOUT_AP", "XOUT_AN")]
        print(f"| {drive} | " + " | ".join(f"{entry:.3f}" for entry in row) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
