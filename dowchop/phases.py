# =============================================================================
# dowchop/phases.py
# Phase generator gaps and widths from a transient
# =============================================================================

from __future__ import annotations

import os
import sys
from dataclasses import dataclass

import numpy as np

from .measure import MeasureError
from .rawfile import RawFileError, read_raw

# Both halves of one transmission gate switch within this time of each other
PAIRING = 2e-9

# Events are taken around each clock edge, from BEFORE ahead of it to AFTER past it
BEFORE = 3e-9
AFTER = 12e-9

# Every figure needs this many events, or the run is wrong
LEAST_EVENTS = 3

SWITCHES = {
    "chop_straight": ("cs", "csb"),
    "chop_crossed":  ("cx", "cxb"),
    "track_a_straight": ("tas", "tasb"),
    "track_a_crossed":  ("tax", "taxb"),
    "track_b_straight": ("tbs", "tbsb"),
    "track_b_crossed":  ("tbx", "tbxb"),
    "reset_a": ("ra", "rab"),
    "reset_b": ("rb", "rbb"),
    "share":   ("sh", "shb"),
    "strobe":  ("stb", None),
}
TRACKS = {"a": ("track_a_straight", "track_a_crossed"),
          "b": ("track_b_straight", "track_b_crossed")}

FIGURES = (
    "reset_ns_a", "reset_ns_b", "reset_to_track_ns", "track_window_ns",
    "track_to_share_ns", "share_to_strobe_ns", "share_to_track_ns",
    "share_to_reset_ns", "track_to_chop_ns", "chop_gap_ns", "chop_gap_n_ns",
    "chop_gap_p_ns", "chop_gap_tg_ns",
)


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

def crossings(time, values, level):
    """Rising and falling crossing times of level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and values must be one-dimensional, of one length")
    above = values >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    when = time[index] + fraction * (time[index + 1] - time[index])
    rising = above[index + 1]
    return when[rising], when[~rising]


@dataclass
class Transition:
    first: float
    last: float


def _group(halves, name):
    """Merge the edges of both halves into transitions of the whole switch."""
    edges = sorted((when, half) for half, times in enumerate(halves) for when in times)
    groups = []
    for when, half in edges:
        if groups and when - groups[-1][-1][0] < PAIRING and half not in {h for _, h in groups[-1]}:
            groups[-1].append((when, half))
        else:
            groups.append([(when, half)])
    for group in groups:
        if len(group) != len(halves):
            raise MeasureError(f"{name}: a half switched alone at {group[0][0] * 1e9:.3f} ns")
    return [Transition(group[0][0], group[-1][0]) for group in groups]


@dataclass
class Switch:
    """Turn-on and turn-off transitions of one switch.

    A transition's first edge is where the first half changes and its last
    edge where the second one does, so a switch conducts from the first
    edge of turn-on to the last edge of turn-off, and conducts fully from
    the last edge of turn-on to the first edge of turn-off.
    """

    name: str
    on: list
    off: list
    n_on: np.ndarray
    n_off: np.ndarray
    p_on: np.ndarray
    p_off: np.ndarray


def switch(name, time, n_gate, p_gate, level):
    n_rise, n_fall = crossings(time, n_gate, level)
    if p_gate is None:
        p_rise, p_fall = np.array([]), np.array([])
        on, off = _group([n_rise], name), _group([n_fall], name)
    else:
        p_rise, p_fall = crossings(time, p_gate, level)
        on, off = _group([n_rise, p_fall], name), _group([n_fall, p_rise], name)
    return Switch(name, on, off, n_rise, n_fall, p_fall, p_rise)


def _within(transitions, start, stop):
    return [t for t in transitions if start <= t.first <= stop]


def _times_within(times, start, stop):
    return [t for t in times if start <= t <= stop]


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def _widths(item):
    """Full-on widths: each turn-on's last edge to the next turn-off's first."""
    widths = []
    for turn_on in item.on:
        later = [t for t in item.off if t.first > turn_on.last]
        if later:
            widths.append(later[0].first - turn_on.last)
    return widths


def phase_timing(time, signals, vdd):
    """{figure: [values in s]} for every event in the record.

    signals maps the node names of SWITCHES and 'clk' to waveforms. Gaps
    between two switches run from the last edge of one's turn-off to the
    first edge of the other's turn-on, so a negative gap is an overlap.
    Events are paired within one window around each clock edge, so a
    turn-on that comes too early still counts against the turn-off it
    overlaps.
    """
    time = np.asarray(time, dtype=float)
    level = vdd / 2
    items = {name: switch(name, time, signals[n], None if p is None else signals[p], level)
             for name, (n, p) in SWITCHES.items()}
    clock_rise, clock_fall = crossings(time, signals["clk"], level)
    found = {name: [] for name in FIGURES}

    def windows(edges):
        for edge in edges:
            if edge - BEFORE >= time[0] and edge + AFTER <= time[-1]:
                yield edge - BEFORE, edge + AFTER

    # widths
    found["reset_ns_a"] = _widths(items["reset_a"])
    found["reset_ns_b"] = _widths(items["reset_b"])
    for pair in TRACKS.values():
        for name in pair:
            found["track_window_ns"] += _widths(items[name])

    # rising edges: tracks close, share opens, chopper changes
    tracks = [items[name] for pair in TRACKS.values() for name in pair]
    chop = (items["chop_straight"], items["chop_crossed"])
    for start, stop in windows(clock_rise):
        closing = [t.last for item in tracks for t in _within(item.off, start, stop)]
        if not closing:
            continue
        closed = max(closing)

        share = _within(items["share"].on, start, stop)
        if share:
            found["track_to_share_ns"].append(share[0].first - closed)

        gate_edges = [when for item in chop
                      for times in (item.n_on, item.n_off, item.p_on, item.p_off)
                      for when in _times_within(times, start, stop)]
        if gate_edges:
            found["track_to_chop_ns"].append(min(gate_edges) - closed)

        for old, new in (chop, chop[::-1]):
            leaving = _within(old.off, start, stop)
            coming = _within(new.on, start, stop)
            if not (leaving and coming):
                continue
            n_gap = _times_within(new.n_on, start, stop)[0] - _times_within(old.n_off, start, stop)[0]
            p_gap = _times_within(new.p_on, start, stop)[0] - _times_within(old.p_off, start, stop)[0]
            found["chop_gap_n_ns"].append(n_gap)
            found["chop_gap_p_ns"].append(p_gap)
            found["chop_gap_ns"].append(min(n_gap, p_gap))
            found["chop_gap_tg_ns"].append(coming[0].first - leaving[0].last)

    # falling edges: share closes, a pair resets, then tracks, strobe fires
    for start, stop in windows(clock_fall):
        share = _within(items["share"].off, start, stop)
        opened = share[0].last if share else None
        strobe = _within(items["strobe"].on, start, stop)
        if opened is not None and strobe:
            found["share_to_strobe_ns"].append(strobe[0].first - opened)

        for pair, names in TRACKS.items():
            reset = items[f"reset_{pair}"]
            reset_on = _within(reset.on, start, stop)
            reset_off = _within(reset.off, start, stop)
            track_on = sorted((t for name in names for t in _within(items[name].on, start, stop)),
                              key=lambda t: t.first)
            if reset_off and track_on:
                found["reset_to_track_ns"].append(track_on[0].first - reset_off[0].last)
            if opened is not None and track_on:
                found["share_to_track_ns"].append(track_on[0].first - opened)
            if opened is not None and reset_on:
                found["share_to_reset_ns"].append(reset_on[0].first - opened)
    return found


def worst(found):
    """{figure: least value in ns}; too few events raise MeasureError."""
    short = [f"{name} ({len(values)})" for name, values in found.items() if len(values) < LEAST_EVENTS]
    if short:
        raise MeasureError(f"too few events for {', '.join(short)}, need {LEAST_EVENTS}")
    return {name: min(values) * 1e9 for name, values in found.items()}


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "phasegen.raw")
    try:
        plot = read_raw(path).plot()
        names = ["clk"] + [node for pair in SWITCHES.values() for node in pair if node]
        signals = {name: plot[name] for name in names}
        vdd = float(np.median(plot["vdd"]))
        found = phase_timing(plot.scale, signals, vdd)
        figures = worst(found)
    except (MeasureError, RawFileError) as error:
        print(f"phases: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"* {name:20s} {len(found[name])} events")
    for name in FIGURES:
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
