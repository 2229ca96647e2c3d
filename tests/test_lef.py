"""iroprim.views.lef: the block's LEF abstract from Magic, and its pin check."""

import pytest

from iroprim import magic as magic_run
from iroprim.blocks import lna
from iroprim.cell import Box, Tcl
from iroprim.magic import MagicError
from iroprim.views import lef
from iroprim.views.lef import LefError

BLOCK = lef.BLOCKS["lna"]


def stand_in_gds(kit, folder, pins):
    """A cell ``lna`` of one metal-1 square per pin, each labelled as a port."""
    tcl = Tcl()
    tcl.add("drc off")
    tcl.add("snap internal")
    tcl.add("cellname rename (UNNAMED) lna")
    tcl.add("load lna -silent")
    for index, pin in enumerate(pins):
        box = Box(2.0 * index, 0.0, 2.0 * index + 1.0, 1.0)
        tcl.rect("m1", box)
        tcl.pin(pin, "m1", box, index)
    tcl.add("gds write lna.gds")
    gds = magic_run.run(tcl.text(), folder / "magic", kit, gds_name="lna.gds")
    target = folder / "gds" / "lna.gds"
    target.parent.mkdir(parents=True)
    target.write_bytes(gds.read_bytes())
    return target


@pytest.fixture(scope="module")
def stand_in(kit, tmp_path_factory):
    out = tmp_path_factory.mktemp("lef")
    stand_in_gds(kit, out, lna.PINS)
    return out


# Header

def test_header_is_a_comment_naming_the_generator():
    line = lef.header("lna")
    assert line.startswith("# ") and line.endswith("\n") and line.count("\n") == 1
    assert "python -m iroprim.views.lef" in line


def test_committed_abstract_starts_with_the_header(root):
    assert (root / "lef" / "lna.lef").read_text().startswith(lef.header("lna"))


# Pins

def test_committed_abstract_lists_the_block_pins_in_order(root):
    text = (root / "lef" / "lna.lef").read_text()
    assert lef.pins(text, "lna") == list(lna.PINS)
    lef.check(text, BLOCK)


def test_block_pins_are_the_block_list():
    assert BLOCK.pins == tuple(lna.PINS)


@pytest.mark.parametrize("case, says", [
    ("lef_missing_pin.lef", "missing ['fbb_en']"),
    ("lef_extra_pin.lef", "not the block's ['fbb_enb']"),
    ("lef_pin_no_shape.lef", "pin pd has no shape"),
    ("lef_truncated.lef", "has no END lna"),
    ("lef_pins_swapped.lef", "in order ['vss', 'vdd'"),
])
def test_bad_abstract_fails(cases, case, says):
    with pytest.raises(LefError) as caught:
        lef.check((cases / case).read_text(), BLOCK)
    assert says in str(caught.value)


def test_text_without_the_macro_fails():
    with pytest.raises(LefError, match="no MACRO lna"):
        lef.check("\x00\x17 not a LEF\n", BLOCK)


# Magic

def test_missing_gds_fails(tmp_path, capsys):
    with pytest.raises(LefError, match="no layout"):
        lef.write(BLOCK, tmp_path)
    assert lef.main(["--out", str(tmp_path), "lna"]) == 1
    assert "no layout" in capsys.readouterr().err


def test_unknown_cell_fails(tmp_path):
    assert lef.main(["--out", str(tmp_path), "lna_core"]) == 2


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "lna.gds").write_bytes(b"not a GDS stream\n" * 8)
    assert lef.main(["--out", str(tmp_path), "lna"]) == 1


def test_layout_without_a_port_fails_in_magic(kit, tmp_path):
    stand_in_gds(kit, tmp_path, lna.PINS[:-1])
    with pytest.raises(MagicError, match="exited with 3"):
        lef.write(BLOCK, tmp_path, kit)
    log = (tmp_path / "lef" / "run" / "lna" / "magic.log").read_text()
    assert "no port fbb_en in lna" in log


def test_stand_in_gives_every_pin_with_direction_and_use(kit, stand_in):
    text = lef.write(BLOCK, stand_in, kit).read_text()
    assert text.startswith(lef.header("lna"))
    assert lef.pins(text, "lna") == list(lna.PINS)
    pin_vdd = text[text.index("PIN vdd"):text.index("END vdd")]
    pin_rfout = text[text.index("PIN rfout"):text.index("END rfout")]
    assert "USE POWER" in pin_vdd and "DIRECTION INOUT" in pin_vdd
    assert "USE ANALOG" in pin_rfout and "DIRECTION OUTPUT" in pin_rfout


def test_stand_in_abstract_is_the_same_each_run(kit, stand_in):
    first = lef.write(BLOCK, stand_in, kit).read_text()
    second = lef.write(BLOCK, stand_in, kit).read_text()
    assert first == second
    assert str(stand_in) not in first
