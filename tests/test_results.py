import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import results  # noqa: E402

LIMITS = """
[[spec]]
name = "gain"
figure = "loop.dc_gain_db"
min = 66

[[spec]]
name = "settle"
figure = "step.settle_us"
max = 2

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -20
max = 20
"""


def project(tmp_path, values, pending=""):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "x.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "x.toml").write_text('include = "signoff/x.limits.toml"\n')
    (tmp_path / "signoff" / "pending").write_text(pending)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},u,schematic" for row, where, value in values]
    (tmp_path / "values.csv").write_text("\n".join(lines) + "\n")
    (tmp_path / "README.md").write_text(f"x\n{results.BEGIN}\nold\n{results.END}\ny\n")
    return tmp_path


def cells(text, row):
    line = next(line for line in text.splitlines() if line.startswith(f"| {row} |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_follows_the_limit_in_either_order(order):
    assert results.worst({"min": 66}, [80.0, 70.0][::order]) == 70.0
    assert results.worst({"max": 2}, [1.5, 1.9][::order]) == 1.9
    assert results.worst({"min": -20, "max": 20}, [-12.0, 9.0][::order]) == -12.0


@pytest.mark.parametrize("order", [1, -1])
def test_table_takes_the_worst_of_each_corner(tmp_path, order):
    values = [("gain", "tt fast=0", 80.0), ("gain", "tt fast=1", 70.0), ("gain", "ss_hot fast=1", 60.0),
              ("settle", "tt fast=1", 1.2), ("settle", "tt fast=0", 1.9)][::order]
    root = project(tmp_path, values, "x:spec:settle  pending for a reason\n")
    text = results.table(root / "signoff" / "x.toml", root / "values.csv", root / "signoff" / "pending", "the run")
    gain = cells(text, "gain")
    assert gain[3] == "70" and gain[5] == "60" and gain[-1] == "missed"
    assert cells(text, "settle")[3] == "1.9"
    assert cells(text, "offset")[-1] == "not measured"
    assert "Run: the run." in text


def test_pending_row_is_shown_as_pending(tmp_path):
    root = project(tmp_path, [("settle", "tt fast=1", 3.0)], "bucor:spec:settle  divider tail until the trim\n")
    text = results.table(root / "signoff" / "x.toml", root / "values.csv", root / "signoff" / "pending", "r")
    assert cells(text, "settle")[-1] == "pending"


def test_missing_values_fail(tmp_path):
    root = project(tmp_path, [])
    (root / "values.csv").unlink()
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "results.py"), "--config", "signoff/x.toml",
                           "--values", "values.csv", "--pending", "signoff/pending", "--readme", "README.md"],
                          cwd=root, capture_output=True, text=True)
    assert done.returncode != 0 and "values.csv is missing" in done.stderr
    assert "old" in (root / "README.md").read_text()


def test_garbled_value_fails(tmp_path):
    root = project(tmp_path, [("gain", "tt fast=1", "n/a")])
    with pytest.raises(ValueError):
        results.table(root / "signoff" / "x.toml", root / "values.csv", root / "signoff" / "pending", "r")


def test_drawn_cells_mark_the_figures_extracted(tmp_path):
    root = project(tmp_path, [("gain", "tt fast=1", 70.0)])
    config = root / "signoff" / "x.toml"
    plain = results.table(config, root / "values.csv", root / "signoff" / "pending", "r")
    assert cells(plain, "gain")[-2] == "schematic" and "no block is extracted yet" in plain
    config.write_text(config.read_text() + '[[cell]]\nname = "cell_a"\nlayout = "a.gds"\n')
    text = results.table(config, root / "values.csv", root / "signoff" / "pending", "r")
    assert cells(text, "gain")[-2] == "extracted core" and cells(text, "offset")[-2] == ""
    assert "cell_a from their extracted layouts" in text


def test_cell_runs_add_their_own_rows(tmp_path):
    root = project(tmp_path, [("gain", "tt fast=1", 70.0)])
    cell_config = root / "signoff" / "cell_a.toml"
    cell_config.write_text('[[spec]]\nname = "own"\nfigure = "bench.x_db"\nmin = 60\n')
    cell_values = root / "cell_values.csv"
    cell_values.write_text("row,where,value,unit,netlist\nown,tt,66.5,dB,extracted\nown,ff_hot,59.0,dB,extracted\n")
    text = results.table(root / "signoff" / "x.toml", root / "values.csv", root / "signoff" / "pending", "r",
                         [(cell_config, cell_values)])
    own = cells(text, "cell_a")
    assert own[1] == "own" and own[4] == "66.5" and own[6] == "59" and own[-1] == "missed"
    cell_values.write_text("row,where,value,unit,netlist\nother,tt,66.5,dB,extracted\n")
    with pytest.raises(ValueError, match="no figure of row own"):
        results.table(root / "signoff" / "x.toml", root / "values.csv", root / "signoff" / "pending", "r",
                      [(cell_config, cell_values)])


def test_characteristics_give_least_typical_and_greatest(tmp_path):
    values = [("gain", "tt fast=1", 72.0), ("gain", "tt fast=0", 75.0), ("gain", "ff_hot fast=1", 69.0),
              ("offset", "tt fast=1 level=0", -9.0), ("offset", "ss_cold fast=1 level=1", 14.0)]
    root = project(tmp_path, values)
    text = results.characteristics(root / "signoff" / "x.toml", root / "values.csv", root / "signoff" / "pending",
                                   "r", [("PSRR at 1 kHz", "dB", {"tt": [71.0], "ff_hot": [60.0]}, "bench")])
    lines = text.splitlines()
    gain = lines[lines.index("   * - gain (gain)") + 1:][:7]
    assert [cell.removeprefix("     - ") for cell in gain] == ["69", "72", "75", "≥ 66", "", "extracted core", "met"]
    offset = lines[lines.index("   * - offset (offset)") + 1:][:3]
    assert [cell.removeprefix("     - ") for cell in offset] == ["-9", "-9", "14"]
    assert "   * - PSRR at 1 kHz" in lines and "   * - settle (settle)" not in lines


def test_datasheet_figures_need_every_run(tmp_path):
    folder = tmp_path / "spec" / "psrr" / "tt_fast_1.0"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("psrr_1k_db          =  7.1e+01\nrin_mohm = 40.1\n")
    with pytest.raises(ValueError, match="2 of the 7"):
        results.datasheet_figures(tmp_path)


def trim_values(tmp_path, skip=None):
    lines = ["row,where,value,unit,netlist"]
    for corner in results.CORNERS:
        for fast in ("0", "1"):
            if (corner, fast) == skip:
                continue
            for level in (0, 25, 50, 75, 100):
                lines.append(f'offset_l{level},"{corner} fast={fast}, 3sigma of 30 samples",{-10 - level / 100},mV,x')
                lines.append(f'offset_l{level},"{corner} fast={fast}, 3sigma of 30 samples",{9 + level / 40},mV,x')
            for sample, (trimmed, step) in enumerate(((0.4, 0.7), (-1.2, 0.9), (0.8, 1.6)), 1):
                lines.append(f"offset_trimmed,{corner} fast={fast} sample {sample},{abs(trimmed)},mV,x")
                row = "settle_mc_fast" if fast == "1" else "settle_mc_lp"
                lines.append(f"{row},{corner} fast={fast} sample {4 - sample},{step},us,x")
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_trim_table_picks_worst_and_sample(tmp_path):
    table = results.trim_table(trim_values(tmp_path), "run X")
    row = next(line for line in table.splitlines() if line.startswith("| ss_hot | low power |"))
    assert row == "| ss_hot | low power | 11.5 | 1.20 | 2 | 1.60 | 1 |"
    assert "Run: run X." in table


def test_trim_table_needs_every_corner(tmp_path):
    with pytest.raises(ValueError, match="ff_hot fast=0"):
        results.trim_table(trim_values(tmp_path, skip=("ff_hot", "0")), "run X")
