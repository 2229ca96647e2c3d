"""A mirror whose reference and output have gates of their own, in one well.

The row is the kit's generator's device as RFTransistor draws it: the
output's fingers first, the reference's at the far end, a dummy gate at
each end.  Each side's gate contacts join in metal 1 to a rail of its own,
the output's on the left and the reference's on the right, so the two
gates are separate nets; the drain spine is cut in two, the output's over
its own drains and the reference's over its own.  Sources and the body are
common, so the reference sits in the output's n-well (the design review,
DR-3), where a block can put a resistor or a filter between the two gates.

The reference stands at the row's end, not at its centre: the output's
drain spine, an RF node in the LNA, stays one straight piece.  Random
mismatch does not care where a device stands; a gradient along the row
would shift the ratio, and the row's dummy keeps the reference's outer
finger's neighbourhood the same as the others'.
"""

from __future__ import annotations

from .. import kit as k
from ..cell import Box, SizeError, Tcl, fmt
from .rf_transistor import BAR_HALF, VIA1_HALF, RFTransistor, short_name

# Metal 1 past a gate contact at a bar's cut end (met1.5: 0.06 um on one of
# two adjacent sides; the bar's height leaves 0.03 um above and below)
BAR_END = 0.06


class SplitGateMirror(RFTransistor):
    """``ratio`` times ``reference_fingers`` output fingers and
    ``reference_fingers`` reference fingers of ``w`` x ``l`` um in one row.

    Pins: the output's d and g, the common s, the body pins of RFTransistor,
    then the reference's drain dr and gate gr.
    """

    def __init__(self, device: str = k.PFET, w: float = 1.0, l: float = 0.15,
                 ratio: int = 4, reference_fingers: int = 2, deep_nwell: bool = False,
                 name: str | None = None, kit=None):
        self.ratio = int(ratio)
        self.reference_fingers = int(reference_fingers)
        if self.ratio < 1:
            raise SizeError(f"the ratio must be a positive whole number, not {ratio}")
        if self.reference_fingers < 2 or self.reference_fingers % 2:
            # two fingers share a drain stripe, so the cut between the two
            # devices falls on a source stripe
            raise SizeError(f"reference fingers must be even and at least 2, not {reference_fingers}")
        super().__init__(device, w=w, l=l,
                         fingers=self.ratio * self.reference_fingers + self.reference_fingers,
                         deep_nwell=deep_nwell, name=name, kit=kit)

    @property
    def output_fingers(self) -> int:
        return self.ratio * self.reference_fingers

    @property
    def name(self) -> str:
        if self._name:
            return self._name
        size = f"{self.reference_fingers}x{fmt(self.w)}_l{fmt(self.l)}".replace(".", "p")
        return (f"mirror_split_{short_name(self.device)}_1to{self.ratio}_{size}"
                + ("_dnw" if self.deep_nwell else ""))

    @property
    def params(self) -> dict:
        return {"device": self.device, "w": fmt(self.w), "l": fmt(self.l), "ratio": self.ratio,
                "reference_fingers": self.reference_fingers, "deep_nwell": int(self.deep_nwell)}

    def pins(self) -> list[str]:
        return super().pins() + ["dr", "gr"]

    def owner(self, finger: int) -> str:
        """'out' or 'ref' for a real finger (1 to fingers)."""
        if not 1 <= finger <= self.fingers:
            raise ValueError(f"finger {finger} is not a real finger of {self.name}")
        return "out" if finger <= self.output_fingers else "ref"

    def devices(self) -> list[str]:
        junction = self.geometry.junction()
        lines = []
        for finger in range(1, self.fingers + 1):
            d, g = ("d", "g") if self.owner(finger) == "out" else ("dr", "gr")
            lines.append(f"XM{finger} {d} {g} s b {self.device} w={fmt(self.w)} "
                         f"l={fmt(self.l)} {junction}")
        return lines

    # Geometry

    def drain_groups(self) -> dict[str, list[int]]:
        stripes = self.drain_stripes()
        cut = self.output_fingers
        return {"out": [s for s in stripes if s <= cut], "ref": [s for s in stripes if s > cut]}

    def drain_spine(self, side: str) -> Box:
        g = self.geometry
        _, whole = super().spines()
        stripes = self.drain_groups()[side]
        return Box(g.stripe_x(stripes[0]) - VIA1_HALF, whole.y0,
                   g.stripe_x(stripes[-1]) + VIA1_HALF, whole.y1)

    def spines(self) -> tuple[Box, Box]:
        """(source spine below, the output's drain spine above)."""
        source, _ = super().spines()
        return source, self.drain_spine("out")

    @property
    def core(self) -> Box:
        left, right = self.rails()
        source, whole = super().spines()
        return Box(left.x0, source.y0, right.x1, whole.y1)

    # Drawing

    def draw_gate(self, tcl: Tcl):
        g = self.geometry
        cut = g.pad_cut_half_x
        tcl.comment("gate contacts; the output's bars to the left rail, the reference's to the right")
        left, right = self.rails()
        for row, fingers in sorted(self.draw_gate_contacts(tcl).items()):
            owners = {"out": [], "ref": []}
            for finger in fingers:
                owners[self.owner(finger)].append(g.finger_x(finger))
            y = row * g.pad_y
            if owners["out"]:
                tcl.rect("m1", Box(left.x0, y - BAR_HALF, max(owners["out"]) + cut + BAR_END,
                                   y + BAR_HALF))
            if owners["ref"]:
                tcl.rect("m1", Box(min(owners["ref"]) - cut - BAR_END, y - BAR_HALF, right.x1,
                                   y + BAR_HALF))
        tcl.rect("m1", left)
        tcl.rect("m1", right)

    def draw_straps(self, tcl: Tcl):
        self.draw_source_comb(tcl)
        g = self.geometry
        top = g.stripe_met1_half_y
        tcl.comment("drains up to each device's metal-2 spine")
        for side, stripes in self.drain_groups().items():
            spine = self.drain_spine(side)
            for stripe in stripes:
                x = g.stripe_x(stripe)
                tcl.rect("m2", Box(x - VIA1_HALF, -top, x + VIA1_HALF, spine.y0))
            tcl.rect("m2", spine)

    def pin_boxes(self) -> dict[str, tuple[str, Box]]:
        boxes = super().pin_boxes()
        _, right = self.rails()
        boxes["dr"] = ("m2", self.drain_spine("ref"))
        boxes["gr"] = ("m1", right)
        return boxes
