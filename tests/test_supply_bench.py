"""The supply and standby decks write out lilsarcal and sar_core to split the supply: they must hold exactly
their devices, and the clock pin's driver must draw from the macro's supply."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Xdut of the supply bench before the split: lilsarcal's pins in its port order
TOP_PINS = (["vdd", "0", "vin", "vcal", "vref", "ibias", "clk", "rst_n", "en", "0"]
            + [f"dout{k}" for k in range(9, -1, -1)] + ["valid", "cal_busy", "0"]
            + ["0"] * 10 + [f"rdata{k}" for k in range(5, -1, -1)])


def cards(text):
    """Element lines with continuations joined, comments and control blocks dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    result, control = [], False
    for line in joined:
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif not control:
            result.append(line)
    return result


def subcircuits(text):
    """Name -> (ports, element lines) of each .subckt in a file."""
    found, current = {}, None
    for line in cards(text):
        fields = line.split()
        if fields[0].lower() == ".subckt":
            current = fields[1].lower()
            found[current] = ([f.lower() for f in fields[2:]], [])
        elif fields[0].lower() == ".ends":
            current = None
        elif current:
            found[current][1].append(line)
    return found


def element(line):
    """(name, nodes, model or value) of an X or C line."""
    fields = [f.lower() for f in line.split()]
    return fields[0], fields[1:-1], fields[-1]


def flatten(subs, name, pins, expand):
    """Devices of subcircuit name with its ports on pins, expanding the subcircuits listed in expand."""
    ports, lines = subs[name]
    if len(ports) != len(pins):
        raise ValueError(f"{name} has {len(ports)} ports, {len(pins)} pins given")
    net = dict(zip(ports, pins))
    devices = {}
    for line in lines:
        instance, nodes, model = element(line)
        nodes = [net.get(n, n) for n in nodes]
        if model in expand:
            devices.update(flatten(subs, model, nodes, expand))
        else:
            devices[instance] = (nodes, model)
    return devices


DUT = ROOT / "benches" / "supply_dut.inc"


def bench_devices(text):
    """Devices of the DUT from its controller to its output loads, each split supply net read as vdd, and the
    share sources."""
    section = text[text.index("* CONTROLLER"):text.index("* OUTPUT LOADS")]
    devices, shares = {}, {}
    for line in cards(text):
        fields = [f.lower() for f in line.split()]
        if fields[0].startswith("vshare_"):
            shares[fields[0]] = fields[1:]
    for line in cards(section):
        fields = [f.lower() for f in line.split()]
        if fields[0][0] in "xc" and not fields[0].startswith("xload_"):
            instance, nodes, model = element(line)
            devices[instance] = (["vdd" if n.startswith("vdd_") and n != "vdd_bench" else n for n in nodes],
                                 model, nodes)
    return devices, shares


def expected_devices():
    subs = subcircuits((ROOT / "spice" / "sar_core.spice").read_text())
    subs.update(subcircuits((ROOT / "spice" / "lilsarcal.spice").read_text()))
    return flatten(subs, "lilsarcal", TOP_PINS, {"sar_core"})


def test_bench_holds_the_devices_of_the_two_levels():
    expected = expected_devices()
    devices, _ = bench_devices(DUT.read_text())
    assert sorted(devices) == sorted(expected)
    for name, (nodes, model) in expected.items():
        assert devices[name][:2] == (nodes, model), name


def test_every_supply_pin_runs_through_a_share_source():
    devices, shares = bench_devices(DUT.read_text())
    fed = {nodes[1] for nodes in shares.values()}
    assert all(nodes[0] == "vdd" and nodes[2] == "0" for nodes in shares.values())
    assert len(fed) == len(shares) >= 4
    for name, (_, _, nodes) in devices.items():
        assert "vdd" not in nodes, f"{name} draws from vdd outside the shares"
        if name.startswith("x"):
            assert [n for n in nodes if n.startswith("vdd_") and n != "vdd_bench"], name


def test_a_device_moved_to_another_net_is_caught():
    text = DUT.read_text()
    moved = text.replace("Xtrim lp ln t0", "Xtrim ln lp t0")
    assert moved != text
    devices, _ = bench_devices(moved)
    assert devices["xtrim"][:2] != expected_devices()["xtrim"]


def test_a_device_on_the_plain_supply_is_caught():
    text = DUT.read_text()
    plain = text.replace("vdd_sampler 0 sar_sampler", "vdd 0 sar_sampler")
    assert plain != text
    devices, _ = bench_devices(plain)
    assert "vdd" in devices["xsampler"][2]


def test_flatten_refuses_a_wrong_pin_count():
    subs = subcircuits((ROOT / "spice" / "lilsarcal.spice").read_text())
    with pytest.raises(ValueError):
        flatten(subs, "lilsarcal", TOP_PINS[:-1], set())


@pytest.mark.parametrize("deck", ["supply.sp", "standby.sp"])
def test_both_decks_include_the_written_out_macro(deck):
    lines = [line.strip() for line in (ROOT / "benches" / deck).read_text().splitlines()]
    assert '.include "$ROOT/benches/supply_dut.inc"' in lines
    assert not [line for line in cards("\n".join(lines)) if line.lower().startswith(("xctrl", "xcmp"))]


def test_the_clock_driver_draws_from_a_share_of_the_macro_supply():
    text = DUT.read_text()
    _, shares = bench_devices(text)
    driver = [line for line in cards(text) if line.lower().startswith("xdrive_clk ")]
    assert len(driver) == 1
    _, nodes, model = element(driver[0])
    assert model == "sky130_fd_sc_hd__buf_2" and nodes[5] == "clk"
    assert nodes[3] == nodes[4] and nodes[3] in {fed for _, fed, _ in shares.values()}


def test_a_clock_driver_on_the_bench_supply_is_caught():
    text = DUT.read_text().replace("clk_source 0 0 vdd_clk vdd_clk clk", "clk_source 0 0 vdd_bench vdd_bench clk")
    _, shares = bench_devices(text)
    driver = [line for line in cards(text) if line.lower().startswith("xdrive_clk ")]
    assert element(driver[0])[1][3] not in {fed for _, fed, _ in shares.values()}


# THE RUNNER OF BOTH DECKS (benches/supply.py)

import shutil  # noqa: E402
import sys  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import supply as runner  # noqa: E402
from bench_lib import MeasureError  # noqa: E402


def test_deck_text_puts_header_and_netlist_after_the_title_and_sets_root():
    text = runner.deck_text("title line\n.include \"$ROOT/build/x.spice\"\n.end\n", "/h.spice", "/n.spice",
                            root="/project")
    assert text.splitlines()[:4] == ["title line", ".include /h.spice", ".include /n.spice",
                                     ".include \"/project/build/x.spice\""]
    assert "$ROOT" not in text


def test_both_decks_take_the_root():
    for name in runner.DECKS:
        text = runner.deck_text((ROOT / "benches" / f"{name}.sp").read_text(), "/h", "/n")
        assert "$ROOT" not in text
        assert f".include \"{ROOT}/build/ctrl/sar_ctrl.spice\"" in text


def test_figures_reads_echoed_lines_only():
    text = "\n".join(["frame1_start        =  2.524955e-07", "idd1 = -1.39e-04 from= 2.5e-07 to= 1.2e-06",
                      "idd_ua = 146.585", "strobes = 10", "standby_bias_v = 1.27827E-06", "Node  Voltage"])
    assert runner.figures(text) == {"idd_ua": 146.585, "strobes": 10.0, "standby_bias_v": 1.27827e-06}


@pytest.mark.parametrize("text, message", [
    ("idd_ua = 146.5\nidd_ua = 146.6", "printed twice"),
    ("idd_ua = nan-ish", "not a number"),
])
def test_figures_garbled_fail(text, message):
    with pytest.raises(MeasureError, match=message):
        runner.figures(text)


def ngspice_or_fail():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


DECK_OK = """first: a finished run
v1 a 0 1
r1 a 0 1k
.control
op
let x = v(a) * 2
echo "twice_a = $&x"
quit
.endc
.end
"""

DECK_QUITS = """second: a run that quits 1, as the standby deck does when a second frame starts
v1 a 0 1
r1 a 0 1k
.control
op
echo "a second frame started"
quit 1
.endc
.end
"""


def test_side_by_side_runs_both_and_returns_their_output(tmp_path):
    ngspice_or_fail()
    outputs = runner.run_side_by_side(tmp_path, {"one": DECK_OK, "two": DECK_OK.replace("twice_a", "twice_b")})
    assert runner.figures(outputs["one"]) == {"twice_a": 2.0}
    assert runner.figures(outputs["two"]) == {"twice_b": 2.0}


@pytest.mark.parametrize("order", [("ok", "quits"), ("quits", "ok")])
def test_side_by_side_fails_if_either_deck_fails(tmp_path, order):
    ngspice_or_fail()
    decks = {name: DECK_OK if name == "ok" else DECK_QUITS for name in order}
    with pytest.raises(MeasureError, match="quits deck: ngspice exited 1"):
        runner.run_side_by_side(tmp_path, decks)


def test_failed_measures_other_than_the_second_frame_are_caught():
    log = "\n".join(["Error: measure  second_frame  when(WHEN) : out of interval",
                     " meas tran second_frame when v(smp)=0.8 rise=2 failed!",
                     " meas tran frame3_start when v(smp)=0.8 rise=3 failed!",
                     "idd_ua = 146.5"])
    assert runner.failed_measures(log) == ["frame3_start"]
    assert runner.failed_measures(log.replace("frame3_start", "second_frame")) == []


DECK_MEASURE_FAILS = """third: a measure that finds nothing, yet the deck quits 0
v1 a 0 pulse(0 1 1n 1n 1n 5n 10n)
r1 a 0 1k
.control
tran 1n 20n
meas tran late when v(a)=0.5 rise=5
echo "twice_a = 2"
quit
.endc
.end
"""


def test_side_by_side_fails_on_a_failed_measure(tmp_path):
    ngspice_or_fail()
    with pytest.raises(MeasureError, match="measure late failed"):
        runner.run_side_by_side(tmp_path, {"ok": DECK_OK, "late": DECK_MEASURE_FAILS})
