# =============================================================================
# dowchop/decode.py
# Symbol decisions of a whole-slicer run against the pattern
# =============================================================================

"""Compare the symbols that a decode run voted with the pattern it was fed.

Run as ``python3 -m dowchop.decode RAW [strong_weak]``. Prints
``errors = N`` and ``symbols = N`` for the sign-off tool.
"""

from __future__ import annotations

import sys

import numpy as np

from . import stimulus
from .measure import MeasureError, crossing_time
from .rawfile import read_raw


def voted_symbols(time, sym, sym_valid, high):
    """(time, bit) of every sym_valid pulse, with sym read mid-pulse."""
    found = []
    after = 0.0
    while True:
        try:
            rise = crossing_time(time, sym_valid, high / 2, "rising", after)
        except MeasureError:
            return found
        fall = crossing_time(time, sym_valid, high / 2, "falling", rise)
        middle = (rise + fall) / 2
        found.append((rise, int(np.interp(middle, time, sym) > high / 2)))
        after = fall


def compare(voted, expected, first_vote):
    """Errors and symbols compared: each expected symbol needs one vote on its own edge.

    Every vote is given to the nearest edge where a symbol is due. A symbol
    whose edge gets no vote, more than one, one off by a quarter clock or
    more, or the wrong bit is an error, and so is a vote more than half a
    symbol from every due edge.
    """
    symbol = stimulus.CLOCKS_PER_SYMBOL * stimulus.CLOCK_PERIOD
    due_times = [first_vote + index * symbol for index in range(len(expected))]
    given = [[] for _ in expected]
    errors = 0
    for when, bit in voted:
        distances = [abs(when - due) for due in due_times]
        nearest = min(range(len(due_times)), key=distances.__getitem__)
        if distances[nearest] > symbol / 2:
            errors += 1
        else:
            given[nearest].append((distances[nearest], bit))
    for bit, votes in zip(expected, given):
        errors += not (len(votes) == 1 and votes[0][0] < stimulus.CLOCK_PERIOD / 4
                       and votes[0][1] == bit)
    return errors, len(expected)


def main(argv):
    if not argv:
        raise SystemExit("usage: python3 -m dowchop.decode RAW [strong_weak]")
    plot = read_raw(argv[0]).plot()
    time = plot["time"]
    high = float(np.max(plot["vddd"]))
    if len(argv) > 1 and argv[1] == "strong_weak":
        expected = [int(sign > 0) for sign, _ in stimulus.STRONG_WEAK_PATTERN]
    elif len(argv) > 1:
        raise SystemExit(f"unknown pattern {argv[1]}")
    else:
        expected = list(stimulus.DECODE_PATTERN)
    voted = voted_symbols(time, plot["sym"], plot["sym_valid"], high)
    if time[-1] < stimulus.vote_time(len(expected) - 1) + stimulus.CLOCK_PERIOD / 2:
        raise SystemExit(f"{argv[0]}: the run ends at {time[-1]:.4g} s, before the last vote")
    errors, symbols = compare(voted, expected, stimulus.vote_time(0))
    print(f"* voted    {''.join(str(bit) for _, bit in voted)}")
    print(f"* expected {''.join(map(str, expected))}")
    print(f"errors = {errors}")
    print(f"symbols = {symbols}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
