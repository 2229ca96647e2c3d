# Verilog-A model of lna

`lna.va` is a behavioural model of the block for system simulation: its
gain over frequency, its noise, its input match, its load and its wake from
power-down. The pins are the block's, in the block's order
(vdd vss rfin rfout pd fbb_en). Every default is fitted to Magic's
extraction of `lna` at tt 27 C, in the signed-off mode (fbb_en high).

`make veriloga` compiles it with openvaf to `build/veriloga/lna.osdi`. In
ngspice 45 a deck loads and places it like this (an OSDI instance's name
starts with N):

```
.model lna_model lna
Nlna vdd 0 rfin rfout pd fbb_en lna_model
.control
pre_osdi build/veriloga/lna.osdi
...
.endc
```

A relative path after `pre_osdi` is taken from the deck's folder.

## The model

The model is the block's small-signal network. rfin reaches the stage's
gate through the coupling capacitance, and the gate has its own capacitance
to vss. The feedback resistance, with the feedback capacitance across it,
joins gate and rfout. The stage draws
`settled * transconductance * (V(gate) - output_level)` from rfout, which
also sees the output resistance to `settled * output_level` and the output
capacitance, so the block's own load of 200 fF sets the output pole together
with the model's. The feedback resistance adds its thermal noise at the
simulator's temperature, and the stage adds `noise_voltage` at its input,
as a noise current `settled * transconductance * noise_voltage` at rfout.
The wake state `settled` is a smooth step, 0.5 (1 + tanh((w - 0.5) / 0.05)),
of an internal node w. While pd is low, w charges towards 1 with a time
constant that puts the step's 1 dB point (w = 0.5525) at `wake_time` after
pd falls. While pd is high, w empties with the time constant `sleep_time`.
pd counts as high above V(vdd)/2. The supply draws
`sleep_current + settled * (supply_current - sleep_current)`.

Powered down, the stage carries no gain and draws no signal current. What
remains from rfin to rfout is the passive path through the feedback
resistance.

## Parameters

| parameter | default | unit | meaning |
|---|---|---|---|
| coupling_capacitance | 49.96p | F | rfin to the gate |
| gate_capacitance | 1.224p | F | gate to vss |
| feedback_resistance | 459.7 | ohm | gate to rfout |
| feedback_capacitance | 93.03f | F | across the feedback resistance |
| transconductance | 45.71m | S | the stage, awake |
| output_resistance | 355.1 | ohm | rfout to the output level |
| output_capacitance | 402.8f | F | rfout to vss, beside the external load |
| output_level | 0.6098 | V | rfout and the gate, awake |
| noise_voltage | 0.7894n | V/sqrt(Hz) | the stage's input-referred noise |
| wake_time | 154.0n | s | pd's fall to the gain within 1 dB of its final value |
| sleep_time | 1.0n | s | time constant of the wake node in power-down |
| supply_current | 2.065m | A | awake |
| sleep_current | 4.258n | A | powered down |

The first seven are one least-squares fit to the extracted block's gain,
input impedance and output impedance, each complex, at 201 frequencies over
0.4-2.4 GHz. `noise_voltage` then fits the NF curve over 0.4-1.0 GHz. The
rest are the block's figures as printed: `output_level` from the operating
point, the two currents from the rf bench, and `wake_time` from the wake
bench. The wake measure stamps each RF period at its end, so it reads the
1 dB point up to one period (2 ns) late, and `wake_time` is the block's
t_wake less one period. `sleep_time` is not fitted. 1 ns empties the wake
node within the bench's 5 ns sleep, as the block's one-shot re-arms within
1.5 ns (Crossings, section Short sleeps).

The fit's run (2026-12-25, on the tree with RZ, the wells' correction and OSRST at 16 fingers):

```
signoff sim signoff/lna.toml rf wake --corner tt_27 --samples 0 --out build/va_reference
python veriloga/fit.py build/va_reference
```

## Model against block

`tests/test_veriloga.py` runs the model in its own decks
(`tests/cases/veriloga_rf.spice` for .ac and .noise,
`tests/cases/veriloga_wake.spice` for the transient with the -40 dBm tone at
0.5 GHz), reads t_wake with `iroprim.sim.measure`, and compares with a fresh
`signoff sim` of the rf and wake benches. It also holds `fit.py`'s network
to the compiled model, within 0.01 dB of gain and NF at 0.4, 1.0 and
2.4 GHz. Run 2026-12-25, `pytest tests/test_veriloga.py` (18 passed, 30 s),
block from the fit's run above and model from the test's own decks:

| figure | block | model | tolerance |
|---|---|---|---|
| gain, least over 0.4-1.0 GHz | 16.254 dB | 16.286 dB | 0.5 dB |
| NF, worst over 0.4-1.0 GHz | 3.994 dB | 3.995 dB | 0.5 dB |
| t_wake, worse of the two windows | 156 ns | 156 ns | 20 % |

The test also moves `transconductance`, `noise_voltage` and `wake_time`
until each figure lands just past its tolerance, and the comparison must
then fail.

Figures that the test does not compare: the network's from `fit.py`'s
printout in the fit's run, the powered-down gain from the model's rf deck
with pd high (throw-away probe, 2026-12-24):

| figure | block | model |
|---|---|---|
| S11, worst over 0.4-1.0 GHz | -15.72 dB | -15.92 dB |
| S11 at 2.4 GHz | -5.44 dB | -5.39 dB |
| gain at 2.4 GHz | 11.17 dB | 11.08 dB |
| NF at 2.4 GHz | 5.11 dB | 5.12 dB |
| supply current awake | 1.912 mA | 1.912 mA |
| gain at 0.4 GHz, powered down | -2.17 dB | -7.64 dB |

## What the model leaves out

- fbb_en is a pin only. The model gives the fbb_en-high figures whatever
  its level.
- There is no corner, temperature or supply dependence. vdd sets only pd's
  threshold. The feedback resistance's noise follows the simulator's
  temperature, nothing else does.
- The model is linear: no compression and no IIP3.
- The noise is white. The block's flicker noise is not in it.
- The gain rises smoothly on wake. The block's gain overshoots by up to
  1.7 dB while the late one-shot holds gp, and dips once as it lets go
  (the Wake page, section "The circuit"). Only the time to within 1 dB is fitted.
- The powered-down path is not fitted. The model's feedthrough is some
  5 dB below the block's at 0.4 GHz.
