"""The model bench's readings of its block simulations, and the converter's model agreement."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import converter as v  # noqa: E402
import model as m  # noqa: E402


# DAC UNIT COUNTS

def dac_netlist(counts):
    lines = [".subckt sar_dac TOP VREF B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 TRM VDD VSS", "Cw1 bot1 VSS 411.6f m=1"]
    for plate, count in counts.items():
        for i in range(count):
            lines.append(f"XC{plate}[{i}] TOP bot{plate} sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 MF=1 m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


BINARY = {**{str(k): 2 ** (10 - k) for k in range(1, 11)}, "T": 1}


def test_dac_units_known_counts():
    units = m.dac_units(dac_netlist(BINARY))
    assert [units[k] for k in range(1, 11)] == [512, 256, 128, 64, 32, 16, 8, 4, 2, 1]
    assert units["trm"] == 1


def test_dac_units_sees_one_unit_missing():
    counts = dict(BINARY, **{"1": 511})
    assert m.dac_units(dac_netlist(counts))[1] == 511


def test_dac_units_skips_dummy_units():
    """A drawn array's dummies come out of extraction as units with both plates on VSS; they hold no charge."""
    dummies = "".join(f"XCD[{i}] VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 MF=1 m=1\n" for i in range(36))
    text = dac_netlist(BINARY).replace(".ends", dummies + ".ends")
    units = m.dac_units(text)
    assert [units[k] for k in range(1, 11)] == [512, 256, 128, 64, 32, 16, 8, 4, 2, 1]
    assert units["trm"] == 1


def test_dac_units_refuses_a_floating_top_plate():
    """A unit whose top plate lost its connection to TOP is not counted as a bit's unit: the count fails."""
    text = dac_netlist(BINARY).replace("XC1[0] TOP bot1", "XC1[0] a_1210_88# bot1")
    with pytest.raises(v.MeasureError):
        m.dac_units(text)


def test_dac_units_refuses_a_missing_subcircuit_or_plate():
    with pytest.raises(v.MeasureError):
        m.dac_units(".subckt other A B\n.ends\n")
    counts = dict(BINARY)
    del counts["T"]
    with pytest.raises(v.MeasureError):
        m.dac_units(dac_netlist(counts))


# MEMORY AND STEP OFFSETS

MEMORY = """vprev -0.6 threshold_mv 1.0
vprev -0.3 threshold_mv 1.2
vprev -0.03 threshold_mv 1.4
vprev 0.03 threshold_mv 1.6
vprev 0.3 threshold_mv 2.2
vprev 0.6 threshold_mv 3.0
"""


def test_memory_thresholds_known_answer():
    found = m.memory_thresholds(MEMORY)
    assert found[-0.6] == pytest.approx(1.0e-3)
    assert found[0.03] == pytest.approx(1.6e-3)


@pytest.mark.parametrize("text", [MEMORY.replace("vprev 0.3 threshold_mv 2.2\n", ""),
                                  MEMORY.replace("2.2", "x"), ""])
def test_memory_thresholds_refuses_missing_or_garbled(text):
    with pytest.raises(v.MeasureError):
        m.memory_thresholds(text)


def test_step_offsets_follow_the_step_size_and_sign_of_memory():
    offsets, memory = m.step_offsets(m.memory_thresholds(MEMORY), 1.2)
    assert offsets[0] == pytest.approx(2.0e-3)     # step 1: 0.6 V, mean of 1.0 and 3.0 mV
    assert offsets[1] == pytest.approx(1.7e-3)     # step 2: 0.3 V, mean of 1.2 and 2.2 mV
    assert offsets[9] == pytest.approx(1.5e-3)     # small steps: the 30 mV pair
    assert memory == pytest.approx(0.1e-3)         # after a 1, the threshold is higher
    swapped = {-k: t for k, t in m.memory_thresholds(MEMORY).items()}
    assert m.step_offsets(swapped, 1.2)[1] == pytest.approx(-0.1e-3)


def test_echo_value_known_and_missing():
    assert m.echo_value("noise_mv_rms=0.11339\n", "noise_mv_rms") == pytest.approx(0.11339)
    with pytest.raises(v.MeasureError):
        m.echo_value("noise_mv_rms=abc\n", "noise_mv_rms")
    with pytest.raises(v.MeasureError):
        m.echo_value("", "latch_noise_mv_rms")


# MODEL AGREEMENT IN THE CONVERTER

def test_model_codes_in_input_order():
    out = "model_vin_1_mv = 50.0\nmodel_code_2 = 177\nmodel_code_1 = 43\n"
    assert v.model_codes(out, 2) == [43, 177]


@pytest.mark.parametrize("out", ["model_code_1 = 43\n", "model_code_1 = 43\nmodel_code_2 = x\n", ""])
def test_model_codes_refuses_missing_or_garbled(out):
    with pytest.raises(v.MeasureError):
        v.model_codes(out, 2)


def test_agreement_parameters_hold_an_ideal_comparator_and_the_lag_in_input_order():
    results = [(1.0, 850, 2e-4, 0.1), (0.05, 43, 4e-4, 0.2)]
    units = {**{k: 2 ** (10 - k) for k in range(1, 11)}, "trm": 1}
    codes = [20, 25, 25, 25, 25, 25, 25, 25, 25, 40]
    p = v.agreement_parameters(results, codes, 1068.0, 26.8e-15, units, 1.2, 0.6, 27.0)
    assert p["lag_vin_0"] == 0.05 and p["lag_v_0"] == 4e-4
    assert p["lag_vin_1"] == 1.0 and p["lag_v_1"] == 2e-4
    assert p["lag_n"] == 2
    assert p["units_1"] == 512 and p["ctot_over_cu"] == 1068.0
    # at each step's own code the threshold sits at the calibration pattern's residue:
    # VCAL + lag(VCAL) + 512 VREF / (Ctot / Cu) - VREF, the lag interpolated between 0.05 V and 1.0 V
    residue = 0.6 + (4e-4 + (2e-4 - 4e-4) * (0.6 - 0.05) / (1.0 - 0.05)) + 512 * 1.2 / 1068.0 - 1.2
    for k, code in enumerate(codes, 1):
        threshold = p[f"offset_sys_{k}"] + p[f"trim_v_{code}"] - p["trim_v_32"]
        assert threshold == pytest.approx(residue, abs=1e-12)
    assert residue == pytest.approx(-24.43e-3, abs=0.01e-3)
    assert p["offset_sys_1"] == pytest.approx(residue + 12 * 0.4e-3)
    assert p["offset_sys_10"] == pytest.approx(residue - 8 * 0.4e-3)
    with pytest.raises(v.MeasureError):
        v.agreement_parameters(results, codes[:9], 1068.0, 26.8e-15, units, 1.2, 0.6, 27.0)
    assert p["noise_rms"] == 0.0 and p["offset_sigma"] == 0.0


def test_interpolate_inside_and_held_outside():
    points = [(0.0, 1.0), (1.0, 3.0)]
    assert v.interpolate(points, 0.25) == pytest.approx(1.5)
    assert v.interpolate(points, -1.0) == 1.0
    assert v.interpolate(points, 2.0) == 3.0
    with pytest.raises(v.MeasureError):
        v.interpolate([], 0.5)
