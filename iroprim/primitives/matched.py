"""Matched MOS rows: the interdigitated pair and the common-centroid mirror.

Both are one device from the kit's generator, as RFTransistor draws it, cut
into units of two fingers that share a drain stripe; each unit belongs to
one of the row's devices.  Sources are common, on the metal-2 spine below.
Each device's drains go up in metal 2 to a metal-3 spine of its own.
"""

from __future__ import annotations

from .. import kit as k
from ..cell import Box, SizeError, Tcl, fmt
from .rf_transistor import (BAR_HALF, RAIL_GAP, RAIL_WIDTH, SPINE_GAP, SPINE_WIDTH,
                            VIA1_HALF, VIA1_MET1_HALF, RFTransistor, short_name)

# Drawn via2 as Magic sizes it (via2.1a + 2 * via2.4), with metal 2 past it
# by via2.4a - via2.4 on the tooth's axis
VIA2_DRAWN = 0.28
VIA2_MET2_END = 0.045
SPINE_SPACE = 0.4  # met3.2 is 0.3
SPINE_OVERHANG = 0.3  # spine past the outer drain teeth
# Gate bar in local interconnect, clear of the other gate's li pads by li.3
# (0.17): pad half height 0.085 + 0.17 + bar half height 0.085
LI_BAR_OFFSET = 0.36
LI_BAR_HALF = k.LI_WIDTH / 2
UNIT_FINGERS = 2


def common_centroid(counts: dict[str, int]) -> list[str]:
    """A palindromic row holding ``counts[label]`` units of each label.

    Each half is an even interleave of the labels by count, so every label's
    centroid lies at the row's centre.  At most one label may have an odd
    count; its odd unit takes the centre.
    """
    if not counts or any(count < 1 for count in counts.values()):
        raise SizeError(f"every device needs at least one unit: {counts}")
    odd = [label for label, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise SizeError(f"{', '.join(odd)} have odd unit counts; only one device may "
                        "take the centre of a common-centroid row")
    halves = {label: count // 2 for label, count in counts.items()}
    half: list[str] = []
    placed = {label: 0 for label in counts}
    total = sum(halves.values())
    for _ in range(total):
        # the label furthest behind its even share goes next; ties by order given
        label = min((label for label in counts if placed[label] < halves[label]),
                    key=lambda label: ((placed[label] + 0.5) / halves[label],
                                       list(counts).index(label)))
        placed[label] += 1
        half.append(label)
    centre = odd[:1]
    return half + centre + half[::-1]


def abba(units: int) -> list[str]:
    """A B B A, repeated: ``units`` of each, which must be even."""
    if units < 2 or units % 2:
        raise SizeError(f"an ABBA pair needs an even unit count of at least 2, not {units}")
    return ["a", "b", "b", "a"] * (units // 2)


class MatchedRow(RFTransistor):
    """A row of two-finger units; ``pattern`` gives each unit's device."""

    def __init__(self, device: str, w: float, l: float, pattern: list[str],
                 deep_nwell: bool = False, name: str | None = None, kit=None):
        self.pattern = list(pattern)
        if not self.pattern:
            raise SizeError("a matched row needs at least one unit")
        super().__init__(device, w=w, l=l, fingers=UNIT_FINGERS * len(self.pattern),
                         deep_nwell=deep_nwell, name=name, kit=kit)

    # Device labels in pin order, and the drain pin of each
    @property
    def labels(self) -> list[str]:
        seen: list[str] = []
        for label in self.pattern:
            if label not in seen:
                seen.append(label)
        return sorted(seen, key=self.label_order)

    def label_order(self, label: str):
        return label

    def drain_pin(self, label: str) -> str:
        return f"d{label}"

    def gate_pin(self, label: str) -> str:
        return "g"

    def gate_pins(self) -> list[str]:
        return ["g"]

    def body_pins(self) -> list[str]:
        return super().pins()[3:]

    def pins(self) -> list[str]:
        return ([self.drain_pin(label) for label in self.labels] + self.gate_pins()
                + ["s"] + self.body_pins())

    def unit_fingers(self, unit: int) -> tuple[int, int]:
        """Finger indices of ``unit``, counting the left dummy as finger 0."""
        return (UNIT_FINGERS * unit + 1, UNIT_FINGERS * unit + 2)

    def unit_drain_stripe(self, unit: int) -> int:
        return UNIT_FINGERS * unit + 2

    def devices(self) -> list[str]:
        lines = []
        for label in self.labels:
            for unit, owner in enumerate(self.pattern):
                if owner != label:
                    continue
                for _ in range(UNIT_FINGERS):
                    lines.append(f"XM{len(lines) + 1} {self.drain_pin(label)} "
                                 f"{self.gate_pin(label)} s b {self.device} "
                                 f"w={fmt(self.w)} l={fmt(self.l)}")
        return lines

    @property
    def units_per_device(self) -> dict[str, int]:
        return {label: self.pattern.count(label) for label in self.labels}

    # Geometry

    def gate_top(self) -> float:
        return self.geometry.pad_y + BAR_HALF

    def drain_spines(self) -> dict[str, Box]:
        g = self.geometry
        drains = self.drain_stripes()
        x0 = g.stripe_x(drains[0]) - VIA1_HALF - SPINE_OVERHANG
        x1 = g.stripe_x(drains[-1]) + VIA1_HALF + SPINE_OVERHANG
        y = self.gate_top() + SPINE_GAP
        spines = {}
        for label in self.labels:
            spines[label] = Box(x0, y, x1, y + SPINE_WIDTH)
            y += SPINE_WIDTH + SPINE_SPACE
        return spines

    def spines(self) -> tuple[Box, Box]:
        source, _ = super().spines()
        top = list(self.drain_spines().values())[-1]
        return source, top

    @property
    def core(self) -> Box:
        left, right = self.rails()
        source, top = self.spines()
        return Box(left.x0, source.y0, right.x1, top.y1)

    # Drawing

    def draw_straps(self, tcl: Tcl):
        self.draw_source_comb(tcl)
        g = self.geometry
        top = g.stripe_met1_half_y
        spines = self.drain_spines()
        tcl.comment("drains up to each device's metal-3 spine")
        half = VIA2_DRAWN / 2
        for unit, label in enumerate(self.pattern):
            x = g.stripe_x(self.unit_drain_stripe(unit))
            spine = spines[label]
            y = (spine.y0 + spine.y1) / 2
            tcl.rect("m2", Box(x - VIA1_HALF, -top, x + VIA1_HALF, y))
            tcl.rect("m2", Box(x - half, y - half - VIA2_MET2_END, x + half, y + half + VIA2_MET2_END))
            tcl.rect("via2", Box(x - half, y - half, x + half, y + half))
        for spine in spines.values():
            tcl.rect("m3", spine)

    def pin_boxes(self) -> dict[str, tuple[str, Box]]:
        boxes = super().pin_boxes()
        del boxes["d"]
        for label, spine in self.drain_spines().items():
            boxes[self.drain_pin(label)] = ("m3", spine)
        return boxes


class CommonCentroidMirror(MatchedRow):
    """A 1:N (or 1:N:M...) mirror: reference first, outputs in a common-centroid row.

    ``ratios`` are in units of ``reference_units`` two-finger units, so
    ratios (1, 40) with one reference unit gives 2 reference fingers and 80
    output fingers.  Gates are common; the diode connection is the block's.
    """

    def __init__(self, device: str = k.PFET, w: float = 1.0, l: float = 0.15,
                 ratios: tuple[int, ...] = (1, 4), reference_units: int = 2,
                 deep_nwell: bool = False, name: str | None = None, kit=None):
        self.ratios = tuple(int(r) for r in ratios)
        self.reference_units = int(reference_units)
        if len(self.ratios) < 2:
            raise SizeError(f"a mirror needs a reference and at least one output, not {ratios}")
        if any(r < 1 for r in self.ratios) or self.reference_units < 1:
            raise SizeError(f"ratios and reference units must be positive, not "
                            f"{ratios} and {reference_units}")
        counts = {label: ratio * self.reference_units
                  for label, ratio in zip(self.mirror_labels(), self.ratios)}
        super().__init__(device, w, l, common_centroid(counts), deep_nwell=deep_nwell,
                         name=name, kit=kit)

    def mirror_labels(self) -> list[str]:
        outputs = len(self.ratios) - 1
        if outputs == 1:
            return ["ref", "out"]
        return ["ref"] + [f"out{i + 1}" for i in range(outputs)]

    def label_order(self, label: str):
        return self.mirror_labels().index(label)

    def pattern_letter(self, label: str) -> str:
        """r for the reference, o for a lone output, else the output's number."""
        if label == "ref":
            return "r"
        return "o" if label == "out" else label[3:]

    @property
    def name(self) -> str:
        if self._name:
            return self._name
        ratio = "to".join(str(r) for r in self.ratios)
        fingers = UNIT_FINGERS * self.reference_units
        size = f"{fingers}x{fmt(self.w)}_l{fmt(self.l)}".replace(".", "p")
        return f"mirror_{short_name(self.device)}_{ratio}_{size}" + ("_dnw" if self.deep_nwell else "")

    @property
    def params(self) -> dict:
        return {"device": self.device, "w": fmt(self.w), "l": fmt(self.l),
                "ratios": ":".join(str(r) for r in self.ratios),
                "reference_units": self.reference_units,
                "pattern": "".join(self.pattern_letter(label) for label in self.pattern),
                "deep_nwell": int(self.deep_nwell)}


class InterdigitatedPair(MatchedRow):
    """Two devices ``a`` and ``b`` in units of two fingers, A B B A repeated.

    Sources are common.  Gate a is joined in local interconnect to the left
    rail, gate b in metal 1 to the right rail, so the two gate bars of each
    row stack without crossing.
    """

    def __init__(self, device: str = k.NFET_LVT, w: float = 1.0, l: float = 0.15,
                 units: int = 2, deep_nwell: bool = False, name: str | None = None, kit=None):
        self.units = int(units)
        super().__init__(device, w, l, abba(self.units), deep_nwell=deep_nwell,
                         name=name, kit=kit)

    @property
    def name(self) -> str:
        if self._name:
            return self._name
        fingers = UNIT_FINGERS * self.units
        size = f"{fingers}x{fmt(self.w)}_l{fmt(self.l)}".replace(".", "p")
        return f"pair_{short_name(self.device)}_{size}" + ("_dnw" if self.deep_nwell else "")

    @property
    def params(self) -> dict:
        return {"device": self.device, "w": fmt(self.w), "l": fmt(self.l),
                "units": self.units, "pattern": "".join(self.pattern),
                "deep_nwell": int(self.deep_nwell)}

    def gate_pin(self, label: str) -> str:
        return f"g{label}"

    def gate_pins(self) -> list[str]:
        return ["ga", "gb"]

    def finger_owner(self, finger: int) -> str | None:
        """The device of generator finger ``finger``; None for a dummy."""
        unit = (finger - 1) // UNIT_FINGERS
        if finger < 1 or unit >= len(self.pattern):
            return None
        return self.pattern[unit]

    def gate_top(self) -> float:
        return self.geometry.pad_y + LI_BAR_OFFSET + BAR_HALF

    def rails(self) -> tuple[Box, Box]:
        g = self.geometry
        left_x = g.stripe_x(0) - VIA1_MET1_HALF - RAIL_GAP
        right_x = g.stripe_x(self.total_fingers) + VIA1_MET1_HALF + RAIL_GAP
        left_top = self.gate_top()
        right_top = g.pad_y + BAR_HALF
        return (Box(left_x - RAIL_WIDTH, -left_top, left_x, left_top),
                Box(right_x, -right_top, right_x + RAIL_WIDTH, right_top))

    def draw_gate(self, tcl: Tcl):
        g = self.geometry
        cut = g.pad_cut_half_x
        half = k.CONTACT / 2
        left, right = self.rails()
        tcl.comment("gate a: li stubs out to an li bar per row, mcon at the left rail")
        tcl.comment("gate b: mcon on its pads, metal-1 bar per row to the right rail")
        rows: dict[int, dict[str, list[float]]] = {}
        for finger in range(1, self.total_fingers - 1):
            owner = self.finger_owner(finger)
            x = g.finger_x(finger)
            for row in g.pad_rows(finger):
                rows.setdefault(row, {"a": [], "b": []})[owner].append(x)
        for row, owners in sorted(rows.items()):
            pad = row * g.pad_y
            bar = row * (g.pad_y + LI_BAR_OFFSET)
            for x in owners["a"]:
                tcl.rect("li", Box(x - half, min(pad, bar), x + half, max(pad, bar)))
            if owners["a"]:
                x_end = max(owners["a"]) + half
                tcl.rect("li", Box(left.x0, bar - LI_BAR_HALF, x_end, bar + LI_BAR_HALF))
                x_via = (left.x0 + left.x1) / 2
                tcl.rect("viali", Box(x_via - half, bar - half, x_via + half, bar + half))
            for x in owners["b"]:
                tcl.rect("viali", Box(x - cut, pad - half, x + cut, pad + half))
            if owners["b"]:
                x_start = left.x1 + RAIL_GAP
                tcl.rect("m1", Box(x_start, pad - BAR_HALF, right.x1, pad + BAR_HALF))
        tcl.rect("m1", left)
        tcl.rect("m1", right)

    def pin_boxes(self) -> dict[str, tuple[str, Box]]:
        boxes = super().pin_boxes()
        left, right = self.rails()
        del boxes["g"]
        boxes["ga"] = ("m1", left)
        boxes["gb"] = ("m1", right)
        return boxes
