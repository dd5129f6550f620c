#!/usr/bin/env python3
"""The real-number model run once on the DAC's unit counts alone: its DNL, INL and SNDR with every other term ideal.

The unit counts come from the sar_dac subcircuit of $SIGNOFF_NETLIST, as in the model bench. Everything else is
ideal, so that the figures show what the unit counts do and nothing more:
    Ctot / Cu     the units' sum (no parasitic on TOP)
    sampling      no lag; kT/C at the corner's temperature, about 0.01 LSB rms on 1024 units of 26.6 fF, is the
                  only noise left
    comparator    no offset, memory or noise; the trim a straight line of 10 uV a code, so that calibration
                  leaves each step within 0.01 LSB (the drawn trim's 0.4 mV steps would leave up to 0.34 LSB)
    mismatch      none in the DAC units or the trim units
One draw, in Icarus and Verilator (model/run_model.py measure).
"""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_lib import MeasureError, dac_units, header_value, parameter_text  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STEPS = 10
TRIM_CODES = 64
TRIM_STEP_V = 10e-6
LAG_INPUTS = [0.05, 0.3, 0.6, 0.9, 1.15]
CU_F = 26.6e-15            # the unit of the model bench at tt; it enters the model's kT/C term only


def ideal_parameters(units, vref, vcal, temperature):
    """The model's parameters: the given unit counts, every other term ideal."""
    p = {"vref": vref, "vcal": vcal, "temperature": temperature, "cu_f": CU_F,
         "ctot_over_cu": float(sum(units[k] for k in range(1, STEPS + 1)) + units["trm"])}
    p.update({f"units_{k}": units[k] for k in range(1, STEPS + 1)})
    p["units_trm"] = units["trm"]
    p["lag_n"] = len(LAG_INPUTS)
    for i, level in enumerate(LAG_INPUTS):
        p[f"lag_vin_{i}"] = level
        p[f"lag_v_{i}"] = 0.0
    p["offset_sigma"] = 0.0
    p.update({f"offset_sys_{k}": 0.0 for k in range(1, STEPS + 1)})
    p["memory_v"] = 0.0
    p["noise_rms"] = 0.0
    p.update({f"trim_v_{k}": (k - TRIM_CODES // 2) * TRIM_STEP_V for k in range(TRIM_CODES)})
    p["trim_unit_sigma_rel"] = 0.0
    return p


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set: run this through signoff")
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    units = dac_units(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    p = ideal_parameters(units, header_value(header_text, "vref"), header_value(header_text, "vcal"),
                         float(os.environ["SIGNOFF_TEMP"]))
    params = workdir / "model_units_params.txt"
    params.write_text(parameter_text(p))
    result = subprocess.run([sys.executable, str(ROOT / "model" / "run_model.py"), "measure", str(params),
                             "--draws", "1", "--seed", "1", "--jobs", "1", "--unit-sigma", "0",
                             "--out", str(workdir / "model")], capture_output=True, text=True)
    (workdir / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"the model failed: {result.stderr.strip()[-300:]}")
    print(f"units_msb = {units[1]}")
    sys.stdout.write(result.stdout)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model_units: {error}", file=sys.stderr)
        sys.exit(1)
