"""A block's devices as the kit's own xschem symbols place them.

Each role cell of a block (iroprim.primitives) writes its subcircuit of
kit devices, the same tables that draw its layout.  ``role_devices`` reads
those lines back for the block's schematic:

- transistors that share model, nets and sizes are one symbol, their count
  its ``mult`` (the kit's symbol writes it as ``mult`` and ``m``: ngspice's
  multiplier, and the kit's divisor of each device's mismatch);
- MiM units that share nets and sizes are one symbol, their count its
  ``MF`` (written as ``MF`` and ``m`` in the same way);
- each resistor unit is a symbol of its own, and a series string keeps its
  inner nodes, named ``<role>_<node>``.

``counted`` reads any netlist back into a multiset of devices with the
multipliers spread out, so that two netlists of one circuit compare equal
whichever way each writes its parallel devices.
"""

from __future__ import annotations

import re
from collections import Counter
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from ..checks.netlist import NetlistError, flatten, read_subcircuits
from ..sim.parallel import COUNTS, ParallelError, count_of, number

PREFIX = "sky130_fd_pr__"


class KitDeviceError(ValueError):
    pass


@dataclass(frozen=True)
class KitSymbol:
    """The kit's xschem symbol of a model, its pins in the order of the
    model's terminals, and the property that carries a count (None: one
    symbol a unit)."""

    symbol: str
    pins: tuple[str, ...]
    count_key: str | None


MOS = ("D", "G", "S", "B")
SYMBOLS = {
    f"{PREFIX}nfet_01v8_lvt": KitSymbol("sky130_fd_pr/nfet_01v8_lvt.sym", MOS, "mult"),
    f"{PREFIX}pfet_01v8": KitSymbol("sky130_fd_pr/pfet_01v8.sym", MOS, "mult"),
    f"{PREFIX}cap_mim_m3_1": KitSymbol("sky130_fd_pr/cap_mim_m3_1.sym", ("c0", "c1"), "MF"),
    # the kit's resistor symbols list M before P, and xschem writes the pins
    # in that order: r0 is on M.  The kit's res_xhigh_po is not symmetric
    # (its body's voltage coefficient), so r0 and r1 stay where the role
    # cell puts them
    **{f"{PREFIX}res_xhigh_po_{width}": KitSymbol(f"sky130_fd_pr/res_xhigh_po_{width}.sym",
                                                  ("M", "P", "B"), None)
       for width in ("0p35", "0p69", "1p41", "2p85", "5p73")},
}

# The kit's own value of each instance parameter that its symbols write and
# its subcircuits default; a netlist that leaves one out means this value.
# nrd and nrs default to an expression of w in the kit's models
# (square_defaults), which counted() puts in where a line leaves them out
DEFAULTS = {"nf": 1.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "sa": 0.0, "sb": 0.0,
            "sd": 0.0}
SQUARES = ("nrd", "nrs")
# The transistor models that benches and sign-off read (iroprim.sim.corners)
FET_MODELS = Path("libs.tech") / "combined" / "continuous" / "models_fet.spice"


@lru_cache(maxsize=None)
def _fet_models(path: str) -> str:
    return Path(path).read_text(errors="replace")


def square_defaults(kit, model: str) -> dict[str, float]:
    """The kit's default nrd and nrs of ``model`` over w (a/w each): the
    kit's transistor subcircuit gives them as ``{a/w}`` when a line leaves
    them out, as the role cells' lines and Magic's extraction do.  The
    kit's xschem symbol writes nrd and nrs always, so the schematic writes
    these values; writing 0 instead moved the bias cell's vbp by 1.3 mV.
    A model the file lacks, or a default of another form, raises."""
    return dict(_square_defaults(str(kit.root / kit.name / FET_MODELS), model))


@lru_cache(maxsize=None)
def _square_defaults(where: str, model: str) -> tuple[tuple[str, float], ...]:
    path = Path(where)
    try:
        text = _fet_models(where)
    except OSError as exc:
        raise KitDeviceError(f"cannot read the kit's transistor models {path}: {exc}") from exc
    start = re.search(rf"^\.subckt\s+{re.escape(model)}\s", text, flags=re.M)
    if not start:
        raise KitDeviceError(f"{path} defines no subcircuit {model}")
    head = []
    for line in text[start.end():].splitlines()[1:]:
        if not line.startswith(("+", ".param")):
            break
        head.append(line)
    found = {}
    for key in SQUARES:
        value = re.search(rf"\b{key}\s*=\s*\{{\s*([0-9.eE+-]+)\s*/\s*w\s*\}}", " ".join(head))
        if not value:
            raise KitDeviceError(f"{model}: no default {key} of the form {{a/w}} in {path}")
        found[key] = float(value.group(1))
    return tuple(found.items())


@dataclass
class Device:
    """One symbol: its instance name (without the kit's X), model, nets in
    the model's terminal order, the role cell's parameters and its count."""

    name: str
    model: str
    nets: tuple[str, ...]
    params: dict[str, str] = field(default_factory=dict)
    count: int = 1
    squares: dict[str, float] = field(default_factory=dict)  # the kit's nrd, nrs over w

    @property
    def symbol(self) -> KitSymbol:
        return SYMBOLS[self.model]

    @property
    def short_model(self) -> str:
        return self.model[len(PREFIX):]

    def properties(self) -> dict[str, str]:
        """The symbol's instance properties, in the order its format reads them."""
        values = {"name": self.name}
        if self.symbol.count_key == "mult":
            values.update(L=self.params["l"], W=self.params["w"], nf="1", mult=str(self.count))
            for key in ("ad", "as", "pd", "ps"):
                values[key] = self.params.get(key, "0")
            width = _value(self.params["w"])
            values.update({key: f"{self.squares[key] / width:.12g}" for key in SQUARES})
            values.update(sa="0", sb="0", sd="0")
        elif self.symbol.count_key == "MF":
            values.update(W=self.params["w"], L=self.params["l"], MF=str(self.count))
        else:
            values.update(L=self.params["l"], mult="1")
        values.update(model=self.short_model, spiceprefix="X")
        return values


def parse(line: str) -> tuple[str, list[str], str, dict[str, str]]:
    """(instance, nets, model, {param: value}) of one device line of the kit."""
    fields = line.split()
    if not fields or fields[0][0] not in "xX":
        raise KitDeviceError(f"not a device line of the kit: {line!r}")
    models = [index for index, word in enumerate(fields) if word in SYMBOLS]
    if len(models) != 1:
        raise KitDeviceError(f"no model of the kit's symbols on the line {line!r}")
    where = models[0]
    params = {}
    for word in fields[where + 1:]:
        key, sign, value = word.partition("=")
        if not sign or not key or not value:
            raise KitDeviceError(f"a parameter that cannot be read, {word!r}, on {line!r}")
        params[key.lower()] = value
    nets = fields[1:where]
    if len(nets) != len(SYMBOLS[fields[where]].pins):
        raise KitDeviceError(f"{len(nets)} nets for {fields[where]}: {line!r}")
    for key in params:
        if key in COUNTS:
            raise KitDeviceError(f"a role's device that already carries {key}: {line!r}")
    return fields[0], nets, fields[where], params


def role_devices(role: str, pins: list[str], lines: list[str], nets: list[str], kit) -> list[Device]:
    """The symbols of one role: its cell's ``pins`` on the block's ``nets``
    (in the same order), from the device ``lines`` of its subcircuit."""
    if len(pins) != len(nets):
        raise KitDeviceError(f"{role}: {len(nets)} nets for the pins {pins}")
    outside = dict(zip(pins, nets))
    groups: list[Device] = []
    for line in lines:
        _, local, model, params = parse(line)
        on = tuple(outside.get(net, f"{role}_{net}") for net in local)
        symbol = SYMBOLS[model]
        if any(key in params for key in SQUARES):
            raise KitDeviceError(f"{role}: a role's line that gives nrd or nrs itself: {line!r}")
        same = next((device for device in groups if symbol.count_key and device.model == model
                     and device.nets == on and device.params == params), None)
        if same is not None:
            same.count += 1
        else:
            squares = square_defaults(kit, model) if symbol.count_key == "mult" else {}
            groups.append(Device("", model, on, params, squares=squares))
    base = role.upper()
    if len(groups) == 1:
        groups[0].name = base
        return groups
    # a set's own name: the role pin its first terminal is on, where that
    # names one set alone; otherwise its place in the role
    inverse: dict[str, str] = {}
    for pin, net in outside.items():
        inverse.setdefault(net, pin)
    firsts = [inverse.get(device.nets[0]) for device in groups]
    for index, device in enumerate(groups):
        first = firsts[index]
        unique = first is not None and firsts.count(first) == 1 and device.symbol.count_key
        device.name = f"{base}_{first.upper()}" if unique else f"{base}_{index + 1}"
    return groups


def cell_devices(role: str, cell, nets: list[str]) -> list[Device]:
    """``role_devices`` of a library primitive (its pins() and devices())."""
    return role_devices(role, list(cell.pins()), list(cell.devices()), list(nets), cell.kit)


# Netlists as xschem writes them

def resistor_multipliers_dropped(text: str) -> str:
    """``text`` with the ``m=1`` taken off each line of a kit resistor.

    The kit's resistor symbols write ``mult=@mult m=@mult``.  ngspice 45
    stops on any ``m`` of an instance whose subcircuit is defined twice
    ("Too few parameters for subcircuit type ..." of the cell around it),
    and every bench defines the res_xhigh_po subcircuits twice: its own
    wrappers (iroprim.sim.resmodel) ahead of the kit's, which ngspice then
    ignores.  Each resistor is a symbol of its own, so its ``m`` is 1, a
    multiplier that changes nothing; a resistor line with another ``m``
    raises KitDeviceError rather than lose it."""
    out = []
    for line in text.splitlines():
        fields = line.split()
        kit = next((SYMBOLS[word] for word in fields if word in SYMBOLS), None)
        if fields and fields[0][:1] in "xX" and kit is not None and kit.count_key is None:
            found = [word for word in fields if word.lower().startswith("m=")]
            if found != ["m=1"]:
                raise KitDeviceError(f"a resistor line whose m is not one 'm=1': {line!r}")
            line = " ".join(word for word in fields if word.lower() != "m=1")
        out.append(line)
    return "\n".join(out) + ("\n" if text.endswith("\n") else "")


# Netlists read back

def _value(text: str) -> float:
    try:
        return number(text)
    except ParallelError as exc:
        raise KitDeviceError(str(exc)) from exc


def counted(text: str, cell: str, kit) -> Counter:
    """Every kit device of ``cell`` in ``text``, flattened, as a multiset of
    (model, nets, sizes) with each multiplier spread into that many devices.

    A net inside a subcell, written ``x<role>/<net>`` by the flattening,
    is named ``<role>_<net>`` as role_devices names it (one level deep; a
    deeper net keeps its path); every device's terminals keep their order,
    a resistor's too; a parameter at the kit's default (DEFAULTS)
    counts as left out.  A device of a model the kit's symbols don't
    cover, two multipliers that disagree, or a count that is not a
    positive whole number raise KitDeviceError.
    """
    try:
        devices = flatten(read_subcircuits(text), cell)
    except NetlistError as exc:
        raise KitDeviceError(f"cannot read {cell}: {exc}") from exc
    found: Counter = Counter()
    for device in devices:
        if device.model not in SYMBOLS:
            raise KitDeviceError(f"{device.path}: {device.model} is not a model of the kit's symbols")
        params = {key.lower(): value for key, value in device.params.items()}
        try:
            count = count_of(params, device.path)
        except ParallelError as exc:
            raise KitDeviceError(str(exc)) from exc
        for key in COUNTS:
            params.pop(key, None)
        if SYMBOLS[device.model].count_key == "mult":
            width = _value(params.get("w", "nan"))
            for key, over_w in square_defaults(kit, device.model).items():
                params.setdefault(key, repr(over_w / width))
        sizes = tuple(sorted((key, round(_value(value), 9)) for key, value in params.items()
                             if DEFAULTS.get(key) != _value(value)))
        nets = tuple(_named(net) for net in device.nets)
        found[(device.model, nets, sizes)] += count
    return found


def _named(net: str) -> str:
    """``x<role>/<net>`` as ``<role>_<net>``; a net at the top, or deeper
    than one level, as it stands."""
    instance, slash, local = net.partition("/")
    if not slash or "/" in local or instance[:1] not in "xX":
        return net
    return f"{instance[1:].lower()}_{local}"
