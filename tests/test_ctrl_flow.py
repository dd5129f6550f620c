"""Figures of the controller's flow bench (flow/flow_figures.py): known answers on typed report excerpts, the
worse corner picked in both orders, and a failure on every missing report, corner or garbled line."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "flow" / "flow_figures.py"

spec = importlib.util.spec_from_file_location("flow_figures", SCRIPT)
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def case(name):
    return (CASES / name).read_text()


def slacks(slow, fast):
    return {"slow": figures.corner_slacks(case(slow), "slow"), "fast": figures.corner_slacks(case(fast), "fast")}


# ROUTING
def test_clean_route_counts_zero():
    assert figures.total_violations(case("flow_route_clean.log"), "") == 0


def test_last_drc_count_and_antenna_after_it_add():
    assert figures.route_violations(case("flow_route_dirty.log")) == (3, 1)
    assert figures.total_violations(case("flow_route_dirty.log"), case("flow_drc_three.rpt")) == 4


def test_drc_report_must_agree_with_log():
    with pytest.raises(figures.FigureError, match="lists 3"):
        figures.total_violations(case("flow_route_clean.log"), case("flow_drc_three.rpt"))


def test_garbled_violation_line_fails():
    with pytest.raises(figures.FigureError, match="cannot read"):
        figures.route_violations(case("flow_route_garbled.log"))


def test_unfinished_route_fails():
    with pytest.raises(figures.FigureError, match="did not complete"):
        figures.route_violations(case("flow_route_unfinished.log"))


def test_log_without_router_fails():
    with pytest.raises(figures.FigureError, match="no violation count"):
        figures.route_violations(case("flow_libs.log"))


# CORNERS AND SLACK
def test_known_answer():
    lines = figures.figure_lines(0, slacks("flow_sta_slow.txt", "flow_sta_fast.txt"))
    assert lines == ["route_violations = 0", "setup_slack_ns = 1.307", "hold_slack_ns = 0.190"]


def test_slow_worse_setup_fast_worse_hold():
    assert figures.worst(slacks("flow_sta_slow.txt", "flow_sta_fast.txt")) == (1.307, 0.190)


def test_fast_worse_setup_slow_worse_hold_negatives_kept():
    setup, hold = figures.worst(slacks("flow_sta_slow_hold_miss.txt", "flow_sta_fast_setup_miss.txt"))
    assert (setup, hold) == (-0.412, -0.045)
    assert figures.figure_lines(0, slacks("flow_sta_slow_hold_miss.txt", "flow_sta_fast_setup_miss.txt"))[1:] == [
        "setup_slack_ns = -0.412", "hold_slack_ns = -0.045"]


def test_missing_corner_fails():
    with pytest.raises(figures.FigureError, match="fast corner"):
        figures.worst({"slow": figures.corner_slacks(case("flow_sta_slow.txt"), "slow")})


@pytest.mark.parametrize("name, corner, message", [
    ("flow_sta_garbled.txt", "slow", "cannot read"),
    ("flow_sta_no_hold.txt", "fast", "no worst hold"),
    ("flow_sta_wrong_corner.txt", "slow", "corner typ"),
    ("flow_sta_error.txt", "slow", "OpenSTA stopped"),
    ("flow_sta_slow.txt", "fast", "not fast"),
])
def test_bad_sta_output_fails(name, corner, message):
    with pytest.raises(figures.FigureError, match=message):
        figures.corner_slacks(case(name), corner)


def test_corner_libraries_from_flow_log():
    assert figures.corner_libraries(case("flow_libs.log")) == {
        "slow": ["/kit/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib"],
        "fast": ["/kit/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"]}


def test_flow_log_without_fast_library_fails():
    with pytest.raises(figures.FigureError, match="fast corner"):
        figures.corner_libraries(case("flow_libs_no_fast.log"))


# MISSING REPORTS, THROUGH THE COMMAND
def put(work, folder, name, text):
    path = work / folder / figures.PLACE / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def run(work):
    return subprocess.run([sys.executable, str(SCRIPT), str(work)], capture_output=True, text=True)


def test_missing_route_log_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert "5_2_route.log" in result.stderr


def test_missing_drc_report_fails(tmp_path):
    put(tmp_path, "logs", "5_2_route.log", case("flow_route_clean.log"))
    result = run(tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert "5_route_drc.rpt" in result.stderr


def test_missing_final_netlist_fails(tmp_path):
    put(tmp_path, "logs", "5_2_route.log", case("flow_route_clean.log"))
    put(tmp_path, "logs", "6_report.log", case("flow_libs.log"))
    put(tmp_path, "reports", "5_route_drc.rpt", "")
    result = run(tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert "6_final.v" in result.stderr
