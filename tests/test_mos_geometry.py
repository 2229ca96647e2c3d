"""kit.MosGeometry against the device cell Magic's generator draws.

Each case builds an RFTransistor, reads its GDS back into Magic and saves
the generated device cell as .mag (magscale 1 2: one unit is 0.005 um).
"""

import re
from collections import namedtuple

import pytest

from iroprim import kit as k
from iroprim import magic
from iroprim.checks.mag import mag_rects as rects
from iroprim.primitives.rf_transistor import RFTransistor

TOL = k.GRID + 1e-9

Case = namedtuple("Case", "device w l fingers deep_nwell")
CASES = {
    "nfet_lvt_8x2_l0p15_dnw": Case(k.NFET_LVT, 2, 0.15, 8, True),
    "pfet_8x2_l0p15": Case(k.PFET, 2, 0.15, 8, False),
    "nfet_lvt_4x1_l0p3": Case(k.NFET_LVT, 1, 0.3, 4, False),
    # either side of the generator's min_allc (0.26), where contacts stop interleaving
    "nfet_lvt_2x0p42_l0p25": Case(k.NFET_LVT, 0.42, 0.25, 2, False),
    "nfet_lvt_2x1_l0p26": Case(k.NFET_LVT, 1, 0.26, 2, False),
}
DIFF_CONTACT = {k.NFET_LVT: "ndiffc", k.PFET: "pdiffc"}


def centre(rect):
    return ((rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)


def readback(case, kit, tmp_path):
    """(transistor, its geometry, the device cell's .mag text, the top cell's .mag text)."""
    fet = RFTransistor(case.device, w=case.w, l=case.l, fingers=case.fingers,
                       deep_nwell=case.deep_nwell, kit=kit)
    gds = fet.build(tmp_path / "build")
    device = f"{fet.name}_device"
    script = (f"gds read {{{gds}}}\n"
              f"load {device}\nsave {device}\n"
              f"load {fet.name}\nsave {fet.name}\n")
    workdir = magic.run(script, tmp_path / "readback", kit)
    return (fet, fet.geometry, (workdir / f"{device}.mag").read_text(),
            (workdir / f"{fet.name}.mag").read_text())


def assert_close(drawn, expected):
    assert len(drawn) == len(expected), f"{len(drawn)} drawn, {len(expected)} expected"
    for got, want in zip(sorted(drawn), sorted(expected)):
        assert all(abs(a - b) <= TOL for a, b in zip(got, want)), f"drawn {got}, expected {want}"


@pytest.mark.parametrize("case", sorted(CASES))
def test_diffusion_stripe_centres_match_magic(kit, tmp_path, case):
    _, g, mag, _ = readback(CASES[case], kit, tmp_path)
    drawn = {round(centre(r)[0], 4) for r in rects(mag, DIFF_CONTACT[g.device])}
    assert_close([(x,) for x in drawn], [(g.stripe_x(j),) for j in range(g.fingers + 1)])


@pytest.mark.parametrize("case", sorted(CASES))
def test_gate_contact_centres_match_magic(kit, tmp_path, case):
    """Finger x, pad y and which rows are drawn (interleaved or both)."""
    _, g, mag, _ = readback(CASES[case], kit, tmp_path)
    drawn = {tuple(round(v, 4) for v in centre(r)) for r in rects(mag, "polycont")}
    expected = [(g.finger_x(f), row * g.pad_y) for f in range(g.fingers) for row in g.pad_rows(f)]
    assert_close(list(drawn), expected)


@pytest.mark.parametrize("case", sorted(CASES))
def test_gate_contact_width_matches_magic(kit, tmp_path, case):
    _, g, mag, _ = readback(CASES[case], kit, tmp_path)
    widths = {round(r[2] - r[0], 4) for r in rects(mag, "polycont")}
    assert len(widths) == 1
    assert abs(widths.pop() - 2 * g.pad_cut_half_x) <= TOL


@pytest.mark.parametrize("l, interleaved", [(0.15, True), (0.25, True), (0.26, False), (0.3, False)])
def test_gate_contacts_interleave_only_under_026(l, interleaved):
    assert k.MosGeometry(k.NFET_LVT, 1, l, 4).interleaved is interleaved


def test_device_cell_sits_at_origin_of_transistor(kit, tmp_path):
    """The library's pads and straps assume the device's origin is the cell's."""
    fet, _, _, top = readback(CASES["nfet_lvt_8x2_l0p15_dnw"], kit, tmp_path)
    use = re.search(rf"^use {fet.name}_device .*\n(?:.*\n)*?transform (.*)$", top, re.M)
    assert use, "no instance of the device cell"
    assert use.group(1).split() == ["1", "0", "0", "0", "1", "0"]
