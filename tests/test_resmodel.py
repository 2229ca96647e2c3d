"""The benches' res_xhigh_po correction: one treated device in ngspice holds
4kTR within 5 % (DR-7) and the model's tc within 1 % at -20 and 85 C (R2-3)."""

import pytest

from iroprim.sim import corners, resmodel
from iroprim.sim.ngspice import figures, run

BOLTZMANN = 1.380649e-23
PROBE = """
I1 0 a dc 10u ac 1
X1 a 0 0 {model} l={length}
.control
set num_threads=1
op
let r = v(a)/10u
echo "r_ohm = $&r"
noise v(a) I1 lin 2 1e6 2e6
setplot noise1
let sv = onoise_spectrum[0]^2
echo "sv = $&sv"
.endc
.end
"""


def measure(kit, folder, temp, width, length, treated=True, fixed=False):
    corner = corners.Corner("probe", "tt", 1.2, temp)
    extra = resmodel.wrappers(kit, temp if fixed else None) if treated else ""
    deck = ("* one res_xhigh_po unit\n" + corners.header(corner, kit, before_models=extra)
            + PROBE.format(model=resmodel.k.res_xhigh_device(width), length=length))
    found = figures(run(deck, folder))
    return found["r_ohm"], found["sv"]


@pytest.mark.parametrize("temp", [-20, 27, 85])
@pytest.mark.parametrize("width, length", [(0.69, 20), (2.85, 2.95)])
def test_treated_unit_has_4ktr_noise(kit, tmp_path, temp, width, length):
    r, sv = measure(kit, tmp_path, temp, width, length)
    assert sv == pytest.approx(4 * BOLTZMANN * (temp + 273.15) * r, rel=0.05)


@pytest.mark.parametrize("temp, expected", [(-20, 70.42e3), (85, 54.36e3)])
def test_treated_unit_follows_the_model_tc(kit, tmp_path, temp, expected):
    # the second review's numbers for a 0p69 unit of L 20 um
    r, _ = measure(kit, tmp_path, temp, 0.69, 20)
    assert r == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("temp", [-20, 85])
def test_fixed_temperature_wrapper_reads_as_the_behavioural_one(kit, tmp_path, temp):
    # the VCCS written for a known .temp against the source that reads temper
    r_fixed, sv_fixed = measure(kit, tmp_path / "fixed", temp, 0.69, 20, fixed=True)
    r_live, sv_live = measure(kit, tmp_path / "live", temp, 0.69, 20)
    assert r_fixed == pytest.approx(r_live, rel=1e-6)
    assert sv_fixed == pytest.approx(sv_live, rel=1e-6)
    assert "Gtc" in resmodel.wrappers(kit, temp) and "Btc" not in resmodel.wrappers(kit, temp)


def test_a_wrong_temperature_reads_another_resistance(kit, tmp_path):
    # the fixed form takes the temperature it is given, not the deck's
    r_right, _ = measure(kit, tmp_path / "right", 85, 0.69, 20, fixed=True)
    corner = corners.Corner("probe", "tt", 1.2, 85)
    deck = ("* one res_xhigh_po unit\n"
            + corners.header(corner, kit, before_models=resmodel.wrappers(kit, 27.0))
            + PROBE.format(model=resmodel.k.res_xhigh_device(0.69), length=20))
    r_wrong = figures(run(deck, tmp_path / "wrong"))["r_ohm"]
    assert abs(r_wrong / r_right - 1) > 0.05


def test_untreated_unit_shows_the_fault(kit, tmp_path):
    # the kit's body alone: no noise and no tc; if ngspice ever mends it,
    # the correction would count it twice, so this must still hold
    r_cold, sv = measure(kit, tmp_path / "cold", -20, 0.69, 20, treated=False)
    r_hot, _ = measure(kit, tmp_path / "hot", 85, 0.69, 20, treated=False)
    assert r_cold == pytest.approx(r_hot, rel=0.001)
    assert sv < 0.05 * 4 * BOLTZMANN * 253.15 * r_cold


def test_model_reader_takes_the_kit_tc(kit):
    model = resmodel.load_body_model(kit)
    assert model.tnom == 25
    assert resmodel.evaluate(model.tc1, {model.sheet_param: 2000}) == pytest.approx(-2.47e-3)


@pytest.mark.parametrize("cut", ["rbody0", ".model resbody", ".ends"])
def test_model_reader_refuses_a_damaged_model_file(kit, cut):
    text = resmodel.model_file(kit).read_text()
    start = text.index(".subckt  sky130_fd_pr__res_xhigh_po ")
    damaged = text[:start] + text[start:].replace(cut, "nokit_" + cut.strip("."), 1)
    with pytest.raises(resmodel.ModelError):
        resmodel.read_body_model(damaged)


@pytest.mark.parametrize("expression", ["__import__('os')", "1+", "w*2"])
def test_evaluate_refuses_anything_but_arithmetic(expression):
    with pytest.raises(resmodel.ModelError):
        resmodel.evaluate(expression, {})
