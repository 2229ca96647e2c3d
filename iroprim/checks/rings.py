"""The guard-ring and deep n-well ring check on a block's GDS (the
architecture, section 6), in KLayout Python: ``python -m iroprim.checks.rings GDS [CELL ...]``.

A device is each connected gate region, poly over diff, as tgate in the
kit's LVS deck (libs.tech/klayout/lvs/sky130.lvs).  A ring is closed when its
merged tap shapes have a hole that wholly holds the device's diffusion; a gap
merges the ring to a polygon without a hole.  An NMOS needs p+ tap in its own
p-well or substrate and a PMOS n+ tap in its own n-well, so a ring of another
well further out does not stand in.  A DNW's ring is closed when n-well covers
the whole DNW edge and the n+ taps in that n-well have a hole holding the p-well.
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..cell import fmt

COMMAND = "python -m iroprim.checks.rings"

# GDS layer/datatype, as the kit's tech names them (libs.tech/klayout/tech/
# sky130A.lyp) and its DRC deck reads them (libs.tech/klayout/drc/sky130A_mr.drc)
DIFF = (65, 20)  # diff.drawing
TAP = (65, 44)  # tap.drawing
POLY = (66, 20)  # poly.drawing
NWELL = (64, 20)  # nwell.drawing
DNWELL = (64, 18)  # dnwell.drawing
NSDM = (93, 44)  # nsdm.drawing
PSDM = (94, 20)  # psdm.drawing
LVTN = (125, 44)  # lvtn.drawing

# Substrate beyond the cell's extent, um
WORLD_MARGIN = 1.0


class RingError(RuntimeError):
    """A layout the check cannot read."""


@dataclass
class Result:
    cell: str
    devices: int = 0
    problems: list[str] = field(default_factory=list)


def read(gds_path: Path | str) -> db.Layout:
    path = Path(gds_path)
    if not path.is_file():
        raise RingError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise RingError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path}: unreadable layout: {error}") from error
    if layout.cells() == 0:
        raise RingError(f"{path}: holds no cell")
    return layout


def find_cell(layout: db.Layout, gds_path, name: str | None) -> db.Cell:
    if name is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise RingError(f"{gds_path}: {len(tops)} top cells ({names}); name one")
        return tops[0]
    cell = layout.cell(name)
    if cell is None:
        raise RingError(f"{gds_path}: no cell {name}")
    return cell


class Flat:
    """The layers of one cell, flattened and merged."""

    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.dbu = layout.dbu
        self.cell = cell
        self.layers = {}
        for key in (DIFF, TAP, POLY, NWELL, DNWELL, NSDM, PSDM, LVTN):
            index = layout.find_layer(*key)
            region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
            self.layers[key] = region.merged()

    def __getitem__(self, key) -> db.Region:
        return self.layers[key]

    def point(self, point: db.Point) -> str:
        return f"({fmt(point.x * self.dbu)}, {fmt(point.y * self.dbu)}) um"

    def where(self, region: db.Region) -> str:
        return self.point(region.bbox().center())

    def world(self) -> db.Region:
        margin = int(round(WORLD_MARGIN / self.dbu))
        return db.Region(self.cell.bbox().enlarged(margin, margin))


def closed_round(ring: db.Region, inside: db.Region) -> bool:
    """True when ``inside`` lies wholly in the holes of ``ring``."""
    if ring.is_empty() or inside.is_empty():
        return False
    return (inside - ring.holes()).is_empty()


def check_gates(flat: Flat, result: Result):
    """Rules 1 and 2a: each gate in its body tap ring; each nfet_01v8_lvt in DNW."""
    diff, nwell, dnwell = flat[DIFF], flat[NWELL], flat[DNWELL]
    nsdm, psdm, lvtn, tap = flat[NSDM], flat[PSDM], flat[LVTN], flat[TAP]
    gates = (flat[POLY] & diff).merged()
    ptap = tap & psdm
    ntap = tap & nsdm
    pwell = dnwell - nwell
    substrate = flat.world() - nwell - dnwell
    result.devices = gates.count()
    for polygon in gates.each():
        gate = db.Region(polygon)
        at = flat.where(gate)
        island = diff.interacting(gate)
        # ngate and pgate as the kit's LVS deck forms them (sky130.lvs)
        if (gate - nsdm).is_empty() and (gate & nwell).is_empty():
            lvt = (gate - lvtn).is_empty()
            kind = "nfet_01v8_lvt" if lvt else "nfet"
            in_dnw = (gate - dnwell).is_empty()
            body = pwell.interacting(gate) if in_dnw else substrate.interacting(gate)
            if not closed_round(ptap & body, island):
                where = "p-well" if in_dnw else "substrate"
                result.problems.append(
                    f"{result.cell}: {kind} gate at {at}: no closed p+ tap ring "
                    f"(tap 65/44 with psdm 94/20) round it in its {where}")
            if lvt and not in_dnw:
                result.problems.append(
                    f"{result.cell}: {kind} gate at {at}: not in a p-well inside "
                    f"deep n-well (dnwell 64/18)")
        elif (gate - psdm).is_empty() and (gate - nwell).is_empty():
            body = nwell.interacting(gate)
            if not closed_round(ntap & body, island):
                result.problems.append(
                    f"{result.cell}: pfet gate at {at}: no closed n+ tap ring "
                    f"(tap 65/44 with nsdm 93/44) round it in its n-well")
        else:
            result.problems.append(
                f"{result.cell}: gate at {at}: neither nsdm outside nwell nor "
                f"psdm in nwell, so its ring cannot be judged")


def check_deep_nwells(flat: Flat, result: Result):
    """Rule 2b: each DNW's edge under a closed n-well ring with n+ taps all round."""
    nwell, tap, nsdm = flat[NWELL], flat[TAP], flat[NSDM]
    for polygon in flat[DNWELL].each():
        dnw = db.Region(polygon)
        at = flat.where(dnw)
        edge = dnw.edges()
        ring = nwell.interacting(edge)
        if ring.is_empty():
            result.problems.append(
                f"{result.cell}: DNW at {at}: no n-well ring (nwell 64/20) on its edge")
            continue
        bare = edge.outside_part(nwell)
        if not bare.is_empty():
            first = next(iter(bare.each()))
            result.problems.append(
                f"{result.cell}: DNW at {at}: n-well ring open, DNW edge without "
                f"n-well at {flat.point(first.bbox().center())}")
            continue
        pwell = dnw - nwell
        ntap = tap & nsdm & ring
        closed = closed_round(ntap, pwell) if not pwell.is_empty() else not ntap.holes().is_empty()
        if not closed:
            result.problems.append(
                f"{result.cell}: DNW at {at}: n-well ring has no closed loop of n+ taps "
                f"(tap 65/44 with nsdm 93/44) round its p-well")


def inspect(gds_path: Path | str, cell: str | None = None) -> Result:
    """Devices counted and problems found in one cell; RingError when unreadable."""
    layout = read(gds_path)
    top = find_cell(layout, gds_path, cell)
    flat = Flat(layout, top)
    result = Result(top.name)
    check_gates(flat, result)
    if result.devices == 0:
        result.problems.append(
            f"{result.cell}: no MOS device (poly 66/20 over diff 65/20)")
    check_deep_nwells(flat, result)
    return result


def check(gds_path: Path | str, cell: str | None = None) -> list[str]:
    """Problems in one cell; an empty list passes."""
    return inspect(gds_path, cell).problems


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("gds", type=Path)
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    devices = 0
    problems: list[str] = []
    for cell in args.cells or [None]:
        try:
            result = inspect(args.gds, cell)
        except RingError as error:
            problems.append(f"rings: cannot check: {error}")
            continue
        devices += result.devices
        problems += result.problems
    for problem in problems:
        print(problem)
    if problems:
        print(f"rings: FAIL {len(problems)} problems")
        return 1
    print(f"rings: PASS {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
