#!/usr/bin/env python3
"""lilsarcal's supply converting and in standby: the supply and standby decks, run side by side.

Both decks simulate the whole macro with the controller as the flow routes it (build/ctrl/sar_ctrl.spice), its
kit cells extracted, about an hour of CPU each. As two benches, signoff would start the standby's run, whose row is
the project's, only after every run of the specification's rows, and it would end last. Here both start together,
each ngspice on one core, and the run takes the longer of the two:
    benches/supply.sp     converting at 1 MS/s: VDD and VREF current over the second frame after EN rises
    benches/standby.sp    EN low and CLK running: VDD current once a frame with EN low has ended
Each deck gets the sign-off's header and netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) after its title line and the
project's root for $ROOT. The decks' echoed `name = value` lines are printed, and cpu_s, the two runs' CPU.
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_lib import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("supply", "standby")
FAILURES = ("simulation(s) aborted", "Timestep too small", "doAnalyses: TRAN")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
FAILED_MEASURE = re.compile(r"^\s*meas\s+\w+\s+(\w+)\s.*failed!", re.I)
# The standby deck looks for a second frame, which must not come: that measure fails in a good run
MAY_FAIL = {"second_frame"}


def deck_text(deck, header, netlist, root=ROOT):
    """A deck with the sign-off's header and netlist included after its title line, $ROOT set."""
    lines = deck.replace("$ROOT", str(root)).splitlines()
    if not lines:
        raise MeasureError("empty deck")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def figures(text):
    """{name: value} of the `name = value` lines that a deck echoed; a name twice, or a value that is not a
    number, fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{name} = {word!r} is not a number") from None
        if name in found:
            raise MeasureError(f"{name} printed twice")
        found[name] = value
    return found


def failed_measures(text, may_fail=MAY_FAIL):
    """Measures that ngspice reports as failed, less those a good run may fail."""
    found = []
    for line in text.splitlines():
        match = FAILED_MEASURE.match(line)
        if match and match.group(1).lower() not in may_fail:
            found.append(match.group(1).lower())
    return found


def run_side_by_side(workdir, decks):
    """Runs {name: deck text} in ngspice at once, one process each; {name: output}. Any run that exits non-zero,
    reports a failed analysis or fails a measure that a good run does not, fails, once all have ended."""
    workdir = Path(workdir)
    started = []
    for name, text in decks.items():
        (workdir / f"{name}.sp").write_text(text)
        log = open(workdir / f"{name}.log", "w")
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=log,
                                   stderr=subprocess.STDOUT)
        started.append((name, process, log))
    outputs, errors = {}, []
    for name, process, log in started:
        status = process.wait()
        log.close()
        output = (workdir / f"{name}.log").read_text()
        failed = [marker for marker in FAILURES if marker in output]
        failed += [f"measure {measure} failed" for measure in failed_measures(output)]
        if status != 0 or failed:
            tail = " | ".join(output.strip().splitlines()[-3:])
            errors.append(f"{name} deck: ngspice exited {status}{' (' + failed[0] + ')' if failed else ''}: "
                          f"{tail}; see {workdir / name}.log")
        outputs[name] = output
    if errors:
        raise MeasureError("; ".join(errors))
    return outputs


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set: run this through signoff")
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    controller = ROOT / "build" / "ctrl" / "sar_ctrl.spice"
    if not controller.is_file():
        raise MeasureError(f"{controller} is missing: run make all")
    decks = {name: deck_text((ROOT / "benches" / f"{name}.sp").read_text(), header, netlist) for name in DECKS}
    outputs = run_side_by_side(workdir, decks)
    found = {}
    for name in DECKS:
        for figure, value in figures(outputs[name]).items():
            if figure in found:
                raise MeasureError(f"{figure} printed by two decks")
            found[figure] = value
    for figure, value in found.items():
        print(f"{figure} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"supply: {error}", file=sys.stderr)
        sys.exit(1)
