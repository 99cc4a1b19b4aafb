from pathlib import Path

import pytest

from bucor import supplies

ROOT = Path(__file__).resolve().parent.parent

TOP = """.subckt bucor_open inp out ib vdd vss  ; two leaves
xa inp mid ib vdd vss bucor_first
xb mid out
+ ib vdd vss bucor_second w=2
cw mid vss 5f
.ends bucor_open

* the top level
.subckt bucor inp out ib vdd vss
xcore inp out ib vdd vss bucor_open
.ends bucor
"""


def test_each_leaf_on_its_own_supply():
    defined = supplies.subcircuits(supplies.metered(TOP))
    ports, body = defined["bucor_open_metered"]
    assert ports == ["inp", "out", "ib", "vdd", "vss", "vdd_first", "vdd_second"]
    assert body == [["xa", "inp", "mid", "ib", "vdd_first", "vss", "bucor_first"],
                    ["xb", "mid", "out", "ib", "vdd_second", "vss", "bucor_second", "w=2"],
                    ["cw", "mid", "vss", "5f"]]
    ports, body = defined["bucor_metered"]
    assert ports[-2:] == ["vdd_first", "vdd_second"]
    assert body == [["xcore", "inp", "out", "ib", "vdd", "vss", "vdd_first", "vdd_second", "bucor_open_metered"]]


def test_leaves_of_the_buffer():
    text = (ROOT / "cells" / "bucor.spice").read_text()
    leaves = supplies.leaves(text)
    assert len(leaves) == len(set(leaves)) >= 6
    ports = supplies.subcircuits(supplies.metered(text))["bucor_metered"][0]
    original = supplies.subcircuits(text)["bucor"][0]
    assert ports == original + [f"vdd_{supplies.block_name(cell)}" for cell in leaves]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("xb mid out\n+ ib vdd vss", "xb mid out\n+ ib vss vss"), "not on the net vdd"),
    (lambda text: text.replace("bucor_second", "bucor_first"), "more than once"),
    (lambda text: text.replace(".subckt bucor inp", ".subckt other inp"), "no subcircuit bucor"),
])
def test_refused(change, message):
    with pytest.raises(supplies.NetlistError, match=message):
        supplies.metered(change(TOP))


def test_supply_ports_as_placed():
    built = supplies.metered(TOP)
    deck = "xdut in out ib vdd vss vdd_first\n+ vdd_second bucor_metered\n"
    assert supplies.supply_ports(built, deck, "xdut", "bucor_metered") == [("vdd_first", "vdd_first"),
                                                                          ("vdd_second", "vdd_second")]
    crossed = deck.replace("vdd_first\n+ vdd_second", "vdd_second\n+ vdd_first")
    assert supplies.supply_ports(built, crossed, "xdut", "bucor_metered")[0] == ("vdd_first", "vdd_second")
    with pytest.raises(supplies.NetlistError, match="ports"):
        supplies.supply_ports(built, deck.replace(" vdd_first", ""), "xdut", "bucor_metered")


def test_command(tmp_path):
    (tmp_path / "bucor.spice").write_text(TOP)
    assert supplies.main([str(tmp_path / "bucor.spice"), str(tmp_path / "out" / "metered.spice")]) == 0
    written = (tmp_path / "out" / "metered.spice").read_text()
    assert supplies.subcircuits(written) == supplies.subcircuits(supplies.metered(TOP))
    (tmp_path / "bucor.spice").write_text(TOP.replace("bucor_second", "bucor_first"))
    assert supplies.main([str(tmp_path / "bucor.spice"), str(tmp_path / "again.spice")]) == 1
