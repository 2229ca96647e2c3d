"""Rects of a Magic .mag file, by layer."""

from __future__ import annotations

import re

MAG_UNIT_UM = 0.005  # magscale 1 2
HEADING = re.compile(r"<< (\S+) >>")


def mag_rects(mag_text: str, *layers: str) -> list[tuple[float, ...]]:
    """(x0, y0, x1, y1) in um of every rect on ``layers``."""
    found, current = [], None
    for line in mag_text.splitlines():
        heading = HEADING.match(line)
        if heading:
            current = heading.group(1)
        elif current in layers and line.startswith("rect "):
            found.append(tuple(int(v) * MAG_UNIT_UM for v in line.split()[1:5]))
    return found
