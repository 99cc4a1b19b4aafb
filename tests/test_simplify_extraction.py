import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import simplify_extraction  # noqa: E402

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
    text, before, after = simplify_extraction.merge(NETLIST)
    lines = text.splitlines()
    assert (before, after) == (4, 3)
    assert "X0 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2 as=0.5 pd=1 ps=2.5 w=1 l=8 mult=2 m=2" in lines
    assert "X2 b g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2 as=0.2 pd=1 ps=1 w=1 l=8" in lines
    assert any(line.startswith("X3 ") and "w=2" in line for line in lines)
    assert "C0 a vdd 1.5f" in lines and lines[-1] == ".ends cell"


def test_suffixes_read_as_numbers():
    text, _, _ = simplify_extraction.merge("X0 a g s b sky130_fd_pr__nfet_01v8 ad=1k pd=2 as=1 ps=2 w=1 l=1\n")
    assert "ad=1000" in text


def test_garbled_parameter_fails():
    with pytest.raises(ValueError, match="not a number"):
        simplify_extraction.merge("X0 a g s b sky130_fd_pr__nfet_01v8 ad=one pd=2 as=1 ps=2 w=1 l=1\n")
    with pytest.raises(ValueError, match="other than"):
        simplify_extraction.merge("X0 a g s b sky130_fd_pr__nfet_01v8 nf=2 w=1 l=1\n")


STRIPS = """.subckt cell a b vss
X0 a n1 vss sky130_fd_pr__res_xhigh_po_2p85 l=100
X1 n1 b vss sky130_fd_pr__res_xhigh_po_2p85 l=50
X2 a n2 vss sky130_fd_pr__res_xhigh_po_0p35 l=1000
X3 n2 b vss sky130_fd_pr__res_xhigh_po_0p35 l=1000
X4 vss vss vss sky130_fd_pr__res_xhigh_po_0p35 l=1000
X5 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1
X6 vss vss vss a sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1
C0 n1 vss 2f
.ends cell
"""


def test_trim_strips_join_and_shorted_dummies_drop():
    text, joined = simplify_extraction.tidy(STRIPS)
    lines = text.splitlines()
    assert joined == 1
    assert "X0 a b vss sky130_fd_pr__res_xhigh_po_2p85 l=150" in lines
    assert not any(line.startswith(("X1 ", "X4 ", "X5 ")) for line in lines)
    assert "C0 a vss 2f" in lines
    assert any(line.startswith("X2 ") for line in lines) and any(line.startswith("X3 ") for line in lines)
    assert any(line.startswith("X6 ") for line in lines)


def test_port_is_never_joined():
    text, joined = simplify_extraction.tidy(STRIPS.replace(".subckt cell a b vss", ".subckt cell a b n1 vss"))
    assert joined == 0 and "X1 n1 b vss sky130_fd_pr__res_xhigh_po_2p85 l=50" in text.splitlines()
