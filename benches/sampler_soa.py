#!/usr/bin/env python3
"""Largest voltage across any two terminals of each bootstrap device of the sampler, from the sampler bench."""

import os
import sys
from itertools import combinations
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_lib import MeasureError, read_wrdata  # noqa: E402

# columns of soa.dat, as the sampler bench writes them
NODES = ["vdd", "vss", "top", "mid", "gate", "gate_c", "cap_top", "cap_bot", "pgate", "phi", "phi_b"]

# BOOTSTRAP DEVICES
# terminals in the schematic's order: drain gate source body, or the capacitor's two plates
DEVICES = {
    "cb": ["cap_top", "cap_bot"],
    "mnb1": ["cap_bot", "phi_b", "vss", "vss"],
    "mpb2": ["cap_top", "gate", "vdd", "cap_top"],
    "mpb3": ["gate", "pgate", "cap_top", "cap_top"],
    "mpb4": ["pgate", "gate_c", "vdd", "vdd"],
    "mpb5": ["cap_bot", "phi_b", "pgate", "pgate"],
    "mnb6": ["cap_bot", "gate", "mid", "cap_bot"],
    "mnb7": ["gate", "vdd", "gate_c", "gate_c"],
    "mnb8": ["gate_c", "phi_b", "vss", "vss"],
    "mpb9": ["gate_c", "phi_b", "vdd", "vdd"],
    "cgc": ["gate_c", "vss"],
    "msw": ["top", "gate", "mid", "cap_bot"],
}

RUN_END = 21.149e-6


def terminal_max(columns, terminals):
    """Largest |V(a) - V(b)| over time and over every pair of the device's terminals."""
    pairs = [(a, b) for a, b in combinations(terminals, 2) if a != b]
    if not pairs:
        raise MeasureError(f"{terminals} has no two distinct terminals")
    worst = None
    for a, b in pairs:
        if a not in columns or b not in columns:
            raise MeasureError(f"no waveform of {a if a not in columns else b}")
        if len(columns[a]) != len(columns[b]) or not columns[a]:
            raise MeasureError(f"waveforms of {a} and {b} differ in length or are empty")
        largest = max(abs(x - y) for x, y in zip(columns[a], columns[b]))
        worst = largest if worst is None else max(worst, largest)
    return worst


def ratings(path, run_end=RUN_END):
    """Per device, its largest terminal-to-terminal voltage over the whole run."""
    time, columns = read_wrdata(path, NODES)
    if time[-1] < run_end:
        raise MeasureError(f"{path} ends at {time[-1] * 1e6:.3f} us, before the sweep's end")
    return {name: terminal_max(columns, terminals) for name, terminals in DEVICES.items()}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set: run this through signoff")
    found = ratings(Path(folder) / "soa.dat")
    for name, volts in found.items():
        print(f"soa_{name}_v = {volts:.3f}")
    print(f"soa_max_v = {max(found.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"sampler_soa: {error}", file=sys.stderr)
        sys.exit(1)
