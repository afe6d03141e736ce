# =============================================================================
# tests/test_phases.py
# Phase generator figures against hand-worked edge lists
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from dowchop.measure import MeasureError
from dowchop.phases import FIGURES, crossings, main, phase_timing, worst

CASES = Path(__file__).parent / "cases"
VDD = 1.8
DECISION = 62.5e-9
FIRST_EDGE = 5e-9
RAMP = 100e-12
STEP = 10e-12


def read_case(name):
    expect, edges = {}, {}
    for line in (CASES / name).read_text().splitlines():
        if line.startswith("# expect "):
            for item in line[len("# expect "):].split():
                key, _, value = item.partition("=")
                expect[key] = float(value)
        elif line and not line.startswith("#"):
            node, level, *times = line.split()
            edges[node] = (int(level), [float(time) * 1e-9 for time in times])
    assert expect and edges, f"{name} has no expectation or no edges"
    return expect, edges


def waveforms(edges, decisions=5):
    """Node voltages that repeat one decision's edges, each a 100 ps ramp."""
    time = np.arange(0, FIRST_EDGE + decisions * DECISION + STEP / 2, STEP)
    signals = {}
    for node, (level, times) in edges.items():
        value = level * VDD
        points = [(0.0, value)]
        for decision in range(decisions):
            for edge in times:
                centre = FIRST_EDGE + decision * DECISION + edge
                points += [(centre - RAMP / 2, value), (centre + RAMP / 2, VDD - value)]
                value = VDD - value
        signals[node] = np.interp(time, *zip(*points))
    return time, signals


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    rising, falling = crossings(time, values, 0.25)
    assert rising == pytest.approx([0.25])
    assert falling == pytest.approx([2.75])


def test_crossings_shape_mismatch():
    with pytest.raises(MeasureError, match="one length"):
        crossings([0.0, 1.0], [0.0, 1.0, 2.0], 0.5)


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["phases_nominal.txt", "phases_overlap.txt"])
def test_case_figures(name):
    expect, edges = read_case(name)
    time, signals = waveforms(edges)
    figures = worst(phase_timing(time, signals, VDD))
    assert set(expect) == set(FIGURES)
    for figure in FIGURES:
        assert figures[figure] == pytest.approx(expect[figure], abs=1e-4), figure


def test_overlap_is_negative():
    expect, edges = read_case("phases_overlap.txt")
    time, signals = waveforms(edges)
    found = phase_timing(time, signals, VDD)
    assert min(found["chop_gap_tg_ns"]) < 0
    assert min(found["share_to_reset_ns"]) < 0


def test_every_decision_counted():
    _, edges = read_case("phases_nominal.txt")
    time, signals = waveforms(edges, decisions=5)
    found = phase_timing(time, signals, VDD)
    assert len(found["chop_gap_ns"]) == 10
    assert len(found["share_to_strobe_ns"]) == 5
    assert len(found["reset_ns_b"]) == 5


# -----------------------------------------------------------------------------
# Faults
# -----------------------------------------------------------------------------

def test_half_that_never_switches():
    _, edges = read_case("phases_nominal.txt")
    edges["csb"] = (1, [])
    time, signals = waveforms(edges)
    with pytest.raises(MeasureError, match="switched alone"):
        phase_timing(time, signals, VDD)


def test_too_few_events():
    _, edges = read_case("phases_nominal.txt")
    time, signals = waveforms(edges, decisions=1)
    with pytest.raises(MeasureError, match="too few events"):
        worst(phase_timing(time, signals, VDD))


def test_missing_raw_file_fails(tmp_path, capsys):
    assert main(["phases", str(tmp_path / "absent.raw")]) == 1
    assert "cannot be read" in capsys.readouterr().err
