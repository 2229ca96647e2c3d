"""The LNA core's role cells from the sizes file, its schematic drawn with the
kit's device symbols from them, and the core's netlist and study bench as
xschem writes them.

    python -m iroprim.blocks.lna_core --sizes design/sizes.json --out build [--scratch]
"""

from __future__ import annotations

import json
import math
import sys
from pathlib import Path

from .. import kit as k
from ..cell import Primitive, fmt
from ..primitives.mim_array import MimArray
from ..primitives.resistor_array import ResistorArray
from ..primitives.rf_transistor import RFTransistor
from . import kitdevices, schematic
from .drawings import Group, block_sheet
from .schematic import Netlist, XschemError, label

PINS = ("vdd", "vss", "rfin", "rfout", "vbp", "gp", "x", "vpw", "vnp")
ROLES = ("mn", "mp", "rf", "rb", "cin", "ccp")
CELL = "lna_core"
COMMAND = "python -m iroprim.blocks.lna_core"

# Where each role's numbers sit in the sizes file, and which it needs
ROLE_KEYS = {
    "mn": ("devices", ("w", "l", "fingers")),
    "mp": ("devices", ("w", "l", "fingers")),
    "rf": ("passives", ("width", "length", "units", "connection")),
    "rb": ("passives", ("width", "length", "units", "connection")),
    "cin": ("passives", ("w", "l", "columns", "rows")),
    "ccp": ("passives", ("w", "l", "columns", "rows")),
}
COUNTS = ("fingers", "units", "columns", "rows")

# Bench devices outside the core: the sink and the mirror's diode
BENCH_DEVICES = ("sink", "diode")

SCHEMATIC = "lna_core.sch"
SYMBOL = "lna_core.sym"
BENCH = "tb_core_study.sch"
BENCH_NETLIST = "core_study.spice"

# Each role's pins on the core's nets
NETS = {
    "mn": {"d": "rfout", "g": "x", "s": "vss", "b": "vpw", "nw": "vdd", "sub": "vss"},
    "mp": {"d": "rfout", "g": "gp", "s": "vdd", "b": "vnp", "sub": "vss"},
    "rf": {"a": "rfout", "b": "x", "sub": "vss"},
    "rb": {"a": "vbp", "b": "gp", "sub": "vss"},
    "cin": {"top": "rfin", "bottom": "x"},
    "ccp": {"top": "x", "bottom": "gp"},
}
# Inputs and the output; the rest are inout
PIN_DIRECTIONS = {"rfin": "in", "vbp": "in", "vpw": "in", "vnp": "in", "rfout": "out"}
# The schematic by function (the architecture, section 1.1)
GROUPS = (
    Group("The stage: MP over MN, one current, gm = gmn + gmp", ("mp", "mn"), 1, 0),
    Group("Input: CIN from rfin to x, CCP from x to MP's gate gp", ("cin", "ccp"), 2, 1),
    Group("Shunt feedback: RF from rfout to x", ("rf",), 4, 1),
    Group("MP's gate bias: RB from the mirror's vbp to gp", ("rb",), 2, 1),
)


class SizesError(ValueError):
    """A sizes file or dict that lacks or garbles a number the core needs."""


# Sizes

def load_sizes(path: Path) -> dict:
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError as exc:
        raise SizesError(f"no sizes file {path}") from exc
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise SizesError(f"{path} is not JSON: {exc}") from exc
    if not isinstance(data, dict):
        raise SizesError(f"{path} holds no JSON object")
    return data


def entry(sizes: dict, group: str, name: str) -> dict:
    if not isinstance(sizes, dict) or not isinstance(sizes.get(group), dict):
        raise SizesError(f"sizes have no {group!r} object")
    value = sizes[group].get(name)
    if not isinstance(value, dict):
        raise SizesError(f"sizes give no {group}.{name}")
    return value


def number(values: dict, where: str, key: str) -> float | int:
    if key not in values:
        raise SizesError(f"sizes {where} lack {key!r}")
    value = values[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizesError(f"sizes {where}.{key} is {value!r}, not a number")
    if key in COUNTS:
        if value != int(value):
            raise SizesError(f"sizes {where}.{key} is {value!r}, not a whole count")
        return int(value)
    return float(value)


def role_sizes(sizes: dict, role: str) -> dict:
    """The numbers of one role, checked for presence and type."""
    if role not in ROLE_KEYS:
        raise SizesError(f"{role!r} is not a role of {CELL} ({', '.join(ROLES)})")
    group, keys = ROLE_KEYS[role]
    values = entry(sizes, group, role)
    where = f"{group}.{role}"
    found = {}
    for key in keys:
        if key == "connection":
            if not isinstance(values.get(key), str):
                raise SizesError(f"sizes {where} lack a 'connection' string")
            found[key] = values[key]
        else:
            found[key] = number(values, where, key)
    return found


def role_cells(sizes: dict, kit=None, by_role: bool = True) -> dict[str, Primitive]:
    """Each role of the core as a library primitive named ``lna_core_<role>``,
    or by its size when ``by_role`` is off (the primitive library's cells)."""
    kit = kit or k.load()
    cells: dict[str, Primitive] = {}
    for role in ROLES:
        values = role_sizes(sizes, role)
        name = f"{CELL}_{role}" if by_role else None
        if role == "mn":
            cells[role] = RFTransistor(k.NFET_LVT, values["w"], values["l"], values["fingers"],
                                       deep_nwell=True, name=name, kit=kit)
        elif role == "mp":
            cells[role] = RFTransistor(k.PFET, values["w"], values["l"], values["fingers"],
                                       name=name, kit=kit)
        elif role in ("rf", "rb"):
            cells[role] = ResistorArray(values["width"], values["length"], values["units"],
                                        values["connection"], name=name, kit=kit)
        else:
            cells[role] = MimArray(values["w"], values["l"], values["columns"], values["rows"],
                                   name=name, kit=kit)
    return cells


def subcircuits(cells: dict[str, Primitive]) -> str:
    """Every role's subcircuit, in role order."""
    return "".join(cells[role].spice() for role in ROLES)


def devices(cells: dict[str, Primitive]) -> dict[str, list[kitdevices.Device]]:
    """Each role's kit symbols on the core's nets."""
    found = {}
    for role in ROLES:
        cell = cells[role]
        if set(NETS[role]) != set(cell.pins()):
            raise SizesError(f"{role}: the table's pins {sorted(NETS[role])} are not {cell.pins()}")
        found[role] = kitdevices.cell_devices(role, cell, [NETS[role][pin] for pin in cell.pins()])
    return found


def role_netlist(cells: dict[str, Primitive]) -> str:
    """The core as role subcircuits placed on its nets: the same circuit as
    the schematic's, written the library's way (a test holds the two equal)."""
    lines = [f".subckt {CELL} {' '.join(PINS)}"]
    lines += [f"x{role} {' '.join(NETS[role][pin] for pin in cells[role].pins())} {cells[role].name}"
              for role in ROLES]
    return subcircuits(cells) + "\n".join(lines + [".ends"]) + "\n"


def drawing(cells: dict[str, Primitive], note: str) -> str:
    """The core's schematic: the kit's symbols by function, title and pins."""
    return block_sheet(f"{CELL}: current-reused stage with shunt feedback", note, PINS,
                       PIN_DIRECTIONS, GROUPS, devices(cells))


def symbol_text(note: str) -> str:
    return schematic.symbol(CELL, list(PINS), f"the core lna_core; {note}", PIN_DIRECTIONS)


def study_params(sizes: dict, corner: str) -> str:
    """The .param lines that the study bench reads, at ``corner``."""
    lines = []
    for device in BENCH_DEVICES:
        values = entry(sizes, "devices", device)
        where = f"devices.{device}"
        w, l, fingers = (number(values, where, key) for key in ("w", "l", "fingers"))
        lines.append(f".param {device}_w={fmt(w)} {device}_l={fmt(l)} {device}_nf={fingers}")
    bias = sizes.get("bias")
    if not isinstance(bias, dict):
        raise SizesError("sizes have no 'bias' object")
    vpw, vnp = number(bias, "bias", "vpw"), number(bias, "bias", "vnp")
    # the wells that the bias cell's generators make at this corner, where
    # the study has them
    wells = bias.get("wells")
    if wells is not None:
        if not isinstance(wells, dict) or not isinstance(wells.get(corner), dict):
            raise SizesError(f"sizes bias.wells give no wells at {corner}")
        vpw = number(wells[corner], f"bias.wells.{corner}", "vpw")
        vnp = number(wells[corner], f"bias.wells.{corner}", "vnp")
    currents = bias.get("iref_ua")
    if not isinstance(currents, dict) or corner not in currents:
        raise SizesError(f"sizes bias.iref_ua give no current at {corner}")
    iref = number(currents, "bias.iref_ua", corner)
    lines.append(f".param iref={iref:g}u vpw={fmt(vpw)} vnp={fmt(vnp)}")
    return "\n".join(lines) + "\n"


# Netlisting

def build(sizes_path: Path, out: Path, root: Path, adopt: bool, kit=None) -> dict[str, Path]:
    """Symbols, the core's netlist and the study bench; returns what was written
    (see schematic.build)."""
    kit = kit or k.load()
    cells = role_cells(load_sizes(sizes_path), kit)
    sizes_label = label(sizes_path, Path(root))
    note = f"generated by {COMMAND} --sizes {sizes_label}"
    netlists = [
        Netlist("netlist", SCHEMATIC, "netlist", f"{CELL}.spice", True,
                (f"* {CELL}: netlisted from xschem/{SCHEMATIC} by {COMMAND} --sizes {sizes_label}",)),
        Netlist("bench", BENCH, "benches", BENCH_NETLIST, False,
                ("* LNA core study bench: operating point, gain, match and noise of lna_core",
                 f"* netlisted from xschem/{BENCH} by {COMMAND}")),
    ]
    drawn = {SCHEMATIC: drawing(cells, note), SYMBOL: symbol_text(note)}
    return schematic.build(drawn, netlists, out, root, adopt, kit)


def main(argv=None) -> int:
    parser = schematic.netlisting_parser(COMMAND)
    parser.add_argument("--sizes", default=Path("design/sizes.json"), type=Path)
    args = parser.parse_args(argv)
    return schematic.report_build(
        COMMAND, lambda: build(args.sizes, args.out, args.root, adopt=not args.scratch))


if __name__ == "__main__":
    sys.exit(main())
