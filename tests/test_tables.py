# =============================================================================
# tests/test_tables.py
# Corners, decks, readers and a typical-corner run of tables
# =============================================================================

import csv
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dowchop import tables
from dowchop.rawfile import RawFileError
from dowchop.tables import Corner, TablesError, corner_header, inversion_coefficient, load_corners

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dowchop.limits.toml"
TT = Corner("tt", "tt", 1.8, 27)

LIBRARY = """* small stand-in for the kit library
.lib tt
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include corners/tt.spice
.include rescap/res_typical__cap_typical.spice
.include rescap/res_typical__cap_typical__lin.spice
.endl tt

.lib ss
.param corner_factor=1
.include continuous/parameters_fet_ss.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include corners/ss.spice
.include rescap/res_typical__cap_typical.spice
.include rescap/res_typical__cap_typical__lin.spice
.endl ss
"""


@pytest.fixture
def library(tmp_path):
    names = [
        "continuous/parameters_fet_tt.spice", "continuous/parameters_fet_ss.spice",
        "corners/tt.spice", "corners/ss.spice",
    ]
    for corner in ("nom", "high", "low"):
        names += [f"continuous/parameters_res_{corner}.spice", f"continuous/parameters_cap_{corner}.spice"]
    for res in ("typical", "high", "low"):
        for cap in ("typical", "high", "low"):
            names += [f"rescap/res_{res}__cap_{cap}.spice", f"rescap/res_{res}__cap_{cap}__lin.spice"]
    for name in names:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("* stand-in\n")
    path = tmp_path / "sky130.lib.spice"
    path.write_text(LIBRARY)
    return path


def includes(text):
    return [Path(line.split()[1].strip('"')) for line in text.splitlines() if line.startswith(".include")]


def kit_library():
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set, the kit tests cannot run"
    path = Path(os.environ["PDK_ROOT"]) / tables.LIBRARY
    assert path.is_file(), f"{path} is missing"
    return path


def run_deck(folder, text):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder,
        capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

def test_locked_corners():
    corners = {corner.name: corner for corner in load_corners(LIMITS)}
    assert corners == {
        "tt": Corner("tt", "tt", 1.80, 27, "nom", "nom"),
        "ss_cold": Corner("ss_cold", "ss", 1.62, -40, "high", "high"),
        "ss_hot": Corner("ss_hot", "ss", 1.62, 85, "high", "high"),
        "ff_hot": Corner("ff_hot", "ff", 1.98, 85, "low", "low"),
    }


def test_corners_spelled_typ(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\nres = "typ"\ncap = "typ"\n')
    assert load_corners(path) == [TT]


@pytest.mark.parametrize(
    "text, message",
    [
        ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\n', "incomplete"),
        ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "high"\ntemp = 27\n', "incomplete"),
        ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\nres = "huge"\ncap = "huge"\n', "passive corner"),
        ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\nres = "high"\n', "together"),
        ('[[corner]\nname = "tt"\n', "does not parse"),
        ('kind = "models"\n', "no \\[\\[corner\\]\\]"),
    ],
)
def test_corners_garbled_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(TablesError, match=message):
        load_corners(path)


def test_corners_missing_file_fails(tmp_path):
    with pytest.raises(TablesError, match="cannot be read"):
        load_corners(tmp_path / "absent.toml")


# -----------------------------------------------------------------------------
# Corner header
# -----------------------------------------------------------------------------

def test_header_swaps_passive_corner(library):
    corner = Corner("ss_cold", "ss", 1.62, -40, "high", "low")
    text = corner_header(library, corner)
    names = [path.name for path in includes(text)]
    assert names == [
        "parameters_fet_ss.spice", "parameters_res_high.spice", "parameters_cap_low.spice",
        "ss.spice", "res_high__cap_low.spice", "res_high__cap_low__lin.spice",
    ]
    assert all(path.is_absolute() and path.is_file() for path in includes(text))
    assert ".temp -40" in text
    assert ".param supply = 1.62" in text
    assert "parameters_fet_tt" not in text and "nom" not in " ".join(names)


def test_header_nominal_corner_keeps_nominal_files(library):
    names = [path.name for path in includes(corner_header(library, TT))]
    assert "parameters_res_nom.spice" in names and "parameters_cap_nom.spice" in names
    assert "res_typical__cap_typical.spice" in names


def test_header_missing_section_fails(library):
    with pytest.raises(TablesError, match="'.lib ff'"):
        corner_header(library, Corner("ff_hot", "ff", 1.98, 85, "low", "low"))


def test_header_missing_nominal_include_fails(library):
    library.write_text(LIBRARY.replace(".include continuous/parameters_cap_nom.spice\n", "", 1))
    with pytest.raises(TablesError, match="parameters_cap_nom.spice 0 times"):
        corner_header(library, TT)


def test_header_missing_included_file_fails(library):
    (library.parent / "continuous" / "parameters_res_low.spice").unlink()
    with pytest.raises(TablesError, match="missing"):
        corner_header(library, Corner("tt", "tt", 1.8, 27, "low", "low"))


def test_header_missing_library_fails(tmp_path):
    with pytest.raises(TablesError, match="cannot be read"):
        corner_header(tmp_path / "absent.lib.spice", TT)


@pytest.mark.parametrize("corner", load_corners(LIMITS), ids=lambda corner: corner.name)
def test_header_of_kit_library(corner):
    text = corner_header(kit_library(), corner)
    paths = includes(text)
    assert all(path.is_file() for path in paths)
    names = [path.name for path in paths]
    assert f"parameters_fet_{corner.process}.spice" in names
    assert f"parameters_res_{corner.res}.spice" in names
    assert f"parameters_cap_{corner.cap}.spice" in names
    rescap = "res_typical__cap_typical.spice" if corner.res == "nom" else f"res_{corner.res}__cap_{corner.cap}.spice"
    assert rescap in names
    assert f".temp {corner.temp:g}" in text and f".param supply = {corner.vdd:g}" in text


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", tables.KINDS)
def test_decks_follow_bench_rules(kind):
    text = tables.deck(kind, TT)
    assert not re.search(r"@[A-Z][A-Z_]*@", text)
    assert "set num_threads=1" in text
    assert text.splitlines()[0].startswith("* ")
    assert ".lib" not in text

    devices = [
        line for line in text.splitlines()
        if re.match(r"x\S*\s.*\ssky130_fd_pr__[np]fet_", line)
    ]
    assert kind == "passive" or devices
    for line in devices:
        for parameter in ("ad=", "as=", "pd=", "ps="):
            assert parameter in line, f"{parameter} missing: {line}"
        assert not re.search(r"\bm\s*=", line)


def test_unknown_deck_fails():
    with pytest.raises(TablesError, match="no deck"):
        tables.deck("latch", TT)


def test_mos_deck_has_every_sweep():
    text = tables.deck("mos", TT)
    for tag, device, *_ in tables.mos_sweeps():
        assert f"x_{tag} " in text
        assert f"{tables.model_path('x_' + tag, device)}[gm]" in text
    lengths = {device: sorted(length for _, name, _, _, length in tables.mos_sweeps() if name == device)
               for device in tables.DEVICES}
    for device in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"):
        assert lengths[device] == [0.15, 0.35, 0.5, 1.0, 2.0]
    assert lengths["pfet_01v8_lvt"] == [0.35, 0.5, 1.0, 2.0]
    assert "dc vgate -0.4 1.8 0.005" in text


def instances(path, pattern):
    """{instance: {parameter: value}} of the lines of a netlist that match pattern."""
    found = {}
    for line in path.read_text().splitlines():
        if re.match(pattern, line, re.IGNORECASE):
            fields = line.split()
            found[fields[0].upper()] = dict(
                item.lower().split("=") for item in fields if "=" in item
            )
    return found


def test_pair_matches_preamplifier():
    pair = instances(ROOT / "spice" / "dowchop_preamp.spice", r"XM1[AB]\s")
    assert len(pair) == tables.PAIR_INSTANCES
    for values in pair.values():
        assert float(values["w"]) == tables.PAIR_FINGER_WIDTH
        assert float(values["l"]) == tables.PAIR_LENGTH
        assert int(values["nf"]) == tables.PAIR_FINGERS
    text = tables.deck("mos", TT)
    assert text.count(f"w=66 l=0.5 nf=6 {tables.PAIR_JUNCTIONS}") == 2
    assert "ipair       tail       0 2e-05" in text


def test_gates_match_phase_generator():
    netlist = ROOT / "spice" / "dowchop_phasegen.spice"
    text = netlist.read_text()
    for gate, subcircuit in (("inverter", "dowchop_pg_inv"), ("driver", "dowchop_pg_drv")):
        body = text.split(f".subckt {subcircuit} ", 1)[1].split(".ends", 1)[0]
        widths = dict(re.findall(r"sky130_fd_pr__([np])fet_01v8 w=([\d.]+) l=0.15", body))
        assert (float(widths["n"]), float(widths["p"])) == tables.GATES[gate]


def test_wide_switch_matches_input_chopper():
    chopper = instances(ROOT / "spice" / "dowchop_inchop.spice", r"X[NP]SP\s")
    nmos, pmos = tables.TG_SIZES["wide"]
    assert float(chopper["XNSP"]["w"]) == nmos and float(chopper["XNSP"]["l"]) == tables.TG_NMOS_LENGTH
    assert float(chopper["XPSP"]["w"]) == pmos and float(chopper["XPSP"]["l"]) == tables.TG_PMOS_LENGTH


# -----------------------------------------------------------------------------
# Readers on stand-in runs
# -----------------------------------------------------------------------------

TG_STAND_IN = """* switch stand-in
vsignal signal 0 0.9
vdrop signal far 1m
vsense_wide_n signal near_wide_n 0
rwide_n near_wide_n far 3k
vsense_wide_p signal near_wide_p 0
rwide_p near_wide_p far 6k
vsense_narrow_n signal near_narrow_n 0
rnarrow_n near_narrow_n far 6k
vsense_narrow_p signal near_narrow_p 0
rnarrow_p near_narrow_p far 12k
.control
set filetype=binary
dc vsignal 0.9 1.5 0.01
write tg.raw i(vsense_wide_n) i(vsense_wide_p) i(vsense_narrow_n) i(vsense_narrow_p)
.endc
.end
"""

PASSIVE_STAND_IN = """* passive stand-in
vtop top 0 1.8
vbottom bottom 0 1.2
vlong top long 0
vshort top short 0
rlong long bottom 30k
rshort short bottom 16k
vplate_7 plate_7 0 dc 0 ac 1
cplate_7 plate_7 0 {49*2f + 28*0.15f}
vplate_14 plate_14 0 dc 0 ac 1
cplate_14 plate_14 0 {196*2f + 56*0.15f}
.control
op
write resistor.raw i(vlong) i(vshort)
ac lin 1 1meg 1meg
write capacitor.raw i(vplate_7) i(vplate_14)
.endc
.end
"""

DELAYS = {
    "inverter_fo4": (70e-12, 60e-12),
    "inverter_40f": (290e-12, 250e-12),
    "driver_fo4": (65e-12, 55e-12),
    "driver_40f": (120e-12, 105e-12),
}


def delay_stand_in(delays=DELAYS):
    lines = ["* delay stand-in"]
    vectors = []
    for case, (rise, fall) in delays.items():
        # Input falls at 1 ns and rises at 3 ns, each over 100 ps
        lines.append(f"vin_{case} in_{case} 0 pwl(0 1.8 1n 1.8 1.1n 0 3n 0 3.1n 1.8)")
        lines.append(
            f"vout_{case} out_{case} 0 pwl(0 0 {1e-9 + rise:.4e} 0 {1.1e-9 + rise:.4e} 1.8 "
            f"{3e-9 + fall:.4e} 1.8 {3.1e-9 + fall:.4e} 0)"
        )
        vectors += [f"v(in_{case})", f"v(out_{case})"]
    lines += [".control", "tran 1p 5.5n 0 2p", f"write fo4.raw {' '.join(vectors)}", ".endc", ".end", ""]
    return "\n".join(lines)


def test_tg_rows_known_answer(tmp_path):
    folder = run_deck(tmp_path / "tg", TG_STAND_IN)
    rows = tables.tg_rows(folder, TT)
    assert len(rows) == 61
    assert rows[0]["signal_v"] == pytest.approx(0.9) and rows[-1]["signal_v"] == pytest.approx(1.5)
    for row in rows:
        assert row["r_wide_ohm"] == pytest.approx(2e3, rel=1e-6)
        assert row["r_wide_nmos_ohm"] == pytest.approx(3e3, rel=1e-6)
        assert row["r_wide_pmos_ohm"] == pytest.approx(6e3, rel=1e-6)
        assert row["r_narrow_ohm"] == pytest.approx(4e3, rel=1e-6)


def test_passive_rows_known_answer(tmp_path):
    folder = run_deck(tmp_path / "passive", PASSIVE_STAND_IN)
    [row] = tables.passive_rows(folder, TT)
    sheet = 14e3 * 0.69 / 31
    assert row["res_high_po_r_ohm"] == pytest.approx(30e3, rel=1e-6)
    assert row["res_high_po_sheet_ohm"] == pytest.approx(sheet, rel=1e-6)
    assert row["res_high_po_heads_ohm"] == pytest.approx(30e3 - sheet * 62 / 0.69, rel=1e-6)
    assert row["cap_mim_m3_1_c_f"] == pytest.approx(49 * 2e-15 + 28 * 0.15e-15, rel=1e-6)
    assert row["cap_mim_m3_1_c_per_um2_f"] == pytest.approx(2e-15, rel=1e-6)
    assert row["cap_mim_m3_1_c_per_um_f"] == pytest.approx(0.15e-15, rel=1e-6)


def test_fo4_rows_known_answer(tmp_path):
    folder = run_deck(tmp_path / "fo4", delay_stand_in())
    rows = tables.fo4_rows(folder, TT)
    assert [(row["gate"], row["load"]) for row in rows] == tables.delay_cases()
    for row in rows:
        rise, fall = DELAYS[f"{row['gate']}_{row['load']}"]
        assert row["rise_s"] == pytest.approx(rise, abs=1e-13)
        assert row["fall_s"] == pytest.approx(fall, abs=1e-13)
        assert row["worst_s"] == pytest.approx(max(rise, fall), abs=1e-13)


def test_fo4_rows_swapped_edges_fail(tmp_path):
    # Output edges 120 ps ahead of their input edges
    folder = run_deck(tmp_path / "fo4", delay_stand_in({**DELAYS, "driver_40f": (-120e-12, -105e-12)}))
    with pytest.raises(TablesError, match="driver_40f: .*edges swapped"):
        tables.fo4_rows(folder, TT)


@pytest.mark.parametrize("reader", [
    tables.mos_rows, tables.pair_rows, tables.tg_rows, tables.fo4_rows, tables.passive_rows,
])
def test_readers_fail_without_raw(tmp_path, reader):
    with pytest.raises(RawFileError, match="cannot be read"):
        reader(tmp_path, TT)


def test_reader_fails_on_missing_vector(tmp_path):
    folder = run_deck(tmp_path / "tg", TG_STAND_IN.replace(" i(vsense_narrow_p)\n", "\n"))
    with pytest.raises(RawFileError, match="vsense_narrow_p"):
        tables.tg_rows(folder, TT)


def test_reader_fails_on_dead_switch(tmp_path):
    text = TG_STAND_IN.replace("rnarrow_n near_narrow_n far 6k", "rnarrow_n near_narrow_n far 1e15")
    text = text.replace("rnarrow_p near_narrow_p far 12k", "rnarrow_p near_narrow_p far 1e15")
    folder = run_deck(tmp_path / "tg", text.replace("vdrop signal far 1m", "vdrop signal far 0"))
    with pytest.raises(TablesError, match="not positive"):
        tables.tg_rows(folder, TT)


# -----------------------------------------------------------------------------
# Failed runs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize(
    "line",
    [
        "Error: unknown subckt: x1 a b sky130_fd_pr__nfet_01v8",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-20: trouble with node \"a\"",
        "tran simulation(s) aborted",
        "Error on line 12 : could not find a valid modelname",
        "Unable to open file 'corner.spice'",
    ],
)
def test_log_failures_found(line):
    assert tables.log_failures(f"Note: fine\n{line}\nNo. of Data Rows : 3\n") == [line.strip()]


def test_log_without_failures():
    text = "Note: Compatibility modes selected: hs a\nWarning: vsupply: no DC value, transient time 0 value used\n"
    assert tables.log_failures(text) == []


def test_failed_run_raises(tmp_path):
    good = run_deck(tmp_path / "good", "* fine\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    bad = tmp_path / "bad"
    bad.mkdir()
    (bad / ".spiceinit").write_text("set num_threads=1\n")
    (bad / "deck.sp").write_text("* broken\n.include absent.spice\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(TablesError, match="bad"):
        tables.run_all([good, bad])
    tables.run_all([good])


def test_command_fails_on_unknown_corner(tmp_path, capsys):
    assert tables.main(["--out", str(tmp_path / "out"), "--limits", str(LIMITS), "--corner", "warm"]) == 1
    assert "unknown corners: warm" in capsys.readouterr().err


def test_command_fails_without_limits(tmp_path, capsys):
    assert tables.main(["--out", str(tmp_path / "out"), "--limits", str(tmp_path / "absent.toml")]) == 1
    assert "cannot be read" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Typical corner on the kit
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    kit_library()
    folder = tmp_path_factory.mktemp("tables")
    text = tables.build(folder, LIMITS, ["tt"])
    return folder, text


def read_csv(path):
    with open(path) as handle:
        return list(csv.DictReader(handle))


def test_typical_outputs(typical):
    folder, text = typical
    for name in ("gmid_nfet_01v8.csv", "gmid_nfet_01v8_lvt.csv", "gmid_pfet_01v8.csv",
                 "gmid_pfet_01v8_lvt.csv", "pair.csv", "tg_resistance.csv", "gate_delay.csv",
                 "passives.csv", "summary.csv", "summary.txt", "gmid.png"):
        assert (folder / name).stat().st_size > 0, name
    assert (folder / "summary.txt").read_text() == text
    assert "Input pair" in text and "Transmission gate" in text


def test_typical_passives_match_kit(typical):
    folder, _ = typical
    [row] = read_csv(folder / "passives.csv")
    # Kit nominals: res_high_po 325 Ohm/sq, cap_mim_m3_1 2 fF/um2
    assert float(row["res_high_po_sheet_ohm"]) == pytest.approx(325, rel=0.02)
    assert float(row["cap_mim_m3_1_c_per_um2_f"]) == pytest.approx(2.0e-15, rel=0.05)


def test_typical_pair(typical):
    folder, _ = typical
    [row] = read_csv(folder / "pair.csv")
    assert float(row["id_a"]) == pytest.approx(20e-6, rel=0.01)
    assert 18 < float(row["gm_id_per_v"]) < 30
    assert float(row["vgs_v"]) + float(row["vs_v"]) == pytest.approx(1.1, abs=1e-6)


def test_typical_gm_over_id_below_weak_inversion_limit(typical):
    folder, _ = typical
    limit = tables.CHARGE / (tables.BOLTZMANN * 300.15)
    for device in tables.DEVICES:
        rows = read_csv(folder / f"gmid_{device}.csv")
        values = [float(row["gm_id_per_v"]) for row in rows]
        assert max(values) < limit
        assert max(values) > 0.5 * limit
        for length in tables.DEVICES[device][1]:
            series = [float(row["gm_id_per_v"]) for row in rows if float(row["l_um"]) == length]
            assert series[-1] < 0.5 * series[0], f"{device} L={length} never leaves weak inversion"


def test_typical_switch_scales_with_width(typical):
    folder, _ = typical
    rows = read_csv(folder / "tg_resistance.csv")
    for row in rows:
        ratio = float(row["r_wide_ohm"]) / float(row["r_narrow_ohm"])
        assert ratio == pytest.approx(0.5, abs=0.05)
        assert 500 < float(row["r_wide_ohm"]) < 5e3


def test_typical_delays(typical):
    folder, _ = typical
    delays = {(row["gate"], row["load"]): float(row["worst_s"]) for row in read_csv(folder / "gate_delay.csv")}
    assert 20e-12 < delays["inverter", "fo4"] < 200e-12
    assert 20e-12 < delays["driver", "fo4"] < 200e-12
    # Three times the drive into the same 40 fF needs well under half the time
    assert delays["driver", "40f"] < 0.5 * delays["inverter", "40f"]


# -----------------------------------------------------------------------------
# Inversion coefficient
# -----------------------------------------------------------------------------

def test_inversion_coefficient_known_answer():
    slope, specific, temperature = 1.35, 0.8e-6, 27.0
    thermal = tables.BOLTZMANN * (temperature + 273.15) / tables.CHARGE
    level = np.logspace(-3, 2, 200)
    gm_over_id = 2.0 / (slope * thermal * (1.0 + np.sqrt(1.0 + 4.0 * level)))
    current = level * specific

    found, found_slope, found_specific = inversion_coefficient(current, gm_over_id, temperature)
    assert found_slope == pytest.approx(slope, rel=0.01)
    assert found_specific == pytest.approx(specific, rel=0.02)
    assert np.allclose(found, level, rtol=0.02)


def test_inversion_coefficient_needs_moderate_inversion():
    with pytest.raises(TablesError, match="moderate inversion"):
        inversion_coefficient([1e-9, 2e-9], [30.0, 29.9], 27.0)
