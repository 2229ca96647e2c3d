"""The wake measure (the architecture, section 5; the design review, DR-8 and
R2-1) on synthetic wake benches, written as ngspice's wrdata writes them."""

import math

import pytest

from iroprim.sim import measure
from iroprim.sim.measure import MeasureError

NS = 1e-9
TONE_HZ = 5e8
PERIOD = 1 / TONE_HZ
STEP = PERIOD / 64
VDD = 1.2
REF_DB = 18.0
WINDOW_NS = 600.0
PRE_NS = 40.0
NAMES = ("time", "v(pd)", "v(rfin)", "v(rfout)", "v(xdut.x)", "v(xdut.gp)",
         "v(xdut.vpw)", "pre")


def ramp(t, at):
    """0 before at - 0.5 ns, 1 after at + 0.5 ns, half at at."""
    return min(1.0, max(0.0, (t - at) / NS + 0.5))


def bench(settle_ns=(300.0,), offset_db=0.0, gap_ns=30.0, tail_ns=10.0):
    """Columns of a wake bench: pd falls at 100 ns and, 10 ns after a window,
    rises for gap_ns and falls again, once for each settle time. After each fall
    the gain is 3 dB low, enters REF_DB + offset_db +- 1 dB for the last
    time at settle_ns and reaches it 10 ns later."""
    edges = [100 * NS + i * (WINDOW_NS + 10 + gap_ns) * NS for i in range(len(settle_ns))]
    wave = {name: [] for name in NAMES}
    for i in range(int((edges[-1] + (WINDOW_NS + tail_ns) * NS) / STEP) + 1):
        t = i * STEP
        last = max([k for k, edge in enumerate(edges) if edge <= t], default=0)
        tau_ns = (t - edges[last]) / NS
        gain_db = REF_DB + offset_db - min(3.0, max(0.0, 1 + (settle_ns[last] - tau_ns) / 10))
        vin = 6.3e-3 * math.sin(2 * math.pi * TONE_HZ * t)
        pd = VDD * (1 - ramp(t, edges[0]) + sum(ramp(t, e - gap_ns * NS) - ramp(t, e)
                                               for e in edges[1:]))
        row = (t, pd, vin, 0.6 + vin * 10 ** (gain_db / 20), 0.5 + 1e-4 * t / NS, 0.3,
               1e-5 * t / NS, VDD * (ramp(t, edges[last]) - ramp(t, edges[last] + PRE_NS * NS)))
        for name, value in zip(NAMES, row):
            wave[name].append(value)
    return wave


LOG = (f"av_ac_db = {REF_DB}\ntone_hz = 5e8\nwindow_ns = {WINDOW_NS}\n"
       f"short_window_ns = {WINDOW_NS}\nvdd_v = 1.2\n")


def write(folder, wave, log=LOG):
    run = folder / "wake_0"
    run.mkdir(parents=True, exist_ok=True)
    lines = [" " + "".join(f"{name:<16}" for name in wave)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in zip(*wave.values())]
    (run / "wake_wave.txt").write_text("\n".join(lines) + "\n")
    (run / "ngspice.log").write_text(log)
    return run


def figures(text):
    pairs = (line.partition(" = ") for line in text.splitlines())
    return {name: float(value) for name, _, value in pairs}


@pytest.fixture(scope="module")
def single():
    return bench()


@pytest.mark.parametrize("settle_ns", [495.0, 505.0])
def test_settling_either_side_of_500_ns(settle_ns):
    (window,) = measure.wake(bench((settle_ns,)), REF_DB, TONE_HZ, WINDOW_NS, VDD)
    assert window.settled and window.final_db == pytest.approx(REF_DB, abs=0.01)
    assert abs(window.t_wake_ns - settle_ns) <= 2
    assert (window.t_wake_ns < 500) == (settle_ns < 500)


@pytest.mark.parametrize("offset_db, settled", [(0.3, False), (0.15, True)])
def test_final_value_off_the_ac_gain(offset_db, settled):
    (window,) = measure.wake(bench(offset_db=offset_db), REF_DB, TONE_HZ, WINDOW_NS, VDD)
    assert window.settled is settled
    assert window.final_db == pytest.approx(REF_DB + offset_db, abs=0.01)
    if settled:
        assert abs(window.t_wake_ns - 300) <= 2
    else:
        assert window.t_wake_ns == pytest.approx(WINDOW_NS)


@pytest.mark.parametrize("settle_ns", [(400.0, 200.0), (200.0, 400.0)])
def test_worst_of_two_exits_in_either_order(settle_ns, tmp_path, monkeypatch, capsys):
    write(tmp_path, bench(settle_ns))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["wake"]) == 0
    found = figures(capsys.readouterr().out)
    assert abs(found["t_wake_ns"] - 400) <= 2
    assert abs(found["t_wake_sleep_ns"] - settle_ns[0]) <= 2
    assert abs(found["t_wake_short_ns"] - settle_ns[1]) <= 2
    assert found["final_db_sleep"] == pytest.approx(REF_DB, abs=0.01)
    assert found["pre_end_ns_sleep"] == pytest.approx(PRE_NS, abs=1e-3)
    assert found["pre_end_ns_short"] == pytest.approx(PRE_NS, abs=1e-3)
    assert found["x_at_pre_end_v"] == pytest.approx(0.5 + 1e-4 * (100 + PRE_NS), abs=1e-6)
    assert found["x_at_pre_end_v_short"] == pytest.approx(0.5 + 1e-4 * (740 + PRE_NS), abs=1e-6)
    assert {"gp_at_pre_end_v", "vpw_at_pre_end_v", "gp_at_pre_end_v_short",
            "vpw_at_pre_end_v_short"} <= set(found)


def test_worst_is_the_slowest_window_in_either_order():
    fast = measure.WakeWindow(100.0, REF_DB, 200.0, True, {}, PRE_NS)
    slow = measure.WakeWindow(740.0, REF_DB, 400.0, True, {}, PRE_NS)
    assert measure.worst([fast, slow]) is slow and measure.worst([slow, fast]) is slow
    with pytest.raises(MeasureError):
        measure.worst([])


def test_one_window_prints_only_the_sleep_figures(single):
    found = measure.report(measure.wake(single, REF_DB, TONE_HZ, WINDOW_NS, VDD))
    assert "t_wake_sleep_ns" in found and not any(name.endswith("short") or "_short_" in name
                                                  for name in found)


@pytest.mark.parametrize("slope_v_per_s", [0.0, 2e8])
def test_tone_amplitude_of_a_sine(slope_v_per_s):
    # 8 uneven samples a period, as ngspice writes them at 0.25 ns steps
    time = sorted(i * PERIOD / 8 + (0.03 * PERIOD if i % 3 else 0.0) for i in range(8 * 20))
    values = [0.25 * math.sin(2 * math.pi * TONE_HZ * t + 0.7) + slope_v_per_s * t for t in time]
    amplitude = measure.tone_amplitude(time, values, 13.3 * NS, PERIOD)
    assert amplitude == pytest.approx(0.25, rel=1e-3)


def test_a_period_of_too_few_samples_fails():
    time = [i * PERIOD / 4 for i in range(4 * 10)]
    values = [math.sin(2 * math.pi * TONE_HZ * t) for t in time]
    with pytest.raises(measure.MeasureError, match="samples in the period"):
        measure.tone_amplitude(time, values, 2 * NS, PERIOD)


def test_gain_of_a_sine_times_5_6234_is_15_db():
    time = [i * PERIOD / 100 for i in range(100 * 8)]
    vin = [1e-2 * math.sin(2 * math.pi * TONE_HZ * t) for t in time]
    vout = [5.6234 * v for v in vin]
    envelope = measure.envelope_db(time, vin, vout, 1.1 * NS, 13.1 * NS, PERIOD)
    assert len(envelope) == 6
    assert all(gain == pytest.approx(15.000, abs=0.01) for _, gain in envelope)


def test_no_tone_on_the_input_raises():
    time = [i * STEP for i in range(64 * 4)]
    with pytest.raises(MeasureError, match="no tone"):
        measure.envelope_db(time, [0.0] * len(time), [1.0] * len(time), 0.0, 4 * PERIOD, PERIOD)


HEADER = " time            v(pd)           pre\n"


@pytest.mark.parametrize("text, match", [
    ("", "empty"),
    (HEADER, "fewer than two rows"),
    (HEADER + " 0 1.2 0\n 1e-9 1.2 x\n", "not a number"),
    (HEADER + " 0 1.2 0\n 1e-9 1.2\n", "2 values under 3 names"),
    (HEADER + " 0 1.2 0\n 1e-9 1.2 0\n 1e-9 1.2 2e-6\n", "does not increase"),
    (HEADER + " 0 1.2 0\n 1e-9 1.2 0\n 0.5e-9 1.2 0\n", "does not increase"),
    (" time v(pd) v(pd)\n 0 1 1\n 1 1 1\n", "named twice"),
], ids=["empty", "header_only", "non_number", "short_row", "time_repeats_with_other_values",
        "time_goes_back", "duplicate_name"])
def test_garbled_file_raises(tmp_path, text, match):
    path = tmp_path / "wake_wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=match):
        measure.read_waveform(path)


def test_a_point_written_twice_is_read_once(tmp_path):
    # ngspice wrote the wake deck's last point twice, 30 nV apart, at one of
    # 30 samples at sf -20 C; until 2026-12-25 this reader refused any
    # repeated time, exactly equal rows too (the case time_repeats)
    path = tmp_path / "wake_wave.txt"
    path.write_text(HEADER + " 0 1.2 0\n 1e-9 1.2 -1.02645960e-04\n 1e-9 1.2 -1.02615982e-04\n")
    wave = measure.read_waveform(path)
    assert wave["time"] == [0.0, 1e-9]
    assert wave["pre"] == [0.0, -1.02645960e-04]


def test_a_repeat_just_past_a_microvolt_fails(tmp_path):
    path = tmp_path / "wake_wave.txt"
    path.write_text(HEADER + " 0 1.2 0\n 1e-9 1.2 0\n 1e-9 1.2 1.1e-6\n")
    with pytest.raises(MeasureError, match="does not increase"):
        measure.read_waveform(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_waveform(tmp_path / "wake_wave.txt")


def test_main_exits_1_on_a_garbled_file(tmp_path, capsys):
    run = write(tmp_path, {"time": [0.0, 1e-9], "v(pd)": [1.2, 0.0]})
    (run / "wake_wave.txt").write_text(HEADER + " 0 1.2 0\n 1e-9 oops 0\n")
    assert measure.main(["wake", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("iroprim.sim.measure: ") and "line 3" in error


def test_main_exits_2_without_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["wake"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def level(wave, high):
    return [VDD * high(t) for t in wave["time"]]


@pytest.mark.parametrize("change, window_ns, match", [
    (lambda w: w.update({"v(pd)": level(w, lambda t: 1)}), WINDOW_NS, "never falls"),
    (lambda w: w.update({"v(pd)": level(w, lambda t: 1 - ramp(t, 100 * NS) + ramp(t, 400 * NS))}),
     WINDOW_NS, "pd rises at 400 ns"),
    (lambda w: None, 650.0, "data ends"),
    (lambda w: w.pop("pre"), WINDOW_NS, "no column pre"),
    (lambda w: w.update({"pre": level(w, lambda t: ramp(t, 100 * NS))}), WINDOW_NS,
     "pre never falls"),
], ids=["no_pd_edge", "pd_rises_early", "data_ends_early", "no_pre", "pre_never_falls"])
def test_a_wake_that_cannot_be_judged_raises(single, change, window_ns, match):
    wave = dict(single)
    change(wave)
    with pytest.raises(MeasureError, match=match):
        measure.wake(wave, REF_DB, TONE_HZ, window_ns, VDD)


def test_a_shorter_later_window_is_judged_on_its_own_length():
    """The short sleep's window may be shorter than the settled sleep's; a
    wave that ends inside the longer length but after the shorter one passes,
    and one that ends before the shorter one raises."""
    wave = bench((200.0, 150.0), tail_ns=-(WINDOW_NS - 400))
    first, second = measure.wake(wave, REF_DB, TONE_HZ, WINDOW_NS, VDD, later_window_ns=380.0)
    assert abs(first.t_wake_ns - 200) <= 2 and abs(second.t_wake_ns - 150) <= 2
    with pytest.raises(MeasureError, match="data ends"):
        measure.wake(wave, REF_DB, TONE_HZ, WINDOW_NS, VDD, later_window_ns=WINDOW_NS)


def test_a_log_without_the_short_window_fails(tmp_path, single):
    run = write(tmp_path, single, log=LOG.replace(f"short_window_ns = {WINDOW_NS}\n", ""))
    with pytest.raises(Exception, match="short_window_ns"):
        measure.figures(run)
