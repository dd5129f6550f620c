#!/usr/bin/env python3
"""The real-number model's figures at one corner, its parameters from block simulations at the same corner.

Block simulations, one after the other, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST:
    trim curve    the cmp_trim search at all 64 codes (benches/cmp_trim.py)
    memory        the cmp_memory deck: thresholds after a previous input at VREF + vprev, the input stepping
    noise         the cmp_noise deck: the preamplifier's .noise estimate and the latch's share
    core          sar_core with its pins driven: the sampling error at five inputs, the MSB step on TOP
                  (Ctot / Cu, Cp included) and the unit capacitance from a ramped unit
The DAC's unit counts come from the sar_dac subcircuit of $SIGNOFF_NETLIST. The model (model/run_model.py) then
calibrates and measures 100 seeded draws in Icarus and Verilator.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import cmp_trim  # noqa: E402
import run_model  # noqa: E402
from bench_lib import (MeasureError, crossings, dac_units, header_value, parameter_text, pwl,  # noqa: E402
                       read_wrdata, value_at)

ROOT = Path(__file__).resolve().parent.parent
STEPS = 10
DRAWS = 100
SEED = 1
BOLTZMANN = 1.380649e-23

# The comparator's mismatch offset is drawn with the sigma that the specification allows (cmp_offset_sigma's
# limit); calibration removes it, so it sets only how much of the trim's reach a draw uses.
OFFSET_SIGMA = 2.5e-3
# The trim unit: sky130_fd_pr__cap_mim_m3_1, 2 um x 2 um (xschem/sar_trim.sch)
TRIM_UNIT_UM = (2.0, 2.0)

# CORE TRANSIENT
LAG_INPUTS = [0.05, 0.3, 0.6, 0.9, 1.15]
FRAME = 500e-9
TRACK_END = 300e-9          # SMP falls this long into a frame
SAMPLE_DELAY = 21.4e-9      # TOP read this long after SMP falls, as the converter bench reads it
MSB_RISE = 360e-9           # B1 rises in the first frame ...
MSB_READ = 460e-9           # ... TOP is read again here ...
MSB_FALL = 480e-9           # ... and B1 falls
VIN_MOVE = 340e-9           # VIN moves in hold, after sampling


# MEASUREMENT

def memory_thresholds(text):
    """{vprev in V: threshold in V} from the cmp_memory deck's output."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["vprev"]:
            if len(fields) != 4 or fields[2] != "threshold_mv":
                raise MeasureError(f"unparsed line {line.strip()!r}")
            try:
                found[round(float(fields[1]), 6)] = float(fields[3]) * 1e-3
            except ValueError:
                raise MeasureError(f"unparsed line {line.strip()!r}") from None
    for level in (0.6, 0.3, 0.03):
        if level not in found or -level not in found:
            raise MeasureError(f"no threshold after vprev = +-{level} V")
    return found


def step_offsets(thresholds, vref):
    """Systematic threshold of bit cycle k, less the memory term, and the memory term itself.

    Bit cycle k follows a DAC step of about VREF / 2^k, so its threshold is read from the thresholds after
    previous inputs of that size (both signs averaged), interpolated between the measured sizes. The memory term
    is half the difference between the thresholds after +30 mV and after -30 mV (a previous decision of 1, of 0).
    """
    sizes = sorted({abs(v) for v in thresholds})
    mean = {s: (thresholds[s] + thresholds[-s]) / 2 for s in sizes}
    offsets = []
    for k in range(1, STEPS + 1):
        size = vref / 2 ** k
        if size <= sizes[0]:
            offsets.append(mean[sizes[0]])
        elif size >= sizes[-1]:
            offsets.append(mean[sizes[-1]])
        else:
            hi = min(s for s in sizes if s >= size)
            lo = max(s for s in sizes if s <= size)
            offsets.append(mean[lo] if hi == lo else
                           mean[lo] + (mean[hi] - mean[lo]) * (size - lo) / (hi - lo))
    memory = (thresholds[0.03] - thresholds[-0.03]) / 2
    return offsets, memory


def echo_value(text, name):
    """A `name=value` line that a deck echoed."""
    for line in text.splitlines():
        if line.startswith(name + "="):
            try:
                return float(line.split("=", 1)[1])
            except ValueError:
                break
    raise MeasureError(f"{name} was not printed")


# DECKS

def run(workdir, name, text, markers=("simulation(s) aborted", "Timestep too small", "doAnalyses: TRAN")):
    (workdir / f"{name}.sp").write_text(text)
    with open(workdir / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
    output = (workdir / f"{name}.log").read_text()
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited {result.returncode} on {name}; see {workdir / name}.log")
    for marker in markers:
        if marker in output:
            raise MeasureError(f"ngspice failed on {name} ({marker}); see {workdir / name}.log")
    return output


def bench_deck(bench, header, netlist):
    """A bench deck of benches/ with the corner's header and netlist put in where signoff would."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def core_deck(header, netlist):
    tstop = FRAME * len(LAG_INPUTS)
    vin = [(0.0, LAG_INPUTS[0])]
    smp = [(0.0, 0.0)]
    for n, level in enumerate(LAG_INPUTS):
        t0 = n * FRAME
        if n:
            vin += [(t0 - FRAME + VIN_MOVE, LAG_INPUTS[n - 1]), (t0 - FRAME + VIN_MOVE + 1e-9, level)]
        smp += [(t0 + 10e-9, 0.0), (t0 + 11e-9, "{vdd}"), (t0 + TRACK_END, "{vdd}"), (t0 + TRACK_END + 1e-9, 0.0)]
    vin.append((tstop, LAG_INPUTS[-1]))
    b1 = [(0.0, 0.0), (MSB_RISE, 0.0), (MSB_RISE + 1e-9, "{vdd}"), (MSB_FALL, "{vdd}"), (MSB_FALL + 1e-9, 0.0),
          (tstop, 0.0)]
    smp.append((tstop, 0.0))
    low = ["sel", "b2", "b3", "b4", "b5", "b6", "b7", "b8", "b9", "b10", "trm", "ckc", "t0", "t1", "t2", "t3", "t4"]
    lines = ["model: sampling error, MSB step and unit capacitance of sar_core", "", "* INCLUDE",
             f".include {header}", f".include {netlist}", f".include {ROOT / 'spice' / 'sar_core.spice'}", "",
             "* SOURCES", "Vdd vdd 0 {vdd}", "Vref vref_source 0 {vref}", "Rref vref_source vref 20",
             "Vcal vcal_source 0 {vcal}", "Rcal vcal_source vcal 500", "Ibias vdd ibias {ibias}",
             f"Vin vin_source 0 {pwl(vin)}", "Rin vin_source vin 500",
             f"Vsmp smp_d 0 {pwl(smp)}", f"Vb1 b1_d 0 {pwl(b1)}", "Vlow low_d 0 0", "Vhigh high_d 0 {vdd}",
             "* pins through kit buffers, as from the controller",
             "Xbuf_smp smp_d 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2",
             "Xbuf_b1 b1_d 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2",
             "Xbuf_t5 high_d 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_2",
             "Xbuf_ben high_d 0 0 vdd vdd ben sky130_fd_sc_hd__buf_2"]
    lines += [f"Xbuf_{name} low_d 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2" for name in low]
    lines += ["", "* unit capacitor for the Cu reference, ramped 1 V/us",
              "Vcu cu 0 PWL(0 0 1u 1)", "Xcu cu 0 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 MF=1", "",
              "* DUT", "Xcore vin vcal vref ibias smp sel b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 trm ckc t0 t1 t2 t3 t4 t5",
              "+ ben dec decb vdd 0 sar_core", "",
              ".meas tran cu_current AVG i(vcu) FROM=0.2u TO=0.8u", "",
              ".option klu", ".control", "set num_threads=1", "save v(xcore.top) v(vref) v(smp) i(vcu)",
              f"tran 0.5n {tstop:.6g}", "linearize v(xcore.top) v(vref) v(smp)",
              "wrdata core.dat v(xcore.top) v(vref) v(smp)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def core_figures(path, output, vdd):
    """Sampling error at each input, Ctot / Cu from the MSB step, and Cu in F."""
    time, columns = read_wrdata(path, ["xcore.top", "vref", "smp"])
    top, vref = columns["xcore.top"], columns["vref"]
    ends = crossings(time, columns["smp"], vdd / 2, rising=False)
    if len(ends) != len(LAG_INPUTS):
        raise MeasureError(f"{len(ends)} sampling edges, {len(LAG_INPUTS)} expected")
    lag = [value_at(time, top, t + SAMPLE_DELAY) - level for t, level in zip(ends, LAG_INPUTS)]
    before = value_at(time, top, MSB_RISE - 5e-9)
    after = value_at(time, top, MSB_READ)
    step = after - before
    if step <= 0:
        raise MeasureError(f"the MSB step on TOP is {step * 1e3:.3f} mV, not a rise")
    ratio = 512 * value_at(time, vref, MSB_READ) / step
    cu = None
    for line in output.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0].lower() == "cu_current" and fields[1] == "=":
            cu = abs(float(fields[2])) / 1e6
    if not cu:
        raise MeasureError("measure cu_current failed")
    return lag, ratio, cu


# PARAMETERS

def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set: run this through signoff")
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    header_text = Path(header).read_text()
    vref, vcal = header_value(header_text, "vref"), header_value(header_text, "vcal")
    units = dac_units(Path(netlist).read_text())

    # one simulation at a time, so that a run holds one core and the sign-off's job count sets how many run at once
    thresholds, _ = cmp_trim.trim_curve(workdir, header, netlist)
    memory_text = run(workdir, "memory", bench_deck("cmp_memory", header, netlist))
    noise_text = run(workdir, "noise", bench_deck("cmp_noise", header, netlist))
    core_text = run(workdir, "core", core_deck(header, netlist))

    trim_v = [thresholds[k] * 1e-3 for k in range(cmp_trim.CODES)]
    offsets, memory_v = step_offsets(memory_thresholds(memory_text), vref)
    noise_rms = math.hypot(echo_value(noise_text, "noise_mv_rms"), echo_value(noise_text, "latch_noise_mv_rms"))
    noise_rms *= 1e-3
    lag, ratio, cu = core_figures(workdir / "core.dat", core_text, vdd)

    # the trim's shift is taken about code 32, so each step's threshold at code 32 is its systematic offset
    centre = trim_v[32]
    p = {"vref": vref, "vcal": vcal, "temperature": temp, "cu_f": cu, "ctot_over_cu": ratio}
    p.update({f"units_{k}": units[k] for k in range(1, STEPS + 1)})
    p["units_trm"] = units["trm"]
    p["lag_n"] = len(LAG_INPUTS)
    for i, (level, error) in enumerate(zip(LAG_INPUTS, lag)):
        p[f"lag_vin_{i}"] = level
        p[f"lag_v_{i}"] = error
    p["offset_sigma"] = OFFSET_SIGMA
    p.update({f"offset_sys_{k}": centre + offsets[k - 1] - offsets[-1] for k in range(1, STEPS + 1)})
    p["memory_v"] = memory_v
    p["noise_rms"] = noise_rms
    p.update({f"trim_v_{k}": trim_v[k] for k in range(cmp_trim.CODES)})
    p["trim_unit_sigma_rel"] = run_model.mim_sigma_rel(os.environ.get("PDK_ROOT"), *TRIM_UNIT_UM)
    params = workdir / "model_params.txt"
    params.write_text(parameter_text(p))

    seed = int(os.environ.get("SIGNOFF_SEED") or SEED)
    result = subprocess.run([sys.executable, str(ROOT / "model" / "run_model.py"), "measure", str(params),
                             "--draws", str(DRAWS), "--seed", str(seed), "--jobs", "4",
                             "--out", str(workdir / "model")],
                            capture_output=True, text=True)
    (workdir / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"the model failed: {result.stderr.strip()[-300:]}")

    print(f"ctot_over_cu = {ratio:.2f}")
    print(f"cu_ff = {cu * 1e15:.3f}")
    print(f"ktc_uv_rms = {math.sqrt(BOLTZMANN * (temp + 273.15) / (ratio * cu)) * 1e6:.1f}")
    for i, (level, error) in enumerate(zip(LAG_INPUTS, lag)):
        print(f"lag_{i}_mv = {error * 1e3:.4f}")
    print(f"memory_term_mv = {memory_v * 1e3:.4f}")
    print(f"noise_in_model_mv_rms = {noise_rms * 1e3:.4f}")
    for k in range(1, STEPS + 1):
        print(f"offset_step_{k}_mv = {p[f'offset_sys_{k}'] * 1e3:.4f}")
    print(f"trim_step_mean_mv = {(trim_v[-1] - trim_v[0]) / 63 * 1e3:.4f}")
    print(f"units_msb = {units[1]}")
    sys.stdout.write(result.stdout)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, run_model.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
