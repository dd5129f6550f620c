#!/usr/bin/env python3
"""Input-referred comparator threshold at each of the 64 trim codes, and the trim's reach and steps.

The search of benches/cmp_trim.inc runs in parts of consecutive codes, one ngspice process a part, one after the
other, so that a run holds one core and the sign-off's job count sets how many run at once; the thresholds of all
parts are then joined into one curve. Options:
    --include FILE   a neighbour's netlist the deck needs (the comparator's schematic, for the trim's own sign-off)
    --codes LIST     only these runs of codes, such as 0-3,15-16,60-63: the largest step between measured
                     neighbours and the reach, for short runs at the temperature ends
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_lib import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CODES = 64
PARTS = 4
MIDDLE = 32
STEP_GUESS = 0.4e-3  # a first centre for each part's search, V a code; the search widens from there


# MEASUREMENT

def read_part(text, first, stop):
    """Thresholds in mV of codes first..stop-1 and the pass count, from one part's ngspice output."""
    found, passes = {}, None
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["code"]:
            if len(fields) != 4 or fields[2] != "vos":
                raise MeasureError(f"unparsed line {line.strip()!r}")
            try:
                code, vos = int(fields[1]), float(fields[3])
            except ValueError:
                raise MeasureError(f"unparsed line {line.strip()!r}") from None
            if code in found:
                raise MeasureError(f"code {code} printed twice")
            found[code] = vos
        elif line.startswith("passes="):
            try:
                passes = int(float(line.split("=", 1)[1]))
            except ValueError:
                raise MeasureError(f"unparsed line {line.strip()!r}") from None
    if sorted(found) != list(range(first, stop)):
        raise MeasureError(f"codes {first}-{stop - 1} expected, {sorted(found)} printed")
    if passes is None:
        raise MeasureError("no pass count printed")
    return found, passes


def trim_figures(thresholds):
    """Reach, steps and DNL of a full curve {code: threshold in mV}."""
    if sorted(thresholds) != list(range(CODES)):
        raise MeasureError(f"{len(thresholds)} codes, {CODES} expected")
    th = [thresholds[k] for k in range(CODES)]
    steps = [b - a for a, b in zip(th, th[1:])]
    mean = (th[-1] - th[0]) / (CODES - 1)
    if mean <= 0:
        raise MeasureError(f"the threshold falls from code 0 to code 63 ({th[0]:.3f} to {th[-1]:.3f} mV)")
    return {
        "vos0_mv": th[0],
        "vos63_mv": th[-1],
        "cover_mv": min(-th[0], th[-1]),
        "step_max_mv": max(steps),
        "step_min_mv": min(steps),
        "step_mean_mv": mean,
        "trim_dnl_pct": 100 * max(abs(s / mean - 1) for s in steps),
    }


def short_figures(thresholds, ranges):
    """Largest step between measured neighbours and the reach, from runs of codes {code: mV}.

    The runs must start at code 0 and end at code 63, so that the reach is measured."""
    for first, stop in ranges:
        if stop - first < 2:
            raise MeasureError(f"the run {first}-{stop - 1} holds no step")
        missing = [k for k in range(first, stop) if k not in thresholds]
        if missing:
            raise MeasureError(f"codes {missing} missing")
    if ranges[0][0] != 0 or ranges[-1][1] != CODES:
        raise MeasureError("the runs must include codes 0 and 63")
    steps = [thresholds[k + 1] - thresholds[k] for first, stop in ranges for k in range(first, stop - 1)]
    if thresholds[CODES - 1] <= thresholds[0]:
        raise MeasureError(f"the threshold falls from code 0 to code 63 ({thresholds[0]:.3f} to "
                           f"{thresholds[CODES - 1]:.3f} mV)")
    return {
        "vos0_mv": thresholds[0],
        "vos63_mv": thresholds[CODES - 1],
        "cover_mv": min(-thresholds[0], thresholds[CODES - 1]),
        "step_max_mv": max(steps),
        "step_min_mv": min(steps),
    }


def code_runs(text):
    """[(first, stop)] from "0-3,15-16,60-63", in rising order with no overlap."""
    ranges = []
    for item in text.split(","):
        bounds = item.strip().split("-")
        try:
            first, last = (int(bounds[0]), int(bounds[-1])) if len(bounds) in (1, 2) else (None, None)
        except ValueError:
            first = None
        if first is None or not 0 <= first <= last < CODES:
            raise MeasureError(f"unreadable run of codes {item!r}")
        if ranges and first < ranges[-1][1]:
            raise MeasureError(f"run {item!r} overlaps or precedes the one before it")
        ranges.append((first, last + 1))
    return ranges


def parts(count=PARTS, codes=CODES):
    """(first, stop) of each part, consecutive and covering every code."""
    size = -(-codes // count)
    return [(first, min(first + size, codes)) for first in range(0, codes, size)]


# RUNS

def part_deck(first, stop, header, netlist, includes):
    lines = [f"cmp_trim: thresholds at trim codes {first} to {stop - 1}", "", "* INCLUDE",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in includes]
    centre = (first - MIDDLE) * STEP_GUESS
    lines += ["", f".param code_first={first} code_stop={stop} center_first={centre:.6g}",
              f".include {ROOT / 'benches' / 'cmp_trim.inc'}", ".end"]
    return "\n".join(lines) + "\n"


def run_part(workdir, first, stop, header, netlist, includes):
    name = f"cmp_trim_{first:02d}"
    (workdir / f"{name}.sp").write_text(part_deck(first, stop, header, netlist, includes))
    with open(workdir / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (workdir / f"{name}.log").read_text()
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited {result.returncode} on {name}; see {workdir / name}.log")
    for marker in ("simulation(s) aborted", "Timestep too small", "doAnalyses: TRAN", "no flip at code", "failed!",
                   "no such variable"):
        if marker in text:
            raise MeasureError(f"ngspice failed on {name} ({marker}); see {workdir / name}.log")
    return read_part(text, first, stop)


def trim_curve(workdir, header, netlist, includes=(), ranges=None):
    """Thresholds in mV at every code (or the given runs) and the total pass count, the parts one after the other."""
    ranges = ranges or parts()
    results = [run_part(workdir, first, stop, header, netlist, includes) for first, stop in ranges]
    thresholds, passes = {}, 0
    for found, count in results:
        thresholds.update(found)
        passes += count
    return thresholds, passes


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--include", action="append", default=[], help="a netlist the deck needs")
    parser.add_argument("--codes", help="runs of codes to measure, such as 0-3,15-16,60-63")
    args = parser.parse_args()
    ranges = code_runs(args.codes) if args.codes else None
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set: run this through signoff")
    includes = [str(ROOT / os.path.expandvars(path)) for path in args.include]
    for path in includes:
        if not Path(path).is_file():
            raise MeasureError(f"{path} is missing")
    thresholds, passes = trim_curve(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                                    os.environ["SIGNOFF_NETLIST"], includes, ranges)
    print(f"passes = {passes}")
    figures = short_figures(thresholds, ranges) if ranges else trim_figures(thresholds)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for code in sorted(thresholds):
        print(f"vos_{code}_mv = {thresholds[code]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"cmp_trim: {error}", file=sys.stderr)
        sys.exit(1)
