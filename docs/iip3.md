# Two-tone intercept

The iip3 bench drives `lna` from a 50 ohm source with two tones at 0.70 and
0.71 GHz, each -30 dBm of available power (20 mV peak open-circuit), and
loads rfout with 200 fF. The transient runs 300 ns from the awake operating
point, and the window from 100 to 300 ns holds whole cycles of every line:
140 and 142 of the tones, 138 and 144 of the products 2 f1 - f2 (0.69 GHz)
and 2 f2 - f1 (0.72 GHz). With a coherent window each line falls on a bin of
its own and no window function is needed.

`iroprim.sim.measure.iip3` takes the output's amplitude in each of the four bins
(a single-bin DFT of the linearized samples) and gives, per side,

    IIP3 = Pin + (P(tone) - P(product)) / 2

with the product beside its tone. The row's figure `iip3_dbm` is the worse
side. The measure refuses a window that does not hold whole cycles of every
line, uneven samples, a record that ends inside the window, and a product
that stands less than 15 dB over the empty bins beside the tones. Those bins
hold what is not a steady two-tone response: the tones' slow drift while the
bias settles, and the solver's noise. A leftover 15 dB under a product could
move it by 1.4 dB and iip3 by 0.7 dB.

The deck is typed out by `xschem/type_schematics.py` into
`xschem/tb_iip3.sch` and netlisted to `benches/iip3.spice`. Sign-off runs it
as `python -m iroprim.sim.bench iip3`, which also puts the res_xhigh_po
correction ahead of the kit's models.

## Choices, from probes on the extracted lna at tt 27 C

Each probe is one run of the deck on sign-off's extraction of lna (the tree
of 0577b63 with this bench), 2026-12-24.

| change | iip3 | product over the empty bins | one run |
|---|---|---|---|
| steps of at most 25 ps | 0.580 dBm | 30.8 dB | 66 s |
| steps of at most 50 ps (adopted) | 0.589 dBm | 29.8 dB | 34 s |
| 50 ps, 200 ns of settling | 0.562 dBm | 35.2 dB | 88 s |
| 50 ps, reltol 1e-4 | 0.589 dBm | 29.8 dB | 35 s |
| 50 ps, -24 dBm a tone | -0.008 dBm | 31.4 dB | 33 s |

The product's slope from -30 to -24 dBm is 2.2 where a pure third-order
term gives 2, so the figure at -24 dBm reads 0.6 dB lower. At -30 dBm the
tones are 30 dB under the intercept and the products stay well over the
solver's floor.

At ss -20 C the first deck stopped in its operating point: source
stepping met a singular matrix in the middle of OSR2's res_xhigh_po
string, whose body conductance the kit's model takes through zero far from
the operating point. The deck now shunts each node to ground with 1 Tohm
(`.option rshunt=1e12`), which draws 1 pA a volt. The same corner then read
-0.409 dBm, and -0.443 dBm with 200 ns of settling.

## Second estimates

- ngspice's own `fourier` of v(rfout) over the last 100 ns (a 10 MHz
  fundamental, harmonics 69 to 72, 4000 points, linear interpolation) on
  the adopted deck at tt 27 C: tones 77.89 and 77.73 mV, products 66.7 and
  68.2 uV, so iip3 reads 0.569 dBm against the measure's 0.589 dBm
  (a probe, 2026-12-24).
- A cubic v = 0.6 + 6 v(rfin) - 2 v(rfin)^3 behind the same source, run
  through the same tran, linearize and wrdata in ngspice: the measure gives
  its intercept, +16.02 dBm, within 0.1 dB (`tests/test_iip3.py`, every
  `make test`).

## Results after extraction

`signoff run signoff/lna.toml` on the tree of this bench (the spec check,
2026-12-24; SIGNOFF PASS lna), iip3 in dBm on the extracted lna. The
stretch row asks for at least -10 dBm.

| corner | -20 C | 27 C | 85 C |
|---|---|---|---|
| tt | 0.19 | 0.59 | 1.16 |
| ss | -0.41 | 0.02 | 0.58 |
| ff | 0.89 | 1.25 | 1.79 |
| sf | -0.25 | -0.02 | 0.53 |
| fs | 0.64 | 1.05 | 1.37 |

The worst is -0.41 dBm at ss -20 C, 9.6 dB over the row. The smallest
product over the empty bins is 20.1 dB, at sf 27 C.
