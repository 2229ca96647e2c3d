"""Types out xschem/lna_core.sch and xschem/tb_core_study.sch, net labels on every pin.

    .venv/bin/python xschem/type_schematics.py
"""

from __future__ import annotations

import argparse
from pathlib import Path

from iroprim.blocks import lna_core

HERE = Path(__file__).resolve().parent
HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
NOTE = "typed out by xschem/type_schematics.py"

# The core: each role's pins to the core's nets
CORE = {
    "mn": ((0, 160), {"d": "rfout", "g": "x", "s": "vss", "b": "vpw", "nw": "vdd", "sub": "vss"}),
    "mp": ((0, -160), {"d": "rfout", "g": "gp", "s": "vdd", "b": "vnp", "sub": "vss"}),
    "rf": ((300, 0), {"a": "rfout", "b": "x", "sub": "vss"}),
    "rb": ((-300, -240), {"a": "vbp", "b": "gp", "sub": "vss"}),
    "cin": ((-300, 160), {"top": "rfin", "bottom": "x"}),
    "ccp": ((-300, -40), {"top": "x", "bottom": "gp"}),
}
PIN_KINDS = {"rfin": "ipin", "vbp": "ipin", "vpw": "ipin", "vnp": "ipin", "rfout": "opin"}

# Pins of the kit's and the devices library's symbols, relative to the origin
MOS_PINS = {"nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
            "pfet": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}}
TWO_PINS = {"vsource.sym": ("p", "m"), "isource.sym": ("p", "m"),
            "res.sym": ("P", "M"), "capa.sym": ("p", "m")}


def block(text: str) -> str:
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def prop(**values) -> str:
    """A property block; values with spaces, quotes or newlines are quoted."""
    parts = []
    for key, value in values.items():
        value = str(value)
        if any(c in value for c in ' "\n=\\'):
            value = '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
        parts.append(f"{key}={value}")
    return "{" + block(" ".join(parts)) + "}"


class Drawing:
    def __init__(self):
        self.lines: list[str] = []
        self.labels = 0

    def place(self, symbol: str, x: int, y: int, **values):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {prop(**values)}")

    def label(self, x: int, y: int, net: str, right: bool = False):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {int(right)} "
                          f"{prop(name=f'l{self.labels}', sig_type='std_logic', lab=net)}")

    def text(self, x: int, y: int, words: str, size: float = 0.3):
        self.lines.append(f"T {{{block(words)}}} {x} {y} 0 0 {size} {size} {{}}")

    def two_pin(self, symbol: str, x: int, y: int, top: str, bottom: str, **values):
        self.place(symbol, x, y, **values)
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)

    def mos(self, kind: str, x: int, y: int, nets: dict, **values):
        self.place(f"sky130_fd_pr/{kind}_01v8{'_lvt' if kind == 'nfet' else ''}.sym", x, y, **values)
        for pin, (dx, dy) in MOS_PINS[kind].items():
            self.label(x + dx, y + dy, nets[pin], right=dx > 0)

    def write(self, path: Path):
        path.write_text(HEADER + "\n".join(self.lines) + "\n")


def core(cells) -> Drawing:
    drawing = Drawing()
    drawing.text(-640, -420, f"lna_core: current-reused stage with shunt feedback ({NOTE})")
    for role in lna_core.ROLES:
        (x, y), nets = CORE[role]
        cell = cells[role]
        if set(nets) != set(cell.pins()):
            raise SystemExit(f"{role}: the table's pins {sorted(nets)} are not {cell.pins()}")
        drawing.place(f"{cell.name}.sym", x, y, name=f"x{role}")
        for pin, dx, dy in lna_core.pin_places(cell.pins()):
            drawing.label(x + dx, y + dy, nets[pin], right=dx > 0)
    for index, pin in enumerate(lna_core.PINS):
        kind = PIN_KINDS.get(pin, "iopin")
        drawing.place(f"{kind}.sym", -640, -340 + index * 40, name=f"p{index + 1}", lab=pin)
    return drawing


CONTROL = r""".control
set num_threads=1

* operating point
op
let idd_ma = -i(vdd) * 1e3
let gp_v = v(gp)
let vbp_v = v(vbp)
let out_v = v(rfout)
let x_v = v(x)
let sink_margin_v = v(vbp) - abs(@m.xmsk.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mp_margin_v = v(vdd) - v(rfout) - abs(@m.xcore.xmp.xm1.msky130_fd_pr__pfet_01v8[vdsat])
echo "idd_ma = $&idd_ma"
echo "gp_v = $&gp_v"
echo "vbp_v = $&vbp_v"
echo "out_v = $&out_v"
echo "x_v = $&x_v"
echo "sink_margin_v = $&sink_margin_v"
echo "mp_margin_v = $&mp_margin_v"

* gain and match, 10 MHz steps: index 10 is 0.5 GHz
ac lin 61 0.4e9 1.0e9
let av_db = db(v(rfout) / v(rfin))
let zin = v(rfin) / (-i(vsrc))
let s11_db = db((zin - 50) / (zin + 50))
let av_min_db = vecmin(av_db)
let av_mid_db = av_db[10]
let s11_max_db = vecmax(s11_db)
let rin_mid_ohm = real(zin[10])
echo "av_min_db = $&av_min_db"
echo "av_mid_db = $&av_mid_db"
echo "s11_max_db = $&s11_max_db"
echo "rin_mid_ohm = $&rin_mid_ohm"

* noise figure against the source resistor at 290 K
noise v(rfout) Vsrc lin 61 0.4e9 1.0e9
setplot noise1
let nf_db = 10 * log10(inoise_spectrum * inoise_spectrum / (4 * 1.380649e-23 * 290 * 50))
let nf_max_db = vecmax(nf_db)
let nf_mid_db = nf_db[10]
echo "nf_max_db = $&nf_max_db"
echo "nf_mid_db = $&nf_mid_db"
.endc"""

CORE_LINE = """* vpw and vnp come from bench sources until the body-bias generator is built
* Rsrc's temp=-10.15 puts its noise at 290 K: ngspice 45 takes a resistor's noise
* temperature as its temp in C plus TNOM in K (300.15), its resistance at temp itself
xcore vdd 0 rfin rfout vbp gp x vpw vnp lna_core"""

# ngspice 45 takes a resistor's noise temperature as its temp in C plus TNOM
# in K (temp=16.85 read 317 K), while its resistance follows temp itself, so
# temp=-10.15 puts the noise at 290 K with TNOM at 27 C.  A test holds this
# line to 4kTR at 290 K at three bench temperatures.
SOURCE_TEMP = "-10.15"


def bench() -> Drawing:
    drawing = Drawing()
    drawing.text(-760, -460, f"tb_core_study: lna_core at one corner ({NOTE})")

    # supply and body-bias sources
    drawing.two_pin("vsource.sym", -720, -280, "vdd", "0", name="Vdd", value="{vdd}")
    drawing.two_pin("vsource.sym", -600, -280, "vpw", "0", name="Vpw", value="{vpw}")
    drawing.two_pin("vsource.sym", -480, -280, "vnp", "0", name="Vnp", value="{vnp}")
    drawing.text(-720, -220, "vpw and vnp: bench sources until the body-bias generator is built", 0.2)

    # reference, sink and mirror diode
    drawing.two_pin("isource.sym", -720, -60, "vdd", "nsd", name="Iref", value="{iref}")
    sink = dict(L="{sink_l}", W="{sink_w*sink_nf}", nf="{sink_nf}", mult=1,
                model="nfet_01v8_lvt", spiceprefix="X")
    drawing.mos("nfet", -600, 80, {"D": "nsd", "G": "nsd", "S": "0", "B": "0"}, name="MSD", **sink)
    drawing.mos("nfet", -420, 80, {"D": "vbp", "G": "nsd", "S": "0", "B": "0"}, name="MSK", **sink)
    drawing.mos("pfet", -420, -100, {"S": "vdd", "G": "vbp", "D": "vbp", "B": "vnp"}, name="MD",
                L="{diode_l}", W="{diode_w*diode_nf}", nf="{diode_nf}", mult=1,
                model="pfet_01v8", spiceprefix="X")

    # port and load
    drawing.two_pin("vsource.sym", -120, 40, "src", "0", name="Vsrc", value="dc 0 ac 1")
    drawing.two_pin("res.sym", -120, -100, "src", "rfin", name="Rsrc",
                    value=f"50 temp={SOURCE_TEMP}", m=1)
    drawing.text(-80, -150, "Rsrc: noise at 290 K, see the note in type_schematics.py", 0.2)
    drawing.two_pin("capa.sym", 80, -100, "rfout", "0", name="CL", value="200f", m=1)

    drawing.place("code_shown.sym", -120, 160, name="core", only_toplevel="false", value=CORE_LINE)
    drawing.place("code.sym", 200, -300, name="study", only_toplevel="false", value=CONTROL)
    return drawing


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="xschem/type_schematics.py")
    parser.add_argument("--sizes", default=HERE.parent / "tests" / "cases" / "sizes_first.json",
                        type=Path, help="any sizes file: only the roles' pin lists are read")
    args = parser.parse_args(argv)
    cells = lna_core.role_cells(lna_core.load_sizes(args.sizes))
    core(cells).write(HERE / lna_core.SCHEMATIC)
    bench().write(HERE / lna_core.BENCH)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
