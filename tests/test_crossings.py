"""iroprim.studies.crossings: the crossings' rows and the sleeps' table from what
signoff sim left."""

import pytest

from iroprim.studies import crossings
from iroprim.studies.crossings import CrossingsError

LIMITS = {"spec": [
    {"name": "gain", "figure": "rf.av_min_db", "min": 15, "unit": "dB"},
    {"name": "nf", "figure": "rf.nf_max_db", "max": 5, "unit": "dB"},
    {"name": "wake", "figure": "wake.t_wake_ns", "max": 500, "unit": "ns"},
    {"name": "gain_mc", "figure": "rf.av_min_db", "min": 15, "unit": "dB", "samples": 30},
    {"name": "s11_ac", "figure": "ac.s11_max_db", "max": -10, "unit": "dB"},
    {"name": "nf_stretch", "figure": "rf.nf_max_db", "max": 3.5, "unit": "dB", "stretch": True},
]}
CONFIG = {"corner": [{"name": "cold"}, {"name": "hot"}]}


def values(gain=(16.0, 15.5), nf=(4.0, 4.5), wake=(300.0, 200.0)):
    return {"gain": dict(zip(("cold", "hot"), gain)), "nf": dict(zip(("cold", "hot"), nf)),
            "wake": dict(zip(("cold", "hot"), wake)),
            "nf_stretch": dict(zip(("cold", "hot"), nf))}


def test_rows_of_the_rf_and_wake_benches_at_every_corner():
    assert [row["name"] for row in crossings.rows(LIMITS)] == ["gain", "nf", "wake", "nf_stretch"]


def test_table_names_the_worst_crossing_and_its_margin():
    lines, misses = crossings.table(LIMITS, CONFIG, values())
    gain = next(line for line in lines if line.startswith("| gain |"))
    assert gain.endswith("| hot | 0.5 |")
    wake = next(line for line in lines if line.startswith("| wake |"))
    assert wake.endswith("| cold | 200 |")
    assert misses == []


@pytest.mark.parametrize("gain, worst", [((15.2, 15.4), "cold"), ((15.4, 15.2), "hot")])
def test_worst_crossing_in_both_orders(gain, worst):
    row = crossings.rows(LIMITS)[0]
    assert crossings.worst(row, dict(zip(("cold", "hot"), gain)), ["cold", "hot"])[0] == worst


@pytest.mark.parametrize("nf, worst", [((4.9, 4.1), "cold"), ((4.1, 4.9), "hot")])
def test_worst_of_a_maximum_in_both_orders(nf, worst):
    row = crossings.rows(LIMITS)[1]
    assert crossings.worst(row, dict(zip(("cold", "hot"), nf)), ["cold", "hot"])[0] == worst


def test_a_row_just_past_its_limit_is_a_miss_and_just_inside_is_not():
    _, misses = crossings.table(LIMITS, CONFIG, values(gain=(14.99, 15.0)))
    assert misses == ["gain at cold: 14.99 dB"]


def test_a_stretch_row_missed_is_no_miss():
    _, misses = crossings.table(LIMITS, CONFIG, values(nf=(4.0, 4.5)))
    assert misses == []


def test_a_crossing_without_its_run_fails():
    partial = values()
    del partial["wake"]["hot"]
    with pytest.raises(CrossingsError, match="wake has no figure at hot"):
        crossings.table(LIMITS, CONFIG, partial)


def test_a_config_without_crossings_fails():
    with pytest.raises(CrossingsError, match="adds no corner"):
        crossings.table(LIMITS, {}, values())


@pytest.mark.parametrize("text, words", [
    (None, "no such file"), ("name,value\n", "row,where,value"),
    ("row,where,value,unit,netlist\ngain,cold,high,dB,layout\n", "not a number"),
    ("row,where,value,unit,netlist\ngain,cold,nan,dB,layout\n", "not finite"),
    ("row,where,value,unit,netlist\ngain,cold,16,dB,layout\ngain,cold,16,dB,layout\n", "twice"),
    ("row,where,value,unit,netlist\ngain\n", "line 2"),
])
def test_missing_or_garbled_values_fail(tmp_path, text, words):
    path = tmp_path / "values.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CrossingsError, match=words):
        crossings.read_values(path)


def sleep_runs(tmp_path, runs, logs=None):
    for (corner, sleep), (settled, short) in runs.items():
        folder = tmp_path / "spec" / "wake" / f"{corner}_short_sleep_ns_{sleep}"
        folder.mkdir(parents=True)
        text = (logs or {}).get((corner, sleep),
                                f"t_wake_ns = {max(settled, short)}\nt_wake_sleep_ns = {settled}\n"
                                f"t_wake_short_ns = {short}\n")
        (folder / "command.log").write_text(text)
    return tmp_path


def test_sleeps_table(tmp_path):
    folder = sleep_runs(tmp_path, {("ff_85", "5.0"): (136, 112), ("ff_85", "30.0"): (136, 120),
                                   ("ss_m20", "5.0"): (370, 380), ("ss_m20", "30.0"): (370, 260)})
    lines, misses = crossings.sleeps(folder, 500)
    assert lines[0] == "| corner | 5 ns | 30 ns |"
    assert "| ss_m20 | 380 ns (380) | 260 ns (370) |" in lines
    assert misses == []


@pytest.mark.parametrize("short, missed", [(500, False), (501, True)])
def test_a_sleep_just_past_the_row_is_a_miss(tmp_path, short, missed):
    folder = sleep_runs(tmp_path, {("ss_m20", "5.0"): (370, short)})
    _, misses = crossings.sleeps(folder, 500)
    assert bool(misses) is missed


def test_a_run_with_no_figure_is_a_miss(tmp_path):
    folder = sleep_runs(tmp_path, {("ss_m20", "5.0"): (0, 0), ("ss_m20", "30.0"): (370, 260)},
                        logs={("ss_m20", "5.0"): "iroprim.sim.bench: pre never falls\n"})
    lines, misses = crossings.sleeps(folder, 500)
    assert "| ss_m20 | no figure | 260 ns (370) |" in lines
    assert misses == ["ss_m20, a 5 ns sleep: no figure (iroprim.sim.bench: pre never falls)"]


def test_a_sleep_without_its_run_fails(tmp_path):
    folder = sleep_runs(tmp_path, {("ff_85", "5.0"): (136, 112), ("ff_85", "30.0"): (136, 120),
                                   ("ss_m20", "5.0"): (370, 380)})
    with pytest.raises(CrossingsError, match="ss_m20 has no run of a 30 ns sleep"):
        crossings.sleeps(folder, 500)


def test_a_sleep_log_without_both_windows_fails(tmp_path):
    folder = sleep_runs(tmp_path, {("ff_85", "5.0"): (136, 112)},
                        logs={("ff_85", "5.0"): "t_wake_ns = 136\n"})
    with pytest.raises(CrossingsError, match="both windows"):
        crossings.sleeps(folder, 500)


def test_no_sleep_run_fails(tmp_path):
    with pytest.raises(CrossingsError, match="holds no wake run"):
        crossings.sleeps(tmp_path, 500)
