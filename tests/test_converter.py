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
    monkeypatch.setattr(c, "run_ngspice", lambda workdir, name, text: decks.setdefault(name, text) and "")
    with pytest.raises(c.MeasureError):
        c.calibrate(tmp_path, "header.spice", "netlist.spice", 1.8)
    with pytest.raises(c.MeasureError):
        c.convert(tmp_path, "header.spice", "netlist.spice", 1.8, [32] * c.STEPS)
    calibration, conversion = instance_lines(decks["calibration"]), instance_lines(decks["conversion"])
    assert calibration == conversion
    assert len(calibration) > 20


def test_deck_drives_every_pin_through_its_own_buffer():
    pins = {"rst_n": [(2, 1)], "en": [], "cal": [(4, 1)]}
    text = c.deck("probe", "header.spice", "netlist.spice", "0", pins, 1e-6, ["valid"], [], "out.dat")
    lines = text.splitlines()
    assert any(line.startswith("Vpin_en en_source 0 PWL(0 0") for line in lines)
    assert sum(1 for line in lines if line.startswith("Xdrive_")) == 4
    dut = next(line for line in lines if line.startswith("Xdut ")).split()
    assert dut[7:11] == ["clk", "rst_n", "en", "cal"]


def test_digital_pwl_edges_at_the_given_cycles():
    text = c.digital_pwl([(2, 1), (5, 0)], 1e-6)
    points = text[4:-1].split()
    times = [float(t) for t in points[0::2]]
    assert times[1] == pytest.approx(2 * c.TCLK)
    assert times[3] == pytest.approx(5 * c.TCLK)
    assert points[5] == "{vdd}" and points[9] == "0"
