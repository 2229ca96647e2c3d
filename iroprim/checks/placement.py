"""Where each device of a built cell sits, and what it connects to, from
Magic's extraction of the flattened GDS (.ext device lines)."""

from __future__ import annotations

import re
import shlex
from dataclasses import dataclass
from pathlib import Path

from .. import magic as magic_run
from ..kit import Kit
from ..magic import MagicError


class PlacementError(MagicError):
    pass


# lscale counts 1e-8 um per unit (Magic's centimicrons over 1e6)
UM_PER_LSCALE = 1e-8
DEVICE = re.compile(r"^device\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(.*)$")
SCALE = re.compile(r"^scale\s+(\d+)\s+(\d+)\s+(\d+)\s*$")


@dataclass(frozen=True)
class Device:
    model: str
    x: float
    y: float
    substrate: str
    terminals: tuple[str, ...]  # gate first for a MOS, then its two diffusions

    def other_diffusion(self, net: str) -> str:
        """The diffusion terminal that is not ``net`` (a MOS's drain, given its source)."""
        diffusions = self.terminals[1:]
        if len(diffusions) != 2 or net not in diffusions:
            raise PlacementError(f"{self.model} at ({self.x}, {self.y}) has no diffusion on {net}")
        return diffusions[1] if diffusions[0] == net else diffusions[0]


def parse_ext(text: str) -> list[Device]:
    """Devices of one flat .ext file; raises on an empty file, a missing
    scale line or a device line it cannot read."""
    if not text.strip():
        raise PlacementError("extraction is empty")
    um_per_unit = None
    devices: list[Device] = []
    for number, line in enumerate(text.splitlines(), start=1):
        scale = SCALE.match(line)
        if scale:
            um_per_unit = int(scale.group(3)) * UM_PER_LSCALE
            continue
        if not line.startswith("device"):
            continue
        found = DEVICE.match(line)
        if not found:
            raise PlacementError(f"line {number}: unreadable device line: {line[:80]}")
        if um_per_unit is None:
            raise PlacementError(f"line {number}: device before the scale line")
        kind, model, x0, y0 = found.group(1), found.group(2), int(found.group(3)), int(found.group(4))
        try:
            tokens = shlex.split(found.group(7))
        except ValueError as exc:
            raise PlacementError(f"line {number}: {exc}") from exc
        quoted = re.findall(r'"([^"]*)"', found.group(7))
        if kind != "msubckt" or len(quoted) < 2 or not tokens:
            raise PlacementError(f"line {number}: not a subcircuit device with terminals: {line[:80]}")
        devices.append(Device(model, x0 * um_per_unit, y0 * um_per_unit,
                              quoted[0], tuple(quoted[1:])))
    if um_per_unit is None:
        raise PlacementError("extraction has no scale line")
    return devices


FLATTEN_AND_EXTRACT = """select top cell
flatten {cell}_flat
load {cell}_flat
extract all
"""


def extract(gds: Path, cell: str, folder: Path, kit: Kit) -> list[Device]:
    """Flatten ``cell`` from ``gds``, extract it in ``folder`` and read its devices."""
    script = magic_run.load_gds_cell(gds, cell) + FLATTEN_AND_EXTRACT.format(cell=cell)
    magic_run.run(script, folder, kit)
    ext = Path(folder) / f"{cell}_flat.ext"
    if not ext.is_file():
        raise PlacementError(f"Magic wrote no {ext.name}, see {Path(folder) / 'magic.log'}")
    return parse_ext(ext.read_text(errors="replace"))


def unit_order(devices: list[Device], source: str, fingers_per_unit: int = 2) -> list[str]:
    """Drain nets of the non-dummy fingers from left to right, one per unit.

    A dummy has its gate on the source; the fingers of one unit must share
    a drain net, else the layout is not what the row claims.
    """
    fingers = sorted((d for d in devices if d.terminals[0] != source), key=lambda d: d.x)
    if not fingers or len(fingers) % fingers_per_unit:
        raise PlacementError(f"{len(fingers)} fingers do not make whole units of {fingers_per_unit}")
    order = []
    for start in range(0, len(fingers), fingers_per_unit):
        drains = {d.other_diffusion(source) for d in fingers[start:start + fingers_per_unit]}
        if len(drains) != 1:
            raise PlacementError(f"unit {start // fingers_per_unit} has drains {sorted(drains)}")
        order.append(drains.pop())
    return order


def centroids(devices: list[Device], source: str) -> dict[str, tuple[float, float]]:
    """Centroid of each drain net's fingers, dummies left out."""
    groups: dict[str, list[Device]] = {}
    for device in devices:
        if device.terminals[0] == source:
            continue
        groups.setdefault(device.other_diffusion(source), []).append(device)
    if not groups:
        raise PlacementError("no device outside the dummies")
    return {net: (sum(d.x for d in group) / len(group), sum(d.y for d in group) / len(group))
            for net, group in groups.items()}
