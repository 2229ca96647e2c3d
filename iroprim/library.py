"""The cells that sign-off holds the primitive library to."""

from __future__ import annotations

from . import kit as k
from .cell import Primitive
from .primitives.rf_transistor import RFTransistor
from .primitives.rings import DeepNwell, NwellRing, TapRing


def primitive_cells(kit=None) -> list[Primitive]:
    return [
        RFTransistor(k.NFET_LVT, w=2, l=0.15, fingers=8, deep_nwell=True, kit=kit),
        RFTransistor(k.PFET, w=2, l=0.15, fingers=8, kit=kit),
        # The LNA's first sizes (architecture, section 1.1) until design/sizes.json sets them
        RFTransistor(k.NFET_LVT, w=5, l=0.15, fingers=40, deep_nwell=True, kit=kit),
        RFTransistor(k.PFET, w=5, l=0.15, fingers=80, kit=kit),
        # 1 um fingers once broke via.5a at the stripe vias; L 0.5 puts gate
        # contacts at both ends of every finger, and the NMOS sits in substrate
        RFTransistor(k.NFET_LVT, w=1, l=0.5, fingers=4, kit=kit),
        RFTransistor(k.PFET, w=1, l=0.25, fingers=4, kit=kit),
        TapRing(width=4, height=4, kit=kit),
        NwellRing(width=4, height=4, kit=kit),
        DeepNwell(width=4, height=4, kit=kit),
    ]
