"""The Verilog-A model of lna against the transistor-level rf and wake benches
on the extracted block at tt 27 C (the architecture, section 7)."""

import importlib.util
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from iroprim.sim import measure, ngspice

GAIN_TOLERANCE_DB = 0.5
NF_TOLERANCE_DB = 0.5
WAKE_TOLERANCE = 0.20

BAND_HZ = (0.4e9, 1.0e9)
TONE_HZ = 0.5e9
VDD = 1.2
# the settled sleep's window, then the short sleep's, as in the wake bench
WINDOWS_NS = (1000.0, 850.0)

SIGNOFF_FIGURES = {"rf": ("av_min_db", "nf_max_db"), "wake": ("t_wake_ns",)}
FIGURE = re.compile(r"(\w+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
NGSPICE_TIMEOUT_S = 120
SIGNOFF_TIMEOUT_S = 1200


class ModelError(RuntimeError):
    pass


# compile and run

def compile_model(source: Path, folder: Path, openvaf: str = "openvaf") -> Path:
    exe = shutil.which(openvaf)
    if exe is None:
        raise ModelError(f"{openvaf} not found on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "lna.osdi"
    done = subprocess.run([exe, str(source), "-o", str(target)], capture_output=True,
                          text=True, timeout=120)
    if done.returncode != 0 or not target.is_file():
        raise ModelError(f"openvaf failed on {source} ({done.returncode}): "
                         f"{done.stdout}{done.stderr}")
    return target


def simulate(osdi: Path, deck: Path, folder: Path, parameters=None) -> str:
    """ngspice's output for deck, run beside osdi and a .model line of lna."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if not osdi.is_file():
        raise ModelError(f"no compiled model at {osdi}")
    shutil.copy(osdi, folder / "lna.osdi")
    shutil.copy(deck, folder / deck.name)
    pairs = " ".join(f"{name}={value!r}" for name, value in (parameters or {}).items())
    (folder / "lna_model.spice").write_text(f".model lna_model lna {pairs}\n")
    exe = shutil.which("ngspice")
    if exe is None:
        raise ModelError("ngspice not found on PATH")
    done = subprocess.run([exe, "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=NGSPICE_TIMEOUT_S, stdin=subprocess.DEVNULL,
                          env={"PATH": str(Path(exe).parent), "OMP_NUM_THREADS": "1"})
    text = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(text)
    fault = ngspice.FATAL.search(text)
    if done.returncode != 0 or fault:
        raise ModelError(f"ngspice on {deck.name} ({done.returncode}): "
                         f"{fault.group(0) if fault else 'no error printed'}")
    return text


# read and reduce

def read_curve(path: Path) -> list[tuple[float, float]]:
    """(frequency, first value) of each row of a wrdata file."""
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise ModelError(f"cannot read {path}: {exc.strerror}") from exc
    curve = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"{path}, line {number}: {line.strip()!r} is not numbers") from None
        if len(values) < 2 or len(values) % 2 or not all(map(math.isfinite, values)):
            raise ModelError(f"{path}, line {number}: {line.strip()!r} is not a curve's row")
        curve.append((values[0], values[1]))
    if not curve:
        raise ModelError(f"{path} is empty")
    return curve


def in_band(curve, band=BAND_HZ) -> list[float]:
    values = [value for frequency, value in curve
              if band[0] * (1 - 1e-9) <= frequency <= band[1] * (1 + 1e-9)]
    if not values:
        raise ModelError(f"no point of the curve in {band[0]:g}-{band[1]:g} Hz")
    return values


def least(curve, band=BAND_HZ) -> float:
    return min(in_band(curve, band))


def greatest(curve, band=BAND_HZ) -> float:
    return max(in_band(curve, band))


def slowest(times) -> float:
    if not times:
        raise ModelError("no wake window")
    return max(times)


def model_rf(osdi, cases, folder, parameters=None) -> dict[str, float]:
    simulate(osdi, cases / "veriloga_rf.spice", folder, parameters)
    gain = read_curve(folder / "veriloga_gain.txt")
    noise = read_curve(folder / "veriloga_nf.txt")
    return {"av_min_db": least(gain), "nf_max_db": greatest(noise)}


def model_wake(osdi, cases, folder, parameters=None) -> float:
    text = simulate(osdi, cases / "veriloga_wake.spice", folder, parameters)
    reference_db, = ngspice.need(ngspice.figures(text), "av_ac_db")
    wave = measure.read_waveform(folder / "veriloga_wave.txt")
    time = wave["time"]
    falls = measure.crossings(time, wave["v(pd)"], VDD / 2, rising=False)
    if len(falls) != len(WINDOWS_NS):
        raise ModelError(f"pd falls {len(falls)} times, the bench has {len(WINDOWS_NS)} windows")
    times = []
    for edge, window_ns in zip(falls, WINDOWS_NS):
        t_wake_ns, _, _ = measure.wake_window(time, wave["v(rfin)"], wave["v(rfout)"], edge,
                                              edge + window_ns * 1e-9, 1 / TONE_HZ, reference_db)
        times.append(t_wake_ns)
    return slowest(times)


# sign-off's figures

def parse_signoff(text: str) -> dict[str, float]:
    """The figures of sign-off's lines 'rf tt_27: ...' and 'wake tt_27: ...'."""
    found = {}
    for bench, names in SIGNOFF_FIGURES.items():
        lines = [line for line in text.splitlines() if line.startswith(f"{bench} tt_27:")]
        if len(lines) != 1:
            raise ModelError(f"{len(lines)} lines for {bench} at tt_27 in sign-off's output")
        figures = {}
        for pair in lines[0].split(":", 1)[1].split(","):
            match = FIGURE.fullmatch(pair.strip())
            if not match:
                raise ModelError(f"unparsed figure {pair.strip()!r} in {bench}'s line")
            if match.group(1) in figures:
                raise ModelError(f"{match.group(1)} printed twice in {bench}'s line")
            figures[match.group(1)] = float(match.group(2))
        missing = [name for name in names if name not in figures]
        if missing:
            raise ModelError(f"{bench}'s line has no {', '.join(missing)}")
        found.update({name: figures[name] for name in names})
    return found


# the comparison

def compare(model: dict, block: dict) -> list[str]:
    """Each figure of the model outside its tolerance of the block's; none is a pass."""
    misses = []
    for name, tolerance in (("av_min_db", GAIN_TOLERANCE_DB), ("nf_max_db", NF_TOLERANCE_DB)):
        difference = model[name] - block[name]
        if not abs(difference) <= tolerance:
            misses.append(f"{name}: model {model[name]:.3f}, block {block[name]:.3f} dB")
    reference = block["t_wake_ns"]
    if not reference > 0:
        misses.append(f"t_wake_ns: block {reference:g} ns cannot be a reference")
    elif not abs(model["t_wake_ns"] - reference) <= WAKE_TOLERANCE * reference:
        misses.append(f"t_wake_ns: model {model['t_wake_ns']:g}, block {reference:g} ns")
    return misses


# fixtures

@pytest.fixture(scope="module")
def block(root, tmp_path_factory):
    out = tmp_path_factory.mktemp("signoff")
    done = subprocess.run(["signoff", "sim", "signoff/lna.toml", "rf", "wake", "--corner",
                           "tt_27", "--samples", "0", "--out", str(out)],
                          cwd=root, capture_output=True, text=True, timeout=SIGNOFF_TIMEOUT_S)
    if done.returncode != 0:
        pytest.fail(f"signoff sim failed ({done.returncode}):\n{done.stdout}{done.stderr}")
    return parse_signoff(done.stdout)


@pytest.fixture(scope="module")
def osdi(root, tmp_path_factory):
    return compile_model(root / "veriloga" / "lna.va", tmp_path_factory.mktemp("osdi"))


@pytest.fixture(scope="module")
def model(osdi, cases, tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    figures = model_rf(osdi, cases, folder / "rf")
    figures["t_wake_ns"] = model_wake(osdi, cases, folder / "wake")
    return figures


# the model against the block

def test_the_model_follows_the_extracted_block(model, block):
    assert compare(model, block) == []


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


def default(source: Path, name: str) -> float:
    """A parameter's default as lna.va declares it."""
    match = re.search(rf"parameter real {name} = ([-+0-9.eE]+)([fpnumk]?) ", source.read_text())
    if not match:
        raise ModelError(f"{source} declares no parameter {name}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def just_past(run, parameter, start, start_figure, target, folder) -> float:
    """The figure that run gives with parameter moved, by secant steps from
    start, to land on target."""
    low, high = start, start * 1.1
    figures = {low: start_figure, high: run({parameter: high}, folder / "secant")}
    for step in range(4):
        slope = (figures[high] - figures[low]) / (high - low)
        guess = high + (target - figures[high]) / slope
        figures[guess] = run({parameter: guess}, folder / f"step_{step}")
        low, high = high, guess
    return figures[high]


def test_a_gain_just_past_its_tolerance_fails(root, osdi, cases, tmp_path, block, model):
    target = block["av_min_db"] - GAIN_TOLERANCE_DB - 0.03
    reached = just_past(lambda parameters, folder: model_rf(osdi, cases, folder, parameters)
                        ["av_min_db"], "transconductance",
                        default(root / "veriloga" / "lna.va", "transconductance"),
                        model["av_min_db"], target, tmp_path)
    assert block["av_min_db"] - GAIN_TOLERANCE_DB - 0.05 < reached \
        < block["av_min_db"] - GAIN_TOLERANCE_DB
    assert [miss.split(":")[0] for miss in compare({**model, "av_min_db": reached}, block)] \
        == ["av_min_db"]


def test_a_noise_figure_just_past_its_tolerance_fails(root, osdi, cases, tmp_path, block,
                                                     model):
    target = block["nf_max_db"] + NF_TOLERANCE_DB + 0.03
    reached = just_past(lambda parameters, folder: model_rf(osdi, cases, folder, parameters)
                        ["nf_max_db"], "noise_voltage",
                        default(root / "veriloga" / "lna.va", "noise_voltage"),
                        model["nf_max_db"], target, tmp_path)
    assert block["nf_max_db"] + NF_TOLERANCE_DB < reached \
        < block["nf_max_db"] + NF_TOLERANCE_DB + 0.05
    assert [miss.split(":")[0] for miss in compare({**model, "nf_max_db": reached}, block)] \
        == ["nf_max_db"]


def test_a_wake_just_past_its_tolerance_fails(root, osdi, cases, tmp_path, block, model):
    # the measure reads t_wake in whole RF periods, so the target is the first
    # period end past the tolerance
    period_ns = 1e9 / TONE_HZ
    target = (math.floor(block["t_wake_ns"] * (1 + WAKE_TOLERANCE) / period_ns) + 1) * period_ns
    wake_time = (default(root / "veriloga" / "lna.va", "wake_time")
                 + (target - model["t_wake_ns"]) * 1e-9)
    # where the model's period stamp lands a period short, one more step
    for attempt in range(3):
        reached = model_wake(osdi, cases, tmp_path / f"try{attempt}", {"wake_time": wake_time})
        if reached > block["t_wake_ns"] * (1 + WAKE_TOLERANCE):
            break
        wake_time += period_ns * 1e-9
    assert block["t_wake_ns"] * (1 + WAKE_TOLERANCE) < reached \
        <= block["t_wake_ns"] * (1 + WAKE_TOLERANCE) + period_ns
    assert [miss.split(":")[0] for miss in compare({**model, "t_wake_ns": reached}, block)] \
        == ["t_wake_ns"]


def test_the_fitted_network_is_the_compiled_model(root, osdi, cases, tmp_path):
    spec = importlib.util.spec_from_file_location("fit", root / "veriloga" / "fit.py")
    fit = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(fit)
    source = root / "veriloga" / "lna.va"
    values = [default(source, name) for name in fit.NETWORK]
    noise_voltage = default(source, "noise_voltage")

    model_rf(osdi, cases, tmp_path)
    gain = dict(read_curve(tmp_path / "veriloga_gain.txt"))
    noise = dict(read_curve(tmp_path / "veriloga_nf.txt"))
    for frequency in (0.4e9, 1.0e9, 2.4e9):
        network_gain = 20 * math.log10(abs(fit.responses(values, frequency)[0]))
        assert network_gain == pytest.approx(gain[frequency], abs=0.01)
        network_nf = fit.noise_figure_db(values, noise_voltage, frequency)
        assert network_nf == pytest.approx(noise[frequency], abs=0.01)


# the comparison's limits

BLOCK = {"av_min_db": 16.0, "nf_max_db": 4.0, "t_wake_ns": 200.0}


@pytest.mark.parametrize("figure, inside, past", [
    ("av_min_db", 16.49, 16.51), ("av_min_db", 15.51, 15.49),
    ("nf_max_db", 4.49, 4.51), ("nf_max_db", 3.51, 3.49),
    ("t_wake_ns", 239.0, 241.0), ("t_wake_ns", 161.0, 159.0),
])
def test_the_comparison_holds_each_tolerance(figure, inside, past):
    assert compare({**BLOCK, figure: inside}, BLOCK) == []
    misses = compare({**BLOCK, figure: past}, BLOCK)
    assert [miss.split(":")[0] for miss in misses] == [figure]


def test_the_comparison_fails_a_figure_that_is_not_a_number():
    assert len(compare({**BLOCK, "nf_max_db": math.nan}, BLOCK)) == 1
    assert len(compare(BLOCK, {**BLOCK, "t_wake_ns": 0.0})) == 1


def test_the_worst_is_picked_in_either_order():
    rising = [(0.4e9, 16.0), (0.7e9, 17.0), (1.0e9, 18.0), (2.4e9, 11.0)]
    falling = [(0.4e9, 18.0), (0.7e9, 17.0), (1.0e9, 16.0), (2.4e9, 11.0)]
    assert least(rising) == least(falling) == 16.0
    assert greatest(rising) == greatest(falling) == 18.0
    assert slowest([216.0, 214.0]) == slowest([214.0, 216.0]) == 216.0
    with pytest.raises(ModelError, match="no point"):
        least([(2.0e9, 11.0)])
    with pytest.raises(ModelError, match="no wake window"):
        slowest([])


# sign-off's lines

GOOD = ("rf tt_27: av_min_db=16.107, s11_max_db=-15.719, nf_max_db=4.0391, ipd_ua=0.0042065\n"
        "wake tt_27: av_ac_db=17.845, t_wake_ns=216, t_wake_sleep_ns=216\n"
        "row s11, met: -15.7193 dB (at most -10) at tt_27\n")


def test_signoff_lines_are_read_strictly():
    assert parse_signoff(GOOD) == {"av_min_db": 16.107, "nf_max_db": 4.0391, "t_wake_ns": 216.0}
    for garbled, message in [
        (GOOD.replace("nf_max_db=4.0391", "nf_max_db=4.0391x"), "unparsed"),
        (GOOD.replace("t_wake_ns=216", "t_wake_ns=nan"), "unparsed"),
        (GOOD.replace("t_wake_ns=216, ", ""), "no t_wake_ns"),
        (GOOD.replace("ipd_ua", "nf_max_db"), "twice"),
        (GOOD.replace("wake tt_27:", "wake ss_27:"), "0 lines for wake"),
        (GOOD + GOOD.splitlines()[0] + "\n", "2 lines for rf"),
        ("", "0 lines for rf"),
    ]:
        with pytest.raises(ModelError, match=message):
            parse_signoff(garbled)


# tools and files that fail

def test_a_missing_openvaf_or_a_broken_source_fails(root, tmp_path):
    with pytest.raises(ModelError, match="not found"):
        compile_model(root / "veriloga" / "lna.va", tmp_path, openvaf="nokit-openvaf")
    broken = tmp_path / "broken.va"
    broken.write_text((root / "veriloga" / "lna.va").read_text().replace("endmodule", ""))
    with pytest.raises(ModelError, match="openvaf failed"):
        compile_model(broken, tmp_path / "broken")


def test_a_missing_model_fails(cases, tmp_path):
    with pytest.raises(ModelError, match="no compiled model"):
        simulate(tmp_path / "none.osdi", cases / "veriloga_rf.spice", tmp_path / "run")


def test_a_model_that_ngspice_cannot_load_fails(cases, tmp_path):
    garbled = tmp_path / "lna.osdi"
    garbled.write_text("not a shared object\n")
    with pytest.raises(ModelError, match="ngspice"):
        simulate(garbled, cases / "veriloga_rf.spice", tmp_path / "run")


def test_a_garbled_curve_fails(tmp_path):
    for text, message in [("", "empty"), ("4e8 16.1 4e8\n", "not a curve"),
                          ("4e8 abc\n", "not numbers")]:
        path = tmp_path / "curve.txt"
        path.write_text(text)
        with pytest.raises(ModelError, match=message):
            read_curve(path)
    with pytest.raises(ModelError, match="cannot read"):
        read_curve(tmp_path / "none.txt")
