"""iroprim.sim.parallel: parallel fingers of an extraction merged into one
device each, with the same currents and the same mismatch sigma."""

import re
import statistics
from pathlib import Path

import pytest

from iroprim.sim import ngspice, parallel
from iroprim.sim.parallel import ParallelError

CASE = Path(__file__).parent / "cases" / "parallel_fingers.spice"


def instances(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in "xX"}


def params(line):
    return {key: value for key, _, value in (f.partition("=") for f in line.split() if "=" in f)}


def test_four_fingers_become_one_device_with_their_count():
    merged = instances(parallel.merged(CASE.read_text()))
    assert "X1" not in merged and "X2" not in merged and "X3" not in merged
    found = params(merged["X0"])
    assert found["m"] == "4" and found["mult"] == "4"
    assert merged["X0"].split()[1:6] == ["d", "g", "s", "vss", "sky130_fd_pr__nfet_01v8_lvt"]


def test_turned_fingers_keep_the_total_junction_area_and_perimeter():
    found = params(instances(parallel.merged(CASE.read_text()))["X0"])
    # X0 to X3 hold 2.0 um2 of drain and source area and 16.0 um of perimeter
    assert 4 * (float(found["ad"]) + float(found["as"])) == pytest.approx(2.0)
    assert 4 * (float(found["pd"]) + float(found["ps"])) == pytest.approx(16.0)
    # X3 is written with drain and source swapped: turned round, the set's
    # drain side holds X0's and X3's wide ends alike
    assert float(found["ad"]) == pytest.approx(0.25) and float(found["as"]) == pytest.approx(0.25)


def test_the_sets_first_finger_in_either_order_gives_the_same_totals():
    lines = CASE.read_text().splitlines()
    first = [line for line in lines if line.startswith("X0 ")][0]
    last = [line for line in lines if line.startswith("X3 ")][0]
    swapped = [last if line == first else first if line == last else line for line in lines]
    a = params(instances(parallel.merged(CASE.read_text()))["X0"])
    b = params(instances(parallel.merged("\n".join(swapped)))["X3"])
    for key in ("ad", "as", "pd", "ps"):
        assert float(a[key]) + float(a[{"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key]]) == \
            pytest.approx(float(b[key]) + float(b[{"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key]]))
    assert a["m"] == b["m"] == "4"


def test_other_lengths_gates_and_devices_stay_apart():
    merged = instances(parallel.merged(CASE.read_text()))
    assert "m" not in params(merged["X4"])          # L 0.5 um
    assert "m" not in params(merged["X5"])          # its gate on s
    assert "m" not in params(merged["X6"])          # a pfet alone
    assert merged["X7"] == "X7 d vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10"
    assert merged["X8"] == "X8 d s vss sky130_fd_pr__res_xhigh_po_0p69 l=5"
    assert "Cw0 d g 2.5e-15" in parallel.merged(CASE.read_text())


def test_scale_suffixes_are_read():
    found = params(instances(parallel.merged(CASE.read_text()))["X6"])
    assert float(found["ad"]) == pytest.approx(0.165)
    assert float(found["ps"]) == pytest.approx(1330)
    assert parallel.number("1.5meg") == pytest.approx(1.5e6)
    assert parallel.number("2m") == pytest.approx(2e-3)
    assert parallel.number("3") == 3


def test_counts():
    assert parallel.counts(CASE.read_text()) == (7, 4)


def test_fingers_of_two_subcircuits_stay_apart():
    finger = "X{0} d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 as=1 pd=1 ps=1"
    text = "\n".join([".subckt one d g s b", finger.format(0), finger.format(1), ".ends one",
                      ".subckt two d g s b", finger.format(2), finger.format(3), ".ends two"])
    merged = instances(parallel.merged(text))
    assert list(merged) == ["X0", "X2"]
    assert params(merged["X0"])["m"] == params(merged["X2"])["m"] == "2"


def test_continuation_lines_are_joined():
    text = "X0 d g s b sky130_fd_pr__nfet_01v8 w=1\n+ l=0.15 ad=1 as=1 pd=1 ps=1\n" \
           "X1 s g d b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 as=1 pd=1 ps=1\n"
    merged = instances(parallel.merged(text))
    assert list(merged) == ["X0"] and params(merged["X0"])["m"] == "2"


@pytest.mark.parametrize("line, message", [
    ("X0 d g s sky130_fd_pr__nfet_01v8 w=1 l=0.15", "3 terminals, not 4"),
    ("X0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=", "cannot take apart"),
    ("X0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.1x", "is not a number"),
    ("X0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2", "carries m without mult"),
    ("X0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=2", "carries mult without m"),
    ("X0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=2 m=3", "m and mult disagree"),
    ("X0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1.5 m=1.5", "multiplier of 1.5"),
    ("X0 d g s b sky130_fd_pr__nfet_01v8 l=0.15", "without w"),
    ("+ w=1", "starts with a continuation"),
    ("C0 a b 1f", "no transistor"),
    ("", "no transistor"),
])
def test_a_garbled_or_empty_netlist_raises(line, message):
    with pytest.raises(ParallelError, match=message):
        parallel.merged(line + "\n")


def test_a_schematic_symbols_multiplier_counts_its_fingers():
    """The kit's xschem symbol writes a device's count as m and mult; it
    joins a lone finger on the same nets as that many fingers, each with
    its own junctions, so the mean is weighted by the counts."""
    text = "XA d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 as=1 pd=1 ps=1 mult=3 m=3\n" \
           "XB d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=5 as=5 pd=1 ps=1\n"
    merged = instances(parallel.merged(text))
    assert list(merged) == ["XA"]
    found = params(merged["XA"])
    assert (found["m"], found["mult"]) == ("4", "4")
    assert float(found["ad"]) == pytest.approx((3 * 1 + 5) / 4)


def test_a_lone_symbol_keeps_its_multiplier():
    text = "XA d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=40 m=40\n"
    assert params(instances(parallel.merged(text))["XA"])["m"] == "40"


def test_junctions_on_some_fingers_only_raise():
    text = "X0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1\n" \
           "X1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1\n" \
           "X2 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=1 ad=1\n"
    with pytest.raises(ParallelError, match="junction parameters differ"):
        parallel.merged(text)


# --- with the kit: the same currents, the same mismatch sigma ---------------

KIT_DECK = """* parallel fingers against one device with m and mult
{body}
vg g 0 0.6
.control
set num_threads=1
set numdgt=10
op
{prints}
.endc
.end
"""


def kit_deck(header, body, prints):
    return header + KIT_DECK.format(body=body, prints=prints)


def currents(text, count):
    found = ngspice.figures(text)
    return [found[f"i{i}"] for i in range(count)]


def test_merged_fingers_draw_the_same_current_as_the_fingers(kit_header, tmp_path):
    fingers = "\n".join(f"x{i} d0 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 "
                        f"ad=0.2 as=0.2 pd=1.6 ps=1.6" for i in range(4))
    merged = parallel.merged(fingers.replace("d0", "d1").replace("x", "xb"))
    assert parallel.counts(fingers) == (4, 1)
    body = f"v0 d0 0 1.2\nv1 d1 0 1.2\n{fingers}\n{merged}"
    text = ngspice.run(kit_deck(kit_header(0), body, "let i0 = abs(i(v0))\nprint i0\n"
                                              "let i1 = abs(i(v1))\nprint i1"), tmp_path)
    four, one = currents(text, 2)
    assert one == pytest.approx(four, rel=1e-9)


COPIES = 200


def test_a_merged_device_spreads_as_its_fingers_average(kit_header, tmp_path):
    # the kit's mismatch divides by sqrt(mult): COPIES devices of m=4 mult=4,
    # each with its own draw, spread half as much as COPIES single fingers
    def spread(extra, folder):
        body = "\n".join(f"v{i} d{i} 0 1.2\nx{i} d{i} g 0 0 sky130_fd_pr__nfet_01v8_lvt "
                         f"w=1 l=0.15{extra}" for i in range(COPIES))
        prints = "\n".join(f"let i{i} = abs(i(v{i}))\nprint i{i}" for i in range(COPIES))
        values = currents(ngspice.run(kit_deck(kit_header(1), body, prints), folder), COPIES)
        return statistics.stdev(values) / statistics.fmean(values)

    single = spread("", tmp_path / "single")
    merged = spread(" m=4 mult=4", tmp_path / "merged")
    assert merged / single == pytest.approx(0.5, rel=0.25)


# Lumped junctions

LUMP = """.subckt lna vdd vss vnp
X1 vdd vdd vdd vnp sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.58 as=163.685 ps=1.17906k w=2.5 l=1
X2 a b vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3625 pd=2.79 as=0.3625 ps=2.79 w=2.5 l=0.36
X3 c d vdd vnp sky130_fd_pr__pfet_01v8 ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=0.18
X4 vss e f vss sky130_fd_pr__nfet_01v8_lvt ad=0.3625 pd=2.79 as=0.3625 ps=2.79 w=2.5 l=0.5
.ends lna
"""


def test_a_lump_in_a_forward_biased_well_moves_to_a_terminal_at_no_bias():
    moved = instances(parallel.merged(LUMP))
    assert params(moved["X1"])["as"] == "0" and params(moved["X1"])["ps"] == "0"
    assert float(params(moved["X2"])["as"]) == pytest.approx(0.3625 + 163.685, rel=1e-5)
    assert float(params(moved["X2"])["ps"]) == pytest.approx(2.79 + 1179.06, rel=1e-5)
    assert params(moved["X3"])["as"] == "0.75"


def test_a_lump_with_no_terminal_at_no_bias_stays():
    alone = LUMP.replace("X2 a b vdd vdd", "X2 a b vdd vnp")
    moved = instances(parallel.merged(alone))
    assert params(moved["X1"])["as"] == "163.685"


def test_an_nfet_takes_no_lump_of_a_pfet():
    nfet_home = LUMP.replace("X2 a b vdd vdd sky130_fd_pr__pfet_01v8", "X2 a b vdd vdd sky130_fd_pr__nfet_01v8_lvt")
    moved = instances(parallel.merged(nfet_home))
    assert params(moved["X1"])["as"] == "163.685"


def test_own_areas_just_under_the_limit_stay_and_just_over_move():
    # 0.3 um x 2.5 um + 0.05 um2 = 0.8 um2
    for area, stays in ((0.79, True), (0.81, False)):
        text = LUMP.replace("as=163.685", f"as={area}")
        moved = instances(parallel.merged(text))
        assert (params(moved["X1"])["as"] == f"{area:g}") == stays
