"""Sizing of the LNA core from operating points and the stage's equations.

    python -m iroprim.studies.sizing [--out build] [--jobs N]     (make sizes)

The stage
---------
MN (gate x, drain o) and MP (gate p, drain o) share one drain current, and
CCP ties p to x at RF, so the stage's transconductance is gm = gmn + gmp for
one supply current (the complementary current-reuse paper, section 2.1).
RF closes shunt feedback from o to x (the UWB wearable LNA paper, section
III.B, there with an RC in series; here a bare resistor).  As in the
inductorless gm-enhanced LNA paper, section III, we start from a first-order
small-signal model with the biasing resistor RB neglected where it is much
larger than the source.  Let Ro = 1/(gdsn + gdsp) be the output resistance.

KCL at o with x driven:  (vx - vo)/RF = gm vx + vo/Ro, so

    Av = vo/vx = (1 - gm RF) Ro / (RF + Ro).                           (1)

The input current is (vx - vo)/RF = vx (1 - Av)/RF, so

    Rin = RF / (1 - Av) = (RF + Ro) / (1 + gm Ro).                     (2)

Matching Rin = RS gives RF = RS (1 + gm Ro) - Ro, and putting that into (1),

    |Av| = Ro (gm - 1/RS),                                             (3)

a check on the two: the matched stage has gain only when gm > 1/RS.

Noise.  With conductances GS = 1/RS, GF = 1/RF, GO = 1/Ro, the nodal
equations of x and o are

    (GS + GF) vx - GF vo = is + if
    (gm - GF) vx + (GF + GO) vo = id - if

for the source's Norton current is, RF's noise current if (into x, out of
o) and the drain noise id of both devices (into o).  With
D = GS GF + GS GO + GF GO + gm GF, the transfers to vo are
Hs = -(gm - GF)/D, Hd = (GS + GF)/D and Hf = -(GS + gm)/D, and

    F = 1 + (GF/GS) ((GS + gm)/(gm - GF))^2
          + (gamman gmn + gammap gmp) (GS + GF)^2 / (GS (gm - GF)^2)
          + GB/GS                                                      (4)

where the last term is RB's noise current 4kT/RB, which enters at x as the
source's does.  Every resistor but the source sits at the corner's
temperature T, the source at 290 K, so the resistor terms carry T/290.

The code evaluates the same model with every capacitance in place: CIN from
the pin a to x, CCP from x to p, RB from p to the mirror diode (an AC
ground), each device's Cgs and Cgd from its table, the drains' Cdd with
their junctions, the layout's wiring capacitance on o and x, and the
200 fF load on o.  Four nodal equations (a, x, p, o) are solved at each
frequency for the gain from a to o, the input impedance at a (S11) and the
transfer of each noise current (F).  At low frequency it reduces to (1),
(2) and (4); a test holds the two to each other.

The bias laws
-------------
The stage current is N times the current of the mirror diode, a pfet_01v8
of MP's length that shares MP's n-well (DR-3).  An nfet_01v8_lvt sink pulls
the reference current Iref out of the diode.  Two reference laws are
compared (DR-1):

* constant-gm: a beta multiplier of two nfet_01v8_lvt devices of widths W
  and K W and a res_xhigh_po R, whose Iref solves
  Vgs(Iref/W) - Vgs(Iref/(K W)) = Iref R; the larger device sits in its
  own p-well with body on source, so it has no body effect;
* resistor-defined: a threshold reference whose Iref solves
  Vgs(Iref/W) = Iref R.

R follows the kit's corner and, at the corner's temperature, the body's tc1
and tc2 from the kit's model file (R2-3), as do RF and RB.
"""

from __future__ import annotations

import argparse
import cmath
import json
import math
import multiprocessing
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field, replace
from functools import lru_cache
from pathlib import Path

from .. import kit as k
from ..blocks import lna_bias, lna_core
from ..sim import corners as corner_files
from ..sim import ngspice, plain, resmodel
from . import devices, levers, linalg, parasitics

RS = 50.0
LOAD_F = 200e-15
T0 = 290.0
BOLTZMANN = 1.380649e-23
BAND = (0.4e9, 1.0e9)
WIDE = (0.4e9, 2.4e9)
FINGER_W = devices.FINGER_W

# The study's conditions (the architecture, sections 1.3 and 1.4)
IDD_MAX_MA = 2.8
GAIN_MIN_DB = 15.5
S11_MAX_DB = -11.0
GP_MIN_V = 0.2
MP_MARGIN_MIN_V = 0.15
# The budget is the limit, 5 dB (the architecture, section 1.4); the study
# holds 0.2 dB for extraction, which read 5.12 against the study's 4.94 dB
# at sf 85 C (MN 40, MP 60 fingers, 1.75 mA: signoff run, spec check)
NF_MAX_DB = 4.8
LEAK_MAX_UA = 5.0
LEAK_CORNER = "ff_85"

# Wiring capacitance of the core's layout, from Magic's extraction of
# lna_core (C only) at MN 80 and MP 160 fingers: rfout to every net but x
# 392 fF, 1.63 fF per finger of MN and MP; x to every net but rfin and gp
# 407 fF, nearly all of it CIN's bottom plate, which the study does not
# resize; x to rfout 14.6 fF, across MN like its Cgd
WIRE_O_PER_FINGER_F = 1.63e-15
WIRE_X_F = 407e-15
WIRE_XO_F = 14.6e-15

# The bias cell's own branches beside the mirror diode, over the sink's
# current (docs/bias.md): P0, P2, P3 and M3 at M1's current, P1 at
# P1_RATIO and P4 at ND_FEED times it, M1's current being the sink's over
# SINK_GAIN
BIAS_BRANCHES = lna_bias.BRANCHES / lna_bias.SINK_GAIN


class SizingError(ValueError):
    pass


# Kit facts per corner, read from the kit's parameter files

PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*\{([^}]*)\}", re.M)
LIN = re.compile(r"^\+?\s*(camimc|cpmimc)\s*=\s*(\S+)", re.M)


def kit_params(path: Path) -> dict[str, float]:
    """Every '.param NAME = {EXPR}' of a kit parameter file, with
    corner_factor 1 and the Monte Carlo terms off."""
    try:
        text = path.read_text()
    except FileNotFoundError as exc:
        raise SizingError(f"the kit has no {path}") from exc
    values = {}
    for name, expression in PARAM.findall(text):
        try:
            values[name] = resmodel.evaluate(expression, {"corner_factor": 1.0})
        except resmodel.ModelError:
            continue
    return values


@dataclass(frozen=True)
class Passives:
    """The res_xhigh_po and cap_mim_m3_1 facts of one corner."""

    sheet: float  # xhigh body sheet resistance, ohm/sq
    head: float  # head scale
    polycd: float
    camimc: float  # F/um2
    cpmimc: float  # F/um
    temp: float


def passives(corner: corner_files.Corner, kit) -> Passives:
    combined = kit.root / kit.name / "libs.tech" / "combined"
    res = kit_params(combined / "continuous" / f"parameters_res_{corner.res_file}.spice")
    fet = kit_params(combined / "continuous" / f"parameters_fet_{corner.process}.spice")
    lin_path = combined / "rescap" / f"{corner_files.rescap_file(corner)}__lin.spice"
    try:
        lin = dict((name, float(value)) for name, value in LIN.findall(lin_path.read_text()))
    except FileNotFoundError as exc:
        raise SizingError(f"the kit has no {lin_path}") from exc
    model = resmodel.load_body_model(kit)
    for name, source in ((model.sheet_param, res), (model.head_param, res), ("sw_polycd", fet),
                         ("camimc", lin), ("cpmimc", lin)):
        if name not in source:
            raise SizingError(f"the kit's files for {corner.name} give no {name}")
    return Passives(res[model.sheet_param], res[model.head_param], fet["sw_polycd"],
                    lin["camimc"], lin["cpmimc"], corner.temp)


def resistor_unit(width: float, length: float, facts: Passives, model) -> tuple[float, float]:
    """(heads, body) of one res_xhigh_po unit at the corner's temperature, ohm."""
    values = {"w": width, "l": length, "sw_polycd": facts.polycd, model.sheet_param: facts.sheet}
    leff = resmodel.evaluate(model.leff, values)
    weff = resmodel.evaluate(model.weff, values)
    values.update({"leff": leff, "weff": weff})
    expression = {"rbody0": model.rbody0, "rhead0": model.rhead0}
    # max(0.69-w,0) is the model's own current-crowding term
    crowd = max(0.69 - width, 0.0)
    body0 = resmodel.evaluate(expression["rbody0"].replace(f"max(0.69-w,0)", f"{crowd!r}"), values)
    head0 = resmodel.evaluate(expression["rhead0"].replace(f"max(0.69-w,0)", f"{crowd!r}"), values)
    dt_head = facts.temp - model.head_tnom
    head_tc = 1 + float(model.head_tc1) * dt_head + float(model.head_tc2) * dt_head ** 2
    body = body0 * resmodel.tc_factor(model, facts.sheet, facts.temp)
    return 2 * head0 * facts.head * head_tc, body


@dataclass(frozen=True)
class ResistorSpec:
    width: float
    length: float
    units: int
    connection: str

    def ohms(self, facts: Passives, model) -> float:
        heads, body = resistor_unit(self.width, self.length, facts, model)
        unit = heads + body
        return unit * self.units if self.connection == "series" else unit / self.units


@dataclass(frozen=True)
class MimSpec:
    w: float
    l: float
    columns: int
    rows: int

    def farads(self, facts: Passives) -> float:
        unit = facts.camimc * self.w * self.l + 2 * facts.cpmimc * (self.w + self.l)
        return unit * self.columns * self.rows


def resistor_for(target: float, width: float, units: int, connection: str, facts: Passives,
                 model) -> ResistorSpec:
    """The unit length, on the 0.01 um grid, nearest to ``target`` ohms."""
    low, high = 0.51, 200.0
    for length in (low, high):
        reach = ResistorSpec(width, length, units, connection).ohms(facts, model)
        if (length == low and reach > target * 1.01) or (length == high and reach < target * 0.99):
            raise SizingError(f"{target:.0f} ohm needs {units} units of {width:g} um "
                              f"{'shorter than 0.51' if length == low else 'longer than 200'} um")
    for _ in range(60):
        middle = (low + high) / 2
        if ResistorSpec(width, middle, units, connection).ohms(facts, model) < target:
            low = middle
        else:
            high = middle
    best = min((round(low, 2), round(high, 2)),
               key=lambda l: abs(ResistorSpec(width, l, units, connection).ohms(facts, model) - target))
    return ResistorSpec(width, best, units, connection)


# The stage's closed forms, resistive

def closed_form(gm: float, ro: float, rf: float, rs: float = RS) -> dict[str, float]:
    """Rin (2), Av (1) and the matched gain (3) of the resistive stage."""
    av = (1 - gm * rf) * ro / (rf + ro)
    rin = (rf + ro) / (1 + gm * ro)
    return {"av": av, "rin": rin, "av_matched": ro * (gm - 1 / rs)}


def closed_form_f(gmn: float, gmp: float, gamman: float, gammap: float, ro: float, rf: float,
                  rb: float, temp: float, rs: float = RS) -> float:
    """Noise factor (4) of the resistive stage."""
    gs, gf, gb = 1 / rs, 1 / rf, 1 / rb
    gm = gmn + gmp
    hot = (temp + 273.15) / T0
    rf_term = (gf / gs) * ((gs + gm) / (gm - gf)) ** 2
    device = (gamman * gmn + gammap * gmp) * (gs + gf) ** 2 / (gs * (gm - gf) ** 2)
    return 1 + hot * (rf_term + device + gb / gs)


# Candidates

@dataclass(frozen=True)
class Candidate:
    law: str  # "constant_gm" or "resistor"
    mp_l: float
    mp_fbb: float  # forward body bias of MP and its diode, V below vdd
    mn_fbb: float  # vpw, V
    mn_fingers: int
    mp_fingers: int
    diode_fingers: int
    stage_ma: float  # stage current at tt_27, which sets the law's R
    reference_fingers: int = 2  # reference devices, sink-type fingers (W)
    beta_ratio: int = 4  # K of the beta multiplier
    rf: ResistorSpec | None = None
    rb: ResistorSpec = ResistorSpec(0.69, 1.54, 2, "series")
    cin: MimSpec = MimSpec(30, 30, 5, 5)
    ccp: MimSpec = MimSpec(30, 27.5, 3, 2)
    law_r: float = 0.0  # the reference's R at tnom-sheet, ohm (set by calibration)
    # MP's and the mirror diode's finger width, um: the layout's levers narrow
    # both alike, so the equations see each as its total width
    mp_w: float = FINGER_W

    @property
    def ratio(self) -> float:
        return self.mp_fingers / self.diode_fingers

    @property
    def keys(self) -> dict[str, str]:
        return {"mn": devices.spec_key("mn", 0.15, self.mn_fbb),
                "mp": devices.spec_key("mp", self.mp_l, self.mp_fbb),
                "sink": devices.spec_key("sink", 0.5, 0.0)}


@dataclass
class CornerResult:
    corner: str
    iref_ua: float
    idd_ma: float
    stage_ma: float
    out_v: float
    gp_v: float
    sink_margin_v: float
    mp_margin_v: float
    rf_ohm: float
    av_min_db: float = 0.0
    av_mid_db: float = 0.0
    s11_max_db: float = 0.0
    rin_mid_ohm: float = 0.0
    nf_max_db: float = 0.0
    nf_mid_db: float = 0.0
    av_min_db_wide: float = 0.0
    s11_max_db_wide: float = 0.0
    nf_max_db_wide: float = 0.0
    closed: dict = field(default_factory=dict)


def key_set(candidate: Candidate, tables: dict) -> dict[str, str]:
    """The tables' keys of the candidate's devices at one corner.  In the
    block's default mode MN and MP sit at the wells that the bias cell's
    generators make at that corner (the bias study), not at 0.4 V."""
    keys = dict(candidate.keys)
    wells = tables.get("wells")
    if wells is not None and in_default_mode(candidate):
        keys["mn"] = devices.spec_key("mn", 0.15, wells["vpw"])
        keys["mp"] = devices.spec_key("mp", candidate.mp_l, wells["mp_fbb"])
    return keys


def bisect(function, low: float, high: float, what: str, steps: int = 80) -> float:
    f_low, f_high = function(low), function(high)
    if f_low * f_high > 0:
        raise SizingError(f"{what}: no solution between {low:.4g} and {high:.4g}")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        f_middle = function(middle)
        if f_low * f_middle <= 0:
            high = middle
        else:
            low, f_low = middle, f_middle
    return math.sqrt(low * high)


def reference_ua(candidate: Candidate, tables: dict, r_law: float) -> float:
    """Iref of the candidate's law with the reference resistor at ``r_law`` ohm."""
    key = candidate.keys["sink"]
    width = candidate.reference_fingers * FINGER_W
    densities = tables["densities_ua_per_um"]
    spread = candidate.beta_ratio if candidate.law == "constant_gm" else 1
    low, high = densities[0] * width * spread * 1.001, densities[-1] * width * 0.999

    def vgs(current_ua: float, w: float) -> float:
        return devices.interpolate(tables, key, "vgs", current_ua / w)

    if candidate.law == "constant_gm":
        def error(current_ua):
            return (vgs(current_ua, width) - vgs(current_ua, width * candidate.beta_ratio)
                    - current_ua * 1e-6 * r_law)
    elif candidate.law == "resistor":
        def error(current_ua):
            return vgs(current_ua, width) - current_ua * 1e-6 * r_law
    else:
        raise SizingError(f"unknown bias law {candidate.law!r}")
    return bisect(error, low, high, f"{candidate.law} reference")


def law_resistor(candidate: Candidate, facts: Passives, model) -> float:
    """The reference resistor at a corner: its value at the typical sheet and
    tnom, scaled by the corner's sheet resistance and the body's tc."""
    nominal_sheet = 2000.0
    return (candidate.law_r * facts.sheet / nominal_sheet
            * resmodel.tc_factor(model, facts.sheet, facts.temp))


def operating_point(candidate: Candidate, tables: dict, iref_ua: float, vdd: float) -> dict:
    """Stage current and node voltages, MP mirroring the diode with its gds."""
    keys = key_set(candidate, tables)
    wd = candidate.diode_fingers * candidate.mp_w
    wp = candidate.mp_fingers * candidate.mp_w
    wn = candidate.mn_fingers * FINGER_W
    diode_density = iref_ua / wd
    vsg = devices.interpolate(tables, keys["mp"], "vgs", diode_density)
    gds_p = devices.interpolate(tables, keys["mp"], "gds", diode_density) * wp
    stage = iref_ua * candidate.ratio
    for _ in range(50):
        out = devices.interpolate(tables, keys["mn"], "vgs", stage / wn)
        vsd = vdd - out
        new = iref_ua * candidate.ratio + gds_p * (vsd - vsg) * 1e6
        if abs(new - stage) < 1e-6 * stage:
            break
        stage = 0.5 * (stage + new)
    mp_density = stage / wp
    sink_density = iref_ua / (candidate.reference_fingers * FINGER_W)
    gp = vdd - vsg
    return {
        "stage_ua": stage,
        "out_v": out,
        "gp_v": gp,
        "mp_margin_v": (vdd - out) - devices.interpolate(tables, keys["mp"], "vdsat", mp_density),
        "sink_margin_v": gp - devices.interpolate(tables, keys["sink"], "vdsat", sink_density),
        "mn_density": stage / wn,
        "mp_density": mp_density,
    }


def small_signal(candidate: Candidate, tables: dict, op: dict) -> dict:
    keys = key_set(candidate, tables)
    wn = candidate.mn_fingers * FINGER_W
    wp = candidate.mp_fingers * candidate.mp_w
    n = {q: devices.interpolate(tables, keys["mn"], q, op["mn_density"]) for q in devices.QUANTITIES}
    p = {q: devices.interpolate(tables, keys["mp"], q, op["mp_density"]) for q in devices.QUANTITIES}
    return {
        "gmn": n["gm"] * wn, "gdsn": n["gds"] * wn, "cggn": n["cgg"] * wn, "cgdn": n["cgd"] * wn,
        "cddn": n["cdd"] * wn, "gamman": n["gamma"],
        "gmp": p["gm"] * wp, "gdsp": p["gds"] * wp, "cggp": p["cgg"] * wp, "cgdp": p["cgd"] * wp,
        "cddp": p["cdd"] * wp, "gammap": p["gamma"],
        "cwo": WIRE_O_PER_FINGER_F * (candidate.mn_fingers + candidate.mp_fingers),
        "cwx": WIRE_X_F, "cwxo": WIRE_XO_F,
    }


def solve(matrix: list[list[complex]], rhs: list[complex]) -> list[complex]:
    """The network's node voltages (iroprim.studies.linalg.solve)."""
    try:
        return linalg.solve(matrix, rhs)
    except linalg.SingularError as exc:
        raise SizingError("the small-signal network is singular") from exc


A, X, P, O = range(4)


def network(ss: dict, rf: float, rb: float, cin: float, ccp: float, freq: float,
            with_source: bool = True) -> list[list[complex]]:
    """Nodal admittance matrix of nodes a, x, p, o, the source's 50 ohm on a."""
    s = 2j * math.pi * freq
    y = [[0j] * 4 for _ in range(4)]

    def branch(i: int, j: int | None, admittance: complex):
        y[i][i] += admittance
        if j is not None:
            y[j][j] += admittance
            y[i][j] -= admittance
            y[j][i] -= admittance

    if with_source:
        branch(A, None, 1 / RS)
    branch(A, X, s * cin)
    branch(X, P, s * ccp)
    branch(P, None, 1 / rb)
    branch(X, O, 1 / rf)
    # MN: gate x, drain o, source and body at AC ground
    branch(X, None, s * (ss["cggn"] - ss["cgdn"]))
    branch(X, O, s * ss["cgdn"])
    branch(O, None, ss["gdsn"] + s * (ss["cddn"] - ss["cgdn"]))
    y[O][X] += ss["gmn"]
    # MP: gate p, drain o, source and n-well at AC ground
    branch(P, None, s * (ss["cggp"] - ss["cgdp"]))
    branch(P, O, s * ss["cgdp"])
    branch(O, None, ss["gdsp"] + s * (ss["cddp"] - ss["cgdp"]))
    y[O][P] += ss["gmp"]
    branch(O, None, s * (LOAD_F + ss.get("cwo", 0.0)))
    branch(X, None, s * ss.get("cwx", 0.0))
    branch(X, O, s * ss.get("cwxo", 0.0))
    return y


def response(ss: dict, rf: float, rb: float, cin: float, ccp: float, freq: float,
             temp: float) -> dict[str, float]:
    """Gain a to o, input impedance at a, and noise factor at ``freq``."""
    y = network(ss, rf, rb, cin, ccp, freq)
    source = solve(y, [1 / RS, 0, 0, 0])  # vs = 1 V behind RS
    av = source[O] / source[A]
    bare = network(ss, rf, rb, cin, ccp, freq, with_source=False)
    # input impedance at a: drive 1 A into a with no source resistor
    zin = solve(bare, [1, 0, 0, 0])[A]
    kt = 4 * BOLTZMANN * (temp + 273.15)
    noise = 0.0
    for node_in, node_out, density in (
            (X, O, kt / rf), (P, None, kt / rb),
            (O, None, kt * ss["gamman"] * ss["gmn"]), (O, None, kt * ss["gammap"] * ss["gmp"])):
        rhs = [0j] * 4
        rhs[node_in] = 1
        if node_out is not None:
            rhs[node_out] = -1
        noise += density * abs(solve(y, rhs)[O]) ** 2
    source_noise = 4 * BOLTZMANN * T0 / RS * abs(source[O] * RS) ** 2
    factor = 1 + noise / source_noise
    return {"av": av, "zin": zin, "f": factor}


def db(value: float) -> float:
    return 20 * math.log10(abs(value))


def frequencies(band, step=10e6) -> list[float]:
    count = int(round((band[1] - band[0]) / step))
    return [band[0] + i * step for i in range(count + 1)]


def evaluate(candidate: Candidate, corner: corner_files.Corner, tables: dict, facts: Passives,
             model, grid: list[float] | None = None, wide: bool = False) -> CornerResult:
    r_law = law_resistor(candidate, facts, model)
    iref = reference_ua(candidate, tables, r_law)
    op = operating_point(candidate, tables, iref, corner.vdd)
    ss = small_signal(candidate, tables, op)
    rf = candidate.rf.ohms(facts, model)
    rb = candidate.rb.ohms(facts, model)
    cin = candidate.cin.farads(facts)
    ccp = candidate.ccp.farads(facts)
    idd = (op["stage_ua"] + iref * (1 + BIAS_BRANCHES)) / 1000
    result = CornerResult(corner.name, iref, idd, op["stage_ua"] / 1000, op["out_v"], op["gp_v"],
                          op["sink_margin_v"], op["mp_margin_v"], rf)
    grid = grid or frequencies(BAND)
    points = {freq: response(ss, rf, rb, cin, ccp, freq, corner.temp) for freq in grid}
    gains = [db(point["av"]) for point in points.values()]
    s11 = [db((point["zin"] - RS) / (point["zin"] + RS)) for point in points.values()]
    nf = [10 * math.log10(point["f"]) for point in points.values()]
    result.av_min_db, result.s11_max_db, result.nf_max_db = min(gains), max(s11), max(nf)
    mid = response(ss, rf, rb, cin, ccp, 0.5e9, corner.temp)
    result.av_mid_db = db(mid["av"])
    result.rin_mid_ohm = mid["zin"].real
    result.nf_mid_db = 10 * math.log10(mid["f"])
    if wide:
        points = [response(ss, rf, rb, cin, ccp, freq, corner.temp) for freq in frequencies(WIDE)]
        result.av_min_db_wide = min(db(point["av"]) for point in points)
        result.s11_max_db_wide = max(db((p["zin"] - RS) / (p["zin"] + RS)) for p in points)
        result.nf_max_db_wide = max(10 * math.log10(p["f"]) for p in points)
    ro = 1 / (ss["gdsn"] + ss["gdsp"])
    gm = ss["gmn"] + ss["gmp"]
    result.closed = {**closed_form(gm, ro, rf),
                     "f": closed_form_f(ss["gmn"], ss["gmp"], ss["gamman"], ss["gammap"], ro, rf,
                                        rb, corner.temp),
                     "gm": gm, "ro": ro, **{key: value for key, value in ss.items()}}
    return result


def worst(results: list[CornerResult], figure: str, highest: bool) -> CornerResult:
    """The corner whose ``figure`` is highest (or lowest); the first of equals."""
    if not results:
        raise SizingError("no corner results")
    pick = max if highest else min
    return pick(results, key=lambda result: getattr(result, figure))


def misses(results: list[CornerResult], leak_ua: float) -> list[str]:
    """The study's conditions that ``results`` break, each with its worst figure."""
    found = []
    checks = (("idd_ma", True, IDD_MAX_MA, "supply current", "mA"),
              ("av_min_db", False, GAIN_MIN_DB, "gain", "dB"),
              ("s11_max_db", True, S11_MAX_DB, "S11", "dB"),
              ("nf_max_db", True, NF_MAX_DB, "NF", "dB"),
              ("gp_v", False, GP_MIN_V, "gp", "V"),
              ("mp_margin_v", False, MP_MARGIN_MIN_V, "MP margin over Vdsat", "V"))
    for figure, highest, limit, what, unit in checks:
        case = worst(results, figure, highest)
        value = getattr(case, figure)
        if (value > limit) if highest else (value < limit):
            found.append(f"{what} {value:.3g} {unit} at {case.corner} "
                         f"({'over' if highest else 'under'} {limit:g})")
    if leak_ua > LEAK_MAX_UA:
        found.append(f"MP off leakage {leak_ua:.3g} uA at {LEAK_CORNER} (over {LEAK_MAX_UA:g})")
    return found


def mp_leak_ua(candidate: Candidate, tables_by_corner: dict) -> float:
    tables = tables_by_corner[LEAK_CORNER]
    per_um = tables["off_a_per_um"].get(f"{candidate.mp_l:g}")
    if per_um is None:
        raise SizingError(f"no off leakage for L {candidate.mp_l:g} at {LEAK_CORNER}")
    return per_um * candidate.mp_fingers * candidate.mp_w * 1e6


def calibrate(candidate: Candidate, typical: corner_files.Corner, tables: dict,
              facts: Passives, model) -> Candidate:
    """Set the law's R for the candidate's stage current at the typical
    corner, then RF for a 50 ohm match there at 0.5 GHz."""
    target_stage = candidate.stage_ma * 1000
    iref = bisect(lambda i: operating_point(candidate, tables, i, typical.vdd)["stage_ua"]
                  - target_stage, target_stage / candidate.ratio / 3,
                  target_stage / candidate.ratio * 3, "reference current")
    key = candidate.keys["sink"]
    width = candidate.reference_fingers * FINGER_W
    vgs = devices.interpolate(tables, key, "vgs", iref / width)
    if candidate.law == "constant_gm":
        vgs -= devices.interpolate(tables, key, "vgs", iref / (width * candidate.beta_ratio))
    r_corner = vgs / (iref * 1e-6)
    # back to the typical sheet at tnom, as law_resistor scales it
    r_law = r_corner / (facts.sheet / 2000.0 * resmodel.tc_factor(model, facts.sheet, facts.temp))
    candidate = replace(candidate, law_r=r_law)
    iref = reference_ua(candidate, tables, law_resistor(candidate, facts, model))
    op = operating_point(candidate, tables, iref, typical.vdd)
    ss = small_signal(candidate, tables, op)
    ro = 1 / (ss["gdsn"] + ss["gdsp"])
    gm = ss["gmn"] + ss["gmp"]
    target = RS * (1 + gm * ro) - ro
    if target <= 0:
        raise SizingError("no positive RF matches this stage")
    rf = resistor_for(target, 2.85, 4, "parallel", facts, model)
    # refine on the full model: Re(Zin) at 0.5 GHz to 50 ohm
    for _ in range(6):
        trial = replace(candidate, rf=rf)
        zin = evaluate(trial, typical, tables, facts, model, grid=[0.5e9]).rin_mid_ohm
        target *= RS / zin
        rf = resistor_for(target, 2.85, 4, "parallel", facts, model)
    return replace(candidate, rf=rf)


def run_candidate(candidate: Candidate, corners: list, tables_by_corner: dict, facts_by_corner: dict,
                  model, grid=None, wide=False) -> tuple[Candidate, list[CornerResult], list[str]]:
    typical = corners[0]
    try:
        candidate = calibrate(candidate, typical, tables_by_corner[typical.name],
                              facts_by_corner[typical.name], model)
        results = [evaluate(candidate, corner, tables_by_corner[corner.name],
                            facts_by_corner[corner.name], model, grid=grid, wide=wide)
                   for corner in corners]
    except (SizingError, devices.TableError) as exc:
        return candidate, [], [f"not evaluated: {exc}"]
    return candidate, results, misses(results, mp_leak_ua(candidate, tables_by_corner))


def assess(candidate: Candidate, corners: list, tables_by_corner: dict, facts_by_corner: dict,
           model, wide=False) -> tuple[list[CornerResult], list[str]]:
    """A calibrated candidate at every corner, as it stands (no new R or RF)."""
    results = [evaluate(candidate, corner, tables_by_corner[corner.name],
                        facts_by_corner[corner.name], model, wide=wide) for corner in corners]
    return results, misses(results, mp_leak_ua(candidate, tables_by_corner))


def without_wells(tables_by_corner: dict) -> dict:
    """The same tables with the default mode at its nominal 0.4 V."""
    return {name: {key: value for key, value in tables.items() if key != "wells"}
            for name, tables in tables_by_corner.items()}


def score(results: list[CornerResult]) -> float:
    """Least normalised margin over the conditions; higher is better."""
    if not results:
        return -math.inf
    margins = [
        (IDD_MAX_MA - worst(results, "idd_ma", True).idd_ma) / IDD_MAX_MA,
        (worst(results, "av_min_db", False).av_min_db - GAIN_MIN_DB) / 3,
        (S11_MAX_DB - worst(results, "s11_max_db", True).s11_max_db) / 3,
        (NF_MAX_DB - worst(results, "nf_max_db", True).nf_max_db) / 1.5,
        (worst(results, "gp_v", False).gp_v - GP_MIN_V) / GP_MIN_V,
        (worst(results, "mp_margin_v", False).mp_margin_v - MP_MARGIN_MIN_V) / MP_MARGIN_MIN_V,
    ]
    return min(margins)


# The stage current at tt_27, mA: 0.05 mA steps, as the supply current's
# spread over the corners leaves little room between gain and current
STAGE_MA = tuple(round(1.5 + 0.05 * i, 2) for i in range(9))
# The bias cell's generators (docs/bias.md): vpw and vnp in the block's
# default mode, forward body bias on (the limits file's header), so the
# chosen candidate has these; the others stand in the comparison
DEFAULT_MODE = (0.4, 0.4)  # (vnp below vdd, vpw), V


def in_default_mode(candidate: Candidate) -> bool:
    return (candidate.mp_fbb, candidate.mn_fbb) == DEFAULT_MODE


def study_candidates() -> list[Candidate]:
    """The study's grid: both laws, MP's length, both body biases, and the
    devices' widths and current at the typical corner."""
    found = []
    for law in ("constant_gm", "resistor"):
        for mp_l in MP_LENGTHS:
            for mp_fbb in (0.0, 0.4):
                for mn_fbb in (0.0, 0.4):
                    for mn_fingers in (30, 40, 60, 80):
                        for mp_fingers in (60, 80, 120, 160):
                            for stage_ma in STAGE_MA:
                                found.append(Candidate(law, mp_l, mp_fbb, mn_fbb, mn_fingers,
                                                       mp_fingers, 2, stage_ma))
    return found


@dataclass
class Outcome:
    candidate: Candidate
    results: list
    misses: list
    leak_ua: float

    @property
    def score(self) -> float:
        return score(self.results) if not self.misses else -math.inf


def group_of(candidate: Candidate) -> tuple:
    return (candidate.law, candidate.mp_l, candidate.mp_fbb, candidate.mn_fbb)


def best_per_group(outcomes: list[Outcome]) -> dict[tuple, Outcome]:
    """Per law, MP length and body biases: the candidate that meets most
    conditions, then the one with the largest least margin."""
    best: dict[tuple, Outcome] = {}
    for outcome in outcomes:
        key = group_of(outcome.candidate)
        rank = (-len(outcome.misses), score(outcome.results))
        held = best.get(key)
        if held is None or rank > (-len(held.misses), score(held.results)):
            best[key] = outcome
    return best


def choose(outcomes: list[Outcome]) -> Outcome:
    """The candidate that meets every condition with the largest least margin;
    with none, the one with the fewest misses."""
    if not outcomes:
        raise SizingError("no candidates")
    return max(outcomes, key=lambda outcome: (-len(outcome.misses), score(outcome.results)))


MP_LENGTHS = (0.15, 0.18, 0.25)


def read_wells(path: Path, corners: list, vdd: float | None = None) -> dict[str, dict[str, float]]:
    """vpw and vnp (as MP's forward bias below vdd) at each corner, from the
    bias study's figures; a missing file, corner or figure raises."""
    path = Path(path)
    try:
        found = json.loads(path.read_text())
    except FileNotFoundError as exc:
        raise SizingError(f"no bias study {path} (make bias-study)") from exc
    except json.JSONDecodeError as exc:
        raise SizingError(f"{path} is not JSON: {exc}") from exc
    wells = {}
    for corner in corners:
        figures = found.get("corners", {}).get(corner.name) if isinstance(found, dict) else None
        if not isinstance(figures, dict):
            raise SizingError(f"the bias study {path} has no corner {corner.name}")
        try:
            vpw, vnp = float(figures["vpw_v"]), float(figures["vnp_v"])
        except (KeyError, TypeError, ValueError) as exc:
            raise SizingError(f"the bias study {path} lacks vpw_v or vnp_v at {corner.name}") from exc
        supply = corner.vdd if vdd is None else vdd
        if not (0.0 <= vpw < 0.7 and 0.0 < supply - vnp < 1.0):
            raise SizingError(f"the bias study's wells at {corner.name} (vpw {vpw:g} V, vnp {vnp:g} V) "
                              "are not a forward body bias")
        wells[corner.name] = {"vpw": round(vpw, 3), "vnp": round(vnp, 3), "mp_fbb": round(supply - vnp, 3)}
    return wells


def load_tables(corners: list, cache: Path, jobs: int, kit, wells: dict | None = None) -> dict:
    """Each corner's device tables; with ``wells``, MN and MP at that
    corner's wells too."""
    def one(corner):
        specs = devices.study_devices()
        if wells is not None:
            level = wells[corner.name]
            specs.append(devices.DeviceSpec(devices.spec_key("mn", 0.15, level["vpw"]),
                                            k.NFET_LVT, 0.15, level["vpw"]))
            specs += [devices.DeviceSpec(devices.spec_key("mp", l, level["mp_fbb"]), k.PFET, l,
                                         level["mp_fbb"]) for l in MP_LENGTHS]
        specs = list({spec.key: spec for spec in specs}.values())
        tables = devices.characterise(corner, specs, cache, kit)
        if wells is not None:
            tables = {**tables, "wells": wells[corner.name]}
        return tables

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = list(pool.map(one, corners))
    return {corner.name: tables for corner, tables in zip(corners, found)}


STUDY_GRID = [BAND[0], 0.7e9, BAND[1]]
_shared: tuple = ()


def _study_one(candidate: Candidate) -> Outcome:
    corners, tables, facts, model = _shared
    calibrated, results, missed = run_candidate(candidate, corners, tables, facts, model,
                                                grid=STUDY_GRID)
    leak = mp_leak_ua(calibrated, tables) if results else math.nan
    return Outcome(calibrated, results, missed, leak)


def run_study(corners: list, tables: dict, facts: dict, model, candidates=None,
              jobs: int = 1) -> list[Outcome]:
    """Every candidate at every corner, in the grid's order; ``jobs``
    processes share the grid (the order, so the choice, does not depend on it)."""
    global _shared
    _shared = (corners, tables, facts, model)
    found = candidates or study_candidates()
    if jobs <= 1:
        return [_study_one(candidate) for candidate in found]
    context = multiprocessing.get_context("fork")
    with context.Pool(jobs) as pool:
        return pool.map(_study_one, found, chunksize=16)


def describe(candidate: Candidate) -> str:
    law = {"constant_gm": "constant-gm", "resistor": "resistor-defined"}[candidate.law]
    mode = (f"vnp {candidate.mp_fbb:g} V below vdd, vpw {candidate.mn_fbb:g} V"
            + (" (the default mode: judged at the bias cell's wells)" if in_default_mode(candidate) else ""))
    return (f"{law}, MP L {candidate.mp_l:g} um, {mode}, MN {candidate.mn_fingers} x {FINGER_W:g} um, "
            f"MP {candidate.mp_fingers} x {candidate.mp_w:g} um, diode {candidate.diode_fingers} fingers, "
            f"{candidate.stage_ma:g} mA at tt_27")


def comparison_table(outcomes: list[Outcome]) -> str:
    """Markdown: the best candidate of each group, worst figures over the corners."""
    rows = ["| law | MP L (um) | vnp below vdd (V) | vpw (V) | MN, MP fingers | stage at tt (mA) "
            "| idd max (mA) | gain min (dB) | S11 max (dB) | NF max (dB) | gp min (V) "
            "| MP margin min (V) | MP leak ff_85 (uA) | misses |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for key, outcome in sorted(best_per_group(outcomes).items()):
        c, results = outcome.candidate, outcome.results
        if not results:
            rows.append(f"| {c.law} | {c.mp_l:g} | {c.mp_fbb:g} | {c.mn_fbb:g} | "
                        f"{c.mn_fingers}, {c.mp_fingers} | {c.stage_ma:g} | | | | | | | | "
                        f"{'; '.join(outcome.misses)} |")
            continue

        def cell(figure, highest):
            case = worst(results, figure, highest)
            return f"{getattr(case, figure):.2f} ({case.corner})"

        rows.append(
            f"| {c.law} | {c.mp_l:g} | {c.mp_fbb:g} | {c.mn_fbb:g} | {c.mn_fingers}, {c.mp_fingers} "
            f"| {c.stage_ma:g} | {cell('idd_ma', True)} | {cell('av_min_db', False)} "
            f"| {cell('s11_max_db', True)} | {cell('nf_max_db', True)} | {cell('gp_v', False)} "
            f"| {cell('mp_margin_v', False)} | {outcome.leak_ua:.3g} "
            f"| {'; '.join(outcome.misses) or 'none'} |")
    return "\n".join(rows) + "\n"


def corner_table(results: list[CornerResult]) -> str:
    """The 15-corner table of one candidate, plain text."""
    head = (f"{'corner':8s} {'iref uA':>8s} {'idd mA':>7s} {'out V':>6s} {'gp V':>6s} "
            f"{'sink m':>6s} {'MP m':>6s} {'RF ohm':>7s} {'gain dB':>8s} {'S11 dB':>7s} "
            f"{'NF dB':>6s} {'Rin':>6s}")
    lines = [head]
    for r in results:
        lines.append(f"{r.corner:8s} {r.iref_ua:8.1f} {r.idd_ma:7.3f} {r.out_v:6.3f} {r.gp_v:6.3f} "
                     f"{r.sink_margin_v:6.3f} {r.mp_margin_v:6.3f} {r.rf_ohm:7.0f} "
                     f"{r.av_min_db:8.2f} {r.s11_max_db:7.2f} {r.nf_max_db:6.2f} {r.rin_mid_ohm:6.1f}")
    return "\n".join(lines) + "\n"


def sizes_document(outcome: Outcome, results: list[CornerResult], generator: str,
                   wells: dict | None = None) -> dict:
    c = outcome.candidate
    document = {
        "generator": generator,
        "law": c.law,
        "devices": {
            "mn": {"device": k.NFET_LVT, "w": FINGER_W, "l": 0.15, "fingers": c.mn_fingers},
            "mp": {"device": k.PFET, "w": c.mp_w, "l": c.mp_l, "fingers": c.mp_fingers},
            "diode": {"device": k.PFET, "w": c.mp_w, "l": c.mp_l, "fingers": c.diode_fingers},
            "sink": {"device": k.NFET_LVT, "w": FINGER_W, "l": 0.5, "fingers": c.reference_fingers},
        },
        "passives": {
            "rf": asdict(c.rf), "rb": asdict(c.rb), "cin": asdict(c.cin), "ccp": asdict(c.ccp),
        },
        "bias": {
            "vpw": c.mn_fbb,
            "vnp": round(1.2 - c.mp_fbb, 3),
            "reference": {"law": c.law, "r_ohm_typical_sheet_tnom": round(c.law_r, 1),
                          "fingers": c.reference_fingers, "beta_ratio": c.beta_ratio},
            "iref_ua": {r.corner: round(r.iref_ua, 3) for r in results},
        },
        "predicted": {r.corner: {key: round(value, 4) for key, value in asdict(r).items()
                                 if isinstance(value, float)} for r in results},
    }
    if wells is not None:
        document["bias"]["wells"] = {name: {"vpw": level["vpw"], "vnp": level["vnp"]}
                                     for name, level in wells.items()}
    return document


def candidate_from(document: dict) -> Candidate:
    """The candidate a sizes document describes; a missing entry raises."""
    try:
        d, p, b = document["devices"], document["passives"], document["bias"]
        reference = b["reference"]
        if d["diode"]["w"] != d["mp"]["w"]:
            raise SizingError(f"the mirror diode's fingers ({d['diode']['w']:g} um) are not MP's "
                              f"({d['mp']['w']:g} um)")
        return Candidate(
            law=reference["law"], mp_l=d["mp"]["l"], mp_fbb=round(1.2 - b["vnp"], 3),
            mn_fbb=b["vpw"], mn_fingers=d["mn"]["fingers"], mp_fingers=d["mp"]["fingers"],
            diode_fingers=d["diode"]["fingers"], stage_ma=document["predicted"]["tt_27"]["stage_ma"],
            reference_fingers=reference["fingers"], beta_ratio=reference["beta_ratio"],
            rf=ResistorSpec(**p["rf"]), rb=ResistorSpec(**p["rb"]), cin=MimSpec(**p["cin"]),
            ccp=MimSpec(**p["ccp"]), law_r=reference["r_ohm_typical_sheet_tnom"], mp_w=d["mp"]["w"])
    except (KeyError, TypeError) as exc:
        raise SizingError(f"the sizes document lacks {exc}") from exc


def sizes_spice(document: dict) -> str:
    d, p, b = document["devices"], document["passives"], document["bias"]
    lines = [f"* LNA sizes, written by {document['generator']}; do not edit",
             f".param mn_w={d['mn']['w']:g} mn_l={d['mn']['l']:g} mn_nf={d['mn']['fingers']}",
             f".param mp_w={d['mp']['w']:g} mp_l={d['mp']['l']:g} mp_nf={d['mp']['fingers']}",
             f".param diode_w={d['diode']['w']:g} diode_l={d['diode']['l']:g} "
             f"diode_nf={d['diode']['fingers']}",
             f".param sink_w={d['sink']['w']:g} sink_l={d['sink']['l']:g} sink_nf={d['sink']['fingers']}",
             f".param vpw={b['vpw']:g} vnp={b['vnp']:g}"]
    for role in ("rf", "rb"):
        r = p[role]
        lines.append(f".param {role}_width={r['width']:g} {role}_length={r['length']:g} "
                     f"{role}_units={r['units']}")
    for role in ("cin", "ccp"):
        c = p[role]
        lines.append(f".param {role}_w={c['w']:g} {role}_l={c['l']:g} {role}_columns={c['columns']} "
                     f"{role}_rows={c['rows']}")
    return "\n".join(lines) + "\n"


# The architecture's margins after extraction (section 1.5) over the limits,
# which the schematic with the modelled layout capacitance is held to
MARGIN_TARGETS = (("av_min_db", False, 15.5, "gain", "dB"), ("s11_max_db", True, -11.0, "S11", "dB"),
                  ("nf_max_db", True, 4.6, "NF", "dB"), ("idd_ma", True, 2.8, "supply current", "mA"))
MODELLED = tuple(figure for figure, *_ in MARGIN_TARGETS)


# The limits file that the margins are counted from, at the repository's root
LIMITS_FILE = Path(__file__).resolve().parents[2] / corner_files.LIMITS


@lru_cache(maxsize=None)
def spec_limits(path: Path = LIMITS_FILE) -> dict[str, float]:
    """The specification's limit on each figure of MARGIN_TARGETS: the rf
    bench's row at the corners in the limits file (not a stretch row, not a
    row over samples).  A missing file, row or bound, or a row given twice,
    raises."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError as exc:
        raise SizingError(f"no limits file {path}") from exc
    except tomllib.TOMLDecodeError as exc:
        raise SizingError(f"{path}: {exc}") from exc
    highest = {figure: high for figure, high, *_ in MARGIN_TARGETS}
    found: dict[str, float] = {}
    for entry in data.get("spec", []):
        bench, _, figure = str(entry.get("figure", "")).partition(".")
        if bench != "rf" or figure not in highest or entry.get("stretch") or "samples" in entry:
            continue
        bound = "max" if highest[figure] else "min"
        if bound not in entry:
            raise SizingError(f"{path}: row {entry.get('name')} of rf.{figure} has no {bound}")
        if figure in found:
            raise SizingError(f"{path}: rf.{figure} has two rows at the corners")
        found[figure] = float(entry[bound])
    missing = [figure for figure in highest if figure not in found]
    if missing:
        raise SizingError(f"{path} has no row at the corners for rf.{', rf.'.join(missing)}")
    return found


def candidate_netlist(schematic: str, coefficients: dict, document: dict) -> str:
    """The block's schematic netlist with the candidate's core written from
    its role cells, the bias cell's MD at the candidate's diode (the mirror's
    ratio of widths), and the modelled layout capacitance."""
    text = parasitics.modelled_netlist(schematic, coefficients, document, redraw_core=True)
    diode = document["devices"]["diode"]
    return levers.with_md_width(text, diode["w"], diode["l"])


def rf_figures(corner: str, netlist: Path, folder: Path, root: Path) -> dict[str, float]:
    """The rf bench's MODELLED figures on ``netlist`` at ``corner``; a
    figure the run did not print raises."""
    found = plain.run("rf", corner, netlist, folder, root)
    ngspice.need(found, *MODELLED)
    return {figure: round(found[figure], 4) for figure in MODELLED}


def modelled_runs(document: dict, corners: list, coefficients: dict, out: Path, jobs: int,
                  root: Path = Path(".")) -> dict[str, dict[str, float]]:
    """The rf bench at every corner on the block's schematic with the
    candidate's core and the modelled layout capacitance; the rest of the
    bias cell is the one built."""
    netlist = Path(out) / "modelled" / "lna.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(candidate_netlist((root / plain.SCHEMATIC).read_text(), coefficients, document))

    def one(corner):
        name = getattr(corner, "name", corner)
        return name, rf_figures(name, netlist, netlist.parent, root)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return dict(pool.map(one, corners))


def margin_score(runs: dict[str, dict[str, float]], figures=MODELLED) -> float:
    """The least margin over ``figures`` at the corners of ``runs``, each as
    a share of its target (the architecture, section 1.5): 1 where every
    margin is met exactly, 0 at a limit, below 0 past it.  A missing or
    non-finite figure raises."""
    if not runs:
        raise SizingError("no runs to score")
    least = math.inf
    for figure, highest, target, *_ in MARGIN_TARGETS:
        if figure not in figures:
            continue
        limit = spec_limits()[figure]
        for corner, found in runs.items():
            value = found.get(figure)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizingError(f"no {figure} at {corner}")
            spare = (limit - value) if highest else (value - limit)
            least = min(least, spare / abs(target - limit))
    return least


# The layout's levers (the architecture, section 1.6, step 2).  After the
# equations' choice, the study moves one lever a step at a time on the
# schematic with the modelled layout capacitance, at the corners that price
# the levers (docs/sizing.md, section Levers), and keeps the step that
# raises the least margin most, until no step raises it or the rounds run
# out.  MP's fingers narrow with MD's, so the mirror's ratio of widths, and
# so the stage current, stay.  RF's length is a share of the equations' RF.
LEVER_CORNERS = ("sf_85", "ff_85", "sf_m20", "fs_85")
LEVER_STEPS = (
    ("mn_fingers", (30, 40, 50, 60)),
    ("mp_w", (5.0, 4.5, 4.0)),
    ("rf_scale", (0.95, 1.0, 1.05, 1.1, 1.15)),
    ("cin_rows", (3, 4, 5)),
)
LEVER_ROUNDS = 6
# The levers buy gain, S11 and NF for the current; the current is the law's
# (the architecture, section 1.6, step 4), so a point may not draw more than
# the grid's choice at any of LEVER_CORNERS, give or take IDD_SLACK_MA: a
# twentieth of the current's 0.2 mA margin, since MD's own junctions and
# MP's drain voltage move the current by some uA with each lever
LEVER_FIGURES = ("av_min_db", "s11_max_db", "nf_max_db")
IDD_SLACK_MA = 0.01


def lever_score(runs: dict[str, dict[str, float]], idd_cap: dict[str, float]) -> float:
    """The least margin of gain, S11 and NF over ``runs``; minus infinity
    where the supply current at a corner is over ``idd_cap`` there.  A
    corner missing from the cap, or a missing figure, raises."""
    score_ = margin_score(runs, LEVER_FIGURES)
    for corner, found in runs.items():
        if corner not in idd_cap:
            raise SizingError(f"no current cap at {corner}")
        value = found.get("idd_ma")
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"no idd_ma at {corner}")
        if value > idd_cap[corner]:
            return -math.inf
    return score_


def lever_start(candidate: Candidate) -> tuple:
    """The point of LEVER_STEPS that ``candidate`` is at (RF at 1.0); a value
    off the steps raises."""
    values = {"mn_fingers": candidate.mn_fingers, "mp_w": candidate.mp_w, "rf_scale": 1.0,
              "cin_rows": candidate.cin.rows}
    point = []
    for name, steps in LEVER_STEPS:
        if values[name] not in steps:
            raise SizingError(f"{name} {values[name]} is not one of the levers' steps {steps}")
        point.append(steps.index(values[name]))
    return tuple(point)


def lever_values(point: tuple) -> dict:
    if len(point) != len(LEVER_STEPS):
        raise SizingError(f"a point of the levers has {len(LEVER_STEPS)} indices, not {len(point)}")
    return {name: steps[index] for (name, steps), index in zip(LEVER_STEPS, point)}


def with_levers(candidate: Candidate, point: tuple) -> Candidate:
    """``candidate`` with the levers at ``point`` (indices into LEVER_STEPS)."""
    values = lever_values(point)
    return replace(candidate, mn_fingers=values["mn_fingers"], mp_w=values["mp_w"],
                   rf=replace(candidate.rf, length=round(candidate.rf.length * values["rf_scale"], 2)),
                   cin=replace(candidate.cin, rows=values["cin_rows"]))


def describe_levers(point: tuple) -> str:
    values = lever_values(point)
    return (f"MN {values['mn_fingers']} fingers, MP's and MD's fingers {values['mp_w']:g} um wide, "
            f"RF x {values['rf_scale']:g}, CIN 5 x {values['cin_rows']}")


def neighbours(point: tuple) -> list[tuple]:
    """Every point one step of one lever away, in LEVER_STEPS' order."""
    found = []
    for axis, (_, steps) in enumerate(LEVER_STEPS):
        for move in (-1, 1):
            index = point[axis] + move
            if 0 <= index < len(steps):
                found.append(point[:axis] + (index,) + point[axis + 1:])
    return found


def search_levers(candidate: Candidate, evaluate, rounds: int = LEVER_ROUNDS) -> tuple[tuple, list]:
    """The point the search stops at, and each point tried with its runs and
    score (lever_score, the current capped at the start's and IDD_SLACK_MA), in the order
    tried.  ``evaluate`` takes a list of points and gives their runs; of
    equal scores the earlier point stays."""
    start = lever_start(candidate)
    scores: dict[tuple, float] = {}
    tried: list[tuple[tuple, dict, float]] = []
    cap: dict[str, float] = {}

    def run(points):
        fresh = [point for point in points if point not in scores]
        if fresh:
            for point, runs in zip(fresh, evaluate(fresh)):
                if not cap:
                    cap.update({corner: found.get("idd_ma", math.nan) + IDD_SLACK_MA
                                for corner, found in runs.items()})
                scores[point] = lever_score(runs, cap)
                tried.append((point, runs, scores[point]))

    run([start])
    here = start
    for _ in range(rounds):
        near = neighbours(here)
        run(near)
        best = max(near, key=lambda point: scores[point], default=here)
        if scores[best] <= scores[here]:
            break
        here = best
    return here, tried


def document_of(candidate: Candidate) -> dict:
    """The sizes of ``candidate``, with no corner's figures."""
    return sizes_document(Outcome(candidate, [], [], math.nan), [], GENERATOR)


def lever_evaluator(candidate: Candidate, coefficients: dict, out: Path, jobs: int,
                    root: Path = Path(".")):
    """An ``evaluate`` for search_levers: the rf bench at LEVER_CORNERS on
    the schematic with each point's core and model."""
    schematic = (root / plain.SCHEMATIC).read_text()
    count = [0]

    def evaluate(points):
        jobs_list = []
        for point in points:
            folder = Path(out) / "lever_search" / f"point_{count[0]}"
            count[0] += 1
            folder.mkdir(parents=True, exist_ok=True)
            netlist = folder / "lna.spice"
            netlist.write_text(candidate_netlist(schematic, coefficients,
                                                 document_of(with_levers(candidate, point))))
            jobs_list += [(point, corner, netlist, folder) for corner in LEVER_CORNERS]

        def one(job):
            point, corner, netlist, folder = job
            return point, corner, rf_figures(corner, netlist, folder, root)

        runs: dict[tuple, dict] = {point: {} for point in points}
        with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
            for point, corner, figures in pool.map(one, jobs_list):
                runs[point][corner] = figures
        return [runs[point] for point in points]

    return evaluate


def lever_table(tried: list, chosen: tuple) -> str:
    """Markdown: each point the search tried, in order, at LEVER_CORNERS."""
    heads = [f"{what} {corner}" for corner, figure, what in
             (("sf_85", "av_min_db", "gain"), ("sf_85", "nf_max_db", "NF"), ("ff_85", "av_min_db", "gain"),
              ("sf_m20", "s11_max_db", "S11"), ("fs_85", "idd_ma", "idd"))]
    rows = ["| levers | " + " | ".join(heads) + " | least margin | |", "|---" * (len(heads) + 3) + "|"]
    for point, runs, score_ in tried:
        cells = [runs["sf_85"]["av_min_db"], runs["sf_85"]["nf_max_db"], runs["ff_85"]["av_min_db"],
                 runs["sf_m20"]["s11_max_db"], runs["fs_85"]["idd_ma"]]
        least = f"{score_:.3f}" if math.isfinite(score_) else "more current"
        rows.append(f"| {describe_levers(point)} | " + " | ".join(f"{cell:.3f}" for cell in cells)
                    + f" | {least} | {'chosen' if point == chosen else ''} |")
    return "\n".join(rows) + "\n"


def margin_misses(runs: dict[str, dict[str, float]]) -> list[str]:
    """Where the modelled figures fall short of the architecture's margins,
    the worst corner of each figure."""
    found = []
    for figure, highest, target, what, unit in MARGIN_TARGETS:
        pick = max if highest else min
        corner = pick(runs, key=lambda name: runs[name][figure])
        value = runs[corner][figure]
        if (value > target) if highest else (value < target):
            found.append(f"{what} {value:.3g} {unit} at {corner} ({'over' if highest else 'under'} {target:g})")
    return found


def modelled_table(runs: dict[str, dict[str, float]]) -> str:
    lines = [f"{'corner':8s} {'gain dB':>8s} {'S11 dB':>7s} {'NF dB':>6s} {'idd mA':>7s}"]
    for corner, found in runs.items():
        lines.append(f"{corner:8s} {found['av_min_db']:8.2f} {found['s11_max_db']:7.2f} "
                     f"{found['nf_max_db']:6.2f} {found['idd_ma']:7.3f}")
    return "\n".join(lines) + "\n"


GENERATOR = "python -m iroprim.studies.sizing (make sizes)"
STUDY_BENCH = Path("benches/core_study.spice")
CORE_NETLIST = Path("netlist/lna_core.spice")
BENCH_FIGURES = ("idd_ma", "gp_v", "sink_margin_v", "mp_margin_v", "av_min_db", "av_mid_db",
                 "s11_max_db", "rin_mid_ohm", "nf_max_db", "nf_mid_db")


def bench_deck(corner: corner_files.Corner, document: dict, kit, root: Path = Path(".")) -> str:
    """The study bench at ``corner``: the kit's models with the resistor
    correction, the core's schematic netlist, the sizes, then the deck."""
    deck_path, netlist = root / STUDY_BENCH, root / CORE_NETLIST
    for path in (deck_path, netlist):
        if not path.is_file():
            raise SizingError(f"no {path}")
    title, _, body = deck_path.read_text().partition("\n")
    return (f"{title}\n" + corner_files.header(corner, kit, before_models=resmodel.wrappers(kit))
            + f".include {netlist.resolve()}\n" + lna_core.study_params(document, corner.name)
            + body)


def run_bench(corners: list, document: dict, kit, out: Path, jobs: int) -> dict[str, dict]:
    """The study bench's figures at every corner; a missing one raises."""
    def one(corner):
        text = ngspice.run(bench_deck(corner, document, kit), out / "bench" / corner.name)
        found = ngspice.figures(text)
        ngspice.need(found, *BENCH_FIGURES)
        return corner.name, found

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return dict(pool.map(one, corners))


def bench_table(found: dict[str, dict], document: dict) -> str:
    """Bench figures beside the study's predictions, corner by corner."""
    lines = [f"{'corner':8s} " + " ".join(f"{name:>15s}" for name in BENCH_FIGURES)]
    for corner, figures in found.items():
        predicted = document["predicted"].get(corner, {})
        cells = []
        for name in BENCH_FIGURES:
            guess = predicted.get(name)
            cells.append(f"{figures[name]:7.3f}/{guess:7.3f}" if guess is not None
                         else f"{figures[name]:7.3f}/{'':7s}")
        lines.append(f"{corner:8s} " + " ".join(f"{cell:>15s}" for cell in cells))
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m iroprim.studies.sizing")
    parser.add_argument("--out", default="build", type=Path)
    parser.add_argument("--jobs", default=2, type=int)
    parser.add_argument("--bench", type=Path, metavar="SIZES",
                        help="run the study bench at every corner with these sizes instead")
    parser.add_argument("--wells", type=Path, default=Path("build/bias_study.json"),
                        help="the bias study's figures, whose vpw and vnp the default mode takes")
    parser.add_argument("--cache", type=Path, help="the device tables' cache (OUT/devices)")
    parser.add_argument("--coefficients", type=Path, default=Path("design/parasitics.json"),
                        help="the layout's capacitance model that the chosen core is judged with")
    parser.add_argument("--search-at-wells", action="store_true",
                        help="search the grid at the generators' wells too, not at 0.4 V")
    args = parser.parse_args(argv)
    kit = k.load()
    corners = corner_files.load()
    if args.bench:
        document = json.loads(args.bench.read_text())
        found = run_bench(corners, document, kit, args.out, args.jobs)
        table = bench_table(found, document)
        (args.out / "core_study.txt").write_text(
            f"# study bench on {CORE_NETLIST}, bench/prediction, written by "
            f"python -m iroprim.studies.sizing --bench {args.bench}\n" + table)
        print(table)
        return 0
    if corners[0].name != "tt_27":
        raise SizingError("the limits file must list tt_27 first")
    model = resmodel.load_body_model(kit)
    wells = read_wells(args.wells, corners)
    tables = load_tables(corners, args.cache or args.out / "devices", args.jobs, kit, wells)
    facts = {corner.name: passives(corner, kit) for corner in corners}
    # The search keeps the default mode at 0.4 V, the level it chose the
    # built core at; the chosen core is then judged at the generators' wells
    search = tables if args.search_at_wells else without_wells(tables)
    outcomes = run_study(corners, search, facts, model, jobs=args.jobs)
    chosen = choose([outcome for outcome in outcomes if in_default_mode(outcome.candidate)])
    try:
        coefficients = parasitics.load(args.coefficients)
    except parasitics.ParasiticsError as exc:
        raise SizingError(str(exc)) from exc
    # The layout's levers, from the grid's choice, on the schematic with the model
    point, tried = search_levers(chosen.candidate,
                                 lever_evaluator(chosen.candidate, coefficients, args.out, args.jobs))
    grid_choice = chosen.candidate
    chosen = Outcome(with_levers(chosen.candidate, point), chosen.results, chosen.misses, chosen.leak_ua)
    results, missed = assess(chosen.candidate, corners, tables, facts, model, wide=True)
    document = sizes_document(chosen, results, GENERATOR, wells)
    document["misses"] = missed
    document["levers"] = {
        "how": "from the grid's choice, one lever a step at a time on the rf bench of the schematic "
               f"with the modelled layout capacitance at {', '.join(LEVER_CORNERS)}, keeping the "
               "step that raises the least margin of gain, S11 and NF most (the share of each "
               "margin target over its limit), with no more current than the grid's choice and "
               f"{IDD_SLACK_MA:g} mA at any of those corners, at most {LEVER_ROUNDS} rounds",
        "grid_choice": describe(grid_choice),
        "chosen": describe_levers(point),
        "tried": [{"levers": describe_levers(p),
                   "least_margin": round(score_, 4) if math.isfinite(score_) else "more current",
                   "corners": runs_}
                  for p, runs_, score_ in tried]}
    runs = modelled_runs(document, corners, coefficients, args.out, args.jobs)
    document["modelled"] = {"how": "the rf bench on the schematic with the modelled layout "
                                   f"capacitance ({args.coefficients})", "corners": runs,
                            "margin_misses": margin_misses(runs)}
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "sizes.json").write_text(json.dumps(document, indent=1) + "\n")
    (args.out / "sizes.spice").write_text(sizes_spice(document))
    table = comparison_table(outcomes)
    (args.out / "sizing.md").write_text(
        f"<!-- written by {GENERATOR} -->\n\n" + table + "\nChosen: " + describe(chosen.candidate)
        + "\n\nThe layout's levers from the grid's choice (" + describe(grid_choice) + "), each "
        "point tried in order:\n\n" + lever_table(tried, point)
        + "\n\n```\n" + corner_table(results) + "```\n\nThe rf bench on the schematic with the "
        "modelled layout capacitance:\n\n```\n" + modelled_table(runs) + "```\n")
    print(table)
    print(lever_table(tried, point))
    print("chosen:", describe(chosen.candidate))
    print(f"RF {chosen.candidate.rf}, law R {chosen.candidate.law_r:.0f} ohm at the typical sheet")
    print(corner_table(results))
    print("misses:", "; ".join(missed) or "none")
    print("\nthe rf bench on the schematic with the modelled layout capacitance:")
    print(modelled_table(runs))
    print("short of the margins after extraction:", "; ".join(document["modelled"]["margin_misses"]) or "none")
    return 0


if __name__ == "__main__":
    sys.exit(main())
