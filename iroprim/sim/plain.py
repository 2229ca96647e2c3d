"""One bench of the block in plain ngspice, without sign-off.

    python -m iroprim.sim.plain BENCH CORNER [--netlist netlist/lna.spice] [--out build/sim]

The header for the kit's models, the corner's temperature and supply comes
from iroprim.corners, as sign-off composes its own; iroprim.bench then puts
the res_xhigh_po correction ahead of the models and runs the bench's decks
on the netlist given (the schematic by default, or an extraction).
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .. import kit as k
from . import bench, corners, loopgain, measure, ngspice, resmodel, wells

SCHEMATIC = Path("netlist/lna.spice")


def run(bench_name: str, corner_name: str, netlist: Path = SCHEMATIC, out: Path = Path("build/sim"),
        root: Path = Path(".")) -> dict[str, float]:
    """The bench's figures at the corner, run in out/BENCH_CORNER."""
    if bench_name not in bench.DECKS:
        raise bench.BenchError(f"no bench {bench_name!r} (benches: {', '.join(bench.DECKS)})")
    corner = corners.by_name(corners.load(root=root), corner_name)
    folder = Path(out) / f"{bench_name}_{corner_name}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corners.header(corner, k.load()))
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
               "SIGNOFF_DIR": str(folder)}
    return bench.run(bench_name, environ, root)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m iroprim.sim.plain")
    parser.add_argument("bench", help=", ".join(bench.DECKS))
    parser.add_argument("corner", help="a corner of signoff/lna.limits.toml, such as tt_27")
    parser.add_argument("--netlist", type=Path, default=SCHEMATIC,
                        help="the block's netlist: the schematic, or an extraction")
    parser.add_argument("--out", type=Path, default=Path("build/sim"))
    args = parser.parse_args(argv)
    try:
        figures = run(args.bench, args.corner, args.netlist, args.out)
    except (bench.BenchError, corners.CornerError, k.KitError, ngspice.SimulationError,
            loopgain.LoopError, resmodel.ModelError, measure.MeasureError, wells.WellsError,
            OSError) as exc:
        print(f"iroprim.sim.plain: {exc}", file=sys.stderr)
        return 1
    print(f"* {args.bench} at {args.corner} on {args.netlist}, plain ngspice")
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
