"""Corners of the specification's table, read from the locked limits file,
and the ngspice header that puts a deck at one of them.

The header is composed as sign-off composes its own: the kit's continuous
models with the corner's FET, resistor and capacitor parameter files.
"""

from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..kit import Kit

LIMITS = Path("signoff/lna.limits.toml")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typical", "high", "low")
NOMINAL = "nom"


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise CornerError(f"corner {self.name}: process {self.process!r} is not one of {PROCESSES}")
        for what, value in (("res", self.res), ("cap", self.cap)):
            if value not in PASSIVES:
                raise CornerError(f"corner {self.name}: {what} {value!r} is not one of {PASSIVES}")

    @property
    def res_file(self) -> str:
        return "nom" if self.res == "typical" else self.res

    @property
    def cap_file(self) -> str:
        return "nom" if self.cap == "typical" else self.cap


def load(path: Path = LIMITS, root: Path | None = None) -> list[Corner]:
    """Every [[corner]] of a limits file, in its order."""
    path = Path(root or ".") / path
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError as exc:
        raise CornerError(f"no limits file {path}") from exc
    except tomllib.TOMLDecodeError as exc:
        raise CornerError(f"{path}: {exc}") from exc
    entries = data.get("corner")
    if not entries:
        raise CornerError(f"{path} lists no [[corner]]")
    corners = []
    for entry in entries:
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                  float(entry["temp"]), entry.get("res", "typical"),
                                  entry.get("cap", "typical")))
        except KeyError as exc:
            raise CornerError(f"{path}: a corner lacks {exc}") from exc
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise CornerError(f"{path}: a corner name is given twice")
    return corners


def by_name(corners: list[Corner], name: str) -> Corner:
    for corner in corners:
        if corner.name == name:
            return corner
    raise CornerError(f"no corner {name}")


def rescap_file(corner: Corner) -> str:
    res = {"nom": "typical"}.get(corner.res_file, corner.res_file)
    cap = {"nom": "typical"}.get(corner.cap_file, corner.cap_file)
    return f"res_{res}__cap_{cap}"


def header(corner: Corner, kit: Kit, seed: int = 1, before_models: str = "") -> str:
    """Model includes, temperature and supply for a deck at ``corner``.

    ``before_models`` goes after the parameter files and before the kit's
    subcircuits, where a definition of the same name takes precedence.
    """
    combined = kit.root / kit.name / "libs.tech" / "combined"
    if not combined.is_dir():
        raise CornerError(f"the kit has no combined models at {combined}")
    continuous = combined / "continuous"
    process = corner.process
    lines = [f"* at {corner.name}: {process}, {corner.vdd:g} V, {corner.temp:g} C, "
             f"res {corner.res}, cap {corner.cap}",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
             ".param process_mc_factor=1 mismatch_factor=1"]
    includes = [continuous / f"parameters_fet_{process}.spice",
                continuous / f"parameters_res_{corner.res_file}.spice",
                continuous / f"parameters_cap_{corner.cap_file}.spice"]
    includes += [continuous / f"models_{part}.spice"
                 for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    includes += [combined / "corners" / f"{process}.spice",
                 combined / "corners" / process / "specialized_cells.spice",
                 combined / "rescap" / f"{rescap_file(corner)}.spice",
                 combined / "rescap" / f"{rescap_file(corner)}__lin.spice"]
    for index, path in enumerate(includes):
        if not path.is_file():
            raise CornerError(f"the kit has no {path}")
        if index == 3 and before_models:
            lines.append(before_models.rstrip("\n"))
        lines.append(f".include {path}")
    lines += [f".option seed={seed}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"
