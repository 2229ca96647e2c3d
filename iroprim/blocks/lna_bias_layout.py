"""Layout of the LNA's bias cell from the library's primitives.

The role cells stand in columns, two to a group, with the group's two
bundles of metal-4 tracks, one track per net, between its columns; each
group's left column is mirrored so that every cell faces its bundle with
the side where its rails, rings and spine ends lie.  Each pin is taken up
to metal 3 at the end of its shape nearest the tracks and runs straight
across to its net's track, every pin of a column at a height of its own.
Metal-3 links above the columns join the bundles' tracks of each net that
more than one column uses.
"""

from __future__ import annotations

from dataclasses import dataclass

from ..cell import Box, Primitive, Tcl
from ..primitives.mim_array import MimArray
from ..primitives.resistor_array import ResistorArray
from . import lna_bias
from .lna_core_layout import VIAS, place_cells

# The columns, left to right, two to a group; a group's left column is
# mirrored.  A MiM array carries its top plate down below itself on metal 5,
# so no MiM array stands directly under another in a column (met5.2).
# gp's and vbp's cells stand at the top of the first column, next to the
# core's channel, so that their tracks stay short: each track runs from its
# top pin to its lowest, and gp's capacitance reaches MP's gate through CCP
# (NF read 5.03 dB at sf 85 C after extraction with gp's clamp at the
# column's foot).  The columns are about equally tall, so that the cell is
# folded beside the core (the architecture, section 1.7).
COLUMNS = (
    ("md", "swp", "clg", "snkg", "rln", "rlp", "swf", "swf2", "invn", "invp", "nbb"),
    ("snkgf", "clb", "clw", "cln", "osc", "snkn"),
    ("m1", "m2", "m3", "rref", "pbb", "rz", "swn"),
    ("nmir", "pmir", "cc", "su2", "su3", "su1"),
    ("cvpw", "cvnp", "osc2"),
    ("osr", "osrst", "norn", "norp1", "norp2", "bufn", "bufp", "rbn", "rbp", "injb"),
    ("injw", "rjb", "rjw", "rpn", "rpp", "osr2", "osrst2", "bufn2", "bufp2"),
)
# Deep n-wells must stand 6.3 um apart (dnwell.3); each cell's DNW lies
# 1.3 um inside its outer box, so 4 um between boxes clears it
CELL_GAP = 4.0
# Below a MiM array its top plate's metal-5 run and the pin's via stack
# stand MIM_DROP under the array; the next cell's metal 5 keeps met5.2's
# 1.6 um from them
MIM_GAP = 6.0
TRACK_PITCH = 1.0  # 0.6 um tracks, 0.4 um apart (met4.2 asks 0.3 um)
TRACK_WIDTH = 0.6
# gp's track keeps an empty pitch each side: MP's gate takes what its
# neighbours couple into it.  At one pitch from vpw's and vbp's tracks gp
# coupled 8.4 and 6.6 fF to them (4.2 and 3.5 fF at the 1.5 um pitch) and
# the extraction read S11 0.012 dB worse at sf -20 C than with the guard
GUARDED = ("gp",)
TRACK_CLEAR = 2.0  # from the outermost track to a cell
LINK_CLEAR = 2.0  # from the columns' top to the first link
NARROW = {"via1": 0.02, "via2": 0.025}  # sideways surround; via.4a and via2.4a hold along y
MIM_DROP = 2.5  # below a MiM array, where its top plate is taken down
WIRE = 0.4  # metal-3 runs from pins to tracks
SLOT = 0.75  # least pitch of two runs: 0.4 um wide, met3.2 0.3 um apart
REACH = 0.2  # into a pin's shape from its end
NETS = ("vdd", "vss", "pd", "fbb_en", "vbp", "gp", "vpw", "vnp",
        "pg", "a", "b", "bc", "nd", "sn", "pdb", "fbb_enb",
        "dly", "norm", "pren", "preb", "pre", "preb2", "pre2", "jb", "jw", "dly2", "prel", "prelb", "pre2l")


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Placed:
    role: str
    cell: Primitive
    x: float
    y: float
    mirrored: bool

    def box(self, box: Box) -> Box:
        if self.mirrored:
            return Box(self.x - box.x1, self.y + box.y0, self.x - box.x0, self.y + box.y1)
        return Box(self.x + box.x0, self.y + box.y0, self.x + box.x1, self.y + box.y1)

    @property
    def outer(self) -> Box:
        return self.box(self.cell.outer)


@dataclass(frozen=True)
class Run:
    """A metal-3 run at height y from x0 to x1."""

    y: float
    x0: float
    x1: float

    def clashes(self, other: "Run") -> bool:
        return (abs(self.y - other.y) < SLOT and self.x0 < other.x1 + SLOT
                and other.x0 < self.x1 + SLOT)


def free(y: float, x0: float, x1: float, taken: list[Run]) -> bool:
    probe = Run(y, min(x0, x1), max(x0, x1))
    return not any(probe.clashes(run) for run in taken)


class LnaBiasLayout(Primitive):
    """The cell ``lna_bias``: its pins are lna_bias.PINS."""

    def __init__(self, kit=None):
        super().__init__(kit)
        self.roles = lna_bias.role_cells(self.kit)
        self.labels: dict[str, tuple[str, Box]] = {}
        self.column_nets = [[net for net in NETS
                             if any(net in lna_bias.NETS[role] for role in roles)]
                            for roles in COLUMNS]
        self.side_of = {role: index for index, roles in enumerate(COLUMNS) for role in roles}
        self.track_x = self.tracks()
        self.placed = self.place()
        self.extensions: list[tuple[str, Box]] = []
        self.points = self.routes()

    @property
    def name(self) -> str:
        return lna_bias.CELL

    @property
    def params(self) -> dict:
        return {role: cell.name for role, cell in self.roles.items()}

    def pins(self) -> list[str]:
        return list(lna_bias.PINS)

    def devices(self) -> list[str]:
        return [f"x{role} {' '.join(lna_bias.NETS[role])} {cell.name}"
                for role, cell in self.roles.items()]

    def spice(self) -> str:
        return lna_bias.netlist(self.kit)

    def width(self, index: int) -> float:
        return max((self.roles[role].outer.width for role in COLUMNS[index]), default=0.0)

    def tracks(self) -> list[dict[str, float]]:
        """Each column's tracks by net: a group's left bundle, one pitch
        apart, then its right bundle, between its two columns."""
        found, edge = [], 0.0
        for group in range(0, len(COLUMNS), 2):
            x = edge + self.width(group) + TRACK_CLEAR
            for index in (group, group + 1):
                nets = self.column_nets[index] if index < len(COLUMNS) else []
                tracks = {}
                for net in nets:
                    if net in GUARDED and tracks:
                        x += TRACK_PITCH
                    tracks[net] = x
                    x += TRACK_PITCH * (2 if net in GUARDED else 1)
                found.append(tracks)
                x += TRACK_PITCH
            right = self.width(group + 1) if group + 1 < len(COLUMNS) else 0.0
            edge = x - TRACK_PITCH + TRACK_CLEAR + right + CELL_GAP
        return found[:len(COLUMNS)]

    def place(self) -> dict[str, Placed]:
        placed = {}
        for index, column in enumerate(COLUMNS):
            mirrored = index % 2 == 0
            xs = self.track_x[index].values()
            edge = (min(xs) - TRACK_CLEAR) if mirrored else (max(xs) + TRACK_CLEAR)
            top = 0.0
            for role in column:
                cell = self.roles[role]
                outer = cell.outer
                y = top - outer.y1
                x = (edge + outer.x0) if mirrored else (edge - outer.x0)
                placed[role] = Placed(role, cell, round(x, 3), round(y, 3), mirrored)
                gap = MIM_GAP if isinstance(cell, MimArray) else CELL_GAP
                top = y + outer.y0 - gap
        return placed

    def side(self, role: str) -> int:
        return self.side_of[role]

    @property
    def shared(self) -> list[str]:
        """Nets that more than one column uses, joined by a link each."""
        return [net for net in NETS
                if sum(net in nets for nets in self.column_nets) > 1]

    @property
    def top(self) -> float:
        return LINK_CLEAR + len(self.shared) * SLOT

    @property
    def outer(self) -> Box:
        found = None
        for placed in self.placed.values():
            found = placed.outer if found is None else found.union(placed.outer)
        for _, box in self.extensions:
            found = found.union(box)
        # a group with one column has its bundle outside it
        xs = [x for tracks in self.track_x for x in tracks.values()]
        x0 = min(found.x0, min(xs) - TRACK_WIDTH / 2)
        x1 = max(found.x1, max(xs) + TRACK_WIDTH / 2)
        return Box(x0, found.y0, x1, self.top + TRACK_WIDTH / 2)

    # Wiring

    def via(self, tcl: Tcl, kind: str, x: float, y: float):
        size, surround, layers = VIAS[kind]
        half = size / 2
        # Narrow sideways, so that a pad on a 0.3 um rail stays inside it
        # and leaves no notch against the rail's own bars (met1.2)
        side = NARROW.get(kind, surround)
        for layer in layers:
            tcl.rect(layer, Box(x - half - side, y - half - surround,
                                x + half + side, y + half + surround))
        tcl.rect(kind, Box(x - half, y - half, x + half, y + half))

    def pin_points(self, placed: Placed, taken: list[Run]) -> list[tuple[str, str, float, float]]:
        """(net, layer, x, y) where each pin of a cell is taken up, its run
        clear of every run in ``taken``, which it joins.

        A horizontal shape fixes the height; a vertical one leaves it free
        within the shape, and the free heights are searched together.
        Raises LayoutError when a fixed run clashes or no set of free
        heights fits."""
        cell = placed.cell
        boxes = cell.pin_boxes()
        # A ring is taken at its bottom strip, whose height is its own
        if hasattr(cell, "rings"):
            rings = cell.rings()
        elif isinstance(cell, ResistorArray):
            rings = [cell.ring()]
        else:
            rings = []
        ring_boxes = {ring.net: ring.centre for ring in rings}
        fixed, loose = [], []
        for pin, net in zip(cell.pins(), lna_bias.NETS[placed.role]):
            layer, box = boxes[pin]
            if pin in ring_boxes:
                centre = ring_boxes[pin]
                strip = Box(centre.x0, centre.y0, centre.x0 + 2 * REACH, centre.y0)
                fixed.append((pin, net, layer, strip, centre.x0 + REACH))
                continue
            x = box.x0 + min(REACH, box.width / 2)
            if layer == "m5":
                # A MiM array's top-plate bar is carried on below the array
                # and taken down there, clear of the bottom plate (capm.2b)
                # and of the capm (capm.11)
                x = (box.x0 + box.x1) / 2
                y = cell.outer.y0 - MIM_DROP
                self.extensions.append(("m5", placed.box(Box(box.x0, y - 0.8, box.x1, box.y0 + 0.8))))
                fixed.append((pin, net, layer, Box(box.x0, y, box.x1, y), x))
                continue
            entry = (pin, net, layer, box, x)
            (fixed if box.width > box.height else loose).append(entry)

        def run(net, x, y):
            where = placed.box(Box(x, y, x, y))
            track = self.track_x[self.side(placed.role)][net]
            return where, Run(where.y0, min(where.x0, track), max(where.x0, track))

        points, runs = [], list(taken)
        for pin, net, layer, box, x in fixed:
            where, probe = run(net, x, (box.y0 + box.y1) / 2)
            if not free(probe.y, probe.x0, probe.x1, runs):
                raise LayoutError(f"{placed.role}: the run of pin {pin} ({net}) clashes")
            runs.append(probe)
            points.append((net, layer, round(where.x0, 3), round(where.y0, 3)))
        loose.sort(key=lambda entry: entry[3].height)

        def search(index: int) -> bool:
            if index == len(loose):
                return True
            pin, net, layer, box, x = loose[index]
            steps = int((box.height - 2 * REACH) / 0.05)
            middle = (box.y0 + box.y1) / 2
            for y in sorted((box.y0 + REACH + 0.05 * i for i in range(steps + 1)),
                            key=lambda y: abs(y - middle)):
                where, probe = run(net, x, y)
                if free(probe.y, probe.x0, probe.x1, runs):
                    runs.append(probe)
                    points.append((net, layer, round(where.x0, 3), round(where.y0, 3)))
                    if search(index + 1):
                        return True
                    runs.pop()
                    points.pop()
            return False

        if not search(0):
            raise LayoutError(f"{placed.role}: no clear heights for pins "
                              f"{', '.join(entry[0] for entry in loose)}")
        taken[:] = runs
        return points

    def routes(self) -> list[tuple[str, str, float, float]]:
        points = []
        for column in COLUMNS:
            taken: list[Run] = []
            for role in column:
                points += [(role, *point) for point in self.pin_points(self.placed[role], taken)]
        return points

    def draw_cells(self, tcl: Tcl):
        place_cells(tcl, self.name, self.placed)

    def draw_routes(self, tcl: Tcl):
        ends = [{net: [] for net in nets} for nets in self.column_nets]
        for layer, box in self.extensions:
            tcl.rect(layer, box)
        tcl.comment("pins to their tracks")
        for role, net, layer, x, y in self.points:
            side = self.side(role)
            level = int(layer[1])
            for step in range(level, 3):
                self.via(tcl, f"via{step}", x, y)
            for step in range(level - 1, 2, -1):
                self.via(tcl, f"via{step}", x, y)
            track = self.track_x[side][net]
            half = WIRE / 2
            tcl.rect("m3", Box(min(x, track) - half, y - half, max(x, track) + half, y + half))
            self.via(tcl, "via3", track, y)
            ends[side][net].append(y)

        tcl.comment("links between the bundles, above the columns")
        link_y = {net: LINK_CLEAR + index * SLOT for index, net in enumerate(self.shared)}
        for net, y in link_y.items():
            sides = [side for side, nets in enumerate(self.column_nets) if net in nets]
            xs = [self.track_x[side][net] for side in sides]
            tcl.rect("m3", Box(min(xs) - WIRE / 2, y - WIRE / 2, max(xs) + WIRE / 2, y + WIRE / 2))
            for side, x in zip(sides, xs):
                self.via(tcl, "via3", x, y)
                ends[side][net].append(y)

        tcl.comment("metal-4 tracks; the cell's pins on the tracks' top ends")
        top = self.top
        half = TRACK_WIDTH / 2
        # a pin's label on its first column's track, the nearest to the core
        for side, nets in enumerate(ends):
            for net, heights in nets.items():
                if not heights:
                    raise LayoutError(f"net {net} of column {side} reaches no pin")
                x = self.track_x[side][net]
                labelled = net in lna_bias.PINS and net not in self.labels
                y1 = top if labelled else max(heights)
                tcl.rect("m4", Box(x - half, min(heights) - half, x + half, y1 + half))
                if labelled:
                    self.labels[net] = ("m4", Box(x - half, y1 - 1.0, x + half, y1 + half))

    def draw(self, tcl: Tcl):
        self.labels = {}
        self.draw_cells(tcl)
        self.draw_routes(tcl)

    def pin_boxes(self) -> dict[str, tuple[str, Box]]:
        if not self.labels:
            self.draw(Tcl())
        return dict(self.labels)
