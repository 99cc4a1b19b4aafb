import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import supply_table  # noqa: E402


def supply_run(folder, total, blocks):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"iavg = -{total}e-06\nidd_ua = {total}\ni_bias = -1e-06\n")
    (folder / "post.log").write_text("".join(f"idd_{name}_ua = {value}\n" for name, value in blocks.items()))


FAST = {"bias": 5.5, "pair": 18.25, "fc": 61.4}
LOW = {"bias": 3.1, "pair": 6.0, "fc": 14.9}


def test_both_modes(tmp_path):
    supply_run(tmp_path / "tt_fast_1.0", 85.15, FAST)
    supply_run(tmp_path / "tt_fast_0.0", 24.0, LOW)
    found = supply_table.runs(tmp_path)
    assert found["1"] == (85.15, FAST) and found["0"] == (24.0, LOW)
    text = supply_table.table(found, "`signoff sim` of today")
    assert "| bucor_pair | 18.2 | 6.00 | 15.5 / 3.5 |" in text
    assert "| total (idd_ua) | 85.2 | 24.0 | 70.5 / 17 |" in text
    assert text.startswith(supply_table.BEGIN) and text.endswith(supply_table.END)


def test_a_mode_missing(tmp_path):
    supply_run(tmp_path / "tt_fast_1", 85.15, FAST)
    with pytest.raises(ValueError, match="fast=0"):
        supply_table.runs(tmp_path)


def test_modes_must_meter_the_same_blocks(tmp_path):
    supply_run(tmp_path / "tt_fast_1", 85.15, FAST)
    supply_run(tmp_path / "tt_fast_0", 24.0, {"bias": 3.1})
    with pytest.raises(ValueError, match="different blocks"):
        supply_table.runs(tmp_path)


def test_a_run_without_blocks(tmp_path):
    supply_run(tmp_path / "tt_fast_1", 85.15, {})
    with pytest.raises(ValueError, match="no block"):
        supply_table.figures(tmp_path / "tt_fast_1")


def test_readme_rewritten(tmp_path):
    supply_run(tmp_path / "runs" / "tt_fast_1", 85.15, FAST)
    supply_run(tmp_path / "runs" / "tt_fast_0", 24.0, LOW)
    readme = tmp_path / "README.md"
    readme.write_text(f"# X\n\n{supply_table.BEGIN}\nold\n{supply_table.END}\n\nafter\n")
    subprocess.run([sys.executable, str(ROOT / "tools" / "supply_table.py"), "--runs", str(tmp_path / "runs"),
                    "--readme", str(readme)], check=True, cwd=ROOT)
    text = readme.read_text()
    assert "old" not in text and "| bucor_fc | 61.4 | 14.9 | 12 / 2.4 |" in text and text.endswith("\n\nafter\n")
