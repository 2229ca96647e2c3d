"""The res_xhigh_po body as the kit models it, and a correcting element for
benches.

ngspice 45 gives the kit's res_xhigh_po body, an expression-valued
resistor, neither thermal noise nor the temperature coefficients of its
model (the design review, DR-7 and R2-3).  The benches wrap each width's
kit subcircuit with two elements across its terminals:

* an isolated copy of the body, shorted by a 0 V source whose current a
  unity F source copies across the device: the body's thermal noise,
  noiseless at DC;
* a noiseless conductance 1/R(T) - 1/R(25 C), so the device reads the
  body's model tc1 and tc2 (tnom 25 C) at the bench's temperature.

Both are computed from the kit's own expressions, read from its model file.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .. import kit as k

BASE = "sky130_fd_pr__res_xhigh_po"
NAMES = ("leff", "weff", "rhead0", "rbody0")


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class BodyModel:
    """Expressions of the kit's base subcircuit, in ngspice syntax."""

    leff: str
    weff: str
    rhead0: str
    rbody0: str
    tc1: str
    tc2: str
    tnom: float
    sheet_param: str  # the global .param of the sheet resistance
    head_param: str  # the global .param that scales each head
    head_tc1: str
    head_tc2: str
    head_tnom: float


def model_file(kit) -> Path:
    return kit.root / kit.name / "libs.tech" / "combined" / "continuous" / "models_resistors.spice"


def read_body_model(text: str) -> BodyModel:
    """The body's value and tc from the text of the kit's resistor models."""
    start = re.search(rf"^\.subckt\s+{BASE}\s", text, re.M)
    if not start:
        raise ModelError(f"no .subckt {BASE} in the model file")
    end = re.search(rf"^\.ends\s+{BASE}\b", text[start.end():], re.M)
    if not end:
        raise ModelError(f"{BASE} has no .ends")
    body = text[start.start():start.end() + end.start()]
    found = {}
    for name in NAMES:
        match = re.search(rf"^(?:\.param|\+)\s*{name}\s*=\s*\{{(.+?)\}}", body, re.M)
        if not match:
            raise ModelError(f"{BASE} defines no {name}")
        found[name] = match.group(1).strip()
    model = re.search(r"^\.model\s+resbody\s+r\s+tc1\s*=\s*\{(.+?)\}\s+tc2\s*=\s*(\S+)\s+"
                      r"tnom\s*=\s*(\S+)", body, re.M)
    if not model:
        raise ModelError("no .model resbody with tc1, tc2 and tnom")
    sheet = re.search(r"\b(sw_\w*res_xhigh_po_rs)\b", found["rbody0"])
    if not sheet:
        raise ModelError("rbody0 names no sheet-resistance parameter")
    head = re.search(r"^(?:\.param|\+)\s*rhead\s*=\s*\{rhead0\*(sw_\w+)\*", body, re.M)
    if not head:
        raise ModelError("rhead is not rhead0 times a head parameter")
    head_model = re.search(r"^\.model\s+reshead\s+r\s+tc1\s*=\s*(\S+)\s+tc2\s*=\s*(\S+)\s+"
                           r"tnom\s*=\s*(\S+)", body, re.M)
    if not head_model:
        raise ModelError("no .model reshead with tc1, tc2 and tnom")
    return BodyModel(tc1=model.group(1).strip(), tc2=model.group(2), tnom=float(model.group(3)),
                     sheet_param=sheet.group(1), head_param=head.group(1),
                     head_tc1=head_model.group(1), head_tc2=head_model.group(2),
                     head_tnom=float(head_model.group(3)), **found)


def load_body_model(kit=None) -> BodyModel:
    kit = kit or k.load()
    path = model_file(kit)
    if not path.is_file():
        raise ModelError(f"the kit has no {path}")
    return read_body_model(path.read_text(errors="replace"))


def wrapper(width: float, model: BodyModel, temp: float | None = None) -> str:
    """The kit's subcircuit for one width, with the correcting element.

    Its formal parameters are the kit's own (mult, l) and it holds no
    .param: ngspice keeps the first of two definitions, but its parameter
    layer keeps the other's formals, so every expression is written out.
    """
    name = k.res_xhigh_device(width)
    w = f"{width:g}"

    def inline(expression: str) -> str:
        expression = re.sub(r"\bw\b", w, expression)
        for inner in ("leff", "weff"):
            value = re.sub(r"\bw\b", w, getattr(model, inner))
            expression = re.sub(rf"\b{inner}\b", f"({value})", expression)
        return expression

    temperature = "temper" if temp is None else f"({temp!r})"
    dt = f"({temperature}-{model.tnom:g})"
    dth = f"({temperature}-{model.head_tnom:g})"
    rbody0 = f"({inline(model.rbody0)})"
    body = f"{rbody0}*(1+({model.tc1})*{dt}+({model.tc2})*{dt}**2)"
    heads0 = f"2*({inline(model.rhead0)})*{model.head_param}"
    heads = f"{heads0}*(1+({model.head_tc1})*{dth}+({model.head_tc2})*{dth}**2)"
    return "\n".join([
        f".subckt {name} r0 r1 sub mult=1 l=1",
        f"x0 r0 r1 sub {BASE} l=l w={w} mult=mult",
        "* body noise: an isolated resistor whose short-circuit current is copied",
        "* across the device, sized so that with the device's heads it adds the",
        "* body's 4kT R in series.  Its value must be a constant with a model tc:",
        "* ngspice gives an expression-valued resistor no noise, the fault mended here.",
        f".model {name}_copy r tc1={{{model.tc1}}} tc2={model.tc2} tnom={model.tnom:g}",
        f"Rcopy copy 0 {name}_copy r={{({heads0}+{rbody0})**2/{rbody0}}}",
        "Vcopy copy 0 0",
        "Fcopy r0 r1 Vcopy 1",
        "* body tc: the conductance that takes the device from the body at tnom",
        "* to the body at the bench's temperature",
        tc_element(f"(1/({heads}+{body})-1/({heads}+{rbody0}))", temp),
        f".ends {name}",
    ]) + "\n"


def tc_element(conductance: str, temp: float | None) -> str:
    """The body's tc as a conductance across it.  At a temperature known
    when the deck is written it is a plain VCCS, whose value ngspice works
    out once; a behavioural source re-evaluates its expression at every
    iteration, and the wake bench spent a third of its time there."""
    if temp is None:
        return f"Btc r0 r1 I={{v(r0,r1)*{conductance}}}"
    return f"Gtc r0 r1 r0 r1 {{{conductance}}}"


def wrappers(kit=None, temp: float | None = None) -> str:
    """Every width's wrapper; a deck includes this before the kit's models,
    since ngspice keeps the first definition of a subcircuit.  ``temp`` is
    the deck's own .temp, where it has one."""
    model = load_body_model(kit)
    lines = ["* res_xhigh_po with its body's thermal noise and tc restored",
             "* (iroprim.sim.resmodel; the kit's own definitions after this are ignored)"]
    return "\n".join(lines) + "\n" + "".join(wrapper(width, model, temp)
                                            for width in k.RES_XHIGH_WIDTHS)


def tc_factor(model: BodyModel, sheet_ohms: float, temp: float) -> float:
    """R(temp)/R(tnom) of the body, from the model's tc1 and tc2."""
    tc1 = evaluate(model.tc1, {model.sheet_param: sheet_ohms})
    tc2 = evaluate(model.tc2, {})
    dt = temp - model.tnom
    return 1 + tc1 * dt + tc2 * dt * dt


SAFE = re.compile(r"^[0-9eE.+\-*/() ]*$")


def evaluate(expression: str, values: dict[str, float]) -> float:
    """An arithmetic expression of the model, with ``values`` put in."""
    text = expression
    for name, value in values.items():
        text = re.sub(rf"\b{name}\b", f"({value!r})", text)
    if not SAFE.match(text):
        raise ModelError(f"cannot evaluate {expression!r}")
    try:
        return float(eval(text, {"__builtins__": {}}, {}))  # noqa: S307 (digits and operators only)
    except (SyntaxError, ZeroDivisionError) as exc:
        raise ModelError(f"cannot evaluate {expression!r}: {exc}") from exc
