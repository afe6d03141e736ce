# =============================================================================
# tests/test_rawfile.py
# Raw file reader against files written by ngspice
# =============================================================================

import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from dowchop.rawfile import RawFileError, read_raw

RESISTANCE = 1e3
CAPACITANCE = 1e-12
CORNER_FREQUENCY = 1 / (2 * math.pi * RESISTANCE * CAPACITANCE)

DECK = f"""* rawfile test circuit
vstep in 0 dc 0 ac 1 pulse(0 1 1n 1p 1p 20n 40n)
rseries in out {RESISTANCE:g}
cshunt out 0 {CAPACITANCE:g}
.control
set num_threads=1
tran 5p 6n 0 5p
ac lin 3 {CORNER_FREQUENCY / 2:.9g} {CORNER_FREQUENCY * 1.5:.9g}
dc vstep 0 1 0.25
set filetype=binary
setplot ac1
write binary_ac.raw
setplot tran1
write binary_tran.raw
set filetype=ascii
write ascii_tran.raw
setplot ac1
write ascii_ac.raw
write ascii_multi.raw tran1.v(out) ac1.v(out) dc1.v(out)
set filetype=binary
write binary_multi.raw tran1.v(out) ac1.v(out) dc1.v(out)
.endc
.end
"""


# -----------------------------------------------------------------------------
# Files written by ngspice
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on the PATH, the raw file tests cannot run"
    folder = tmp_path_factory.mktemp("raw")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "deck.sp").write_text(DECK)
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder,
        capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_transient_known_answer(written, kind):
    plot = read_raw(written / f"{kind}_tran.raw").plot()
    assert plot.name == "Transient Analysis"
    assert not plot.is_complex
    time, out = plot.scale, plot["v(out)"]

    # One time constant after the step the output is at 1 - 1/e
    tau = RESISTANCE * CAPACITANCE
    value = np.interp(1e-9 + tau, time, out)
    assert value == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert plot["out"] is plot["v(out)"]


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_ac_complex_known_answer(written, kind):
    plot = read_raw(written / f"{kind}_ac.raw").plot()
    assert plot.is_complex
    frequency = plot.scale
    assert np.isrealobj(frequency)
    assert frequency[1] == pytest.approx(CORNER_FREQUENCY, rel=1e-6)

    response = plot["v(out)"] / plot["v(in)"]
    assert abs(response[1]) == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert math.degrees(np.angle(response[1])) == pytest.approx(-45, abs=0.1)
    assert abs(plot["i(vstep)"][1]) == pytest.approx(
        2 * math.pi * CORNER_FREQUENCY * CAPACITANCE / math.sqrt(2), rel=1e-3
    )


def test_binary_and_ascii_agree(written):
    for analysis in ("tran", "ac"):
        binary = read_raw(written / f"binary_{analysis}.raw").plot()
        ascii_ = read_raw(written / f"ascii_{analysis}.raw").plot()
        assert binary.names == ascii_.names
        for name in binary.names:
            assert np.allclose(binary[name], ascii_[name], rtol=1e-12, atol=1e-18)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_several_plots(written, kind):
    raw = read_raw(written / f"{kind}_multi.raw")
    names = [plot.name for plot in raw.plots]
    assert names == ["Transient Analysis", "AC Analysis", "DC transfer characteristic"]
    assert raw.plot("AC Analysis").is_complex
    sweep = raw.plot("DC transfer characteristic")
    assert np.allclose(sweep.scale, [0, 0.25, 0.5, 0.75, 1.0])
    assert np.allclose(sweep["dc1.v(out)"], sweep.scale)
    assert sweep["v(out)"] is sweep["dc1.v(out)"]
    assert sweep["out"] is sweep["dc1.v(out)"]
    with pytest.raises(RawFileError, match="3 plots"):
        raw["v(out)"]
    with pytest.raises(RawFileError, match="no vector 'v\\(in\\)'"):
        sweep["v(in)"]

    single = read_raw(written / f"{kind}_tran.raw").plot()
    transient = raw.plot("Transient Analysis")
    assert np.allclose(transient["v(out)"], single["v(out)"], rtol=1e-12, atol=1e-18)


# -----------------------------------------------------------------------------
# Faults that must raise
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["binary_tran.raw", "ascii_tran.raw", "binary_ac.raw", "ascii_multi.raw"])
@pytest.mark.parametrize("keep", [0.5, 0.999])
def test_truncated_copy_fails(written, tmp_path, name, keep):
    data = (written / name).read_bytes()
    cut = tmp_path / f"cut_{name}"
    cut.write_bytes(data[: int(len(data) * keep)])
    with pytest.raises(RawFileError, match="cut_" + name.replace(".", r"\.")):
        read_raw(cut)


@pytest.mark.parametrize("cut", [2, 5])
def test_ascii_cut_in_last_value_fails(written, tmp_path, cut):
    data = (written / "ascii_tran.raw").read_bytes()
    assert data.endswith(b"\n\n")
    short = tmp_path / "short.raw"
    short.write_bytes(data[:-cut])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(short)


def test_ascii_without_final_blank_line_reads(written, tmp_path):
    data = (written / "ascii_tran.raw").read_bytes()
    trimmed = tmp_path / "trimmed.raw"
    trimmed.write_bytes(data[:-1])
    assert np.array_equal(read_raw(trimmed).plot()["v(out)"], read_raw(written / "ascii_tran.raw").plot()["v(out)"])


def test_binary_with_wrong_vector_count_fails(written, tmp_path):
    data = (written / "binary_tran.raw").read_bytes()
    assert b"No. Variables: 4\n" in data
    garbled = tmp_path / "count.raw"
    garbled.write_bytes(data.replace(b"No. Variables: 4\n", b"No. Variables: 5\n", 1))
    with pytest.raises(RawFileError, match="variable 4"):
        read_raw(garbled)


def test_binary_with_inflated_point_count_fails(written, tmp_path):
    data = (written / "binary_tran.raw").read_bytes()
    points = re.search(rb"No. Points: (\d+)\n", data)
    garbled = tmp_path / "points.raw"
    garbled.write_bytes(data.replace(points.group(0), b"No. Points: %d\n" % (int(points.group(1)) + 1), 1))
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(garbled)


def test_operating_point_plot(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "deck.sp").write_text(
        "* divider\nv1 in 0 3\nr1 in mid 2k\nr2 mid 0 1k\n"
        ".control\nop\nwrite op.raw v(mid) i(v1)\n.endc\n.end\n"
    )
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout
    plot = read_raw(tmp_path / "op.raw").plot()
    assert plot.name == "Operating Point" and plot.points == 1
    assert plot["mid"][0] == pytest.approx(1.0, rel=1e-9)
    assert plot["i(v1)"][0] == pytest.approx(-1e-3, rel=1e-9)


def test_error_is_value_error():
    assert issubclass(RawFileError, ValueError)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="cannot be read"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(empty)


def test_missing_vector_fails(written):
    plot = read_raw(written / "binary_tran.raw").plot()
    with pytest.raises(RawFileError, match="no vector 'v\\(nowhere\\)'"):
        plot["v(nowhere)"]


@pytest.mark.parametrize(
    "old, new, message",
    [
        (b"No. Points: ", b"No. Points: x", "not an integer"),
        (b"Flags: real", b"Flags: sideways", "unknown flags"),
        (b"Plotname:", b"Plotname", "does not parse"),
        (b"\t2\tv(out)\tvoltage", b"\t7\tv(out)\tvoltage", "variable 2"),
    ],
)
def test_garbled_header_fails(written, tmp_path, old, new, message):
    data = (written / "ascii_tran.raw").read_bytes()
    assert old in data
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawFileError, match=message):
        read_raw(garbled)


def test_garbled_ascii_value_fails(written, tmp_path):
    lines = (written / "ascii_tran.raw").read_bytes().split(b"\n")
    start = lines.index(b"Values:")
    lines[start + 3] = b"\t1.0e+0q"
    garbled = tmp_path / "value.raw"
    garbled.write_bytes(b"\n".join(lines))
    with pytest.raises(RawFileError, match="does not parse"):
        read_raw(garbled)


def test_trailing_garbage_fails(written, tmp_path):
    data = (written / "binary_tran.raw").read_bytes()
    padded = tmp_path / "padded.raw"
    padded.write_bytes(data + b"\x01\x02\x03")
    with pytest.raises(RawFileError):
        read_raw(padded)
