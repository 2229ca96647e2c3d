"""iroprim.checks.netlist: subcircuits and flattening."""

import pytest

from iroprim.checks.netlist import MAX_DEPTH, NetlistError, flatten, read_subcircuits

NESTED = """* two levels
.subckt unit p q
X0 p q sub_model l=1
C0 p q 1f
.ends
.subckt top a b
Xleft a mid unit
Xright mid b unit
.ends
"""


def test_flatten_names_inner_nets_by_path():
    devices = flatten(read_subcircuits(NESTED), "top")
    assert [(d.path, d.nets) for d in devices] == [("Xleft/X0", ("a", "mid")),
                                                   ("Xright/X0", ("mid", "b"))]
    assert devices[0].params == {"l": "1"}


def test_wrong_net_count_raises():
    text = NESTED.replace("Xright mid b unit", "Xright mid unit")
    with pytest.raises(NetlistError, match="unit takes 2 nets, given 1"):
        flatten(read_subcircuits(text), "top")


def test_missing_cell_raises():
    with pytest.raises(NetlistError, match="no .subckt other"):
        flatten(read_subcircuits(NESTED), "other")


def test_cell_defined_twice_raises():
    with pytest.raises(NetlistError, match="defined twice"):
        read_subcircuits(NESTED + NESTED)


def test_self_nesting_stops():
    text = ".subckt loop a\nX0 a loop\n.ends\n"
    with pytest.raises(NetlistError, match=f"deeper than {MAX_DEPTH}"):
        flatten(read_subcircuits(text), "loop")


@pytest.mark.parametrize("text", ["", "\x00\x01", "X0 a b m\n", ".ends\n",
                                  ".subckt top a\nV1 a 0 1\n.ends\n", ".subckt top a\n"],
                         ids=["empty", "binary", "outside", "stray_ends", "source", "no_ends"])
def test_garbled_netlist_raises(text):
    with pytest.raises(NetlistError):
        read_subcircuits(text)
