"""The LNA's bias cell as the library's primitives, by role.

A threshold reference sets I = Vgs(M1)/R: P1 feeds R at node a, which is
M1's gate, P2 feeds M1's drain b, and M2 turns b back into the current of
the master diode P0.  CC on b is the loop's dominant pole.  P4, ND_FEED
times P0, feeds the diode ND, and the sink, SINK_RATIO times ND and on its
gate, pulls the core's reference current out of the mirror diode MD (body vnp), whose gate
vbp reaches MP through RB in the core.  At start-up SU1 follows sn up into b
while a is low, so the loop starts through M2, its own device.  The body-bias
generators are diodes fed from the reference: an nfet_01v8_lvt in a p-well
of its own for vpw, a pfet_01v8 in its own n-well for vnp.  pd high pulls
pg, vbp, gp and vnp to vdd and a, b, sn and vpw to vss; fbb_en low pulls
vnp to vdd and vpw to vss.

The fast start (the architecture, section 1.3; the design review, DR-6 and
R2-1): when pd falls, a one-shot (RC from pdb, reset while pd is high)
raises pre for 90-210 ns.  Meanwhile switched sources drive the slow nodes
bc (CC's plate, and b through RZ) and vpw up and vnp and gp down, each
into a clamp: a diode-connected copy of the device that sets the node when
awake, at its current density, whose source rides on a rail that only the
one-shot brings to vdd or vss.
Each source's gate rides on its clamp's rail, whose edge takes a fraction
of a nanosecond, so that neither lets go while the other still drives: a
source switched ahead of its clamp, or after it, moved its node by 70 mV
(gp) or 0.24 V (a) on the way (docs/wake.md).  A late one-shot (prel) holds
gp's clamp and sink on for a further 60-130 ns, while the reference, vpw
and vnp settle by themselves.  x follows gp: with MP at its awake gate
voltage the stage charges CIN itself.

    python -m iroprim.blocks.lna_bias [--out build] [--scratch]
    python -m iroprim.blocks.lna_bias --study [--jobs N] [--out build]
"""

from __future__ import annotations

import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kit as k
from ..cell import Primitive
from ..checks.netlist import NetlistError, read_subcircuits
from ..primitives.matched import CommonCentroidMirror, InterdigitatedPair
from ..primitives.mim_array import MimArray
from ..primitives.resistor_array import ResistorArray
from ..primitives.rf_transistor import RFTransistor
from ..sim import corners as corner_files
from ..sim import ngspice, resmodel
from . import kitdevices, lna_core, schematic
from .drawings import Group, block_sheet
from .lna_core import SizesError, entry, load_sizes, number
from .schematic import Netlist, XschemError

CELL = "lna_bias"
PINS = ("vdd", "vss", "pd", "fbb_en", "vbp", "gp", "vpw", "vnp")
COMMAND = "python -m iroprim.blocks.lna_bias"
SCHEMATIC = "lna_bias.sch"
SYMBOL = "lna_bias.sym"
BENCH = "tb_bias_study.sch"
BENCH_NETLIST = "bias_study.spice"

# P4 feeds ND with ND_FEED times M1's current, and the core's sink is
# SINK_RATIO times ND; RREF sets M1's current, about 4.2 uA, so that the
# sink draws the sizing's law current, 50.4 uA at tt 27 C (design/sizes.json,
# bias.iref_ua; docs/bias.md).  P1 feeds RREF with P1_RATIO times M1's
# current, and RREF is P1_RATIO times lower, three strips in parallel: the
# law is the same, and P1 and P4, the pair that sets the sink's current by
# their match, are both wider (docs/bias.md, Mismatch)
RREF = dict(width=0.69, length=38.8, units=3, connection="parallel")
# The sizes whose mirror diode MD is drawn at
SIZES = Path("design/sizes.json")
ND_FEED = 3
P1_RATIO = 3
SINK_RATIO = 4
# The sink's current over M1's, and the bias branches beside MD in the same
# unit: P0, P2, P3 and M3 at M1's current, P1 at P1_RATIO and P4 at ND_FEED
# times it
SINK_GAIN = ND_FEED * SINK_RATIO
BRANCHES = 4 + P1_RATIO + ND_FEED
# The one-shot's resistor: with OSC's 1.8 pF, pre stays high from about
# 90 ns at ff -20 C, its shortest corner, to 210 ns at ss -20 C (docs/wake.md)
ONE_SHOT_R = dict(width=0.69, length=26.8, units=1, connection="series")
# The late one-shot's resistor, three strips in series: with OSC2's 0.9 pF, gp's
# clamp holds on for about 80 ns at tt 27 C after pre falls, while the
# reference, vpw and vnp settle by themselves (docs/wake.md)
LATE_R = dict(width=0.69, length=13.4, units=3, connection="series")
# The sources' resistors, each from vdd through its switch into its node:
# about 68 and 34 uA at tt 27 C, each clamp's share at its device's density
# The loop's compensation zero, in series with CC (RZ)
ZERO_R = dict(width=2.85, length=2.2, units=1, connection="series")
INJECT_R = {"b": dict(width=0.69, length=5.8, units=2, connection="parallel"),
            "vpw": dict(width=0.69, length=7.8, units=1, connection="series")}


def mirror_diode(sizes: dict) -> dict:
    """MD's finger width, length and fingers: the sizing's mirror diode
    (devices.diode), whose ratio to MP sets the stage current."""
    values = entry(sizes, "devices", "diode")
    # number() holds fingers to a whole count
    found = {key: number(values, "devices.diode", key) for key in ("w", "l", "fingers")}
    if found["fingers"] < 1:
        raise SizesError(f"sizes devices.diode give {found['fingers']} fingers")
    return found


def role_cells(kit=None, sizes: dict | None = None) -> dict[str, Primitive]:
    """Each role as a primitive named ``lna_bias_<role>``; MD takes the
    mirror diode of ``sizes`` (the committed design/sizes.json by default)."""
    kit = kit or k.load()
    md = mirror_diode(sizes if sizes is not None else load_sizes(SIZES))

    def named(role):
        return f"{CELL}_{role}"

    n, p = k.NFET_LVT, k.PFET
    return {
        # P0 (diode, pg), P1 (a), P2 (b), P3 (vpw), P4 (nd).  P1 and P4 set
        # the stage's current by their match, at 4.2 uA in moderate
        # inversion: at 4 fingers of 2.5 x 0.18 um they gave 62 % of its
        # variance under mismatch (docs/bias.md, Mismatch).  Longer devices
        # of the same W/L match better, but each step in L costs pg's
        # headroom at sf -20 C and loop margin through pg's capacitance, and
        # L 0.36 um is where both still hold; P1 at P1_RATIO units and P4 at
        # ND_FEED are wider again at the same length
        "pmir": CommonCentroidMirror(p, 2.5, 0.36, ratios=(1, P1_RATIO, 1, 1, ND_FEED), reference_units=4,
                                     name=named("pmir"), kit=kit),
        # The diode ND (nd) and the core's sink (vbp), SINK_RATIO times ND.
        # The sink hung on M1's gate at first: its 24 fingers put a pole at
        # a, inside the loop, and the loop had 12-22 degrees of phase margin
        # on the schematic (docs/bias.md); one extracted mismatch sample in
        # three oscillated.  P4 into ND gives it a gate of its own.  ND
        # takes ND_FEED times M1's current so that it can be larger at the
        # same density: only P4 charges nd at wake, so nd's capacitance
        # over P4's current must stay short beside the one-shot. At L 2.0 um
        # ND, the sink and M3 match as the chain's second pair; their share
        # fell from 29 % to a few % (docs/bias.md, Mismatch)
        "nmir": CommonCentroidMirror(n, 2.5, 2.0, ratios=(1, SINK_RATIO), reference_units=3,
                                     deep_nwell=True,
                                     name=named("nmir"), kit=kit),
        "m1": RFTransistor(n, 2.5, 0.5, 2, deep_nwell=True, name=named("m1"), kit=kit),
        "m2": RFTransistor(n, 2.5, 0.5, 2, deep_nwell=True, name=named("m2"), kit=kit),
        # ND's density, for M1's current
        "m3": RFTransistor(n, 2.5, 2.0, 2, deep_nwell=True, name=named("m3"), kit=kit),
        "rref": ResistorArray(name=named("rref"), kit=kit, **RREF),
        # CC on b is the loop's dominant pole.  Without it the loop a-b-pg
        # oscillates: a swung by 0.8-1 V at 13 corners (30 ns period at tt
        # 27 C).  3.6 pF left 12-22 degrees with the sink on a; with the sink
        # on nd, 7.2 pF leaves 41-55 degrees with 100 fF more on a than the
        # schematic has (docs/bias.md, Loop)
        "cc": MimArray(30.0, 30.0, 2, 2, name=named("cc"), kit=kit),
        # RZ in series with CC puts a zero near the pole at a.  After
        # extraction a carries about 136 fF more than the schematic, and
        # with RREF/3 that pole sat under the loop's crossover: the loop
        # bench read 22 to 45 degrees of phase margin over the corners.
        # An ideal 1.2 to 2 kohm there read 51 to 60 degrees at fs -20 C
        # and the other cold corners, and 4 kohm let the crossover run up
        # to 40 MHz with 22 degrees, so RZ is one 2.85 um strip of about
        # 1.6 kohm (1.2 kohm at ff 85 C, 2.1 kohm at ss -20 C)
        "rz": ResistorArray(name=named("rz"), kit=kit, **ZERO_R),
        # The body-bias nodes' AC grounds.  NBB and PBB hold vpw and vnp
        # through some kohm only, and MN's and MP's drain junctions couple
        # rfout onto them, so the bodies' gmb fed the output back: the lna's
        # schematic read 14.17 dB at sf 85 C without them, 16.09 dB with
        # 2 pF ideal capacitors (rf bench), against 16.69 dB on the core
        # study bench with ideal body sources; 4 pF read 16.33 dB.  Two
        # units each, 3.6 pF as CC.
        "cvpw": MimArray(30.0, 30.0, 1, 2, name=named("cvpw"), kit=kit),
        "cvnp": MimArray(30.0, 30.0, 1, 2, name=named("cvnp"), kit=kit),
        # Start-up: SU2 and SU3 make sn, high while a is low, and SU1
        # follows sn up into b, so the loop starts through M2.  SU1 pulled pg
        # down at first, past M2: the mirror flooded a, M1 then emptied CC,
        # and with high passives at -20 C the reference cycled through the
        # start-up at about 100 ns and never settled (docs/bias.md).  SU1 is
        # as weak as SU2, so that b's charge at wake is the fast start's: at
        # 4 fingers of 1 x 0.5 um it lifted b beside bc's clamp, and without
        # INJB the block still woke in 322 ns at tt 27 C
        "su2": RFTransistor(p, 0.42, 4.0, 2, name=named("su2"), kit=kit),
        "su1": RFTransistor(n, 0.42, 4.0, 4, deep_nwell=True, name=named("su1"), kit=kit),
        "su3": RFTransistor(n, 0.42, 0.5, 4, deep_nwell=True, name=named("su3"), kit=kit),
        "pbb": RFTransistor(p, 2.5, 1.0, 2, name=named("pbb"), kit=kit),
        "nbb": RFTransistor(n, 5.0, 1.0, 2, deep_nwell=True, name=named("nbb"), kit=kit),
        "md": RFTransistor(p, md["w"], md["l"], md["fingers"], name=named("md"), kit=kit),
        # pull-ups on pdb: pg, vbp, gp, vnp
        "swp": CommonCentroidMirror(p, 1.0, 0.15, ratios=(1, 1, 1, 1), reference_units=2,
                                    name=named("swp"), kit=kit),
        "swf": RFTransistor(p, 1.0, 0.15, 2, name=named("swf"), kit=kit),
        # pull-downs on pd: a, b, vpw, sn
        "swn": CommonCentroidMirror(n, 1.0, 0.15, ratios=(1, 1, 1, 1), reference_units=2,
                                    deep_nwell=True, name=named("swn"), kit=kit),
        "swf2": RFTransistor(n, 1.0, 0.15, 2, deep_nwell=True, name=named("swf2"), kit=kit),
        # inverters pd -> pdb (a) and fbb_en -> fbb_enb (b)
        "invn": InterdigitatedPair(n, 0.5, 0.15, units=2, deep_nwell=True, name=named("invn"), kit=kit),
        "invp": InterdigitatedPair(p, 1.0, 0.15, units=2, name=named("invp"), kit=kit),
        # The one-shot: OSR from pdb into OSC, OSRST empties OSC while pd is
        # high so that a short sleep re-arms it (R2-1); pren = NOR(pd, dly).
        # At 2 fingers a 5 ns sleep at ss -20 C left dly at 0.48 V, over
        # the NOR's threshold, so the one-shot never fired while SWN had
        # already taken vpw to 64 mV (make crossings).  8 fingers re-armed
        # it after 3 ns but not after 2 ns, where vpw still fell to 0.29 V;
        # 16 empty OSC within 1.5 ns there
        "osr": ResistorArray(name=named("osr"), kit=kit, **ONE_SHOT_R),
        "osc": MimArray(30.0, 30.0, 1, 1, name=named("osc"), kit=kit),
        "osrst": RFTransistor(n, 1.0, 0.15, 16, deep_nwell=True, name=named("osrst"), kit=kit),
        "norn": InterdigitatedPair(n, 0.5, 0.15, units=2, deep_nwell=True, name=named("norn"), kit=kit),
        "norp1": RFTransistor(p, 1.0, 0.15, 2, name=named("norp1"), kit=kit),
        "norp2": RFTransistor(p, 1.0, 0.15, 2, name=named("norp2"), kit=kit),
        # inverters pren -> preb (a) and preb -> pre (b): the sources' gates
        "bufn": InterdigitatedPair(n, 1.0, 0.15, units=2, deep_nwell=True, name=named("bufn"), kit=kit),
        "bufp": InterdigitatedPair(p, 1.0, 0.15, units=2, name=named("bufp"), kit=kit),
        # pre -> preb2, the nfet clamps' rail: its pull-down carries their
        # current; preb2 -> pre2, the rail of vnp's clamp (a clamp's voltage
        # follows its rail one for one)
        "rbn": RFTransistor(n, 5.0, 0.15, 4, deep_nwell=True, name=named("rbn"), kit=kit),
        "rbp": RFTransistor(p, 5.0, 0.15, 2, name=named("rbp"), kit=kit),
        "rpn": RFTransistor(n, 2.0, 0.15, 2, deep_nwell=True, name=named("rpn"), kit=kit),
        "rpp": RFTransistor(p, 5.0, 0.15, 12, name=named("rpp"), kit=kit),
        # The late one-shot holds gp's clamp and sink on after pre falls.
        # At release the reference sits where b's clamp put it, and at ss
        # -20 C node a stood 17 % low: gp let go with it dipped the gain by
        # 2.7 dB and t_wake read 572 ns after extraction (docs/wake.md).
        # OSR2 charges OSC2 from preb once pre falls; OSRST2 empties it
        # while pre is high.  prel = not dly2, and the rail pre2l follows.
        "osr2": ResistorArray(name=named("osr2"), kit=kit, **LATE_R),
        "osc2": MimArray(30.0, 15.0, 1, 1, name=named("osc2"), kit=kit),
        "osrst2": RFTransistor(n, 1.0, 0.15, 2, deep_nwell=True, name=named("osrst2"), kit=kit),
        # inverters dly2 -> prel (a) and prel -> prelb (b)
        "bufn2": InterdigitatedPair(n, 1.0, 0.15, units=2, deep_nwell=True, name=named("bufn2"), kit=kit),
        "bufp2": InterdigitatedPair(p, 1.0, 0.15, units=2, name=named("bufp2"), kit=kit),
        # prelb -> pre2l, the rail of gp's clamp, within a few mV of vdd at
        # the clamp's 50 uA
        "rln": RFTransistor(n, 2.0, 0.15, 4, deep_nwell=True, name=named("rln"), kit=kit),
        "rlp": RFTransistor(p, 5.0, 0.15, 12, name=named("rlp"), kit=kit),
        # Sources into bc and vpw: pfet switches on preb2, each through a
        # resistor that sets its current (pfet_01v8 at 1.2 V is too weak
        # and too spread to serve as a current source itself).  Node a has
        # none: with bc clamped, P1 brings a to its value within the
        # one-shot (RREF with a's 0.2 pF, about 26 ns), and a clamp of its
        # own kicked a by 0.24 V as it let go at ss -20 C (docs/wake.md)
        "injb": RFTransistor(p, 2.5, 0.18, 16, name=named("injb"), kit=kit),
        "injw": RFTransistor(p, 2.5, 0.18, 8, name=named("injw"), kit=kit),
        "rjb": ResistorArray(name=named("rjb"), kit=kit, **INJECT_R["b"]),
        "rjw": ResistorArray(name=named("rjw"), kit=kit, **INJECT_R["vpw"]),
        # Sinks out of vnp (about 50 uA at tt 27 C, on pre2) and gp (SNKGF,
        # 150 uA on pre2, to pull gp down fast; SNKG, 50 uA on pre2l, to hold
        # it against its clamp at MD's density through the late one-shot):
        # nfet_01v8_lvt at full gate drive spreads by about 25 % over the
        # corners.  gp's clamp is small because every femtofarad on gp costs
        # noise figure: 30 fF less on gp read 0.019 dB less NF at sf 85 C
        # after extraction (docs/wake.md)
        "snkn": RFTransistor(n, 1.0, 2.0, 2, deep_nwell=True, name=named("snkn"), kit=kit),
        "snkg": RFTransistor(n, 1.0, 2.0, 2, deep_nwell=True, name=named("snkg"), kit=kit),
        "snkgf": RFTransistor(n, 1.0, 2.0, 6, deep_nwell=True, name=named("snkgf"), kit=kit),
        # The clamps, each a copy of its node's device at the source's
        # current density: M2 for b, NBB for vpw, PBB for vnp, MD for gp.
        # b's source and clamp hold CC's plate bc, and b follows through RZ.
        # On b itself, the rail's edge at release came through CLB and RJB
        # onto b's few hundred fF and lifted it by 0.15 V; the mirror then
        # flooded a, and M1 took 80 mV off CC, which P2 alone took about
        # 1 us to put back (fs -20 C with high passives, extracted)
        # CLG takes MD's size from the sizes: at 5 um fingers beside MD's
        # 4.5 um, gp's clamp sat 11 % off MD's density, and a short sleep at
        # ss -20 C and 1.14 V took 850 ns to wake, against 266 ns after a
        # long one (docs/wake.md)
        "clb": RFTransistor(n, 2.5, 0.5, 32, deep_nwell=True, name=named("clb"), kit=kit),
        "clw": RFTransistor(n, 5.0, 1.0, 16, deep_nwell=True, name=named("clw"), kit=kit),
        "cln": RFTransistor(p, 2.5, 1.0, 24, name=named("cln"), kit=kit),
        "clg": RFTransistor(p, md["w"], md["l"], md["fingers"], name=named("clg"), kit=kit),
    }


# Each role's nets in its cell's pin order
NETS = {
    "pmir": ["pg", "a", "b", "vpw", "nd", "pg", "vdd", "vdd", "vss"],
    "nmir": ["nd", "vbp", "nd", "vss", "vss", "vdd", "vss"],
    "m1": ["b", "a", "vss", "vss", "vdd", "vss"],
    "m2": ["pg", "b", "vss", "vss", "vdd", "vss"],
    "m3": ["vnp", "nd", "vss", "vss", "vdd", "vss"],
    "rref": ["a", "vss", "vss"],
    "cc": ["bc", "vss"],
    "rz": ["b", "bc", "vss"],
    "cvpw": ["vpw", "vss"],
    "cvnp": ["vnp", "vdd"],
    "su2": ["sn", "a", "pdb", "vdd", "vss"],
    "su1": ["vdd", "sn", "b", "vss", "vdd", "vss"],
    "su3": ["sn", "a", "vss", "vss", "vdd", "vss"],
    "pbb": ["vnp", "vnp", "vdd", "vnp", "vss"],
    "nbb": ["vpw", "vpw", "vss", "vpw", "vdd", "vss"],
    "md": ["vbp", "vbp", "vdd", "vnp", "vss"],
    "swp": ["pg", "vbp", "gp", "vnp", "pdb", "vdd", "vdd", "vss"],
    "swf": ["vnp", "fbb_en", "vdd", "vdd", "vss"],
    "swn": ["a", "b", "vpw", "sn", "pd", "vss", "vss", "vdd", "vss"],
    "swf2": ["vpw", "fbb_enb", "vss", "vss", "vdd", "vss"],
    "invn": ["pdb", "fbb_enb", "pd", "fbb_en", "vss", "vss", "vdd", "vss"],
    "invp": ["pdb", "fbb_enb", "pd", "fbb_en", "vdd", "vdd", "vss"],
    "osr": ["pdb", "dly", "vss"],
    "osc": ["dly", "vss"],
    "osrst": ["dly", "pd", "vss", "vss", "vdd", "vss"],
    "norn": ["pren", "pren", "pd", "dly", "vss", "vss", "vdd", "vss"],
    "norp1": ["norm", "pd", "vdd", "vdd", "vss"],
    "norp2": ["pren", "dly", "norm", "vdd", "vss"],
    "bufn": ["preb", "pre", "pren", "preb", "vss", "vss", "vdd", "vss"],
    "bufp": ["preb", "pre", "pren", "preb", "vdd", "vdd", "vss"],
    "rbn": ["preb2", "pre", "vss", "vss", "vdd", "vss"],
    "rbp": ["preb2", "pre", "vdd", "vdd", "vss"],
    "rpn": ["pre2", "preb2", "vss", "vss", "vdd", "vss"],
    "rpp": ["pre2", "preb2", "vdd", "vdd", "vss"],
    "injb": ["jb", "preb2", "vdd", "vdd", "vss"],
    "injw": ["jw", "preb2", "vdd", "vdd", "vss"],
    "rjb": ["jb", "bc", "vss"],
    "rjw": ["jw", "vpw", "vss"],
    "snkn": ["vnp", "pre2", "vss", "vss", "vdd", "vss"],
    "snkg": ["gp", "pre2l", "vss", "vss", "vdd", "vss"],
    "snkgf": ["gp", "pre2", "vss", "vss", "vdd", "vss"],
    "clb": ["bc", "bc", "preb2", "vss", "vdd", "vss"],
    "clw": ["vpw", "vpw", "preb2", "vpw", "vdd", "vss"],
    "cln": ["vnp", "vnp", "pre2", "vnp", "vss"],
    "clg": ["gp", "gp", "pre2l", "vnp", "vss"],
    "osr2": ["preb", "dly2", "vss"],
    "osc2": ["dly2", "vss"],
    "osrst2": ["dly2", "pre", "vss", "vss", "vdd", "vss"],
    "bufn2": ["prel", "prelb", "dly2", "prel", "vss", "vss", "vdd", "vss"],
    "bufp2": ["prel", "prelb", "dly2", "prel", "vdd", "vdd", "vss"],
    "rln": ["pre2l", "prelb", "vss", "vss", "vdd", "vss"],
    "rlp": ["pre2l", "prelb", "vdd", "vdd", "vss"],
}


# Inputs and outputs; the supplies are inout
PIN_DIRECTIONS = {"pd": "in", "fbb_en": "in", "vbp": "out", "gp": "out", "vpw": "out",
                  "vnp": "out"}
# The schematic by function (the architecture, section 1.3): the first
# column the reference, its mirrors and the body bias, the second the
# power-down and the logic, the third the fast start
GROUPS = (
    Group("Threshold reference: I = Vgs(M1)/RREF, P0-P4 its mirror, M2 closes the loop, "
          "CC with RZ its pole", ("pmir", "m1", "m2", "rref", "cc", "rz"), 3, 0),
    Group("Start-up: SU2 and SU3 raise sn while a is low, SU1 follows it up into b",
          ("su2", "su3", "su1"), 3, 0),
    Group("Mirrors to the core: ND and the sink set vbp through MD; M3 feeds vnp",
          ("nmir", "md", "m3"), 3, 0),
    Group("Body-bias generators: NBB (vpw) and PBB (vnp), diodes fed from the reference, "
          "with their AC grounds", ("nbb", "pbb", "cvpw", "cvnp"), 3, 0),
    Group("Power-down: pull-ups on pdb, pull-downs on pd; fbb_en's switches",
          ("swp", "swn", "swf", "swf2"), 3, 1),
    Group("Logic: pd to pdb, fbb_en to fbb_enb", ("invn", "invp"), 3, 1),
    Group("Fast start, the one-shot: OSR into OSC, reset by OSRST; pren = NOR(pd, dly), "
          "then preb, pre, preb2, pre2",
          ("osr", "osc", "osrst", "norn", "norp1", "norp2", "bufn", "bufp", "rbn", "rbp",
           "rpn", "rpp"), 3, 1),
    Group("Fast start, the late one-shot: prel holds gp's clamp and sink on",
          ("osr2", "osc2", "osrst2", "bufn2", "bufp2", "rln", "rlp"), 3, 2),
    Group("Fast start, sources into bc and vpw, sinks out of vnp and gp, and their clamps",
          ("injb", "rjb", "injw", "rjw", "snkn", "snkg", "snkgf", "clb", "clw", "cln", "clg"),
          3, 2),
)


def devices(cells: dict[str, Primitive]) -> dict[str, list[kitdevices.Device]]:
    """Each role's kit symbols on the cell's nets."""
    if set(NETS) != set(cells):
        raise ValueError(f"the nets table's roles {sorted(NETS)} are not {sorted(cells)}")
    return {role: kitdevices.cell_devices(role, cell, NETS[role]) for role, cell in cells.items()}


def drawing(cells: dict[str, Primitive], note: str) -> str:
    """The bias cell's schematic: the kit's symbols by function, title and pins."""
    return block_sheet(f"{CELL}: threshold reference, mirrors, body bias, power-down, fast start",
                       note, PINS, PIN_DIRECTIONS, GROUPS, devices(cells))


def symbol_text(note: str) -> str:
    return schematic.symbol(CELL, list(PINS), f"the bias cell lna_bias; {note}", PIN_DIRECTIONS)


def netlist(kit=None) -> str:
    """The cell's SPICE netlist as the library writes it: each role's
    subcircuit, then ``lna_bias`` placing them."""
    cells = role_cells(kit)
    text = "".join(cell.spice() for cell in cells.values())
    lines = [f".subckt {CELL} {' '.join(PINS)}"]
    for role, cell in cells.items():
        nets = NETS[role]
        if len(nets) != len(cell.pins()):
            raise ValueError(f"{role}: {len(nets)} nets for pins {cell.pins()}")
        lines.append(f"x{role} {' '.join(nets)} {cell.name}")
    lines.append(".ends")
    return text + "\n".join(lines) + "\n"


# Schematic and netlists

def build(out: Path, root: Path, adopt: bool, kit=None) -> dict[str, Path]:
    """The cell's schematic and symbol, its netlist and the study bench;
    returns what was written (see schematic.build).  The study bench places
    the core's committed symbol too."""
    kit = kit or k.load()
    netlists = [
        Netlist("netlist", SCHEMATIC, "netlist", f"{CELL}.spice", True,
                (f"* {CELL}: netlisted from xschem/{SCHEMATIC} by {COMMAND}",)),
        Netlist("bench", BENCH, "benches", BENCH_NETLIST, False,
                ("* LNA bias study bench: start-up, operating points and power-down of lna_bias "
                 "driving lna_core",
                 f"* netlisted from xschem/{BENCH} by {COMMAND}")),
    ]
    note = f"generated by {COMMAND}"
    cells = role_cells(kit)
    drawn = {SCHEMATIC: drawing(cells, note), SYMBOL: symbol_text(note)}
    written = schematic.build(drawn, netlists, out, root, adopt, kit, inputs=(lna_core.SYMBOL,))
    try:
        ports = read_subcircuits(written["netlist"].read_text())[CELL].ports
    except (NetlistError, KeyError) as exc:
        raise XschemError(f"{written['netlist']} holds no readable .subckt {CELL}: {exc}") from exc
    if ports != list(PINS):
        raise XschemError(f"{written['netlist']}: {CELL} has pins {ports}, not {list(PINS)}")
    return written


# Study bench

STUDY_BENCH = Path("benches") / BENCH_NETLIST
CORE_NETLIST = Path("netlist/lna_core.spice")
BIAS_NETLIST = Path("netlist") / f"{CELL}.spice"
FIGURES = ("start_idd_ma", "start_gp_v", "start_vpw_v", "start_vnp_v", "start_a_v",
           "start_a_pp_v", "idd_ma", "sink_ua", "vpw_v", "vnp_v", "gp_v", "out_v",
           "idd_nofbb_ma", "vpw_nofbb_v", "vnp_nofbb_v", "ipd_ua")
STATES = ("start", "awake", "nofbb", "pd")
PLOT = re.compile(r"^plot_(\w+) = (\S+)\s*$", re.M)

# Start-up: the supply ramp must end near the awake op
START_CURRENT_FRACTION = 0.5
START_A_MIN_V = 0.3
# Settled: node a's swing over the ramp's last 5 us.  Without CC, a swung
# by 0.8-1 V at a 30 ns period, so its value at 60 us alone could fall on
# either side of the start-up bound.
SETTLED_MAX_V = 0.01
# fbb_en low must move vpw and vnp to their rails by at least this
FBB_SWING_MIN_V = 0.1


class StudyError(RuntimeError):
    pass


def started(found: dict[str, float]) -> bool:
    """The reference started: the ramp's supply current is at least half the
    awake op's, and node a is over 0.3 V."""
    start_idd, idd, a = ngspice.need(found, "start_idd_ma", "idd_ma", "start_a_v")
    for name, value in (("start_idd_ma", start_idd), ("idd_ma", idd), ("start_a_v", a)):
        if not math.isfinite(value):
            raise StudyError(f"{name} is {value}")
    return start_idd >= START_CURRENT_FRACTION * idd and a > START_A_MIN_V


def settled(found: dict[str, float]) -> bool:
    """Node a swung by less than 10 mV over the ramp's last 5 us."""
    swing, = ngspice.need(found, "start_a_pp_v")
    if not math.isfinite(swing):
        raise StudyError(f"start_a_pp_v is {swing}")
    return swing < SETTLED_MAX_V


def judge(text: str, vdd: float) -> dict:
    """The figures of one run, checked; ``started`` and ``settled`` added.

    Raises StudyError for a missing or non-finite figure, a state whose op
    made no plot of its own, or states that read alike.
    """
    try:
        found = ngspice.figures(text)
        ngspice.need(found, *FIGURES)
    except ngspice.SimulationError as exc:
        raise StudyError(str(exc)) from exc
    bad = [name for name in FIGURES if not math.isfinite(found[name])]
    if bad:
        raise StudyError(f"not finite: {', '.join(bad)}")

    plots = dict(PLOT.findall(text))
    missing = [state for state in STATES if state not in plots]
    if missing:
        raise StudyError(f"no plot name for {', '.join(missing)}")
    if len({plots[state] for state in STATES}) != len(STATES):
        raise StudyError(f"states share a plot: {plots}")

    for name in ("idd_ma", "idd_nofbb_ma", "ipd_ua"):
        if found[name] <= 0:
            raise StudyError(f"{name} is {found[name]:g}: the op did not draw from the supply")
    if found["ipd_ua"] * 1e-3 >= found["idd_ma"]:
        raise StudyError(f"pd high draws {found['ipd_ua']:g} uA, no less than awake")
    if found["vpw_v"] - found["vpw_nofbb_v"] < FBB_SWING_MIN_V:
        raise StudyError(f"vpw reads {found['vpw_v']:g} V with fbb_en high and "
                         f"{found['vpw_nofbb_v']:g} V low")
    if found["vnp_nofbb_v"] - found["vnp_v"] < FBB_SWING_MIN_V:
        raise StudyError(f"vnp reads {found['vnp_v']:g} V with fbb_en high and "
                         f"{found['vnp_nofbb_v']:g} V low")
    if found["vnp_nofbb_v"] > vdd + FBB_SWING_MIN_V:
        raise StudyError(f"vnp reads {found['vnp_nofbb_v']:g} V, over vdd")
    return {**{name: found[name] for name in FIGURES}, "started": started(found),
            "settled": settled(found)}


def bench_deck(corner: corner_files.Corner, kit, root: Path = Path("."), bench: Path | None = None,
               core: Path | None = None, bias: Path | None = None) -> str:
    """The study bench at ``corner``: the kit's models with the resistor
    correction, both cells' netlists, then the deck."""
    root = Path(root)
    bench = Path(bench or root / STUDY_BENCH)
    core = Path(core or root / CORE_NETLIST)
    bias = Path(bias or root / BIAS_NETLIST)
    for path in (bench, core, bias):
        if not path.is_file():
            raise StudyError(f"no {path}")
    title, _, body = bench.read_text().partition("\n")
    if not title.startswith("*") or not body.strip():
        raise StudyError(f"{bench} is not a deck with a title line")
    return (f"{title}\n" + corner_files.header(corner, kit, before_models=resmodel.wrappers(kit))
            + f".include {core.resolve()}\n.include {bias.resolve()}\n" + body)


def run_corner(corner: corner_files.Corner, kit, folder: Path, **paths) -> dict:
    text = ngspice.run(bench_deck(corner, kit, **paths), folder)
    try:
        return judge(text, corner.vdd)
    except StudyError as exc:
        raise StudyError(f"{corner.name}: {exc}, see {Path(folder) / 'ngspice.log'}") from exc


def run_study(corners: list, kit, out: Path, jobs: int, **paths) -> dict[str, dict]:
    """Every corner's figures, in the corners' order; any failure raises,
    naming every corner that failed."""
    def one(corner):
        try:
            return corner.name, run_corner(corner, kit, Path(out) / "bias_study" / corner.name,
                                           **paths)
        except (StudyError, ngspice.SimulationError, corner_files.CornerError) as exc:
            return corner.name, exc

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = dict(pool.map(one, corners))
    failed = [f"{name}: {result}" for name, result in results.items() if isinstance(result, Exception)]
    if failed:
        raise StudyError("; ".join(failed))
    return results


def law_currents(sizes: dict, names: list[str]) -> dict[str, float]:
    """The sizing's reference current (uA) at each corner, for the sink's column."""
    bias = sizes.get("bias") if isinstance(sizes, dict) else None
    currents = bias.get("iref_ua") if isinstance(bias, dict) else None
    if not isinstance(currents, dict):
        raise StudyError("sizes give no bias.iref_ua")
    found = {}
    for name in names:
        value = currents.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"sizes bias.iref_ua give no current at {name}")
        found[name] = float(value)
    return found


def worst(results: dict[str, dict], figure: str, highest: bool) -> tuple[str, float]:
    """(corner, value) where ``figure`` is highest (or lowest); the first of equals."""
    if not results:
        raise StudyError("no corner results")
    pick = max if highest else min
    corner = pick(results, key=lambda name: results[name][figure])
    return corner, results[corner][figure]


COLUMNS = (("idd_ma", "idd mA"), ("sink_ua", "sink uA"), ("law_ua", "law uA"),
           ("idd_nofbb_ma", "nofbb mA"), ("vpw_v", "vpw V"),
           ("vnp_v", "vnp V"), ("vpw_nofbb_v", "vpw nofbb"), ("vnp_nofbb_v", "vnp nofbb"),
           ("gp_v", "gp V"), ("out_v", "out V"), ("start_idd_ma", "ramp mA"),
           ("start_a_v", "ramp a V"), ("started", "started"), ("settled", "settled"),
           ("ipd_ua", "pd uA"))
WORST = (("idd_ma", True), ("idd_nofbb_ma", True), ("ipd_ua", True), ("gp_v", False),
         ("start_a_v", False))


def table(results: dict[str, dict], law: dict[str, float]) -> str:
    """The corners' figures, the sizing's current beside the sink's, and the worst of each."""
    lines = [f"{'corner':8s} " + " ".join(f"{title:>9s}" for _, title in COLUMNS)]
    for corner, found in results.items():
        cells = []
        for name, _ in COLUMNS:
            value = law[corner] if name == "law_ua" else found[name]
            if name in ("started", "settled"):
                cells.append("yes" if value else "no")
            elif name == "ipd_ua":
                cells.append(f"{value:.4f}")
            else:
                cells.append(f"{value:.3f}")
        lines.append(f"{corner:8s} " + " ".join(f"{cell:>9s}" for cell in cells))
    for name, highest in WORST:
        corner, value = worst(results, name, highest)
        lines.append(f"{'highest' if highest else 'lowest'} {name}: {value:.4g} at {corner}")
    for flag in ("started", "settled"):
        missed = [corner for corner, found in results.items() if not found[flag]]
        lines.append(f"not {flag}: " + (", ".join(missed) or "none"))
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = schematic.netlisting_parser(COMMAND)
    parser.add_argument("--study", action="store_true",
                        help="run the study bench at every corner of the limits file instead")
    parser.add_argument("--jobs", default=2, type=int)
    parser.add_argument("--sizes", default=Path("design/sizes.json"), type=Path,
                        help="the sizes whose reference current the study prints beside the sink's")
    args = parser.parse_args(argv)
    if not args.study:
        return schematic.report_build(COMMAND, lambda: build(args.out, args.root,
                                                             adopt=not args.scratch))

    report = args.out / "bias_study.txt"
    figures = args.out / "bias_study.json"
    report.unlink(missing_ok=True)
    figures.unlink(missing_ok=True)
    try:
        kit = k.load()
        corners = corner_files.load(root=args.root)
        law = law_currents(load_sizes(args.sizes), [corner.name for corner in corners])
        results = run_study(corners, kit, args.out, args.jobs, root=args.root)
    except (StudyError, SizesError, corner_files.CornerError, ValueError) as exc:
        print(f"{COMMAND} --study: {exc}", file=sys.stderr)
        return 1
    text = table(results, law)
    command = f"{COMMAND} --study --jobs {args.jobs} --out {args.out} --sizes {args.sizes}"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(f"# {STUDY_BENCH} at every corner of {corner_files.LIMITS}, written by {command}\n"
                      + text)
    figures.write_text(json.dumps({"generator": command, "corners": results}, indent=1) + "\n")
    print(text, end="")
    return 0 if all(found["started"] and found["settled"] for found in results.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
