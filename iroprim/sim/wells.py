"""The wells' vertical bipolar collector currents, added to a bench's netlist."""

from __future__ import annotations

import re
from dataclasses import dataclass, field

from ..checks.extracted_ports import logical_lines
from .parallel import ParallelError, number

PFET = re.compile(r"^sky130_fd_pr__pfet_\w+$", re.I)
NFET = re.compile(r"^sky130_fd_pr__nfet_\w+$", re.I)
KIT_DEVICE = re.compile(r"^sky130_fd_pr__\w+$", re.I)


@dataclass(frozen=True)
class Bipolar:
    kind: str            # pnp or npn
    model: str           # the kit's subcircuit
    emitter_um2: float   # its drawn emitter area
    wrapper: str         # the correcting element's subcircuit
    rail: str            # the body net at which a transistor needs none
    collector: str       # the rail of the collector's net


PNP = Bipolar("pnp", "sky130_fd_pr__pnp_05v5_W0p68L0p68", 0.68 * 0.68, "iroprim_wells_pnp",
              rail="vdd", collector="vss")
NPN = Bipolar("npn", "sky130_fd_pr__npn_05v5_W1p00L1p00", 1.0 * 1.0, "iroprim_wells_npn",
              rail="vss", collector="vdd")
RAILS = ("vdd", "vss")
GROUND = "0"
# The copy's low-pass, 10 ns.  The replica's junction charges and its
# resistors' noise flow in its collector lead at RF; copied unfiltered they
# read as a conductance and a noise source on rfout (0.13 dB more gain at tt
# 27 C, and 0.19 dB more NF over the wide band, through the NPN under MN's
# drain).  1 kohm keeps v(fc) within 0.1 V up to 100 uA, inside the
# operating point's windows.
COPY_OHMS = 1e3
COPY_FARADS = 10e-12


class WellsError(ValueError):
    pass


def wrappers() -> str:
    """The two correcting elements' subcircuits.

    Each is a replica of the kit's device, driven by copies of the emitter
    and base voltages, whose collector current is copied from the emitter's
    net to the collector's.  We don't place the kit's device on the nets
    themselves: its junction capacitances are already in the MOS model and
    in the extraction, and counted twice they cost 1.36 dB of gain at tt
    27 C (cje is about 80 fF at MP's drain and 180 fF at MN's, on rfout).
    The base current is left out too, since the MOS model's junction diode
    already carries the junction's current into the well.

    The replica's collector sits at its base's voltage, so no charge flows
    in the lead that is copied.  That leaves out the Early effect, 0.4 % of
    the current at 0.5 V of collector-base voltage (vaf 152 V).
    """
    drive = ["Ee re 0 e 0 1", "Eb rb 0 b 0 1", "Vc rb rc 0"]

    def copy(sign: int, into: str) -> list[str]:
        # v(fc) is the collector current times COPY_OHMS, low-passed
        return [f"Fq 0 fc Vc {sign}",
                f"Rq fc 0 {COPY_OHMS:g} noisy=0",
                f"Cq fc 0 {COPY_FARADS:g}",
                f"Gc {into} fc 0 {1 / COPY_OHMS:g}"]

    return "\n".join([
        "* vertical bipolar collector currents of the wells (iroprim.sim.wells)",
        "* replica of the kit's PNP at the well's voltages; its collector current is",
        "* copied from the emitter's net to the substrate",
        f".subckt {PNP.wrapper} e b c scale=1",
        *drive,
        f"xq rc rb re {PNP.model} m={{scale}} mult={{scale}}",
        *copy(-1, "e c"),
        f".ends {PNP.wrapper}",
        "* replica of the kit's NPN; its collector current is copied from the deep",
        "* n-well's net to the emitter's",
        f".subckt {NPN.wrapper} c b e s scale=1",
        *drive,
        "Es rs 0 s 0 1",
        f"xq rc rb re rs {NPN.model} m={{scale}} mult={{scale}}",
        *copy(1, "c e"),
        f".ends {NPN.wrapper}",
    ]) + "\n"


@dataclass
class Transistor:
    index: int           # line number in the joined netlist
    name: str
    nets: list[str]      # drain, gate, source, body
    model: str
    params: dict[str, str]


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    transistors: list[Transistor] = field(default_factory=list)
    instances: list[tuple[str, list[str]]] = field(default_factory=list)
    names: set[str] = field(default_factory=set)
    end: int = -1        # line number of its .ends


def _fields(line: str) -> tuple[list[str], dict[str, str]]:
    """An X line's words before its first parameter, and its parameters."""
    words = line.split()
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    params: dict[str, str] = {}
    for word in words[split:]:
        key, sign, value = word.partition("=")
        if not sign or not key or not value or "=" in value:
            raise WellsError(f"a parameter this reader cannot take apart, {word!r}: {line!r}")
        params[key.lower()] = value
    return words[:split], params


def _read(lines: list[str]) -> dict[str, Subcircuit]:
    circuits: dict[str, Subcircuit] = {}
    current: Subcircuit | None = None
    instances: list[tuple[Subcircuit, str, list[str], str]] = []

    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()

        # subcircuit bounds
        if keyword == ".subckt":
            if current is not None:
                raise WellsError(f".subckt inside {current.name}: {line!r}")
            if len(words) < 2:
                raise WellsError(f"a .subckt without a name: {line!r}")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1].lower(), ports)
            if current.name in circuits:
                raise WellsError(f"subcircuit {current.name} is defined twice")
            circuits[current.name] = current
            continue
        if keyword == ".ends":
            if current is None:
                raise WellsError(f".ends outside a subcircuit: {line!r}")
            current.end = index
            current = None
            continue
        if keyword[0] != "x":
            continue

        # an instance: a transistor, another kit device, or a subcircuit
        if current is None:
            raise WellsError(f"an instance outside any subcircuit: {line!r}")
        head, params = _fields(line)
        if len(head) < 2:
            raise WellsError(f"an instance without a model or subcircuit: {line!r}")
        name, nets, model = head[0], [net.lower() for net in head[1:-1]], head[-1]
        if name.lower() in current.names:
            raise WellsError(f"{name} appears twice in {current.name}")
        current.names.add(name.lower())
        if PFET.match(model) or NFET.match(model):
            if len(nets) != 4:
                raise WellsError(f"a transistor with {len(nets)} terminals, not 4: {line!r}")
            current.transistors.append(Transistor(index, name, nets, model, params))
        elif not KIT_DEVICE.match(model):
            instances.append((current, model.lower(), nets, line))
    if current is not None:
        raise WellsError(f"subcircuit {current.name} has no .ends")

    for parent, child, nets, line in instances:
        if child not in circuits:
            raise WellsError(f"an instance of {child}, which is neither a subcircuit here nor "
                             f"a kit device: {line!r}")
        if len(nets) != len(circuits[child].ports):
            raise WellsError(f"{len(nets)} nets for {child}'s {len(circuits[child].ports)} "
                             f"ports: {line!r}")
        parent.instances.append((child, nets))
    return circuits


class Rails:
    """Which rails each net of each subcircuit is tied to, over all its
    instances: a top subcircuit's nets by name, an instantiated one's ports
    by what every instance connects, its inner nets to neither."""

    def __init__(self, circuits: dict[str, Subcircuit]):
        self.circuits = circuits
        self.parents: dict[str, list[tuple[str, list[str]]]] = {}
        for parent in circuits.values():
            for child, nets in parent.instances:
                self.parents.setdefault(child, []).append((parent.name, nets))
        self.memo: dict[tuple[str, str], frozenset[str]] = {}

    def of(self, circuit: str, net: str) -> frozenset[str]:
        key = (circuit, net)
        if key in self.memo:
            return self.memo[key]
        ports = self.circuits[circuit].ports
        if net == GROUND:
            found = frozenset({"vss"})
        elif circuit not in self.parents:
            found = frozenset({net if net in RAILS else "other"})
        elif net in ports:
            found = frozenset().union(*(self.of(parent, nets[ports.index(net)])
                                        for parent, nets in self.parents[circuit]))
        else:
            found = frozenset({"other"})
        self.memo[key] = found
        return found

    def port(self, circuit: str, rail: str) -> str:
        """The subcircuit's port at ``rail`` at every instance, the one
        named for it first."""
        ports = self.circuits[circuit].ports
        tied = [port for port in ports if self.of(circuit, port) == {rail}]
        if not tied:
            raise WellsError(f"subcircuit {circuit} has no port at {rail}, which the wells' "
                             f"collectors need")
        return rail if rail in tied else tied[0]


def _area(transistor: Transistor, key: str) -> float:
    if key not in transistor.params:
        raise WellsError(f"{transistor.name} has no {key}, its diffusion's area")
    try:
        return number(transistor.params[key])
    except ParallelError as exc:
        raise WellsError(f"{transistor.name}: {key}={transistor.params[key]} is not a number") from exc


def emitters(transistor: Transistor) -> list[tuple[str, str, float]]:
    """(terminal, net, area in um2 over all of its m) of each diffusion on
    a net other than the body.  Magic writes a diffusion that two fingers
    share on one of them, with 0 on the other, so a drain and source on one
    net are one emitter with both areas, and a 0 beside an area is no fault."""
    drain, _, source, body = transistor.nets
    try:
        count = number(transistor.params.get("m", "1"))
    except ParallelError as exc:
        raise WellsError(f"{transistor.name}: m={transistor.params['m']} is not a number") from exc
    drain_area, source_area = _area(transistor, "ad"), _area(transistor, "as")
    if count <= 0 or drain_area < 0 or source_area < 0:
        raise WellsError(f"{transistor.name}: a negative area or multiplier")
    if drain == source:
        found = [("ds", drain, drain_area + source_area)]
    else:
        found = [("d", drain, drain_area), ("s", source, source_area)]
    found = [(terminal, net, area * count) for terminal, net, area in found if net != body]
    if found and not any(area > 0 for _, _, area in found):
        raise WellsError(f"{transistor.name} has no diffusion area (ad and as are 0)")
    return [(terminal, net, area) for terminal, net, area in found if area > 0]


def corrected(text: str) -> str:
    """``text`` with each well's bipolar collector current added next to its
    transistors, and the correcting elements' subcircuits after it."""
    lines = [line for _, line in logical_lines(text)]
    if lines and lines[0].startswith("+"):
        raise WellsError("the netlist starts with a continuation line")
    circuits = _read(lines)
    for wrapper in (PNP.wrapper, NPN.wrapper):
        if wrapper in circuits:
            raise WellsError(f"the netlist already defines {wrapper}")
    rails = Rails(circuits)

    added: dict[int, list[str]] = {}
    for circuit in circuits.values():
        for transistor in circuit.transistors:
            kind = PNP if PFET.match(transistor.model) else NPN
            body = transistor.nets[3]
            if rails.of(circuit.name, body) == {kind.rail}:
                continue
            # the extraction's nfet has no deep n-well terminal; the layout
            # generators tie every deep n-well of the block to vdd
            collector = rails.port(circuit.name, kind.collector)
            substrate = rails.port(circuit.name, "vss") if kind is NPN else None
            for terminal, net, area in emitters(transistor):
                name = f"x{transistor.name[1:]}_{kind.kind}_{terminal}"
                if name.lower() in circuit.names:
                    raise WellsError(f"{name} is already a name in {circuit.name}")
                circuit.names.add(name.lower())
                scale = f"scale={area / kind.emitter_um2:.9g}"
                if kind is PNP:
                    line = f"{name} {net} {body} {collector} {kind.wrapper} {scale}"
                else:
                    line = f"{name} {collector} {body} {net} {substrate} {kind.wrapper} {scale}"
                added.setdefault(circuit.end, []).append(line)

    out: list[str] = []
    for index, line in enumerate(lines):
        out.extend(added.get(index, []))
        out.append(line)
    return "\n".join(out) + "\n" + wrappers()


def summary(text: str) -> dict[str, float]:
    """Emitter area in um2 of each kind that ``corrected`` adds to ``text``."""
    areas = {"pnp": 0.0, "npn": 0.0}
    for line in corrected(text).splitlines():
        words = line.split()
        if len(words) > 2 and words[-2] in (PNP.wrapper, NPN.wrapper):
            kind = PNP if words[-2] == PNP.wrapper else NPN
            areas[kind.kind] += number(words[-1].partition("=")[2]) * kind.emitter_um2
    return areas
