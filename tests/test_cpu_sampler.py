"""CPU sampler: a known stat line, attribution to run folders, the largest sample kept, bad input."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / ".ci"))
import cpu_sampler as s  # noqa: E402


def stat(pid=42, comm="ngspice", utime=250, stime=50, start=9000):
    rest = ["S", "1", "1", "1", "0", "-1", "0", "0", "0", "0", "0", str(utime), str(stime), "7", "8",
            "20", "0", "1", "0", str(start), "0"]
    return f"{pid} ({comm}) " + " ".join(rest)


def test_stat_known_answer():
    assert s.parse_stat(stat(), 100) == (9000, 3.0)


def test_stat_with_spaces_and_parentheses_in_the_name():
    assert s.parse_stat(stat(comm="a (b) c", utime=100, stime=300), 100) == (9000, 4.0)


@pytest.mark.parametrize("text", ["", "42 ngspice S 1", stat()[:40], stat().replace(" 250 ", " x ")])
def test_garbled_stat_fails(text):
    with pytest.raises(s.SampleError):
        s.parse_stat(text, 100)


@pytest.mark.parametrize("cwd,where", [
    ("build/signoff/lilsarcal/spec/converter/tt", "lilsarcal/converter"),
    ("build/signoff/lilsarcal/spec/cmp_trim/ss_cold/part", "lilsarcal/cmp_trim"),
    ("build/signoff/sar_trim/lvs", "sar_trim/lvs"),
    ("build/flow", "build/flow"),
    (".", "."),
])
def test_bucket_of_a_folder(tmp_path, cwd, where):
    assert s.bucket(tmp_path / cwd, tmp_path) == where


def test_a_folder_outside_the_project_is_not_counted(tmp_path):
    assert s.bucket("/tmp", tmp_path / "project") is None


@pytest.mark.parametrize("order", [(10.0, 30.0), (30.0, 10.0)])
def test_largest_sample_of_a_process_kept_in_either_order(tmp_path, order):
    ledger = s.Ledger(tmp_path)
    run = str(tmp_path / "build/signoff/lilsarcal/spec/supply/tt")
    for cpu in order:
        ledger.add({(7, 100): (run, cpu)})
    assert ledger.table() == {"lilsarcal/supply": 30.0}


def test_processes_add_up_and_a_reused_pid_counts_twice(tmp_path):
    ledger = s.Ledger(tmp_path)
    run = str(tmp_path / "build/signoff/lilsarcal/spec/cmp_offset/tt")
    other = str(tmp_path / "build/signoff/sar_trim/spec/cmp_trim/tt")
    ledger.add({(7, 100): (run, 20.0), (8, 100): (other, 5.0)})
    ledger.add({(7, 500): (run, 12.0)})
    assert ledger.table() == {"lilsarcal/cmp_offset": 32.0, "sar_trim/cmp_trim": 5.0}
    assert "total" in s.report(ledger.table()) and "0.5 m" in s.report(ledger.table())


def test_this_process_is_sampled(tmp_path):
    found = s.sample("/proc", os.sysconf("SC_CLK_TCK"))
    mine = [cwd for (pid, _), (cwd, _) in found.items() if pid == os.getpid()]
    assert mine == [os.getcwd()]
