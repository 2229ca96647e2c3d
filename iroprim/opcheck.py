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

A mismatch sample's first op from the deck's rough guesses landed off its
root in 7 of 100 samples on the schematic at tt 27 C (make mismatch, an
intermediate sizing of the bias chain): nodes at -80 V, the wells past
vdd. So where the first op fails the check with the kit's mismatch on, the
op is found again by stepping the mismatch in, as a continuation: the op
at mismatch_factor 0 (the corner without mismatch), then at each of STEPS,
each started from the last one's checked nodes
(iroprim.bench.operating_point). A run that fails the check there too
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


def read_raw(path: Path) -> dict[str, float]:
    """Every vector of an ascii op.raw: 'v:<node>' for a node, 'i:<name>' for a branch."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise OpError(f"no operating point: cannot read {path}: {exc}") from exc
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


def check(values: dict[str, float], state: State) -> None:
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
    figures = (("supply current", idd_ma, state.idd_ma, "mA"),
               ("vdd - vnp", vdd - block_node(values, "vnp"), state.vdd_less_vnp, "V"),
               ("vpw", block_node(values, "vpw"), state.vpw, "V"))
    for label, value, (low, high), unit in figures:
        if not low <= value <= high:
            faults.append(f"{label} at {value:.4g} {unit} (window {low:g} to {high:g} {unit})")
    if faults:
        raise OpError(f"the {state.name} operating point is off its root: " + "; ".join(faults))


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
    return body[:at] + "* every node at the checked operating point (iroprim.opcheck)\n" \
        + "\n".join(lines) + "\n" + body[at:]
