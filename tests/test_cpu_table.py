"""CPU table from a run's folders."""

import os

import pytest

from frolock import cpu_table


def make_run(root, runs):
    for (bench, where), (start, stop) in runs.items():
        folder = root / "spec" / bench / where
        folder.mkdir(parents=True)
        for name, stamp in (("first.log", start), ("last.log", stop)):
            path = folder / name
            path.write_text("x")
            os.utime(path, (stamp, stamp))


def test_rows_from_known_times(tmp_path):
    make_run(tmp_path, {("loop", "tt"): (0, 1800), ("loop", "ss_hot"): (0, 1500),
                        ("startup", "ss_hot_sample_1"): (0, 60), ("startup", "ss_hot_sample_2"): (0, 90)})
    rows = {row["bench"]: row for row in cpu_table.bench_rows(tmp_path)}
    assert rows["loop"]["runs"] == "2 corners"
    assert (rows["loop"]["least"], rows["loop"]["greatest"], rows["loop"]["total"]) == (25.0, 30.0, 55.0)
    assert rows["startup"]["runs"] == "2 samples at ss_hot"
    assert rows["startup"]["total"] == pytest.approx(2.5)
    assert rows["loop"]["limit"] == 90
    assert [row["bench"] for row in cpu_table.bench_rows(tmp_path)] == ["loop", "startup"]


def test_run_folder_with_one_file_fails(tmp_path):
    folder = tmp_path / "spec" / "loop" / "tt"
    folder.mkdir(parents=True)
    (folder / "only.log").write_text("x")
    with pytest.raises(cpu_table.CpuError, match="fewer than two files"):
        cpu_table.bench_rows(tmp_path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(cpu_table.CpuError, match="missing"):
        cpu_table.bench_rows(tmp_path / "nothing")


def test_fault_rows_give_their_wall_time(tmp_path):
    make_run(tmp_path, {("loop", "tt"): (0, 1800)})
    fault = tmp_path / "faults" / "div23_p_low" / "run"
    fault.mkdir(parents=True)
    for name, stamp in (("patch.log", 100), ("last.log", 400)):
        (fault / name).write_text("x")
        os.utime(fault / name, (stamp, stamp))
    rows = cpu_table.bench_rows(tmp_path)
    assert rows[-1]["bench"] == "fault div23_p_low" and rows[-1]["total"] == 5.0
