# Crossings

The block is signed off at the 15 corners of the locked limits file. There
the kit's passives move with the transistors: tt has typical resistors and
capacitors, ss and sf high ones, ff and fs low ones, all at 1.2 V. In the
kit the two are independent, and the supply can sit at either end of its
5 %. The crossings put the transistors and the passives on opposite sides
and take the typical corner to both ends of the supply (the architecture,
section 5). The kit moves resistors and capacitors together, so each
crossing sets both.

| crossing | transistors | resistors and capacitors | temperature | vdd |
|---|---|---|---|---|
| ss_lowrc_m20 | ss | low | -20 C | 1.2 V |
| ff_highrc_85_lowvdd | ff | high | 85 C | 1.14 V |
| sf_lowrc_m20 | sf | low | -20 C | 1.2 V |
| sf_lowrc_85 | sf | low | 85 C | 1.2 V |
| tt_highrc_m20 | tt | high | -20 C | 1.2 V |
| ff_highrc_m20 | ff | high | -20 C | 1.2 V |
| fs_highrc_m20 | fs | high | -20 C | 1.2 V |
| fs_highrc_85 | fs | high | 85 C | 1.2 V |
| tt_27_lowvdd | tt | typical | 27 C | 1.14 V |
| tt_27_highvdd | tt | typical | 27 C | 1.26 V |

`signoff/crossings.toml` includes `signoff/lna.toml` and adds these ten
corners, so the block, its benches and its rows are sign-off's own. It is
meant for `signoff sim`, one crossing at a time. `signoff run` on it would
judge all 25 corners. The tt and ff crossings with high passives at -20 C
were added beside fs's when the wake bench found the reference's start-up
failing there (section Every row at every crossing).

## The rf bench at the crossings

Each crossing ran once without mismatch and with 30 mismatch samples at
sign-off's fixed seeds, on sign-off's extraction of the block:

    signoff sim signoff/crossings.toml rf --corner CROSSING --samples 30 -j 3 --out /tmp/op/cx/CROSSING

The tree was cb49c8d (2026-12-25), and a crossing took 89 to 123 s on 3
cores. Each figure below is the worst over the crossing's own run and its
30 samples, with the sample that holds it in parentheses. The supply
current is given from least to greatest. A run is off its root when any of
its three decks needed more than its own op to find a checked operating
point (iroprim.sim.opcheck).

| crossing | least gain | worst S11 | worst NF | supply current | runs off their root |
|---|---|---|---|---|---|
| ss_lowrc_m20 | 16.91 dB (12) | -18.73 dB (9) | 3.46 dB (18) | 1.96 to 2.47 mA | 0 of 31 |
| ff_highrc_85_lowvdd | **14.56 dB** (12) | -12.46 dB (12) | 4.93 dB (12) | 1.76 to 2.11 mA | 0 of 31 |
| sf_lowrc_m20 | 16.16 dB (18) | -17.36 dB (12) | 3.57 dB (18) | 1.71 to 2.18 mA | 0 of 31 |
| sf_lowrc_85 | 15.18 dB (12) | -18.26 dB (9) | 4.97 dB (12) | 2.29 to 2.73 mA | 0 of 31 |
| fs_highrc_m20 | 16.15 dB (18) | -10.94 dB (12) | 3.50 dB (18) | 1.46 to 1.86 mA | 0 of 31 |
| fs_highrc_85 | 15.47 dB (12) | -14.29 dB (12) | 4.78 dB (12) | 2.02 to 2.41 mA | 0 of 31 |
| tt_27_lowvdd | 15.58 dB (12) | -14.23 dB (12) | 4.25 dB (12) | 1.80 to 2.21 mA | 0 of 31 |
| tt_27_highvdd | 16.02 dB (12) | -15.36 dB (12) | 4.12 dB (12) | 1.92 to 2.35 mA | 0 of 31 |

Every row is met at every crossing except the gain at ff_highrc_85_lowvdd.
There the block reads 14.99 dB without mismatch, and 20 of the 30 samples
fall under the row's 15 dB. The locked ff 85 C corner at 1.14 V read
15.22 dB on c8fcf89 (iroprim:margin:low_supply), so the high passives cost
about 0.23 dB more. The miss stands in
`signoff/pending` (iroprim:crossings:gain_ff_highrc_85_lowvdd); the
circuit was not changed for it.

The second pass's resized core (MN 50 fingers, MP and MD at 4.5 um, RF
2.67 um, CIN 5 x 3; Sizing of the LNA core, section The layout's levers)
reads 15.15 dB there without mismatch, and 4 of 30 samples fall under
15 dB, 14.95 dB at worst (`signoff sim signoff/crossings.toml rf --corner
ff_highrc_85_lowvdd --samples 30` on 1cf3a95, 2026-12-25). The locked ff
85 C corner at 1.14 V reads 15.46 dB on it, so the high passives cost
0.31 dB. The other crossings were not run again with mismatch on the
resized core; each ran without it (section Every row at every crossing).

Every deck of the 248 runs found its root with its own op. No run needed
the finer source steps or the mismatch stepped in. Each analysis's own
operating point was read back within 0.64 mV of that root. The largest
gaps, 0.625 mV on vnp (0.656 V) in sample 20 at ss_lowrc_m20 and 0.638 mV
on rfout (0.650 V) at fs_highrc_85, are about ngspice's convergence test at
those voltages (reltol, 0.1 %). So the read-back's allowance was set to
1 mV beyond that test after these runs, which were judged at a flat 1 mV.
Every run passes both.

The same root can still give slightly different figures. In 44 of the 248
runs the bench read less gain than the same decks run without the first
pass (probe A below), by up to 0.028 dB, and up to 0.011 dB more NF, both
at fs_highrc_85. The two solutions are one root, with rfout 0.64 mV apart,
inside ngspice's convergence test.

## The -6 dB sample

The design review (R3-4) recorded a probe that read, at one crossing, a
mismatch sample with -6 dB of gain and -0.5 dB of S11 in the S-parameter
deck, while the same sample's noise deck read a normal NF. With the check
in place, no sample at the eight crossings does that. To find out what such
a sample is, we ran throw-away probes (not project code) on sign-off's own
headers and extractions of the 248 runs above (2026-12-25). Each deck's
analyses wrote their own operating points through keepopinfo, as the bench
does, and each was checked against the awake windows.

- **A**, the rf and rf_noise decks as they stand (their `.nodeset` guesses
  and `.option gminsteps=0`), without the first pass. Every sp and noise
  analysis ran from its root, and the figures agree with the bench's
  within 0.03 dB (above).
- **B**, the same decks without their guesses, so that ngspice falls back
  on its own gmin and source stepping. The rf deck has had its guesses
  since 4e85104 and `gminsteps=0` since 974b82f.

In B, 198 of the 248 runs had their sp analysis, their noise analysis or
both on another root. In 19 runs the sp analysis was off its root while
the noise analysis was on it, which is the review's picture:

| crossing | sp off its root | noise off its root | sp off, noise on | least gain by sp | nodes on those roots | supply current on those roots |
|---|---|---|---|---|---|---|
| ss_lowrc_m20 | 21 | 19 | 5 | -6.71 dB | up to 12.9 to 95 V | -47 to 19 mA |
| ff_highrc_85_lowvdd | 12 | 10 | 7 | 13.17 dB | up to 61 to 74 V | 15 to 27 mA |
| sf_lowrc_m20 | 23 | 23 | 0 | 15.50 dB | up to 79 to 86 V | 16 to 20 mA |
| sf_lowrc_85 | 20 | 20 | 4 | 15.26 dB | up to 82 to 84 V | 25 to 26 mA |
| fs_highrc_m20 | 16 | 16 | 1 | -0.68 dB | up to 68 to 79 V | 14 to 34 mA |
| fs_highrc_85 | 31 | 29 | 2 | -3.32 dB | up to 66 to 67 V | -33 to 18 mA |
| tt_27_lowvdd | 31 | 31 | 0 | -2.36 dB | up to 18 to 82 V | 13 to 23 mA |
| tt_27_highvdd | 31 | 31 | 0 | -0.38 dB | up to 70 to 3040 V | 19 to 38 mA |

Such a root does not always show in the figures. 68 of the 185 sp
analyses off their root read a gain within 0.5 dB of the bench's.

Sample 3 at ss_lowrc_m20 is the -6 dB case. In B its sp analysis reads
-6.69 dB of gain and -5.25 dB of S11, while its noise analysis reads
3.23 dB of NF, the bench's own figure to the fifth digit. The bench reads
17.53 dB and -19.62 dB for the same sample. The S11 is not the review's
-0.5 dB, which we did not reproduce. The sp analysis ran from a root where
RB's middle (the node between its two res_xhigh_po units) sits at 17.9 V
and the units' inner nodes at 19.1 V and -2.2 V, gp at 3.29 V, vbp at
-0.94 V, vnp at 2.23 V and rfout at 5 mV, and the block drives 12.3 mA
into vdd. The reference's nodes (a, b, pg and
nd) sit where they sit on the bench's root.

We then asked where the circuit itself goes, for this sample and for four
more that B put off their root:

- **An op from the reference-off state.** Every `.nodeset` has the
  reference without current and the mirrors and the core off, with
  `gminsteps=0`, as in `tests/cases/ac_reference_off_guess.spice`.
- **A power-up transient.** vdd and fbb_en ramp from 0 over 1 us with pd
  low, every node starts at 0 (`uic`), and the run lasts 6 us. Eleven nodes
  of the core and the reference (gp, vbp, vnp, vpw, x, a, b, pg, nd, sn and
  rfout) and the supply current are written out.

| sample | sp gain in B | op from the reference-off state | power-up: supply current within 1 % from | power-up at 6 us: largest gap to the bench's root |
|---|---|---|---|---|
| ss_lowrc_m20, 3 | -6.69 dB | the bench's root, within 0.17 mV | 1.33 us | 0.17 mV (vnp) |
| fs_highrc_85, 4 | -3.32 dB | the bench's root, within 0.635 mV | 1.83 us | 0.63 mV (x) |
| fs_highrc_m20, 7 | -0.68 dB | the bench's root, within 0.001 mV | 1.85 us | 0.12 mV (vnp) |
| tt_27_highvdd, 25 | -0.38 dB | the bench's root, within 0.001 mV | 1.81 us | 0.00001 mV (b) |
| ff_highrc_85_lowvdd, 12 | 13.17 dB | the bench's root, within 0.16 mV | 1.99 us | 0.16 mV (vnp) |

So such a sample is a non-physical root of the simulation, not a second
stable state of the circuit. Its nodes sit tens of volts outside a 1.2 V
block, and some of these roots deliver current into the supply. The kit's
res_xhigh_po model allows that, because its body resistance turns negative
past about 10 V across it (Wake, section Not checked), and RB's units hold
19 V here. Neither power-up nor the reference-off state reaches such a
root. An op started from the reference's second,
currentless state reached the bench's root at every probed sample, and on
the schematic at tt 27 C (`tests/test_opcheck_decks.py`), so the start-up
path leaves that state no DC solution there. The bench now fails any run
whose first op, or whose sp, ac or noise analysis's own operating point,
lands on such a root, and it names the nodes.

## Every row at every crossing

`make crossings` runs the rf and wake benches once at each crossing, without
mismatch, on sign-off's extraction (`signoff sim signoff/crossings.toml rf
wake --corner CROSSINGS --samples 0`), and `python -m iroprim.studies.crossings`
writes the table of every row at every crossing into
`docs/crossings_table.md`, naming the worst crossing of each row and its
margin. The last run was on the tree of this page's commit (2026-12-26).
Each binding row's worst crossing:

| row | worst crossing | figure | margin to the limit |
|---|---|---|---|
| gain | ff_highrc_85_lowvdd | 15.15 dB | 0.15 dB |
| S11 | ff_highrc_m20 | -10.63 dB | 0.63 dB |
| NF | sf_lowrc_85 | 4.63 dB | 0.37 dB |
| supply current | sf_lowrc_85 | 2.53 mA | 0.47 mA |
| wake | fs_highrc_m20 | 396 ns | 104 ns |
| power-down current | ff_highrc_85_lowvdd | 0.91 uA | 4.09 uA |

Every row is met at every crossing without mismatch. The one miss at the
crossings is the gain at ff_highrc_85_lowvdd under mismatch, 4 of 30
samples under 15 dB (section The rf bench at the crossings), which stays
listed in `signoff/pending` (iroprim:crossings:gain_ff_highrc_85_lowvdd);
the circuit was not changed for it. The new crossing ff_highrc_m20 holds
the thinnest S11, 0.63 dB inside the row, without mismatch; its samples
were not run.

The wake figure at fs_highrc_m20 is one RF period at the late one-shot's
end, 1.04 dB over the final gain, where the envelope was back inside its
band from 276 ns (Wake, section The mended start-up and hand-over).

On 1d6e91f the wake row missed at all three crossings of high passives at
-20 C: each printed the 1000 ns window, its final gain 0.28, 3.84 and
3.34 dB under the `.ac` gain with tt, ff and fs transistors (`signoff sim
signoff/crossings.toml wake --corner tt_highrc_m20,ff_highrc_m20,fs_highrc_m20
--samples 0`, 2026-12-26). The reference cycled through its start-up path,
and at fs the fast start's release sent it into the same state. The
mend is in Bias cell, section How it works, and Wake, section The circuit.
`tests/test_bench.py` runs the wake bench on the schematic at the three
crossings in CI, where before the mend ff and fs printed the window.

## Short sleeps

The same target runs the wake bench at ff 85 C and ss -20 C, the corners
where the one-shot is shortest and longest, with pd high
for 2, 3, 5, 10, 20, 30 and 60 ns after a settled wake (`signoff sim
signoff/lna.toml wake --corner ff_85,ss_m20 --at short_sleep_ns=...`). The
bench sets the sleep from that parameter (`iroprim.sim.bench.with_short_sleep`).

The first sweep, with OSRST at 2 fingers, found R2-1's failing case. After
a 5 ns sleep at ss -20 C, dly still sat at 0.48 V when pd fell, over the
NOR's threshold, so the one-shot never fired. SWN had meanwhile taken vpw
from 0.445 V to 64 mV, and vpw had only reached 0.105 V 300 ns later. The
measure stopped at the missing one-shot. OSRST at 8 fingers re-armed the
one-shot after 3 ns but not after 2 ns, where vpw fell to 0.29 V and the
short window ended 0.22 dB under the `.ac` gain, unsettled. At 16 fingers
OSRST empties OSC within 1.5 ns at ss -20 C, and every sleep of the sweep
wakes. On that sweep (2026-12-25) a 5 ns sleep at ss -20 C woke slowest,
in 372 ns, so the wake bench that sign-off and CI run takes its short
sleep at 5 ns, where it took 30 ns. On the tree of this page's commit
every sleep wakes in 90 to 92 ns at ff 85 C and in 260 to 262 ns at
ss -20 C, where the row's figure is 264 ns after the settled sleep
(`docs/crossings_table.md`). Sleeps under 2 ns were not run: the deck's
pd edges take 1 ns each.

Under mismatch, with the short sleep at 5 ns, 30 samples at ss -20 C woke
within 240 to 382 ns and 30 at sf -20 C within 190 to 342 ns, the worse
window of each (`signoff sim signoff/lna.toml wake --corner ss_m20,sf_m20
--samples 30` on e89632c, 2026-12-25).
