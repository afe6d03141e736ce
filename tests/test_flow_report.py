# =============================================================================
# tests/test_flow_report.py
# Flow report parsing against written report snippets
# =============================================================================


import pytest

from dowchop import flow_report
from dowchop.flow_report import FlowReportError, corner_figures, derate_pct, route_violations

from tests.casefiles import CASES, read_expect


def case(name):
    return (CASES / name).read_text()


# -----------------------------------------------------------------------------
# Detailed route
# -----------------------------------------------------------------------------

def test_route_clean_case():
    expect = read_expect("flow_route_clean.txt")
    assert route_violations(case("flow_route_clean.txt"), "") == int(expect["route_violations"])


def test_route_count_of_last_iteration():
    log = case("flow_route_clean.txt").replace("Number of violations = 0.", "Number of violations = 3.")
    assert route_violations(log, "violation type: Short\n") == 3


@pytest.mark.parametrize(
    "log, drc, message",
    [
        (case("flow_route_unfinished.txt"), "", "did not complete"),
        ("[INFO DRT-0198] Complete detail routing.\n", "", "no violation count"),
        (case("flow_route_clean.txt"), "violation type: Short\n", "counts none"),
    ],
)
def test_route_faults(log, drc, message):
    with pytest.raises(FlowReportError, match=message):
        route_violations(log, drc)


# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------

def test_derate_case():
    expect = read_expect("flow_sdc_held.txt")
    assert derate_pct(case("flow_sdc_held.txt")) == pytest.approx(float(expect["derate_pct"]), abs=1e-9)


@pytest.mark.parametrize(
    "lines, percent",
    [
        # cells alone leave the nets underated
        (["set_timing_derate -cell_delay -early 0.9500", "set_timing_derate -cell_delay -late 1.0500"], 0.0),
        (["set_timing_derate -early 0.9000", "set_timing_derate -late 1.0500",
          "set_timing_derate -net_delay -late -clock 1.0300"], 3.0),
        (["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500",
          "set_timing_derate -cell_delay -late 1.0200 [get_cells {hold16}]"], 2.0),
        (["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500",
          "set_timing_derate -cell_check -late 1.0000"], 5.0),
        ([], 0.0),
    ],
)
def test_derate_coverage(lines, percent):
    held = case("flow_sdc_held.txt").replace(
        "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500", "\n".join(lines))
    assert derate_pct(held) == pytest.approx(percent, abs=1e-9)


@pytest.mark.parametrize(
    "held, message",
    [
        (case("flow_sdc_held.txt").replace("-late 1.0500", "-late"), "unread derate"),
        (case("flow_sdc_held.txt").split("# Design Rules")[0], "not a complete"),
    ],
)
def test_derate_faults(held, message):
    with pytest.raises(FlowReportError, match=message):
        derate_pct(held)


# -----------------------------------------------------------------------------
# Corner timing
# -----------------------------------------------------------------------------

def test_corner_case():
    expect = read_expect("flow_sta_slow.txt")
    corner = corner_figures("slow", case("flow_sta_slow.txt"))
    assert corner.setup_slack_ns == float(expect["setup_ns"])
    assert corner.hold_slack_ns == float(expect["hold_ns"])
    assert corner.cells == int(expect["cells"])
    assert corner.area_um2 == float(expect["area_um2"])
    assert (corner.die_width_um, corner.die_height_um) == (
        float(expect["die_width_um"]), float(expect["die_height_um"]))


def test_corner_garbled_slack():
    with pytest.raises(FlowReportError, match="setup slack: 0 matching"):
        corner_figures("fast", case("flow_sta_garbled.txt"))


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("corner slow", "corner fast", "corner"),
        ("worst slack min 0.4127\n", "", "hold slack: 0 matching"),
        ("worst slack max 8.7312\n", "worst slack max 8.7312\nworst slack max 9.1\n", "setup slack: 2 matching"),
        ("floating drivers 3", "floating drivers 2", "lack parasitics"),
        ("check_setup done", "Warning: There is 1 unconstrained endpoint.\ncheck_setup done", "check_setup reports"),
        ("check_setup done\n", "", "check_setup"),
        ("die 60.000 x 58.500 um", "die 60.000 x um", "log, die"),
    ],
)
def test_corner_faults(old, new, message):
    log = case("flow_sta_slow.txt")
    assert old in log
    with pytest.raises(FlowReportError, match=message):
        corner_figures("slow", log.replace(old, new))


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def write_run(folder, fast_log):
    (folder / "route.log").write_text(case("flow_route_clean.txt"))
    (folder / "drc.rpt").write_text("")
    (folder / "slow.log").write_text(case("flow_sta_slow.txt"))
    (folder / "fast.log").write_text(fast_log)
    (folder / "held.sdc").write_text(case("flow_sdc_held.txt"))
    return ["--route-log", str(folder / "route.log"), "--drc", str(folder / "drc.rpt"),
            "--corner", "slow", str(folder / "slow.log"), str(folder / "held.sdc"),
            "--corner", "fast", str(folder / "fast.log"), str(folder / "held.sdc")]


def test_main_prints_figures(tmp_path, capsys):
    fast = case("flow_sta_slow.txt").replace("corner slow", "corner fast").replace(
        "worst slack max 8.7312", "worst slack max 10.2").replace("worst slack min 0.4127", "worst slack min -0.03")
    assert flow_report.main(write_run(tmp_path, fast)) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "route_violations = 0", "derate_pct = 5",
        "setup_slack_slow_ns = 8.7312", "hold_slack_slow_ns = 0.4127",
        "setup_slack_fast_ns = 10.2", "hold_slack_fast_ns = -0.03",
        "cells = 61", "area_um2 = 840.556", "die_width_um = 60", "die_height_um = 58.5",
    ]


def test_main_fails_on_garbled_corner(tmp_path, capsys):
    assert flow_report.main(write_run(tmp_path, case("flow_sta_garbled.txt"))) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "setup slack" in captured.err


def test_main_fails_on_missing_report(tmp_path, capsys):
    arguments = write_run(tmp_path, case("flow_sta_slow.txt").replace("corner slow", "corner fast"))
    (tmp_path / "drc.rpt").unlink()
    assert flow_report.main(arguments) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cannot read" in captured.err
