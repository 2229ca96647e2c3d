"""The LNA core's role cells from the sizes file, their xschem symbols, and the
core's netlist and study bench as xschem writes them.

    python -m iroprim.blocks.lna_core --sizes design/sizes.json --out build [--scratch]
"""

from __future__ import annotations

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

from .. import kit as k
from ..cell import Primitive, fmt
from ..primitives.mim_array import MimArray
from ..primitives.resistor_array import ResistorArray
from ..primitives.rf_transistor import RFTransistor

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
BENCH = "tb_core_study.sch"
BENCH_NETLIST = "core_study.spice"
XSCHEM_TIMEOUT_S = 60

# Symbol drawing, xschem units
PIN_PITCH = 20
BODY_HALF_WIDTH = 40
PIN_REACH = 20


class SizesError(ValueError):
    """A sizes file or dict that lacks or garbles a number the core needs."""


class XschemError(RuntimeError):
    pass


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
    currents = bias.get("iref_ua")
    if not isinstance(currents, dict) or corner not in currents:
        raise SizesError(f"sizes bias.iref_ua give no current at {corner}")
    iref = number(currents, "bias.iref_ua", corner)
    lines.append(f".param iref={iref:g}u vpw={fmt(vpw)} vnp={fmt(vnp)}")
    return "\n".join(lines) + "\n"


# xschem symbols

def escape(text: str) -> str:
    """A double-quoted attribute value inside an xschem property block."""
    quoted = text.replace("\\", "\\\\").replace('"', '\\"')
    return quoted.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def escape_text(text: str) -> str:
    """Text of a T line, inside its braces."""
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def pin_places(pins: list[str]) -> list[tuple[str, int, int]]:
    """(pin, x, y) of each pin end: the first half down the left side, the rest down the right."""
    left = pins[:(len(pins) + 1) // 2]
    right = pins[len(left):]
    reach = BODY_HALF_WIDTH + PIN_REACH
    places = []
    for side, column in ((-1, left), (1, right)):
        top = -(len(column) - 1) * PIN_PITCH // 2
        for index, pin in enumerate(column):
            places.append((pin, side * reach, top + index * PIN_PITCH))
    return places


def symbol(name: str, pins: list[str], spice: str | None, note: str) -> str:
    """xschem symbol text: a box, ``pins`` on its sides, emitting ``name`` as the subcircuit.

    With ``spice`` the symbol carries that subcircuit (spice_sym_def), so a
    netlist of any schematic that places it defines it too.
    """
    rows = (len(pins) + 1) // 2
    half_height = rows * PIN_PITCH // 2 + 10
    body = BODY_HALF_WIDTH
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {type=subcircuit",
             f'format="@name @pinlist {name}"', 'template="name=x1"']
    if spice is not None:
        lines.append(f'spice_sym_def="{escape(spice.rstrip(chr(10)))}"')
    lines += ["}", "V {}", "S {}", "E {}"]
    lines += [f"L 4 {-body} {-half_height} {body} {-half_height} {{}}",
              f"L 4 {-body} {half_height} {body} {half_height} {{}}",
              f"L 4 {-body} {-half_height} {-body} {half_height} {{}}",
              f"L 4 {body} {-half_height} {body} {half_height} {{}}"]
    for pin, x, y in pin_places(pins):
        edge = body if x > 0 else -body
        lines.append(f"L 4 {edge} {y} {x} {y} {{}}")
    for pin, x, y in pin_places(pins):
        lines.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={pin} dir=inout}}")
    for pin, x, y in pin_places(pins):
        if x < 0:
            lines.append(f"T {{{pin}}} {-body + 5} {y - 6} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{pin}}} {body - 5} {y - 6} 0 1 0.2 0.2 {{}}")
    lines.append(f"T {{@name}} {-body} {-half_height - 25} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{{name}}} {-body} {half_height + 5} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{{escape_text(note)}}} {-body} {half_height + 25} 0 0 0.1 0.1 {{layer=8}}")
    return "\n".join(lines) + "\n"


def role_symbol(cell: Primitive, note: str) -> str:
    return symbol(cell.name, list(cell.pins()), cell.spice(), note)


def write_symbols(cells: dict[str, Primitive], folder: Path, note: str) -> list[Path]:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for role in ROLES:
        path = folder / f"{cells[role].name}.sym"
        path.write_text(role_symbol(cells[role], note))
        written.append(path)
    return written


# Netlisting

def rcfile(kit) -> Path:
    return kit.root / kit.name / "libs.tech" / "xschem" / "xschemrc"


def run_xschem(schematic: Path, out_dir: Path, name: str, kit, subckt: bool,
               home: Path, xschem: str = "xschem") -> str:
    """xschem's SPICE netlist of ``schematic``, as text.

    The schematic's own folder goes on the symbol path.  xschem runs with
    ``home`` as HOME, so no user's xschemrc reaches the netlist.
    """
    exe = shutil.which(xschem)
    if exe is None:
        raise XschemError(f"xschem not found on PATH ({xschem})")
    rc = rcfile(kit)
    if not rc.is_file():
        raise XschemError(f"the kit has no xschemrc at {rc}")
    schematic = Path(schematic).resolve()
    if not schematic.is_file():
        raise XschemError(f"no schematic {schematic}")
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / name
    target.unlink(missing_ok=True)
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    setup = (f"set undo_type memory; set top_is_subckt {int(subckt)}; "
             f"append XSCHEM_LIBRARY_PATH {{:{schematic.parent}}}")
    env = {"PATH": os.environ.get("PATH", ""), "HOME": str(home.resolve()),
           "PDK_ROOT": str(kit.root), "PDK": kit.name}
    command = [exe, "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl", setup,
               "-o", str(out_dir), "-N", name, str(schematic)]
    try:
        done = subprocess.run(command, cwd=out_dir, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, timeout=XSCHEM_TIMEOUT_S, env=env)
    except subprocess.TimeoutExpired as exc:
        raise XschemError(f"xschem timed out after {XSCHEM_TIMEOUT_S} s on {schematic.name}") from exc
    log = schematic.parent / f"{Path(name).stem}.xschem.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise XschemError(f"xschem exited with {done.returncode} on {schematic.name}, see {log}")
    if not target.is_file():
        raise XschemError(f"xschem wrote no {target}, see {log}")
    text = target.read_text()
    if "IS MISSING" in text:
        raise XschemError(f"{target} names a missing symbol")
    return text


def clean(text: str, first_lines: list[str]) -> str:
    """The netlist with xschem's path comments dropped and ``first_lines`` on top."""
    kept = [line for line in text.splitlines()
            if not line.startswith(("** sch_path:", "** sym_path:"))]
    while kept and not kept[0].strip():
        kept.pop(0)
    return "\n".join(first_lines + kept) + "\n"


def label(path: Path, root: Path) -> str:
    path = Path(path)
    try:
        return path.resolve().relative_to(root.resolve()).as_posix()
    except ValueError:
        return path.name


def build(sizes_path: Path, out: Path, root: Path, adopt: bool, kit=None) -> dict[str, Path]:
    """Symbols, the core's netlist and the study bench; returns what was written.

    xschem reads a copy of the schematics beside the freshly written
    symbols under ``out/xschem``.  With ``adopt`` the symbols and both
    netlists are also written to the project's xschem/, netlist/ and benches/.
    """
    kit = kit or k.load()
    root, out = Path(root), Path(out)
    sources = root / "xschem"
    cells = role_cells(load_sizes(sizes_path), kit)
    sizes_label = label(sizes_path, root)
    note = f"generated by {COMMAND} --sizes {sizes_label}"

    stage = out / "xschem"
    if stage.exists():
        shutil.rmtree(stage)
    stage.mkdir(parents=True)
    write_symbols(cells, stage, note)
    for name in (SCHEMATIC, BENCH):
        if not (sources / name).is_file():
            raise XschemError(f"no schematic {sources / name}")
        shutil.copyfile(sources / name, stage / name)
    home = stage / "home"

    core = run_xschem(stage / SCHEMATIC, out / "netlist", f"{CELL}.spice", kit, True, home)
    core = clean(core, [f"* {CELL}: netlisted from xschem/{SCHEMATIC} by {COMMAND} "
                        f"--sizes {sizes_label}"])
    bench = run_xschem(stage / BENCH, out / "benches", BENCH_NETLIST, kit, False, home)
    bench = clean(bench, ["* LNA core study bench: operating point, gain, match and noise of lna_core",
                          f"* netlisted from xschem/{BENCH} by {COMMAND}"])
    written = {"netlist": out / "netlist" / f"{CELL}.spice",
               "bench": out / "benches" / BENCH_NETLIST}
    written["netlist"].write_text(core)
    written["bench"].write_text(bench)

    if adopt:
        write_symbols(cells, sources, note)
        for key, folder in (("netlist", "netlist"), ("bench", "benches")):
            target = root / folder / written[key].name
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(written[key].read_text())
            written[f"adopted_{key}"] = target
    return written


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--sizes", default=Path("design/sizes.json"), type=Path)
    parser.add_argument("--out", default=Path("build"), type=Path)
    parser.add_argument("--root", default=Path("."), type=Path,
                        help="the project folder holding xschem/, netlist/ and benches/")
    parser.add_argument("--scratch", action="store_true",
                        help="write under --out only, leaving the project's files alone")
    args = parser.parse_args(argv)
    try:
        written = build(args.sizes, args.out, args.root, adopt=not args.scratch)
    except (SizesError, XschemError, ValueError) as exc:
        print(f"{COMMAND}: {exc}", file=sys.stderr)
        return 1
    for path in written.values():
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
