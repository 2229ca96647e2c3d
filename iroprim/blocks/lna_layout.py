"""Layout of the block ``lna``: the core, the bias cell to its right, and the
supply decoupling under the core's devices.

The core's bias nets leave it on metal 4 through the channel between MP and
CCP and the one between MN and MP, turn up a channel between the two cells,
and cross over the bias cell's top on metal 3 to its pin tracks.
"""

from __future__ import annotations

from ..cell import Box, Primitive, Tcl
from ..primitives.mim_array import MimArray
from . import lna, lna_core
from .lna_bias_layout import LnaBiasLayout
from .lna_core_layout import LnaCoreLayout, Placed, place_cells

CHANNEL = 10.0  # between the core and the bias cell
CHANNEL_PITCH = 1.5
RUN_PITCH = 1.2  # of the metal-3 runs over the bias cell
RUN_CLEAR = 3.0  # from the bias cell's top to the first run
M4 = 0.6
M3 = 0.5
# Where the core's nets are taken out, in the core's frame: a point on the
# core's wiring, its layer, and the height of the exit run.  Each exit ends
# at a column of its own, and the columns step right as the exits step
# down, so that no exit crosses a column that rises past it.
EXITS = {
    "gp": ("m3", "gp_column", 19.5),
    "vnp": ("m2", "vnp_end", 17.8),
    "vbp": ("m2", "vbp_end", None),
    "vdd": ("m3", "vdd_column", -1.5),
    "vpw": ("m2", "vpw_end", None),
    "vss": ("m2", "vss_rail", None),
}
DECAP_AT = (141.0, -58.0)


class LnaLayout(Primitive):
    """The cell ``lna``: its pins are lna.PINS."""

    def __init__(self, sizes: dict, kit=None):
        super().__init__(kit)
        self.core = LnaCoreLayout(sizes, self.kit)
        self.bias = LnaBiasLayout(self.kit)
        self.decap = MimArray(name=f"{lna.CELL}_decap", kit=self.kit, **lna.DECAP)
        core_outer = self.core.outer
        bias_x = core_outer.x1 + CHANNEL - self.bias.outer.x0
        bias_y = core_outer.y1 - (self.bias.outer.y1 - self.bias.top - 0.3)
        self.placed = {
            "core": Placed(self.core, 0.0, 0.0),
            "bias": Placed(self.bias, round(bias_x, 3), round(bias_y, 3)),
            "decap": Placed(self.decap, *DECAP_AT),
        }
        self.labels: dict[str, tuple[str, Box]] = {}

    @property
    def name(self) -> str:
        return lna.CELL

    @property
    def params(self) -> dict:
        return {role: placed.cell.name for role, placed in self.placed.items()}

    def pins(self) -> list[str]:
        return list(lna.PINS)

    def devices(self) -> list[str]:
        return [f"x{role} {' '.join(lna.NETS[role])} {placed.cell.name}"
                for role, placed in self.placed.items()]

    def spice(self) -> str:
        return (self.core.spice() + self.bias.spice() + self.decap.spice()
                + super().spice())

    @property
    def run_top(self) -> float:
        return self.placed["bias"].outer.y1 + RUN_CLEAR + len(EXITS) * RUN_PITCH

    @property
    def outer(self) -> Box:
        found = None
        for placed in self.placed.values():
            found = placed.outer if found is None else found.union(placed.outer)
        return Box(found.x0, min(found.y0, self.decap_drop - 2.0), found.x1, self.run_top + 1.0)

    @property
    def decap_drop(self) -> float:
        """Height of the decoupling's top-plate run to vdd: below the array
        and below the bias cell"""
        sheet = self.placed["decap"].box(self.decap.sheet)
        return min(sheet.y0, self.placed["bias"].outer.y0) - 2.5

    # Wiring

    def via(self, tcl: Tcl, kind: str, x: float, y: float):
        self.core.via(tcl, kind, x, y)

    def stack(self, tcl: Tcl, x: float, y: float, low: int, high: int):
        for level in range(low, high):
            self.via(tcl, f"via{level}", x, y)
        if low < 3 < high:
            # a via pad alone is under metal 3's least area (met3.6)
            tcl.rect("m3", Box(x - 0.25, y - 0.25, x + 0.25, y + 0.25))

    def rect(self, tcl: Tcl, layer: str, x0: float, y0: float, x1: float, y1: float, width: float):
        half = width / 2
        tcl.rect(layer, Box(min(x0, x1) - half, min(y0, y1) - half,
                            max(x0, x1) + half, max(y0, y1) + half))

    def core_points(self) -> dict[str, tuple[float, float]]:
        """Points on the core's own wiring where its nets are taken out."""
        core = self.core
        labels = core.pin_boxes()
        mn, mp = core.placed["mn"], core.placed["mp"]

        def middle(box):
            return ((box.x0 + box.x1) / 2, (box.y0 + box.y1) / 2)

        gp_x = mp.outer.x0 - 2.0
        return {
            "gp_column": (gp_x, None),
            "vnp_end": middle(labels["vnp"][1]),
            "vbp_end": middle(labels["vbp"][1]),
            "vdd_column": (mn.x, None),
            "vpw_end": middle(labels["vpw"][1]),
            "vss_rail": (None, middle(labels["vss"][1])[1]),
        }

    def draw_cells(self, tcl: Tcl):
        # each block draws its own parts, then itself
        place_cells(tcl, self.name, self.placed)

    def draw_exits(self, tcl: Tcl) -> dict[str, tuple[float, float]]:
        """Each bias net out of the core to its channel column; returns the
        column's x and the exit's height."""
        points = self.core_points()
        core_right = self.core.outer.x1
        columns = {}
        for index, (net, (layer, where, height)) in enumerate(EXITS.items()):
            x, y = points[where]
            column = core_right + 1.5 + index * CHANNEL_PITCH
            if net == "vss":
                tcl.comment("vss: the core's metal-2 rail on to its column")
                self.rect(tcl, "m2", self.core.placed["mp"].outer.x1 - 12.0, y, column, y, 0.8)
                self.stack(tcl, column, y, 2, 4)
            else:
                tcl.comment(f"{net}: out of the core on metal 4")
                y = height if height is not None else y
                low = int(layer[1])
                self.stack(tcl, x, y, low, 4)
                self.rect(tcl, "m4", x, y, column, y, M4)
            columns[net] = (column, y)
        return columns

    def draw_runs(self, tcl: Tcl, columns: dict[str, tuple[float, float]]):
        bias = self.placed["bias"]
        tracks = bias.cell.pin_boxes()
        first = bias.outer.y1 + RUN_CLEAR
        for index, net in enumerate(EXITS):
            column, y = columns[net]
            run_y = first + index * RUN_PITCH
            track = bias.box(tracks[net][1])
            track_x = (track.x0 + track.x1) / 2
            tcl.comment(f"{net}: up the channel and over to the bias cell's track")
            self.rect(tcl, "m4", column, y, column, run_y, M4)
            self.via(tcl, "via3", column, run_y)
            self.rect(tcl, "m3", column, run_y, track_x, run_y, M3)
            self.via(tcl, "via3", track_x, run_y)
            self.rect(tcl, "m4", track_x, track.y0, track_x, run_y, M4)

    def draw_decap(self, tcl: Tcl, columns: dict[str, tuple[float, float]]):
        decap = self.placed["decap"]
        tcl.comment("decoupling: bottom plate to the vss rail, top plate to vdd's column")
        sheet = decap.box(self.decap.sheet)
        rail_y = columns["vss"][1]
        for x in (sheet.x0 + 20.0, sheet.x1 - 20.0):
            self.rect(tcl, "m3", x, sheet.y1 - 1.0, x, rail_y, 1.0)
            self.via(tcl, "via2", x, rail_y)
        # The top plate reaches vdd below everything else: on to the bias
        # cell's vdd track, carried down past its last pin.  The run lies
        # below the bias cell too, or it would cross the cell's other
        # metal-4 tracks (vnp's among them)
        bias = self.placed["bias"]
        bar = decap.pin("top")
        drop = self.decap_drop
        tcl.rect("m5", Box(bar.x0, drop - 0.8, bar.x1, bar.y0 + 0.8))
        bar_x = (bar.x0 + bar.x1) / 2
        self.stack(tcl, bar_x, drop, 4, 5)
        track = bias.box(bias.cell.pin_boxes()["vdd"][1])
        track_x = (track.x0 + track.x1) / 2
        self.rect(tcl, "m4", bar_x, drop, track_x, drop, M4 * 2)
        self.rect(tcl, "m4", track_x, drop, track_x, track.y1, M4)

    def draw_pins(self, tcl: Tcl):
        bias = self.placed["bias"]
        tracks = bias.cell.pin_boxes()
        top = self.run_top
        for net in ("pd", "fbb_en"):
            track = bias.box(tracks[net][1])
            x = (track.x0 + track.x1) / 2
            self.rect(tcl, "m4", x, track.y0, x, top, M4)
            self.labels[net] = ("m4", Box(x - M4 / 2, top - 1.0, x + M4 / 2, top + M4 / 2))
        core_labels = self.core.pin_boxes()
        for net in ("rfin", "rfout"):
            layer, box = core_labels[net]
            tcl.rect(layer, box)
            self.labels[net] = (layer, box)
        for net in ("vdd", "vss"):
            layer, box = tracks[net]
            box = bias.box(box)
            tcl.rect(layer, box)
            self.labels[net] = (layer, box)

    def draw(self, tcl: Tcl):
        self.labels = {}
        self.draw_cells(tcl)
        columns = self.draw_exits(tcl)
        self.draw_runs(tcl, columns)
        self.draw_decap(tcl, columns)
        self.draw_pins(tcl)

    def pin_boxes(self) -> dict[str, tuple[str, Box]]:
        if not self.labels:
            self.draw(Tcl())
        return dict(self.labels)


__all__ = ["LnaLayout", "lna_core"]
