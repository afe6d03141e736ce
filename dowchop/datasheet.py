# =============================================================================
# dowchop/datasheet.py
# Datasheet tables and plots from the recorded runs
# =============================================================================

"""Run as ``python3 -m dowchop.datasheet [--records DIR] [--tables DIR] [--plots DIR]``.

Reads the records of doc/records and writes the generated tables of the
datasheet as reStructuredText and its plots as PNG. A table whose record is
missing is replaced by a sentence saying so, and the command then fails.
"""

from __future__ import annotations

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import MeasureError, bisection_threshold, phase_offsets, worst_case
from .model_bench import STEPS as BISECTION_STEPS, WINDOW_MV
from .model_mc import PARAMETERS as BLOCK_PARAMETERS, RESIDUALS as BLOCK_RESIDUALS
from .records import CORNER_FIGURES, MC_FIGURES, STRONGARM_FIGURES


class DatasheetError(Exception):
    pass


class MissingRecord(DatasheetError):
    pass


CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SETS = ("range", "crossings", "common_mode")
STATES = (("0", "PHASE 0"), ("1", "PHASE 1"), ("chop", "chopped"))

COLUMNS = {
    "signoff":            ("configuration", "row", "corner", "sample", "value", "unit",
                           "netlist", "status", "limit", "note"),
    "signoff_runs":       ("configuration", "bench", "corner", "sample", "figure", "value"),
    "mc":                 ("corner", "sample", *MC_FIGURES),
    "strongarm":          ("corner", "sample", *STRONGARM_FIGURES),
    "corners":            ("set", "point", "setting",
                           *(f"{bench}.{name}" for bench, names in CORNER_FIGURES.items()
                             for name in names)),
    "testmode":           ("corner", "sample", "phase", "step", "input_mv", "dec"),
    "model_blocks":       ("corner", "sample", *BLOCK_PARAMETERS, *BLOCK_RESIDUALS),
    "model_distribution": ("corner", "sample", "residual_mv"),
    "ser":                ("corner", "amplitude_mv", "offset_mv", "symbols", "errors", "ser"),
}

# netlists behind the rows of the sign-off run
SLICER = "extracted slicer, sequencer RTL in d_cosim"
NETLISTS = {
    ("dowchop", "decode_typ"):     SLICER,
    ("dowchop", "decode"):         SLICER,
    ("dowchop", "decode_symbols"): SLICER,
    ("dowchop", "delay"):          SLICER,
    ("dowchop", "offset"):         SLICER,
    ("dowchop", "offset_stretch"): SLICER,
    ("dowchop", "testmode"):       SLICER,
    ("dowchop", "supply"):         "extracted slicer, sequencer as kit cells",
    ("dowchop", "noise"):          "extracted slicer, phases held",
    ("dowchop", "gain"):           "extracted slicer, phases held",
    ("dowchop", "logic_reset"):    "sequencer RTL in Icarus",
    ("dowchop", "tester_readout"): "tester model at the noise estimate of the extracted slicer",
    ("dowchop", "input_current"):  SLICER,
    ("dowchop", "latch_memory"):   "schematic StrongARM and SR latch, extracted wire loads",
    ("dowchop_core", "delay"):     "extracted core, schematic bias leaf and phase generator",
    ("dowchop_slicer", "delay"):   "extracted slicer",
}
STRONGARM_NETLIST = "schematic StrongARM and SR latch with extracted wire loads"
FLOW_NETLIST = "routed sequencer, kit cells with the wiring extracted by the flow"
NETLISTS.update({
    ("dowchop", "model"):       f"{SLICER}, against the real-number model",
    ("dowchop", "model_corners"): f"{SLICER}, against the real-number model",
    ("dowchop", "logic_bench"): "sequencer RTL around the real-number model in Verilator",
})

PLOT_SIZE = (6.0, 4.0)
PLOT_DPI = 100


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

@dataclass
class Record:
    name: str
    path: Path
    command: str
    commit: str
    source: str
    rows: list

    @property
    def run(self):
        return f"``{self.command}``, commit {self.commit}"

    def number(self, row, key):
        text = row[key]
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{self.path}, line {row['_line']}: {key} {text!r} "
                                 "is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{self.path}, line {row['_line']}: {key} is {text}")
        return value


def read_record(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MissingRecord(f"{path} is missing")
    lines = path.read_text().splitlines()

    meta, start = {}, 0
    while start < len(lines) and lines[start].startswith("#"):
        key, colon, value = lines[start][1:].strip().partition(":")
        if colon and key.strip() in ("kind", "source", "command", "commit"):
            meta[key.strip()] = value.strip()
        start += 1
    for key in ("command", "commit"):
        if not meta.get(key):
            raise DatasheetError(f"{path}: no '# {key}:' comment, so the run is not named")

    reader = csv.reader(lines[start:])
    header = next(reader, None)
    if header is None:
        raise DatasheetError(f"{path}: no header row")
    missing = [column for column in columns if column not in header]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for line, cells in enumerate(reader, start=start + 2):
        if len(cells) != len(header):
            raise DatasheetError(f"{path}, line {line}: {len(cells)} cells for {len(header)} columns")
        row = dict(zip(header, cells))
        row["_line"] = line
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return Record(path.stem, path, meta["command"], meta["commit"], meta.get("source", ""), rows)


# -----------------------------------------------------------------------------
# Text helpers
# -----------------------------------------------------------------------------

def banner(records):
    names = ", ".join(f"doc/records/{record}.csv" for record in records)
    return (f".. Generated by dowchop.datasheet from {names}.\n"
            ".. Edit the records or the generator, not this file.\n\n")


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return "\n".join(lines) + "\n"


def figure(png, caption):
    return f".. figure:: plots/{png}\n\n   {caption}\n"


def fixed(value, digits):
    if value is None:
        return ""
    text = f"{value:.{digits}f}"
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def count_of(count, total):
    return f"{count} of {total}"


def sigma(values):
    return float(np.std(values, ddof=1)) if len(values) > 1 else None


def worst_magnitude(values):
    """Value of largest magnitude, sign kept."""
    name, _ = worst_case({index: abs(value) for index, value in enumerate(values)}, "larger")
    return values[name]


def residual_statistics(values):
    values = [float(value) for value in values]
    return {
        "samples": len(values),
        "mean": float(np.mean(values)),
        "sigma": sigma(values),
        "worst": worst_magnitude(values),
        "within_1mv": sum(abs(value) <= 1.0 for value in values),
        "within_0p3mv": sum(abs(value) <= 0.3 for value in values),
    }


def by_corner(record, key, rows=None):
    """{corner: [values]} of one column, corners in record order, samples only."""
    values = {}
    for row in record.rows if rows is None else rows:
        if row["sample"] == "":
            continue
        values.setdefault(row["corner"], []).append(record.number(row, key))
    if not values:
        raise DatasheetError(f"{record.path}: no sample rows")
    return values


# -----------------------------------------------------------------------------
# Sign-off rows and characteristics at the corners
# -----------------------------------------------------------------------------

def same_run(first, second):
    if (first.command, first.commit, first.source) != (second.command, second.commit, second.source):
        raise DatasheetError(f"{first.path} and {second.path} come from different runs")


def signoff_groups(signoff):
    """{(configuration, row): [rows]} of the judged rows, in record order."""
    groups = {}
    for row in signoff.rows:
        if row["note"].endswith(" check"):
            continue
        groups.setdefault((row["configuration"], row["row"]), []).append(row)
    return groups


def place(row):
    if row["sample"].startswith("mean of"):
        return f"{row['corner']}, {row['sample']} samples"
    if row["sample"]:
        return f"{row['corner']} sample {row['sample']}"
    return row["corner"]


def signoff_table(signoff):
    header = ["Row", "Limit", "Worst", "Where", "Values", "Status", "Netlist"]
    rows, pending = [], {}
    for (configuration, name), group in signoff_groups(signoff).items():
        if group[0]["status"] == "pending":
            pending.setdefault(group[0]["note"], []).append(f"``{name}``")
            continue
        values = {index: signoff.number(row, "value") for index, row in enumerate(group)}
        worse = "smaller" if group[0]["limit"].startswith("at least") else "larger"
        index, worst = worst_case(values, worse)
        spread = (f"{len(values)}, {min(values.values()):.5g} to {max(values.values()):.5g}"
                  if len(values) > 1 else "1")
        status = {"pass": "met", "fail": "missed"}.get(group[0]["status"], group[0]["status"])
        netlist = NETLISTS.get((configuration, name), f"labelled {group[0]['netlist']} by the tool")
        label = f"``{name}`` ({configuration})" + (", a .noise estimate" if name == "noise" else "")
        rows.append([label, f"{group[0]['limit']} {group[0]['unit']}",
                     f"{worst:.5g}", place(group[index]), spread, status, netlist])

    title = (f"Rows of the sign-off run of each configuration ({signoff.run})")
    text = banner(["signoff"]) + list_table(title, header, rows)
    if pending:
        text += "\nThe rows below have no bench in this run, so they are pending.\n\n"
        for reason, names in pending.items():
            text += f"* {', '.join(names)}: {reason}.\n"
    return text


def corner_cells(values, digits):
    return [fixed(values.get(corner), digits) for corner in CORNERS]


def characteristics_table(signoff, runs):
    same_run(signoff, runs)
    groups = signoff_groups(signoff)

    def row_values(configuration, name):
        return {row["corner"]: signoff.number(row, "value")
                for row in groups.get((configuration, name), []) if row["sample"] == ""}

    def run_values(bench, figure_name):
        return {row["corner"]: runs.number(row, "value") for row in runs.rows
                if row["configuration"] == "dowchop" and row["bench"] == bench
                and row["figure"] == figure_name and row["sample"] == ""}

    testmode = groups.get(("dowchop", "testmode"), [])
    testmode_worst = {}
    for row in testmode:
        value = signoff.number(row, "value")
        testmode_worst[row["corner"]] = max(value, testmode_worst.get(row["corner"], value))

    lines = [
        ("Decode errors, 12 symbols at +/-2 mV", row_values("dowchop", "decode"), 0,
         "symbols", SLICER),
        ("Strobe-to-DEC delay, 10 mV overdrive", row_values("dowchop", "delay"), 2, "ns", SLICER),
        ("Strobe to DEC rising", run_values("delay", "rise_ns"), 2, "ns", SLICER),
        ("Strobe to DEC falling", run_values("delay", "fall_ns"), 2, "ns", SLICER),
        ("Strobe-to-DEC delay, core configuration", row_values("dowchop_core", "delay"), 2, "ns",
         NETLISTS[("dowchop_core", "delay")]),
        ("Strobe-to-DEC delay, slicer configuration", row_values("dowchop_slicer", "delay"), 2, "ns",
         NETLISTS[("dowchop_slicer", "delay")]),
        ("Supply current, 32 MHz, reference excluded", row_values("dowchop", "supply"), 1, "uA",
         NETLISTS[("dowchop", "supply")]),
        ("Supply current of the analog core", run_values("supply", "analog_ua"), 1, "uA",
         NETLISTS[("dowchop", "supply")]),
        ("Supply current of the sequencer", run_values("supply", "digital_ua"), 1, "uA",
         NETLISTS[("dowchop", "supply")]),
        ("Input-referred noise, a .noise estimate", row_values("dowchop", "noise"), 1, "uV rms",
         NETLISTS[("dowchop", "noise")]),
        ("Preamplifier gain, DC sweep of +/-1 mV", row_values("dowchop", "gain"), 2, "V/V",
         NETLISTS[("dowchop", "gain")]),
        ("Preamplifier gain, AC at low frequency in the noise bench", run_values("noise", "gain"), 2,
         "V/V", NETLISTS[("dowchop", "noise")]),
        ("Input current at the sample instant, 25 to 150 mV off", row_values("dowchop", "input_current"),
         3, "uA", NETLISTS[("dowchop", "input_current")]),
        (f"Test-mode readout against the residual, worst of {len(testmode)} samples",
         testmode_worst, 3, "mV", SLICER),
        ("Tester readout error, 101 decisions a step", row_values("dowchop", "tester_readout"), 3,
         "mV", NETLISTS[("dowchop", "tester_readout")]),
        ("Latch threshold after a 1 against a 0, at the input",
         row_values("dowchop", "latch_memory"), 3, "mV", NETLISTS[("dowchop", "latch_memory")]),
    ]
    header = ["Parameter", *CORNERS, "Unit", "Netlist"]
    rows = [[label, *corner_cells(values, digits), unit, netlist]
            for label, values, digits, unit, netlist in lines if values]
    title = f"Characteristics at the sign-off corners ({signoff.run})"
    return banner(["signoff", "signoff_runs"]) + list_table(title, header, rows)


# -----------------------------------------------------------------------------
# Offset distribution
# -----------------------------------------------------------------------------

def offset_tables(mc, runs):
    residual = by_corner(mc, "threshold_chopped_mv")
    raw = by_corner(mc, "raw_mv")
    phase0 = by_corner(mc, "threshold_phase0_mv")
    phase1 = by_corner(mc, "threshold_phase1_mv")
    corners = list(residual)
    statistics = {corner: residual_statistics(residual[corner]) for corner in corners}

    readout = {}
    for corner in corners:
        errors = {row["sample"]: mc.number(row, "readout_error_mv")
                  for row in mc.rows if row["corner"] == corner and row["sample"]}
        readout[corner] = worst_case(errors, "larger")

    def cells(function):
        return [function(corner) for corner in corners]

    def within(corner, key):
        return count_of(statistics[corner][key], statistics[corner]["samples"])

    rows = [
        ["Samples", *cells(lambda corner: str(statistics[corner]["samples"])), ""],
        ["Residual offset, mean", *cells(lambda corner: fixed(statistics[corner]["mean"], 3)), "mV"],
        ["Residual offset, sigma", *cells(lambda corner: fixed(statistics[corner]["sigma"], 3)), "mV"],
        ["Residual offset, worst", *cells(lambda corner: fixed(statistics[corner]["worst"], 3)), "mV"],
        ["Residual offset within 1 mV", *cells(lambda corner: within(corner, "within_1mv")), ""],
        ["Residual offset within 0.3 mV", *cells(lambda corner: within(corner, "within_0p3mv")), ""],
        ["Threshold sigma, PHASE 0", *cells(lambda corner: fixed(sigma(phase0[corner]), 3)), "mV"],
        ["Threshold sigma, PHASE 1", *cells(lambda corner: fixed(sigma(phase1[corner]), 3)), "mV"],
        ["Raw offset sigma, half the threshold difference",
         *cells(lambda corner: fixed(sigma(raw[corner]), 3)), "mV"],
        ["Raw offset of PHASE 0, worst", *cells(lambda corner: fixed(worst_magnitude(raw[corner]), 2)), "mV"],
        ["Test-mode readout against the residual, worst",
         *cells(lambda corner: f"{readout[corner][1]:.3f} (sample {readout[corner][0]})"), "mV"],
    ]
    title = f"Residual and raw offset by bisection, {SLICER} ({mc.run})"
    text = banner(["mc", "signoff_runs"]) + list_table(title, ["Parameter", *corners, "Unit"], rows)

    # Offset bench of the sign-off run
    bench = {}
    for row in runs.rows:
        if row["configuration"] == "dowchop" and row["bench"] == "offset" and row["sample"]:
            bench.setdefault(row["corner"], {}).setdefault(row["figure"], []).append(
                runs.number(row, "value"))
    if bench:
        bench_corners = list(bench)
        for corner in bench_corners:
            for name in ("within_1mv", "within_0p3mv", "gain_to_latch", "prelatch_offset_mv"):
                if name not in bench[corner]:
                    raise DatasheetError(f"{runs.path}: offset runs at {corner} lack {name}")

        def bench_cells(function):
            return [function(bench[corner]) for corner in bench_corners]

        def right(figures, key):
            return count_of(int(sum(figures[key])), len(figures[key]))

        def spread(values):
            return f"{min(values):.1f} to {max(values):.1f}"

        rows = [
            ["Samples deciding +/-1 mV right", *bench_cells(lambda f: right(f, "within_1mv")), ""],
            ["Samples deciding +/-0.3 mV right", *bench_cells(lambda f: right(f, "within_0p3mv")), ""],
            ["Gain from the input to the latch", *bench_cells(lambda f: spread(f["gain_to_latch"])), "V/V"],
            ["Offset ahead of the latch, mean",
             *bench_cells(lambda f: fixed(float(np.mean(f["prelatch_offset_mv"])), 3)), "mV"],
            ["Offset ahead of the latch, sigma",
             *bench_cells(lambda f: fixed(sigma(f["prelatch_offset_mv"]), 3)), "mV"],
        ]
        title = f"Offset bench of the sign-off run, {SLICER} ({runs.run})"
        text += "\n" + list_table(title, ["Parameter", *bench_corners, "Unit"], rows)

    text += "\n" + figure("residual_offset.png",
                          f"Residual offset by chopped bisection, extracted slicer ({mc.run}).")
    return text


def plot_residual(mc, png):
    residual = by_corner(mc, "threshold_chopped_mv")
    plt = pyplot()
    canvas, axes = plt.subplots(1, len(residual), figsize=PLOT_SIZE, sharey=True, squeeze=False)
    bins = np.arange(-1.2, 1.2001, 0.05)
    for axis, (corner, values) in zip(axes[0], residual.items()):
        axis.hist(values, bins=bins, color="#4472c4", edgecolor="white")
        for edge in (-1.0, 1.0):
            axis.axvline(edge, color="#c00000", linestyle="--", linewidth=1)
        for edge in (-0.3, 0.3):
            axis.axvline(edge, color="#7f7f7f", linestyle=":", linewidth=1)
        axis.set_title(f"{corner}, {len(values)} samples", fontsize=9)
        axis.set_xlabel("Residual offset (mV)", fontsize=9)
        axis.tick_params(labelsize=8)
    axes[0][0].set_ylabel("Samples", fontsize=9)
    save(canvas, png)


def block_values(blocks, key):
    """{corner: {sample: value}} of one column of the model bench record."""
    values = {}
    for row in blocks.rows:
        sample = row["sample"]
        if not sample.isdigit():
            raise DatasheetError(f"{blocks.path}, line {row['_line']}: sample {sample!r} "
                                 "is not a sample number")
        if sample in values.setdefault(row["corner"], {}):
            raise DatasheetError(f"{blocks.path}, line {row['_line']}: {row['corner']} "
                                 f"sample {sample} is recorded twice")
        values[row["corner"]][sample] = blocks.number(row, key)
    return values


def phase_offset_table(blocks):
    phase0 = block_values(blocks, "offset_phase0_mv")
    phase1 = block_values(blocks, "offset_phase1_mv")
    corners = list(phase0)
    if any(len(phase0[corner]) < 3 for corner in corners):
        raise DatasheetError(f"{blocks.path}: fewer than three samples at a corner")

    def pairs(corner):
        return (np.array(list(phase0[corner].values())), np.array(list(phase1[corner].values())))

    def difference(corner):
        first, second = pairs(corner)
        return fixed(float(worst_magnitude(list(first - second))), 4)

    def half_sum(corner):
        first, second = pairs(corner)
        return fixed(sigma((first + second) / 2), 3)

    rows = [
        ["Samples", *(str(len(phase0[corner])) for corner in corners), ""],
        ["Raw offset sigma, PHASE 0",
         *(fixed(sigma(list(phase0[corner].values())), 3) for corner in corners), "mV"],
        ["Raw offset sigma, PHASE 1",
         *(fixed(sigma(list(phase1[corner].values())), 3) for corner in corners), "mV"],
        ["Raw offset of PHASE 0, worst",
         *(fixed(worst_magnitude(list(phase0[corner].values())), 3) for corner in corners), "mV"],
        ["Raw offset of PHASE 1, worst",
         *(fixed(worst_magnitude(list(phase1[corner].values())), 3) for corner in corners), "mV"],
        ["Difference of the two phases, worst", *(difference(corner) for corner in corners), "mV"],
        ["Sigma of the mean of the two phases", *(half_sum(corner) for corner in corners), "mV"],
    ]
    title = (f"Raw offset of the preamplifier in each chopper state, input-referred, from the "
             f"model bench, {SLICER} ({blocks.run})")
    return banner(["model_blocks"]) + list_table(title, ["Parameter", *corners, "Unit"], rows)


# -----------------------------------------------------------------------------
# StrongARM alone and the ranges
# -----------------------------------------------------------------------------

def strongarm_table(strongarm):
    offsets = by_corner(strongarm, "latch_offset_mv")
    corners = list(offsets)
    rows = [
        ["Samples", *(str(len(offsets[corner])) for corner in corners), ""],
        ["Offset, mean", *(fixed(float(np.mean(offsets[corner])), 2) for corner in corners), "mV"],
        ["Offset, sigma", *(fixed(sigma(offsets[corner]), 2) for corner in corners), "mV"],
        ["Offset, least", *(fixed(min(offsets[corner]), 2) for corner in corners), "mV"],
        ["Offset, greatest", *(fixed(max(offsets[corner]), 2) for corner in corners), "mV"],
    ]
    title = f"Offset of the StrongARM at its input, {STRONGARM_NETLIST} ({strongarm.run})"
    return banner(["strongarm"]) + list_table(title, ["Parameter", *corners, "Unit"], rows)


def corner_label(row):
    """Run setting of a ranges row, with any setting of the point beyond supply and temperature."""
    extras = []
    for item in row["point"].split()[1:]:
        key, _, value = item.partition("=")
        if key == "vcm":
            extras.append(f"input common mode {value} V")
        elif key not in ("temp", "vdd"):
            extras.append(item)
    if row["set"] == "crossings":
        extras.append("crossing")
    return ", ".join([row["setting"], *extras])


def ranges_tables(corners):
    order = {name: index for index, name in enumerate(SETS)}
    rows = sorted(corners.rows, key=lambda row: (order.get(row["set"], len(SETS)), row["_line"]))

    def cell(row, key, digits):
        return "" if row[key] == "" else fixed(corners.number(row, key), digits)

    first = [[corner_label(row),
              cell(row, "preamp.gain", 2), cell(row, "preamp.out_cm_v", 3),
              cell(row, "preamp.ron_chop_kohm", 2), cell(row, "preamp.ron_track_kohm", 2),
              cell(row, "preamp.settled_fraction", 3), cell(row, "preamp.vds_tail_margin_v", 3)]
             for row in rows]
    second = [[corner_label(row),
               cell(row, "noise.input_uv", 1), cell(row, "phasegen.chop_gap_ns", 2),
               cell(row, "phasegen.track_to_chop_ns", 2), cell(row, "phasegen.share_to_strobe_ns", 2),
               cell(row, "latch_memory.shift_mv", 3), cell(row, "decode.errors", 0)]
              for row in rows]
    title = (f"Preamplifier and switches over the ranges and at the crossings, extracted "
             f"slicer with its phase generator held ({corners.run})")
    text = banner(["corners"]) + list_table(
        title, ["Corner", "Gain", "Output CM (V)", "Chopper (kOhm)",
                "Track switch (kOhm)", "Settled", "Tail margin (V)"], first)
    title = (f"Noise, phases, latch memory and decode over the ranges and at the crossings "
             f"({corners.run}). Noise is a .noise estimate of the extracted slicer, the phase "
             f"gaps come from the extracted slicer with its drawn phase generator, latch "
             f"memory from the {STRONGARM_NETLIST}, and decode from the whole slicer "
             f"({SLICER})")
    text += "\n" + list_table(
        title, ["Corner", "Noise (uV rms)", "Chopper gap (ns)", "Track to chop (ns)",
                "Share to strobe (ns)", "Latch memory (mV at the latch)", "Decode errors"], second)
    return text


# -----------------------------------------------------------------------------
# Test-mode run
# -----------------------------------------------------------------------------

def testmode_steps(testmode):
    runs = {(row["corner"], row["sample"]) for row in testmode.rows}
    if len(runs) != 1:
        raise DatasheetError(f"{testmode.path}: {len(runs)} runs, the plot takes one")
    steps = {}
    for row in sorted(testmode.rows, key=lambda row: (row["phase"], int(row["step"]))):
        decision = row["dec"]
        if decision not in ("0", "1"):
            raise DatasheetError(f"{testmode.path}, line {row['_line']}: dec {decision!r} is not 0 or 1")
        steps.setdefault(row["phase"], []).append((testmode.number(row, "input_mv"), int(decision)))
    for state, label in STATES:
        if state not in steps:
            raise DatasheetError(f"{testmode.path}: no bisection in {label}")
    thresholds = {}
    for state, label in STATES:
        try:
            thresholds[state] = bisection_threshold(steps[state], rising=True)
        except MeasureError as error:
            raise DatasheetError(f"{testmode.path}: {label}: {error}") from None
    return runs.pop(), steps, thresholds


def testmode_table(testmode):
    (corner, sample), steps, thresholds = testmode_steps(testmode)
    rows = [[label, str(len(steps[state])), f"{thresholds[state].value:.4f}",
             f"{thresholds[state].resolution:.4f}"] for state, label in STATES]
    offsets = phase_offsets(thresholds["0"].value, thresholds["1"].value)
    rows += [
        ["Residual, mean of PHASE 0 and PHASE 1", "", f"{offsets.residual:.4f}", ""],
        ["Raw offset of PHASE 0, half the difference", "", f"{offsets.raw:.4f}", ""],
        ["Readout against the chopped threshold", "",
         f"{offsets.residual - thresholds['chop'].value:.4f}", ""],
    ]
    title = f"Thresholds of one test-mode run at {corner}, sample {sample}, {SLICER} ({testmode.run})"
    text = banner(["testmode"]) + list_table(
        title, ["Bisection", "Steps", "Threshold (mV)", "Resolution (mV)"], rows)
    text += "\n" + figure("testmode_steps.png",
                          f"Input of each bisection step of the same run, filled where DEC "
                          f"was 1 and open where it was 0 ({testmode.run}).")
    return text


def plot_testmode(testmode, png):
    (corner, sample), steps, thresholds = testmode_steps(testmode)
    plt = pyplot()
    canvas, axis = plt.subplots(figsize=PLOT_SIZE)
    colours = {"0": "#4472c4", "1": "#c55a11", "chop": "#548235"}
    for state, label in STATES:
        numbers = np.arange(1, len(steps[state]) + 1)
        levels = [level for level, _ in steps[state]]
        colour = colours[state]
        axis.plot(numbers, levels, color=colour, linewidth=1, label=label)
        for number, (level, decision) in zip(numbers, steps[state]):
            axis.plot(number, level, "o", color=colour, markersize=6,
                      markerfacecolor=colour if decision else "white")
        axis.axhline(thresholds[state].value, color=colour, linestyle="--", linewidth=0.8)
    axis.set_xlabel("Bisection step", fontsize=9)
    axis.set_ylabel("Input INP - INN (mV)", fontsize=9)
    axis.set_title(f"Test mode at {corner}, sample {sample}", fontsize=9)
    axis.tick_params(labelsize=8)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(canvas, png)


# -----------------------------------------------------------------------------
# Real-number model
# -----------------------------------------------------------------------------

# column, label, unit, digits of the mean and of the sigma
BLOCK_ROWS = (
    ("gain_phase0",      "Preamplifier gain, PHASE 0",                   "V/V", 2, 3),
    ("gain_phase1",      "Preamplifier gain, PHASE 1",                   "V/V", 2, 3),
    ("offset_phase0_mv", "Raw offset, PHASE 0, input-referred",          "mV",  3, 3),
    ("offset_phase1_mv", "Raw offset, PHASE 1, input-referred",          "mV",  3, 3),
    ("tau_ns",           "Output time constant with a pair on it",       "ns",  2, 3),
    ("share_a",          "Weight of C_A in the shared charge",           "",    4, 4),
    ("latch_offset_mv",  "StrongARM threshold at the shared plates",     "mV",  2, 2),
    ("delay_ns",         "Falling clock edge to DEC",                    "ns",  3, 3),
)

# Both bisections of the model bench end in a bracket this wide (0.05 mV),
# so an offset error is a whole number of brackets.
BISECTION_BRACKET_MV = 2 * WINDOW_MV / 2 ** BISECTION_STEPS

# the model bench prints each residual to 0.1 uV
PRINTED_ERROR_MV = 2e-4

# limits of the residual histograms, the chopped bisection window
HISTOGRAM_MV = WINDOW_MV


def model_text(blocks, signoff):
    columns = {name: block_values(blocks, name) for name in (*BLOCK_PARAMETERS, *BLOCK_RESIDUALS)}
    samples = columns["gain_phase0"]
    corners = list(samples)
    for name, values in columns.items():
        for corner in corners:
            if values[corner].keys() != samples[corner].keys():
                raise DatasheetError(f"{blocks.path}: {name} lacks samples at {corner}")

    # offset error against the two residuals
    errors = columns["offset_error_mv"]
    transistor, model = columns["residual_transistor_mv"], columns["residual_model_mv"]
    for corner in corners:
        for sample, error in errors[corner].items():
            difference = abs(model[corner][sample] - transistor[corner][sample])
            if abs(error - difference) > PRINTED_ERROR_MV:
                raise DatasheetError(f"{blocks.path}: {corner} sample {sample} has an offset error "
                                     f"of {error:g} mV, its residuals differ by {difference:g} mV")

    def values(name, corner):
        return list(columns[name][corner].values())

    # block parameters
    header = ["Parameter"]
    for corner in corners:
        header += [f"{corner} mean", f"{corner} sigma"]
    rows = [["Samples", *[cell for corner in corners for cell in (str(len(samples[corner])), "")], ""]]
    for name, label, unit, mean_digits, sigma_digits in BLOCK_ROWS:
        cells = []
        for corner in corners:
            numbers = values(name, corner)
            cells += [fixed(float(np.mean(numbers)), mean_digits), fixed(sigma(numbers), sigma_digits)]
        rows.append([label, *cells, unit])
    title = f"Block parameters of the model from the model bench, {SLICER} ({blocks.run})"
    text = banner(["model_blocks", "signoff"]) + list_table(title, [*header, "Unit"], rows)

    # agreement on the residual
    def worst_error(corner):
        sample, worst = worst_case(columns["offset_error_mv"][corner], "larger")
        return f"{worst:.3f} (sample {sample})"

    def shared(corner):
        numbers = values("offset_error_mv", corner)
        return count_of(sum(error < BISECTION_BRACKET_MV / 2 for error in numbers), len(numbers))

    def statistic(name, function, digits):
        return [fixed(function(values(name, corner)), digits) for corner in corners]

    rows = [
        ["Samples", *(str(len(samples[corner])) for corner in corners), ""],
        ["Offset error, worst", *(worst_error(corner) for corner in corners), "mV"],
        ["Samples with both thresholds in one bracket", *(shared(corner) for corner in corners), ""],
        ["Residual offset of the transistors, mean",
         *statistic("residual_transistor_mv", lambda numbers: float(np.mean(numbers)), 3), "mV"],
        ["Residual offset of the transistors, sigma",
         *statistic("residual_transistor_mv", sigma, 3), "mV"],
        ["Residual offset of the model, mean",
         *statistic("residual_model_mv", lambda numbers: float(np.mean(numbers)), 3), "mV"],
        ["Residual offset of the model, sigma", *statistic("residual_model_mv", sigma, 3), "mV"],
    ]
    title = (f"Residual offset by chopped bisection, transistors ({SLICER}) against the "
             f"model on their block parameters ({blocks.run})")
    text += "\n" + list_table(title, ["Parameter", *corners, "Unit"], rows)
    return text + "\n" + model_row_text(signoff)


def model_row_text(signoff):
    groups = signoff_groups(signoff)
    group = groups.get(("dowchop", "model"))
    if not group:
        return (f"The sign-off run ({signoff.run}) has no row ``model``, so the CI figure of "
                f"the model is not recorded yet.\n")
    if group[0]["status"] == "pending":
        return (f"The CI figure of the row ``model`` is not recorded yet. The sign-off run "
                f"({signoff.run}) holds the row as pending, because {group[0]['note']}.\n")

    # the locked row runs at tt; the project's own row model_corners at the others
    entries_by_row = [("model", group)]
    if ("dowchop", "model_corners") in groups:
        entries_by_row.append(("model_corners", groups[("dowchop", "model_corners")]))
    rows = []
    for name, entries_of_row in entries_by_row:
        corners = {}
        for row in entries_of_row:
            corners.setdefault(row["corner"], []).append(row)
        for corner, entries in corners.items():
            values = {index: signoff.number(row, "value") for index, row in enumerate(entries)}
            index, worst = worst_case(values, "larger")
            status = {"pass": "met", "fail": "missed"}.get(entries[index]["status"],
                                                          entries[index]["status"])
            rows.append([f"``{name}``", corner, str(len(entries)), f"{worst:.3f}",
                         place(entries[index]), status])
    title = (f"Rows ``model`` and ``model_corners`` of the sign-off run, "
             f"{group[0]['limit']} {group[0]['unit']}, {NETLISTS[('dowchop', 'model')]} "
             f"({signoff.run})")
    return list_table(title, ["Row", "Corner", "Samples", "Worst offset error (mV)", "Where",
                              "Status"], rows)


def model_table(model, blocks, mc):
    if (model.commit, model.source) != (blocks.commit, blocks.source):
        raise DatasheetError(f"{model.path} and {blocks.path} come from different runs")
    model_values, transistor = residual_histograms(model, mc)
    measured = block_values(blocks, "gain_phase0")
    rows = []
    for corner, values in model_values.items():
        if corner not in measured:
            raise DatasheetError(f"{model.path}: {corner} has no block parameters in {blocks.path}")
        sources = [(f"model, drawn from {len(measured[corner])} samples", values)]
        if corner in transistor:
            sources.append(("extracted slicer", transistor[corner]))
        for source, numbers in sources:
            figures = residual_statistics(numbers)
            rows.append([corner, source, str(figures["samples"]), fixed(figures["mean"], 3),
                         fixed(figures["sigma"], 3), fixed(figures["worst"], 3),
                         count_of(figures["within_1mv"], figures["samples"]),
                         count_of(figures["within_0p3mv"], figures["samples"])])
    title = (f"Residual offset of the real-number model ({model.run}) and of the extracted "
             f"slicer by the test-mode bench ({mc.run})")
    text = banner(["model_distribution", "model_blocks", "mc"]) + list_table(
        title, ["Corner", "Netlist", "Samples", "Mean (mV)", "Sigma (mV)", "Worst (mV)",
                "Within 1 mV", "Within 0.3 mV"], rows)
    text += "\n" + figure("model_offset.png",
                          f"Residual offset of the model and of the extracted slicer, each "
                          f"as a share of its samples ({model.run}; {mc.run}).")
    return text


def residual_histograms(model, mc):
    """Residuals of the model and of the extracted slicer by corner, all inside the plot."""
    model_values = by_corner(model, "residual_mv")
    transistor = by_corner(mc, "threshold_chopped_mv")
    for record, values in ((model, model_values), (mc, transistor)):
        for corner, numbers in values.items():
            if max(map(abs, numbers)) >= HISTOGRAM_MV:
                raise DatasheetError(f"{record.path}: a residual at {corner} lies outside "
                                     f"+/-{HISTOGRAM_MV} mV, the chopped bisection window")
    return model_values, transistor


def plot_model(model, mc, png):
    model_values, transistor = residual_histograms(model, mc)
    plt = pyplot()
    canvas, axes = plt.subplots(1, len(model_values), figsize=PLOT_SIZE, sharey=True, squeeze=False)
    bins = np.linspace(-HISTOGRAM_MV, HISTOGRAM_MV, round(2 * HISTOGRAM_MV / BISECTION_BRACKET_MV) + 1)
    for axis, (corner, values) in zip(axes[0], model_values.items()):
        axis.hist(values, bins=bins, weights=np.full(len(values), 1 / len(values)),
                  color="#a5a5a5", label=f"model, {len(values)}")
        if corner in transistor:
            samples = transistor[corner]
            axis.hist(samples, bins=bins, weights=np.full(len(samples), 1 / len(samples)),
                      histtype="step", color="#4472c4", linewidth=1.5,
                      label=f"extracted, {len(samples)}")
        for edge in (-1.0, 1.0):
            axis.axvline(edge, color="#c00000", linestyle="--", linewidth=1)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("Residual offset (mV)", fontsize=9)
        axis.tick_params(labelsize=8)
        axis.legend(fontsize=7)
    axes[0][0].set_ylabel("Share of samples", fontsize=9)
    save(canvas, png)


# -----------------------------------------------------------------------------
# Symbol error rate
# -----------------------------------------------------------------------------

def ser_series(ser):
    """{(corner, offset): [(amplitude, symbols, errors, rate)]}, median before worst."""
    series = {}
    for row in ser.rows:
        symbols = ser.number(row, "symbols")
        errors = ser.number(row, "errors")
        rate = ser.number(row, "ser")
        if symbols <= 0 or not 0 <= errors <= symbols or symbols != int(symbols) or errors != int(errors):
            raise DatasheetError(f"{ser.path}, line {row['_line']}: {errors:g} errors in "
                                 f"{symbols:g} symbols")
        if not math.isclose(rate, errors / symbols, rel_tol=1e-5, abs_tol=1e-12):
            raise DatasheetError(f"{ser.path}, line {row['_line']}: ser {rate:g} is not "
                                 f"errors / symbols ({errors / symbols:g})")
        amplitude = ser.number(row, "amplitude_mv")
        points = series.setdefault((row["corner"], ser.number(row, "offset_mv")), [])
        if any(point[0] == amplitude for point in points):
            raise DatasheetError(f"{ser.path}, line {row['_line']}: {row['corner']} at "
                                 f"{amplitude:g} mV is recorded twice")
        points.append((amplitude, int(symbols), int(errors), rate))

    corners = {}
    for corner, offset in series:
        corners.setdefault(corner, []).append(offset)
    ordered = {}
    for corner, offsets in corners.items():
        if len(offsets) != 2 or abs(offsets[0]) == abs(offsets[1]):
            raise DatasheetError(f"{ser.path}: {corner} holds samples at "
                                 f"{', '.join(f'{offset:g}' for offset in offsets)} mV, "
                                 "not a median and a worst one")
        for label, offset in zip(("median", "worst"), sorted(offsets, key=abs)):
            ordered[(corner, offset)] = (label, sorted(series[(corner, offset)]))
    return ordered


# amplitude of the specified input
SPECIFIED_MV = 2.0

# horizontal spacing of the error-free points of the samples in the plot
ZERO_SHIFT_MV = 0.015


def rate_cell(symbols, errors, rate):
    return f"{rate:.1e}" if errors else f"< {1 / symbols:.1e}"


def ser_text(ser):
    rows = []
    for (corner, offset), (label, points) in ser_series(ser).items():
        failing = [point for point in points if point[2]]
        last = failing[-1] if failing else None
        free = [point[0] for point in points if not point[2] and (last is None or point[0] > last[0])]
        specified = [point for point in points if point[0] == SPECIFIED_MV]
        rows.append([
            corner, label, f"{offset:+.3f}",
            f"{last[0]:.2f} ({rate_cell(*last[1:])})" if last else "none",
            f"{free[0]:.2f}" if free else "not reached",
            rate_cell(*specified[0][1:]) if specified else "",
        ])
    title = f"Symbol error rate of the real-number model with decision noise ({ser.run})"
    header = ["Corner", "Sample", "Residual offset (mV)", "Last error at (mV)",
              "No error at or above (mV)", f"Rate at {SPECIFIED_MV:g} mV"]
    text = banner(["ser"]) + list_table(title, header, rows)
    text += "\n" + figure("ser.png",
                          f"Symbol error rate of the real-number model against the input amplitude. "
                          f"An open triangle marks a point with no error, drawn at one error in its "
                          f"symbols and set a little apart from the other samples ({ser.run}).")
    return text


def plot_ser(ser, png):
    series = ser_series(ser)
    plt = pyplot()
    canvas, axis = plt.subplots(figsize=PLOT_SIZE)
    least = min(1 / point[1] for _, points in series.values() for point in points)
    for index, ((corner, offset), (label, points)) in enumerate(series.items()):
        colour = f"C{index % 10}"
        counted = [(point[0], point[3]) for point in points if point[2]]
        axis.plot([point[0] for point in counted], [point[1] for point in counted], color=colour,
                  linewidth=1, marker="o", markersize=4,
                  label=f"{corner}, {label} sample, {offset:+.3f} mV")

        # Points without error share one level, so each sample's are set apart a little.
        shift = (index - (len(series) - 1) / 2) * ZERO_SHIFT_MV
        for amplitude, symbols, errors, _ in points:
            if not errors:
                axis.plot(amplitude + shift, 1 / symbols, "v", color=colour, markersize=5,
                          markerfacecolor="white")
    axis.plot([], [], "v", color="#404040", markerfacecolor="white", label="no error, at 1 / symbols")
    axis.axvline(SPECIFIED_MV, color="#7f7f7f", linestyle=":", linewidth=1,
                 label=f"specified input, {SPECIFIED_MV:g} mV")
    axis.set_yscale("log")
    axis.set_ylim(0.3 * least, 1.5)
    axis.set_xlabel("Input amplitude (mV)", fontsize=9)
    axis.set_ylabel("Symbol error rate", fontsize=9)
    axis.tick_params(labelsize=8)
    axis.legend(fontsize=7, loc="upper right")
    axis.grid(alpha=0.3, which="both")
    save(canvas, png)


# -----------------------------------------------------------------------------
# Sequencer flow
# -----------------------------------------------------------------------------

# figure, label, unit, digits, row
FLOW_FIGURES = (
    ("cells",               "Logic cells, fill, decap and tap cells excluded", "",     0, None),
    ("area_um2",            "Area of the logic cells",                         "um^2", 1, None),
    ("route_violations",    "Detailed-route violations",                       "",     0, "flow_route"),
    ("derate_pct",          "Delay derate, early and late",                    "%",    1, "flow_derate"),
    ("setup_slack_slow_ns", "Setup slack, slow corner",                        "ns",   3, "flow_setup_slow"),
    ("hold_slack_slow_ns",  "Hold slack, slow corner",                         "ns",   3, "flow_hold_slow"),
    ("setup_slack_fast_ns", "Setup slack, fast corner",                        "ns",   3, "flow_setup_fast"),
    ("hold_slack_fast_ns",  "Hold slack, fast corner",                         "ns",   3, "flow_hold_fast"),
)
FLOW_ROWS = tuple(row for *_, row in FLOW_FIGURES if row)
DIE_FIGURES = ("die_width_um", "die_height_um")


def sequencer_text(signoff, runs):
    same_run(signoff, runs)
    groups = signoff_groups(signoff)
    judged = {name: groups[("dowchop", name)] for name in FLOW_ROWS if ("dowchop", name) in groups}
    text = banner(["signoff", "signoff_runs"])
    if not judged:
        return text + (f"The sign-off run ({signoff.run}) has no flow rows, so the figures of "
                       f"the sequencer's flow are not recorded yet.\n")
    missing = [name for name in FLOW_ROWS if name not in judged]
    if missing:
        raise DatasheetError(f"{signoff.path}: no row {', '.join(missing)}")

    flow = [row for row in runs.rows if row["configuration"] == "dowchop" and row["bench"] == "flow"]
    pending = [group[0] for group in judged.values() if group[0]["status"] == "pending"]
    if pending:
        if len(pending) != len(judged) or flow:
            raise DatasheetError(f"{signoff.path} holds some flow rows as pending, and "
                                 f"{runs.path} does not agree")
        reasons = " and ".join(dict.fromkeys(row["note"] for row in pending))
        return text + (f"The figures of the sequencer's flow are not recorded yet. The sign-off "
                       f"run ({signoff.run}) holds the flow rows as pending, because {reasons}.\n")

    if len({(row["corner"], row["sample"]) for row in flow}) != 1:
        raise DatasheetError(f"{runs.path}: expected one run of the flow bench")
    printed = {row["figure"]: runs.number(row, "value") for row in flow}
    lacking = [name for name, *_ in FLOW_FIGURES if name not in printed]
    lacking += [name for name in DIE_FIGURES if name not in printed]
    if lacking:
        raise DatasheetError(f"{runs.path}: the flow run lacks {', '.join(lacking)}")

    rows = []
    for name, label, unit, digits, row_name in FLOW_FIGURES:
        value = printed[name]
        limit = status = ""
        if row_name:
            group = judged[row_name]
            if len(group) != 1:
                raise DatasheetError(f"{signoff.path}: row {row_name} has {len(group)} figures")
            recorded = signoff.number(group[0], "value")
            if not math.isclose(recorded, value, rel_tol=1e-4, abs_tol=1e-4):
                raise DatasheetError(f"{signoff.path}: row {row_name} is {recorded:g}, the flow "
                                     f"run printed {name} = {value:g}")
            limit = f"{group[0]['limit']} {group[0]['unit']}"
            status = {"pass": "met", "fail": "missed"}.get(group[0]["status"], group[0]["status"])
        rows.append([label, fixed(value, digits), unit, f"``{row_name}``" if row_name else "",
                     limit, status])
        if name == "area_um2":
            width, height = (printed[figure_name] for figure_name in DIE_FIGURES)
            rows.append(["Die", f"{width:.2f} x {height:.2f}", "um", "", "", ""])
    title = f"Sequencer after the stock OpenROAD flow on sky130hd, {FLOW_NETLIST} ({signoff.run})"
    return text + list_table(title, ["Parameter", "Value", "Unit", "Row", "Limit", "Status"], rows)


# -----------------------------------------------------------------------------
# Area and recorded runs
# -----------------------------------------------------------------------------

def area_table(signoff):
    rows = []
    for row in signoff.rows:
        if not row["note"].endswith(" check"):
            continue
        name = row["row"].rpartition(".")[2]
        cell = row["row"].rpartition(".")[0]
        labels = {"area_um2": (f"Area of {cell}", 0, "um^2"),
                  "wiring_fF": (f"Wiring capacitance of {cell}", 1, "fF")}
        if name in labels:
            label, digits, unit = labels[name]
            rows.append([label, fixed(signoff.number(row, "value"), digits), unit,
                         f"extracted layout, {row['note']} of {row['configuration']}"])
    if not any(row[0].startswith("Area") for row in rows):
        raise DatasheetError(f"{signoff.path}: no area figure of a drawn cell")
    title = f"Area of the drawn cells from their extraction ({signoff.run})"
    return banner(["signoff"]) + list_table(title, ["Parameter", "Value", "Unit", "Netlist"], rows)


def runs_table(records):
    rows = [[f"``{record.name}``", f"``{record.command}``", record.commit, f"``{record.source}``"]
            for record in records.values()]
    names = list(records)
    return banner(names) + list_table("Recorded runs", ["Record", "Command", "Commit", "Source"], rows)


# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def save(canvas, png):
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    canvas.tight_layout()
    canvas.savefig(png, dpi=PLOT_DPI, metadata={"Software": None})
    pyplot().close(canvas)


# output, records it needs, text maker, plot makers, sentence written while a record is missing
OUTPUTS = (
    ("runs.rst", (), None, (), None),
    ("signoff.rst", ("signoff",), signoff_table, (), None),
    ("characteristics.rst", ("signoff", "signoff_runs"), characteristics_table, (), None),
    ("offset.rst", ("mc", "signoff_runs"), offset_tables,
     (("residual_offset.png", plot_residual, ("mc",)),), None),
    ("offset_phases.rst", ("model_blocks",), phase_offset_table, (),
     "The raw offset of each chopper state is not recorded yet, so its table is not given."),
    ("strongarm.rst", ("strongarm",), strongarm_table, (), None),
    ("ranges.rst", ("corners",), ranges_tables, (), None),
    ("testmode.rst", ("testmode",), testmode_table,
     (("testmode_steps.png", plot_testmode, ("testmode",)),), None),
    ("model.rst", ("model_blocks", "signoff"), model_text, (),
     "The block parameters of the real-number model and its agreement with the transistors "
     "are not recorded yet, so their tables are not given."),
    ("model_distribution.rst", ("model_distribution", "model_blocks", "mc"), model_table,
     (("model_offset.png", plot_model, ("model_distribution", "mc")),),
     "The residual offset distribution of the real-number model is not recorded yet, "
     "so its table and plot are not given."),
    ("ser.rst", ("ser",), ser_text, (("ser.png", plot_ser, ("ser",)),),
     "The symbol error rate of the real-number model is not recorded yet, so its table "
     "and plot are not given."),
    ("area.rst", ("signoff",), area_table, (), None),
    ("sequencer.rst", ("signoff", "signoff_runs"), sequencer_text, (), None),
)


def generate(records_folder, tables_folder, plots_folder):
    """Write every table and plot that the records allow; return the missing records.

    Every text is made before anything is written, so a record that does
    not parse leaves the earlier tables and plots as they were.
    """
    records, missing = {}, []
    for name, columns in COLUMNS.items():
        try:
            records[name] = read_record(Path(records_folder) / f"{name}.csv", columns)
        except MissingRecord as error:
            missing.append(str(error))

    texts, plots_to_make, plots_to_drop = {}, [], []
    for output, needs, make_text, plots, absent in OUTPUTS:
        if make_text is None:
            texts[output] = runs_table(records)
        elif all(name in records for name in needs):
            texts[output] = make_text(*(records[name] for name in needs))
            plots_to_make += [(png, make_plot, plot_needs) for png, make_plot, plot_needs in plots]
        else:
            lacking = [f"doc/records/{name}.csv" for name in needs if name not in records]
            verb = "was" if len(lacking) == 1 else "were"
            texts[output] = (f".. Generated by dowchop.datasheet while {' and '.join(lacking)} "
                             f"{verb} missing.\n\n" + (absent or "This table is not made, because "
                             "its record is missing.") + "\n")
            plots_to_drop += [png for png, _, _ in plots]

    tables_folder, plots_folder = Path(tables_folder), Path(plots_folder)
    tables_folder.mkdir(parents=True, exist_ok=True)
    for png, make_plot, plot_needs in plots_to_make:
        make_plot(*(records[name] for name in plot_needs), plots_folder / png)
    for png in plots_to_drop:
        (plots_folder / png).unlink(missing_ok=True)
    for output, text in texts.items():
        (tables_folder / output).write_text(text)
    return missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dowchop.datasheet")
    parser.add_argument("--records", default="doc/records")
    parser.add_argument("--tables", default="doc/datasheet")
    parser.add_argument("--plots", default="doc/plots")
    arguments = parser.parse_args(argv)
    try:
        missing = generate(arguments.records, arguments.tables, arguments.plots)
    except DatasheetError as error:
        print(f"dowchop.datasheet: {error}", file=sys.stderr)
        return 1
    for message in missing:
        print(f"dowchop.datasheet: {message}, so its part of the datasheet is not made",
              file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
