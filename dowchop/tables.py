# =============================================================================
# dowchop/tables.py
# Kit device tables from ngspice sweeps at locked corners
# =============================================================================

from __future__ import annotations

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import MeasureError, edge_delay
from .rawfile import RawFileError, read_raw


class TablesError(RuntimeError):
    """A sweep that could not be set up, run or read."""


# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

LIMITS_FILE = Path("signoff/dowchop.limits.toml")
LIBRARY = Path("sky130A/libs.tech/combined/sky130.lib.spice")
TEMPLATES = Path(__file__).resolve().parent
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
WORKERS = 2

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# pfet_01v8_lvt starts at 0.35 um, the kit minimum for that device
DEVICES = {
    "nfet_01v8":     ("n", (0.15, 0.35, 0.5, 1.0, 2.0)),
    "nfet_01v8_lvt": ("n", (0.15, 0.35, 0.5, 1.0, 2.0)),
    "pfet_01v8":     ("p", (0.15, 0.35, 0.5, 1.0, 2.0)),
    "pfet_01v8_lvt": ("p", (0.35, 0.5, 1.0, 2.0)),
}
SWEEP_WIDTH = 5.0
GATE_START = -0.4
GATE_STEP = 0.005

PAIR_DEVICE = "nfet_01v8_lvt"
PAIR_FINGER_WIDTH = 66.0
PAIR_FINGERS = 6
PAIR_INSTANCES = 2
PAIR_LENGTH = 0.5
PAIR_CURRENT = 20e-6
PAIR_GATE = 1.1
PAIR_LOAD_DROP = 0.6
PAIR_JUNCTIONS = "ad=10.56 as=10.56 pd=36 ps=36"

TG_SIZES = {
    "wide":   (2.0, 4.0),
    "narrow": (1.0, 2.0),
}
TG_NMOS_LENGTH = 0.15
TG_PMOS_LENGTH = 0.35
TG_START = 0.9
TG_STOP = 1.5
TG_STEP = 0.01
TG_DROP = 1e-3
TG_SUMMARY_LEVELS = (1.1, 1.2)

GATES = {
    "inverter": (0.42, 0.84),
    "driver":   (1.26, 2.52),
}
GATE_LENGTH = 0.15
LOAD_CAPACITANCE = 40e-15
DELAY_LOADS = ("fo4", "40f")

RESISTOR_WIDTH = 0.69
RESISTOR_LONG = 62.0
RESISTOR_SHORT = 31.0
RESISTOR_DROP = 0.6
CAPACITOR_SIDES = (7.0, 14.0)
CAPACITOR_FREQUENCY = 1e6

KINDS = ("mos", "tg", "fo4", "passive")


# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


# The locked corners say typ for the kit's nominal passive files
_PASSIVE_CORNERS = {"nom": "nom", "typ": "nom", "high": "high", "low": "low"}


def load_corners(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise TablesError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise TablesError(f"{path}: does not parse ({error})") from None

    corners = []
    for entry in data.get("corner", []):
        try:
            res = str(entry.get("res", "nom")).lower()
            cap = str(entry.get("cap", "nom")).lower()
            corner = Corner(
                name=str(entry["name"]),
                process=str(entry["process"]).lower(),
                vdd=float(entry["vdd"]),
                temp=float(entry["temp"]),
                res=_PASSIVE_CORNERS.get(res, res),
                cap=_PASSIVE_CORNERS.get(cap, cap),
            )
        except (AttributeError, KeyError, TypeError, ValueError) as error:
            raise TablesError(f"{path}: corner {entry} is incomplete ({error})") from None
        for passive in (corner.res, corner.cap):
            if passive not in ("nom", "high", "low"):
                raise TablesError(f"{path}: corner {corner.name} has passive corner '{passive}'")
        if (corner.res == "nom") != (corner.cap == "nom"):
            raise TablesError(
                f"{path}: corner {corner.name} moves res or cap alone, the kit moves them together"
            )
        corners.append(corner)
    if not corners:
        raise TablesError(f"{path}: no [[corner]] entries")
    return corners


def corner_header(library, corner):
    """Model section of one corner, with the passive corner swapped in.

    The combined library pairs high and low passives with typical devices
    only, so the section of the process is copied with absolute include
    paths and its nominal res and cap files are replaced by those of the
    corner. Signoff builds its headers the same way.
    """
    library = Path(library)
    try:
        lines = library.read_text().splitlines()
    except OSError as error:
        raise TablesError(f"{library}: cannot be read ({error.strerror})") from None

    def find(keyword):
        hits = [
            index for index, line in enumerate(lines)
            if [field.lower() for field in line.split()] == [keyword, corner.process]
        ]
        if len(hits) != 1:
            raise TablesError(
                f"{library}: {len(hits)} lines '{keyword} {corner.process}', expected one"
            )
        return hits[0]

    start, end = find(".lib"), find(".endl")
    if end <= start:
        raise TablesError(f"{library}: section {corner.process} ends before it starts")

    swaps = {
        "parameters_res_nom.spice": f"parameters_res_{corner.res}.spice",
        "parameters_cap_nom.spice": f"parameters_cap_{corner.cap}.spice",
    }
    if corner.res != "nom":
        swaps["res_typical__cap_typical.spice"] = f"res_{corner.res}__cap_{corner.cap}.spice"
        swaps["res_typical__cap_typical__lin.spice"] = f"res_{corner.res}__cap_{corner.cap}__lin.spice"
    swapped = dict.fromkeys(swaps, 0)
    body = []
    for line in lines[start + 1:end]:
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            if len(fields) != 2:
                raise TablesError(f"{library}: include does not parse: '{line}'")
            target = Path(fields[1].strip("\"'"))
            if target.name in swaps:
                swapped[target.name] += 1
                target = target.with_name(swaps[target.name])
            if not target.is_absolute():
                target = library.parent / target
            if not target.is_file():
                raise TablesError(f"{library}: included file {target} is missing")
            line = f'.include "{target}"'
        elif fields and fields[0].lower() == ".lib":
            raise TablesError(f"{library}: section {corner.process} calls another section: '{line}'")
        body.append(line)
    for name, count in swapped.items():
        if count != 1:
            raise TablesError(
                f"{library}: section {corner.process} includes {name} {count} times, expected once"
            )

    return "\n".join([
        f"* Models for corner {corner.name}",
        "* " + "=" * 77,
        f"* {corner.process} devices, res {corner.res}, cap {corner.cap}, "
        f"{corner.vdd:g} V, {corner.temp:g} C",
        "* " + "=" * 77,
        "",
        *body,
        "",
        f".temp {corner.temp:g}",
        f".param supply = {corner.vdd:g}",
        "",
    ])


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

_PLACEHOLDER = re.compile(r"@[A-Z][A-Z_]*@")


def render(template, values):
    text = (TEMPLATES / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(_PLACEHOLDER.findall(text)))
    if left:
        raise TablesError(f"{template}: placeholders left unfilled: {', '.join(left)}")
    return text


def length_tag(length):
    return f"l{length:.2f}".replace(".", "p")


def instance_tag(device, length):
    return f"{device}_{length_tag(length)}"


def model_path(instance, device):
    return f"@m.{instance}.msky130_fd_pr__{device}"


def diffusion(width):
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def mos_sweeps():
    """(tag, device, polarity, width, length) of each swept device."""
    return [
        (instance_tag(device, length), device, polarity, SWEEP_WIDTH, length)
        for device, (polarity, lengths) in DEVICES.items()
        for length in lengths
    ]


def pair_instances():
    return [f"xpair{index}" for index in range(1, PAIR_INSTANCES + 1)]


def mos_deck(corner):
    devices, saves = [], []
    for tag, device, polarity, width, length in mos_sweeps():
        geometry = f"w={width:g} l={length:g} {diffusion(width)}"
        if polarity == "n":
            pins = f"d_{tag} g 0 0"
        else:
            pins = f"d_{tag} gp vdd vdd"
        devices += [
            f"vdrain_{tag} d_{tag} 0 {{supply/2}}",
            f"x_{tag} {pins} sky130_fd_pr__{device} {geometry}",
        ]
        model = model_path(f"x_{tag}", device)
        saves.append(f".save i(vdrain_{tag}) {model}[gm] {model}[gds] {model}[cgg]")

    pair, pair_vectors = [], ["v(tail)"]
    width = PAIR_FINGER_WIDTH
    for instance in pair_instances():
        pair.append(
            f"{instance} pair_drain pair_gate tail 0 sky130_fd_pr__{PAIR_DEVICE} "
            f"w={width:g} l={PAIR_LENGTH:g} nf={PAIR_FINGERS} {PAIR_JUNCTIONS}"
        )
        model = model_path(instance, PAIR_DEVICE)
        pair_vectors += [f"{model}[gm]", f"{model}[gds]", f"{model}[id]"]
    saves.append(".save " + " ".join(pair_vectors))

    return render("tables_mos.sp", {
        "CORNER": corner.name,
        "DEVICES": "\n".join(devices),
        "PAIR": "\n".join(pair),
        "PAIR_GATE": f"{PAIR_GATE:g}",
        "PAIR_DROP": f"{PAIR_LOAD_DROP:g}",
        "PAIR_CURRENT": f"{PAIR_CURRENT:g}",
        "PAIR_VECTORS": " ".join(pair_vectors),
        "SAVES": "\n".join(saves),
        "START": f"{GATE_START:g}",
        "STOP": f"{corner.vdd:g}",
        "STEP": f"{GATE_STEP:g}",
    })


def tg_deck(corner):
    switches, saves = [], []
    for size, (nmos, pmos) in TG_SIZES.items():
        switches += [
            f"vsense_{size}_n signal near_{size}_n 0",
            f"vsense_{size}_p signal near_{size}_p 0",
            f"x_{size}_n near_{size}_n vdd far 0 sky130_fd_pr__nfet_01v8_lvt "
            f"w={nmos:g} l={TG_NMOS_LENGTH:g} {diffusion(nmos)}",
            f"x_{size}_p near_{size}_p 0 far vdd sky130_fd_pr__pfet_01v8_lvt "
            f"w={pmos:g} l={TG_PMOS_LENGTH:g} {diffusion(pmos)}",
            "",
        ]
        saves += [f"i(vsense_{size}_n)", f"i(vsense_{size}_p)"]
    return render("tables_tg.sp", {
        "CORNER": corner.name,
        "DROP": f"{TG_DROP:g}",
        "SWITCHES": "\n".join(switches).rstrip(),
        "SAVES": " ".join(saves),
        "START": f"{TG_START:g}",
        "STOP": f"{TG_STOP:g}",
        "STEP": f"{TG_STEP:g}",
    })


def delay_cases():
    return [(gate, load) for gate in GATES for load in DELAY_LOADS]


def fo4_deck(corner):
    cells = []
    for gate, (nmos, pmos) in GATES.items():
        cells += [
            f".subckt {gate} in out vdd vss",
            f"xpull_up   out in vdd vdd sky130_fd_pr__pfet_01v8 w={pmos:g} l={GATE_LENGTH:g} {diffusion(pmos)}",
            f"xpull_down out in vss vss sky130_fd_pr__nfet_01v8 w={nmos:g} l={GATE_LENGTH:g} {diffusion(nmos)}",
            ".ends",
            "",
        ]

    cases, vectors = [], []
    for gate, load in delay_cases():
        case = f"{gate}_{load}"
        cases += [
            f"* {gate} into {'four copies of itself' if load == 'fo4' else '40 fF'}",
            f"xshape_{case} stimulus in_{case} vdd 0 {gate}",
            *(f"xshape_{case}_{index} in_{case} spare_{case}_{index} vdd 0 {gate}" for index in range(1, 4)),
            f"x_{case} in_{case} out_{case} vdd 0 {gate}",
        ]
        if load == "fo4":
            for first in range(1, 5):
                cases.append(f"xload_{case}_{first} out_{case} load_{case}_{first} vdd 0 {gate}")
                cases += [
                    f"xload_{case}_{first}_{second} load_{case}_{first} end_{case}_{first}_{second} vdd 0 {gate}"
                    for second in range(1, 5)
                ]
        else:
            cases.append(f"cload_{case} out_{case} 0 {LOAD_CAPACITANCE:g}")
        cases.append("")
        vectors += [f"v(in_{case})", f"v(out_{case})"]

    return render("tables_fo4.sp", {
        "CORNER": corner.name,
        "CELLS": "\n".join(cells).rstrip(),
        "CASES": "\n".join(cases).rstrip(),
        "VECTORS": " ".join(vectors),
    })


def passive_deck(corner):
    capacitors, vectors = [], []
    for side in CAPACITOR_SIDES:
        tag = f"{side:g}".replace(".", "p")
        capacitors += [
            f"vplate_{tag} plate_{tag} 0 dc 0 ac 1",
            f"xplate_{tag} plate_{tag} 0 sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}",
        ]
        vectors.append(f"i(vplate_{tag})")
    return render("tables_passive.sp", {
        "CORNER": corner.name,
        "WIDTH": f"{RESISTOR_WIDTH:g}",
        "LONG": f"{RESISTOR_LONG:g}",
        "SHORT": f"{RESISTOR_SHORT:g}",
        "DROP": f"{RESISTOR_DROP:g}",
        "CAPACITORS": "\n".join(capacitors),
        "VECTORS": " ".join(vectors),
    })


DECKS = {"mos": mos_deck, "tg": tg_deck, "fo4": fo4_deck, "passive": passive_deck}


def deck(kind, corner):
    if kind not in DECKS:
        raise TablesError(f"no deck of kind '{kind}'")
    return DECKS[kind](corner)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

_FAILURE = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command"
    r"|undefined parameter|unable to (open|find)|could not find|cannot (open|find)",
    re.IGNORECASE,
)


def log_failures(text):
    return [line.strip() for line in text.splitlines() if _FAILURE.search(line)]


def run_ngspice(folder):
    """Run deck.sp in its own folder. Returns (folder, problem or None)."""
    folder = Path(folder)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"],
            cwd=folder, stdout=log, stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL, env=environment,
        )
    failures = log_failures((folder / "ngspice.log").read_text(errors="replace"))
    if result.returncode != 0:
        return str(folder), f"ngspice exited with {result.returncode}" + (
            f" ({failures[0]})" if failures else ""
        )
    if failures:
        return str(folder), f"ngspice reported: {failures[0]}"
    return str(folder), None


def prepare(root, kind, corner, library):
    folder = Path(root) / "runs" / f"{kind}_{corner.name}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "corner.spice").write_text(corner_header(library, corner))
    (folder / "deck.sp").write_text(deck(kind, corner))
    return folder


def run_all(folders, workers=WORKERS):
    """Run every folder, at most WORKERS ngspice processes at a time."""
    problems = []
    with ThreadPoolExecutor(max_workers=max(1, min(workers, WORKERS))) as pool:
        for folder, problem in pool.map(run_ngspice, folders):
            print(f"tables: {Path(folder).name:<20} {'ok' if problem is None else 'FAILED'}", flush=True)
            if problem:
                problems.append(f"{folder}: {problem} (see ngspice.log)")
    if problems:
        raise TablesError("runs failed:\n  " + "\n  ".join(problems))


# -----------------------------------------------------------------------------
# Inversion coefficient
# -----------------------------------------------------------------------------

def inversion_coefficient(current_per_square, gm_over_id, temperature):
    """Inversion coefficient IC = ID / (Ispec * W/L) of one gate sweep.

    n comes from the peak gm/ID. Ispec per square is fitted in moderate
    inversion (0.1 < IC < 10) to gm/ID = 2 / (n UT (1 + sqrt(1 + 4 IC))),
    so the axis follows the measured current and not the model.
    Returns (IC, n, Ispec per square). Points below the gm/ID peak must be
    removed first because leakage dominates there.
    """
    current_per_square = np.asarray(current_per_square, dtype=float)
    gm_over_id = np.asarray(gm_over_id, dtype=float)
    thermal = BOLTZMANN * (temperature + 273.15) / CHARGE
    peak = float(np.max(gm_over_id))
    if not peak > 0:
        raise TablesError("gm/ID never rises above zero")
    slope = 1.0 / (thermal * peak)

    normalised = np.clip(gm_over_id * slope * thermal, 1e-9, 1.0)
    estimate = ((2.0 / normalised - 1.0) ** 2 - 1.0) / 4.0
    moderate = (estimate > 0.1) & (estimate < 10.0)
    if np.count_nonzero(moderate) < 3:
        raise TablesError("fewer than three points in moderate inversion, cannot fit Ispec")
    specific = float(np.median(current_per_square[moderate] / estimate[moderate]))
    return current_per_square / specific, slope, specific


# -----------------------------------------------------------------------------
# Tables from raw files
# -----------------------------------------------------------------------------

def _positive(values, what, folder):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise TablesError(f"{folder}: {what} has values that are not positive and finite")
    return values


def mos_rows(folder, corner):
    plot = read_raw(Path(folder) / "mos.raw").plot()
    gate = np.asarray(plot.scale, dtype=float)
    tables = {}
    for tag, device, polarity, width, length in mos_sweeps():
        model = model_path(f"x_{tag}", device)
        current = np.abs(plot[f"i(vdrain_{tag})"])
        gm = np.abs(plot[f"{model}[gm]"])
        gds = np.abs(plot[f"{model}[gds]"])
        cgg = np.abs(plot[f"{model}[cgg]"])

        # Rows start at the gm/ID peak, below which junction leakage sets ID
        gm_over_id = gm / np.maximum(current, 1e-30)
        first = int(np.argmax(gm_over_id))
        if first == 0:
            raise TablesError(
                f"{folder}: gm/ID of {tag} peaks at the start of the sweep, "
                f"weak inversion lies below {GATE_START:g} V"
            )
        keep = slice(first, None)
        current, gm, gds, cgg = current[keep], gm[keep], gds[keep], cgg[keep]
        gm_over_id = gm_over_id[keep]
        _positive(current, f"{tag} drain current", folder)
        _positive(gds, f"{tag} gds", folder)
        _positive(cgg, f"{tag} Cgg", folder)

        level, slope, specific = inversion_coefficient(current * length / width, gm_over_id, corner.temp)

        # PMOS voltages are magnitudes (VSG and VSD)
        rows = []
        for index in range(len(current)):
            rows.append({
                "corner": corner.name,
                "device": device,
                "w_um": width,
                "l_um": length,
                "vds_v": corner.vdd / 2,
                "vgs_v": gate[first + index],
                "id_a": current[index],
                "id_per_w_a_per_um": current[index] / width,
                "gm_id_per_v": gm_over_id[index],
                "gm_gds": gm[index] / gds[index],
                "ic": level[index],
                "ft_hz": gm[index] / (2 * math.pi * cgg[index]),
                "n": slope,
                "ispec_sq_a": specific,
            })
        tables.setdefault(device, []).extend(rows)
    return tables


def pair_rows(folder, corner):
    plot = read_raw(Path(folder) / "pair.raw").plot()
    tail = float(np.real(plot["v(tail)"][0]))
    gm = gds = current = 0.0
    for instance in pair_instances():
        model = model_path(instance, PAIR_DEVICE)
        gm += float(np.abs(plot[f"{model}[gm]"][0]))
        gds += float(np.abs(plot[f"{model}[gds]"][0]))
        current += float(np.abs(plot[f"{model}[id]"][0]))
    _positive([gm, gds, current], "pair operating point", folder)
    if abs(current - PAIR_CURRENT) > 0.01 * PAIR_CURRENT:
        raise TablesError(
            f"{folder}: the pair carries {current * 1e6:.3f} uA, not {PAIR_CURRENT * 1e6:g} uA"
        )
    return [{
        "corner": corner.name,
        "device": PAIR_DEVICE,
        "w_um": PAIR_FINGER_WIDTH * PAIR_INSTANCES,
        "l_um": PAIR_LENGTH,
        "id_a": current,
        "vg_v": PAIR_GATE,
        "vd_v": corner.vdd - PAIR_LOAD_DROP,
        "vs_v": tail,
        "vgs_v": PAIR_GATE - tail,
        "gm_id_per_v": gm / current,
        "gm_gds": gm / gds,
    }]


def tg_rows(folder, corner):
    plot = read_raw(Path(folder) / "tg.raw").plot()
    signal = np.asarray(plot.scale, dtype=float)
    columns = {}
    for size in TG_SIZES:
        nmos = np.abs(plot[f"i(vsense_{size}_n)"])
        pmos = np.abs(plot[f"i(vsense_{size}_p)"])
        total = _positive(nmos + pmos, f"{size} switch current", folder)
        columns[f"r_{size}_ohm"] = TG_DROP / total
        columns[f"r_{size}_nmos_ohm"] = np.divide(TG_DROP, nmos, out=np.full_like(nmos, math.inf), where=nmos > 0)
        columns[f"r_{size}_pmos_ohm"] = np.divide(TG_DROP, pmos, out=np.full_like(pmos, math.inf), where=pmos > 0)
    return [
        {"corner": corner.name, "signal_v": float(signal[index]),
         **{name: float(values[index]) for name, values in columns.items()}}
        for index in range(len(signal))
    ]


def fo4_rows(folder, corner):
    plot = read_raw(Path(folder) / "fo4.raw").plot()
    time = plot.scale
    half = corner.vdd / 2
    rows = []
    for gate, load in delay_cases():
        case = f"{gate}_{load}"
        gate_in, gate_out = plot[f"v(in_{case})"], plot[f"v(out_{case})"]
        try:
            rise = edge_delay(time, gate_in, gate_out, half, half, "falling", "rising", after=0.5e-9)
            fall = edge_delay(time, gate_in, gate_out, half, half, "rising", "falling", after=2.5e-9)
        except MeasureError as error:
            raise TablesError(f"{folder}: {case}: {error}") from None
        rows.append({
            "corner": corner.name,
            "gate": gate,
            "load": load,
            "rise_s": rise,
            "fall_s": fall,
            "worst_s": max(rise, fall),
        })
    return rows


def passive_rows(folder, corner):
    folder = Path(folder)
    resistor = read_raw(folder / "resistor.raw").plot()
    long = RESISTOR_DROP / _positive(np.abs(resistor["i(vlong)"]), "resistor current", folder)[0]
    short = RESISTOR_DROP / _positive(np.abs(resistor["i(vshort)"]), "resistor current", folder)[0]
    sheet = (long - short) * RESISTOR_WIDTH / (RESISTOR_LONG - RESISTOR_SHORT)

    capacitor = read_raw(folder / "capacitor.raw").plot()
    values = []
    for side in CAPACITOR_SIDES:
        tag = f"{side:g}".replace(".", "p")
        current = capacitor[f"i(vplate_{tag})"][0]
        values.append(_positive([abs(current.imag)], "capacitor current", folder)[0]
                      / (2 * math.pi * CAPACITOR_FREQUENCY))

    # C = area * Ca + perimeter * Cp from the two squares
    small, large = CAPACITOR_SIDES
    matrix = np.array([[small ** 2, 4 * small], [large ** 2, 4 * large]])
    per_area, per_perimeter = np.linalg.solve(matrix, np.array(values))
    return [{
        "corner": corner.name,
        "res_high_po_r_ohm": long,
        "res_high_po_sheet_ohm": sheet,
        "res_high_po_heads_ohm": long - sheet * RESISTOR_LONG / RESISTOR_WIDTH,
        "cap_mim_m3_1_c_f": values[0],
        "cap_mim_m3_1_c_per_um2_f": per_area,
        "cap_mim_m3_1_c_per_um_f": per_perimeter,
    }]


# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

def write_csv(path, rows):
    if not rows:
        raise TablesError(f"{path}: no rows to write")
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({
                key: f"{value:.6g}" if isinstance(value, float) else value
                for key, value in row.items()
            })


def plot_gmid(path, tables, corner_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(8, 6), sharex=True, sharey=True)
    for axis, device in zip(axes.flat, DEVICES):
        for length in DEVICES[device][1]:
            rows = [
                row for row in tables[device]
                if row["corner"] == corner_name and row["l_um"] == length
            ]
            density = [row["id_per_w_a_per_um"] * 1e6 for row in rows]
            axis.semilogx(density, [row["gm_id_per_v"] for row in rows], label=f"L = {length:g} um")
        axis.set_title(device, fontsize=9)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
    for axis in axes[1]:
        axis.set_xlabel("ID/W (uA/um)")
    for axis in axes[:, 0]:
        axis.set_ylabel("gm/ID (1/V)")
    figure.suptitle(f"gm/ID at {corner_name}, VDS = VDD/2", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def interpolate(x, y, at, what):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if not x.min() <= at <= x.max():
        raise TablesError(f"{what}: {at:g} lies outside the swept {x.min():g} to {x.max():g}")
    order = np.argsort(x)
    return float(np.interp(at, x[order], y[order]))


def key_figures(tables, pairs, tg, delays, passives, corner):
    """{name: value} of the figures the summary prints for one corner."""
    figures = {}
    pair = next(row for row in pairs if row["corner"] == corner.name)
    figures["pair_gm_id"] = pair["gm_id_per_v"]
    figures["pair_vgs_v"] = pair["vgs_v"]
    figures["pair_tail_v"] = pair["vs_v"]
    figures["pair_gm_gds"] = pair["gm_gds"]

    # Same current density in the W = 5 um sweep, source at ground
    density = PAIR_CURRENT / (PAIR_FINGER_WIDTH * PAIR_INSTANCES)
    sweep = [
        row for row in tables[PAIR_DEVICE]
        if row["corner"] == corner.name and row["l_um"] == PAIR_LENGTH
    ]
    figures["sweep_gm_id"] = interpolate(
        [math.log(row["id_per_w_a_per_um"]) for row in sweep],
        [row["gm_id_per_v"] for row in sweep], math.log(density), f"{PAIR_DEVICE} sweep",
    )

    gate = [row for row in tg if row["corner"] == corner.name]
    for size in TG_SIZES:
        for level in TG_SUMMARY_LEVELS:
            figures[f"r_{size}_{level:g}_ohm"] = interpolate(
                [row["signal_v"] for row in gate], [row[f"r_{size}_ohm"] for row in gate],
                level, "switch sweep",
            )

    for row in delays:
        if row["corner"] == corner.name:
            figures[f"delay_{row['gate']}_{row['load']}_s"] = row["worst_s"]

    passive = next(row for row in passives if row["corner"] == corner.name)
    figures["r_load_ohm"] = passive["res_high_po_r_ohm"]
    figures["r_sheet_ohm"] = passive["res_high_po_sheet_ohm"]
    figures["c_sample_f"] = passive["cap_mim_m3_1_c_f"]
    figures["c_per_um2_f"] = passive["cap_mim_m3_1_c_per_um2_f"]
    return figures


def _table(title, columns, rows):
    """Fixed-width text table: columns are (heading, unit, width, format)."""
    lines = [title, ""]
    lines.append(" ".join(f"{heading:>{width}}" for heading, _, width, _ in columns))
    lines.append(" ".join(f"{unit:>{width}}" for _, unit, width, _ in columns))
    for row in rows:
        lines.append(" ".join(
            f"{value:>{width}{form}}" for value, (_, _, width, form) in zip(row, columns)
        ))
    return lines + [""]


def summary(figures, corners):
    names = [corner.name for corner in corners]
    pair_area = f"{PAIR_FINGER_WIDTH * PAIR_INSTANCES:g}/{PAIR_LENGTH:g}"
    lines = _table(
        f"Input pair, {PAIR_DEVICE} W/L = {pair_area} at {PAIR_CURRENT * 1e6:g} uA, "
        f"gate {PAIR_GATE:g} V, drain VDD - {PAIR_LOAD_DROP:g} V",
        [("corner", "", 8, ""), ("gm/ID", "1/V", 8, ".2f"), ("VGS", "V", 8, ".3f"),
         ("tail", "V", 8, ".3f"), ("gm/gds", "", 8, ".1f"), ("gm/ID", "sweep", 8, ".2f")],
        [[name, figures[name]["pair_gm_id"], figures[name]["pair_vgs_v"],
          figures[name]["pair_tail_v"], figures[name]["pair_gm_gds"],
          figures[name]["sweep_gm_id"]] for name in names],
    )

    headings, keys = [("corner", "", 8, "")], []
    for size, (nmos, pmos) in TG_SIZES.items():
        for level in TG_SUMMARY_LEVELS:
            headings.append((f"{nmos:g}+{pmos:g} um", f"{level:g} V", 11, ".2f"))
            keys.append(f"r_{size}_{level:g}_ohm")
    lines += _table(
        "Transmission gate on-resistance (kOhm), nfet_01v8_lvt L 0.15 with pfet_01v8_lvt L 0.35",
        headings,
        [[name] + [figures[name][key] / 1e3 for key in keys] for name in names],
    )

    headings, keys = [("corner", "", 8, "")], []
    for gate, (nmos, pmos) in GATES.items():
        for load in DELAY_LOADS:
            headings.append((f"{gate}", f"{load}", 10, ".1f"))
            keys.append(f"delay_{gate}_{load}_s")
    lines += _table(
        "Gate delay, worst of rise and fall (ps), inverter n 0.42/p 0.84, driver n 1.26/p 2.52",
        headings,
        [[name] + [figures[name][key] * 1e12 for key in keys] for name in names],
    )

    lines += _table(
        f"Passives, res_high_po {RESISTOR_WIDTH:g}/{RESISTOR_LONG:g} um, "
        f"cap_mim_m3_1 {CAPACITOR_SIDES[0]:g} x {CAPACITOR_SIDES[0]:g} um",
        [("corner", "", 8, ""), ("R load", "kOhm", 9, ".2f"), ("sheet", "Ohm/sq", 9, ".1f"),
         ("C", "fF", 9, ".2f"), ("C/area", "fF/um2", 9, ".3f")],
        [[name, figures[name]["r_load_ohm"] / 1e3, figures[name]["r_sheet_ohm"],
          figures[name]["c_sample_f"] * 1e15, figures[name]["c_per_um2_f"] * 1e15]
         for name in names],
    )
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def build(root, limits, corner_names=None, workers=WORKERS):
    root = Path(root)
    corners = load_corners(limits)
    if corner_names:
        unknown = set(corner_names) - {corner.name for corner in corners}
        if unknown:
            raise TablesError(f"unknown corners: {', '.join(sorted(unknown))}")
        corners = [corner for corner in corners if corner.name in corner_names]

    if shutil.which("ngspice") is None:
        raise TablesError("ngspice is not on the PATH")
    if "PDK_ROOT" not in os.environ:
        raise TablesError("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"]) / LIBRARY
    if not library.is_file():
        raise TablesError(f"kit library {library} is missing")

    root.mkdir(parents=True, exist_ok=True)
    runs = [(kind, corner) for corner in corners for kind in KINDS]
    folders = [prepare(root, kind, corner, library) for kind, corner in runs]
    run_all(folders, workers)

    tables, pairs, tg, delays, passives = {}, [], [], [], []
    try:
        for (kind, corner), folder in zip(runs, folders):
            if kind == "mos":
                for key, rows in mos_rows(folder, corner).items():
                    tables.setdefault(key, []).extend(rows)
                pairs += pair_rows(folder, corner)
            elif kind == "tg":
                tg += tg_rows(folder, corner)
            elif kind == "fo4":
                delays += fo4_rows(folder, corner)
            else:
                passives += passive_rows(folder, corner)
    except RawFileError as error:
        raise TablesError(str(error)) from None

    for key, rows in tables.items():
        write_csv(root / f"gmid_{key}.csv", rows)
    write_csv(root / "pair.csv", pairs)
    write_csv(root / "tg_resistance.csv", tg)
    write_csv(root / "gate_delay.csv", delays)
    write_csv(root / "passives.csv", passives)

    figures = {
        corner.name: key_figures(tables, pairs, tg, delays, passives, corner)
        for corner in corners
    }
    write_csv(root / "summary.csv", [{"corner": name, **values} for name, values in figures.items()])

    plot_corner = "tt" if any(corner.name == "tt" for corner in corners) else corners[0].name
    plot_gmid(root / "gmid.png", tables, plot_corner)

    text = summary(figures, corners)
    (root / "summary.txt").write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dowchop.tables")
    parser.add_argument("--out", default="build/tables", help="output folder")
    parser.add_argument("--limits", default=str(LIMITS_FILE), help="locked limits with the corners")
    parser.add_argument("--corner", action="append", help="run this corner only (repeatable)")
    parser.add_argument("--jobs", type=int, default=WORKERS, choices=(1, 2), help="parallel ngspice runs")
    arguments = parser.parse_args(argv)
    try:
        text = build(arguments.out, arguments.limits, arguments.corner, arguments.jobs)
    except TablesError as error:
        print(f"tables: error: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
