# =============================================================================
# tests/test_measure.py
# Known-answer tests of the measurement functions
# =============================================================================

import math

import numpy as np
import pytest

from dowchop import measure
from dowchop.measure import (
    MeasureError,
    bisection_steps,
    bisection_threshold,
    crossing_time,
    edge_delay,
    phase_offsets,
    staircase_threshold,
    bisection_readout,
    worst_case,
)

from tests.casefiles import CASES, read_expect


def read_case(name):
    expect, rows = read_expect(name), []
    for line in (CASES / name).read_text().splitlines():
        if line and not line.startswith("#"):
            level, decision = line.split()
            rows.append((float(level), int(decision)))
    assert rows, f"{name} has no rows"
    return expect, rows


# -----------------------------------------------------------------------------
# Staircase
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["staircase_rising.txt", "staircase_falling_shuffled.txt"])
def test_staircase_cases(name):
    expect, rows = read_case(name)
    threshold = staircase_threshold([row[0] for row in rows], [row[1] for row in rows])
    assert threshold.value == pytest.approx(float(expect["threshold_mv"]), abs=1e-9)
    assert threshold.resolution == pytest.approx(float(expect["resolution_mv"]), abs=1e-9)
    assert threshold.rising == bool(int(expect["rising"]))


def test_staircase_synthetic_volts():
    # Transition at +1.3 mV on a 0.25 mV grid, so the answer is 1.375 mV +/- 0.125 mV
    levels = np.arange(-5e-3, 5e-3 + 1e-9, 0.25e-3)
    decisions = (levels > 1.3e-3).astype(int)
    threshold = staircase_threshold(levels, decisions)
    assert threshold.value == pytest.approx(1.375e-3, abs=1e-12)
    assert threshold.resolution == pytest.approx(0.125e-3, abs=1e-12)
    assert abs(threshold.value - 1.3e-3) <= threshold.resolution
    assert threshold.rising

    inverted = staircase_threshold(levels, 1 - decisions)
    assert inverted.value == pytest.approx(threshold.value, abs=1e-12)
    assert not inverted.rising


def test_staircase_negative_threshold_keeps_sign():
    levels = [-3e-3, -2e-3, -1e-3, 0.0, 1e-3]
    threshold = staircase_threshold(levels, [0, 0, 1, 1, 1])
    assert threshold.value == pytest.approx(-1.5e-3, abs=1e-12)


def test_staircase_uneven_steps():
    threshold = staircase_threshold([0.0, 1.0, 1.5, 4.0], [0, 0, 0, 1])
    assert threshold.value == pytest.approx(2.75)
    assert threshold.resolution == pytest.approx(1.25)


@pytest.mark.parametrize(
    "levels, decisions, message",
    [
        ([0, 1, 2, 3], [1, 1, 1, 1], "never changes"),
        ([0, 1, 2, 3], [0, 1, 0, 1], "changes 3 times"),
        ([0, 1, 1, 2], [0, 0, 1, 1], "repeats the level"),
        ([0, 1, 2], [0, 2, 1], "not 0 or 1"),
        ([0, 1, 2], [0, 1], "3 levels and 2 decisions"),
        ([0], [1], "at least two"),
        ([0, float("nan"), 2], [0, 1, 1], "not finite"),
    ],
)
def test_staircase_faults(levels, decisions, message):
    with pytest.raises(MeasureError, match=message):
        staircase_threshold(levels, decisions)


# -----------------------------------------------------------------------------
# Bisection
# -----------------------------------------------------------------------------

def bisect(threshold, window, steps, rising=True):
    low, high = window
    record = []
    for _ in range(steps):
        level = 0.5 * (low + high)
        above = level > threshold
        record.append((level, int(above) if rising else int(not above)))
        if above:
            high = level
        else:
            low = level
    return record


def test_bisection_case():
    expect, record = read_case("bisection_phase0.txt")
    window = tuple(float(edge) for edge in expect["window_mv"].split(","))
    threshold = bisection_threshold(record, window=window)
    assert threshold.value == pytest.approx(float(expect["threshold_mv"]), abs=1e-9)
    assert threshold.resolution == pytest.approx(float(expect["resolution_mv"]), abs=1e-9)
    assert abs(threshold.value - 2.345) <= threshold.resolution


@pytest.mark.parametrize("truth", [0.37e-3, -5.1e-3, 7.9e-3])
@pytest.mark.parametrize("rising", [True, False])
def test_bisection_synthetic(truth, rising):
    window = (-8e-3, 8e-3)
    record = bisect(truth, window, 10, rising)
    threshold = bisection_threshold(record, window=window, rising=rising)
    assert threshold.resolution == pytest.approx(16e-3 / 2 ** 11)
    assert abs(threshold.value - truth) <= threshold.resolution
    assert threshold.rising == rising


def test_bisection_swapped_polarity_fails():
    record = bisect(0.37e-3, (-8e-3, 8e-3), 10, rising=True)
    with pytest.raises(MeasureError, match="outside the bracket"):
        bisection_threshold(record, window=(-8e-3, 8e-3), rising=False)


def test_bisection_without_window():
    record = [(0.0, 0), (1.0, 1), (0.5, 0), (0.75, 0)]
    threshold = bisection_threshold(record)
    assert threshold.value == pytest.approx(0.875)
    assert threshold.resolution == pytest.approx(0.125)


@pytest.mark.parametrize(
    "record, window, message",
    [
        (bisect(9e-3, (-8e-3, 8e-3), 6), (-8e-3, 8e-3), "never bracketed"),
        (bisect(-9e-3, (-8e-3, 8e-3), 6), (-8e-3, 8e-3), "never bracketed"),
        ([(0.0, 1), (-1.0, 1)], None, "never bracketed"),
        ([], (-1, 1), "empty"),
        ([(0.0, 0), (1.0, 1), (2.0, 1)], None, "outside the bracket"),
        ([(0.0, 0), (0.5, 3)], None, "not 0 or 1"),
        ([(0.0, 0)], (1.0, -1.0), "window"),
    ],
)
def test_bisection_faults(record, window, message):
    with pytest.raises(MeasureError, match=message):
        bisection_threshold(record, window=window)


# -----------------------------------------------------------------------------
# Crossings and delays
# -----------------------------------------------------------------------------

def ramp(time, start, duration, low=0.0, high=1.8):
    return low + (high - low) * np.clip((time - start) / duration, 0.0, 1.0)


def test_crossing_interpolates():
    time = np.linspace(0, 1e-9, 11)
    values = time * 1e9
    assert crossing_time(time, values, 0.45) == pytest.approx(0.45e-9, rel=1e-12)


def test_crossing_sine_known_answer():
    time = np.linspace(0, 2e-6, 4001)
    frequency = 1.3e6
    values = np.sin(2 * math.pi * frequency * time)
    rising = crossing_time(time, values, 0.5, "rising")
    falling = crossing_time(time, values, 0.5, "falling")
    assert rising == pytest.approx(math.asin(0.5) / (2 * math.pi * frequency), abs=1e-10)
    assert falling == pytest.approx((math.pi - math.asin(0.5)) / (2 * math.pi * frequency), abs=1e-10)

    second = crossing_time(time, values, 0.5, "rising", after=rising + 1e-9)
    assert second == pytest.approx(rising + 1 / frequency, abs=1e-10)


def test_crossing_faults():
    time = np.linspace(0, 1e-9, 11)
    values = time * 1e9
    with pytest.raises(MeasureError, match="no falling crossing"):
        crossing_time(time, values, 0.5, "falling")
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing_time(time, values, 0.5, "rising", after=0.6e-9)
    with pytest.raises(MeasureError, match="direction"):
        crossing_time(time, values, 0.5, "up")
    with pytest.raises(MeasureError, match="shape"):
        crossing_time(time, values[:-1], 0.5)
    with pytest.raises(MeasureError, match="backwards"):
        crossing_time(time[::-1], values, 0.5)


def clock_and_data():
    time = np.arange(0, 4e-9, 5e-12)
    clock = ramp(time, 1.0e-9, 100e-12)
    data = ramp(time, 1.3e-9, 200e-12)
    return time, clock, data


def test_delay_known_answer():
    time, clock, data = clock_and_data()
    # Clock crosses 0.9 V at 1.05 ns and data at 1.4 ns
    delay = edge_delay(time, clock, data, 0.9, 0.9, "rising", "rising", after=0.5e-9)
    assert delay == pytest.approx(0.35e-9, abs=1e-13)


def test_delay_falling_data():
    time, clock, data = clock_and_data()
    falling = 1.8 - data
    delay = edge_delay(time, clock, falling, 0.9, 0.9, "rising", "falling")
    assert delay == pytest.approx(0.35e-9, abs=1e-13)


def test_delay_swapped_edges_fails():
    time, clock, data = clock_and_data()
    with pytest.raises(MeasureError, match="edges swapped"):
        edge_delay(time, data, clock, 0.9, 0.9, "rising", "rising", after=0.5e-9)


# -----------------------------------------------------------------------------
# Worst case
# -----------------------------------------------------------------------------

@pytest.mark.parametrize(
    "values, worse, expected",
    [
        ({"tt": 1.2, "ss_cold": 2.9, "ff_hot": 0.4}, "larger", ("ss_cold", 2.9)),
        ({"ff_hot": 0.4, "ss_cold": 2.9, "tt": 1.2}, "larger", ("ss_cold", 2.9)),
        ({"tt": 1.2, "ss_cold": 2.9, "ff_hot": 0.4}, "smaller", ("ff_hot", 0.4)),
        ({"ff_hot": 0.4, "ss_cold": 2.9, "tt": 1.2}, "smaller", ("ff_hot", 0.4)),
        ({"first": 1.0, "second": 2.0}, "larger", ("second", 2.0)),
        ({"first": 2.0, "second": 1.0}, "larger", ("first", 2.0)),
        ({"first": 1.0, "second": 2.0}, "smaller", ("first", 1.0)),
        ({"first": 2.0, "second": 1.0}, "smaller", ("second", 1.0)),
        ({"sample1": -0.8, "sample2": -0.2}, "smaller", ("sample1", -0.8)),
        ({"sample1": -0.2, "sample2": -0.8}, "larger", ("sample1", -0.2)),
    ],
)
def test_worst_case(values, worse, expected):
    assert worst_case(values, worse) == expected


def test_worst_case_tie_keeps_first():
    assert worst_case({"a": 1.0, "b": 1.0}, "larger") == ("a", 1.0)


@pytest.mark.parametrize(
    "values, worse, message",
    [
        ({}, "larger", "no values"),
        ({"a": 1.0}, "bigger", "worse must be"),
        ({"a": 1.0, "b": float("nan")}, "larger", "not finite"),
    ],
)
def test_worst_case_faults(values, worse, message):
    with pytest.raises(MeasureError, match=message):
        worst_case(values, worse)


# -----------------------------------------------------------------------------
# Test-mode offsets
# -----------------------------------------------------------------------------

def test_phase_offsets_known_answer():
    offsets = phase_offsets(3.2e-3, -2.8e-3)
    assert offsets.residual == pytest.approx(0.2e-3, abs=1e-12)
    assert offsets.raw == pytest.approx(3.0e-3, abs=1e-12)


def test_phase_offsets_swapped_phases_flip_raw_only():
    offsets = phase_offsets(-2.8e-3, 3.2e-3)
    assert offsets.residual == pytest.approx(0.2e-3, abs=1e-12)
    assert offsets.raw == pytest.approx(-3.0e-3, abs=1e-12)


def test_phase_offsets_negative_residual():
    offsets = phase_offsets(1.0e-3, -1.6e-3)
    assert offsets.residual == pytest.approx(-0.3e-3, abs=1e-12)
    assert offsets.raw == pytest.approx(1.3e-3, abs=1e-12)


def test_phase_offsets_rejects_nan():
    with pytest.raises(MeasureError, match="not finite"):
        phase_offsets(float("nan"), 0.0)


def test_phase_offsets_catch_factor_of_two():
    offsets = phase_offsets(4.0e-3, -2.0e-3)
    assert offsets.residual == pytest.approx(1.0e-3, abs=1e-12)
    assert offsets.raw == pytest.approx(3.0e-3, abs=1e-12)


# -----------------------------------------------------------------------------
# Test-mode readout
# -----------------------------------------------------------------------------

def step_lines(records):
    return "\n".join(
        f"bisect phase={state} input_mv={level:+.6f} dec={decision}"
        for state, record in records.items()
        for level, decision in record
    ) + "\n"


def records_for(phase0, phase1, chopped=None):
    records = {"0": bisect(phase0, (-8.0, 8.0), 9), "1": bisect(phase1, (-8.0, 8.0), 9)}
    if chopped is not None:
        records["chop"] = bisect(chopped, (-3.2, 3.2), 7)
    return records


def test_bisection_threshold_of_mv_steps():
    record = bisect(2.345, (-8.0, 8.0), 9)
    threshold = bisection_threshold(record)
    assert float(threshold) == pytest.approx(2.359375, abs=1e-9)
    assert threshold.resolution == pytest.approx(0.015625, abs=1e-9)


def test_readout_case():
    expect = read_expect("testmode_steps.txt")
    readout = bisection_readout((CASES / "testmode_steps.txt").read_text())
    assert readout.phase0.value == pytest.approx(float(expect["phase0_mv"]), abs=1e-9)
    assert readout.phase1.value == pytest.approx(float(expect["phase1_mv"]), abs=1e-9)
    assert readout.residual == pytest.approx(float(expect["residual_mv"]), abs=1e-9)
    assert readout.raw == pytest.approx(float(expect["raw_mv"]), abs=1e-9)
    assert readout.chopped.value == pytest.approx(float(expect["chopped_mv"]), abs=1e-9)
    resolutions = [float(value) for value in expect["resolution_mv"].split(",")]
    assert [readout.phase0.resolution, readout.phase1.resolution, readout.chopped.resolution] == (
        pytest.approx(resolutions, abs=1e-9)
    )
    difference = float(expect["residual_mv"]) - float(expect["chopped_mv"])
    assert difference < 0
    assert readout.readout_difference == pytest.approx(difference, abs=1e-9)
    assert readout.readout_error == pytest.approx(-difference, abs=1e-9)


@pytest.mark.parametrize(
    "phase0, phase1, residual, raw",
    [
        (2.345, -1.655, 0.345, 2.0),
        (-1.655, 2.345, 0.345, -2.0),
        (-2.345, 1.655, -0.345, -2.0),
        (0.91, 0.31, 0.61, 0.3),
        (-0.31, -0.91, -0.61, 0.3),
    ],
)
def test_readout_known_answers(phase0, phase1, residual, raw):
    readout = bisection_readout(step_lines(records_for(phase0, phase1)))
    tolerance = 16.0 / 2 ** 10
    assert abs(readout.phase0.value - phase0) <= tolerance
    assert abs(readout.phase1.value - phase1) <= tolerance
    assert abs(readout.residual - residual) <= tolerance
    assert abs(readout.raw - raw) <= tolerance
    assert readout.chopped is None
    with pytest.raises(MeasureError, match="no chopped"):
        readout.readout_error
    with pytest.raises(MeasureError, match="no chopped"):
        readout.readout_difference


def test_readout_swapped_phases_flip_raw_sign():
    straight = bisection_readout(step_lines(records_for(2.345, -1.655)))
    swapped = bisection_readout(step_lines({"0": records_for(2.345, -1.655)["1"],
                                           "1": records_for(2.345, -1.655)["0"]}))
    assert straight.raw == pytest.approx(2.0, abs=0.02)
    assert swapped.raw == pytest.approx(-straight.raw, abs=1e-12)
    assert swapped.residual == pytest.approx(straight.residual, abs=1e-12)


def test_readout_mirrored_inputs_flip_both_signs():
    straight = bisection_readout(step_lines(records_for(2.345, -1.655, 0.4)))
    mirrored = {
        state: [(-level, 1 - decision) for level, decision in record]
        for state, record in records_for(2.345, -1.655, 0.4).items()
    }
    # Mirrored records keep the sign convention, so every threshold changes sign
    mirrored = bisection_readout(step_lines(mirrored))
    assert mirrored.residual == pytest.approx(-straight.residual, abs=0.04)
    assert mirrored.raw == pytest.approx(-straight.raw, abs=0.04)
    assert mirrored.readout_difference == pytest.approx(-straight.readout_difference, abs=0.06)
    assert mirrored.readout_error == pytest.approx(straight.readout_error, abs=0.06)
    assert straight.residual > 0.3 and mirrored.residual < -0.3


def test_readout_order_of_states_does_not_matter():
    records = records_for(0.91, 0.31, 0.6)
    forward = bisection_readout(step_lines(records))
    backward = bisection_readout(step_lines(dict(reversed(list(records.items())))))
    assert forward == backward


def test_steps_accept_ngspice_numbers():
    text = (
        "bisect phase=0.000000e+00 input_mv=0.000000e+00 dec=1.000000e+00\n"
        "bisect dec=0 input_mv=-4 phase=0\n"
        "bisect phase=CHOP input_mv=1 dec=0\n"
    )
    assert bisection_steps(text) == {"0": [(0.0, 1), (-4.0, 0)], "chop": [(1.0, 0)]}


@pytest.mark.parametrize(
    "line, message",
    [
        ("bisect phase=0 input_mv=1.0", "lacks dec"),
        ("bisect phase=0 dec=1", "lacks input_mv"),
        ("bisect input_mv=1.0 dec=1", "lacks phase"),
        ("bisect phase=2 input_mv=1.0 dec=1", "is not 0, 1 or chop"),
        ("bisect phase=0 input_mv=1.0x dec=1", "not a number"),
        ("bisect phase=0 input_mv=nan dec=1", "not finite"),
        ("bisect phase=0 input_mv=1.0 dec=0.5", "not 0 or 1"),
        ("bisect phase=0 input_mv=1.0 dec=high", "not 0 or 1"),
        ("bisect phase=0 input_mv=1.0 dec=1 dec=0", "does not parse"),
        ("bisect phase=0 input_mv 1.0 dec=1", "does not parse"),
        ("bisect phase=0 input_mv=1.0 dec=1 gain=3", "does not parse"),
    ],
)
def test_garbled_step_fails(line, message):
    text = step_lines(records_for(0.5, -0.5)) + line + "\n"
    with pytest.raises(MeasureError, match=f"^line 19: .*{message}"):
        bisection_readout(text)


@pytest.mark.parametrize("missing", ["0", "1"])
def test_readout_missing_phase_fails(missing):
    records = records_for(0.5, -0.5)
    del records[missing]
    with pytest.raises(MeasureError, match=f"no bisection in PHASE {missing}"):
        bisection_readout(step_lines(records))


def test_readout_empty_log_fails():
    with pytest.raises(MeasureError, match="no bisection"):
        bisection_readout("Note: nothing ran\n")


def test_readout_unbracketed_phase_fails():
    records = records_for(0.5, 9.0)
    with pytest.raises(MeasureError, match="PHASE 1: .*never bracketed"):
        bisection_readout(step_lines(records))


def test_readout_command(tmp_path, capsys):
    assert measure.main([str(CASES / "testmode_steps.txt")]) == 0
    printed = dict(
        line.split(" = ") for line in capsys.readouterr().out.splitlines()
    )
    assert float(printed["residual_mv"]) == pytest.approx(0.359375, abs=1e-4)
    assert float(printed["raw_mv"]) == pytest.approx(2.0, abs=1e-4)
    assert float(printed["readout_difference_mv"]) == pytest.approx(0.359375 - 0.425, abs=1e-4)
    assert float(printed["readout_error_mv"]) == pytest.approx(0.425 - 0.359375, abs=1e-4)

    assert measure.main([str(tmp_path / "absent.log")]) == 1
    garbled = tmp_path / "garbled.log"
    garbled.write_text("bisect phase=0 input_mv=1\n")
    assert measure.main([str(garbled)]) == 1


def test_package_exports():
    import dowchop
    from dowchop import rawfile

    for name in dowchop.__all__:
        module = measure if hasattr(measure, name) else rawfile
        assert getattr(dowchop, name) is getattr(module, name)
    with pytest.raises(AttributeError):
        dowchop.absent
