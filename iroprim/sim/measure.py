"""Wake and third-order intercept of the LNA from their benches: the gain
envelope after each fall of pd, the time it takes to settle and the bias
nodes at the one-shot's end (the design review, DR-8 and R2-1); the
two-tone products over a coherent window (the architecture, section 5)."""

from __future__ import annotations

import bisect
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from ..studies import linalg
from . import ngspice

COMMAND = "iroprim.sim.measure"
RUN = "wake_0"
WAVE = "wake_wave.txt"
IIP3_RUN = "iip3_0"
IIP3_WAVE = "iip3_wave.txt"
LOG = "ngspice.log"
NODES = ("v(xdut.x)", "v(xdut.gp)", "v(xdut.vpw)")
LABELS = ("sleep", "short")  # the settled sleep, then the short sleep (the design review, R2-1)
NS = 1e-9
# A row whose time repeats the row before is kept once where every value
# agrees within this: ngspice wrote the wake deck's last point twice, 30 nV
# apart, at one of 30 samples at sf -20 C.  Any wider difference fails.
REPEAT_V = 1e-6


class MeasureError(ValueError):
    pass


def read_waveform(path) -> dict[str, list[float]]:
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"cannot read {path}: {getattr(exc, 'strerror', None) or exc}") from exc
    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path} is empty")
    names = rows[0][1]
    if names[0] != "time":
        raise MeasureError(f"{path}: the header starts with {names[0]!r}, not time")
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise MeasureError(f"{path}: column {', '.join(doubled)} named twice")
    if len(rows) < 3:
        raise MeasureError(f"{path} holds fewer than two rows under its header")
    columns: list[list[float]] = [[] for _ in names]
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(fields)} values "
                               f"under {len(names)} names")
        for column, text in zip(columns, fields):
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}, line {number}: {text!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}, line {number}: {text!r} is not finite")
            column.append(value)
        time = columns[0]
        if len(time) > 1 and time[-1] == time[-2] and all(
                abs(column[-1] - column[-2]) <= REPEAT_V for column in columns[1:]):
            # ngspice at times writes a time point twice, the second a
            # repeat of the first: kept once
            for column in columns:
                column.pop()
        elif len(time) > 1 and time[-1] <= time[-2]:
            raise MeasureError(f"{path}, line {number}: time {time[-1]:g} s "
                               f"does not increase")
    return dict(zip(names, columns))


def _same_length(time, *columns) -> None:
    if len(time) < 2 or any(len(column) != len(time) for column in columns):
        raise MeasureError(f"columns of {[len(time)] + [len(c) for c in columns]} "
                           f"samples: need two or more, alike")


def _at(time, values, t: float) -> float:
    """values at t, linear between samples."""
    if not time[0] <= t <= time[-1]:
        raise MeasureError(f"{t / NS:.6g} ns lies outside the data "
                           f"({time[0] / NS:.6g} to {time[-1] / NS:.6g} ns)")
    i = min(bisect.bisect_right(time, t), len(time) - 1)
    t0, t1 = time[i - 1], time[i]
    return values[i - 1] + (values[i] - values[i - 1]) * (t - t0) / (t1 - t0)


def crossings(time, values, level, rising) -> list[float]:
    """Times where values pass level upward (rising) or downward, linear
    between samples."""
    _same_length(time, values)
    found = []
    for i in range(1, len(time)):
        v0, v1 = values[i - 1], values[i]
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            found.append(time[i - 1] + (time[i] - time[i - 1]) * (level - v0) / (v1 - v0))
    return found


# Fewest samples in one RF period: the fit below has four unknowns
LEAST_SAMPLES = 6


def tone_amplitude(time, values, start, period) -> float:
    """Fundamental's amplitude over [start, start + period]: a least-squares
    fit of a sine, a cosine, an offset and a ramp (the bias nodes still move
    during wake) to the samples as ngspice wrote them, so that no
    interpolation between samples shrinks the tone."""
    if period <= 0:
        raise MeasureError(f"a period of {period:g} s cannot be measured")
    lo = bisect.bisect_left(time, start - 1e-6 * period)
    hi = bisect.bisect_right(time, start + period * (1 + 1e-6))
    if hi - lo < LEAST_SAMPLES:
        raise MeasureError(f"{hi - lo} samples in the period from {start / NS:.6g} ns, "
                           f"fewer than {LEAST_SAMPLES}")
    omega = 2 * math.pi / period
    basis = [(math.cos(omega * (t - start)), math.sin(omega * (t - start)), 1.0,
              (t - start) / period - 0.5) for t in time[lo:hi]]
    normal = [[sum(row[i] * row[j] for row in basis) for j in range(4)] for i in range(4)]
    right = [sum(row[i] * v for row, v in zip(basis, values[lo:hi])) for i in range(4)]
    try:
        cosine, sine, _, _ = linalg.solve(normal, right)
    except linalg.SingularError as exc:
        raise MeasureError(f"the fit of the period from {start / NS:.6g} ns is singular") from exc
    return math.hypot(cosine, sine)


def envelope_db(time, vin, vout, start, stop, period) -> list[tuple[float, float]]:
    """Gain in dB of each whole period from start to stop, stamped at the
    period's end."""
    _same_length(time, vin, vout)
    count = int((stop - start) / period + 1e-6)
    if count < 1:
        raise MeasureError(f"no whole RF period from {start / NS:.6g} to {stop / NS:.6g} ns")
    envelope = []
    for k in range(count):
        begin = start + k * period
        a_in = tone_amplitude(time, vin, begin, period)
        a_out = tone_amplitude(time, vout, begin, period)
        if a_in <= 0 or a_out <= 0:
            raise MeasureError(f"no tone in the period from {begin / NS:.6g} ns "
                               f"(in {a_in:g} V, out {a_out:g} V)")
        envelope.append((begin + period, 20 * math.log10(a_out / a_in)))
    return envelope


@dataclass(frozen=True)
class WakeWindow:
    edge_ns: float          # the fall of pd
    final_db: float
    t_wake_ns: float
    settled: bool           # final gain within agree_db of the ac gain
    nodes: dict             # node name -> volts at the one-shot's end
    pre_end_ns: float       # the one-shot's end, after the edge


def wake_window(time, vin, vout, edge, stop, period, reference_db, band_db=1.0,
                agree_db=0.2, final_periods=10) -> tuple[float, float, bool]:
    """(t_wake_ns, final_db, settled) of the window from edge to stop."""
    envelope = envelope_db(time, vin, vout, edge, stop, period)
    if final_periods < 1 or len(envelope) <= final_periods:
        raise MeasureError(f"{len(envelope)} periods cannot give a final value "
                           f"over {final_periods}")
    final = sum(gain for _, gain in envelope[-final_periods:]) / final_periods
    if abs(final - reference_db) > agree_db:
        # an unsettled envelope gives a failing time, never none (the design review, DR-8)
        return (stop - edge) / NS, final, False
    outside = [end for end, gain in envelope if abs(gain - final) > band_db]
    return ((outside[-1] - edge) / NS if outside else 0.0), final, True


def wake(wave: dict, reference_db, tone_hz, window_ns, vdd, nodes=NODES,
         later_window_ns=None) -> list[WakeWindow]:
    """One WakeWindow for each fall of pd; each window must run whole."""
    later_window_ns = window_ns if later_window_ns is None else later_window_ns
    for name, value in (("tone_hz", tone_hz), ("window_ns", window_ns),
                        ("later_window_ns", later_window_ns), ("vdd", vdd)):
        if not value > 0:
            raise MeasureError(f"{name} is {value:g}, not positive")
    missing = [name for name in ("time", "v(pd)", "v(rfin)", "v(rfout)", "pre", *nodes)
               if name not in wave]
    if missing:
        raise MeasureError(f"the waveform has no column {', '.join(missing)}")
    time = wave["time"]
    _same_length(time, *(wave[name] for name in ("v(pd)", "pre", *nodes)))
    falls = crossings(time, wave["v(pd)"], vdd / 2, rising=False)
    if not falls:
        raise MeasureError("v(pd) never falls through vdd/2: no wake to measure")
    rises = crossings(time, wave["v(pd)"], vdd / 2, rising=True)
    pre_falls = crossings(time, wave["pre"], vdd / 2, rising=False)
    windows = []
    for index, edge in enumerate(falls):
        # the settled sleep's window, then the short sleeps' (R2-1)
        stop = edge + (window_ns if index == 0 else later_window_ns) * NS
        where = f"the window from {edge / NS:.6g} ns"
        early = [t for t in rises if edge < t < stop]
        if early:
            raise MeasureError(f"pd rises at {early[0] / NS:.6g} ns, inside {where}: "
                               f"a truncated window cannot judge wake")
        if stop > time[-1]:
            raise MeasureError(f"the data ends at {time[-1] / NS:.6g} ns, inside {where}: "
                               f"a truncated window cannot judge wake")
        ends = [t for t in pre_falls if edge < t <= stop]
        if not ends:
            raise MeasureError(f"pre never falls through vdd/2 in {where}")
        t_wake_ns, final_db, settled = wake_window(
            time, wave["v(rfin)"], wave["v(rfout)"], edge, stop, 1 / tone_hz,
            reference_db)
        windows.append(WakeWindow(edge / NS, final_db, t_wake_ns, settled,
                                  {name: _at(time, wave[name], ends[0]) for name in nodes},
                                  (ends[0] - edge) / NS))
    return windows


def worst(windows) -> WakeWindow:
    """The window that wakes slowest; the first of equals."""
    if not windows:
        raise MeasureError("no wake window")
    return max(windows, key=lambda window: window.t_wake_ns)


def _node_label(name: str) -> str:
    return name.removeprefix("v(").removesuffix(")").rsplit(".", 1)[-1]


def report(windows) -> dict[str, float]:
    """Figures of the wake bench by name, as sign-off reads them."""
    figures = {"t_wake_ns": worst(windows).t_wake_ns}
    pairs = list(zip(LABELS, windows))
    figures.update({f"t_wake_{label}_ns": w.t_wake_ns for label, w in pairs})
    figures.update({f"final_db_{label}": w.final_db for label, w in pairs})
    for label, window in pairs:
        suffix = "" if label == LABELS[0] else f"_{label}"
        figures[f"pre_end_ns_{label}"] = window.pre_end_ns
        for name, volts in window.nodes.items():
            figures[f"{_node_label(name)}_at_pre_end_v{suffix}"] = volts
    return figures


def figures(run: Path) -> dict[str, float]:
    """The wake figures of one run of the wake deck, from the waveform and
    the log that it left in ``run``."""
    run = Path(run)
    wave = read_waveform(run / WAVE)
    found = ngspice.figures((run / LOG).read_text())
    reference_db, tone_hz, window_ns, later_ns, vdd = ngspice.need(
        found, "av_ac_db", "tone_hz", "window_ns", "short_window_ns", "vdd_v")
    return report(wake(wave, reference_db, tone_hz, window_ns, vdd, later_window_ns=later_ns))


# The bins beside the tones hold what is not a steady two-tone response: the
# tones' slow drift while the bias settles, and the solver's noise.  A
# product 15 dB over them could be off by 1.4 dB, its iip3 by 0.7 dB, so
# less is not measured.
FLOOR_MARGIN_DB = 15.0
# Cycles in the window that count as whole
COHERENT_TOLERANCE = 1e-6


@dataclass(frozen=True)
class Intercept:
    iip3_dbm: float         # the worse side
    iip3_low_dbm: float     # from 2 f1 - f2 beside f1
    iip3_high_dbm: float    # from 2 f2 - f1 beside f2
    im3_dbc: float          # the larger product against its tone, negative
    floor_margin_db: float  # the smaller product over the largest empty bin


def window_samples(time, values, start, length) -> list[float]:
    """The evenly spaced samples from start over length, the last left out."""
    _same_length(time, values)
    lo = bisect.bisect_left(time, start - 1e-9 * length)
    if lo >= len(time) or abs(time[lo] - start) > 1e-6 * length:
        raise MeasureError(f"no sample at the window's start, {start / NS:.6g} ns")
    if lo + 1 >= len(time):
        raise MeasureError(f"one sample from {start / NS:.6g} ns")
    step = time[lo + 1] - time[lo]
    count = round(length / step)
    if count < 8 or abs(count * step - length) > 1e-6 * length:
        raise MeasureError(f"a step of {step:g} s does not divide the "
                           f"{length / NS:.6g} ns window")
    if lo + count > len(time):
        raise MeasureError(f"the data ends at {time[-1] / NS:.6g} ns, inside the window "
                           f"from {start / NS:.6g} ns")
    for i in range(lo + 1, lo + count):
        if abs(time[i] - time[i - 1] - step) > 1e-3 * step:
            raise MeasureError(f"uneven samples at {time[i] / NS:.6g} ns: "
                               f"linearize the transient first")
    return values[lo:lo + count]


def bin_amplitude(samples, cycles: int) -> float:
    """Peak amplitude of the tone with ``cycles`` whole cycles in the window."""
    count = len(samples)
    if not 0 < cycles < count / 2:
        raise MeasureError(f"{cycles} cycles in {count} samples lie past Nyquist")
    real = imag = 0.0
    for n, value in enumerate(samples):
        phase = 2 * math.pi * cycles * n / count
        real += value * math.cos(phase)
        imag -= value * math.sin(phase)
    return 2 * math.hypot(real, imag) / count


def whole_cycles(frequency: float, length: float, what: str) -> int:
    cycles = frequency * length
    nearest = round(cycles)
    if nearest < 1 or abs(cycles - nearest) > COHERENT_TOLERANCE * max(cycles, 1.0):
        raise MeasureError(f"{what} at {frequency:g} Hz runs {cycles:.6g} cycles in the "
                           f"{length / NS:.6g} ns window: the window is not coherent")
    return nearest


def intercept(time, vout, tone_hz, pin_dbm, start, length) -> Intercept:
    """Input third-order intercept per tone, in dBm of available power, from
    the output's two tones and their products 2 f1 - f2 and 2 f2 - f1."""
    low, high = sorted(tone_hz)
    if not 0 < low < high:
        raise MeasureError(f"tones at {low:g} and {high:g} Hz: need two, apart")
    if length <= 0:
        raise MeasureError(f"a window of {length:g} s")
    samples = window_samples(time, vout, start, length)
    k_low = whole_cycles(low, length, "the lower tone")
    k_high = whole_cycles(high, length, "the upper tone")
    k_im_low, k_im_high = 2 * k_low - k_high, 2 * k_high - k_low
    if k_im_low < 2:
        raise MeasureError("the lower product falls at or below the window's first bins")
    amplitude = {k: bin_amplitude(samples, k) for k in (k_low, k_high, k_im_low, k_im_high)}
    # Bins between and beside the four lines, where a steady two-tone response has nothing
    empty = sorted({k_im_low - 1, k_low - 1, k_low + 1, k_high - 1, k_high + 1, k_im_high + 1}
                   - set(amplitude))
    floor = max(bin_amplitude(samples, k) for k in empty)
    if amplitude[k_low] <= 0 or amplitude[k_high] <= 0:
        raise MeasureError("no tone at the output")
    products = min(amplitude[k_im_low], amplitude[k_im_high])
    margin = 20 * math.log10(products / floor) if floor > 0 and products > 0 else (
        math.inf if products > 0 else -math.inf)
    if margin < FLOOR_MARGIN_DB:
        raise MeasureError(f"a third-order product stands {margin:.3g} dB over the empty "
                           f"bins, less than {FLOOR_MARGIN_DB:g} dB: not measured")
    side_low = pin_dbm + 10 * math.log10(amplitude[k_low] / amplitude[k_im_low])
    side_high = pin_dbm + 10 * math.log10(amplitude[k_high] / amplitude[k_im_high])
    im3 = max(20 * math.log10(amplitude[k_im_low] / amplitude[k_low]),
              20 * math.log10(amplitude[k_im_high] / amplitude[k_high]))
    return Intercept(min(side_low, side_high), side_low, side_high, im3, margin)


def iip3(run: Path) -> dict[str, float]:
    """The iip3 figures of one run of the iip3 deck, from the waveform and
    the log that it left in ``run``."""
    run = Path(run)
    wave = read_waveform(run / IIP3_WAVE)
    found = ngspice.figures((run / LOG).read_text())
    tone1, tone2, pin_dbm, start_ns, window_ns = ngspice.need(
        found, "tone1_hz", "tone2_hz", "pin_dbm", "window_start_ns", "window_ns")
    if "v(rfout)" not in wave:
        raise MeasureError(f"{run / IIP3_WAVE} has no column v(rfout)")
    result = intercept(wave["time"], wave["v(rfout)"], (tone1, tone2), pin_dbm,
                       start_ns * NS, window_ns * NS)
    return {"iip3_dbm": result.iip3_dbm, "iip3_low_dbm": result.iip3_low_dbm,
            "iip3_high_dbm": result.iip3_high_dbm, "im3_dbc": result.im3_dbc,
            "im3_floor_margin_db": result.floor_margin_db}


MEASURES = {"wake": (RUN, figures), "iip3": (IIP3_RUN, iip3)}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in MEASURES or len(argv) > 2:
        print(f"usage: python -m {COMMAND} {'|'.join(MEASURES)} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{COMMAND}: no FOLDER given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        run, measure = MEASURES[argv[0]]
        found = measure(Path(folder) / run)
    except (MeasureError, ngspice.SimulationError, OSError) as exc:
        print(f"{COMMAND}: {exc}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
