"""Array of cap_mim_m3_1 units from the kit's generator, bottom plates in one
metal-3 sheet and top plates strapped in metal 5, with an optional dummy ring.
"""

from __future__ import annotations

from dataclasses import dataclass

from .. import kit as k
from ..cell import Box, Primitive, SizeError, Tcl, fmt

# Constants of the kit's generator (sky130A.tcl,
# sky130_fd_pr__cap_mim_m3_1_draw and sky130::cap_device), um
GEN_BOT_SURROUND = 0.2  # metal 3 beyond capm
GEN_CAP_SURROUND = 0.2  # capm beyond mimcc
GEN_TOP_SURROUND = 0.005  # metal 4 beyond mimcc
GEN_END_SPACING = 1.2  # bottom plate to the contact, and between columns
GEN_CAP_SPACING = 1.2  # between rows
GEN_CONTACT = 0.32  # via3 strip width
GEN_END_SURROUND = 0.1  # metal 3 beyond the via3 strip
GEN_METAL_SURROUND = 0.08  # metal 4 beyond the via3 strip

# Top-plate wiring, um.  Magic draws a via4 with its metal-4 enclosure:
# via4.1 0.8 + 2 * via4.4 0.19, and metal 5 goes 0.12 beyond that (met5.3).
VIA4 = 1.18
MET5_OVER_VIA4 = 0.12
MET5_WIDTH = 1.6  # met5.1

# Magic's mimcc is not stackable, and a via4 painted over it is lost when
# the GDS is read back, so the via4 lands on a metal-4 tab left of the
# mimcc.  At the generator's pitch the tab clears the left neighbour's
# contact strip by 0.42 um, just over met4.5b (0.4 um beside a top plate).
VIA4_TO_MIMCC = 0.02


@dataclass(frozen=True)
class MimGeometry:
    """One unit as the generator draws it, centred on the origin.

    The bottom plate's contact strip (via3 under metal 4) lies right of the
    capacitor, so the capm is offset left by half the contact's reach.
    """

    w: float
    l: float

    @property
    def contact_reach(self) -> float:
        """Metal 3 beyond the bottom plate, to the right, for the contact."""
        return GEN_END_SPACING + GEN_CONTACT / 2 + GEN_END_SURROUND

    @property
    def width(self) -> float:
        return round(self.w + 2 * GEN_BOT_SURROUND + self.contact_reach, 6)

    @property
    def height(self) -> float:
        return round(self.l + 2 * GEN_BOT_SURROUND, 6)

    @property
    def bottom(self) -> Box:
        """Metal 3: the plate and its contact, the unit's whole extent."""
        return Box(-self.width / 2, -self.height / 2, self.width / 2, self.height / 2)

    @property
    def capm(self) -> Box:
        x = -self.contact_reach / 2
        return Box(round(x - self.w / 2, 6), -self.l / 2, round(x + self.w / 2, 6), self.l / 2)

    @property
    def mimcc(self) -> Box:
        return self.capm.grow(-GEN_CAP_SURROUND)

    @property
    def top(self) -> Box:
        """Metal 4 of the top plate."""
        return self.mimcc.grow(GEN_TOP_SURROUND)

    @property
    def via3(self) -> Box:
        x = self.capm.x1 + GEN_BOT_SURROUND + GEN_END_SPACING
        half_y = (self.height - 2 * GEN_END_SURROUND - GEN_METAL_SURROUND) / 2
        return Box(round(x - GEN_CONTACT / 2, 6), round(-half_y, 6),
                   round(x + GEN_CONTACT / 2, 6), round(half_y, 6))

    @property
    def contact(self) -> Box:
        """Metal 4 over the bottom plate's via3 strip."""
        return self.via3.grow(GEN_METAL_SURROUND)

    # The generator's own array pitch is kept.  A tighter one gains little:
    # met5.2 between the row straps lets rows close by 0.16 um only, and the
    # via4 tabs take the column gap.

    @property
    def pitch_x(self) -> float:
        return round(self.width + GEN_END_SPACING, 6)

    @property
    def pitch_y(self) -> float:
        return round(self.height + GEN_CAP_SPACING, 6)

    @property
    def via4(self) -> Box:
        """Via4 of the top plate, on a tab left of the mimcc."""
        cc = self.mimcc
        x1 = round(cc.x0 - VIA4_TO_MIMCC, 6)
        return Box(round(x1 - VIA4, 6), cc.y0, x1, cc.y1)

    @property
    def tab(self) -> Box:
        """Metal 4 from the via4 to the top plate."""
        return Box(self.via4.x0, self.mimcc.y0, self.mimcc.x0, self.mimcc.y1)

    @property
    def bridge(self) -> Box:
        """Metal 4 from a dummy's top plate to its own contact strip."""
        return Box(self.mimcc.x1, self.mimcc.y0, self.via3.x0, self.mimcc.y1)


def unit_ff(w: float, l: float) -> float:
    """Nominal value of one unit, as sky130::cap_check reckons it."""
    return k.MIM_CAREA_FF_UM2 * w * l + 2 * k.MIM_CPERI_FF_UM * (w + l)


class MimArray(Primitive):
    """``columns`` x ``rows`` units of ``w`` x ``l`` um, in parallel."""

    def __init__(self, w: float, l: float, columns: int, rows: int, dummies: bool = False,
                 name: str | None = None, kit=None):
        super().__init__(kit)
        self.w = float(w)
        self.l = float(l)
        self.columns = int(columns)
        self.rows = int(rows)
        self.dummies = bool(dummies)
        self._name = name
        self.validate()
        self.geometry = MimGeometry(self.w, self.l)

    def validate(self):
        for side, value in (("w", self.w), ("l", self.l)):
            if value < k.MIM_MIN_SIDE - 1e-9:
                raise SizeError(f"MiM side {side} {fmt(value)} um is under the kit's "
                                f"{fmt(k.MIM_MIN_SIDE)} um")
            if value > k.MIM_MAX_SIDE + 1e-9:
                raise SizeError(f"MiM side {side} {fmt(value)} um is over the kit's "
                                f"{fmt(k.MIM_MAX_SIDE)} um")
            if not k.on_grid(value / 2):
                raise SizeError(f"MiM side {side} {value:g} um is not a multiple of 0.01 um")
        for what, count in (("columns", self.columns), ("rows", self.rows)):
            if count < 1:
                raise SizeError(f"{what} must be at least 1, not {count}")

    @property
    def name(self) -> str:
        if self._name:
            return self._name
        size = f"{self.columns}x{self.rows}_{fmt(self.w)}x{fmt(self.l)}".replace(".", "p")
        return f"mim_{size}" + ("_dummies" if self.dummies else "")

    @property
    def params(self) -> dict:
        return {"w": fmt(self.w), "l": fmt(self.l), "columns": self.columns,
                "rows": self.rows, "dummies": int(self.dummies)}

    def pins(self) -> list[str]:
        return ["top", "bottom"]

    def devices(self) -> list[str]:
        # Magic extracts w along x and l along y; netgen compares both
        return [f"XC{i + 1} top bottom {k.MIM} w={fmt(self.w)} l={fmt(self.l)}"
                for i in range(self.columns * self.rows)]

    @property
    def units(self) -> int:
        return self.columns * self.rows

    @property
    def capacitance_ff(self) -> float:
        return self.units * unit_ff(self.w, self.l)

    # Placement, um

    @property
    def ring(self) -> int:
        return 1 if self.dummies else 0

    @property
    def grid(self) -> tuple[int, int]:
        """Drawn (columns, rows), dummies included."""
        return self.columns + 2 * self.ring, self.rows + 2 * self.ring

    def is_dummy(self, column: int, row: int) -> bool:
        columns, rows = self.grid
        edge = self.ring
        return not (edge <= column < columns - edge and edge <= row < rows - edge)

    def _centre(self, column: int, row: int, shift: float) -> tuple[float, float]:
        g = self.geometry
        columns, rows = self.grid
        return (round((column - (columns - 1) / 2) * g.pitch_x + shift, 6),
                round((row - (rows - 1) / 2) * g.pitch_y, 6))

    def _sheet(self, shift: float) -> Box:
        g = self.geometry
        columns, rows = self.grid
        x0, y0 = self._centre(0, 0, shift)
        x1, y1 = self._centre(columns - 1, rows - 1, shift)
        return Box(round(x0 + g.bottom.x0, 6), round(y0 + g.bottom.y0, 6),
                   round(x1 + g.bottom.x1, 6), round(y1 + g.bottom.y1, 6))

    def _bar(self, shift: float) -> Box:
        g = self.geometry
        first, last = self.ring, self.ring + self.rows - 1
        x, y0 = self._centre(first, first, shift)
        _, y1 = self._centre(first, last, shift)
        left = round(x + g.via4.x0 - MET5_OVER_VIA4, 6)
        return Box(left, round(y0 + g.via4.y0 - MET5_OVER_VIA4, 6),
                   round(left + MET5_WIDTH, 6), round(y1 + g.via4.y1 + MET5_OVER_VIA4, 6))

    @property
    def shift(self) -> float:
        """Moves the unit grid right so that the outer box is centred."""
        sheet, bar = self._sheet(0.0), self._bar(0.0)
        outer = sheet.union(bar)
        return k.snap(-(outer.x0 + outer.x1) / 2)

    def centre(self, column: int, row: int) -> tuple[float, float]:
        return self._centre(column, row, self.shift)

    @property
    def sheet(self) -> Box:
        """Metal 3 of all bottom plates."""
        return self._sheet(self.shift)

    @property
    def bar(self) -> Box:
        """Metal-5 bar that joins the row straps, left of the first column's via4."""
        return self._bar(self.shift)

    def straps(self) -> list[Box]:
        # A strap is l - 0.16 um tall and straps are 1.76 um apart, so at the
        # kit's least side of 2 um both clear met5.1 and met5.2 (1.6 um)
        g = self.geometry
        first = self.ring
        last_x, _ = self.centre(first + self.columns - 1, first)
        right = round(last_x + g.via4.x1 + MET5_OVER_VIA4, 6)
        boxes = []
        for row in range(first, first + self.rows):
            _, y = self.centre(first, row)
            boxes.append(Box(self.bar.x0, round(y + g.via4.y0 - MET5_OVER_VIA4, 6),
                             right, round(y + g.via4.y1 + MET5_OVER_VIA4, 6)))
        return boxes

    @property
    def outer(self) -> Box:
        return self.sheet.union(self.bar)

    def bottom_pin(self) -> Box:
        s = self.sheet
        return Box(s.x0, s.y0, s.x1, round(s.y0 + GEN_BOT_SURROUND, 6))

    # Drawing

    @property
    def unit_cell(self) -> str:
        return f"{self.name}_unit"

    def draw_unit(self, tcl: Tcl):
        tcl.comment("one unit from the kit's generator")
        tcl.add("box values 0 0 0 0")
        tcl.add(f"magic::gencell sky130::{k.MIM} generated "
                f"w {fmt(self.w)} l {fmt(self.l)} nx 1 ny 1")
        tcl.add(f"cellname rename [lindex [cellname list children {self.name}] 0] {self.unit_cell}")
        tcl.add("select cell generated")
        tcl.add("delete")
        tcl.add(f"load {self.name}")

    def draw_units(self, tcl: Tcl):
        columns, rows = self.grid
        tcl.comment(f"{columns} x {rows} units")
        for column in range(columns):
            for row in range(rows):
                x, y = self.centre(column, row)
                tcl.add("box values 0 0 0 0")
                tcl.add(f"getcell {self.unit_cell} child 0 0 parent {fmt(x)}um {fmt(y)}um")
        tcl.add(f"load {self.name}")

    def draw_wiring(self, tcl: Tcl):
        g = self.geometry
        columns, rows = self.grid
        tcl.comment("bottom plates, one metal-3 sheet")
        tcl.rect("m3", self.sheet)

        tcl.comment("top-plate tabs and via4")
        for column in range(columns):
            for row in range(rows):
                if self.is_dummy(column, row):
                    continue
                x, y = self.centre(column, row)
                tcl.rect("m4", moved(g.tab, x, y))
                tcl.rect("via4", moved(g.via4, x, y))

        if self.dummies:
            tcl.comment("dummies, top plate to own bottom contact")
            for column in range(columns):
                for row in range(rows):
                    if self.is_dummy(column, row):
                        x, y = self.centre(column, row)
                        tcl.rect("m4", moved(g.bridge, x, y))

        tcl.comment("metal-5 row straps and bar")
        for strap in self.straps():
            tcl.rect("m5", strap)
        tcl.rect("m5", self.bar)

    def draw(self, tcl: Tcl):
        self.draw_unit(tcl)
        self.draw_units(tcl)
        self.draw_wiring(tcl)

    def pin_boxes(self) -> dict[str, tuple[str, Box]]:
        return {"top": ("m5", self.bar), "bottom": ("m3", self.bottom_pin())}


def moved(box: Box, x: float, y: float) -> Box:
    return Box(round(box.x0 + x, 6), round(box.y0 + y, 6), round(box.x1 + x, 6), round(box.y1 + y, 6))
