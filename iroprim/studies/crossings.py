"""The crossings' table: every row of the rf and wake benches at each
crossing, and t_wake against the short sleep's length.

    python -m iroprim.studies.crossings --runs build/crossings/runs \
        --sleeps build/crossings/sleeps --out docs/crossings_table.md

reads what `make crossings` left from signoff sim: each run folder's
spec/values.csv and, for the sleeps, each wake run's command.log.  A row
that lacks its figure at a crossing, or a sleep that lacks its run, fails.
"""

from __future__ import annotations

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from ..sim import values as values_csv

COMMAND = "python -m iroprim.studies.crossings"
LIMITS = Path("signoff/lna.limits.toml")
CROSSINGS = Path("signoff/crossings.toml")
BENCHES = ("rf", "wake")
PRINTED = re.compile(r"^(t_wake_sleep_ns|t_wake_short_ns) = (\S+)$", re.M)


class CrossingsError(RuntimeError):
    pass


def read_toml(path: Path) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError as exc:
        raise CrossingsError(f"no {path}") from exc
    except tomllib.TOMLDecodeError as exc:
        raise CrossingsError(f"{path}: {exc}") from exc


def rows(limits: dict) -> list[dict]:
    """The rows of the rf and wake benches judged at every corner."""
    found = [entry for entry in limits.get("spec", [])
             if "samples" not in entry and entry.get("figure", "").split(".")[0] in BENCHES]
    if not found:
        raise CrossingsError("the limits file holds no row of the rf or wake bench")
    for entry in found:
        if entry.get("min") is None and entry.get("max") is None:
            raise CrossingsError(f"row {entry.get('name')} has neither min nor max")
    return found


def crossing_names(config: dict) -> list[str]:
    names = [corner["name"] for corner in config.get("corner", [])]
    if not names:
        raise CrossingsError(f"{CROSSINGS} adds no corner")
    return names


def read_values(path: Path) -> dict[str, dict[str, float]]:
    """values.csv of a signoff sim run: figure by row, then by where."""
    try:
        return values_csv.read(path)
    except values_csv.ValuesError as exc:
        raise CrossingsError(str(exc)) from exc


def badness(row: dict, value: float) -> float:
    """How far past its limit a value lies; negative while it is met."""
    over = value - row["max"] if row.get("max") is not None else -math.inf
    under = row["min"] - value if row.get("min") is not None else -math.inf
    return max(over, under)


def worst(row: dict, values: dict[str, float], order: list[str]) -> tuple[str, float]:
    """(crossing, value) furthest toward or past the row's limit; the first
    of equals in ``order``."""
    if not values:
        raise CrossingsError(f"row {row['name']} has no figure")
    ranked = [(name, values[name]) for name in order if name in values]
    return max(ranked, key=lambda item: badness(row, item[1]))


def table(limits: dict, config: dict, values: dict[str, dict[str, float]]) -> tuple[list[str], list[str]]:
    """The rows' table in markdown, and each binding row missed at a crossing."""
    names = crossing_names(config)
    lines = ["| row | limit | " + " | ".join(names) + " | worst | margin |",
             "|---|---|" + "---|" * len(names) + "---|---|"]
    misses = []
    for row in rows(limits):
        at = values.get(row["name"], {})
        missing = [name for name in names if name not in at]
        if missing:
            raise CrossingsError(f"row {row['name']} has no figure at {', '.join(missing)}")
        where, value = worst(row, at, names)
        limit = " and ".join(part for part in (
            f"at least {row['min']:g}" if row.get("min") is not None else "",
            f"at most {row['max']:g}" if row.get("max") is not None else "") if part)
        stretch = " (stretch)" if row.get("stretch") else ""
        cells = " | ".join(f"{at[name]:.4g}" for name in names)
        lines.append(f"| {row['name']}{stretch} | {limit} {row.get('unit', '')} | {cells} | "
                     f"{where} | {-badness(row, value):.3g} |")
        if not row.get("stretch"):
            misses += [f"{row['name']} at {name}: {at[name]:g} {row.get('unit', '')}"
                       for name in names if badness(row, at[name]) > 0]
    return lines, misses


FOLDER = re.compile(r"^(\w+?)_short_sleep_ns_([0-9.]+)$")
T_WAKE = re.compile(r"^t_wake_ns = (\S+)$", re.M)


def sleeps(folder: Path, wake_max_ns: float) -> tuple[list[str], list[str]]:
    """t_wake against the short sleep's length at each corner run, from
    each wake run's command.log, and each run that woke past the wake row's
    limit or gave no figure."""
    folder = Path(folder)
    runs: dict[str, dict[float, tuple[float, float, float] | None]] = {}
    reasons = []
    for run in sorted((folder / "spec" / "wake").glob("*_short_sleep_ns_*")):
        match = FOLDER.match(run.name)
        if not match:
            raise CrossingsError(f"wake run {run.name!r} names no short_sleep_ns")
        corner, sleep = match.group(1), float(match.group(2))
        log = run / "command.log"
        try:
            text = log.read_text()
        except FileNotFoundError as exc:
            raise CrossingsError(f"no {log}") from exc
        printed = dict(PRINTED.findall(text))
        totals = T_WAKE.findall(text)
        if not printed and not totals:
            lines = [line for line in text.splitlines() if line.strip()]
            runs.setdefault(corner, {})[sleep] = None
            reasons.append(f"{corner}, a {sleep:g} ns sleep: no figure "
                           f"({lines[-1] if lines else 'an empty log'})")
            continue
        if set(printed) != {"t_wake_sleep_ns", "t_wake_short_ns"} or len(totals) != 1:
            raise CrossingsError(f"{log} does not print both windows' t_wake and the row's")
        try:
            settled, short, total = (float(printed["t_wake_sleep_ns"]),
                                     float(printed["t_wake_short_ns"]), float(totals[0]))
        except ValueError as exc:
            raise CrossingsError(f"{log}: {exc}") from exc
        runs.setdefault(corner, {})[sleep] = (settled, short, total)
        if total > wake_max_ns:
            reasons.append(f"{corner}, a {sleep:g} ns sleep: t_wake {total:g} ns")
    if not runs:
        raise CrossingsError(f"{folder} holds no wake run")
    lengths = sorted({sleep for by_sleep in runs.values() for sleep in by_sleep})
    for corner, by_sleep in runs.items():
        missing = [f"{sleep:g}" for sleep in lengths if sleep not in by_sleep]
        if missing:
            raise CrossingsError(f"{corner} has no run of a {', '.join(missing)} ns sleep")

    def cell(found):
        return "no figure" if found is None else f"{found[1]:g} ns ({found[2]:g})"
    lines = ["| corner | " + " | ".join(f"{sleep:g} ns" for sleep in lengths) + " |",
             "|---|" + "---|" * len(lengths)]
    for corner, by_sleep in runs.items():
        lines.append(f"| {corner} | " + " | ".join(cell(by_sleep[sleep]) for sleep in lengths) + " |")
    return lines, reasons


def report(root: Path, runs: Path, sleep_runs: Path) -> tuple[str, list[str]]:
    limits = read_toml(root / LIMITS)
    config = read_toml(root / CROSSINGS)
    rows_lines, misses = table(limits, config, read_values(runs / "spec" / "values.csv"))
    wake = [row for row in rows(limits) if row["name"] == "wake" and row.get("max") is not None]
    if len(wake) != 1:
        raise CrossingsError("the limits file holds no one wake row with a max")
    sleep_lines, sleep_misses = sleeps(sleep_runs, float(wake[0]["max"]))
    misses += sleep_misses
    text = "\n".join([
        f"<!-- generated by {COMMAND} from {runs} and {sleep_runs}; do not edit -->",
        "# The crossings' rows",
        "",
        "Each row of the rf and wake benches at each crossing of "
        f"`{CROSSINGS}`, one run each without mismatch (`make crossings`). "
        "The worst crossing is the one furthest toward or past the limit; the "
        "margin is how far inside the limit it stays, negative where it is missed.",
        "",
        *rows_lines,
        "",
        "## t_wake against the short sleep",
        "",
        "The short sleep's own t_wake at each sleep length, after a settled wake, "
        "with the row's figure (the greater of the two windows) in parentheses.",
        "",
        *sleep_lines,
        "",
    ])
    return text, misses


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--runs", type=Path, required=True, help="signoff sim's folder of the crossings")
    parser.add_argument("--sleeps", type=Path, required=True, help="signoff sim's folder of the sleeps")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        text, misses = report(Path("."), args.runs, args.sleeps)
    except (CrossingsError, OSError) as exc:
        print(f"{COMMAND}: {exc}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(text)
    for miss in misses:
        print(f"missed: {miss}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
