"""The cells that sign-off holds the primitive library to."""

from __future__ import annotations

from pathlib import Path

from . import kit as k
from .blocks import lna_bias, lna_core
from .cell import Primitive
from .primitives.matched import CommonCentroidMirror, InterdigitatedPair
from .primitives.mim_array import MimArray
from .primitives.resistor_array import ResistorArray
from .primitives.rf_transistor import RFTransistor
from .primitives.rings import DeepNwell, NwellRing, TapRing
from .primitives.split_mirror import SplitGateMirror


DESIGN_SIZES = Path(__file__).resolve().parents[1] / "design" / "sizes.json"


def lna_cells(kit=None, sizes_path: Path = DESIGN_SIZES) -> list[Primitive]:
    """The LNA core's devices at the adopted sizes, named by size, and MP
    with its mirror diode in one n-well, their gates apart (DR-3)."""
    sizes = lna_core.load_sizes(sizes_path)
    cells = list(lna_core.role_cells(sizes, kit, by_role=False).values())
    mp = lna_core.role_sizes(sizes, "mp")
    diode = lna_bias.mirror_diode(sizes)
    if diode["w"] != mp["w"] or diode["l"] != mp["l"] or mp["fingers"] % diode["fingers"]:
        raise lna_core.SizesError("the mirror diode must be MP's finger at a whole ratio")
    cells.append(SplitGateMirror(k.PFET, w=mp["w"], l=mp["l"], ratio=mp["fingers"] // diode["fingers"],
                                 reference_fingers=diode["fingers"], kit=kit))
    return cells


def primitive_cells(kit=None) -> list[Primitive]:
    return [
        RFTransistor(k.NFET_LVT, w=2, l=0.15, fingers=8, deep_nwell=True, kit=kit),
        RFTransistor(k.PFET, w=2, l=0.15, fingers=8, kit=kit),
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
        # Split gates: the reference's and the output's gates apart, one well
        SplitGateMirror(k.PFET, w=1, l=0.25, ratio=4, reference_fingers=2, kit=kit),

        ResistorArray(0.69, 5, 4, kit=kit),
        ResistorArray(0.69, 5, 4, connection="parallel", kit=kit),

        MimArray(10, 10, 2, 2, kit=kit),
        MimArray(8, 8, 3, 3, dummies=True, kit=kit),
    ] + lna_cells(kit)
