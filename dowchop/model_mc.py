# =============================================================================
# dowchop/model_mc.py
# Model records: block parameters, residual distribution, error rate
# =============================================================================

"""Records that the real-number model carries beyond what CI can simulate.

Run as ``python3 -m dowchop.model_mc table FOLDER`` to print the block
parameters and both residuals of each model bench run in FOLDER, or as
``python3 -m dowchop.model_mc records FOLDER --commit HASH --command CMD``
to write doc/records/model_blocks.csv, model_distribution.csv and ser.csv.
The distribution draws model samples from the mean and covariance of the
block parameters that the model bench measured on the extracted core, so
the raw offsets of the two chopper states keep their correlation.
"""

from __future__ import annotations

import argparse
import csv
import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import distribution
from .measure import MeasureError
from .model_bench import BlockParameters, compile_model, read_bisections, simulate

PARAMETERS = tuple(BlockParameters.__dataclass_fields__)
RESIDUALS = ("residual_transistor_mv", "residual_model_mv", "offset_error_mv")

# drawn jointly; the delay is taken at its mean
DRAWN = ("gain_phase0", "gain_phase1", "offset_phase0_mv", "offset_phase1_mv",
         "tau_ns", "share_a", "latch_offset_mv")

# finer where the worst sample's residual meets the amplitude
AMPLITUDES_MV = tuple(np.round(np.concatenate([np.arange(0.5, 0.99, 0.05),
                                               np.arange(1.0, 3.01, 0.25)]), 2))


# -----------------------------------------------------------------------------
# Model bench runs
# -----------------------------------------------------------------------------

def collect(folder):
    """{corner: {sample: figures}} of the model bench runs under folder."""
    return distribution.collect(folder, "command.log", PARAMETERS + RESIDUALS)


def draw(samples, count, seed):
    """count parameter sets from the mean and covariance of the measured samples."""
    if len(samples) < len(DRAWN) + 2:
        raise MeasureError(f"{len(samples)} samples are too few for the covariance of "
                           f"{len(DRAWN)} parameters")
    matrix = np.array([[figures[name] for name in DRAWN] for figures in samples])
    mean = matrix.mean(axis=0)
    covariance = np.cov(matrix, rowvar=False)
    drawn = np.random.default_rng(seed).multivariate_normal(mean, covariance, size=count)
    delay = float(np.mean([figures["delay_ns"] for figures in samples]))
    sets = []
    for row in drawn:
        values = dict(zip(DRAWN, map(float, row)))
        values["delay_ns"] = delay
        if values["tau_ns"] <= 0 or min(values["gain_phase0"], values["gain_phase1"]) <= 1:
            raise MeasureError(f"a drawn sample is not physical: {values}")
        sets.append(BlockParameters(**values))
    return sets


def parameter_lines(parameters, noise_uv=0.0, noise_seed=1):
    lines = parameters.lines()
    if noise_uv:
        lines += [f"noise_uv = {noise_uv:.6g}", f"noise_seed = {noise_seed}"]
    return lines


# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------

def compile_benches(folder, root):
    """(bisection program, error count program) of the model, compiled once."""
    return (compile_model(folder, root, "benches/dowchop_model_bench.sv", "model_bench.vvp"),
            compile_model(folder, root, "benches/dowchop_ser_bench.sv", "ser_bench.vvp"))


def residuals(folder, program, sets, workers):
    """Chopped residual of each parameter set, by the model bench's own bisection."""
    def one(index):
        parameters = sets[index]
        center = -parameters.offset_phase0_mv
        text = simulate(folder, program, parameter_lines(parameters),
                        [f"+center_mv={center:.9g}"], f"draw_{index}.log")
        return read_bisections(text, center).thresholds()[1]

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, range(len(sets))))


def error_rate(folder, program, parameters, noise_uv, amplitudes, symbols, workers):
    """[(amplitude, errors)] of the model with decision noise, one run an amplitude."""

    def one(index):
        log = f"ser_{index}.log"
        simulate(folder, program, parameter_lines(parameters, noise_uv, 1000 + index),
                 [f"+amplitude_mv={amplitudes[index]:.6g}", f"+symbols={symbols}",
                  f"+pattern_seed={7 + index}"], log)
        figures = distribution.read_figures(Path(folder) / log)
        if figures.get("symbols") != symbols or "errors" not in figures:
            raise MeasureError(f"the error count run at {amplitudes[index]} mV gave no count")
        return amplitudes[index], int(figures["errors"])

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, range(len(amplitudes))))


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def write_record(path, kind, source, command, commit, header, rows):
    lines = ["# generated by dowchop.model_mc", f"# kind: {kind}", f"# source: {source}",
             f"# command: {command}", f"# commit: {commit}", ",".join(header)]
    lines += [",".join(str(cell) for cell in row) for row in rows]
    temporary = Path(path).with_suffix(".tmp")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)


def noise_estimates(path):
    """{corner: input-referred noise in uV} of the noise row in the sign-off record."""
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    estimates = {}
    for row in csv.DictReader(lines):
        if row.get("configuration") == "dowchop" and row.get("row") == "noise":
            try:
                estimates[row["corner"]] = float(row["value"])
            except (KeyError, ValueError):
                raise MeasureError(f"{path}: noise row {row} does not parse") from None
    if not estimates:
        raise MeasureError(f"{path} holds no noise estimate")
    return estimates


def records(folder, out, command, commit, count, symbols, seed, noise_record, workers):
    runs = collect(folder)
    root = Path.cwd()
    noise = noise_estimates(noise_record)
    blocks, residual_rows, ser = [], [], []

    with tempfile.TemporaryDirectory(prefix="dowchop_model_") as work:
        bisection, counting = compile_benches(work, root)
        for corner, samples in sorted(runs.items()):
            for sample, figures in sorted(samples.items()):
                blocks.append([corner, sample] + [f"{figures[name]:.6g}" for name in
                                                  PARAMETERS + RESIDUALS])

            sets = draw(list(samples.values()), count, seed)
            values = residuals(work, bisection, sets, workers)
            residual_rows += [[corner, index + 1, f"{value:.4f}"] for index, value in enumerate(values)]
            summary = summarize(values)
            print(f"{corner}: {summary}")

            # error rate of the median and of the worst sample
            if corner not in noise:
                raise MeasureError(f"the sign-off record has no noise estimate at {corner}")
            order = np.argsort(np.abs(values))
            for label, index in (("median", order[len(order) // 2]), ("worst", order[-1])):
                for amplitude, errors in error_rate(work, counting, sets[index], noise[corner],
                                                    AMPLITUDES_MV, symbols, workers):
                    ser.append([corner, f"{amplitude:.2f}", f"{values[index]:.4f}", symbols,
                                errors, f"{errors / symbols:.6g}"])
                print(f"{corner}: error rate of the {label} sample ({values[index]:+.3f} mV) "
                      f"at {noise[corner]:.1f} uV noise done")

    source = str(folder)
    write_record(Path(out) / "model_blocks.csv", "model_blocks", source, command, commit,
                 ["corner", "sample", *PARAMETERS, *RESIDUALS], blocks)
    write_record(Path(out) / "model_distribution.csv", "model_distribution", source,
                 f"{command} (seed {seed})", commit, ["corner", "sample", "residual_mv"],
                 residual_rows)
    noise_commit = next((line.split(":", 1)[1].strip() for line in
                         Path(noise_record).read_text().splitlines()
                         if line.startswith("# commit:")), None)
    if not noise_commit:
        raise MeasureError(f"{noise_record} names no commit")
    write_record(Path(out) / "ser.csv", "ser",
                 f"{source} and the noise row of {noise_record} (commit {noise_commit})",
                 f"{command} ({symbols} symbols a point)", commit,
                 ["corner", "amplitude_mv", "offset_mv", "symbols", "errors", "ser"], ser)


def summarize(values):
    values = np.asarray(values)
    return (f"mean {values.mean():+.3f} mV, sigma {values.std(ddof=1):.3f} mV, worst "
            f"{values[np.argmax(np.abs(values))]:+.3f} mV, {int(np.sum(np.abs(values) <= 1))} "
            f"of {len(values)} within 1 mV, {int(np.sum(np.abs(values) <= 0.3))} within 0.3 mV")


def whatif(folder, count, seed, sigma_scales, mean_scales, workers):
    """Model distribution with some block parameters scaled, one line a corner.

    A sigma scale multiplies each drawn value's distance from the mean, a mean
    scale multiplies the value itself.
    """
    runs = collect(folder)
    with tempfile.TemporaryDirectory(prefix="dowchop_whatif_") as work:
        bisection, _ = compile_benches(work, Path.cwd())
        for corner, samples in sorted(runs.items()):
            sets = draw(list(samples.values()), count, seed)
            for name, factor in sigma_scales.items():
                mean = np.mean([getattr(parameters, name) for parameters in sets])
                sets = [replace(parameters, **{name: mean + (getattr(parameters, name) - mean) * factor})
                        for parameters in sets]
            for name, factor in mean_scales.items():
                sets = [replace(parameters, **{name: getattr(parameters, name) * factor})
                        for parameters in sets]
            print(f"{corner}: {summarize(residuals(work, bisection, sets, workers))}")


def scales(items):
    result = {}
    for item in items or []:
        name, equals, factor = item.partition("=")
        if not equals or name not in PARAMETERS:
            raise MeasureError(f"scale '{item}' is not NAME=FACTOR with a block parameter")
        result[name] = float(factor)
    return result


def table(folder):
    runs = collect(folder)
    names = PARAMETERS + RESIDUALS
    print("corner sample " + " ".join(names))
    for corner, samples in sorted(runs.items()):
        for sample, figures in sorted(samples.items()):
            print(f"{corner} {sample} " + " ".join(f"{figures[name]:.4g}" for name in names))


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dowchop.model_mc")
    commands = parser.add_subparsers(dest="action", required=True)
    show = commands.add_parser("table")
    show.add_argument("folder")
    make = commands.add_parser("records")
    make.add_argument("folder")
    make.add_argument("--commit", required=True)
    make.add_argument("--command", required=True)
    make.add_argument("--out", default="doc/records")
    make.add_argument("--samples", type=int, default=1000)
    make.add_argument("--symbols", type=int, default=100000)
    make.add_argument("--seed", type=int, default=1)
    make.add_argument("--noise", default="doc/records/signoff.csv")
    make.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    what = commands.add_parser("whatif")
    what.add_argument("folder")
    what.add_argument("--samples", type=int, default=1000)
    what.add_argument("--seed", type=int, default=1)
    what.add_argument("--sigma", action="append", help="NAME=FACTOR on the spread")
    what.add_argument("--mean", action="append", help="NAME=FACTOR on the value")
    what.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args(argv)

    try:
        if arguments.action == "table":
            table(arguments.folder)
        elif arguments.action == "whatif":
            whatif(arguments.folder, arguments.samples, arguments.seed,
                   scales(arguments.sigma), scales(arguments.mean), arguments.workers)
        else:
            records(arguments.folder, arguments.out, arguments.command, arguments.commit,
                    arguments.samples, arguments.symbols, arguments.seed, arguments.noise,
                    arguments.workers)
    except (MeasureError, OSError) as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
