import math
import statistics
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import offset_shares  # noqa: E402

NETLIST = """* a drawn block
.subckt bucor_pair gp gn dp dn
+ vdd vss
X0 dp gp vcs vss sky130_fd_pr__nfet_01v8 w=2 l=4
.ends bucor_pair
"""


def test_mismatch_off_inside_the_cell():
    lines = offset_shares.without_mismatch(NETLIST, "bucor_pair").splitlines()
    assert lines[3] == offset_shares.SWITCH_OFF
    assert lines[:3] == NETLIST.splitlines()[:3] and lines[4:] == NETLIST.splitlines()[3:]


def test_mismatch_off_needs_the_cell():
    with pytest.raises(ValueError, match="bucor_fc"):
        offset_shares.without_mismatch(NETLIST, "bucor_fc")


@pytest.mark.parametrize("case, switched", [("bucor_pair", ["bucor_fc"]), ("bucor_fc", ["bucor_pair"]),
                                            (offset_shares.EVERY, [])])
def test_cases(tmp_path, case, switched):
    netlists = {}
    for cell in ("bucor_pair", "bucor_fc"):
        netlists[cell] = tmp_path / f"source_{cell}.spice"
        netlists[cell].write_text(NETLIST.replace("bucor_pair", cell))
    offset_shares.write_case(netlists, case, tmp_path / "case")
    for cell in netlists:
        text = (tmp_path / "case" / f"{cell}.spice").read_text()
        assert (offset_shares.SWITCH_OFF in text) == (cell in switched)


def post_log(folder, values, extra=""):
    folder.mkdir(parents=True)
    lines = [f"vos_l{level}_mv = {value}" for level, value in zip(offset_shares.LEVELS, values)]
    (folder / "post.log").write_text("\n".join(lines) + "\nretries = 0\n" + extra)


def test_read_offsets(tmp_path):
    post_log(tmp_path / "run", [-5.1, -5.4, -5.8, -6.1, -6.4])
    assert offset_shares.read_offsets(tmp_path / "run" / "post.log") == {0: -5.1, 25: -5.4, 50: -5.8, 75: -6.1,
                                                                         100: -6.4}


@pytest.mark.parametrize("values, extra, message", [
    ([1, 2, 3, 4], "", "levels"),
    ([1, 2, 3, 4, 5], "vos_l50_mv = 3\n", "twice"),
    ([1, 2, 3, 4, "nan"], "", "nan"),
])
def test_read_offsets_refuses(tmp_path, values, extra, message):
    post_log(tmp_path / "run", values, extra)
    with pytest.raises(ValueError, match=message):
        offset_shares.read_offsets(tmp_path / "run" / "post.log")


def test_collect(tmp_path):
    for mode in "01":
        for sample in (1, 2, 3):
            post_log(tmp_path / f"tt_fast_{mode}.0_sample_{sample}", [int(mode) * 10 + sample] * 5)
    found = offset_shares.collect(tmp_path, 3)
    assert found["1"][50] == [11, 12, 13] and found["0"][0] == [1, 2, 3]


def test_collect_needs_every_sample(tmp_path):
    for mode in "01":
        for sample in (1, 3):
            post_log(tmp_path / f"tt_fast_{mode}.0_sample_{sample}", [0] * 5)
    with pytest.raises(ValueError, match="sample 2"):
        offset_shares.collect(tmp_path, 3)


def test_spread_and_root_sum_square():
    sigma, mean = offset_shares.spread([1.0, 2.0, 3.0, 6.0])
    assert mean == 3.0 and sigma == pytest.approx(math.sqrt(14 / 3))
    assert offset_shares.root_sum_square([3.0, 4.0]) == 5.0


def test_superposition_residual():
    first, second = [1.0, -2.0, 0.5, 3.0], [0.3, 0.1, -0.7, 0.2]
    every = [4 + a + b for a, b in zip(first, second)]
    assert offset_shares.superposition_residual([first, second], every) == pytest.approx(0, abs=1e-12)
    shifted = [value + 0.1 * (-1) ** k for k, value in enumerate(every)]
    assert offset_shares.superposition_residual([first, second], shifted) == pytest.approx(0.1)


def test_table():
    blocks = ["bucor_pair", "bucor_fc"]
    results = {}
    for case, scale in (("bucor_pair", 3.0), ("bucor_fc", 4.0), (offset_shares.EVERY, 5.0)):
        values = [scale * k for k in (-1, 0, 1)]
        results[case] = {mode: {level: values for level in offset_shares.LEVELS} for mode in offset_shares.MODES}
    text = offset_shares.table(results, blocks, 3, 1.8)
    assert "| 0.1 V | 0.5 V | 0.9 V | 1.3 V | 1.7 V |" in text
    assert f"| bucor_fc | {statistics.stdev([-4, 0, 4]):.2f} (+0.00) |" in text
    assert "| root-sum-square / every block | 1.000 |" in text
    assert text.count("Fast mode") == 1 and text.count("Low power mode") == 1
