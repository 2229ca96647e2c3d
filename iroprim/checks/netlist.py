"""Subcircuits of an extracted SPICE netlist, and the devices of one cell
with its subcells flattened."""

from __future__ import annotations

from dataclasses import dataclass, field

from .extracted_ports import CONTROL, logical_lines

MAX_DEPTH = 8
ELEMENT_LETTERS = ("x", "m", "c", "r")


class NetlistError(ValueError):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    instances: list[tuple[int, list[str]]] = field(default_factory=list)  # X and M lines


@dataclass(frozen=True)
class Device:
    path: str  # instance names from the top, joined by '/'
    model: str
    nets: tuple[str, ...]
    params: dict


def read_subcircuits(text: str) -> dict[str, Subcircuit]:
    """Every .subckt of ``text``; parasitic C and R lines are dropped.

    Raises NetlistError for an empty or binary netlist, a nested or
    unnamed .subckt, a cell defined twice, an .ends or an element outside
    any subcircuit, an element of another kind, and a missing .ends.
    """
    if not text.strip():
        raise NetlistError("netlist is empty")
    if CONTROL.search(text):
        raise NetlistError("netlist holds control characters")
    cells: dict[str, Subcircuit] = {}
    inside: Subcircuit | None = None
    for number, line in logical_lines(text):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None or len(words) < 2:
                raise NetlistError(f"line {number}: bad .subckt: {line[:60]!r}")
            if words[1] in cells:
                raise NetlistError(f"line {number}: {words[1]} is defined twice")
            ports = [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
            inside = cells[words[1]] = Subcircuit(words[1], ports)
        elif keyword == ".ends":
            if inside is None:
                raise NetlistError(f"line {number}: .ends outside any subcircuit")
            inside = None
        elif keyword == ".end":
            continue
        elif inside is None:
            raise NetlistError(f"line {number}: text outside any subcircuit: {line[:60]!r}")
        elif keyword[0] in ("x", "m"):
            inside.instances.append((number, words))
        elif keyword[0] not in ELEMENT_LETTERS or len(words) < 3:
            raise NetlistError(f"line {number}: unexpected line in {inside.name}: {line[:60]!r}")
    if inside is not None:
        raise NetlistError(f"subcircuit {inside.name} has no .ends")
    return cells


def flatten(cells: dict[str, Subcircuit], cell: str) -> list[Device]:
    """Devices of ``cell``, with nets of subcells named by instance path.

    An X line whose model is a subcircuit of the netlist is expanded; any
    other is a device.  Raises NetlistError for a missing cell, a subcell
    given the wrong number of nets, or nesting deeper than MAX_DEPTH.
    """
    if cell not in cells:
        raise NetlistError(f"no .subckt {cell} in the netlist")

    def expand(name: str, nets: list[str], path: str, depth: int) -> list[Device]:
        sub = cells[name]
        if len(nets) != len(sub.ports):
            raise NetlistError(f"{name} takes {len(sub.ports)} nets, given {len(nets)}")
        if depth > MAX_DEPTH:
            raise NetlistError(f"{name} nests deeper than {MAX_DEPTH}")
        local = dict(zip(sub.ports, nets))
        found: list[Device] = []
        for number, words in sub.instances:
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise NetlistError(f"line {number}: {words[0]} has no nets")
            model, pins = plain[-1], [local.get(net, path + net) for net in plain[:-1]]
            if model in cells:
                found += expand(model, pins, f"{path}{words[0]}/", depth + 1)
            else:
                found.append(Device(path + words[0], model, tuple(pins), params))
        return found

    return expand(cell, cells[cell].ports, "", 0)
