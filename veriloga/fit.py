"""Fit veriloga/lna.va's parameters to one `signoff sim signoff/lna.toml rf wake
--corner tt_27 --samples 0 --out RUN` on the extracted block.

We take the extracted block's deck from RUN's rf bench, replace its analyses
by our own (the input and output impedances, the gain and the NF over
0.4-2.4 GHz), and fit the model's small-signal network to them.  The wake
time, the output level and the supply currents come from RUN as printed.

    python veriloga/fit.py build/va_reference
"""

from __future__ import annotations

import argparse
import cmath
import math
import sys
from pathlib import Path

from iroprim.studies import linalg

from iroprim.sim import measure, ngspice
SOURCE_RESISTANCE = 50.0
LOAD_CAPACITANCE = 200e-15
BOLTZMANN = 1.380649e-23
SOURCE_TEMPERATURE = 290.0
DEVICE_TEMPERATURE = 300.15
BAND_TOP = 1.0e9

NETWORK = ("coupling_capacitance", "gate_capacitance", "feedback_resistance",
           "feedback_capacitance", "transconductance", "output_resistance",
           "output_capacitance")
START = (45e-12, 1e-12, 500.0, 20e-15, 30e-3, 200.0, 100e-15)

AWAKE = """
.control
set num_threads=1
op
let output_level = v(rfout)
echo "output_level = $&output_level"
ac lin 201 0.4e9 2.4e9
let zin = 50 * v(rfin) / (v(src) - v(rfin))
let av = v(rfout) / v(rfin)
wrdata fit_ac.txt real(zin) imag(zin) real(av) imag(av)
noise v(rfout) Vsrc lin 201 0.4e9 2.4e9
setplot noise1
let nf_db = 10 * log10(inoise_spectrum * inoise_spectrum / (4 * 1.380649e-23 * 290 * 50))
wrdata fit_nf.txt nf_db
.endc
.end
"""

# The same deck with the source silenced and a unit current into rfout
OUTPUT = """
Iout 0 rfout dc 0 ac 1
.control
set num_threads=1
op
ac lin 201 0.4e9 2.4e9
wrdata fit_zout.txt real(v(rfout)) imag(v(rfout))
.endc
.end
"""


class FitError(RuntimeError):
    pass


def bench_deck(run: Path) -> str:
    """The extracted block's noise deck from RUN, up to its analyses."""
    path = run / "spec" / "rf" / "tt_27" / "rf_1" / "deck.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise FitError(f"cannot read {path}: {exc.strerror}") from exc
    if ".control" not in lines or not any(line.startswith("Vsrc src 0") for line in lines):
        raise FitError(f"{path} has no .control block or no Vsrc: not the rf noise deck")
    return "\n".join(lines[:lines.index(".control")]) + "\n"


def read_columns(path: Path, count: int) -> list[list[float]]:
    """wrdata columns: frequency, then count values, each written beside its own scale."""
    rows = []
    for line in path.read_text().splitlines():
        fields = [float(field) for field in line.split()]
        if len(fields) != 2 * count:
            raise FitError(f"{path}: {len(fields)} fields, expected {2 * count}")
        rows.append([fields[0]] + fields[1::2])
    if not rows:
        raise FitError(f"{path} is empty")
    return rows


def solve_network(values, frequency):
    """Node matrix of rfin, gate and rfout at frequency, inverted."""
    coupling, gate, feedback, feedback_c, gm, output_r, output_c = values
    s = 2j * math.pi * frequency
    yf = 1 / feedback + s * feedback_c
    matrix = [[1 / SOURCE_RESISTANCE + s * coupling, -s * coupling, 0],
              [-s * coupling, s * (coupling + gate) + yf, -yf],
              [0, gm - yf, yf + 1 / output_r + s * (output_c + LOAD_CAPACITANCE)]]
    columns = [linalg.solve(matrix, [1 if row == k else 0 for row in range(3)]) for k in range(3)]
    return [[columns[k][row] for k in range(3)] for row in range(3)]


def responses(values, frequency):
    """(gain, input impedance, output impedance) from a 50 ohm source."""
    z = solve_network(values, frequency)
    v_in, v_out = z[0][0] / SOURCE_RESISTANCE, z[2][0] / SOURCE_RESISTANCE
    return v_out / v_in, v_in / ((1 - v_in) / SOURCE_RESISTANCE), z[2][2]


def noise_figure_db(values, noise_voltage, frequency):
    z = solve_network(values, frequency)
    source = 4 * BOLTZMANN * SOURCE_TEMPERATURE / SOURCE_RESISTANCE * abs(z[2][0]) ** 2
    feedback = 4 * BOLTZMANN * DEVICE_TEMPERATURE / values[2] * abs(z[2][1] - z[2][2]) ** 2
    stage = (values[4] * noise_voltage) ** 2 * abs(z[2][2]) ** 2
    return 10 * math.log10((source + feedback + stage) / source)


def residuals(logs, measured):
    values = [math.exp(v) for v in logs]
    out = []
    for frequency, gain, zin, zout in measured:
        model = responses(values, frequency)
        for got, want in zip(model, (gain, zin, zout)):
            ratio = cmath.log(got / want)
            out += [ratio.real, ratio.imag]
    return out


def least_squares(logs, measured, iterations=100):
    """Levenberg-Marquardt on the log of each value."""
    damping = 1e-2
    r = residuals(logs, measured)
    cost = sum(x * x for x in r)
    size = len(logs)
    for _ in range(iterations):
        jacobian = []
        for k in range(size):
            shifted = list(logs)
            shifted[k] += 1e-6
            jacobian.append([(a - b) / 1e-6 for a, b in zip(residuals(shifted, measured), r)])
        normal = [[sum(a * b for a, b in zip(jacobian[i], jacobian[j])) for j in range(size)]
                  for i in range(size)]
        gradient = [sum(a * b for a, b in zip(jacobian[i], r)) for i in range(size)]
        while True:
            damped = [[normal[i][j] * (1 + damping if i == j else 1) for j in range(size)]
                      for i in range(size)]
            step = linalg.solve(damped, [-g for g in gradient])
            trial = [a + b for a, b in zip(logs, step)]
            r_trial = residuals(trial, measured)
            cost_trial = sum(x * x for x in r_trial)
            if cost_trial < cost:
                improved = cost - cost_trial
                logs, r, cost, damping = trial, r_trial, cost_trial, damping / 3
                break
            damping *= 4
            if damping > 1e8:
                return logs, cost
        if improved < 1e-12 * cost:
            break
    return logs, cost


def fit_noise_voltage(values, nf_curve):
    """The stage's input-referred noise voltage that best fits NF over the band, by bisection
    on the slope of the squared error."""
    band = [(f, nf) for f, nf in nf_curve if f <= BAND_TOP * (1 + 1e-9)]

    def error(en):
        return sum((noise_figure_db(values, en, f) - nf) ** 2 for f, nf in band)

    low, high = 1e-11, 1e-8
    for _ in range(60):
        middle = math.sqrt(low * high)
        if error(middle * 1.001) > error(middle):
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="the --out folder of signoff sim")
    args = parser.parse_args(argv)
    run, work = args.run, args.run / "fit"

    try:
        deck = bench_deck(run)
        rf_log = (run / "spec/rf/tt_27/rf_1/ngspice.log").read_text()
        pd_log = (run / "spec/rf/tt_27/rf_2/ngspice.log").read_text()
        wake = measure.figures(run / "spec/wake/tt_27/wake_0")
        wake_log = (run / "spec/wake/tt_27/wake_0/ngspice.log").read_text()
        tone_hz, = ngspice.need(ngspice.figures(wake_log), "tone_hz")
        supply_ma, = ngspice.need(ngspice.figures(rf_log), "idd_ma")
        sleep_ua, = ngspice.need(ngspice.figures(pd_log), "ipd_ua")

        awake_text = ngspice.run(deck + AWAKE, work / "awake")
        level, = ngspice.need(ngspice.figures(awake_text), "output_level")
        silent = deck.replace("Vsrc src 0 dc 0 ac 1", "Vsrc src 0 dc 0 ac 0")
        ngspice.run(silent + OUTPUT, work / "output")

        ac = read_columns(work / "awake" / "fit_ac.txt", 4)
        nf = read_columns(work / "awake" / "fit_nf.txt", 1)
        zout = read_columns(work / "output" / "fit_zout.txt", 2)
    except (OSError, FitError, ngspice.SimulationError, measure.MeasureError) as exc:
        print(f"fit: {exc}", file=sys.stderr)
        return 1

    measured = [(row[0], complex(row[3], row[4]), complex(row[1], row[2]), complex(z[1], z[2]))
                for row, z in zip(ac, zout)]
    logs, cost = least_squares([math.log(v) for v in START], measured)
    values = [math.exp(v) for v in logs]
    noise_voltage = fit_noise_voltage(values, [(row[0], row[1]) for row in nf])

    # The measure stamps each RF period at its end, so it reads the 1 dB point
    # up to one period late; the model's wake_time is the point itself.
    tone_period_ns = 1e9 / tone_hz
    fitted = dict(zip(NETWORK, values))
    fitted.update(output_level=level, noise_voltage=noise_voltage,
                  wake_time=(wake["t_wake_ns"] - tone_period_ns) * 1e-9,
                  supply_current=supply_ma * 1e-3, sleep_current=sleep_ua * 1e-6)

    print(f"network fit: squared log error {cost:.4g} over {len(measured)} frequencies")
    for frequency, gain, zin, _ in measured[::20]:
        model = responses(values, frequency)
        model_nf = noise_figure_db(values, noise_voltage, frequency)
        block_nf = next(row[1] for row in nf if row[0] == frequency)
        print(f"{frequency / 1e9:4.1f} GHz  gain {20 * math.log10(abs(model[0])):6.2f} "
              f"({20 * math.log10(abs(gain)):6.2f}) dB  "
              f"S11 {20 * math.log10(abs((model[1] - 50) / (model[1] + 50))):6.2f} "
              f"({20 * math.log10(abs((zin - 50) / (zin + 50))):6.2f}) dB  "
              f"NF {model_nf:5.2f} ({block_nf:5.2f}) dB")
    print("| parameter | value |")
    print("|---|---|")
    for name, value in fitted.items():
        print(f"| {name} | {value:.4g} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
