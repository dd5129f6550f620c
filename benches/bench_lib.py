"""Helpers shared by the bench scripts: one error type, ngspice wrdata reading, waveform crossings and values,
PWL text, the DAC's unit counts from a netlist and values from the sign-off header."""

import re
from pathlib import Path

STEPS = 10


class MeasureError(Exception):
    """A measurement that cannot be made: a missing or garbled input, or a run that did not finish."""


# WAVEFORMS

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: (time, value) pairs, one pair a vector, after linearize."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    time, columns = [], {name: [] for name in names}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {2 * len(names)}")
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        time.append(values[0])
        for k, name in enumerate(names):
            columns[name].append(values[2 * k + 1])
    if len(time) < 2:
        raise MeasureError(f"{path} holds no waveform")
    return time, columns


def crossings(time, values, level, rising=True):
    """Times where a waveform crosses a level in one direction, linearly interpolated."""
    found = []
    for k in range(1, len(time)):
        a, b = values[k - 1], values[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            found.append(time[k - 1] + (level - a) / (b - a) * (time[k] - time[k - 1]))
    return found


def value_at(time, values, t):
    if not time[0] <= t <= time[-1]:
        raise MeasureError(f"time {t:.4g} s is outside the waveform")
    lo, hi = 0, len(time) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if time[mid] <= t:
            lo = mid
        else:
            hi = mid
    if time[hi] == time[lo]:
        return values[lo]
    return values[lo] + (values[hi] - values[lo]) * (t - time[lo]) / (time[hi] - time[lo])


# DECKS

def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v}" for t, v in points) + ")"


# NETLIST AND HEADER

def dac_units(netlist_text):
    """Unit capacitors on each bottom plate of sar_dac: {1..10: count, 'trm': count}. Dummy units, with both
    plates on one net, are skipped; any other unit must lie between TOP and a bottom plate."""
    match = re.search(r"(?ims)^\.subckt\s+sar_dac\s.*?^\.ends", netlist_text)
    if not match:
        raise MeasureError("no sar_dac subcircuit in the netlist")
    counts = {}
    for line in match.group(0).splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][:1] in "xX" and "cap_mim_m3_1" in line:
            if fields[1].upper() == fields[2].upper():
                continue  # a dummy unit, both plates on one net (as a layout writes them): it holds no charge
            plate = fields[2].lower()
            if fields[1].upper() != "TOP" or not plate.startswith("bot"):
                raise MeasureError(f"unit {fields[0]} is not between TOP and a bottom plate")
            key = plate[3:]
            counts[key] = counts.get(key, 0) + 1
    expected = [str(k) for k in range(1, STEPS + 1)] + ["t"]
    if sorted(counts) != sorted(expected):
        raise MeasureError(f"bottom plates {sorted(counts)}, expected bot1-bot10 and botT")
    return {**{k: counts[str(k)] for k in range(1, STEPS + 1)}, "trm": counts["t"]}


def header_value(header_text, name):
    match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*([-+0-9.eE]+)", header_text)
    if not match:
        raise MeasureError(f"no .param {name} in the header")
    return float(match.group(1))


def parameter_text(p):
    lines = ["# model parameters from the block simulations of this run (benches/model.py)"]
    for name, value in p.items():
        lines.append(f"{name} {value:.9g}" if isinstance(value, float) else f"{name} {value}")
    return "\n".join(lines) + "\n"
