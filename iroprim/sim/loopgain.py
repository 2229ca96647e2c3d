"""The bias cell's reference loop, broken at M2's gate and measured by
Tian's method.

The reference is a negative-feedback loop through a, b and pg (Bias cell,
section How it works): M1 turns a into b, M2 turns b into pg, P1 turns pg
back into a.  ``broken`` takes the block's netlist and writes a subcircuit
``lna_loop`` with two more ports, M2's gate as ``loop_x`` and node b as
``loop_y``, so a bench can put a zero-volt source between them (positive
side on loop_x) and a current source from ground into loop_x.  The DC
operating point is the block's own, since both sources carry nothing at DC.

The bench runs two .ac analyses, the voltage source driven in the first and
the current source in the second, and writes v(loop_x) and i(vloop) of each.
Tian's formula (Tian, Visvanathan, Hantgan and Kundert, 2001, in the form
that needs only the break's own voltage and current) gives the loop gain T
of the whole loop, loading on both sides included:

    T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2))

T is positive at DC for negative feedback.  A loop whose T never reaches
0 dB has no crossover and fails, as does one whose sense at DC is positive
feedback: the built reference must cross (the architecture, section 6).
"""

from __future__ import annotations

import cmath
import math
import re
from pathlib import Path

from ..checks.extracted_ports import logical_lines

CELL = "lna"
LOOP_CELL = "lna_loop"
PORTS = ("loop_x", "loop_y")
VOLTAGE_FILE = "loop_voltage.txt"
CURRENT_FILE = "loop_current.txt"
RUN = "loop_0"
# At DC the loop gain must lie within this many degrees of 0 (negative
# feedback); a positive-feedback loop sits near 180
SENSE_DEG = 45.0
COLUMNS = ("frequency", "v(loop_x)", "v(loop_x)", "i(vloop)", "i(vloop)")


class LoopError(RuntimeError):
    pass


# Breaking the loop

def _fields(line: str) -> list[str]:
    return line.split()


def _flat_m2(fields: list[str]) -> bool:
    """M2 in Magic's flat extraction: an nfet with gate xbias_b between
    xbias_pg and vss."""
    if len(fields) < 6 or fields[0][0] not in "xX" or "nfet" not in fields[5]:
        return False
    drain, gate, source = fields[1], fields[2], fields[3]
    return gate == "xbias_b" and {drain, source} == {"xbias_pg", "vss"}


M2_MODEL = "sky130_fd_pr__nfet_01v8_lvt"


def broken(text: str) -> str:
    """``text`` with the subcircuit ``lna_loop``: ``lna`` with M2's gate
    taken to port loop_x and node b to port loop_y.  Either Magic's flat
    extraction of lna or the schematic netlists (lna, then lna_bias with
    its kit devices, M2 the instance XM2) are read; anything else raises."""
    lines = [line for _, line in logical_lines(text)]
    starts = [index for index, line in enumerate(lines)
              if _fields(line)[:2] and _fields(line)[0].lower() == ".subckt"]
    names = {_fields(lines[index])[1]: index for index in starts}
    if CELL not in names:
        raise LoopError(f"the netlist defines no subcircuit {CELL}")
    if "lna_bias" in names:
        lines = _broken_hierarchy(lines, names)
    else:
        lines = _broken_flat(lines, names[CELL])
    return "\n".join(lines) + "\n"


def _body(lines: list[str], start: int) -> range:
    for index in range(start + 1, len(lines)):
        if _fields(lines[index])[:1] and _fields(lines[index])[0].lower() == ".ends":
            return range(start + 1, index)
    raise LoopError(f"subcircuit {_fields(lines[start])[1]} has no .ends")


def _renamed(line: str, cell: str, ports: tuple[str, ...]) -> str:
    fields = _fields(line)
    return " ".join([fields[0], cell, *fields[2:], *ports])


def _broken_flat(lines: list[str], start: int) -> list[str]:
    body = _body(lines, start)
    found = []
    for index in body:
        fields = _fields(lines[index])
        if _flat_m2(fields):
            fields[2] = PORTS[0]
            lines[index] = " ".join(fields)
            found.append(index)
    if not found:
        raise LoopError("no nfet with gate xbias_b between xbias_pg and vss (M2) in lna")
    nets = {field for index in body for field in _fields(lines[index])[1:]}
    if "xbias_b" not in nets:
        raise LoopError("node xbias_b is gone from lna once M2's gate is taken off it")
    lines[start] = _renamed(lines[start], LOOP_CELL, (PORTS[0], "xbias_b"))
    return lines


def _broken_hierarchy(lines: list[str], names: dict[str, int]) -> list[str]:
    bias = names["lna_bias"]
    found = []
    for index in _body(lines, bias):
        fields = _fields(lines[index])
        if fields and fields[0].lower() == "xm2":
            if len(fields) < 6 or fields[5] != M2_MODEL or fields[2] != "b":
                raise LoopError(f"M2's instance is not an {M2_MODEL} d g s b with its gate "
                                f"on b: {lines[index]!r}")
            fields[2] = PORTS[0]
            lines[index] = " ".join(fields)
            found.append(index)
    if len(found) != 1:
        raise LoopError(f"lna_bias holds {len(found)} instances XM2, not one")
    lines[bias] = _renamed(lines[bias], "lna_bias_loop", (PORTS[0], "b"))
    top = names[CELL]
    placed = []
    for index in _body(lines, top):
        fields = _fields(lines[index])
        if fields and fields[0][0] in "xX" and fields[-1] == "lna_bias":
            lines[index] = " ".join(fields[:-1] + list(PORTS) + ["lna_bias_loop"])
            placed.append(index)
    if len(placed) != 1:
        raise LoopError(f"lna places lna_bias {len(placed)} times, not once")
    lines[top] = _renamed(lines[top], LOOP_CELL, PORTS)
    return lines


# Reading the probe

def read_probe(path: Path) -> tuple[list[float], list[complex], list[complex]]:
    """Frequencies, v(loop_x) and i(vloop) of one run's wrdata file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise LoopError(f"no loop probe: cannot read {path}: {exc}") from exc
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows or tuple(rows[0]) != COLUMNS:
        raise LoopError(f"{path}: the header is not {' '.join(COLUMNS)}")
    frequencies, voltages, currents = [], [], []
    for row in rows[1:]:
        if len(row) != len(COLUMNS):
            raise LoopError(f"{path}: cannot read the line {' '.join(row)!r}")
        try:
            numbers = [float(field) for field in row]
        except ValueError as exc:
            raise LoopError(f"{path}: cannot read the line {' '.join(row)!r}") from exc
        if not all(math.isfinite(number) for number in numbers):
            raise LoopError(f"{path}: a value that is not finite in {' '.join(row)!r}")
        frequencies.append(numbers[0])
        voltages.append(complex(numbers[1], numbers[2]))
        currents.append(complex(numbers[3], numbers[4]))
    if len(frequencies) < 3:
        raise LoopError(f"{path}: {len(frequencies)} frequencies, too few for a loop gain")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])) \
            or frequencies[0] <= 0:
        raise LoopError(f"{path}: the frequencies do not rise from above zero")
    return frequencies, voltages, currents


def tian(voltage_run, current_run) -> tuple[list[float], list[complex]]:
    """The loop gain T at each frequency from the two runs' (f, v, i)."""
    f1, v1, i1 = voltage_run
    f2, v2, i2 = current_run
    if f1 != f2:
        raise LoopError("the voltage and the current runs' frequencies differ")
    gains = []
    for frequency, a, b, c, d in zip(f1, v1, i1, v2, i2):
        inner = 2 * (b * c - a * d) + a + d
        if inner == 0 or inner == 1:
            raise LoopError(f"Tian's formula is singular at {frequency:g} Hz")
        gains.append(-1 / (1 - 1 / inner))
    return list(f1), gains


def _phases(gains: list[complex]) -> list[float]:
    """arg T in degrees, unwrapped from the first frequency."""
    phases = [math.degrees(cmath.phase(gains[0]))]
    for gain in gains[1:]:
        step = math.degrees(cmath.phase(gain)) - phases[-1]
        step -= 360 * round(step / 360)
        phases.append(phases[-1] + step)
    return phases


def margins(frequencies: list[float], gains: list[complex]) -> dict[str, float]:
    """DC loop gain, unity-gain frequency and phase margin.  Where |T|
    crosses 0 dB more than once, the least phase margin of the crossings
    is reported, at its own frequency."""
    if len(frequencies) != len(gains) or len(gains) < 3:
        raise LoopError("too few points for a loop gain")
    if any(gain == 0 for gain in gains):
        raise LoopError("a loop gain of exactly zero")
    decibels = [20 * math.log10(abs(gain)) for gain in gains]
    phases = _phases(gains)
    if abs(phases[0]) > SENSE_DEG:
        raise LoopError(f"the loop gain's phase at {frequencies[0]:g} Hz is {phases[0]:.1f} "
                        f"degrees: its sense at DC is not negative feedback")
    if decibels[0] <= 0:
        raise LoopError(f"no crossover: the loop gain at {frequencies[0]:g} Hz is "
                        f"{decibels[0]:.2f} dB, under 0 dB (the design review, R3-8)")
    crossings = []
    for index in range(len(gains) - 1):
        low, high = decibels[index], decibels[index + 1]
        if (low > 0) != (high > 0):
            share = low / (low - high)
            logs = [math.log10(frequencies[index]), math.log10(frequencies[index + 1])]
            frequency = 10 ** (logs[0] + share * (logs[1] - logs[0]))
            phase = phases[index] + share * (phases[index + 1] - phases[index])
            crossings.append((180 + phase, frequency))
    if not crossings:
        raise LoopError(f"no crossover: the loop gain stays over 0 dB up to "
                        f"{frequencies[-1]:g} Hz")
    if decibels[-1] > 0:
        raise LoopError(f"the loop gain is over 0 dB again at {frequencies[-1]:g} Hz, "
                        f"the grid's end")
    margin, frequency = min(crossings)
    return {"loop_dc_db": decibels[0], "loop_ugf_mhz": frequency / 1e6, "loop_pm_deg": margin}


def measure(folder: Path) -> dict[str, float]:
    """The loop bench's figures from the two probe files in ``folder``."""
    folder = Path(folder)
    return margins(*tian(read_probe(folder / VOLTAGE_FILE), read_probe(folder / CURRENT_FILE)))
