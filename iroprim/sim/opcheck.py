"""Each bench deck's operating point, found and checked before the deck runs.

ngspice redoes the operating point at the start of each ac, noise and
transient analysis, from its junction guesses and the deck's .nodeset
lines.  The block has more than one root: the kit's res_xhigh_po body goes
negative past about 10 V, and sign-off's mismatch samples have landed on
roots with the reference's node a at 2.4 V or the wells at 2.1 V and the
supply current at -10 mA (docs/wake.md, Not checked; docs/mc.md).  A deck's
own `op` can find the physical root while its noise analysis, started from
the same guesses, finds another.

So a deck runs in passes.  A first pass is the deck with its .control
block replaced by one `op` that writes every node to op.raw; the check
below reads it and fails naming each node outside its window.  The last
pass is the deck itself with its .nodeset lines replaced by one for every
node of the checked root, so that each analysis's own operating point
starts at it.  The deck's .ic lines stay: the wake bench's transient
starts asleep from them.

The last pass also reads back the point that each of its analyses ran
from, because an `op` of our own beside them would show a second solution
and not theirs.  ngspice solves the DC point again at the start of each
sp, ac and noise analysis, then loads the small-signal state from it.
With .option keepopinfo it dumps that same solution, before the sweep, as
a plot of its own ("AC Operating Point" for sp and ac, "NOISE Operating
Point" for noise; acan.c, span.c and noisean.c of ngspice).
read_back_deck writes that plot to readback_N.raw right after its
analysis, and an op's own plot likewise, then steps back to the plot the
analysis left current, so the deck's own lines run on as before.  A
transient's first point is the initial solution that ngspice prints in
its log ("Initial Transient Solution"), and read_back takes it from there.
Each one is checked against the deck's windows and must lie within
TOLERANCE_V of the first pass's root at every node, beyond ngspice's own
convergence test there (RELTOL of the node's voltage).  The wake deck's
transient starts asleep from its .ic lines, so it is held to the asleep
windows alone.  On the extraction at tt 27 C every read-back of the rf,
wake and iip3 benches lies within 0.013 mV of its root.

keepopinfo's plots renumber the plots made after them (rf_noise's spectra
become noise2), so a deck takes its plots by place (`setplot previous`),
and read_back_deck refuses a deck that names one by number.

A mismatch sample's first op from the deck's rough guesses landed off its
root in 7 of 100 samples on the schematic at tt 27 C (make mismatch, an
intermediate sizing of the bias chain): nodes at -80 V, the wells past
vdd. So where the first op fails the check with the kit's mismatch on, the
op is found again by stepping the mismatch in, as a continuation: the op
at mismatch_factor 0 (the corner without mismatch), then at each of STEPS,
each started from the last one's checked nodes
(iroprim.sim.bench.operating_point). A run that fails the check there too
fails. The kit's draws come from the run's fixed seed and scale with
mismatch_factor, so each step is the same sample at a fraction of its
shifts. One step, straight to the whole sample, found the physical root in
all seven of those samples.

Before that continuation, an op off its root is found again once with finer
source stepping (FINER_STEPS, with_finer_steps), and the last pass keeps
the finer steps.  The input-fingers fault's core at ff 27 C, a nominal
corner with no mismatch to step in, landed with ngspice's own steps on a
root with vbp at 5.8 V and vnp at 3.6 V; with 200 steps its op found the
physical root, gp and vbp at 0.48 V.

Where ngspice's own source stepping fails, it takes the end of a
pseudo-transient as the op, and that point can lie some mV off the root:
on the input-fingers fault's block at fs -20 C, prelb read 1.210 V there
where every analysis then found 1.200 V, and the read-back failed.  Such a
point is polished (iroprim.sim.bench.own_op): the op runs again with every
node set at it, and the point that it reaches without a transient of its
own is the root.

The windows, a root check and not the specification's limits: every node
of the block, its devices' internal body nodes too, within -0.1 V and vdd
+ 0.1 V; the supply current within the deck's state's bounds; vdd - vnp
and vpw within theirs (awake, the generators' levels over the corners,
docs/bias.md, with room for mismatch; asleep, both at their rails).
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

RAIL_SLACK_V = 0.1
SUPPLIES = ("vdd", "vpd", "vfbb")
BLOCK = "xdut."


@dataclass(frozen=True)
class State:
    name: str
    idd_ma: tuple[float, float]
    vdd_less_vnp: tuple[float, float]
    vpw: tuple[float, float]


AWAKE = State("awake", idd_ma=(0.5, 6.0), vdd_less_vnp=(0.2, 1.0), vpw=(0.1, 0.8))
ASLEEP = State("asleep", idd_ma=(-0.001, 0.1), vdd_less_vnp=(-0.1, 0.1), vpw=(-0.1, 0.1))

CONTROL = re.compile(r"^\.control[ \t]*\n.*?^\.endc[ \t]*$", re.M | re.S | re.I)
NODESET = re.compile(r"^\.nodeset\b.*\n?", re.M | re.I)
END = re.compile(r"^\.end[ \t]*$", re.M | re.I)
OP_CONTROL = ".control\nset num_threads=1\nset filetype=ascii\nop\nwrite op.raw\n.endc"
RAW_FILE = "op.raw"
SWITCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$", re.M | re.I)
FACTOR = re.compile(r"^\.param\s+mismatch_factor\s*=\s*(\S+)\s*$", re.M | re.I)
# The continuation's mismatch factors, after the op without mismatch
STEPS = (1.0,)
# Source steps of the second try (.option srcsteps)
FINER_STEPS = 200
# Where source stepping fails, ngspice takes the end of a pseudo-transient as
# the op, which may sit some mV off the root
TRANSIENT_OP = re.compile(r"^Note: Transient op started", re.M)


class OpError(RuntimeError):
    pass


def op_deck(text: str) -> str:
    """``text`` with its one .control block replaced by an op that writes op.raw."""
    blocks = CONTROL.findall(text)
    if len(blocks) != 1:
        raise OpError(f"the deck holds {len(blocks)} .control blocks, not one")
    return CONTROL.sub(lambda _: OP_CONTROL, text)


def factors(text: str) -> tuple[float | None, ...]:
    """The first passes' mismatch factors: (None,) for the deck as it is
    when the kit's mismatch is off, else 0 then STEPS scaled by the deck's own."""
    switches = SWITCH.findall(text)
    if len(switches) > 1:
        raise OpError("the deck sets MC_MM_SWITCH more than once")
    try:
        switch = float(switches[0]) if switches else 0.0
    except ValueError as exc:
        raise OpError(f"cannot read MC_MM_SWITCH={switches[0]}") from exc
    if switch == 0:
        return (None,)
    found = FACTOR.findall(text)
    if len(found) != 1:
        raise OpError(f"the kit's mismatch is on and the deck sets mismatch_factor "
                      f"{len(found)} times, not once")
    try:
        full = float(found[0])
    except ValueError as exc:
        raise OpError(f"cannot read mismatch_factor={found[0]}") from exc
    return (0.0,) + tuple(step * full for step in STEPS)


def with_factor(text: str, factor: float | None) -> str:
    """``text`` with mismatch_factor at ``factor``; None leaves it as it is."""
    if factor is None:
        return text
    return FACTOR.sub(f".param mismatch_factor={factor:g}", text)


def with_finer_steps(text: str) -> str:
    """``text`` with FINER_STEPS source steps, set just before its .end line."""
    ends = list(END.finditer(text))
    if not ends:
        raise OpError("the deck has no .end line")
    at = ends[-1].start()
    return text[:at] + f".option srcsteps={FINER_STEPS}\n" + text[at:]


def read_raw(path: Path, plot: str | None = None) -> dict[str, float]:
    """Every vector of an ascii op.raw: 'v:<node>' for a node, 'i:<name>' for
    a branch; with ``plot``, the file must hold the plot of that name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise OpError(f"no operating point: cannot read {path}: {exc}") from exc
    if plot is not None:
        names = [line.partition(":")[2].strip() for line in lines if line.startswith("Plotname:")]
        if names != [plot]:
            raise OpError(f"{path} holds the plots {names}, not one {plot!r}")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as exc:
        raise OpError(f"{path} is not an ascii raw file of ngspice") from exc
    if points != 1:
        raise OpError(f"{path} holds {points} points, not one operating point")
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3 or fields[2] not in ("voltage", "current"):
            raise OpError(f"{path}: cannot read the variable line {line!r}")
        name = fields[1].lower()
        if fields[2] == "current":
            names.append("i:" + name.removeprefix("i(").removesuffix(")").removesuffix("#branch"))
        else:
            names.append("v:" + name.removeprefix("v(").removesuffix(")"))
    numbers = []
    for number, line in enumerate(lines[values_at:values_at + count]):
        fields = line.split()
        text = fields[-1] if fields else ""
        if number == 0 and len(fields) != 2 or number > 0 and len(fields) != 1:
            raise OpError(f"{path}: cannot read the value line {line!r}")
        try:
            numbers.append(float(text))
        except ValueError as exc:
            raise OpError(f"{path}: cannot read the value line {line!r}") from exc
    if len(numbers) != count or len(set(names)) != count:
        raise OpError(f"{path}: {count} variables named, {len(numbers)} values, "
                      f"{len(set(names))} distinct names")
    return dict(zip(names, numbers))


def block_node(values: dict[str, float], net: str) -> float:
    """The voltage of the block's port ``net``."""
    name = f"v:{BLOCK}{net}"
    if name not in values:
        raise OpError(f"the operating point holds no node {BLOCK}{net}")
    return values[name]


@dataclass(frozen=True)
class Verdict:
    """A checked operating point's figures, for the bench's log."""

    state: State
    nodes: int
    vdd: float
    idd_ma: float
    vdd_less_vnp: float
    vpw: float

    def line(self) -> str:
        window = self.state
        return (f"{window.name}, {self.nodes} nodes of the block within {-RAIL_SLACK_V:g} and "
                f"{self.vdd + RAIL_SLACK_V:g} V, supply current {self.idd_ma:.4g} mA "
                f"({window.idd_ma[0]:g} to {window.idd_ma[1]:g} mA), vdd - vnp {self.vdd_less_vnp:.4g} V "
                f"({window.vdd_less_vnp[0]:g} to {window.vdd_less_vnp[1]:g} V), vpw {self.vpw:.4g} V "
                f"({window.vpw[0]:g} to {window.vpw[1]:g} V)")


def check(values: dict[str, float], state: State) -> Verdict:
    """Raise naming every node and figure of ``values`` outside ``state``'s windows."""
    if "v:vdd" not in values:
        raise OpError("the operating point holds no node vdd")
    vdd = values["v:vdd"]
    missing = [supply for supply in SUPPLIES if f"i:{supply}" not in values]
    if missing:
        raise OpError(f"the operating point holds no current of {', '.join(missing)}")
    faults = []
    # the block's nets and its devices' own nodes (m.xdut...#body)
    nodes = {name[2:]: value for name, value in values.items()
             if name.startswith("v:") and name[2:].removeprefix("m.").startswith(BLOCK)}
    if not nodes:
        raise OpError(f"the operating point holds no node of the block ({BLOCK}*)")
    for node, value in sorted(nodes.items()):
        if not -RAIL_SLACK_V <= value <= vdd + RAIL_SLACK_V:
            faults.append(f"{node} at {value:.4g} V")
    idd_ma = -sum(values[f"i:{supply}"] for supply in SUPPLIES) * 1e3
    vdd_less_vnp = vdd - block_node(values, "vnp")
    vpw = block_node(values, "vpw")
    figures = (("supply current", idd_ma, state.idd_ma, "mA"),
               ("vdd - vnp", vdd_less_vnp, state.vdd_less_vnp, "V"),
               ("vpw", vpw, state.vpw, "V"))
    for label, value, (low, high), unit in figures:
        if not low <= value <= high:
            faults.append(f"{label} at {value:.4g} {unit} (window {low:g} to {high:g} {unit})")
    if faults:
        raise OpError(f"the {state.name} operating point is off its root: " + "; ".join(faults))
    return Verdict(state, len(nodes), vdd, idd_ma, vdd_less_vnp, vpw)


def with_nodesets(text: str, values: dict[str, float]) -> str:
    """``text`` with its .nodeset lines replaced by every node of ``values``."""
    nodes = [(name[2:], value) for name, value in values.items()
             if name.startswith("v:") and "#" not in name]
    if not nodes:
        raise OpError("no node to set")
    lines = [f".nodeset v({node})={value:.9g}" for node, value in nodes]
    body = NODESET.sub("", text)
    ends = list(END.finditer(body))
    if not ends:
        raise OpError("the deck has no .end line")
    at = ends[-1].start()
    return body[:at] + "* every node at the checked operating point (iroprim.sim.opcheck)\n" \
        + "\n".join(lines) + "\n" + body[at:]


# The last pass, read back

# The read-back's allowance at a node: TOLERANCE_V beyond ngspice's own
# convergence test at that voltage (its default reltol, which no bench deck
# changes).  Two converged solutions of one root differ by up to about that
# test: vnp at 0.656 V moved 0.625 mV between the two passes of a sample at
# ss_lowrc_m20 (docs/crossings.md)
TOLERANCE_V = 1e-3
RELTOL = 1e-3
KEEP_OP_INFO = ".option keepopinfo"
READ_BACK_RAW = "readback_{}.raw"
# How many plots back each analysis's own operating point lies once it has
# run, and that plot's name: op's is its own plot; keepopinfo dumps sp's,
# ac's and noise's just ahead of theirs, and noise adds its integrated noise
PLOTS_BACK = {"op": 0, "sp": 1, "ac": 1, "noise": 2}
PLOT_NAMES = {"op": "Operating Point", "sp": "AC Operating Point", "ac": "AC Operating Point",
              "noise": "NOISE Operating Point"}
ANALYSES = (*PLOTS_BACK, "tran")
UNREAD = ("dc", "pz", "disto", "tf", "sens", "pss", "run", "resume")
FIRST_WORD = re.compile(r"^[ \t]*([A-Za-z]\w*)")
NAMED_PLOT = re.compile(r"^[ \t]*setplot[ \t]+[A-Za-z]+\d+[ \t]*$", re.I)
DOT_ANALYSIS = re.compile(r"^\.(op|dc|ac|tran|noise|pz|disto|tf|sens|sp|pss)\b", re.M | re.I)
MOVED = re.compile(r"^opcheck read-back (\d+) (from|back at) (\S+)[ \t]*$", re.M)
TRANSIENT = "Initial Transient Solution"


def read_back_deck(text: str) -> tuple[str, tuple[str, ...]]:
    """``text`` with keepopinfo set and, after each analysis of its .control
    block, the lines that write the operating point that analysis ran from;
    and the analyses in order."""
    blocks = CONTROL.findall(text)
    if len(blocks) != 1:
        raise OpError(f"the deck holds {len(blocks)} .control blocks, not one")
    outside = DOT_ANALYSIS.search(CONTROL.sub("", text))
    if outside:
        raise OpError(f"the deck holds {outside.group(0)} outside its .control block, "
                      f"which the read-back does not reach")
    lines, analyses = [], []
    for line in blocks[0].split("\n"):
        lines.append(line)
        if line.strip().lower() == ".control":
            lines.append("set filetype=ascii")
            continue
        if NAMED_PLOT.match(line):
            raise OpError(f"the deck names a plot by number ({line.strip()}), and the "
                          f"read-back's plots renumber the plots after them")
        word = FIRST_WORD.match(line)
        word = word.group(1).lower() if word else ""
        if word in UNREAD:
            raise OpError(f"the read-back knows no analysis {word!r} ({line.strip()})")
        if word not in ANALYSES:
            continue
        analyses.append(word)
        if word == "tran":
            continue
        number, back = len(analyses), PLOTS_BACK[word]
        if back:
            lines.append(f'echo "opcheck read-back {number} from $curplot"')
        lines += ["setplot previous"] * back + [f"write {READ_BACK_RAW.format(number)}"]
        if back:
            lines += ["setplot next"] * back + [f'echo "opcheck read-back {number} back at $curplot"']
    if not analyses:
        raise OpError("the deck's .control block runs no analysis to read back")
    deck = CONTROL.sub(lambda _: "\n".join(lines), text)
    ends = list(END.finditer(deck))
    if not ends:
        raise OpError("the deck has no .end line")
    at = ends[-1].start()
    return deck[:at] + KEEP_OP_INFO + "\n" + deck[at:], tuple(analyses)


def initial_solutions(log: str) -> list[dict[str, float]]:
    """Each 'Initial Transient Solution' table that ngspice printed, as read_raw's names."""
    lines = log.splitlines()
    tables = []
    for start, line in enumerate(lines):
        if line.strip() != TRANSIENT:
            continue
        head = [text.split() for text in lines[start + 1:start + 5]]
        if len(head) < 4 or head[2] != ["Node", "Voltage"] or not set(lines[start + 1]) <= {"-"}:
            raise OpError(f"cannot read the table after {TRANSIENT!r}: {lines[start + 1:start + 5]}")
        values: dict[str, float] = {}
        for row in lines[start + 5:]:
            fields = row.split()
            if not fields:
                break
            try:
                if len(fields) != 2:
                    raise ValueError(row)
                value = float(fields[1])
            except ValueError as exc:
                raise OpError(f"cannot read the initial transient solution's line {row!r}") from exc
            name = fields[0].lower()
            key = "i:" + name.removesuffix("#branch") if name.endswith("#branch") else "v:" + name
            if key in values:
                raise OpError(f"the initial transient solution names {name} twice")
            values[key] = value
        else:
            raise OpError("the initial transient solution ends without its blank line: a cut log")
        if not values:
            raise OpError("the initial transient solution holds no node")
        tables.append(values)
    return tables


def allowance(volts: float, root_volts: float) -> float:
    return TOLERANCE_V + RELTOL * max(abs(volts), abs(root_volts))


def apart(values: dict[str, float], root: dict[str, float]) -> float:
    """The greatest gap in volts between a node of ``values`` and the same
    node of ``root``; raise where a node of the block's root is missing or
    a gap passes its allowance."""
    wanted = [name for name in root if name.startswith("v:" + BLOCK) and "#" not in name]
    missing = [name[2:] for name in wanted if name not in values]
    if missing or not wanted:
        raise OpError(f"the read-back holds no node {', '.join(missing[:5]) or BLOCK + '*'}"
                      f"{f' and {len(missing) - 5} more' if len(missing) > 5 else ''} of the checked root")
    gaps = sorted(((abs(value - root[name]), name) for name, value in values.items()
                   if name.startswith("v:") and name in root), reverse=True)
    far = [name for gap, name in gaps if gap > allowance(values[name], root[name])]
    if far:
        named = "; ".join(f"{name[2:]} at {values[name]:.6g} V, {root[name]:.6g} V at the root"
                          for name in far[:8])
        raise OpError(f"{len(far)} node{'s' if len(far) > 1 else ''} further from the checked root "
                      f"than {TOLERANCE_V * 1e3:g} mV and {RELTOL * 100:g} % of their voltage: {named}")
    return gaps[0][0]


@dataclass(frozen=True)
class ReadBack:
    """One analysis's own operating point, checked."""

    analysis: str
    verdict: Verdict
    apart_v: float | None  # None where it is held to its windows only

    def line(self) -> str:
        if self.apart_v is None:
            return f"{self.verdict.line()}; its windows only, as it starts from the deck's .ic"
        return (f"{self.verdict.line()}; every node within {self.apart_v * 1e3:.3g} mV of the "
                f"checked root ({TOLERANCE_V * 1e3:g} mV and {RELTOL * 100:g} % of the node's "
                f"voltage allowed)")


def read_back(folder: Path, log: str, analyses: tuple[str, ...], root: dict[str, float],
              state: State, transient: State | None = None) -> list[ReadBack]:
    """Each analysis's own operating point from the last pass in ``folder``
    and its ``log``, checked against ``state``'s windows and held to ``root``;
    a transient's first point against ``transient``'s windows (``state``'s
    when None), and held to ``root`` only in ``state``."""
    folder = Path(folder)
    transient = transient or state
    tables = initial_solutions(log)
    if len(tables) != analyses.count("tran"):
        raise OpError(f"the log holds {len(tables)} initial transient solutions for "
                      f"{analyses.count('tran')} transients")
    moves: dict[tuple[str, str], str] = {}
    for number, way, plot in MOVED.findall(log):
        moves[number, way] = plot
    found = []
    for number, analysis in enumerate(analyses, 1):
        try:
            if analysis == "tran":
                values, held = tables.pop(0), transient
            else:
                if PLOTS_BACK[analysis]:
                    left = moves.get((str(number), "from"))
                    back = moves.get((str(number), "back at"))
                    if left is None or left != back:
                        raise OpError(f"the deck's plot was {left} before the read-back and "
                                      f"{back} after it")
                values, held = read_raw(folder / READ_BACK_RAW.format(number), PLOT_NAMES[analysis]), state
            verdict = check(values, held)
            gap = apart(values, root) if held == state else None
        except OpError as fault:
            raise OpError(f"read-back of the {analysis} analysis (number {number}): {fault}") from fault
        found.append(ReadBack(analysis, verdict, gap))
    return found
