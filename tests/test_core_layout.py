"""The core's layout: its connectivity against the xschem netlist, its outer
box, and the capacitance Magic extracts on x and rfout against a hand
calculation and against the sizing's device capacitances."""

import json
import re

import pytest

from iroprim import kit as k
from iroprim import magic
from iroprim.blocks import kitdevices, lna_core
from iroprim.blocks.lna_core_layout import LnaCoreLayout
from iroprim.checks.extent import gds_extent
from iroprim.sim import corners
from iroprim.studies import devices, sizing

# Magic's sky130A extraction rules for metal 3 over substrate (sky130A.tech,
# defaultareacap and defaultperimeter of allm3), aF/um2 and aF/um
M3_AREA_AF = 12.37
M3_PERIMETER_AF = 40.99
CAP = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([fpna]?)\s*$")
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


@pytest.fixture(scope="module")
def sizes(root):
    return lna_core.load_sizes(root / "design" / "sizes.json")


@pytest.fixture(scope="module")
def layout(sizes, kit):
    return LnaCoreLayout(sizes, kit)


@pytest.fixture(scope="module")
def extracted(layout, kit, tmp_path_factory):
    """Magic's flat extraction with capacitance to substrate, as text."""
    folder = tmp_path_factory.mktemp("core")
    gds = layout.build(folder / "gds")
    script = (magic.load_gds_cell(gds, layout.name) + "select top cell\n"
              f"flatten {layout.name}_flat\nload {layout.name}_flat\n"
              "extract all\next2spice cthresh 0\next2spice\n")
    workdir = magic.run(script, folder / "extract", kit)
    return gds, (workdir / f"{layout.name}_flat.spice").read_text()


def caps_between(text: str) -> dict[frozenset, float]:
    found: dict[frozenset, float] = {}
    for line in text.splitlines():
        match = CAP.match(line.strip())
        if match:
            pair = frozenset((match.group(1), match.group(2)))
            found[pair] = found.get(pair, 0.0) + float(match.group(3)) * SCALE[match.group(4)]
    if not found:
        raise ValueError("the extraction holds no capacitor")
    return found


def to_ground(caps: dict[frozenset, float], net: str, others: tuple[str, ...]) -> float:
    """Capacitance from ``net`` to every AC ground among ``others``."""
    return sum(value for pair, value in caps.items() if net in pair and pair & set(others))


GROUNDS = ("VSUBS", "vss", "vdd", "vpw", "vnp", "0")


def test_layout_netlist_matches_the_schematic_device_for_device(layout, root, kit):
    drawn = kitdevices.counted(layout.spice(), "lna_core", kit)
    schematic = kitdevices.counted((root / "netlist" / "lna_core.spice").read_text(), "lna_core", kit)
    assert sum(drawn.values()) > 0
    assert drawn == schematic


def test_pins_are_labelled_on_metal_inside_the_cell(layout):
    boxes = layout.pin_boxes()
    assert sorted(boxes) == sorted(lna_core.PINS)
    outer = layout.outer
    for net, (layer, box) in boxes.items():
        assert layer.startswith("m"), net
        assert outer.x0 <= box.x0 and box.x1 <= outer.x1 and outer.y0 <= box.y0 and box.y1 <= outer.y1


def test_drawn_extent_is_the_outer_box(layout, extracted, kit, tmp_path):
    gds, _ = extracted
    drawn = gds_extent(gds, layout.name, tmp_path / "extent", kit)
    outer = layout.outer
    for got, want in zip((drawn.x0, drawn.y0, drawn.x1, drawn.y1),
                         (outer.x0, outer.y0, outer.x1, outer.y1)):
        assert got == pytest.approx(want, abs=0.5)


def test_x_to_ground_is_cins_bottom_plate_by_hand(layout, extracted):
    # CIN's bottom plate is x: its metal-3 sheet over substrate carries most
    # of x's capacitance to ground
    _, text = extracted
    sheet = layout.roles["cin"].sheet
    hand = (sheet.width * sheet.height * M3_AREA_AF
            + 2 * (sheet.width + sheet.height) * M3_PERIMETER_AF) * 1e-18
    extracted_x = to_ground(caps_between(text), "x", GROUNDS)
    assert extracted_x == pytest.approx(hand, rel=0.25)


def test_wiring_on_x_set_against_the_sizing_input_capacitance(layout, extracted, kit, root, sizes,
                                                              tmp_path):
    # The sizing's MN gate capacitance at tt 27 C; the wiring adds a like
    # amount, and a factor of 2 either way in either figure must show here
    _, text = extracted
    typical = corners.by_name(corners.load(root=root), "tt_27")
    mn = sizes["devices"]["mn"]
    spec = devices.DeviceSpec("mn_core", mn["device"], mn["l"], sizes["bias"]["vpw"])
    tables = devices.characterise(typical, [spec], tmp_path, kit)
    stage_ua = json.loads((root / "design" / "sizes.json").read_text())["predicted"]["tt_27"]["stage_ma"] * 1000
    width = mn["w"] * mn["fingers"]
    cgg = devices.interpolate(tables, "mn_core", "cgg", stage_ua / width) * width
    wiring = to_ground(caps_between(text), "x", GROUNDS)
    assert 0.5 < wiring / cgg < 2.0


def test_rfout_wiring_is_under_twice_the_load(extracted):
    # rfout's wiring (MP's drain and source combs run side by side) must not
    # swamp the 200 fF load that the specification's rows are measured with
    _, text = extracted
    assert to_ground(caps_between(text), "rfout", GROUNDS) < 2 * 200e-15


DEVICE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sky130_fd_pr__\w+)\s+(.*)$")


def inner_junctions(text: str, model: str, gate: str) -> str:
    """The commonest ad/as/pd/ps of ``model``'s fingers on ``gate``: the
    inner fingers', as the end ones own a whole stripe."""
    counts: dict[str, int] = {}
    for line in text.splitlines():
        match = DEVICE.match(line.strip())
        if match and match.group(4) == model and match.group(2) == gate:
            params = dict(item.split("=") for item in match.group(5).split())
            key = " ".join(f"{name}={float(params[name]):g}" for name in ("ad", "as", "pd", "ps"))
            counts[key] = counts.get(key, 0) + 1
    if not counts:
        raise ValueError(f"no {model} on {gate} in the extraction")
    return max(counts, key=counts.get)


@pytest.mark.parametrize("role, model, gate", [("mn", k.NFET_LVT, "x"), ("mp", k.PFET, "gp")])
def test_inner_fingers_carry_the_schematics_junctions(layout, extracted, role, model, gate):
    # the schematic's and the device tables' ad, as, pd and ps (the sizing
    # counts junction capacitance from them) are Magic's for an inner finger
    _, text = extracted
    assert inner_junctions(text, model, gate) == layout.roles[role].geometry.junction()


def test_sizing_wiring_allowance_against_the_extraction(layout, extracted, sizes):
    # iroprim.studies.sizing counts the core's wiring from this extraction: rfout per
    # finger of MN and MP, x as CIN's bottom plate; a factor of 2 must show
    _, text = extracted
    caps = caps_between(text)
    fingers = sizes["devices"]["mn"]["fingers"] + sizes["devices"]["mp"]["fingers"]
    rfout = to_ground(caps, "rfout", GROUNDS + ("gp",))
    assert rfout == pytest.approx(sizing.WIRE_O_PER_FINGER_F * fingers, rel=0.3)
    assert to_ground(caps, "x", GROUNDS) == pytest.approx(sizing.WIRE_X_F, rel=0.3)


def test_no_device_in_an_extraction_raises():
    with pytest.raises(ValueError, match="no "):
        inner_junctions("* empty\n", k.NFET_LVT, "x")


def test_no_capacitor_in_an_extraction_raises():
    with pytest.raises(ValueError, match="no capacitor"):
        caps_between("* empty\n.subckt a b\n.ends\n")


def test_sizes_without_a_role_raise(sizes, kit):
    damaged = json.loads(json.dumps(sizes))
    del damaged["passives"]["rf"]
    with pytest.raises(lna_core.SizesError, match="rf"):
        LnaCoreLayout(damaged, kit)


# rfout's and gp's tracks (the core redrawn for its margins)

def with_mn(sizes, fingers):
    changed = json.loads(json.dumps(sizes))
    changed["devices"]["mn"]["fingers"] = fingers
    return changed


def test_rfout_rises_at_the_end_of_mns_drain_spine_nearer_rf(layout):
    mn = layout.placed["mn"]
    assert layout.rfout_column() == pytest.approx(mn.pin("d").x0 + 1.5, abs=0.05)
    assert layout.rfout_column() < mn.x - 6.0
    assert layout.track_lengths()["rfout"] < 60.0


@pytest.mark.parametrize("fingers", [12, 30])
def test_a_narrow_mn_takes_rfout_right_of_vdd(sizes, kit, fingers):
    narrow = LnaCoreLayout(with_mn(sizes, fingers), kit)
    mn = narrow.placed["mn"]
    assert narrow.rfout_column() > mn.x
    # the deliberate fault of a quarter of MN's fingers still draws
    assert "rfout" in narrow.pin_boxes()


def test_rfout_off_mps_drain_spine_fails(sizes, kit):
    narrow = json.loads(json.dumps(sizes))
    narrow["devices"]["mp"]["fingers"] = 4
    with pytest.raises(ValueError, match="MP's drain spine"):
        LnaCoreLayout(narrow, kit).rfout_column()


def test_gp_reaches_ccps_plate_from_rb_and_from_mp(layout):
    ccp = layout.placed["ccp"].box(layout.roles["ccp"].sheet)
    rb_b = layout.placed["rb"].pin("b")
    assert ccp.x0 < (rb_b.x0 + rb_b.x1) / 2 < ccp.x1
    assert layout.track_lengths()["gp"] < 40.0
