"""Types out the study benches and the block's benches, net labels on every
pin; each places its block by the block's own symbol.  The blocks'
schematics themselves are drawn by their builds (iroprim.blocks.drawings).

    .venv/bin/python xschem/type_schematics.py
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

# The tree that holds this script, ahead of an installed iroprim: a copy of
# the project (a fault's) must type out its own tables
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from iroprim.blocks import lna, lna_bias, lna_core  # noqa: E402
from iroprim.blocks.drawings import Drawing  # noqa: E402

HERE = Path(__file__).resolve().parent
NOTE = "typed out by xschem/type_schematics.py"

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
let mp_margin_v = v(vdd) - v(rfout) - abs(@m.xcore.xmp.msky130_fd_pr__pfet_01v8[vdsat])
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

CORE_NOTES = """* vpw and vnp come from bench sources until the body-bias generator is built
* Rsrc's temp=-10.15 puts its noise at 290 K: ngspice 45 takes a resistor's noise
* temperature as its temp in C plus TNOM in K (300.15), its resistance at temp itself"""
CORE_NETS = ("vdd", "0", "rfin", "rfout", "vbp", "gp", "x", "vpw", "vnp")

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

    drawing.block(lna_core.CELL, lna_core.PINS, CORE_NETS, 280, 120, "xcore")
    drawing.place("code_shown.sym", -120, 160, name="core", only_toplevel="false", value=CORE_NOTES)
    drawing.place("code.sym", 200, -300, name="study", only_toplevel="false", value=CONTROL)
    return drawing


BIAS_CONTROL = r"""* Without CC the trapezoidal rule took the ramp to gp = -14 V in one step,
* and ngspice said nothing.  With CC both rules print the same figures at
* tt_27 and sf_m20; Gear's stays, as it damps such a step rather than rings.
.option method=gear
* Each state's op by source stepping, as in the block's benches: with the
* chain sized for matching (Bias cell, Mismatch) gmin stepping found a root at
* sf -20 C with 22 mA and vpw at 0.93 V, and one at ss 27 C with fbb_en low
* where vnp sat at 1.87 V, while the power-up ramp reached the physical ones
.option gminsteps=0
* The first guess of each state's op, that of the awake state (see AWAKE_GUESS)
.nodeset v(gp)={vdd-0.75} v(vbp)={vdd-0.75} v(vnp)={vdd-0.62}
.nodeset v(vpw)=0.41 v(rfout)=0.6 v(xbias.a)=0.54 v(xbias.b)=0.545
.nodeset v(xbias.pg)={vdd-0.76} v(xbias.nd)=0.54 v(xbias.dly)={vdd}
.nodeset v(xbias.pren)=0 v(xbias.preb)={vdd} v(xbias.pre)=0
.nodeset v(xbias.preb2)={vdd} v(xbias.pre2)=0 v(xbias.jb)=0.545 v(xbias.jw)=0.41
.nodeset v(xbias.bc)=0.545
.nodeset v(xbias.dly2)={vdd} v(xbias.prel)=0 v(xbias.pre2l)=0
.control
set num_threads=1

* supply ramp: the op at t=0 has vdd at 0 V, so the reference must start by itself
tran 50n 60u
let isup = -(i(vdd) + i(vpd) + i(vfbb))
meas tran start_idd avg isup from=55u to=60u
meas tran start_gp find v(gp) at=60u
meas tran start_vpw find v(vpw) at=60u
meas tran start_vnp find v(vnp) at=60u
meas tran start_a find v(xbias.a) at=60u
meas tran start_a_top max v(xbias.a) from=55u to=60u
meas tran start_a_bottom min v(xbias.a) from=55u to=60u
let start_idd_ma = start_idd * 1e3
let start_gp_v = start_gp
let start_vpw_v = start_vpw
let start_vnp_v = start_vnp
let start_a_v = start_a
let start_a_pp_v = start_a_top - start_a_bottom
echo "start_idd_ma = $&start_idd_ma"
echo "start_gp_v = $&start_gp_v"
echo "start_vpw_v = $&start_vpw_v"
echo "start_vnp_v = $&start_vnp_v"
echo "start_a_v = $&start_a_v"
echo "start_a_pp_v = $&start_a_pp_v"
echo "plot_start = $curplot"

* A stale plot has been read after alterparam: each state runs a fresh op
* after reset and prints its plot's name, which the runner holds distinct.

* awake, fbb_en high
alterparam pdv=0
alterparam fbbv=vdd
reset
op
let idd_ma = -(i(vdd) + i(vpd) + i(vfbb)) * 1e3
let vpw_v = v(vpw)
let vnp_v = v(vnp)
let gp_v = v(gp)
let out_v = v(rfout)
* the sink's current, drawn through the mirror diode MD alone
let sink_ua = @m.xbias.xmd.msky130_fd_pr__pfet_01v8[id] * 1e6
echo "idd_ma = $&idd_ma"
echo "sink_ua = $&sink_ua"
echo "vpw_v = $&vpw_v"
echo "vnp_v = $&vnp_v"
echo "gp_v = $&gp_v"
echo "out_v = $&out_v"
echo "plot_awake = $curplot"

* awake, fbb_en low
alterparam fbbv=0
reset
op
let idd_nofbb_ma = -(i(vdd) + i(vpd) + i(vfbb)) * 1e3
let vpw_nofbb_v = v(vpw)
let vnp_nofbb_v = v(vnp)
echo "idd_nofbb_ma = $&idd_nofbb_ma"
echo "vpw_nofbb_v = $&vpw_nofbb_v"
echo "vnp_nofbb_v = $&vnp_nofbb_v"
echo "plot_nofbb = $curplot"

* powered down, fbb_en high
alterparam fbbv=vdd
alterparam pdv=vdd
reset
op
let ipd_ua = -(i(vdd) + i(vpd) + i(vfbb)) * 1e6
echo "ipd_ua = $&ipd_ua"
echo "plot_pd = $curplot"
.endc"""


BIAS_LEVELS = """* logic levels of pd and fbb_en: 0 V or vdd
.param pdv=0 fbbv=vdd"""


def bias_bench() -> Drawing:
    drawing = Drawing()
    drawing.text(-760, -460, f"tb_bias_study: lna_bias driving lna_core at one corner ({NOTE})")

    # supply and logic inputs, ramped from 0 V in the transient
    drawing.two_pin("vsource.sym", -720, -280, "vdd", "0", name="Vdd",
                    value="dc {vdd} pwl(0 0 10u {vdd})")
    drawing.two_pin("vsource.sym", -600, -280, "pd", "0", name="Vpd", value="{pdv}")
    drawing.two_pin("vsource.sym", -480, -280, "fbb_en", "0", name="Vfbb",
                    value="dc {fbbv} pwl(0 0 10u {fbbv})")
    drawing.text(-720, -220, "op takes each dc value, the transient its pwl from 0 V", 0.2)

    # port and load, as in tb_core_study
    drawing.two_pin("vsource.sym", -120, 40, "src", "0", name="Vsrc", value="dc 0 ac 1")
    drawing.two_pin("res.sym", -120, -100, "src", "rfin", name="Rsrc",
                    value=f"50 temp={SOURCE_TEMP}", m=1)
    drawing.two_pin("capa.sym", 80, -100, "rfout", "0", name="CL", value="200f", m=1)

    drawing.block(lna_bias.CELL, lna_bias.PINS, ("vdd", "0") + lna_bias.PINS[2:],
                 280, 120, "xbias")
    drawing.block(lna_core.CELL, lna_core.PINS, CORE_NETS, 280, 320, "xcore")
    drawing.place("code_shown.sym", -120, 160, name="cells", only_toplevel="false",
                  value=BIAS_LEVELS)
    drawing.place("code.sym", 200, -300, name="study", only_toplevel="false", value=BIAS_CONTROL)
    return drawing


# The block's rf and ac benches (the architecture, section 5): iroprim.sim.bench
# runs each deck under sign-off's header and the extracted lna, so a deck
# carries only sources, the block's line and its control section.

LNA_NETS = ("vdd", "0") + lna.PINS[2:]

GMIN_OPTION = """* The operating point by source stepping, the supplies ramped as at power-up.
* Gmin stepping settled two of signoff's mismatch samples at tt_27 in states
* no circuit reaches (sample 6: gp at -66 V; sample 25: node a of the bias
* cell at 2.4 V, 8.6 mA); source stepping found their physical ones.
.option gminsteps=0
"""

# A first guess for each operating point.  The kit's res_xhigh_po body falls
# with the voltage across it and goes negative past about 10 V (its bp2 and
# bq2 terms), so the op equations have roots with nodes at tens of volts:
# with the fast start in the bias cell, ngspice found one with RB's middle
# at -15.5 V and gp at 2.9 V in power-down at tt 27 C, by gmin and by source
# stepping alike, and one with the one-shot's node at 11.9 V awake in a
# mismatch sample: each a node that a res_xhigh_po string leaves alone in
# DC (dly behind OSR, jb and jw behind their open switches, bc behind RZ
# and RJB).  From these guesses it finds the physical op.
AWAKE_GUESS = """.nodeset v(xdut.gp)={vdd-0.75} v(xdut.vbp)={vdd-0.75} v(xdut.vnp)={vdd-0.62}
.nodeset v(xdut.vpw)=0.41 v(xdut.x)=0.6 v(xdut.xbias.a)=0.54 v(xdut.xbias.b)=0.545
.nodeset v(xdut.xbias.pg)={vdd-0.76} v(xdut.xbias.nd)=0.54 v(xdut.xbias.dly)={vdd}
.nodeset v(xdut.xbias.pren)=0 v(xdut.xbias.preb)={vdd} v(xdut.xbias.pre)=0
.nodeset v(xdut.xbias.preb2)={vdd} v(xdut.xbias.pre2)=0
.nodeset v(xdut.xbias.jb)=0.545 v(xdut.xbias.jw)=0.41 v(xdut.xbias.bc)=0.545
.nodeset v(xdut.xbias.dly2)={vdd} v(xdut.xbias.prel)=0 v(xdut.xbias.pre2l)=0
"""
PD_GUESS = """.nodeset v(xdut.gp)={vdd} v(xdut.vbp)={vdd} v(xdut.vnp)={vdd}
.nodeset v(xdut.vpw)=0 v(xdut.x)=0 v(xdut.xbias.a)=0 v(xdut.xbias.b)=0
.nodeset v(xdut.xbias.pg)={vdd} v(xdut.xbias.nd)=0 v(xdut.xbias.dly)=0
.nodeset v(xdut.xbias.pren)=0 v(xdut.xbias.preb)={vdd} v(xdut.xbias.pre)=0
.nodeset v(xdut.xbias.preb2)={vdd} v(xdut.xbias.pre2)=0
.nodeset v(xdut.xbias.jb)=0 v(xdut.xbias.jw)=0 v(xdut.xbias.bc)=0
.nodeset v(xdut.xbias.dly2)={vdd} v(xdut.xbias.prel)=0 v(xdut.xbias.pre2l)=0
"""

RF_CONTROL = GMIN_OPTION + AWAKE_GUESS + r""".control
set num_threads=1
* 10 MHz steps from 0.4 to 2.4 GHz: the band is the first 61 points
sp lin 201 0.4e9 2.4e9
let av = sqrt(1e6 / 50) * s_2_1 / (1 + s_1_1)
let av_db = db(av)
let s11_db = db(s_1_1)
wrdata rf_curves.txt av_db s11_db
let band = 60
let av_min_db = vecmin(av_db[0,band])
let s11_max_db = vecmax(s11_db[0,band])
let av_min_db_wide = vecmin(av_db)
let s11_max_db_wide = vecmax(s11_db)
echo "av_min_db = $&av_min_db"
echo "s11_max_db = $&s11_max_db"
echo "av_min_db_wide = $&av_min_db_wide"
echo "s11_max_db_wide = $&s11_max_db_wide"
.endc"""

RF_NOISE_CONTROL = GMIN_OPTION + AWAKE_GUESS + r""".control
set num_threads=1
op
let idd_ma = (-i(vdd) - i(vpd) - i(vfbb)) * 1e3
echo "idd_ma = $&idd_ma"
noise v(rfout) Vsrc lin 201 0.4e9 2.4e9
* the spectra, the plot before the integrated noise; taken by place, not by
* name, since the bench's read-back adds plots that renumber the rest
setplot previous
let nf_db = 10 * log10(inoise_spectrum * inoise_spectrum / (4 * 1.380649e-23 * 290 * 50))
wrdata rf_noise_curves.txt nf_db
let band = 60
let nf_max_db = vecmax(nf_db[0,band])
let nf_max_db_wide = vecmax(nf_db)
echo "nf_max_db = $&nf_max_db"
echo "nf_max_db_wide = $&nf_max_db_wide"
.endc"""

RF_PD_CONTROL = GMIN_OPTION + PD_GUESS + r""".control
set num_threads=1
op
let ipd_ua = (-i(vdd) - i(vpd) - i(vfbb)) * 1e6
echo "ipd_ua = $&ipd_ua"
.endc"""

AC_CONTROL = GMIN_OPTION + AWAKE_GUESS + r""".control
set num_threads=1
* the rf bench's grid over the band: 10 MHz steps
ac lin 61 0.4e9 1.0e9
let av_db = db(v(rfout) / v(rfin))
let zin = v(rfin) / (-i(vsrc))
let s11_db = db((zin - 50) / (zin + 50))
wrdata ac_curves.txt av_db s11_db
let av_min_db = vecmin(av_db)
let s11_max_db = vecmax(s11_db)
echo "av_min_db = $&av_min_db"
echo "s11_max_db = $&s11_max_db"
.endc"""


def lna_bench(name: str, words: str, pd: str, port, dut_notes: tuple[str, ...],
              control: str, supply: str = "{vdd}", dut: str | None = None) -> Drawing:
    """lna between its supplies and a 200 fF load; ``port`` draws what drives rfin.
    lna is its symbol, or the SPICE line ``dut`` where the bench places a
    variant of the block that has no symbol (the loop bench's lna_loop)."""
    drawing = Drawing()
    drawing.text(-760, -460, f"{name}: {words} ({NOTE})")

    # supplies: pd at 0 V wakes the block, fbb_en at vdd turns its body bias on
    drawing.two_pin("vsource.sym", -720, -280, "vdd", "0", name="Vdd", value=supply)
    drawing.two_pin("vsource.sym", -600, -280, "pd", "0", name="Vpd", value=pd)
    drawing.two_pin("vsource.sym", -480, -280, "fbb_en", "0", name="Vfbb", value=supply)

    port(drawing)
    drawing.two_pin("capa.sym", 200, -100, "rfout", "0", name="CL", value="200f", m=1)

    if dut is None:
        drawing.block(lna.CELL, lna.PINS, LNA_NETS, 460, 120, "xdut")
        notes = dut_notes
    else:
        notes = dut_notes + (dut,)
    if notes:
        drawing.place("code_shown.sym", -120, 160, name="dut", only_toplevel="false",
                      value="\n".join(notes))
    drawing.place("code.sym", 320, -300, name="bench", only_toplevel="false", value=control)
    return drawing


def two_ports(drawing: Drawing):
    drawing.two_pin("vsource.sym", -120, -100, "rfin", "0", name="Vp1",
                    value="dc 0 ac 1 portnum 1 z0 50")
    drawing.two_pin("vsource.sym", 80, -100, "rfout", "0", name="Vp2",
                    value="dc 0 portnum 2 z0 1e6")


def source(ac: bool, temp: str | None):
    """A 50 ohm source into rfin, its noise at 290 K when ``temp`` is SOURCE_TEMP."""
    def draw(drawing: Drawing):
        drawing.two_pin("vsource.sym", -120, 40, "src", "0", name="Vsrc",
                        value="dc 0 ac 1" if ac else "dc 0")
        drawing.two_pin("res.sym", -120, -100, "src", "rfin", name="Rsrc",
                        value=f"50 temp={temp}" if temp else "50", m=1)
    return draw


def rf_bench() -> Drawing:
    return lna_bench(
        "tb_rf", "lna's S-parameters, 50 ohm into rfin and 1 Mohm with 200 fF on rfout", "0",
        two_ports,
        ("* The rf command (iroprim.sim.bench) runs this deck, then rf_noise.spice and rf_pd.spice.",
         "* Vp1, port 1, holds rfin at 0 V DC through its 50 ohm, as a DC-grounded antenna feed does"),
        RF_CONTROL)


def rf_noise_bench() -> Drawing:
    return lna_bench(
        "tb_rf_noise", "lna's noise figure and awake operating point", "0",
        source(ac=True, temp=SOURCE_TEMP),
        ("* Rsrc: ngspice 45 takes a resistor's noise temperature as its temp in C plus TNOM",
         "* in K (300.15), so temp=-10.15 puts the source's noise at 290 K"),
        RF_NOISE_CONTROL)


def rf_pd_bench() -> Drawing:
    return lna_bench(
        "tb_rf_pd", "lna powered down, every current from vdd, pd and fbb_en", "{vdd}",
        source(ac=False, temp=None), (), RF_PD_CONTROL)


def ac_bench() -> Drawing:
    return lna_bench(
        "tb_ac", "lna's gain and S11 from node voltages, the second bench beside rf", "0",
        source(ac=True, temp=None), (), AC_CONTROL)


# The wake bench (the architecture, section 5; the design review, DR-8 and
# R2-1).  The op and the .ac take the sources' dc values: awake.  The
# transient's op takes their values at t = 0, pd high: the settled sleep,
# with every net that the power-down switches and the logic hold at a rail
# set there by .ic (forced during that op only; the op's first guess is
# the awake one above, and ngspice's uic would start from that guess).
# pd falls at 20 ns; 1 us later it rises for 5 ns, a short sleep after a
# settled wake, and falls again at 1026 ns for a window of 850 ns.  These
# windows run in 72 % of the 1.5 and 1 us windows' time steps and read the
# same t_wake at tt 27, ss -20 and fs 85 C after extraction (docs/wake.md,
# The bench); the sleep from .ic read the same at 20 ns as at 100 ns.  A
# 700 ns short window left sf -20 C 0.17 dB over the .ac, still settling.
# Of sleeps of 5 to 60 ns at ff 85 and ss -20 C, 5 ns woke slowest
# (make crossings; docs/crossings.md)
WAKE_PD = "dc 0 pwl(0 {vdd} 20n {vdd} 21n 0 1021n 0 1022n {vdd} 1026n {vdd} 1027n 0)"
# -40 dBm available from 50 ohm at 0.5 GHz: 2 sqrt(2 x 50 ohm x 0.1 uW) = 6.3246 mV peak open-circuit
WAKE_TONE = "dc 0 ac 1 sin(0 6.3246m 0.5e9)"
WAKE_SLEEP = """.ic v(xdut.gp)={vdd} v(xdut.vbp)={vdd} v(xdut.vnp)={vdd} v(xdut.vpw)=0
.ic v(xdut.xbias.pg)={vdd} v(xdut.xbias.a)=0 v(xdut.xbias.b)=0 v(xdut.xbias.dly)=0
.ic v(xdut.xbias.pren)=0 v(xdut.xbias.preb)={vdd} v(xdut.xbias.pre)=0
.ic v(xdut.xbias.preb2)={vdd} v(xdut.xbias.pre2)=0 v(xdut.xbias.dly2)={vdd}
.ic v(xdut.xbias.prel)=0 v(xdut.xbias.prelb)={vdd} v(xdut.xbias.pre2l)=0
.ic v(xdut.xbias.jb)=0 v(xdut.xbias.jw)=0 v(xdut.xbias.bc)=0
"""
# 0.25 ns steps, 8 a period (docs/wake.md, The bench): t_wake as with 0.1 ns
# steps on the extracted lna at tt 27 C, the final gain 0.06 dB lower, the
# trapezoidal rule's frequency warping (0.3 ns steps took 0.17 dB at ss -20 C,
# near DR-8's 0.2 dB).  KLU ran 10 % faster at tt 27 C and 18 times slower at
# ss -20 C, so the default solver stays.
WAKE_CONTROL = GMIN_OPTION + AWAKE_GUESS + WAKE_SLEEP + r""".control
set num_threads=1
op
let vdd_v = v(vdd)
echo "vdd_v = $&vdd_v"
* the reference gain: awake, at the tone, in the same run (DR-8)
ac lin 1 0.5e9 0.5e9
let av_ac_db = db(v(rfout) / v(rfin))
echo "av_ac_db = $&av_ac_db"
echo "tone_hz = 5e8"
echo "window_ns = 1000"
echo "short_window_ns = 850"
tran 0.25n 1882n
* The one-shot's output inside the bias cell; iroprim.sim.bench names it as
* Magic's flat extraction does
let pre = v(xdut.xbias.pre)
set wr_singlescale
set wr_vecnames
wrdata wake_wave.txt v(pd) v(rfin) v(rfout) v(xdut.x) v(xdut.gp) v(xdut.vpw) pre
.endc"""


def wake_bench() -> Drawing:
    def tone(drawing: Drawing):
        drawing.two_pin("vsource.sym", -120, 40, "src", "0", name="Vsrc", value=WAKE_TONE)
        drawing.two_pin("res.sym", -120, -100, "src", "rfin", name="Rsrc", value="50", m=1)
    return lna_bench(
        "tb_wake", "lna waking from power-down with a -40 dBm tone at 0.5 GHz", WAKE_PD, tone,
        ("* The wake command (iroprim.sim.bench) runs this deck, then iroprim.sim.measure on",
         "* wake_wave.txt: the gain envelope per RF period and t_wake in each window"),
        WAKE_CONTROL)


# The iip3 bench (the architecture, section 5): two tones 10 MHz apart,
# each -30 dBm available from 50 ohm (20 mV peak open-circuit), 20 dB and
# more under the stretch row's -10 dBm so that the products keep their
# 3:1 slope.  The 200 ns window from 100 ns holds 140 and 142 cycles of the
# tones and 138 and 144 of the products, so each falls on a bin of its own.
# Steps of at most 50 ps (28 a period) read iip3 within 0.01 dB of 25 ps
# steps on the extracted lna at tt 27 C, in half the time; 100 ns more
# settling moved it by 0.02 dB, and reltol 1e-4 by 0.001 dB (docs/iip3.md).
IIP3_TONES = ("dc 0 sin(0 20m 0.70e9)", "dc 0 sin(0 20m 0.71e9)")
# rshunt: at ss -20 C on the extracted lna, source stepping met a singular
# matrix in the middle of OSR2's res_xhigh_po string, whose body conductance
# the kit's model takes through zero far from the op; 1 Tohm from each node
# to ground removes it and draws 1 pA a volt.
IIP3_SHUNT = ".option rshunt=1e12\n"
IIP3_CONTROL = GMIN_OPTION + IIP3_SHUNT + AWAKE_GUESS + r""".control
set num_threads=1
echo "tone1_hz = 7e8"
echo "tone2_hz = 7.1e8"
echo "pin_dbm = -30"
echo "window_start_ns = 100"
echo "window_ns = 200"
tran 25p 300n 100n 50p
* even samples for the measure's bins: linearize onto tran's 25 ps step
linearize v(rfout)
set wr_singlescale
set wr_vecnames
wrdata iip3_wave.txt v(rfout)
.endc"""


def iip3_bench() -> Drawing:
    def tones(drawing: Drawing):
        drawing.two_pin("vsource.sym", -120, 160, "tone", "0", name="Vtone1", value=IIP3_TONES[0])
        drawing.two_pin("vsource.sym", -120, 40, "src", "tone", name="Vtone2", value=IIP3_TONES[1])
        drawing.two_pin("res.sym", -120, -100, "src", "rfin", name="Rsrc", value="50", m=1)
    return lna_bench(
        "tb_iip3", "lna's two-tone products at 0.70 and 0.71 GHz, -30 dBm a tone", "0", tones,
        ("* The iip3 command (iroprim.sim.bench) runs this deck, then iroprim.sim.measure on",
         "* iip3_wave.txt: the tones and third-order products over the coherent window"),
        IIP3_CONTROL)


# The loop bench (the architecture, section 6; the design review, R3-4 and
# R3-8).  iroprim.sim.bench gives it lna_loop, the block with M2's gate on port
# loop_x and node b on loop_y (iroprim.sim.loopgain), so that Vloop breaks the
# reference loop for AC alone; Tian's method drives Vloop in one run and
# Iloop in the other.  20 points a decade from 1 kHz to 10 GHz.
LOOP_LINE = "xdut vdd 0 rfin rfout pd fbb_en loop_x loop_y lna_loop"
LOOP_CONTROL = GMIN_OPTION + AWAKE_GUESS + r""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vloop acmag=1
alter iloop acmag=0
ac dec 20 1e3 1e10
wrdata loop_voltage.txt v(loop_x) i(vloop)
alter vloop acmag=0
alter iloop acmag=1
ac dec 20 1e3 1e10
wrdata loop_current.txt v(loop_x) i(vloop)
.endc"""


def loop_bench() -> Drawing:
    def probe(drawing: Drawing):
        source(ac=False, temp=None)(drawing)
        drawing.two_pin("vsource.sym", 80, 40, "loop_x", "loop_y", name="Vloop", value="dc 0 ac 0")
        drawing.two_pin("isource.sym", 200, 40, "0", "loop_x", name="Iloop", value="dc 0 ac 0")
    return lna_bench(
        "tb_loop", "the bias cell's reference loop broken at M2's gate, Tian's probe", "0", probe,
        ("* The loop command (iroprim.sim.bench) runs this deck, then iroprim.sim.loopgain on",
         "* loop_voltage.txt and loop_current.txt: the loop gain, its crossover and phase margin"),
        LOOP_CONTROL, dut=LOOP_LINE)


LNA_BENCHES = {"rf": rf_bench, "rf_noise": rf_noise_bench, "rf_pd": rf_pd_bench, "ac": ac_bench,
               "wake": wake_bench, "iip3": iip3_bench, "loop": loop_bench}


def main(argv=None) -> int:
    argparse.ArgumentParser(prog="xschem/type_schematics.py").parse_args(argv)
    bench().write(HERE / lna_core.BENCH)
    bias_bench().write(HERE / lna_bias.BENCH)
    for name, drawing in LNA_BENCHES.items():
        drawing().write(HERE / lna.BENCHES[name].schematic)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
