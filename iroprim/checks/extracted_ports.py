"""Ports and devices of a Magic-extracted netlist.

Sign-off's LVS refuses an analog cell whose schematic holds no device, so a
cell such as a tap ring is held to this instead: Magic's extraction must give
the cell's subcircuit with exactly its pins, in order, and no device.
"""

from __future__ import annotations

import re
from pathlib import Path

from .. import magic as magic_run
from ..kit import Kit
from ..magic import MagicError


class ExtractError(MagicError):
    pass


DEVICE_LETTERS = ("x", "m")  # subcircuit instances (every sky130 device) and plain MOS
PARASITIC_LETTERS = ("c", "r")  # ext2spice parasitics, allowed
CONTROL = re.compile(r"[\x00-\x08\x0b\x0c\x0e-\x1f\x7f]")


def logical_lines(text: str) -> list[tuple[int, str]]:
    """(first line number, text) with '+' continuations joined."""
    joined: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+") and joined:
            first, previous = joined[-1]
            joined[-1] = (first, f"{previous} {line[1:].strip()}")
        else:
            joined.append((number, line))
    return joined


def check_ports(spice_text: str, cell: str, pins: list[str]) -> list[str]:
    """Problems of an extracted netlist; an empty list means it passes.

    The netlist must define ``cell`` once, its .subckt line must carry
    exactly ``pins`` in that order (names compared exactly), the subcircuit
    must hold no X or M line and nothing else but parasitic C and R lines
    and comments, and no device or stray text may stand outside a
    subcircuit.
    """
    problems: list[str] = []
    if not spice_text.strip():
        return ["netlist is empty"]
    if CONTROL.search(spice_text):
        problems.append("netlist holds control characters (not a text netlist)")

    found = 0
    inside: str | None = None  # name of the subcircuit being read
    opened_at = 0
    for number, line in logical_lines(spice_text):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                problems.append(f"line {number}: .subckt inside {inside} (line {opened_at}) before its .ends")
            if len(words) < 2:
                problems.append(f"line {number}: .subckt without a name")
                inside = ""
                opened_at = number
                continue
            inside, opened_at = words[1], number
            if inside == cell:
                found += 1
                ports = [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
                if ports != list(pins):
                    problems.append(f"line {number}: {cell} has ports {' '.join(ports) or '(none)'}, "
                                    f"expected {' '.join(pins) or '(none)'}")
            continue
        if keyword == ".ends":
            if inside is None:
                problems.append(f"line {number}: .ends outside any subcircuit")
            inside = None
            continue
        if keyword == ".end":
            continue
        where = f"in {inside}" if inside is not None else "outside any subcircuit"
        first = keyword[0]
        if first in DEVICE_LETTERS:
            problems.append(f"line {number}: device {where}: {line}")
        elif inside is not None and first in PARASITIC_LETTERS and len(words) >= 3:
            continue
        else:
            problems.append(f"line {number}: unexpected text {where}: {line[:60]!r}")
    if inside is not None:
        problems.append(f"subcircuit {inside or '(unnamed)'} from line {opened_at} has no .ends")
    if found == 0:
        problems.append(f"no .subckt {cell} in the netlist")
    elif found > 1:
        problems.append(f".subckt {cell} is defined {found} times")
    return problems


def extract(gds: Path, cell: str, workdir: Path, kit: Kit, magic: str = "magic") -> str:
    """Magic's LVS-style SPICE extraction of ``cell`` from ``gds``.

    ``workdir`` is emptied first.  Raises ExtractError (a MagicError) when
    the GDS is missing, does not hold ``cell``, or no netlist is written.
    """
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ExtractError(f"no GDS {gds}")
    script = magic_run.load_gds_cell(gds, cell) + "extract all\next2spice lvs\next2spice\n"
    workdir = Path(workdir)
    try:
        magic_run.run(script, workdir, kit, magic=magic)
    except MagicError as exc:
        raise ExtractError(f"extraction of {cell} failed: {exc}") from exc
    netlist = workdir / f"{cell}.spice"
    if not netlist.is_file():
        raise ExtractError(f"magic wrote no netlist {netlist.name}, see {workdir / 'magic.log'}")
    return netlist.read_text(errors="replace")
