"""The devices bench's gm, read from an AC current into a diode-connected
device, against a second simulation: the DC slope of the same device
between two currents.  Catches a factor of 2 or an inverted reading."""

import re
import shutil
import subprocess

import pytest

from iroprim import kit as k
from iroprim.primitives.rf_transistor import RFTransistor

BENCH = "benches/primitive_devices.spice"
NGSPICE_TIMEOUT_S = 120


def models(kit):
    return kit.root / kit.name / "libs.tech" / "combined" / "sky130.lib.spice"


def run_ngspice(deck: str, folder) -> str:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / "deck.spice").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True,
                          text=True, timeout=NGSPICE_TIMEOUT_S)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def figures(text: str) -> dict:
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M)}


@pytest.fixture(scope="module")
def cells(kit):
    mn = RFTransistor(k.NFET_LVT, w=5, l=0.15, fingers=80, deep_nwell=True, kit=kit)
    mp = RFTransistor(k.PFET, w=5, l=0.18, fingers=160, kit=kit)
    return mn.spice() + mp.spice()


@pytest.fixture(scope="module")
def bench_figures(kit, cells, root, tmp_path_factory):
    # The bench as sign-off runs it, with the models and cells it supplies
    deck = (root / BENCH).read_text().splitlines()
    header = [deck[0], f'.lib "{models(kit)}" tt', ".param vdd=1.2", ".temp 27", cells]
    text = run_ngspice("\n".join(header + deck[1:]) + "\n", tmp_path_factory.mktemp("bench"))
    return figures(text)


def dc_slope(kit, cells, folder, device: str) -> float:
    """gm + gds from two operating points 1 % apart, in mS."""
    if device == "mn":
        body = "I1 0 n dc {itest}\nXD n n 0 0 vdd 0 rf_nfet_lvt_80x5_l0p15_dnw\n"
        node = "v(n)"
    else:
        body = "I1 n 0 dc {itest}\nXD n n vdd vdd 0 rf_pfet_160x5_l0p18\n"
        node = "(v(vdd) - v(n))"
    deck = (f"* dc slope\n.lib \"{models(kit)}\" tt\n.temp 27\n{cells}\n"
            f".param itest=2m\nVdd vdd 0 1.2\n{body}"
            ".control\nset num_threads=1\nop\nlet v1 = " + node + "\n"
            "alter I1 dc = 2.02m\nop\nlet v2 = " + node + "\n"
            "let slope_ms = 0.02 / abs(v2 - op1.v1)\n"
            "echo \"slope_ms = $&slope_ms\"\n.endc\n.end\n")
    return figures(run_ngspice(deck, folder))["slope_ms"]


@pytest.mark.parametrize("device", ["mn", "mp"])
def test_bench_gm_agrees_with_dc_slope(kit, cells, bench_figures, tmp_path, device):
    slope = dc_slope(kit, cells, tmp_path, device)
    assert bench_figures[f"{device}_gm_ms"] == pytest.approx(slope, rel=0.05)


def test_bench_stage_gm_is_the_sum(bench_figures):
    total = bench_figures["mn_gm_ms"] + bench_figures["mp_gm_ms"]
    assert bench_figures["stage_gm_ms"] == pytest.approx(total, rel=1e-4)


@pytest.mark.parametrize("device", ["mn", "mp"])
def test_bench_leakage_reads_positive_and_small(bench_figures, device):
    # Off current flows into the device from the supply: a sign error reads negative
    assert 0 < bench_figures[f"{device}_off_ua"] < 1
