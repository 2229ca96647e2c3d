"""InterdigitatedPair and CommonCentroidMirror: patterns, pins, limits, and
the placement read back from Magic's extraction of the built layout."""

import pytest

from iroprim import kit as k
from iroprim.cell import SizeError
from iroprim.checks import placement
from iroprim.primitives.matched import (CommonCentroidMirror, InterdigitatedPair, abba,
                                        common_centroid)


def centre_of(pattern, label):
    places = [i for i, owner in enumerate(pattern) if owner == label]
    return sum(places) / len(places)


# Patterns

def test_abba_two_and_four_units():
    assert abba(2) == list("abba")
    assert abba(4) == list("abbaabba")


@pytest.mark.parametrize("units", [0, 1, 3])
def test_abba_odd_or_zero_units_raise(units):
    with pytest.raises(SizeError, match=rf"even unit count of at least 2, not {units}"):
        abba(units)


@pytest.mark.parametrize("counts", [{"ref": 2, "out": 8}, {"out": 8, "ref": 2}],
                         ids=["reference_first", "output_first"])
def test_common_centroid_is_a_palindrome_in_either_order(counts):
    pattern = common_centroid(counts)
    assert pattern == pattern[::-1]
    assert {label: pattern.count(label) for label in counts} == counts
    middle = (len(pattern) - 1) / 2
    assert centre_of(pattern, "ref") == centre_of(pattern, "out") == middle


def test_common_centroid_spreads_the_reference():
    assert "".join(p[0] for p in common_centroid({"ref": 2, "out": 8})) == "oorooooroo"


def test_common_centroid_odd_count_takes_the_centre():
    pattern = common_centroid({"ref": 1, "out": 40})
    assert pattern[20] == "ref" and pattern.count("ref") == 1 and len(pattern) == 41


@pytest.mark.parametrize("counts", [{"ref": 1, "out": 3}, {"out": 3, "ref": 1}])
def test_common_centroid_two_odd_counts_raise(counts):
    with pytest.raises(SizeError, match="odd unit counts"):
        common_centroid(counts)


def test_common_centroid_zero_units_raise():
    with pytest.raises(SizeError, match="at least one unit"):
        common_centroid({"ref": 0, "out": 4})


# Pins, devices, limits

def test_pair_pins_nmos_in_deep_nwell(kit):
    pair = InterdigitatedPair(k.NFET_LVT, w=2, l=0.15, units=2, deep_nwell=True, kit=kit)
    assert pair.pins() == ["da", "db", "ga", "gb", "s", "b", "nw", "sub"]


def test_pair_pins_pmos(kit):
    assert InterdigitatedPair(k.PFET, w=1, l=0.3, units=4, kit=kit).pins() == \
        ["da", "db", "ga", "gb", "s", "b", "sub"]


def test_pair_devices_four_fingers_each(kit):
    lines = InterdigitatedPair(k.NFET_LVT, w=2, l=0.15, units=2, kit=kit).devices()
    assert sum(" da ga s b " in line for line in lines) == 4
    assert sum(" db gb s b " in line for line in lines) == 4
    assert len(lines) == 8


def test_mirror_pins_one_and_two_outputs(kit):
    one = CommonCentroidMirror(k.PFET, w=2, l=0.25, ratios=(1, 4), kit=kit)
    two = CommonCentroidMirror(k.NFET_LVT, w=1, l=0.5, ratios=(1, 2, 2), kit=kit)
    assert one.pins() == ["dref", "dout", "g", "s", "b", "sub"]
    assert two.pins() == ["dref", "dout1", "dout2", "g", "s", "b"]


def test_mirror_finger_counts_follow_the_ratio(kit):
    mirror = CommonCentroidMirror(k.PFET, w=5, l=0.15, ratios=(1, 40), reference_units=1, kit=kit)
    lines = mirror.devices()
    assert sum(" dref g s b " in line for line in lines) == 2
    assert sum(" dout g s b " in line for line in lines) == 80
    assert mirror.name == "mirror_pfet_1to40_2x5_l0p15"


@pytest.mark.parametrize("ratios", [(1,), (1, 0), (0, 4)])
def test_mirror_bad_ratios_raise(kit, ratios):
    with pytest.raises(SizeError):
        CommonCentroidMirror(k.PFET, w=1, l=0.15, ratios=ratios, kit=kit)


def test_mirror_two_odd_unit_counts_raise(kit):
    with pytest.raises(SizeError, match="odd unit counts"):
        CommonCentroidMirror(k.PFET, w=1, l=0.15, ratios=(1, 3), reference_units=1, kit=kit)


def test_pair_finger_width_041_raises(kit):
    with pytest.raises(SizeError, match=r"finger width 0\.41 um"):
        InterdigitatedPair(k.NFET_LVT, w=0.41, l=0.15, units=2, kit=kit)


def test_mirror_gate_length_014_raises(kit):
    with pytest.raises(SizeError, match=r"gate length 0\.14 um"):
        CommonCentroidMirror(k.PFET, w=1, l=0.14, kit=kit)


def test_tcl_depends_on_size_only(kit):
    first = InterdigitatedPair(k.PFET, w=1, l=0.3, units=4, kit=kit).tcl()
    assert first == InterdigitatedPair(k.PFET, w=1, l=0.3, units=4, kit=kit).tcl()


# The extraction reader, on rows written for these tests

def read(cases, name):
    return (cases / name).read_bytes().decode("utf-8", errors="replace")


def test_reader_gives_abba_order(cases):
    devices = placement.parse_ext(read(cases, "row_abba.ext"))
    assert len(devices) == 9
    assert placement.unit_order(devices, "s") == ["da", "db", "db", "da"]


def test_reader_order_does_not_depend_on_line_order(cases):
    text = read(cases, "row_abba.ext")
    head = [line for line in text.splitlines() if not line.startswith("device")]
    body = [line for line in text.splitlines() if line.startswith("device")]
    reversed_text = "\n".join(head + body[::-1]) + "\n"
    assert placement.unit_order(placement.parse_ext(reversed_text), "s") == ["da", "db", "db", "da"]


def test_reader_centroids_of_abba_coincide(cases):
    found = placement.centroids(placement.parse_ext(read(cases, "row_abba.ext")), "s")
    assert found["da"] == pytest.approx(found["db"], abs=k.GRID)


def damaged(cases, how):
    """row_abba.ext with one fault put in."""
    lines = read(cases, "row_abba.ext").splitlines()
    devices = [i for i, line in enumerate(lines) if line.startswith("device")]
    if how == "empty":
        return ""
    if how == "binary":
        return bytes(range(256)).decode("utf-8", errors="replace")
    if how == "no_scale":
        return "\n".join(line for line in lines if not line.startswith("scale"))
    if how == "truncated":
        line = lines[devices[1]]
        lines[devices[1]] = line[:line.index(' "b"')]
    if how == "split_unit":
        lines[devices[2]] = lines[devices[2]].replace('"da" 400 0 "s"', '"db" 400 0 "s"')
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how, message", [
    ("empty", "empty"),
    ("no_scale", "scale"),
    ("truncated", "line 8"),
    ("binary", "scale"),
])
def test_reader_refuses_bad_input(cases, how, message):
    with pytest.raises(placement.PlacementError, match=message):
        placement.parse_ext(damaged(cases, how))


def test_split_unit_fails(cases):
    with pytest.raises(placement.PlacementError, match="unit 3 has drains"):
        placement.unit_order(placement.parse_ext(damaged(cases, "split_unit")), "s")


def test_missing_gds_fails(kit, tmp_path):
    with pytest.raises(placement.MagicError):
        placement.extract(tmp_path / "absent.gds", "absent", tmp_path / "run", kit)


# The built layouts, read back

@pytest.fixture(scope="module")
def built(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("matched")
    cells = {
        "pair": InterdigitatedPair(k.NFET_LVT, w=2, l=0.15, units=4, deep_nwell=True, kit=kit),
        "mirror": CommonCentroidMirror(k.PFET, w=2, l=0.25, ratios=(1, 4), kit=kit),
        "mirror3": CommonCentroidMirror(k.NFET_LVT, w=1, l=0.5, ratios=(1, 2, 2), kit=kit),
    }
    found = {}
    for role, cell in cells.items():
        gds = cell.build(folder / "gds")
        found[role] = (cell, placement.extract(gds, cell.name, folder / "run" / role, kit))
    return found


def test_built_pair_reads_back_abba(built):
    cell, devices = built["pair"]
    assert placement.unit_order(devices, "s") == [f"d{label}" for label in "abbaabba"]
    assert len(devices) == len(cell.devices()) + 2


def test_built_pair_gates_follow_their_drains(built):
    _, devices = built["pair"]
    for device in devices:
        if device.terminals[0] == "s":
            continue
        assert device.other_diffusion("s")[1:] == device.terminals[0][1:]


@pytest.mark.parametrize("role", ["mirror", "mirror3"])
def test_built_mirror_centroids_coincide(built, role):
    cell, devices = built[role]
    found = placement.centroids(devices, "s")
    assert sorted(found) == sorted(cell.pins()[:len(cell.labels)])
    reference = found["dref"]
    for net, centre in found.items():
        assert centre[0] == pytest.approx(reference[0], abs=k.GRID), net
        assert centre[1] == pytest.approx(reference[1], abs=k.GRID), net


def test_built_mirror_reads_back_its_pattern(built):
    cell, devices = built["mirror"]
    assert placement.unit_order(devices, "s") == [f"d{label}" for label in cell.pattern]
