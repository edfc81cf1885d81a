"""Figures of the sequencer's OpenROAD run: slack at each liberty corner and the router's violations.

Run as python3 -m matlo.flowreport WORK, where WORK is the flow's build folder that flow/run.sh fills.
Prints nothing and exits non-zero when a report is missing or a line cannot be read.
"""

import math
import pathlib
import re
import sys

CORNERS = ("slow", "fast")
CORNER_FIGURES = ("constraint_problems", "setup_slack_ns", "hold_slack_ns", "electrical_violations", "cells", "cell_area_um2")
RUN = pathlib.Path("ihp-sg13g2/matlo_seq/base")

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
DRC_LINES = (
    re.compile(r"^\s*violation type: \S.*$"),
    re.compile(r"^\s*srcs:.*$"),
    re.compile(r"^\s*bbox = \( [^,]+, [^)]+ \) - \( [^,]+, [^)]+ \) on Layer \S+$"),
)
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class ReportError(RuntimeError):
    pass


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def corner_figures(path):
    """{name: value} from the timing session's own figure file, every expected name present and finite."""
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise ReportError(f"{path}:{number}: unreadable line {line!r}")
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ReportError(f"{path}:{number}: {name} is not a number ({word!r})") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: {name} is {word}, so nothing was timed")
        if name in found:
            raise ReportError(f"{path}:{number}: {name} appears twice")
        found[name] = value
    if missing := [name for name in CORNER_FIGURES if name not in found]:
        raise ReportError(f"{path} lacks {', '.join(missing)}")
    if found["constraint_problems"]:
        # an input without a delay or an unclocked register leaves paths out of the slack
        raise ReportError(f"{path}: the constraints leave {found['constraint_problems']:.0f} problems, see check_setup's report")
    return found


def drc_markers(path):
    """Violations in the detailed router's report, which lists each in three lines."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) % 3:
        raise ReportError(f"{path} ends inside a violation")
    for number, line in enumerate(lines):
        if not DRC_LINES[number % 3].match(line):
            raise ReportError(f"{path}: unreadable line {line!r}")
    return len(lines) // 3


def last_count(pattern, path, what):
    counts = pattern.findall(read_text(path))
    if not counts:
        raise ReportError(f"{path} has no count of {what}")
    return int(counts[-1])


def summary(corners, drc, antenna):
    """The figures to print, with the worst slack over every corner and check."""
    figures = {}
    for corner, found in corners.items():
        figures[f"setup_slack_{corner}_ns"] = found["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = found["hold_slack_ns"]
        figures[f"electrical_violations_{corner}"] = int(found["electrical_violations"])
    first = corners[CORNERS[0]]
    figures["cells"] = int(first["cells"])
    figures["cell_area_um2"] = first["cell_area_um2"]
    figures["route_drc"] = drc
    figures["antenna_nets"] = antenna
    figures["slack_ns"] = min(min(found["setup_slack_ns"], found["hold_slack_ns"]) for found in corners.values())
    figures["violations"] = drc + antenna
    return figures


def collect(work):
    work = pathlib.Path(work)
    corners = {corner: corner_figures(work / "sta" / f"{corner}.txt") for corner in CORNERS}
    drc = drc_markers(work / "reports" / RUN / "5_route_drc.rpt")
    route_log = work / "logs" / RUN / "5_2_route.log"
    logged = last_count(ROUTER_COUNT, route_log, "router violations")
    if logged != drc:
        raise ReportError(f"the router logged {logged} violations but its report lists {drc}")
    antenna = last_count(ANTENNA_COUNT, route_log, "antenna violations")
    return summary(corners, drc, antenna)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m matlo.flowreport WORK", file=sys.stderr)
        return 2
    try:
        figures = collect(argv[0])
    except ReportError as error:
        print(f"flowreport: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
