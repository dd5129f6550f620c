"""The controller's self-checking bench: no failure on the product RTL, failures on copies whose bias enable or
clock gates are wrong in one way each (a wake-up missing, a gate never closing, the enable late or early)."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "rtl" / "sar_ctrl_tb.sv"
MODEL = ROOT / "model" / "lilsarcal_model.sv"
# The kit's functional models, for the clock gate that sar_ctrl instantiates, as the Makefile compiles them
CELLS = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
CELL_ARGS = ["-DFUNCTIONAL", "-DUNIT_DELAY=", str(CELLS / "primitives.v"), str(CELLS / "sky130_fd_sc_hd.v")]

WAKE = "  assign clock_on = EN || TRIM_WE || (CAL != cal_seen) || active || cal_pending || VALID || write_seen;\n"
BIAS = "  assign BIAS_EN = active;\n"
TRIM_WAKE = "  assign trim_clock_on = calibrating || start_cal || TRIM_WE;\n"


def run_bench(rtl_text, workdir):
    """(failures, log) of the bench on the given RTL."""
    rtl = workdir / "sar_ctrl.sv"
    rtl.write_text(rtl_text)
    vvp = workdir / "sar_ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "sar_ctrl_tb", "-o", str(vvp), str(rtl), str(MODEL), str(TESTBENCH)]
                   + CELL_ARGS, check=True, capture_output=True)
    result = subprocess.run(["vvp", "-N", str(vvp)], capture_output=True, text=True)
    found = re.findall(r"^failures=(\d+)$", result.stdout, re.M)
    if len(found) != 1:
        raise ValueError(f"no single failures line in {result.stdout[-400:]!r}")
    return int(found[0]), result.stdout


def product_rtl():
    return (ROOT / "rtl" / "sar_ctrl.sv").read_text()


def changed(old, new):
    text = product_rtl()
    assert text.count(old) == 1, old
    return text.replace(old, new)


def test_product_rtl_passes(tmp_path):
    failures, log = run_bench(product_rtl(), tmp_path)
    assert failures == 0, log[-2000:]


@pytest.mark.parametrize("wrong, message", [
    # the gate never closes: the idle windows count edges
    (WAKE.replace("EN || TRIM_WE", "1'b1 || EN || TRIM_WE"), "gated clock stopped"),
    # no wake-up on a trim write: the writes from idle after reset are lost
    (WAKE.replace("EN || TRIM_WE || ", "EN || "), "TRIM_RDATA 32 at address 0"),
    # no wake-up on CAL: calibration from idle does not start at the first edge
    (WAKE.replace("(CAL != cal_seen) || ", ""), "first edge that sees CAL"),
    # no wake-up on EN: a conversion from idle never starts
    (WAKE.replace("EN || TRIM_WE", "TRIM_WE"), "first edge that sees EN"),
    # the gate closes with VALID still high
    (WAKE.replace(" || VALID", ""), "VALID lasts one cycle"),
    # the gate closes before T takes a code written to step 1
    (WAKE.replace(" || write_seen", ""), "trim write from idle: T "),
])
def test_wrong_clock_gate_fails(tmp_path, wrong, message):
    failures, log = run_bench(changed(WAKE, wrong), tmp_path)
    assert failures > 0
    assert message in log


@pytest.mark.parametrize("wrong, message", [
    # the trim gate never closes: it pulses through conversion frames
    (TRIM_WAKE.replace("calibrating ||", "1'b1 || calibrating ||"), "trim clock pulses 1 times at an edge with no"),
    # no opening on a trim write: the writes from idle after reset are lost
    (TRIM_WAKE.replace(" || TRIM_WE", ""), "TRIM_RDATA 32 at address 0"),
    # no opening at a calibration's first edge: the codes are not set to mid-scale there
    (TRIM_WAKE.replace(" || start_cal", ""), "trim clock missing at a calibration's first edge"),
    # closed inside a calibration: its decisions are lost
    (TRIM_WAKE.replace("calibrating || ", ""), "trim clock missing inside a calibration"),
    # a write one edge late, as with the first gate's write_seen in place of TRIM_WE
    (TRIM_WAKE.replace("TRIM_WE", "write_seen"), "trim clock missing at a trim write"),
])
def test_wrong_trim_clock_gate_fails(tmp_path, wrong, message):
    failures, log = run_bench(changed(TRIM_WAKE, wrong), tmp_path)
    assert failures > 0
    assert message in log


@pytest.mark.parametrize("wrong, message", [
    # one cycle late: not high when SMP rises
    ("  assign BIAS_EN = active && cycle != 4'd0;\n", "BIAS_EN high when SMP rises"),
    # falls with SMP, before the frame's decisions
    ("  assign BIAS_EN = smp_track;\n", "BIAS_EN 0 with a frame running"),
    # one cycle too long after the last frame
    ("  assign BIAS_EN = active || VALID;\n", "BIAS_EN 1 with a frame ended"),
    # inverted
    ("  assign BIAS_EN = !active;\n", "reset values"),
])
def test_wrong_bias_enable_fails(tmp_path, wrong, message):
    failures, log = run_bench(changed(BIAS, wrong), tmp_path)
    assert failures > 0
    assert message in log


def test_broken_rtl_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        run_bench(product_rtl().replace("endmodule", ""), tmp_path)
