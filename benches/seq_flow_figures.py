"""Figures of the sequencer's flow run, read from its own logs and reports."""

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DESIGN = Path("sky130hd") / "sequencer" / "base"


class FlowReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from None


def route_violations(log):
    """Violations left by detailed routing: the count of its last iteration."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log, re.MULTILINE)
    if not counts:
        raise FlowReportError("the route log has no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowReportError("the route log does not say that detailed routing completed")
    return int(counts[-1])


def corner_slacks(report):
    """Worst slack of all path groups, for each corner and side (max, min)."""
    slacks = {}
    section = None
    for number, line in enumerate(report.splitlines(), 1):
        words = line.split()
        if not words or set(line.strip()) == {"-"} or words == ["Group", "Slack"]:
            continue
        if words[0] == "corner":
            if len(words) != 3 or words[2] not in ("max", "min"):
                raise FlowReportError(f"line {number} of the corner report: {line.strip()!r}")
            section = (words[1], words[2])
            if section in slacks:
                raise FlowReportError(f"corner {section[0]} {section[1]} is reported twice")
            slacks[section] = []
            continue
        if section is None or len(words) != 2:
            raise FlowReportError(f"line {number} of the corner report: {line.strip()!r}")
        try:
            slacks[section].append(float(words[1]))
        except ValueError:
            raise FlowReportError(f"line {number} of the corner report: {line.strip()!r}") from None
    for section, values in slacks.items():
        if not values:
            raise FlowReportError(f"corner {section[0]} {section[1]} has no path group")
    return {section: min(values) for section, values in slacks.items()}


def worst_slacks(report, corners=CORNERS):
    """Setup and hold slack, each the worst over the given corners."""
    slacks = corner_slacks(report)
    missing = [f"{corner} {side}" for corner in corners for side in ("max", "min")
               if (corner, side) not in slacks]
    if missing:
        raise FlowReportError(f"the corner report lacks {', '.join(missing)}")
    setup = min(slacks[(corner, "max")] for corner in corners)
    hold = min(slacks[(corner, "min")] for corner in corners)
    return setup, hold


def derate_pct(sdc):
    """The smallest early or late derate on cell and net delays, in percent."""
    found = {}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {word for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) != 1:
            # instance or cell derates are no global figure
            continue
        try:
            factor = float(values[0])
        except ValueError:
            raise FlowReportError(f"unreadable derate: {line.strip()!r}") from None
        sides = [side for side in ("early", "late") if f"-{side}" in flags]
        if len(sides) != 1:
            raise FlowReportError(f"derate without one side: {line.strip()!r}")
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in flags]
        if not kinds and "-cell_check" not in flags:
            kinds = ["cell_delay", "net_delay"]
        margin = (factor - 1) if sides[0] == "late" else (1 - factor)
        for kind in kinds:
            key = (sides[0], kind)
            found[key] = min(found.get(key, margin), margin)
    needed = [(side, kind) for side in ("early", "late") for kind in ("cell_delay", "net_delay")]
    missing = [f"{side} {kind}" for side, kind in needed if (side, kind) not in found]
    if missing:
        raise FlowReportError(f"the SDC has no derate for {', '.join(missing)}")
    return round(100 * min(found[key] for key in needed), 3)


def flow_figures(work):
    work = Path(work)
    violations = route_violations(read(work / "logs" / DESIGN / "5_2_route.log"))
    setup, hold = worst_slacks(read(work / "reports" / DESIGN / "6_finish_corners.rpt"))
    derate = derate_pct(read(work / "results" / DESIGN / "6_final.sdc"))
    return {
        "route_violations": violations,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "derate_pct": derate,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: seq_flow_figures.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        figures = flow_figures(argv[1])
    except FlowReportError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
