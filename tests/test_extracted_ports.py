"""iroprim.checks.extracted_ports: the tap ring's stand-in for LVS."""

import pytest

from iroprim import kit as k
from iroprim.checks.extracted_ports import ExtractError, check_ports, extract
from iroprim.magic import MagicError
from iroprim.primitives.rf_transistor import RFTransistor
from iroprim.primitives.rings import DeepNwell, NwellRing, TapRing

RING = "tap_ring_4x4"


def read(cases, name):
    return (cases / name).read_bytes().decode("utf-8", errors="replace")


# Check on its own, from netlists in tests/cases

def test_parasitic_capacitance_passes(cases):
    assert check_ports(read(cases, "tap_ring_with_parasitic.spice"), RING, ["sub"]) == []


def test_ports_on_continuation_lines_pass(cases):
    assert check_ports(read(cases, "two_port_continued.spice"), "two_port", ["a", "b"]) == []


def test_two_ports_in_order_pass(cases):
    assert check_ports(read(cases, "two_port_ab.spice"), "two_port", ["a", "b"]) == []


def test_extra_port_fails(cases):
    problems = check_ports(read(cases, "tap_ring_extra_port.spice"), RING, ["sub"])
    assert any("sub vdd" in p for p in problems), problems


def test_missing_port_fails(cases):
    assert check_ports(read(cases, "tap_ring_no_port.spice"), RING, ["sub"])


@pytest.mark.parametrize("netlist, pins", [("two_port_ab.spice", ["b", "a"]),
                                           ("two_port_ba.spice", ["a", "b"])])
def test_ports_in_another_order_fail(cases, netlist, pins):
    problems = check_ports(read(cases, netlist), "two_port", pins)
    assert any("expected " + " ".join(pins) in p for p in problems), problems


@pytest.mark.parametrize("netlist", ["tap_ring_with_device.spice", "tap_ring_with_mos.spice"])
def test_one_device_fails(cases, netlist):
    problems = check_ports(read(cases, netlist), RING, ["sub"])
    assert any("device" in p for p in problems), problems


@pytest.mark.parametrize("netlist", ["empty.spice", "truncated.spice", "binary.spice",
                                     "magic_crash_log.spice", "other_cell.spice",
                                     "defined_twice.spice"])
def test_empty_or_garbled_netlist_fails(cases, netlist):
    assert check_ports(read(cases, netlist), RING, ["sub"]) != []


@pytest.mark.parametrize("text", ["", "   \n\n", "*\n* only comments\n", ".ends\n", ".subckt\n"])
def test_degenerate_text_fails(text):
    assert check_ports(text, RING, ["sub"]) != []


# Extraction through Magic

@pytest.mark.parametrize("ring_class", [TapRing, NwellRing, DeepNwell])
def test_built_ring_passes(ring_class, kit, tmp_path):
    # The three lone rings of signoff/primitives.toml, which its lvs cannot judge
    ring = ring_class(width=4, height=4, kit=kit)
    gds = ring.build(tmp_path / "build")
    netlist = extract(gds, ring.name, tmp_path / "extract", kit)
    assert check_ports(netlist, ring.name, ring.pins()) == []


def test_missing_gds_raises(kit, tmp_path):
    with pytest.raises(ExtractError, match="no GDS"):
        extract(tmp_path / "absent.gds", RING, tmp_path / "extract", kit)


def test_gds_without_the_cell_raises(kit, tmp_path):
    gds = TapRing(width=4, height=4, kit=kit).build(tmp_path / "build")
    with pytest.raises(MagicError, match="extraction of no_such_cell failed"):
        extract(gds, "no_such_cell", tmp_path / "extract", kit)


def test_extracted_transistor_fails_for_its_devices(kit, tmp_path):
    fet = RFTransistor(k.NFET_LVT, w=1, l=0.15, fingers=2, kit=kit)
    netlist = extract(fet.build(tmp_path / "build"), fet.name, tmp_path / "extract", kit)
    problems = check_ports(netlist, fet.name, fet.pins())
    assert any(f"device in {fet.name}" in p for p in problems), problems
