# =============================================================================
# dowchop/decisions.py
# Decisions of fixed-input slicer runs: offset and delay
# =============================================================================

"""Figures of the offset and delay benches from their raw files.

Run as ``python3 -m dowchop.decisions offset RAW`` or ``... delay RAW``.
"""

from __future__ import annotations

import sys

import numpy as np

from . import stimulus
from .measure import MeasureError, crossing_time
from .rawfile import read_raw


def decisions(time, dec, high, slots):
    """DEC read at the end of each slot's strobe half-cycle, as 0 or 1."""
    if time[-1] < stimulus.decision_read(slots - 1):
        raise MeasureError(f"run ends at {time[-1]:.4g} s, before the last decision is read")
    reads = [stimulus.decision_read(slot) for slot in range(slots)]
    return [int(value > high / 2) for value in np.interp(reads, time, dec)]


def offset_figures(levels, decided):
    """Share of levels decided right, grouped by magnitude: 1 when all are right."""
    per_slot = stimulus.decision_levels(levels)
    if len(decided) != len(per_slot):
        raise MeasureError(f"{len(decided)} decisions for {len(per_slot)} slots")
    right = {}
    for volts, bit in zip(per_slot, decided):
        magnitude = round(abs(volts) * 1e6)
        right.setdefault(magnitude, []).append(bit == int(volts > 0))
    return {magnitude: int(all(marks)) for magnitude, marks in right.items()}


def strobe_time(time, strobe, high, slot):
    """Rising strobe that decides a slot, in the low half after the slot's second clock."""
    window_start = stimulus.edge_time(stimulus.FIRST_SLOT_EDGE + 2 * slot + 2)
    return crossing_time(time, strobe, high / 2, "rising", window_start)


def held_differences(time, strobe, held, high, slots):
    """Latch input V(BP) - V(BN) just before each slot's strobe."""
    return [float(np.interp(strobe_time(time, strobe, high, slot) - 0.2e-9, time, held))
            for slot in range(slots)]


def prelatch_offset(levels, held):
    """Input-referred offset of the chain ahead of the latch, from the +/- pair of largest levels.

    The held difference is taken as gain * (input - offset), so the two
    largest levels of opposite sign give both gain and offset. The latch's
    own offset is not in it.
    """
    per_slot = stimulus.decision_levels(levels)
    top = max(abs(volts) for volts in per_slot)
    positive = [value for volts, value in zip(per_slot, held) if volts == top]
    negative = [value for volts, value in zip(per_slot, held) if volts == -top]
    if not positive or not negative:
        raise MeasureError("the run holds no +/- pair of its largest level")
    high_mean, low_mean = np.mean(positive), np.mean(negative)
    gain = (high_mean - low_mean) / (2 * top)
    if gain <= 0:
        raise MeasureError(f"held difference does not follow the input (gain {gain:g})")
    return -(high_mean + low_mean) / 2 / gain, gain


def strobe_delays(time, strobe, dec, high, levels):
    """Strobe-to-DEC delay of every decision that changes DEC, split by edge."""
    per_slot = stimulus.decision_levels(levels)
    delays = {"rise": [], "fall": []}
    for slot in range(1, len(per_slot)):
        now, before = int(per_slot[slot] > 0), int(per_slot[slot - 1] > 0)
        if now == before:
            continue
        strobe_at = strobe_time(time, strobe, high, slot)
        direction = "rising" if now else "falling"
        out_time = crossing_time(time, dec, high / 2, direction, strobe_at)
        if out_time > stimulus.decision_read(slot):
            raise MeasureError(f"DEC of slot {slot} settles after its read time")
        delays["rise" if now else "fall"].append(out_time - strobe_at)
    if not delays["rise"] or not delays["fall"]:
        raise MeasureError("the run holds no decision of one polarity")
    return delays


def main(argv):
    if len(argv) != 2 or argv[0] not in ("offset", "delay"):
        raise SystemExit("usage: python3 -m dowchop.decisions offset|delay RAW")
    plot = read_raw(argv[1]).plot()
    time = plot["time"]
    high = float(np.max(plot["vdd"]))
    if argv[0] == "offset":
        levels = stimulus.OFFSET_LEVELS
        decided = decisions(time, plot["dec"], high, len(stimulus.decision_levels(levels)))
        figures = offset_figures(levels, decided)
        held = held_differences(time, plot["stb"], plot["bp"] - plot["bn"], high, len(decided))
        offset, gain = prelatch_offset(levels, held)
        print(f"* decisions {''.join(map(str, decided))}")
        print(f"prelatch_offset_mv = {offset * 1e3:.4f}")
        print(f"gain_to_latch = {gain:.3f}")
        print(f"within_1mv = {figures[1000]}")
        print(f"within_0p3mv = {figures[300]}")
    else:
        delays = strobe_delays(time, plot["stb"], plot["dec"], high, stimulus.DELAY_LEVELS)
        rise, fall = max(delays["rise"]), max(delays["fall"])
        print(f"rise_ns = {rise * 1e9:.4f}")
        print(f"fall_ns = {fall * 1e9:.4f}")
        print(f"strobe_to_out_ns = {max(rise, fall) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
