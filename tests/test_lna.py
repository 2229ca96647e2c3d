"""The block's rf and ac benches as xschem netlists them: the committed decks
are the netlists of their testbenches, each with its title first, as
iroprim.sim.bench reads it."""

import importlib.util
import re

import pytest

from iroprim.blocks import lna, lna_bias, lna_core
from iroprim.sim import bench


@pytest.fixture(scope="module")
def built(root, kit, tmp_path_factory):
    return lna.build(tmp_path_factory.mktemp("lna"), root, adopt=False, kit=kit)


@pytest.fixture(scope="module")
def typing(root):
    spec = importlib.util.spec_from_file_location("type_schematics",
                                                  root / "xschem" / "type_schematics.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_benches_are_the_rf_and_ac_decks():
    decks = {f"benches/{name}.spice" for name in lna.BENCHES}
    assert decks == {deck for decks in bench.DECKS.values() for deck in decks}


@pytest.mark.parametrize("name", sorted(lna.BENCHES))
def test_committed_testbench_is_the_typed_out_one(typing, root, tmp_path, name):
    path = tmp_path / lna.BENCHES[name].schematic
    typing.LNA_BENCHES[name]().write(path)
    assert path.read_text() == (root / "xschem" / lna.BENCHES[name].schematic).read_text()


@pytest.mark.parametrize("schematic, typed", [("tb_core_study.sch", "bench"),
                                               ("tb_bias_study.sch", "bias_bench")])
def test_committed_study_bench_is_the_typed_out_one(typing, root, tmp_path, schematic, typed):
    path = tmp_path / schematic
    getattr(typing, typed)().write(path)
    text = path.read_text()
    assert text == (root / "xschem" / schematic).read_text()
    # the study benches place the blocks by their own symbols
    assert "C {lna_core.sym}" in text
    assert ("C {lna_bias.sym}" in text) == (schematic == "tb_bias_study.sch")


@pytest.mark.parametrize("name", sorted(lna.BENCHES))
def test_committed_deck_is_a_fresh_netlisting(built, root, name):
    assert built[name].read_bytes() == (root / "benches" / f"{name}.spice").read_bytes()


@pytest.mark.parametrize("name", sorted(lna.BENCHES))
def test_deck_opens_with_its_title_and_ends_once(built, name):
    lines = built[name].read_text().splitlines()
    assert lines[0] == lna.BENCHES[name].title
    assert lines[1] == (f"* netlisted from xschem/{lna.BENCHES[name].schematic} "
                        f"by {lna.COMMAND}")
    assert lines[-1] == ".end" and lines.count(".end") == 1
    for line in lines:
        assert not re.match(r"\s*\.(include|lib|subckt|ends)\b", line, re.I), line
    # the loop bench places the block with its loop broken (iroprim.sim.loopgain)
    cell = "lna_loop" if name == "loop" else "lna"
    ports = "loop_x loop_y " if name == "loop" else ""
    assert f"xdut vdd 0 rfin rfout pd fbb_en {ports}{cell}" in lines
    assert ".option gminsteps=0" in lines and "set num_threads=1" in lines


def test_assembled_deck_puts_the_header_and_netlist_after_the_title(built):
    text = bench.deck(built["rf"], "* header\n", "* netlist\n")
    assert text.startswith(f"{lna.BENCHES['rf'].title}\n* header\n* netlist\n\n"
                           f"* netlisted from xschem/")


# The block's symbol, the view a designer places

SYMBOL_PIN = re.compile(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\w+) dir=(\w+)\}$", re.M)
SCHEMATIC_PIN = re.compile(r"^C \{(ipin|opin|iopin)\.sym\} .*lab=(\w+)\}$", re.M)


@pytest.mark.parametrize("block", [lna_core, lna_bias, lna], ids=lambda block: block.CELL)
def test_each_blocks_symbol_is_a_primitive_with_its_pins_in_order(root, block):
    """The committed symbols, which sign-off's rebuilt check holds to the builds'."""
    text = (root / "xschem" / f"{block.CELL}.sym").read_text()
    pins = SYMBOL_PIN.findall(text)
    assert [pin for pin, _ in pins] == list(block.PINS)
    assert {pin: way for pin, way in pins if way != "inout"} == block.PIN_DIRECTIONS
    assert "K {type=primitive" in text
    assert f'format="@name @pinlist {block.CELL}"' in text


def test_block_symbol_and_schematic_are_the_committed_ones(built, root):
    assert (root / "xschem" / "lna.sym").read_text() == built["drawn lna.sym"].read_text()
    assert (root / "xschem" / "lna.sch").read_text() == built["drawn lna.sch"].read_text()
    assert (root / "netlist" / "lna.spice").read_text() == built["netlist"].read_text()


def test_block_symbol_has_the_pins_in_order_and_the_schematics_directions(built):
    text = built["drawn lna.sym"].read_text()
    pins = SYMBOL_PIN.findall(text)
    assert [pin for pin, _ in pins] == list(lna.PINS)
    kinds = {"ipin": "in", "opin": "out", "iopin": "inout"}
    drawn = {lab: kinds[kind] for kind, lab in SCHEMATIC_PIN.findall(built["drawn lna.sch"].read_text())}
    assert dict(pins) == drawn
    # a primitive: a bench netlists the instance line alone
    assert "K {type=primitive" in text


def test_block_netlist_places_the_parts_and_defines_them_after(built, kit):
    from iroprim.blocks import kitdevices
    from iroprim.checks.netlist import read_subcircuits
    cells = read_subcircuits(built["netlist"].read_text())
    assert list(cells) == ["lna", "lna_core", "lna_bias"]
    lines = {words[0]: words[1:] for _, words in cells["lna"].instances}
    assert lines["xcore"] == ["vdd", "vss", "rfin", "rfout", "vbp", "gp", "x", "vpw", "vnp", "lna_core"]
    assert lines["xbias"] == ["vdd", "vss", "pd", "fbb_en", "vbp", "gp", "vpw", "vnp", "lna_bias"]
    decap = kitdevices.counted(built["netlist"].read_text(), "lna", kit)
    caps = {key: count for key, count in decap.items() if key[1] == ("vdd", "vss")}
    assert caps == {("sky130_fd_pr__cap_mim_m3_1", ("vdd", "vss"), (("l", 30.0), ("w", 30.0))):
                    lna.DECAP["columns"] * lna.DECAP["rows"]}


@pytest.mark.parametrize("name", sorted(set(lna.BENCHES) - {"loop"}))
def test_bench_places_the_block_symbol(root, name):
    text = (root / "xschem" / lna.BENCHES[name].schematic).read_text()
    assert re.search(r"^C \{lna\.sym\} \S+ \S+ 0 0 \{name=xdut\}$", text, re.M)
