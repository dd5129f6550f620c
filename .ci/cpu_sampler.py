#!/usr/bin/env python3
"""CPU time of each bench of a sign-off run, from the processes that ran in its run folders.

Every half second the sampler reads /proc: each process's own user and system time and its working folder.
A process counts towards the bench whose run folder (build/signoff/NAME/spec/BENCH/...) it works in, or towards
the first two folders of its working folder below the project. A process that ends between two samples loses
the time since the last one, at most half a second."""

import os
import signal
import sys
import time
from pathlib import Path

PERIOD_S = 0.5


class SampleError(Exception):
    pass


# READING /proc

def parse_stat(text, ticks):
    """(start time in ticks, own CPU seconds) from the text of /proc/PID/stat."""
    close = text.rfind(")")
    if close < 0:
        raise SampleError(f"unparsed stat line {text[:60]!r}")
    fields = text[close + 2:].split()
    # fields[0] is the state, field 3 of the file; utime and stime are fields 14 and 15, starttime 22
    try:
        utime, stime, start = int(fields[11]), int(fields[12]), int(fields[19])
    except (IndexError, ValueError):
        raise SampleError(f"unparsed stat line {text[:60]!r}") from None
    return start, (utime + stime) / ticks


def sample(proc, ticks):
    """{(pid, start): (working folder, CPU seconds)} of every process that can be read."""
    found = {}
    for entry in Path(proc).iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
            cwd = os.readlink(entry / "cwd")
        except OSError:
            continue  # ended, or not ours to read
        start, cpu = parse_stat(stat, ticks)
        found[(int(entry.name), start)] = (cwd, cpu)
    return found


# ATTRIBUTION

def bucket(cwd, root):
    """Where a process's time goes: CONFIG/BENCH for a run folder, else the first two folders under root."""
    try:
        parts = Path(cwd).resolve().relative_to(Path(root).resolve()).parts
    except ValueError:
        return None
    if len(parts) >= 5 and parts[:2] == ("build", "signoff") and parts[3] == "spec":
        return f"{parts[2]}/{parts[4]}"
    if len(parts) >= 3 and parts[:2] == ("build", "signoff"):
        return f"{parts[2]}/{parts[3]}" if len(parts) >= 4 else parts[2]
    return "/".join(parts[:2]) if parts else "."


class Ledger:
    """The largest CPU time seen for each process, and its folder."""

    def __init__(self, root):
        self.root = root
        self.seen = {}

    def add(self, found):
        for key, (cwd, cpu) in found.items():
            where = bucket(cwd, self.root)
            if where is None:
                continue
            old = self.seen.get(key)
            if old is None or cpu > old[1]:
                self.seen[key] = (where, cpu)

    def table(self):
        """{bucket: CPU seconds}, largest first."""
        totals = {}
        for where, cpu in self.seen.values():
            totals[where] = totals.get(where, 0.0) + cpu
        return dict(sorted(totals.items(), key=lambda item: -item[1]))


def report(totals):
    lines = [f"{'where':<36} {'CPU':>9}"]
    lines += [f"{where:<36} {cpu / 60:>7.1f} m" for where, cpu in totals.items()]
    lines.append(f"{'total':<36} {sum(totals.values()) / 60:>7.1f} m")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: cpu_sampler.py PROJECT_ROOT REPORT (runs until SIGTERM, then writes REPORT)", file=sys.stderr)
        return 2
    root, out = argv[1], Path(argv[2])
    ledger = Ledger(root)
    ticks = os.sysconf("SC_CLK_TCK")
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(1))
    try:
        while not stop:
            ledger.add(sample("/proc", ticks))
            time.sleep(PERIOD_S)
        ledger.add(sample("/proc", ticks))
    except SampleError as error:
        out.write_text(f"cpu_sampler: {error}\n")
        return 1
    out.write_text(report(ledger.table()) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
