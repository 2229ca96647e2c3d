"""The Primitive base class and the Tcl writer that primitives share."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import magic as magic_run
from .kit import Kit, load


class SizeError(ValueError):
    """A size the kit or the library cannot draw."""


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"inverted box {self}")

    def grow(self, d: float) -> "Box":
        return Box(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)

    def union(self, other: "Box") -> "Box":
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))

    @property
    def width(self) -> float:
        return self.x1 - self.x0

    @property
    def height(self) -> float:
        return self.y1 - self.y0


def fmt(value: float) -> str:
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


class Tcl:
    """Magic Tcl, one command a line, all sizes in um."""

    def __init__(self):
        self.lines: list[str] = []

    def add(self, line: str = ""):
        self.lines.append(line)

    def comment(self, text: str):
        self.lines.append(f"# {text}")

    def rect(self, layer: str, box: Box):
        self.lines.append(f"box values {fmt(box.x0)}um {fmt(box.y0)}um {fmt(box.x1)}um {fmt(box.y1)}um")
        self.lines.append(f"paint {layer}")

    def pin(self, name: str, layer: str, box: Box, index: int):
        self.lines.append(f"box values {fmt(box.x0)}um {fmt(box.y0)}um {fmt(box.x1)}um {fmt(box.y1)}um")
        self.lines.append(f"label {name} c {layer}")
        self.lines.append(f"port make {index + 1}")
        self.lines.append(f"port {name} use signal")
        self.lines.append(f"port {name} class inout")

    def text(self) -> str:
        return "\n".join(self.lines) + "\n"


class Primitive:
    """A cell the library draws: params, pins, a subcircuit and Magic Tcl.

    Subclasses give ``name``, ``pins()``, ``devices()`` (the subcircuit's
    body lines), ``draw(tcl)`` (paint in the current cell) and
    ``pin_boxes()`` (pin name to layer and box).  A block that places the
    cell draws it without its labels, so that two instances' pins of one
    name do not join.
    """

    def __init__(self, kit: Kit | None = None):
        self.kit = kit or load()

    @property
    def name(self) -> str:
        raise NotImplementedError

    @property
    def params(self) -> dict:
        raise NotImplementedError

    def pins(self) -> list[str]:
        raise NotImplementedError

    def devices(self) -> list[str]:
        raise NotImplementedError

    def draw(self, tcl: Tcl):
        raise NotImplementedError

    def pin_boxes(self) -> dict[str, tuple[str, Box]]:
        raise NotImplementedError

    def label_pins(self, tcl: Tcl):
        boxes = self.pin_boxes()
        for index, pin in enumerate(self.pins()):
            layer, box = boxes[pin]
            tcl.pin(pin, layer, box, index)

    def spice(self) -> str:
        lines = [f"* {self.name}: {type(self).__name__} " + " ".join(
            f"{key}={value}" for key, value in self.params.items()),
            f".subckt {self.name} {' '.join(self.pins())}"]
        lines += self.devices()
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def tcl(self) -> str:
        tcl = Tcl()
        tcl.add("drc off")
        tcl.add("snap internal")
        tcl.add(f"cellname rename (UNNAMED) {self.name}")
        tcl.add(f"load {self.name} -silent")
        self.draw(tcl)
        self.label_pins(tcl)
        tcl.add(f"load {self.name}")
        tcl.add("select top cell")
        tcl.add(f"gds write {self.name}.gds")
        return tcl.text()

    def build(self, out_dir: Path) -> Path:
        """Write ``out_dir/NAME.gds`` through Magic; the run folder is ``out_dir/run/NAME``."""
        out_dir = Path(out_dir)
        gds = magic_run.run(self.tcl(), out_dir / "run" / self.name, self.kit,
                            gds_name=f"{self.name}.gds")
        target = out_dir / f"{self.name}.gds"
        target.write_bytes(gds.read_bytes())
        return target
