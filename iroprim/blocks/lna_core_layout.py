"""Layout of the LNA core from the library's primitives.

CIN fills the left of the cell.  A column to its right holds CCP at the
top, MP under it with RB by its gate, and MN at the bottom with RF by its
gate.  The devices' own metal 1 and 2 stay inside their rings; nets leave
them on metal 2 over the rings and run on metal 3 and 4 between the cells.
"""

from __future__ import annotations

from dataclasses import dataclass

from .. import kit as k
from ..cell import Box, Primitive, Tcl, fmt
from . import lna_core

# Drawn contacts as Magic sizes them, with the metal painted round each
# (via.4a, via2.4a, via3.5 and met5.3 directional or all-round overlaps)
VIAS = {
    "via1": (0.26, 0.06, ("m1", "m2")),
    "via2": (0.28, 0.06, ("m2", "m3")),
    "via3": (0.32, 0.06, ("m3", "m4")),
    "via4": (1.18, 0.12, ("m4", "m5")),
}
WIDTH = {"m1": 0.3, "m2": 0.4, "m3": 0.8, "m4": 1.2}
# rfout's metal-3 column at the near end of MN's drain spine stands this far
# at least left of vdd's column, so that vdd's bar on MP's source keeps 4 um
VDD_CLEAR = 6.0

# Where each role's origin sits, um, CIN's centre at the origin
PLACES = {
    "cin": (0.0, 0.0),
    "ccp": (140.0, 49.9),
    "mp": (145.0, 10.0),
    "rb": (96.0, 8.0),
    "mn": (150.0, -14.0),
    "rf": (110.0, -14.0),
}


@dataclass(frozen=True)
class Placed:
    cell: Primitive
    x: float
    y: float

    def box(self, box: Box) -> Box:
        return Box(box.x0 + self.x, box.y0 + self.y, box.x1 + self.x, box.y1 + self.y)

    def pin(self, name: str) -> Box:
        return self.box(self.cell.pin_boxes()[name][1])

    @property
    def outer(self) -> Box:
        return self.box(self.cell.outer)


def place_cells(tcl: Tcl, top: str, placed: dict):
    """Draw each part's own cell, then place every part in ``top`` by role;
    a part whose ``mirrored`` is true is placed flipped left to right."""
    for part in placed.values():
        tcl.add(f"load {part.cell.name} -silent")
        part.cell.draw(tcl)
    tcl.add(f"load {top}")
    for role, part in placed.items():
        tcl.comment(f"{role}: {part.cell.name}")
        tcl.add("box values 0 0 0 0")
        orientation = " h" if getattr(part, "mirrored", False) else ""
        tcl.add(f"getcell {part.cell.name}{orientation} child 0 0 "
                f"parent {fmt(part.x)}um {fmt(part.y)}um")
        tcl.add("select clear")
    tcl.add(f"load {top}")


def centre(box: Box) -> tuple[float, float]:
    return ((box.x0 + box.x1) / 2, (box.y0 + box.y1) / 2)


class LnaCoreLayout(Primitive):
    """The cell ``lna_core``: its pins are lna_core.PINS."""

    def __init__(self, sizes: dict, kit=None):
        super().__init__(kit)
        self.sizes = sizes
        self.roles = lna_core.role_cells(sizes, self.kit)
        self.placed = {role: Placed(cell, *PLACES[role]) for role, cell in self.roles.items()}
        self.labels: dict[str, tuple[str, Box]] = {}
        # Length of each net's wires, um, as the routes draw them
        self.tracks: dict[str, float] = {}
        self.routing: str | None = None

    @property
    def name(self) -> str:
        return lna_core.CELL

    @property
    def params(self) -> dict:
        return {role: cell.name for role, cell in self.roles.items()}

    def pins(self) -> list[str]:
        return list(lna_core.PINS)

    def devices(self) -> list[str]:
        return [f"x{role} {' '.join(self.role_nets(role))} {cell.name}"
                for role, cell in self.roles.items()]

    def role_nets(self, role: str) -> list[str]:
        return {
            "mn": ["rfout", "x", "vss", "vpw", "vdd", "vss"],
            "mp": ["rfout", "gp", "vdd", "vnp", "vss"],
            "rf": ["rfout", "x", "vss"],
            "rb": ["vbp", "gp", "vss"],
            "cin": ["rfin", "x"],
            "ccp": ["x", "gp"],
        }[role]

    def spice(self) -> str:
        return "".join(cell.spice() for cell in self.roles.values()) + super().spice()

    @property
    def outer(self) -> Box:
        found = None
        for placed in self.placed.values():
            found = placed.outer if found is None else found.union(placed.outer)
        return found

    # Wiring helpers

    def wire(self, tcl: Tcl, layer: str, x0: float, y0: float, x1: float, y1: float,
             width: float | None = None):
        """A straight wire of ``width`` from (x0, y0) to (x1, y1), square ends."""
        half = (width or WIDTH[layer]) / 2
        if self.routing is not None:
            self.tracks[self.routing] = self.tracks.get(self.routing, 0.0) + abs(x1 - x0) + abs(y1 - y0)
        tcl.rect(layer, Box(min(x0, x1) - half, min(y0, y1) - half,
                            max(x0, x1) + half, max(y0, y1) + half))

    def via(self, tcl: Tcl, kind: str, x: float, y: float):
        size, surround, layers = VIAS[kind]
        half = size / 2
        for layer in layers:
            tcl.rect(layer, Box(x - half - surround, y - half - surround,
                                x + half + surround, y + half + surround))
        tcl.rect(kind, Box(x - half, y - half, x + half, y + half))

    def stack(self, tcl: Tcl, x: float, y: float, low: int, high: int):
        """Vias from metal ``low`` up to metal ``high`` at one point."""
        for level in range(low, high):
            self.via(tcl, f"via{level}", x, y)

    def label(self, net: str, layer: str, box: Box):
        self.labels[net] = (layer, box)

    # Drawing

    def draw_cells(self, tcl: Tcl):
        place_cells(tcl, self.name, self.placed)

    def route_x(self, tcl: Tcl):
        mn, rf, ccp = self.placed["mn"], self.placed["rf"], self.placed["ccp"]
        self.routing = "x"
        tcl.comment("x: MN's gate, RF's b, CIN's bottom plate, CCP's top plate")
        gate_x, y = centre(mn.pin("g"))
        exit_x = mn.outer.x0 - 2.0
        self.via(tcl, "via1", gate_x, y)
        self.wire(tcl, "m2", gate_x, y, exit_x, y)
        self.via(tcl, "via2", exit_x, y)
        cin_edge = self.placed["cin"].box(self.roles["cin"].sheet).x1 - 2.0
        self.wire(tcl, "m3", exit_x, y, cin_edge, y)
        rf_b = rf.pin("b")
        bx, by = (rf_b.x0 + rf_b.x1) / 2, (rf_b.y0 + rf_b.y1) / 2
        self.stack(tcl, bx, by, 1, 3)
        self.wire(tcl, "m3", bx, by, bx, y)
        # The bar's own via4s sit at its ends, so the bar is carried on below
        # the array and taken down there
        bar = ccp.pin("top")
        sheet = ccp.box(self.roles["ccp"].sheet)
        tx, ty = (bar.x0 + bar.x1) / 2, sheet.y0 - 1.5
        tcl.rect("m5", Box(bar.x0, ty - 0.8, bar.x1, bar.y0 + 0.8))
        self.via(tcl, "via4", tx, ty)
        self.wire(tcl, "m4", tx, ty, tx, y)
        self.via(tcl, "via3", tx, y)
        self.label("x", "m3", Box(exit_x - 1.0, y - 0.4, exit_x, y + 0.4))

    def route_gp(self, tcl: Tcl):
        mp, rb, ccp = self.placed["mp"], self.placed["rb"], self.placed["ccp"]
        self.routing = "gp"
        tcl.comment("gp: MP's gate, RB's b, CCP's bottom plate")
        gate_x, y = centre(mp.pin("g"))
        column = mp.outer.x0 - 2.0
        self.via(tcl, "via1", gate_x, y)
        self.wire(tcl, "m2", gate_x, y, column, y)
        self.via(tcl, "via2", column, y)
        # RB's b rises straight into CCP's bottom plate, which stands over
        # both, and MP's gate by its own column: the plate joins them
        bx, by = centre(rb.pin("b"))
        self.stack(tcl, bx, by, 1, 3)
        sheet = ccp.box(self.roles["ccp"].sheet)
        if not sheet.x0 + 1.0 < bx < sheet.x1 - 1.0:
            raise ValueError(f"RB's b at x {bx:g} is not under CCP's bottom plate")
        self.wire(tcl, "m3", bx, by, bx, sheet.y0 + 1.0)
        self.wire(tcl, "m3", column, y, column, sheet.y0 + 1.0)
        self.label("gp", "m3", Box(column - 0.4, y, column + 0.4, y + 1.0))

    def route_vbp(self, tcl: Tcl):
        rb = self.placed["rb"]
        self.routing = "vbp"
        tcl.comment("vbp: RB's a, out below RB")
        ax, ay = centre(rb.pin("a"))
        self.via(tcl, "via1", ax, ay)
        end = rb.outer.y0 - 3.0
        self.wire(tcl, "m2", ax, ay, ax, end)
        self.label("vbp", "m2", Box(ax - 0.2, end - 0.2, ax + 0.2, end + 0.2))

    def route_rfout(self, tcl: Tcl):
        mn, mp, rf = self.placed["mn"], self.placed["mp"], self.placed["rf"]
        self.routing = "rfout"
        tcl.comment("rfout: MN's and MP's drains and RF's a, on metal 3")
        column = self.rfout_column()
        mn_drain_y = centre(mn.pin("d"))[1]
        mp_drain_y = centre(mp.pin("d"))[1]
        ax, ay = centre(rf.pin("a"))
        ax = rf.pin("a").x1 - 2.0
        self.stack(tcl, ax, ay, 1, 3)
        self.wire(tcl, "m3", ax, ay, column, ay)
        self.wire(tcl, "m3", column, ay, column, mp_drain_y)
        self.via(tcl, "via2", column, mn_drain_y)
        self.via(tcl, "via2", column, mp_drain_y)
        self.label("rfout", "m3", Box(column - 0.4, mn_drain_y + 2.0, column + 0.4, mn_drain_y + 3.0))

    def rfout_column(self) -> float:
        """x of rfout's metal-3 column: over the left end of MN's drain
        spine, the end nearer RF, so that the track from RF's a is short,
        where that end stands clear of vdd's column at MN's centre; else,
        for a narrow MN, three quarters of the spine's half length right of
        the centre.  It lands on MP's drain spine too (MP is the wider device)"""
        mn, mp = self.placed["mn"], self.placed["mp"]
        drain = mn.pin("d")
        column = round(drain.x0 + 1.5, 1)
        if column > mn.x - VDD_CLEAR:
            column = round(mn.x + 0.75 * (drain.x1 - drain.x0) / 2, 1)
        if not (mp.pin("d").x0 + 1.0 < column < mp.pin("d").x1 - 1.0):
            raise ValueError(f"rfout's column at x {column:g} misses MP's drain spine")
        return column

    def route_vdd(self, tcl: Tcl):
        mn, mp = self.placed["mn"], self.placed["mp"]
        self.routing = "vdd"
        tcl.comment("vdd: MP's source and MN's deep n-well ring, beside rfout's column")
        column = mn.x
        source_y = centre(mp.pin("s"))[1]
        ring_y = mn.y + self.roles["mn"].rings()[1].centre.y1
        rfout = self.rfout_column()
        if rfout < column:
            left, right = max(column - 10.0, round(rfout + 2.0, 1)), column + 10.0
        else:
            left, right = column - 10.0, min(column + 10.0, round(rfout - 2.0, 1))
        for x in (left, column, right):
            self.via(tcl, "via2", x, source_y)
        self.wire(tcl, "m3", left, source_y, right, source_y)
        self.wire(tcl, "m3", column, source_y, column, ring_y)
        self.stack(tcl, column, ring_y, 1, 3)
        self.label("vdd", "m3", Box(column - 0.4, ring_y + 2.0, column + 0.4, ring_y + 3.0))

    def route_vss(self, tcl: Tcl):
        mn, mp, rf, rb = (self.placed[role] for role in ("mn", "mp", "rf", "rb"))
        self.routing = "vss"
        tcl.comment("vss: MN's source and every substrate ring, on a metal-2 rail")
        rail_y = mn.outer.y0 - 3.0
        sub_ring = mn.y + self.roles["mn"].rings()[-1].centre.y0
        spine_y = centre(mn.pin("s"))[1]
        source = mn.pin("s")
        half = (source.x1 - source.x0) / 2
        for x in (round(mn.x + f * half, 1) for f in (-0.75, -0.25, 0.25)):
            self.wire(tcl, "m2", x, spine_y, x, rail_y, 0.6)
            self.via(tcl, "via1", x, sub_ring)
        rf_ring = rf.y + self.roles["rf"].ring().centre.y0
        self.via(tcl, "via1", rf.x, rf_ring)
        self.wire(tcl, "m2", rf.x, rf_ring, rf.x, rail_y)
        mp_ring = mp.y + self.roles["mp"].rings()[-1].centre.y0
        mp_x = mn.outer.x1 + 1.5
        self.via(tcl, "via1", mp_x, mp_ring)
        self.wire(tcl, "m2", mp_x, mp_ring, mp_x, rail_y)
        rb_ring = rb.y + self.roles["rb"].ring().centre.y0
        rb_x = rb.outer.x0 + 1.0
        self.via(tcl, "via1", rb_x, rb_ring)
        self.wire(tcl, "m2", rb_x, rb_ring, rb_x, rail_y)
        self.wire(tcl, "m2", rb_x, rail_y, mp_x, rail_y, 0.8)
        self.label("vss", "m2", Box(rb_x, rail_y - 0.4, rb_x + 1.0, rail_y + 0.4))

    def route_bodies(self, tcl: Tcl):
        mn, mp = self.placed["mn"], self.placed["mp"]
        self.routing = "vpw"
        tcl.comment("vpw: MN's p-well ring, out above MN")
        pwell = self.roles["mn"].rings()[0].centre
        source = mn.pin("s")
        x, y = round(mn.x - 0.5 * (source.x1 - source.x0) / 2, 1), mn.y + pwell.y1
        self.via(tcl, "via1", x, y)
        end = mn.outer.y1 + 2.5
        self.wire(tcl, "m2", x, y, x, end)
        self.label("vpw", "m2", Box(x - 0.2, end - 0.2, x + 0.2, end + 0.2))
        self.routing = "vnp"
        tcl.comment("vnp: MP's n-well ring, out above MP")
        nwell = self.roles["mp"].rings()[0].centre
        x, y = mp.x - 15.0, mp.y + nwell.y1
        self.via(tcl, "via1", x, y)
        end = mp.outer.y1 + 2.5
        self.wire(tcl, "m2", x, y, x, end)
        self.label("vnp", "m2", Box(x - 0.2, end - 0.2, x + 0.2, end + 0.2))

    def draw(self, tcl: Tcl):
        self.labels = {}
        self.tracks = {}
        self.draw_cells(tcl)
        self.route_x(tcl)
        self.route_gp(tcl)
        self.route_vbp(tcl)
        self.route_rfout(tcl)
        self.route_vdd(tcl)
        self.route_vss(tcl)
        self.route_bodies(tcl)
        self.routing = None
        self.label("rfin", "m5", self.placed["cin"].pin("top"))

    def pin_boxes(self) -> dict[str, tuple[str, Box]]:
        if not self.labels:
            self.draw(Tcl())
        return dict(self.labels)

    def track_lengths(self) -> dict[str, float]:
        """Each net's wiring between the parts, um of centre line."""
        if not self.tracks:
            self.draw(Tcl())
        return dict(self.tracks)


def build(sizes_path, out_dir, kit=None):
    cell = LnaCoreLayout(lna_core.load_sizes(sizes_path), kit)
    return cell.build(out_dir)


__all__ = ["LnaCoreLayout", "build", "k"]
