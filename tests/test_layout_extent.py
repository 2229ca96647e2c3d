"""The drawn extent of each primitive against the library's own outer box:
a second reckoning of the areas that sign-off reports."""

import re

import pytest

from iroprim import kit as k
from iroprim import magic as magic_run
from iroprim.cell import Box
from iroprim.primitives.rf_transistor import RFTransistor
from iroprim.primitives.rings import TapRing

# Magic writes the tap implant this far beyond the outermost tap diffusion
IMPLANT_OVER_TAP = 0.13


def gds_extent(gds, cell, folder, kit) -> Box:
    script = (f"gds read {{{gds}}}\nload {cell}\nselect top cell\nunits microns\n"
              "puts \"EXTENT [box values]\"\n")
    magic_run.run(script, folder, kit)
    text = (folder / "magic.log").read_text()
    found = re.search(r"^EXTENT (\S+) (\S+) (\S+) (\S+)$", text, re.M)
    assert found, "Magic printed no extent"
    return Box(*map(float, found.groups()))


@pytest.mark.parametrize("make", [
    lambda kit: RFTransistor(k.NFET_LVT, 2, 0.15, 8, deep_nwell=True, kit=kit),
    lambda kit: RFTransistor(k.PFET, 2, 0.15, 8, kit=kit),
    lambda kit: TapRing(width=4, height=4, kit=kit),
], ids=["nfet_dnw", "pfet", "tap_ring"])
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
