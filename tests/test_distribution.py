# =============================================================================
# tests/test_distribution.py
# Offset statistics of mismatch runs
# =============================================================================

import pytest

from dowchop import distribution
from dowchop.measure import MeasureError

RESIDUALS = (0.1, -0.4, 0.2, 1.2)
RAWS = (1.0, -2.0, 0.5, 0.5)


def write_runs(folder, corner="ss_hot"):
    for sample, (residual, raw) in enumerate(zip(RESIDUALS, RAWS), start=1):
        run = folder / f"{corner}_sample_{sample}"
        run.mkdir()
        (run / "post.log").write_text(f"threshold_chopped_mv = {residual}\nraw_mv = {raw}\n")


def test_counts_and_worst(tmp_path):
    write_runs(tmp_path)
    figures = distribution.summary(distribution.collect(tmp_path)["ss_hot"])
    assert figures["samples"] == 4
    assert figures["within_1mv"] == 3
    assert figures["within_0p3mv"] == 2
    assert figures["residual_worst_mv"] == pytest.approx(1.2)
    assert figures["residual_mean_mv"] == pytest.approx(0.275)
    assert figures["raw_worst_mv"] == pytest.approx(-2.0)


def test_worst_is_largest_magnitude_in_either_order(tmp_path):
    samples = {1: {"threshold_chopped_mv": -0.9, "raw_mv": 0.1},
               2: {"threshold_chopped_mv": 0.5, "raw_mv": 0.1}}
    assert distribution.summary(samples)["residual_worst_mv"] == pytest.approx(-0.9)
    samples = {1: {"threshold_chopped_mv": 0.5, "raw_mv": 0.1},
               2: {"threshold_chopped_mv": -0.9, "raw_mv": 0.1}}
    assert distribution.summary(samples)["residual_worst_mv"] == pytest.approx(-0.9)


def test_run_without_log_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "ss_hot_sample_9").mkdir()
    with pytest.raises(MeasureError, match="did not finish"):
        distribution.collect(tmp_path)


def test_log_without_figure_fails(tmp_path):
    run = tmp_path / "tt_sample_1"
    run.mkdir()
    (run / "post.log").write_text("raw_mv = 0.1\n")
    with pytest.raises(MeasureError, match="lacks threshold_chopped_mv"):
        distribution.collect(tmp_path)
