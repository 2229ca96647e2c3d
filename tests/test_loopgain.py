import cmath
import math
import shutil
import subprocess

import pytest

from iroprim.checks.extracted_ports import logical_lines
from iroprim.sim import bench, loopgain, ngspice, parallel


def two_poles(dc: float, first_hz: float, second_hz: float, sense: float = 1.0):
    frequencies = [10 ** (3 + index / 50) for index in range(351)]
    gains = [sense * dc / ((1 + 1j * f / first_hz) * (1 + 1j * f / second_hz)) for f in frequencies]
    return frequencies, gains


def exact_margin(dc: float, first_hz: float, second_hz: float) -> tuple[float, float]:
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        size = dc / math.hypot(1, middle / first_hz) / math.hypot(1, middle / second_hz)
        low, high = (middle, high) if size > 1 else (low, middle)
    phase = math.degrees(math.atan(low / first_hz) + math.atan(low / second_hz))
    return 180 - phase, low


def write_probe(path, frequencies, voltages, currents):
    lines = [" ".join(loopgain.COLUMNS)]
    for f, v, i in zip(frequencies, voltages, currents):
        lines.append(f"{f:.8e} {v.real:.8e} {v.imag:.8e} {i.real:.8e} {i.imag:.8e}")
    path.write_text("\n".join(lines) + "\n")


# Margins

def test_two_poles_margin_matches_the_exact_one():
    margin, crossing = exact_margin(300, 1e5, 3e7)
    found = loopgain.margins(*two_poles(300, 1e5, 3e7))
    assert found["loop_pm_deg"] == pytest.approx(margin, abs=0.2)
    assert found["loop_ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert found["loop_dc_db"] == pytest.approx(20 * math.log10(300), abs=0.01)


def test_margins_just_either_side_of_the_row():
    # the second pole placed for 45.5 and 44.5 degrees
    for target in (45.5, 44.5):
        low, high = 1e6, 1e9
        for _ in range(100):
            middle = math.sqrt(low * high)
            margin, _ = exact_margin(300, 1e5, middle)
            low, high = (low, middle) if margin > target else (middle, high)
        found = loopgain.margins(*two_poles(300, 1e5, low))
        assert found["loop_pm_deg"] == pytest.approx(target, abs=0.15)
        assert (found["loop_pm_deg"] >= 45) == (target > 45)


def test_positive_feedback_fails():
    with pytest.raises(loopgain.LoopError, match="not negative feedback"):
        loopgain.margins(*two_poles(300, 1e5, 3e7, sense=-1))


def test_no_crossover_fails():
    # a self-biased positive-feedback pair's loop gain of 0.4 to 0.7 (R3-8)
    with pytest.raises(loopgain.LoopError, match="no crossover"):
        loopgain.margins(*two_poles(0.7, 1e5, 3e7))


def test_crossover_past_the_grid_fails():
    with pytest.raises(loopgain.LoopError, match="no crossover"):
        loopgain.margins(*two_poles(1e12, 1e5, 1e20))


def test_least_margin_of_two_crossings_in_both_orders():
    # |T| falls through 0 dB at 100 kHz, rises at 1 MHz and falls again at
    # 10 MHz; the phase is -150 degrees at one falling crossing, -100 at the other
    frequencies = [10 ** (3 + index / 50) for index in range(351)]

    def gain(f, phase_until_3mhz, phase_after):
        size = 10.0 if f < 1e5 or 1e6 < f < 1e7 else 0.5
        phase = 0 if f < 3e4 else phase_until_3mhz if f < 3e6 else phase_after
        return size * cmath.exp(1j * math.radians(phase))
    for early, late, at_hz in ((-150, -100, 1e5), (-100, -150, 1e7)):
        found = loopgain.margins(frequencies, [gain(f, early, late) for f in frequencies])
        assert found["loop_pm_deg"] == pytest.approx(30, abs=1e-6)
        assert found["loop_ugf_mhz"] * 1e6 == pytest.approx(at_hz, rel=0.05)


# Tian's formula on a toy loop whose gain is known

def test_tian_reads_the_toy_loop_exactly(cases, tmp_path):
    shutil.copy(cases / "loop_toy.spice", tmp_path / "deck.spice")
    subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, check=True, capture_output=True)
    frequencies, gains = loopgain.tian(loopgain.read_probe(tmp_path / loopgain.VOLTAGE_FILE),
                                       loopgain.read_probe(tmp_path / loopgain.CURRENT_FILE))
    for f, gain in zip(frequencies, gains):
        s = 2j * math.pi * f
        node = 1 / (1 / 10e3 + s * 10e-12)
        joined = 1 / (2 / 10e3 + s * 1e-12)
        assert gain == pytest.approx(1e-3 * node * 1e-3 * joined, rel=1e-3)


def test_tian_with_the_sources_swapped_reads_another_gain():
    frequencies, gains = two_poles(300, 1e5, 3e7)
    voltage = (frequencies, [1 / (1 + g) for g in gains], [0j] * len(gains))
    current = (frequencies, [0j] * len(gains), [1 + 0j] * len(gains))
    assert loopgain.tian(voltage, current)[1][0] == pytest.approx(gains[0])
    assert loopgain.tian(current, voltage)[1][0] != pytest.approx(gains[0])


# The probe files

def test_probe_round_trip(tmp_path):
    frequencies = [1e3, 1e4, 1e5]
    write_probe(tmp_path / "p.txt", frequencies, [1 + 2j, 3 - 1j, 0.5j], [0j, 1j, 2 + 0j])
    read = loopgain.read_probe(tmp_path / "p.txt")
    assert read == (frequencies, [1 + 2j, 3 - 1j, 0.5j], [0j, 1j, 2 + 0j])


@pytest.mark.parametrize("text, words", [
    ("", "header"),
    ("frequency v(x) v(x) i(vloop) i(vloop)\n1e3 1 0 0 0\n", "header"),
    (" ".join(loopgain.COLUMNS) + "\n1e3 1 0 0\n", "cannot read"),
    (" ".join(loopgain.COLUMNS) + "\n1e3 1 0 0 zero\n", "cannot read"),
    (" ".join(loopgain.COLUMNS) + "\n1e3 1 0 0 nan\n1e4 1 0 0 0\n1e5 1 0 0 0\n", "not finite"),
    (" ".join(loopgain.COLUMNS) + "\n1e3 1 0 0 0\n1e4 1 0 0 0\n", "too few"),
    (" ".join(loopgain.COLUMNS) + "\n1e3 1 0 0 0\n1e5 1 0 0 0\n1e4 1 0 0 0\n", "do not rise"),
])
def test_garbled_probe_fails(tmp_path, text, words):
    (tmp_path / "p.txt").write_text(text)
    with pytest.raises(loopgain.LoopError, match=words):
        loopgain.read_probe(tmp_path / "p.txt")


def test_missing_probe_fails(tmp_path):
    with pytest.raises(loopgain.LoopError, match="cannot read"):
        loopgain.measure(tmp_path)


def test_runs_on_other_grids_fail():
    frequencies, gains = two_poles(300, 1e5, 3e7)
    run = (frequencies, [1 + 0j] * len(gains), [0j] * len(gains))
    other = (frequencies[:-1] + [frequencies[-1] * 2], [0j] * len(gains), [1 + 0j] * len(gains))
    with pytest.raises(loopgain.LoopError, match="differ"):
        loopgain.tian(run, other)


# Breaking the loop

FLAT = """.subckt lna vdd vss rfin rfout pd fbb_en
X1 xbias_pg xbias_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
X2 vss xbias_b xbias_pg vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
X3 xbias_b xbias_a vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
X4 xbias_preb2 xbias_b xbias_b vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
.ends lna
"""


def test_flat_break_moves_only_m2s_gate():
    text = loopgain.broken(FLAT)
    assert ".subckt lna_loop vdd vss rfin rfout pd fbb_en loop_x xbias_b" in text
    assert "X1 xbias_pg loop_x vss vss" in text
    assert "X2 vss loop_x xbias_pg vss" in text
    assert "X3 xbias_b xbias_a vss vss" in text
    assert "X4 xbias_preb2 xbias_b xbias_b vss" in text


def test_flat_break_after_the_merge():
    text = loopgain.broken(parallel.merged(FLAT))
    assert text.count("loop_x") == 2


@pytest.mark.parametrize("text, words", [
    (FLAT.replace("xbias_pg xbias_b vss", "xbias_pg xbias_a vss")
         .replace("vss xbias_b xbias_pg", "vss xbias_a xbias_pg"), "no nfet"),
    (FLAT.replace("lna vdd", "other vdd").replace(".ends lna", ".ends other"), "no subcircuit"),
    (FLAT.replace(".ends lna\n", ""), "no .ends"),
])
def test_flat_break_refuses(text, words):
    with pytest.raises(loopgain.LoopError, match=words):
        loopgain.broken(text)


def m2_line(text):
    """M2's instance in the schematic's lna_bias, its continuation joined."""
    lines = [line for _, line in logical_lines(text)]
    found = [line for line in lines if line.split()[:1] == ["XM2"]]
    assert len(found) == 1
    return found[0]


def test_schematic_break(root):
    original = (root / "netlist" / "lna.spice").read_text()
    text = loopgain.broken(original)
    assert ".subckt lna_loop vdd vss rfin rfout pd fbb_en loop_x loop_y" in text
    assert ".subckt lna_bias_loop vdd vss pd fbb_en vbp gp vpw vnp loop_x b" in text
    assert m2_line(original).startswith("XM2 pg b vss vss sky130_fd_pr__nfet_01v8_lvt ")
    assert m2_line(text) == m2_line(original).replace("XM2 pg b vss", "XM2 pg loop_x vss", 1)
    assert "xbias vdd vss pd fbb_en vbp gp vpw vnp loop_x loop_y lna_bias_loop" in text


def test_schematic_break_refuses_a_second_m2(root):
    text = "\n".join(line for _, line in logical_lines((root / "netlist" / "lna.spice").read_text()))
    line = m2_line(text)
    twice = text.replace(line, f"{line}\n{line}")
    with pytest.raises(loopgain.LoopError, match="not one"):
        loopgain.broken(twice)


def test_schematic_break_refuses_m2_off_b(root):
    text = "\n".join(line for _, line in logical_lines((root / "netlist" / "lna.spice").read_text()))
    line = m2_line(text)
    with pytest.raises(loopgain.LoopError, match="gate on b"):
        loopgain.broken(text.replace(line, line.replace("XM2 pg b ", "XM2 pg a ", 1)))


# The bench against a second method: the loop opened for AC by a 1 GH
# inductor from b to M2's gate and driven through 1 F, on the schematic at
# tt 27 C.  T = -v(b)/v(gate); M2's gate draws no current, so the two agree.

LC_CONTROL = """Lbrk loop_y loop_x 1e9
Cinj loop_x inj 1
Vinj inj 0 dc 0 ac 1
.control
set num_threads=1
ac dec 20 1e3 1e10
let t = -v(loop_y) / v(loop_x)
set wr_singlescale
set wr_vecnames
wrdata loop_lc.txt t
.endc
"""


def test_bench_agrees_with_an_inductor_break(root, kit_header, tmp_path):
    netlist = loopgain.broken(parallel.merged((root / "netlist" / "lna.spice").read_text()))
    header = kit_header(0)
    tian_deck = bench.deck(root / "benches" / "loop.spice", header, netlist)
    bench.simulate(tian_deck, tmp_path / "tian")
    found = loopgain.measure(tmp_path / "tian")

    body = tian_deck.replace("Vloop loop_x loop_y dc 0 ac 0\n", "").replace(
        "Iloop 0 loop_x dc 0 ac 0\n", "")
    start, end = body.index(".control"), body.index(".endc") + len(".endc")
    lc_deck = body[:start] + LC_CONTROL + body[end:]
    (tmp_path / "lc").mkdir()
    ngspice.run(lc_deck, tmp_path / "lc")
    rows = [line.split() for line in (tmp_path / "lc" / "loop_lc.txt").read_text().splitlines()[1:]]
    frequencies = [float(row[0]) for row in rows]
    gains = [complex(float(row[1]), float(row[2])) for row in rows]
    second = loopgain.margins(frequencies, gains)

    assert found["loop_pm_deg"] == pytest.approx(second["loop_pm_deg"], abs=1.0)
    assert found["loop_ugf_mhz"] == pytest.approx(second["loop_ugf_mhz"], rel=0.02)
    assert found["loop_dc_db"] == pytest.approx(second["loop_dc_db"], abs=0.2)
    assert found["loop_pm_deg"] > 45
