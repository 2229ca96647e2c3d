"""ResistorArray: sizes, subcircuit, value against ngspice, and the layout
read back through Magic (.mag units of 0.005 um, magscale 1 2)."""

import re
import shutil
import subprocess

import pytest

from iroprim import kit as k
from iroprim import magic
from iroprim.cell import Box, SizeError
from iroprim.checks.extent import IMPLANT_OVER_TAP, gds_extent
from iroprim.checks.extracted_ports import extract
from iroprim.checks.mag import MAG_UNIT_UM as UNIT
from iroprim.checks.mag import mag_rects as mag_tuples
from iroprim.checks.netlist import NetlistError, flatten, read_subcircuits
from iroprim.primitives.resistor_array import ResistorArray, UnitGeometry

TOL = k.GRID + 1e-9
NGSPICE_TIMEOUT_S = 120


def series(kit, **size):
    args = dict(width=0.69, length=5, units=4)
    args.update(size)
    return ResistorArray(kit=kit, **args)


# Sizes

@pytest.mark.parametrize("width", [0.68, 0.70])
def test_width_off_the_kit_list_raises_naming_the_widths(kit, width):
    with pytest.raises(SizeError, match=rf"width {width:g} um .*0\.35, 0\.69, 1\.41, 2\.85, 5\.73 um"):
        series(kit, width=width)


def test_width_069_accepted(kit):
    assert series(kit, width=0.69).device == "sky130_fd_pr__res_xhigh_po_0p69"


def test_length_049_raises_naming_both_lengths(kit):
    with pytest.raises(SizeError, match=r"length 0\.49 um is under the kit's 0\.5 um"):
        series(kit, length=0.49)


def test_length_05_raises_naming_the_drawn_body_rule(kit):
    # the kit's lmin, drawn 0.34 um long: Magic's deck fails it (P+ poly.1a)
    with pytest.raises(SizeError, match=r"length 0\.5 um is under 0\.51 um, .*P\+ poly\.1a \(0\.35 um\)"):
        series(kit, length=0.5)


def test_length_051_accepted(kit):
    array = series(kit, length=0.51)
    assert array.length == 0.51
    assert array.geometry.body.height == pytest.approx(0.35)


def test_length_off_grid_raises(kit):
    with pytest.raises(SizeError, match=r"length 5\.005 um is off the 0\.01 um grid"):
        series(kit, length=5.005)


def test_zero_units_raises(kit):
    with pytest.raises(SizeError, match=r"units must be at least 1, not 0"):
        series(kit, units=0)


def test_one_unit_accepted(kit):
    assert len(series(kit, units=1).devices()) == 1


def test_unknown_connection_raises(kit):
    with pytest.raises(ValueError, match=r"series or parallel, not 'ladder'"):
        series(kit, connection="ladder")


# Pins, subcircuit and name

def test_pins(kit):
    assert series(kit).pins() == ["a", "b", "sub"]


def test_series_chain_runs_from_a_to_b(kit):
    assert series(kit).devices() == [
        "XR1 a n1 sub sky130_fd_pr__res_xhigh_po_0p69 l=5",
        "XR2 n1 n2 sub sky130_fd_pr__res_xhigh_po_0p69 l=5",
        "XR3 n2 n3 sub sky130_fd_pr__res_xhigh_po_0p69 l=5",
        "XR4 n3 b sub sky130_fd_pr__res_xhigh_po_0p69 l=5",
    ]


def test_parallel_units_all_between_a_and_b(kit):
    lines = series(kit, width=2.85, length=2.95, connection="parallel").devices()
    assert lines == ["XR%d a b sub sky130_fd_pr__res_xhigh_po_2p85 l=2.95" % i for i in (1, 2, 3, 4)]


def test_dummies_stay_out_of_the_subcircuit(kit):
    with_dummies, without = series(kit), series(kit, dummies=False)
    assert with_dummies.devices() == without.devices()
    assert (with_dummies.total_units, without.total_units) == (6, 4)


@pytest.mark.parametrize("size, name", [
    (dict(), "res_xhigh_0p69_l5_s4"),
    (dict(connection="parallel"), "res_xhigh_0p69_l5_p4"),
    (dict(dummies=False), "res_xhigh_0p69_l5_s4_nodummy"),
    (dict(width=2.85, length=2.95, units=2, connection="parallel"), "res_xhigh_2p85_l2p95_p2"),
    (dict(name="lna_core_rb"), "lna_core_rb"),
])
def test_name(kit, size, name):
    assert series(kit, **size).name == name


@pytest.mark.parametrize("units, b_top", [(3, True), (4, False)])
def test_series_b_pin_sits_at_the_chain_end(kit, units, b_top):
    array = series(kit, units=units)
    b = array.pin_rects()["b"]
    assert (b.y0 > 0) is b_top
    last = array.real_indices()[-1]
    assert b.x0 >= array.pad(last, b_top).x0 and b.x1 <= array.pad(last, b_top).x1


# Value

def test_nominal_ohms_by_hand(kit):
    # (2 * 188.2 + 5 * 2000) / 0.69 = 15038.26 ohm a unit
    assert series(kit).nominal_ohms == pytest.approx(4 * 15038.26, abs=0.1)
    assert series(kit, connection="parallel").nominal_ohms == pytest.approx(15038.26 / 4, abs=0.01)


def ngspice_ohms(text: str) -> float:
    found = re.search(r"^r_ohms\s*=\s*(\S+)\s*$", text, re.M)
    if not found:
        raise ValueError("ngspice printed no r_ohms")
    return float(found.group(1))


def simulate_ohms(array, folder, kit) -> float:
    """a to b at 1 V, b and sub at ground, tt 27 C."""
    models = kit.root / kit.name / "libs.tech" / "combined" / "sky130.lib.spice"
    assert models.is_file(), f"no combined models at {models}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "bench.spice"
    deck.write_text(
        f"* {array.name} at 1 V\n"
        f".lib {models} tt\n"
        ".temp 27\n"
        f"{array.spice()}"
        f"X1 p 0 0 {array.name}\n"
        "V1 p 0 1\n"
        ".control\nop\nlet r_ohms = -1/i(V1)\nprint r_ohms\n.endc\n.end\n")
    exe = shutil.which("ngspice")
    assert exe, "ngspice not found on PATH"
    done = subprocess.run([exe, "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=NGSPICE_TIMEOUT_S)
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"ngspice exited with {done.returncode}, see {folder / 'ngspice.log'}"
    return ngspice_ohms(done.stdout)


@pytest.mark.parametrize("connection", ["series", "parallel"])
def test_nominal_ohms_agree_with_ngspice(kit, tmp_path, connection):
    # ngspice 45 gives this resistor no temperature coefficient, so 27 C only
    array = series(kit, connection=connection)
    simulated = simulate_ohms(array, tmp_path / "ngspice", kit)
    assert simulated == pytest.approx(array.nominal_ohms, rel=0.10)


@pytest.mark.parametrize("text", ["", "Error: no such model\n", "r_ohms = \n"])
def test_ngspice_output_without_the_figure_raises(text):
    with pytest.raises(ValueError):
        ngspice_ohms(text)


# Unit geometry against the generated .mag

def mag_rects(mag_text, layer):
    return [Box(*rect) for rect in mag_tuples(mag_text, layer)]


def bound(boxes):
    whole = boxes[0]
    for box in boxes[1:]:
        whole = whole.union(box)
    return whole


def assert_box(got, want):
    for a, b in zip((got.x0, got.y0, got.x1, got.y1), (want.x0, want.y0, want.x1, want.y1)):
        assert abs(a - b) <= TOL, f"drawn {got}, expected {want}"


def flipped(box):
    return Box(box.x0, -box.y1, box.x1, -box.y0)


def generated(array, kit, folder):
    """(unit .mag text, top .mag text) as Magic saves them after drawing."""
    workdir = magic.run(array.tcl() + "writeall force\n", folder, kit)
    return ((workdir / f"{array.name}_unit.mag").read_text(),
            (workdir / f"{array.name}.mag").read_text())


# 0.69 um has mcon's long side in y, 2.85 um in x; 0.35 um the narrowest cut
@pytest.mark.parametrize("width, length", [(0.69, 5), (2.85, 2.95), (0.35, 0.51)])
def test_unit_geometry_matches_magic(kit, tmp_path, width, length):
    array = ResistorArray(width, length, 2, kit=kit)
    g = UnitGeometry(width, length)
    unit, top = generated(array, kit, tmp_path / "mag")

    ends = sorted(mag_rects(unit, "xpolycontact"), key=lambda box: box.y0)
    assert len(ends) == 2
    assert_box(ends[1], g.end)
    assert_box(ends[0], flipped(g.end))
    body, = mag_rects(unit, "xpolyres")
    assert_box(body, g.body)

    for top_end in (True, False):
        def side(box):
            return (box.y0 > 0) is top_end
        cuts = [b for b in mag_rects(unit, "viali") if side(b)]
        metal = [b for b in mag_rects(unit, "metal1") if side(b)]
        assert_box(bound(cuts), g.viali if top_end else flipped(g.viali))
        assert_box(bound(cuts + metal), g.pad if top_end else flipped(g.pad))

    assert_box(bound(ends + [body]), g.extent)
    value = re.search(r" val (\S+)k ", unit)
    assert value, "no val in the generated unit's parameters"
    assert float(value.group(1)) * 1e3 == pytest.approx(array.unit_ohms, abs=1)

    placed = re.findall(rf"^use {array.name}_unit +unit(\d+)\n(?:timestamp .*\n)?transform 1 0 (-?\d+) 0 1 0$", top, re.M)
    placed = sorted((int(i), int(x) * UNIT) for i, x in placed)
    assert [i for i, _ in placed] == list(range(array.total_units))
    assert [x for _, x in placed] == pytest.approx(
        [array.unit_x(i) for i in range(array.total_units)], abs=TOL)


def test_unit_pitch_is_the_generators(kit):
    assert UnitGeometry(0.69, 5).pitch == pytest.approx(0.69 + 0.48)
    assert series(kit).unit_x(1) - series(kit).unit_x(0) == pytest.approx(1.17)


# Extraction read back

def extracted_resistors(text: str, cell: str) -> list[tuple[str, str, str, str]]:
    """(end, end, substrate, model) of every res_xhigh_po in ``cell``, subcells flattened.

    Raises NetlistError for an empty or garbled netlist, an unknown
    subcircuit, a device line short of nets, or a cell with no resistor.
    """
    resistors = []
    for device in flatten(read_subcircuits(text), cell):
        if not device.model.startswith(k.RES_XHIGH):
            raise NetlistError(f"{device.path} is an unknown {device.model}")
        if len(device.nets) != 3:
            raise NetlistError(f"{device.path} has {len(device.nets)} nets, not 3")
        resistors.append((*device.nets, device.model))
    if not resistors:
        raise NetlistError(f"no res_xhigh_po in {cell}")
    return resistors


def test_extracted_series_array_has_its_dummies_shorted_to_the_ring(kit, tmp_path):
    array = series(kit)
    gds = array.build(tmp_path / "build")
    resistors = extracted_resistors(extract(gds, array.name, tmp_path / "extract", kit), array.name)
    assert len(resistors) == array.units + 2
    assert {r[3] for r in resistors} == {array.device}
    assert {r[2] for r in resistors} == {"sub"}
    shorted = [r for r in resistors if r[0] == r[1] == "sub"]
    assert len(shorted) == 2

    # the others chain from a to b, one unit a step
    links = [set(r[:2]) for r in resistors if r not in shorted]
    net, steps = "a", 0
    while net != "b":
        step = [link for link in links if net in link]
        assert len(step) == 1, f"{len(step)} units leave {net}"
        links.remove(step[0])
        net = (step[0] - {net}).pop()
        steps += 1
    assert steps == array.units and not links


@pytest.mark.parametrize("case", ["empty.spice", "binary.spice", "magic_crash_log.spice",
                                  "resistor_array_truncated.spice",
                                  "resistor_array_unknown_unit.spice",
                                  "resistor_array_short_device.spice",
                                  "resistor_array_no_device.spice"])
def test_empty_or_garbled_extraction_raises(cases, case):
    text = (cases / case).read_bytes().decode("utf-8", errors="replace")
    with pytest.raises(NetlistError):
        extracted_resistors(text, "res_xhigh_0p69_l5_s4")


def test_extraction_of_another_cell_raises(cases):
    text = (cases / "resistor_array_truncated.spice").read_text()
    with pytest.raises(NetlistError, match="no .ends|no .subckt"):
        extracted_resistors(text, "res_xhigh_0p69_l5_p4")


# Drawn extent

def test_drawn_extent_is_outer_box_plus_implant(kit, tmp_path):
    array = series(kit, connection="parallel")
    gds = array.build(tmp_path / "gds")
    drawn = gds_extent(gds, array.name, tmp_path / "extent", kit)
    assert_box(drawn, array.outer.grow(IMPLANT_OVER_TAP))
    assert array.outer.x0 == pytest.approx(-array.outer.x1)
    assert array.outer.y0 == pytest.approx(-array.outer.y1)
