import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dac_weights as d  # noqa: E402
import model_units  # noqa: E402
from bench_lib import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BINARY = [512, 256, 128, 64, 32, 16, 8, 4, 2, 1, 1]


def charge_lines(units, coupling=0.0, scale=1e-2):
    """The deck's charge lines for inputs of the given units, each edge's charge with a coupling added."""
    return "\n".join(f"charge {k} {n * scale + coupling} {-n * scale + coupling}" for k, n in enumerate(units))


# CHARGES TO WEIGHTS

def test_binary_array_reads_its_weights():
    bits, trm = d.weights(d.read_charges(charge_lines(BINARY)))
    assert bits == pytest.approx([512, 256, 128, 64, 32, 16, 8, 4, 2, 1], abs=1e-9)
    assert trm == pytest.approx(1.0, abs=1e-9)
    assert max(d.carry_errors(bits)) == pytest.approx(0.0, abs=1e-9)


def test_msb_one_unit_short_is_one_unit_of_carry_error():
    units = [511] + BINARY[1:]
    bits, trm = d.weights(d.read_charges(charge_lines(units)))
    errors = d.carry_errors(bits)
    # Cu = 1023 units / 1024, so the MSB reads 511 / (1023 / 1024) and misses by one Cu exactly
    assert errors[0] == pytest.approx(1.0, abs=1e-9)
    # the lower carries read 1 / 1023 from the smaller Cu
    assert errors[1:] == pytest.approx([1 / 1023] * 9, abs=1e-9)


def test_doubled_unit_is_caught_as_a_carry_error():
    units = BINARY[:9] + [2, 1]       # B10 drawn with two units
    bits, trm = d.weights(d.read_charges(charge_lines(units)))
    # Cu = 1025 units / 1024; B10 weighs 2 Cu where 1 is due
    assert d.carry_errors(bits)[9] == pytest.approx(1024 / 1025 * 2 - 1, abs=1e-9)
    assert abs(trm - 1) == pytest.approx(1 - 1024 / 1025, abs=1e-9)


def test_sign_of_the_charges_does_not_matter():
    text = charge_lines(BINARY, scale=-3e-2)
    bits, trm = d.weights(d.read_charges(text))
    assert bits[0] == pytest.approx(512, abs=1e-9)
    assert trm == pytest.approx(1.0, abs=1e-9)


def test_coupling_alike_on_both_edges_cancels():
    bits, _ = d.weights(d.read_charges(charge_lines(BINARY, coupling=0.7)))
    assert max(d.carry_errors(bits)) == pytest.approx(0.0, abs=1e-9)


def test_worst_carry_in_either_order():
    # B9 one unit over: carry 9 reads +1 and every carry above it -1; the MSB over by 3 or by 0.5 then puts the
    # worst at the top of the list (3 - 1) or below it (1, where the MSB's own reads 0.5)
    binary = [512, 256, 128, 64, 32, 16, 8, 4, 2, 1]
    for msb_excess, worst, where in ((3.0, 2.0, 0), (0.5, 1.0, 1)):
        bits = list(binary)
        bits[8] += 1
        bits[0] += msb_excess
        errors = d.carry_errors(bits)
        assert max(errors) == pytest.approx(worst, abs=1e-9)
        assert errors.index(max(errors)) == where


def test_lines_in_any_order_are_read_by_input():
    lines = charge_lines(BINARY).splitlines()
    bits, _ = d.weights(d.read_charges("\n".join(reversed(lines))))
    assert bits[0] == pytest.approx(512, abs=1e-9)


@pytest.mark.parametrize("text, message", [
    ("\n".join(charge_lines(BINARY).splitlines()[:-1]), "no charge printed"),
    (charge_lines(BINARY) + "\ncharge 3 1 -1", "printed twice"),
    (charge_lines(BINARY).replace("charge 4 0.32", "charge 4 nan0.32"), "unparsed"),
    (charge_lines(BINARY).replace("charge 5", "charge 5 0"), "unparsed"),
    (charge_lines(BINARY) + "\ncharge 11 1 -1", "out of range"),
    ("", "no charge printed"),
])
def test_missing_or_garbled_charges_fail(text, message):
    with pytest.raises(MeasureError, match=message):
        d.read_charges(text)


def test_no_charge_at_all_fails():
    with pytest.raises(MeasureError, match="no charge"):
        d.weights([(0.0, 0.0)] * d.INPUTS)


# THE DECK ON STAND-INS (ideal capacitors, ideal buffers)

def run_deck(tmp_path, msb_units, floating_units):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    lines = (ROOT / "benches" / "dac_carry.sp").read_text().splitlines()
    deck = [lines[0], ".param vdd=1.8 vref=1.2", f".param msb_units={msb_units} floating_units={floating_units}",
            f".include {CASES / 'dac_standin.spice'}"] + lines[1:]
    (tmp_path / "dac.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "dac.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return d.weights(d.read_charges(result.stdout))


def test_deck_reads_a_binary_array(tmp_path):
    bits, trm = run_deck(tmp_path, 512, 0)
    assert bits == pytest.approx([512, 256, 128, 64, 32, 16, 8, 4, 2, 1], abs=0.01)
    assert max(d.carry_errors(bits)) < 0.01
    assert abs(trm - 1) < 0.01


def test_deck_reads_a_unit_cut_from_top_as_lost(tmp_path):
    # 511 units on TOP and one whose top plate floats: the floating unit holds no charge
    bits, _ = run_deck(tmp_path, 511, 1)
    assert d.carry_errors(bits)[0] == pytest.approx(1.0, abs=0.01)


# THE MODEL ON UNIT COUNTS ALONE

def test_ideal_parameters_hold_the_counts_and_nothing_else():
    units = {**{k: 2 ** (10 - k) for k in range(1, 11)}, "trm": 1}
    units[1] = 511
    p = model_units.ideal_parameters(units, 1.2, 0.6, 27.0)
    assert p["units_1"] == 511 and p["units_trm"] == 1
    assert p["ctot_over_cu"] == 1023.0
    assert p["offset_sigma"] == p["noise_rms"] == p["memory_v"] == p["trim_unit_sigma_rel"] == 0.0
    assert all(p[f"lag_v_{i}"] == 0.0 for i in range(p["lag_n"]))
    assert p["trim_v_33"] - p["trim_v_32"] == pytest.approx(10e-6)
    assert p["trim_v_0"] < 0 < p["trim_v_63"]
