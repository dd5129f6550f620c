"""The controller's SPICE netlist: kit pin order, and an estimated wire load on every net, 1.9 fF for each pin
it drives."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "rtl" / "spice_ports.py"


def write_netlist(netlist, cells="ctrl_cells_small.spice", ports="ctrl_ports_small.spice"):
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), str(CASES / cells), str(CASES / ports)],
                          capture_output=True, text=True)


def wire_loads(text):
    """Node -> capacitance in fF of each Cwire line."""
    loads = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("Cwire"):
            assert fields[2] == "VSS" and fields[3].endswith("f"), line
            loads[fields[1]] = float(fields[3][:-1])
    return loads


def test_loads_follow_the_sink_count():
    run = write_netlist(CASES / "ctrl_netlist_small.json")
    assert run.returncode == 0, run.stderr
    # input port A drives two pins, mid three, output port Y one cell pin and the port itself
    assert wire_loads(run.stdout) == pytest.approx({"A": 3.8, "mid": 5.7, "Y": 3.8})


def test_undriven_and_single_pin_nets_get_no_load():
    run = write_netlist(CASES / "ctrl_netlist_small.json")
    loads = wire_loads(run.stdout)
    assert "n5" not in loads and "n6" not in loads
    assert not any(node in loads for node in ("VDD", "VSS"))


def test_cells_keep_the_kit_pin_order():
    run = write_netlist(CASES / "ctrl_netlist_small.json")
    assert "X1 mid A VSS VSS VDD VDD Y tnand2" in run.stdout.splitlines()


def test_missing_netlist_fails(tmp_path):
    run = write_netlist(tmp_path / "absent.json")
    assert run.returncode != 0 and ".subckt" not in run.stdout


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text((CASES / "ctrl_netlist_small.json").read_text()[:200])
    run = write_netlist(garbled)
    assert run.returncode != 0 and ".subckt" not in run.stdout


def test_cell_missing_from_the_kit_fails():
    run = write_netlist(CASES / "ctrl_netlist_small.json", cells="ctrl_ports_small.spice")
    assert run.returncode != 0 and "is not a cell of" in run.stderr


def test_every_kit_cell_of_the_controller_is_simulated_extracted():
    import re
    import tomllib

    netlist = ROOT / "build" / "synth" / "sar_ctrl.spice"
    used = set(re.findall(r"\bsky130_fd_sc_hd__\w+", netlist.read_text()))
    config = tomllib.loads((ROOT / "signoff" / "lilsarcal.toml").read_text())
    extracted = {cell["name"] for cell in config.get("cell", []) if cell.get("parasitics") == "c"}
    # buf_2 is the comparator and sampler benches' driver, kept as the kit's netlist (signoff/lilsarcal.toml)
    assert used and used - {"sky130_fd_sc_hd__buf_2"} <= extracted, sorted(used - extracted)
