"""PNG pictures of the blocks' schematics for docs/, exported by xschem.

    python -m iroprim.blocks.pictures [--out docs] [--root .]    (make pictures)

xschem writes each committed schematic of xschem/ as SVG, in its light
colours and under the project's xschemrc; ImageMagick rasterises the SVG.
ImageMagick's own SVG reader stops on xschem's CSS classes ("vector
graphics nested too deeply"), so each element takes its class's style
inline first (``inline_styles``).
"""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from .. import kit as k
from .schematic import rcfile

SCHEMATICS = ("lna_core.sch", "lna_bias.sch", "lna.sch")
# pixels: the SVG page is 1000 x 700 points, so 300 dpi gives about 3100 x 2200
DENSITY = 300
TIMEOUT_S = 120
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"


class PictureError(RuntimeError):
    pass


def picture_name(schematic: str) -> str:
    return f"schematic_{Path(schematic).stem}.png"


CLASS_RULE = re.compile(r"\.(l\d+)\s*\{([^}]*)\}")
TAG = re.compile(r"<(\w+)([^<>]*)>")


def inline_styles(text: str) -> str:
    """``text`` (xschem's SVG) with its <style> block gone and each
    element's class written as its style, before any style of its own.
    An SVG without a style block, or an element of a class the block does
    not define, raises PictureError."""
    found = re.search(r"<style[^>]*>(.*?)</style>", text, flags=re.S)
    if not found:
        raise PictureError("the SVG has no <style> block to take the classes from")
    rules = {name: " ".join(body.split()) for name, body in CLASS_RULE.findall(found.group(1))}
    if not rules:
        raise PictureError("the SVG's <style> block defines no class")
    body = text[:found.start()] + text[found.end():]

    def one(tag: re.Match) -> str:
        whole, name, attributes = tag.group(0), tag.group(1), tag.group(2)
        used = re.search(r'\sclass="([^"]*)"', attributes)
        if not used:
            return whole
        if used.group(1) not in rules:
            raise PictureError(f"an element of class {used.group(1)!r}, which the SVG does not define")
        attributes = attributes.replace(used.group(0), "", 1)
        style = rules[used.group(1)]
        own = re.search(r'\sstyle="([^"]*)"', attributes)
        if own:
            attributes = attributes.replace(own.group(0), "", 1)
            style = f"{style} {own.group(1)}"
        return f'<{name} style="{style}"{attributes}>'

    return TAG.sub(one, body)


def _run(command: list[str], env: dict, what: str):
    try:
        done = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=TIMEOUT_S, env=env)
    except FileNotFoundError as exc:
        raise PictureError(f"{what}: {command[0]} not found") from exc
    except subprocess.TimeoutExpired as exc:
        raise PictureError(f"{what} timed out after {TIMEOUT_S} s") from exc
    if done.returncode != 0:
        raise PictureError(f"{what} exited with {done.returncode}: {(done.stdout + done.stderr)[-400:]}")


def export(schematic: Path, png: Path, kit, xschem: str = "xschem", magick: str = "magick"):
    """``png`` from ``schematic``: xschem's SVG, its styles inline, rasterised."""
    schematic = Path(schematic).resolve()
    if not schematic.is_file():
        raise PictureError(f"no schematic {schematic}")
    for tool in (xschem, magick):
        if shutil.which(tool) is None:
            raise PictureError(f"{tool} not found on PATH")
    with tempfile.TemporaryDirectory(prefix="iroprim-picture-") as scratch:
        scratch = Path(scratch)
        home = scratch / "home"
        (home / ".xschem").mkdir(parents=True)
        svg = scratch / "raw.svg"
        env = {"PATH": os.environ.get("PATH", ""), "HOME": str(home),
               "PDK_ROOT": str(kit.root), "PDK": kit.name}
        setup = f"set dark_colorscheme 0; append XSCHEM_LIBRARY_PATH {{:{schematic.parent}}}"
        _run([xschem, "-q", "-x", "--rcfile", str(rcfile()), "--tcl", setup, "--svg",
              "--plotfile", str(svg), str(schematic)], env, f"xschem on {schematic.name}")
        if not svg.is_file():
            raise PictureError(f"xschem wrote no SVG of {schematic.name}")
        flat = scratch / "inline.svg"
        flat.write_text(inline_styles(svg.read_text()))
        png = Path(png)
        png.parent.mkdir(parents=True, exist_ok=True)
        _run([magick, "-font", "DejaVu-Sans", "-density", str(DENSITY), str(flat), "-depth", "8",
              "-background", "white", "-flatten", f"PNG8:{png}"], env, f"{magick} on {schematic.name}")
    with open(png, "rb") as handle:
        if handle.read(len(PNG_MAGIC)) != PNG_MAGIC:
            raise PictureError(f"{png} is not a PNG")
    return png


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m iroprim.blocks.pictures")
    parser.add_argument("--root", default=Path("."), type=Path)
    parser.add_argument("--out", default=Path("docs"), type=Path)
    args = parser.parse_args(argv)
    kit = k.load()
    try:
        for name in SCHEMATICS:
            print(export(args.root / "xschem" / name, args.out / picture_name(name), kit))
    except PictureError as exc:
        print(f"pictures: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
