"""Where the block's spread under mismatch comes from: each device group's
share of the variance of the supply current and of the gain.

The kit's mismatch of a MOS device is a threshold shift of sigma
A/sqrt(w l) a finger (delvto, sw_mm_vth0_<device> in models_global.spice),
and of a res_xhigh_po body a relative shift of B/sqrt(w l) a unit.  We shift
one device at a time by that sigma, both ways, on the schematic with the
kit's own mismatch switched off (MC_MM_SWITCH=0), and take half the
difference as the device's one-sigma effect.  A threshold shift is a
source in series with the device's gate; a body shift is a longer or
shorter body.  Fingers of one device share their nets, so all of a
device's n fingers (a symbol's multiplier m, or n lines of one role on the
same nets and size) move together by sigma/sqrt(n), which gives the same
variance as n independent draws.  A device's role is its instance name up
to the first underscore (XPMIR_DOUT1 is the role pmir of the schematic,
iroprim.blocks.kitdevices), and its group that role in its cell.  A
group's share is the sum of its devices' squared effects over the sum of
all.  The sum is held against the variance of a full Monte Carlo run at
the same corner (sign-off's samples on the schematic), the second
estimate.  Each run's operating point
is checked first (iroprim.sim.bench.simulate, iroprim.sim.opcheck), and each shifted
run starts from the nominal's.

    python -m iroprim.studies.mismatch [--corner tt_27] [--jobs N] [--out build/mismatch]
                               [--values build/mismatch/mc/spec/values.csv --samples 100]
"""

from __future__ import annotations

import argparse
import math
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit as k
from ..checks.extracted_ports import logical_lines
from ..sim import bench, corners, ngspice, opcheck, parallel
from . import mc

DECK = Path("benches/mismatch.spice")
NETLIST = Path("netlist/lna.spice")
FIGURES = ("idd_ma", "av_min_db")
MC_ROWS = {"idd_ma": "idd_mc", "av_min_db": "gain_mc"}
# A group at or over this share of either variance is named as a lever
DOMINANT_SHARE = 0.10
# The summed shares and the full Monte Carlo's variance agree within this
AGREEMENT = 0.25
# A one-sigma shift that moves the supply current by more than this share
# has left the operating point for another root; such a run fails the study
OUTLIER = 0.25
RETRY_FACTOR = 0.5

MOS = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt)?$")
RESISTOR = re.compile(r"^sky130_fd_pr__res_xhigh_po_\w+$")
# The body's effective length is l less this (models_resistors.spice, leff)
RESISTOR_LENGTH_LOSS = 0.0592

# Each group by its roles, named <cell>_<role>
GROUPS = (
    ("M1", ("lna_bias_m1",)),
    ("RREF", ("lna_bias_rref",)),
    ("P0 to P4", ("lna_bias_pmir",)),
    ("M2", ("lna_bias_m2",)),
    ("ND and the sink", ("lna_bias_nmir",)),
    ("MD", ("lna_bias_md",)),
    ("MP", ("lna_core_mp",)),
    ("MN", ("lna_core_mn",)),
    ("RF", ("lna_core_rf",)),
    ("RB", ("lna_core_rb",)),
    ("NBB", ("lna_bias_nbb",)),
    ("PBB", ("lna_bias_pbb",)),
    ("M3", ("lna_bias_m3",)),
)
OTHERS = "the rest of the bias cell"
# Readable names of the matched rows' devices, by drain net (the bias
# cell's nets table, iroprim.blocks.lna_bias.NETS)
DEVICE_NAMES = {("lna_bias_pmir", "pg"): "P0", ("lna_bias_pmir", "a"): "P1",
                ("lna_bias_pmir", "b"): "P2", ("lna_bias_pmir", "vpw"): "P3",
                ("lna_bias_pmir", "nd"): "P4", ("lna_bias_nmir", "nd"): "ND",
                ("lna_bias_nmir", "vbp"): "the sink"}


class MismatchError(ValueError):
    pass


@dataclass
class Device:
    """Instances of one role that move together under a shift; ``cell`` is
    <cell>_<role>."""
    cell: str
    kind: str  # "mos" or "resistor"
    model: str
    width: float
    length: float
    lines: list[int] = field(default_factory=list)  # indices into the netlist's lines
    drain: str = ""
    gate: str = ""
    units: int = 0  # instances, each line's multiplier counted

    @property
    def name(self) -> str:
        if (self.cell, self.drain) in DEVICE_NAMES:
            return DEVICE_NAMES[(self.cell, self.drain)]
        role = self.cell.split("_", 2)[-1]
        return f"{role}:{self.drain}" if self.kind == "mos" else role

    @property
    def count(self) -> int:
        return self.units


@dataclass(frozen=True)
class Effect:
    device: str
    group: str
    sigma: float  # the shift applied: volts, or a fraction of the body
    effects: dict  # figure -> one-sigma change


@dataclass(frozen=True)
class Share:
    group: str
    variance: float
    share: float

    @property
    def dominant(self) -> bool:
        return self.share >= DOMINANT_SHARE


def group_of(cell: str) -> str:
    for group, cells in GROUPS:
        if cell in cells:
            return group
    return OTHERS


def parameter(tokens: list[str], name: str) -> float:
    for token in tokens:
        key, _, value = token.partition("=")
        if key.lower() == name:
            try:
                return float(value)
            except ValueError:
                raise MismatchError(f"{name}={value!r} is not a number") from None
    raise MismatchError(f"no {name}= in {' '.join(tokens)!r}")


def multiplier(tokens: list[str]) -> int:
    """A line's instance count: its multipliers, which must agree, or 1
    (iroprim.sim.parallel.count_of)."""
    params = {}
    for token in tokens[1:]:
        key, sign, value = token.partition("=")
        if sign:
            params[key.lower()] = value
    try:
        return parallel.count_of(params, " ".join(tokens))
    except parallel.ParallelError as exc:
        raise MismatchError(str(exc)) from None


def role(cell: str, instance: str) -> str:
    """<cell>_<role> of an instance: its name without the X, up to the first underscore."""
    return f"{cell}_{instance[1:].split('_')[0].lower()}"


def devices(lines: list[str]) -> list[Device]:
    """The kit's MOS and res_xhigh_po instances of every subcircuit, grouped
    into devices by role: MOS fingers by nets and size, resistor units by
    size.  The lines must be joined (no continuation)."""
    for index, line in enumerate(lines):
        if line.startswith("+"):
            raise MismatchError(f"line {index + 1}: continuation lines are not read")
    found: dict[tuple, Device] = {}
    cell = None
    for index, line in enumerate(lines):
        tokens = line.split()
        if not tokens:
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            if cell is not None:
                raise MismatchError(f"line {index + 1}: .subckt inside {cell}")
            cell = tokens[1]
            continue
        if head == ".ends":
            cell = None
            continue
        if not head.startswith("x") or cell is None:
            continue
        models = [token for token in tokens[1:] if "=" not in token]
        model = models[-1] if models else ""
        nets = models[:-1]
        if MOS.match(model):
            if len(nets) != 4:
                raise MismatchError(f"line {index + 1}: {model} with {len(nets)} nets")
            drain, gate, source, body = nets
            if drain == source:
                continue
            key = (role(cell, tokens[0]), model, drain, gate, source, body,
                   parameter(tokens, "w"), parameter(tokens, "l"))
            kind = "mos"
        elif RESISTOR.match(model):
            width = float(re.search(r"_(\d+p\d+)$", model).group(1).replace("p", "."))
            key = (role(cell, tokens[0]), model, width, parameter(tokens, "l"))
            drain = gate = ""
            kind = "resistor"
        else:
            continue
        if key not in found:
            width = key[-2]
            found[key] = Device(key[0], kind, model, width, key[-1], drain=drain, gate=gate)
        found[key].lines.append(index)
        found[key].units += multiplier(tokens)
    if cell is not None:
        raise MismatchError(f"{cell} has no .ends")
    if not found:
        raise MismatchError("the netlist holds no MOS or res_xhigh_po instance of the kit")
    return list(found.values())


def matching_constants(text: str) -> dict[str, float]:
    """sw_mm_* of the kit's models_global.spice."""
    constants = {}
    for match in re.finditer(r"^\+?\s*(sw_mm_\w+)\s*=\s*([-+\d.eE]+)\s*(?:;.*)?$", text, re.M):
        constants[match.group(1)] = float(match.group(2))
    if not constants:
        raise MismatchError("no sw_mm_ matching constant found")
    return constants


def sigma(device: Device, constants: dict[str, float]) -> float:
    """The shift that all of the device's instances take together: one
    instance's sigma over sqrt(count)."""
    if device.kind == "mos":
        key = f"sw_mm_vth0_{device.model}"
    else:
        key = "sw_mm_sky130_fd_pr__res_xhigh_po"
    if key not in constants:
        raise MismatchError(f"the kit gives no {key}")
    return constants[key] / math.sqrt(device.width * device.length) / math.sqrt(device.count)


def shifted(lines: list[str], device: Device, shift: float) -> str:
    """The netlist with ``device`` shifted: a MOS gate by ``shift`` volts
    (raising an nfet's current), a resistor body by ``shift`` of itself."""
    out = list(lines)
    if device.kind == "mos":
        inner = f"{device.gate}__shifted"
        for index in device.lines:
            tokens = out[index].split()
            tokens[2] = inner
            out[index] = " ".join(tokens)
        last = device.lines[-1]
        out[last] += f"\nVshift {inner} {device.gate} dc {shift:.9g}"
    else:
        for index in device.lines:
            tokens = out[index].split()
            for position, token in enumerate(tokens):
                if token.lower().startswith("l="):
                    length = float(token[2:])
                    body = length - RESISTOR_LENGTH_LOSS
                    tokens[position] = f"l={length + body * shift:.9g}"
            out[index] = " ".join(tokens)
    return "\n".join(out) + "\n"


def read_figures(text: str) -> dict[str, float]:
    """The study deck's figures from ngspice's output; a missing or
    non-finite one raises."""
    try:
        found = ngspice.figures(text)
        values = ngspice.need(found, *FIGURES)
    except ngspice.SimulationError as exc:
        raise MismatchError(str(exc)) from exc
    for name, value in zip(FIGURES, values):
        if not math.isfinite(value):
            raise MismatchError(f"{name} = {value} is not finite")
    return dict(zip(FIGURES, values))


def shares(effects: list[Effect], figure: str) -> list[Share]:
    """Each group's share of ``figure``'s variance, greatest first; groups of
    equal share in the order of GROUPS."""
    order = [group for group, _ in GROUPS] + [OTHERS]
    variances = {group: 0.0 for group in order}
    for effect in effects:
        if effect.group not in variances:
            raise MismatchError(f"no group {effect.group!r}")
        variances[effect.group] += effect.effects[figure] ** 2
    total = sum(variances.values())
    if total <= 0:
        raise MismatchError(f"no device moves {figure}")
    ranked = sorted(order, key=lambda group: (-variances[group], order.index(group)))
    return [Share(group, variances[group], variances[group] / total) for group in ranked]


def summed_sigma(effects: list[Effect], figure: str) -> float:
    return math.sqrt(sum(effect.effects[figure] ** 2 for effect in effects))


def monte_carlo_sigmas(values: Path, samples: int, limits: Path = mc.LIMITS) -> dict[str, float]:
    """Each figure's sample sigma over sign-off's mismatch samples."""
    rows = [row for row in mc.mismatch_rows(limits) if row.name in MC_ROWS.values()]
    try:
        summaries = mc.read_values(values, rows, samples)
    except mc.MonteCarloError as exc:
        raise MismatchError(str(exc)) from exc
    by_row = {summary.row.name: summary for summary in summaries}
    return {figure: by_row[row].sigma for figure, row in MC_ROWS.items()}


def agreement(summed: float, monte_carlo: float) -> float:
    """The summed variance over the Monte Carlo variance, less one."""
    if monte_carlo <= 0 or not math.isfinite(monte_carlo):
        raise MismatchError(f"the Monte Carlo sigma is {monte_carlo}")
    return (summed / monte_carlo) ** 2 - 1


def agrees(summed: float, monte_carlo: float) -> bool:
    return abs(agreement(summed, monte_carlo)) <= AGREEMENT


def check_outliers(nominal: dict[str, float], runs: dict[str, dict[str, float]]) -> None:
    """Raise naming every run whose supply current strays past OUTLIER."""
    strays = [name for name, figures in sorted(runs.items())
              if abs(figures["idd_ma"] - nominal["idd_ma"]) > OUTLIER * abs(nominal["idd_ma"])]
    if strays:
        raise MismatchError(f"a one-sigma shift moved the supply current past "
                            f"{100 * OUTLIER:.0f} % in {', '.join(strays)}: another root")


def run_study(netlist: Path, corner_name: str, out: Path, jobs: int, root: Path = Path("."),
              named_only: bool = False) -> tuple[dict[str, float], list[Effect]]:
    kit = k.load()
    corner = corners.by_name(corners.load(root=root), corner_name)
    header = bench.corrected(corners.header(corner, kit), kit)
    # xschem writes long lines on continuations; devices() reads joined ones
    lines = [line for _, line in logical_lines(Path(netlist).read_text())]
    found = devices(lines)
    if named_only:
        found = [device for device in found if group_of(device.cell) != OTHERS]
    models = kit.root / kit.name / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    try:
        constants = matching_constants(models.read_text(errors="replace"))
    except OSError as exc:
        raise MismatchError(f"cannot read {models}: {exc}") from exc

    # Each shifted run starts from the nominal's checked operating point: a
    # one-sigma shift moves it by millivolts, while the deck's own first
    # guesses left one shifted run on a root with node b at 2.3 V and the
    # source's resistor at -69 V (docs/bias.md, Mismatch)
    start = bench.operating_point(bench.deck(root / DECK, header, "\n".join(lines) + "\n"),
                                  out / "start", opcheck.AWAKE)

    def simulate(name: str, text: str) -> dict[str, float]:
        deck = opcheck.with_nodesets(bench.deck(root / DECK, header, text), start)
        return read_figures(bench.simulate(deck, out / name))

    steps = [sigma(device, constants) for device in found]

    def batch(factor: float, numbers: list[int]) -> dict[str, dict[str, float]]:
        runs = [(f"d{number}_{side}", shifted(lines, found[number], sign * factor * steps[number]))
                for number in numbers for side, sign in (("up", 1), ("down", -1))]
        if factor == 1:
            runs.insert(0, ("nominal", "\n".join(lines) + "\n"))
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            return dict(zip([name for name, _ in runs], pool.map(lambda run: simulate(*run), runs)))

    def strays(results: dict, nominal: dict) -> list[int]:
        bound = OUTLIER * abs(nominal["idd_ma"])
        return sorted({int(name[1:].split("_")[0]) for name, figures in results.items()
                       if name != "nominal" and abs(figures["idd_ma"] - nominal["idd_ma"]) > bound})

    results = batch(1, list(range(len(found))))
    nominal = results.pop("nominal")
    scale = {number: 1.0 for number in range(len(found))}
    # A run that lands on another root is run again at half the shift,
    # which leaves a linear effect unchanged once doubled
    again = strays(results, nominal)
    if again:
        results.update(batch(RETRY_FACTOR, again))
        scale.update({number: 1 / RETRY_FACTOR for number in again})
    check_outliers(nominal, {f"{found[int(name[1:].split('_')[0])].name} ({name})": figures
                             for name, figures in results.items()})
    effects = []
    for number, device in enumerate(found):
        up, down = results[f"d{number}_up"], results[f"d{number}_down"]
        effects.append(Effect(device.name, group_of(device.cell), steps[number],
                              {figure: scale[number] * (up[figure] - down[figure]) / 2
                               for figure in FIGURES}))
    return nominal, effects


UNITS = {"idd_ma": ("supply current", "mA"), "av_min_db": ("gain", "dB")}


def table(nominal: dict[str, float], effects: list[Effect],
          monte_carlo: dict[str, float] | None) -> str:
    lines = []
    for figure in FIGURES:
        label, unit = UNITS[figure]
        summed = summed_sigma(effects, figure)
        lines += [f"{label}: nominal {nominal[figure]:.4f} {unit}, "
                  f"summed sigma {summed:.4g} {unit}"
                  + (f" ({100 * summed / nominal[figure]:.2f} %)" if unit == "mA" else ""), ""]
        lines += ["| group | sigma (" + unit + ") | share |", "|---|---|---|"]
        for share in shares(effects, figure):
            mark = " (lever)" if share.dominant else ""
            lines.append(f"| {share.group}{mark} | {math.sqrt(share.variance):.4g} | "
                         f"{100 * share.share:.1f} % |")
        lines.append("")
        top = sorted(effects, key=lambda effect: (-abs(effect.effects[figure]), effect.device))
        lines.append("largest devices: " + ", ".join(
            f"{effect.device} {effect.effects[figure]:+.4g}" for effect in top[:8]))
        if monte_carlo is not None:
            ratio = agreement(summed, monte_carlo[figure])
            verdict = "agree" if agrees(summed, monte_carlo[figure]) else "DISAGREE"
            lines.append(f"Monte Carlo sigma {monte_carlo[figure]:.4g} {unit}: the summed "
                         f"variance is {100 * ratio:+.1f} % of it, {verdict} "
                         f"(within {100 * AGREEMENT:.0f} %)")
        lines.append("")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m iroprim.studies.mismatch")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--corner", default="tt_27")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=Path("build/mismatch"))
    parser.add_argument("--values", type=Path, help="spec/values.csv of signoff sim --samples N")
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("--named-only", action="store_true",
                        help="leave out the devices of no named group (a quicker look)")
    args = parser.parse_args(argv)
    try:
        monte_carlo = None
        if args.values is not None:
            monte_carlo = monte_carlo_sigmas(args.values, args.samples)
        nominal, effects = run_study(args.netlist, args.corner, args.out / "runs", args.jobs,
                                     named_only=args.named_only)
        text = table(nominal, effects, monte_carlo)
    except (MismatchError, bench.BenchError, corners.CornerError, k.KitError,
            ngspice.SimulationError, opcheck.OpError, OSError) as exc:
        print(f"iroprim.studies.mismatch: {exc}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "shares.md").write_text(text)
    print(text)
    if monte_carlo is not None and not all(
            agrees(summed_sigma(effects, figure), monte_carlo[figure]) for figure in FIGURES):
        print("iroprim.studies.mismatch: the summed shares and the Monte Carlo run disagree",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
