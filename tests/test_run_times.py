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


def test_folder_without_start_fails(tmp_path):
    folder = tmp_path / "offset" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("x")
    with pytest.raises(ValueError, match="neither run.sp"):
        run_times.bench_seconds(tmp_path)
