# Sizing of the LNA core

The core is one current-reused stage with shunt resistive feedback
(the architecture, section 1.1). `python -m iroprim.studies.sizing` (`make sizes`)
sizes it from ngspice operating points of single kit devices at each of the
15 corners of the locked limits, and from the stage's equations, which the
module's docstring derives from the small-signal model. It writes
`build/sizes.json` and `build/sizes.spice`. The adopted copies in `design/`
are what the netlists and layouts read, and sign-off's `[[rebuilt]]` check
holds them to a fresh run (DR-5).

## Method

Each device is characterised as one 5 um finger, diode-connected, at 20
current densities from 0.2 to 40 uA/um (`iroprim.studies.devices`). The finger
carries an inner finger's drain and source junctions, as Magic extracts the
RF transistor (half the shared stripe each side: ad 0.825 um2 and pd
5.33 um for nfet_01v8_lvt at L 0.15, 0.75 um2 and 5.3 um for pfet_01v8 at
L 0.18; `iroprim.kit.MosGeometry.junction`). The schematic's fingers carry
the same, so Cdd counts the junctions in the study and in the netlists. A copy held at
the same gate and drain voltages takes the AC drives, so gm, gds, Cgg, Cgd
and Cdd come apart as y-parameters at 0.5 GHz. The diode's own drain noise
gives gamma. At 5 uA/um and tt 27 C, gamma reads 1.6 to 1.7 for
nfet_01v8_lvt and 1.1 to 1.3 for pfet_01v8. The tables are cached under
`build/devices/`.

The stage model is evaluated with every capacitance in place: CIN, CCP, RB
to the mirror diode, each device's capacitances, the layout's wiring and the
200 fF load. The wiring comes from Magic's extraction of `lna_core` (C
only): rfout carried 392 fF to every net but x at MN 80 and MP 160 fingers,
so the study counts 1.63 fF per finger of MN and MP; x carried 407 fF, most
of it CIN's bottom plate, which the study does not resize; 14.6 fF runs
from x to rfout. `tests/test_core_layout.py` holds the allowance to the
extraction of the chosen core within 30 %. Four
nodal equations are solved at each frequency of the 10 MHz grid for the
pin-to-pin gain, S11 and the noise factor (the source at 290 K, every other
resistor at the corner's temperature). With the capacitances set to zero the
solution reduces to the closed forms of the docstring, and
`tests/test_sizing.py` holds the two together.

Every res_xhigh_po (RF, RB and the reference's resistor) takes the corner's
sheet resistance and, at the corner's temperature, the body's tc1 and tc2
from the kit's model file (R2-3). At -20 and 85 C a 0p69 unit of 20 um reads
70.4 and 54.4 kohm, against 63.1 kohm at every temperature in ngspice
without the correction. MiM values take the corner's camimc and cpmimc.

The stage current is N times the mirror diode's. The diode is a pfet_01v8 of
MP's length in MP's n-well (DR-3), and an nfet_01v8_lvt sink of L 0.5 um
pulls the reference current out of it. Two reference laws are compared
(DR-1):

- constant-gm: a beta multiplier of nfet_01v8_lvt, W and 4W, whose current
  solves Vgs(I/W) - Vgs(I/4W) = I R;
- resistor-defined: a threshold reference whose current solves
  Vgs(I/W) = I R.

R is set so that the stage draws the candidate's current at tt 27 C, and RF
so that Re(Zin) is 50 ohm there at 0.5 GHz. The bias cell's own branches
beside the diode are counted as the drawn cell has them (Bias cell, section Devices;
`iroprim.studies.sizing.BIAS_BRANCHES`): P0, P2, P3 and M3 at M1's current, P1 and
P4 at three times it, 10/12 of the diode's current in all. The study
counted 5/12 until the chain was sized for matching (five branches, without
P4, at the chain's old ratios); rerun with 10/12 it chose the same
candidate.

## The study

The grid holds both laws, MP and its diode at L 0.15, 0.18 and 0.25 um,
forward body bias of 0 or 0.4 V on MP's n-well (vnp) and on MN's p-well
(vpw), MN of 30, 40, 60 or 80 fingers, MP of 60, 80, 120 or 160 fingers,
and 1.5 to 1.9 mA of stage current at tt 27 C in steps of 0.05 mA: 3456
candidates. A candidate must hold, at every corner, before extraction:

| condition | bound |
|---|---|
| total supply current | at most 2.8 mA |
| gain, 0.4-1.0 GHz | at least 15.5 dB |
| S11, 0.4-1.0 GHz | at most -11 dB |
| NF, 0.4-1.0 GHz | at most 4.8 dB |
| gp, so that the reference's sink stays saturated (R2-2) | at least 0.2 V |
| MP's source-drain voltage over its Vdsat (DR-4) | at least 0.15 V |
| MP off, 1.2 V across, at ff 85 C | at most 5 uA |

The architecture (section 1.4) holds 0.5 dB of gain and 1 dB of S11 for
extraction; the NF budget is the limit itself, 5 dB. The first extraction
of a 40 and 60 finger candidate read 5.12 dB against the study's 4.94 dB at
sf 85 C, so the study holds 0.2 dB of NF for extraction too.

The chosen candidate is in the block's default mode, forward body bias on
(vnp 0.4 V below vdd and vpw 0.4 V, the bias cell's generators); the other
settings stand in the table for comparison. Among those candidates, the one
that meets most conditions is chosen, then the one with the largest least
margin, each margin scaled by its bound. The table gives the best candidate
of each law, length and body-bias setting, with the worst figure over the
corners and where it falls. It comes from `make sizes` on 2026-12-24,
the rerun with the bias cell's ten branches (`build/sizing.md`).

| law | MP L (um) | vnp below vdd (V) | vpw (V) | MN, MP fingers | stage at tt (mA) | idd max (mA) | gain min (dB) | S11 max (dB) | NF max (dB) | gp min (V) | MP margin min (V) | MP leak ff_85 (uA) | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| constant_gm | 0.15 | 0 | 0 | 30, 60 | 1.9 | | | | | | | | not evaluated: mn_l0p15_fbb0: 40.4 uA/um is outside the table (0.2 to 40) |
| constant_gm | 0.15 | 0 | 0.4 | 40, 80 | 1.9 | 4.31 (ff_85) | 13.31 (sf_m20) | -10.12 (sf_m20) | 4.20 (ss_85) | 0.21 (sf_m20) | 0.24 (fs_85) | 2.6 | supply current 4.31 mA at ff_85 (over 2.8); gain 13.3 dB at sf_m20 (under 15.5); S11 -10.1 dB at sf_m20 (over -11) |
| constant_gm | 0.15 | 0.4 | 0 | 40, 60 | 1.9 | 4.33 (fs_85) | 13.82 (ff_m20) | -11.00 (sf_m20) | 4.37 (ss_85) | 0.30 (sf_m20) | 0.16 (fs_85) | 1.95 | supply current 4.33 mA at fs_85 (over 2.8); gain 13.8 dB at ff_m20 (under 15.5) |
| constant_gm | 0.15 | 0.4 | 0.4 | 40, 60 | 1.9 | 4.21 (ff_85) | 13.90 (sf_m20) | -11.13 (sf_m20) | 4.56 (ss_85) | 0.30 (sf_m20) | 0.22 (fs_85) | 1.95 | supply current 4.21 mA at ff_85 (over 2.8); gain 13.9 dB at sf_m20 (under 15.5) |
| constant_gm | 0.18 | 0 | 0 | 40, 80 | 1.75 | 3.59 (fs_85) | 15.60 (sf_m20) | -9.99 (sf_m20) | 4.06 (ss_85) | 0.13 (sf_m20) | 0.22 (fs_85) | 0.0254 | supply current 3.59 mA at fs_85 (over 2.8); S11 -9.99 dB at sf_m20 (over -11); gp 0.131 V at sf_m20 (under 0.2) |
| constant_gm | 0.18 | 0 | 0.4 | 30, 80 | 1.75 | 3.54 (fs_85) | 15.54 (sf_m20) | -10.05 (sf_m20) | 4.35 (ss_85) | 0.13 (sf_m20) | 0.24 (fs_85) | 0.0254 | supply current 3.54 mA at fs_85 (over 2.8); S11 -10 dB at sf_m20 (over -11); gp 0.132 V at sf_m20 (under 0.2) |
| constant_gm | 0.18 | 0.4 | 0 | 40, 60 | 1.7 | 3.53 (fs_85) | 15.54 (sf_m20) | -10.52 (sf_m20) | 4.44 (ss_85) | 0.23 (sf_m20) | 0.19 (fs_85) | 0.0191 | supply current 3.53 mA at fs_85 (over 2.8); S11 -10.5 dB at sf_m20 (over -11) |
| constant_gm | 0.18 | 0.4 | 0.4 | 40, 60 | 1.75 | 3.61 (fs_85) | 15.61 (sf_m20) | -10.35 (sf_m20) | 4.52 (ss_85) | 0.23 (sf_m20) | 0.23 (fs_85) | 0.0191 | supply current 3.61 mA at fs_85 (over 2.8); S11 -10.4 dB at sf_m20 (over -11) |
| constant_gm | 0.25 | 0 | 0 | 30, 120 | 1.8 | 3.33 (fs_85) | 15.60 (sf_m20) | -8.95 (ss_m20) | 4.34 (ss_85) | 0.06 (sf_m20) | 0.23 (fs_85) | 0.000311 | supply current 3.33 mA at fs_85 (over 2.8); S11 -8.95 dB at ss_m20 (over -11); gp 0.0622 V at sf_m20 (under 0.2) |
| constant_gm | 0.25 | 0 | 0.4 | 30, 120 | 1.9 | 3.51 (fs_85) | 15.86 (sf_m20) | -8.79 (ss_m20) | 4.33 (ss_85) | 0.06 (sf_m20) | 0.27 (fs_85) | 0.000311 | supply current 3.51 mA at fs_85 (over 2.8); S11 -8.79 dB at ss_m20 (over -11); gp 0.0597 V at sf_m20 (under 0.2) |
| constant_gm | 0.25 | 0.4 | 0 | 80, 160 | 1.55 | 2.74 (ff_85) | 12.47 (ss_m20) | -7.27 (ss_m20) | 4.75 (ss_85) | 0.22 (sf_m20) | 0.35 (fs_85) | 0.000415 | gain 12.5 dB at ss_m20 (under 15.5); S11 -7.27 dB at ss_m20 (over -11) |
| constant_gm | 0.25 | 0.4 | 0.4 | 30, 60 | 1.8 | 3.66 (fs_85) | 16.10 (sf_m20) | -10.07 (ss_m20) | 4.76 (ss_85) | 0.13 (sf_m20) | 0.19 (fs_85) | 0.000156 | supply current 3.66 mA at fs_85 (over 2.8); S11 -10.1 dB at ss_m20 (over -11); gp 0.133 V at sf_m20 (under 0.2) |
| resistor | 0.15 | 0 | 0 | 80, 80 | 1.5 | 2.73 (fs_85) | 12.08 (sf_m20) | -9.64 (sf_m20) | 4.78 (sf_85) | 0.21 (ss_m20) | 0.32 (fs_85) | 2.6 | gain 12.1 dB at sf_m20 (under 15.5); S11 -9.64 dB at sf_m20 (over -11) |
| resistor | 0.15 | 0 | 0.4 | 40, 80 | 1.8 | 3.20 (fs_85) | 13.69 (ff_m20) | -11.36 (sf_m20) | 4.74 (sf_85) | 0.20 (ss_m20) | 0.30 (fs_85) | 2.6 | supply current 3.2 mA at fs_85 (over 2.8); gain 13.7 dB at ff_m20 (under 15.5) |
| resistor | 0.15 | 0.4 | 0 | 80, 60 | 1.9 | 3.28 (fs_85) | 14.62 (sf_m20) | -11.38 (sf_m20) | 4.39 (sf_85) | 0.28 (ss_m20) | 0.26 (fs_85) | 1.95 | supply current 3.28 mA at fs_85 (over 2.8); gain 14.6 dB at sf_m20 (under 15.5) |
| resistor | 0.15 | 0.4 | 0.4 | 80, 60 | 1.9 | 3.21 (fs_85) | 14.46 (sf_m20) | -11.49 (sf_m20) | 4.60 (sf_85) | 0.29 (ss_m20) | 0.32 (fs_85) | 1.95 | supply current 3.21 mA at fs_85 (over 2.8); gain 14.5 dB at sf_m20 (under 15.5) |
| resistor | 0.18 | 0 | 0 | 40, 80 | 1.6 | 2.61 (fs_85) | 15.50 (sf_85) | -11.22 (sf_m20) | 4.73 (sf_85) | 0.13 (sf_m20) | 0.27 (fs_85) | 0.0254 | gp 0.125 V at sf_m20 (under 0.2) |
| resistor | 0.18 | 0 | 0.4 | 40, 80 | 1.7 | 2.75 (fs_85) | 15.67 (sf_85) | -11.16 (sf_m20) | 4.69 (sf_85) | 0.12 (sf_m20) | 0.31 (fs_85) | 0.0254 | gp 0.123 V at sf_m20 (under 0.2) |
| resistor | 0.18 | 0.4 | 0 | 60, 60 | 1.7 | 2.75 (fs_85) | 15.67 (sf_85) | -11.78 (sf_m20) | 4.68 (sf_85) | 0.21 (sf_m20) | 0.26 (fs_85) | 0.0191 | none |
| resistor | 0.18 | 0.4 | 0.4 | 40, 80 | 1.8 | 2.84 (fs_85) | 15.60 (sf_85) | -11.33 (sf_m20) | 4.79 (sf_85) | 0.23 (sf_m20) | 0.30 (fs_85) | 0.0254 | supply current 2.84 mA at fs_85 (over 2.8) |
| resistor | 0.25 | 0 | 0 | 40, 80 | 1.7 | 2.65 (fs_85) | 16.03 (sf_85) | -11.10 (sf_m20) | 4.75 (sf_85) | 0.03 (sf_m20) | 0.25 (fs_85) | 0.000207 | gp 0.0256 V at sf_m20 (under 0.2) |
| resistor | 0.25 | 0 | 0.4 | 60, 60 | 1.7 | 2.70 (fs_85) | 15.70 (sf_85) | -11.24 (sf_m20) | 4.80 (sf_85) | 0.00 (sf_m20) | 0.30 (fs_85) | 0.000156 | gp 0.00265 V at sf_m20 (under 0.2) |
| resistor | 0.25 | 0.4 | 0 | 80, 60 | 1.75 | 2.77 (fs_85) | 15.59 (sf_85) | -11.17 (sf_m20) | 4.64 (sf_85) | 0.12 (sf_m20) | 0.27 (fs_85) | 0.000156 | gp 0.118 V at sf_m20 (under 0.2) |
| resistor | 0.25 | 0.4 | 0.4 | 30, 80 | 1.8 | 2.78 (fs_85) | 15.63 (sf_85) | -11.00 (sf_m20) | 5.11 (sf_85) | 0.14 (sf_m20) | 0.28 (fs_85) | 0.000207 | NF 5.11 dB at sf_85 (over 4.8); gp 0.142 V at sf_m20 (under 0.2) |

What the table shows:

- At L 0.15 um, MP leaks 1.95 to 2.6 uA at ff 85 C on its own, and the
  shortest MP's low output resistance costs gain. No candidate at L 0.15
  meets the gain condition.
- Without forward body bias on the PMOS, gp falls under 0.2 V at sf -20 C
  (0.00 to 0.13 V). Body bias of 0.4 V on the n-well of MP and its diode
  raises gp by about 0.1 V (R2-2).
- The constant-gm law spreads the supply current most: its best candidates
  draw 3.3 to 4.3 mA at a fast 85 C corner, all but one over 2.8 mA. The
  resistor-defined law spreads less, because the falling threshold and the
  falling R partly cancel.
- With junctions and wiring counted, the wide devices of the first study
  (MN 80, MP 160 fingers) lose their gain to the output node's capacitance:
  MN 40 and MP 80 fingers at 1.8 mA reach 15.60 dB at sf 85 C, where the
  grid's 80 and 160 finger candidate at 1.5 mA, the first study's choice,
  reads 11.9 dB.
- In the default mode no candidate meets every condition. The chosen one
  misses the study's 2.8 mA by 0.04 mA (2.84 mA predicted at fs 85 C,
  inside the 3 mA limit); 0.05 mA less stage current loses 0.2 dB of gain
  and misses the 15.5 dB condition instead. Without body bias on MN (vpw 0),
  MN 60 and MP 60 fingers meet every condition, but that is not the mode
  the rows are signed off in.

## The chosen design

Resistor-defined law, MP and its diode at L 0.18 um with vnp 0.4 V below
vdd, vpw 0.4 V, 1.8 mA of stage current at tt 27 C.

| role | device | size |
|---|---|---|
| MN | nfet_01v8_lvt in deep n-well | 40 fingers of 5 um, L 0.15 um |
| MP | pfet_01v8 | 80 fingers of 5 um, L 0.18 um |
| mirror diode | pfet_01v8, MP's n-well | 2 fingers of 5 um, L 0.18 um (1:40) |
| reference sink | nfet_01v8_lvt | 2 fingers of 5 um, L 0.5 um |
| reference resistor | res_xhigh_po | 12.7 kohm at the typical sheet and 25 C |
| RF | res_xhigh_po, 4 units of 2.85 x 2.54 um in parallel | 464 ohm at tt 27 C |
| RB | res_xhigh_po, 2 units of 0.69 x 1.54 um in series | 10.0 kohm at tt 27 C |
| CIN | cap_mim_m3_1, 5 x 5 units of 30 x 30 um | 45.6 pF |
| CCP | cap_mim_m3_1, 3 x 2 units of 30 x 27.5 um | 10.0 pF |

Worst predicted figures over the 15 corners, before extraction, wiring
counted (`make sizes`, 2026-12-24, the rerun with ten branches):

| figure | worst | corner | condition |
|---|---|---|---|
| supply current | 2.84 mA | fs 85 C | at most 2.8 mA |
| gain, 0.4-1.0 GHz | 15.60 dB | sf 85 C | at least 15.5 dB |
| S11, 0.4-1.0 GHz | -11.33 dB | sf -20 C | at most -11 dB |
| NF, 0.4-1.0 GHz | 4.79 dB | sf 85 C | at most 4.8 dB (stretch 3.5 dB) |
| gp | 0.232 V | sf -20 C | at least 0.2 V |
| sink's margin over Vdsat | 0.134 V | sf -20 C | |
| MP's margin over Vdsat | 0.303 V | fs 85 C | at least 0.15 V |

The NF stretch row (3.5 dB) is met only at three -20 C corners.

## After extraction

`signoff run signoff/lna.toml` (spec check, in `.ci/run` on a clean clone
of 365cc0e, 2026-12-25; the corners read the same on c8fcf89) ran
the rf and ac benches on Magic's extraction of the whole block `lna`, bias
cell included, at the 15 corners and 30 mismatch samples at tt 27 C. The
bias cell's chain was sized for matching and its reference resistor made
3.5 % shorter than the law's (Bias cell, section Mismatch), so every
current runs about 3.5 % over the study's. Worst figures:

| row | after extraction | corner | study's prediction there | limit |
|---|---|---|---|---|
| gain | 15.20 dB | sf 85 C | 15.60 dB | at least 15 dB |
| S11 | -10.83 dB | sf -20 C | -11.33 dB | at most -10 dB |
| NF | 4.94 dB | sf 85 C | 4.79 dB | at most 5 dB |
| supply current | 2.96 mA | fs 85 C | 2.84 mA | at most 3 mA |
| power-down current | 1.03 uA | ff 85 C | | at most 5 uA |
| gain, 30 samples | 15.80 dB least | | | at least 15 dB |
| S11, 30 samples | -14.79 dB worst | | | at most -10 dB |
| NF, 30 samples | 4.18 dB worst | | | at most 5 dB |
| supply current, 30 samples | 2.28 mA most | | | at most 3 mA |

Extraction took 0.40 dB of gain and 0.50 dB of S11 from the study's
predictions at their worst corners, inside the study's 0.5 and 1 dB
allowances, and added 0.15 dB of NF at sf 85 C, under its 0.2 dB. The
margins left, 0.20 dB of gain and 0.06 dB of NF at sf 85 C and 0.04 mA of
supply current at fs 85 C, miss the architecture's targets of section 1.5
(Bias cell, section Mismatch, Margins; iroprim:margin:extraction).

## Against the transistor-level bench

The study bench (`xschem/tb_core_study.sch`, netlisted to
`benches/core_study.spice`) drives the core's schematic netlist
(`netlist/lna_core.spice`) from the mirror diode and the sink. An ideal
current at the bench's root sets the law's predicted reference current at
each corner; vpw and vnp come from bench sources. These are the bench's only
ideal sources. Every res_xhigh_po in the bench carries the correcting element
of `iroprim.sim.resmodel`: its body's thermal noise restored and its resistance
brought to the model's tc at the bench's temperature (DR-7, R2-3). The
source resistor's noise is held at 290 K. ngspice 45 takes a resistor's
noise temperature as its `temp` in degrees C plus TNOM in kelvin, so the
bench gives it `temp=-10.15`, and a test holds it there.

`python -m iroprim.studies.sizing --bench design/sizes.json` (`make study`) ran the
bench at the 15 corners (2026-12-24, `build/core_study.txt`). The schematic
has the junctions but no wiring, so its gain lies above the prediction.
Worst figures over the corners, bench beside prediction:

| figure | bench | prediction | corner |
|---|---|---|---|
| gain min, 0.4-1.0 GHz | 16.52 dB (ff 85 C) | 15.60 dB (sf 85 C) | |
| S11 max, 0.4-1.0 GHz | -13.45 dB | -11.33 dB | sf -20 C |
| NF max, 0.4-1.0 GHz | 4.69 dB | 4.79 dB | sf 85 C |
| gp | 0.241 V | 0.232 V | sf -20 C |
| supply current | 2.85 mA | 2.81 mA | fs 85 C |

`tests/test_sizing.py` holds the prediction to the bench at tt 27 C:
Rin within 15 %, gain within 1.5 dB and NF within 1 dB.

## What this leaves open

- The margins after extraction are thin: 0.20 dB of gain and 0.06 dB of
  NF at sf 85 C, 0.83 dB of S11 at sf -20 C and 0.04 mA of supply current
  at fs 85 C. The output node's wiring, most of it the devices' own drain
  and source combs, sets the gain (Bias cell, section Mismatch).
- The study assumes vnp 0.4 V below vdd; the bias cell holds it 0.56 to
  0.78 V below (Bias cell, section Study). The rows after extraction run on the real
  generator, the study does not.
- The reference resistor's spread (sheet and tc) sets the supply current's
  spread, 1.39 to 2.96 mA over the corners after extraction. A resistor with
  the opposite tc would let the stage run hotter at the slow corners. The
  kit's res_xhigh_po is the only resistor this study used.
