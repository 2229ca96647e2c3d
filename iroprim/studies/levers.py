"""Each lever of the core priced on the schematic with the modelled layout capacitance.

    python -m iroprim.studies.levers [--out build] [--jobs N]     (make levers)
"""

from __future__ import annotations

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit as k
from ..blocks import kitdevices, lna_core
from ..sim import bench, corners, loopgain, measure, ngspice, plain, resmodel, wells
from . import parasitics

COMMAND = "python -m iroprim.studies.levers (make levers)"
# (corner, figure) pairs that the table prices each lever by
FIGURES = (("sf_85", "av_min_db"), ("sf_85", "nf_max_db"), ("ff_85", "av_min_db"),
           ("ff_85", "nf_max_db"), ("sf_m20", "s11_max_db"), ("fs_85", "idd_ma"))
HEADINGS = ("gain sf 85 C (dB)", "NF sf 85 C (dB)", "gain ff 85 C (dB)", "NF ff 85 C (dB)",
            "S11 sf -20 C (dB)", "supply current fs 85 C (mA)")


class LeverError(ValueError):
    pass


@dataclass(frozen=True)
class Lever:
    name: str
    changes: tuple = ()  # (role, key, value) in the sizes file
    layout: parasitics.Layout = field(default_factory=parasitics.Layout)


AS_BUILT = Lever("as built")
LEVERS = (
    Lever("MP at 60 fingers, MD narrowed alike", (("mp", "fingers", 60),)),
    Lever("MP's fingers 4 um wide, MD's alike", (("mp", "w", 4.0),)),
    Lever("the output track half as long", layout=parasitics.Layout(track_scale=(("rfout", 0.5),))),
    Lever("no output track", layout=parasitics.Layout(track_scale=(("rfout", 0.0),))),
    Lever("gp's wiring half as long", layout=parasitics.Layout(track_scale=(("gp", 0.5),))),
    Lever("RF's units 10 % longer", (("rf", "length", 1.1),)),
    Lever("RF's units 10 % shorter", (("rf", "length", 0.9),)),
    Lever("CIN at 20 units (5 x 4)", (("cin", "rows", 4),)),
    Lever("CIN at 15 units (5 x 3)", (("cin", "rows", 3),)),
    # Smaller plates for the floorplan's area.  The model's CIN part is a
    # fixed and a per-unit term fitted at 3 x 3 and the built array, so 5
    # units lies outside the sizes it saw
    Lever("CIN at 10 units (5 x 2)", (("cin", "rows", 2),)),
    Lever("CIN at 5 units (5 x 1)", (("cin", "rows", 1),)),
    Lever("CIN turned, its bottom plate on rfin", layout=parasitics.Layout(cin_bottom="rfin")),
)
# A lever the layout already has, so nothing to run
ALREADY = ("MN's and MP's drains on the shared inner stripes, the sources outside: every RF "
           "transistor has an even finger count, so both outer stripes are sources already")


def sizes_for(sizes: dict, lever: Lever) -> dict:
    """``sizes`` with the lever's changes; a length is scaled, the rest set."""
    changed = json.loads(json.dumps(sizes))
    for role, key, value in lever.changes:
        group, _ = lna_core.ROLE_KEYS[role]
        entry = changed[group][role]
        if key not in entry:
            raise LeverError(f"sizes {group}.{role} have no {key!r}")
        entry[key] = round(entry[key] * value, 2) if key == "length" else value
    return changed


MD_LINE = re.compile(r"^XMD\s[^\n]*(?:\n\+[^\n]*)*", re.M)


def with_md_width(netlist: str, width: float, length: float, kit=None) -> str:
    """The bias cell's MD at fingers of ``width``, its junctions and the
    kit's default nrd and nrs to match, as the schematic writes them."""
    found = MD_LINE.findall(netlist)
    if len(found) != 1:
        raise LeverError(f"the netlist has {len(found)} lines of MD")
    kit = kit or k.load()
    values = dict(part.split("=", 1) for part in
                  k.MosGeometry(k.PFET, width, length, 3).junction().split())
    values["W"] = f"{width:g}"
    values.update({key: f"{square / width:.12g}"
                   for key, square in kitdevices.square_defaults(kit, k.PFET).items()})
    line = " ".join(found[0].replace("\n+", " ").split())
    for key, value in values.items():
        line, count = re.subn(rf"(\s{key}=)\S+", lambda m: m[1] + value, line)
        if count != 1:
            raise LeverError(f"MD's line gives {key} {count} times")
    return MD_LINE.sub(lambda _: line, netlist)


def md_width(sizes: dict, changed: dict) -> float | None:
    """MD's finger width where ``changed`` moves MP's total width from
    ``sizes``': MD's fingers take the same share, so that the mirror's ratio
    of widths, and so the stage current, stay; None where MP's width stays."""
    before, after = (entry["w"] * entry["fingers"] for entry in
                     (sizes["devices"]["mp"], changed["devices"]["mp"]))
    if after == before:
        return None
    return round(changed["devices"]["diode"]["w"] * after / before, 3)


def lever_netlist(schematic: str, coefficients: dict, sizes: dict, lever: Lever) -> str:
    changed = sizes_for(sizes, lever)
    text = parasitics.modelled_netlist(schematic, coefficients, changed, lever.layout,
                                       redraw_core=True)
    width = md_width(sizes, changed)
    if width is not None:
        text = with_md_width(text, width, changed["devices"]["diode"]["l"])
    return text


def run(levers, coefficients: dict, sizes: dict, out: Path, jobs: int,
        root: Path = Path(".")) -> dict[str, dict[tuple[str, str], float]]:
    """Each lever's figures; a bench that gives no figure raises."""
    schematic = (root / plain.SCHEMATIC).read_text()
    corners = sorted({corner for corner, _ in FIGURES})
    jobs_list = []
    for index, lever in enumerate(levers):
        folder = out / f"lever_{index}"
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "lna.spice"
        netlist.write_text(lever_netlist(schematic, coefficients, sizes, lever))
        jobs_list += [(lever.name, corner, netlist, folder) for corner in corners]

    def one(job):
        name, corner, netlist, folder = job
        return name, corner, plain.run("rf", corner, netlist, folder, root)

    found: dict[str, dict[tuple[str, str], float]] = {lever.name: {} for lever in levers}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for name, corner, figures in pool.map(one, jobs_list):
            for wanted_corner, figure in FIGURES:
                if wanted_corner == corner:
                    if figure not in figures or not math.isfinite(figures[figure]):
                        raise LeverError(f"{name}: the rf bench at {corner} gave no {figure}")
                    found[name][(corner, figure)] = figures[figure]
    return found


def table(found: dict[str, dict[tuple[str, str], float]], base: str = AS_BUILT.name) -> str:
    """Markdown: the block as built, then each lever's change from it."""
    if base not in found:
        raise LeverError(f"no run of {base!r} to compare with")
    rows = ["| lever | " + " | ".join(HEADINGS) + " |", "|---" * (len(HEADINGS) + 1) + "|"]
    reference = found[base]
    rows.append(f"| {base} | " + " | ".join(f"{reference[key]:.3f}" for key in FIGURES) + " |")
    for name, figures in found.items():
        if name == base:
            continue
        rows.append(f"| {name} | " + " | ".join(f"{figures[key] - reference[key]:+.3f}"
                                                for key in FIGURES) + " |")
    rows.append(f"| {ALREADY} |" + " |" * len(HEADINGS))
    return "\n".join(rows) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m iroprim.studies.levers")
    parser.add_argument("--sizes", type=Path, default=Path("design/sizes.json"))
    parser.add_argument("--coefficients", type=Path, default=Path("design/parasitics.json"))
    parser.add_argument("--out", type=Path, default=Path("build"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        sizes = lna_core.load_sizes(args.sizes)
        coefficients = parasitics.load(args.coefficients)
        found = run((AS_BUILT,) + LEVERS, coefficients, sizes, args.out / "levers", args.jobs)
        text = table(found)
    except (LeverError, parasitics.ParasiticsError, lna_core.SizesError, bench.BenchError,
            corners.CornerError, k.KitError, ngspice.SimulationError, loopgain.LoopError,
            resmodel.ModelError, measure.MeasureError, wells.WellsError, OSError) as exc:
        print(f"iroprim.studies.levers: {exc}", file=sys.stderr)
        return 1
    (args.out / "levers.md").write_text(f"<!-- written by {COMMAND} -->\n\n" + text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
