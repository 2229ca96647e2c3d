"""The cells that sign-off holds the primitive library to."""

from __future__ import annotations

from . import kit as k
from .cell import Primitive
from .primitives.matched import CommonCentroidMirror, InterdigitatedPair
from .primitives.mim_array import MimArray
from .primitives.resistor_array import ResistorArray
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

        # Matched rows: interleaved gate contacts (L 0.15) and contacts at
        # both ends (L 0.3), one output and two
        InterdigitatedPair(k.NFET_LVT, w=2, l=0.15, units=2, deep_nwell=True, kit=kit),
        InterdigitatedPair(k.PFET, w=1, l=0.3, units=4, kit=kit),
        CommonCentroidMirror(k.PFET, w=2, l=0.25, ratios=(1, 4), kit=kit),
        CommonCentroidMirror(k.NFET_LVT, w=1, l=0.5, ratios=(1, 2, 2), kit=kit),
        # MP with its mirror diode in one n-well at the first sizes (DR-3)
        CommonCentroidMirror(k.PFET, w=5, l=0.15, ratios=(1, 40), reference_units=1, kit=kit),

        ResistorArray(0.69, 5, 4, kit=kit),
        ResistorArray(0.69, 5, 4, connection="parallel", kit=kit),
        # RF (about 550 ohm) and RB (about 10 kohm) at the first sizes
        ResistorArray(2.85, 2.95, 4, connection="parallel", kit=kit),
        ResistorArray(0.69, 1.54, 2, kit=kit),

        MimArray(10, 10, 2, 2, kit=kit),
        MimArray(8, 8, 3, 3, dummies=True, kit=kit),
        # CIN (45 pF) and CCP (10 pF) at the first sizes; a DC block and a
        # coupling capacitor need no dummy ring
        MimArray(30, 30, 5, 5, kit=kit),
        MimArray(30, 27.5, 3, 2, kit=kit),
    ]
