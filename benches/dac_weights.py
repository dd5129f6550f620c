#!/usr/bin/env python3
"""The DAC's bit weights and carry errors in units of Cu, from the charges that the dac_carry deck prints.

The deck steps B1-B10 and then TRM up and down, one at a time, with TOP held at VREF, and prints for input k
(0 for B1 ... 9 for B10, 10 for TRM) the charge that TOP's source gave after the rising and after the falling
edge: `charge k q_up q_down`. The input's capacitance is half the difference of the two, so a coupling that is
the same on both edges cancels, and the swing, the same for every input, cancels in the ratios:

    C_k = (q_up - q_down) / 2        Cu = (C_1 + ... + C_10 + C_TRM) / 1024
    weight_k = C_k / Cu              (2^(10-k) for a binary array)
    carry_k = |C_k - (C_(k+1) + ... + C_10) - Cu| / Cu
    carry_error_cu = max over k = 1..10 of carry_k,   trm_error_cu = |C_TRM - Cu| / Cu
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_lib import MeasureError  # noqa: E402

BITS = 10
INPUTS = BITS + 1   # B1-B10, then TRM
UNITS = 1024        # units in the array: 512 + 256 + ... + 1 + TRM


def read_charges(text):
    """[(q_up, q_down)] for inputs 0..10 from the deck's `charge` lines; anything missing or garbled fails."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != ["charge"]:
            continue
        if len(fields) != 4:
            raise MeasureError(f"unparsed line {line.strip()!r}")
        try:
            k = int(fields[1])
            up, down = float(fields[2]), float(fields[3])
        except ValueError:
            raise MeasureError(f"unparsed line {line.strip()!r}") from None
        if not 0 <= k < INPUTS:
            raise MeasureError(f"input {k} out of range in {line.strip()!r}")
        if k in found:
            raise MeasureError(f"input {k} printed twice")
        found[k] = (up, down)
    missing = [k for k in range(INPUTS) if k not in found]
    if missing:
        raise MeasureError(f"no charge printed for input(s) {missing}")
    return [found[k] for k in range(INPUTS)]


def weights(charges):
    """(weights of B1-B10 in Cu, weight of TRM in Cu). The sign is taken from the array's total charge."""
    if len(charges) != INPUTS:
        raise MeasureError(f"{len(charges)} inputs, {INPUTS} expected")
    caps = [(up - down) / 2 for up, down in charges]
    total = sum(caps)
    if total == 0:
        raise MeasureError("the array gave no charge")
    cu = total / UNITS
    ratio = [c / cu for c in caps]
    return ratio[:BITS], ratio[BITS]


def carry_errors(bits):
    """|C_k - (sum of the lower bits) - Cu| / Cu for k = 1..10, from the weights in Cu."""
    return [abs(bits[k] - sum(bits[k + 1:]) - 1.0) for k in range(BITS)]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set: run this through signoff")
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} was not written")
    bits, trm = weights(read_charges(log.read_text()))
    errors = carry_errors(bits)
    for k, value in enumerate(bits, 1):
        print(f"weight_{k} = {value:.4f}")
    print(f"weight_trm = {trm:.4f}")
    for k, value in enumerate(errors, 1):
        print(f"carry_{k}_cu = {value:.4f}")
    print(f"carry_error_cu = {max(errors):.4f}")
    print(f"trm_error_cu = {abs(trm - 1.0):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"dac_weights: {error}", file=sys.stderr)
        sys.exit(1)
