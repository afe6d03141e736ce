# =============================================================================
# dowchop/input_current.py
# Input current of a slicer far from its threshold, at the sample instant
# =============================================================================

"""Figures of the input-current bench from its raw file.

Run as ``python3 -m dowchop.input_current RAW``.
"""

from __future__ import annotations

import sys

import numpy as np

from . import stimulus
from .measure import MeasureError, worst_case
from .rawfile import read_raw

SOURCE_OHMS = 1e3
BEFORE_EDGE = 0.2e-9


def sample_times(levels):
    """Instants 0.2 ns before pair A and pair B stop tracking, in the last slot of each level."""
    times, slot = {}, 0
    for volts, count in levels:
        slot += count
        times[volts] = [edge - BEFORE_EDGE for edge in stimulus.track_ends(slot - 1)]
    return times


def input_currents(time, source_p, pin_p, source_n, pin_n, levels):
    """Current into the higher and the lower input at each level, worst of its samples.

    The current is the drop across the 1 kOhm source resistor. For each
    level the larger magnitude of its two samples is kept, with its sign.
    """
    times = sample_times(levels)
    last = max(t for pair in times.values() for t in pair)
    if time[-1] < last:
        raise MeasureError(f"run ends at {time[-1]:.4g} s, before the last sample at {last:.4g} s")
    into_p = (np.asarray(source_p) - np.asarray(pin_p)) / SOURCE_OHMS
    into_n = (np.asarray(source_n) - np.asarray(pin_n)) / SOURCE_OHMS
    found = {}
    for volts, instants in times.items():
        higher, lower = (into_p, into_n) if volts > 0 else (into_n, into_p)
        pick = {}
        for side, current in (("higher", higher), ("lower", lower)):
            sampled = [float(value) for value in np.interp(instants, time, current)]
            index, _ = worst_case({index: abs(value) for index, value in enumerate(sampled)}, "larger")
            pick[side] = sampled[index]
        found[volts] = pick
    return found


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m dowchop.input_current RAW")
    plot = read_raw(argv[0]).plot()
    found = input_currents(plot["time"], plot["inps"], plot["inp"], plot["inns"], plot["inn"],
                           stimulus.INPUT_CURRENT_LEVELS)
    magnitudes = {}
    for volts, pick in found.items():
        name = f"{round(volts * 1e3)}mv"
        print(f"higher_{name}_ua = {pick['higher'] * 1e6:.4f}")
        print(f"lower_{name}_ua = {pick['lower'] * 1e6:.4f}")
        magnitudes[f"higher_{name}"] = abs(pick["higher"])
        magnitudes[f"lower_{name}"] = abs(pick["lower"])
    worst, value = worst_case(magnitudes, "larger")
    print(f"* worst at {worst}")
    print(f"max_ua = {value * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
