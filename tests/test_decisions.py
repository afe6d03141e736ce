# =============================================================================
# tests/test_decisions.py
# Known-answer tests of the offset and delay figures
# =============================================================================

import numpy as np
import pytest

from dowchop import decisions, stimulus
from dowchop.measure import MeasureError

HIGH = 1.8
LEVELS = stimulus.OFFSET_LEVELS
SLOTS = len(stimulus.decision_levels(LEVELS))


def strobe_time(slot):
    """Rising strobe of a slot, half a clock after its window opens."""
    return stimulus.edge_time(stimulus.FIRST_SLOT_EDGE + 2 * slot + 2) + 10e-9


def waveforms(bits, delay_rise=1e-9, delay_fall=1e-9, step=10e-12):
    """Strobe pulses and a DEC that follows each bit after its own delay."""
    end = stimulus.decision_read(len(bits) - 1) + 5e-9
    time = np.arange(0.0, end, step)
    strobe = np.zeros_like(time)
    dec = np.zeros_like(time)
    for slot, bit in enumerate(bits):
        start = strobe_time(slot)
        strobe[(time >= start) & (time < start + 5e-9)] = HIGH
        change = start + (delay_rise if bit else delay_fall)
        dec[time >= change] = HIGH * bit
    return time, strobe, dec


def right_bits():
    return [int(volts > 0) for volts in stimulus.decision_levels(LEVELS)]


# -----------------------------------------------------------------------------
# Offset
# -----------------------------------------------------------------------------

def test_all_right_gives_one_for_each_magnitude():
    time, _, dec = waveforms(right_bits())
    decided = decisions.decisions(time, dec, HIGH, SLOTS)
    assert decided == right_bits()
    assert decisions.offset_figures(LEVELS, decided) == {1000: 1, 300: 1}


def test_one_wrong_small_level_fails_only_that_magnitude():
    bits = right_bits()
    index = stimulus.decision_levels(LEVELS).index(-0.3e-3)
    bits[index] = 1
    assert decisions.offset_figures(LEVELS, bits) == {1000: 1, 300: 0}


def test_swapped_sign_fails_both_magnitudes():
    bits = [1 - bit for bit in right_bits()]
    assert decisions.offset_figures(LEVELS, bits) == {1000: 0, 300: 0}


def test_wrong_number_of_decisions_fails():
    with pytest.raises(MeasureError):
        decisions.offset_figures(LEVELS, right_bits()[:-1])


def test_run_cut_short_fails():
    time, _, dec = waveforms(right_bits())
    keep = time < stimulus.decision_read(SLOTS - 2)
    with pytest.raises(MeasureError):
        decisions.decisions(time[keep], dec[keep], HIGH, SLOTS)


def test_prelatch_offset_known_answer():
    gain, offset = 15.0, 0.4e-3
    held = [gain * (volts - offset) for volts in stimulus.decision_levels(LEVELS)]
    found, found_gain = decisions.prelatch_offset(LEVELS, held)
    assert found == pytest.approx(offset, rel=1e-9)
    assert found_gain == pytest.approx(gain, rel=1e-9)


def test_prelatch_offset_catches_sign_and_factor_two():
    held = [15.0 * (volts + 0.4e-3) for volts in stimulus.decision_levels(LEVELS)]
    found, gain = decisions.prelatch_offset(LEVELS, held)
    assert found == pytest.approx(-0.4e-3, rel=1e-9)
    assert gain != pytest.approx(30.0)


def test_inverted_held_difference_fails():
    held = [-15.0 * volts for volts in stimulus.decision_levels(LEVELS)]
    with pytest.raises(MeasureError):
        decisions.prelatch_offset(LEVELS, held)


# -----------------------------------------------------------------------------
# Delay
# -----------------------------------------------------------------------------

def delay_bits():
    return [int(volts > 0) for volts in stimulus.decision_levels(stimulus.DELAY_LEVELS)]


def test_delay_known_answer_per_edge():
    time, strobe, dec = waveforms(delay_bits(), delay_rise=0.7e-9, delay_fall=1.3e-9)
    delays = decisions.strobe_delays(time, strobe, dec, HIGH, stimulus.DELAY_LEVELS)
    assert max(delays["rise"]) == pytest.approx(0.7e-9, abs=20e-12)
    assert max(delays["fall"]) == pytest.approx(1.3e-9, abs=20e-12)


def test_delay_with_swapped_edges_fails():
    """DEC changing before its strobe is no delay: the measurement refuses it."""
    time, strobe, dec = waveforms(delay_bits(), delay_rise=-2e-9, delay_fall=-2e-9)
    with pytest.raises(MeasureError):
        decisions.strobe_delays(time, strobe, dec, HIGH, stimulus.DELAY_LEVELS)


def test_delay_needs_both_polarities():
    levels = ((0.01, 6),)
    bits = [0] + [1] * 5
    time, strobe, dec = waveforms(bits)
    with pytest.raises(MeasureError):
        decisions.strobe_delays(time, strobe, dec, HIGH, levels)
