"""A block's xschem symbol, and the block's netlists as xschem writes them
from its schematics: the ones its build draws (iroprim.blocks.drawings)
and the committed benches in xschem/."""

from __future__ import annotations

import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import kitdevices

XSCHEM_TIMEOUT_S = 60

# Symbol drawing, xschem units
PIN_PITCH = 20
BODY_HALF_WIDTH = 40
PIN_REACH = 20


class XschemError(RuntimeError):
    pass


# Symbols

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


def symbol(name: str, pins: list[str], note: str, directions: dict[str, str] | None = None) -> str:
    """xschem symbol text of the block ``name``: a box, ``pins`` on its sides.

    A block's symbol is a primitive (the xschem manual, symbol property
    syntax): a schematic that places it netlists its instance line alone,
    and the block's netlist (netlist/<name>.spice, or the extraction) defines
    it, so a bench runs one deck on either; xschem still descends into the
    block's schematic to show it.  ``directions`` gives a pin in or out
    (inout otherwise); the symbol must match its own schematic's ipin and
    opin, or xschem refuses to netlist that schematic (exit 10, no message).
    """
    directions = directions or {}
    rows = (len(pins) + 1) // 2
    half_height = rows * PIN_PITCH // 2 + 10
    body = BODY_HALF_WIDTH
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {type=primitive",
             f'format="@name @pinlist {name}"', 'template="name=x1"', "}", "V {}", "S {}", "E {}"]
    lines += [f"L 4 {-body} {-half_height} {body} {-half_height} {{}}",
              f"L 4 {-body} {half_height} {body} {half_height} {{}}",
              f"L 4 {-body} {-half_height} {-body} {half_height} {{}}",
              f"L 4 {body} {-half_height} {body} {half_height} {{}}"]
    for pin, x, y in pin_places(pins):
        edge = body if x > 0 else -body
        lines.append(f"L 4 {edge} {y} {x} {y} {{}}")
    for pin, x, y in pin_places(pins):
        lines.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} "
                     f"{{name={pin} dir={directions.get(pin, 'inout')}}}")
    for pin, x, y in pin_places(pins):
        if x < 0:
            lines.append(f"T {{{pin}}} {-body + 5} {y - 6} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{pin}}} {body - 5} {y - 6} 0 1 0.2 0.2 {{}}")
    lines.append(f"T {{@name}} {-body} {-half_height - 25} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{{name}}} {-body} {half_height + 5} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{{escape_text(note)}}} {-body} {half_height + 25} 0 0 0.1 0.1 {{layer=8}}")
    return "\n".join(lines) + "\n"


# Netlisting

# The project's xschemrc: the kit's, with its TCP listener turned off
PROJECT_RC = Path(__file__).resolve().parents[2] / "xschem" / "xschemrc"


def rcfile() -> Path:
    return PROJECT_RC


def run_xschem(schematic: Path, out_dir: Path, name: str, kit, subckt: bool,
               home: Path, xschem: str = "xschem") -> str:
    """xschem's SPICE netlist of ``schematic``, as text.

    The schematic's own folder goes on the symbol path.  xschem runs with
    ``home`` as HOME, so no user's xschemrc reaches the netlist.
    """
    exe = shutil.which(xschem)
    if exe is None:
        raise XschemError(f"xschem not found on PATH ({xschem})")
    rc = rcfile()
    if not rc.is_file():
        raise XschemError(f"the project has no xschemrc at {rc}")
    kit_rc = kit.root / kit.name / "libs.tech" / "xschem" / "xschemrc"
    if not kit_rc.is_file():
        raise XschemError(f"the kit has no xschemrc at {kit_rc}")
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


# Build

@dataclass(frozen=True)
class Netlist:
    """One schematic of xschem/ and where its netlist goes."""

    key: str  # the key of the written file in build()'s answer
    schematic: str
    folder: str  # netlist or benches
    name: str
    subckt: bool
    first_lines: tuple[str, ...]
    appended: str = ""  # text after xschem's netlist: the cells a primitive symbol names


def build(drawn: dict[str, str], netlists: list[Netlist], out: Path, root: Path, adopt: bool,
          kit, inputs: tuple[str, ...] = ()) -> dict[str, Path]:
    """The drawn files and the netlists of ``netlists``; returns what was written.

    ``drawn`` maps a file name (a schematic or symbol the block's build
    draws) to its text.  xschem reads it, with a copy of every other
    schematic of ``netlists`` and of the committed files ``inputs`` from
    the project's xschem/, under ``out/xschem``; blocks share that folder.
    With ``adopt`` the drawn files and netlists are also written to the
    project's xschem/, netlist/ and benches/.
    """
    root, out = Path(root), Path(out)
    sources = root / "xschem"
    stage = out / "xschem"
    stage.mkdir(parents=True, exist_ok=True)
    written: dict[str, Path] = {}
    for name, text in drawn.items():
        (stage / name).write_text(text)
        written[f"drawn {name}"] = stage / name
    copied = [netlist.schematic for netlist in netlists if netlist.schematic not in drawn]
    for name in copied + list(inputs):
        if not (sources / name).is_file():
            raise XschemError(f"no {'schematic' if name.endswith('.sch') else 'file'} "
                              f"{sources / name}")
        shutil.copyfile(sources / name, stage / name)
    home = stage / "home"

    for netlist in netlists:
        text = run_xschem(stage / netlist.schematic, out / netlist.folder, netlist.name, kit,
                          netlist.subckt, home)
        written[netlist.key] = out / netlist.folder / netlist.name
        try:
            text = kitdevices.resistor_multipliers_dropped(clean(text, list(netlist.first_lines)))
        except kitdevices.KitDeviceError as exc:
            raise XschemError(f"{netlist.schematic}: {exc}") from exc
        written[netlist.key].write_text(text + netlist.appended)

    if adopt:
        for name, text in drawn.items():
            (sources / name).write_text(text)
            written[f"adopted drawn {name}"] = sources / name
        for netlist in netlists:
            target = root / netlist.folder / netlist.name
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(written[netlist.key].read_text())
            written[f"adopted_{netlist.key}"] = target
    return written


def netlisting_parser(command: str):
    """The arguments every block's netlisting command takes."""
    import argparse
    parser = argparse.ArgumentParser(prog=command)
    parser.add_argument("--out", default=Path("build"), type=Path)
    parser.add_argument("--root", default=Path("."), type=Path,
                        help="the project folder holding xschem/, netlist/ and benches/")
    parser.add_argument("--scratch", action="store_true",
                        help="write under --out only, leaving the project's files alone")
    return parser


def report_build(command: str, make) -> int:
    """Run ``make`` (returns what it wrote) and print each path; a missing
    schematic, an xschem failure or bad sizes prints why and returns 1."""
    import sys
    try:
        written = make()
    except (XschemError, ValueError) as exc:
        print(f"{command}: {exc}", file=sys.stderr)
        return 1
    for path in written.values():
        print(path)
    return 0
