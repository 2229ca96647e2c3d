# Wake

The radio sleeps between packets, so the LNA must come back from power-down
to within 1 dB of its final gain in 500 ns, at every corner and mismatch
sample (the specification, Specification; the architecture, sections 1.3
and 5; the design review, DR-6, DR-8 and R2-1). This page describes the
fast start in the bias cell, the wake bench that judges it, and the runs
that were made.

## Why the block needs a fast start

With pd released and nothing else, the block took more than the 1.5 us
window to wake at tt 27 C. The slow nodes, each charged by a few uA:

| node | capacitance | what charges it | awake value, tt 27 C |
|---|---|---|---|
| b, the reference's compensation node | CC, 7.2 pF | P2 less M1, a few uA | 0.545 V |
| vpw, MN's p-well | CVPW, 3.6 pF | P3, 4.2 uA | 0.415 V |
| vnp, the n-well of MP and MD | CVNP, 3.6 pF | M3, 4.2 uA, against the wells' junctions | 0.515 V |
| gp, MP's gate | CCP, 10 pF, to x | RB (10 kohm) from vbp | 0.49 V |
| x, MN's gate | CIN, 27.3 pF (45.6 pF before the second pass's resizing) | the stage itself, 1.8 mA, once gp is right | 0.61 V |

x is fast once MP conducts, so the fast start drives b, vpw, vnp and gp,
and the stage brings x with it.

## The circuit

`pd` falling starts two one-shots (`iroprim.blocks.lna_bias`):

- **The one-shot.** OSR (res_xhigh_po, 26.8 um) charges OSC (cap_mim_m3_1,
  1.8 pF) from pdb. `pre = NOR(pd, dly)`, buffered, is high for 76 to
  217 ns (extracted, over the 15 corners). OSRST (16 fingers) empties OSC while
  `pd` is high, within 1.5 ns at ss -20 C, so a sleep of 2 ns re-arms it
  (R2-1; section Short sleeps).
- **The late one-shot.** Once `pre` falls, OSR2 (three 13.4 um units)
  charges OSC2 (0.9 pF) from preb; OSRST2 empties OSC2 while `pre` is high.
  `prel = not dly2` stays high a further 60 to 130 ns.

While they run, switched sources drive each slow node into a clamp. A
clamp is a diode-connected copy of the device that sets its node when
awake, at that device's current density. Its source rides on a rail that
only the one-shot brings to vdd (pfet clamps) or vss (nfet clamps), so
awake and asleep the clamp is off.

| node | source | clamp (copy of) | rail | released with |
|---|---|---|---|---|
| bc, CC's plate, and b through RZ | INJB (pfet switch) and RJB from vdd, about 68 uA | CLB, 32 fingers (M2) | preb2 | pre |
| vpw | INJW and RJW from vdd, about 34 uA | CLW, 16 fingers in its own p-well (NBB) | preb2 | pre |
| vnp | SNKN to vss, about 50 uA | CLN, 24 fingers in its own n-well (PBB) | pre2 | pre |
| gp | SNKGF to vss, about 150 uA, then SNKG, about 50 uA | CLG, 2 fingers, body vnp (MD) | pre2l | prel |

b's source and clamp hold bc, the plate of CC, and b follows through RZ.
On b itself, the rail's edge at release came through CLB's gate and RJB's
node onto b's few hundred femtofarads and lifted b by 0.15 V. M2 then
flooded the mirror, a rose to 0.89 V, and M1 took 80 mV off CC, which P2
alone took about 1 us to put back: with fs transistors and high passives at
-20 C the block woke after about 1.2 us (Crossings). On bc the same charge
lands on 7.2 pF.

Three rules came out of the runs below:

1. **A source's gate rides on its clamp's own rail.** The rail's edge
   takes a fraction of a nanosecond, so neither lets go while the other
   still drives. With the sources switched a few ns ahead of their clamps,
   gp's clamp pushed gp up by 68 mV as it let go (tt 27 C, schematic). A
   clamp on node a, released after its source, pulled a down by 0.24 V at
   ss -20 C (extracted), and the reference took 200 ns to recover. Node a
   now has no clamp: with bc clamped, P1 brings a to its value within the
   one-shot.
2. **Nothing else drives the reference's nodes at wake.** The start-up
   (Bias cell, section How it works) acts only while a is low, and SU1 is
   weak, so b's charge comes from bc's clamp.
3. **gp is held longer than the rest.** A replica cannot set the
   reference's loop state closely: b's clamp sat 12 mV low at ss -20 C,
   which left a 17 % low. With everything released at once, vbp was wrong
   when gp let go, the gain dipped 2.7 dB and t_wake read 572 ns (extracted).
   The late one-shot holds gp, and so MP's current, while the reference,
   vpw and vnp settle by themselves. During the first one-shot SNKGF pulls
   gp down fast, and CLG holds it some 60 mV low. In the late one-shot,
   SNKG's 50 uA puts CLG at MD's density, and gp comes up to MD's
   voltage.

gp's clamp is small because capacitance on gp costs noise figure. On the
extracted block at sf 85 C, removing 30 fF from gp read 0.019 dB less NF,
and adding 0.3 pF read 0.2 dB more (throw-away probe). With CLG at 6
fingers, NF read 5.011 dB against the 5 dB limit. With 2 fingers and the
two sinks, it reads 4.968 dB (the same probe on the rebuilt extraction).

vnp's clamp is the least exact. The awake vnp is set as much by the
forward-biased wells of MP and MD as by PBB's channel, and a copy of PBB
cannot scale those wells. During the one-shot vnp sits about 70 mV below
its awake value at tt 27 C. It is released with the first one-shot, and
gp's clamp, which shares vnp as its body, tracks it until then.

The fast start costs power-down current. The off switches and drivers
leak up to 1.06 uA at ff 85 C, where the block drew 0.13 uA before; the
limit is 5 uA (`make bias-study`, 2026-12-24).

## The bench

`xschem/tb_wake.sch` (typed out by `xschem/type_schematics.py`, netlisted
to `benches/wake.spice`):

- **The reference gain.** An `.op` and an `.ac` at 0.5 GHz, awake, give the
  gain v(rfout)/v(rfin) (DR-8).
- **The transient.** Its operating point is the settled sleep (pd high).
  The nets that the power-down switches and the logic hold at a rail are
  set there by `.ic`, forced during that operating point only. pd falls at
  20 ns. 1 us later it rises for 5 ns, a short sleep after a settled wake
  (R2-1), and falls again for a second window of 850 ns. These windows take
  72 % of the time steps of the 1.5 and 1 us windows that the bench ran
  before (section Windows, below). A 700 ns short window left the gain
  0.17 dB over the `.ac` at sf -20 C, still settling, and a 600 ns one left
  0.27 dB at ss -20 C.
- **The tone.** -40 dBm available from 50 ohm at 0.5 GHz (6.3246 mV peak
  open-circuit).
- **The step.** 0.25 ns, eight points a period. On the extracted block at
  tt 27 C this gave the same t_wake as a 0.1 ns step (186 ns), with a final
  gain 0.06 dB lower. The loss is the trapezoidal rule's frequency warping,
  which grows as the square of the step. A 0.3 ns step lost 0.17 dB at
  ss -20 C, near DR-8's 0.2 dB. A tone at 0.4 GHz with a 0.3125 ns step
  read 150 ns against 216 ns at tt 27 C, so the tone stays at 0.5 GHz.
- **The solver.** ngspice's KLU ran 10 % faster at tt 27 C but 18 times
  slower at ss -20 C, so the deck keeps the default solver.
- **The netlist.** Every bench runs the extraction with its parallel
  fingers merged (`iroprim.sim.parallel`): each set of transistors that share
  model, gate, bulk, width and length and join the same two nets becomes
  one device with `m` and the kit's `mult` set to the count, so lna's 572
  transistors run as 83 devices. The kit's models divide each device's
  threshold mismatch by sqrt(l w mult), so one draw has the sigma of the
  fingers' average (`tests/test_parallel.py` holds 200 devices of m=4 to
  half the spread of 200 single fingers within 25 %, and the merged device's
  current to its four fingers'). ngspice spends most of a run setting up and
  evaluating the kit's model once per instance: on this machine, on the
  chain sized for matching, a wake run took about 160 s with every finger
  (one ngspice run beside another) and 47 s merged.

The merged netlist against every finger, at tt 27 C, ss -20 C and fs 85 C,
each bench run by `python -m iroprim.sim.bench` on sign-off's header and
extraction of c8fcf89 (2026-12-24); every finger is sign-off's own run of
that tree:

| corner | t_wake, every finger | t_wake, merged | settled sleep's window | short sleep's window | final gain, settled sleep |
|---|---|---|---|---|---|
| tt 27 C | 216 ns | 216 ns | 216 / 216 ns | 216 / 216 ns | 17.851 / 17.854 dB |
| ss -20 C | 370 ns | 370 ns | 266 / 370 ns | 370 / 370 ns | 19.071 / 19.070 dB |
| fs 85 C | 176 ns | 176 ns | 176 / 174 ns | 176 / 176 ns | 17.195 / 17.196 dB |

The row's figure, the greater of the two windows, is the same at all
three. The settled sleep's window at ss -20 C moved by 104 ns: there the
envelope runs along the edge of its 1 dB band from about 266 ns to
370 ns, so a change in the fourth digit of one period's gain moves the end
of the last period outside the band by several periods. At tt 27 C the rf
bench's figures agree to the fifth digit (gain 16.2537 dB, S11 -16.1305 dB,
NF 3.99385 and 3.99384 dB, supply current 2.06343 mA), the ac bench's to
0.0001 dB and the iip3 bench's to 0.0001 dBm.

### Windows

The wake bench dominated CI: 45 runs of about 47 s each on the merged
extraction. Three changes brought one run at tt 27 C to about 22 s on one
core (2026-12-25, `signoff sim signoff/lna.toml wake --corner tt_27
--samples 0` alone on the machine, extraction not counted):

- The windows are 1 us and 850 ns, and the first sleep 20 ns, where they
  were 1.5 us, 1 us and 100 ns: 7628 time points where there were 10600.
  The sleep from `.ic` read the same t_wake at every corner tried at 20 ns
  as at 100 ns.
- The res_xhigh_po correction's tc element is a linear VCCS whose value
  ngspice works out once for the header's `.temp`
  (`iroprim.sim.resmodel.tc_element`), where it was a behavioural source that
  re-evaluated its expression at every Newton iteration. On the wake deck
  the behavioural sources took 12 of 37 s; `tests/test_resmodel.py` holds
  the two forms to the same resistance and noise within 1e-6 at -20 and
  85 C.
- The wells' correcting elements (section Not checked names what they
  carry) stay as they are; they cost about 5 s a run.

The two decks on the same extraction and the same code, at every corner
(`signoff sim signoff/lna.toml wake --corner CORNER --samples 0`, the deck
of 1710473 against this one, 2026-12-25), t_wake of the settled and the
short sleep:

| corner | windows of 1.5 and 1 us | windows of 1 us and 850 ns | row's figure, before / after |
|---|---|---|---|
| tt 27 C | 216 / 216 ns | 216 / 216 ns | 216 / 216 ns |
| tt -20 C | 254 / 254 ns | 254 / 180 ns | 254 / 254 ns |
| tt 85 C | 186 / 188 ns | 186 / 188 ns | 188 / 188 ns |
| ss 27 C | 304 / 220 ns | 304 / 220 ns | 304 / 304 ns |
| ss -20 C | 370 / 370 ns | 370 / 260 ns | 370 / 370 ns |
| ss 85 C | 252 / 252 ns | 252 / 178 ns | 252 / 252 ns |
| ff 27 C | 104 / 106 ns | 104 / 106 ns | 106 / 106 ns |
| ff -20 C | 172 / 172 ns | 172 / 172 ns | 172 / 172 ns |
| ff 85 C | 136 / 136 ns | 136 / 136 ns | 136 / 136 ns |
| sf 27 C | 222 / 222 ns | 222 / 220 ns | 222 / 222 ns |
| sf -20 C | 292 / 266 ns | 266 / 264 ns | 292 / 266 ns |
| sf 85 C | 192 / 192 ns | 192 / 150 ns | 192 / 192 ns |
| fs 27 C | 202 / 202 ns | 202 / 202 ns | 202 / 202 ns |
| fs -20 C | 154 / 154 ns | 154 / 154 ns | 154 / 154 ns |
| fs 85 C | 176 / 176 ns | 176 / 112 ns | 176 / 176 ns |

These runs took their short sleep at 30 ns, as the bench did then; it now takes 5 ns, the slowest of the sleeps that `make crossings` runs (Crossings, section Short sleeps).

The row's figure is the same at 14 corners, and within 5 ns at tt 27, ss -20
and fs 85 C. At sf -20 C it reads 266 ns where it read 292 ns: the
envelope there still drifts by 0.08 dB between 1 and 1.5 us, and the 1 dB
band about a final value taken 500 ns earlier ends 26 ns sooner. The
short sleep reads shorter at several corners, because it now follows a
wake of 1 us rather than 1.5 us. At every corner the final gain of both
windows lies within 0.1 dB of the `.ac` (DR-8 allows 0.2 dB).

`python -m iroprim.sim.bench wake` runs the deck with the res_xhigh_po
correction (DR-7, R2-3) and then `iroprim.sim.measure` on its waveform.
Sign-off takes no post beside a command, so the command runs the measure
itself.

For each fall of pd, the measure:

- takes each RF period's gain as the ratio of the output's and the input's
  fundamental, each by a least-squares fit of a sine, a cosine, an offset
  and a ramp to the samples as ngspice wrote them;
- takes the final gain as the mean of the window's last 10 periods;
- takes t_wake as the end of the last period outside final +-1 dB;
- prints t_wake as the window's length when the final gain is more than
  0.2 dB from the `.ac` gain (DR-8).

The row's figure `t_wake_ns` is the greater of the two windows'. The
measure also prints the one-shot's length and v(x), v(gp) and v(vpw) at its
end. `tests/test_measure.py` holds the measure to:

- settling just inside and just past 500 ns;
- a final gain 0.3 dB off the reference;
- two windows in both orders;
- a sine's amplitude from eight uneven samples a period;
- garbled, missing and truncated input failing.

`tests/test_bench.py` runs the bench on the schematic at tt 27 C. It holds
the measure's t_wake within three RF periods of a second estimate, made from
each period's peak-to-peak swing. On 6279902 the two read 186 and 138 ns
and the test stood as a listed miss; on the chain sized for matching both
read 132 ns (2026-12-24), and the test holds.

## Results after extraction

`signoff run signoff/lna.toml` in `.ci/run` on a clean clone of 365cc0e
(2026-12-25; 15 corners, 30 mismatch samples at tt 27 C; the extraction's
fingers merged, section The bench):

| corner | .ac gain (dB) | final gain (dB) | t_wake, sleep (ns) | t_wake, short sleep (ns) | one-shot (ns) | x at its end (V) | gp at its end (V) | vpw at its end (V) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 17.93 | 17.85 | 216 | 216 | 124 | 0.691 | 0.319 | 0.414 |
| tt_m20 | 18.53 | 18.45 | 254 | 254 | 147 | 0.690 | 0.214 | 0.432 |
| tt_85 | 17.26 | 17.20 | 186 | 130 | 106 | 0.659 | 0.399 | 0.395 |
| ss_27 | 18.55 | 18.44 | 304 | 304 | 178 | 0.723 | 0.294 | 0.426 |
| ss_m20 | 19.18 | 19.07 | 370 | 370 | 217 | 0.716 | 0.195 | 0.444 |
| ss_85 | 17.92 | 17.82 | 252 | 252 | 146 | 0.694 | 0.359 | 0.406 |
| ff_27 | 17.10 | 17.06 | 106 | 108 | 86 | 0.654 | 0.355 | 0.404 |
| ff_m20 | 17.65 | 17.60 | 172 | 172 | 98 | 0.662 | 0.241 | 0.421 |
| ff_85 | 16.42 | 16.38 | 136 | 136 | 76 | 0.621 | 0.448 | 0.386 |
| sf_27 | 17.72 | 17.63 | 222 | 222 | 125 | 0.630 | 0.268 | 0.384 |
| sf_m20 | 18.28 | 18.19 | 294 | 266 | 151 | 0.636 | 0.169 | 0.402 |
| sf_85 | 17.07 | 16.99 | 192 | 192 | 106 | 0.591 | 0.366 | 0.365 |
| fs_27 | 17.93 | 17.88 | 202 | 202 | 118 | 0.741 | 0.372 | 0.446 |
| fs_m20 | 18.56 | 18.50 | 154 | 154 | 139 | 0.741 | 0.266 | 0.462 |
| fs_85 | 17.23 | 17.20 | 174 | 176 | 102 | 0.718 | 0.443 | 0.427 |

- **The worst corner.** ss -20 C wakes in 370 ns (the row's limit is
  500 ns). The one-shot there is the longest, 217 ns.
- **The fastest corner.** ff 27 C wakes in 108 ns (106 ns after the settled sleep).
- **The short sleep.** At every corner it wakes as fast as the long
  sleep, or within 2 ns of it, or faster (tt 85 C and sf -20 C). Each
  short sleep re-armed the one-shot to its full length.
- **The mismatch samples.** The 30 samples at tt 27 C wake in 150 to
  222 ns (samples 9 and 21). Every sample's final gain lies within
  0.08 dB of its `.ac` gain, and the one-shot runs 119 to 130 ns.

The other rows of the same run, worst over the corners: S11 -10.83 dB
(sf -20 C), gain 15.20 dB (sf 85 C), NF 4.94 dB (sf 85 C), supply current
2.96 mA (fs 85 C), and powered down 1.03 uA (ff 85 C).

**30 samples at each corner.** The wake bench at 30 mismatch samples at
each of the 15 corners on the extraction (`signoff sim signoff/lna.toml wake
--corner CORNER --samples 30` with sign-off's fixed seeds, the loop of
`make mc-corners` with `MC_BENCHES=wake`; the tree committed as 365cc0e,
2026-12-25):

| corner | t_wake, corner | t_wake over 30 samples | worst sample | one-shot over the samples | greatest final gain's distance from the `.ac` gain |
|---|---|---|---|---|---|
| tt 27 C | 216 ns | 150 to 222 ns | 21 | 119 to 130 ns | 0.08 dB |
| tt -20 C | 254 ns | 174 to 260 ns | 2 | 140 to 156 ns | 0.09 dB |
| tt 85 C | 186 ns | 126 to 192 ns | 21 | 102 to 110 ns | 0.07 dB |
| ss 27 C | 304 ns | 210 to 314 ns | 21 | 170 to 187 ns | 0.12 dB |
| ss -20 C | 370 ns | 258 to 392 ns | 18 | 206 to 229 ns | 0.12 dB |
| ss 85 C | 252 ns | 176 to 258 ns | 6 | 141 to 152 ns | 0.10 dB |
| ff 27 C | 108 ns | 104 to 156 ns | 6 | 83 to 90 ns | 0.05 dB |
| ff -20 C | 172 ns | 114 to 178 ns | 21 | 94 to 104 ns | 0.05 dB |
| ff 85 C | 136 ns | 88 to 138 ns | 2 | 73 to 79 ns | 0.04 dB |
| sf 27 C | 222 ns | 186 to 340 ns | 18 | 119 to 131 ns | 0.10 dB |
| sf -20 C | 294 ns | 206 to 434 ns | 18 (remeasured: 8) | 142 to 159 ns | 0.10 dB |
| sf 85 C | 192 ns | 146 to 196 ns | 6 | 102 to 111 ns | 0.09 dB |
| fs 27 C | 202 ns | 122 to 206 ns | 13 | 113 to 123 ns | 0.06 dB |
| fs -20 C | 154 ns | 140 to 242 ns | 13 | 133 to 147 ns | 0.06 dB |
| fs 85 C | 176 ns | 106 to 180 ns | 6 | 98 to 106 ns | 0.05 dB |

Every sample at every corner wakes within 500 ns; the slowest is sample 18
at sf -20 C, 434 ns, 66 ns inside the limit. Every sample's final gain lies
within 0.12 dB of its `.ac` gain. One run, sample 8 at sf -20 C, first gave
no figure: ngspice wrote the transient's last point twice, 30 nV apart, and
the measure refused a time that does not increase. The measure now keeps
such a repeat once (`tests/test_measure.py`); run again on that run's own
waveform it reads 386 ns.
## The second pass's core

The second pass resized the core (MN 50 fingers, MP and MD at 4.5 um, CIN
5 x 3; Sizing of the LNA core, section The layout's levers), which moves
what the fast start charges: CIN's plate on x is 40 % smaller, and gp's
clamp CLG must follow MD. Before the sizes were adopted, the wake bench on
the schematic (`make sim BENCH=wake`, plain ngspice) read 310 ns at ss
-20 C (310 ns on the old core) and 222 ns at sf -20 C (244 ns). On the
extraction, the worst of the long and the short sleep at each corner
(`signoff run signoff/lna.toml`, on the tree committed as 1cf3a95,
2026-12-25; the old core from the table above; at
1.14 V from `signoff sim signoff/lna.toml wake --at vdd=1.14 --samples 0`
on 1cf3a95):

| corner | t_wake, old core | t_wake, resized core | t_wake, resized core at 1.14 V |
|---|---|---|---|
| tt 27 C | 216 ns | 152 ns | 156 ns |
| tt -20 C | 254 ns | 178 ns | 184 ns |
| tt 85 C | 186 ns | 128 ns | 196 ns |
| ss 27 C | 304 ns | 306 ns | 226 ns |
| ss -20 C | 370 ns | 258 ns | 272 ns |
| ss 85 C | 252 ns | 254 ns | 266 ns |
| ff 27 C | 108 ns | 154 ns | 160 ns |
| ff -20 C | 172 ns | 118 ns | 184 ns |
| ff 85 C | 136 ns | 136 ns | 142 ns |
| sf 27 C | 222 ns | 224 ns | 178 ns |
| sf -20 C | 294 ns | 210 ns | 208 ns |
| sf 85 C | 192 ns | 148 ns | 146 ns |
| fs 27 C | 202 ns | 202 ns | 214 ns |
| fs -20 C | 154 ns | 152 ns | 156 ns |
| fs 85 C | 176 ns | 178 ns | 192 ns |

The slowest corner is now ss 27 C at 306 ns; ss -20 C fell from 370 to
258 ns. At 1.14 V the first run found the short sleep at ss -20 C taking
850 ns, against 266 ns after the long sleep: CLG, a copy of MD that holds
gp at MD's current density through the late one-shot, was still drawn at
5 um fingers beside MD's 4.5 um, so gp's clamp sat off MD's density. CLG
now takes MD's size from the sizes (`iroprim.blocks.lna_bias`,
`tests/test_bias_cell.py`), and ss -20 C at 1.14 V wakes in 272 ns. The old
core at 1.14 V read 276 ns there (the same bench on a worktree of 41d9bde).
The wake bench's 30 mismatch samples on the resized core are in Bias cell,
section Mismatch, Margins, second attempt.

## The mended start-up and hand-over

With fs transistors and high passives at -20 C the block woke after about
1.2 us, and with ff and tt transistors there not within the window (the
wake bench at the crossings of Crossings). SU1 now follows sn into b, and
b's source and clamp hold bc (section The circuit; Bias cell, section How
it works). The worst of the long and the short sleep at each corner, on
1d6e91f before and on the mended tree after (`signoff sim
signoff/lna.toml wake --samples 0` on 1d6e91f; `signoff run
signoff/lna.toml` and `make crossings` on this page's commit,
2026-12-26):

| corner | t_wake before | t_wake after |
|---|---|---|
| tt 27 C | 156 ns | 156 ns |
| tt -20 C | 180 ns | 180 ns |
| tt 85 C | 194 ns | 196 ns |
| ss 27 C | 220 ns | 222 ns |
| ss -20 C | 260 ns | 264 ns |
| ss 85 C | 262 ns | 262 ns |
| ff 27 C | 160 ns | 160 ns |
| ff -20 C | 180 ns | 180 ns |
| ff 85 C | 92 ns | 92 ns |
| sf 27 C | 232 ns | 232 ns |
| sf -20 C | 276 ns | 276 ns |
| sf 85 C | 150 ns | 200 ns |
| fs 27 C | 210 ns | 210 ns |
| fs -20 C | 156 ns | 156 ns |
| fs 85 C | 184 ns | 184 ns |
| tt, high passives, -20 C | 1000 ns, the window | 332 ns |
| ff, high passives, -20 C | 1000 ns, the window | 306 ns |
| fs, high passives, -20 C | 1000 ns, the window | 396 ns |

At sf 85 C and at the tt and fs crossings the figure is one RF period at
the late one-shot's end, when gp's clamp lets go, 1.08, 1.32 and 1.04 dB
over the final gain. The envelope was back inside its band from 140, 242
and 276 ns. The 30 samples at tt 27 C wake in 144 to 232 ns (152 to
232 ns on b833dce), and every final gain lies within 0.2 dB of its `.ac`
gain, as the measure holds.

## The precharge fault

The fault to plant is the precharge switch removed (the specification,
Acceptance; the architecture, section 6). The design review, DR-6, asks for
a run at every corner without the switch before the fault's entry is
written.

The switch taken out is INJB, the pfet through which the fast start
precharges bc, CC's plate, and so b, the slowest node and the reference's
own. `tests/faults/precharge_removed.patch` deletes INJB from the bias
cell's tables, and the build retypes the schematic and redraws the layout
from them, so the two stay alike. RJB is left hanging from bc.

The run: the patch applied to a copy of the mended tree (SU1 following sn
into b, bc clamped; this page's commit), built, and `signoff sim
signoff/lna.toml wake --samples 0` on its extraction (2026-12-26).

| corner | t_wake, sleep (ns) | t_wake, short sleep (ns) | final gain (dB) | .ac gain (dB) |
|---|---|---|---|---|
| tt_27 | 1000 | 850 | 10.73 | 18.14 |
| tt_m20 | 1000 | 850 | -2.96 | 18.70 |
| tt_85 | 1000 | 850 | 16.30 | 17.49 |
| ss_27 | 1000 | 850 | -0.22 | 18.80 |
| ss_m20 | 1000 | 850 | 2.90 | 19.37 |
| ss_85 | 1000 | 850 | -3.72 | 18.18 |
| ff_27 | 1000 | 850 | 16.94 | 17.26 |
| ff_m20 | 1000 | 850 | 16.45 | 17.78 |
| ff_85 | 690 | 490 | 16.48 | 16.59 |
| sf_27 | 1000 | 850 | 14.95 | 17.96 |
| sf_m20 | 1000 | 850 | 1.09 | 18.48 |
| sf_85 | 1000 | 850 | 16.27 | 17.32 |
| fs_27 | 1000 | 850 | -12.07 | 18.09 |
| fs_m20 | 1000 | 850 | -9.22 | 18.68 |
| fs_85 | 1000 | 850 | 13.77 | 17.41 |

A t_wake of 1000 or 850 ns is the window's length. At those corners the
final envelope was still more than 0.2 dB below the `.ac` gain, by 0.3 to
30 dB (DR-8). Without the switch, CC charges from P2 and the weak SU1
only. The reference is still low when the one-shots end, and the block
misses 500 ns at all 15 corners: by 190 ns at ff 85 C, and by the whole
window at the other 14. The `[[fault]]` entry `precharge_removed` in
`signoff/lna.toml` therefore fails `spec:wake`, and the faults check must
catch it. With SU1 at 4 fingers of 1 x 0.5 um the same fault woke in
322 ns at tt 27 C: the start-up then charged b itself, so SU1 was made as
weak as SU2 (Bias cell, section How it works).

## Not checked

- Wake with fbb_en low. The row is judged in the block's default mode.
- The awake state that the transient reaches after pd falls. Every
  operating point of the benches starts from a first guess (`.nodeset`),
  and the kit's res_xhigh_po body, which falls with the voltage across it
  and goes negative past about 10 V, gives the equations roots with nodes
  at tens of volts (the one-shot node at 11.9 V, RB's middle at -15.5 V,
  both found without the guesses). The bench checks the awake op and the
  `.ac`'s own operating point against the awake root, and the transient's
  initial solution against the asleep windows (iroprim.sim.opcheck). What the
  transient settles to after pd falls is judged only by the measure: an
  `.ac` gain that disagrees with the transient's final gain by 0.2 dB
  prints the failing window length.
