"""The drawn extent of each primitive against the library's own outer box:
a second reckoning of the areas that sign-off reports."""

import pytest

from iroprim import kit as k
from iroprim.cell import Box
from iroprim.checks.extent import IMPLANT_OVER_TAP, gds_extent
from iroprim.magic import MagicError
from iroprim.primitives.matched import CommonCentroidMirror, InterdigitatedPair
from iroprim.primitives.rf_transistor import RFTransistor
from iroprim.primitives.rings import TapRing


@pytest.mark.parametrize("make", [
    lambda kit: RFTransistor(k.NFET_LVT, 2, 0.15, 8, deep_nwell=True, kit=kit),
    lambda kit: RFTransistor(k.PFET, 2, 0.15, 8, kit=kit),
    lambda kit: TapRing(width=4, height=4, kit=kit),
    lambda kit: InterdigitatedPair(k.NFET_LVT, 2, 0.15, units=2, deep_nwell=True, kit=kit),
    lambda kit: CommonCentroidMirror(k.PFET, 2, 0.25, ratios=(1, 4), kit=kit),
], ids=["nfet_dnw", "pfet", "tap_ring", "pair_dnw", "mirror_pfet"])
def test_drawn_extent_is_outer_box_plus_implant(make, kit, tmp_path):
    cell = make(kit)
    gds = cell.build(tmp_path / "gds")
    drawn = gds_extent(gds, cell.name, tmp_path / "extent", kit)
    expected = cell.outer.grow(IMPLANT_OVER_TAP)
    for got, want in zip((drawn.x0, drawn.y0, drawn.x1, drawn.y1),
                         (expected.x0, expected.y0, expected.x1, expected.y1)):
        assert got == pytest.approx(want, abs=k.GRID)


def test_union_takes_the_outer_edges_in_either_order():
    small, large = Box(0, 0, 1, 1), Box(-2, -3, 4, 5)
    offset = Box(0.5, -1, 2, 0.5)
    assert small.union(large) == large.union(small) == large
    assert small.union(offset) == offset.union(small) == Box(0, -1, 2, 1)


def test_inverted_box_raises():
    with pytest.raises(ValueError):
        Box(1, 0, 0, 1)


def test_extent_of_a_missing_file_fails(kit, tmp_path):
    with pytest.raises(MagicError):
        gds_extent(tmp_path / "absent.gds", "absent", tmp_path / "extent", kit)


def test_extent_of_a_cell_not_in_the_file_fails(kit, tmp_path):
    ring = TapRing(width=4, height=4, kit=kit)
    gds = ring.build(tmp_path / "gds")
    with pytest.raises(MagicError):
        gds_extent(gds, "nokit_cell", tmp_path / "extent", kit)
