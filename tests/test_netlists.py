"""pins() and spice() of the library's cells."""

from iroprim import kit as k
from iroprim.primitives.rf_transistor import RFTransistor
from iroprim.primitives.rings import TapRing


def nfet_dnw(kit):
    return RFTransistor(k.NFET_LVT, w=2, l=0.15, fingers=8, deep_nwell=True, kit=kit)


def pfet(kit):
    return RFTransistor(k.PFET, w=2, l=0.15, fingers=8, kit=kit)


def test_nfet_dnw_pins_include_well_and_substrate(kit):
    assert nfet_dnw(kit).pins() == ["d", "g", "s", "b", "nw", "sub"]


def test_nfet_without_dnw_pins(kit):
    assert RFTransistor(k.NFET_LVT, w=2, l=0.15, fingers=8, kit=kit).pins() == ["d", "g", "s", "b"]


def test_pfet_pins_include_substrate(kit):
    assert pfet(kit).pins() == ["d", "g", "s", "b", "sub"]


def test_tap_ring_pins(kit):
    assert TapRing(width=4, height=4, kit=kit).pins() == ["sub"]


def test_nfet_dnw_spice_text(kit):
    expected = (
        "* rf_nfet_lvt_8x2_l0p15_dnw: RFTransistor device=sky130_fd_pr__nfet_01v8_lvt"
        " w=2 l=0.15 fingers=8 deep_nwell=1\n"
        ".subckt rf_nfet_lvt_8x2_l0p15_dnw d g s b nw sub\n"
        "XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.33 as=0.33 pd=2.33 ps=2.33\n"
        "XM2 d g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.33 as=0.33 pd=2.33 ps=2.33\n"
        "XM3 d g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.33 as=0.33 pd=2.33 ps=2.33\n"
        "XM4 d g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.33 as=0.33 pd=2.33 ps=2.33\n"
        "XM5 d g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.33 as=0.33 pd=2.33 ps=2.33\n"
        "XM6 d g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.33 as=0.33 pd=2.33 ps=2.33\n"
        "XM7 d g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.33 as=0.33 pd=2.33 ps=2.33\n"
        "XM8 d g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.33 as=0.33 pd=2.33 ps=2.33\n"
        ".ends\n"
    )
    assert nfet_dnw(kit).spice() == expected


def test_junction_of_an_inner_finger_by_hand():
    # gate pitch 0.48 um at L 0.15 and 0.18 (0.185 drawn least, snapped, plus
    # twice 0.145 to the contacts): a stripe 0.33 or 0.30 um wide, half each side
    assert k.MosGeometry(k.NFET_LVT, 5, 0.15, 4).junction() == "ad=0.825 as=0.825 pd=5.33 ps=5.33"
    assert k.MosGeometry(k.PFET, 5, 0.18, 4).junction() == "ad=0.75 as=0.75 pd=5.3 ps=5.3"


def test_pfet_spice_text(kit):
    expected = (
        "* rf_pfet_8x2_l0p15: RFTransistor device=sky130_fd_pr__pfet_01v8"
        " w=2 l=0.15 fingers=8 deep_nwell=0\n"
        ".subckt rf_pfet_8x2_l0p15 d g s b sub\n"
        "XM1 d g s b sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.33 as=0.33 pd=2.33 ps=2.33\n"
        "XM2 d g s b sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.33 as=0.33 pd=2.33 ps=2.33\n"
        "XM3 d g s b sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.33 as=0.33 pd=2.33 ps=2.33\n"
        "XM4 d g s b sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.33 as=0.33 pd=2.33 ps=2.33\n"
        "XM5 d g s b sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.33 as=0.33 pd=2.33 ps=2.33\n"
        "XM6 d g s b sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.33 as=0.33 pd=2.33 ps=2.33\n"
        "XM7 d g s b sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.33 as=0.33 pd=2.33 ps=2.33\n"
        "XM8 d g s b sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.33 as=0.33 pd=2.33 ps=2.33\n"
        ".ends\n"
    )
    assert pfet(kit).spice() == expected


def test_tap_ring_spice_text_holds_no_device(kit):
    expected = (
        "* tap_ring_4x4: TapRing width=4 height=4\n"
        ".subckt tap_ring_4x4 sub\n"
        ".ends\n"
    )
    assert TapRing(width=4, height=4, kit=kit).spice() == expected
