import os

import pytest

from radsync import runtime


def make_run(folder, start, end, command="run.log.cmd"):
    folder.mkdir(parents=True)
    (folder / command).write_text("ngspice -b run.sp\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / command, (start, start))
    os.utime(folder / "run.log", (end, end))


def test_runs_are_summed_per_bench(tmp_path):
    make_run(tmp_path / "main" / "tt", 1000.0, 1600.0)
    make_run(tmp_path / "main" / "ss_hot", 1000.0, 1900.0)
    make_run(tmp_path / "gain" / "tt", 50.0, 110.0, command="command.log.cmd")
    totals = runtime.bench_seconds(tmp_path)
    assert totals["main"] == (pytest.approx(1500.0), 2)
    assert totals["gain"] == (pytest.approx(60.0), 1)


def test_the_newest_file_ends_the_run(tmp_path):
    make_run(tmp_path / "offset" / "tt_sample_1", 0.0, 100.0)
    (tmp_path / "offset" / "tt_sample_1" / "offset.txt").write_text("time\n")
    os.utime(tmp_path / "offset" / "tt_sample_1" / "offset.txt", (250.0, 250.0))
    assert runtime.bench_seconds(tmp_path)["offset"][0] == pytest.approx(250.0)


def test_missing_or_empty_folders_fail(tmp_path):
    with pytest.raises(runtime.FolderError, match="no spec folder"):
        runtime.bench_seconds(tmp_path / "absent")
    with pytest.raises(runtime.FolderError, match="no bench"):
        runtime.bench_seconds(tmp_path)
    (tmp_path / "main" / "tt").mkdir(parents=True)
    (tmp_path / "main" / "tt" / "run.log").write_text("")
    with pytest.raises(runtime.FolderError, match="no command file"):
        runtime.bench_seconds(tmp_path)
