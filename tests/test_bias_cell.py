"""The bias cell's schematic drawn with the kit's device symbols and netlisted
by xschem, its symbol, and its study bench: the start-up judgement, the
checks on each state, and real runs."""

import math
import re

import pytest

from iroprim.blocks import kitdevices, lna_bias
from iroprim.checks.netlist import read_subcircuits
from iroprim.sim import corners, ngspice

FIGURES_CASE = "bias_figures_tt_27.txt"


@pytest.fixture(scope="module")
def builds(root, kit, tmp_path_factory):
    """Two builds of the cell, in two folders."""
    return [lna_bias.build(tmp_path_factory.mktemp(name), root, adopt=False, kit=kit)
            for name in ("first", "second")]


@pytest.fixture(scope="module")
def netlist(builds):
    return builds[0]["netlist"].read_text()


@pytest.fixture(scope="module")
def subcircuits(netlist):
    return read_subcircuits(netlist)


@pytest.fixture(scope="module")
def figures_text(cases):
    return (cases / FIGURES_CASE).read_text()


def replaced(text, name, value):
    changed, count = re.subn(rf"^{name} = .*$", f"{name} = {value}", text, flags=re.M)
    assert count == 1, name
    return changed


def judged(**values):
    """The start-up figures alone, as a dict for started() and settled()."""
    found = {"start_idd_ma": 1.0, "idd_ma": 2.0, "start_a_v": 0.5, "start_a_pp_v": 0.0}
    found.update(values)
    return found


# Netlist of the cell

def test_cell_pins_in_order(subcircuits):
    assert subcircuits["lna_bias"].ports == ["vdd", "vss", "pd", "fbb_en", "vbp", "gp", "vpw", "vnp"]
    assert subcircuits["lna_bias"].ports == list(lna_bias.PINS)


def test_xschem_netlist_is_the_library_circuit(netlist, kit):
    """The schematic's netlist and the role cells' subcircuits placed on
    the nets table (lna_bias.netlist, the layout's tables) are one circuit,
    device for device, every multiplier spread out, each terminal in order."""
    drawn = kitdevices.counted(netlist, "lna_bias", kit)
    library = kitdevices.counted(lna_bias.netlist(kit), "lna_bias", kit)
    assert sum(library.values()) > 0
    assert drawn == library


def test_netlist_defines_the_cell_alone_of_kit_devices(subcircuits):
    assert list(subcircuits) == ["lna_bias"]
    for _, words in subcircuits["lna_bias"].instances:
        model = [word for word in words if "=" not in word][-1]
        assert model in kitdevices.SYMBOLS, words


def test_each_role_has_its_own_symbols(subcircuits, kit):
    """Every role of the tables is drawn, its instances named after it."""
    names = [words[0] for _, words in subcircuits["lna_bias"].instances]
    assert len(set(names)) == len(names)
    for role in lna_bias.role_cells(kit):
        assert any(name == f"X{role.upper()}" or name.startswith(f"X{role.upper()}_")
                   for name in names), role


def test_netlist_names_its_command_and_no_folder(builds, netlist):
    assert netlist.splitlines()[0] == (
        "* lna_bias: netlisted from xschem/lna_bias.sch by python -m iroprim.blocks.lna_bias")
    for run in builds:
        text = run["netlist"].read_text() + run["bench"].read_text()
        assert "sch_path" not in text and "sym_path" not in text
        assert str(run["netlist"].parents[1]) not in text
        assert not re.search(r"^\s*\.(include|lib)\b", text, re.M | re.I)


def test_two_builds_in_two_folders_give_the_same_files(builds):
    first, second = builds
    assert first["netlist"] != second["netlist"]
    assert first["netlist"].read_bytes() == second["netlist"].read_bytes()
    assert first["bench"].read_bytes() == second["bench"].read_bytes()


def test_schematic_groups_every_role_once(kit):
    placed = [role for group in lna_bias.GROUPS for role in group.roles]
    assert sorted(placed) == sorted(lna_bias.role_cells(kit))


def test_schematic_missing_a_role_raises(kit):
    cells = lna_bias.role_cells(kit)
    del cells["rz"]
    with pytest.raises(ValueError, match="roles"):
        lna_bias.drawing(cells, "note")


# Study bench

def test_bench_is_a_plain_deck_placing_both_cells(builds):
    lines = builds[0]["bench"].read_text().splitlines()
    assert lines[0].startswith("* LNA bias study bench")
    assert lines[-1] == ".end"
    for line in lines:
        assert not re.match(r"\s*\.(include|lib|subckt)\b", line, re.I), line
    assert "xbias vdd 0 pd fbb_en vbp gp vpw vnp lna_bias" in lines
    assert "xcore vdd 0 rfin rfout vbp gp x vpw vnp lna_core" in lines
    assert "Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})" in lines
    assert "Rsrc src rfin 50 temp=-10.15 m=1" in lines
    assert "CL rfout 0 200f m=1" in lines
    assert "set num_threads=1" in lines


def test_missing_bench_fails(tmp_path, kit, root):
    corner = corners.by_name(corners.load(root=root), "tt_27")
    with pytest.raises(lna_bias.StudyError, match="no .*bias_study.spice"):
        lna_bias.bench_deck(corner, kit, root, bench=tmp_path / "bias_study.spice")


def test_bench_without_title_fails(tmp_path, kit, root):
    corner = corners.by_name(corners.load(root=root), "tt_27")
    bench = tmp_path / "bias_study.spice"
    bench.write_text("Vdd vdd 0 1.2\n.end\n")
    with pytest.raises(lna_bias.StudyError, match="title line"):
        lna_bias.bench_deck(corner, kit, root, bench=bench)


# Start-up judgement

def test_started_at_half_the_current():
    assert lna_bias.started(judged(start_idd_ma=1.0, idd_ma=2.0))
    assert lna_bias.started(judged(start_idd_ma=1.0 + 1e-6, idd_ma=2.0))


def test_not_started_just_under_half_the_current():
    assert not lna_bias.started(judged(start_idd_ma=1.0 - 1e-6, idd_ma=2.0))


def test_started_just_over_0v3_on_a():
    assert lna_bias.started(judged(start_a_v=0.3 + 1e-6))


@pytest.mark.parametrize("a", [0.3, 0.3 - 1e-6])
def test_not_started_at_or_under_0v3_on_a(a):
    assert not lna_bias.started(judged(start_a_v=a))


def test_settled_just_under_10mv_swing():
    assert lna_bias.settled(judged(start_a_pp_v=0.01 - 1e-6))


@pytest.mark.parametrize("swing", [0.01, 0.01 + 1e-6])
def test_not_settled_at_or_over_10mv_swing(swing):
    assert not lna_bias.settled(judged(start_a_pp_v=swing))


def test_started_without_a_figure_raises():
    found = judged()
    del found["start_a_v"]
    with pytest.raises(ngspice.SimulationError, match="start_a_v"):
        lna_bias.started(found)


def test_started_with_a_non_finite_figure_raises():
    with pytest.raises(lna_bias.StudyError, match="start_idd_ma is nan"):
        lna_bias.started(judged(start_idd_ma=math.nan))


# Checks on each state, on the figure lines of a real run

def test_judge_reads_the_case(figures_text):
    found = lna_bias.judge(figures_text, 1.2)
    assert found["started"] and found["settled"]
    assert found["idd_ma"] == pytest.approx(1.58351)
    assert found["ipd_ua"] == pytest.approx(0.000924587)


@pytest.mark.parametrize("name", lna_bias.FIGURES)
def test_judge_without_a_figure_raises(figures_text, name):
    text = re.sub(rf"^{name} = .*\n", "", figures_text, flags=re.M)
    with pytest.raises(lna_bias.StudyError, match=f"printed no {name}"):
        lna_bias.judge(text, 1.2)


@pytest.mark.parametrize("value", ["1.2.3", "", "nan", "0.5 V"])
def test_judge_with_a_garbled_figure_raises(figures_text, value):
    with pytest.raises(lna_bias.StudyError, match="printed no idd_ma"):
        lna_bias.judge(replaced(figures_text, "idd_ma", value), 1.2)


def test_judge_with_a_figure_printed_twice_raises(figures_text):
    with pytest.raises(lna_bias.StudyError, match="vpw_v printed twice"):
        lna_bias.judge(figures_text + "vpw_v = 0.4\n", 1.2)


def test_judge_with_an_infinite_figure_raises(figures_text):
    with pytest.raises(lna_bias.StudyError, match="not finite: gp_v"):
        lna_bias.judge(replaced(figures_text, "gp_v", "1e999"), 1.2)


def test_judge_with_a_state_reading_a_stale_plot_raises(figures_text):
    with pytest.raises(lna_bias.StudyError, match="states share a plot"):
        lna_bias.judge(replaced(figures_text, "plot_nofbb", "op1"), 1.2)


def test_judge_without_a_plot_name_raises(figures_text):
    with pytest.raises(lna_bias.StudyError, match="no plot name for pd"):
        lna_bias.judge(re.sub(r"^plot_pd = .*\n", "", figures_text, flags=re.M), 1.2)


@pytest.mark.parametrize("name", ["idd_ma", "idd_nofbb_ma", "ipd_ua"])
def test_judge_with_no_supply_current_raises(figures_text, name):
    with pytest.raises(lna_bias.StudyError, match=f"{name} is 0"):
        lna_bias.judge(replaced(figures_text, name, "0"), 1.2)


def test_judge_with_power_down_drawing_the_awake_current_raises(figures_text):
    with pytest.raises(lna_bias.StudyError, match="no less than awake"):
        lna_bias.judge(replaced(figures_text, "ipd_ua", "2000"), 1.2)


def test_judge_with_fbb_en_low_leaving_vpw_raises(figures_text):
    # fbb_en low must move vpw by at least 0.1 V: just short of that fails
    text = replaced(figures_text, "vpw_nofbb_v", f"{0.420268 - 0.1 + 1e-4:.6f}")
    with pytest.raises(lna_bias.StudyError, match="vpw reads"):
        lna_bias.judge(text, 1.2)
    text = replaced(figures_text, "vpw_nofbb_v", f"{0.420268 - 0.1 - 1e-4:.6f}")
    assert lna_bias.judge(text, 1.2)["vpw_nofbb_v"] < 0.33


def test_judge_with_fbb_en_low_leaving_vnp_raises(figures_text):
    text = replaced(figures_text, "vnp_nofbb_v", f"{0.671952 + 0.1 - 1e-4:.6f}")
    with pytest.raises(lna_bias.StudyError, match="vnp reads"):
        lna_bias.judge(text, 1.2)


def test_judge_with_vnp_over_vdd_raises(figures_text):
    with pytest.raises(lna_bias.StudyError, match="over vdd"):
        lna_bias.judge(replaced(figures_text, "vnp_nofbb_v", "1.31"), 1.2)


# Worst corner of the table

@pytest.mark.parametrize("order", [("ff_85", "sf_m20"), ("sf_m20", "ff_85")])
def test_worst_picks_the_highest_and_lowest_in_either_order(order):
    values = {"ff_85": {"ipd_ua": 0.15, "gp_v": 0.69}, "sf_m20": {"ipd_ua": 0.0002, "gp_v": 0.32}}
    results = {name: values[name] for name in order}
    assert lna_bias.worst(results, "ipd_ua", highest=True) == ("ff_85", 0.15)
    assert lna_bias.worst(results, "gp_v", highest=False) == ("sf_m20", 0.32)


def test_table_marks_each_corner_and_lists_misses(figures_text):
    found = lna_bias.judge(figures_text, 1.2)
    cold = dict(found, started=False)
    text = lna_bias.table({"tt_27": found, "sf_m20": cold}, {"tt_27": 20.04, "sf_m20": 14.753})
    rows = {line.split()[0]: line.split() for line in text.splitlines()[1:3]}
    names = ["corner"] + [name for name, _ in lna_bias.COLUMNS]
    assert rows["tt_27"][names.index("started")] == "yes"
    assert rows["sf_m20"][names.index("started")] == "no"
    assert rows["sf_m20"][names.index("settled")] == "yes"
    assert rows["tt_27"][names.index("law_ua")] == "20.040"
    assert rows["sf_m20"][names.index("law_ua")] == "14.753"
    assert "not started: sf_m20" in text
    assert "not settled: none" in text


def test_law_currents_read_every_corner(cases):
    sizes = lna_bias.load_sizes(cases / "sizes_first.json")
    assert lna_bias.law_currents(sizes, ["tt_27"]) == {"tt_27": 55.0}


@pytest.mark.parametrize("sizes,message", [
    ({}, "no bias.iref_ua"),
    ({"bias": {"iref_ua": {"tt_27": 20.0}}}, "no current at ss_m20"),
    ({"bias": {"iref_ua": {"tt_27": 20.0, "ss_m20": "16"}}}, "no current at ss_m20"),
    ({"bias": {"iref_ua": {"tt_27": 20.0, "ss_m20": math.nan}}}, "no current at ss_m20"),
])
def test_law_currents_missing_or_garbled_raise(sizes, message):
    with pytest.raises(lna_bias.StudyError, match=message):
        lna_bias.law_currents(sizes, ["tt_27", "ss_m20"])


def test_worst_of_no_corner_raises():
    with pytest.raises(lna_bias.StudyError, match="no corner results"):
        lna_bias.worst({}, "idd_ma", highest=True)


# Real runs

@pytest.fixture(scope="module")
def runs(builds, root, kit, tmp_path_factory):
    every = corners.load(root=root)
    found = {}
    for name in ("tt_27", "sf_m20", "ff_85"):
        found[name] = lna_bias.run_corner(
            corners.by_name(every, name), kit, tmp_path_factory.mktemp(name), root=root,
            bench=builds[0]["bench"], bias=builds[0]["netlist"])
    return found


@pytest.mark.parametrize("corner", ["tt_27", "sf_m20"])
def test_reference_starts_and_settles(runs, corner):
    found = runs[corner]
    assert found["started"], found
    assert found["settled"], found


@pytest.mark.parametrize("corner", ["tt_27", "sf_m20"])
def test_ramp_ends_at_the_awake_op(runs, corner):
    found = runs[corner]
    assert found["start_idd_ma"] == pytest.approx(found["idd_ma"], rel=0.01)
    for name in ("gp_v", "vpw_v", "vnp_v"):
        assert found[f"start_{name}"] == pytest.approx(found[name], abs=0.01), name


def test_supply_current_is_the_mirror_of_the_sink_at_tt_27(runs):
    # hand check: MP is 40 times MD (80 fingers to 2) at one length and
    # n-well, so the stage draws 40 times the sink, less MP's channel-length
    # modulation; MD carries the sink, P0, P2, P3 and M3 M1's current each,
    # P1 P1_RATIO times it and P4 ND_FEED times it (BRANCHES in all), M1's
    # current being the sink's over SINK_GAIN
    found = runs["tt_27"]
    sink_ma = found["sink_ua"] * 1e-3
    hand = sink_ma * (40 + 1 + lna_bias.BRANCHES / lna_bias.SINK_GAIN)
    assert found["idd_ma"] == pytest.approx(hand, rel=0.1)


def test_power_down_current_at_ff_85_is_under_the_specification(runs):
    # the specification, Specification: power-down current at most 5 uA
    assert 0 < runs["ff_85"]["ipd_ua"] < 5.0


# MD, the core mirror's diode, from the sizes

def test_md_and_gps_clamp_are_drawn_at_the_sizes_mirror_diode(kit, root):
    import json
    sizes = json.loads((root / "design" / "sizes.json").read_text())
    sizes["devices"]["diode"].update(w=4.0, fingers=2)
    cells = lna_bias.role_cells(kit, sizes)
    md = cells["md"]
    assert (float(md.params["w"]), md.params["fingers"]) == (4.0, 2)
    # gp's clamp is a copy of MD, so it clamps gp at MD's density
    assert {key: cells["clg"].params[key] for key in ("w", "l", "fingers")} == \
        {key: md.params[key] for key in ("w", "l", "fingers")}


@pytest.mark.parametrize("diode, message", [(None, "devices.diode"), ({"w": 4.0, "l": 0.18}, "fingers"),
                                            ({"w": 4.0, "l": 0.18, "fingers": 1.5}, "fingers"),
                                            ({"w": 4.0, "l": 0.18, "fingers": 0}, "0 fingers"),
                                            ({"w": "4", "l": 0.18, "fingers": 2}, "w")])
def test_a_missing_or_garbled_mirror_diode_fails(diode, message):
    sizes = {"devices": {} if diode is None else {"diode": diode}}
    with pytest.raises(lna_bias.SizesError, match=message):
        lna_bias.mirror_diode(sizes)
