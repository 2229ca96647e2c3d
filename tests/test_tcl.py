"""tcl() depends on the size only."""

import pytest

from iroprim import kit as k
from iroprim.primitives.rf_transistor import RFTransistor
from iroprim.primitives.rings import TapRing

MAKERS = {
    "nfet_dnw": lambda kit: RFTransistor(k.NFET_LVT, w=2, l=0.15, fingers=8, deep_nwell=True, kit=kit),
    "pfet": lambda kit: RFTransistor(k.PFET, w=2, l=0.15, fingers=8, kit=kit),
    "tap_ring": lambda kit: TapRing(width=4, height=4, kit=kit),
}


@pytest.mark.parametrize("cell", sorted(MAKERS))
def test_tcl_same_on_two_calls(kit, cell):
    primitive = MAKERS[cell](kit)
    assert primitive.tcl() == primitive.tcl()


@pytest.mark.parametrize("cell", sorted(MAKERS))
def test_tcl_same_for_two_objects_of_one_size(kit, cell):
    assert MAKERS[cell](kit).tcl() == MAKERS[cell](kit).tcl()
