# Draws the ring check's test layouts at test time, into pytest's tmp_path; no GDS is kept.
"""Small layouts for tests/test_ring_check.py, in klayout.db shapes, um."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

from iroprim.checks.rings import DIFF, DNWELL, LVTN, NSDM, NWELL, POLY, PSDM, TAP

DBU = 0.001
TAP_WIDTH = 0.41
IMPLANT_OVER_TAP = 0.125
NWELL_OVER_DNWELL_IN = 1.03  # nwell.5a
NWELL_OVER_DNWELL_OUT = 0.4
GAP = 0.5  # one tap cut out of a side

# Clean NMOS in DNW, centred on the origin
PWELL_RING = db.DBox(-2.5, -2.0, 2.5, 2.0)
DEEP_NWELL = db.DBox(-4.5, -4.0, 4.5, 4.0)
SUBSTRATE_RING = db.DBox(-5.5, -5.0, 5.5, 5.0)


class Drawing:
    """One cell in a fresh layout."""

    def __init__(self, name: str = "top"):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)

    def region(self, shape) -> db.Region:
        scale = db.CplxTrans(DBU).inverted()
        return db.Region(shape.transformed(scale))

    def paint(self, layer, shape):
        """``shape`` a DBox in um or a Region in dbu."""
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)

    def frame(self, layer, inner: db.DBox, width: float, cut: db.DBox | None = None):
        ring = self.region(inner.enlarged(width, width)) - self.region(inner)
        if cut is not None:
            ring -= self.region(cut)
        self.paint(layer, ring)

    def write(self, path: Path) -> Path:
        self.layout.write(str(path))
        return path


def right_side_cut(inner: db.DBox, width: float) -> db.DBox:
    """A GAP-long piece across the ring's right side, at mid height."""
    y = inner.center().y
    return db.DBox(inner.right - 1, y - GAP / 2, inner.right + width + 1, y + GAP / 2)


def nmos(drawing: Drawing, x: float = 0, y: float = 0, lvt: bool = True):
    drawing.paint(DIFF, db.DBox(x - 1, y - 0.5, x + 1, y + 0.5))
    drawing.paint(POLY, db.DBox(x - 0.075, y - 0.8, x + 0.075, y + 0.8))
    drawing.paint(NSDM, db.DBox(x - 1.125, y - 0.625, x + 1.125, y + 0.625))
    if lvt:
        drawing.paint(LVTN, db.DBox(x - 1.2, y - 0.9, x + 1.2, y + 0.9))


def pmos(drawing: Drawing, x: float = 0, y: float = 0):
    drawing.paint(DIFF, db.DBox(x - 1, y - 0.5, x + 1, y + 0.5))
    drawing.paint(POLY, db.DBox(x - 0.075, y - 0.8, x + 0.075, y + 0.8))
    drawing.paint(PSDM, db.DBox(x - 1.125, y - 0.625, x + 1.125, y + 0.625))


def tap_ring(drawing: Drawing, inner: db.DBox, implant=PSDM, gap: bool = False):
    """p+ (PSDM) or n+ (NSDM) tap ring round ``inner``."""
    cut = right_side_cut(inner, TAP_WIDTH) if gap else None
    drawing.frame(TAP, inner, TAP_WIDTH, cut)
    grown = inner.enlarged(-IMPLANT_OVER_TAP, -IMPLANT_OVER_TAP)
    drawing.frame(implant, grown, TAP_WIDTH + 2 * IMPLANT_OVER_TAP, cut)


def deep_nwell(drawing: Drawing, dnw: db.DBox, ring: bool = True, well_gap: bool = False,
               tap_gap: bool = False):
    """DNW with its n-well ring on the edge and n+ taps on the edge's centreline."""
    drawing.paint(DNWELL, dnw)
    if not ring:
        return
    inside = dnw.enlarged(-NWELL_OVER_DNWELL_IN, -NWELL_OVER_DNWELL_IN)
    width = NWELL_OVER_DNWELL_IN + NWELL_OVER_DNWELL_OUT
    well_cut = right_side_cut(inside, width) if well_gap else None
    drawing.frame(NWELL, inside, width, well_cut)
    taps = dnw.enlarged(-TAP_WIDTH / 2, -TAP_WIDTH / 2)
    tap_ring(drawing, taps, NSDM, gap=well_gap or tap_gap)


def nmos_in_deep_nwell(path: Path, pwell_ring: bool = True, pwell_gap: bool = False,
                       nwell_ring: bool = True, nwell_gap: bool = False,
                       ntap_gap: bool = False) -> Path:
    """nfet_01v8_lvt, its p-well tap ring, the DNW and its n-well ring, a substrate ring."""
    drawing = Drawing()
    nmos(drawing)
    if pwell_ring:
        tap_ring(drawing, PWELL_RING, PSDM, gap=pwell_gap)
    deep_nwell(drawing, DEEP_NWELL, ring=nwell_ring, well_gap=nwell_gap, tap_gap=ntap_gap)
    tap_ring(drawing, SUBSTRATE_RING, PSDM)
    return drawing.write(path)


def nmos_in_substrate(path: Path, lvt: bool = True) -> Path:
    drawing = Drawing()
    nmos(drawing, lvt=lvt)
    tap_ring(drawing, PWELL_RING, PSDM)
    return drawing.write(path)


def pmos_in_nwell(path: Path, nwell_ring: bool = True) -> Path:
    """pfet in an n-well with its n+ ring, a p+ substrate ring outside the well."""
    drawing = Drawing()
    pmos(drawing)
    if nwell_ring:
        tap_ring(drawing, PWELL_RING, NSDM)
    well = PWELL_RING.enlarged(TAP_WIDTH + 0.18, TAP_WIDTH + 0.18)
    drawing.paint(NWELL, well)
    tap_ring(drawing, well.enlarged(0.5, 0.5), PSDM)
    return drawing.write(path)


RINGED_AT = (0.0, 0.0)
UNRINGED_AT = (10.0, 0.0)


def two_devices(path: Path, unringed_first: bool, swap_sides: bool = False) -> Path:
    """Two plain nfets in substrate, only one with a tap ring."""
    ringed, unringed = RINGED_AT, UNRINGED_AT
    if swap_sides:
        ringed, unringed = unringed, ringed
    drawing = Drawing()

    def draw_ringed():
        nmos(drawing, *ringed, lvt=False)
        x, y = ringed
        tap_ring(drawing, db.DBox(x - 2.5, y - 2, x + 2.5, y + 2), PSDM)

    def draw_unringed():
        nmos(drawing, *unringed, lvt=False)

    order = (draw_unringed, draw_ringed) if unringed_first else (draw_ringed, draw_unringed)
    for draw in order:
        draw()
    return drawing.write(path)


def no_device(path: Path) -> Path:
    drawing = Drawing()
    tap_ring(drawing, PWELL_RING, PSDM)
    return drawing.write(path)


def two_top_cells(path: Path) -> Path:
    drawing = Drawing("first")
    nmos(drawing, lvt=False)
    tap_ring(drawing, PWELL_RING, PSDM)
    second = drawing.layout.create_cell("second")
    second.shapes(drawing.layout.layer(*TAP)).insert(db.DBox(0, 0, 1, 1))
    return drawing.write(path)
