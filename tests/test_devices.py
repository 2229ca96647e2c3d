"""iroprim.studies.devices: the tables from ngspice, and their reader's refusals."""

import json

import pytest

from iroprim import kit as k
from iroprim.sim import corners
from iroprim.sim.ngspice import SimulationError, figures
from iroprim.studies import devices

SPEC = devices.DeviceSpec("mn_probe", k.NFET_LVT, 0.15, 0.0)


@pytest.fixture(scope="module")
def typical(kit, root, tmp_path_factory):
    corner = corners.by_name(corners.load(root=root), "tt_27")
    return devices.characterise(corner, [SPEC], tmp_path_factory.mktemp("tables"), kit)


def test_table_rises_with_current(typical):
    table = typical["devices"]["mn_probe"]
    assert all(b > a for a, b in zip(table["vgs"], table["vgs"][1:]))
    assert all(b > a for a, b in zip(table["gm"], table["gm"][1:]))


def test_ac_admittance_against_the_dc_slope(typical):
    # A second reckoning of the AC figures: along the diode's own I-V curve
    # dI/dV = gm + gds, read from the neighbouring DC points
    densities = typical["densities_ua_per_um"]
    table = typical["devices"]["mn_probe"]
    for i in range(1, len(densities) - 1):
        slope = ((densities[i + 1] - densities[i - 1]) * 1e-6
                 / (table["vgs"][i + 1] - table["vgs"][i - 1]))
        assert table["gm"][i] + table["gds"][i] == pytest.approx(slope, rel=0.06), i


def test_weak_inversion_limit(typical):
    # gm/Id can never pass q/(n kT) with n at least 1: 38.7 /V at 27 C
    densities = typical["densities_ua_per_um"]
    table = typical["devices"]["mn_probe"]
    assert all(gm / (d * 1e-6) < 38.7 for gm, d in zip(table["gm"], densities))
    assert table["gm"][0] / (densities[0] * 1e-6) > 15


def test_gamma_is_in_the_short_channel_range(typical):
    assert all(0.6 < g < 3 for g in typical["devices"]["mn_probe"]["gamma"])


def test_interpolate_outside_the_table_raises(typical):
    with pytest.raises(devices.TableError, match="outside the table"):
        devices.interpolate(typical, "mn_probe", "vgs", 100)


def test_density_for_inverts_interpolate(typical):
    vgs = devices.interpolate(typical, "mn_probe", "vgs", 3.0)
    assert devices.density_for(typical, "mn_probe", "vgs", vgs) == pytest.approx(3.0, rel=1e-3)


def test_missing_table_file_raises(tmp_path):
    with pytest.raises(devices.TableError, match="no table file"):
        devices.read_tables(tmp_path / "tt_27.json")


def test_garbled_table_file_raises(tmp_path):
    path = tmp_path / "tt_27.json"
    path.write_text('{"densities_ua_per_um": [1, 2')
    with pytest.raises(devices.TableError, match="not JSON"):
        devices.read_tables(path)


def test_table_with_a_short_column_raises(typical, tmp_path):
    damaged = json.loads(json.dumps(typical))
    damaged["devices"]["mn_probe"]["gamma"].pop()
    path = tmp_path / "tt_27.json"
    path.write_text(json.dumps(damaged))
    with pytest.raises(devices.TableError, match="gamma"):
        devices.read_tables(path)


def test_missing_figure_raises():
    with pytest.raises(devices.TableError, match="printed no"):
        devices.tables_from({}, [SPEC], 27)


def test_figure_printed_twice_raises():
    with pytest.raises(SimulationError, match="twice"):
        figures("gm_a = 1\ngm_a = 2\n")


def test_unparsed_output_gives_no_figures():
    assert figures("Error: no such vector\n") == {}


def test_cached_table_is_used_only_for_the_same_deck(kit, root, tmp_path, typical):
    corner = corners.by_name(corners.load(root=root), "tt_27")
    path = tmp_path / "tt_27.json"
    stale = dict(typical, deck_sha256="0" * 16, densities_ua_per_um=[0.0])
    path.write_text(json.dumps(stale))
    fresh = devices.characterise(corner, [SPEC], tmp_path, kit)
    assert fresh["densities_ua_per_um"] == list(devices.DENSITIES_UA_PER_UM)
