import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import merge_parallel  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell a b g vdd
X0 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2 pd=1 as=0.4 ps=2 w=1 l=8
X1 vdd g a vdd sky130_fd_pr__pfet_01v8 ad=0.6 pd=3 as=0.2 ps=1 w=1 l=8
X2 b g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2 pd=1 as=0.2 ps=1 w=1 l=8
X3 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2 pd=1 as=0.2 ps=1 w=2 l=8
C0 a vdd 1.5f
.ends cell
"""


def test_parallel_devices_merge_in_either_orientation():
    text, before, after = merge_parallel.merge(NETLIST)
    lines = text.splitlines()
    assert (before, after) == (4, 3)
    assert "X0 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2 as=0.5 pd=1 ps=2.5 w=1 l=8 mult=2 m=2" in lines
    assert "X2 b g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2 as=0.2 pd=1 ps=1 w=1 l=8" in lines
    assert any(line.startswith("X3 ") and "w=2" in line for line in lines)
    assert "C0 a vdd 1.5f" in lines and lines[-1] == ".ends cell"


def test_suffixes_read_as_numbers():
    text, _, _ = merge_parallel.merge("X0 a g s b sky130_fd_pr__nfet_01v8 ad=1k pd=2 as=1 ps=2 w=1 l=1\n")
    assert "ad=1000" in text


def test_garbled_parameter_fails():
    with pytest.raises(ValueError, match="not a number"):
        merge_parallel.merge("X0 a g s b sky130_fd_pr__nfet_01v8 ad=one pd=2 as=1 ps=2 w=1 l=1\n")
    with pytest.raises(ValueError, match="other than"):
        merge_parallel.merge("X0 a g s b sky130_fd_pr__nfet_01v8 nf=2 w=1 l=1\n")
