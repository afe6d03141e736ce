# =============================================================================
# dowchop/measure.py
# Thresholds, edge delays, worst cases and test-mode offsets
# =============================================================================

from __future__ import annotations

import math
import sys
from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    """A record from which the figure cannot be taken."""


@dataclass(frozen=True)
class Threshold:
    """Input at which the decision changes, known to +/- resolution.

    rising is True when the decision is 1 above the threshold.
    """

    value: float
    resolution: float
    rising: bool

    def __float__(self):
        return self.value


@dataclass(frozen=True)
class PhaseOffsets:
    residual: float
    raw: float


@dataclass(frozen=True)
class BisectionReadout:
    """Test-mode thresholds and offsets, all in mV of INP - INN."""

    phase0: Threshold
    phase1: Threshold
    residual: float
    raw: float
    chopped: Threshold | None = None

    @property
    def readout_difference(self):
        """Residual offset read in test mode minus the chopped threshold."""
        if self.chopped is None:
            raise MeasureError("the run holds no chopped bisection")
        return self.residual - self.chopped.value

    # A magnitude, because the row that judges it has a maximum only
    @property
    def readout_error(self):
        return abs(self.readout_difference)


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------

def _decision(value, where):
    if not isinstance(value, (str, bytes)):
        try:
            number = float(value)
        except (TypeError, ValueError):
            number = None
        if number in (0.0, 1.0):
            return int(number)
    raise MeasureError(f"{where}: decision {value!r} is not 0 or 1")


def _finite(value, where):
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{where}: value {value} is not finite")
    return value


# -----------------------------------------------------------------------------
# Staircase threshold
# -----------------------------------------------------------------------------

def staircase_threshold(levels, decisions):
    """Threshold of a staircase of fixed input levels.

    The levels may come in any order. Simulations here are noise-free, so
    the decisions sorted by level must change exactly once: a record that
    never changes, changes more than once, or gives two decisions at one
    level raises MeasureError instead of being averaged. The threshold is
    the midpoint of the two levels around the change and the resolution
    half their spacing.
    """
    levels = [_finite(level, "staircase level") for level in levels]
    decisions = [_decision(value, "staircase") for value in decisions]
    if len(levels) != len(decisions):
        raise MeasureError(
            f"staircase has {len(levels)} levels and {len(decisions)} decisions"
        )
    if len(levels) < 2:
        raise MeasureError("staircase needs at least two levels")

    order = sorted(range(len(levels)), key=lambda index: levels[index])
    levels = [levels[index] for index in order]
    decisions = [decisions[index] for index in order]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            raise MeasureError(f"staircase repeats the level {levels[index]}")

    changes = [
        index for index in range(1, len(levels))
        if decisions[index] != decisions[index - 1]
    ]
    if not changes:
        raise MeasureError(
            f"staircase never changes (all {decisions[0]} from "
            f"{levels[0]} to {levels[-1]})"
        )
    if len(changes) > 1:
        where = ", ".join(f"{levels[index]:g}" for index in changes)
        raise MeasureError(
            f"staircase changes {len(changes)} times (at {where}), "
            "not a single threshold"
        )

    index = changes[0]
    low, high = levels[index - 1], levels[index]
    return Threshold(
        value=0.5 * (low + high),
        resolution=0.5 * (high - low),
        rising=decisions[index] == 1,
    )


# -----------------------------------------------------------------------------
# Bisection threshold
# -----------------------------------------------------------------------------

def bisection_threshold(record, window=None, rising=True):
    """Threshold from a bisection record of (input, decision) in search order.

    With rising True a decision of 1 means the input is above the
    threshold. The bracket starts at window (low, high), or unbounded, and
    every step must fall strictly inside the bracket so far, so a record
    with a swapped decision polarity or out of order raises MeasureError.
    The result is the midpoint of the final bracket. A bracket still
    touching an edge of the window, or unbounded, raises because the
    threshold may lie outside it.
    """
    if window is None:
        low, high = -math.inf, math.inf
    else:
        low, high = (_finite(edge, "bisection window") for edge in window)
        if not low < high:
            raise MeasureError(f"bisection window {window} is empty")
    start = (low, high)

    if len(record) == 0:
        raise MeasureError("bisection record is empty")
    for step, (level, decision) in enumerate(record):
        level = _finite(level, f"bisection step {step}")
        decision = _decision(decision, f"bisection step {step}")
        if not low < level < high:
            raise MeasureError(
                f"bisection step {step} at {level:g} lies outside the bracket "
                f"({low:g}, {high:g})"
            )
        above = decision == 1 if rising else decision == 0
        if above:
            high = level
        else:
            low = level

    if low == start[0] or high == start[1]:
        raise MeasureError(
            f"bisection never bracketed the threshold: final bracket "
            f"({low:g}, {high:g}) touches the window {start}"
        )
    return Threshold(value=0.5 * (low + high), resolution=0.5 * (high - low), rising=rising)


# -----------------------------------------------------------------------------
# Crossings and delays
# -----------------------------------------------------------------------------

def crossing_time(time, values, level, direction="rising", after=0.0):
    """First time after `after` at which values crosses level.

    A rising crossing goes from below level to at or above it, a falling
    one the reverse. The time is interpolated linearly between the two
    samples around the crossing. Raises MeasureError when there is none.
    """
    if direction not in ("rising", "falling"):
        raise MeasureError(f"direction '{direction}' is not 'rising' or 'falling'")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError(
            f"time and values differ in shape ({time.shape} and {values.shape})"
        )
    if len(time) < 2:
        raise MeasureError("waveform has fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")

    before, later = values[:-1], values[1:]
    if direction == "rising":
        candidates = np.nonzero((before < level) & (later >= level))[0]
    else:
        candidates = np.nonzero((before > level) & (later <= level))[0]

    for index in candidates:
        if time[index + 1] < after:
            continue
        span = values[index + 1] - values[index]
        fraction = (level - values[index]) / span
        crossing = time[index] + fraction * (time[index + 1] - time[index])
        if crossing >= after:
            return float(crossing)
    raise MeasureError(
        f"no {direction} crossing of {level:g} after {after:g} "
        f"(waveform spans {values.min():g} to {values.max():g})"
    )


def edge_delay(time, reference, data, reference_level, data_level,
               reference_direction="rising", data_direction="rising",
               after=0.0):
    """Delay from the first reference edge after `after` to the first data edge.

    Both edges are searched independently from `after`. A data edge that
    comes before its reference edge gives a negative delay, which cannot
    happen in a causal path and is the mark of swapped edges or a wrong
    window, so it raises MeasureError.
    """
    start = crossing_time(time, reference, reference_level, reference_direction, after)
    end = crossing_time(time, data, data_level, data_direction, after)
    delay = end - start
    if delay < 0:
        raise MeasureError(
            f"data edge at {end:.6g} comes {-delay:.3g} before the reference "
            f"edge at {start:.6g}, edges swapped or window wrong"
        )
    return delay


# -----------------------------------------------------------------------------
# Worst case
# -----------------------------------------------------------------------------

def worst_case(values, worse):
    """Return (name, value) of the worst entry of a {name: value} mapping.

    worse is 'larger' or 'smaller'. On a tie the first name in the mapping
    is returned.
    """
    if worse not in ("larger", "smaller"):
        raise MeasureError(f"worse must be 'larger' or 'smaller', not '{worse}'")
    if not values:
        raise MeasureError("no values to pick the worst from")

    worst_name, worst_value = None, None
    for name, value in values.items():
        value = _finite(value, f"worst case '{name}'")
        if worst_name is None:
            worst_name, worst_value = name, value
        elif (value > worst_value) if worse == "larger" else (value < worst_value):
            worst_name, worst_value = name, value
    return worst_name, worst_value


# -----------------------------------------------------------------------------
# Test-mode offsets
# -----------------------------------------------------------------------------

def phase_offsets(threshold_phase0, threshold_phase1):
    """Residual and raw offsets from the thresholds in PHASE 0 and PHASE 1.

    Each threshold is the differential input INP - INN at which DEC
    changes with TEST high. A positive offset means the slicer needs a
    positive input to change. The residual is the mean of the two
    thresholds. The raw offset is half of phase 0 minus phase 1, so it is
    the preamplifier offset as seen in PHASE 0, and PHASE 1 sees its
    negative.
    """
    first = _finite(threshold_phase0, "phase 0 threshold")
    second = _finite(threshold_phase1, "phase 1 threshold")
    return PhaseOffsets(residual=0.5 * (first + second), raw=0.5 * (first - second))


# -----------------------------------------------------------------------------
# Test-mode readout
# -----------------------------------------------------------------------------

STEP_KEYS = ("phase", "input_mv", "dec")
STATES = ("0", "1", "chop")


def bisection_steps(text):
    """{state: [(input_mv, decision), ...]} from the step lines of a bisection run.

    A step line starts with the word bisect and holds phase, input_mv and
    dec as key=value fields in any order, one line for each kept decision
    (e.g. "bisect phase=1 input_mv=-4.0 dec=0"). phase is 0 or 1 with TEST
    high, or chop for the normal chopped mode. Other lines are ignored,
    but a step line that does not parse raises MeasureError.
    """
    steps = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != "bisect":
            continue
        values = {}
        for item in fields[1:]:
            key, equals, value = item.partition("=")
            if not equals or key not in STEP_KEYS or key in values:
                raise MeasureError(f"line {number}: step field '{item}' does not parse: {line.strip()!r}")
            values[key] = value
        missing = [key for key in STEP_KEYS if key not in values]
        if missing:
            raise MeasureError(f"line {number}: step lacks {', '.join(missing)}: {line.strip()!r}")

        # Phase as a number or a name
        state = values["phase"].lower()
        state_number = _number(state)
        if state_number in (0.0, 1.0):
            state = str(int(state_number))
        if state not in STATES:
            raise MeasureError(f"line {number}: phase '{values['phase']}' is not 0, 1 or chop")
        level = _number(values["input_mv"])
        if level is None:
            raise MeasureError(f"line {number}: input_mv '{values['input_mv']}' is not a number")
        level = _finite(level, f"line {number}")
        dec_number = _number(values["dec"])
        decision = _decision(values["dec"] if dec_number is None else dec_number, f"line {number}")
        steps.setdefault(state, []).append((level, decision))
    return steps


def _number(text):
    try:
        return float(text)
    except ValueError:
        return None


def bisection_readout(text):
    """BisectionReadout from the printed steps of one test-mode bisection run.

    Both phases must be present, the chopped bisection is optional. DEC is
    1 above the threshold in every state, because in test mode the input
    and output choppers hold the same polarity.
    """
    steps = bisection_steps(text)
    for state in ("0", "1"):
        if state not in steps:
            raise MeasureError(f"the run holds no bisection in PHASE {state}")
    thresholds = {}
    for state, record in steps.items():
        try:
            thresholds[state] = bisection_threshold(record, rising=True)
        except MeasureError as error:
            where = "chopped mode" if state == "chop" else f"PHASE {state}"
            raise MeasureError(f"bisection in {where}: {error}") from None
    offsets = phase_offsets(thresholds["0"].value, thresholds["1"].value)
    return BisectionReadout(
        phase0=thresholds["0"],
        phase1=thresholds["1"],
        residual=offsets.residual,
        raw=offsets.raw,
        chopped=thresholds.get("chop"),
    )


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m dowchop.measure LOG", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            readout = bisection_readout(handle.read())
    except OSError as error:
        print(f"{argv[0]}: cannot be read ({error.strerror})", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1

    print(f"threshold_phase0_mv = {readout.phase0.value:.4f}")
    print(f"threshold_phase1_mv = {readout.phase1.value:.4f}")
    print(f"residual_mv = {readout.residual:.4f}")
    print(f"raw_mv = {readout.raw:.4f}")
    if readout.chopped is not None:
        print(f"threshold_chopped_mv = {readout.chopped.value:.4f}")
        print(f"readout_difference_mv = {readout.readout_difference:.4f}")
        print(f"readout_error_mv = {readout.readout_error:.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
