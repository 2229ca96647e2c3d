"""Multi-finger RF transistor drawn by the kit's MOS generator.

The generator draws ``fingers + 2`` gates with the guard ring off; the two
outer gates are dummies tied to the source in local interconnect, so their
devices are shorted.  Gate contacts get mcon and a metal-1 frame that closes
round both ends.  Sources and drains are strapped by interleaved metal-2
combs: source teeth run down to a spine below the device, drain teeth up to
a spine above it.  Rings come from :mod:`iroprim.primitives.rings`.
"""

from __future__ import annotations

from .. import kit as k
from ..cell import Box, Primitive, SizeError, Tcl, fmt
from ..kit import MosGeometry
from .rings import DeepNwell, NwellRing, TapRing

DEVICES = (k.NFET_LVT, k.PFET)
RAIL_GAP = 0.2  # gate rail to the outer stripe's via metal
RAIL_WIDTH = 0.3
BAR_HALF = 0.115  # gate bar: mcon 0.17 with 0.03 each side
VIA1_HALF = k.VIA1_DRAWN / 2
# Metal 1 under the stripe vias is widened so it overlaps the via by 0.03 um
# sideways: the generated cut array can leave less than that at its ends
# (via.5a, seen at 1 um fingers)
VIA1_MET1_HALF = VIA1_HALF + k.VIA1_MET_END
SPINE_GAP = 0.2
SPINE_WIDTH = 0.6
# The core's box lies 0.47 um or more outside any diffusion, so 0.3 um more
# to a ring clears diff/tap.3 (0.27), diff/tap.9 (0.34) and metal spacing
RING_CLEAR = 0.3
WELL_CLEAR = 0.5  # between nested rings, over diff/tap.11 (0.13)


def short_name(device: str) -> str:
    return {k.NFET_LVT: "nfet_lvt", k.PFET: "pfet"}[device]


class RFTransistor(Primitive):
    """``fingers`` gates of ``w`` x ``l`` um with a dummy gate each side."""

    def __init__(self, device: str = k.NFET_LVT, w: float = 1.0, l: float = 0.15,
                 fingers: int = 8, deep_nwell: bool = False, name: str | None = None,
                 kit=None):
        super().__init__(kit)
        self.device = device
        self.w = float(w)
        self.l = float(l)
        self.fingers = int(fingers)
        self.deep_nwell = bool(deep_nwell)
        self._name = name
        self.validate()
        self.geometry = MosGeometry(device, self.w, self.l, self.fingers + 2)

    def validate(self):
        if self.device not in DEVICES:
            raise SizeError(f"RFTransistor draws {', '.join(DEVICES)}, not {self.device}")
        if self.w < k.MIN_W - 1e-9:
            raise SizeError(f"finger width {fmt(self.w)} um is under the kit's {k.MIN_W} um")
        if self.l < k.MIN_L - 1e-9:
            raise SizeError(f"gate length {fmt(self.l)} um is under the kit's {k.MIN_L} um")
        if not (k.on_grid(self.w / 2) and k.on_grid(self.l / 2)):
            raise SizeError(f"w {fmt(self.w)} and l {fmt(self.l)} must be multiples of 0.01 um")
        if self.fingers < 2 or self.fingers % 2:
            # An even count puts a source on both outer stripes, so the dummies short out
            raise SizeError(f"fingers must be even and at least 2, not {self.fingers}")
        if self.deep_nwell and self.device != k.NFET_LVT:
            raise SizeError("only the NMOS sits in a deep n-well")

    @property
    def name(self) -> str:
        if self._name:
            return self._name
        size = f"{self.fingers}x{fmt(self.w)}_l{fmt(self.l)}".replace(".", "p")
        return f"rf_{short_name(self.device)}_{size}" + ("_dnw" if self.deep_nwell else "")

    @property
    def params(self) -> dict:
        return {"device": self.device, "w": fmt(self.w), "l": fmt(self.l),
                "fingers": self.fingers, "deep_nwell": int(self.deep_nwell)}

    def pins(self) -> list[str]:
        if self.device == k.PFET:
            return ["d", "g", "s", "b", "sub"]
        if self.deep_nwell:
            return ["d", "g", "s", "b", "nw", "sub"]
        return ["d", "g", "s", "b"]

    def devices(self) -> list[str]:
        # each finger carries its junctions, as the layout's extraction does,
        # so the schematic counts the drain capacitance (netgen ignores them)
        junction = self.geometry.junction()
        return [f"XM{i + 1} d g s b {self.device} w={fmt(self.w)} l={fmt(self.l)} {junction}"
                for i in range(self.fingers)]

    # Geometry of the core, um, device centred on the origin

    @property
    def total_fingers(self) -> int:
        return self.fingers + 2

    def source_stripes(self) -> list[int]:
        last = self.total_fingers
        return [0] + list(range(1, last, 2)) + [last]

    def drain_stripes(self) -> list[int]:
        return list(range(2, self.total_fingers - 1, 2))

    def rails(self) -> tuple[Box, Box]:
        g = self.geometry
        top = g.pad_y + BAR_HALF
        left = g.stripe_x(0) - VIA1_MET1_HALF - RAIL_GAP
        right = g.stripe_x(self.total_fingers) + VIA1_MET1_HALF + RAIL_GAP
        return (Box(left - RAIL_WIDTH, -top, left, top), Box(right, -top, right + RAIL_WIDTH, top))

    def spines(self) -> tuple[Box, Box]:
        """(source spine below, drain spine above)."""
        g = self.geometry
        edge = g.pad_y + BAR_HALF + SPINE_GAP
        s0 = g.stripe_x(0) - VIA1_HALF
        s1 = g.stripe_x(self.total_fingers) + VIA1_HALF
        drains = self.drain_stripes()
        d0 = g.stripe_x(drains[0]) - VIA1_HALF
        d1 = g.stripe_x(drains[-1]) + VIA1_HALF
        return (Box(s0, -edge - SPINE_WIDTH, s1, -edge), Box(d0, edge, d1, edge + SPINE_WIDTH))

    @property
    def core(self) -> Box:
        left, right = self.rails()
        source, drain = self.spines()
        return Box(left.x0, source.y0, right.x1, drain.y1)

    def rings(self) -> list:
        """Rings from the inside out, each with the net it carries."""
        inner = self.core.grow(RING_CLEAR)
        if self.device == k.PFET:
            well = NwellRing(inner, net="b", kit=self.kit)
            return [well, TapRing(well.outer.grow(RING_CLEAR), net="sub", kit=self.kit)]
        if not self.deep_nwell:
            return [TapRing(inner, net="b", kit=self.kit)]
        pwell_tap = TapRing(inner, net="b", kit=self.kit)
        dnw = DeepNwell(pwell_tap.outer.grow(WELL_CLEAR), net="nw", kit=self.kit)
        return [pwell_tap, dnw, TapRing(dnw.outer.grow(WELL_CLEAR), net="sub", kit=self.kit)]

    @property
    def outer(self) -> Box:
        return self.rings()[-1].outer

    # Drawing

    def draw_device(self, tcl: Tcl):
        cell = f"{self.name}_device"
        tcl.comment("device from the kit's generator, guard ring and gate vias off")
        tcl.add("box values 0 0 0 0")
        tcl.add(f"magic::gencell sky130::{self.device} generated "
                f"w {fmt(self.w)} l {fmt(self.l)} nf {self.total_fingers} m 1 "
                f"guard 0 viagate 0 viasrc 100 viadrn 100")
        tcl.add(f"cellname rename [lindex [cellname list children {self.name}] 0] {cell}")
        tcl.add("select cell generated")
        tcl.add("delete")
        tcl.add("box values 0 0 0 0")
        tcl.add(f"getcell {cell} child 0 0 parent 0 0")
        tcl.add("identify device")
        tcl.add(f"load {self.name}")

    def draw_gate_contacts(self, tcl: Tcl) -> dict[int, list[int]]:
        """Each real finger's gate contacts; the fingers by pad row."""
        g = self.geometry
        cut = g.pad_cut_half_x
        rows: dict[int, list[int]] = {}
        for finger in range(1, self.fingers + 1):
            x = g.finger_x(finger)
            for row in g.pad_rows(finger):
                rows.setdefault(row, []).append(finger)
                y = row * g.pad_y
                tcl.rect("viali", Box(x - cut, y - k.CONTACT / 2, x + cut, y + k.CONTACT / 2))
        return rows

    def draw_gate(self, tcl: Tcl):
        g = self.geometry
        tcl.comment("gate contacts of the real fingers, metal-1 frame")
        rows = self.draw_gate_contacts(tcl)
        left, right = self.rails()
        for row in sorted(rows):
            y = row * g.pad_y
            tcl.rect("m1", Box(left.x0, y - BAR_HALF, right.x1, y + BAR_HALF))
        tcl.rect("m1", left)
        tcl.rect("m1", right)

    def draw_dummy_ties(self, tcl: Tcl):
        g = self.geometry
        half = k.CONTACT / 2
        tcl.comment("dummy gates tied to the outer source stripes")
        for finger, stripe in ((0, 0), (self.total_fingers - 1, self.total_fingers)):
            sx = g.stripe_x(stripe)
            fx = g.finger_x(finger)
            for row in g.pad_rows(finger):
                y = row * g.pad_y
                y_stripe = row * g.stripe_li_half_y
                tcl.rect("li", Box(sx - half, min(y_stripe, y), sx + half, max(y_stripe, y)))
                y0, y1 = y - half, y + half
                tcl.rect("li", Box(min(sx - half, fx), y0, max(sx + half, fx), y1))

    def draw_source_comb(self, tcl: Tcl):
        g = self.geometry
        top = g.stripe_met1_half_y
        source_spine, _ = self.spines()
        tcl.comment("via1 on every stripe, sources down to the metal-2 spine")
        for stripe in range(self.total_fingers + 1):
            x = g.stripe_x(stripe)
            y = top - k.VIA1_MET_END
            tcl.rect("m1", Box(x - VIA1_MET1_HALF, -y, x + VIA1_MET1_HALF, y))
            tcl.rect("via1", Box(x - VIA1_HALF, -y, x + VIA1_HALF, y))
        for stripe in self.source_stripes():
            x = g.stripe_x(stripe)
            tcl.rect("m2", Box(x - VIA1_HALF, source_spine.y1, x + VIA1_HALF, top))
        tcl.rect("m2", source_spine)

    def draw_straps(self, tcl: Tcl):
        self.draw_source_comb(tcl)
        g = self.geometry
        top = g.stripe_met1_half_y
        _, drain_spine = self.spines()
        tcl.comment("drains up to the metal-2 spine")
        for stripe in self.drain_stripes():
            x = g.stripe_x(stripe)
            tcl.rect("m2", Box(x - VIA1_HALF, -top, x + VIA1_HALF, drain_spine.y0))
        tcl.rect("m2", drain_spine)

    def pin_boxes(self) -> dict[str, tuple[str, Box]]:
        source_spine, drain_spine = self.spines()
        left, _ = self.rails()
        boxes = {"d": ("m2", drain_spine), "g": ("m1", left), "s": ("m2", source_spine)}
        for ring in self.rings():
            boxes[ring.net] = ("m1", ring.pin_box())
        return boxes

    def draw(self, tcl: Tcl):
        self.draw_device(tcl)
        self.draw_gate(tcl)
        self.draw_dummy_ties(tcl)
        self.draw_straps(tcl)
        for ring in self.rings():
            ring.draw_ring(tcl)
