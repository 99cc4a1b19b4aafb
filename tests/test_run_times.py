import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import run_times  # noqa: E402


def run_folder(path, start, end, start_name="run.sp"):
    path.mkdir(parents=True)
    for name, moment in ((start_name, start), ("run.log", (start + end) / 2), ("post.log", end)):
        (path / name).write_text("x")
        os.utime(path / name, (moment, moment))
    return path


def test_bench_seconds(tmp_path):
    run_folder(tmp_path / "offset" / "tt_fast_1_sample_1", 1000.0, 1012.5)
    run_folder(tmp_path / "offset" / "tt_fast_0_sample_1", 2000.0, 2030.0)
    run_folder(tmp_path / "model" / "tt", 500.0, 540.0, start_name="run.log.cmd")
    assert run_times.bench_seconds(tmp_path) == {"model": (40.0, 1), "offset": (42.5, 2)}


def test_folder_without_start_counts_from_oldest_file(tmp_path):
    run_folder(tmp_path / "flow" / "run", 300.0, 360.0, start_name="report.txt")
    assert run_times.bench_seconds(tmp_path) == {"flow": (60.0, 1)}


def test_empty_run_folder_fails(tmp_path):
    (tmp_path / "offset" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError, match="holds no file"):
        run_times.bench_seconds(tmp_path)
