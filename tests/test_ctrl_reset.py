"""The controller's reset test: known answers on the product RTL and on copies with a register left unreset."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "rtl" / "sar_ctrl_reset_tb.sv"
# The kit's functional models, for the clock gate that sar_ctrl instantiates, as the Makefile compiles them
CELLS = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
CELL_ARGS = ["-DFUNCTIONAL", "-DUNIT_DELAY=", str(CELLS / "primitives.v"), str(CELLS / "sky130_fd_sc_hd.v")]


def run_reset_test(rtl_text, workdir):
    rtl = workdir / "sar_ctrl.sv"
    rtl.write_text(rtl_text)
    vvp = workdir / "reset_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "sar_ctrl_reset_tb", "-o", str(vvp), str(rtl), str(TESTBENCH)]
                   + CELL_ARGS, check=True, capture_output=True)
    result = subprocess.run(["vvp", "-N", str(vvp)], capture_output=True, text=True, check=True)
    found = re.findall(r"^unknown_outputs=(\d+)$", result.stdout, re.M)
    if len(found) != 1:
        raise ValueError(f"no single unknown_outputs line in {result.stdout!r}")
    return int(found[0])


def product_rtl():
    return (ROOT / "rtl" / "sar_ctrl.sv").read_text()


def test_product_rtl_has_no_unknown_output(tmp_path):
    assert run_reset_test(product_rtl(), tmp_path) == 0


def test_unreset_result_register_is_caught(tmp_path):
    text = product_rtl()
    broken = text.replace("      DOUT        <= '0;\n", "", 1)
    assert broken != text
    assert run_reset_test(broken, tmp_path) == 10


def test_unreset_valid_is_caught(tmp_path):
    text = product_rtl()
    broken = text.replace("      VALID       <= 1'b0;\n", "", 1)
    assert broken != text
    assert run_reset_test(broken, tmp_path) >= 1


def test_unreset_bias_enable_is_caught(tmp_path):
    text = product_rtl()
    broken = text.replace("      active      <= 1'b0;\n", "", 1)
    assert broken != text
    assert run_reset_test(broken, tmp_path) >= 1


def test_broken_rtl_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        run_reset_test(product_rtl().replace("endmodule", ""), tmp_path)

