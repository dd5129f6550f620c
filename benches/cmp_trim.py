#!/usr/bin/env python3
"""Input-referred comparator threshold at each of the 64 trim codes, and the trim's reach and steps.

The search of benches/cmp_trim.inc runs in parts of consecutive codes, one ngspice process a part, side by side;
the thresholds of all parts are then joined into one curve. Options:
    --include FILE   a neighbour's netlist the deck needs (the comparator's schematic, for the trim's own sign-off)
"""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CODES = 64
PARTS = 4
MIDDLE = 32
STEP_GUESS = 0.4e-3  # a first centre for each part's search, V a code; the search widens from there


class MeasureError(Exception):
    pass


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
    for marker in ("simulation(s) aborted", "Timestep too small", "doAnalyses: TRAN", "no flip at code"):
        if marker in text:
            raise MeasureError(f"ngspice failed on {name} ({marker}); see {workdir / name}.log")
    return read_part(text, first, stop)


def trim_curve(workdir, header, netlist, includes=()):
    """Thresholds in mV at every code and the total pass count, the parts run side by side."""
    ranges = parts()
    with ThreadPoolExecutor(max_workers=len(ranges)) as pool:
        results = list(pool.map(lambda r: run_part(workdir, r[0], r[1], header, netlist, includes), ranges))
    thresholds, passes = {}, 0
    for found, count in results:
        thresholds.update(found)
        passes += count
    return thresholds, passes


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--include", action="append", default=[], help="a netlist the deck needs")
    args = parser.parse_args()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set: run this through signoff")
    includes = [str(ROOT / os.path.expandvars(path)) for path in args.include]
    for path in includes:
        if not Path(path).is_file():
            raise MeasureError(f"{path} is missing")
    thresholds, passes = trim_curve(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                                    os.environ["SIGNOFF_NETLIST"], includes)
    print(f"passes = {passes}")
    for name, value in trim_figures(thresholds).items():
        print(f"{name} = {value:.4f}")
    for code in range(CODES):
        print(f"vos_{code}_mv = {thresholds[code]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"cmp_trim: {error}", file=sys.stderr)
        sys.exit(1)
