"""The block's datasheet from the last sign-off run, make mc and make cace.

    python -m iroprim.views.datasheet [--run build/signoff/lna] [--tree build/signoff-lna-tree.txt] [--out docs]

writes docs/datasheet.md and its plots under docs/datasheet/.
"""

from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

from ..blocks import lna
from ..sim import corners, measure

GENERATOR = "python -m iroprim.views.datasheet"
RUN = Path("build/signoff/lna")
TREE = Path("build/signoff-lna-tree.txt")
PENDING = Path("signoff/pending")
MONTE_CARLO = Path("docs/mc.md")
CACE_REPORT = Path("cace/reports/lna.md")
BAND_HZ = (0.4e9, 1.0e9)
PIN_MEANINGS = {
    "vdd": "1.2 V supply",
    "vss": "ground",
    "rfin": "RF input, 50 ohm source at 0 V DC; CIN blocks the DC",
    "rfout": "RF output, into the next stage's 200 fF",
    "pd": "1 = powered down",
    "fbb_en": "1 = forward body bias on (the signed-off mode)",
}
VIEWS = (("symbol", "xschem/lna.sym"), ("schematic", "xschem/lna.sch"),
         ("the core's and the bias cell's schematics", "xschem/lna_core.sch, xschem/lna_bias.sch"),
         ("pictures of the three schematics (make pictures)",
          "docs/schematic_lna.png, docs/schematic_lna_core.png, docs/schematic_lna_bias.png"),
         ("netlist", "netlist/lna.spice"), ("LEF abstract", "lef/lna.lef"),
         ("Verilog-A model", "veriloga/lna.va"), ("CACE datasheet", "cace/lna.yaml"))
SPEC_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"


# iroprim.studies.mc names its run as "The block's rf bench ran ..." or "The block's
# rf and wake benches ran ...", after the benches it was given
RUN_LINE = re.compile(r"^The block's \w+(?: and \w+)* bench(?:es)? ran ")


class DatasheetError(ValueError):
    pass


def read_text(path: Path, what: str) -> str:
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise DatasheetError(f"cannot read {what} {path}: {exc}") from exc


def verdict(run: Path) -> str:
    text = read_text(Path(run) / "report.json", "sign-off's report")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as exc:
        raise DatasheetError(f"{run}/report.json: {exc}") from exc
    found = report.get("verdict") if isinstance(report, dict) else None
    if found not in ("PASS", "OPEN", "FAIL", "PARTIAL"):
        raise DatasheetError(f"{run}/report.json gives no verdict")
    if report.get("not_run"):
        raise DatasheetError(f"{run}/report.json: checks not run: {report['not_run']}")
    return found


def spec_table(run: Path) -> list[str]:
    """Sign-off's own table of the rows, its lines as it wrote them."""
    lines = read_text(Path(run) / "spec" / "table.md", "sign-off's table").splitlines()
    if not lines or lines[0].strip() != SPEC_HEADER:
        raise DatasheetError(f"{run}/spec/table.md does not start with {SPEC_HEADER!r}")
    rows = [line for line in lines[2:] if line.strip()]
    for line in rows:
        if line.count("|") != SPEC_HEADER.count("|"):
            raise DatasheetError(f"{run}/spec/table.md: unparsed line {line!r}")
    if not rows:
        raise DatasheetError(f"{run}/spec/table.md holds no row")
    return lines[:2] + rows


def pending_rows(path: Path = PENDING) -> list[tuple[str, str]]:
    """(key, reason) of each open item."""
    rows = []
    for number, line in enumerate(read_text(path, "the open list").splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or parts[0].count(":") < 1:
            raise DatasheetError(f"{path}, line {number}: no key and reason")
        rows.append((parts[0], parts[1].strip()))
    return rows


def run_line(path: Path, what: str) -> str:
    """The line that names the run in a generated report."""
    text = read_text(path, what)
    for line in text.splitlines():
        if RUN_LINE.match(line) or line.startswith("| commit |"):
            return line
    raise DatasheetError(f"{path} names no run")


PICTURE = re.compile(r"^!\[(\w+)\]\(mc/\1\.png\)$")


def pictures_of(path: Path, what: str) -> list[str]:
    """The histograms that the mismatch report shows, in its order: the
    benches that make mc ran, and no other."""
    names = [found.group(1) for found in map(PICTURE.match, read_text(path, what).splitlines())
             if found]
    if not names:
        raise DatasheetError(f"{path} shows no histogram")
    return names


def curves(path: Path, columns: int) -> list[list[float]]:
    """Rows of a wrdata file without names: frequency then value pairs."""
    rows = []
    for number, line in enumerate(read_text(path, "a curve").splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: not numbers") from None
        if len(values) != columns:
            raise DatasheetError(f"{path}, line {number}: {len(values)} values, not {columns}")
        rows.append(values)
    if len(rows) < 2:
        raise DatasheetError(f"{path} holds no curve")
    return rows


def corner_curves(run: Path, names: list[str]) -> dict[str, dict[str, list]]:
    """Per corner: frequency in GHz, gain and S11 in dB (rf), NF in dB (rf_noise)."""
    found = {}
    for name in names:
        folder = Path(run) / "spec" / "rf" / name
        sparameters = curves(folder / "rf_0" / "rf_curves.txt", 4)
        noise = curves(folder / "rf_1" / "rf_noise_curves.txt", 2)
        if [row[0] for row in sparameters] != [row[0] for row in noise]:
            raise DatasheetError(f"{folder}: the S-parameter and noise grids differ")
        found[name] = {"ghz": [row[0] / 1e9 for row in sparameters],
                       "gain": [row[1] for row in sparameters],
                       "s11": [row[3] for row in sparameters],
                       "nf": [row[1] for row in noise]}
    return found


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def plot_curves(found, key: str, label: str, limit: float, path: Path) -> None:
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6.0, 3.6), dpi=100)
    for name, data in found.items():
        axes.plot(data["ghz"], data[key], linewidth=0.8, label=name)
    axes.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="#e8e8e8", zorder=0)
    axes.hlines(limit, BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, colors="#c03030",
                linestyles="--", label="limit")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel(label)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=4)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def plot_wake(run: Path, corner: str, path: Path) -> None:
    wave = measure.read_waveform(Path(run) / "spec" / "wake" / corner / measure.RUN / measure.WAVE)
    for name in ("time", "v(pd)", "v(rfin)", "v(rfout)"):
        if name not in wave:
            raise DatasheetError(f"the wake waveform has no column {name}")
    time = wave["time"]
    envelope = measure.envelope_db(time, wave["v(rfin)"], wave["v(rfout)"], time[0],
                                   time[-1], 2e-9)
    pyplot = _pyplot()
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6.0, 4.2), dpi=100, sharex=True)
    top.plot([t * 1e9 for t in time], wave["v(pd)"], linewidth=0.8, label="pd")
    top.plot([t * 1e9 for t in time], wave["v(rfout)"], linewidth=0.3, label="rfout")
    top.set_ylabel("V")
    top.legend(fontsize=7)
    bottom.plot([end * 1e9 for end, _ in envelope], [gain for _, gain in envelope], linewidth=0.8)
    bottom.set_ylabel("gain per period (dB)")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylim(-10, 25)
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def limit_of(name: str) -> float:
    import tomllib
    data = tomllib.loads(read_text(corners.LIMITS, "the limits file"))
    for entry in data.get("spec", []):
        if entry.get("name") == name:
            return entry.get("max", entry.get("min"))
    raise DatasheetError(f"the limits file has no row {name}")


def write(run: Path, tree: str, out: Path) -> Path:
    state = verdict(run)
    table = spec_table(run)
    open_rows = pending_rows()
    corner_names = [corner.name for corner in corners.load()]
    found = corner_curves(run, corner_names)
    pictures = Path(out) / "datasheet"
    pictures.mkdir(parents=True, exist_ok=True)
    plot_curves(found, "s11", "S11 (dB)", limit_of("s11"), pictures / "s11.png")
    plot_curves(found, "gain", "gain, rfin to rfout (dB)", limit_of("gain"), pictures / "gain.png")
    plot_curves(found, "nf", "noise figure (dB)", limit_of("nf"), pictures / "nf.png")
    plot_wake(run, "tt_27", pictures / "wake_tt_27.png")
    mc_line = run_line(MONTE_CARLO, "the mismatch report")
    mc_pictures = pictures_of(MONTE_CARLO, "the mismatch report")
    cace_line = run_line(CACE_REPORT, "the CACE report")

    lines = [f"<!-- generated by {GENERATOR} from sign-off's report of {tree}; do not edit -->",
             "# lna: sub-GHz receive LNA",
             "",
             "lna is a current-reuse stage with shunt resistive feedback at 1.2 V, in SKY130: an "
             "nfet_01v8_lvt in a deep n-well with forward body bias and a pfet_01v8 share one "
             "current, with a bias cell whose fast start wakes the block from power-down within "
             "the specification's 500 ns. It is matched to 50 ohm from 0.4 to 1.0 GHz and drives "
             "200 fF.",
             "",
             "## Pins",
             "",
             "| pin | direction | meaning |",
             "|---|---|---|"]
    for pin in lna.PINS:
        direction = lna.PIN_DIRECTIONS.get(pin, "supply")
        lines.append(f"| {pin} | {direction} | {PIN_MEANINGS[pin]} |")
    lines += ["",
              "## The specification's rows after extraction",
              "",
              f"Sign-off's own table from `signoff run signoff/lna.toml` on {tree} "
              f"(verdict SIGNOFF {state}), the worst of the 15 corners or of the 30 mismatch "
              "samples at tt 27 C for each row. Stretch rows gate nothing.",
              ""]
    lines += table
    lines += ["",
              "## Over frequency",
              "",
              "The rf bench at each of the 15 corners, from the same run; the band is shaded.",
              "",
              "![S11](datasheet/s11.png)",
              "",
              "![gain](datasheet/gain.png)",
              "",
              "![NF](datasheet/nf.png)",
              "",
              "## Wake",
              "",
              "The wake bench at tt 27 C, from the same run: pd falls at 20 ns after a settled "
              "sleep and again after a 5 ns sleep, with a -40 dBm tone at 0.5 GHz "
              "(Wake, section The bench).",
              "",
              "![wake](datasheet/wake_tt_27.png)",
              "",
              "## Mismatch",
              "",
              f"From `make mc` (Mismatch at tt 27 C). {mc_line}",
              ""]
    for name in mc_pictures:
        lines += [f"![{name}](mc/{name}.png)", ""]
    lines += ["## CACE",
              "",
              f"`make cace` runs the same benches at the same corners from `cace/lna.yaml`; its "
              f"report is `cace/reports/lna.md` (run: {cace_line.strip('| ').replace(' | ', ' ')}).",
              "",
              "## Views",
              "",
              "| view | file |",
              "|---|---|"]
    lines += [f"| {what} | `{path}` |" for what, path in VIEWS]
    lines += ["",
              "## Open items",
              "",
              "Every row of `signoff/pending` when this sheet was written. No release is cut "
              "while one stands.",
              "",
              "| item | reason |",
              "|---|---|"]
    lines += [f"| {key} | {reason.replace('|', '/')} |" for key, reason in open_rows]
    path = Path(out) / "datasheet.md"
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--run", type=Path, default=RUN)
    parser.add_argument("--tree", type=Path, default=TREE,
                        help="a file naming the tree that sign-off ran on (git describe)")
    parser.add_argument("--out", type=Path, default=Path("docs"))
    args = parser.parse_args(argv)
    try:
        tree = read_text(args.tree, "the tree's name").strip()
        if not tree or len(tree.splitlines()) != 1 or not re.fullmatch(r"[\w.+-]+", tree):
            raise DatasheetError(f"{args.tree} holds no one-line name of a tree")
        path = write(args.run, tree, args.out)
    except (DatasheetError, corners.CornerError, measure.MeasureError) as exc:
        print(f"{GENERATOR}: {exc}", file=sys.stderr)
        return 1
    print(f"{GENERATOR}: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
