"""iroprim.studies.parasitics: reading an extraction's capacitance, the fits,
the model against the extraction it was calibrated on and against a fresh
one, and the schematic with the model beside the extracted block."""

import json
import subprocess

import pytest

from iroprim.blocks import lna_core
from iroprim.sim import plain
from iroprim.studies import parasitics
from iroprim.studies.parasitics import Layout, ParasiticsError

NETLIST = """* extracted
.subckt cell a b c
C0 a b 1.5f
C1 b a 0.5f
C2 a c 2e-15
C3 c b 0.25p
X0 a b c sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


@pytest.fixture(scope="module")
def committed(root):
    return parasitics.load(root / "design" / "parasitics.json")


@pytest.fixture(scope="module")
def sizes(root):
    return lna_core.load_sizes(root / "design" / "sizes.json")


# Reading an extraction

def test_pairs_sum_both_orders_and_read_every_unit():
    pairs = parasitics.read_pairs(NETLIST)
    assert pairs[("a", "b")] == pytest.approx(2e-15)
    assert pairs[("a", "c")] == pytest.approx(2e-15)
    assert pairs[("b", "c")] == pytest.approx(0.25e-12)


@pytest.mark.parametrize("line, message", [
    ("C9 a b", "unparsed"),
    ("C9 a b 1.5x", "not a capacitance"),
    ("C9 a b -1f", "capacitance"),
])
def test_a_garbled_capacitor_fails(line, message):
    with pytest.raises(ParasiticsError, match=message):
        parasitics.read_pairs(NETLIST.replace(".ends", line + "\n.ends"))


def test_a_capacitor_outside_a_subcircuit_fails():
    with pytest.raises(ParasiticsError, match="outside"):
        parasitics.read_pairs(NETLIST + "C9 a b 1f\n")


def test_an_extraction_without_capacitors_or_file_fails(tmp_path):
    with pytest.raises(ParasiticsError, match="no capacitor"):
        parasitics.read_pairs(".subckt cell a b\n.ends\n")
    with pytest.raises(ParasiticsError, match="no extraction"):
        parasitics.read_extraction(tmp_path / "none.spice")


def test_a_net_missing_from_the_extraction_fails():
    pairs = parasitics.read_pairs(NETLIST)
    with pytest.raises(ParasiticsError, match="no capacitance on rfout"):
        parasitics.net_totals(pairs, ("a", "rfout"))


# Fits

def test_a_transistor_fit_gives_back_its_samples_and_predicts_between_them():
    def extraction(fingers, width):
        return {("d", "s"): 1e-15 + 0.02e-15 * fingers + 0.28e-15 * fingers * width}
    samples = [({"fingers": n, "w": w}, extraction(n, w)) for n, w in ((40, 5.0), (20, 5.0), (40, 4.0))]
    fitted = parasitics.fit("mn", samples)
    for values in ({"fingers": 30, "w": 5.0}, {"fingers": 60, "w": 3.0}):
        predicted = parasitics.part_pairs("mn", fitted, values)
        assert predicted[("d", "s")] == pytest.approx(extraction(values["fingers"], values["w"])[("d", "s")])


def test_a_fit_without_sizes_that_separate_its_coefficients_fails():
    same = ({"fingers": 40, "w": 5.0}, {("d", "s"): 1e-15})
    with pytest.raises(ParasiticsError, match="separate"):
        parasitics.fit("mn", [same, same, same])
    with pytest.raises(ParasiticsError, match="2 extractions for 3"):
        parasitics.fit("mn", [same, same])


def test_unseen_nets_go_to_ground_and_the_array_turns():
    pairs = {("VSUBS", "bottom"): 3e-15, ("bottom", "top"): 1e-15}
    built = parasitics.map_pairs(pairs, parasitics.role_nets("cin", Layout()))
    turned = parasitics.map_pairs(pairs, parasitics.role_nets("cin", Layout(cin_bottom="rfin")))
    assert built == {("vss", "x"): 3e-15, ("rfin", "x"): 1e-15}
    assert turned == {("rfin", "vss"): 3e-15, ("rfin", "x"): 1e-15}


# The model against the extraction

def test_the_model_meets_the_extraction_it_was_calibrated_on(committed, sizes):
    modelled = parasitics.net_totals(parasitics.model(committed, sizes))
    rows = [(net, modelled[net], committed["calibrated_on"][net]) for net in parasitics.SIGNAL_NETS]
    assert parasitics.misses(rows) == []


def test_a_net_just_past_ten_percent_is_a_miss_in_either_sense():
    assert parasitics.misses([("rfout", 1.0999e-13, 1e-13), ("x", 0.9001e-13, 1e-13)]) == []
    assert [row[0] for row in parasitics.misses([("rfout", 1.101e-13, 1e-13),
                                                 ("x", 0.899e-13, 1e-13)])] == ["rfout", "x"]


def test_held_out_parts_meet_their_fits(committed):
    assert committed["held_out"], "no part was held out of the fits"
    rows = [(f"{case['role']} {case['pin']}", case["model_f"], case["extracted_f"])
            for case in committed["held_out"]]
    assert parasitics.misses(rows) == []


def test_the_model_meets_a_fresh_extraction_of_the_block(root, tmp_path, committed, sizes):
    done = subprocess.run(["signoff", "extract", "signoff/lna.toml", "lna", "--to", str(tmp_path)],
                          cwd=root, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = parasitics.agreement(committed, sizes, parasitics.read_extraction(tmp_path / "lna.spice"))
    assert parasitics.misses(rows) == []


def test_a_lever_moves_only_its_own_net(committed, sizes):
    built = parasitics.net_totals(parasitics.model(committed, sizes))
    shorter = parasitics.net_totals(parasitics.model(committed, sizes, Layout(track_scale=(("rfout", 0.5),))))
    assert shorter["rfout"] < built["rfout"]
    assert shorter["gp"] == pytest.approx(built["gp"])


def test_a_coefficients_file_missing_or_incomplete_fails(tmp_path):
    with pytest.raises(ParasiticsError, match="no coefficients"):
        parasitics.load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(ParasiticsError, match="not JSON"):
        parasitics.load(tmp_path / "bad.json")
    (tmp_path / "part.json").write_text(json.dumps({"parts": {}}))
    with pytest.raises(ParasiticsError, match="has no"):
        parasitics.load(tmp_path / "part.json")


# The schematic with the model beside the extracted block

def test_capacitors_go_into_the_block_once(root, committed, sizes):
    schematic = (root / plain.SCHEMATIC).read_text()
    text = parasitics.modelled_netlist(schematic, committed, sizes)
    block = text.split(".subckt lna ")[1].split(".ends")[0]
    assert block.count("Cpx") == len([v for v in parasitics.model(committed, sizes).values() if v > 0])
    with pytest.raises(ParasiticsError, match="once"):
        parasitics.add_capacitors(".subckt other a\n.ends\n", {("a", "b"): 1e-15})


def test_bench_bounds_just_inside_and_just_past():
    extracted = {"av_min_db": 15.2, "nf_max_db": 4.9, "s11_max_db": -13.7}
    inside = {"av_min_db": 15.2999, "nf_max_db": 4.8001, "s11_max_db": -13.2001}
    past = {"av_min_db": 15.0999, "nf_max_db": 5.0001, "s11_max_db": -14.2001}
    assert parasitics.bench_misses(inside, extracted) == []
    missed = parasitics.bench_misses(past, extracted)
    assert [line.split()[0] for line in missed] == ["av_min_db", "nf_max_db", "s11_max_db"]
    assert len(parasitics.bench_misses(extracted, past)) == 3


def test_a_bench_without_a_figure_fails():
    with pytest.raises(ParasiticsError, match="gave no nf_max_db"):
        parasitics.bench_misses({"av_min_db": 15.0, "s11_max_db": -12.0},
                                {"av_min_db": 15.0, "nf_max_db": 4.0, "s11_max_db": -12.0})


# The block of 6f077c4 with its own model; the core resized and redrawn
# with the model recalibrated on it; and the same redrawn block with the
# model of 6f077c4, which never saw it; the block with the bias cell folded
# into columns, with the model recalibrated on it (docs/sizing.md)
@pytest.mark.parametrize("case", ["parasitics_bench.json", "parasitics_bench_redrawn.json",
                                  "parasitics_bench_redrawn_old_model.json",
                                  "parasitics_bench_folded.json"])
def test_the_committed_run_holds_its_bounds(root, case):
    runs = json.loads((root / "tests" / "cases" / case).read_text())
    assert sorted(runs) == sorted(parasitics.BENCH_CORNERS)
    for corner, found in runs.items():
        assert parasitics.bench_misses(found["model"], found["extraction"]) == [], corner


def test_the_schematic_with_the_model_meets_the_extracted_block(root, tmp_path, committed, sizes):
    done = subprocess.run(["signoff", "extract", "signoff/lna.toml", "lna", "--to", str(tmp_path)],
                          cwd=root, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    runs = parasitics.bench_runs(committed, sizes, tmp_path / "lna.spice", tmp_path / "runs", 2,
                                 corners=("sf_85",), root=root)
    assert parasitics.bench_misses(runs["sf_85"]["model"], runs["sf_85"]["extraction"]) == []


def test_wiring_under_a_plate_couples_to_its_bottom_plate(committed, sizes):
    built = parasitics.model(committed, sizes)
    over = parasitics.model(committed, sizes, Layout(plate_over_um2=(("cin", "rfout", "m2", 100.0),)))
    added = over[("rfout", "x")] - built[("rfout", "x")]
    assert added == pytest.approx(100.0 * committed["plate_over_f_per_um2"]["m2"])
    with pytest.raises(ParasiticsError, match="m4"):
        parasitics.model(committed, sizes, Layout(plate_over_um2=(("cin", "rfout", "m4", 1.0),)))


# Magic's sky130A extraction rules for metal 3 over metal 2 (sky130A.tech,
# the first style's defaultoverlap and defaultsideoverlap of allm3 over
# allm2), aF/um2 and aF/um
M3_OVER_M2_AF = 86.19
M3_SIDE_OVER_M2_AF = 69.85


def test_plate_over_metal_2_by_hand(committed):
    length, width = parasitics.PROBE_STRIP
    hand = (length * width * M3_OVER_M2_AF + 2 * (length + width) * M3_SIDE_OVER_M2_AF) * 1e-18
    probe = committed["plate_over_f_per_um2"]["m2"] * length * width
    assert probe == pytest.approx(hand, rel=0.25)
