"""Sizes at and just past the kit's limits."""

import pytest

from iroprim import kit as k
from iroprim.cell import SizeError
from iroprim.primitives.rf_transistor import RFTransistor
from iroprim.primitives.rings import TapRing


def nfet(kit, **size):
    args = dict(w=2, l=0.15, fingers=8)
    args.update(size)
    return RFTransistor(k.NFET_LVT, kit=kit, **args)


def test_finger_width_041_raises_naming_both_widths(kit):
    with pytest.raises(SizeError, match=r"finger width 0\.41 um .*0\.42 um"):
        nfet(kit, w=0.41)


def test_finger_width_042_accepted(kit):
    assert nfet(kit, w=0.42).w == 0.42


def test_gate_length_014_raises_naming_both_lengths(kit):
    with pytest.raises(SizeError, match=r"gate length 0\.14 um .*0\.15 um"):
        nfet(kit, l=0.14)


def test_gate_length_015_accepted(kit):
    assert nfet(kit, l=0.15).l == 0.15


def test_zero_fingers_raises(kit):
    with pytest.raises(SizeError, match=r"fingers must be even and at least 2, not 0"):
        nfet(kit, fingers=0)


@pytest.mark.parametrize("fingers", [1, 3, 9])
def test_odd_fingers_raise(kit, fingers):
    with pytest.raises(SizeError, match=rf"fingers must be even .*not {fingers}$"):
        nfet(kit, fingers=fingers)


def test_two_fingers_accepted(kit):
    assert nfet(kit, fingers=2).fingers == 2


def test_deep_nwell_on_pfet_raises(kit):
    with pytest.raises(SizeError, match="deep n-well"):
        RFTransistor(k.PFET, w=2, l=0.15, fingers=8, deep_nwell=True, kit=kit)


def test_width_off_grid_raises(kit):
    with pytest.raises(SizeError, match=r"w 0\.425 .*multiples of 0\.01 um"):
        nfet(kit, w=0.425)


@pytest.mark.parametrize("width, height", [(0.76, 4), (4, 0.76)])
def test_tap_ring_inner_box_under_077_raises(kit, width, height):
    with pytest.raises(SizeError, match=r"TapRing: inner box .* is under 0\.77 um"):
        TapRing(width=width, height=height, kit=kit)


def test_tap_ring_inner_box_077_accepted(kit):
    assert TapRing(width=0.77, height=0.77, kit=kit).pins() == ["sub"]
