"""The two-tone measure (the architecture, section 5) on synthetic outputs,
written as ngspice's wrdata writes them, and on a polynomial in ngspice."""

import math

import pytest

from iroprim.sim import measure, ngspice
from iroprim.sim.measure import MeasureError

NS = 1e-9
TONES = (0.70e9, 0.71e9)
LOW_PRODUCT, HIGH_PRODUCT = 0.69e9, 0.72e9
START = 100 * NS
WINDOW = 200 * NS
STEP = 25e-12
PIN_DBM = -30.0


def samples(lines, start=START, length=WINDOW + 2 * STEP, step=STEP):
    """Time and the sum of cosines (frequency, amplitude, phase) plus 0.6 V."""
    count = round(length / step)
    time = [start + i * step for i in range(count)]
    values = [0.6 + sum(a * math.cos(2 * math.pi * f * (t - start) + phase)
                        for f, a, phase in lines) for t in time]
    return time, values


def two_tone(gain=6.0, low_product=1e-4, high_product=1e-4):
    return [(TONES[0], gain, 0.3), (TONES[1], gain, 1.1),
            (LOW_PRODUCT, low_product, 2.0), (HIGH_PRODUCT, high_product, -0.7)]


def side(gain, product):
    return PIN_DBM + 10 * math.log10(gain / product)


def write(folder, time, values, log=None):
    run = folder / measure.IIP3_RUN
    run.mkdir(parents=True, exist_ok=True)
    lines = [" time            v(rfout)"]
    lines += [f" {t: .8e} {v: .8e}" for t, v in zip(time, values)]
    (run / measure.IIP3_WAVE).write_text("\n".join(lines) + "\n")
    (run / "ngspice.log").write_text(log if log is not None else (
        "tone1_hz = 7e8\ntone2_hz = 7.1e8\npin_dbm = -30\n"
        "window_start_ns = 100\nwindow_ns = 200\n"))
    return run


def test_a_cubic_gives_its_intercept_within_a_tenth_of_a_db():
    # y = a1 x + a3 x^3 with x = A (cos w1 t + cos w2 t): the products are
    # 3/4 a3 A^3, and the input intercept's amplitude is sqrt(4/3 a1/|a3|)
    a1, a3, amplitude = 6.0, -2.0, 0.01
    count = round((WINDOW + 2 * STEP) / STEP)
    time = [START + i * STEP for i in range(count)]
    values = []
    for t in time:
        x = amplitude * (math.cos(2 * math.pi * TONES[0] * t) + math.cos(2 * math.pi * TONES[1] * t))
        values.append(0.6 + a1 * x + a3 * x ** 3)
    expected = PIN_DBM + 20 * math.log10(math.sqrt(4 / 3 * a1 / abs(a3)) / amplitude)
    result = measure.intercept(time, values, TONES, PIN_DBM, START, WINDOW)
    assert result.iip3_dbm == pytest.approx(expected, abs=0.1)
    assert result.iip3_low_dbm == pytest.approx(result.iip3_high_dbm, abs=0.01)


def test_tones_in_either_order_give_the_same_intercept():
    time, values = samples(two_tone(low_product=2e-4, high_product=1e-4))
    forward = measure.intercept(time, values, TONES, PIN_DBM, START, WINDOW)
    backward = measure.intercept(time, values, TONES[::-1], PIN_DBM, START, WINDOW)
    assert forward == backward


@pytest.mark.parametrize("low_product, high_product", [(2e-4, 1e-4), (1e-4, 2e-4)])
def test_the_larger_product_sets_the_intercept(low_product, high_product):
    time, values = samples(two_tone(low_product=low_product, high_product=high_product))
    result = measure.intercept(time, values, TONES, PIN_DBM, START, WINDOW)
    worse = side(6.0, max(low_product, high_product))
    assert result.iip3_dbm == pytest.approx(worse, abs=1e-3)
    assert result.iip3_low_dbm == pytest.approx(side(6.0, low_product), abs=1e-3)
    assert result.iip3_high_dbm == pytest.approx(side(6.0, high_product), abs=1e-3)
    assert result.im3_dbc == pytest.approx(20 * math.log10(2e-4 / 6.0), abs=1e-3)


def test_a_window_that_is_not_coherent_fails():
    time, values = samples(two_tone())
    with pytest.raises(MeasureError, match="not coherent"):
        measure.intercept(time, values, (0.7025e9, 0.71e9), PIN_DBM, START, WINDOW)
    with pytest.raises(MeasureError, match="not coherent"):
        measure.intercept(time, values, TONES, PIN_DBM, START, 199 * NS)


def test_coherence_tolerance_either_side():
    time, values = samples(two_tone())
    inside = TONES[0] * (1 + 0.5 * measure.COHERENT_TOLERANCE)
    past = TONES[0] * (1 + 2 * measure.COHERENT_TOLERANCE)
    measure.intercept(time, values, (inside, TONES[1]), PIN_DBM, START, WINDOW)
    with pytest.raises(MeasureError, match="not coherent"):
        measure.intercept(time, values, (past, TONES[1]), PIN_DBM, START, WINDOW)


@pytest.mark.parametrize("margin_db, passes", [(15.1, True), (14.9, False)])
def test_a_product_just_over_and_under_the_floor(margin_db, passes):
    # a line on the empty bin between the tones, 5 MHz from each
    spur = 1e-4 / 10 ** (margin_db / 20)
    time, values = samples(two_tone() + [(0.705e9, spur, 0.0)])
    if passes:
        result = measure.intercept(time, values, TONES, PIN_DBM, START, WINDOW)
        assert result.floor_margin_db == pytest.approx(margin_db, abs=1e-3)
    else:
        with pytest.raises(MeasureError, match="not measured"):
            measure.intercept(time, values, TONES, PIN_DBM, START, WINDOW)


def test_uneven_samples_and_a_short_record_fail():
    time, values = samples(two_tone())
    uneven = list(time)
    uneven[50] += 0.3 * STEP
    with pytest.raises(MeasureError, match="uneven"):
        measure.intercept(uneven, values, TONES, PIN_DBM, START, WINDOW)
    with pytest.raises(MeasureError, match="ends"):
        measure.intercept(time[:4000], values[:4000], TONES, PIN_DBM, START, WINDOW)
    with pytest.raises(MeasureError, match="window's start"):
        measure.intercept(time, values, TONES, PIN_DBM, START - 10 * NS, WINDOW)


def test_the_figures_from_a_run_folder(tmp_path):
    time, values = samples(two_tone(low_product=2e-4))
    found = measure.iip3(write(tmp_path, time, values))
    assert found["iip3_dbm"] == pytest.approx(side(6.0, 2e-4), abs=1e-3)
    assert set(found) == {"iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "im3_dbc",
                          "im3_floor_margin_db"}


def test_a_missing_wave_fails(tmp_path):
    run = write(tmp_path, *samples(two_tone()))
    (run / measure.IIP3_WAVE).unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        measure.iip3(run)


def test_a_garbled_wave_fails(tmp_path):
    run = write(tmp_path, *samples(two_tone()))
    lines = (run / measure.IIP3_WAVE).read_text().splitlines()
    lines[300] = " 1.0074e-07 0.6x1"
    (run / measure.IIP3_WAVE).write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure.iip3(run)


def test_a_log_without_the_window_fails(tmp_path):
    run = write(tmp_path, *samples(two_tone()),
                log="tone1_hz = 7e8\ntone2_hz = 7.1e8\npin_dbm = -30\nwindow_ns = 200\n")
    with pytest.raises(ngspice.SimulationError, match="window_start_ns"):
        measure.iip3(run)


def test_the_command_line_fails_on_a_missing_run(tmp_path, capsys):
    assert measure.main(["iip3", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


# A polynomial in ngspice through the bench's own tran, linearize and wrdata:
# the same cubic as above, so the figure must come out within 0.1 dB.  The
# cube is a product of three: v(rfin) ^ 3 gave no products in ngspice 45,
# as an odd power of |v(rfin)| would.
POLYNOMIAL_DECK = """* iip3 measure against a cubic in ngspice
Vtone1 tone 0 dc 0 sin(0 20m 0.70e9)
Vtone2 src tone dc 0 sin(0 20m 0.71e9)
Rsrc src rfin 50
Rload rfin 0 50
Bcubic rfout 0 v = 0.6 + 6 * v(rfin) - 2 * v(rfin) * v(rfin) * v(rfin)
.control
echo "tone1_hz = 7e8"
echo "tone2_hz = 7.1e8"
echo "pin_dbm = -30"
echo "window_start_ns = 100"
echo "window_ns = 200"
tran 25p 300n 100n 25p
linearize v(rfout)
set wr_singlescale
set wr_vecnames
wrdata iip3_wave.txt v(rfout)
.endc
.end
"""


def test_a_cubic_in_ngspice(tmp_path):
    ngspice.run(POLYNOMIAL_DECK, tmp_path / measure.IIP3_RUN)
    found = measure.iip3(tmp_path / measure.IIP3_RUN)
    # -30 dBm available puts 10 mV a tone on rfin, matched; the cubic's
    # intercept lies at 2 V a tone there, 46.02 dB higher
    assert found["iip3_dbm"] == pytest.approx(PIN_DBM + 20 * math.log10(2.0 / 0.01), abs=0.1)
