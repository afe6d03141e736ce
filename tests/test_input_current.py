# =============================================================================
# tests/test_input_current.py
# Known-answer tests of the input current at the sample instant
# =============================================================================

import numpy as np
import pytest

from dowchop import input_current, stimulus
from dowchop.measure import MeasureError

LEVELS = ((0.05, 2), (-0.1, 2))
CM = 1.1


def waveforms(currents, step=50e-12, end=None):
    """Source and pin voltages with a known current into each input.

    currents maps a sample instant to (into INP, into INN); between instants
    the current is 5 uA, as in the kicks that follow each chop.
    """
    times = input_current.sample_times(LEVELS)
    last = max(t for pair in times.values() for t in pair)
    time = np.arange(0.0, (end or last + 5e-9), step)
    into_p = np.full_like(time, 5e-6)
    into_n = np.full_like(time, -5e-6)
    for instant, (p, n) in currents.items():
        near = np.abs(time - instant) < 1e-9
        into_p[near], into_n[near] = p, n
    source = np.full_like(time, CM)
    return time, source, source - into_p * 1e3, source, source - into_n * 1e3


def instants():
    times = input_current.sample_times(LEVELS)
    return times[0.05], times[-0.1]


def test_samples_fall_before_the_track_ends_of_the_last_slot():
    (a, b), (c, d) = instants()
    assert b - a == pytest.approx(stimulus.CLOCK_PERIOD)
    assert a == pytest.approx(stimulus.edge_time(stimulus.FIRST_SLOT_EDGE + 2 * 1 + 1) - 0.2e-9)
    assert c == pytest.approx(stimulus.edge_time(stimulus.FIRST_SLOT_EDGE + 2 * 3 + 1) - 0.2e-9)


def test_known_currents_and_the_higher_input_follow_the_sign():
    (a, b), (c, d) = instants()
    currents = {a: (0.1e-6, -0.05e-6), b: (0.2e-6, -0.02e-6),
                c: (-0.03e-6, 0.3e-6), d: (-0.01e-6, 0.1e-6)}
    found = input_current.input_currents(*waveforms(currents), LEVELS)
    assert found[0.05]["higher"] == pytest.approx(0.2e-6, rel=1e-6)
    assert found[0.05]["lower"] == pytest.approx(-0.05e-6, rel=1e-6)
    assert found[-0.1]["higher"] == pytest.approx(0.3e-6, rel=1e-6)
    assert found[-0.1]["lower"] == pytest.approx(-0.03e-6, rel=1e-6)


def test_worst_sample_is_picked_in_both_orders():
    (a, b), _ = instants()
    first = input_current.input_currents(*waveforms({a: (0.4e-6, 0), b: (0.1e-6, 0)}), LEVELS)
    second = input_current.input_currents(*waveforms({a: (0.1e-6, 0), b: (0.4e-6, 0)}), LEVELS)
    assert first[0.05]["higher"] == pytest.approx(0.4e-6, rel=1e-6)
    assert second[0.05]["higher"] == pytest.approx(0.4e-6, rel=1e-6)


def test_run_cut_short_fails():
    _, (c, d) = instants()
    with pytest.raises(MeasureError):
        input_current.input_currents(*waveforms({}, end=c), LEVELS)
