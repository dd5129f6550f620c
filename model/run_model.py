#!/usr/bin/env python3
"""Run the converter model in Icarus Verilog and Verilator and print its figures as `name = value` lines."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "model"
SIMULATORS = {
    "icarus": (["vvp", "-N"], "lilsarcal_model_tb.vvp"),
    "verilator": ([], "Vlilsarcal_model_tb"),
}

BITS = 10
CODES = 2 ** BITS
STEPS = 10
SIGNAL_GUARD = 1            # bins each side of the signal bin counted as its leakage
SEARCH_RESOLUTION = 1.5 / 64  # LSB, the testbench's bisection

# The DAC unit: sky130_fd_pr__cap_mim_m3_1 drawn 3.5 um x 3.5 um
UNIT_W_UM = 3.5
UNIT_L_UM = 3.5
# The models every bench simulates with (signoff's header includes the kit's combined, continuous set)
CAP_MODELS = "sky130A/libs.tech/combined/continuous/models_capacitors.spice"
GLOBAL_MODELS = "sky130A/libs.tech/combined/continuous/models_global.spice"
CAP_PARAMETERS = "sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"


sys.path.insert(0, str(ROOT / "benches"))
from bench_lib import MeasureError  # noqa: E402  (the benches' error type, one for all)


# KIT STATISTICS

def mim_sigma_rel(pdk_root, w_um=UNIT_W_UM, l_um=UNIT_L_UM):
    """Relative sigma of one cap_mim_m3_1 from the kit's mismatch term, in the models the benches simulate.

    The kit's subcircuit sky130_fd_pr__cap_mim_m3_1 (models_capacitors.spice of the combined, continuous models)
    sets carea = sw_cap_mim_ca*wc*lc*(1 + MC_MM_SWITCH*AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult)), with
    wc = w + sw_cap_mim_dw*1e6 (lc alike), sw_mm_cmim in models_global.spice and sw_cap_mim_dw at its nominal value
    in parameters_cap_nom.spice; so one unit's relative sigma is sw_mm_cmim / sqrt(wc lc).
    """
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set")
    files = {name: Path(pdk_root) / path for name, path in
             (("caps", CAP_MODELS), ("global", GLOBAL_MODELS), ("params", CAP_PARAMETERS))}
    for path in files.values():
        if not path.is_file():
            raise MeasureError(f"kit model file {path} not found")
    subckt = re.search(r"(?ims)^\.subckt\s+sky130_fd_pr__cap_mim_m3_1\s.*?^\.ends", files["caps"].read_text())
    if not subckt or not re.search(r"sw_mm_cmim\s*/\s*sqrt\(\s*wc\s*\*\s*lc\s*\*\s*mult\s*\)",
                                   subckt.group(0)):
        raise MeasureError(f"no mismatch term sw_mm_cmim/sqrt(wc*lc*mult) on cap_mim_m3_1 in {files['caps']}")
    factor = re.search(r"(?im)^\+?\s*sw_mm_cmim\s*=\s*([-+0-9.eE]+)", files["global"].read_text())
    if not factor:
        raise MeasureError(f"no sw_mm_cmim in {files['global']}")
    dw = re.search(r"(?im)^\.param\s+sw_cap_mim_dw\s*=\s*\{\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)", files["params"].read_text())
    if not dw:
        raise MeasureError(f"no sw_cap_mim_dw in {files['params']}")
    dw_um = float(dw.group(1)) * 1e6
    return float(factor.group(1)) / math.sqrt((w_um + dw_um) * (l_um + dw_um))


def parameter_file(source, destination, sigma):
    """Copies the parameter file with cu_sigma_rel from the kit added."""
    path = Path(source)
    if not path.is_file():
        raise MeasureError(f"parameter file {source} not found")
    text = path.read_text()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if words and words[0] == "cu_sigma_rel":
            raise MeasureError(f"{source} line {number}: cu_sigma_rel comes from the kit, not the file")
    if not text.endswith("\n"):
        text += "\n"
    Path(destination).write_text(text + f"cu_sigma_rel {sigma:.6e}  # kit, cap_mim_m3_1 3.5 x 3.5 um\n")


def unit_sigma(arguments):
    if arguments.unit_sigma is None:
        return mim_sigma_rel(os.environ.get("PDK_ROOT"))
    if not 0.0 <= arguments.unit_sigma < 1.0:
        raise MeasureError(f"--unit-sigma {arguments.unit_sigma} is not a relative sigma")
    return arguments.unit_sigma


# RECORDS

@dataclass
class Draw:
    draw: int
    codes: list = field(default_factory=list)        # trim code of each step
    residuals: list = field(default_factory=list)    # V
    transitions: list = field(default_factory=list)  # V, transition n at index n - 1
    sine_cycles: int = 0
    sine: list = field(default_factory=list)         # DOUT of each sample
    lines: list = field(default_factory=list)        # the record as written


def _int(word, where):
    if not re.fullmatch(r"-?[0-9]+", word):
        raise MeasureError(f"{where}: {word!r} is not a whole number")
    return int(word)


def _real(word, where):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {word!r} is not finite")
    return value


def read_draws(path):
    """Draw records of a measure run; anything missing, out of order or garbled raises MeasureError."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"codes file {path} not found")
    lines = path.read_text().splitlines()
    draws, at = [], 0

    def take(key, count, where):
        nonlocal at
        if at >= len(lines):
            raise MeasureError(f"{path}: ends inside {where}")
        words = lines[at].split()
        if not words or words[0] != key or len(words) != count:
            raise MeasureError(f"{path} line {at + 1}: expected `{key}` with {count - 1} fields in {where}")
        at += 1
        return words, f"{path} line {at}"

    while at < len(lines) and lines[at].split()[:1] == ["draw"]:
        start = at
        words, where = take("draw", 2, "a draw")
        record = Draw(_int(words[1], where))
        for k in range(1, STEPS + 1):
            words, where = take("trim", 4, f"draw {record.draw}")
            if _int(words[1], where) != k:
                raise MeasureError(f"{where}: step {words[1]}, expected {k}")
            code = _int(words[2], where)
            if not 0 <= code < 64:
                raise MeasureError(f"{where}: trim code {code}")
            record.codes.append(code)
            record.residuals.append(_real(words[3], where))
        for n in range(1, CODES):
            words, where = take("transition", 3, f"draw {record.draw}")
            if _int(words[1], where) != n:
                raise MeasureError(f"{where}: transition {words[1]}, expected {n}")
            record.transitions.append(_real(words[2], where))
        words, where = take("sine", 4, f"draw {record.draw}")
        points = _int(words[1], where)
        record.sine_cycles = _int(words[2], where)
        _real(words[3], where)
        for i in range(points):
            words, where = take("code", 3, f"draw {record.draw}")
            if _int(words[1], where) != i:
                raise MeasureError(f"{where}: sample {words[1]}, expected {i}")
            code = _int(words[2], where)
            if not 0 <= code < CODES:
                raise MeasureError(f"{where}: code {code}")
            record.sine.append(code)
        words, where = take("end", 2, f"draw {record.draw}")
        if _int(words[1], where) != record.draw:
            raise MeasureError(f"{where}: end of draw {words[1]} inside draw {record.draw}")
        record.lines = lines[start:at]
        draws.append(record)

    words, where = take("done", 2, "the closing line")
    if _int(words[1], where) != len(draws) or not draws:
        raise MeasureError(f"{where}: {words[1]} draws announced, {len(draws)} read")
    if at != len(lines):
        raise MeasureError(f"{path} line {at + 1}: text after the closing line")
    return draws


def read_conversions(path):
    """(vin, code) pairs of an agree run."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"codes file {path} not found")
    lines = path.read_text().splitlines()
    results = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        where = f"{path} line {number}"
        if words[:1] == ["convert"] and len(words) == 4:
            if _int(words[1], where) != len(results):
                raise MeasureError(f"{where}: input {words[1]}, expected {len(results)}")
            code = _int(words[3], where)
            if not 0 <= code < CODES:
                raise MeasureError(f"{where}: code {code}")
            results.append((_real(words[2], where), code))
        elif words[:1] == ["done"] and len(words) == 2 and number == len(lines):
            if _int(words[1], where) != len(results) or not results:
                raise MeasureError(f"{where}: {words[1]} inputs announced, {len(results)} read")
            return results
        else:
            raise MeasureError(f"{where}: not a conversion line")
    raise MeasureError(f"{path}: no closing line")


# FIGURES

def linearity(transitions):
    """Largest |DNL| and |INL| in LSB from the transitions t_1..t_(2^N - 1), endpoint line through t_1 and t_last."""
    t = np.asarray(transitions, dtype=float)
    if t.ndim != 1 or len(t) < 3:
        raise MeasureError(f"{t.size} transitions, at least 3 needed")
    if not np.all(np.isfinite(t)):
        raise MeasureError("a transition is not a number")
    lsb = (t[-1] - t[0]) / (len(t) - 1)
    if not lsb > 0:
        raise MeasureError(f"the transitions span {t[-1] - t[0]:.3g} V, not a rising range")
    dnl = np.diff(t) / lsb - 1.0
    inl = (t - t[0]) / lsb - np.arange(len(t))
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def sndr_db(codes, cycles):
    """SNDR of a coherent sine: signal bin and SIGNAL_GUARD bins each side, DC excluded, harmonics as distortion."""
    x = np.asarray(codes, dtype=float)
    points = x.size
    if x.ndim != 1 or points < 16:
        raise MeasureError(f"{points} samples, at least 16 needed")
    if not np.all(np.isfinite(x)):
        raise MeasureError("a sample is not a number")
    if not 0 < cycles < points // 2 or math.gcd(cycles, points) != 1:
        raise MeasureError(f"{cycles} cycles in {points} points is not coherent")
    power = np.abs(np.fft.rfft(x)) ** 2
    power[1:] *= 2.0
    if points % 2 == 0:
        power[-1] /= 2.0
    low, high = max(1, cycles - SIGNAL_GUARD), min(len(power) - 1, cycles + SIGNAL_GUARD)
    signal = power[low:high + 1].sum()
    rest = power[1:].sum() - signal
    if not signal > 0:
        raise MeasureError("no signal at the sine's bin")
    if not rest > 0:
        raise MeasureError("no noise or distortion at all: SNDR is unbounded")
    return float(10.0 * math.log10(signal / rest))


def worst_high(values):
    """Largest of the values (DNL, INL, |residual|)."""
    values = list(values)
    if not values:
        raise MeasureError("no values to take the worst of")
    if not all(math.isfinite(v) for v in values):
        raise MeasureError("a value is not a number")
    return max(values)


def worst_low(values):
    """Smallest of the values (SNDR)."""
    values = list(values)
    if not values:
        raise MeasureError("no values to take the worst of")
    if not all(math.isfinite(v) for v in values):
        raise MeasureError("a value is not a number")
    return min(values)


def figures(draws):
    """Worst DNL, INL, SNDR and |residual| of each step (V) over the draws."""
    dnl, inl, sndr = [], [], []
    for record in draws:
        d, i = linearity(record.transitions)
        dnl.append(d)
        inl.append(i)
        sndr.append(sndr_db(record.sine, record.sine_cycles))
    residual = [worst_high(abs(record.residuals[k]) for record in draws) for k in range(STEPS)]
    return worst_high(dnl), worst_high(inl), worst_low(sndr), residual


# SIMULATION

def command_for(simulator, build):
    prefix, name = SIMULATORS[simulator]
    if prefix and shutil.which(prefix[0]) is None:
        raise MeasureError(f"{prefix[0]} is not installed")
    executable = Path(build) / name
    if not executable.is_file():
        raise MeasureError(f"{executable} not built: run make model")
    return prefix + [str(executable)]


def simulate(simulator, build, arguments, log):
    command = command_for(simulator, build) + arguments
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-5:]
        raise MeasureError(f"{simulator} exited with {result.returncode}: " + " | ".join(tail))


def measure_draws(simulator, build, params, out, seed, draws, jobs, search=False):
    """Runs the draws in `jobs` processes of consecutive draws; returns the draws and the CPU seconds."""
    jobs = max(1, min(jobs, draws))
    chunks, first = [], 0
    for j in range(jobs):
        count = draws // jobs + (1 if j < draws % jobs else 0)
        chunks.append((first, count))
        first += count
    started = os.times()
    processes = []
    for first, count in chunks:
        name = f"{simulator}{'_search' if search else ''}_{first}"
        codes, log = out / f"{name}.txt", out / f"{name}.log"
        arguments = [f"+params={params}", f"+out={codes}", "+mode=measure", f"+seed={seed}",
                     f"+first={first}", f"+draws={count}"] + (["+search"] if search else [])
        command = command_for(simulator, build) + arguments
        handle = open(log, "w")
        processes.append((subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT), handle, codes, log))
    records = []
    failures = []
    for process, handle, codes, log in processes:
        status = process.wait()
        handle.close()
        if status != 0:
            tail = Path(log).read_text().splitlines()[-5:]
            failures.append(f"{simulator} exited with {status}: " + " | ".join(tail))
            continue
        records.extend(read_draws(codes))
    if failures:
        raise MeasureError("; ".join(failures))
    ended = os.times()
    cpu = ended.children_user + ended.children_system - started.children_user - started.children_system
    expected = list(range(draws))
    if [record.draw for record in records] != expected:
        raise MeasureError(f"{simulator} wrote draws {[r.draw for r in records][:5]}..., expected 0 to {draws - 1}")
    return records, cpu


def run_measure(arguments):
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    params = out / "params.txt"
    parameter_file(arguments.params, params, unit_sigma(arguments))

    results, seconds = {}, {}
    for simulator in ("icarus", "verilator"):
        results[simulator], seconds[simulator] = measure_draws(
            simulator, Path(arguments.build), params, out, arguments.seed, arguments.draws, arguments.jobs)

    dnl, inl, sndr, residual = figures(results["icarus"])
    dnl_v, inl_v, sndr_v, _ = figures(results["verilator"])
    agree = all(a.lines == b.lines for a, b in zip(results["icarus"], results["verilator"]))
    print(f"draws = {arguments.draws}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"dnl_lsb_verilator = {dnl_v:.4f}")
    print(f"inl_lsb_verilator = {inl_v:.4f}")
    print(f"sndr_db_verilator = {sndr_v:.3f}")
    print(f"simulators_agree = {1 if agree else 0}")
    for k, value in enumerate(residual, 1):
        print(f"residual_mv_{k} = {value * 1e3:.4f}")
    print(f"residual_mv_max = {worst_high(residual) * 1e3:.4f}")
    print(f"icarus_cpu_s = {seconds['icarus']:.1f}")
    print(f"verilator_cpu_s = {seconds['verilator']:.1f}")


def run_agree(arguments):
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    params = out / "params.txt"
    parameter_file(arguments.params, params, unit_sigma(arguments))
    codes = [word.strip() for word in arguments.codes.split(",")]
    inputs = [word.strip() for word in arguments.inputs.split(",")]
    if len(codes) != STEPS or not all(re.fullmatch(r"[0-9]+", c) and int(c) < 64 for c in codes):
        raise MeasureError(f"--codes needs {STEPS} trim codes from 0 to 63, got {arguments.codes!r}")
    for word in inputs:
        _real(word, "--inputs")
    listing = out / "inputs.txt"
    listing.write_text("".join(f"trim {k} {c}\n" for k, c in enumerate(codes, 1))
                       + "".join(f"vin {v}\n" for v in inputs))
    result = out / f"agree_{arguments.simulator}.txt"
    simulate(arguments.simulator, Path(arguments.build),
             [f"+params={params}", f"+out={result}", "+mode=convert", f"+inputs={listing}"],
             out / f"agree_{arguments.simulator}.log")
    conversions = read_conversions(result)
    if len(conversions) != len(inputs):
        raise MeasureError(f"{len(conversions)} codes for {len(inputs)} inputs")
    for i, (vin, code) in enumerate(conversions, 1):
        print(f"model_vin_{i}_mv = {vin * 1e3:.3f}")
        print(f"model_code_{i} = {code}")


def run_check(arguments):
    """Transitions from decision levels against bisection, in Verilator: equal within the bisection's half step,
    but for the MSB edge, which moves with the previous frame's last decision by up to 2 memory_v."""
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    params = out / "params.txt"
    parameter_file(arguments.params, params, unit_sigma(arguments))
    memory = vref = None
    for line in Path(arguments.params).read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if len(words) == 2 and words[0] == "memory_v":
            memory = abs(float(words[1]))
        if len(words) == 2 and words[0] == "vref":
            vref = float(words[1])
    if memory is None or vref is None:
        raise MeasureError("memory_v or vref missing from the parameter file")
    lsb = vref / CODES
    build = Path(arguments.build)
    edges, _ = measure_draws("verilator", build, params, out, arguments.seed, arguments.draws, 1)
    search, _ = measure_draws("verilator", build, params, out, arguments.seed, arguments.draws, 1, search=True)
    worst, worst_msb = 0.0, 0.0
    for a, b in zip(edges, search):
        difference = np.abs(np.subtract(a.transitions, b.transitions)) / lsb
        worst_msb = max(worst_msb, difference[CODES // 2 - 1])
        difference[CODES // 2 - 1] = 0.0
        worst = max(worst, float(difference.max()))
        if a.sine != b.sine or a.codes != b.codes:
            raise MeasureError(f"draw {a.draw}: trim or sine codes differ between the two runs")
    print(f"edge_diff_lsb = {worst:.4f}")
    print(f"msb_edge_diff_lsb = {worst_msb:.4f}")
    limit = 0.5 * SEARCH_RESOLUTION * 1.001
    if worst > limit or worst_msb > limit + 2 * memory / lsb:
        raise MeasureError(f"decision-level transitions miss the bisected ones by {worst:.4f} LSB "
                           f"({worst_msb:.4f} LSB at the MSB edge)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    modes = parser.add_subparsers(dest="mode", required=True)

    measure = modes.add_parser("measure", help="seeded draws in both simulators: worst DNL, INL (endpoint), SNDR")
    measure.add_argument("params")
    measure.add_argument("--draws", type=int, default=100)
    measure.add_argument("--seed", type=int, default=1)
    measure.add_argument("--jobs", type=int, default=1, help="processes a simulator")
    measure.add_argument("--out", required=True)

    agree = modes.add_parser("agree", help="given inputs at given trim codes")
    agree.add_argument("params")
    agree.add_argument("--codes", required=True, help="ten trim codes, step 1 first, comma-separated")
    agree.add_argument("--inputs", required=True, help="inputs in V, comma-separated")
    agree.add_argument("--simulator", choices=sorted(SIMULATORS), default="icarus")
    agree.add_argument("--out", required=True)

    check = modes.add_parser("check", help="transitions from decision levels against bisection, in Verilator")
    check.add_argument("params")
    check.add_argument("--draws", type=int, default=3)
    check.add_argument("--seed", type=int, default=1)
    check.add_argument("--out", required=True)

    for mode in (measure, agree, check):
        mode.add_argument("--build", default=str(BUILD))
        mode.add_argument("--unit-sigma", type=float, default=None,
                          help="relative sigma of one DAC unit in place of the kit's (what-if runs and tests)")
    arguments = parser.parse_args(argv)
    if getattr(arguments, "draws", 1) < 1 or not 0 <= getattr(arguments, "seed", 0) < 2 ** 32:
        parser.error("draws must be at least 1 and the seed a 32-bit unsigned number")

    try:
        {"measure": run_measure, "agree": run_agree, "check": run_check}[arguments.mode](arguments)
    except MeasureError as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
