"""iroprim.sim.bench: the header correction, its refusals, and the rf and ac
benches held together point by point on the block's schematic at tt 27 C;
the rf bench's noise figure and supply currents against a second
simulation (the sizing's model, the bias cell's study bench)."""

import json
import math

import re
from pathlib import Path

import pytest

from iroprim.blocks import lna_bias
from iroprim.sim import bench, corners, measure, ngspice

ROWS = 61  # 0.4 to 1.0 GHz in 10 MHz steps


def curves(path):
    """(frequency, gain dB, S11 dB) rows of a bench's wrdata file."""
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            continue
        if len(values) != 4 or values[0] != values[2]:
            raise ValueError(f"unexpected curve line: {line!r}")
        rows.append((values[0], values[1], values[3]))
    if not rows:
        raise ValueError(f"{path} holds no curve")
    return rows


@pytest.fixture(scope="module")
def header(kit, root, tmp_path_factory):
    typical = corners.by_name(corners.load(root=root), "tt_27")
    path = tmp_path_factory.mktemp("header") / "header.spice"
    path.write_text(corners.header(typical, kit))
    return path


@pytest.fixture(scope="module")
def typical_runs(header, root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("benches")
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(root / "netlist" / "lna.spice"),
               "SIGNOFF_DIR": str(folder)}
    return (bench.run("rf", environ, root), bench.run("ac", environ, root), folder)


def test_correction_goes_ahead_of_the_kit_models(header, kit):
    text = bench.corrected(header.read_text(), kit)
    assert text.index("subckt sky130_fd_pr__res_xhigh_po_0p69") < text.index("models_global.spice")
    assert text.index("parameters_res_nom.spice") < text.index("subckt sky130_fd_pr__res_xhigh_po_0p69")


def test_correction_takes_the_headers_temperature(header, kit):
    text = header.read_text()
    assert "Gtc" in bench.corrected(text, kit) and "Btc" not in bench.corrected(text, kit)
    bare = re.sub(r"(?m)^\.temp .*$", "", text)
    assert "Btc" in bench.corrected(bare, kit)


@pytest.mark.parametrize("line, words", [(".temp 27\n.temp 85", "2 times"), (".temp hot", "cannot read")])
def test_a_garbled_header_temperature_is_refused(header, kit, line, words):
    text = re.sub(r"(?m)^\.temp .*$", line, header.read_text())
    with pytest.raises(bench.BenchError, match=words):
        bench.corrected(text, kit)


def test_header_without_the_kit_models_is_refused(kit):
    with pytest.raises(bench.BenchError, match="models_global"):
        bench.corrected("* nokit header\n.temp 27\n", kit)


def test_missing_environment_is_refused(root):
    with pytest.raises(bench.BenchError, match="SIGNOFF_HEADER"):
        bench.run("rf", {}, root)


def test_missing_netlist_is_refused(header, tmp_path, root):
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "absent.spice"),
               "SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(bench.BenchError, match="no "):
        bench.run("ac", environ, root)


def test_unknown_bench_is_refused(root):
    with pytest.raises(bench.BenchError, match="no bench"):
        bench.run("nokit", {}, root)


def test_rf_and_ac_curves_agree_point_by_point(typical_runs):
    _, _, folder = typical_runs
    rf = curves(folder / "rf_0" / "rf_curves.txt")[:ROWS]
    ac = curves(folder / "ac_0" / "ac_curves.txt")
    assert len(ac) == ROWS and len(rf) == ROWS
    for (f_rf, gain_rf, s11_rf), (f_ac, gain_ac, s11_ac) in zip(rf, ac):
        assert f_rf == pytest.approx(f_ac)
        assert gain_rf == pytest.approx(gain_ac, abs=0.05), f_rf
        assert s11_rf == pytest.approx(s11_ac, abs=0.05), f_rf


def test_worst_figures_agree_within_the_goal(typical_runs):
    rf, ac, _ = typical_runs
    assert abs(rf["av_min_db"] - ac["av_min_db"]) < 0.1
    assert abs(rf["s11_max_db"] - ac["s11_max_db"]) < 0.1


def test_every_figure_is_printed(typical_runs):
    rf, ac, _ = typical_runs
    assert sorted(rf) == sorted(bench.FIGURES["rf"])
    assert sorted(ac) == sorted(bench.FIGURES["ac"])
    assert rf["ipd_ua"] > 0 and rf["idd_ma"] > 0


def test_every_deck_carries_the_wells(typical_runs):
    _, _, folder = typical_runs
    for name in ("rf_0", "rf_1", "rf_2", "ac_0"):
        text = (folder / name / "deck.spice").read_text()
        assert ".subckt iroprim_wells_pnp " in text and " iroprim_wells_pnp scale=" in text


def test_garbled_curve_file_fails(tmp_path):
    path = tmp_path / "curves.txt"
    path.write_text("4e8 17.0 5e8 -12.0\n")
    with pytest.raises(ValueError, match="unexpected"):
        curves(path)
    path.write_text("")
    with pytest.raises(ValueError, match="no curve"):
        curves(path)


# The figures that sign-off takes as printed, each against a second simulation

@pytest.fixture(scope="module")
def bias_study_typical(root, kit, tmp_path_factory):
    typical = corners.by_name(corners.load(root=root), "tt_27")
    return lna_bias.run_corner(typical, kit, tmp_path_factory.mktemp("bias_study"), root=root)


def test_noise_figure_against_the_sizing_model(typical_runs, root):
    # the sizing's nodal model (its own noise equations, wiring counted); a
    # factor of 2 in the noise power moves NF by 2 dB or more here
    rf, _, _ = typical_runs
    predicted = json.loads((root / "design" / "sizes.json").read_text())["predicted"]["tt_27"]
    assert rf["nf_max_db"] == pytest.approx(predicted["nf_max_db"], abs=0.6)


def test_supply_currents_against_the_bias_study_bench(typical_runs, bias_study_typical):
    # the bias cell's study bench drives the same core and bias cell from
    # its own deck: awake and with pd high, the two must agree
    rf, _, _ = typical_runs
    assert rf["idd_ma"] == pytest.approx(bias_study_typical["idd_ma"], rel=0.05)
    assert rf["ipd_ua"] == pytest.approx(bias_study_typical["ipd_ua"], rel=0.25)


def test_bias_probes_take_the_flat_names_of_an_extraction(tmp_path):
    path = tmp_path / "deck.spice"
    path.write_text("* title\nlet pre = v(xdut.xbias.pre)\n")
    flat = bench.deck(path, "* header\n", ".subckt lna vdd vss\n.ends\n")
    assert "v(xdut.xbias_pre)" in flat and "xbias.pre" not in flat
    hierarchical = bench.deck(path, "* header\n", ".subckt lna_bias vdd vss\n.ends\n")
    assert "v(xdut.xbias.pre)" in hierarchical


@pytest.fixture(scope="module")
def typical_wake(header, root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("wake")
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(root / "netlist" / "lna.spice"),
               "SIGNOFF_DIR": str(folder)}
    return bench.run("wake", environ, root), folder


def rms_wake_ns(wave, edge, stop, period):
    """A second estimate of t_wake: each period's gain as the ratio of the
    output's and the input's RMS about the straight line between the
    period's two ends (the bias nodes still move), by the trapezoidal rule
    over periods that start on the first sample after pd's edge.  Over a
    whole period that rule integrates a sampled sine's square exactly, so
    where the steps fall does not bias it, as it did the swings between the
    bare samples' extremes (up to 7.6 % at eight samples a period)."""
    time, vin, vout = wave["time"], wave["v(rfin)"], wave["v(rfout)"]

    def at(values, when):
        i = next(i for i in range(1, len(time)) if time[i] >= when)
        share = (when - time[i - 1]) / (time[i] - time[i - 1])
        return values[i - 1] + share * (values[i] - values[i - 1])

    def rms(values, begin):
        end = begin + period
        points = [(begin, at(values, begin))]
        points += [(time[i], values[i]) for i in range(len(time)) if begin < time[i] < end]
        points.append((end, at(values, end)))
        slope = (points[-1][1] - points[0][1]) / period
        level = [(t, v - points[0][1] - slope * (t - begin)) for t, v in points]
        mean = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(level, level[1:])) / period
        square = sum((t1 - t0) * ((v0 - mean) ** 2 + (v1 - mean) ** 2) / 2
                     for (t0, v0), (t1, v1) in zip(level, level[1:]))
        return math.sqrt(square / period)

    start = next(t for t in time if t >= edge)
    gains = []
    while start + period <= stop:
        gains.append((start + period, 20 * math.log10(rms(vout, start) / rms(vin, start))))
        start += period
    final = sum(gain for _, gain in gains[-10:]) / 10
    outside = [end for end, gain in gains if abs(gain - final) > 1.0]
    return ((outside[-1] - edge) * 1e9 if outside else 0.0), final


@pytest.fixture(scope="module")
def second_estimate(typical_wake):
    figures, folder = typical_wake
    wave = measure.read_waveform(folder / "wake_0" / measure.WAVE)
    edges = measure.crossings(wave["time"], wave["v(pd)"], 0.6, rising=False)
    window = ngspice.figures((folder / "wake_0" / measure.LOG).read_text())["window_ns"] * 1e-9
    return rms_wake_ns(wave, edges[0], edges[0] + window, 2e-9)


def test_wake_against_an_rms_envelope(typical_wake, second_estimate):
    """The measure's t_wake (a fit of the tone to each period) against an
    RMS ratio on the same waveform at tt 27 C, within 3 RF periods.  The
    swing ratio that stood here before failed on 6279902 (186 ns against
    138 ns) and passed on the chain sized for matching (132 ns both,
    2026-12-24), but its final gain moved by 0.4 dB with where the steps
    fell once the wake deck's transient changed length; the RMS ratio reads
    132 ns against the measure's 132 ns (2026-12-25, OSRST at 16 fingers)."""
    figures, _ = typical_wake
    t_rms, _ = second_estimate
    assert abs(figures["t_wake_sleep_ns"] - t_rms) <= 6.0


def test_wake_final_gain_against_an_rms_envelope_and_the_ac(typical_wake, second_estimate):
    """The settled gain three ways at tt 27 C: the measure's fit, the RMS
    ratio and the deck's .ac, within 0.2 dB of one another; the worst
    window is the one printed."""
    figures, _ = typical_wake
    _, final_rms = second_estimate
    assert abs(figures["final_db_sleep"] - final_rms) <= 0.2
    assert abs(figures["final_db_sleep"] - figures["av_ac_db"]) <= 0.2
    assert figures["t_wake_ns"] == max(figures["t_wake_sleep_ns"], figures["t_wake_short_ns"])


# The short sleep that make crossings sweeps

def test_short_sleep_sets_pd_and_lengthens_the_transient(root):
    deck = (root / "benches" / "wake.spice").read_text()
    thirty = bench.with_short_sleep(deck, 30)
    assert "1021n 0 1022n {vdd} 1051n {vdd} 1052n 0)" in thirty and "tran 0.25n 1907n" in thirty
    sixty = bench.with_short_sleep(deck, 60)
    assert "1022n {vdd} 1081n {vdd} 1082n 0)" in sixty and "tran 0.25n 1937n" in sixty
    assert bench.with_short_sleep(deck, 5) == deck


def test_short_sleep_refuses_another_deck(root):
    with pytest.raises(bench.BenchError, match="not the wake deck"):
        bench.with_short_sleep((root / "benches" / "ac.spice").read_text(), 5)


@pytest.mark.parametrize("text, expected", [
    ("* header\n", None), (".param short_sleep_ns=5.0\n", 5.0), (".param short_sleep_ns = 60\n", 60.0),
    (".param short_sleep_ns=2\n", 2.0), (".param short_sleep_ns=200\n", 200.0),
])
def test_short_sleep_read_from_the_header(text, expected):
    assert bench.short_sleep_ns(text) == expected


@pytest.mark.parametrize("text, words", [
    (".param short_sleep_ns=1.9\n", "outside"), (".param short_sleep_ns=200.1\n", "outside"),
    (".param short_sleep_ns=five\n", "cannot read"),
    (".param short_sleep_ns=5\n.param short_sleep_ns=10\n", "2 times"),
])
def test_a_garbled_short_sleep_is_refused(text, words):
    with pytest.raises(bench.BenchError, match=words):
        bench.short_sleep_ns(text)


# The wake at the crossings of high passives with tt, ff and fs transistors,
# cold.  With SU1 pulling pg past M2 and b's clamp on b itself, the reference
# cycled through its start-up and the schematic printed the 1000 ns window
# at ff and fs (final gain 1.9 and 2.1 dB under the .ac)

@pytest.mark.parametrize("crossing", ["tt_highrc_m20", "ff_highrc_m20", "fs_highrc_m20"])
def test_wake_at_a_crossing_of_high_passives_cold(crossing, kit, root, tmp_path):
    every = corners.load(Path("signoff/crossings.toml"), root=root)
    header = tmp_path / "header.spice"
    header.write_text(corners.header(corners.by_name(every, crossing), kit))
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(root / "netlist" / "lna.spice"),
               "SIGNOFF_DIR": str(tmp_path)}
    figures = bench.run("wake", environ, root, say=lambda line: None)
    assert figures["t_wake_ns"] <= 500, figures
    for window in ("sleep", "short"):
        assert abs(figures[f"final_db_{window}"] - figures["av_ac_db"]) <= 0.2, figures
