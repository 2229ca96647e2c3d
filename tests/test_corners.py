"""iroprim.sim.corners: the locked corners and the header for each."""

import pytest

from iroprim.kit import Kit
from iroprim.sim import corners


def test_fifteen_corners_typical_first(root):
    found = corners.load(root=root)
    assert len(found) == 15 and found[0].name == "tt_27"
    assert {c.process for c in found} == set(corners.PROCESSES)


def test_header_names_the_corner_files(kit, root):
    corner = corners.by_name(corners.load(root=root), "ss_m20")
    text = corners.header(corner, kit)
    assert "parameters_fet_ss.spice" in text and "parameters_res_high.spice" in text
    assert "res_high__cap_high.spice" in text and ".temp -20" in text


def test_missing_limits_file_raises(tmp_path):
    with pytest.raises(corners.CornerError, match="no limits file"):
        corners.load(root=tmp_path)


@pytest.mark.parametrize("text, message", [
    ("[[corner]]\nname = \"tt_27\"\n", "lacks"),
    ("kind = \"analog\"\n", "no \\[\\[corner\\]\\]"),
    ("[[corner\n", "signoff"),
    ("[[corner]]\nname = \"a\"\nprocess = \"nokit\"\nvdd = 1.2\ntemp = 27\n", "process"),
])
def test_bad_limits_file_raises(tmp_path, text, message):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "lna.limits.toml").write_text(text)
    with pytest.raises(corners.CornerError, match=message):
        corners.load(root=tmp_path)


def test_header_for_a_kit_without_models_raises(tmp_path):
    corner = corners.Corner("tt_27", "tt", 1.2, 27)
    with pytest.raises(corners.CornerError, match="no combined models"):
        corners.header(corner, Kit("nokit", tmp_path))


def test_unknown_corner_name_raises(root):
    with pytest.raises(corners.CornerError):
        corners.by_name(corners.load(root=root), "nokit_27")
