"""Small-signal tables of single kit devices at each corner, from ngspice.

Each device is a single 5 um finger with an inner finger's drain and source
junctions (iroprim.kit.MosGeometry.junction), diode-connected and fed a current; a
copy held at the same gate and drain voltages by controlled sources takes
the AC drives, so the y-parameters come apart:

    y11 = jw Cgg          y12 = -jw Cgd
    y21 = gm - jw Cgd     y22 = gds + jw Cdd

The diode's own drain noise gives gamma = S_id / (4 k T gm), with
S_id = S_vd |y11 + y12 + y21 + y22|^2.  Tables are cached as JSON under
build/devices/, one file a corner, keyed by the deck's text.
"""

from __future__ import annotations

import hashlib
import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import kit as k
from ..sim import corners as corner_files
from ..sim.ngspice import SimulationError, figures, run

FINGER_W = 5.0
FREQ = 5e8  # where the y-parameters and noise are read
BOLTZMANN = 1.380649e-23
# Current density per um of width, log-spaced over what the stage and the
# reference can use
DENSITIES_UA_PER_UM = tuple(round(0.2 * (200 ** (i / 19)), 4) for i in range(20))
QUANTITIES = ("vgs", "gm", "gds", "cgg", "cgd", "cdd", "vdsat", "gamma")


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class DeviceSpec:
    """One finger of ``model``; ``body`` is the forward body bias in V."""

    key: str
    model: str
    l: float
    body: float = 0.0

    @property
    def pmos(self) -> bool:
        return self.model == k.PFET


def spec_key(role: str, l: float, body: float) -> str:
    return f"{role}_l{l:g}_fbb{body:g}".replace(".", "p")


def study_devices(mp_lengths=(0.15, 0.18, 0.25), mn_length=0.15, sink_length=0.5,
                  bodies=(0.0, 0.4)) -> list[DeviceSpec]:
    specs = [DeviceSpec(spec_key("mn", mn_length, body), k.NFET_LVT, mn_length, body)
             for body in bodies]
    specs += [DeviceSpec(spec_key("mp", l, body), k.PFET, l, body)
              for l in mp_lengths for body in bodies]
    specs.append(DeviceSpec(spec_key("sink", sink_length, 0.0), k.NFET_LVT, sink_length, 0.0))
    return specs


def inst(spec: DeviceSpec, index: int) -> str:
    return f"{spec.key}_{index}"


def deck_body(specs: list[DeviceSpec], vdd: float) -> str:
    """Netlist and control section, without the corner's header."""
    lines = [f"Vsupply top 0 {vdd:g}", ".param acg=1 acd=0 aci=0"]
    names = []
    for spec in specs:
        for index, density in enumerate(DENSITIES_UA_PER_UM):
            name = inst(spec, index)
            names.append((spec, name))
            current = density * 1e-6 * FINGER_W
            # an inner finger's junctions, as the RF transistor's extraction has them
            junction = k.MosGeometry(spec.model, FINGER_W, spec.l, 3).junction()
            size = f"w={FINGER_W:g} l={spec.l:g} {junction}"
            if spec.pmos:
                # source at the supply, n-well below it by the forward bias
                lines += [f"Vb_{name} b_{name} 0 {vdd - spec.body:g}",
                          f"I_{name} d_{name} 0 dc {current:.6g} ac {{aci}}",
                          f"XD_{name} d_{name} d_{name} top b_{name} {spec.model} {size}",
                          f"Eg_{name} gx_{name} 0 d_{name} 0 1",
                          f"Vg_{name} g_{name} gx_{name} dc 0 ac {{acg}}",
                          f"Ed_{name} dx_{name} 0 d_{name} 0 1",
                          f"Vd_{name} c_{name} dx_{name} dc 0 ac {{acd}}",
                          f"XC_{name} c_{name} g_{name} top b_{name} {spec.model} {size}"]
            else:
                lines += [f"Vb_{name} b_{name} 0 {spec.body:g}",
                          f"I_{name} 0 d_{name} dc {current:.6g} ac {{aci}}",
                          f"XD_{name} d_{name} d_{name} 0 b_{name} {spec.model} {size}",
                          f"Eg_{name} gx_{name} 0 d_{name} 0 1",
                          f"Vg_{name} g_{name} gx_{name} dc 0 ac {{acg}}",
                          f"Ed_{name} dx_{name} 0 d_{name} 0 1",
                          f"Vd_{name} c_{name} dx_{name} dc 0 ac {{acd}}",
                          f"XC_{name} c_{name} g_{name} 0 b_{name} {spec.model} {size}"]
    # Off leakage of each PMOS length: gate on the source, full supply across
    lengths = sorted({spec.l for spec in specs if spec.pmos})
    for l in lengths:
        tag = f"{l:g}".replace(".", "p")
        lines += [f"Voff_{tag} top s_off_{tag} 0",
                  f"XOFF_{tag} 0 s_off_{tag} s_off_{tag} s_off_{tag} {k.PFET} w={FINGER_W:g} l={l:g}"]

    control = [".control", "set num_threads=1", "op"]
    for spec, name in names:
        model = spec.model.split("__")[-1]
        probe = f"@m.xc_{name}.msky130_fd_pr__{model}"
        control += [f"let vgs_{name} = {'v(top)-' if spec.pmos else ''}v(d_{name})",
                    f"echo \"vgs_{name} = $&vgs_{name}\"",
                    f"let vdsat_{name} = abs({probe}[vdsat])",
                    f"echo \"vdsat_{name} = $&vdsat_{name}\"",
                    f"let idc_{name} = abs(i(vd_{name}))",
                    f"echo \"idc_{name} = $&idc_{name}\""]
    for l in lengths:
        tag = f"{l:g}".replace(".", "p")
        control += [f"let off_{tag} = abs(i(voff_{tag}))", f"echo \"off_{tag} = $&off_{tag}\""]
    control += [f"ac lin 1 {FREQ:g} {FREQ:g}"]
    for _, name in names:
        control += [f"let y21_{name} = -i(vd_{name})", f"let y11_{name} = -i(vg_{name})",
                    f"let gm_{name} = real(y21_{name})",
                    f"let cgg_{name} = imag(y11_{name})/(2*pi*{FREQ:g})",
                    f"echo \"gm_{name} = $&gm_{name}\"", f"echo \"cgg_{name} = $&cgg_{name}\""]
    control += ["alterparam acg=0", "alterparam acd=1", "reset", f"ac lin 1 {FREQ:g} {FREQ:g}"]
    for _, name in names:
        control += [f"let y22_{name} = -i(vd_{name})", f"let y12_{name} = -i(vg_{name})",
                    f"let gds_{name} = real(y22_{name})",
                    f"let cdd_{name} = imag(y22_{name})/(2*pi*{FREQ:g})",
                    f"let cgd_{name} = -imag(y12_{name})/(2*pi*{FREQ:g})",
                    f"echo \"gds_{name} = $&gds_{name}\"", f"echo \"cdd_{name} = $&cdd_{name}\"",
                    f"echo \"cgd_{name} = $&cgd_{name}\""]
    # Noise of each diode alone: the copies' drives off, the diodes' feeds on
    control += ["alterparam acd=0", "alterparam aci=1", "reset"]
    for _, name in names:
        control += [f"noise v(d_{name}) I_{name} lin 1 {FREQ:g} {FREQ:g}",
                    f"let svd_{name} = onoise_spectrum^2",
                    f"echo \"svd_{name} = $&svd_{name}\"",
                    "destroy all"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def magnitude(re_part: float, im_part: float) -> float:
    return math.hypot(re_part, im_part)


def tables_from(found: dict[str, float], specs: list[DeviceSpec], temp: float) -> dict:
    """Per-um tables from the printed figures; a missing or bad one raises."""
    kt4 = 4 * BOLTZMANN * (temp + 273.15)
    omega = 2 * math.pi * FREQ
    result = {"densities_ua_per_um": list(DENSITIES_UA_PER_UM), "devices": {}, "off_a_per_um": {}}
    for spec in specs:
        table = {quantity: [] for quantity in QUANTITIES}
        for index in range(len(DENSITIES_UA_PER_UM)):
            name = inst(spec, index)
            try:
                values = {q: found[f"{q}_{name}"] for q in
                          ("vgs", "gm", "gds", "cgg", "cgd", "cdd", "vdsat", "svd", "idc")}
            except KeyError as exc:
                raise TableError(f"ngspice printed no {exc.args[0]}") from exc
            if not all(math.isfinite(v) for v in values.values()):
                raise TableError(f"{name}: a figure is not finite: {values}")
            if values["gm"] <= 0 or values["gds"] <= 0 or values["cgg"] <= 0:
                raise TableError(f"{name}: gm, gds and Cgg must be positive: {values}")
            expected = DENSITIES_UA_PER_UM[index] * 1e-6 * FINGER_W
            if abs(values["idc"] - expected) > 0.02 * expected:
                raise TableError(f"{name}: the copy carries {values['idc']:.4g} A, "
                                 f"the diode {expected:.4g} A")
            # diode admittance: y11 + y12 + y21 + y22
            y_real = values["gm"] + values["gds"]
            y_imag = omega * (values["cgg"] + values["cdd"] - 2 * values["cgd"])
            gamma = values["svd"] * magnitude(y_real, y_imag) ** 2 / (kt4 * values["gm"])
            for quantity in ("vgs", "vdsat"):
                table[quantity].append(values[quantity])
            for quantity in ("gm", "gds", "cgg", "cgd", "cdd"):
                table[quantity].append(values[quantity] / FINGER_W)
            table["gamma"].append(gamma)
        for quantity in ("vgs", "gm"):
            series = table[quantity]
            if any(b <= a for a, b in zip(series, series[1:])):
                raise TableError(f"{spec.key}: {quantity} does not rise with current")
        result["devices"][spec.key] = {"spec": asdict(spec), **table}
    for name, value in found.items():
        if name.startswith("off_"):
            result["off_a_per_um"][name[4:].replace("p", ".")] = value / FINGER_W
    return result


def characterise(corner: corner_files.Corner, specs: list[DeviceSpec], cache: Path,
                 kit=None) -> dict:
    """Tables at ``corner``, from the cache when its deck is unchanged."""
    kit = kit or k.load()
    deck = f"* iroprim device tables at {corner.name}\n" + corner_files.header(corner, kit) \
        + deck_body(specs, corner.vdd)
    digest = hashlib.sha256(deck.encode()).hexdigest()[:16]
    path = Path(cache) / f"{corner.name}.json"
    if path.is_file():
        try:
            stored = json.loads(path.read_text())
        except json.JSONDecodeError:
            stored = {}
        if stored.get("deck_sha256") == digest:
            return stored
    text = run(deck, Path(cache) / "run" / corner.name)
    tables = tables_from(figures(text), specs, corner.temp)
    tables.update({"corner": corner.name, "deck_sha256": digest})
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(tables, indent=1))
    return tables


def read_tables(path: Path) -> dict:
    """A cached table file; missing, garbled or incomplete ones raise."""
    try:
        tables = json.loads(Path(path).read_text())
    except FileNotFoundError as exc:
        raise TableError(f"no table file {path}") from exc
    except json.JSONDecodeError as exc:
        raise TableError(f"{path} is not JSON: {exc}") from exc
    for key in ("densities_ua_per_um", "devices", "corner"):
        if key not in tables:
            raise TableError(f"{path} has no {key}")
    count = len(tables["densities_ua_per_um"])
    for name, device in tables["devices"].items():
        for quantity in QUANTITIES:
            if len(device.get(quantity, [])) != count:
                raise TableError(f"{path}: {name} has no full {quantity} column")
    return tables


def interpolate(tables: dict, key: str, quantity: str, density_ua_per_um: float) -> float:
    """``quantity`` of device ``key`` at a current density, log-linear between points."""
    densities = tables["densities_ua_per_um"]
    try:
        series = tables["devices"][key][quantity]
    except KeyError as exc:
        raise TableError(f"no {quantity} for {key}") from exc
    if not densities[0] <= density_ua_per_um <= densities[-1]:
        raise TableError(f"{key}: {density_ua_per_um:.3g} uA/um is outside the table "
                         f"({densities[0]:g} to {densities[-1]:g})")
    for i in range(len(densities) - 1):
        lo, hi = densities[i], densities[i + 1]
        if lo <= density_ua_per_um <= hi:
            t = math.log(density_ua_per_um / lo) / math.log(hi / lo)
            return series[i] + t * (series[i + 1] - series[i])
    raise TableError(f"{key}: no interval for {density_ua_per_um}")


def density_for(tables: dict, key: str, quantity: str, value: float) -> float:
    """The current density at which a rising ``quantity`` reaches ``value``."""
    densities = tables["densities_ua_per_um"]
    series = tables["devices"][key][quantity]
    if not series[0] <= value <= series[-1]:
        raise TableError(f"{key}: {quantity} {value:.4g} is outside the table "
                         f"({series[0]:.4g} to {series[-1]:.4g})")
    for i in range(len(series) - 1):
        if series[i] <= value <= series[i + 1]:
            t = (value - series[i]) / (series[i + 1] - series[i])
            return densities[i] * (densities[i + 1] / densities[i]) ** t
    raise TableError(f"{key}: no interval for {quantity} {value}")


__all__ = ["DeviceSpec", "SimulationError", "TableError", "characterise", "density_for",
           "interpolate", "read_tables", "study_devices"]
