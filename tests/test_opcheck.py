"""The operating-point check of every bench deck (iroprim.opcheck): its
windows just inside and just past each edge, a missing or garbled op.raw,
and the two decks it writes."""

from pathlib import Path

import pytest

from iroprim import opcheck

CASES = Path(__file__).parent / "cases"
RAW = CASES / "op_awake.raw"


@pytest.fixture
def values():
    return opcheck.read_raw(RAW)


def test_the_case_reads_and_passes(values):
    assert values["v:vdd"] == 1.2
    assert values["v:xdut.vnp"] == 0.515
    assert values["i:vdd"] == -2.02e-3
    opcheck.check(values, opcheck.AWAKE)


@pytest.mark.parametrize("node", ["xdut.xbias.a", "m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt#body"])
@pytest.mark.parametrize("level, fails", [(1.2 + 0.101, True), (1.2 + 0.099, False),
                                          (-0.101, True), (-0.099, False)])
def test_a_node_just_past_a_rail_fails_naming_it(values, node, level, fails):
    values["v:" + node] = level
    if fails:
        with pytest.raises(opcheck.OpError, match=node.replace(".", r"\.").replace("#", "#")):
            opcheck.check(values, opcheck.AWAKE)
    else:
        opcheck.check(values, opcheck.AWAKE)


def test_a_node_outside_the_block_is_not_held(values):
    values["v:rfin"] = 5.0
    opcheck.check(values, opcheck.AWAKE)


@pytest.mark.parametrize("idd_ma, fails", [(0.49, True), (0.51, False), (5.99, False), (6.01, True),
                                           (-9.99, True)])
def test_the_supply_current_window(values, idd_ma, fails):
    # the supplies' currents are ngspice's, into each source: less the sum
    values["i:vdd"] = -idd_ma * 1e-3
    values["i:vpd"] = 0.0
    values["i:vfbb"] = 0.0
    if fails:
        with pytest.raises(opcheck.OpError, match="supply current"):
            opcheck.check(values, opcheck.AWAKE)
    else:
        opcheck.check(values, opcheck.AWAKE)


@pytest.mark.parametrize("vnp, fails", [(1.2 - 0.19, True), (1.2 - 0.21, False),
                                        (1.2 - 0.99, False), (1.2 - 1.01, True)])
def test_the_n_well_window(values, vnp, fails):
    values["v:xdut.vnp"] = vnp
    if fails:
        with pytest.raises(opcheck.OpError, match="vdd - vnp"):
            opcheck.check(values, opcheck.AWAKE)
    else:
        opcheck.check(values, opcheck.AWAKE)


@pytest.mark.parametrize("vpw, fails", [(0.09, True), (0.11, False), (0.79, False), (0.81, True)])
def test_the_p_well_window(values, vpw, fails):
    values["v:xdut.vpw"] = vpw
    if fails:
        with pytest.raises(opcheck.OpError, match="vpw"):
            opcheck.check(values, opcheck.AWAKE)
    else:
        opcheck.check(values, opcheck.AWAKE)


def test_the_asleep_windows_refuse_an_awake_point(values):
    with pytest.raises(opcheck.OpError, match="asleep"):
        opcheck.check(values, opcheck.ASLEEP)


def test_every_fault_is_named_at_once(values):
    values["v:xdut.gp"] = 2.1
    values["v:xdut.x"] = -0.5
    with pytest.raises(opcheck.OpError) as raised:
        opcheck.check(values, opcheck.AWAKE)
    assert "xdut.gp at 2.1 V" in str(raised.value)
    assert "xdut.x at -0.5 V" in str(raised.value)


@pytest.mark.parametrize("drop", ["v:vdd", "i:vpd", "v:xdut.vnp", "v:xdut.vpw"])
def test_a_missing_node_or_current_fails(values, drop):
    del values[drop]
    with pytest.raises(opcheck.OpError, match="holds no"):
        opcheck.check(values, opcheck.AWAKE)


def test_no_node_of_the_block_fails(values):
    kept = {name: value for name, value in values.items() if "xdut" not in name}
    with pytest.raises(opcheck.OpError, match="holds no"):
        opcheck.check(kept, opcheck.AWAKE)


def test_a_missing_raw_fails(tmp_path):
    with pytest.raises(opcheck.OpError, match="cannot read"):
        opcheck.read_raw(tmp_path / "op.raw")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("\t0.41\n", "\t0.4x1\n"),
    lambda text: text.replace("No. Variables: 11", "No. Variables: 12"),
    lambda text: text.replace("No. Points: 1", "No. Points: 2"),
    lambda text: text.replace("Values:\n", ""),
    lambda text: text.replace("\tvoltage\n", "\tnotype\n", 1),
    lambda text: text.rsplit("\n", 3)[0] + "\n",
    lambda text: text.replace("v(rfin)", "v(vdd)"),
])
def test_a_garbled_raw_fails(tmp_path, garble):
    path = tmp_path / "op.raw"
    path.write_text(garble(RAW.read_text()))
    with pytest.raises(opcheck.OpError):
        opcheck.read_raw(path)


DECK = """* a deck
V1 vdd 0 1.2
.nodeset v(xdut.a)=0.5
.ic v(xdut.b)=0
.control
op
print v(vdd)
.endc
.end
"""


def test_the_op_deck_replaces_the_control_block():
    text = opcheck.op_deck(DECK)
    assert "print v(vdd)" not in text
    assert "write op.raw" in text
    assert ".nodeset v(xdut.a)=0.5" in text
    assert text.count(".control") == 1


@pytest.mark.parametrize("deck", [DECK.replace(".control\n", "").replace(".endc\n", ""),
                                  DECK.replace(".end\n", ".control\nop\n.endc\n.end\n")])
def test_a_deck_without_one_control_block_fails(deck):
    with pytest.raises(opcheck.OpError, match="control"):
        opcheck.op_deck(deck)


def test_the_second_deck_sets_every_node_and_keeps_the_ic(values):
    text = opcheck.with_nodesets(DECK, values)
    assert ".nodeset v(xdut.a)=0.5" not in text
    assert ".ic v(xdut.b)=0" in text
    assert ".nodeset v(xdut.vnp)=0.515\n" in text
    assert ".nodeset v(vdd)=1.2\n" in text
    assert "#body" not in text
    assert text.rstrip().endswith(".end")
    assert text.index(".nodeset v(vdd)") > text.index(".endc")


def test_the_second_deck_needs_an_end_line(values):
    with pytest.raises(opcheck.OpError, match=".end"):
        opcheck.with_nodesets(DECK.replace(".end\n", ""), values)


HEADER = """* tt_27 sample 10
.param MC_MM_SWITCH=1
.param mismatch_factor=1
.option seed=10
"""


def test_mismatch_is_stepped_in_from_none(monkeypatch):
    assert opcheck.factors(HEADER) == (0.0, 1.0)
    monkeypatch.setattr(opcheck, "STEPS", (0.5, 1.0))
    assert opcheck.factors(HEADER.replace("mismatch_factor=1", "mismatch_factor=2")) == (0.0, 1.0, 2.0)


def test_without_mismatch_the_deck_runs_as_it_is():
    assert opcheck.factors(HEADER.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0")) == (None,)
    assert opcheck.factors("* no header\n") == (None,)
    assert opcheck.with_factor(HEADER, None) == HEADER


def test_the_factor_is_set_in_the_deck():
    text = opcheck.with_factor(HEADER, 0.0)
    assert ".param mismatch_factor=0\n" in text
    assert ".param MC_MM_SWITCH=1\n" in text


@pytest.mark.parametrize("header", [
    HEADER.replace(".param mismatch_factor=1\n", ""),
    HEADER + ".param mismatch_factor=1\n",
    HEADER.replace("mismatch_factor=1", "mismatch_factor=one"),
    HEADER.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=on"),
    HEADER + ".param MC_MM_SWITCH=1\n",
])
def test_a_garbled_mismatch_header_fails(header):
    with pytest.raises(opcheck.OpError):
        opcheck.factors(header)


class FakeSpice:
    """Stands in for ngspice.run: writes the case's op.raw into each op
    pass's folder, off its root (vdd's block node xdut.gp at 3.02 V) where
    ``bad`` says so for the deck's text."""

    def __init__(self, bad):
        self.bad = bad
        self.folders = []
        self.decks = []

    def __call__(self, text, folder):
        from pathlib import Path as P
        folder = P(folder)
        folder.mkdir(parents=True, exist_ok=True)
        self.folders.append(folder.name)
        self.decks.append(text)
        if "write op.raw" in text:
            raw = RAW.read_text()
            if self.bad(text):
                raw = raw.replace("\t0.45\n", "\t3.02\n")
            (folder / "op.raw").write_text(raw)
        return "done"


MISMATCH_DECK = HEADER + DECK


def run_bench(monkeypatch, tmp_path, fake, text):
    from iroprim import bench
    monkeypatch.setattr(bench.ngspice, "run", fake)
    return bench.simulate(text, tmp_path / "rf_0")


def test_a_deck_on_its_root_runs_one_op_first(monkeypatch, tmp_path):
    fake = FakeSpice(lambda text: False)
    run_bench(monkeypatch, tmp_path, fake, MISMATCH_DECK)
    assert fake.folders == ["rf_0_op", "rf_0"]
    assert ".nodeset v(xdut.gp)=0.45\n" in fake.decks[-1]
    assert "print v(vdd)" in fake.decks[-1]


def test_off_its_root_the_mismatch_is_stepped_in(monkeypatch, tmp_path):
    # off the root only from the deck's own guesses with the whole mismatch
    fake = FakeSpice(lambda text: "mismatch_factor=1" in text and "iroprim.opcheck" not in text)
    run_bench(monkeypatch, tmp_path, fake, MISMATCH_DECK)
    assert fake.folders == ["rf_0_op", "rf_0_opf", "rf_0_op0", "rf_0_op1", "rf_0"]
    assert ".option srcsteps=200\n" in fake.decks[1]
    assert ".param mismatch_factor=0\n" in fake.decks[2]
    assert ".param mismatch_factor=1\n" in fake.decks[3] and ".nodeset v(xdut.gp)=0.45" in fake.decks[3]
    assert ".param mismatch_factor=1\n" in fake.decks[4]


def test_off_its_root_finer_source_steps_come_first_and_stay(monkeypatch, tmp_path):
    # off the root with ngspice's own source steps only
    fake = FakeSpice(lambda text: "srcsteps" not in text)
    run_bench(monkeypatch, tmp_path, fake, DECK)
    assert fake.folders == ["rf_0_op", "rf_0_opf", "rf_0"]
    assert ".option srcsteps=200\n" in fake.decks[-1]
    assert ".nodeset v(xdut.gp)=0.45\n" in fake.decks[-1]


def test_finer_steps_need_an_end_line():
    with pytest.raises(opcheck.OpError, match=r"no \.end"):
        opcheck.with_finer_steps("* no end\nR1 a 0 1\n")


def test_off_its_root_without_mismatch_fails_naming_the_node(monkeypatch, tmp_path):
    fake = FakeSpice(lambda text: True)
    with pytest.raises(opcheck.OpError, match=r"xdut\.gp at 3\.02 V.*with 200 source steps: .*xdut\.gp at 3\.02 V"):
        run_bench(monkeypatch, tmp_path, fake, DECK)
    assert fake.folders == ["rf_0_op", "rf_0_opf"]


def test_off_its_root_at_every_step_fails(monkeypatch, tmp_path):
    fake = FakeSpice(lambda text: "mismatch_factor=1" in text)
    with pytest.raises(opcheck.OpError, match="mismatch_factor 1"):
        run_bench(monkeypatch, tmp_path, fake, MISMATCH_DECK)
    assert "rf_0" not in fake.folders
