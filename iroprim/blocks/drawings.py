"""xschem schematics of the blocks, drawn with the kit's own device symbols.

Each block's build writes its schematic from the same tables that draw its
layout (iroprim.blocks.kitdevices reads the role cells' devices), beside
its netlist, and netlists it with xschem.  A device's pins reach its nets
through a short wire and a net label; the devices are placed by function,
each group under a heading, with the block's title and pin list on the left.
"""

from __future__ import annotations

from dataclasses import dataclass

from .kitdevices import Device
from .schematic import escape_text as block
from .schematic import pin_places

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# Pin ends of the kit's symbols, relative to the origin, and the way each
# pin's wire leaves it: (dx, dy) of the wire's far end
PIN_ENDS = {
    "sky130_fd_pr/nfet_01v8_lvt.sym": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "sky130_fd_pr/pfet_01v8.sym": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "sky130_fd_pr/cap_mim_m3_1.sym": {"c0": (0, -30), "c1": (0, 30)},
    "resistor": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
}
# A wire's far end, from its pin end: up, down, left, or (a transistor's
# body) right along the body line, past the symbol's own texts
LEADS = {"D": None, "S": None, "G": (-20, 0), "B": (150, 0), "c0": None, "c1": None}
RESISTOR_BODY_LEAD = (-20, 0)
LEAD_UP_DOWN = 20


def prop(**values) -> str:
    """A property block; values with spaces, quotes or newlines are quoted."""
    parts = []
    for key, value in values.items():
        value = str(value)
        if any(c in value for c in ' "\n=\\'):
            value = '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
        parts.append(f"{key}={value}")
    return "{" + block(" ".join(parts)) + "}"


# A frame round the drawing: xschem fits a picture to its objects but not
# to every text, so the frame keeps titles and labels inside it.  A text's
# width is taken as this many units a character at size 1.
CHAR_WIDTH = 25
FRAME_MARGIN = 60
SYMBOL_REACH = 160


class Drawing:
    def __init__(self, frame: bool = False):
        self.lines: list[str] = []
        self.labels = 0
        self.frame = frame
        self.bounds: list[float] | None = None

    def _reach(self, x0: float, y0: float, x1: float, y1: float):
        if self.bounds is None:
            self.bounds = [x0, y0, x1, y1]
        else:
            self.bounds = [min(self.bounds[0], x0), min(self.bounds[1], y0),
                           max(self.bounds[2], x1), max(self.bounds[3], y1)]

    def place(self, symbol: str, x: int, y: int, rotation: int = 0, flip: int = 0, **values):
        self.lines.append(f"C {{{symbol}}} {x} {y} {rotation} {flip} {prop(**values)}")
        self._reach(x - SYMBOL_REACH, y - SYMBOL_REACH, x + SYMBOL_REACH, y + SYMBOL_REACH)

    def label(self, x: int, y: int, net: str, right: bool = False):
        width = len(net) * 0.33 * CHAR_WIDTH + 10
        self._reach(x - (0 if right else width), y - 10, x + (width if right else 0), y + 10)
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {int(right)} "
                          f"{prop(name=f'l{self.labels}', sig_type='std_logic', lab=net)}")

    def wire(self, x0: int, y0: int, x1: int, y1: int):
        self.lines.append(f"N {x0} {y0} {x1} {y1} {{}}")
        self._reach(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def text(self, x: int, y: int, words: str, size: float = 0.3, layer: int | None = None):
        longest = max(len(line) for line in words.splitlines() or [""])
        self._reach(x, y, x + longest * size * CHAR_WIDTH, y + 50 * size * len(words.splitlines() or [""]))
        style = "{}" if layer is None else f"{{layer={layer}}}"
        self.lines.append(f"T {{{block(words)}}} {x} {y} 0 0 {size} {size} {style}")

    def two_pin(self, symbol: str, x: int, y: int, top: str, bottom: str, **values):
        self.place(symbol, x, y, **values)
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)

    def mos(self, kind: str, x: int, y: int, nets: dict, **values):
        """A bench's own transistor: the kit's nfet_01v8_lvt or pfet_01v8
        symbol, a label on each pin."""
        symbol = f"sky130_fd_pr/{kind}_01v8{'_lvt' if kind == 'nfet' else ''}.sym"
        self.place(symbol, x, y, **values)
        for pin, (dx, dy) in PIN_ENDS[symbol].items():
            self.label(x + dx, y + dy, nets[pin], right=dx > 0)

    def block(self, cell: str, pins, nets, x: int, y: int, name: str):
        """A block's own symbol ``<cell>.sym`` at (x, y), a label of its net on
        each pin (iroprim.blocks.schematic draws the symbol's pins there)."""
        self.place(f"{cell}.sym", x, y, name=name)
        by_pin = dict(zip(pins, nets))
        for pin, dx, dy in pin_places(list(pins)):
            self.label(x + dx, y + dy, by_pin[pin], right=dx > 0)

    def device(self, device: Device, x: int, y: int):
        """A kit symbol at (x, y), each pin wired out to a label of its net.
        A resistor is mirrored top to bottom (rotated half a turn and
        flipped), so that its first terminal, on the kit's pin M, is on top."""
        symbol = device.symbol.symbol
        resistor = device.symbol.count_key is None
        self.place(symbol, x, y, rotation=2 if resistor else 0, flip=1 if resistor else 0,
                   **device.properties())
        ends = PIN_ENDS["resistor" if resistor else symbol]
        for pin, net in zip(device.symbol.pins, device.nets):
            px, py = ends[pin]
            if resistor:
                py = -py
                lead = RESISTOR_BODY_LEAD if pin == "B" else None
            else:
                lead = LEADS[pin]
            lead = lead or (0, LEAD_UP_DOWN if py > 0 else -LEAD_UP_DOWN)
            fx, fy = px + lead[0], py + lead[1]
            self.wire(x + px, y + py, x + fx, y + fy)
            self.label(x + fx, y + fy, net, right=fx >= 0)

    def pins(self, x: int, y: int, pins, directions: dict[str, str]):
        """The block's pins in a column: ipin, opin or iopin as ``directions``
        gives each in, out or neither (the block symbol's own table)."""
        self.text(x - 20, y - 60, "pins", 0.3)
        for index, pin in enumerate(pins):
            kind = {"in": "ipin", "out": "opin"}.get(directions.get(pin, ""), "iopin")
            self.place(f"{kind}.sym", x, y + index * 40, name=f"p{index + 1}", lab=pin)

    def write_text(self) -> str:
        lines = list(self.lines)
        if self.frame and self.bounds is not None:
            x0, y0, x1, y1 = (round(self.bounds[0] - FRAME_MARGIN), round(self.bounds[1] - FRAME_MARGIN),
                              round(self.bounds[2] + FRAME_MARGIN), round(self.bounds[3] + FRAME_MARGIN))
            lines += [f"L 4 {x0} {y0} {x1} {y0} {{}}", f"L 4 {x1} {y0} {x1} {y1} {{}}",
                      f"L 4 {x1} {y1} {x0} {y1} {{}}", f"L 4 {x0} {y1} {x0} {y0} {{}}"]
        return HEADER + "\n".join(lines) + "\n"

    def write(self, path):
        path.write_text(self.write_text())


@dataclass(frozen=True)
class Group:
    """Devices drawn together under a heading: the roles in reading order,
    ``columns`` symbols a row, in the drawing's column ``place``."""

    heading: str
    roles: tuple[str, ...]
    columns: int
    place: int = 0


PITCH_X = 340
PITCH_Y = 170
HEADING_GAP = 110
HEADING_SIZE = 0.35
GROUP_GAP = 120
LEFT = 300
TOP = -300


def groups(drawing: Drawing, table: tuple[Group, ...], devices: dict[str, list[Device]]):
    """Each group's devices in rows under its heading, the groups of one
    place stacked down the page and the places side by side; every role of
    ``devices`` must stand in exactly one group."""
    placed = [role for group in table for role in group.roles]
    if sorted(placed) != sorted(devices) or len(set(placed)) != len(placed):
        raise ValueError(f"the drawing's groups hold the roles {sorted(placed)}, "
                         f"not each of {sorted(devices)} once")
    widths: dict[int, float] = {}
    for group in table:
        heading = len(group.heading) * HEADING_SIZE * CHAR_WIDTH
        widths[group.place] = max(widths.get(group.place, 0), group.columns * PITCH_X, heading)
    lefts, x = {}, LEFT
    for place in sorted(widths):
        lefts[place] = x
        x += round(widths[place]) + GROUP_GAP
    tops = {place: TOP for place in widths}
    for group in table:
        x0, y0 = lefts[group.place], tops[group.place]
        drawing.text(x0, y0, group.heading, HEADING_SIZE, layer=8)
        symbols = [device for role in group.roles for device in devices[role]]
        for index, device in enumerate(symbols):
            row, column = divmod(index, group.columns)
            drawing.device(device, x0 + 60 + column * PITCH_X, y0 + HEADING_GAP + row * PITCH_Y)
        rows = -(-len(symbols) // group.columns)
        tops[group.place] = y0 + HEADING_GAP + rows * PITCH_Y + GROUP_GAP - 60


def block_sheet(title: str, note: str, pins, directions: dict[str, str], table: tuple[Group, ...],
                devices: dict[str, list[Device]]) -> str:
    """A block's schematic: its title, the note that names its generator,
    its pin list, and its devices in ``table``'s groups."""
    sheet = Drawing(frame=True)
    sheet.text(-200, -460, title, 0.5)
    sheet.text(-200, -400, f"drawn from the role cells' tables, {note}", 0.25, layer=8)
    sheet.pins(-200, -280, pins, directions)
    groups(sheet, table, devices)
    return sheet.write_text()
