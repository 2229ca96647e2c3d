# Sizing of the LNA core

The core is one current-reused stage with shunt resistive feedback
(the architecture, section 1.1). `python -m iroprim.sizing` (`make sizes`)
sizes it from ngspice operating points of single kit devices at each of the
15 corners of the locked limits, and from the stage's equations, which the
module's docstring derives from the small-signal model. It writes
`build/sizes.json` and `build/sizes.spice`. The adopted copies in `design/`
are what the netlists and layouts read, and sign-off's `[[rebuilt]]` check
holds them to a fresh run (DR-5).

## Method

Each device is characterised as one 5 um finger, diode-connected, at 20
current densities from 0.2 to 40 uA/um (`iroprim.devices`). A copy held at
the same gate and drain voltages takes the AC drives, so gm, gds, Cgg, Cgd
and Cdd come apart as y-parameters at 0.5 GHz. The diode's own drain noise
gives gamma. At 5 uA/um and tt 27 C, gamma reads 1.6 to 1.7 for
nfet_01v8_lvt and 1.1 to 1.3 for pfet_01v8. The tables are cached under
`build/devices/`.

The stage model is evaluated with every capacitance in place: CIN, CCP, RB
to the mirror diode, each device's capacitances and the 200 fF load. Four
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
so that Re(Zin) is 50 ohm there at 0.5 GHz. The bias cell's own branches are
counted as twice the diode's current until the bias cell is drawn.

## The study

The grid holds both laws, MP and its diode at L 0.15, 0.18 and 0.25 um,
forward body bias of 0 or 0.4 V on MP's n-well (vnp) and on MN's p-well
(vpw), MN of 40, 60 or 80 fingers, MP of 80, 120 or 160 fingers (current
densities of 1.6 to 4.8 uA/um), and 1.3 to 1.9 mA of stage current at tt
27 C: 864 candidates. A candidate must hold, at every corner, before
extraction:

| condition | bound |
|---|---|
| total supply current | at most 2.8 mA |
| gain, 0.4-1.0 GHz | at least 15.5 dB |
| S11, 0.4-1.0 GHz | at most -11 dB |
| NF, 0.4-1.0 GHz | at most 5 dB |
| gp, so that the reference's sink stays saturated (R2-2) | at least 0.2 V |
| MP's source-drain voltage over its Vdsat (DR-4) | at least 0.15 V |
| MP off, 1.2 V across, at ff 85 C | at most 5 uA |

Among the candidates that hold every condition, the one with the largest
least margin is chosen, each margin scaled by its bound. The table gives the
best candidate of each law, length and body-bias setting, with the worst
figure over the corners and where it falls. It comes from `make sizes` on
2026-12-23 (`build/sizing.md`).

| law | MP L (um) | vnp below vdd (V) | vpw (V) | MN, MP fingers | stage at tt (mA) | idd max (mA) | gain min (dB) | S11 max (dB) | NF max (dB) | gp min (V) | MP margin min (V) | MP leak ff_85 (uA) | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| constant_gm | 0.15 | 0 | 0 | 80, 80 | 1.7 | 4.12 (ff_85) | 14.44 (ff_m20) | -11.51 (sf_m20) | 3.84 (sf_m20) | 0.22 (sf_m20) | 0.26 (fs_85) | 2.6 | supply current 4.12 mA at ff_85 (over 2.8); gain 14.4 dB at ff_m20 (under 15.5) |
| constant_gm | 0.15 | 0 | 0.4 | 80, 120 | 1.7 | 3.84 (ff_85) | 14.40 (ff_m20) | -11.33 (sf_m20) | 3.89 (ss_85) | 0.25 (sf_m20) | 0.36 (fs_85) | 3.89 | supply current 3.84 mA at ff_85 (over 2.8); gain 14.4 dB at ff_m20 (under 15.5) |
| constant_gm | 0.15 | 0.4 | 0 | 80, 120 | 1.7 | 3.72 (ff_85) | 14.61 (ff_m20) | -11.73 (sf_m20) | 3.98 (ss_85) | 0.36 (sf_m20) | 0.31 (fs_85) | 3.89 | supply current 3.72 mA at ff_85 (over 2.8); gain 14.6 dB at ff_m20 (under 15.5) |
| constant_gm | 0.15 | 0.4 | 0.4 | 80, 120 | 1.7 | 3.63 (ff_85) | 14.70 (ff_m20) | -11.96 (sf_m20) | 4.20 (ss_85) | 0.36 (sf_m20) | 0.37 (fs_85) | 3.89 | supply current 3.63 mA at ff_85 (over 2.8); gain 14.7 dB at ff_m20 (under 15.5) |
| constant_gm | 0.18 | 0 | 0 | 60, 160 | 1.3 | 2.47 (ff_85) | 15.58 (sf_m20) | -11.25 (sf_m20) | 4.28 (ss_85) | 0.19 (sf_m20) | 0.36 (fs_85) | 0.0509 | gp 0.193 V at sf_m20 (under 0.2) |
| constant_gm | 0.18 | 0 | 0.4 | 80, 120 | 1.3 | 2.49 (ff_85) | 15.63 (sf_m20) | -11.61 (sf_m20) | 4.36 (ss_85) | 0.18 (sf_m20) | 0.41 (fs_85) | 0.0382 | gp 0.179 V at sf_m20 (under 0.2) |
| constant_gm | 0.18 | 0.4 | 0 | 60, 120 | 1.3 | 2.46 (ff_85) | 15.76 (sf_m20) | -12.13 (sf_m20) | 4.58 (ss_85) | 0.29 (sf_m20) | 0.34 (fs_85) | 0.0382 | none |
| constant_gm | 0.18 | 0.4 | 0.4 | 60, 80 | 1.3 | 2.54 (ff_85) | 15.79 (sf_m20) | -12.75 (sf_m20) | 4.83 (ss_85) | 0.27 (sf_m20) | 0.35 (fs_85) | 0.0254 | none |
| constant_gm | 0.25 | 0 | 0 | 40, 160 | 1.3 | 2.33 (ff_85) | 16.50 (sf_m20) | -11.25 (sf_m20) | 4.65 (ss_85) | 0.10 (sf_m20) | 0.33 (fs_85) | 0.000415 | gp 0.102 V at sf_m20 (under 0.2) |
| constant_gm | 0.25 | 0 | 0.4 | 40, 160 | 1.3 | 2.32 (fs_85) | 16.37 (sf_m20) | -11.13 (sf_m20) | 4.80 (ss_85) | 0.10 (sf_m20) | 0.38 (fs_85) | 0.000415 | gp 0.103 V at sf_m20 (under 0.2) |
| constant_gm | 0.25 | 0.4 | 0 | 80, 120 | 1.3 | 2.37 (ff_85) | 16.24 (sf_m20) | -11.29 (sf_m20) | 4.57 (ss_85) | 0.21 (sf_m20) | 0.35 (fs_85) | 0.000311 | none |
| constant_gm | 0.25 | 0.4 | 0.4 | 80, 120 | 1.3 | 2.36 (ff_85) | 15.90 (sf_m20) | -11.18 (sf_m20) | 4.77 (ss_85) | 0.21 (sf_m20) | 0.41 (fs_85) | 0.000311 | none |
| resistor | 0.15 | 0 | 0 | 80, 120 | 1.5 | 2.78 (ff_85) | 13.95 (ff_m20) | -11.58 (sf_m20) | 4.33 (sf_85) | 0.24 (ss_m20) | 0.35 (fs_85) | 3.89 | gain 14 dB at ff_m20 (under 15.5) |
| resistor | 0.15 | 0 | 0.4 | 80, 80 | 1.5 | 2.72 (fs_85) | 14.26 (ff_m20) | -12.99 (sf_m20) | 4.65 (sf_85) | 0.22 (ss_m20) | 0.37 (fs_85) | 2.6 | gain 14.3 dB at ff_m20 (under 15.5) |
| resistor | 0.15 | 0.4 | 0 | 80, 80 | 1.9 | 3.33 (fs_85) | 15.63 (ff_85) | -13.48 (sf_m20) | 4.05 (sf_85) | 0.31 (ss_m20) | 0.29 (fs_85) | 2.6 | supply current 3.33 mA at fs_85 (over 2.8) |
| resistor | 0.15 | 0.4 | 0.4 | 80, 80 | 1.5 | 2.58 (ff_85) | 14.24 (ff_85) | -13.68 (sf_m20) | 4.94 (sf_85) | 0.33 (sf_m20) | 0.38 (fs_85) | 2.6 | gain 14.2 dB at ff_85 (under 15.5) |
| resistor | 0.18 | 0 | 0 | 80, 160 | 1.3 | 2.10 (fs_85) | 15.87 (sf_85) | -11.83 (sf_m20) | 4.66 (sf_85) | 0.19 (sf_m20) | 0.39 (fs_85) | 0.0509 | gp 0.186 V at sf_m20 (under 0.2) |
| resistor | 0.18 | 0 | 0.4 | 80, 160 | 1.5 | 2.39 (fs_85) | 16.64 (sf_85) | -11.88 (sf_m20) | 4.37 (sf_85) | 0.18 (sf_m20) | 0.43 (fs_85) | 0.0509 | gp 0.18 V at sf_m20 (under 0.2) |
| resistor | 0.18 | 0.4 | 0 | 80, 160 | 1.5 | 2.35 (fs_85) | 16.42 (sf_85) | -11.98 (sf_m20) | 4.50 (sf_85) | 0.30 (sf_m20) | 0.38 (fs_85) | 0.0509 | none |
| resistor | 0.18 | 0.4 | 0.4 | 80, 160 | 1.5 | 2.33 (fs_85) | 16.03 (sf_85) | -12.04 (sf_m20) | 4.68 (sf_85) | 0.30 (sf_m20) | 0.43 (fs_85) | 0.0509 | none |
| resistor | 0.25 | 0 | 0 | 80, 160 | 1.3 | 2.00 (fs_85) | 16.18 (sf_85) | -11.28 (sf_m20) | 4.86 (sf_85) | 0.10 (sf_m20) | 0.39 (fs_85) | 0.000415 | gp 0.095 V at sf_m20 (under 0.2) |
| resistor | 0.25 | 0 | 0.4 | 80, 160 | 1.5 | 2.29 (fs_85) | 17.00 (sf_85) | -11.18 (sf_m20) | 4.56 (sf_85) | 0.09 (sf_m20) | 0.43 (fs_85) | 0.000415 | gp 0.087 V at sf_m20 (under 0.2) |
| resistor | 0.25 | 0.4 | 0 | 60, 160 | 1.5 | 2.29 (fs_85) | 16.73 (sf_85) | -11.71 (sf_m20) | 4.77 (sf_85) | 0.21 (sf_m20) | 0.36 (fs_85) | 0.000415 | none |
| resistor | 0.25 | 0.4 | 0.4 | 80, 160 | 1.5 | 2.28 (fs_85) | 16.31 (sf_85) | -11.14 (sf_m20) | 4.84 (sf_85) | 0.21 (sf_m20) | 0.43 (fs_85) | 0.000415 | none |

What the table shows:

- At L 0.15 um, MP leaks 2.6 to 3.9 uA at ff 85 C on its own, and the
  shortest MP's low output resistance costs gain at the fast corners. No
  candidate at L 0.15 meets every condition.
- Without forward body bias on the PMOS, gp falls under 0.2 V at sf -20 C at
  L 0.18 and 0.25 um (0.09 to 0.19 V). Body bias of 0.4 V on the n-well of MP
  and its diode raises gp by about 0.1 V (R2-2).
- The constant-gm law spreads the supply current most. With the chosen
  devices at 1.3 mA of stage current at tt, the supply current runs from
  0.83 mA at sf -20 C to 2.40 mA at ff 85 C. Its R falls with temperature,
  and the current must rise to hold gm against falling mobility. The
  resistor-defined law spreads less (1.07 to 2.33 mA for 1.5 mA at tt),
  because the falling threshold and the falling R partly cancel. It can
  afford more current at tt, and so more gm and less noise.
- Body bias on MN (vpw 0.4 V) lowers out from 0.617 to 0.558 V at tt 27 C
  and raises MP's least margin over Vdsat from 0.375 to 0.430 V. In return
  the least gain falls from 16.42 to 16.03 dB and the worst NF rises from
  4.50 to 4.68 dB, because MN's gm/Id drops with its threshold. The two
  settings score within 1 % of each other, the supply-current margin deciding.
  The chosen design keeps vpw on, which is the block's signed-off mode
  (`fbb_en` high).

## The chosen design

Resistor-defined law, MP and its diode at L 0.18 um with vnp 0.4 V below
vdd, vpw 0.4 V, 1.5 mA of stage current at tt 27 C.

| role | device | size |
|---|---|---|
| MN | nfet_01v8_lvt in deep n-well | 80 fingers of 5 um, L 0.15 um |
| MP | pfet_01v8 | 160 fingers of 5 um, L 0.18 um |
| mirror diode | pfet_01v8, MP's n-well | 2 fingers of 5 um, L 0.18 um (1:80) |
| reference sink | nfet_01v8_lvt | 2 fingers of 5 um, L 0.5 um |
| reference resistor | res_xhigh_po | 28.9 kohm at the typical sheet and 25 C |
| RF | res_xhigh_po, 4 units of 2.85 x 2.74 um in parallel | 500 ohm at tt 27 C |
| RB | res_xhigh_po, 2 units of 0.69 x 1.54 um in series | 10.0 kohm at tt 27 C |
| CIN | cap_mim_m3_1, 5 x 5 units of 30 x 30 um | 45.6 pF |
| CCP | cap_mim_m3_1, 3 x 2 units of 30 x 27.5 um | 10.0 pF |

Worst predicted figures over the 15 corners, before extraction (`make sizes`,
2026-12-23):

| figure | worst | corner | condition |
|---|---|---|---|
| supply current | 2.33 mA | fs 85 C | at most 2.8 mA |
| gain, 0.4-1.0 GHz | 16.03 dB | sf 85 C | at least 15.5 dB |
| S11, 0.4-1.0 GHz | -12.04 dB | sf -20 C | at most -11 dB |
| NF, 0.4-1.0 GHz | 4.68 dB | sf 85 C | at most 5 dB (stretch 3.5 dB) |
| gp | 0.298 V | sf -20 C | at least 0.2 V |
| sink's margin over Vdsat | 0.227 V | sf -20 C | |
| MP's margin over Vdsat | 0.430 V | fs 85 C | at least 0.15 V |
| MP off at ff 85 C | 0.05 uA | | at most 5 uA |

The NF stretch row (3.5 dB) is met only at the -20 C corners. At tt 27 C and
0.5 GHz the noise factor is 2.10, and of its excess 0.86 comes from the two
devices, 0.23 from RF and 0.005 from RB (equation 4 of the module). More
current would lower the device term, but the reference's supply-current
spread already takes the margin that current would need.

## Against the transistor-level bench

The study bench (`xschem/tb_core_study.sch`, netlisted to
`benches/core_study.spice`) drives the core's schematic netlist
(`netlist/lna_core.spice`) from the mirror diode and the sink. An ideal
current at the bench's root sets the law's predicted reference current at
each corner, and that current is the bench's only ideal source. vpw and vnp come from
bench sources until the body-bias generator is built. Every res_xhigh_po in
the bench carries the correcting element of `iroprim.resmodel`: its body's
thermal noise restored and its resistance brought to the model's tc at the
bench's temperature (DR-7, R2-3). The source resistor's noise is held at
290 K. ngspice 45 takes a resistor's noise temperature as its `temp` in
degrees C plus TNOM in kelvin, so the bench gives it `temp=-10.15`, and a
test holds it there.

`python -m iroprim.sizing --bench design/sizes.json` (`make study`) ran the
bench at the 15 corners (2026-12-23, `build/core_study.txt`). Worst figures
over the corners, bench beside prediction:

| figure | bench | prediction | corner |
|---|---|---|---|
| gain min, 0.4-1.0 GHz | 16.14 dB | 16.03 dB | sf 85 C |
| S11 max, 0.4-1.0 GHz | -11.28 dB | -12.04 dB | sf -20 C |
| NF max, 0.4-1.0 GHz | 4.62 dB | 4.68 dB | sf 85 C |
| gp | 0.303 V | 0.298 V | sf -20 C |
| supply current | 2.42 mA | 2.33 mA | fs 85 C |

Over all corners the gain agrees within 0.6 dB, NF within 0.13 dB and
Re(Zin) at 0.5 GHz within 6 %. The bench's supply current counts the stage,
the sink's branch and the ideal reference. The study counts the stage and three
times the diode's current. `tests/test_sizing.py` holds the prediction to the bench at tt 27 C:
Rin within 15 %, gain within 1.5 dB and NF within 1 dB.

## What this leaves open

- The device tables and the schematic's devices carry no drain and source
  areas, so neither the study nor the study bench counts junction
  capacitance. On Magic's extraction of the core (capacitance only, with the
  devices' areas), the same bench read 13.78 dB of gain and -9.46 dB of S11
  at tt 27 C against 17.23 and -17.30 dB on the schematic, and 12.22 dB and
  -6.13 dB at sf -20 C. The output node carries about 365 fF of wiring and
  the drains' junctions on top of the 200 fF load, which puts its pole inside
  the band. The sizing must count both before the rows after extraction can
  hold. This stands open in `signoff/pending`.

- The bench at sf -20 C reads S11 of -11.28 dB, 0.28 dB inside the study's
  -11 dB bound, so extraction has 1.3 dB of margin left against the
  specification's -10 dB there.
- The reference, the sink's mirror and the body-bias generator are ideal or
  counted here. The bias cell (its own work item) must reproduce the law's
  current at every corner, and its supply current must fit the two diode
  currents budgeted for it.
- The reference resistor's spread (sheet and tc) sets the current spread. A
  resistor with the opposite tc would let the stage run hotter at tt. The
  kit's res_xhigh_po is the only resistor this study used.
