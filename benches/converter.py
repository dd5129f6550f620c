#!/usr/bin/env python3
"""Calibrate lilsarcal with VIN at 0 V, then convert eight inputs with the codes found preloaded."""

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_lib import (MeasureError, crossings, dac_units, header_value, parameter_text, pwl,  # noqa: E402
                       read_wrdata, value_at)

ROOT = Path(__file__).resolve().parent.parent
VREF_NOMINAL = 1.2
BITS = 10
STEPS = 10
LSB = VREF_NOMINAL / 2**BITS
TCLK = 1.0 / 14e6

# TIMELINE, IN CLK CYCLES
# CLK rises at half cycles, so pins move on its falling edges.
RESET_CYCLES = 2
CAL_RISE = 4
CAL_DONE_BY = 604
READ_START = 606
WRITE_START = 4
WRITE_END = WRITE_START + 10
# EN stays low for 29 cycles (2.07 us) after the trim writes, so that the first frame is a wake-up
EN_RISE = WRITE_END + 29
FIRST_FRAME = EN_RISE + 0.5
FRAME = 14
VIN_MOVE = 8

INPUT_CODES = [43, 177, 311, 445, 579, 713, 847, 981]

# WAKE-UP FRAMES
# Before the eight inputs: the first frame after EN rises, one steady frame and a later frame, all at code 511.5,
# whose MSB decision sits half an LSB from threshold once calibrated. The first and the later frame's codes must
# agree; the wake frames are not among the eight inputs and do not feed the model agreement.
WAKE_CODE = 511.5
WAKE_FRAMES = 3
WAKE_LATER = 2
EXTRA_INPUTS = "CONVERTER_EXTRA_INPUTS_V"

# TRACE POINTS
SAMPLE_DELAY = 0.3 * TCLK
DECISION_LEAD = 3e-9


# MEASUREMENT

def ideal_code(vin, vref=VREF_NOMINAL, bits=BITS):
    """Code of an ideal converter: floor(VIN / LSB), clipped to the range."""
    if not math.isfinite(vin):
        raise MeasureError(f"input {vin!r} is not a number")
    code = math.floor(vin / (vref / 2**bits))
    return min(max(code, 0), 2**bits - 1)


def mid_lsb(code, vref=VREF_NOMINAL, bits=BITS):
    return (code + 0.5) * vref / 2**bits


def error_max(codes, ideals):
    """Largest |code - ideal| over paired conversions."""
    if not codes or len(codes) != len(ideals):
        raise MeasureError(f"{len(codes)} codes against {len(ideals)} ideal codes")
    return max(abs(c - i) for c, i in zip(codes, ideals))


def bus_at(time, columns, names, t, threshold):
    """Unsigned word from bit waveforms, names[0] being the LSB."""
    word = 0
    for bit, name in enumerate(names):
        if value_at(time, columns[name], t) > threshold:
            word |= 1 << bit
    return word


def pair_results(sample_ends, valid_rises):
    """Each VALID pulse carries the result of the last sampling window closed before it."""
    pairs = []
    for t_valid in valid_rises:
        closed = [t for t in sample_ends if t < t_valid]
        if closed:
            pairs.append((closed[-1], t_valid))
    return pairs


def extra_inputs(text):
    """Further inputs in volts, with commas between them, from the crossing runs; none when unset."""
    if text is None or not text.strip():
        return []
    levels = []
    for field in text.split(","):
        try:
            level = float(field)
        except ValueError:
            raise MeasureError(f"extra input {field.strip()!r} is not a number") from None
        if not 0 <= level <= VREF_NOMINAL:
            raise MeasureError(f"extra input {level} V is outside 0 to {VREF_NOMINAL} V")
        levels.append(level)
    return levels


def sampling_error(time, top, t_end, vin, delay=SAMPLE_DELAY):
    """V(TOP) just after SMP falls, less VIN, in volts."""
    if not math.isfinite(vin):
        raise MeasureError(f"input {vin!r} is not a number")
    return value_at(time, top, t_end + delay) - vin


def decisions_between(ckc_rises, t_end, t_next):
    """CKC rising edges of one conversion's bit cycles: after its sampling edge, before the next sampling."""
    return [t for t in ckc_rises if t_end + TCLK / 4 < t < t_next]


def end_residue(time, top, vref, decisions, lead=DECISION_LEAD, count=STEPS):
    """V(TOP) - V(VREF) just before the last of a conversion's decisions, in LSB."""
    if len(decisions) != count:
        raise MeasureError(f"{len(decisions)} comparator decisions in a conversion, {count} expected")
    t = decisions[-1] - lead
    return (value_at(time, top, t) - value_at(time, vref, t)) / LSB


def msb_residue(time, top, vref, decisions, lead=DECISION_LEAD, count=STEPS):
    """V(TOP) - V(VREF) just before a conversion's first (MSB) decision, in volts."""
    if len(decisions) != count:
        raise MeasureError(f"{len(decisions)} comparator decisions in a conversion, {count} expected")
    t = decisions[0] - lead
    return value_at(time, top, t) - value_at(time, vref, t)


def wake_figures(frames, later=WAKE_LATER):
    """From the wake-up frames (as read_conversions gives them): the first frame's code, the later frame's code,
    |first - later| in LSB, and both frames' TOP - VREF before the MSB decision in volts."""
    if not 0 < later < len(frames):
        raise MeasureError(f"no later wake-up frame {later} among {len(frames)}")
    first, last = frames[0], frames[later]
    if first[0] != last[0]:
        raise MeasureError(f"the wake-up frames convert {first[0]} V and {last[0]} V, not one input")
    return first[1], last[1], abs(first[1] - last[1]), first[4], last[4]


def worst_magnitude(values):
    """Largest |value|."""
    if not values:
        raise MeasureError("no values to take the worst of")
    for value in values:
        if not math.isfinite(value):
            raise MeasureError(f"{value!r} is not a number")
    return max(abs(value) for value in values)


def total_over_unit(top_before, top_after, vref, msb_units=2 ** (BITS - 1)):
    """Total TOP capacitance over Cu from the MSB's step: dV = msb_units * Cu * VREF / Ctot."""
    step = top_after - top_before
    if step <= 0:
        raise MeasureError(f"the MSB step on TOP is {step * 1e3:.3f} mV, not a rise")
    return msb_units * vref / step


# DECKS

def digital_pwl(levels, tstop):
    """Levels as (time, 0/1) in CLK cycles, 1 ns edges, scaled to {vdd}."""
    points, state = [(0.0, "0")], 0
    for cycle, level in levels:
        if level == state:
            continue
        t = cycle * TCLK
        points.append((t, "{vdd}" if state else "0"))
        points.append((t + 1e-9, "{vdd}" if level else "0"))
        state = level
    points.append((tstop, "{vdd}" if state else "0"))
    return pwl(points)


def deck(title, header, netlist, vin_source, pins, tstop, saves, measures, outfile):
    # Both decks must hold the same devices in the same order: the kit draws each device's mismatch in netlist
    # order, so one device more in a deck hands the converter another mismatch sample.
    # The pins are driven straight from their sources: in this bench the controller is RTL that reads every
    # input pin through an ideal bridge, so a kit buffer in front of a pin loads nothing of the macro and only adds
    # devices to simulate (15 buffers were 90 of 727 transistors and 17 % of the Newton iterations, tt).
    lines = [f"lilsarcal converter: {title}", "", "* INCLUDE",
             f".include {header}", f".include {netlist}",
             f".include {ROOT}/spice/sar_core.spice", f".include {ROOT}/spice/lilsarcal.spice",
             f".include {ROOT}/spice/sar_ctrl_cosim.spice", "",
             "* SOURCES",
             "Vdd vdd 0 {vdd}",
             "Vdd_bench vdd_bench 0 {vdd}",
             "Vref vref_source 0 {vref}",
             "Rref vref_source vref 20",
             f"Vin vin_source 0 {vin_source}",
             "Rin vin_source vin 500",
             "Vcal vcal_source 0 {vcal}",
             "Rcal vcal_source vcal 500",
             "Ibias vdd_bench ibias {ibias}",
             "Vclk clk 0 PULSE(0 {vdd} " + f"{TCLK / 2:.6g} 1n 1n {TCLK / 2 - 1e-9:.6g} {TCLK:.6g})"]
    for name, levels in pins.items():
        lines.append(f"Vpin_{name} {name} 0 {digital_pwl(levels, tstop)}")
    lines.append("")
    lines.append("* unit capacitor for the Cu reference, ramped 1 V/us")
    lines.append("Vcu cu 0 PWL(0 0 1u 1)")
    lines.append("Xcu cu 0 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 MF=1")
    lines.append("")
    lines.append("* DUT")
    dut_pins = ["vdd", "0", "vin", "vcal", "vref", "ibias", "clk", "rst_n", "en", "cal"]
    dut_pins += [f"dout{i}" for i in range(9, -1, -1)] + ["valid", "cal_busy", "trim_we"]
    dut_pins += [f"trim_addr{i}" for i in range(3, -1, -1)] + [f"trim_wdata{i}" for i in range(5, -1, -1)]
    dut_pins += [f"trim_rdata{i}" for i in range(5, -1, -1)]
    lines.append("Xdut " + " ".join(dut_pins) + " lilsarcal")
    outputs = [f"dout{i}" for i in range(10)] + ["valid", "cal_busy"] + [f"trim_rdata{i}" for i in range(6)]
    # The cosimulated controller drives these pins through ideal bridges, so the load is the input
    # capacitance of a buf_1 (2.1 fF in its Liberty) rather than the cell itself, which would only add run time.
    lines.append("* outputs load: a kit buffer's input each")
    for name in outputs:
        lines.append(f"Cload_{name} {name} 0 2.1f")
    lines.append("")
    lines.append("* MEASURES")
    lines.append(".meas tran cu_current AVG i(vcu) FROM=0.2u TO=0.8u")
    lines += measures
    vectors = " ".join(f"v({name})" for name in saves)
    # KLU: the extracted comparator and trim array (fingers, coupling capacitors) make a matrix of about 3900
    # equations, which the sparse default factors and loads about 1.6 times slower (tt, first 3 us of calibration).
    # bypass: a device whose terminal voltages moved by less than the Newton tolerances keeps its last evaluation;
    # device evaluation is three quarters of the run, and most devices are idle between clock edges.
    # rusage: the run's timepoints, iterations and load, factor and solve times go to the log.
    lines += ["", ".option klu bypass=1", ".control", "set num_threads=1", f"save {vectors} i(vcu)",
              f"tran 2n {tstop:.6g}", "rusage all", f"linearize {vectors}",
              f"wrdata {outfile} {vectors}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(workdir, name, text):
    """ngspice's output on a deck, and the CPU seconds (user and system) that its process took."""
    path = workdir / f"{name}.sp"
    path.write_text(text)
    log = workdir / f"{name}.log"
    with open(log, "w") as handle:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, stdout=handle,
                                stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = log.read_text()
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited {result.returncode} on {name}; see {log}")
    for marker in ("simulation(s) aborted", "Timestep too small", "doAnalyses: TRAN"):
        if marker in output:
            raise MeasureError(f"ngspice failed on {name} ({marker}); see {log}")
    cpu = cpu_seconds(before, after)
    print(f"converter: {name}: {run_summary(output)}, {cpu:.1f} s of CPU", file=sys.stderr)
    return output, cpu


def cpu_seconds(before, after):
    """User and system CPU seconds between two getrusage readings of the children. ngspice 45's own rusage
    prints elapsed time under both of its time names, which under load is not the CPU that a run took."""
    spent = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if not math.isfinite(spent) or spent < 0:
        raise MeasureError(f"CPU time of {spent!r} s between two readings")
    return spent


RUN_STATISTICS = {"Transient timepoints": "timepoints", "Accepted timepoints": "accepted",
                  "Rejected timepoints": "rejected", "Transient iterations": "iterations",
                  "Transient analysis time": "analysis_s", "Transient load time": "load_s",
                  "Transient factor time": "factor_s", "Transient solve time": "solve_s"}


def run_statistics(output):
    """The transient's figures from ngspice's `rusage all`: timepoints, accepted and rejected ones, Newton
    iterations, and the analysis, device load, factor and solve times (ngspice's elapsed seconds)."""
    found = {}
    for line in output.splitlines():
        name, sep, value = line.partition("=")
        key = RUN_STATISTICS.get(name.strip())
        if not sep or key is None:
            continue
        try:
            found[key] = float(value)
        except ValueError:
            raise MeasureError(f"unparsed run statistic {line.strip()!r}") from None
    missing = [key for key in RUN_STATISTICS.values() if key not in found]
    if missing:
        raise MeasureError(f"ngspice printed no {', '.join(missing)}: rusage all missing or cut short")
    if max(found["accepted"], found["rejected"]) > found["timepoints"]:
        raise MeasureError("more accepted or rejected timepoints than timepoints")
    return found


def run_summary(output):
    s = run_statistics(output)
    return (f"{s['timepoints']:.0f} timepoints ({s['accepted']:.0f} accepted, {s['rejected']:.0f} rejected), "
            f"{s['iterations']:.0f} iterations, elapsed {s['analysis_s']:.1f} s of which load {s['load_s']:.1f}, "
            f"factor {s['factor_s']:.1f}, solve {s['solve_s']:.1f}")


def meas_value(output, name):
    for line in output.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0].lower() == name and fields[1] == "=":
            try:
                return float(fields[2])
            except ValueError:
                break
    raise MeasureError(f"measure {name} failed or was not printed")


# BENCH

def calibrate(workdir, header, netlist, vdd):
    tstop = (READ_START + STEPS + 1) * TCLK
    pins = {"rst_n": [(RESET_CYCLES, 1)], "en": [], "cal": [(CAL_RISE, 1)], "trim_we": []}
    for bit in range(4):
        pins[f"trim_addr{bit}"] = [(READ_START + a, (a >> bit) & 1) for a in range(STEPS)]
    for bit in range(6):
        pins[f"trim_wdata{bit}"] = []
    saves = ["cal_busy"] + [f"trim_rdata{i}" for i in range(6)]
    text = deck("calibration, VIN at 0 V", header, netlist, "0", pins, tstop,
                saves, [], "calibration.dat")
    _, cpu = run_ngspice(workdir, "calibration", text)
    time, columns = read_wrdata(workdir / "calibration.dat", saves)
    if crossings(time, columns["cal_busy"], vdd / 2, rising=True) == []:
        raise MeasureError("CAL_BUSY never rose: calibration did not start")
    falls = crossings(time, columns["cal_busy"], vdd / 2, rising=False)
    if not falls or falls[-1] > CAL_DONE_BY * TCLK:
        raise MeasureError("CAL_BUSY did not fall before the codes were read")
    names = [f"trim_rdata{i}" for i in range(6)]
    return [bus_at(time, columns, names, (READ_START + a + 0.8) * TCLK, vdd / 2) for a in range(STEPS)], cpu


def convert(workdir, header, netlist, vdd, codes, extra=()):
    """The wake-up frames and the conversions after them, each (VIN, code, sampling error in V, end residue in
    LSB, TOP - VREF before the MSB decision in V); Ctot / Cu; Cu; the deck's CPU seconds."""
    levels = [WAKE_CODE * LSB] * WAKE_FRAMES + [mid_lsb(c) for c in INPUT_CODES] + list(extra)
    tstop = (FIRST_FRAME + FRAME * len(levels) + 2) * TCLK
    points = [(0.0, levels[0])]
    moves = []
    for k in range(1, len(levels)):
        t = (FIRST_FRAME + FRAME * (k - 1) + VIN_MOVE) * TCLK
        points += [(t, levels[k - 1]), (t + 1e-9, levels[k])]
        moves.append(t)
    points.append((tstop, levels[-1]))
    pins = {"rst_n": [(RESET_CYCLES, 1)], "en": [(EN_RISE, 1)], "cal": [],
            "trim_we": [(WRITE_START, 1), (WRITE_END, 0)]}
    for bit in range(4):
        pins[f"trim_addr{bit}"] = [(WRITE_START + a, (a >> bit) & 1) for a in range(STEPS)]
    for bit in range(6):
        pins[f"trim_wdata{bit}"] = [(WRITE_START + a, (codes[a] >> bit) & 1) for a in range(STEPS)]
    saves = ["valid", "xdut.smp", "xdut.ckc", "vref", "xdut.xcore.top"] + [f"dout{i}" for i in range(10)]
    text = deck(f"{len(levels)} conversions after preload", header, netlist, pwl(points), pins, tstop,
                saves, [], "conversion.dat")
    output, cpu = run_ngspice(workdir, "conversion", text)
    unit = abs(meas_value(output, "cu_current")) / 1e6
    results, ratio = read_conversions(workdir / "conversion.dat", saves, points, moves, vdd, len(levels))
    return results, ratio, unit, cpu


def read_conversions(path, saves, points, moves, vdd, count, ratio_frame=WAKE_FRAMES):
    """Per frame (VIN, code, sampling error in V, end residue in LSB, TOP - VREF before the MSB decision in V),
    and Ctot / Cu from the MSB step of frame ratio_frame (the first of the eight inputs)."""
    time, columns = read_wrdata(path, saves)
    top, vref = columns["xdut.xcore.top"], columns["vref"]
    sample_ends = crossings(time, columns["xdut.smp"], vdd / 2, rising=False)
    sample_starts = crossings(time, columns["xdut.smp"], vdd / 2, rising=True)
    for t in moves:
        for start, end in zip(sample_starts, sample_ends):
            if start - 2e-9 <= t <= end + 2e-9:
                raise MeasureError(f"VIN moves at {t * 1e6:.3f} us, inside a sampling window")
    valid = crossings(time, columns["valid"], vdd / 2, rising=True)
    ckc = crossings(time, columns["xdut.ckc"], vdd / 2, rising=True)
    names = [f"dout{i}" for i in range(10)]
    results, ends = [], []
    for t_end, t_valid in pair_results(sample_ends, valid):
        vin = value_at([p[0] for p in points], [p[1] for p in points], t_end)
        code = bus_at(time, columns, names, t_valid + 0.5 * TCLK, vdd / 2)
        later = [t for t in sample_starts if t > t_end]
        decisions = decisions_between(ckc, t_end, later[0] if later else time[-1])
        results.append((vin, code, sampling_error(time, top, t_end, vin),
                        end_residue(time, top, vref, decisions), msb_residue(time, top, vref, decisions)))
        ends.append(t_end)
    if len(results) != count:
        raise MeasureError(f"{len(results)} conversions came out, {count} expected")

    first = ends[ratio_frame]
    msb = decisions_between(ckc, first, time[-1])
    if not msb:
        raise MeasureError("the comparator never fired after sampling")
    before = value_at(time, top, first + SAMPLE_DELAY)
    after = value_at(time, top, msb[0] - DECISION_LEAD)
    ratio = total_over_unit(before, after, value_at(time, vref, msb[0] - DECISION_LEAD))
    return results, ratio


# MODEL AGREEMENT

def agreement_parameters(results, codes, ratio, unit, units, vref, vcal, temp, trim_step=0.4e-3):
    """Model parameters from this bench's own transients: Ctot / Cu and Cu from the first conversion, the
    sampling error of each conversion as the lag table, and a comparator whose threshold at each step's preloaded
    code is where calibration left it: at the residue of the calibration pattern (VCAL sampled, 512 units of the
    DAC on VREF), since those are the codes calibration found for this comparator at this corner. The trim
    curve is a straight line of trim_step a code, which only places those thresholds."""
    lag = sorted((result[0], result[2]) for result in results)
    p = {"vref": vref, "vcal": vcal, "temperature": temp, "cu_f": unit, "ctot_over_cu": ratio}
    p.update({f"units_{k}": units[k] for k in range(1, STEPS + 1)})
    p["units_trm"] = units["trm"]
    p["lag_n"] = len(lag)
    for i, (vin, error) in enumerate(lag):
        p[f"lag_vin_{i}"] = vin
        p[f"lag_v_{i}"] = error
    p["offset_sigma"] = 0.0
    if len(codes) != STEPS or not all(0 <= c < 64 for c in codes):
        raise MeasureError(f"{STEPS} trim codes from 0 to 63 expected, got {codes}")
    residue = vcal + interpolate(lag, vcal) + 2 ** (BITS - 1) * vref / ratio - vref
    p.update({f"offset_sys_{k}": residue - (codes[k - 1] - 32) * trim_step for k in range(1, STEPS + 1)})
    p.update({"memory_v": 0.0, "noise_rms": 0.0})
    p.update({f"trim_v_{k}": (k - 32) * trim_step for k in range(64)})
    p["trim_unit_sigma_rel"] = 0.0
    return p


def interpolate(points, x):
    """Linear interpolation in (x, y) points sorted by x, held at the end values outside them."""
    if not points:
        raise MeasureError("no points to interpolate")
    if x <= points[0][0]:
        return points[0][1]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return points[-1][1]


def model_codes(output, count):
    """The model's codes, in input order, from run_model.py agree's output."""
    codes = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0].startswith("model_code_") and fields[1] == "=":
            try:
                codes[int(fields[0][len("model_code_"):])] = int(fields[2])
            except ValueError:
                raise MeasureError(f"unparsed line {line.strip()!r}") from None
    if sorted(codes) != list(range(1, count + 1)):
        raise MeasureError(f"{len(codes)} model codes for {count} inputs")
    return [codes[k] for k in range(1, count + 1)]


def model_agree(workdir, netlist, results, codes, ratio, unit):

    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    p = agreement_parameters(results, codes, ratio, unit, dac_units(Path(netlist).read_text()),
                             header_value(header, "vref"), header_value(header, "vcal"),
                             float(os.environ["SIGNOFF_TEMP"]))
    params = workdir / "agree_params.txt"
    params.write_text(parameter_text(p))
    inputs = ",".join(f"{result[0]:.6f}" for result in results)
    run = subprocess.run([sys.executable, str(ROOT / "model" / "run_model.py"), "agree", str(params),
                          "--codes", ",".join(str(c) for c in codes), "--inputs", inputs,
                          "--out", str(workdir / "agree")], capture_output=True, text=True)
    (workdir / "agree.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"the model failed to convert: {run.stderr.strip()[-300:]}")
    return model_codes(run.stdout, len(results))


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set: run this through signoff")
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vvp = ROOT / "build" / "rtl" / "sar_ctrl_cosim.vvp"
    if not vvp.is_file():
        raise MeasureError(f"{vvp} is missing: run make rtl")
    link = workdir / "sar_ctrl_cosim.vvp"
    if link.exists() or link.is_symlink():
        link.unlink()
    link.symlink_to(vvp)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    extra = extra_inputs(os.environ.get(EXTRA_INPUTS))

    codes, cal_cpu = calibrate(workdir, header, netlist, vdd)
    frames, ratio, unit, conv_cpu = convert(workdir, header, netlist, vdd, codes, extra)
    wake, results = frames[:WAKE_FRAMES], frames[WAKE_FRAMES:]
    ideals = [ideal_code(result[0]) for result in results]
    found = [result[1] for result in results]

    for step, code in enumerate(codes, 1):
        print(f"cal_code_{step} = {code}")
    for k, ((vin, code, sample_error, residue, _), ideal) in enumerate(zip(results, ideals), 1):
        print(f"vin_{k}_mv = {vin * 1e3:.3f}")
        print(f"code_{k} = {code}")
        print(f"error_{k}_lsb = {code - ideal}")
        print(f"sample_err_{k}_mv = {sample_error * 1e3:.3f}")
        print(f"residue_{k}_lsb = {residue:.3f}")
    print(f"ctot_over_cu = {ratio:.2f}")
    print(f"cp_ff = {(ratio - 2**BITS) * unit * 1e15:.2f}")
    print(f"gain_error_pct = {(ratio / 2**BITS - 1) * 100:.4f}")
    print(f"sample_err_max_mv = {worst_magnitude([r[2] for r in results]) * 1e3:.3f}")
    print(f"residue_max_lsb = {worst_magnitude([r[3] for r in results]):.3f}")
    print(f"err_max_lsb = {error_max(found, ideals)}")

    first_code, later_code, wake_diff, first_msb, later_msb = wake_figures(wake)
    print(f"wake_code_first = {first_code}")
    print(f"wake_code_later = {later_code}")
    print(f"wake_diff_lsb = {wake_diff}")
    print(f"wake_msb_residue_mv = {first_msb * 1e3:.3f}")
    print(f"wake_msb_residue_later_mv = {later_msb * 1e3:.3f}")
    # the two decks' CPU, for the sign-off's CPU budget
    print(f"cpu_s = {cal_cpu + conv_cpu:.1f}")

    # The model converts the same inputs at the same corner, where no mismatch sample is asked
    if not os.environ.get("SIGNOFF_SEED"):
        modelled = model_agree(workdir, netlist, results, codes, ratio, unit)
        for k, code in enumerate(modelled, 1):
            print(f"model_code_{k} = {code}")
        print(f"model_diff_lsb = {error_max(modelled, found)}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"converter: {error}", file=sys.stderr)
        sys.exit(1)
