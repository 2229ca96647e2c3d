"""The devices bench's gm, read from an AC current into a diode-connected
device, against a second simulation: the DC slope of the same device
between two currents.  Catches a factor of 2 or an inverted reading."""

import re
import shutil
import subprocess

import pytest

from iroprim import kit as k
from iroprim import library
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
def devices(kit):
    """MN and MP at the adopted sizes, as the library names them."""
    found = {cell.device: cell for cell in library.lna_cells(kit)
             if isinstance(cell, RFTransistor) and type(cell) is RFTransistor}
    return found[k.NFET_LVT], found[k.PFET]


@pytest.fixture(scope="module")
def cells(devices):
    mn, mp = devices
    return mn.spice() + mp.spice()


def test_bench_and_signoff_name_the_adopted_devices(devices, root):
    # the devices bench and the primitives' sign-off follow design/sizes.json
    names = [cell.name for cell in library.lna_cells()]
    deck = (root / BENCH).read_text()
    config = (root / "signoff" / "primitives.toml").read_text()
    for device in devices:
        assert f" {device.name}\n" in deck, device.name
    for name in names:
        assert f'"{name}"' in config, name


@pytest.fixture(scope="module")
def bench_figures(kit, cells, root, tmp_path_factory):
    # The bench as sign-off runs it, with the models and cells it supplies
    deck = (root / BENCH).read_text().splitlines()
    header = [deck[0], f'.lib "{models(kit)}" tt', ".param vdd=1.2", ".temp 27", cells]
    text = run_ngspice("\n".join(header + deck[1:]) + "\n", tmp_path_factory.mktemp("bench"))
    return figures(text)


def dc_slope(kit, cells, names, folder, device: str) -> float:
    """gm + gds from two operating points 1 % apart, in mS."""
    mn, mp = names
    if device == "mn":
        body = f"I1 0 n dc {{itest}}\nXD n n 0 0 vdd 0 {mn}\n"
        node = "v(n)"
    else:
        body = f"I1 n 0 dc {{itest}}\nXD n n vdd vdd 0 {mp}\n"
        node = "(v(vdd) - v(n))"
    deck = (f"* dc slope\n.lib \"{models(kit)}\" tt\n.temp 27\n{cells}\n"
            f".param itest=2m\nVdd vdd 0 1.2\n{body}"
            ".control\nset num_threads=1\nop\nlet v1 = " + node + "\n"
            "alter I1 dc = 2.02m\nop\nlet v2 = " + node + "\n"
            "let slope_ms = 0.02 / abs(v2 - op1.v1)\n"
            "echo \"slope_ms = $&slope_ms\"\n.endc\n.end\n")
    return figures(run_ngspice(deck, folder))["slope_ms"]


@pytest.mark.parametrize("device", ["mn", "mp"])
def test_bench_gm_agrees_with_dc_slope(kit, cells, devices, bench_figures, tmp_path, device):
    slope = dc_slope(kit, cells, [cell.name for cell in devices], tmp_path, device)
    assert bench_figures[f"{device}_gm_ms"] == pytest.approx(slope, rel=0.05)


def test_bench_stage_gm_is_the_sum(bench_figures):
    total = bench_figures["mn_gm_ms"] + bench_figures["mp_gm_ms"]
    assert bench_figures["stage_gm_ms"] == pytest.approx(total, rel=1e-4)


@pytest.mark.parametrize("device", ["mn", "mp"])
def test_bench_leakage_reads_positive_and_small(bench_figures, device):
    # Off current flows into the device from the supply: a sign error reads negative
    assert 0 < bench_figures[f"{device}_off_ua"] < 1
