"""SplitGateMirror: pins, devices, limits, the two drain spines apart, and
the gates read back from Magic's extraction of the built layout."""

import pytest

from iroprim import kit as k
from iroprim.cell import SizeError
from iroprim.checks import placement
from iroprim.primitives.split_mirror import SplitGateMirror

# metal 2 to metal 2 (met2.2)
MET2_SPACE = 0.14


@pytest.fixture(scope="module")
def small(kit):
    return SplitGateMirror(k.PFET, w=1, l=0.25, ratio=4, reference_fingers=2, kit=kit)


def test_name_pins_and_finger_counts(small):
    assert small.name == "mirror_split_pfet_1to4_2x1_l0p25"
    assert small.pins()[-2:] == ["dr", "gr"]
    assert small.pins()[:3] == ["d", "g", "s"]
    assert small.output_fingers == 8 and small.fingers == 10


def test_output_fingers_first_reference_last(small):
    lines = small.devices()
    assert len(lines) == 10
    assert all(line.split()[1:3] == ["d", "g"] for line in lines[:8])
    assert all(line.split()[1:3] == ["dr", "gr"] for line in lines[8:])
    assert small.owner(1) == "out" and small.owner(8) == "out" and small.owner(9) == "ref"


@pytest.mark.parametrize("finger", [0, 11])
def test_owner_outside_the_row_raises(small, finger):
    with pytest.raises(ValueError, match="not a real finger"):
        small.owner(finger)


@pytest.mark.parametrize("ratio", [0, -2])
def test_ratio_below_one_raises(kit, ratio):
    with pytest.raises(SizeError, match="positive whole number"):
        SplitGateMirror(k.PFET, w=1, l=0.25, ratio=ratio, kit=kit)


@pytest.mark.parametrize("fingers", [0, 1, 3])
def test_odd_or_single_reference_raises(kit, fingers):
    with pytest.raises(SizeError, match="even and at least 2"):
        SplitGateMirror(k.PFET, w=1, l=0.25, ratio=4, reference_fingers=fingers, kit=kit)


@pytest.mark.parametrize("size", [dict(w=1, l=0.25, ratio=4, reference_fingers=2),
                                  dict(w=4.5, l=0.18, ratio=40, reference_fingers=2),
                                  dict(w=1, l=0.15, ratio=1, reference_fingers=4)],
                         ids=["1to4", "1to40", "1to1"])
def test_drain_spines_apart_and_within_the_whole(kit, size):
    cell = SplitGateMirror(k.PFET, kit=kit, **size)
    out, ref = cell.drain_spine("out"), cell.drain_spine("ref")
    assert ref.x0 - out.x1 >= MET2_SPACE - 1e-9
    _, whole = super(SplitGateMirror, cell).spines()
    assert whole.x0 <= out.x0 and ref.x1 <= whole.x1
    groups = cell.drain_groups()
    assert groups["out"] and groups["ref"]
    assert max(groups["out"]) < min(groups["ref"])


def test_pin_boxes_name_the_reference(small):
    boxes = small.pin_boxes()
    assert boxes["dr"][0] == "m2" and boxes["gr"][0] == "m1"
    assert boxes["gr"][1] != boxes["g"][1]


@pytest.fixture(scope="module")
def extracted(kit, small, tmp_path_factory):
    folder = tmp_path_factory.mktemp("split")
    gds = small.build(folder / "gds")
    return placement.extract(gds, small.name, folder / "run", kit)


def test_built_row_reads_back_output_then_reference(extracted):
    assert placement.unit_order(extracted, "s") == ["d"] * 4 + ["dr"]


def test_built_gates_are_apart(extracted):
    # every finger's gate is its own side's: dr's fingers on gr, d's on g
    real = [d for d in extracted if d.terminals[0] != "s"]
    assert len(real) == 10
    for device in real:
        drain = device.other_diffusion("s")
        assert device.terminals[0] == {"d": "g", "dr": "gr"}[drain], device
