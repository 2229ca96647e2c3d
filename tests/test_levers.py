"""iroprim.studies.levers: each lever's sizes and netlist, and its table."""

import pytest

from iroprim.blocks import lna_core
from iroprim.studies import levers
from iroprim.studies.levers import Lever, LeverError


@pytest.fixture(scope="module")
def sizes(root):
    return lna_core.load_sizes(root / "design" / "sizes.json")


def test_a_lever_sets_a_count_and_scales_a_length(sizes):
    changed = levers.sizes_for(sizes, Lever("x", (("mp", "fingers", 60), ("rf", "length", 1.1))))
    assert changed["devices"]["mp"]["fingers"] == 60
    assert changed["passives"]["rf"]["length"] == pytest.approx(round(sizes["passives"]["rf"]["length"] * 1.1, 2))
    assert sizes["devices"]["mp"]["fingers"] == 80


def test_a_lever_on_a_size_the_file_lacks_fails(sizes):
    with pytest.raises(LeverError, match="no 'depth'"):
        levers.sizes_for(sizes, Lever("x", (("mp", "depth", 2),)))


@pytest.mark.parametrize("change, share", [(("mp", "fingers", 60), 0.75), (("mp", "fingers", 100), 1.25),
                                           (("mp", "w", 4.0), None)],
                         ids=["fewer_fingers", "more_fingers", "narrower_fingers"])
def test_md_keeps_the_mirrors_ratio_of_widths(sizes, change, share):
    changed = levers.sizes_for(sizes, Lever("x", (change,)))
    mp, new_mp = sizes["devices"]["mp"], changed["devices"]["mp"]
    diode = sizes["devices"]["diode"]
    width = levers.md_width(sizes, changed)
    if share is not None:
        assert width == pytest.approx(round(diode["w"] * share, 3))
    # the ratio of MP's total width to MD's stays
    assert (new_mp["w"] * new_mp["fingers"]) / (width * diode["fingers"]) == pytest.approx(
        (mp["w"] * mp["fingers"]) / (diode["w"] * diode["fingers"]))


def test_md_stays_where_mps_width_stays(sizes):
    changed = levers.sizes_for(sizes, Lever("x", (("rf", "length", 1.1),)))
    assert levers.md_width(sizes, changed) is None


def test_md_takes_its_new_width_and_junctions(root):
    text = (root / "netlist" / "lna_bias.spice").read_text()
    changed = levers.with_md_width(text, 3.75, 0.18)
    line = next(row for row in changed.splitlines() if row.startswith("XMD "))
    assert " W=3.75 " in line and "ad=0.5625" in line
    with pytest.raises(LeverError, match="0 lines of MD"):
        levers.with_md_width("XMP a b c d sky130_fd_pr__pfet_01v8 W=5\n", 3.75, 0.18)


def figures(gain):
    return {key: (gain if key[1] == "av_min_db" else 1.0) for key in levers.FIGURES}


def test_the_table_gives_each_lever_against_the_block_as_built():
    text = levers.table({"as built": figures(15.0), "longer RF": figures(15.25)})
    assert "| longer RF | +0.250 |" in text
    with pytest.raises(LeverError, match="no run of 'as built'"):
        levers.table({"longer RF": figures(15.25)})


def test_md_at_the_schematics_own_width_reads_as_the_schematics_line(root):
    import json
    text = (root / "netlist" / "lna.spice").read_text()
    diode = json.loads((root / "design" / "sizes.json").read_text())["devices"]["diode"]

    def md(netlist):
        [line] = levers.MD_LINE.findall(netlist)
        return " ".join(line.replace("\n+", " ").split())

    assert md(levers.with_md_width(text, diode["w"], diode["l"])) == md(text)
