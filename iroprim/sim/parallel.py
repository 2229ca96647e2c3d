"""Parallel fingers of an extracted netlist merged into one device each.

Magic's extraction writes every finger of a multi-finger transistor as a
device of its own: lna's 572 transistors are 83 devices drawn in parallel
(MP's 80 fingers, MN's 40, the mirrors' 24).  ngspice sets up and evaluates
the kit's model once per instance, so a bench on the extraction spends most
of its time there.  ``merged`` writes each set of transistors that share
model, gate, bulk, width and length and join the same two nets with drain
and source (in either order), inside one subcircuit, as one instance with
``m`` and ``mult`` equal to their count, the way LVS combines parallel
devices:

- ``m`` is ngspice's multiplier of a subcircuit instance: it scales every
  current and charge of the device by the count;
- ``mult`` is the kit's own parameter that divides each device's mismatch by
  the square root of its multiplier, ``/sqrt(l*w*mult)`` in the delvto of
  the kit's models, so one draw stands for the average of the fingers'
  independent draws, with the same sigma.

A finger written with drain and source swapped against the set's first is
turned round (ad with as, pd with ps) before the areas and perimeters are
averaged; the count times the mean keeps each set's total junction area
and perimeter.  Every other line (parasitic capacitors, resistors, MiM
capacitors, single transistors) is kept as it stands.  A transistor of the
schematic, as the kit's xschem symbol writes it, carries its count as both
``m`` and ``mult``; it counts as that many fingers, its junctions each
finger's.  A line this reader cannot take apart, a transistor with only
one of the two multipliers or two that disagree, or a netlist with no
transistor raises ParallelError: a bench never runs on a netlist that was
half read.
"""

from __future__ import annotations

import re
from collections import OrderedDict

from ..checks.extracted_ports import logical_lines

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
JUNCTIONS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
MULTIPLIERS = ("m", "mult")


class ParallelError(ValueError):
    pass


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[tgkmunpfa])?$", re.I)


def number(text: str) -> float:
    """A SPICE number with its scale suffix: '1.17906k' is 1179.06."""
    found = NUMBER.match(text.strip())
    if not found:
        raise ParallelError(f"{text!r} is not a SPICE number")
    value = float(found.group(1))
    return value * SCALE[found.group(2).lower()] if found.group(2) else value


def _joined(text: str) -> list[str]:
    """Lines with SPICE's '+' continuations joined to the line before
    (iroprim.checks.extracted_ports.logical_lines); a netlist that starts
    with a continuation fails."""
    lines = [line for _, line in logical_lines(text)]
    if lines and lines[0].startswith("+"):
        raise ParallelError("the netlist starts with a continuation line")
    return lines


def _transistor(line: str):
    """(name, [d, g, s, b], model, {param: text}) of an X line whose model is
    one of the kit's transistors, or None for any other line; its m and
    mult, where it carries both, are among the params (count_of() reads
    the count)."""
    fields = line.split()
    if not fields or fields[0][0] not in "xX":
        return None
    models = [index for index, field in enumerate(fields) if "=" not in field and MOS.match(field)]
    if not models:
        return None
    where = models[0]
    nets = fields[1:where]
    if len(nets) != 4:
        raise ParallelError(f"a transistor with {len(nets)} terminals, not 4: {line!r}")
    params: dict[str, str] = {}
    for field in fields[where + 1:]:
        name, sign, value = field.partition("=")
        if not sign or not name or not value:
            raise ParallelError(f"a parameter this reader cannot take apart, {field!r}: {line!r}")
        params[name.lower()] = value
    for name in ("w", "l"):
        if name not in params:
            raise ParallelError(f"a transistor without {name}: {line!r}")
    given = [name for name in MULTIPLIERS if name in params]
    if given and given != list(MULTIPLIERS):
        raise ParallelError(f"a transistor that carries {given[0]} without "
                            f"{[name for name in MULTIPLIERS if name not in given][0]}: {line!r}")
    if given and params["m"] != params["mult"]:
        raise ParallelError(f"a transistor whose m and mult disagree: {line!r}")
    for name in JUNCTIONS:
        if name in params:
            try:
                number(params[name])
            except ParallelError as exc:
                raise ParallelError(f"{name}={params[name]} is not a number: {line!r}") from exc
    return fields[0], nets, fields[where], params


# A terminal's own diffusion is at most about 0.3 um long beside its gate
# (0.29 w at a contacted end, half that where two fingers share one)
OWN_LENGTH_UM = 0.3
OWN_SLACK_UM2 = 0.05


COUNTS = ("m", "mult", "mf")


def count_of(params: dict[str, str], where: str = "") -> int:
    """An instance's count from its multipliers (m, mult and the MiM's mf,
    keys in lower case): every one it gives must be the same positive whole
    number; with none it is 1.  Otherwise ParallelError, naming ``where``."""
    values = set()
    for key in COUNTS:
        if key in params:
            try:
                values.add(number(params[key]))
            except ParallelError:
                raise ParallelError(f"{key}={params[key]} is not a number: {where}") from None
    if len(values) > 1:
        raise ParallelError(f"multipliers that disagree, {sorted(values)}: {where}")
    count = values.pop() if values else 1.0
    if count < 1 or count != int(count):
        raise ParallelError(f"a multiplier of {count:g}: {where}")
    return int(count)


def _terminals(nets) -> tuple[tuple[str, str, str], tuple[str, str, str]]:
    """(area, perimeter, net) of the drain and of the source."""
    drain, _, source, _ = nets
    return ("ad", "pd", drain), ("as", "ps", source)


def _family(model: str) -> str:
    return "p" if "pfet" in model else "n"


def lumps_moved(lines: list[str]) -> list[str]:
    """``lines`` with each lumped junction moved onto a terminal at no bias.

    Magic writes the area and perimeter of a net's diffusion that no single
    device owns onto one terminal of that net, the first it meets: lna's
    163.7 um2 of p+ on vdd sat on a dummy in MP's n-well, whose body is vnp,
    after an unrelated layout change, and forward-biased vnp's junction by
    the whole of it.  A terminal whose area exceeds what its width can own,
    on a net that is not its body, gives its area and perimeter to a
    terminal of the same net, model family and subcircuit whose body is
    that net, where the junction sits at zero bias.  With no such terminal
    the lump stays where it is."""
    out = list(lines)
    parsed = {}
    scope = 0
    for index, line in enumerate(lines):
        word = line.split()[0].lower() if line.split() else ""
        if word in (".subckt", ".ends"):
            scope += 1
        found = _transistor(line)
        if found is not None:
            parsed[index] = (scope, found)
    for index, (scope, (name, nets, model, params)) in parsed.items():
        width = number(params["w"])
        for area_key, perimeter_key, net in _terminals(nets):
            if area_key not in params or net == nets[3]:
                continue
            area = number(params[area_key])
            if area <= OWN_LENGTH_UM * width + OWN_SLACK_UM2:
                continue
            family = _family(model)
            home = next((other for other, (where, (_, theirs, their_model, their_params))
                         in parsed.items()
                         if other != index and where == scope and theirs[3] == net
                         and _family(their_model) == family
                         and (theirs[0] == net and "ad" in their_params
                              or theirs[2] == net and "as" in their_params)), None)
            if home is None:
                continue
            _, (_, theirs, _, their_params) = parsed[home]
            their_area, their_perimeter = ("ad", "pd") if theirs[0] == net else ("as", "ps")
            their_params[their_area] = f"{number(their_params[their_area]) + area:.6g}"
            their_params[their_perimeter] = (
                f"{number(their_params.get(their_perimeter, '0')) + number(params.get(perimeter_key, '0')):.6g}")
            params[area_key] = "0"
            if perimeter_key in params:
                params[perimeter_key] = "0"
    for index, (_, (name, nets, model, params)) in parsed.items():
        fields = lines[index].split()
        where = fields.index(model)
        out[index] = " ".join(fields[:where + 1] + [f"{key}={value}" for key, value in params.items()])
    return out


def merged(text: str) -> str:
    """``text`` with each set of parallel transistors written as one, after
    lumped junctions are moved (lumps_moved)."""
    lines = lumps_moved(_joined(text))
    groups: OrderedDict = OrderedDict()
    slots: list = []          # each line's place: its text, or its group's key
    count = 0
    scope = 0                 # fingers join only within one subcircuit
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word in (".subckt", ".ends"):
            scope += 1
        found = _transistor(line)
        if found is None:
            slots.append(line)
            continue
        count += 1
        name, (drain, gate, source, bulk), model, params = found
        fingers = count_of(params, repr(line))
        params = {key: value for key, value in params.items() if key not in MULTIPLIERS}
        others = tuple(sorted((key, value) for key, value in params.items() if key not in JUNCTIONS))
        key = (scope, model, frozenset((drain, source)), gate, bulk, others)
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model,
                           "params": params, "members": []}
            slots.append(key)
        group = groups[key]
        if set(params) & set(JUNCTIONS) != set(group["params"]) & set(JUNCTIONS):
            raise ParallelError(f"junction parameters differ between {group['name']} and {name}, "
                                f"fingers of one set")
        turned = drain != group["nets"][0] and drain != source
        junctions = {(SWAPPED[j] if turned else j): number(params[j])
                     for j in JUNCTIONS if j in params}
        group["members"].append((fingers, junctions))
    if count == 0:
        raise ParallelError("the netlist holds no transistor of the kit")
    out = []
    for slot in slots:
        if isinstance(slot, str):
            out.append(slot)
            continue
        group = groups[slot]
        members = group["members"]
        total = sum(fingers for fingers, _ in members)
        fields = [group["name"], *group["nets"], group["model"]]
        for key, value in group["params"].items():
            if key in JUNCTIONS:
                weighted = sum(fingers * junctions[key] for fingers, junctions in members)
                fields.append(f"{key}={weighted / total:.6g}")
            else:
                fields.append(f"{key}={value}")
        if total > 1:
            fields += [f"m={total}", f"mult={total}"]
        out.append(" ".join(fields))
    return "\n".join(out) + "\n"


def counts(text: str) -> tuple[int, int]:
    """(transistors before, instances after) of ``merged``."""
    before = sum(1 for line in _joined(text) if _transistor(line) is not None)
    after = sum(1 for line in _joined(merged(text)) if line.split() and line.split()[0][0] in "xX"
                and any(MOS.match(field) for field in line.split()))
    return before, after
