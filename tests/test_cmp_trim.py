"""Trim curve figures: known curves, a wide step, the lesser side of the reach either way, bad part output."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cmp_trim as c  # noqa: E402


def linear(step=0.4, shift=0.1):
    return {k: (k - 32) * step + shift for k in range(64)}


def test_linear_curve_known_answer():
    f = c.trim_figures(linear())
    assert f["vos0_mv"] == pytest.approx(-12.7)
    assert f["vos63_mv"] == pytest.approx(12.5)
    assert f["cover_mv"] == pytest.approx(12.5)
    assert f["step_max_mv"] == pytest.approx(0.4)
    assert f["step_min_mv"] == pytest.approx(0.4)
    assert f["step_mean_mv"] == pytest.approx(0.4)
    assert f["trim_dnl_pct"] == pytest.approx(0.0, abs=1e-9)


def test_one_wide_step_is_the_largest_and_sets_the_dnl():
    curve = linear()
    for k in range(40, 64):
        curve[k] += 0.2
    f = c.trim_figures(curve)
    assert f["step_max_mv"] == pytest.approx(0.6)
    assert f["step_min_mv"] == pytest.approx(0.4)
    mean = (curve[63] - curve[0]) / 63
    assert f["trim_dnl_pct"] == pytest.approx(100 * (0.6 / mean - 1))


@pytest.mark.parametrize("shift,cover", [(0.1, 12.5), (0.8, 12.0)])
def test_cover_is_the_lesser_side_either_way(shift, cover):
    assert c.trim_figures(linear(shift=shift))["cover_mv"] == pytest.approx(cover)


def test_a_falling_curve_or_a_missing_code_fails():
    with pytest.raises(c.MeasureError):
        c.trim_figures(linear(step=-0.4))
    curve = linear()
    del curve[17]
    with pytest.raises(c.MeasureError):
        c.trim_figures(curve)


def test_parts_cover_every_code_once():
    ranges = c.parts()
    codes = [k for first, stop in ranges for k in range(first, stop)]
    assert codes == list(range(64))
    assert c.parts(3) == [(0, 22), (22, 44), (44, 64)]


PART = "passes=5\ncode 16 vos -6.1\ncode 17 vos -5.7\n"


def test_read_part_known_answer():
    found, passes = c.read_part(PART, 16, 18)
    assert found == {16: -6.1, 17: -5.7}
    assert passes == 5


@pytest.mark.parametrize("text", [
    "passes=5\ncode 16 vos -6.1\n",                          # a code missing
    "passes=5\ncode 16 vos -6.1\ncode 17 vos x\n",           # garbled
    "passes=5\ncode 16 vos -6.1\ncode 16 vos -6.1\ncode 17 vos -5.7\n",  # twice
    "code 16 vos -6.1\ncode 17 vos -5.7\n",                  # no pass count
    "",                                                      # nothing
])
def test_read_part_refuses_bad_output(text):
    with pytest.raises(c.MeasureError):
        c.read_part(text, 16, 18)


# SHORT RUNS AT THE TEMPERATURE ENDS

RUNS = [(0, 4), (15, 17), (31, 33), (47, 49), (60, 64)]


def measured(curve):
    return {k: curve[k] for first, stop in RUNS for k in range(first, stop)}


def test_short_runs_known_answer():
    f = c.short_figures(measured(linear()), RUNS)
    assert f["cover_mv"] == pytest.approx(12.5)
    assert f["step_max_mv"] == pytest.approx(0.4)
    assert f["step_min_mv"] == pytest.approx(0.4)


@pytest.mark.parametrize("code,step", [(1, 0.8), (62, 0.8), (31, 0.8)])
def test_short_runs_find_a_wide_step_at_either_end(code, step):
    curve = linear()
    for k in range(code + 1, 64):
        curve[k] += 0.4
    f = c.short_figures(measured(curve), RUNS)
    assert f["step_max_mv"] == pytest.approx(step)
    assert f["step_min_mv"] == pytest.approx(0.4)


@pytest.mark.parametrize("shift,cover", [(0.1, 12.5), (0.8, 12.0)])
def test_short_runs_cover_is_the_lesser_side_either_way(shift, cover):
    assert c.short_figures(measured(linear(shift=shift)), RUNS)["cover_mv"] == pytest.approx(cover)


def test_short_runs_refuse_a_missing_code_a_falling_curve_or_no_end():
    curve = measured(linear())
    del curve[48]
    with pytest.raises(c.MeasureError):
        c.short_figures(curve, RUNS)
    with pytest.raises(c.MeasureError):
        c.short_figures(measured(linear(step=-0.4)), RUNS)
    with pytest.raises(c.MeasureError):
        c.short_figures(measured(linear()), RUNS[:-1])


def test_code_runs_known_answer():
    assert c.code_runs("0-3,15-16,31-32,47-48,60-63") == RUNS


@pytest.mark.parametrize("text", ["", "0-3,,60-63", "3-0", "0-64", "0-3,2-5", "15-16,0-3", "a-b", "0-1-2"])
def test_code_runs_refuse_garbled_lists(text):
    with pytest.raises(c.MeasureError):
        c.code_runs(text)


GOOD_PART = "passes=5\ncode 16 vos -6.041\ncode 17 vos -5.651\n"


@pytest.mark.parametrize("extra", ["", " meas tran tflip when v(outp)=0.9 rise=1 from=5.355e-07 failed!\n",
                                   "Error: &vin_flip: no such variable.\n"])
def test_run_part_fails_on_a_failed_measure(tmp_path, monkeypatch, extra):
    """A part whose log holds a failed measure or an unset variable fails, even with every code printed."""
    def fake_run(args, cwd, stdout, stderr):
        stdout.write(extra + GOOD_PART)
        return c.subprocess.CompletedProcess(args, 0)

    monkeypatch.setattr(c.subprocess, "run", fake_run)
    if extra:
        with pytest.raises(c.MeasureError):
            c.run_part(tmp_path, 16, 18, "header.spice", "netlist.spice", [])
    else:
        found, passes = c.run_part(tmp_path, 16, 18, "header.spice", "netlist.spice", [])
        assert found == {16: pytest.approx(-6.041), 17: pytest.approx(-5.651)}
        assert passes == 5
