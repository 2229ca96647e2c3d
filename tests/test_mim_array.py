"""MimArray: sizes, subcircuit, the unit's geometry against the kit's
generator, and the built array read back through Magic."""

import re

import pytest

from iroprim import kit as k
from iroprim import magic
from iroprim.cell import Box, SizeError, Tcl
from iroprim.checks.extent import gds_extent
from iroprim.checks.mag import mag_rects as rects
from iroprim.checks.netlist import NetlistError, flatten, read_subcircuits
from iroprim.primitives.mim_array import MimArray, MimGeometry, unit_ff

TOL = k.GRID + 1e-9


# Pins, subcircuit and name

def test_top_plate_pin_first(kit):
    assert MimArray(10, 10, 2, 2, kit=kit).pins() == ["top", "bottom"]


@pytest.mark.parametrize("dummies", [False, True])
def test_one_device_per_active_unit(kit, dummies):
    devices = MimArray(8, 8, 3, 2, dummies=dummies, kit=kit).devices()
    assert len(devices) == 6
    assert devices[0] == "XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=8 l=8"
    assert len(set(devices)) == 6


def test_subcircuit_text(kit):
    expected = (
        "* mim_2x1_30x27p5: MimArray w=30 l=27.5 columns=2 rows=1 dummies=0\n"
        ".subckt mim_2x1_30x27p5 top bottom\n"
        "XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5\n"
        "XC2 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5\n"
        ".ends\n"
    )
    assert MimArray(30, 27.5, 2, 1, kit=kit).spice() == expected


@pytest.mark.parametrize("args, name", [
    ((30, 30, 5, 5), "mim_5x5_30x30"),
    ((30, 27.5, 3, 2), "mim_3x2_30x27p5"),
    ((8, 8, 3, 3, True), "mim_3x3_8x8_dummies"),
])
def test_default_name(kit, args, name):
    assert MimArray(*args, kit=kit).name == name


def test_given_name_kept(kit):
    assert MimArray(10, 10, 2, 2, name="lna_core_cin", kit=kit).name == "lna_core_cin"


# Sizes at and just past the kit's limits

@pytest.mark.parametrize("side", ["w", "l"])
def test_side_199_raises_naming_both_sides(kit, side):
    size = {"w": 10, "l": 10, side: 1.99}
    with pytest.raises(SizeError, match=rf"MiM side {side} 1\.99 um is under the kit's 2 um"):
        MimArray(size["w"], size["l"], 1, 1, kit=kit)


@pytest.mark.parametrize("side", ["w", "l"])
def test_side_3001_raises_naming_both_sides(kit, side):
    size = {"w": 10, "l": 10, side: 30.01}
    with pytest.raises(SizeError, match=rf"MiM side {side} 30\.01 um is over the kit's 30 um"):
        MimArray(size["w"], size["l"], 1, 1, kit=kit)


@pytest.mark.parametrize("w, l", [(2, 2), (30, 30), (2, 30), (30, 2)])
def test_sides_at_the_limits_accepted(kit, w, l):
    assert MimArray(w, l, 1, 1, kit=kit).units == 1


def test_side_off_grid_raises(kit):
    with pytest.raises(SizeError, match=r"MiM side w 10\.005 um is not a multiple of 0\.01 um"):
        MimArray(10.005, 10, 1, 1, kit=kit)


@pytest.mark.parametrize("columns, rows, what", [(0, 2, "columns"), (2, 0, "rows")])
def test_zero_columns_or_rows_raise(kit, columns, rows, what):
    with pytest.raises(SizeError, match=rf"{what} must be at least 1, not 0"):
        MimArray(10, 10, columns, rows, kit=kit)


def test_one_unit_accepted(kit):
    assert MimArray(10, 10, 1, 1, kit=kit).devices() == [
        "XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10"]


# Nominal value

def test_cin_capacitance_by_hand(kit):
    # 25 x (2 fF/um2 x 900 um2 + 2 x 0.19 fF/um x 60 um) = 25 x 1822.8 fF
    assert MimArray(30, 30, 5, 5, kit=kit).capacitance_ff == pytest.approx(45570.0, abs=1e-6)


def test_ccp_capacitance_by_hand(kit):
    # 6 x (2 x 30 x 27.5 + 2 x 0.19 x 57.5) = 6 x 1671.85 fF
    assert MimArray(30, 27.5, 3, 2, kit=kit).capacitance_ff == pytest.approx(10031.1, abs=1e-6)


def test_dummies_add_no_capacitance(kit):
    plain = MimArray(8, 8, 3, 3, kit=kit)
    ringed = MimArray(8, 8, 3, 3, dummies=True, kit=kit)
    assert ringed.capacitance_ff == plain.capacitance_ff


# Placement

def test_outer_box_centred(kit):
    for cell in (MimArray(10, 7.5, 3, 2, kit=kit), MimArray(10, 7.5, 3, 2, dummies=True, kit=kit)):
        outer = cell.outer
        assert outer.x0 == pytest.approx(-outer.x1, abs=1e-9)
        assert outer.y0 == pytest.approx(-outer.y1, abs=1e-9)


def test_bar_overhangs_the_sheet_only_without_dummies(kit):
    plain = MimArray(10, 10, 2, 2, kit=kit)
    assert plain.outer.x0 == plain.bar.x0 < plain.sheet.x0
    assert plain.outer.x1 == plain.sheet.x1
    ringed = MimArray(10, 10, 2, 2, dummies=True, kit=kit)
    assert ringed.outer == ringed.sheet
    assert ringed.bar.x0 > ringed.sheet.x0


def test_dummy_ring_is_the_grid_edge(kit):
    cell = MimArray(4, 4, 3, 2, dummies=True, kit=kit)
    columns, rows = cell.grid
    assert (columns, rows) == (5, 4)
    dummies = [(c, r) for c in range(columns) for r in range(rows) if cell.is_dummy(c, r)]
    assert len(dummies) == 5 * 4 - 3 * 2
    assert not cell.is_dummy(1, 1) and not cell.is_dummy(3, 2)
    assert cell.is_dummy(0, 1) and cell.is_dummy(4, 2) and cell.is_dummy(2, 0) and cell.is_dummy(2, 3)


# The unit against the generator's own drawing

def generated_unit(w, l, kit, folder):
    """The generator's unit cell as Magic saves it, and the array it came from."""
    cell = MimArray(w, l, 1, 1, kit=kit)
    tcl = Tcl()
    tcl.add("drc off")
    tcl.add("snap internal")
    tcl.add(f"cellname rename (UNNAMED) {cell.name}")
    tcl.add(f"load {cell.name} -silent")
    cell.draw_unit(tcl)
    tcl.add(f"load {cell.unit_cell}")
    tcl.add("writeall force")
    workdir = magic.run(tcl.text(), folder, kit)
    return cell, (workdir / f"{cell.unit_cell}.mag").read_text()


def bbox(found):
    assert found, "no rects"
    return (min(r[0] for r in found), min(r[1] for r in found),
            max(r[2] for r in found), max(r[3] for r in found))


def assert_box(drawn, box, what):
    expected = (box.x0, box.y0, box.x1, box.y1)
    assert all(abs(a - b) <= TOL for a, b in zip(drawn, expected)), \
        f"{what}: drawn {drawn}, expected {expected}"


@pytest.mark.parametrize("w, l", [(2, 2), (10, 7.5), (30, 30)])
def test_unit_geometry_matches_magic(kit, tmp_path, w, l):
    cell, mag = generated_unit(w, l, kit, tmp_path / "unit")
    g = MimGeometry(w, l)
    assert cell.geometry == g
    assert_box(bbox(rects(mag, "mimcap", "mimcapcontact")), g.capm, "capm")
    assert_box(bbox(rects(mag, "mimcapcontact")), g.mimcc, "mimcc")
    assert_box(bbox(rects(mag, "metal3", "via3")), g.bottom, "metal 3")
    assert len(rects(mag, "via3")) == 1
    assert_box(bbox(rects(mag, "via3")), g.via3, "via3")
    metal4 = rects(mag, "metal4")
    plate = [r for r in metal4 if r[2] <= g.capm.x1 + TOL]
    strip = [r for r in metal4 if r[0] >= g.capm.x1 - TOL]
    assert len(plate) + len(strip) == len(metal4)
    assert_box(bbox(plate + rects(mag, "mimcapcontact")), g.top, "metal-4 top plate")
    assert_box(bbox(strip + rects(mag, "via3")), g.contact, "metal-4 contact strip")


@pytest.mark.parametrize("w, l", [(2, 2), (10, 7.5)])
def test_unit_value_matches_generator(kit, tmp_path, w, l):
    _, mag = generated_unit(w, l, kit, tmp_path / "unit")
    found = re.search(r"^string parameters .*\bval (\S+)", mag, re.M)
    assert found, "no val in the generated cell's parameters"
    assert float(found.group(1)) == pytest.approx(unit_ff(w, l), abs=0.01)


# Read-back through Magic

def mim_units(text, cell):
    """(top net, bottom net, w, l) of every cap_mim_m3_1 in ``cell``.

    Raises NetlistError for an empty or garbled netlist, one without
    ``cell`` or with it twice, and any device other than a sized
    cap_mim_m3_1.
    """
    units = []
    for device in flatten(read_subcircuits(text), cell):
        if device.model != k.MIM or len(device.nets) != 2:
            raise NetlistError(f"{device.path}: unexpected {device.model} on {device.nets}")
        if not {"w", "l"} <= device.params.keys():
            raise NetlistError(f"{device.path}: no w or l")
        units.append((*device.nets, float(device.params["w"]), float(device.params["l"])))
    return units


def extract_flat(cell, kit, tmp_path):
    """Magic's LVS netlist of the built cell, flattened as sign-off reads it."""
    gds = cell.build(tmp_path / "gds").resolve()
    flat = f"{cell.name}_flat"
    script = (magic.load_gds_cell(gds, cell.name) + f"flatten {flat}\nload {flat}\n"
              "extract all\next2spice lvs\next2spice\n")
    workdir = magic.run(script, tmp_path / "extract", kit)
    return flat, (workdir / f"{flat}.spice").read_text(errors="replace")


@pytest.mark.parametrize("dummies, shorted", [(False, 0), (True, 4 * 3 - 2)])
def test_extracted_units_between_top_and_bottom(kit, tmp_path, dummies, shorted):
    cell = MimArray(4, 3, 2, 1, dummies=dummies, kit=kit)
    flat, netlist = extract_flat(cell, kit, tmp_path)
    units = mim_units(netlist, flat)
    assert all((w, l) == (4, 3) for _, _, w, l in units)
    assert sum((top, bottom) == ("top", "bottom") for top, bottom, _, _ in units) == 2
    assert sum(top == bottom == "bottom" for top, bottom, _, _ in units) == shorted
    assert len(units) == 2 + shorted


def test_drawn_extent_is_outer_box(kit, tmp_path):
    cell = MimArray(4, 3, 2, 2, kit=kit)
    gds = cell.build(tmp_path / "gds")
    drawn = gds_extent(gds, cell.name, tmp_path / "extent", kit)
    for got, want in zip((drawn.x0, drawn.y0, drawn.x1, drawn.y1),
                         (cell.outer.x0, cell.outer.y0, cell.outer.x1, cell.outer.y1)):
        assert got == pytest.approx(want, abs=k.GRID)


GOOD = (".subckt mim top bottom\n"
        "X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=3 w=4\n"
        "X1 bottom bottom sky130_fd_pr__cap_mim_m3_1\n+ l=3 w=4\n"
        "C0 top bottom 1.2f\n"
        ".ends\n")


def test_reader_takes_continuation_lines():
    assert mim_units(GOOD, "mim") == [("top", "bottom", 4, 3), ("bottom", "bottom", 4, 3)]


@pytest.mark.parametrize("text", [
    "",
    "  \n\n",
    "* comments only\n",
    ".subckt mim top bottom\nX0 top bottom sky130_fd_pr__cap_mim_m3_1 l=3 w=4\n",
    "ERROR: extraction aborted\nSegmentation fault (core dumped)\n",
    ".subckt other top bottom\n.ends\n",
    GOOD + GOOD,
    ".subckt mim top bottom\nX0 top bottom sky130_fd_pr__cap_mim_m3_1\n.ends\n",
    ".subckt mim top bottom\nX0 top bottom sky130_fd_pr__cap_mim_m3_1 l=3\n.ends\n",
    ".subckt mim top bottom\nX0 a b sky130_fd_pr__nfet_01v8 l=0.15 w=1\n.ends\n",
    ".subckt mim top bottom\ngarbage here\n.ends\n",
    "\x00\x06\x00\x02\x02X\x00\x1c\x01\x02mim\x00\xff",
], ids=["empty", "blank", "comments", "truncated", "crash_log", "other_cell", "twice",
        "no_sizes", "no_w", "other_device", "garbage", "binary"])
def test_reader_raises_on_empty_or_garbled_netlist(text):
    with pytest.raises(NetlistError):
        mim_units(text, "mim")
