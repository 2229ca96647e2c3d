"""cace/characterise.py: the datasheet from the limits file, the inputs, the
figures of one simulation and the report of a run."""

import importlib.util
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from iroprim.sim import corners, measure

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("lna_characterise", ROOT / "cace" / "characterise.py")
characterise = importlib.util.module_from_spec(_spec)
sys.modules[_spec.name] = characterise
_spec.loader.exec_module(characterise)
CaceError = characterise.CaceError


@pytest.fixture(scope="module")
def rows():
    return characterise.corner_rows(characterise.read_limits(ROOT))


@pytest.fixture(scope="module")
def assigned(rows):
    return characterise.assign(rows, ROOT)


@pytest.fixture(scope="module")
def corner_list():
    return corners.load(root=ROOT)


def row(name="s11", minimum=None, maximum=-10.0, stretch=False):
    return characterise.Row(name, "rf", "s11_max_db", "dB", minimum, maximum, stretch, "")


# Datasheet and templates

def test_committed_datasheet_and_templates_are_current():
    assert characterise.stale(ROOT) == []


def test_rows_sit_under_the_deck_that_prints_them(assigned, rows):
    names = {name: [r.name for r in held] for name, held in assigned.items()}
    assert names["sparameters"] == ["s11", "gain", "s11_wide", "gain_wide"]
    assert names["noise"] == ["nf", "idd", "nf_stretch", "nf_wide"]
    assert names["powerdown"] == ["ipd"] and names["wake"] == ["wake"]
    assert names["iip3"] == ["iip3"] and names["ac"] == ["s11_ac", "gain_ac"]
    assert [r.name for r in characterise.left_out(rows)] == ["area"]
    assert not any(r.name.endswith("_mc") for r in rows)


def test_stretch_rows_gate_nothing_in_the_datasheet(assigned, corner_list):
    text = characterise.datasheet(assigned, corner_list, "sky130A")
    nf_stretch = text[text.index("      nf_stretch:"):text.index("      nf_wide:")]
    assert "value: 3.5" in nf_stretch and "fail: false" in nf_stretch
    nf = text[text.index("      nf:"):text.index("      idd:")]
    assert "value: 5" in nf and "fail: true" in nf
    assert "enumerate: [tt, ss, ff, sf, fs]" in text and "enumerate: [27, -20, 85]" in text


def test_template_escapes_braces_for_xschem():
    text = characterise.template(characterise.parameter("wake"))
    assert "CACE\\{corner\\}" in text and "CACE\\{DUT_path\\}" in text
    assert "build/cace/benches/wake.spice" in text and "CACE{" not in text


@pytest.mark.parametrize("unit, value, expected", [
    ("dB", -10.0, -10.0), ("dBm", -7.0, -7.0), ("mA", 3.0, 3e-3), ("uA", 5.0, 5e-6),
    ("ns", 500.0, 5e-7)])
def test_si_scales_as_cace_reads_the_unit(unit, value, expected):
    assert characterise.si(value, unit) == pytest.approx(expected)


def test_unknown_unit_raises():
    with pytest.raises(CaceError, match="furlong"):
        characterise.si(1.0, "furlong")


@pytest.mark.parametrize("entry, message", [
    ({"name": "x", "figure": "rf.a", "unit": "dB"}, "neither min nor max"),
    ({"name": "x", "figure": "rf.a", "max": 1}, "lacks"),
    ({"name": "x", "figure": "nodot", "unit": "dB", "max": 1}, "BENCH.NAME"),
])
def test_bad_row_raises(entry, message):
    with pytest.raises(CaceError, match=message):
        characterise.corner_rows({"spec": [entry]})


def test_limits_without_corner_rows_raise():
    with pytest.raises(CaceError, match="no row"):
        characterise.corner_rows({"spec": [{"name": "x", "figure": "rf.a", "unit": "dB",
                                            "max": 1, "samples": 30}]})


def test_garbled_limits_file_raises(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "lna.limits.toml").write_text("[[spec\n")
    with pytest.raises(CaceError):
        characterise.read_limits(tmp_path)
    with pytest.raises(CaceError, match="no limits file"):
        characterise.read_limits(tmp_path / "none")


# Conditions

def test_conditions_span_the_locked_corners(corner_list):
    processes, temps, vdd = characterise.conditions(corner_list)
    assert processes == ["tt", "ss", "ff", "sf", "fs"] and temps == [27, -20, 85] and vdd == 1.2


def test_a_missing_corner_raises(corner_list):
    with pytest.raises(CaceError, match="every process at every temperature"):
        characterise.conditions(corner_list[:-1])


def test_two_supplies_raise(corner_list):
    other = corners.Corner("tt_27_low", "tt", 1.1, 27)
    with pytest.raises(CaceError, match="supplies"):
        characterise.conditions([*corner_list, other])


def test_passives_set_two_ways_in_one_process_raise(corner_list):
    changed = [corners.Corner(c.name, c.process, c.vdd, c.temp, "high", "high")
               if c.name == "tt_85" else c for c in corner_list]
    with pytest.raises(CaceError, match="process tt"):
        characterise.conditions(changed)


# Decks and rows

def test_a_row_no_deck_prints_raises(rows):
    extra = characterise.Row("noisy", "rf", "nf_min_db", "dB", None, 5.0, False, "")
    with pytest.raises(CaceError, match="no deck of bench rf gives nf_min_db"):
        characterise.assign([*rows, extra], ROOT)


def test_a_row_two_decks_print_raises(rows, monkeypatch):
    twice = (*characterise.PARAMETERS,
             characterise.Parameter("again", "rf", "benches/rf.spice", "again"))
    monkeypatch.setattr(characterise, "PARAMETERS", twice)
    with pytest.raises(CaceError, match="sparameters and again"):
        characterise.assign(rows, ROOT)


def test_ports_in_the_decks_order_pass():
    characterise.check_ports(".subckt lna vdd vss rfin rfout pd fbb_en\n.ends\n")


@pytest.mark.parametrize("netlist, message", [
    (".subckt lna vss vdd rfin rfout pd fbb_en\n.ends\n", "ports are vss vdd"),
    (".subckt lna vdd vss rfin rfout pd\n.ends\n", "ports are"),
    (".subckt lna_core a b\n.ends\n", "no .subckt lna"),
])
def test_ports_out_of_order_or_missing_raise(netlist, message):
    with pytest.raises(CaceError, match=message):
        characterise.check_ports(netlist)


def test_deck_names_probes_as_the_flat_extraction_does():
    flat = ".subckt lna vdd vss rfin rfout pd fbb_en\n.ends lna\n"
    text = characterise.deck(ROOT / "benches/wake.spice", flat)
    assert "xdut.xbias_pre" in text and "xdut.xbias.pre" not in text
    assert ".subckt lna " not in text and text.startswith("* wake bench of lna")
    held = flat + ".subckt lna_bias a b\n.ends\n"
    assert "xdut.xbias.pre" in characterise.deck(ROOT / "benches/wake.spice", held)


def test_models_carry_the_correction_and_leave_conditions_to_the_template(kit, corner_list):
    corner = corners.by_name(corner_list, "ss_m20")
    text = characterise.models(corner, kit)
    assert text.startswith("* models of process ss, res high, cap high")
    assert text.index(".subckt sky130_fd_pr__res_xhigh_po_0p35") < text.index("models_global.spice")
    assert ".temp" not in text and ".param vdd" not in text


# Figures of one simulation

FIGURES_PRINTED = "av_min_db = 16.1\ns11_max_db = -15.7\nav_min_db_wide = 11.2\ns11_max_db_wide = -5.4\n"


def simulation(tmp_path, stdout=FIGURES_PRINTED, name="sparameters", stderr=None):
    folder = tmp_path / "run_00"
    folder.mkdir()
    if stdout is not None:
        (folder / "ngspice_stdout.out").write_text(stdout)
    if stderr is not None:
        (folder / "ngspice_stderr.out").write_text(stderr)
    return {"filename": name, "simpath": str(folder), "root": str(ROOT), "corner": "ss",
            "temperature": "-20"}


def test_postprocess_gives_each_row_in_si_and_keeps_the_log(tmp_path):
    found = characterise.postprocess({}, simulation(tmp_path))
    assert found == {"s11": [-15.7], "gain": [16.1], "s11_wide": [-5.4], "gain_wide": [11.2]}
    assert (tmp_path / "run_00" / measure.LOG).read_text() == FIGURES_PRINTED


def test_postprocess_scales_currents(tmp_path):
    found = characterise.postprocess({}, simulation(tmp_path, "ipd_ua = 0.25\n", "powerdown"))
    assert found["ipd"] == [pytest.approx(0.25e-6)]


@pytest.mark.parametrize("stdout, stderr, message", [
    (None, None, "no output"),
    (FIGURES_PRINTED, "Error: unknown subckt: xdut\n", "ngspice: Error"),
    (FIGURES_PRINTED.replace("16.1", "nan"), None, "av_min_db"),
    (FIGURES_PRINTED + "s11_max_db = -15.7\n", None, "twice"),
    ("doAnalyses: TRAN:  Timestep too small\n" + FIGURES_PRINTED, None, "ngspice"),
])
def test_postprocess_missing_or_garbled_output_raises(tmp_path, stdout, stderr, message):
    with pytest.raises((CaceError, characterise.ngspice.SimulationError), match=message):
        characterise.postprocess({}, simulation(tmp_path, stdout, stderr=stderr))


def test_wake_without_its_waveform_raises(tmp_path):
    printed = "vdd_v = 1.2\nav_ac_db = 16\ntone_hz = 5e8\nwindow_ns = 1500\nshort_window_ns = 1000\n"
    with pytest.raises(measure.MeasureError, match="wake_wave.txt"):
        characterise.postprocess({}, simulation(tmp_path, printed, "wake"))


def test_postprocess_without_its_conditions_raises(tmp_path):
    conditions = simulation(tmp_path)
    del conditions["simpath"]
    with pytest.raises(CaceError, match="simpath"):
        characterise.postprocess({}, conditions)


# Judging and collecting a run

@pytest.mark.parametrize("value, expected", [(-10.0, True), (-9.999, False), (-25.0, True)])
def test_a_maximum_just_past_its_limit_is_missed(value, expected):
    assert characterise.met(row(), value) is expected


def test_a_figure_of_exactly_zero_is_judged():
    # CACE 2.13.0 lets a parameter pass when a failing limit's worst value is 0.0
    assert characterise.met(row(maximum=-1.0), 0.0) is False
    assert characterise.met(row("gain", 1.0, None), 0.0) is False


@pytest.mark.parametrize("ours, theirs, expected", [
    (16.2586, 16.2537, True), (16.2588, 16.2537, False), (16.2486, 16.2537, False),
    (16.2487, 16.2537, True), (216.004, 216.0, True), (216.006, 216.0, False),
    (0.0042630, 0.0042589, True), (0.0042640, 0.0042589, False),
])
def test_cace_agrees_with_signoff_within_the_printed_precision(ours, theirs, expected):
    assert characterise.agree(ours, theirs) is expected


@pytest.mark.parametrize("value, expected", [(15.0, True), (14.999, False)])
def test_a_minimum_just_past_its_limit_is_missed(value, expected):
    assert characterise.met(row("gain", 15.0, None), value) is expected


def test_stretch_status_says_so():
    assert characterise.status(row(stretch=True), -5.0) == "missed (stretch)"
    assert characterise.status(row(), -12.0) == "met"


@pytest.mark.parametrize("values", [{"tt_27": -15.0, "ss_85": -11.0},
                                    {"ss_85": -11.0, "tt_27": -15.0}])
def test_worst_of_a_maximum_is_the_greatest_in_either_order(values):
    assert characterise.worst(row(), values) == ("ss_85", -11.0)


@pytest.mark.parametrize("values", [{"tt_27": 16.0, "sf_85": 15.1},
                                    {"sf_85": 15.1, "tt_27": 16.0}])
def test_worst_of_a_minimum_is_the_least_in_either_order(values):
    assert characterise.worst(row("gain", 15.0, None), values) == ("sf_85", 15.1)


def test_worst_of_nothing_raises():
    with pytest.raises(CaceError, match="no figure"):
        characterise.worst(row(), {})


def binding_value(r):
    return r.minimum + 1 if r.minimum is not None else r.maximum - 1


def write_run(root, assigned, corner_list, value=binding_value, runs=characterise.RUNS):
    """A CACE run folder: each simulation's filled-in template, and the figures
    that the faked simulation_figures below reads in place of ngspice's log."""
    run = root / runs / "RUN_2026-12-24_08-00-00"
    for name, held in assigned.items():
        for index, corner in enumerate(corner_list):
            folder = run / "parameters" / name / f"run_{index:02d}"
            folder.mkdir(parents=True)
            (folder / f"{name}.sch").write_text(
                f'C {{code_shown.sym}} 0 0 0 0 {{name=conditions value="* {name} at '
                f'{corner.process}, {corner.temp:g} C, 1.2 V: deck in {folder}\n"}}\n')
            (folder / "fake.json").write_text(json.dumps({r.figure: value(r) for r in held}))
    return run


@pytest.fixture
def fake_figures(monkeypatch):
    def read(folder, entry):
        path = folder / "fake.json"
        if not path.is_file():
            raise CaceError(f"ngspice left no output in {folder}")
        return json.loads(path.read_text())
    monkeypatch.setattr(characterise, "simulation_figures", read)


def test_collect_reads_every_row_at_every_corner(tmp_path, assigned, corner_list, fake_figures):
    run = write_run(tmp_path, assigned, corner_list)
    values, errors = characterise.collect(run, assigned, corner_list)
    assert set(values["wake"]) == {c.name for c in corner_list}
    assert values["s11"]["fs_85"] == -11.0 and all(not e for e in errors.values())


def test_collect_keeps_why_a_run_gave_no_figure(tmp_path, assigned, corner_list, fake_figures):
    run = write_run(tmp_path, assigned, corner_list)
    (run / "parameters" / "iip3" / "run_04" / "fake.json").unlink()
    shutil.rmtree(run / "parameters" / "wake" / "run_03")
    values, errors = characterise.collect(run, assigned, corner_list)
    assert "no output" in errors["iip3"]["ss_m20"] and "ss_m20" not in values["iip3"]
    assert errors["wake"] == {"ss_27": "CACE made no run"}


@pytest.mark.parametrize("figures, message", [
    ({"t_wake_ns": math.nan}, "t_wake_ns is nan"),
    ({"t_wake_ns": math.inf}, "t_wake_ns is inf"),
    ({}, "t_wake_ns"),
])
def test_collect_a_garbled_figure_is_no_figure(tmp_path, assigned, corner_list, fake_figures,
                                               figures, message):
    run = write_run(tmp_path, assigned, corner_list)
    (run / "parameters" / "wake" / "run_00" / "fake.json").write_text(json.dumps(figures))
    _, errors = characterise.collect(run, assigned, corner_list)
    assert re.search(message, errors["wake"]["tt_27"])


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ('value="* wake at tt, hot C, 1.2 V: deck"', "temperature"),
    ('value="* iip3 at tt, 27 C, 1.2 V: deck"', "does not name"),
    ('value="* wake at nokit, 27 C, 1.2 V: deck"', "no corner at nokit"),
])
def test_collect_a_run_of_unknown_conditions_raises(tmp_path, assigned, corner_list,
                                                     fake_figures, text, message):
    run = write_run(tmp_path, assigned, corner_list)
    template = run / "parameters" / "wake" / "run_00" / "wake.sch"
    if text is None:
        template.unlink()
    else:
        template.write_text(text)
    with pytest.raises(CaceError, match=message):
        characterise.collect(run, assigned, corner_list)


def test_collect_with_a_corner_twice_raises(tmp_path, assigned, corner_list, fake_figures):
    run = write_run(tmp_path, assigned, corner_list)
    first = run / "parameters" / "wake" / "run_00" / "wake.sch"
    (run / "parameters" / "wake" / "run_01" / "wake.sch").write_text(first.read_text())
    with pytest.raises(CaceError, match="twice"):
        characterise.collect(run, assigned, corner_list)


SIGNOFF_CSV = "row,where,value,unit,netlist\ns11,tt_27,-15.7193,dB,layout\ngain,tt_27,16.1067,dB,layout\n"


def test_read_signoff_takes_the_typical_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(SIGNOFF_CSV + "s11,ss_85,-11,dB,layout\n")
    assert characterise.read_signoff(path, "tt_27") == {"s11": -15.7193, "gain": 16.1067}


@pytest.mark.parametrize("text, message", [
    (None, "no "), ("name,value\n", "row,where,value"),
    (SIGNOFF_CSV.replace("-15.7193", "n/a"), "not a number"),
    ("row,where,value,unit,netlist\ns11,ss_85,-11,dB,layout\n", "no figure at tt_27"),
    (SIGNOFF_CSV + "s11\n", "line 4"),
])
def test_read_signoff_missing_or_garbled_raises(tmp_path, text, message):
    path = tmp_path / "values.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CaceError, match=message):
        characterise.read_signoff(path, "tt_27")


def project_copy(tmp_path):
    """The limits file and decks in a git work tree of their own."""
    for name in ["signoff/lna.limits.toml", *(p.deck for p in characterise.PARAMETERS)]:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    for command in (["init", "-q"], ["add", "."],
                    ["-c", "user.name=test", "-c", "user.email=test@localhost", "commit", "-qm", "x"]):
        subprocess.run(["git", *command], cwd=tmp_path, check=True)
    return tmp_path


@pytest.mark.parametrize("gain, failures", [(15.0, []), (14.99, ["gain missed at tt_27"])])
def test_report_names_the_run_and_a_missed_binding_row(tmp_path, assigned, corner_list,
                                                       monkeypatch, fake_figures, gain, failures):
    root = project_copy(tmp_path)
    write_run(root, assigned, corner_list,
              value=lambda r: gain if r.name == "gain" else binding_value(r))
    values = root / characterise.SIGNOFF_VALUES
    values.parent.mkdir(parents=True)
    values.write_text(SIGNOFF_CSV)
    monkeypatch.setattr(characterise, "cace_version", lambda: "2.13.0")
    text, found = characterise.report(root, "make cace JOBS=2")
    assert [f.split(":")[0] for f in found] == failures
    assert "| command | `make cace JOBS=2` |" in text and "RUN_2026-12-24_08-00-00" in text
    assert "| s11 | -11 | -15.7193 | 4.72 | dB |" in text
    assert "area (lna.area_um2)" in text


def test_report_fails_a_stretch_row_not_measured(tmp_path, assigned, corner_list, monkeypatch,
                                                 fake_figures):
    root = project_copy(tmp_path)
    run = write_run(root, assigned, corner_list)
    (run / "parameters" / "iip3" / "run_04" / "fake.json").unlink()
    values = root / characterise.SIGNOFF_VALUES
    values.parent.mkdir(parents=True)
    values.write_text(SIGNOFF_CSV)
    monkeypatch.setattr(characterise, "cace_version", lambda: "2.13.0")
    text, found = characterise.report(root, "make cace")
    assert found == ["iip3 not measured at ss_m20"]
    assert "| iip3 | ss_m20 | ngspice left no output in build/cace/runs/" in text
    assert "met (stretch), not measured at 1 of 15 corners" in text


@pytest.mark.parametrize("offset, failures", [(0.004, []), (0.006, ["gain at tt_27"])])
def test_typical_report_holds_cace_to_signoff(tmp_path, assigned, corner_list, monkeypatch,
                                              fake_figures, offset, failures):
    root = project_copy(tmp_path)
    signoff = {"s11": -15.7193, "gain": 16.1067}

    def value(r):
        return signoff[r.name] + (offset if r.name == "gain" else 0) if r.name in signoff \
            else binding_value(r)
    write_run(root, assigned, corner_list[:1], value=value, runs=characterise.TYPICAL_RUNS)
    values = root / "build" / "signoff" / "lna" / "spec" / "values.csv"
    values.parent.mkdir(parents=True)
    values.write_text(SIGNOFF_CSV)
    monkeypatch.setattr(characterise, "cace_version", lambda: "2.13.0")
    text, found = characterise.report(root, "make cace-typical", True, values.relative_to(root))
    assert [f.split(":")[0] for f in found if not f.startswith("sign-off gave")] == failures
    assert any(f.startswith("sign-off gave no figure at tt_27") for f in found)
    assert "| conditions | tt at 27 C, 1.2 V |" in text


def test_typical_report_reads_only_its_own_runs(tmp_path, assigned, corner_list, fake_figures):
    root = project_copy(tmp_path)
    write_run(root, assigned, corner_list)
    with pytest.raises(CaceError, match="runs_typical holds 0 runs"):
        characterise.report(root, "make cace-typical", True)


def test_report_without_a_run_raises(tmp_path):
    root = project_copy(tmp_path)
    with pytest.raises(CaceError, match="holds 0 runs"):
        characterise.report(root, "make cace")


def test_report_without_cace_installed_raises(monkeypatch):
    def missing(name):
        raise characterise.metadata.PackageNotFoundError(name)
    monkeypatch.setattr(characterise.metadata, "version", missing)
    with pytest.raises(CaceError, match="not installed"):
        characterise.cace_version()


def prepared_project(tmp_path):
    root = project_copy(tmp_path)
    shutil.copytree(ROOT / "cace", root / "cace", ignore=shutil.ignore_patterns("__pycache__"))
    layout = root / characterise.LAYOUT
    layout.parent.mkdir(parents=True)
    layout.write_text("gds")
    extracted = root / characterise.EXTRACTED
    extracted.parent.mkdir(parents=True)
    extracted.write_text(
        ".subckt lna vdd vss rfin rfout pd fbb_en\n"
        "X1 rfout gp vdd vnp sky130_fd_pr__pfet_01v8 ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=0.18\n"
        "X2 vdd gp rfout vnp sky130_fd_pr__pfet_01v8 ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=0.18\n"
        ".ends lna\n")
    return root, layout, extracted


def test_prepare_writes_every_input_and_the_extraction_as_the_bench_runs_it(tmp_path, kit):
    root, _, extracted = prepared_project(tmp_path)
    written = characterise.prepare(root, kit)
    assert len(written) == 5 + len(characterise.PARAMETERS) + 1
    netlist = (root / characterise.NETLIST).read_text()
    assert not (root / characterise.NETLIST).is_symlink()
    assert "m=2 mult=2" in netlist and "iroprim_wells_pnp" in netlist
    assert "xdut.xbias_pre" in (root / characterise.DECKS / "wake.spice").read_text()


def test_prepare_refuses_an_extraction_older_than_the_layout(tmp_path, kit):
    root, layout, extracted = prepared_project(tmp_path)
    stamp = extracted.stat().st_mtime
    os.utime(layout, (stamp + 10, stamp + 10))
    with pytest.raises(CaceError, match="older than"):
        characterise.prepare(root, kit)


def test_prepare_without_the_extraction_raises(tmp_path, kit):
    root, _, extracted = prepared_project(tmp_path)
    extracted.unlink()
    with pytest.raises(CaceError, match="no .*lna.spice"):
        characterise.prepare(root, kit)


def test_prepare_refuses_a_datasheet_edited_by_hand(tmp_path, kit):
    root, _, _ = prepared_project(tmp_path)
    sheet = root / characterise.DATASHEET
    sheet.write_text(sheet.read_text().replace("value: 15\n", "value: 14\n", 1))
    with pytest.raises(CaceError, match="cace/lna.yaml differ"):
        characterise.prepare(root, kit)


# How the Makefile runs CACE

def cace_commands(*targets):
    done = subprocess.run(["make", "-n", "-o", ".venv/ready", "-o", "build", *targets],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return [line for line in done.stdout.splitlines() if "bin/cace " in line]


def parallel_parameters(command):
    found = re.findall(r"--parallel-parameters[ =](\S+)", command)
    if len(found) != 1:
        raise ValueError(f"{len(found)} --parallel-parameters in: {command}")
    return int(found[0])


def test_cace_runs_one_parameter_at_a_time():
    commands = cace_commands("cace", "cace-typical")
    assert len(commands) == 2
    assert [parallel_parameters(command) for command in commands] == [1, 1]


@pytest.mark.parametrize("command", [
    ".venv/bin/cace cace/lna.yaml --jobs 2",
    ".venv/bin/cace cace/lna.yaml --parallel-parameters 1 --parallel-parameters 2",
])
def test_a_command_without_one_setting_of_parallel_parameters_raises(command):
    with pytest.raises(ValueError, match="--parallel-parameters"):
        parallel_parameters(command)


def test_two_parameters_at_once_is_read_as_two():
    assert parallel_parameters(".venv/bin/cace x.yaml --parallel-parameters 2") == 2
