# =============================================================================
# dowchop/distribution.py
# Offset distribution of a mismatch run
# =============================================================================

"""Residual and raw offset statistics of the test-mode runs of ``make mc``.

Run as ``python3 -m dowchop.distribution FOLDER``, where FOLDER holds one
folder a run (CORNER_sample_N) with the post.log of the test-mode bench.
"""

from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError

RUN = re.compile(r"^(?P<corner>.+)_sample_(?P<sample>\d+)$")
FIGURE = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)$")


def read_figures(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match["name"]] = float(match["value"])
    return figures


def collect(folder, log_name="post.log", required=("threshold_chopped_mv", "raw_mv")):
    """{corner: {sample: figures}} of every run folder under folder.

    Each run must hold log_name with every required figure in it.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder} is not a folder")
    runs = {}
    for run in sorted(folder.iterdir()):
        match = RUN.match(run.name)
        if not match or not run.is_dir():
            continue
        log = run / log_name
        if not log.exists():
            raise MeasureError(f"{run.name}: no {log_name}, so the run did not finish")
        figures = read_figures(log)
        missing = [name for name in required if name not in figures]
        if missing:
            raise MeasureError(f"{run.name}: {log_name} lacks {', '.join(missing)}")
        runs.setdefault(match["corner"], {})[int(match["sample"])] = figures
    if not runs:
        raise MeasureError(f"{folder} holds no sample runs")
    return runs


def summary(samples):
    """Statistics of the residual (chopped threshold) and the raw offset of phase 0."""
    residual = np.array([figures["threshold_chopped_mv"] for figures in samples.values()])
    raw = np.array([figures["raw_mv"] for figures in samples.values()])
    return {
        "samples": len(residual),
        "residual_mean_mv": float(np.mean(residual)),
        "residual_sigma_mv": float(np.std(residual, ddof=1)),
        "residual_worst_mv": float(residual[np.argmax(np.abs(residual))]),
        "within_1mv": int(np.sum(np.abs(residual) <= 1.0)),
        "within_0p3mv": int(np.sum(np.abs(residual) <= 0.3)),
        "raw_sigma_mv": float(np.std(raw, ddof=1)),
        "raw_worst_mv": float(raw[np.argmax(np.abs(raw))]),
    }


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m dowchop.distribution FOLDER")
    try:
        runs = collect(argv[0])
    except MeasureError as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    names = ("samples", "residual_mean_mv", "residual_sigma_mv", "residual_worst_mv",
             "within_1mv", "within_0p3mv", "raw_sigma_mv", "raw_worst_mv")
    print("| corner | " + " | ".join(names) + " |")
    print("|---" * (len(names) + 1) + "|")
    for corner, samples in runs.items():
        figures = summary(samples)
        cells = [f"{figures[name]:.4g}" if isinstance(figures[name], float) else str(figures[name])
                 for name in names]
        print(f"| {corner} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
