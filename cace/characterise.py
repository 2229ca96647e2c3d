"""CACE characterisation of lna on sign-off's extraction: datasheet, inputs, figures, report."""

from __future__ import annotations

import argparse
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from importlib import metadata
from itertools import product
from pathlib import Path

from iroprim import kit as k
from iroprim.sim import bench, corners, measure, ngspice, parallel, resmodel, wells
from iroprim.sim import values as values_csv

GENERATOR = "cace/characterise.py"
LIMITS = Path("signoff/lna.limits.toml")
DATASHEET = Path("cace/lna.yaml")
# The typical corner alone, which CI runs on sign-off's own extraction
TYPICAL_DATASHEET = Path("cace/lna_typical.yaml")
TEMPLATES = Path("cace/templates")
SPICEINIT = Path("cace/spiceinit")
WORK = Path("build/cace")
MODELS = WORK / "models"
DECKS = WORK / "benches"
EXTRACTED = WORK / "signoff" / "netlists" / "lna.spice"
SIGNOFF_VALUES = WORK / "signoff" / "spec" / "values.csv"
NETLIST = WORK / "netlist" / "rcx" / "lna.spice"
RUNS = WORK / "runs"
TYPICAL_RUNS = WORK / "runs_typical"
TYPICAL_REPORT = WORK / "lna_typical.md"
# CACE's figure at the typical corner against sign-off's: within half the
# last of the two decimals that the datasheet prints, and under 0.01 of the
# unit (the power-down current in uA), within 0.1 % of the figure
AGREE_UNITS = 0.005
AGREE_SMALL = 0.01
AGREE_SHARE = 1e-3
LAYOUT = Path("build/gds/lna.gds")
REPORT = Path("cace/reports/lna.md")
CELL = "lna"
PORTS = ("vdd", "vss", "rfin", "rfout", "pd", "fbb_en")
# CACE compares results in SI units and scales each limit by its unit
SI = {"dB": 1.0, "dBm": 1.0, "mA": 1e-3, "uA": 1e-6, "ns": 1e-9}
ECHO = re.compile(r'^echo\s+"(\w+)\s*=', re.M)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*)$", re.M | re.I)
CONDITIONS = re.compile(r"\* (\w+) at (\w+), (\S+) C, \S+ V: ")


class CaceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Parameter:
    """One CACE parameter: one deck, run at every condition."""

    name: str
    bench: str
    deck: str
    display: str
    measured: tuple[str, ...] = ()


PARAMETERS = (
    Parameter("sparameters", "rf", "benches/rf.spice", "S-parameters"),
    Parameter("noise", "rf", "benches/rf_noise.spice", "Noise"),
    Parameter("powerdown", "rf", "benches/rf_pd.spice", "Power-down"),
    Parameter("ac", "ac", "benches/ac.spice", "Node voltages"),
    Parameter("wake", "wake", "benches/wake.spice", "Wake time", ("t_wake_ns",)),
    Parameter("iip3", "iip3", "benches/iip3.spice", "IIP3", ("iip3_dbm",)),
)


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    about: str


def parameter(name: str) -> Parameter:
    for entry in PARAMETERS:
        if entry.name == name:
            return entry
    raise CaceError(f"no parameter {name!r} (parameters: {', '.join(p.name for p in PARAMETERS)})")


def si(value: float, unit: str) -> float:
    if unit not in SI:
        raise CaceError(f"unit {unit!r} has no SI scale here ({', '.join(SI)})")
    return value * SI[unit]


# Limits and corners

def read_limits(root: Path) -> dict:
    path = root / LIMITS
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError as exc:
        raise CaceError(f"no limits file {path}") from exc
    except tomllib.TOMLDecodeError as exc:
        raise CaceError(f"{path}: {exc}") from exc


def corner_rows(limits: dict) -> list[Row]:
    """The rows judged at every corner; mismatch rows (samples) are sign-off's."""
    rows = []
    for entry in limits.get("spec", []):
        if "samples" in entry:
            continue
        try:
            name, figure, unit = entry["name"], entry["figure"], entry["unit"]
        except KeyError as exc:
            raise CaceError(f"a [[spec]] row lacks {exc}") from exc
        bench_name, _, figure_name = figure.partition(".")
        if not bench_name or not figure_name:
            raise CaceError(f"row {name}: figure {figure!r} is not BENCH.NAME")
        minimum, maximum = entry.get("min"), entry.get("max")
        if minimum is None and maximum is None:
            raise CaceError(f"row {name} has neither min nor max")
        rows.append(Row(name, bench_name, figure_name, unit,
                        None if minimum is None else float(minimum),
                        None if maximum is None else float(maximum),
                        bool(entry.get("stretch", False)), entry.get("about", "")))
    if not rows:
        raise CaceError("the limits file holds no row judged at every corner")
    return rows


def conditions(corner_list) -> tuple[list[str], list[float], float]:
    """Processes, temperatures and the supply: CACE runs every combination
    of its conditions, so the corners must be exactly that cross product."""
    if not corner_list:
        raise CaceError("no corners")
    processes = list(dict.fromkeys(c.process for c in corner_list))
    temps = list(dict.fromkeys(c.temp for c in corner_list))
    supplies = {c.vdd for c in corner_list}
    if len(supplies) != 1:
        raise CaceError(f"the corners run at {len(supplies)} supplies; the datasheet holds one")
    pairs = [(c.process, c.temp) for c in corner_list]
    if len(set(pairs)) != len(pairs) or set(pairs) != set(product(processes, temps)):
        raise CaceError("the corners are not every process at every temperature")
    for process in processes:
        passives = {(c.res, c.cap) for c in corner_list if c.process == process}
        if len(passives) != 1:
            raise CaceError(f"process {process} has resistors and capacitors set "
                            f"{len(passives)} ways; one model file serves each process")
    return processes, temps, supplies.pop()


def corner_name(corner_list, process: str, temp: float) -> str:
    for corner in corner_list:
        if corner.process == process and corner.temp == temp:
            return corner.name
    raise CaceError(f"no corner at {process}, {temp:g} C")


# Decks and their rows

def printed(deck_text: str) -> set[str]:
    return set(ECHO.findall(deck_text))


def assign(rows: list[Row], root: Path) -> dict[str, list[Row]]:
    """Each corner row of a bench that CACE runs, under the one deck that gives its figure."""
    given = {}
    for entry in PARAMETERS:
        path = root / entry.deck
        if not path.is_file():
            raise CaceError(f"no deck {path}")
        given[entry.name] = printed(path.read_text()) | set(entry.measured)
    benches = {entry.bench for entry in PARAMETERS}
    assigned: dict[str, list[Row]] = {entry.name: [] for entry in PARAMETERS}
    for row in rows:
        homes = [entry.name for entry in PARAMETERS
                 if entry.bench == row.bench and row.figure in given[entry.name]]
        if len(homes) > 1:
            raise CaceError(f"row {row.name}: {row.bench}.{row.figure} comes from "
                            f"{' and '.join(homes)}")
        if not homes and row.bench in benches:
            raise CaceError(f"row {row.name}: no deck of bench {row.bench} gives {row.figure}")
        if homes:
            assigned[homes[0]].append(row)
    empty = [name for name, held in assigned.items() if not held]
    if empty:
        raise CaceError(f"parameter {', '.join(empty)} holds no row")
    return assigned


def left_out(rows: list[Row]) -> list[Row]:
    benches = {entry.bench for entry in PARAMETERS}
    return [row for row in rows if row.bench not in benches]


# Datasheet and templates

def _number(value):
    return int(value) if isinstance(value, float) and value.is_integer() else value


PLAIN = re.compile(r"^[A-Za-z_][\w./-]*$")


def _scalar(value) -> str:
    if isinstance(value, str):
        if PLAIN.match(value) and value.lower() not in ("true", "false", "null", "yes", "no",
                                                        "on", "off", "y", "n"):
            return value
        return json.dumps(value, ensure_ascii=False)
    return json.dumps(_number(value))


def to_yaml(data: dict, indent: int = 0) -> str:
    lines = []
    pad = "  " * indent
    for key, value in data.items():
        if isinstance(value, dict):
            lines.append(f"{pad}{key}:")
            lines.append(to_yaml(value, indent + 1))
        elif isinstance(value, (list, tuple)):
            lines.append(f"{pad}{key}: [{', '.join(_scalar(item) for item in value)}]")
        else:
            lines.append(f"{pad}{key}: {_scalar(value)}")
    return "\n".join(lines)


def _limit(row: Row) -> dict:
    about = f"{row.about}, " if row.about else ""
    spec = {"display": row.name,
            "description": f"{about}{row.bench}.{row.figure}"
                           + (", a stretch row" if row.stretch else ""),
            "unit": row.unit}
    for entry, value in (("minimum", row.minimum), ("maximum", row.maximum)):
        if value is not None:
            spec[entry] = {"value": _number(value), "fail": not row.stretch}
    return spec


def datasheet(assigned: dict[str, list[Row]], corner_list, kit_name: str,
              runs: Path = RUNS) -> str:
    processes, temps, vdd = conditions(corner_list)
    sheet = {
        "name": CELL,
        "description": "Sub-GHz receive LNA: current-reuse stage with shunt resistive "
                       "feedback, power-down and forward body bias, at 1.2 V",
        "PDK": kit_name,
        "cace_format": 5.2,
        "paths": {"root": "..", "schematic": "xschem", "layout": "build/gds",
                  "netlist": str(NETLIST.parent.parent), "templates": str(TEMPLATES),
                  "scripts": "cace/scripts", "runs": str(runs)},
        "pins": {
            "vdd": {"display": "vdd", "description": "supply, 1.2 V", "type": "power",
                    "direction": "inout"},
            "vss": {"display": "vss", "description": "ground", "type": "ground",
                    "direction": "inout"},
            "rfin": {"display": "rfin", "description": "RF input, from 50 ohm at 0 V DC",
                     "type": "signal", "direction": "input"},
            "rfout": {"display": "rfout", "description": "RF output, into 200 fF",
                      "type": "signal", "direction": "output"},
            "pd": {"display": "pd", "description": "1 powers the block down, 0 wakes it",
                   "type": "digital", "direction": "input"},
            "fbb_en": {"display": "fbb_en", "description": "1 turns forward body bias on",
                       "type": "digital", "direction": "input"},
        },
        "default_conditions": {
            "corner": {"display": "Corner", "description": "process; resistors and "
                       "capacitors follow it as in the limits file", "enumerate": processes},
            "temperature": {"display": "Temperature", "unit": "°C",
                            "enumerate": [_number(t) for t in temps]},
            "vdd": {"display": "Supply", "unit": "V", "typical": _number(vdd)},
        },
        "parameters": {},
    }
    for entry in PARAMETERS:
        rows = assigned[entry.name]
        sheet["parameters"][entry.name] = {
            "display": entry.display,
            "description": f"{entry.deck} on the extracted lna",
            "spec": {row.name: _limit(row) for row in rows},
            "tool": {"ngspice": {
                "template": f"{entry.name}.sch",
                "jobs": 1,
                "format": "ascii",
                "suffix": ".data",
                "variables": [None],
                "script": "figures.py",
                "script_variables": [row.name for row in rows],
                "spiceinit_path": str(SPICEINIT),
            }},
        }
    return (f"# CACE datasheet of {CELL}, typed out by {GENERATOR} from {LIMITS}\n"
            + to_yaml(sheet) + "\n")


def template(entry: Parameter) -> str:
    """An xschem testbench whose one code block includes the deck at one condition."""
    code = "\n".join([
        f"* CACE{{filename}} at CACE{{corner}}, CACE{{temperature}} C, CACE{{vdd}} V: "
        f"{entry.deck} in CACE{{simpath}}",
        "* the kit's models at the process, res_xhigh_po corrected ahead of them",
        f".include CACE{{root}}/{MODELS}/CACE{{corner}}.spice",
        ".temp CACE{temperature}",
        ".param vdd=CACE{vdd}",
        ".include CACE{DUT_path}",
        f".include CACE{{root}}/{DECKS}/{entry.name}.spice",
        "* CACE reads a result file from every simulation; the figures come from",
        "* the log, read by cace/scripts/figures.py",
        ".control",
        "echo CACE{N} > CACE{filename}_CACE{N}.data",
        ".endc",
    ])
    escaped = code.replace("{", "\\{").replace("}", "\\}")
    return "\n".join([
        "v {xschem version=3.4.7 file_version=1.2}",
        "G {}", "K {}", "V {}", "S {}", "E {}",
        f"T {{CACE template {entry.name}: {entry.deck} at each condition "
        f"(typed out by {GENERATOR})}} -760 -460 0 0 0.3 0.3 {{}}",
        f'C {{code_shown.sym}} -760 -400 0 0 {{name=conditions only_toplevel=false value="{escaped}"}}',
    ]) + "\n"


def typed_out(root: Path) -> dict[Path, str]:
    """Every file that this script types out under cace/, by path."""
    limits = read_limits(root)
    assigned = assign(corner_rows(limits), root)
    corner_list = load_corners(root)
    files = {DATASHEET: datasheet(assigned, corner_list, "sky130A"),
             TYPICAL_DATASHEET: datasheet(assigned, corner_list[:1], "sky130A", TYPICAL_RUNS)}
    for entry in PARAMETERS:
        files[TEMPLATES / f"{entry.name}.sch"] = template(entry)
    return files


def load_corners(root: Path):
    try:
        return corners.load(LIMITS, root)
    except corners.CornerError as exc:
        raise CaceError(str(exc)) from exc


def stale(root: Path) -> list[Path]:
    return [path for path, text in typed_out(root).items()
            if not (root / path).is_file() or (root / path).read_text() != text]


# Inputs of a run

def models(corner, kit) -> str:
    """The corner's model header less its temperature and supply, which the
    template sets, with the res_xhigh_po correction ahead of the kit's models."""
    lines = corners.header(corner, kit).splitlines()
    kept = [line for line in lines
            if not re.match(r"\.temp\s|\.param\s+vdd\s*=|\* at ", line)]
    if len(lines) - len(kept) != 3:
        raise CaceError(f"the header of {corner.name} does not hold one title, "
                        f".temp and .param vdd line each")
    title = (f"* models of process {corner.process}, res {corner.res}, cap {corner.cap}, "
             f"typed out by {GENERATOR}\n")
    return title + bench.corrected("\n".join(kept) + "\n", kit)


def deck(path: Path, netlist: str) -> str:
    """The deck as iroprim.sim.bench runs it, less the header and netlist that
    the template includes itself."""
    text = bench.deck(path, "", netlist)
    title, _, rest = text.partition("\n")
    if not rest.startswith(netlist):
        raise CaceError(f"{path}: iroprim.sim.bench.deck no longer puts the netlist after the title")
    return f"{title}\n{rest[len(netlist):]}"


def check_ports(netlist: str) -> None:
    """The decks instantiate lna by position, as PORTS."""
    for match in SUBCKT.finditer(netlist):
        if match.group(1) == CELL:
            ports = tuple(match.group(2).split())
            if ports != PORTS:
                raise CaceError(f"{CELL}'s ports are {' '.join(ports)}, "
                                f"not {' '.join(PORTS)} as the decks use them")
            return
    raise CaceError(f"the netlist holds no .subckt {CELL}")


def prepare(root: Path, kit, extracted: Path = EXTRACTED) -> list[Path]:
    """Model headers, decks and the extracted netlist where the templates
    include them; the netlist as iroprim.sim.bench runs it, its lumped junctions
    moved, its fingers merged and the wells' collector currents added."""
    out_of_date = stale(root)
    if out_of_date:
        raise CaceError(f"{', '.join(map(str, out_of_date))} differ from what the limits file "
                        f"gives: run python {GENERATOR} datasheet")
    extracted, layout = root / extracted, root / LAYOUT
    for path in (extracted, layout):
        if not path.is_file():
            raise CaceError(f"no {path}")
    # CACE extracts again, with its own flow, a netlist older than the layout
    if extracted.stat().st_mtime < layout.stat().st_mtime:
        raise CaceError(f"{extracted} is older than {layout}")
    netlist = extracted.read_text()
    check_ports(netlist)
    netlist = wells.corrected(parallel.merged(netlist))
    written = []
    corner_list = load_corners(root)
    processes, _, _ = conditions(corner_list)
    for process in processes:
        corner = next(c for c in corner_list if c.process == process)
        path = root / MODELS / f"{process}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(models(corner, kit))
        written.append(path)
    for entry in PARAMETERS:
        path = root / DECKS / f"{entry.name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(deck(root / entry.deck, netlist))
        written.append(path)
    path = root / NETLIST
    path.parent.mkdir(parents=True, exist_ok=True)
    if path.is_symlink() or path.exists():
        path.unlink()
    path.write_text(f"* {CELL} from {extracted.relative_to(root) if extracted.is_relative_to(root) else extracted}, "
                    f"as iroprim.sim.bench runs it; written by {GENERATOR}\n" + netlist)
    written.append(path)
    return written


# Figures of one simulation (CACE's script hook)

def simulation_figures(folder: Path, entry: Parameter) -> dict[str, float]:
    """What one run printed, and for wake and iip3 what iroprim.sim.measure reads
    from it, as iroprim.sim.bench gives them."""
    stdout = folder / "ngspice_stdout.out"
    if not stdout.is_file():
        raise CaceError(f"ngspice left no output in {folder}")
    text = stdout.read_text(errors="replace")
    stderr = folder / "ngspice_stderr.out"
    if stderr.is_file():
        text += stderr.read_text(errors="replace")
    (folder / measure.LOG).write_text(text)
    fault = ngspice.FATAL.search(text)
    if fault:
        raise CaceError(f"ngspice: {fault.group(0)}, see {folder / measure.LOG}")
    found = ngspice.figures(text)
    if entry.measured:
        _, measured = measure.MEASURES[entry.bench]
        extra = measured(folder)
        twice = sorted(set(extra) & set(found))
        if twice:
            raise CaceError(f"{', '.join(twice)} both printed and measured")
        found |= extra
    return found


def row_figures(folder: Path, entry: Parameter, rows: list[Row]) -> dict[str, float]:
    """Each row's figure from one run, by row name, in the row's unit."""
    found = simulation_figures(folder, entry)
    ngspice.need(found, *(row.figure for row in rows))
    for row in rows:
        if not math.isfinite(found[row.figure]):
            raise CaceError(f"{row.figure} is {found[row.figure]} in {folder}")
    return {row.name: found[row.figure] for row in rows}


def postprocess(results: dict, condition_set: dict) -> dict[str, list[float]]:
    try:
        entry = parameter(condition_set["filename"])
        folder = Path(condition_set["simpath"])
        root = Path(condition_set["root"])
    except KeyError as exc:
        raise CaceError(f"CACE gave no condition {exc}") from exc
    rows = assign(corner_rows(read_limits(root)), root)[entry.name]
    found = row_figures(folder, entry, rows)
    return {row.name: [si(found[row.name], row.unit)] for row in rows}


# Report of a run

def run_folder(root: Path, runs: Path = RUNS) -> Path:
    found = sorted(path for path in (root / runs).glob("RUN_*") if path.is_dir())
    if len(found) != 1:
        raise CaceError(f"{root / runs} holds {len(found)} runs, not the one that "
                        f"make cace keeps (--max-runs 1)")
    return found[0]


def agree(ours: float, theirs: float) -> bool:
    """CACE's figure and sign-off's within the printed precision."""
    if abs(theirs) >= AGREE_SMALL:
        return abs(ours - theirs) <= AGREE_UNITS
    return abs(ours - theirs) <= AGREE_SHARE * abs(theirs)


def run_conditions(folder: Path, name: str) -> tuple[str, float]:
    """(process, temperature) of one simulation, from the first line of its
    template as CACE filled it in."""
    path = folder / f"{name}.sch"
    try:
        text = path.read_text()
    except OSError as exc:
        raise CaceError(f"cannot read {path}: {exc.strerror}") from exc
    match = CONDITIONS.search(text)
    if not match or match.group(1) != name:
        raise CaceError(f"{path} does not name its parameter and conditions")
    try:
        return match.group(2), float(match.group(3))
    except ValueError:
        raise CaceError(f"{path}: temperature {match.group(3)!r}") from None


def collect(run: Path, assigned: dict[str, list[Row]], corner_list):
    """Each row's figure at each corner, by row name then corner name, and
    why each run that gave none gave none, by parameter then corner."""
    processes, temps, _ = conditions(corner_list)
    expected = [corner_name(corner_list, p, t) for t in temps for p in processes]
    values: dict[str, dict[str, float]] = {}
    errors: dict[str, dict[str, str]] = {}
    for entry in PARAMETERS:
        rows = assigned[entry.name]
        for row in rows:
            values[row.name] = {}
        failed = errors[entry.name] = {}
        seen = set()
        for folder in sorted((run / "parameters" / entry.name).glob("run_*")):
            where = corner_name(corner_list, *run_conditions(folder, entry.name))
            if where in seen:
                raise CaceError(f"{entry.name} ran {where} twice")
            seen.add(where)
            try:
                found = row_figures(folder, entry, rows)
            except (CaceError, ngspice.SimulationError, measure.MeasureError, OSError) as exc:
                failed[where] = str(exc)
                continue
            for name, value in found.items():
                values[name][where] = value
        for where in expected:
            if where not in seen:
                failed[where] = "CACE made no run"
    return values, errors


def met(row: Row, value: float) -> bool:
    return ((row.minimum is None or value >= row.minimum)
            and (row.maximum is None or value <= row.maximum))


def worst(row: Row, values: dict[str, float]) -> tuple[str, float]:
    """(corner, value) furthest toward or past the row's limit; the first of equals."""
    if not values:
        raise CaceError(f"row {row.name} has no figure")

    def badness(item):
        value = item[1]
        over = value - row.maximum if row.maximum is not None else -math.inf
        under = row.minimum - value if row.minimum is not None else -math.inf
        return max(over, under)

    return max(values.items(), key=badness)


def limit_text(row: Row) -> str:
    parts = []
    if row.minimum is not None:
        parts.append(f"at least {row.minimum:g}")
    if row.maximum is not None:
        parts.append(f"at most {row.maximum:g}")
    return " and ".join(parts)


def status(row: Row, value: float) -> str:
    word = "met" if met(row, value) else "missed"
    return f"{word} (stretch)" if row.stretch else word


def read_signoff(path: Path, where: str) -> dict[str, float]:
    """Sign-off's figure of each row at one corner, from its values.csv."""
    try:
        found = values_csv.read(path)
    except values_csv.ValuesError as exc:
        raise CaceError(str(exc)) from exc
    at = {row: by_where[where] for row, by_where in found.items() if where in by_where}
    if not at:
        raise CaceError(f"{path} holds no figure at {where}")
    return at


def _format(value: float) -> str:
    return f"{value:.4g}" if abs(value) < 0.01 else f"{value:.3f}"


def cace_version() -> str:
    try:
        return metadata.version("cace")
    except metadata.PackageNotFoundError as exc:
        raise CaceError("CACE is not installed (make cace installs it)") from exc


def git(root: Path, *args: str) -> str:
    try:
        done = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True,
                              check=True)
    except (OSError, subprocess.CalledProcessError) as exc:
        raise CaceError(f"git {' '.join(args)} failed: {exc}") from exc
    return done.stdout.strip()


def report(root: Path, command: str, typical_only: bool = False,
           signoff_values: Path = SIGNOFF_VALUES) -> tuple[str, list[str]]:
    """The report's text, and each binding row missed and each row not
    measured at every corner.  With ``typical_only``, the run of the
    typical datasheet, where a figure that leaves sign-off's by more than
    the printed precision fails too."""
    limits = read_limits(root)
    rows = corner_rows(limits)
    assigned = assign(rows, root)
    corner_list = load_corners(root)
    if typical_only:
        corner_list = corner_list[:1]
    processes, temps, vdd = conditions(corner_list)
    run = run_folder(root, TYPICAL_RUNS if typical_only else RUNS)
    values, errors = collect(run, assigned, corner_list)
    typical = corner_list[0].name
    signoff = read_signoff(root / signoff_values, typical)
    commit = git(root, "rev-parse", "--short", "HEAD")
    changed = git(root, "status", "--porcelain", "--untracked-files=no")
    now = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    order = [c.name for c in corner_list]

    lines = [f"# CACE characterisation of {CELL}", "",
             f"Typed out by `python {GENERATOR} report` from CACE's run "
             f"`{run.name}` (`{run.relative_to(root)}`, not kept).", "",
             "| run | |", "|---|---|",
             f"| date | {now} |",
             f"| commit | {commit}{' with uncommitted changes' if changed else ''} |",
             f"| command | `{command}` |",
             f"| CACE | {cace_version()}, netlist source rcx: sign-off's Magic "
             f"extraction of {CELL} |",
             f"| conditions | {', '.join(processes)} at "
             f"{', '.join(f'{t:g}' for t in temps)} C, {vdd:g} V |", "",
             "## Rows, worst over the corners", "",
             "| row | figure | limit | worst | unit | where | status |",
             "|---|---|---|---|---|---|---|"]
    failures = []
    for entry in PARAMETERS:
        unmeasured = sorted(errors[entry.name], key=order.index)
        for row in assigned[entry.name]:
            measured = values[row.name]
            if measured:
                where, value = worst(row, measured)
                shown, verdict = _format(value), status(row, value)
                if not row.stretch and not met(row, value):
                    failures.append(f"{row.name} missed at {where}: {value:g} {row.unit} "
                                    f"({limit_text(row)})")
            else:
                where, shown, verdict = "", "", ""
            if unmeasured:
                note = f"not measured at {len(unmeasured)} of {len(order)} corners"
                verdict = f"{verdict}, {note}" if verdict else note
                failures.append(f"{row.name} not measured at {', '.join(unmeasured)}")
            lines.append(f"| {row.name} | {row.bench}.{row.figure} | {limit_text(row)} | "
                         f"{shown} | {row.unit} | {where} | {verdict} |")
    lines += ["", "## Every corner", ""]
    for entry in PARAMETERS:
        rows_here = assigned[entry.name]
        lines += [f"{entry.display} ({entry.deck}), {', '.join(r.unit for r in rows_here)}:", "",
                  "| corner | " + " | ".join(r.name for r in rows_here) + " |",
                  "|---|" + "---|" * len(rows_here)]
        for name in order:
            cells = [_format(values[r.name][name]) if name in values[r.name] else "no figure"
                     for r in rows_here]
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        lines.append("")
    failed_runs = [(entry.name, where, reason) for entry in PARAMETERS
                   for where, reason in sorted(errors[entry.name].items(),
                                               key=lambda item: order.index(item[0]))]
    if failed_runs:
        lines += ["## Runs that gave no figure", "",
                  "| parameter | corner | reason |", "|---|---|---|"]
        lines += [f"| {name} | {where} | {reason.replace(str(root) + '/', '')} |"
                  for name, where, reason in failed_runs]
        lines.append("")
    lines += [f"## Against sign-off at {typical}", "",
              f"Sign-off's figures at {typical} from `{signoff_values}`, "
              f"on the extraction that CACE ran.", "",
              "| row | CACE | sign-off | CACE less sign-off | unit | within the printed precision |",
              "|---|---|---|---|---|---|"]
    compared = [row for row in rows if row.name in signoff and typical in values.get(row.name, {})]
    if not compared:
        raise CaceError(f"sign-off and CACE share no figure at {typical}")
    for row in compared:
        ours = values[row.name][typical]
        same = agree(ours, signoff[row.name])
        lines.append(f"| {row.name} | {ours:.6g} | {signoff[row.name]:.6g} | "
                     f"{ours - signoff[row.name]:.3g} | {row.unit} | {'yes' if same else 'no'} |")
        if typical_only and not same:
            failures.append(f"{row.name} at {typical}: CACE {ours:g} against sign-off's "
                            f"{signoff[row.name]:g} {row.unit}")
    if typical_only:
        missing = [row.name for row in rows if not row.stretch and row.name not in signoff]
        if missing:
            failures.append(f"sign-off gave no figure at {typical} for {', '.join(missing)}")
    alone = [row.name for row in rows if row.name in values and row.name not in signoff]
    if alone:
        lines += ["", f"Sign-off gave no figure at {typical} for {', '.join(alone)}."]
    outside = left_out(rows)
    lines += ["", "## Not run here", "",
              "Mismatch rows (samples) are sign-off's and `make mc`'s."]
    if outside:
        lines.append("Rows whose figure no deck gives: "
                     + ", ".join(f"{row.name} ({row.bench}.{row.figure})" for row in outside)
                     + ".")
    return "\n".join(lines) + "\n", failures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=f"python {GENERATOR}")
    commands = parser.add_subparsers(dest="step", required=True)
    commands.add_parser("datasheet", help="type out cace/lna.yaml and the templates")
    preparing = commands.add_parser("prepare", help="write the inputs that the templates include")
    preparing.add_argument("--extracted", type=Path, default=EXTRACTED,
                           help=f"sign-off's extraction of {CELL} (default {EXTRACTED})")
    reporting = commands.add_parser("report", help=f"write {REPORT} from the last CACE run")
    reporting.add_argument("--command", required=True, help="the command that made the run")
    reporting.add_argument("--typical", action="store_true",
                           help=f"the run of {TYPICAL_DATASHEET}, into {TYPICAL_REPORT}")
    reporting.add_argument("--signoff", type=Path, default=SIGNOFF_VALUES,
                           help=f"sign-off's values.csv (default {SIGNOFF_VALUES})")
    args = parser.parse_args(argv)
    root = Path.cwd()
    try:
        if args.step == "datasheet":
            for path, text in typed_out(root).items():
                (root / path).parent.mkdir(parents=True, exist_ok=True)
                (root / path).write_text(text)
                print(path)
        elif args.step == "prepare":
            for path in prepare(root, k.load(), args.extracted):
                print(path.relative_to(root))
        else:
            text, failures = report(root, args.command, args.typical, args.signoff)
            out = root / (TYPICAL_REPORT if args.typical else REPORT)
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(text)
            print(text)
            if failures:
                print("\n".join(failures), file=sys.stderr)
                return 1
    except (CaceError, corners.CornerError, ngspice.SimulationError, measure.MeasureError,
            resmodel.ModelError, k.KitError, parallel.ParallelError, wells.WellsError,
            OSError) as exc:
        print(f"{GENERATOR}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
