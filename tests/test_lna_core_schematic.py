"""The core's schematic drawn with the kit's device symbols, its netlist as
xschem writes it, the core's symbol, and the study bench run at tt_27 in
plain ngspice."""

import copy
import json
import math
import re

import pytest

from iroprim.blocks import kitdevices, lna_core, schematic
from iroprim.cell import SizeError
from iroprim.checks.netlist import read_subcircuits
from iroprim.sim import corners, ngspice, resmodel

SIZES = "sizes_first.json"
BOLTZMANN = 1.380649e-23

PFET, NFET = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def expected_instances(cells):
    """The architecture, section 1.1: each device on the core's nets, with
    its count; RF's units in parallel, RB's two in series through rb_n1."""
    rf = cells["rf"]
    found = {"XMP": (PFET, ("rfout", "gp", "vdd", "vnp"), cells["mp"].fingers),
             "XMN": (NFET, ("rfout", "x", "vss", "vpw"), cells["mn"].fingers),
             "XCIN": (MIM, ("rfin", "x"), cells["cin"].units),
             "XCCP": (MIM, ("x", "gp"), cells["ccp"].units)}
    for index in range(rf.units):
        found[f"XRF_{index + 1}"] = (rf.device, ("rfout", "x", "vss"), 1)
    rb = cells["rb"]
    found["XRB_1"] = (rb.device, ("vbp", "rb_n1", "vss"), 1)
    found["XRB_2"] = (rb.device, ("rb_n1", "gp", "vss"), 1)
    return found

FIGURES = ("idd_ma", "gp_v", "vbp_v", "out_v", "x_v", "sink_margin_v", "mp_margin_v",
           "av_min_db", "av_mid_db", "s11_max_db", "rin_mid_ohm", "nf_max_db", "nf_mid_db")


@pytest.fixture(scope="module")
def sizes(cases):
    return lna_core.load_sizes(cases / SIZES)


@pytest.fixture(scope="module")
def cells(sizes, kit):
    return lna_core.role_cells(sizes, kit)


@pytest.fixture(scope="module")
def builds(cases, root, kit, tmp_path_factory):
    """Two builds of the same sizes, in two folders."""
    runs = []
    for name in ("first", "second"):
        out = tmp_path_factory.mktemp(name)
        runs.append(lna_core.build(cases / SIZES, out, root, adopt=False, kit=kit))
    return runs


@pytest.fixture(scope="module")
def netlist(builds):
    return builds[0]["netlist"].read_text()


@pytest.fixture(scope="module")
def subcircuits(netlist):
    return read_subcircuits(netlist)


def without(sizes, group, name):
    changed = copy.deepcopy(sizes)
    del changed[group][name]
    return changed


def with_value(sizes, group, name, key, value):
    changed = copy.deepcopy(sizes)
    changed[group][name][key] = value
    return changed


# Netlist of the core

def test_core_pins_in_order(subcircuits):
    assert subcircuits["lna_core"].ports == list(lna_core.PINS)


def test_every_kit_device_sits_on_the_core_nets_with_its_count(subcircuits, cells):
    assert cells["rb"].units == 2 and cells["rb"].connection == "series"
    found = {}
    for _, words in subcircuits["lna_core"].instances:
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        count = params.get("mult", params.get("MF", "1"))
        assert params.get("m", "1") == count, words
        found[plain[0]] = (plain[-1], tuple(plain[1:-1]), int(count))
    assert found == expected_instances(cells)


def test_netlist_defines_the_core_alone(subcircuits):
    assert list(subcircuits) == ["lna_core"]


def test_netlist_is_the_role_cells_circuit(netlist, cells, kit):
    """The schematic's netlist and the role cells' subcircuits placed on
    the same nets (the layout's tables) are one circuit, device for device,
    every multiplier spread out."""
    drawn = kitdevices.counted(netlist, "lna_core", kit)
    tables = kitdevices.counted(lna_core.role_netlist(cells), "lna_core", kit)
    assert drawn == tables
    assert sum(drawn.values()) == sum(len(cell.devices()) for cell in cells.values())


def test_transistors_carry_the_kits_own_nrd_and_nrs(subcircuits):
    """nrd and nrs as the kit's models default them, 0.14/w, which the
    role cells' lines and Magic's extraction leave out; written 0 they
    moved the bias cell's vbp by 1.3 mV."""
    for _, words in subcircuits["lna_core"].instances:
        params = dict(word.split("=", 1) for word in words if "=" in word)
        if "W" in params and "nrd" in params:
            assert float(params["nrd"]) == pytest.approx(0.14 / float(params["W"]), rel=1e-9)
            assert float(params["nrs"]) == pytest.approx(0.14 / float(params["W"]), rel=1e-9)


def test_schematic_places_the_kits_symbols_only(builds):
    text = builds[0]["drawn lna_core.sch"].read_text()
    symbols = set(re.findall(r"^C \{([^}]*)\}", text, re.M))
    devices = {name for name in symbols if "/" in name}
    assert devices == {"sky130_fd_pr/nfet_01v8_lvt.sym", "sky130_fd_pr/pfet_01v8.sym",
                       "sky130_fd_pr/cap_mim_m3_1.sym", "sky130_fd_pr/res_xhigh_po_2p85.sym",
                       "sky130_fd_pr/res_xhigh_po_0p69.sym"}
    assert symbols - devices == {"lab_pin.sym", "ipin.sym", "opin.sym", "iopin.sym"}
    assert "lna_core: current-reused stage with shunt feedback" in text
    assert "generated by python -m iroprim.blocks.lna_core --sizes tests/cases/sizes_first.json" in text


def test_netlist_names_its_command_and_no_folder(builds, netlist):
    first = netlist.splitlines()[0]
    assert first.startswith("* lna_core: netlisted from xschem/lna_core.sch by "
                            "python -m iroprim.blocks.lna_core --sizes tests/cases/sizes_first.json")
    for run in builds:
        text = run["netlist"].read_text() + run["bench"].read_text()
        assert "sch_path" not in text and "sym_path" not in text
        assert str(run["netlist"].parents[1]) not in text


def test_two_builds_in_two_folders_give_the_same_files(builds):
    first, second = builds
    assert first["netlist"] != second["netlist"]
    assert first["netlist"].read_bytes() == second["netlist"].read_bytes()
    assert first["bench"].read_bytes() == second["bench"].read_bytes()


# Sizes

@pytest.mark.parametrize("group,role", [("devices", "mn"), ("devices", "mp"), ("passives", "rf"),
                                        ("passives", "rb"), ("passives", "cin"), ("passives", "ccp")])
def test_missing_role_raises_naming_it(sizes, kit, group, role):
    with pytest.raises(lna_core.SizesError, match=f"sizes give no {group}.{role}$"):
        lna_core.role_cells(without(sizes, group, role), kit)


def test_missing_group_raises(sizes, kit):
    changed = copy.deepcopy(sizes)
    del changed["passives"]
    with pytest.raises(lna_core.SizesError, match="no 'passives' object"):
        lna_core.role_cells(changed, kit)


def test_missing_key_raises_naming_it(sizes, kit):
    changed = copy.deepcopy(sizes)
    del changed["devices"]["mn"]["fingers"]
    with pytest.raises(lna_core.SizesError, match="devices.mn lack 'fingers'"):
        lna_core.role_cells(changed, kit)


@pytest.mark.parametrize("value", ["40", 40.5, True, None, float("nan")])
def test_garbled_count_raises(sizes, kit, value):
    with pytest.raises(lna_core.SizesError, match="devices.mn.fingers"):
        lna_core.role_cells(with_value(sizes, "devices", "mn", "fingers", value), kit)


def test_missing_connection_raises(sizes, kit):
    with pytest.raises(lna_core.SizesError, match="passives.rf lack a 'connection'"):
        lna_core.role_cells(with_value(sizes, "passives", "rf", "connection", 2), kit)


def test_length_just_under_the_kit_minimum_raises(sizes, kit):
    with pytest.raises(SizeError, match=r"gate length 0\.14 um is under the kit's 0\.15 um"):
        lna_core.role_cells(with_value(sizes, "devices", "mn", "l", 0.14), kit)


def test_mim_side_just_over_the_kit_maximum_raises(sizes, kit):
    with pytest.raises(SizeError, match=r"MiM side w 30\.01 um is over the kit's 30 um"):
        lna_core.role_cells(with_value(sizes, "passives", "cin", "w", 30.01), kit)


def test_missing_sizes_file_raises(tmp_path):
    with pytest.raises(lna_core.SizesError, match="no sizes file"):
        lna_core.load_sizes(tmp_path / "sizes.json")


def test_garbled_sizes_file_raises(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text('{"devices": {"mn": {"w": 5,')
    with pytest.raises(lna_core.SizesError, match="is not JSON"):
        lna_core.load_sizes(path)
    path.write_text("[1, 2]")
    with pytest.raises(lna_core.SizesError, match="holds no JSON object"):
        lna_core.load_sizes(path)


def test_study_params(sizes):
    assert lna_core.study_params(sizes, "tt_27") == (
        ".param sink_w=5 sink_l=0.5 sink_nf=2\n"
        ".param diode_w=5 diode_l=0.18 diode_nf=2\n"
        ".param iref=55u vpw=0.4 vnp=0.8\n")


def test_study_params_without_the_corner_current_raises(sizes):
    with pytest.raises(lna_core.SizesError, match="no current at ss_m20"):
        lna_core.study_params(sizes, "ss_m20")


def test_study_params_without_the_sink_raises(sizes):
    with pytest.raises(lna_core.SizesError, match="no devices.sink"):
        lna_core.study_params(without(sizes, "devices", "sink"), "tt_27")


# xschem

def test_missing_symbol_fails_the_netlist(tmp_path, kit):
    broken = tmp_path / "broken.sch"
    broken.write_text("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                      "C {no_such_cell.sym} 0 0 0 0 {name=x1}\n")
    with pytest.raises(schematic.XschemError):
        schematic.run_xschem(broken, tmp_path / "out", "broken.spice", kit, True, tmp_path / "home")


def test_missing_schematic_fails(tmp_path, kit):
    with pytest.raises(schematic.XschemError, match="no schematic"):
        schematic.run_xschem(tmp_path / "none.sch", tmp_path / "out", "none.spice", kit, True,
                             tmp_path / "home")


def test_sizes_file_without_a_role_fails_the_command(tmp_path, cases, root, capsys):
    sizes = json.loads((cases / SIZES).read_text())
    del sizes["passives"]["ccp"]
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(sizes))
    code = lna_core.main(["--sizes", str(path), "--out", str(tmp_path / "out"),
                          "--root", str(root), "--scratch"])
    assert code == 1
    assert "sizes give no passives.ccp" in capsys.readouterr().err


# Study bench

def test_bench_is_a_plain_deck_without_models_or_core(builds):
    lines = builds[0]["bench"].read_text().splitlines()
    assert lines[0].startswith("* LNA core study bench")
    assert lines[-1] == ".end"
    for line in lines:
        assert not re.match(r"\s*\.(include|lib|subckt)\b", line, re.I), line
    assert "xcore vdd 0 rfin rfout vbp gp x vpw vnp lna_core" in lines
    assert sum(1 for line in lines if re.match(r"I\w*\s", line)) == 1


@pytest.fixture(scope="module")
def study(builds, sizes, kit, root, tmp_path_factory):
    corner = corners.by_name(corners.load(root=root), "tt_27")
    deck = (corners.header(corner, kit, before_models=resmodel.wrappers(kit))
            + f".include {builds[0]['netlist']}\n"
            + lna_core.study_params(sizes, "tt_27")
            + builds[0]["bench"].read_text())
    text = ngspice.run(deck, tmp_path_factory.mktemp("study"))
    return ngspice.figures(text)


def test_study_prints_every_figure_finite(study):
    values = ngspice.need(study, *FIGURES)
    assert all(math.isfinite(value) for value in values)


def test_study_worst_figures_bound_the_mid_band_ones(study):
    assert study["av_min_db"] <= study["av_mid_db"]
    assert study["nf_max_db"] >= study["nf_mid_db"]


def test_study_bias_nodes_agree(study):
    # MN is diode-connected through RF at DC, and no DC flows in RB
    assert study["x_v"] == pytest.approx(study["out_v"], abs=1e-3)
    assert study["gp_v"] == pytest.approx(study["vbp_v"], abs=1e-3)
    assert 0 < study["idd_ma"] < 10


@pytest.mark.parametrize("temp", [-20, 27, 85])
def test_source_resistor_noise_is_at_290_kelvin(builds, temp, tmp_path):
    line = next(line for line in builds[0]["bench"].read_text().splitlines()
                if line.lower().startswith("rsrc "))
    deck = "\n".join(["* source resistor noise", "Vsrc src 0 dc 0 ac 1", line, "Cload rfin 0 1p",
                      f".temp {temp}", ".control", "noise v(rfin) Vsrc lin 3 1e6 1e7", "setplot noise1",
                      f"let kelvin = inoise_spectrum[0] * inoise_spectrum[0] / (4 * {BOLTZMANN} * 50)",
                      'echo "kelvin = $&kelvin"', ".endc", ".end"]) + "\n"
    kelvin, = ngspice.need(ngspice.figures(ngspice.run(deck, tmp_path / "noise")), "kelvin")
    assert kelvin == pytest.approx(290, rel=0.005)
