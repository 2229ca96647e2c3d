"""The block's benches as sign-off's command benches.

    python -m iroprim.sim.bench rf|ac|wake|iip3

Sign-off's own spice includes come after the kit's models, where ngspice
ignores a second definition of a subcircuit, so the res_xhigh_po wrappers
of iroprim.sim.resmodel could not reach a plain deck.  This command puts them
into sign-off's header for the run, ahead of the kit's subcircuits, then
runs each of the bench's decks on the extracted netlist and prints their
figures.  Each deck runs twice (iroprim.sim.opcheck): its operating point
first, checked against the root windows, then the deck with every node set
at that point, each analysis's own operating point read back and held to
it.  The extraction's parallel fingers run as one device each
(iroprim.sim.parallel), which cut a wake run from about 160 s to 35 to 47 s
and an rf run from about 88 s to 10 s with the same figures (README,
section Bench times).  The wake and iip3 benches' figures come from
iroprim.sim.measure on what their decks wrote: sign-off takes no post beside a
command, so the command runs the measure itself.  Every bench also carries
the wells' vertical bipolar collector currents (iroprim.sim.wells), added to the
merged netlist, so the supply current the rf bench prints counts what the
forward-biased wells pass to the substrate.

Each verdict of the check goes out as one line on stdout, as it comes.
Sign-off keeps the command's output in the run's command.log and reads
every line that starts `name =` as a figure (a probe line `probe_figure =
1.5` showed up among the rf bench's figures), so no verdict line starts
that way.
Any ngspice error, any missing figure, or a missing input exits non-zero.
"""

from __future__ import annotations

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import kit as k
from . import loopgain, measure, ngspice, opcheck, parallel, resmodel, wells

DECKS = {
    "rf": ("benches/rf.spice", "benches/rf_noise.spice", "benches/rf_pd.spice"),
    "ac": ("benches/ac.spice",),
    "wake": ("benches/wake.spice",),
    "iip3": ("benches/iip3.spice",),
    "loop": ("benches/loop.spice",),
}
FIGURES = {
    "rf": ("av_min_db", "s11_max_db", "av_min_db_wide", "s11_max_db_wide", "idd_ma",
           "nf_max_db", "nf_max_db_wide", "ipd_ua"),
    "ac": ("av_min_db", "s11_max_db"),
    "wake": ("av_ac_db",),
    "iip3": (),
    "loop": (),
}
# Each deck's operating point is awake but rf_pd's (iroprim.sim.opcheck); the
# wake deck's op and .ac are awake and its transient starts asleep from .ic
STATES = {"benches/rf_pd.spice": opcheck.ASLEEP}
TRANSIENT_STATES = {"benches/wake.spice": opcheck.ASLEEP}
# A deck probes the bias cell's nets by the schematic's hierarchy; Magic's
# flat extraction of lna names them xbias_<net>
BIAS_PROBE = re.compile(r"\bxdut\.xbias\.(\w+)")
TEMP = re.compile(r"^\.temp\s+(\S+)\s*$", re.M | re.I)
MODELS = re.compile(r"^\.include\s+\S*continuous/models_global\.spice\s*$", re.M)


# Figures that come from what a deck wrote, by the bench's own measure
MEASURES = measure.MEASURES | {"loop": (loopgain.RUN, loopgain.measure)}


class BenchError(RuntimeError):
    pass


def corrected(header: str, kit) -> str:
    """``header`` with the res_xhigh_po wrappers ahead of the kit's models,
    written for the header's .temp."""
    found = MODELS.search(header)
    if not found:
        raise BenchError("the header includes no continuous/models_global.spice")
    temps = TEMP.findall(header)
    if len(temps) > 1:
        raise BenchError(f"the header sets .temp {len(temps)} times")
    try:
        temp = float(temps[0]) if temps else None
    except ValueError as exc:
        raise BenchError(f"cannot read the header's .temp {temps[0]!r}") from exc
    return header[:found.start()] + resmodel.wrappers(kit, temp) + header[found.start():]


def deck(path: Path, header: str, netlist: str) -> str:
    title, _, body = Path(path).read_text().partition("\n")
    if not re.search(r"(?im)^\.subckt\s+lna_bias(?:_loop)?\s", netlist):
        body = BIAS_PROBE.sub(r"xdut.xbias_\1", body)
    return f"{title}\n{header}{netlist}\n{body}"


@dataclass(frozen=True)
class Root:
    """A deck's checked operating point, the deck that found it and how."""

    values: dict[str, float]
    text: str
    verdict: opcheck.Verdict
    found_by: str


# The short sleep's length, from a parameter that signoff sim --at puts in
# the header (make crossings sweeps it); the deck's own is 5 ns
SHORT_SLEEP_PARAM = "short_sleep_ns"
SHORT_SLEEP = re.compile(rf"^\.param\s+{SHORT_SLEEP_PARAM}\s*=\s*(\S+)\s*$", re.M | re.I)
# The wake deck's pd after the settled wake: up at 1021 to 1022 ns, down
# after the sleep, and the transient's end 855.5 ns after the sleep's
SLEEP_EDGES = re.compile(r"1022n \{vdd\} ([0-9.]+)n \{vdd\} ([0-9.]+)n 0\)")
WAKE_STOP = re.compile(r"^tran 0\.25n (\S+)$", re.M)
STOP_AFTER_RISE_NS = 1877.0
SLEEP_RANGE_NS = (2.0, 200.0)


def short_sleep_ns(header: str) -> float | None:
    """The short sleep's length that the header sets, or None."""
    found = SHORT_SLEEP.findall(header)
    if not found:
        return None
    if len(found) > 1:
        raise BenchError(f"the header sets {SHORT_SLEEP_PARAM} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError as exc:
        raise BenchError(f"cannot read {SHORT_SLEEP_PARAM}={found[0]}") from exc
    low, high = SLEEP_RANGE_NS
    if not low <= value <= high:
        raise BenchError(f"{SHORT_SLEEP_PARAM}={value:g} is outside {low:g} to {high:g} ns")
    return value


def with_short_sleep(text: str, sleep_ns: float) -> str:
    """The wake deck with pd high for ``sleep_ns`` after the settled wake,
    edge centre to edge centre as the deck's own, and the transient's end
    moved with it, so that the short window runs whole."""
    if len(SLEEP_EDGES.findall(text)) != 1 or len(WAKE_STOP.findall(text)) != 1:
        raise BenchError("the deck's pd and transient are not the wake deck's, "
                         "so the short sleep cannot be set")
    fall = 1021 + sleep_ns
    text = SLEEP_EDGES.sub(f"1022n {{vdd}} {fall:g}n {{vdd}} {fall + 1:g}n 0)", text)
    return WAKE_STOP.sub(f"tran 0.25n {STOP_AFTER_RISE_NS + sleep_ns:g}n", text)


def own_op(text: str, folder: Path) -> dict[str, float]:
    """The op of deck ``text`` in ``folder``.  Where ngspice fell back on its
    transient op, the point is polished by a second op from it at every
    node, in ``folder``p, which must reach its point without one."""
    folder = Path(folder)
    output = ngspice.run(opcheck.op_deck(text), folder)
    values = opcheck.read_raw(folder / opcheck.RAW_FILE)
    if not opcheck.TRANSIENT_OP.search(output):
        return values
    polish = folder.with_name(folder.name + "p")
    output = ngspice.run(opcheck.op_deck(opcheck.with_nodesets(text, values)), polish)
    if opcheck.TRANSIENT_OP.search(output):
        raise opcheck.OpError(f"the op in {folder} and its polish in {polish} each fell back "
                              f"on ngspice's transient op")
    return opcheck.read_raw(polish / opcheck.RAW_FILE)


def checked_root(text: str, folder: Path, state: opcheck.State) -> Root:
    """The checked operating point of deck ``text``: its own op first, in
    ``folder``_op; off its root, the op with finer source steps, in
    ``folder``_opf; off its root still with the kit's mismatch on, that op
    again with the mismatch stepped in from none, in ``folder``_op0 and on;
    each op polished where ngspice fell back on its transient op (own_op;
    iroprim.sim.opcheck)."""
    folder = Path(folder)
    first = folder.with_name(folder.name + "_op")
    try:
        values = own_op(text, first)
        return Root(values, text, opcheck.check(values, state), "by the deck's own op")
    except opcheck.OpError as fault:
        off = fault

    text = opcheck.with_finer_steps(text)
    finer = folder.with_name(folder.name + "_opf")
    try:
        values = own_op(text, finer)
        return Root(values, text, opcheck.check(values, state),
                    f"by the op with {opcheck.FINER_STEPS} source steps, after the deck's own op ({off})")
    except opcheck.OpError as fault:
        if opcheck.factors(text) == (None,):
            raise opcheck.OpError(f"{off}; with {opcheck.FINER_STEPS} source steps: {fault}") from fault

    values = None
    steps = opcheck.factors(text)
    try:
        for number, factor in enumerate(steps):
            step = opcheck.with_factor(text, factor)
            if values is not None:
                step = opcheck.with_nodesets(step, values)
            values = own_op(step, folder.with_name(f"{folder.name}_op{number}"))
            verdict = opcheck.check(values, state)
    except opcheck.OpError as fault:
        raise opcheck.OpError(f"{off}; with the mismatch stepped in from none, at "
                              f"mismatch_factor {factor:g}: {fault}") from fault
    factors = ", ".join(f"{factor:g}" for factor in steps)
    return Root(values, text, verdict,
                f"with the mismatch stepped in at mismatch_factor {factors}, after the deck's own "
                f"op and {opcheck.FINER_STEPS} source steps ({off})")


def operating_point(text: str, folder: Path, state: opcheck.State) -> dict[str, float]:
    """The checked operating point of deck ``text`` (checked_root)."""
    return checked_root(text, folder, state).values


def simulate(text: str, folder: Path, state: opcheck.State = opcheck.AWAKE,
             transient: opcheck.State | None = None, say=None) -> str:
    """ngspice's output on deck ``text`` in ``folder``, its analyses started
    at the checked operating point set at every node, with the source steps
    that found it; each analysis's own operating point read back and held to
    that point (iroprim.sim.opcheck).  ``say`` takes each verdict's line."""
    folder = Path(folder)
    root = checked_root(text, folder, state)
    if say:
        say(f"op {folder.name}: {root.verdict.line()}; found {root.found_by}")
    deck, analyses = opcheck.read_back_deck(opcheck.with_nodesets(root.text, root.values))
    output = ngspice.run(deck, folder)
    for found in opcheck.read_back(folder, output, analyses, root.values, state, transient):
        if say:
            say(f"read-back {folder.name} {found.analysis}: {found.line()}")
    return output


def say_now(line: str) -> None:
    print(line, flush=True)


def run(bench: str, environ=os.environ, root: Path = Path("."), say=say_now) -> dict[str, float]:
    if bench not in DECKS:
        raise BenchError(f"no bench {bench!r} (benches: {', '.join(DECKS)})")
    try:
        header_path = Path(environ["SIGNOFF_HEADER"])
        netlist_path = Path(environ["SIGNOFF_NETLIST"])
        folder = Path(environ["SIGNOFF_DIR"])
    except KeyError as exc:
        raise BenchError(f"{exc.args[0]} is not set: run this under sign-off") from exc
    for path in (header_path, netlist_path):
        if not path.is_file():
            raise BenchError(f"no {path}")
    header = corrected(header_path.read_text(), k.load())
    netlist = wells.corrected(parallel.merged(netlist_path.read_text()))
    if bench == "loop":
        netlist = loopgain.broken(netlist)
    sleep_ns = short_sleep_ns(header)
    if sleep_ns is not None and bench != "wake":
        raise BenchError(f"the header sets {SHORT_SLEEP_PARAM}, which only the wake bench takes")
    found: dict[str, float] = {}
    for index, name in enumerate(DECKS[bench]):
        text = deck(root / name, header, netlist)
        if sleep_ns is not None:
            text = with_short_sleep(text, sleep_ns)
        text = simulate(text, folder / f"{bench}_{index}",
                        STATES.get(name, opcheck.AWAKE), TRANSIENT_STATES.get(name), say)
        for figure, value in ngspice.figures(text).items():
            if figure in found:
                raise BenchError(f"{figure} printed by two decks")
            found[figure] = value
    ngspice.need(found, *FIGURES[bench])
    figures = {figure: found[figure] for figure in FIGURES[bench]}
    if bench in MEASURES:
        run_name, measured = MEASURES[bench]
        figures |= measured(folder / run_name)
    return figures


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(f"usage: python -m iroprim.sim.bench {'|'.join(DECKS)}", file=sys.stderr)
        return 2
    try:
        figures = run(argv[0])
    except (BenchError, ngspice.SimulationError, opcheck.OpError, resmodel.ModelError,
            measure.MeasureError, parallel.ParallelError, loopgain.LoopError, wells.WellsError,
            OSError) as exc:
        print(f"iroprim.sim.bench: {exc}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
