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

In the block's default mode (forward body bias on) the chosen core is
judged at the wells that the bias cell's generators make at each corner,
read from the bias study of the adopted block (`make bias-study`, which
writes `build/bias_study.json`). The device tables then carry MN at that
corner's vpw and MP at its vnp, and a corner missing from the bias study
stops the study. The search over the grid below still runs the default
mode at 0.4 V on both wells, the level it chose the built core at (see
What this leaves open).

| corner | vpw (V) | vnp (V) | vnp below vdd (V) |
|---|---|---|---|
| tt 27 C | 0.413 | 0.514 | 0.686 |
| tt -20 C | 0.434 | 0.422 | 0.778 |
| tt 85 C | 0.385 | 0.634 | 0.566 |
| ss 27 C | 0.427 | 0.517 | 0.683 |
| ss -20 C | 0.448 | 0.424 | 0.776 |
| ss 85 C | 0.397 | 0.638 | 0.562 |
| ff 27 C | 0.400 | 0.510 | 0.690 |
| ff -20 C | 0.422 | 0.419 | 0.781 |
| ff 85 C | 0.374 | 0.630 | 0.570 |
| sf 27 C | 0.379 | 0.521 | 0.679 |
| sf -20 C | 0.402 | 0.426 | 0.774 |
| sf 85 C | 0.352 | 0.644 | 0.556 |
| fs 27 C | 0.448 | 0.507 | 0.693 |
| fs -20 C | 0.468 | 0.418 | 0.782 |
| fs 85 C | 0.418 | 0.625 | 0.575 |

The wells come from the bias study on 6f077c4 (2026-12-25, the schematics).
MP's n-well sits 0.56 to 0.78 V below vdd, against the 0.4 V assumed
before, so the predicted gp rose from 0.36 to 0.49 V at tt 27 C and now
meets the study bench's 0.489 V there.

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

## The layout's levers

The grid chooses from the equations, which count the layout only as the
first study's wiring constants. From the grid's choice (MN 40 and MP 80
fingers of 5 um, 1.8 mA at tt 27 C, RF 2.54 um, CIN 5 x 5) the study then
moves the layout's levers on the block's rf bench: the schematic, its core
written from the role cells at the point's sizes, MD narrowed with MP, and
the layout's capacitance model (`design/parasitics.json`) added as
capacitors, at sf 85, ff 85, sf -20 and fs 85 C, the corners that price the
levers (section Levers). The steps are:

| lever | steps |
|---|---|
| MN's fingers | 30, 40, 50, 60 |
| MP's and MD's finger width (um) | 5, 4.5, 4 |
| RF's length over the equations' RF | 0.95, 1, 1.05, 1.1, 1.15 |
| CIN's rows of 5 units | 3, 4, 5 |

Each round tries every point one step of one lever away and keeps the one
that raises the least margin of gain, S11 and NF most, each margin as its
share of the architecture's target over the limit (section 1.5: 0.5 dB of
gain, 1 dB of S11, 0.4 dB of NF), so that 1 means every target is met. The
supply current is the law's to set (the architecture, section 1.6, step
4), so a point may draw no more than the grid's choice at any of the four
corners, give or take 0.01 mA, a twentieth of the current's margin; a point
over it counts as no better.
The search stops where no step helps or after six rounds. `make sizes` on
the tree committed as 1cf3a95 (2026-12-25) tried 32 points; five rounds each took
a step, and the sixth found none that helps (`build/sizing.md` lists every
point). It stopped at MN 50 fingers, MP's and MD's fingers 4.5 um wide, RF
5 % longer (2.67 um) and CIN at 15 units, with a least margin of 0.518
against 0.121 at the grid's choice. The steps it took, on the schematic
with the model recalibrated on the redrawn block:

| point | gain sf 85 C (dB) | NF sf 85 C (dB) | gain ff 85 C (dB) | S11 sf -20 C (dB) | supply current fs 85 C (mA) | least margin |
|---|---|---|---|---|---|---|
| the grid's choice: MN 40, 5 um, RF x 1, CIN 5 x 5 | 15.190 | 4.952 | 15.394 | -10.541 | 2.992 | 0.121 |
| CIN 5 x 4 | 15.189 | 4.934 | 15.387 | -10.632 | 2.992 | 0.165 |
| CIN 5 x 3 | 15.186 | 4.930 | 15.369 | -10.679 | 2.992 | 0.175 |
| RF x 1.05 | 15.307 | 4.871 | 15.515 | -10.200 | 2.992 | 0.200 |
| MP and MD at 4.5 um | 15.393 | 4.898 | 15.541 | -10.434 | 2.975 | 0.254 |
| MN 50 | 15.370 | 4.793 | 15.625 | -10.533 | 2.992 | 0.518 |

The least margin of each row is the NF at sf 85 C or S11 at sf -20 C,
whichever is less; the gain at sf 85 C is never the least. MN at 50
fingers on MP's 5 um fingers draws 3.009 mA at fs 85 C, 0.017 mA over the
grid's choice, and the cap keeps it out until MP's narrower fingers have
given the current back: more MN width lowers out, and MP's longer
source-drain voltage raises its current through its output conductance.
MN at 60 fingers draws 3.005 mA with MP at 4.5 um, again over. The same
search with the coefficients of 6f077c4, run on the working tree of this
change before its tracks were redrawn (`python -m iroprim.studies.sizing`,
2026-12-25), stopped at the same point. CIN's turn (its bottom plate on rfin, R4-3) is not a step of
the search, because the layout generator does not draw it; the lever table
prices it at 0.05 dB of gain and 0.15 dB of S11.

## The chosen design

Resistor-defined law, MP and its diode at L 0.18 um with vnp 0.4 V below
vdd, vpw 0.4 V, the reference resistor and the grid's 1.8 mA of stage
current at tt 27 C, then the layout's levers above.

| role | device | size (before this pass) |
|---|---|---|
| MN | nfet_01v8_lvt in deep n-well | 50 fingers of 5 um, L 0.15 um (40 fingers) |
| MP | pfet_01v8 | 80 fingers of 4.5 um, L 0.18 um (80 of 5 um) |
| mirror diode MD | pfet_01v8, MP's n-well voltage | 2 fingers of 4.5 um, L 0.18 um, 1:40 (2 of 5 um) |
| reference sink | nfet_01v8_lvt | 2 fingers of 5 um, L 0.5 um |
| reference resistor | res_xhigh_po | 12.7 kohm at the typical sheet and 25 C |
| RF | res_xhigh_po, 4 units of 2.85 x 2.67 um in parallel | 487 ohm at tt 27 C (2.54 um, 464 ohm) |
| RB | res_xhigh_po, 2 units of 0.69 x 1.54 um in series | 10.0 kohm at tt 27 C |
| CIN | cap_mim_m3_1, 5 x 3 units of 30 x 30 um | 27.3 pF (5 x 5, 45.6 pF) |
| CCP | cap_mim_m3_1, 3 x 2 units of 30 x 27.5 um | 10.0 pF |

MD takes the sizes' mirror diode (`devices.diode` in `design/sizes.json`),
so the bias cell's schematic and layout follow MP's finger width
(`iroprim.blocks.lna_bias.mirror_diode`). The equations see MP and MD by
their total widths.

Worst predicted figures over the 15 corners, from the equations, before
extraction, wiring counted by the equations' constants, at the generators'
wells (`make sizes` on 1cf3a95, 2026-12-25), beside the
grid's choice as 6f077c4 judged it there:

| figure | worst, chosen | corner | worst, the grid's choice | condition |
|---|---|---|---|---|
| supply current | 2.93 mA | fs 85 C | 2.92 mA | at most 2.8 mA |
| gain, 0.4-1.0 GHz | 15.63 dB | sf 85 C | 15.54 dB | at least 15.5 dB |
| S11, 0.4-1.0 GHz | -10.40 dB | sf -20 C | -10.81 dB | at most -11 dB |
| NF, 0.4-1.0 GHz | 4.79 dB | sf 85 C | 4.87 dB | at most 4.8 dB (stretch 3.5 dB) |
| gp | 0.420 V | sf -20 C | 0.431 V | at least 0.2 V |
| sink's margin over Vdsat | 0.307 V | sf 85 C | 0.320 V | |
| MP's margin over Vdsat | 0.305 V | fs 85 C | 0.299 V | at least 0.15 V |

The equations now miss two of the study's conditions, the supply current at
fs 85 C and S11 at sf -20 C; the rf bench with the model, which the levers
were chosen on, is the study's figure for the candidate (section The
schematic with the model beside the extraction).

## After extraction

`signoff run signoff/lna.toml` (on the tree committed as 1cf3a95,
2026-12-25, SIGNOFF PASS) ran the rf and ac benches on Magic's extraction
of the whole block `lna`, bias cell included, at the 15 corners and 30
mismatch samples at tt 27 C. Worst figures, beside the equations' and the
schematic with the model's predictions at the same corner, and the first
attempt's core (365cc0e, the clean clone of the README's earlier CI run):

| row | after extraction | corner | equations | schematic with the model | first attempt's core | limit |
|---|---|---|---|---|---|---|
| gain | 15.40 dB | sf 85 C | 15.63 dB | 15.37 dB | 15.20 dB | at least 15 dB |
| S11 | -10.74 dB | sf -20 C | -10.40 dB | -10.53 dB | -10.83 dB | at most -10 dB |
| NF | 4.79 dB | sf 85 C | 4.79 dB | 4.79 dB | 4.94 dB | at most 5 dB |
| supply current | 2.97 mA | fs 85 C | 2.93 mA | 2.99 mA | 2.96 mA | at most 3 mA |
| power-down current | 1.03 uA | ff 85 C | | | 1.03 uA | at most 5 uA |
| gain, 30 samples at tt 27 C | 16.24 dB least | | | | 15.80 dB | at least 15 dB |
| S11, 30 samples at tt 27 C | -15.13 dB worst | | | | -14.79 dB | at most -10 dB |
| NF, 30 samples at tt 27 C | 3.93 dB worst | | | | 4.18 dB | at most 5 dB |
| supply current, 30 samples at tt 27 C | 2.26 mA most | | | | 2.28 mA | at most 3 mA |

The schematic with the model, which the levers were chosen on, reads the
extraction within 0.03 dB of gain and 0.01 dB of NF at sf 85 C and 0.02 mA
of supply current at fs 85 C, and 0.21 dB pessimistic on S11 at sf -20 C.
The equations, which count the layout by the first study's constants, read
0.23 dB optimistic on gain. The margins left, 0.40 dB of gain and 0.21 dB
of NF at sf 85 C, 0.74 dB of S11 at sf -20 C and 0.03 mA of supply current
at fs 85 C, still miss the architecture's targets of section 1.5 (Bias
cell, section Mismatch, Margins, second attempt; iroprim:margin:extraction).

## The layout's capacitance

`python -m iroprim.studies.parasitics calibrate` (`make parasitics`) models
the capacitance that the layout adds on rfout, x, gp, rfin and vbp. Each of
the core's parts is drawn alone by its primitive and extracted flat, with
the commands of sign-off's own extraction (C only, no threshold): MN and MP
at the built size, at half the fingers and at 4 um fingers, CIN and CCP at
two array sizes, RF and RB as built. Each pin pair then splits into a fixed
part, a part per finger and a part per um of finger width (MN, MP), or a
part per unit (CIN, CCP). What the core's extraction adds over its parts is
the core's wiring, and what sign-off's extraction of `lna` adds over the
core, the bias cell and the decoupling is the block's wiring. The
wiring is kept per net pair and scaled by each net's track length
(`LnaCoreLayout.track_lengths`: rfout 56 um, x 94 um, gp 33 um, vbp 4 um
in the core as redrawn by this change; 73, 96, 45 and 4 um before). A probe of a MIM unit over a 20 x 2 um strip of metal 1 and
one of metal 2 prices a plate over wiring: 0.060 fF/um2 from metal 1 and
0.133 fF/um2 from metal 2 to the bottom plate. No plate of the built block
stands over wiring, so that term is zero today.

The coefficients are in `design/parasitics.json`, written by the
generator named in its first key, and sign-off's `rebuilt` check holds it
to a fresh calibration. The sizing study reads that file. The terms that
set the RF nets, recalibrated on the redrawn block (`make parasitics`,
2026-12-25; the first calibration, on 6f077c4, in brackets where it
differs):

| part | pin pair | fixed (fF) | per finger (fF) | per finger and um of width (fF) |
|---|---|---|---|---|
| MN | drain to source | -0.02 | 0.020 | 0.277 |
| MN | drain to gate | -0.03 | 0.083 | 0.015 |
| MP | drain to source | -0.02 | 0.014 (0.019) | 0.277 (0.276) |
| MP | drain to gate | -0.03 | 0.079 | 0.018 |
| CIN | bottom plate to substrate | 9.5 (10.1) | 13.7 (13.6) a unit | |
| CIN | top plate to bottom plate, wiring | -28.3 (-23.0) | 90.8 (90.2) a unit | |
| CCP | bottom plate to substrate | 5.7 | 13.0 a unit | |

Each net by where the model finds it, fF, on the redrawn block, with the
block of 6f077c4 in brackets:

| net | MN | MP | RF | RB | CIN | CCP | core wiring | block wiring | bias cell and decoupling |
|---|---|---|---|---|---|---|---|---|---|
| rfout | 81.2 (65.0) | 118.7 (130.3) | 3.8 | 0.0 | 0.0 | 0.0 | 7.1 (10.0) | 0.4 (0.8) | 0.0 |
| x | 26.6 (21.9) | 0.0 | 3.8 | 0.0 | 1548.0 (2582.1) | 497.6 | 9.0 (9.6) | 0.6 | 0.0 |
| gp | 0.0 | 41.1 (42.7) | 0.0 | 0.9 | 0.0 | 564.5 | 4.3 (5.2) | 20.1 (20.2) | 34.5 |
| rfin | 0.0 | 0.0 | 0.0 | 0.0 | 1362.9 (2267.0) | 0.0 | 0.0 | 0.0 | 0.0 |
| vbp | 0.0 | 0.0 | 0.0 | 0.9 | 0.0 | 0.0 | 0.5 | 35.4 | 62.0 (62.6) |

So 200 of rfout's 211 fF sit inside MN and MP, almost all of it the
metal-2 drain and source combs side by side (0.28 fF per um of finger
width in both devices). The output track adds 7 fF, 10 fF before it was
shortened. MN's 10 more fingers add 16 fF and MP's narrower fingers take
12 fF off, so rfout's total is 1.4 fF over the old block's; the gain the
resizing bought comes from the gm and RF, not from less capacitance. The
1.4 pF from rfin to x is Magic's count of CIN's metal-4 straps over its own
bottom plate (README, Resistor and capacitor arrays).

On the extraction it was calibrated on (sign-off's extraction of the
redrawn block, and again of the folded block on b833dce), the model gives
every net to 0.0 %, because the wiring terms take what the parts leave.
Three parts were held out of the fits and extracted too: MN at 38 fingers,
MP at 60 of 4.5 um and CIN at 4 x 5 units. Each pin of MN and MP lies
within 0.02 % of the fit (0.013 % on MN's substrate pin), and CIN's
within 1.8 % (its substrate pin; 0.5 % on 6f077c4, when CIN was fitted at
5 x 5 and 3 x 3 around it, where now 4 x 5 lies outside the fit's 5 x 3 and
3 x 3). The tests
hold the model within 10 % of the calibration per net, of the held-out
parts, and of a fresh `signoff extract signoff/lna.toml lna` of the tree
under test (`tests/test_parasitics.py`), so a layout change that the model
does not follow fails CI until it is recalibrated.

## The schematic with the model beside the extraction

For the chosen core the study's gain, S11, NF and supply current come from
the block's rf bench on the schematic with the modelled capacitance added
as capacitors in the block's subcircuit (`make sizes`; the equations stay
for the search). The only difference from the extraction is then the
model, with the devices' own junctions as the schematic carries them.
`python -m iroprim.studies.parasitics bench` (`make model-bench`) runs the
rf bench in plain ngspice at sf 85, ff 85 and fs 85 C on the bare
schematic, on the schematic with the model, and on sign-off's extraction
(6f077c4, 2026-12-25):

| corner | figure | schematic | schematic with the model | extraction | model less extraction | bound |
|---|---|---|---|---|---|---|
| sf 85 C | gain (dB) | 16.475 | 15.175 | 15.204 | -0.029 | 0.1 |
| sf 85 C | NF (dB) | 4.680 | 4.948 | 4.943 | +0.006 | 0.1 |
| sf 85 C | S11 (dB) | -19.122 | -13.721 | -13.762 | +0.041 | 0.5 |
| sf 85 C | supply current (mA) | 1.887 | 1.887 | 1.875 | +0.012 | |
| ff 85 C | gain (dB) | 16.216 | 15.385 | 15.425 | -0.040 | 0.1 |
| ff 85 C | NF (dB) | 4.286 | 4.520 | 4.518 | +0.002 | 0.1 |
| ff 85 C | S11 (dB) | -18.728 | -19.093 | -19.067 | -0.026 | 0.5 |
| ff 85 C | supply current (mA) | 2.700 | 2.700 | 2.680 | +0.019 | |
| fs 85 C | gain (dB) | 16.945 | 16.054 | 16.107 | -0.053 | 0.1 |
| fs 85 C | NF (dB) | 4.246 | 4.479 | 4.475 | +0.004 | 0.1 |
| fs 85 C | S11 (dB) | -17.072 | -17.856 | -17.744 | -0.112 | 0.5 |
| fs 85 C | supply current (mA) | 2.992 | 2.992 | 2.972 | +0.020 | |

Every figure is inside its bound, a third of the 30-sample sigma at sf
85 C for gain and NF. The schematic without the model reads up to 1.30 dB
of gain and 0.27 dB of NF optimistic. What is left of the gap follows the
supply current: the schematic draws 12 to 20 uA more than the extraction,
and vnp reads 19 mV apart, because the wells' vertical bipolar replicas
are sized by each diffusion's area and the schematic's junctions are not
the extraction's lumped ones. The model is slightly pessimistic on gain,
by 0.03 to 0.05 dB. `tests/cases/parasitics_bench.json` keeps this run,
and `tests/test_parasitics.py` holds it to the bounds, with a case just
past each, and runs sf 85 C again on every CI run.

**The redrawn block.** After the core was resized and its tracks redrawn
(this change: MN 50, MP and MD at 4.5 um, RF 2.67 um, CIN 5 x 3, rfout's
column over the near end of MN's drain spine and gp's track into CCP's
plate from both ends), the same bench ran twice on sign-off's new
extraction (1cf3a95, 2026-12-25): with the model recalibrated on it
(`python -m iroprim.studies.parasitics bench`, as `make model-bench` runs
it), and with the coefficients of 6f077c4, which were fitted on
the old block and never saw this one (`python -m iroprim.studies.parasitics
bench --coefficients` the committed file of 6f077c4). Gain and NF, beside
the old block's:

| corner | figure | old block: model less extraction | redrawn: extraction | redrawn: recalibrated model less extraction | redrawn: model of 6f077c4 less extraction | bound |
|---|---|---|---|---|---|---|
| sf 85 C | gain (dB) | -0.029 | 15.396 | -0.026 | -0.044 | 0.1 |
| sf 85 C | NF (dB) | +0.006 | 4.788 | +0.004 | +0.004 | 0.1 |
| sf 85 C | S11 (dB) | +0.041 | -13.565 | +0.035 | +0.064 | 0.5 |
| ff 85 C | gain (dB) | -0.040 | 15.662 | -0.037 | -0.048 | 0.1 |
| ff 85 C | NF (dB) | +0.002 | 4.368 | +0.001 | +0.001 | 0.1 |
| ff 85 C | S11 (dB) | -0.026 | -15.706 | +0.006 | -0.014 | 0.5 |
| fs 85 C | gain (dB) | -0.053 | 16.348 | -0.051 | -0.063 | 0.1 |
| fs 85 C | NF (dB) | +0.004 | 4.320 | +0.002 | +0.002 | 0.1 |
| fs 85 C | S11 (dB) | -0.112 | -15.159 | -0.040 | -0.060 | 0.5 |

No new layout feature fell outside the model: the parts at new sizes (MN
50, MP at 4.5 um, RF 2.67 um, CIN 5 x 3) lie between the sizes it was
fitted at, and the redrawn tracks change only the wiring terms. The old
model reads the new block within 0.063 dB of gain and 0.004 dB of NF, so
the search's choice, made on it, stands on the new extraction; the
recalibrated model (the committed `design/parasitics.json`) reads within
0.051 dB. The check covers the 85 C corners only: at sf -20 C the
recalibrated model reads S11 0.21 dB worse than the extraction (-10.53
against -10.74 dB; Bias cell, section Mismatch, Margins, second attempt). `tests/cases/parasitics_bench_redrawn.json` and
`tests/cases/parasitics_bench_redrawn_old_model.json` keep the two runs,
held to the same bounds as the first.


**The folded block.** With the bias cell folded into seven columns beside
the core (b833dce; Bias cell, section Layout), the model was recalibrated
on the new extraction (`make parasitics`, the committed
`design/parasitics.json`) and the bench ran again (`make model-bench` on
the tree committed as b833dce, 2026-12-25). The core is unchanged, so
only the block's wiring terms moved: gp now takes 18.5 fF from the block's
wiring and 35.5 fF from the bias cell, vbp 28.4 and 69.0 fF.

| corner | figure | extraction | recalibrated model less extraction | bound |
|---|---|---|---|---|
| sf 85 C | gain (dB) | 15.396 | -0.026 | 0.1 |
| sf 85 C | NF (dB) | 4.788 | +0.004 | 0.1 |
| sf 85 C | S11 (dB) | -13.563 | +0.036 | 0.5 |
| ff 85 C | gain (dB) | 15.662 | -0.037 | 0.1 |
| ff 85 C | NF (dB) | 4.368 | +0.001 | 0.1 |
| ff 85 C | S11 (dB) | -15.709 | +0.006 | 0.5 |
| fs 85 C | gain (dB) | 16.348 | -0.051 | 0.1 |
| fs 85 C | NF (dB) | 4.319 | +0.002 | 0.1 |
| fs 85 C | S11 (dB) | -15.161 | -0.040 | 0.5 |

The schematic with the model is within 0.051 dB of gain and 0.004 dB of NF
of the folded block at the three corners, the floorplan's aim of 0.1 dB;
`tests/cases/parasitics_bench_folded.json` keeps the run under the same
bounds.

## Levers

`python -m iroprim.studies.levers` (`make levers`) prices each lever that
the next resizing can weigh on the schematic with the model. Each lever's
core is written from the role cells beside the as-built core written the
same way, with the bias cell as built (6f077c4, 2026-12-25). The first row
gives the figures, the others the change from it: a positive gain change
and a negative NF, S11 or supply current change are the better way.

| lever | gain sf 85 C (dB) | NF sf 85 C (dB) | gain ff 85 C (dB) | NF ff 85 C (dB) | S11 sf -20 C (dB) | supply current fs 85 C (mA) |
|---|---|---|---|---|---|---|
| as built | 15.175 | 4.948 | 15.385 | 4.520 | -10.537 | 2.992 |
| MP at 60 fingers, MD at 2 x 3.75 um | +0.113 | +0.151 | -0.075 | +0.175 | -1.217 | -0.113 |
| MP's fingers 4 um wide, MD at 2 x 4 um | +0.119 | +0.070 | +0.001 | +0.076 | -0.440 | -0.046 |
| the output track half as long | +0.032 | -0.000 | +0.020 | -0.000 | -0.043 | +0.000 |
| no output track | +0.064 | -0.001 | +0.041 | -0.001 | -0.086 | +0.000 |
| gp's wiring half as long | +0.002 | -0.005 | +0.003 | -0.005 | -0.019 | +0.000 |
| RF's units 10 % longer | +0.227 | -0.109 | +0.272 | -0.124 | +0.857 | +0.000 |
| RF's units 10 % shorter | -0.276 | +0.131 | -0.327 | +0.149 | -1.088 | +0.000 |
| CIN at 20 units (5 x 4) | -0.001 | -0.016 | -0.007 | -0.009 | -0.084 | +0.000 |
| CIN at 15 units (5 x 3) | -0.004 | -0.018 | -0.025 | -0.004 | -0.124 | +0.000 |
| CIN turned, its bottom plate on rfin | +0.051 | -0.016 | +0.064 | -0.014 | -0.145 | +0.000 |

MN's and MP's drains already sit on the shared inner stripes with the
sources outside: every RF transistor has an even finger count, so both
outer stripes are sources. That lever is taken. MD is narrowed with MP so
that the mirror's ratio of widths, and so the stage current, stays.

What the table says for the next step:

- No lever of the layout alone buys the gain margin at sf 85 C. The output
  track is worth 0.06 dB at most, gp's wiring nothing. The combs inside
  MP and MN hold the capacitance, so what the layout can still give is in
  the RF transistor itself (the space between its drain and source combs)
  or in less total width of MP.
- Less MP width gains 0.11 to 0.12 dB at sf 85 C and helps S11 at sf
  -20 C, but costs NF at sf 85 C (+0.07 to +0.15 dB), since gm falls with
  it. The 4 um fingers cost half the NF of the 60 fingers for the same gain.
- RF trades gain and NF against S11 at sf -20 C, about 0.25 dB of gain and
  0.12 dB of NF for 0.9 to 1.1 dB of S11 per 10 %.
- CIN's size moves the NF at sf 85 C by 0.02 dB at most between 15 and 25
  units, and a smaller CIN here improves S11 at sf -20 C slightly, where
  the worst S11 sits near the band's top. Turning CIN gives 0.05 to
  0.06 dB of gain and 0.14 dB of S11, and 0.016 dB of NF, as the design
  review's fourth round found (R4-3).

**CIN for the floorplan's area.** `make levers` on b833dce (2026-12-25,
`build/levers.md`), with the core as built at CIN 5 x 3, priced two
smaller plates beside the larger one (the other levers' rows are in that file):

| lever | gain sf 85 C (dB) | NF sf 85 C (dB) | gain ff 85 C (dB) | NF ff 85 C (dB) | S11 sf -20 C (dB) | supply current fs 85 C (mA) |
|---|---|---|---|---|---|---|
| as built (CIN 15 units) | 15.370 | 4.792 | 15.625 | 4.369 | -10.531 | 2.992 |
| CIN at 20 units (5 x 4) | +0.008 | +0.004 | +0.024 | -0.004 | +0.044 | +0.000 |
| CIN at 10 units (5 x 2) | -0.023 | +0.027 | -0.069 | +0.039 | +0.071 | +0.000 |
| CIN at 5 units (5 x 1) | -0.150 | +0.178 | -1.696 | +0.363 | +0.624 | +0.000 |

A row of five units is about 0.005 mm2 of the block. Ten units cost 0.07 dB
of gain at ff 85 C, 0.03 to 0.04 dB of NF and 0.07 dB of S11 at sf -20 C,
against margins of 0.40 dB of gain and 0.21 dB of NF at sf 85 C and 0.74 dB
of S11 at sf -20 C; five units (about 9 pF, 44 ohm at 0.4 GHz) cost 1.7 dB
of gain at ff 85 C and 0.62 dB of S11 at sf -20 C, which can't be paid. The model's
CIN part was fitted at 3 x 3 units and the built array, so the five-unit
row lies outside the sizes it saw. The core keeps 15 units in this pass.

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

- The margins after extraction are still short of section 1.5's targets:
  0.40 dB of gain and 0.21 dB of NF at sf 85 C, 0.74 dB of S11 at sf -20 C
  and 0.03 mA of supply current at fs 85 C after the second attempt. The
  search holds the current to the grid's choice, so the supply current's
  margin and the S11 that RF spends for gain wait for the law's
  re-centring (the architecture, section 1.6, step 4).
- The search is a walk of single steps from the grid's choice over four
  levers at four corners; it does not search the levers' whole grid (180
  points), nor CIN's turn, which the layout generator does not draw.
- The model is held to the extraction at the three 85 C corners only; at
  sf -20 C it read S11 0.21 dB pessimistic on the redrawn block.
- The search over the grid still runs the default mode at 0.4 V on both
  wells, while the chosen core is judged at the generators' wells. Searched
  at the wells too (`make sizes-at-wells`, 6f077c4), the study would choose
  MN and MP at 60 fingers each and 1.9 mA at tt 27 C, with RF at 2.56 um,
  which misses its own 2.8 mA at fs 85 C (2.95 mA). The resizing of the
  second pass kept the grid's search at 0.4 V and moved the layout's
  levers from its choice (iroprim:bias:vnp_forward_bias).
- The schematic bench of a candidate keeps the bias cell as built. A
  candidate whose stage current the built reference and MD do not give is
  judged at the built cell's current: the proposal above, MP at 60 fingers
  on the built MD (1:30), reads 13.9 dB of gain at sf 85 C there, where its
  equations, at its own 1.9 mA, read 15.63 dB. The levers keep the stage
  current by narrowing MD (and gp's clamp CLG, its copy) with MP.
- The reference resistor's spread (sheet and tc) sets the supply current's
  spread, 1.39 to 2.97 mA over the corners after extraction. A resistor with
  the opposite tc would let the stage run hotter at the slow corners. The
  kit's res_xhigh_po is the only resistor this study used.
