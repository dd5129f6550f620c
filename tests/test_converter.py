import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import converter as c  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# IDEAL CODE

def test_ideal_code_known_points():
    assert c.ideal_code(0.6) == 512
    assert c.ideal_code(c.mid_lsb(43)) == 43
    assert c.ideal_code(c.mid_lsb(981)) == 981
    assert c.ideal_code(0.05) == 42


def test_ideal_code_catches_a_factor_of_two():
    assert c.ideal_code(0.3) == 256
    assert c.ideal_code(0.3, vref=2.4) == 128


def test_ideal_code_clips_at_the_ends():
    assert c.ideal_code(-0.01) == 0
    assert c.ideal_code(1.3) == 1023


def test_ideal_code_refuses_garbage():
    with pytest.raises(c.MeasureError):
        c.ideal_code(math.nan)


# ERROR

def test_error_max_is_a_magnitude_in_either_order():
    assert c.error_max([10, 20], [11, 17]) == 3
    assert c.error_max([20, 10], [17, 11]) == 3
    assert c.error_max([5, 9], [8, 9]) == 3
    assert c.error_max([9, 5], [9, 8]) == 3


def test_error_max_refuses_unpaired_input():
    with pytest.raises(c.MeasureError):
        c.error_max([], [])
    with pytest.raises(c.MeasureError):
        c.error_max([1, 2], [1])


# NGSPICE OUTPUT

def test_read_wrdata_known_file():
    time, columns = c.read_wrdata(CASES / "wrdata_two_vectors.dat", ["a", "b"])
    assert time == [0.0, 1e-9, 2e-9, 3e-9]
    assert columns["a"] == [0.0, 0.6, 1.2, 1.8]
    assert columns["b"] == [1.8, 1.8, 0.0, 0.0]


def test_read_wrdata_refuses_garbled_missing_and_short_files(tmp_path):
    with pytest.raises(c.MeasureError):
        c.read_wrdata(CASES / "wrdata_garbled.dat", ["a", "b"])
    with pytest.raises(c.MeasureError):
        c.read_wrdata(tmp_path / "absent.dat", ["a", "b"])
    with pytest.raises(c.MeasureError):
        c.read_wrdata(CASES / "wrdata_two_vectors.dat", ["a"])
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(c.MeasureError):
        c.read_wrdata(empty, ["a", "b"])


def test_meas_value_reads_a_measure_and_refuses_a_failed_one():
    assert c.meas_value("cu_current          =  -2.71e-08\n", "cu_current") == pytest.approx(-2.71e-8)
    with pytest.raises(c.MeasureError):
        c.meas_value("cu_current = failed\n", "cu_current")
    with pytest.raises(c.MeasureError):
        c.meas_value("other = 1.0\n", "cu_current")


# EDGES AND WORDS

def test_crossings_tell_rising_from_falling():
    time = [0, 1, 2, 3, 4]
    wave = [0, 2, 2, 0, 0]
    assert c.crossings(time, wave, 1.0, rising=True) == [0.5]
    assert c.crossings(time, wave, 1.0, rising=False) == [2.5]


def test_value_at_interpolates_and_refuses_outside():
    assert c.value_at([0, 1, 2], [0, 1, 4], 1.5) == pytest.approx(2.5)
    with pytest.raises(c.MeasureError):
        c.value_at([0, 1, 2], [0, 1, 4], 3)


def test_bus_at_takes_the_first_name_as_lsb():
    time = [0, 1]
    columns = {"d0": [1.8, 1.8], "d1": [1.8, 1.8], "d2": [0, 0]}
    assert c.bus_at(time, columns, ["d0", "d1", "d2"], 0.5, 0.9) == 3
    assert c.bus_at(time, columns, ["d2", "d1", "d0"], 0.5, 0.9) == 6


def test_pair_results_takes_the_last_window_closed_before_valid():
    ends = [1.0, 15.0, 29.0]
    valid = [0.5, 14.2, 28.2, 42.2]
    assert c.pair_results(ends, valid) == [(1.0, 14.2), (15.0, 28.2), (29.0, 42.2)]


# CAPACITANCE FROM THE MSB STEP

def test_total_over_unit_known_and_doubled():
    assert c.total_over_unit(0.6, 1.2, 1.2) == pytest.approx(1024)
    assert c.total_over_unit(0.6, 0.9, 1.2) == pytest.approx(2048)
    assert c.total_over_unit(0.6, 1.19941, 1.2) == pytest.approx(1025.0, abs=0.1)


def test_total_over_unit_refuses_a_falling_step():
    with pytest.raises(c.MeasureError):
        c.total_over_unit(1.2, 0.6, 1.2)


def instance_lines(text):
    return [line.split()[0] + " " + line.split()[-1] for line in text.splitlines() if line and line[0] in "XxCc"]


def test_calibration_and_conversion_decks_hold_the_same_devices(tmp_path, monkeypatch):
    decks = {}
    monkeypatch.setattr(c, "run_ngspice", lambda workdir, name, text: (decks.setdefault(name, text) and "", 0.0))
    with pytest.raises(c.MeasureError):
        c.calibrate(tmp_path, "header.spice", "netlist.spice", 1.8)
    with pytest.raises(c.MeasureError):
        c.convert(tmp_path, "header.spice", "netlist.spice", 1.8, [32] * c.STEPS)
    calibration, conversion = instance_lines(decks["calibration"]), instance_lines(decks["conversion"])
    assert calibration == conversion
    assert len(calibration) >= 20


def test_deck_drives_every_pin_from_its_own_source():
    pins = {"rst_n": [(2, 1)], "en": [], "cal": [(4, 1)]}
    text = c.deck("probe", "header.spice", "netlist.spice", "0", pins, 1e-6, ["valid"], [], "out.dat")
    lines = text.splitlines()
    assert any(line.startswith("Vpin_en en 0 PWL(0 0") for line in lines)
    assert any(line.startswith("Vclk clk 0 PULSE(") for line in lines)
    assert sum(1 for line in lines if line.startswith("Vpin_")) == 3
    assert not any("sky130_fd_sc_hd" in line for line in lines if not line.startswith("*"))
    dut = next(line for line in lines if line.startswith("Xdut ")).split()
    assert dut[7:11] == ["clk", "rst_n", "en", "cal"]


def test_deck_prints_its_run_statistics():
    text = c.deck("probe", "header.spice", "netlist.spice", "0", {}, 1e-6, ["valid"], [], "out.dat")
    lines = text.splitlines()
    assert lines.index("rusage all") == lines.index("tran 2n 1e-06") + 1


def test_digital_pwl_edges_at_the_given_cycles():
    text = c.digital_pwl([(2, 1), (5, 0)], 1e-6)
    points = text[4:-1].split()
    times = [float(t) for t in points[0::2]]
    assert times[1] == pytest.approx(2 * c.TCLK)
    assert times[3] == pytest.approx(5 * c.TCLK)
    assert points[5] == "{vdd}" and points[9] == "0"


# SAMPLING ERROR AND END RESIDUE

def test_sampling_error_known_and_signed():
    time = [0.0, 10e-9, 20e-9, 100e-9]
    top = [0.5, 0.5, 0.6002, 0.6002]
    assert c.sampling_error(time, top, 0.0, 0.6, delay=30e-9) == pytest.approx(0.2e-3)
    assert c.sampling_error(time, top, 0.0, 0.6004, delay=30e-9) == pytest.approx(-0.2e-3)


def test_sampling_error_reads_after_the_falling_edge_not_before():
    time = [0.0, 10e-9, 11e-9, 100e-9]
    top = [0.6, 0.6, 0.6012, 0.6012]
    assert c.sampling_error(time, top, 5e-9, 0.6, delay=20e-9) == pytest.approx(1.2e-3)
    assert c.sampling_error(time, top, 5e-9, 0.6, delay=2e-9) == pytest.approx(0.0)


def test_sampling_error_refuses_garbage():
    with pytest.raises(c.MeasureError):
        c.sampling_error([0.0, 1e-6], [0.6, 0.6], 0.0, math.nan)
    with pytest.raises(c.MeasureError):
        c.sampling_error([0.0, 1e-8], [0.6, 0.6], 0.0, 0.6, delay=30e-9)


def test_decisions_between_keeps_one_conversion():
    tclk = c.TCLK
    ckc = [3.5 * tclk + (k + 1) * tclk for k in range(10)] + [17.5 * tclk]
    found = c.decisions_between(ckc, 3.5 * tclk, 14 * tclk)
    assert len(found) == 10
    assert found[-1] == pytest.approx(13.5 * tclk)
    assert c.decisions_between([3.5 * tclk + 1e-9], 3.5 * tclk, 14 * tclk) == []


def decision_wave(residue_lsb, decision=200e-9):
    """TOP settles at VREF + residue before a decision; the latch kicks it 5 LSB after."""
    time = [0.0, decision - 10e-9, decision - 1e-9, decision + 1e-9, 300e-9]
    top = [1.0] + [1.2 + residue_lsb * c.LSB] * 2 + [1.2 + (residue_lsb + 5) * c.LSB] * 2
    return time, top, [1.2] * 5


def test_end_residue_known_and_signed():
    time, top, vref = decision_wave(0.4)
    decisions = [100e-9 + k * 1e-9 for k in range(9)] + [200e-9]
    assert c.end_residue(time, top, vref, decisions) == pytest.approx(0.4)
    time, top, vref = decision_wave(-0.8)
    assert c.end_residue(time, top, vref, decisions) == pytest.approx(-0.8)


def test_end_residue_reads_before_the_last_decision():
    time, top, vref = decision_wave(0.4)
    early = [100e-9 + k * 1e-9 for k in range(10)]
    assert c.end_residue(time, top, vref, early) != pytest.approx(0.4)
    assert c.end_residue(time, top, vref, [100e-9] * 9 + [200e-9], lead=-2e-9) == pytest.approx(5.4)


def test_end_residue_refuses_a_wrong_count():
    time, top, vref = decision_wave(0.4)
    with pytest.raises(c.MeasureError):
        c.end_residue(time, top, vref, [200e-9])
    with pytest.raises(c.MeasureError):
        c.end_residue(time, top, vref, [])


def test_worst_magnitude_in_either_order():
    assert c.worst_magnitude([0.3, -1.2]) == pytest.approx(1.2)
    assert c.worst_magnitude([-1.2, 0.3]) == pytest.approx(1.2)
    assert c.worst_magnitude([0.5, 0.25]) == pytest.approx(0.5)
    assert c.worst_magnitude([0.25, 0.5]) == pytest.approx(0.5)


def test_worst_magnitude_refuses_empty_and_garbage():
    with pytest.raises(c.MeasureError):
        c.worst_magnitude([])
    with pytest.raises(c.MeasureError):
        c.worst_magnitude([0.1, math.nan])


# EXTRA INPUTS OF THE CROSSING RUNS

def test_extra_inputs_unset_adds_nothing():
    assert c.extra_inputs(None) == []
    assert c.extra_inputs("") == []


def test_extra_inputs_known_list():
    assert c.extra_inputs("1.15,1.19") == [1.15, 1.19]
    assert c.extra_inputs(" 0.05 ") == [0.05]


def test_extra_inputs_refuses_garbled_and_out_of_range():
    with pytest.raises(c.MeasureError):
        c.extra_inputs("1.15;1.19")
    with pytest.raises(c.MeasureError):
        c.extra_inputs("1.15,")
    with pytest.raises(c.MeasureError):
        c.extra_inputs("1.3")
    with pytest.raises(c.MeasureError):
        c.extra_inputs("-0.1")


def test_conversion_deck_unchanged_without_extra_inputs(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(c, "run_ngspice", lambda workdir, name, text: (decks.append(text) or "", 0.0))
    for extra in ((), [1.15, 1.19]):
        with pytest.raises(c.MeasureError):
            c.convert(tmp_path, "header.spice", "netlist.spice", 1.8, [32] * c.STEPS, extra)
    plain, longer = decks
    assert f"tran 2n {199.5 * c.TCLK:.6g}" in plain
    assert f"tran 2n {227.5 * c.TCLK:.6g}" in longer
    vin = next(line for line in plain.splitlines() if line.startswith("Vin "))
    assert vin.count(" ") == 2 + 2 * (2 * (c.WAKE_FRAMES + len(c.INPUT_CODES)))
    assert " 1.15" in next(line for line in longer.splitlines() if line.startswith("Vin "))


# WAKE-UP FRAMES

def test_conversion_deck_wakes_after_two_microseconds_at_code_511_5(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(c, "run_ngspice", lambda workdir, name, text: (decks.append(text) or "", 0.0))
    with pytest.raises(c.MeasureError):
        c.convert(tmp_path, "header.spice", "netlist.spice", 1.8, [32] * c.STEPS)
    lines = decks[0].splitlines()
    en = next(line for line in lines if line.startswith("Vpin_en ")).split()
    we = next(line for line in lines if line.startswith("Vpin_trim_we ")).split()
    # PWL(0 0 t 0 t+1n {vdd} ...): EN's rise starts at t; TRIM_WE's fall ends at its second edge's end
    assert en[6] == "0" and en[8] == "{vdd}" and we[10] == "{vdd}" and we[12] == "0"
    en_rise, we_fall = float(en[5]), float(we[11])
    assert en_rise - we_fall >= 2e-6
    vin = next(line for line in lines if line.startswith("Vin ")).split()
    levels = [float(v.rstrip(")")) for v in vin[4::2]]
    assert levels[:2 * c.WAKE_FRAMES] == pytest.approx([511.5 * 1.2 / 1024] * (2 * c.WAKE_FRAMES))
    assert levels[2 * c.WAKE_FRAMES] == pytest.approx(c.mid_lsb(c.INPUT_CODES[0]))


def frame(vin, code, msb):
    return (vin, code, -0.8e-3, -2.0, msb)


def test_wake_figures_known_and_a_magnitude():
    wake = [frame(0.5994, 512, 0.6e-3), frame(0.5994, 511, 0.5e-3), frame(0.5994, 511, 0.55e-3)]
    assert c.wake_figures(wake) == (512, 511, 1, 0.6e-3, 0.55e-3)
    wake = [frame(0.5994, 510, -0.2e-3), frame(0.5994, 511, 0.5e-3), frame(0.5994, 512, 0.55e-3)]
    assert c.wake_figures(wake)[2] == 2
    steady = [frame(0.5994, 511, 0.5e-3)] * 3
    assert c.wake_figures(steady)[2] == 0


def test_wake_figures_refuse_a_missing_frame_or_another_input():
    with pytest.raises(c.MeasureError):
        c.wake_figures([frame(0.5994, 511, 0.5e-3)] * 2)
    with pytest.raises(c.MeasureError):
        c.wake_figures([frame(0.5994, 511, 0.5e-3)] * 2 + [frame(0.0509, 43, 0.5e-3)])


def test_msb_residue_reads_before_the_first_decision():
    time = [0.0, 50e-9, 99e-9, 101e-9, 300e-9]
    top = [0.6, 1.2005, 1.2005, 1.3, 1.3]
    vref = [1.2] * 5
    decisions = [100e-9 + k * 20e-9 for k in range(10)]
    assert c.msb_residue(time, top, vref, decisions) == pytest.approx(0.5e-3)
    assert c.msb_residue(time, [0.6, 1.1995, 1.1995, 1.3, 1.3], vref, decisions) == pytest.approx(-0.5e-3)
    assert c.msb_residue(time, top, vref, decisions, lead=-5e-9) == pytest.approx(0.1)


def test_msb_residue_refuses_a_wrong_count():
    with pytest.raises(c.MeasureError):
        c.msb_residue([0.0, 1e-6], [1.2, 1.2], [1.2, 1.2], [100e-9])


# RUN TIME

def test_run_statistics_known_answer():
    s = c.run_statistics((CASES / "ngspice_rusage.txt").read_text())
    assert s["timepoints"] == 24998 and s["accepted"] == 18954 and s["rejected"] == 6041
    assert s["iterations"] == 105659
    assert s["load_s"] == pytest.approx(219.592) and s["factor_s"] == pytest.approx(27.2458)
    assert s["solve_s"] == pytest.approx(8.40357) and s["analysis_s"] == pytest.approx(294.7)


def test_run_statistics_refuses_missing_garbled_and_swapped():
    text = (CASES / "ngspice_rusage.txt").read_text()
    with pytest.raises(c.MeasureError):
        c.run_statistics(text.replace("Transient load time", "Transient lode time"))
    with pytest.raises(c.MeasureError):
        c.run_statistics(text.replace("Transient factor time = 27.2458", "Transient factor time = n/a"))
    with pytest.raises(c.MeasureError):
        c.run_statistics(text.replace("Transient timepoints = 24998", "Transient timepoints = 6041")
                         .replace("Rejected timepoints = 6041", "Rejected timepoints = 24998"))
    with pytest.raises(c.MeasureError):
        c.run_statistics("")


class Usage:
    def __init__(self, user, system):
        self.ru_utime, self.ru_stime = user, system


def test_cpu_seconds_adds_user_and_system_since_the_first_reading():
    assert c.cpu_seconds(Usage(10.0, 1.0), Usage(110.5, 3.0)) == pytest.approx(102.5)
    assert c.cpu_seconds(Usage(5.0, 5.0), Usage(5.0, 5.0)) == 0


def test_cpu_seconds_refuses_readings_in_the_wrong_order_or_garbled():
    with pytest.raises(c.MeasureError):
        c.cpu_seconds(Usage(110.5, 3.0), Usage(10.0, 1.0))
    with pytest.raises(c.MeasureError):
        c.cpu_seconds(Usage(1.0, 0.0), Usage(math.nan, 0.0))
