"""The ring check (iroprim.checks.rings) on drawn cases and on library cells."""

import os
import subprocess
import sys

import klayout.db as db
import pytest

from cases import ring_cases as rc
from iroprim import kit as k
from iroprim.cell import fmt
from iroprim.checks import rings
from iroprim.checks.rings import NSDM, NWELL, TAP, RingError, check, main
from iroprim.primitives.rf_transistor import RFTransistor

P_RING = "no closed p+ tap ring (tap 65/44 with psdm 94/20) round it in its p-well"
P_RING_SUBSTRATE = "no closed p+ tap ring (tap 65/44 with psdm 94/20) round it in its substrate"
N_RING = "no closed n+ tap ring (tap 65/44 with nsdm 93/44) round it in its n-well"
OUTSIDE_DNW = "not in a p-well inside deep n-well (dnwell 64/18)"


# Drawn cases

def test_nmos_in_deep_nwell_with_both_rings_passes(tmp_path):
    assert check(rc.nmos_in_deep_nwell(tmp_path / "clean.gds")) == []


def test_clean_case_passes_on_the_command_line(tmp_path, capsys):
    gds = rc.nmos_in_deep_nwell(tmp_path / "clean.gds")
    assert main([str(gds)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "rings: PASS 1 devices"


def test_pmos_in_nwell_with_its_ring_passes(tmp_path):
    assert check(rc.pmos_in_nwell(tmp_path / "pmos.gds")) == []


def test_missing_pwell_tap_ring_fails(tmp_path):
    # the n-well ring's n+ taps and the substrate ring still surround the gate
    problems = check(rc.nmos_in_deep_nwell(tmp_path / "case.gds", pwell_ring=False))
    assert problems == [f"top: nfet_01v8_lvt gate at (0, 0) um: {P_RING}"]


def test_pwell_tap_ring_with_one_tap_cut_fails(tmp_path):
    problems = check(rc.nmos_in_deep_nwell(tmp_path / "case.gds", pwell_gap=True))
    assert problems == [f"top: nfet_01v8_lvt gate at (0, 0) um: {P_RING}"]


def test_pmos_with_only_the_substrate_ring_fails(tmp_path):
    problems = check(rc.pmos_in_nwell(tmp_path / "case.gds", nwell_ring=False))
    assert problems == [f"top: pfet gate at (0, 0) um: {N_RING}"]


def test_deep_nwell_without_nwell_ring_fails(tmp_path):
    problems = check(rc.nmos_in_deep_nwell(tmp_path / "case.gds", nwell_ring=False))
    assert problems == ["top: DNW at (0, 0) um: no n-well ring (nwell 64/20) on its edge"]


def test_nwell_ring_with_a_gap_fails(tmp_path):
    problems = check(rc.nmos_in_deep_nwell(tmp_path / "case.gds", nwell_gap=True))
    assert problems == ["top: DNW at (0, 0) um: n-well ring open, DNW edge without "
                        "n-well at (4.5, 0) um"]


def test_nwell_ring_with_its_taps_cut_fails(tmp_path):
    problems = check(rc.nmos_in_deep_nwell(tmp_path / "case.gds", ntap_gap=True))
    assert problems == ["top: DNW at (0, 0) um: n-well ring has no closed loop of n+ taps "
                        "(tap 65/44 with nsdm 93/44) round its p-well"]


def test_lvt_nmos_in_substrate_fails_deep_nwell_rule_only(tmp_path):
    problems = check(rc.nmos_in_substrate(tmp_path / "case.gds"))
    assert problems == [f"top: nfet_01v8_lvt gate at (0, 0) um: {OUTSIDE_DNW}"]


def test_plain_nmos_in_substrate_with_its_ring_passes(tmp_path):
    assert check(rc.nmos_in_substrate(tmp_path / "case.gds", lvt=False)) == []


@pytest.mark.parametrize("swap_sides", [False, True], ids=["unringed_right", "unringed_left"])
@pytest.mark.parametrize("unringed_first", [True, False], ids=["unringed_first", "unringed_last"])
def test_only_the_unringed_device_is_named(tmp_path, unringed_first, swap_sides):
    gds = rc.two_devices(tmp_path / "two.gds", unringed_first, swap_sides)
    x, _ = rc.RINGED_AT if swap_sides else rc.UNRINGED_AT
    assert check(gds) == [f"top: nfet gate at ({x:g}, 0) um: {P_RING_SUBSTRATE}"]


def test_gate_without_implant_fails(tmp_path):
    drawing = rc.Drawing()
    rc.nmos(drawing, lvt=False)
    drawing.layout.clear_layer(drawing.layout.layer(*NSDM))
    rc.tap_ring(drawing, rc.PWELL_RING)
    problems = check(drawing.write(tmp_path / "case.gds"))
    assert problems == ["top: gate at (0, 0) um: neither nsdm outside nwell nor psdm in "
                        "nwell, so its ring cannot be judged"]


def test_layout_without_mos_fails(tmp_path, capsys):
    gds = rc.no_device(tmp_path / "ring_only.gds")
    assert check(gds) == ["top: no MOS device (poly 66/20 over diff 65/20)"]
    assert main([str(gds)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "rings: FAIL 1 problems"


# Input the check cannot read

@pytest.fixture
def random_bytes(tmp_path):
    path = tmp_path / "random.gds"
    path.write_bytes(os.urandom(4096))
    return path


@pytest.fixture
def empty(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    return path


@pytest.mark.parametrize("make", [
    lambda tmp_path, request: request.getfixturevalue("random_bytes"),
    lambda tmp_path, request: request.getfixturevalue("empty"),
    lambda tmp_path, request: tmp_path / "absent.gds",
], ids=["random_bytes", "empty", "missing"])
def test_unreadable_gds_raises_and_cli_fails(make, tmp_path, request, capsys):
    gds = make(tmp_path, request)
    with pytest.raises(RingError, match=str(gds.name)):
        check(gds)
    assert main([str(gds)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith(f"rings: cannot check: {gds}")
    assert out[-1] == "rings: FAIL 1 problems"


def test_cell_not_in_gds_raises_and_cli_fails(tmp_path, capsys):
    gds = rc.nmos_in_deep_nwell(tmp_path / "clean.gds")
    with pytest.raises(RingError, match="no cell absent_cell"):
        check(gds, "absent_cell")
    assert main([str(gds), "top", "absent_cell"]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out == [f"rings: cannot check: {gds}: no cell absent_cell", "rings: FAIL 1 problems"]


def test_two_top_cells_without_a_cell_name_raise(tmp_path):
    gds = rc.two_top_cells(tmp_path / "two_tops.gds")
    with pytest.raises(RingError, match="2 top cells"):
        check(gds)
    assert check(gds, "first") == []


def test_module_entry_point_exits_nonzero_on_garbage(random_bytes, root):
    run = subprocess.run([sys.executable, "-m", "iroprim.checks.rings", str(random_bytes)],
                         cwd=root, capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout.splitlines()[-1] == "rings: FAIL 1 problems"


# Library cells, built by Magic

@pytest.fixture(scope="module")
def library_cells(tmp_path_factory):
    kit = k.load()
    out = tmp_path_factory.mktemp("library")
    cells = {"nfet_dnw": RFTransistor(k.NFET_LVT, 2, 0.15, 8, deep_nwell=True, kit=kit),
             "pfet": RFTransistor(k.PFET, 2, 0.15, 8, kit=kit)}
    return {key: (cell, cell.build(out)) for key, cell in cells.items()}


@pytest.mark.parametrize("key", ["nfet_dnw", "pfet"])
def test_library_transistor_passes(library_cells, key):
    cell, gds = library_cells[key]
    result = rings.inspect(gds)
    assert result.problems == []
    assert result.cell == cell.name
    assert result.devices == cell.fingers + 2  # dummies are gates too


def cut_right_side(gds, out, layer, x0, x1):
    """Copy of ``gds`` with ``layer`` cut 0.5 um high from x0 to x1 um, at y = 0."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    top.flatten(True)
    index = layout.layer(*layer)
    half = int(round(rc.GAP / 2 / layout.dbu))
    x0, x1 = (int(round(x / layout.dbu)) for x in (x0, x1))
    region = db.Region(top.shapes(index)) - db.Region(db.Box(x0, -half, x1, half))
    top.shapes(index).clear()
    top.shapes(index).insert(region)
    layout.write(str(out))
    return out


def test_library_nmos_with_pwell_tap_cut_fails(library_cells, tmp_path):
    cell, gds = library_cells["nfet_dnw"]
    pwell_tap, _, _ = cell.rings()
    x = pwell_tap.centre.x1
    cut = cut_right_side(gds, tmp_path / "cut.gds", TAP, x - 0.3, x + 0.3)
    problems = check(cut)
    assert len(problems) == cell.fingers + 2
    assert all(P_RING in problem and problem.startswith(f"{cell.name}: nfet_01v8_lvt gate at")
               for problem in problems)


def test_library_nmos_with_nwell_ring_cut_fails(library_cells, tmp_path):
    cell, gds = library_cells["nfet_dnw"]
    _, dnw, _ = cell.rings()
    edge = dnw.dnwell.x1
    cut = cut_right_side(gds, tmp_path / "cut.gds", NWELL, edge - 1.2, edge + 0.5)
    x = fmt(edge)
    assert check(cut) == [f"{cell.name}: DNW at (0, 0) um: n-well ring open, DNW edge "
                          f"without n-well at ({x}, 0) um"]
