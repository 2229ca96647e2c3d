"""iroprim.sim.wells: the wells' bipolar collector currents added to a netlist,
their sizes and nets, the refusals, and the PNP's current in the rf bench
against a hand estimate from the kit's model card."""

import json
import math
import re
from pathlib import Path

import pytest

from iroprim.checks.extracted_ports import logical_lines
from iroprim.sim import bench, ngspice, opcheck, parallel, wells
from iroprim.sim.wells import NPN, PNP, WellsError

CASES = Path(__file__).parent / "cases"
FLAT = CASES / "wells_flat.spice"
HIERARCHY = CASES / "wells_hierarchy.spice"


def added(text):
    """{name: (nets, scale)} of the correcting elements in ``text``, by subcircuit."""
    found, circuit = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            circuit = words[1]
        if len(words) > 2 and words[-2] in (PNP.wrapper, NPN.wrapper):
            found[(circuit, words[0])] = (words[1:-2], float(words[-1].removeprefix("scale=")))
    return found


def with_line(text, old, new):
    assert old in text
    return text.replace(old, new)


# The flat case

def test_pfet_in_a_well_below_vdd_gets_a_pnp_per_diffusion():
    found = added(wells.corrected(FLAT.read_text()))
    # X0: 4 fingers, drain 0.75 um2 on out, source 0.6 um2 on vdd
    assert found[("cell", "x0_pnp_d")] == (["out", "vnp", "vss"], pytest.approx(4 * 0.75 / 0.4624))
    assert found[("cell", "x0_pnp_s")] == (["vdd", "vnp", "vss"], pytest.approx(4 * 0.6 / 0.4624))


def test_swapped_drain_and_source_keep_their_own_areas():
    found = added(wells.corrected(FLAT.read_text()))
    # X1 is written with vdd first: its ad (0.5) is the diffusion on vdd
    assert found[("cell", "x1_pnp_d")] == (["vdd", "vnp", "vss"], pytest.approx(0.5 / 0.4624))
    assert found[("cell", "x1_pnp_s")] == (["out", "vnp", "vss"], pytest.approx(0.7 / 0.4624))


def test_body_at_its_rail_adds_nothing():
    found = added(wells.corrected(FLAT.read_text()))
    assert not [name for _, name in found if name.startswith(("x2_", "x6_"))]


def test_shared_diffusion_is_one_emitter_and_the_body_net_none():
    found = added(wells.corrected(FLAT.read_text()))
    # X3, a dummy with both ends on vdd: Magic gave the shared area to ad
    assert found[("cell", "x3_pnp_ds")] == (["vdd", "vnp", "vss"], pytest.approx(2 * 1.1 / 0.4624))
    # X4's drain is its body net
    assert [name for _, name in found if name.startswith("x4_")] == ["x4_pnp_s"]


def test_nfet_in_a_raised_p_well_gets_an_npn_to_the_deep_n_well():
    found = added(wells.corrected(FLAT.read_text()))
    assert found[("cell", "x5_npn_d")] == (["vdd", "vpw", "out", "vss"], pytest.approx(2 * 0.825))
    assert found[("cell", "x5_npn_s")] == (["vdd", "vpw", "vss", "vss"], pytest.approx(2 * 0.8))
    assert len(found) == 8


def test_other_lines_are_kept_and_the_elements_defined_once():
    text = wells.corrected(FLAT.read_text())
    for line in FLAT.read_text().splitlines():
        assert line.strip() in text
    assert text.count(f".subckt {PNP.wrapper} ") == 1 and text.count(f".subckt {NPN.wrapper} ") == 1
    # the elements sit inside the cell, before its .ends
    assert text.index("x5_npn_s") < text.index(".ends cell")


# The hierarchy

def test_ports_are_classed_by_every_instance():
    found = added(wells.corrected(HIERARCHY.read_text()))
    # role_p's body is vnp: its collector is the port at vss
    assert found[("role_p", "xM1_pnp_d")] == (["d", "b", "sub"], pytest.approx(8 * 0.75 / 0.4624))
    # role_q's body is vdd at its one instance
    assert not [key for key in found if key[0] == "role_q"]
    # role_r's body is vnp at one instance and vdd at the other
    assert ("role_r", "xM1_pnp_s") in found


def core_sizes(root):
    """MN's fingers, and MP's and MD's fingers and finger width, as adopted."""
    devices = json.loads((root / "design" / "sizes.json").read_text())["devices"]
    return (devices["mn"]["fingers"], devices["mp"]["fingers"], devices["diode"]["fingers"],
            devices["mp"]["w"])


def test_merged_extraction_and_schematic_both_read(root):
    schematic = parallel.merged((root / "netlist" / "lna.spice").read_text())
    areas = wells.summary(schematic)
    mn, mp, md, w = core_sizes(root)
    # MP, MD and CLG (a copy of MD): drain and source, 0.15 um times the
    # finger's width a finger (0.675 um2 at 4.5 um); PBB and CLN: 0.3625 um2
    # at the source alone, their drains being on their body's net vnp (the
    # schematic names the nets as the extraction does, so a diffusion at
    # zero bias is no emitter); MN, NBB and CLW: 0.825, 0.725 and 0.725, at
    # the one end off the body
    pnp = 2 * (mp + 2 * md) * 0.15 * w + 2 * 0.3625 + 24 * 0.3625
    npn = 2 * mn * 0.825 + 2 * 0.725 + 16 * 0.725
    assert areas["pnp"] == pytest.approx(pnp) and areas["npn"] == pytest.approx(npn)


# Refusals

def test_garbled_line_fails():
    text = FLAT.read_text()
    with pytest.raises(WellsError, match="cannot take apart"):
        wells.corrected(with_line(text, "w=5 l=0.18 m=4", "w=5 l=0.18 m=4 ad"))
    with pytest.raises(WellsError, match="cannot take apart"):
        wells.corrected(with_line(text, "ad=0.5 pd=3.2", "ad=0.5=1 pd=3.2"))
    with pytest.raises(WellsError, match="3 terminals"):
        wells.corrected(with_line(text, "X1 vdd g out vnp", "X1 vdd g vnp"))
    with pytest.raises(WellsError, match="not a number"):
        wells.corrected(with_line(text, "ad=0.5 pd=3.2", "ad=half pd=3.2"))
    with pytest.raises(WellsError, match="neither a subcircuit"):
        wells.corrected(with_line(text, "R0 out g 1k", "X9 out g nokit_device"))
    with pytest.raises(WellsError, match="no .ends"):
        wells.corrected(text.replace(".ends cell", ""))


def test_missing_area_fails():
    text = FLAT.read_text()
    with pytest.raises(WellsError, match="X1 has no as"):
        wells.corrected(with_line(text, "as=0.7 ps=4.8", "ps=4.8"))
    with pytest.raises(WellsError, match="no diffusion area"):
        wells.corrected(with_line(text, "ad=0.5 pd=3.2 as=0.7", "ad=0 pd=3.2 as=0"))


def test_subcircuit_without_its_rails_fails():
    text = FLAT.read_text()
    with pytest.raises(WellsError, match="no port at vss"):
        wells.corrected(with_line(text, ".subckt cell vdd vss out", ".subckt cell vdd gnd out"))
    with pytest.raises(WellsError, match="no port at vdd"):
        no_vdd = with_line(text, ".subckt cell vdd vss out", ".subckt cell vcc vss out")
        wells.corrected(no_vdd.replace("X0 ", "* X0 ").replace("X1 ", "* X1 ").replace("X3 ", "* X3 "))
    hierarchy = HIERARCHY.read_text()
    with pytest.raises(WellsError, match="role_p has no port at vss"):
        wells.corrected(with_line(hierarchy, "x1 out g vdd vnp vss role_p", "x1 out g vdd vnp out role_p"))


def test_a_netlist_corrected_twice_fails():
    with pytest.raises(WellsError, match="already defines"):
        wells.corrected(wells.corrected(FLAT.read_text()))


# In ngspice

def test_scale_multiplies_the_collector_current_exactly(kit_header, tmp_path):
    deck = "\n".join([
        "* wells: the PNP element at two scales",
        kit_header(0) + wells.wrappers(),
        "Vdd vdd 0 1.2", "Vb b 0 0.55",
        "Vsa vdd ea 0", "Vca ca 0 0", "xa ea b ca iroprim_wells_pnp scale=1",
        "Vsb vdd eb 0", "Vcb cb 0 0", "xb eb b cb iroprim_wells_pnp scale=2.3717",
        ".control", "set num_threads=1", "option numdgt=12", "op",
        "let emitter = i(Vsa)", "let unit = i(Vca)", "let scaled = i(Vcb)",
        "print emitter unit scaled", ".endc", ".end", ""])
    found = ngspice.figures(ngspice.run(deck, tmp_path))
    unit, scaled = found["unit"], found["scaled"]
    # what the emitter draws from vdd leaves through the collector
    assert unit > 1e-9 and found["emitter"] == pytest.approx(unit, rel=1e-6)
    assert scaled / unit == pytest.approx(2.3717, rel=1e-6)


# The rf bench at tt 27 C against the kit's model card

MODEL = re.compile(r"^\.subckt\s+sky130_fd_pr__pnp_05v5_W0p68L0p68\s.*?^\.ends", re.M | re.S)


def card_value(card: str, pattern: str) -> float:
    found = re.search(pattern, card, re.M)
    if not found:
        raise ValueError(f"the kit's PNP card has no match for {pattern!r}")
    return float(found.group(1))


def pnp_card(kit) -> dict[str, float]:
    folder = kit.root / kit.name / "libs.tech" / "combined" / "continuous"
    found = MODEL.search((folder / "models_bjt.spice").read_text(errors="replace"))
    if not found:
        raise ValueError("no sky130_fd_pr__pnp_05v5_W0p68L0p68 in models_bjt.spice")
    card = found.group(0)
    sheet = card_value((folder / "parameters_res_nom.spice").read_text(),
                       r"^\.param\s+sw_rdp\s*=\s*\{([\d.]+)\+")
    divisor = card_value((folder / "models_global.spice").read_text(),
                         r"sw_func_rdp\s*=\s*\{sw_rdp/([\d.]+)\}")
    return {
        "is": card_value(card, r"\bis\s*=\s*'([\d.eE+-]+)\*dkispp\s*/\s*sw_func_rdp")
        * card_value(card, r"\bdkispp\s*=\s*([\d.eE+-]+)") / (sheet / divisor),
        "nf": card_value(card, r"\bnf\s*=\s*'([\d.]+)'"),
        "var": card_value(card, r"\bvar\s*=\s*([\d.]+)"),
        "vaf": card_value(card, r"\bvaf\s*=\s*'([\d.]+)\s*/"),
        "ikf": card_value(card, r"\bikf\s*=\s*([\d.eE+-]+)"),
        "eg": card_value(card, r"\beg\s*=\s*([\d.]+)"),
        "xti": card_value(card, r"\bxti\s*=\s*\{([\d.]+)\*"),
        "tref": card_value(card, r"\btref\s*=\s*([\d.]+)"),
    }


def collector_per_unit(card, veb: float, vcb: float, celsius: float) -> float:
    """Gummel-Poon's forward collector current of one kit device (ngspice's
    temperature law for is, tlev 0)."""
    kelvin, reference = celsius + 273.15, card["tref"] + 273.15
    vt = 1.380649e-23 * kelvin / 1.602176634e-19
    saturation = card["is"] * math.exp((kelvin / reference - 1) * card["eg"] / vt
                                       + card["xti"] * math.log(kelvin / reference))
    forward = saturation * (math.exp(veb / (card["nf"] * vt)) - 1)
    q1 = 1 / (1 - veb / card["var"] - vcb / card["vaf"])
    return forward / (q1 * (1 + math.sqrt(1 + 4 * forward / card["ikf"])) / 2)


def source_area(netlist: str, instance: str) -> float:
    """Source area of the schematic's ``instance``, over all of its m."""
    lines = [line for _, line in logical_lines(netlist) if line.split()[:1] == [instance]]
    assert len(lines) == 1, instance
    params = dict(word.split("=", 1) for word in lines[0].split() if "=" in word)
    return float(params["as"]) * float(params.get("m", "1"))


@pytest.fixture(scope="module")
def typical_op(kit_header, root, tmp_path_factory):
    """The rf deck's checked operating point at tt 27 C on the schematic,
    with and without the wells' elements."""
    folder = tmp_path_factory.mktemp("wells_op")
    header = kit_header(0)
    plain = parallel.merged((root / "netlist" / "lna.spice").read_text())
    runs = {}
    for name, netlist in (("with", wells.corrected(plain)), ("without", plain)):
        text = bench.deck(root / "benches" / "rf.spice", header, netlist)
        runs[name] = bench.operating_point(text, folder / name, opcheck.AWAKE)
    return runs


def collector_total(values, kind):
    return sum(value for key, value in values.items()
               if key.startswith("i:v.xdut.") and f"_{kind}_" in key and key.endswith(".vc"))


def test_pnp_current_against_the_model_card(typical_op, kit, root):
    values = typical_op["with"]
    vdd, vnp = values["v:vdd"], opcheck.block_node(values, "vnp")
    card = pnp_card(kit)
    netlist = (root / "netlist" / "lna.spice").read_text()
    # only the diffusions on vdd are forward-biased: MP's, MD's and PBB's sources
    area = sum(source_area(netlist, instance) for instance in ("XMP", "XMD", "XPBB"))
    estimate = area / 0.4624 * collector_per_unit(card, vdd - vnp, -vnp, 27.0)
    simulated = -collector_total(values, "pnp")     # Vc carries the PNP's current as negative
    _, mp, md, w = core_sizes(root)
    assert area == pytest.approx((mp + md) * 0.15 * w + 2 * 0.3625)
    assert 0.2 < vdd - vnp < 1.0 and simulated > 1e-8
    assert simulated == pytest.approx(estimate, rel=0.3)


def test_supply_current_counts_the_collector_current(typical_op):
    with_wells, without = typical_op["with"], typical_op["without"]

    def idd(values):
        return -sum(values[f"i:{supply}"] for supply in opcheck.SUPPLIES)

    collectors = -collector_total(with_wells, "pnp") + collector_total(with_wells, "npn")
    assert idd(with_wells) - idd(without) == pytest.approx(collectors, rel=0.05)
