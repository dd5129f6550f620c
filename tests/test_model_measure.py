"""Figures of the converter model's runner: linearity, SNDR, worst over draws, record parsing, kit statistics."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import run_model as m  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LSB = 1.2 / 1024


def ideal_transitions():
    return [n * LSB for n in range(1, 1024)]


def with_width(code, width):
    """Transitions of an ideal converter whose code `code` is `width` LSB wide."""
    widths = np.ones(1022)
    widths[code - 1] = width
    return np.concatenate(([LSB], LSB + LSB * np.cumsum(widths)))


# LINEARITY

def test_ideal_converter_has_no_dnl_or_inl():
    dnl, inl = m.linearity(ideal_transitions())
    assert dnl == pytest.approx(0.0, abs=1e-9)
    assert inl == pytest.approx(0.0, abs=1e-9)


def test_one_wide_code_reads_its_width():
    # code 500 is 1.5 LSB wide; the endpoint LSB is 1022.5 / 1022 of the nominal one
    lsb = 1022.5 / 1022
    dnl, inl = m.linearity(with_width(500, 1.5))
    assert dnl == pytest.approx(1.5 / lsb - 1.0, abs=1e-9)
    assert inl == pytest.approx(500.5 / lsb - 500.0, abs=1e-9)


def test_a_narrow_code_is_a_magnitude():
    lsb = 1021.5 / 1022
    dnl, _ = m.linearity(with_width(300, 0.5))
    assert dnl == pytest.approx(1.0 - 0.5 / lsb, abs=1e-9)


def test_inl_follows_where_the_wide_code_sits():
    # before the wide code INL falls by (n - 1)(1 - 1/lsb); after it, it jumps by the extra half LSB
    lsb = 1022.5 / 1022
    _, early = m.linearity(with_width(100, 1.5))
    _, late = m.linearity(with_width(900, 1.5))
    assert early == pytest.approx(100.5 / lsb - 100.0, abs=1e-9)
    assert late == pytest.approx(899.0 * (1.0 - 1.0 / lsb), abs=1e-9)


def test_inl_is_taken_from_the_endpoints_not_a_best_fit():
    # a half-LSB bow: endpoint INL 0.5 at mid-scale, a best fit would halve it
    n = np.arange(1, 1024)
    bow = 0.5 * np.sin(math.pi * (n - 1) / 1022)
    _, inl = m.linearity((n + bow) * LSB)
    assert inl == pytest.approx(0.5, abs=1e-3)


def test_falling_or_broken_transitions_fail():
    with pytest.raises(m.MeasureError):
        m.linearity(ideal_transitions()[::-1])
    with pytest.raises(m.MeasureError):
        m.linearity([LSB, math.nan, 3 * LSB])
    with pytest.raises(m.MeasureError):
        m.linearity([LSB, 2 * LSB])


# SNDR

def sine(amplitude, cycles=511, points=1024, offset=512.0):
    phase = 2 * math.pi * cycles * np.arange(points) / points + 0.1
    return offset + amplitude * np.sin(phase)


def test_quantised_full_scale_sine_reaches_ten_bits():
    codes = np.clip(np.floor(sine(511.5)), 0, 1023)
    assert m.sndr_db(codes, 511) == pytest.approx(6.02 * 10 + 1.76, abs=0.3)


def test_a_known_harmonic_sets_the_figure():
    # third harmonic 60 dB below the carrier, no quantisation; it folds to bin 509, off the signal's bins
    points, cycles = 1024, 511
    t = np.arange(points)
    codes = 512 + 500 * np.sin(2 * math.pi * cycles * t / points) + 0.5 * np.sin(2 * math.pi * 3 * cycles * t / points)
    assert m.sndr_db(codes, cycles) == pytest.approx(60.0, abs=1e-6)
    codes = 512 + 500 * np.sin(2 * math.pi * cycles * t / points) + 1.0 * np.sin(2 * math.pi * 3 * cycles * t / points)
    assert m.sndr_db(codes, cycles) == pytest.approx(20 * math.log10(500.0), abs=1e-6)


def test_dc_is_not_noise():
    t = np.arange(1024)
    tone = 500 * np.sin(2 * math.pi * 101 * t / 1024) + 0.5 * np.sin(2 * math.pi * 300 * t / 1024)
    assert m.sndr_db(tone, 101) == pytest.approx(m.sndr_db(tone + 512, 101), abs=1e-9)


def test_sndr_refuses_what_it_cannot_measure():
    with pytest.raises(m.MeasureError):
        m.sndr_db(sine(500.0, cycles=512), 512)      # not coherent, not below Nyquist
    with pytest.raises(m.MeasureError):
        m.sndr_db(sine(500.0, cycles=510), 510)      # shares a factor with 1024 points
    with pytest.raises(m.MeasureError):
        m.sndr_db(sine(500.0), 511)                  # no noise at all
    with pytest.raises(m.MeasureError):
        m.sndr_db([512.0] * 8, 3)


# WORST OVER DRAWS

def test_worst_is_the_same_in_either_order():
    assert m.worst_high([0.3, 0.6]) == m.worst_high([0.6, 0.3]) == 0.6
    assert m.worst_low([55.0, 58.0]) == m.worst_low([58.0, 55.0]) == 55.0
    with pytest.raises(m.MeasureError):
        m.worst_high([])
    with pytest.raises(m.MeasureError):
        m.worst_low([1.0, math.nan])


def draw(number, width, amplitude_noise, residual):
    record = m.Draw(number)
    record.codes = [32] * 10
    record.residuals = [residual] * 10
    record.transitions = list(with_width(500, width))
    rng = np.random.default_rng(number)
    record.sine_cycles = 511
    record.sine = list(np.round(sine(500.0) + amplitude_noise * rng.standard_normal(1024)))
    return record


def test_figures_take_the_worst_draw_in_either_order():
    good = draw(0, 1.2, 0.0, 0.1e-3)
    bad = draw(1, 1.6, 3.0, -0.4e-3)
    for draws in ([good, bad], [bad, good]):
        dnl, inl, sndr, residual = m.figures(draws)
        assert dnl == pytest.approx(m.linearity(bad.transitions)[0])
        assert inl == pytest.approx(m.linearity(bad.transitions)[1])
        assert sndr == pytest.approx(m.sndr_db(bad.sine, 511))
        assert residual == pytest.approx([0.4e-3] * 10)
    assert m.sndr_db(bad.sine, 511) < m.sndr_db(good.sine, 511) - 6


# RECORDS

def write_draws(path, records):
    lines = []
    for record in records:
        lines.append(f"draw {record.draw}")
        lines += [f"trim {k} {c} {r:.9e}" for k, (c, r) in enumerate(zip(record.codes, record.residuals), 1)]
        lines += [f"transition {n} {t:.9e}" for n, t in enumerate(record.transitions, 1)]
        lines.append(f"sine {len(record.sine)} {record.sine_cycles} 5.0e-01")
        lines += [f"code {i} {int(c)}" for i, c in enumerate(record.sine)]
        lines.append(f"end {record.draw}")
    lines.append(f"done {len(records)}")
    path.write_text("\n".join(lines) + "\n")


def test_records_read_back(tmp_path):
    records = [draw(0, 1.2, 0.0, 0.1e-3), draw(1, 1.6, 3.0, -0.4e-3)]
    write_draws(tmp_path / "codes.txt", records)
    read = m.read_draws(tmp_path / "codes.txt")
    assert [r.draw for r in read] == [0, 1]
    assert read[1].sine == [int(c) for c in records[1].sine]
    assert read[1].residuals[0] == pytest.approx(-0.4e-3)
    assert m.linearity(read[1].transitions)[0] == pytest.approx(m.linearity(records[1].transitions)[0], abs=1e-6)


def test_missing_truncated_or_garbled_records_fail(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_draws(tmp_path / "absent.txt")
    with pytest.raises(m.MeasureError):
        m.read_draws(CASES / "model_codes_garbled.txt")
    with pytest.raises(m.MeasureError):
        m.read_draws(CASES / "model_codes_truncated.txt")

    records = [draw(0, 1.0, 0.0, 0.0)]
    write_draws(tmp_path / "codes.txt", records)
    text = (tmp_path / "codes.txt").read_text()
    for broken in (text.replace("done 1", "done 2"),
                   text.replace("transition 700 ", "transition 701 "),
                   text.replace("code 5 ", "code 5 9 "),
                   text.replace("\ndone 1\n", "\n"),
                   text + "trailing\n",
                   ""):
        (tmp_path / "broken.txt").write_text(broken)
        with pytest.raises(m.MeasureError):
            m.read_draws(tmp_path / "broken.txt")


def test_conversions_read_back_and_garbage_fails(tmp_path):
    assert m.read_conversions(CASES / "model_convert_three.txt") == [(0.05, 42), (0.6, 512), (1.15, 981)]
    with pytest.raises(m.MeasureError):
        m.read_conversions(CASES / "model_convert_garbled.txt")
    with pytest.raises(m.MeasureError):
        m.read_conversions(tmp_path / "absent.txt")


# KIT STATISTICS

def fake_kit(root, factor="4.700e-03", dw="1.5e-07"):
    """A kit tree with only the files the sigma is read from."""
    folder = root / "sky130A/libs.tech/combined/continuous"
    folder.mkdir(parents=True)
    (folder / "models_capacitors.spice").write_text(
        ".subckt  sky130_fd_pr__cap_mim_m3_1 c0 c1  mult=1\n+ w=1 l=1\n"
        ".param  wc = {w+sw_cap_mim_dw*1e6}\n+ lc = {l+sw_cap_mim_dw*1e6}\n"
        "+ carea = {sw_cap_mim_ca*wc*lc*(1+mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult))}\n"
        "c1 c0  c1 c = {carea}\n.ends sky130_fd_pr__cap_mim_m3_1\n")
    (folder / "models_global.spice").write_text(f".param\n+ sw_mm_cmim = {factor} ;  MIM capacitor\n")
    (folder / "parameters_cap_nom.spice").write_text(
        f".param sw_cap_mim_dw = {{{dw}+corner_factor*0.0}} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)\n")
    return root


def test_unit_sigma_follows_the_kit_term(tmp_path):
    one = m.mim_sigma_rel(fake_kit(tmp_path / "a"))
    two = m.mim_sigma_rel(fake_kit(tmp_path / "b", "9.400e-03"))
    assert one == pytest.approx(4.7e-3 / 3.65)
    assert two == pytest.approx(2 * one)
    assert m.mim_sigma_rel(fake_kit(tmp_path / "c", dw="0.0")) == pytest.approx(4.7e-3 / 3.5)
    assert m.mim_sigma_rel(fake_kit(tmp_path / "d"), 2.0, 2.0) == pytest.approx(4.7e-3 / 2.15)


def test_installed_kit_gives_the_unit_sigma():
    assert m.mim_sigma_rel(os.environ.get("PDK_ROOT")) == pytest.approx(4.7e-3 / 3.65, rel=1e-6)


def test_kit_without_the_term_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        m.mim_sigma_rel(None)
    with pytest.raises(m.MeasureError):
        m.mim_sigma_rel(tmp_path)
    root = fake_kit(tmp_path / "k")
    (root / "sky130A/libs.tech/combined/continuous/models_capacitors.spice").write_text(".subckt x\n.ends\n")
    with pytest.raises(m.MeasureError):
        m.mim_sigma_rel(root)
    root = fake_kit(tmp_path / "g")
    (root / "sky130A/libs.tech/combined/continuous/models_global.spice").write_text(".param\n+ other = 1\n")
    with pytest.raises(m.MeasureError):
        m.mim_sigma_rel(root)



def test_parameter_file_gets_the_kit_sigma_and_refuses_its_own(tmp_path):
    m.parameter_file(CASES / "model_params_typical.txt", tmp_path / "p.txt", 0.00806)
    assert (tmp_path / "p.txt").read_text().splitlines()[-1].startswith("cu_sigma_rel 8.060000e-03")
    (tmp_path / "own.txt").write_text("vref 1.2\ncu_sigma_rel 0.01\n")
    with pytest.raises(m.MeasureError):
        m.parameter_file(tmp_path / "own.txt", tmp_path / "q.txt", 0.00806)
    with pytest.raises(m.MeasureError):
        m.parameter_file(tmp_path / "absent.txt", tmp_path / "q.txt", 0.00806)


# MODEL RUNS
# The built model (make model) on an ideal converter, where every code is known

IDEAL = CASES / "model_params_ideal.txt"
RUNNER = Path(__file__).resolve().parent.parent / "model" / "run_model.py"


def run(arguments):
    return subprocess.run([sys.executable, str(RUNNER)] + arguments, capture_output=True, text=True)


def printed(stdout):
    return {name: value for name, value in (line.split(" = ") for line in stdout.splitlines())}


def mid_lsb(n):
    return (n + 0.5) * LSB


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_ideal_model_converts_exactly(tmp_path, simulator):
    codes = [0, 1, 42, 511, 512, 981, 1022, 1023]
    result = run(["agree", str(IDEAL), "--codes", ",".join(["32"] * 10), "--simulator", simulator,
                  "--inputs", ",".join(f"{mid_lsb(n):.9f}" for n in codes), "--out", str(tmp_path)])
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert [int(figures[f"model_code_{i}"]) for i in range(1, 9)] == codes


def test_trim_code_moves_every_threshold_up(tmp_path):
    # code 40 raises each threshold by 8 x 0.385 mV, 2.79 LSB with the planted 0.19 mV, so a mid-LSB input reads
    # 3 codes lower
    codes = [100, 600, 900]
    result = run(["agree", str(IDEAL), "--codes", ",".join(["40"] * 10),
                  "--inputs", ",".join(f"{mid_lsb(n):.9f}" for n in codes), "--out", str(tmp_path)])
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert [int(figures[f"model_code_{i}"]) for i in range(1, 4)] == [n - 3 for n in codes]


def test_ideal_model_measures_ideal_figures(tmp_path):
    # DAC units matched; each step's offset of half a trim step leaves a residue of exactly -0.1925 mV, and
    # only kT/C noise acts
    result = run(["measure", str(IDEAL), "--draws", "2", "--seed", "3", "--unit-sigma", "0", "--out", str(tmp_path)])
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert float(figures["dnl_lsb"]) < 0.01
    assert float(figures["inl_lsb"]) < 0.01
    assert float(figures["sndr_db"]) == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.3)
    assert figures["simulators_agree"] == "1"
    assert figures["dnl_lsb"] == figures["dnl_lsb_verilator"]
    for k in range(1, 11):
        assert float(figures[f"residual_mv_{k}"]) == pytest.approx(0.1925, abs=1e-6)


@pytest.mark.parametrize("change", [
    ("vref 1.2", "vref 1.2x"),               # garbled number
    ("vref 1.2", "vref"),                    # no value
    ("vref 1.2", "vref 1.2 1.3"),            # a third word
    ("vref 1.2", "reference 1.2"),           # unknown name
    ("vref 1.2", "vref 1.2\nvref 1.2"),      # given twice
    ("memory_v 0\n", ""),                    # missing
    ("lag_n 2", "lag_n 3"),                  # table shorter than announced
    ("trim_v_63 1.193500e-02", "trim_v_63 -2.0e-02"),  # trim curve falling
])
def test_bad_parameter_files_stop_the_model(tmp_path, change):
    text = IDEAL.read_text()
    assert change[0] in text
    (tmp_path / "params.txt").write_text(text.replace(change[0], change[1], 1))
    result = run(["agree", str(tmp_path / "params.txt"), "--codes", ",".join(["32"] * 10),
                  "--inputs", "0.6", "--out", str(tmp_path / "run")])
    assert result.returncode != 0
    assert "model_code_1" not in result.stdout


def test_kit_sigma_makes_the_dac_mismatch(tmp_path):
    # the same ideal converter with the kit's unit sigma (0.129 %): DNL from the units' mismatch, about
    # sqrt(1024) * 0.129 % = 0.041 LSB rms at the MSB edge; a sigma ten times larger gives five to twenty times
    # the DNL (the calibration patterns carry the mismatch too, so it does not scale exactly)
    result = run(["measure", str(IDEAL), "--draws", "2", "--seed", "3", "--out", str(tmp_path / "kit")])
    assert result.returncode == 0, result.stderr
    kit = float(printed(result.stdout)["dnl_lsb"])
    assert 0.02 < kit < 0.1
    result = run(["measure", str(IDEAL), "--draws", "2", "--seed", "3", "--unit-sigma", "0.0129",
                  "--out", str(tmp_path / "ten")])
    assert result.returncode == 0, result.stderr
    assert 5 * kit < float(printed(result.stdout)["dnl_lsb"]) < 20 * kit


def test_missing_parameter_file_fails(tmp_path):
    result = run(["measure", str(tmp_path / "absent.txt"), "--draws", "1", "--out", str(tmp_path)])
    assert result.returncode != 0
    assert "dnl_lsb" not in result.stdout
