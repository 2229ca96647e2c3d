"""Mismatch histograms and yields of the block from sign-off's values.

    python -m iroprim.studies.mc build/mc/spec/values.csv --samples 500 --tree build/mc_tree.txt --out docs

reads every mismatch row of the limits file (those with samples) from the
values that `signoff sim ... --samples N` left, and writes docs/mc.md and
one histogram a row under docs/mc/.
"""

from __future__ import annotations

import argparse
import datetime
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..sim import values as values_csv

LIMITS = Path("signoff/lna.limits.toml")
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")
GENERATOR = "python -m iroprim.studies.mc"


class MonteCarloError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    about: str
    least: float | None = None
    most: float | None = None

    def meets(self, value: float) -> bool:
        return ((self.least is None or value >= self.least)
                and (self.most is None or value <= self.most))

    @property
    def limit(self) -> str:
        if self.least is not None and self.most is not None:
            return f"{self.least:g} to {self.most:g} {self.unit}"
        if self.least is not None:
            return f"at least {self.least:g} {self.unit}"
        return f"at most {self.most:g} {self.unit}"

    def worst(self, values: dict[int, float]) -> tuple[int, float]:
        """(sample, value) farthest to the failing side; the lowest sample of equals."""
        if self.most is not None and self.least is None:
            key = lambda item: (-item[1], item[0])
        elif self.least is not None and self.most is None:
            key = lambda item: (item[1], item[0])
        else:
            middle = (self.least + self.most) / 2
            key = lambda item: (-abs(item[1] - middle), item[0])
        return min(values.items(), key=key)


@dataclass(frozen=True)
class Summary:
    row: Row
    values: dict[int, float]  # sample -> value

    @property
    def count(self) -> int:
        return len(self.values)

    @property
    def mean(self) -> float:
        return statistics.fmean(self.values.values())

    @property
    def sigma(self) -> float:
        """The sample standard deviation (n - 1)."""
        return statistics.stdev(self.values.values())

    @property
    def passing(self) -> int:
        return sum(self.row.meets(value) for value in self.values.values())

    @property
    def yield_percent(self) -> float:
        return 100.0 * self.passing / self.count


def mismatch_rows(path: Path = LIMITS, benches: tuple[str, ...] | None = None) -> list[Row]:
    """The limits file's rows judged over mismatch samples, in its order;
    with ``benches``, those whose figure one of them prints."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError as exc:
        raise MonteCarloError(f"no limits file {path}") from exc
    except tomllib.TOMLDecodeError as exc:
        raise MonteCarloError(f"{path}: {exc}") from exc
    rows = []
    for entry in data.get("spec", []):
        if "samples" not in entry or entry.get("stretch"):
            continue
        if "min" not in entry and "max" not in entry:
            raise MonteCarloError(f"{path}: row {entry.get('name')} has no limit")
        if benches is not None and entry["figure"].split(".")[0] not in benches:
            continue
        rows.append(Row(entry["name"], entry["figure"], entry.get("unit", ""),
                        entry.get("about", entry["name"]), entry.get("min"), entry.get("max")))
    if not rows:
        raise MonteCarloError(f"{path} has no mismatch row"
                              + (f" of {', '.join(benches)}" if benches is not None else ""))
    return rows


def read_values(path: Path, rows: list[Row], samples: int) -> list[Summary]:
    """Each row's value at samples 1 to ``samples``; every one must be there, once."""
    try:
        found = values_csv.read(path)
    except values_csv.ValuesError as exc:
        raise MonteCarloError(str(exc)) from exc
    wanted = {row.name: {} for row in rows}
    for name, by_where in found.items():
        if name not in wanted:
            continue
        for where, value in by_where.items():
            match = SAMPLE.match(where)
            if not match:
                raise MonteCarloError(f"{path}: row {name} at {where!r}, not a sample")
            sample = int(match.group(2))
            if sample in wanted[name]:
                raise MonteCarloError(f"{path}: row {name}, sample {sample} twice")
            wanted[name][sample] = value
    summaries = []
    for row in rows:
        found = wanted[row.name]
        expected = set(range(1, samples + 1))
        if set(found) != expected:
            missing = sorted(expected - set(found))
            extra = sorted(set(found) - expected)
            raise MonteCarloError(f"{path}: row {row.name} holds {len(found)} samples of "
                                  f"{samples} (missing {missing[:5]}, beyond {extra[:5]})")
        summaries.append(Summary(row, found))
    return summaries


def joint_yield(summaries: list[Summary]) -> tuple[int, int]:
    """(samples meeting every row, samples)."""
    samples = sorted(summaries[0].values)
    passing = sum(all(summary.row.meets(summary.values[sample]) for summary in summaries)
                  for sample in samples)
    return passing, len(samples)


def tree_name(path: Path) -> str:
    """The tree that the values came from, as `make mc` wrote it before the run."""
    try:
        name = Path(path).read_text().strip()
    except (OSError, UnicodeDecodeError) as exc:
        raise MonteCarloError(f"cannot read the tree's name from {path}: {exc}") from exc
    if not name or len(name.splitlines()) != 1:
        raise MonteCarloError(f"{path} holds no one-line name of a tree")
    return name


def histogram(summary: Summary, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.hist(list(summary.values.values()), bins=30, color="#4a78a8")
    for limit in (summary.row.least, summary.row.most):
        if limit is not None:
            axes.axvline(limit, color="#c03030", linestyle="--", label="limit")
    axes.set_xlabel(f"{summary.row.figure} ({summary.row.unit})")
    axes.set_ylabel("samples")
    axes.set_title(f"{summary.row.name}: {summary.count} samples, tt 27 C", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def report(summaries: list[Summary], run: str, command: str, date: str,
           benches: tuple[str, ...] = ("rf", "wake")) -> str:
    passing, total = joint_yield(summaries)
    lines = [f"<!-- generated by {GENERATOR} from sign-off's values; do not edit -->",
             "# Mismatch at tt 27 C",
             "",
             f"The block's {' and '.join(benches)} bench{'es' if len(benches) > 1 else ''} "
             f"ran on its extracted netlist at tt 27 C over "
             f"{total} mismatch samples with sign-off's fixed seeds. The run was `{command}` "
             f"on {run}, {date}.",
             "",
             "| row | limit | samples | mean | sigma | least | greatest | worst sample | yield |",
             "|---|---|---|---|---|---|---|---|---|"]
    for summary in summaries:
        sample, value = summary.row.worst(summary.values)
        values = summary.values.values()
        lines.append(f"| {summary.row.name} | {summary.row.limit} | {summary.count} | "
                     f"{summary.mean:.4g} | {summary.sigma:.3g} | {min(values):.4g} | "
                     f"{max(values):.4g} | {value:.4g} (sample {sample}) | "
                     f"{summary.yield_percent:.1f} % ({summary.passing} of {summary.count}) |")
    lines += ["",
              f"{passing} of {total} samples meet every row: a yield of "
              f"{100.0 * passing / total:.1f} %.",
              ""]
    for summary in summaries:
        lines += [f"![{summary.row.name}](mc/{summary.row.name}.png)", ""]
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff sim run")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--benches", nargs="+", default=["rf", "wake"],
                        help="the benches that the run ran; their rows are read")
    parser.add_argument("--out", type=Path, default=Path("docs"))
    parser.add_argument("--tree", type=Path, required=True,
                        help="a file naming the tree the run was made on (git describe)")
    args = parser.parse_args(argv)
    benches = tuple(args.benches)
    command = (f"signoff sim signoff/lna.toml {' '.join(benches)} --corner tt_27 "
               f"--samples {args.samples}")
    try:
        if args.samples < 2:
            raise MonteCarloError(f"{args.samples} samples give no spread")
        summaries = read_values(args.values, mismatch_rows(args.limits, benches), args.samples)
        run = tree_name(args.tree)
        (args.out / "mc").mkdir(parents=True, exist_ok=True)
        for summary in summaries:
            histogram(summary, args.out / "mc" / f"{summary.row.name}.png")
        date = datetime.date.today().isoformat()
        (args.out / "mc.md").write_text(report(summaries, run, command, date, benches))
    except (MonteCarloError, OSError) as exc:
        print(f"{GENERATOR}: {exc}", file=sys.stderr)
        return 1
    passing, total = joint_yield(summaries)
    print(f"{GENERATOR}: {passing} of {total} samples meet every row; {args.out / 'mc.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
