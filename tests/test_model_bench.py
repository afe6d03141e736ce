# =============================================================================
# tests/test_model_bench.py
# Block parameters and bisections of the model bench
# =============================================================================

import math

import numpy as np
import pytest

from dowchop import model_bench
from dowchop.measure import MeasureError

# -----------------------------------------------------------------------------
# Static levels
# -----------------------------------------------------------------------------


def test_settled_value_of_an_exponential_tail():
    final, tau = 42.0, 10e-9
    samples = [final - 30.0 * math.exp(-delay / tau) for delay in model_bench.TAIL]
    assert model_bench.settled_value(*samples) == pytest.approx(final, abs=1e-9)


def test_settled_value_of_a_falling_tail():
    final, tau = -51.0, 7e-9
    samples = [final + 80.0 * math.exp(-delay / tau) for delay in model_bench.TAIL]
    assert model_bench.settled_value(*samples) == pytest.approx(final, abs=1e-9)


def test_settled_tail_is_taken_as_it_is():
    assert model_bench.settled_value(20.0, 20.00001, 20.000011) == 20.000011


def test_growing_tail_is_refused():
    with pytest.raises(MeasureError):
        model_bench.settled_value(1.0, 2.0, 4.0)


def test_static_level_reads_its_tail_from_a_waveform():
    time = np.linspace(0, 100e-9, 2001)
    values = 5.0 * (1 - np.exp(-np.maximum(time - 10e-9, 0) / 8e-9))
    assert model_bench.static_level(time, values, 10e-9) == pytest.approx(5.0, rel=1e-4)


# -----------------------------------------------------------------------------
# Preamplifier
# -----------------------------------------------------------------------------


def test_gain_and_offset_with_the_chopper_straight():
    gain, offset = 14.0, -0.4
    plus, minus = gain * (3.0 + offset), gain * (-3.0 + offset)
    assert model_bench.static_gain_offset(plus, minus, chop=0) == pytest.approx((gain, offset))


def test_gain_and_offset_with_the_chopper_crossed():
    gain, offset = 12.5, 0.7
    plus, minus = gain * (offset - 3.0), gain * (offset + 3.0)
    assert model_bench.static_gain_offset(plus, minus, chop=1) == pytest.approx((gain, offset))


def test_swapped_chop_state_gives_no_gain():
    gain, offset = 12.5, 0.7
    plus, minus = gain * (offset - 3.0), gain * (offset + 3.0)
    with pytest.raises(MeasureError):
        model_bench.static_gain_offset(plus, minus, chop=0)


# -----------------------------------------------------------------------------
# Sampling network
# -----------------------------------------------------------------------------


def test_time_constant_reproduces_the_settled_fraction():
    window = model_bench.HALF - model_bench.RESET
    settled = 1 - math.exp(-window / 6e-9)
    assert model_bench.time_constant(settled) == pytest.approx(6e-9)


@pytest.mark.parametrize("settled", [0.2, 1.0, 1.3])
def test_time_constant_refuses_a_fraction_out_of_range(settled):
    with pytest.raises(MeasureError):
        model_bench.time_constant(settled)


def test_share_weight():
    held_a, held_b, weight = -50.0, 2.0, 0.45
    shared = weight * held_a + (1 - weight) * held_b
    assert model_bench.share_weight(held_a, held_b, shared) == pytest.approx(weight)


def test_share_weight_needs_pairs_apart():
    with pytest.raises(MeasureError):
        model_bench.share_weight(3.0, 2.0, 2.5)


def test_share_weight_out_of_range_is_refused():
    with pytest.raises(MeasureError):
        model_bench.share_weight(-50.0, 2.0, -40.0)


# -----------------------------------------------------------------------------
# Latch
# -----------------------------------------------------------------------------


def test_latch_threshold_is_the_midpoint_of_the_closest_levels():
    levels = [0.5, 9.0, 6.0, 4.0, 5.5]
    decisions = [0, 1, 1, 0, 1]
    assert model_bench.latch_threshold(levels, decisions) == pytest.approx(4.75)
    assert model_bench.latch_threshold(levels[::-1], decisions[::-1]) == pytest.approx(4.75)


def test_latch_with_overlapping_decisions_is_refused():
    with pytest.raises(MeasureError):
        model_bench.latch_threshold([1.0, 2.0, 3.0], [0, 1, 0])


def test_latch_deciding_one_way_is_refused():
    with pytest.raises(MeasureError):
        model_bench.latch_threshold([1.0, 2.0, 3.0], [1, 1, 1])


# -----------------------------------------------------------------------------
# Bisections
# -----------------------------------------------------------------------------

STEPS_TEXT = """* model bench bisection steps
center_mv = 0.2
bisect phase=0 input_mv=0.2 dec=0
bisect phase=0 input_mv=1.0 dec=1
bisect phase=0 input_mv=0.6 dec=1
bisect phase=0 input_mv=0.4 dec=0
bisect phase=0 input_mv=0.5 dec=1
bisect phase=0 input_mv=0.45 dec=0
bisect phase=chop input_mv=0 dec=1
bisect phase=chop input_mv=-0.8 dec=0
bisect phase=chop input_mv=-0.4 dec=1
bisect phase=chop input_mv=-0.6 dec=0
bisect phase=chop input_mv=-0.5 dec=0
bisect phase=chop input_mv=-0.45 dec=1
"""


def test_thresholds_from_the_steps():
    bisections = model_bench.read_bisections(STEPS_TEXT)
    frozen, chopped = bisections.thresholds()
    assert frozen == pytest.approx(0.475)
    assert chopped == pytest.approx(-0.475)


def test_steps_without_a_center_are_refused():
    text = STEPS_TEXT.replace("center_mv = 0.2\n", "")
    with pytest.raises(MeasureError):
        model_bench.read_bisections(text)


def test_missing_step_is_refused():
    text = STEPS_TEXT.replace("bisect phase=chop input_mv=-0.45 dec=1\n", "")
    with pytest.raises(MeasureError):
        model_bench.read_bisections(text)


def test_garbled_step_is_refused():
    text = STEPS_TEXT.replace("input_mv=0.6 dec=1", "input_mv=0.6 dec=maybe")
    with pytest.raises(MeasureError):
        model_bench.read_bisections(text)


def test_threshold_outside_the_window_is_refused():
    chopped = STEPS_TEXT.index("bisect phase=chop")
    steps, level, high = [], 0.0, 1.6
    for _ in range(model_bench.STEPS):
        steps.append(f"bisect phase=chop input_mv={level} dec=1")
        level, high = (level - 1.6) / 2, level
    text = STEPS_TEXT[:chopped] + "\n".join(steps) + "\n"
    bisections = model_bench.read_bisections(text)
    with pytest.raises(MeasureError):
        bisections.thresholds()
