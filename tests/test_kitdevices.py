"""iroprim.blocks.kitdevices: a role cell's devices as the kit's symbols,
netlists read back device for device, and the resistor multiplier."""

from collections import Counter

import pytest

from iroprim.blocks import kitdevices
from iroprim.blocks.kitdevices import KitDeviceError

NFET, PFET = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"
RES, MIM = "sky130_fd_pr__res_xhigh_po_0p69", "sky130_fd_pr__cap_mim_m3_1"

MIRROR = [f"XM{i} {'dref' if i < 3 else 'dout'} g s b {PFET} w=2.5 l=0.36" for i in range(1, 7)]
STRING = [f"XR1 a n1 sub {RES} l=13.4", f"XR2 n1 b sub {RES} l=13.4"]


# A role's symbols

def test_fingers_on_the_same_nets_and_sizes_are_one_symbol(kit):
    devices = kitdevices.role_devices("pmir", ["dref", "dout", "g", "s", "b"], MIRROR,
                                      ["pg", "a", "pg", "vdd", "vdd"], kit)
    assert [(d.name, d.nets, d.count) for d in devices] == [
        ("PMIR_DREF", ("pg", "pg", "vdd", "vdd"), 2), ("PMIR_DOUT", ("a", "pg", "vdd", "vdd"), 4)]


def test_a_role_of_one_set_takes_the_roles_name(kit):
    devices = kitdevices.role_devices("m1", ["d", "g", "s", "b"], MIRROR[:2],
                                      ["b", "a", "vss", "vss"], kit)
    assert [(d.name, d.count) for d in devices] == [("M1", 2)]


def test_sizes_that_differ_are_two_symbols(kit):
    lines = [f"XM1 d g s b {NFET} w=1 l=0.15", f"XM2 d g s b {NFET} w=1 l=0.18"]
    devices = kitdevices.role_devices("x", ["d", "g", "s", "b"], lines, ["d", "g", "s", "b"], kit)
    assert [d.count for d in devices] == [1, 1]
    # both sets start on pin d, so the pin names neither: each takes its place
    assert [d.name for d in devices] == ["X_1", "X_2"]


def test_resistor_units_are_one_symbol_each_with_inner_nodes_named_by_role(kit):
    devices = kitdevices.role_devices("rb", ["a", "b", "sub"], STRING, ["vbp", "gp", "vss"], kit)
    assert [(d.name, d.nets, d.count) for d in devices] == [
        ("RB_1", ("vbp", "rb_n1", "vss"), 1), ("RB_2", ("rb_n1", "gp", "vss"), 1)]
    assert devices[0].properties() == {"name": "RB_1", "L": "13.4", "mult": "1",
                                       "model": "res_xhigh_po_0p69", "spiceprefix": "X"}


def test_mim_units_count_as_mf(kit):
    lines = [f"XC{i} top bottom {MIM} w=30 l=30" for i in range(3)]
    (device,) = kitdevices.role_devices("cc", ["top", "bottom"], lines, ["bc", "vss"], kit)
    assert device.properties() == {"name": "CC", "W": "30", "L": "30", "MF": "3",
                                   "model": "cap_mim_m3_1", "spiceprefix": "X"}


def test_a_transistor_carries_the_kits_nrd_and_nrs(kit):
    (device,) = kitdevices.role_devices("md", ["d", "g", "s", "b"],
                                        [f"XM1 d g s b {PFET} w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3"],
                                        ["vbp", "vbp", "vdd", "vnp"], kit)
    values = device.properties()
    assert (values["nrd"], values["nrs"]) == ("0.028", "0.028")
    assert (values["W"], values["L"], values["nf"], values["mult"]) == ("5", "0.18", "1", "1")
    assert (values["ad"], values["sa"]) == ("0.75", "0")


@pytest.mark.parametrize("line, message", [
    ("R1 a b 1k", "not a device line"),
    (f"XM1 d g s b nokit_fet w=1 l=1", "no model of the kit"),
    (f"XM1 d g s {NFET} w=1 l=1", "3 nets"),
    (f"XM1 d g s b {NFET} w=1 l=", "cannot be read"),
    (f"XM1 d g s b {NFET} w=1 l=1 m=2", "already carries m"),
    (f"XM1 d g s b {NFET} w=1 l=1 nrd=0", "nrd or nrs"),
])
def test_a_garbled_role_line_fails(kit, line, message):
    with pytest.raises(KitDeviceError, match=message):
        kitdevices.role_devices("x", ["d", "g", "s", "b"], [line], ["d", "g", "s", "b"], kit)


def test_nets_that_do_not_fit_the_pins_fail(kit):
    with pytest.raises(KitDeviceError, match="3 nets for the pins"):
        kitdevices.role_devices("x", ["d", "g", "s", "b"], MIRROR, ["d", "g", "s"], kit)


# The kit's nrd and nrs

def test_square_defaults_read_from_the_kits_models(kit):
    assert kitdevices.square_defaults(kit, PFET) == {"nrd": 0.14, "nrs": 0.14}
    assert kitdevices.square_defaults(kit, NFET) == {"nrd": 0.14, "nrs": 0.14}


def test_square_defaults_of_a_model_the_kit_lacks_fail(kit):
    with pytest.raises(KitDeviceError, match="defines no subcircuit"):
        kitdevices.square_defaults(kit, "sky130_fd_pr__nokit_fet")


def test_square_defaults_of_another_form_fail(kit, tmp_path, monkeypatch):
    models = tmp_path / kit.name / kitdevices.FET_MODELS
    models.parent.mkdir(parents=True)
    models.write_text(f".subckt {NFET} d g s b mult=1\n.param l = 1 w = 1 nrd = 0.5 nrs = 0.5\n"
                      "M1 d g s b nmos\n.ends\n")
    other = type(kit)(name=kit.name, root=tmp_path)
    with pytest.raises(KitDeviceError, match="no default nrd of the form"):
        kitdevices.square_defaults(other, NFET)


def test_a_missing_models_file_fails(kit, tmp_path):
    other = type(kit)(name=kit.name, root=tmp_path)
    with pytest.raises(KitDeviceError, match="cannot read"):
        kitdevices.square_defaults(other, NFET)


# Netlists read back

def test_a_multiplier_counts_as_that_many_devices(kit):
    spread = f".subckt c a b\nXM1 a a b b {NFET} w=1 l=0.15\nXM2 a a b b {NFET} w=1 l=0.15\n.ends\n"
    joined = f".subckt c a b\nXM a a b b {NFET} W=1 L=0.15 nf=1 nrd=0.14 nrs=0.14 mult=2 m=2\n.ends\n"
    assert kitdevices.counted(spread, "c", kit) == kitdevices.counted(joined, "c", kit)
    assert sum(kitdevices.counted(joined, "c", kit).values()) == 2


def test_another_nrd_is_another_device(kit):
    written = f".subckt c a b\nXM a a b b {NFET} w=1 l=0.15 nrd=0 nrs=0\n.ends\n"
    default = f".subckt c a b\nXM a a b b {NFET} w=1 l=0.15\n.ends\n"
    assert kitdevices.counted(written, "c", kit) != kitdevices.counted(default, "c", kit)


def test_a_resistors_ends_keep_their_order(kit):
    one = f".subckt c a b\nXR a b vss {RES} l=13.4\n.ends\n"
    other = f".subckt c a b\nXR b a vss {RES} l=13.4\n.ends\n"
    assert kitdevices.counted(one, "c", kit) != kitdevices.counted(other, "c", kit)


def test_inner_nets_of_a_role_are_named_as_the_schematic_names_them(kit):
    roles = (f".subckt c a b vss\nxrb a b vss c_rb\n.ends\n"
             f".subckt c_rb a b sub\nXR1 a n1 sub {RES} l=1.54\nXR2 n1 b sub {RES} l=1.54\n.ends\n")
    drawn = (f".subckt c a b vss\nXRB_1 a rb_n1 vss {RES} L=1.54 mult=1\n"
             f"XRB_2 rb_n1 b vss {RES} L=1.54 mult=1\n.ends\n")
    assert kitdevices.counted(roles, "c", kit) == kitdevices.counted(drawn, "c", kit)


def test_a_net_two_levels_down_keeps_its_path(kit):
    """Only a role's own inner nets are renamed; deeper ones stay apart."""
    nested = (f".subckt top a b vss\nxcore a b vss c\n.ends\n"
              f".subckt c a b vss\nxrb a b vss c_rb\n.ends\n"
              f".subckt c_rb a b sub\nXR1 a n1 sub {RES} l=1.54\n.ends\n")
    (key,) = kitdevices.counted(nested, "top", kit)
    assert key[1] == ("a", "xcore/xrb/n1", "vss")


@pytest.mark.parametrize("tail, message", [("m=2 mult=3", "disagree"), ("m=3 mult=2", "disagree"),
                                           ("m=0", "multiplier of 0"), ("m=1.5", "multiplier of 1.5")])
def test_a_garbled_multiplier_fails(kit, tail, message):
    text = f".subckt c a b\nXM a a b b {NFET} w=1 l=0.15 {tail}\n.ends\n"
    with pytest.raises(KitDeviceError, match=message):
        kitdevices.counted(text, "c", kit)


def test_a_model_outside_the_kits_symbols_fails(kit):
    with pytest.raises(KitDeviceError, match="not a model of the kit's symbols"):
        kitdevices.counted(".subckt c a b\nXQ a b a nokit_npn\n.ends\n", "c", kit)


def test_an_unreadable_netlist_fails(kit):
    with pytest.raises(KitDeviceError, match="cannot read c"):
        kitdevices.counted(".subckt c a b\nXM a a b b\n", "c", kit)
    assert kitdevices.counted(".subckt c a b\n.ends\n", "c", kit) == Counter()


# The resistor's m

def test_a_resistors_m_of_one_is_taken_off():
    text = (f"XR1 a b vss {RES} L=13.4 mult=1 m=1\n"
            f"XM1 d g s b {NFET} L=0.15 W=1 mult=2 m=2\n")
    assert kitdevices.resistor_multipliers_dropped(text) == (
        f"XR1 a b vss {RES} L=13.4 mult=1\nXM1 d g s b {NFET} L=0.15 W=1 mult=2 m=2\n")


@pytest.mark.parametrize("tail", ["mult=2 m=2", "mult=1", "mult=1 m=1 m=1"])
def test_a_resistor_with_another_m_fails(tail):
    with pytest.raises(KitDeviceError, match="m is not one"):
        kitdevices.resistor_multipliers_dropped(f"XR1 a b vss {RES} L=13.4 {tail}\n")
