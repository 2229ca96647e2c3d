"""iroprim.studies.sizing: the stage's closed forms against its nodal solution, the
study's conditions just either side of each bound, worst-corner picks in
both orders, and the kit facts it reads."""

import math
from dataclasses import replace

import pytest

from iroprim.sim import corners


from iroprim.studies import sizing
def result(name, **figures):
    base = dict(corner=name, iref_ua=20, idd_ma=2.0, stage_ma=1.9, out_v=0.55, gp_v=0.3,
                sink_margin_v=0.2, mp_margin_v=0.4, rf_ohm=500, av_min_db=17, av_mid_db=17,
                s11_max_db=-15, rin_mid_ohm=50, nf_max_db=4, nf_mid_db=4)
    base.update(figures)
    return sizing.CornerResult(**base)


# Closed forms against the nodal solution

def resistive(gmn=0.04, gmp=0.02, gdsn=2e-3, gdsp=1e-3, gamman=1.6, gammap=1.1):
    """A stage with every capacitance zero."""
    return {"gmn": gmn, "gdsn": gdsn, "cggn": 0.0, "cgdn": 0.0, "cddn": 0.0, "gamman": gamman,
            "gmp": gmp, "gdsp": gdsp, "cggp": 0.0, "cgdp": 0.0, "cddp": 0.0, "gammap": gammap}


def test_nodal_solution_reduces_to_the_closed_forms(monkeypatch):
    monkeypatch.setattr(sizing, "LOAD_F", 0.0)
    ss = resistive()
    gm, ro = 0.06, 1 / 3e-3
    rf = 520.0
    # CIN and CCP shorts, RB open: the closed forms' conditions
    point = sizing.response(ss, rf, 1e15, 1.0, 1.0, 1e9, 27)
    closed = sizing.closed_form(gm, ro, rf)
    assert point["zin"].real == pytest.approx(closed["rin"], rel=1e-6)
    vx_over_va = 1.0
    assert point["av"].real == pytest.approx(closed["av"] * vx_over_va, rel=1e-6)
    assert point["f"] == pytest.approx(sizing.closed_form_f(0.04, 0.02, 1.6, 1.1, ro, rf, 1e15, 27),
                                       rel=1e-6)


def test_matched_gain_is_ro_times_gm_less_gs():
    gm, ro = 0.06, 300.0
    rf = sizing.RS * (1 + gm * ro) - ro
    closed = sizing.closed_form(gm, ro, rf)
    assert closed["rin"] == pytest.approx(sizing.RS)
    assert -closed["av"] == pytest.approx(closed["av_matched"]) == pytest.approx(ro * (gm - 0.02))


def test_gain_sign_is_inverting():
    assert sizing.closed_form(0.06, 300.0, 550.0)["av"] < 0


def test_noise_factor_falls_with_gm():
    ro, rf, rb = 300.0, 550.0, 1e4
    low = sizing.closed_form_f(0.03, 0.01, 1.5, 1.1, ro, rf, rb, 27)
    high = sizing.closed_form_f(0.06, 0.02, 1.5, 1.1, ro, rf, rb, 27)
    assert 1 < high < low


def test_singular_network_raises():
    with pytest.raises(sizing.SizingError, match="singular"):
        sizing.solve([[0j, 0j], [0j, 0j]], [1, 0])


# The study's conditions, just either side of each bound

@pytest.mark.parametrize("figure, inside, outside", [
    ("gp_v", 0.201, 0.199),
    ("mp_margin_v", 0.151, 0.149),
    ("idd_ma", 2.79, 2.81),
    ("av_min_db", 15.51, 15.49),
    ("s11_max_db", -11.01, -10.99),
    ("nf_max_db", 4.79, 4.81),
])
def test_condition_just_inside_passes_and_just_outside_fails(figure, inside, outside):
    assert sizing.misses([result("tt_27"), result("ss_m20", **{figure: inside})], 0.1) == []
    found = sizing.misses([result("tt_27"), result("ss_m20", **{figure: outside})], 0.1)
    assert len(found) == 1 and "ss_m20" in found[0], found


def test_leakage_just_past_the_budget_fails():
    assert sizing.misses([result("tt_27")], 4.99) == []
    assert "leakage" in sizing.misses([result("tt_27")], 5.01)[0]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_corner_in_either_order(order):
    cases = {"a": result("a", av_min_db=16.0, gp_v=0.25), "b": result("b", av_min_db=15.6, gp_v=0.35)}
    ordered = [cases[name] for name in order]
    assert sizing.worst(ordered, "av_min_db", highest=False).corner == "b"
    assert sizing.worst(ordered, "gp_v", highest=False).corner == "a"
    assert sizing.worst(ordered, "gp_v", highest=True).corner == "b"


def test_worst_of_nothing_raises():
    with pytest.raises(sizing.SizingError):
        sizing.worst([], "gp_v", highest=False)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_choose_prefers_fewer_misses_then_margin(order):
    good = sizing.Outcome(None, [result("tt_27", av_min_db=17)], [], 0.1)
    better = sizing.Outcome(None, [result("tt_27", av_min_db=18, gp_v=0.4, mp_margin_v=0.5,
                                          idd_ma=1.5, s11_max_db=-16, nf_max_db=3.5)], [], 0.1)
    failing = sizing.Outcome(None, [result("tt_27", av_min_db=20)], ["gain"], 0.1)
    pool = [good, better]
    pool = [pool[i] for i in order] + [failing]
    assert sizing.choose(pool) is better


def test_choose_of_nothing_raises():
    with pytest.raises(sizing.SizingError):
        sizing.choose([])


# Kit facts and resistor values

@pytest.fixture(scope="module")
def limits(root):
    return corners.load(root=root)


def test_passives_follow_the_corner(kit, limits):
    typical = sizing.passives(corners.by_name(limits, "tt_27"), kit)
    high = sizing.passives(corners.by_name(limits, "ss_m20"), kit)
    low = sizing.passives(corners.by_name(limits, "ff_85"), kit)
    assert typical.sheet == 2000 and high.sheet == 2300 and low.sheet == 1700
    assert low.camimc < typical.camimc < high.camimc


def test_resistor_value_follows_the_model_tc(kit, limits):
    model = sizing.resmodel.load_body_model(kit)
    spec = sizing.ResistorSpec(0.69, 20, 1, "series")
    cold = spec.ohms(replace(sizing.passives(corners.by_name(limits, "tt_m20"), kit)), model)
    warm = spec.ohms(sizing.passives(corners.by_name(limits, "tt_27"), kit), model)
    hot = spec.ohms(sizing.passives(corners.by_name(limits, "tt_85"), kit), model)
    # the second review's case: 70.42 and 54.36 kohm from the model's tc
    assert cold == pytest.approx(70.42e3, rel=0.01)
    assert hot == pytest.approx(54.36e3, rel=0.01)
    assert hot < warm < cold


def test_resistor_for_hits_its_target(kit, limits):
    facts = sizing.passives(corners.by_name(limits, "tt_27"), kit)
    model = sizing.resmodel.load_body_model(kit)
    spec = sizing.resistor_for(550, 2.85, 4, "parallel", facts, model)
    assert spec.ohms(facts, model) == pytest.approx(550, rel=0.01)


def test_resistor_too_small_for_the_units_raises(kit, limits):
    facts = sizing.passives(corners.by_name(limits, "tt_27"), kit)
    model = sizing.resmodel.load_body_model(kit)
    with pytest.raises(sizing.SizingError, match="shorter than 0.51"):
        sizing.resistor_for(50, 0.69, 4, "parallel", facts, model)


def test_missing_kit_parameter_file_raises(tmp_path):
    with pytest.raises(sizing.SizingError, match="the kit has no"):
        sizing.kit_params(tmp_path / "parameters_res_nom.spice")


def test_mim_value_by_hand(kit, limits):
    facts = sizing.passives(corners.by_name(limits, "tt_27"), kit)
    # 25 units of 30 x 30 um: 25 (2 fF/um2 900 um2 + 0.19 fF/um 120 um)
    assert sizing.MimSpec(30, 30, 5, 5).farads(facts) == pytest.approx(45.57e-12, rel=1e-3)


def test_frequency_grid_is_ten_megahertz_steps():
    grid = sizing.frequencies(sizing.BAND)
    assert len(grid) == 61 and grid[0] == 0.4e9 and math.isclose(grid[-1], 1.0e9)


# The hand calculation against the transistor-level study bench

@pytest.fixture(scope="module")
def typical_point(kit, root, tmp_path_factory):
    import json
    from iroprim.sim import ngspice
    limits = corners.load(root=root)
    typical = corners.by_name(limits, "tt_27")
    document = json.loads((root / "design" / "sizes.json").read_text())
    candidate = sizing.candidate_from(document)
    wells = sizing.read_wells(root / "build" / "bias_study.json", [typical])
    tables = sizing.load_tables([typical], tmp_path_factory.mktemp("tables"), 1, kit, wells)["tt_27"]
    model = sizing.resmodel.load_body_model(kit)
    predicted = sizing.evaluate(candidate, typical, tables, sizing.passives(typical, kit), model)
    text = ngspice.run(sizing.bench_deck(typical, document, kit, root=root),
                       tmp_path_factory.mktemp("bench"))
    return predicted, ngspice.figures(text), document


def test_predicted_rin_within_15_percent_of_the_bench(typical_point):
    predicted, bench, _ = typical_point
    assert predicted.rin_mid_ohm == pytest.approx(bench["rin_mid_ohm"], rel=0.15)


def test_predicted_gain_within_1p5_db_of_the_bench(typical_point):
    predicted, bench, _ = typical_point
    assert abs(predicted.av_mid_db - bench["av_mid_db"]) < 1.5
    assert abs(predicted.av_min_db - bench["av_min_db"]) < 1.5


def test_predicted_nf_within_1_db_of_the_bench(typical_point):
    predicted, bench, _ = typical_point
    assert abs(predicted.nf_mid_db - bench["nf_mid_db"]) < 1.0
    assert abs(predicted.nf_max_db - bench["nf_max_db"]) < 1.0


def test_predicted_operating_point_matches_the_bench(typical_point):
    predicted, bench, _ = typical_point
    assert predicted.gp_v == pytest.approx(bench["gp_v"], abs=0.02)
    # the bench draws the stage, the sink's current and the ideal reference
    stage = bench["idd_ma"] - 2 * predicted.iref_ua / 1000
    assert predicted.stage_ma == pytest.approx(stage, rel=0.05)


def test_committed_prediction_is_this_calculation(typical_point):
    predicted, _, document = typical_point
    assert document["predicted"]["tt_27"]["av_min_db"] == pytest.approx(predicted.av_min_db, abs=1e-3)


def test_sizes_document_without_bias_raises():
    with pytest.raises(sizing.SizingError, match="lacks"):
        sizing.candidate_from({"devices": {}, "passives": {}})


# The wells the bias cell's generators make

def bias_study(tmp_path, corners_found):
    path = tmp_path / "bias_study.json"
    path.write_text(__import__("json").dumps({"corners": corners_found}))
    return path


def test_wells_are_read_at_every_corner(tmp_path, root):
    limits = corners.load(root=root)[:2]
    path = bias_study(tmp_path, {c.name: {"vpw_v": 0.41, "vnp_v": 0.52} for c in limits})
    wells = sizing.read_wells(path, limits)
    assert wells[limits[0].name] == {"vpw": 0.41, "vnp": 0.52, "mp_fbb": 0.68}


def test_a_corner_missing_from_the_bias_study_fails(tmp_path, root):
    limits = corners.load(root=root)[:2]
    path = bias_study(tmp_path, {limits[0].name: {"vpw_v": 0.41, "vnp_v": 0.52}})
    with pytest.raises(sizing.SizingError, match=f"no corner {limits[1].name}"):
        sizing.read_wells(path, limits)


@pytest.mark.parametrize("figures, message", [
    ({"vpw_v": 0.41}, "lacks"),
    ({"vpw_v": "high", "vnp_v": 0.5}, "lacks"),
    ({"vpw_v": 0.41, "vnp_v": 1.25}, "not a forward body bias"),
])
def test_garbled_wells_fail(tmp_path, root, figures, message):
    limits = corners.load(root=root)[:1]
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_wells(bias_study(tmp_path, {limits[0].name: figures}), limits)


def test_a_missing_or_broken_bias_study_fails(tmp_path, root):
    limits = corners.load(root=root)[:1]
    with pytest.raises(sizing.SizingError, match="make bias-study"):
        sizing.read_wells(tmp_path / "none.json", limits)
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(sizing.SizingError, match="not JSON"):
        sizing.read_wells(tmp_path / "bad.json", limits)


def test_only_the_default_mode_takes_the_wells():
    wells = {"wells": {"vpw": 0.413, "mp_fbb": 0.686}}
    default = sizing.Candidate("resistor", 0.18, 0.4, 0.4, 40, 80, 2, 1.8)
    other = replace(default, mn_fbb=0.0)
    assert sizing.key_set(default, wells)["mn"] == "mn_l0p15_fbb0p413"
    assert sizing.key_set(default, wells)["mp"] == "mp_l0p18_fbb0p686"
    assert sizing.key_set(other, wells) == other.keys
    assert sizing.key_set(default, {}) == default.keys


# Margins of the schematic with the model

def runs(gain_a, gain_b):
    base = {"s11_max_db": -12.0, "nf_max_db": 4.5, "idd_ma": 2.5}
    return {"sf_85": {**base, "av_min_db": gain_a}, "ff_85": {**base, "av_min_db": gain_b}}


@pytest.mark.parametrize("order", [(15.51, 15.49), (15.49, 15.51)])
def test_a_gain_just_under_its_margin_is_named_in_either_order(order):
    found = sizing.margin_misses(runs(*order))
    corner = "ff_85" if order[1] < order[0] else "sf_85"
    assert found == [f"gain 15.5 dB at {corner} (under 15.5)"]


def test_figures_just_inside_their_margins_pass():
    assert sizing.margin_misses(runs(15.5, 15.6)) == []
    past = {"sf_85": {"av_min_db": 16.0, "s11_max_db": -10.99, "nf_max_db": 4.61, "idd_ma": 2.81}}
    assert len(sizing.margin_misses(past)) == 3


# The least margin and the search over the layout's levers

def margins(**figures):
    base = {"av_min_db": 15.5, "s11_max_db": -11.0, "nf_max_db": 4.6, "idd_ma": 2.8}
    base.update(figures)
    return base


def test_every_margin_met_exactly_scores_one():
    assert sizing.margin_score({"sf_85": margins()}) == pytest.approx(1.0)


@pytest.mark.parametrize("figure, past", [("av_min_db", 14.99), ("s11_max_db", -9.99),
                                          ("nf_max_db", 5.01), ("idd_ma", 3.01)])
def test_a_figure_just_past_its_limit_scores_below_zero(figure, past):
    assert sizing.margin_score({"sf_85": margins(**{figure: past})}) < 0


@pytest.mark.parametrize("order", [(15.25, 15.4), (15.4, 15.25)])
def test_the_least_margin_is_the_worse_corner_in_either_order(order):
    runs_ = {"sf_85": margins(av_min_db=order[0]), "ff_85": margins(av_min_db=order[1])}
    # the gain's share of its 0.5 dB margin at the worse corner, 15.25 dB
    assert sizing.margin_score(runs_) == pytest.approx(0.5)


@pytest.mark.parametrize("found", [{}, {"sf_85": {"av_min_db": 16.0}},
                                   {"sf_85": margins(nf_max_db=math.nan)},
                                   {"sf_85": margins(idd_ma="2.5")}])
def test_a_missing_or_garbled_figure_fails_the_score(found):
    with pytest.raises(sizing.SizingError):
        sizing.margin_score(found)


GRID_CHOICE = sizing.Candidate("resistor", 0.18, 0.4, 0.4, 40, 80, 2, 1.8,
                               rf=sizing.ResistorSpec(2.85, 2.54, 4, "parallel"))


def scored(function):
    """An evaluate for search_levers whose gain at sf_85 is ``function`` of
    the point, every other figure at its margin target."""
    def evaluate(points):
        return [{"sf_85": margins(av_min_db=15.0 + 0.5 * function(point))} for point in points]
    return evaluate


def test_the_search_walks_to_the_best_point_and_stops():
    start = sizing.lever_start(GRID_CHOICE)
    assert start == (1, 0, 1, 2)
    # best at MN 50 fingers and RF x 1.1, each step one better
    goal = (2, 0, 3, 2)
    chosen, tried = sizing.search_levers(
        GRID_CHOICE, scored(lambda p: 1.0 - sum(abs(a - b) for a, b in zip(p, goal)) * 0.1))
    assert chosen == goal
    assert tried[0][0] == start
    assert len({point for point, _, _ in tried}) == len(tried)


def test_the_search_keeps_the_start_when_no_step_helps():
    chosen, tried = sizing.search_levers(GRID_CHOICE, scored(lambda p: 0.5))
    assert chosen == sizing.lever_start(GRID_CHOICE)
    assert len(tried) == 1 + len(sizing.neighbours(chosen))


@pytest.mark.parametrize("better", [(2, 0, 1, 2), (0, 0, 1, 2)])
def test_the_search_takes_the_better_neighbour_in_either_order(better):
    chosen, _ = sizing.search_levers(GRID_CHOICE, scored(lambda p: 0.9 if p == better else 0.5),
                                     rounds=1)
    assert chosen == better


def test_the_search_stops_after_its_rounds():
    chosen, _ = sizing.search_levers(GRID_CHOICE, scored(lambda p: 0.1 * p[2]), rounds=1)
    assert chosen == (1, 0, 2, 2)


def test_levers_set_the_candidate_and_the_mirror_diode_follows_mp():
    levered = sizing.with_levers(GRID_CHOICE, (2, 2, 3, 1))
    document = sizing.document_of(levered)
    assert document["devices"]["mn"]["fingers"] == 50
    assert document["devices"]["mp"]["w"] == document["devices"]["diode"]["w"] == 4.0
    assert document["passives"]["rf"]["length"] == pytest.approx(2.79)
    assert document["passives"]["cin"]["rows"] == 4
    assert levered.ratio == GRID_CHOICE.ratio


def test_a_start_off_the_levers_steps_fails():
    with pytest.raises(sizing.SizingError, match="not one of"):
        sizing.lever_start(replace(GRID_CHOICE, mn_fingers=45))
    with pytest.raises(sizing.SizingError, match="indices"):
        sizing.with_levers(GRID_CHOICE, (1, 0))


def test_a_diode_narrower_than_mp_fails_the_sizes(root):
    import json
    document = json.loads((root / "design" / "sizes.json").read_text())
    document["devices"]["diode"]["w"] = document["devices"]["mp"]["w"] - 1.0
    with pytest.raises(sizing.SizingError, match="mirror diode"):
        sizing.candidate_from(document)


def test_the_candidates_netlist_draws_md_at_the_diodes_width(root):
    import json
    document = sizing.document_of(sizing.with_levers(GRID_CHOICE, (1, 2, 1, 2)))
    coefficients = json.loads((root / "design" / "parasitics.json").read_text())
    text = sizing.candidate_netlist((root / "netlist" / "lna.spice").read_text(), coefficients, document)
    [md] = [line for line in text.splitlines() if line.startswith("XMD ")]
    assert " W=4 " in md


def test_the_levers_score_leaves_the_current_out_of_the_margin():
    runs_ = {"fs_85": margins(idd_ma=2.99, av_min_db=15.25)}
    assert sizing.margin_score(runs_) == pytest.approx(0.05)
    assert sizing.lever_score(runs_, {"fs_85": 2.99}) == pytest.approx(0.5)


@pytest.mark.parametrize("cap, finite", [(2.9899, False), (2.99, True)])
def test_a_point_over_the_current_cap_scores_minus_infinity(cap, finite):
    score_ = sizing.lever_score({"fs_85": margins(idd_ma=2.99)}, {"fs_85": cap})
    assert math.isfinite(score_) is finite


def test_a_corner_without_a_cap_or_current_fails():
    with pytest.raises(sizing.SizingError, match="cap"):
        sizing.lever_score({"fs_85": margins()}, {"sf_85": 3.0})
    with pytest.raises(sizing.SizingError, match="idd_ma"):
        sizing.lever_score({"fs_85": {k: v for k, v in margins().items() if k != "idd_ma"}},
                           {"fs_85": 3.0})


def test_the_search_passes_over_a_point_that_draws_more_current():
    start = sizing.lever_start(GRID_CHOICE)
    greedy = start[:2] + (start[2] + 1,) + start[3:]

    def evaluate(points):
        return [{"fs_85": margins(av_min_db=15.4 if point == greedy else 15.2,
                                  idd_ma=2.9 + sizing.IDD_SLACK_MA + 1e-4 if point == greedy else 2.9)}
                for point in points]

    chosen, tried = sizing.search_levers(GRID_CHOICE, evaluate)
    assert chosen == start
    assert dict((point, score_) for point, _, score_ in tried)[greedy] == -math.inf


def test_a_point_within_the_current_slack_stands():
    start = sizing.lever_start(GRID_CHOICE)
    step = start[:2] + (start[2] + 1,) + start[3:]

    def evaluate(points):
        return [{"fs_85": margins(av_min_db=15.4 if point == step else 15.2,
                                  idd_ma=2.9 + sizing.IDD_SLACK_MA if point == step else 2.9)}
                for point in points]

    chosen, _ = sizing.search_levers(GRID_CHOICE, evaluate, rounds=1)
    assert chosen == step


# The margins' limits, read from the limits file

LIMIT_ROWS = {"av_min_db": ("min", 15), "s11_max_db": ("max", -10), "nf_max_db": ("max", 5),
              "idd_ma": ("max", 3)}


def limits_file(tmp_path, drop=None, twice=None, unbound=None, extra=""):
    rows = []
    for figure, (bound, value) in LIMIT_ROWS.items():
        if figure == drop:
            continue
        line = "" if figure == unbound else f"{bound} = {value}\n"
        rows.append(f'[[spec]]\nname = "{figure}"\nfigure = "rf.{figure}"\n{line}')
        if figure == twice:
            rows.append(rows[-1])
    # rows over samples and stretch rows are not the corners' limits
    rows.append('[[spec]]\nname = "nf_stretch"\nfigure = "rf.nf_max_db"\nmax = 3.5\nstretch = true\n')
    rows.append('[[spec]]\nname = "gain_mc"\nfigure = "rf.av_min_db"\nmin = 14\nsamples = 30\n')
    path = tmp_path / "limits.toml"
    path.write_text("\n".join(rows) + extra)
    return path


def test_spec_limits_are_the_limits_files(root):
    assert sizing.spec_limits() == {"av_min_db": 15.0, "s11_max_db": -10.0, "nf_max_db": 5.0,
                                    "idd_ma": 3.0}
    assert sizing.LIMITS_FILE == root / "signoff" / "lna.limits.toml"


def test_spec_limits_skip_stretch_and_sample_rows(tmp_path):
    found = sizing.spec_limits(limits_file(tmp_path))
    assert found["nf_max_db"] == 5.0 and found["av_min_db"] == 15.0


@pytest.mark.parametrize("change, message", [
    ({"drop": "idd_ma"}, "no row at the corners for rf.idd_ma"),
    ({"twice": "s11_max_db"}, "two rows at the corners"),
    ({"unbound": "av_min_db"}, "has no min"),
    ({"extra": "[[spec\n"}, "limits.toml"),
])
def test_spec_limits_refuse_a_broken_file(tmp_path, change, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.spec_limits(limits_file(tmp_path, **change))


def test_spec_limits_of_a_missing_file_fail(tmp_path):
    with pytest.raises(sizing.SizingError, match="no limits file"):
        sizing.spec_limits(tmp_path / "absent.toml")
