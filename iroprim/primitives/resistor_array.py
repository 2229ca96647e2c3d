"""A row of res_xhigh_po units from the kit's generator, wired in series or
in parallel in metal 1, with a dummy unit each end and a p+ tap ring."""

from __future__ import annotations

from dataclasses import dataclass

from .. import kit as k
from ..cell import Box, Primitive, SizeError, Tcl, fmt
from ..kit import KitError
from .rings import TapRing

CONNECTIONS = ("series", "parallel")
LENGTH_GRID = 0.01

# The kit's xhigh_po generator (sky130A.tcl, sky130_fd_pr__res_xhigh_po_*_draw,
# res_device, res_draw and mcon_draw), um
GEN_L_DELTA = -0.08
GEN_RES_TO_ENDCONT = 1.985
GEN_END_CONTACT = 0.19
GEN_END_SURROUND = k.GEN_POLY_SURROUND
GEN_VIA_SIZE = 0.17
GEN_RES_SPACING = 0.48
GEN_MCON_MET1_SIDE = 0.03
GEN_MCON_MET1_END = 0.06

# The generator's value formula (res_check) and its defaults
GEN_RHO = 2000.0
GEN_TERM = 188.2
GEN_DW = 0.0

# The generator draws the body l - 0.16 um long, so at the kit's lmin of 0.5 um
# it is 0.34 um, under P+ poly.1a's 0.35 um, and Magic's deck fails it
P_POLY_1A = 0.35
MIN_LENGTH = round(max(k.RES_XHIGH_MIN_L, P_POLY_1A - 2 * GEN_L_DELTA), 6)

# Ring clearance: poly.9 keeps xhrpoly and xpc 0.48 um from any diffusion, tap
# included, as does the generator's res_diff_spacing for a psub guard.  An n+
# ring would need 0.525 um (rpm.3 + rpm.6 + nsd.5a).
RING_CLEAR = 0.5
STRAP = 0.5  # metal-1 strap and bar height, at the pads' outer ends


@dataclass(frozen=True)
class UnitGeometry:
    """One unit as the kit's generator draws it, centred on its origin.

    Boxes are the top end's; the bottom end is the mirror image in y.
    """

    width: float
    length: float

    @property
    def body_half(self) -> float:
        """Half the drawn xpolyres length: the generator draws l + 2 l_delta."""
        return round((self.length + 2 * GEN_L_DELTA) / 2, 6)

    @property
    def contact_y(self) -> float:
        return round(self.body_half + GEN_RES_TO_ENDCONT, 6)

    @property
    def end(self) -> Box:
        """xpolycontact, from the body's end to past the contact."""
        half_y = GEN_END_CONTACT / 2 + GEN_END_SURROUND
        return Box(-self.width / 2, self.body_half, self.width / 2,
                   round(self.contact_y + half_y, 6))

    @property
    def body(self) -> Box:
        return Box(-self.width / 2, -self.body_half, self.width / 2, self.body_half)

    @property
    def cut_width(self) -> float:
        return max(self.width - 2 * GEN_END_SURROUND, GEN_VIA_SIZE)

    @property
    def cut_height(self) -> float:
        return max(GEN_RES_TO_ENDCONT, GEN_VIA_SIZE)

    @property
    def viali(self) -> Box:
        y = self.contact_y
        return Box(-self.cut_width / 2, round(y - self.cut_height + GEN_VIA_SIZE / 2, 6),
                   self.cut_width / 2, round(y + GEN_VIA_SIZE / 2, 6))

    @property
    def pad(self) -> Box:
        """Metal 1 of the top end: mcon_draw grows the long sides by 0.03, the ends by 0.06."""
        cut = self.viali
        if self.cut_width < self.cut_height:
            side, end = GEN_MCON_MET1_SIDE, GEN_MCON_MET1_END
        else:
            side, end = GEN_MCON_MET1_END, GEN_MCON_MET1_SIDE
        return Box(round(cut.x0 - side, 6), round(cut.y0 - end, 6),
                   round(cut.x1 + side, 6), round(cut.y1 + end, 6))

    @property
    def extent(self) -> Box:
        top = self.end.y1
        return Box(-self.width / 2, -top, self.width / 2, top)

    @property
    def pitch(self) -> float:
        """The generator's own x step (res_draw: dx = fw + res_spacing)."""
        return round(self.width + GEN_RES_SPACING, 6)


def shift(box: Box, dx: float = 0.0, flip: bool = False) -> Box:
    if flip:
        box = Box(box.x0, -box.y1, box.x1, -box.y0)
    return Box(round(box.x0 + dx, 6), box.y0, round(box.x1 + dx, 6), box.y1)


class ResistorArray(Primitive):
    """``units`` res_xhigh_po units of ``width`` x ``length`` um between a and b."""

    def __init__(self, width: float = 0.69, length: float = 5.0, units: int = 4,
                 connection: str = "series", dummies: bool = True, name: str | None = None,
                 kit=None):
        super().__init__(kit)
        self.width = float(width)
        self.length = float(length)
        self.units = int(units)
        self.connection = connection
        self.dummies = bool(dummies)
        self._name = name
        self.validate()
        self.geometry = UnitGeometry(self.width, self.length)

    def validate(self):
        try:
            self.device = k.res_xhigh_device(self.width)
        except KitError as exc:
            widths = ", ".join(f"{w:g}" for w in k.RES_XHIGH_WIDTHS)
            raise SizeError(f"res_xhigh_po width {fmt(self.width)} um is not one the kit "
                            f"draws ({widths} um)") from exc
        if self.length < k.RES_XHIGH_MIN_L - 1e-9:
            raise SizeError(f"res_xhigh_po length {fmt(self.length)} um is under the kit's "
                            f"{fmt(k.RES_XHIGH_MIN_L)} um")
        if self.length < MIN_LENGTH - 1e-9:
            raise SizeError(f"res_xhigh_po length {fmt(self.length)} um is under {fmt(MIN_LENGTH)} um, "
                            f"the shortest whose drawn body meets P+ poly.1a ({fmt(P_POLY_1A)} um)")
        steps = self.length / LENGTH_GRID
        if abs(steps - round(steps)) > 1e-6:
            raise SizeError(f"res_xhigh_po length {self.length:g} um is off the "
                            f"{fmt(LENGTH_GRID)} um grid")
        if self.units < 1:
            raise SizeError(f"units must be at least 1, not {self.units}")
        if self.connection not in CONNECTIONS:
            raise ValueError(f"connection must be {' or '.join(CONNECTIONS)}, "
                             f"not {self.connection!r}")

    @property
    def name(self) -> str:
        if self._name:
            return self._name
        suffix = self.device.rsplit("_", 1)[-1]
        length = fmt(self.length).replace(".", "p")
        name = f"res_xhigh_{suffix}_l{length}_{self.connection[0]}{self.units}"
        return name if self.dummies else name + "_nodummy"

    @property
    def params(self) -> dict:
        return {"device": self.device, "w": fmt(self.width), "l": fmt(self.length),
                "units": self.units, "connection": self.connection,
                "dummies": int(self.dummies)}

    def pins(self) -> list[str]:
        return ["a", "b", "sub"]

    def devices(self) -> list[str]:
        # Magic extracts l only, the width being in the model name, and the
        # kit's subcircuit takes no w
        size = f"{self.device} l={fmt(self.length)}"
        if self.connection == "parallel":
            return [f"XR{i + 1} a b sub {size}" for i in range(self.units)]
        nets = ["a"] + [f"n{i + 1}" for i in range(self.units - 1)] + ["b"]
        return [f"XR{i + 1} {nets[i]} {nets[i + 1]} sub {size}" for i in range(self.units)]

    @property
    def unit_ohms(self) -> float:
        """The generator's value for one unit (res_check, rho 2000, term 188.2)."""
        return (2 * GEN_TERM + self.length * GEN_RHO) / (self.width - GEN_DW)

    @property
    def nominal_ohms(self) -> float:
        if self.connection == "series":
            return self.unit_ohms * self.units
        return self.unit_ohms / self.units

    # Geometry, um, array centred on the origin

    @property
    def total_units(self) -> int:
        return self.units + (2 if self.dummies else 0)

    def unit_x(self, index: int) -> float:
        """Centre of unit ``index``, 0 the leftmost (a dummy when there are dummies)."""
        return round((index - (self.total_units - 1) / 2) * self.geometry.pitch, 6)

    def real_indices(self) -> list[int]:
        first = 1 if self.dummies else 0
        return list(range(first, first + self.units))

    def dummy_indices(self) -> list[int]:
        return [0, self.total_units - 1] if self.dummies else []

    def pad(self, index: int, top: bool) -> Box:
        return shift(self.geometry.pad, self.unit_x(index), flip=not top)

    def outer_strap(self, box: Box, top: bool) -> Box:
        """The slice of a pad, or of a run over pads, at the end away from the body."""
        if top:
            return Box(box.x0, round(box.y1 - STRAP, 6), box.x1, box.y1)
        return Box(box.x0, box.y0, box.x1, round(box.y0 + STRAP, 6))

    @property
    def core(self) -> Box:
        extent = self.geometry.extent
        return Box(round(extent.x0 + self.unit_x(0), 6), extent.y0,
                   round(extent.x1 + self.unit_x(self.total_units - 1), 6), extent.y1)

    def ring(self) -> TapRing:
        return TapRing(self.core.grow(RING_CLEAR), net="sub", kit=self.kit)

    @property
    def outer(self) -> Box:
        return self.ring().outer

    def straps(self) -> list[Box]:
        """Series straps, top between the first real unit and the second, then alternating."""
        boxes = []
        real = self.real_indices()
        for step, (left, right) in enumerate(zip(real, real[1:])):
            top = step % 2 == 0
            run = self.pad(left, top).union(self.pad(right, top))
            boxes.append(self.outer_strap(run, top))
        return boxes

    def bars(self) -> tuple[Box, Box]:
        """Parallel bars (a at the bottom, b at the top) over the real units only."""
        real = self.real_indices()
        bottom = self.pad(real[0], False).union(self.pad(real[-1], False))
        top = self.pad(real[0], True).union(self.pad(real[-1], True))
        return self.outer_strap(bottom, False), self.outer_strap(top, True)

    def pin_rects(self) -> dict[str, Box]:
        ring = self.ring()
        if self.connection == "parallel":
            a, b = self.bars()
        else:
            real = self.real_indices()
            a = self.outer_strap(self.pad(real[0], False), False)
            # the chain's free end is at the top after an odd count of units
            b_top = self.units % 2 == 1
            b = self.outer_strap(self.pad(real[-1], b_top), b_top)
        return {"a": a, "b": b, "sub": ring.pin_box()}

    def dummy_ties(self) -> list[Box]:
        """Metal 1 from each end of each dummy out to the ring's centreline."""
        centre = self.ring().centre
        ties = []
        for index in self.dummy_indices():
            for top in (True, False):
                pad = self.outer_strap(self.pad(index, top), top)
                if index == 0:
                    ties.append(Box(centre.x0, pad.y0, pad.x1, pad.y1))
                else:
                    ties.append(Box(pad.x0, pad.y0, centre.x1, pad.y1))
        return ties

    # Drawing

    def draw_units(self, tcl: Tcl):
        cell = f"{self.name}_unit"
        tcl.comment("unit from the kit's generator, guard ring off")
        tcl.add("box values 0 0 0 0")
        tcl.add(f"magic::gencell sky130::{self.device} generated "
                f"w {fmt(self.width)} l {fmt(self.length)} nx 1 m 1 guard 0")
        tcl.add(f"cellname rename [lindex [cellname list children {self.name}] 0] {cell}")
        tcl.add("select cell generated")
        tcl.add("delete")
        for index in range(self.total_units):
            x = fmt(self.unit_x(index))
            tcl.add(f"box values {x}um 0um {x}um 0um")
            tcl.add(f"getcell {cell} child 0 0")
            tcl.add(f"identify unit{index}")
        tcl.add(f"load {self.name}")

    def draw_wiring(self, tcl: Tcl):
        if self.connection == "series":
            tcl.comment("series straps, alternating top and bottom")
            for box in self.straps():
                tcl.rect("m1", box)
        else:
            tcl.comment("parallel bars")
            for box in self.bars():
                tcl.rect("m1", box)
        if self.dummies:
            tcl.comment("dummies tied to the ring")
            for box in self.dummy_ties():
                tcl.rect("m1", box)

    def draw(self, tcl: Tcl):
        self.draw_units(tcl)
        self.draw_wiring(tcl)
        self.ring().draw_ring(tcl)
        boxes = self.pin_rects()
        for pin in ("a", "b"):
            tcl.rect("m1", boxes[pin])

    def pin_boxes(self) -> dict[str, tuple[str, Box]]:
        return {pin: ("m1", box) for pin, box in self.pin_rects().items()}
