"""Facts about the process kit that the generators need.

Rule values are the kit's periphery rules in um, named as in the SKY130
design rules.  Geometry of the kit's own MOS generator (sky130A.tcl,
sky130::mos_device and sky130::mos_draw) is recomputed here only as far
as the library routes to it; tests hold it to what Magic draws.
"""

from __future__ import annotations

import math
import os
from dataclasses import dataclass
from pathlib import Path


class KitError(RuntimeError):
    pass


GRID = 0.005  # Magic's internal grid in um (magscale 1 2)

# Rules, um
LI_WIDTH = 0.17  # li.1
CONTACT = 0.17  # licon.1, ct.1
VIA1_DRAWN = 0.26  # via.1a + 2 * via.4a, as Magic draws via1
VIA1_MET_END = 0.03  # Magic's directional surround of via1
TAP_WIDTH = 0.41  # licon 0.17 + 2 * licon.5c 0.12
NWELL_OVER_NTAP = 0.18  # diff/tap.10
DNWELL_WIDTH = 3.0  # dnwell.2
NWELL_OVER_DNWELL_OUT = 0.4  # nwell.5a
NWELL_OVER_DNWELL_IN = 1.03  # nwell.5a
MIN_L = 0.15  # nfet_01v8_lvt and pfet_01v8 lmin
MIN_W = 0.42  # wmin of both generators

# Devices the library draws, by role
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
RES_XHIGH = "sky130_fd_pr__res_xhigh_po"

# cap_mim_m3_1 as the kit's generator draws and checks it (sky130A.tcl,
# sky130_fd_pr__cap_mim_m3_1_defaults): side limits in um, and the
# nominal area and perimeter capacitance it reports
MIM_MIN_SIDE = 2.0
MIM_MAX_SIDE = 30.0
MIM_CAREA_FF_UM2 = 2.0
MIM_CPERI_FF_UM = 0.19

# res_xhigh_po: the generator draws one device per body width (um), each
# with its own model name; lmin 0.5 um
RES_XHIGH_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
RES_XHIGH_MIN_L = 0.5


def res_xhigh_device(width: float) -> str:
    """Model name of the res_xhigh_po body of ``width`` um."""
    for drawn, suffix in RES_XHIGH_WIDTHS.items():
        if abs(width - drawn) < 1e-6:
            return f"{RES_XHIGH}_{suffix}"
    widths = ", ".join(f"{w:g}" for w in RES_XHIGH_WIDTHS)
    raise KitError(f"res_xhigh_po is drawn {widths} um wide, not {width:g} um")

# Per-device constants of the kit's MOS generator (sky130A.tcl ruleset and
# each device's _draw procedure)
GEN_GATE_TO_DIFFCONT = 0.145
GEN_DIFF_SURROUND = 0.06
GEN_POLY_SURROUND = 0.08
GEN_METAL_SURROUND = 0.08
GEN_MIN_EFFL = 0.185
GEN_MIN_ALLC = 0.26
GEN_GATE_TO_POLYCONT = {NFET_LVT: 0.275, PFET: 0.32}


def snap(value: float) -> float:
    """Round to Magic's grid as its box commands do (half away from zero)."""
    units = abs(value) / GRID
    whole = math.floor(units + 0.5 + 1e-9)
    return math.copysign(whole * GRID, value)


def on_grid(value: float) -> bool:
    return abs(value / GRID - round(value / GRID)) < 1e-6


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def magicrc(self) -> Path:
        return self.root / self.name / "libs.tech" / "magic" / f"{self.name}.magicrc"


SUPPORTED = ("sky130A",)


def load(name: str | None = None, root: str | Path | None = None) -> Kit:
    """The installed kit, from PDK and PDK_ROOT unless given."""
    name = name or os.environ.get("PDK", "sky130A")
    root = Path(root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    if name not in SUPPORTED:
        raise KitError(f"kit {name!r} is not supported (supported: {', '.join(SUPPORTED)})")
    kit = Kit(name, root)
    if not kit.magicrc.is_file():
        raise KitError(f"kit {name!r} is not installed under {root} (no {kit.magicrc})")
    return kit


@dataclass(frozen=True)
class MosGeometry:
    """Where the kit's generator puts fingers, stripes and gate contacts.

    The device is drawn centred on the origin with ``fingers`` gates.
    Stripe j (0..fingers) is the diffusion contact left of finger j.
    """

    device: str
    w: float
    l: float
    fingers: int

    @property
    def half_gate_pitch(self) -> float:
        # mos_device moves by he and by gate_to_diffcont, each snapped
        he = max(self.l, GEN_MIN_EFFL) / 2 if self.fingers > 1 else self.l / 2
        return snap(he) + snap(GEN_GATE_TO_DIFFCONT)

    @property
    def pitch(self) -> float:
        return round(2 * self.half_gate_pitch, 6)

    def junction(self) -> str:
        """Drain and source area and perimeter of one inner finger, as Magic's
        extraction splits a shared diffusion stripe between its two gates:
        half the stripe's width each side, perimeter w plus the stripe's width."""
        half = round((self.pitch - self.l) / 2, 6)
        area = round(self.w * half, 6)
        perimeter = round(self.w + 2 * half, 6)
        return f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"

    def stripe_x(self, j: int) -> float:
        return round((j - self.fingers / 2) * self.pitch, 6)

    def finger_x(self, k: int) -> float:
        return round((k + 0.5 - self.fingers / 2) * self.pitch, 6)

    @property
    def interleaved(self) -> bool:
        """Gate contacts alternate bottom (even fingers) and top (odd)."""
        return self.fingers > 1 and self.l < GEN_MIN_ALLC

    def pad_rows(self, k: int) -> tuple[int, ...]:
        """+1 for a top gate contact, -1 for a bottom one."""
        if not self.interleaved:
            return (-1, 1)
        return (-1,) if k % 2 == 0 else (1,)

    @property
    def pad_y(self) -> float:
        return round(self.w / 2 + GEN_GATE_TO_POLYCONT[self.device], 6)

    @property
    def pad_cut_half_x(self) -> float:
        cut = max(self.l - 2 * GEN_POLY_SURROUND, CONTACT)
        return cut / 2

    @property
    def stripe_li_half_y(self) -> float:
        return round(self.w / 2 - GEN_DIFF_SURROUND + GEN_METAL_SURROUND, 6)

    @property
    def stripe_met1_half_y(self) -> float:
        return round(self.w / 2, 6)
