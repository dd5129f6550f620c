#!/usr/bin/env python3
"""Figures of the controller's run through the stock OpenROAD flow.

    python3 flow/flow_figures.py [WORK]      (WORK: the flow's WORK_HOME, build/flow by default)

Prints on stdout:

    route_violations = N   detailed router's violations at the end of routing (its log and its DRC report must
                           agree) plus antenna nets left after it
    setup_slack_ns = X     worse of the slow and fast corners
    hold_slack_ns = Y      likewise

The flow repairs both corners in one session, where a generated clock's latency mixes them, so the slacks are
timed afresh, one corner a session, in OpenSTA: the routed netlist, the flow's own extraction, the Liberty file
that the flow's final stage read for that corner, and the committed SDC with its 5 % derate (flow/sta_corner.tcl).
Any missing report, corner or line that does not parse stops the script with a message on stderr and exit 1.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
CORNERS = ("slow", "fast")
PLACE = "sky130hd/sar_ctrl/base"
NUMBER = r"-?\d+(?:\.\d+)?"


class FigureError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def route_violations(log):
    """Violations left by the detailed router: its last DRC count plus the last antenna net count after it."""
    drc = None
    antenna = None
    complete = False
    for line in log.splitlines():
        if "Number of violations" in line:
            found = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", line.strip())
            if not found:
                raise FigureError(f"route log: cannot read the line {line.strip()!r}")
            drc = int(found.group(1))
            antenna = None  # an antenna check counts only after the last routing pass
        elif "DRT-0198" in line:
            complete = True
        elif "ANT-0002" in line:
            found = re.fullmatch(r"\[INFO ANT-0002\] Found (\d+) net violations\.", line.strip())
            if not found:
                raise FigureError(f"route log: cannot read the line {line.strip()!r}")
            antenna = int(found.group(1))
    if drc is None:
        raise FigureError("route log: no violation count from the detailed router")
    if not complete:
        raise FigureError("route log: the detailed router did not complete")
    if antenna is None:
        raise FigureError("route log: no antenna check after the last routing pass")
    return drc, antenna


def drc_report_count(report):
    """Violations listed in the detailed router's final DRC report (empty when there are none)."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith(("\t", " ")):
            raise FigureError(f"DRC report: cannot read the line {line.strip()!r}")
    return count


def total_violations(log, report):
    drc, antenna = route_violations(log)
    listed = drc_report_count(report)
    if listed != drc:
        raise FigureError(f"the route log counts {drc} violations and the DRC report lists {listed}")
    return drc + antenna


def corner_libraries(log):
    """{corner: [Liberty files]} as the flow's log records its read_liberty commands."""
    libraries = {}
    for line in log.splitlines():
        if line.startswith("read_liberty"):
            found = re.fullmatch(r"read_liberty -corner (\S+) (\S+)", line.strip())
            if not found:
                raise FigureError(f"flow log: cannot read the line {line.strip()!r}")
            libraries.setdefault(found.group(1), []).append(found.group(2))
    for corner in CORNERS:
        if corner not in libraries:
            raise FigureError(f"flow log: the flow read no Liberty file for the {corner} corner")
    return libraries


def corner_slacks(text, corner):
    """(setup, hold) worst slacks in ns from one corner's OpenSTA output."""
    named = None
    slack = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("Error"):
            raise FigureError(f"{corner}: OpenSTA stopped: {line}")
        if line.startswith("corner"):
            found = re.fullmatch(r"corner (\S+)", line)
            if not found:
                raise FigureError(f"{corner}: cannot read the line {line!r}")
            named = found.group(1)
        elif line.startswith("worst slack"):
            found = re.fullmatch(rf"worst slack (max|min) ({NUMBER})", line)
            if not found:
                raise FigureError(f"{corner}: cannot read the line {line!r}")
            if found.group(1) in slack:
                raise FigureError(f"{corner}: two lines for the worst {found.group(1)} slack")
            slack[found.group(1)] = float(found.group(2))
    if named != corner:
        raise FigureError(f"{corner}: the OpenSTA output is for corner {named}, not {corner}")
    for side, check in (("max", "setup"), ("min", "hold")):
        if side not in slack:
            raise FigureError(f"{corner}: no worst {check} slack")
    return slack["max"], slack["min"]


def worst(slacks):
    """(setup, hold): the worse of the corners; every corner of CORNERS must be there."""
    for corner in CORNERS:
        if corner not in slacks:
            raise FigureError(f"no slack for the {corner} corner")
    return (min(slacks[corner][0] for corner in CORNERS), min(slacks[corner][1] for corner in CORNERS))


def figure_lines(violations, slacks):
    setup, hold = worst(slacks)
    return [f"route_violations = {violations}", f"setup_slack_ns = {setup:.3f}", f"hold_slack_ns = {hold:.3f}"]


def run_sta(corner, libraries, results, out):
    if len(libraries) != 1:
        raise FigureError(f"{corner}: expected one Liberty file, the flow read {len(libraries)}")
    for name in ("6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise FigureError(f"missing {results / name}: did the flow finish?")
    env = dict(os.environ, CORNER=corner, LIB=libraries[0], NETLIST=str(results / "6_final.v"),
               SPEF=str(results / "6_final.spef"), SDC=str(FLOW_DIR / "sar_ctrl.sdc"),
               REPORT=str(out / f"{corner}.rpt"))
    run = subprocess.run(["sta", "-no_init", "-exit", str(FLOW_DIR / "sta_corner.tcl")], env=env,
                         capture_output=True, text=True)
    (out / f"{corner}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise FigureError(f"{corner}: OpenSTA exited with {run.returncode}; see {out / (corner + '.log')}")
    return run.stdout


def main(argv):
    work = Path(argv[1] if len(argv) > 1 else "build/flow").resolve()
    logs, results = work / "logs" / PLACE, work / "results" / PLACE
    reports = work / "reports" / PLACE
    violations = total_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    libraries = corner_libraries(read(logs / "6_report.log"))
    out = work / "sta"
    out.mkdir(parents=True, exist_ok=True)
    slacks = {corner: corner_slacks(run_sta(corner, libraries[corner], results, out), corner)
              for corner in CORNERS}
    print("\n".join(figure_lines(violations, slacks)))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        sys.exit(1)
