"""Bench times read from run folders: known spans, the longest of unequal runs in either order, bad input."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / ".ci"))
import bench_times as b  # noqa: E402


def make_run(folder, start, end):
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", start), ("run.log", end)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (stamp, stamp))


def test_known_spans(tmp_path):
    make_run(tmp_path / "converter" / "tt", 1000, 1600)
    make_run(tmp_path / "converter" / "ss_cold", 1100, 1400)
    make_run(tmp_path / "sampler" / "tt", 2000, 2030)
    table = b.bench_times(tmp_path)
    assert table["converter"] == (2, 600, 600)
    assert table["sampler"] == (1, 30, 30)


@pytest.mark.parametrize("first,second", [((0, 100), (0, 300)), ((0, 300), (0, 100))])
def test_longest_run_in_either_order(tmp_path, first, second):
    make_run(tmp_path / "cmp" / "a", *first)
    make_run(tmp_path / "cmp" / "b", *second)
    assert b.bench_times(tmp_path)["cmp"][1] == 300


def test_span_is_not_a_sum(tmp_path):
    make_run(tmp_path / "cmp" / "a", 0, 100)
    make_run(tmp_path / "cmp" / "b", 50, 150)
    assert b.bench_times(tmp_path)["cmp"] == (2, 100, 150)


def test_a_link_counts_when_made_not_its_target(tmp_path):
    target = tmp_path / "build" / "model.vvp"
    target.parent.mkdir()
    target.write_text("x")
    os.utime(target, (10, 10))
    make_run(tmp_path / "spec" / "converter" / "tt", 1000, 1600)
    link = tmp_path / "spec" / "converter" / "tt" / "model.vvp"
    link.symlink_to(target)
    os.utime(link, (1001, 1001), follow_symlinks=False)
    assert b.bench_times(tmp_path / "spec")["converter"] == (1, 600, 600)


def test_missing_and_empty_folders_fail(tmp_path):
    with pytest.raises(ValueError):
        b.bench_times(tmp_path / "missing")
    (tmp_path / "empty" / "run").mkdir(parents=True)
    with pytest.raises(ValueError):
        b.bench_times(tmp_path)
    assert b.main(["bench_times.py", str(tmp_path / "missing")]) == 1
