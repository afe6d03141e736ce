# =============================================================================
# tests/test_decode.py
# Symbol error count from ngspice-written decode runs
# =============================================================================

import re
import shutil
import subprocess

import pytest

from dowchop import decode, stimulus
from dowchop.measure import MeasureError
from dowchop.rawfile import RawFileError

PERIOD = stimulus.CLOCK_PERIOD
SYMBOL = stimulus.CLOCKS_PER_SYMBOL * PERIOD
HIGH = 1.8
CLOCK_TO_OUTPUT = 0.3e-9
EDGE = 0.1e-9


# -----------------------------------------------------------------------------
# Runs written by ngspice
# -----------------------------------------------------------------------------

def pulses(votes):
    """PWL corners of SYM and SYM_VALID for votes given as (time, bit)."""
    sym, valid = [(0.0, 0.0)], [(0.0, 0.0)]
    level = 0.0
    for when, bit in sorted(votes):
        start = when + CLOCK_TO_OUTPUT
        sym += [(start, level), (start + EDGE, HIGH * bit)]
        level = HIGH * bit
        valid += [(start, 0.0), (start + EDGE, HIGH), (start + PERIOD, HIGH), (start + PERIOD + EDGE, 0.0)]
    return sym, valid


def pwl(name, node, points):
    body = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    return f"{name} {node} 0 pwl({body})\n"


def run(folder, votes, stop, vectors="v(sym) v(sym_valid) v(vddd)"):
    sym, valid = pulses(votes)
    deck = (
        "* decode test run\n"
        f"vvddd vddd 0 {HIGH:g}\n"
        + pwl("vsym", "sym", sym)
        + pwl("vvalid", "sym_valid", valid)
        + "rsym sym 0 1meg\nrvalid sym_valid 0 1meg\n"
        ".control\nset num_threads=1\n"
        f"tran 0.1n {stop:.6e} 0 0.1n\n"
        f"write decode.raw {vectors}\n"
        ".endc\n.end\n"
    )
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder,
        capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "decode.raw"


def figures(capsys, argv):
    assert decode.main(argv) == 0
    text = capsys.readouterr().out
    found = dict(re.findall(r"^(\w+) = (\d+)$", text, re.MULTILINE))
    assert set(found) == {"errors", "symbols"}, text
    return int(found["errors"]), int(found["symbols"])


def clean_votes(bits):
    return [(stimulus.vote_time(index), bit) for index, bit in enumerate(bits)]


@pytest.fixture
def folder(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the PATH, the decode tests cannot run"
    return tmp_path


# The bench runs on past the last vote, so the last SYM_VALID pulse ends inside it
PATTERN = list(stimulus.DECODE_PATTERN)
STOP = stimulus.run_time(len(PATTERN)) + 2 * PERIOD


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_clean_run_has_no_errors(folder, capsys):
    raw = run(folder, clean_votes(PATTERN), STOP)
    assert figures(capsys, [str(raw)]) == (0, 12)


def test_flipped_symbols_are_counted(folder, capsys):
    bits = list(PATTERN)
    bits[3] ^= 1
    bits[7] ^= 1
    raw = run(folder, clean_votes(bits), STOP)
    assert figures(capsys, [str(raw)]) == (2, 12)


def test_inverted_run_fails_every_symbol(folder, capsys):
    raw = run(folder, clean_votes([1 - bit for bit in PATTERN]), STOP)
    assert figures(capsys, [str(raw)]) == (12, 12)


def test_missing_and_early_votes_are_counted(folder, capsys):
    votes = clean_votes(PATTERN)
    del votes[5]
    votes.append((stimulus.vote_time(0) - SYMBOL, 1))
    raw = run(folder, votes, STOP)
    assert figures(capsys, [str(raw)]) == (2, 12)


def test_votes_a_clock_late_fail_every_symbol(folder, capsys):
    votes = [(when + PERIOD, bit) for when, bit in clean_votes(PATTERN)]
    raw = run(folder, votes, STOP + PERIOD)
    assert figures(capsys, [str(raw)]) == (12, 12)


def test_stray_vote_between_symbols_is_counted(folder, capsys):
    votes = clean_votes(PATTERN)
    votes.append((stimulus.vote_time(4) + SYMBOL / 2, 1))
    raw = run(folder, votes, STOP)
    assert figures(capsys, [str(raw)]) == (1, 12)


def test_strong_weak_pattern(folder, capsys):
    bits = [int(sign > 0) for sign, _ in stimulus.STRONG_WEAK_PATTERN]
    stop = stimulus.run_time(len(bits)) + 2 * PERIOD
    raw = run(folder, clean_votes(bits), stop)
    assert figures(capsys, [str(raw), "strong_weak"]) == (0, len(bits))

    bits[2] ^= 1
    raw = run(folder, clean_votes(bits), stop)
    assert figures(capsys, [str(raw), "strong_weak"]) == (1, len(bits))


# -----------------------------------------------------------------------------
# Faults that must fail
# -----------------------------------------------------------------------------

def test_missing_vector_fails(folder):
    raw = run(folder, clean_votes(PATTERN), STOP, vectors="v(sym) v(vddd)")
    with pytest.raises(RawFileError, match="sym_valid"):
        decode.main([str(raw)])


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="cannot be read"):
        decode.main([str(tmp_path / "absent.raw")])


def test_truncated_file_fails(folder):
    raw = run(folder, clean_votes(PATTERN), STOP)
    data = raw.read_bytes()
    raw.write_bytes(data[: len(data) - 100])
    with pytest.raises(RawFileError, match="truncated"):
        decode.main([str(raw)])


def test_run_ending_before_last_vote_fails(folder):
    raw = run(folder, clean_votes(PATTERN[:-1]), stimulus.vote_time(len(PATTERN) - 1) - PERIOD)
    with pytest.raises(SystemExit, match="before the last vote"):
        decode.main([str(raw)])


def test_run_ending_inside_last_pulse_fails(folder):
    raw = run(folder, clean_votes(PATTERN), stimulus.vote_time(len(PATTERN) - 1) + PERIOD / 2)
    with pytest.raises(MeasureError, match="no falling crossing"):
        decode.main([str(raw)])


def test_unknown_pattern_fails(folder):
    raw = run(folder, clean_votes(PATTERN), STOP)
    with pytest.raises(SystemExit, match="unknown pattern"):
        decode.main([str(raw), "sideways"])
