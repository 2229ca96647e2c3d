"""Closed rings of taps: TapRing (p+ in substrate or p-well), NwellRing (n+
in n-well) and DeepNwell (deep n-well with its n-well ring, p-well inside).

Each ring is drawn around a clear inner box.  Its tap strip lies on the
box's edge, its contacts stop short of the corners as the kit's own guard
ring does (sky130A.tcl, sky130::guard_ring_draw), and metal 1 runs all round
so the ring is one net for the pin.
"""

from __future__ import annotations

from ..cell import Box, Primitive, SizeError, Tcl, fmt
from .. import kit as k

CORNER_CLEAR = 0.3  # contacts stop this far from each corner of the centreline
MET1_STRIP = k.CONTACT + 2 * 0.03


def strips(centre: Box, width: float) -> list[Box]:
    """Four strips of ``width`` on the sides of the centreline box, corners filled."""
    h = width / 2
    return [
        Box(centre.x0 - h, centre.y0 - h, centre.x0 + h, centre.y1 + h),
        Box(centre.x1 - h, centre.y0 - h, centre.x1 + h, centre.y1 + h),
        Box(centre.x0 - h, centre.y0 - h, centre.x1 + h, centre.y0 + h),
        Box(centre.x0 - h, centre.y1 - h, centre.x1 + h, centre.y1 + h),
    ]


def cut_strips(centre: Box, width: float = k.CONTACT) -> list[Box]:
    """Strips for contacts and vias, stopped short of the corners."""
    h = width / 2
    c = CORNER_CLEAR
    return [
        Box(centre.x0 - h, centre.y0 + c, centre.x0 + h, centre.y1 - c),
        Box(centre.x1 - h, centre.y0 + c, centre.x1 + h, centre.y1 - c),
        Box(centre.x0 + c, centre.y0 - h, centre.x1 - c, centre.y0 + h),
        Box(centre.x0 + c, centre.y1 - h, centre.x1 - c, centre.y1 + h),
    ]


def draw_tap_strips(tcl: Tcl, centre: Box, diffusion: str, contact: str):
    for strip in strips(centre, k.TAP_WIDTH):
        tcl.rect(diffusion, strip)
    for strip in strips(centre, k.LI_WIDTH):
        tcl.rect("li", strip)
    for strip in cut_strips(centre):
        tcl.rect(contact, strip)
    for strip in strips(centre, MET1_STRIP):
        tcl.rect("m1", strip)
    for strip in cut_strips(centre):
        tcl.rect("viali", strip)


def check_inner(inner: Box, least: float, what: str):
    if inner.width < least or inner.height < least:
        raise SizeError(f"{what}: inner box {fmt(inner.width)} x {fmt(inner.height)} um "
                        f"is under {fmt(least)} um")


class Ring(Primitive):
    """A ring around ``inner``; as a cell of its own, inner is centred on the origin."""

    net = "sub"

    def __init__(self, inner: Box | None = None, width: float = 4.0, height: float = 4.0,
                 net: str | None = None, kit=None):
        super().__init__(kit)
        if inner is None:
            inner = Box(-width / 2, -height / 2, width / 2, height / 2)
        self.inner = inner
        if net:
            self.net = net
        self.validate()

    def validate(self):
        check_inner(self.inner, 2 * CORNER_CLEAR + k.CONTACT, type(self).__name__)

    @property
    def params(self) -> dict:
        return {"width": fmt(self.inner.width), "height": fmt(self.inner.height)}

    def pins(self) -> list[str]:
        return [self.net]

    def devices(self) -> list[str]:
        return []

    @property
    def centre(self) -> Box:
        return self.inner.grow(k.TAP_WIDTH / 2)

    @property
    def outer(self) -> Box:
        return self.inner.grow(k.TAP_WIDTH)

    def pin_box(self) -> Box:
        c = self.centre
        h = MET1_STRIP / 2
        return Box(c.x0 - h, c.y0 + CORNER_CLEAR, c.x0 + h, c.y1 - CORNER_CLEAR)

    def draw(self, tcl: Tcl):
        self.draw_ring(tcl)

    def pin_boxes(self) -> dict[str, tuple[str, Box]]:
        return {self.net: ("m1", self.pin_box())}


class TapRing(Ring):
    """p+ taps in substrate or p-well."""

    net = "sub"

    @property
    def name(self) -> str:
        return f"tap_ring_{fmt(self.inner.width).replace('.', 'p')}x{fmt(self.inner.height).replace('.', 'p')}"

    def draw_ring(self, tcl: Tcl):
        tcl.comment(f"p+ tap ring, net {self.net}")
        draw_tap_strips(tcl, self.centre, "psd", "psc")


class NwellRing(Ring):
    """n+ taps in an n-well that covers the ring and all inside it."""

    net = "nw"

    @property
    def name(self) -> str:
        return f"nwell_ring_{fmt(self.inner.width).replace('.', 'p')}x{fmt(self.inner.height).replace('.', 'p')}"

    @property
    def well(self) -> Box:
        return self.inner.grow(k.TAP_WIDTH + k.NWELL_OVER_NTAP)

    @property
    def outer(self) -> Box:
        return self.well

    def draw_ring(self, tcl: Tcl):
        tcl.comment(f"n-well with n+ tap ring, net {self.net}")
        tcl.rect("nwell", self.well)
        draw_tap_strips(tcl, self.centre, "nsd", "nsc")


class DeepNwell(Ring):
    """Deep n-well whose edge an n-well ring with n+ taps closes.

    ``inner`` is the p-well left inside, clear of the n-well ring.  The
    n-well overlaps the deep n-well edge by 0.4 um outside and 1.03 um
    inside (nwell.5a).
    """

    net = "nw"

    @property
    def name(self) -> str:
        return f"deep_nwell_{fmt(self.inner.width).replace('.', 'p')}x{fmt(self.inner.height).replace('.', 'p')}"

    def validate(self):
        check_inner(self.inner, 2 * CORNER_CLEAR + k.CONTACT, "DeepNwell")
        least = k.DNWELL_WIDTH - 2 * k.NWELL_OVER_DNWELL_IN
        check_inner(self.inner, least, "DeepNwell")

    @property
    def dnwell(self) -> Box:
        return self.inner.grow(k.NWELL_OVER_DNWELL_IN)

    @property
    def outer(self) -> Box:
        return self.dnwell.grow(k.NWELL_OVER_DNWELL_OUT)

    @property
    def centre(self) -> Box:
        ring = k.NWELL_OVER_DNWELL_IN + k.NWELL_OVER_DNWELL_OUT
        return self.inner.grow(ring / 2)

    def draw_ring(self, tcl: Tcl):
        tcl.comment(f"deep n-well and its n-well ring, net {self.net}")
        tcl.rect("dnwell", self.dnwell)
        ring = k.NWELL_OVER_DNWELL_IN + k.NWELL_OVER_DNWELL_OUT
        for strip in strips(self.centre, ring):
            tcl.rect("nwell", strip)
        draw_tap_strips(tcl, self.centre, "nsd", "nsc")
