"""The operating-point check and the read-back on patched copies of the ac
bench (tests/cases/ac_*.spice), run by ngspice on the block's schematic, its
fingers merged as the benches run it, at tt 27 C."""

from pathlib import Path

import pytest

from iroprim.sim import bench, ngspice, opcheck, parallel


@pytest.fixture(scope="module")
def run(kit_header, root, tmp_path_factory):
    header = kit_header(0)
    netlist = parallel.merged((root / "netlist" / "lna.spice").read_text())
    folder = tmp_path_factory.mktemp("decks")

    def simulate(case: Path) -> tuple[str, list[str]]:
        said = []
        output = bench.simulate(bench.deck(case, header, netlist), folder / case.stem / "ac_0",
                                opcheck.AWAKE, say=said.append)
        return output, said
    return simulate


def test_the_wells_past_vdd_fail_naming_them(run, cases):
    with pytest.raises(opcheck.OpError) as raised:
        run(cases / "ac_wells_past_vdd.spice")
    text = str(raised.value)
    assert "xdut.vnp at 1.31 V" in text and "xdut.vpw at 1.31 V" in text
    assert "with 200 source steps" in text


def test_a_node_just_past_its_rail_fails_naming_it(run, cases):
    with pytest.raises(opcheck.OpError, match=r"xdut\.xbias\.dly at 1\.301 V"):
        run(cases / "ac_dly_just_past.spice")


def test_a_node_just_inside_its_rail_passes(run, cases):
    output, said = run(cases / "ac_dly_just_inside.spice")
    assert set(ngspice.figures(output)) == {"av_min_db", "s11_max_db"}
    assert said[0].startswith("op ac_0: awake, ") and said[0].endswith("found by the deck's own op")
    assert said[1].startswith("read-back ac_0 ac: awake, ")


def test_guesses_at_the_currentless_reference_reach_the_root(run, cases):
    # the start-up path leaves the reference no DC state without current
    output, said = run(cases / "ac_reference_off_guess.spice")
    assert said[0].endswith("found by the deck's own op")
    assert ngspice.figures(output)["av_min_db"] > 15


def test_an_analysis_off_the_checked_root_fails_its_read_back(run, cases):
    with pytest.raises(opcheck.OpError, match=r"read-back of the ac analysis \(number 1\): "
                                              r"\d+ nodes further from the checked root than 1 mV"):
        run(cases / "ac_vdd_moved.spice")
