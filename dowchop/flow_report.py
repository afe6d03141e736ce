# =============================================================================
# dowchop/flow_report.py
# Figures of the sequencer's OpenROAD flow and corner timing
# =============================================================================

"""Route violations, derate, slack and size of the routed sequencer.

Run as ``python3 -m dowchop.flow_report --route-log LOG --drc RPT
--corner slow LOG SDC --corner fast LOG SDC``, where each corner's LOG is
the output of its OpenROAD timing session and SDC the constraints as that
session held them.
"""

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowReportError(Exception):
    pass


@dataclass
class Corner:
    name: str
    setup_slack_ns: float
    hold_slack_ns: float
    cells: int
    area_um2: float
    die_width_um: float
    die_height_um: float


def only_match(pattern, text, what):
    """The groups of the one line matching pattern; none or several is an error."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowReportError(f"{what}: {len(found)} matching lines, expected exactly 1")
    return found[0]


# -----------------------------------------------------------------------------
# Detailed route
# -----------------------------------------------------------------------------

def route_violations(route_log, drc_report):
    """Violations left by the last detailed-route iteration.

    The router logs a count after each iteration and writes the survivors of
    the last one to its DRC report, so a zero count with a non-empty report
    is taken as a broken run.
    """
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$",
                        route_log, re.MULTILINE)
    if not counts:
        raise FlowReportError("route log: no violation count, routing did not finish")
    if "[INFO DRT-0198] Complete detail routing." not in route_log:
        raise FlowReportError("route log: detailed routing did not complete")
    violations = int(counts[-1])
    if violations == 0 and drc_report.strip():
        raise FlowReportError("DRC report lists violations where the route log counts none")
    return violations


# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------

DERATE_TYPES = ("cell_delay", "net_delay")
DERATE_PATHS = ("clock", "data")


def sdc_commands(sdc):
    """Commands of an SDC text, continuation lines joined and comments dropped."""
    joined = re.sub(r"\\\n", " ", sdc)
    return [line.strip() for line in joined.splitlines()
            if line.strip() and not line.lstrip().startswith("#")]


def derate_pct(held_sdc):
    """Smallest delay derate on cells and nets, early and late, clock and data, in percent.

    A delay that no set_timing_derate covers has a derate of 0. Cell-check
    derates move the check times, not the delays, and are left out.
    """
    if "Created by write_sdc" not in held_sdc or "# Design Rules" not in held_sdc:
        raise FlowReportError("held SDC: not a complete write_sdc output")
    factors = {}
    for command in sdc_commands(held_sdc):
        words = command.split()
        if words[0] != "set_timing_derate":
            continue
        match = re.fullmatch(
            rf"set_timing_derate(?: -(cell_delay|net_delay|cell_check))? -(early|late)"
            rf"(?: -(clock|data))? ({NUMBER})( \[.*\])?", " ".join(words))
        if not match:
            raise FlowReportError(f"held SDC: unread derate '{command}'")
        kind, side, path, value, objects = match.groups()
        if kind == "cell_check":
            continue
        percent = (1 - float(value)) * 100 if side == "early" else (float(value) - 1) * 100
        for each_kind in [kind] if kind else DERATE_TYPES:
            for each_path in [path] if path else DERATE_PATHS:
                key = (side, each_kind, each_path, objects is not None)
                factors.setdefault(key, []).append(percent)
    worst = []
    for side in ("early", "late"):
        for kind in DERATE_TYPES:
            for path in DERATE_PATHS:
                worst.append(factors.get((side, kind, path, False), [0.0])[-1])
                worst.extend(factors.get((side, kind, path, True), []))
    return round(min(worst), 4)


# -----------------------------------------------------------------------------
# Corner timing
# -----------------------------------------------------------------------------

def corner_figures(name, log):
    """Worst setup and hold slack and the design's size from one corner's session."""
    only_match(rf"^corner ({re.escape(name)})\s*$", log, f"{name} log, corner")

    unannotated = int(only_match(r"^Found (\d+) unannotated drivers\.\s*$", log,
                                 f"{name} log, parasitic annotation"))
    floating = int(only_match(r"^floating drivers (\d+)\s*$", log, f"{name} log, floating drivers"))
    if unannotated != floating:
        raise FlowReportError(f"{name} log: {unannotated - floating} driven nets lack parasitics")

    # check_setup prints nothing when every path is constrained
    checks = only_match(r"^floating drivers \d+\s*\n((?:.*\n)*?)check_setup done\s*$", log,
                        f"{name} log, check_setup")
    if checks.strip():
        raise FlowReportError(f"{name} log: check_setup reports {checks.strip().splitlines()[0]}")

    setup = only_match(rf"^worst slack max ({NUMBER})\s*$", log, f"{name} log, setup slack")
    hold = only_match(rf"^worst slack min ({NUMBER})\s*$", log, f"{name} log, hold slack")
    cells, area = only_match(rf"^logic cells (\d+) area ({NUMBER}) um\^2\s*$", log,
                             f"{name} log, cell area")
    width, height = only_match(rf"^die ({NUMBER}) x ({NUMBER}) um\s*$", log, f"{name} log, die")
    return Corner(name, float(setup), float(hold), int(cells), float(area),
                  float(width), float(height))


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from error


def figures(route_log, drc_report, corners):
    """All figures in print order, from the texts of the reports."""
    if [name for name, _, _ in corners] != ["slow", "fast"]:
        raise FlowReportError("expected the slow corner and then the fast one")
    timed = [corner_figures(name, log) for name, log, _ in corners]
    slow, fast = timed
    size = (slow.cells, slow.area_um2, slow.die_width_um, slow.die_height_um)
    if size != (fast.cells, fast.area_um2, fast.die_width_um, fast.die_height_um):
        raise FlowReportError("the corners read different layouts")
    result = {
        "route_violations": route_violations(route_log, drc_report),
        "derate_pct": min(derate_pct(sdc) for _, _, sdc in corners),
    }
    for corner in timed:
        result[f"setup_slack_{corner.name}_ns"] = corner.setup_slack_ns
        result[f"hold_slack_{corner.name}_ns"] = corner.hold_slack_ns
    result.update(cells=slow.cells, area_um2=slow.area_um2,
                  die_width_um=slow.die_width_um, die_height_um=slow.die_height_um)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dowchop.flow_report")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--corner", nargs=3, action="append", required=True,
                        metavar=("NAME", "LOG", "SDC"))
    args = parser.parse_args(argv)
    try:
        corners = [(name, read_text(log), read_text(sdc)) for name, log, sdc in args.corner]
        result = figures(read_text(args.route_log), read_text(args.drc), corners)
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
