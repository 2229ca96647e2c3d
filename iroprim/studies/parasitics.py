"""The layout's capacitance on the block's RF nets, calibrated on Magic's extraction.

    python -m iroprim.studies.parasitics calibrate|compare|bench --extraction FILE   (make parasitics, make model-bench)
"""

from __future__ import annotations

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import kit as k
from .. import magic as magic_run
from ..blocks import lna, lna_core
from ..blocks.lna_core_layout import LnaCoreLayout, Placed, place_cells
from ..cell import Box, Primitive, Tcl
from ..checks.extracted_ports import logical_lines
from ..primitives.mim_array import MimArray
from ..sim import plain
from . import linalg

GENERATOR = "python -m iroprim.studies.parasitics calibrate (make parasitics)"
# The nets the model covers: the stage's nodes and the mirror's gate line
SIGNAL_NETS = ("rfout", "x", "gp", "rfin", "vbp")
BLOCK_NETS = set(lna.NETS["core"]) | set(lna.NETS["bias"])
# Sizes beside the built one that each fit needs, and those held out of it
VARIANTS = {
    "mn": ({"fingers": 0.5}, {"w": 4.0}),
    "mp": ({"fingers": 0.5}, {"w": 4.0}),
    "cin": ({"columns": 3, "rows": 3},),
    "ccp": ({"columns": 2, "rows": 2},),
}
HELD_OUT = {"mn": {"fingers": 0.75}, "mp": {"fingers": 0.75}, "cin": {"columns": 4, "rows": 5}}
TRANSISTORS = ("mn", "mp")
ARRAYS = ("cin", "ccp")
PROBE_STRIP = (20.0, 2.0)  # um, each strip under the probe's plate
HELD_OUT_TOLERANCE = 0.10

EXTRACT = """select top cell
expand
flatten {cell}_flat
load {cell}_flat
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o flat.spice
"""
SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)F?", re.I)


class ParasiticsError(ValueError):
    pass


Pair = tuple[str, str]


def pair(a: str, b: str) -> Pair:
    return (a, b) if a <= b else (b, a)


def value_of(text: str) -> float:
    match = VALUE.fullmatch(text)
    if not match:
        raise ParasiticsError(f"not a capacitance: {text!r}")
    return float(match[1]) * SUFFIX[match[2].lower()]


def read_pairs(text: str, where: str = "netlist") -> dict[Pair, float]:
    """Capacitance between each pair of nets of a flat extraction, farads."""
    found: dict[Pair, float] = {}
    inside = False
    for number, line in logical_lines(text):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if keyword[0] != "c":
            continue
        if not inside:
            raise ParasiticsError(f"{where} line {number}: a capacitor outside any subcircuit")
        if len(words) < 4:
            raise ParasiticsError(f"{where} line {number}: unparsed capacitor {line!r}")
        try:
            farads = value_of(words[3])
        except ParasiticsError as exc:
            raise ParasiticsError(f"{where} line {number}: {exc}") from exc
        if not math.isfinite(farads) or farads < 0:
            raise ParasiticsError(f"{where} line {number}: capacitance {words[3]}")
        if words[1] != words[2]:
            key = pair(words[1], words[2])
            found[key] = found.get(key, 0.0) + farads
    if not found:
        raise ParasiticsError(f"{where} holds no capacitor")
    return found


def read_extraction(path: Path) -> dict[Pair, float]:
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"no extraction {path}")
    return read_pairs(path.read_text(errors="replace"), str(path))


def net_totals(pairs: dict[Pair, float], nets=SIGNAL_NETS) -> dict[str, float]:
    """Each net's capacitance to every other net; a net with none raises."""
    totals = {}
    for net in nets:
        total = sum(value for key, value in pairs.items() if net in key)
        if total <= 0:
            raise ParasiticsError(f"the extraction has no capacitance on {net}")
        totals[net] = total
    return totals


# Extraction of one cell

def flat_extract(gds: Path, cell: str, workdir: Path, kit) -> dict[Pair, float]:
    """Magic's flat C extraction of ``cell`` in ``gds``, as sign-off's runs."""
    script = magic_run.load_gds_cell(Path(gds), cell) + EXTRACT.format(cell=cell)
    magic_run.run(script, Path(workdir), kit)
    netlist = Path(workdir) / "flat.spice"
    if not netlist.is_file():
        raise ParasiticsError(f"magic wrote no netlist for {cell}, see {Path(workdir) / 'magic.log'}")
    return read_pairs(netlist.read_text(errors="replace"), f"{cell}'s extraction")


def part_extract(cell: Primitive, out: Path) -> dict[Pair, float]:
    gds = cell.build(out / "gds")
    return flat_extract(gds, cell.name, out / "extract" / cell.name, cell.kit)


class PlateProbe(Primitive):
    """A MIM unit over a metal-1 and a metal-2 strip."""

    def __init__(self, kit=None):
        super().__init__(kit)
        self.mim = MimArray(30.0, 30.0, 1, 1, kit=self.kit)
        self.placed = {"mim": Placed(self.mim, 0.0, 0.0)}

    @property
    def name(self) -> str:
        return "plate_probe"

    @property
    def params(self) -> dict:
        return {}

    def pins(self) -> list[str]:
        return ["top", "bottom", "w1", "w2"]

    def devices(self) -> list[str]:
        return []

    def strips(self) -> dict[str, Box]:
        sheet = self.mim.sheet
        length, width = PROBE_STRIP
        x0 = (sheet.x0 + sheet.x1 - length) / 2
        y = (sheet.y0 + sheet.y1) / 2
        return {"w1": Box(x0, y - 6.0, x0 + length, y - 6.0 + width),
                "w2": Box(x0, y + 4.0, x0 + length, y + 4.0 + width)}

    def draw(self, tcl: Tcl):
        place_cells(tcl, self.name, self.placed)
        strips = self.strips()
        tcl.rect("m1", strips["w1"])
        tcl.rect("m2", strips["w2"])

    def pin_boxes(self) -> dict[str, tuple[str, Box]]:
        boxes = {name: self.placed["mim"].box(box) for name, (_, box) in self.mim.pin_boxes().items()}
        found = {name: (self.mim.pin_boxes()[name][0], boxes[name]) for name in ("top", "bottom")}
        strips = self.strips()
        found["w1"] = ("m1", strips["w1"])
        found["w2"] = ("m2", strips["w2"])
        return found


# The parts of the core at other sizes

def resized(sizes: dict, role: str, change: dict) -> dict:
    """``sizes`` with one role's numbers changed; a fraction of fingers is
    rounded to an even count, as the RF transistor needs."""
    group, _ = lna_core.ROLE_KEYS[role]
    values = dict(sizes[group][role])
    for key, value in change.items():
        if key == "fingers" and isinstance(value, float) and value < 1:
            value = max(2, 2 * round(values["fingers"] * value / 2))
        values[key] = value
    copy = json.loads(json.dumps(sizes))
    copy[group][role] = values
    return copy


def features(role: str, values: dict) -> list[float]:
    if role in TRANSISTORS:
        return [1.0, float(values["fingers"]), float(values["fingers"]) * float(values["w"])]
    if role in ARRAYS:
        return [1.0, float(values["columns"]) * float(values["rows"])]
    return [1.0]


FEATURES = {"mn": ("fixed", "per_finger", "per_finger_um"), "mp": ("fixed", "per_finger", "per_finger_um"),
            "cin": ("fixed", "per_unit"), "ccp": ("fixed", "per_unit"), "rf": ("fixed",), "rb": ("fixed",)}


def fit(role: str, samples: list[tuple[dict, dict[Pair, float]]]) -> dict[str, dict[str, float]]:
    """Per pin pair, the coefficients that give each sample's extraction."""
    names = FEATURES[role]
    if len(samples) != len(names):
        raise ParasiticsError(f"{role}: {len(samples)} extractions for {len(names)} coefficients")
    rows = [features(role, values) for values, _ in samples]
    keys = sorted(set().union(*(pairs for _, pairs in samples)))
    found = {}
    for key in keys:
        rhs = [pairs.get(key, 0.0) for _, pairs in samples]
        try:
            solved = linalg.solve([list(row) for row in rows], list(rhs))
        except linalg.SingularError as exc:
            raise ParasiticsError(f"{role}: the sizes do not separate the coefficients") from exc
        found[" ".join(key)] = dict(zip(names, solved))
    return found


def part_pairs(role: str, coefficients: dict, values: dict) -> dict[Pair, float]:
    """A part's pin pairs at ``values`` from its fit."""
    row = features(role, values)
    found = {}
    for key, terms in coefficients.items():
        found[tuple(key.split())] = sum(terms[name] * x for name, x in zip(FEATURES[role], row))
    return found


# The model

@dataclass(frozen=True)
class Layout:
    """What the model needs of a candidate layout beyond its sizes."""

    track_scale: tuple = ()  # (net, factor) of each net's wiring
    cin_bottom: str = "x"  # the net on CIN's bottom plate
    # (part, net, layer, um2): wiring of ``net`` under the bottom plate of
    # the MIM part ``part`` (cin or ccp)
    plate_over_um2: tuple = ()

    def scale(self, net: str) -> float:
        return dict(self.track_scale).get(net, 1.0)


def role_nets(role: str, layout: Layout) -> dict[str, str]:
    nets = dict(lna_core.NETS[role])
    if role == "cin" and layout.cin_bottom != "x":
        nets = {"top": "x", "bottom": "rfin"}
    return nets


def map_pairs(pairs: dict[Pair, float], nets: dict[str, str], visible=BLOCK_NETS) -> dict[Pair, float]:
    """Pin pairs onto block nets; a net the block does not show goes to vss."""
    found: dict[Pair, float] = {}
    for (a, b), value in pairs.items():
        na = nets.get(a, a)
        nb = nets.get(b, b)
        na = na if na in visible else "vss"
        nb = nb if nb in visible else "vss"
        if na != nb:
            key = pair(na, nb)
            found[key] = found.get(key, 0.0) + value
    return found


def add(total: dict[Pair, float], more: dict[Pair, float], sign: float = 1.0):
    for key, value in more.items():
        total[key] = total.get(key, 0.0) + sign * value


def owner(key: Pair) -> str | None:
    """The signal net whose wiring a pair's capacitance is counted on."""
    for net in SIGNAL_NETS:
        if net in key:
            return net
    return None


def signal_only(pairs: dict[Pair, float]) -> dict[Pair, float]:
    return {key: value for key, value in pairs.items() if owner(key) is not None}


def model(coefficients: dict, sizes: dict, layout: Layout = Layout()) -> dict[Pair, float]:
    """The capacitance on the signal nets of a core of ``sizes`` drawn as
    ``layout``, with the bias cell and the block's wiring as built."""
    total: dict[Pair, float] = {}
    for role in lna_core.ROLES:
        values = lna_core.role_sizes(sizes, role)
        add(total, map_pairs(part_pairs(role, coefficients["parts"][role], values),
                             role_nets(role, layout)))
    for section in ("core_wiring", "block_wiring"):
        for key, value in coefficients[section].items():
            net_pair = tuple(key.split())
            add(total, {net_pair: value * layout.scale(owner(net_pair))})
    add(total, {tuple(key.split()): value for key, value in coefficients["bias"].items()})
    plate = coefficients["plate_over_f_per_um2"]
    for part, net, layer, area in layout.plate_over_um2:
        bottom = role_nets(part, layout)["bottom"]
        if layer not in plate:
            raise ParasiticsError(f"no plate-over-wiring coefficient for {layer}")
        add(total, {pair(bottom, net): plate[layer] * area})
    return signal_only(total)


def breakdown(coefficients: dict, sizes: dict, layout: Layout = Layout()) -> dict[str, dict[str, float]]:
    """Each signal net's capacitance by where the model finds it: each part,
    the core's wiring, the block's wiring, the bias cell and decoupling."""
    sources: dict[str, dict[Pair, float]] = {}
    for role in lna_core.ROLES:
        values = lna_core.role_sizes(sizes, role)
        sources[role] = map_pairs(part_pairs(role, coefficients["parts"][role], values),
                                  role_nets(role, layout))
    for section in ("core_wiring", "block_wiring"):
        sources[section.replace("_", " ")] = {
            tuple(key.split()): value * layout.scale(owner(tuple(key.split())))
            for key, value in coefficients[section].items()}
    sources["bias cell and decoupling"] = {tuple(key.split()): value
                                           for key, value in coefficients["bias"].items()}
    return {net: {name: sum(value for key, value in pairs.items() if net in key)
                  for name, pairs in sources.items()} for net in SIGNAL_NETS}


def breakdown_table(parts: dict[str, dict[str, float]]) -> str:
    names = list(next(iter(parts.values())))
    lines = ["| net | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for net, found in parts.items():
        lines.append(f"| {net} | " + " | ".join(f"{found[name] * 1e15:.1f}" for name in names) + " |")
    return "\n".join(lines) + "\n"


def capacitors(pairs: dict[Pair, float], prefix: str = "Cpx") -> str:
    """SPICE lines that add ``pairs`` to a netlist of the block's nets."""
    lines = []
    for index, ((a, b), value) in enumerate(sorted(pairs.items())):
        if value > 0:
            lines.append(f"{prefix}{index} {a} {b} {value * 1e15:.4f}f")
    return "\n".join(lines) + "\n"


# The schematic with the model

def replace_subcircuit(netlist: str, name: str, body: str) -> str:
    """``netlist`` with the subcircuit ``name`` swapped for ``body`` (which
    may define more subcircuits); a netlist without it raises."""
    pattern = re.compile(rf"^\.subckt {re.escape(name)}\b.*?^\.ends\b[^\n]*\n", re.M | re.S)
    found = pattern.findall(netlist)
    if len(found) != 1:
        raise ParasiticsError(f"the netlist defines {name} {len(found)} times")
    return pattern.sub(lambda _: body, netlist)


def add_capacitors(netlist: str, pairs: dict[Pair, float], cell: str = lna.CELL) -> str:
    """The block's subcircuit with ``pairs`` added before its .ends."""
    pattern = re.compile(rf"(^\.subckt {re.escape(cell)}\b.*?)(^\.ends\b)", re.M | re.S)
    if len(pattern.findall(netlist)) != 1:
        raise ParasiticsError(f"the netlist does not define {cell} once")
    lines = "* the layout's capacitance as modelled (iroprim.studies.parasitics)\n" + capacitors(pairs)
    return pattern.sub(lambda match: match[1] + lines + match[2], netlist, count=1)


def modelled_netlist(schematic: str, coefficients: dict, sizes: dict, layout: Layout = Layout(),
                     redraw_core: bool = False, kit=None) -> str:
    """The block's schematic netlist with the modelled capacitance; with
    ``redraw_core`` the core is written from ``sizes`` by its role cells."""
    text = schematic
    if redraw_core:
        cells = lna_core.role_cells(sizes, kit or k.load(), by_role=False)
        text = replace_subcircuit(text, lna_core.CELL, lna_core.role_netlist(cells))
    return add_capacitors(text, model(coefficients, sizes, layout))


# Calibration

def calibrate(sizes: dict, extraction: Path, gds_dir: Path, out: Path, jobs: int, kit) -> dict:
    """The coefficients, from the parts alone, the core, the bias cell, the
    block's sign-off extraction and the probe; with the held-out parts'
    check and the extraction's totals the model was fitted to."""
    jobs = max(1, jobs)
    work = out / "parasitics"
    plan: list[tuple[str, str, dict]] = []  # (role, use, values)
    for role in lna_core.ROLES:
        built = lna_core.role_sizes(sizes, role)
        plan.append((role, "fit", built))
        for change in VARIANTS.get(role, ()):
            plan.append((role, "fit", lna_core.role_sizes(resized(sizes, role, change), role)))
        if role in HELD_OUT:
            plan.append((role, "held_out", lna_core.role_sizes(resized(sizes, role, HELD_OUT[role]), role)))

    def one(entry):
        role, use, values = entry
        changed = json.loads(json.dumps(sizes))
        group, _ = lna_core.ROLE_KEYS[role]
        changed[group][role] = {**changed[group][role], **values}
        cell = lna_core.role_cells(changed, kit, by_role=False)[role]
        return role, use, values, part_extract(cell, work / "parts")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(one, plan))
        probe = pool.submit(part_extract, PlateProbe(kit), work / "probe")
        # the block draws its parts without their labels, so each part is
        # read from its own GDS
        core = pool.submit(flat_extract, gds_dir / f"{lna_core.CELL}.gds", lna_core.CELL,
                           work / "core", kit)
        bias = pool.submit(flat_extract, gds_dir / "lna_bias.gds", "lna_bias", work / "bias", kit)
        decap = pool.submit(part_extract, MimArray(kit=kit, **lna.DECAP), work / "decap")
        probe, core, bias, decap = probe.result(), core.result(), bias.result(), decap.result()
    block = read_extraction(extraction)

    parts = {}
    for role in lna_core.ROLES:
        samples = [(values, pairs) for r, use, values, pairs in done if r == role and use == "fit"]
        parts[role] = fit(role, samples)
    held_out = []
    for role, use, values, pairs in done:
        if use != "held_out":
            continue
        predicted = part_pairs(role, parts[role], values)
        for pin in sorted({p for key in pairs for p in key}):
            measured = sum(v for key, v in pairs.items() if pin in key)
            guess = sum(v for key, v in predicted.items() if pin in key)
            if measured > 1e-15:
                held_out.append({"role": role, "values": values, "pin": pin,
                                 "extracted_f": measured, "model_f": guess})

    layout = Layout()
    from_parts: dict[Pair, float] = {}
    for role in lna_core.ROLES:
        values = lna_core.role_sizes(sizes, role)
        add(from_parts, map_pairs(part_pairs(role, parts[role], values), role_nets(role, layout)))
    core_pairs = map_pairs(core, {})
    core_wiring = dict(core_pairs)
    add(core_wiring, from_parts, -1.0)
    bias_pairs = map_pairs(bias, {})
    decap_pairs = map_pairs(decap, {"top": "vdd", "bottom": "vss"})
    block_pairs = map_pairs(block, {})
    block_wiring = dict(block_pairs)
    for inner in (core_pairs, bias_pairs, decap_pairs):
        add(block_wiring, inner, -1.0)

    probe_strip = PROBE_STRIP[0] * PROBE_STRIP[1]
    plate = {layer: probe.get(pair(pin, "bottom"), 0.0) / probe_strip
             for layer, pin in (("m1", "w1"), ("m2", "w2"))}
    for layer, value in plate.items():
        if value <= 0:
            raise ParasiticsError(f"the probe shows no capacitance from {layer} to the plate")

    def named(pairs):
        return {" ".join(key): round(value, 21) for key, value in sorted(signal_only(pairs).items())}

    tracks = LnaCoreLayout(sizes, kit).track_lengths()
    coefficients = {
        "generator": GENERATOR,
        "extraction": "signoff extract signoff/lna.toml lna",
        "parts": {role: {key: {name: round(v, 21) for name, v in terms.items()}
                         for key, terms in parts[role].items()} for role in lna_core.ROLES},
        "core_wiring": named(core_wiring),
        "block_wiring": named(block_wiring),
        "bias": named({**bias_pairs, **{k2: v2 for k2, v2 in decap_pairs.items()}}),
        "plate_over_f_per_um2": {layer: round(v, 21) for layer, v in plate.items()},
        "track_um": {net: round(length, 3) for net, length in sorted(tracks.items())
                     if net in SIGNAL_NETS},
        "held_out": held_out,
        "calibrated_on": {net: round(v, 21) for net, v in net_totals(signal_only(block_pairs)).items()},
    }
    return coefficients


def load(path: Path) -> dict:
    """A coefficients file; a missing, garbled or incomplete one raises."""
    path = Path(path)
    try:
        found = json.loads(path.read_text())
    except FileNotFoundError as exc:
        raise ParasiticsError(f"no coefficients file {path}") from exc
    except json.JSONDecodeError as exc:
        raise ParasiticsError(f"{path} is not JSON: {exc}") from exc
    for key in ("parts", "core_wiring", "block_wiring", "bias", "plate_over_f_per_um2",
                "calibrated_on"):
        if key not in found:
            raise ParasiticsError(f"{path} has no {key!r}")
    missing = [role for role in lna_core.ROLES if role not in found["parts"]]
    if missing:
        raise ParasiticsError(f"{path} has no fit of {', '.join(missing)}")
    return found


def agreement(coefficients: dict, sizes: dict, extraction: dict[Pair, float],
              layout: Layout = Layout()) -> list[tuple[str, float, float]]:
    """(net, model, extraction) for each signal net, farads."""
    modelled = net_totals(model(coefficients, sizes, layout))
    extracted = net_totals(signal_only(map_pairs(extraction, {})))
    return [(net, modelled[net], extracted[net]) for net in SIGNAL_NETS]


def misses(rows: list[tuple[str, float, float]], tolerance: float = HELD_OUT_TOLERANCE) -> list:
    """The rows whose model lies more than ``tolerance`` from the extraction,
    either way."""
    return [row for row in rows if abs(row[1] / row[2] - 1) > tolerance]


# Bounds of the schematic with the model against the extracted block, dB
# (a third of the 30-sample sigma at sf 85 C for gain and NF)
BENCH_BOUNDS = {"av_min_db": 0.1, "nf_max_db": 0.1, "s11_max_db": 0.5}
BENCH_CORNERS = ("sf_85", "ff_85", "fs_85")


def bench_misses(modelled: dict[str, float], extracted: dict[str, float]) -> list[str]:
    """The figures where the schematic with the model leaves the extracted
    block by more than its bound; a figure missing from either raises."""
    found = []
    for figure, bound in BENCH_BOUNDS.items():
        for name, figures in (("the schematic with the model", modelled), ("the extraction", extracted)):
            if figure not in figures or not math.isfinite(figures[figure]):
                raise ParasiticsError(f"{name} gave no {figure}")
        difference = modelled[figure] - extracted[figure]
        if abs(difference) > bound:
            found.append(f"{figure} {modelled[figure]:.3f} against {extracted[figure]:.3f} "
                         f"({difference:+.3f}, bound {bound:g})")
    return found


def bench_table(runs: dict[str, dict[str, dict[str, float]]]) -> str:
    """Markdown: each corner's figures on the schematic, the schematic with
    the model and the extraction."""
    lines = ["| corner | figure | schematic | schematic with the model | extraction | model less extraction |",
             "|---|---|---|---|---|---|"]
    for corner, found in runs.items():
        for figure in (*BENCH_BOUNDS, "idd_ma"):
            bare, modelled, extracted = (found[name][figure] for name in ("schematic", "model", "extraction"))
            lines.append(f"| {corner} | {figure} | {bare:.3f} | {modelled:.3f} | {extracted:.3f} "
                         f"| {modelled - extracted:+.3f} |")
    return "\n".join(lines) + "\n"


def agreement_table(rows: list[tuple[str, float, float]]) -> str:
    lines = ["| net | model (fF) | extraction (fF) | model over extraction |", "|---|---|---|---|"]
    for net, modelled, extracted in rows:
        lines.append(f"| {net} | {modelled * 1e15:.1f} | {extracted * 1e15:.1f} "
                     f"| {(modelled / extracted - 1) * 100:+.1f} % |")
    return "\n".join(lines) + "\n"


def bench_runs(coefficients: dict, sizes: dict, extraction: Path, out: Path, jobs: int,
               corners=BENCH_CORNERS, root: Path = Path(".")) -> dict[str, dict[str, dict[str, float]]]:
    """The rf bench at each corner on the schematic, on the schematic with
    the model and on the extraction."""
    schematic = (root / plain.SCHEMATIC).read_text()
    out.mkdir(parents=True, exist_ok=True)
    modelled = out / "lna_modelled.spice"
    modelled.write_text(modelled_netlist(schematic, coefficients, sizes))
    netlists = {"schematic": root / plain.SCHEMATIC, "model": modelled, "extraction": Path(extraction)}
    jobs_list = [(corner, name, path) for corner in corners for name, path in netlists.items()]

    def one(job):
        corner, name, path = job
        return corner, name, plain.run("rf", corner, path, out / name, root)

    runs: dict[str, dict[str, dict[str, float]]] = {corner: {} for corner in corners}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for corner, name, figures in pool.map(one, jobs_list):
            runs[corner][name] = figures
    return runs


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m iroprim.studies.parasitics")
    parser.add_argument("action", choices=("calibrate", "compare", "bench"))
    parser.add_argument("--extraction", type=Path, required=True,
                        help="sign-off's extraction of lna (signoff extract signoff/lna.toml lna)")
    parser.add_argument("--sizes", type=Path, default=Path("design/sizes.json"))
    parser.add_argument("--coefficients", type=Path, default=Path("design/parasitics.json"))
    parser.add_argument("--gds", type=Path, default=Path("build/gds"))
    parser.add_argument("--out", type=Path, default=Path("build"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        sizes = lna_core.load_sizes(args.sizes)
        if args.action == "calibrate":
            coefficients = calibrate(sizes, args.extraction, args.gds, args.out, args.jobs, k.load())
            args.out.mkdir(parents=True, exist_ok=True)
            (args.out / "parasitics.json").write_text(json.dumps(coefficients, indent=1) + "\n")
        else:
            coefficients = load(args.coefficients)
        rows = agreement(coefficients, sizes, read_extraction(args.extraction))
        if args.action == "bench":
            runs = bench_runs(coefficients, sizes, args.extraction, args.out / "parasitics_bench",
                              args.jobs)
            table = bench_table(runs)
            missed = [f"{corner}: {miss}" for corner, found in runs.items()
                      for miss in bench_misses(found["model"], found["extraction"])]
            (args.out / "parasitics_bench.md").write_text(
                f"<!-- written by python -m iroprim.studies.parasitics bench --extraction "
                f"{args.extraction} -->\n\n" + table)
            (args.out / "parasitics_bench.json").write_text(json.dumps(runs, indent=1) + "\n")
    except (ParasiticsError, magic_run.MagicError, lna_core.SizesError) as exc:
        print(f"iroprim.studies.parasitics: {exc}", file=sys.stderr)
        return 1
    print(agreement_table(rows), end="")
    print("\nEach net by where the model finds it, fF:\n")
    print(breakdown_table(breakdown(coefficients, sizes)), end="")
    failed = [f"{net}: model {modelled * 1e15:.1f} fF, extraction {extracted * 1e15:.1f} fF"
              for net, modelled, extracted in misses(rows)]
    if args.action == "bench":
        print(table, end="")
        failed += missed
    for line in failed:
        print(f"iroprim.studies.parasitics: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
