"""iroprim.studies.mismatch: devices, shifts, shares and the second estimate."""

import math
import re
import statistics
from pathlib import Path

import pytest

from iroprim.sim import ngspice
from iroprim.studies import mismatch
from iroprim.studies.mismatch import Effect, MismatchError


def case_lines(cases):
    return (cases / "mismatch_netlist.spice").read_text().splitlines()


def effect(device, group, current, gain=0.0):
    return Effect(device, group, 1e-3, {"idd_ma": current, "av_min_db": gain})


# Devices of a netlist

def test_fingers_group_by_role_nets_and_size(cases):
    found = {(device.cell, device.drain): device for device in mismatch.devices(case_lines(cases))
             if device.kind == "mos"}
    assert found[("top_mir", "a")].count == 2
    assert found[("top_mir", "out")].count == 4
    assert found[("top_m1", "a")].count == 2
    assert found[("top_m1", "a")].name == "m1:a"


def test_shorted_dummy_is_left_out(cases):
    m1 = [device for device in mismatch.devices(case_lines(cases)) if device.cell == "top_m1"]
    assert len(m1) == 1 and m1[0].count == 2


@pytest.mark.parametrize("tail, message", [("m=2 mult=3", "disagree"), ("m=0", "multiplier"),
                                           ("m=1.5 mult=1.5", "multiplier"), ("m=two", "not a number")])
def test_garbled_multiplier_fails(tail, message):
    text = f".subckt a x\nXM1 x y 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 {tail}\n.ends\n"
    with pytest.raises(MismatchError, match=message):
        mismatch.devices(text.splitlines())


def test_bias_cell_roles_are_named(root):
    """The matched rows of the committed schematic read as the design names them."""
    from iroprim.checks.extracted_ports import logical_lines
    text = (root / "netlist" / "lna.spice").read_text()
    names = {device.name for device in mismatch.devices([line for _, line in logical_lines(text)])}
    assert {"P0", "P1", "P2", "P3", "P4", "ND", "the sink"} <= names
    groups = {mismatch.group_of(device.cell) for device in
              mismatch.devices([line for _, line in logical_lines(text)])}
    assert groups == {group for group, _ in mismatch.GROUPS} | {mismatch.OTHERS}


def test_resistor_units_form_one_device(cases):
    resistors = [device for device in mismatch.devices(case_lines(cases))
                 if device.kind == "resistor"]
    assert len(resistors) == 1
    assert (resistors[0].count, resistors[0].width, resistors[0].length) == (2, 0.69, 13.4)


@pytest.mark.parametrize("text, message", [
    ("", "no MOS"),
    (".subckt a x\nXM1 x x 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n", "no .ends"),
    (".subckt a x\nXM1 x y 0 0 sky130_fd_pr__nfet_01v8_lvt w=1\n+ l=1\n.ends\n", "continuation"),
    (".subckt a x\nXM1 x y 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n.ends\n", "3 nets"),
    (".subckt a x\nXM1 x y 0 0 sky130_fd_pr__nfet_01v8_lvt w=one l=1\n.ends\n", "not a number"),
    (".subckt a x\n.subckt b y\n.ends\n", "inside"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(MismatchError, match=message):
        mismatch.devices(text.splitlines())


# The shifts

CONSTANTS = {"sw_mm_vth0_sky130_fd_pr__pfet_01v8": 5.856e-3,
             "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt": 5.456e-3,
             "sw_mm_sky130_fd_pr__res_xhigh_po": 4.64e-2}


def test_matching_constants_read_from_the_kits_layout():
    text = ("* Matching constants.\n.param\n"
            "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT\n"
            "+ sw_mm_cmim = 4.700e-03 ;  MIM capacitor\n")
    assert mismatch.matching_constants(text) == {
        "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt": 5.456e-3, "sw_mm_cmim": 4.7e-3}


def test_no_matching_constant_fails():
    with pytest.raises(MismatchError):
        mismatch.matching_constants("* nothing here\n")


def test_sigma_is_one_fingers_over_root_count(cases):
    device = next(d for d in mismatch.devices(case_lines(cases)) if d.drain == "out")
    one = 5.856e-3 / math.sqrt(2.5 * 0.36)
    assert mismatch.sigma(device, CONSTANTS) == pytest.approx(one / 2)


def test_sigma_of_a_device_the_kit_does_not_match_fails(cases):
    device = next(d for d in mismatch.devices(case_lines(cases)) if d.drain == "out")
    with pytest.raises(MismatchError, match="gives no"):
        mismatch.sigma(device, {"sw_mm_cmim": 4.7e-3})


def test_gate_shift_moves_only_that_devices_fingers(cases):
    lines = case_lines(cases)
    device = next(d for d in mismatch.devices(lines) if d.drain == "out")
    text = mismatch.shifted(lines, device, 2e-3)
    assert text.count("XMIR_DOUT out a__shifted vdd vdd") == 1
    assert text.count("XMIR_DREF a a vdd vdd") == 1
    assert text.count("a__shifted") == 2
    assert re.search(r"^Vshift a__shifted a dc 0\.002$", text, re.M)


def test_resistor_shift_lengthens_the_body(cases):
    lines = case_lines(cases)
    device = next(d for d in mismatch.devices(lines) if d.kind == "resistor")
    text = mismatch.shifted(lines, device, 0.01)
    body = 13.4 - mismatch.RESISTOR_LENGTH_LOSS
    assert text.count(f"l={13.4 + 0.01 * body:.9g}") == 2


# Figures of a run

def test_figures_are_read():
    text = "idd_ma = 2.0088993356e+00\nav_min_db = 1.7202052883e+01\n"
    assert mismatch.read_figures(text) == {"idd_ma": 2.0088993356, "av_min_db": 17.202052883}


@pytest.mark.parametrize("text", ["", "idd_ma = 2.0\n", "idd_ma = 2.0\nav_min_db = nan\n",
                                  "idd_ma = 2.0\nav_min_db = 17\nav_min_db = 17\n",
                                  "\x00\x01garbage\n"])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(MismatchError):
        mismatch.read_figures(text)


def test_a_shift_past_the_outlier_bound_fails():
    nominal = {"idd_ma": 2.0}
    with pytest.raises(MismatchError, match="clb"):
        mismatch.check_outliers(nominal, {"clb": {"idd_ma": 2.0 * (1 + mismatch.OUTLIER) + 1e-3},
                                          "md": {"idd_ma": 2.05}})
    mismatch.check_outliers(nominal, {"clb": {"idd_ma": 2.0 * (1 + mismatch.OUTLIER) - 1e-3}})


# Shares

@pytest.mark.parametrize("order", [1, -1])
def test_shares_rank_greatest_first_in_either_order(order):
    effects = [effect("P1", "P0 to P4", 0.07), effect("md", "MD", 0.06),
               effect("ND", "ND and the sink", 0.02)][::order]
    ranked = mismatch.shares(effects, "idd_ma")
    assert [share.group for share in ranked[:3]] == ["P0 to P4", "MD", "ND and the sink"]
    assert sum(share.share for share in ranked) == pytest.approx(1.0)
    assert ranked[0].share == pytest.approx(0.07 ** 2 / (0.07 ** 2 + 0.06 ** 2 + 0.02 ** 2))


def test_devices_of_one_group_add_in_variance():
    ranked = mismatch.shares([effect("P1", "P0 to P4", 0.03), effect("P4", "P0 to P4", -0.04),
                              effect("md", "MD", 0.05)], "idd_ma")
    assert ranked[0].variance == pytest.approx(ranked[1].variance)
    assert {share.group for share in ranked[:2]} == {"P0 to P4", "MD"}


def test_equal_shares_keep_the_tables_order():
    ranked = mismatch.shares([effect("md", "MD", 0.05), effect("m1", "M1", 0.05)], "idd_ma")
    assert [share.group for share in ranked[:2]] == ["M1", "MD"]


@pytest.mark.parametrize("share, dominant", [(0.101, True), (0.099, False)])
def test_a_lever_is_a_share_at_or_over_the_threshold(share, dominant):
    rest = math.sqrt((1 - share) / share)
    ranked = {item.group: item for item in mismatch.shares(
        [effect("md", "MD", 1.0), effect("x", mismatch.OTHERS, rest)], "idd_ma")}
    assert ranked["MD"].share == pytest.approx(share)
    assert ranked["MD"].dominant is dominant


def test_no_variance_fails():
    with pytest.raises(MismatchError):
        mismatch.shares([effect("md", "MD", 0.0)], "idd_ma")


def test_unknown_group_fails():
    with pytest.raises(MismatchError):
        mismatch.shares([effect("q", "Q9", 0.1)], "idd_ma")


# The second estimate against sign-off's samples

def test_monte_carlo_sigma_from_the_values(cases, root):
    sigmas = mismatch.monte_carlo_sigmas(cases / "mismatch_values.csv", 3,
                                         root / "signoff/lna.limits.toml")
    assert sigmas["av_min_db"] == pytest.approx(statistics.stdev([16.0, 16.5, 17.0]))
    assert sigmas["idd_ma"] == pytest.approx(0.1)


@pytest.mark.parametrize("name", ["empty.spice", "binary.spice", "nothing_here.csv"])
def test_missing_or_garbled_values_fail(cases, root, name):
    with pytest.raises(MismatchError):
        mismatch.monte_carlo_sigmas(cases / name, 3, root / "signoff/lna.limits.toml")


def test_values_short_of_samples_fail(cases, root):
    with pytest.raises(MismatchError, match="4"):
        mismatch.monte_carlo_sigmas(cases / "mismatch_values.csv", 4,
                                    root / "signoff/lna.limits.toml")


@pytest.mark.parametrize("ratio, agrees", [(1.249, True), (1.251, False), (0.751, True),
                                           (0.749, False)])
def test_agreement_within_a_quarter_of_the_variance_either_side(ratio, agrees):
    assert mismatch.agrees(math.sqrt(ratio), 1.0) is agrees


def test_no_monte_carlo_spread_fails():
    with pytest.raises(MismatchError):
        mismatch.agreement(0.1, 0.0)


# The shift against the kit's own mismatch, in ngspice

COPIES = 200
KIT_DECK = """* {count} independent copies of one device, the kit's mismatch on
{copies}
.control
set num_threads=1
set numdgt=10
op
{prints}
.endc
.end
"""


def currents(text, count):
    found = ngspice.figures(text)
    return [found[f"i{index}"] for index in range(count)]


@pytest.mark.parametrize("device, size, vgs, sign", [
    ("sky130_fd_pr__nfet_01v8_lvt", (2.5, 0.5), 0.5, 1),
    ("sky130_fd_pr__pfet_01v8", (2.5, 0.36), -0.75, -1),
])
def test_a_gate_shift_of_sigma_spreads_the_current_as_the_kits_mismatch(kit, kit_header, tmp_path,
                                                                        device, size, vgs, sign):
    # A second estimate of the shift: COPIES devices in one deck, each with
    # the kit's own draw, against one device moved by the study's sigma
    width, length = size
    constants = mismatch.matching_constants(
        (kit.root / kit.name / "libs.tech/combined/continuous/models_global.spice").read_text())
    sigma = constants[f"sw_mm_vth0_{device}"] / math.sqrt(width * length)
    copies = "\n".join(f"v{i} d{i} 0 {sign * 0.6}\nx{i} d{i} g 0 0 {device} w={width} l={length}"
                       for i in range(COPIES))
    copies += f"\nvg g 0 {vgs}"
    prints = "\n".join(f"let i{i} = abs(i(v{i}))\nprint i{i}" for i in range(COPIES))
    text = ngspice.run(kit_header(1) + KIT_DECK.format(count=COPIES, copies=copies,
                                                             prints=prints), tmp_path / "kit")
    spread = statistics.stdev(currents(text, COPIES)) / statistics.fmean(currents(text, COPIES))
    shifted = "\n".join([f"v0 d0 0 {sign * 0.6}", f"x0 d0 g 0 0 {device} w={width} l={length}",
                         f"v1 d1 0 {sign * 0.6}", f"x1 d1 h1 0 0 {device} w={width} l={length}",
                         f"vshift h1 g {sigma:.9g}", f"vg g 0 {vgs}"])
    prints = "let i0 = abs(i(v0))\nprint i0\nlet i1 = abs(i(v1))\nprint i1"
    text = ngspice.run(kit_header(0) + KIT_DECK.format(count=2, copies=shifted,
                                                             prints=prints), tmp_path / "shift")
    nominal, moved = currents(text, 2)
    one_sigma = abs(moved - nominal) / nominal
    assert one_sigma == pytest.approx(spread, rel=0.25)


def test_a_body_shift_of_sigma_spreads_the_resistance_as_the_kits_mismatch(kit, kit_header,
                                                                            tmp_path):
    width, length = 0.69, 13.4
    constants = mismatch.matching_constants(
        (kit.root / kit.name / "libs.tech/combined/continuous/models_global.spice").read_text())
    sigma = constants["sw_mm_sky130_fd_pr__res_xhigh_po"] / math.sqrt(width * length)
    device = "sky130_fd_pr__res_xhigh_po_0p69"
    copies = "\n".join(f"v{i} r{i} 0 0.1\nx{i} r{i} 0 0 {device} l={length}" for i in range(COPIES))
    prints = "\n".join(f"let i{i} = abs(i(v{i}))\nprint i{i}" for i in range(COPIES))
    text = ngspice.run(kit_header(1) + KIT_DECK.format(count=COPIES, copies=copies,
                                                             prints=prints), tmp_path / "kit")
    spread = statistics.stdev(currents(text, COPIES)) / statistics.fmean(currents(text, COPIES))
    body = length - mismatch.RESISTOR_LENGTH_LOSS
    moved_length = length + sigma * body
    shifted = (f"v0 r0 0 0.1\nx0 r0 0 0 {device} l={length}\n"
               f"v1 r1 0 0.1\nx1 r1 0 0 {device} l={moved_length:.9g}")
    prints = "let i0 = abs(i(v0))\nprint i0\nlet i1 = abs(i(v1))\nprint i1"
    text = ngspice.run(kit_header(0) + KIT_DECK.format(count=2, copies=shifted,
                                                             prints=prints), tmp_path / "shift")
    nominal, moved = currents(text, 2)
    assert abs(moved - nominal) / nominal == pytest.approx(spread, rel=0.25)
