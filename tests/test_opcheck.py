"""The operating-point check of every bench deck (iroprim.sim.opcheck): its
windows just inside and just past each edge, a missing or garbled op.raw,
and the two decks it writes."""

import re
from pathlib import Path

import pytest

from iroprim.sim import opcheck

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

    def __init__(self, bad, transient=lambda text: False):
        self.bad = bad
        self.transient = transient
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
        for number in re.findall(r"^write readback_(\d+)\.raw$", text, re.M):
            (folder / f"readback_{number}.raw").write_text(RAW.read_text())
        if self.transient(text):
            return "Warning: source stepping failed\nNote: Transient op started\ndone"
        return "done"


MISMATCH_DECK = HEADER + DECK


def run_bench(monkeypatch, tmp_path, fake, text):
    from iroprim.sim import bench
    monkeypatch.setattr(bench.ngspice, "run", fake)
    return bench.simulate(text, tmp_path / "rf_0")


def test_a_deck_on_its_root_runs_one_op_first(monkeypatch, tmp_path):
    fake = FakeSpice(lambda text: False)
    run_bench(monkeypatch, tmp_path, fake, MISMATCH_DECK)
    assert fake.folders == ["rf_0_op", "rf_0"]
    assert ".nodeset v(xdut.gp)=0.45\n" in fake.decks[-1]
    assert "print v(vdd)" in fake.decks[-1]
    assert "op\nwrite readback_1.raw\n" in fake.decks[-1]


def test_off_its_root_the_mismatch_is_stepped_in(monkeypatch, tmp_path):
    # off the root only from the deck's own guesses with the whole mismatch
    fake = FakeSpice(lambda text: "mismatch_factor=1" in text and "iroprim.sim.opcheck" not in text)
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


def from_the_decks_guesses(text):
    return "every node at the checked operating point" not in text


def test_a_transient_op_is_polished_and_the_polish_is_checked(monkeypatch, tmp_path):
    # the transient op's point off the root, the polish from it on it
    fake = FakeSpice(from_the_decks_guesses, transient=from_the_decks_guesses)
    run_bench(monkeypatch, tmp_path, fake, DECK)
    assert fake.folders == ["rf_0_op", "rf_0_opp", "rf_0"]
    assert ".nodeset v(xdut.gp)=3.02\n" in fake.decks[1]
    assert ".nodeset v(xdut.gp)=0.45\n" in fake.decks[-1]


def test_an_op_that_reaches_its_point_itself_is_not_polished(monkeypatch, tmp_path):
    fake = FakeSpice(lambda text: False, transient=lambda text: "srcsteps" in text)
    run_bench(monkeypatch, tmp_path, fake, DECK)
    assert fake.folders == ["rf_0_op", "rf_0"]


def test_a_polish_that_falls_back_again_fails_naming_both(monkeypatch, tmp_path):
    fake = FakeSpice(lambda text: False, transient=lambda text: True)
    with pytest.raises(opcheck.OpError, match=r"rf_0_op and its polish in \S*rf_0_opp each fell back"
                                              r".*with 200 source steps: .*rf_0_opfp each fell back"):
        run_bench(monkeypatch, tmp_path, fake, DECK)
    assert fake.folders == ["rf_0_op", "rf_0_opp", "rf_0_opf", "rf_0_opfp"]


def test_a_transient_op_in_the_mismatch_steps_is_polished(monkeypatch, tmp_path):
    # off the root with the whole mismatch; the step to it falls back on a transient op
    fake = FakeSpice(lambda text: "mismatch_factor=1" in text and "iroprim.sim.opcheck" not in text,
                     transient=lambda text: "mismatch_factor=1" in text and "srcsteps" in text
                     and "every node at the checked operating point" in text
                     and fake.folders[-1] == "rf_0_op1")
    run_bench(monkeypatch, tmp_path, fake, MISMATCH_DECK)
    assert fake.folders == ["rf_0_op", "rf_0_opf", "rf_0_op0", "rf_0_op1", "rf_0_op1p", "rf_0"]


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


# The last pass, read back

LOG = CASES / "initial_solution.txt"
BENCHES = Path(__file__).resolve().parents[1] / "benches"


def test_the_verdict_line_is_no_figure(values):
    from iroprim.sim import ngspice
    line = "op rf_0: " + opcheck.check(values, opcheck.AWAKE).line()
    assert "awake, 6 nodes of the block within -0.1 and 1.3 V, supply current 2.02 mA" in line
    assert "vdd - vnp 0.685 V (0.2 to 1 V), vpw 0.41 V (0.1 to 0.8 V)" in line
    assert ngspice.figures(line) == {}
    assert not re.match(r"\s*\w+\s*=", line)


def control(body):
    return f"* a deck\nV1 vdd 0 1.2\n.control\nset num_threads=1\n{body}\n.endc\n.end\n"


def test_the_read_back_follows_each_analysis():
    text, analyses = opcheck.read_back_deck(control(
        "op\nlet a = 1\nsp lin 3 1e8 1e9\nlet b = s_1_1\nnoise v(out) V1 lin 3 1e8 1e9\n"
        "setplot previous\ntran 1n 10n"))
    assert analyses == ("op", "sp", "noise", "tran")
    assert ".control\nset filetype=ascii\nset num_threads=1\nop\nwrite readback_1.raw\nlet a = 1\n" in text
    assert ("sp lin 3 1e8 1e9\necho \"opcheck read-back 2 from $curplot\"\nsetplot previous\n"
            "write readback_2.raw\nsetplot next\necho \"opcheck read-back 2 back at $curplot\"\n"
            "let b = s_1_1\n") in text
    assert ("echo \"opcheck read-back 3 from $curplot\"\nsetplot previous\nsetplot previous\n"
            "write readback_3.raw\nsetplot next\nsetplot next\n") in text
    assert "tran 1n 10n\n.endc\n.option keepopinfo\n.end\n" in text


@pytest.mark.parametrize("name, analyses", [("rf", ("sp",)), ("rf_noise", ("op", "noise")),
                                            ("rf_pd", ("op",)), ("ac", ("ac",)),
                                            ("wake", ("op", "ac", "tran")), ("iip3", ("tran",))])
def test_every_bench_deck_is_read_back(name, analyses):
    assert opcheck.read_back_deck((BENCHES / f"{name}.spice").read_text())[1] == analyses


@pytest.mark.parametrize("deck, match", [
    (control("noise v(out) V1 lin 3 1e8 1e9\nsetplot noise1"), "by number"),
    (control("dc V1 0 1 0.1"), "no analysis 'dc'"),
    (control("run"), "no analysis 'run'"),
    (control("let a = 1").replace(".control", ".tran 1n 10n\n.control"), "outside"),
    (control("let a = 1"), "runs no analysis"),
    (control("op").replace(".end\n", ""), "no .end"),
    (control("op") + control("op"), "2 .control blocks"),
])
def test_a_deck_the_read_back_cannot_reach_fails(deck, match):
    with pytest.raises(opcheck.OpError, match=match):
        opcheck.read_back_deck(deck)


def test_the_initial_solution_reads():
    tables = opcheck.initial_solutions(LOG.read_text())
    assert len(tables) == 1
    table = tables[0]
    assert table["v:xdut.x"] == 2.13263e-07 and table["i:vdd"] == -3.64203e-09
    assert opcheck.check(table, opcheck.ASLEEP).nodes == 5


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("xdut.gp                                    1.2",
                              "xdut.gp                                    1.2x"),
    lambda text: text.replace("xdut.gp                                    1.2", "xdut.gp  1.2  V"),
    lambda text: text.replace("Node                                   Voltage", "Node"),
    lambda text: text.replace("vpd#branch", "vdd#branch"),
    lambda text: text.split("vpd#branch")[0],
    lambda text: text.replace("xdut.vnp                                   1.2\n", "\n"
                              ).replace("xdut.vpw                                     0\n", ""
                              ).replace("vdd                                        1.2\nrfin"
                                        "                                         0\n", ""),
])
def test_a_garbled_initial_solution_fails(garble):
    with pytest.raises(opcheck.OpError):
        tables = opcheck.initial_solutions(garble(LOG.read_text()))
        opcheck.check(tables[0], opcheck.ASLEEP)


def write_back(folder, number, values=None, plot="Operating Point", shift=None):
    text = RAW.read_text().replace("Plotname: Operating Point", f"Plotname: {plot}")
    if shift:
        node, volts = shift
        line = f"\t{node}\tvoltage\n"
        index = int(text.split(line)[0].rsplit("\n", 1)[1])
        rows = text.split("Values:\n")[1].split("\n")
        head, _, value = rows[index].rpartition("\t")
        rows[index] = f"{head}\t{float(value) + volts!r}"
        text = text.split("Values:\n")[0] + "Values:\n" + "\n".join(rows)
    (folder / opcheck.READ_BACK_RAW.format(number)).write_text(text)


# xdut.gp sits at 0.45 V, so 1 mV and 0.1 % of the greater side are allowed
@pytest.mark.parametrize("volts, fails", [(0.00144, False), (-0.00144, False),
                                          (0.00146, True), (-0.00146, True)])
def test_a_read_back_is_held_to_the_root_within_its_allowance(tmp_path, values, volts, fails):
    write_back(tmp_path, 1, shift=("v(xdut.gp)", volts))
    if fails:
        with pytest.raises(opcheck.OpError, match=r"1 node further from the checked root than 1 mV "
                                                  r"and 0\.1 % of their voltage: xdut\.gp at 0\.4"):
            opcheck.read_back(tmp_path, "", ("op",), values, opcheck.AWAKE)
    else:
        found = opcheck.read_back(tmp_path, "", ("op",), values, opcheck.AWAKE)
        assert found[0].apart_v == pytest.approx(abs(volts))
        assert "every node within 1.44 mV of the checked root (1 mV and 0.1 % of" in found[0].line()


def test_a_read_back_off_its_windows_fails(tmp_path, values):
    write_back(tmp_path, 1, shift=("v(xdut.gp)", 1.0))
    with pytest.raises(opcheck.OpError,
                       match=r"read-back of the op analysis \(number 1\): .*xdut\.gp at 1\.45 V"):
        opcheck.read_back(tmp_path, "", ("op",), values, opcheck.AWAKE)


def test_the_plot_an_analysis_ran_from_is_read(tmp_path, values):
    write_back(tmp_path, 1, plot="AC Operating Point")
    log = "opcheck read-back 1 from sp1\nopcheck read-back 1 back at sp1\n"
    assert opcheck.read_back(tmp_path, log, ("sp",), values, opcheck.AWAKE)[0].apart_v == 0


@pytest.mark.parametrize("plot, log", [
    ("Operating Point", "opcheck read-back 1 from sp1\nopcheck read-back 1 back at sp1\n"),
    ("AC Operating Point", "opcheck read-back 1 from sp1\nopcheck read-back 1 back at op1\n"),
    ("AC Operating Point", "opcheck read-back 1 from sp1\n"),
    ("AC Operating Point", ""),
])
def test_the_wrong_plot_or_a_moved_one_fails(tmp_path, values, plot, log):
    write_back(tmp_path, 1, plot=plot)
    with pytest.raises(opcheck.OpError, match="read-back of the sp analysis"):
        opcheck.read_back(tmp_path, log, ("sp",), values, opcheck.AWAKE)


def test_a_missing_read_back_fails(tmp_path, values):
    with pytest.raises(opcheck.OpError, match="cannot read .*readback_1.raw"):
        opcheck.read_back(tmp_path, "", ("op",), values, opcheck.AWAKE)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("\t0.41\n", "\t0.4x1\n"),
    lambda text: text.replace("No. Points: 1", "No. Points: 2"),
    lambda text: text.rsplit("\n", 3)[0] + "\n",
    lambda text: "",
])
def test_a_garbled_read_back_fails(tmp_path, values, garble):
    path = tmp_path / "readback_1.raw"
    path.write_text(garble(RAW.read_text()))
    with pytest.raises(opcheck.OpError, match="read-back of the op analysis"):
        opcheck.read_back(tmp_path, "", ("op",), values, opcheck.AWAKE)


def test_a_read_back_without_a_node_of_the_root_fails(tmp_path, values):
    write_back(tmp_path, 1)
    root = dict(values, **{"v:xdut.xbias.b": 0.545})
    with pytest.raises(opcheck.OpError, match=r"holds no node xdut\.xbias\.b"):
        opcheck.read_back(tmp_path, "", ("op",), root, opcheck.AWAKE)


def test_a_transient_from_its_ic_is_held_to_its_own_windows(tmp_path, values):
    write_back(tmp_path, 1)
    found = opcheck.read_back(tmp_path, LOG.read_text(), ("op", "tran"), values, opcheck.AWAKE,
                              opcheck.ASLEEP)
    assert [read.analysis for read in found] == ["op", "tran"]
    assert found[1].apart_v is None and found[1].verdict.state is opcheck.ASLEEP
    with pytest.raises(opcheck.OpError, match=r"read-back of the tran analysis .*awake"):
        opcheck.read_back(tmp_path, LOG.read_text(), ("op", "tran"), values, opcheck.AWAKE)


@pytest.mark.parametrize("analyses, log", [(("tran",), ""), (("op",), LOG.read_text()),
                                           (("tran", "tran"), LOG.read_text())])
def test_each_transient_needs_its_own_initial_solution(tmp_path, values, analyses, log):
    write_back(tmp_path, 1)
    with pytest.raises(opcheck.OpError, match="initial transient solutions for"):
        opcheck.read_back(tmp_path, log, analyses, values, opcheck.AWAKE, opcheck.ASLEEP)


def test_the_bench_says_each_verdict(monkeypatch, tmp_path):
    from iroprim.sim import bench
    fake, said = FakeSpice(lambda text: "srcsteps" not in text), []
    monkeypatch.setattr(bench.ngspice, "run", fake)
    bench.simulate(DECK, tmp_path / "rf_0", say=said.append)
    assert len(said) == 2
    assert said[0].startswith("op rf_0: awake, 6 nodes of the block within -0.1 and 1.3 V")
    assert said[0].endswith("found by the op with 200 source steps, after the deck's own op "
                            "(the awake operating point is off its root: xdut.gp at 3.02 V)")
    assert said[1].startswith("read-back rf_0 op: awake, 6 nodes")
    assert said[1].endswith("every node within 0 mV of the checked root "
                            "(1 mV and 0.1 % of the node's voltage allowed)")
