# =============================================================================
# dowchop/tester.py
# Test-mode bisection on a production tester, with decision noise
# =============================================================================

"""Spread of the test-mode offset readout when each decision is noisy.

Run as ``python3 -m dowchop.tester NOISE_UV`` with the input-referred noise
of one decision, or as ``--figures FILE --sources RAW`` on the figures and
the noise sources that the noise bench writes. ngspice devices are silent in a
transient, so the bisection bench decides without noise; this model puts
the noise back to set how many decisions the tester must take at each step.
"""

from __future__ import annotations

import sys

import numpy as np

from .measure import MeasureError
from .noise import resistor_body_noise
from .rawfile import RawFileError

WINDOW_MV = 8.0
STEPS = 9
DISCARDED = 2


def bisect(threshold_mv, sigma_mv, decisions, rng, window_mv=WINDOW_MV, steps=STEPS):
    """Threshold found by a bisection whose every step takes the majority of decisions."""
    if decisions < 1 or decisions % 2 == 0:
        raise ValueError(f"decisions must be odd and positive, not {decisions}")
    low, high = -window_mv, window_mv
    for _ in range(steps):
        middle = (low + high) / 2
        ones = np.sum(middle - threshold_mv + sigma_mv * rng.standard_normal(decisions) > 0)
        if ones > decisions // 2:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def readout_errors(sigma_mv, decisions, trials, seed=1, raw_mv=1.5, residual_mv=0.2):
    """Readout minus true residual over trials, both phases bisected with noise."""
    rng = np.random.default_rng(seed)
    errors = np.empty(trials)
    for trial in range(trials):
        phase0 = bisect(residual_mv + raw_mv, sigma_mv, decisions, rng)
        phase1 = bisect(residual_mv - raw_mv, sigma_mv, decisions, rng)
        errors[trial] = (phase0 + phase1) / 2 - residual_mv
    return errors


DECISIONS = 101
TRIALS = 2000


def read_noise_uv(path, name="input_1khz_uv"):
    """The noise figure a bench wrote as 'name = value' into path."""
    values = []
    for line in open(path).read().splitlines():
        key, equals, value = line.partition("=")
        if equals and key.strip() == name:
            values.append(float(value))
    if len(values) != 1:
        raise SystemExit(f"{path}: {len(values)} lines give {name}, not one")
    return values[0]


def table(sigma_mv):
    print(f"* decision noise {sigma_mv * 1e3:.0f} uV rms, {STEPS} steps over +/-{WINDOW_MV:g} mV")
    print(f"* decisions   rms error (mV)   worst of {TRIALS} (mV)   share over 0.3 mV")
    for decisions in (1, 11, DECISIONS, 301):
        errors = readout_errors(sigma_mv, decisions, TRIALS)
        print(f"* {decisions:9d}   {np.sqrt(np.mean(errors ** 2)):14.4f}   "
              f"{np.max(np.abs(errors)):18.4f}   {np.mean(np.abs(errors) > 0.3):17.4f}")


def load_figure(figures, sources):
    """Input-referred noise of every resistor body, which the loads must make."""
    gain = read_noise_uv(figures, "gain")
    try:
        load_v, bodies = resistor_body_noise(sources)
    except (MeasureError, RawFileError) as error:
        raise SystemExit(str(error)) from None
    load_uv = load_v / gain / np.sqrt(2) * 1e6
    print(f"load_uv = {load_uv:.3f}")
    print(f"resistor_bodies = {bodies}")
    if not load_uv > 1:
        raise SystemExit(f"the resistor bodies add {load_uv:.3g} uV, so the loads make no noise")


def main(argv):
    """NOISE_UV prints the table; --figures FILE [--sources RAW] the figures of a noise run."""
    if len(argv) in (2, 4) and argv[0] == "--figures":
        noise_uv = read_noise_uv(argv[1])
        if len(argv) == 4:
            if argv[2] != "--sources":
                raise SystemExit("usage: python3 -m dowchop.tester --figures FILE [--sources RAW]")
            load_figure(argv[1], argv[3])
    elif len(argv) == 1 and not argv[0].startswith("-"):
        noise_uv = float(argv[0])
    else:
        raise SystemExit("usage: python3 -m dowchop.tester NOISE_UV | --figures FILE [--sources RAW]")
    sigma_mv = noise_uv / 1e3
    if not sigma_mv > 0:
        raise SystemExit(f"noise {noise_uv} uV is not positive")
    table(sigma_mv)
    single = readout_errors(sigma_mv, 1, TRIALS)
    majority = readout_errors(sigma_mv, DECISIONS, TRIALS)
    print(f"tester_noise_uv = {noise_uv:.2f}")
    print(f"tester_single_error_mv = {np.max(np.abs(single)):.4f}")
    print(f"tester_error_mv = {np.max(np.abs(majority)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
