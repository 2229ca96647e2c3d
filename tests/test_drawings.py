"""iroprim.blocks.drawings: every role drawn once, the pins' kinds."""

import pytest

from iroprim.blocks import drawings, kitdevices
from iroprim.blocks.drawings import Drawing, Group

NFET = "sky130_fd_pr__nfet_01v8_lvt"


def devices(kit, *roles):
    return {role: kitdevices.role_devices(role, ["d", "g", "s", "b"],
                                          [f"XM1 d g s b {NFET} w=1 l=0.15"], ["d", "g", "s", "b"],
                                          kit)
            for role in roles}


def test_each_role_is_drawn_under_its_heading(kit):
    sheet = Drawing()
    drawings.groups(sheet, (Group("first", ("a",), 1), Group("second", ("b",), 1, 1)),
                    devices(kit, "a", "b"))
    text = sheet.write_text()
    assert text.count("C {sky130_fd_pr/nfet_01v8_lvt.sym}") == 2
    assert "T {first}" in text and "T {second}" in text


@pytest.mark.parametrize("table", [
    (Group("one", ("a",), 1),),
    (Group("one", ("a", "b"), 1), Group("again", ("b",), 1)),
    (Group("one", ("a", "b", "c"), 1),),
])
def test_a_role_missing_twice_or_unknown_fails(kit, table):
    with pytest.raises(ValueError, match="not each of"):
        drawings.groups(Drawing(), table, devices(kit, "a", "b"))


def test_pins_take_their_kind_from_the_directions():
    sheet = Drawing()
    sheet.pins(0, 0, ["vdd", "rfin", "rfout"], {"rfin": "in", "rfout": "out"})
    text = sheet.write_text()
    assert "C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}" in text
    assert "C {ipin.sym} 0 40 0 0 {name=p2 lab=rfin}" in text
    assert "C {opin.sym} 0 80 0 0 {name=p3 lab=rfout}" in text
