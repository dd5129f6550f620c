"""The controller's SPICE netlist: kit pin order, and on every net the wire capacitance that the flow's SPEF gives
it, by name, bus bit and escaped name alike."""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "rtl" / "spice_ports.py"
SPEF = CASES / "ctrl_wires_small.spef"
# the small case's SPEF totals in fF; Q0 and Q1 differ, so a swapped bus order shows
LOADS = {"A": 1.2, "mid": 3.4, "Y": 2.1, "Q0": 0.9, "Q1": 1.5, "code_0": 0.7}


def write_netlist(netlist=CASES / "ctrl_netlist_small.json", cells="ctrl_cells_small.spice",
                  ports="ctrl_ports_small.spice", spef=SPEF):
    """Run the writer; cells and ports are names in tests/cases, or absolute paths."""
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), str(CASES / cells), str(CASES / ports),
                           str(spef)], capture_output=True, text=True)


def wire_loads(text):
    """Node -> capacitance in fF of each Cwire line."""
    loads = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("Cwire"):
            assert fields[2] == "VSS" and fields[3].endswith("f"), line
            loads[fields[1]] = float(fields[3][:-1])
    return loads


def spef_variant(tmp_path, old, new):
    text = SPEF.read_text()
    assert old in text
    path = tmp_path / "variant.spef"
    path.write_text(text.replace(old, new))
    return path


def test_loads_are_the_spef_totals():
    run = write_netlist()
    assert run.returncode == 0, run.stderr
    assert wire_loads(run.stdout) == pytest.approx(LOADS)


def test_femtofarad_unit_gives_the_same_loads(tmp_path):
    text = SPEF.read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    text = re.sub(r"^(\*D_NET \*\d+) (\S+)$", lambda m: f"{m.group(1)} {float(m.group(2)) * 1e3:g}", text,
                  flags=re.M)
    path = tmp_path / "femto.spef"
    path.write_text(text)
    run = write_netlist(spef=path)
    assert run.returncode == 0, run.stderr
    assert wire_loads(run.stdout) == pytest.approx(LOADS)


def test_ports_on_one_net_are_joined_by_a_source(tmp_path):
    import json
    netlist = json.loads((CASES / "ctrl_netlist_small.json").read_text())
    netlist["modules"]["sar_ctrl"]["ports"]["Z"] = {"direction": "output", "bits": [3]}
    (tmp_path / "joined.json").write_text(json.dumps(netlist))
    (tmp_path / "ports.spice").write_text(".subckt sar_ctrl A Y Q0 Q1 Z VDD VSS\n.ends sar_ctrl\n")
    run = write_netlist(tmp_path / "joined.json", ports=tmp_path / "ports.spice")
    assert run.returncode == 0, run.stderr
    assert "Vjoin0 Y Z 0" in run.stdout.splitlines()
    assert wire_loads(run.stdout) == pytest.approx(LOADS)


def test_cells_keep_the_kit_pin_order():
    run = write_netlist()
    assert "X1 mid A VSS VSS VDD VDD Y tnand2" in run.stdout.splitlines()


# (text of the small SPEF, its replacement, a part of the error message)
BAD_SPEF = [
    ("*D_NET *2 0.0034", "*D_NET *1 0.0034", "no wire for the nets ['mid']"),  # a net without wire
    ("*6 code\\[0\\]", "*6 code\\[1\\]", "code[1] is not in"),  # a SPEF net unknown to the netlist
    ("*D_NET *6 0.0007", "*D_NET *7 0.0007", "not in the name map"),
    ('"PIN_CAP NONE"', '"PIN_CAP INPUT_OUTPUT"', "PIN_CAP NONE"),  # totals that may hold pin capacitance
    ("*D_NET *3 0.0021", "*D_NET *3 0.00x21", "cannot read"),  # a garbled total
]


@pytest.mark.parametrize("old, new, message", BAD_SPEF)
def test_bad_spef_fails(tmp_path, old, new, message):
    run = write_netlist(spef=spef_variant(tmp_path, old, new))
    assert run.returncode != 0 and message in run.stderr and ".subckt" not in run.stdout


def test_missing_spef_fails(tmp_path):
    run = write_netlist(spef=tmp_path / "absent.spef")
    assert run.returncode != 0 and ".subckt" not in run.stdout


def test_missing_netlist_fails(tmp_path):
    run = write_netlist(tmp_path / "absent.json")
    assert run.returncode != 0 and ".subckt" not in run.stdout


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text((CASES / "ctrl_netlist_small.json").read_text()[:200])
    run = write_netlist(garbled)
    assert run.returncode != 0 and ".subckt" not in run.stdout


def test_cell_missing_from_the_kit_fails():
    run = write_netlist(cells="ctrl_ports_small.spice")
    assert run.returncode != 0 and "is not a cell of" in run.stderr


def test_every_kit_cell_of_the_supply_benches_is_simulated_extracted():
    used = set()
    for path in (ROOT / "build" / "ctrl" / "sar_ctrl.spice", ROOT / "benches" / "supply_dut.inc"):
        used |= set(re.findall(r"\bsky130_fd_sc_hd__\w+", path.read_text()))
    config = tomllib.loads((ROOT / "signoff" / "lilsarcal.toml").read_text())
    extracted = {cell["name"] for cell in config.get("cell", []) if cell.get("parasitics") == "c"}
    assert "sky130_fd_sc_hd__buf_2" in used and used <= extracted, sorted(used - extracted)
