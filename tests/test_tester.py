# =============================================================================
# tests/test_tester.py
# Known answers of the noisy tester bisection
# =============================================================================

import numpy as np
import pytest

from dowchop import tester

RESOLUTION = 2 * tester.WINDOW_MV / 2 ** tester.STEPS


@pytest.mark.parametrize("threshold", [-5.3, -0.7, 0.0123, 2.5, 7.9])
def test_noiseless_bisection_lands_within_resolution(threshold):
    found = tester.bisect(threshold, 0.0, 1, np.random.default_rng(3))
    assert abs(found - threshold) <= RESOLUTION / 2


def test_noiseless_readout_is_exact_and_signed():
    errors = tester.readout_errors(0.0, 1, 5, raw_mv=2.1, residual_mv=-0.4)
    assert np.all(np.abs(errors) <= RESOLUTION / 2)


def test_majority_shrinks_the_readout_spread():
    single = tester.readout_errors(0.2, 1, 400, seed=5)
    majority = tester.readout_errors(0.2, 101, 400, seed=5)
    single_rms = np.sqrt(np.mean(single ** 2))
    majority_rms = np.sqrt(np.mean(majority ** 2))
    assert single_rms > 0.06
    assert majority_rms < single_rms / 3


@pytest.mark.parametrize("decisions", [0, 2, -1])
def test_even_or_missing_decision_count_fails(decisions):
    with pytest.raises(ValueError):
        tester.bisect(0.0, 0.1, decisions, np.random.default_rng(1))


def test_command_rejects_missing_or_bad_noise():
    with pytest.raises(SystemExit):
        tester.main([])
    with pytest.raises(SystemExit):
        tester.main(["-5"])


def test_figures_read_the_noise_bench_file(tmp_path, capsys):
    figures = tmp_path / "noise_figures.txt"
    figures.write_text("input_uv = 57.6\ninput_1khz_uv = 58.4\n")
    assert tester.main(["--figures", str(figures)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                 if not line.startswith("*"))
    assert float(lines["tester_noise_uv"]) == pytest.approx(58.4)
    assert float(lines["tester_error_mv"]) < float(lines["tester_single_error_mv"])


@pytest.mark.parametrize("text", ["", "input_uv = 57.6\n", "input_1khz_uv = 1\ninput_1khz_uv = 2\n"])
def test_figures_need_exactly_one_noise_line(tmp_path, text):
    figures = tmp_path / "noise_figures.txt"
    figures.write_text(text)
    with pytest.raises(SystemExit):
        tester.main(["--figures", str(figures)])
