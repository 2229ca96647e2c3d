"""Build every primitive cell and block: GDS from Magic, subcircuit from the class.

    python -m iroprim.build [--out build] [--jobs N] [CELL ...]
"""

from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .blocks import lna_core
from .blocks.lna_bias_layout import LnaBiasLayout
from .blocks.lna_core_layout import LnaCoreLayout
from .blocks.lna_layout import LnaLayout
from .library import DESIGN_SIZES, primitive_cells


def build_cell(cell, out: Path) -> str:
    gds = cell.build(out / "gds")
    spice = out / "spice" / f"{cell.name}.spice"
    spice.write_text(cell.spice())
    return f"{cell.name}: {gds} {spice}"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m iroprim.build")
    parser.add_argument("--out", default="build", type=Path)
    parser.add_argument("--jobs", default=2, type=int)
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    sizes = lna_core.load_sizes(DESIGN_SIZES)
    cells = primitive_cells() + [LnaCoreLayout(sizes), LnaBiasLayout(), LnaLayout(sizes)]
    if args.cells:
        unknown = set(args.cells) - {cell.name for cell in cells}
        if unknown:
            print(f"unknown cells: {', '.join(sorted(unknown))}", file=sys.stderr)
            return 2
        cells = [cell for cell in cells if cell.name in args.cells]
    (args.out / "gds").mkdir(parents=True, exist_ok=True)
    (args.out / "spice").mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for line in pool.map(lambda cell: build_cell(cell, args.out), cells):
            print(line)
    names = "\n".join(cell.name for cell in cells)
    (args.out / "primitives.txt").write_text(names + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
