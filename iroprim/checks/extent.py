"""The drawn extent of a cell in a GDS, as Magic reads it back."""

from __future__ import annotations

import re
from pathlib import Path

from .. import magic as magic_run
from ..cell import Box
from ..kit import Kit
from ..magic import MagicError

# Magic writes the tap implant this far beyond the outermost tap diffusion
IMPLANT_OVER_TAP = 0.13


def gds_extent(gds: Path, cell: str, folder: Path, kit: Kit) -> Box:
    """Bounding box of ``cell`` in um; raises when Magic prints none."""
    script = magic_run.load_gds_cell(gds, cell) + (
        "select top cell\nunits microns\nputs \"EXTENT [box values]\"\n")
    magic_run.run(script, folder, kit)
    text = (Path(folder) / "magic.log").read_text(errors="replace")
    found = re.search(r"^EXTENT (\S+) (\S+) (\S+) (\S+)$", text, re.M)
    if not found:
        raise MagicError(f"Magic printed no extent for {cell}, see {Path(folder) / 'magic.log'}")
    return Box(*map(float, found.groups()))
