import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sampler_soa as s  # noqa: E402
from bench_lib import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


# TERMINAL PAIRS

def test_terminal_max_known_pair():
    columns = {"a": [0.0, 1.0, 3.0], "b": [0.0, 0.5, 1.0]}
    assert s.terminal_max(columns, ["a", "b"]) == pytest.approx(2.0)


def test_terminal_max_is_a_magnitude_either_sign():
    assert s.terminal_max({"a": [0.0, -2.2], "b": [0.0, 0.0]}, ["a", "b"]) == pytest.approx(2.2)
    assert s.terminal_max({"a": [0.0, 2.2], "b": [0.0, 0.0]}, ["b", "a"]) == pytest.approx(2.2)


def test_terminal_max_takes_the_worst_pair_in_either_order():
    columns = {"d": [1.0, 1.0], "g": [3.0, 0.0], "s": [1.0, 1.0], "b": [0.0, 0.0]}
    assert s.terminal_max(columns, ["d", "g", "s", "b"]) == pytest.approx(3.0)
    assert s.terminal_max(columns, ["b", "s", "g", "d"]) == pytest.approx(3.0)
    columns["g"] = [0.0, 0.5]
    assert s.terminal_max(columns, ["d", "g", "s", "b"]) == pytest.approx(1.0)


def test_terminal_max_refuses_missing_and_unequal_waveforms():
    with pytest.raises(MeasureError):
        s.terminal_max({"a": [0.0, 1.0]}, ["a", "b"])
    with pytest.raises(MeasureError):
        s.terminal_max({"a": [0.0, 1.0], "b": [0.0]}, ["a", "b"])
    with pytest.raises(MeasureError):
        s.terminal_max({"a": [], "b": []}, ["a", "b"])
    with pytest.raises(MeasureError):
        s.terminal_max({"a": [0.0]}, ["a", "a"])


# BENCH FILE

def test_ratings_of_a_known_file():
    found = s.ratings(CASES / "soa_four_points.dat")
    # the switch's body is on cap_bot and the cascode's on gate_c: the 2.4 V gate against VSS is no longer
    # theirs; TOP at 1.9 V against a grounded gate and VDD against gate_c at 0 V are
    assert found["msw"] == pytest.approx(1.9)
    assert found["mnb7"] == pytest.approx(1.8)
    assert found["cb"] == pytest.approx(1.8)
    assert found["mnb8"] == pytest.approx(1.8)
    assert set(found) == set(s.DEVICES)


def test_ratings_refuses_a_short_garbled_or_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        s.ratings(CASES / "soa_four_points.dat", run_end=3e-5)
    with pytest.raises(MeasureError):
        s.ratings(CASES / "wrdata_two_vectors.dat")
    with pytest.raises(MeasureError):
        s.ratings(tmp_path / "soa.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text((CASES / "soa_four_points.dat").read_text().replace("1.8000000000e+00", "1.8V", 1))
    with pytest.raises(MeasureError):
        s.ratings(garbled)


# DEVICE LIST AGAINST THE SCHEMATIC

def netlist_devices():
    path = ROOT / "build" / "xschem" / "sar_sampler.spice"
    devices = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("XM"):
            devices[fields[0][1:].lower()] = [n.lower() for n in fields[1:5]]
        elif fields and fields[0].upper().startswith("XC"):
            devices[fields[0][1:].lower()] = [n.lower() for n in fields[1:3]]
    return devices


def test_device_terminals_follow_the_built_netlist():
    built = netlist_devices()
    for name, terminals in s.DEVICES.items():
        assert built[name] == terminals, name


def test_every_node_is_written_by_the_bench():
    deck = (ROOT / "benches" / "sampler.sp").read_text()
    line = next(text for text in deck.splitlines() if text.strip().startswith("wrdata soa.dat"))
    written = [word[2:-1].replace("xsampler.", "") for word in line.split()[2:]]
    assert written == s.NODES
