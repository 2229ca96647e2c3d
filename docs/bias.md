# Bias cell

The bias cell `lna_bias` makes the core's reference current, mirrors it into
the core's current source MP, and generates the two body-bias voltages. It
also holds the logic that powers the block down, and the fast start that
wakes it (Wake, the project's page on it). It follows the
architecture, section 1.3, with the resistor-defined law that the sizing
study chose (Sizing of the LNA core, section The chosen design). Every device is a library primitive, placed by
role, and the logic is drawn from pfet_01v8 and nfet_01v8_lvt without kit
standard cells.

## How it works

**Reference.** M1 is an nfet_01v8_lvt whose gate sits on node a, across the
reference resistor RREF. The PMOS mirror P0 to P3 feeds equal currents into
a (P1), into M1's drain b (P2) and into the vpw generator (P3). M2 turns the
voltage at b back into the current of the master diode P0. The loop settles
where the current through RREF sets M1's gate-source voltage, so
I = Vgs(M1)/R. At tt 27 C, M1 carries 4.2 uA. As the temperature rises, M1's
threshold falls and so does RREF's resistance. The two partly cancel in
Vgs/R, so this reference spreads less than a constant-gm one (DR-1;
Sizing of the LNA core, section The study).

**Compensation.** The loop through a, b and pg has a pole at each of the
three nodes and none of them dominates, so without compensation it
oscillates. In a throw-away probe (not project code), the cell was started
at its operating point and vdd stepped by 20 mV. Node a then swung by 0.8
to 1 V with a period of about 30 ns at 13 of the 15 corners, and the other
two runs broke down. CC from b to vss makes b the dominant pole.

The first cell had 3.6 pF there and hung the core's sink on M1's gate, at
a. The wake bench found that too little. One extracted mismatch sample in
three oscillated after wake: node a swung 0.47 to 0.59 V with a period of
about 120 ns, and the gain differed from the `.ac` by up to 0.9 dB.

A throw-away probe then measured the loop gain on the schematic, with a
voltage injected at M2's gate. It read 12 to 22 degrees of phase margin
over five corners (tt 27, ss -20, ff 85, sf -20, fs 85 C). The sink's 24
fingers put a pole at a, inside the loop. Two changes mend it:

- P4, a fifth mirror leg, feeds a diode ND, and the sink and M3 mirror ND
  instead of a. This gave 49 to 61 degrees.
- CC is doubled to 7.2 pF (four units). With 100 fF more on a, for the
  wiring, this keeps 41 to 55 degrees at unity-gain frequencies of 7 to
  11 MHz.

After both, the 30 extracted samples settle to within 0.09 dB of their
`.ac` gain (Wake).

**Mirrors to the core.** P4 feeds the diode ND with the reference current,
and the sink is twelve times ND (24 fingers to ND's 2, on ND's gate). It
pulls 50.6 uA at tt 27 C out of the mirror diode MD, a
pfet_01v8 of MP's length whose n-well is at vnp, as MP's is (DR-3). MD's
gate is vbp, which reaches MP's gate gp through RB in the core. MP is 80
times MD, so the stage draws about 40 times the sink's current. By count,
the cell's own branches (MD 50 uA, P0 to P4 and M3 4.2 uA each) draw about
75 uA at tt 27 C.

**Start-up.** The reference has a second stable state with no current. SU2,
a weak pfet_01v8 (L 4 um) with its gate on a, pulls node sn high while a is
low. SU1 then pulls pg down, which turns on the PMOS mirror. Once a rises,
SU3 pulls sn back to ground and SU1 turns off. SU2's source is pdb, so the
start-up path draws nothing in power-down.

**Body bias.** NBB is a diode-connected nfet_01v8_lvt in a p-well of its
own, fed by P3. Its gate-source voltage is vpw, MN's p-well bias, about
0.4 V. The current that P3 delivers limits the forward current of MN's
well junction. PBB is a diode-connected pfet_01v8 in its own n-well from vdd,
and M3 (a copy of M1) draws the reference current from it. PBB's drain is
vnp, the n-well bias of MP and MD. The well junctions of MP and MD feed vnp
too, so their forward current is bounded by M3's current. With `fbb_en`
low, SWF ties vnp to vdd and SWF2 ties vpw to vss.

**Body-bias decoupling.** NBB and PBB hold vpw and vnp through some kohm
only, and the drain junctions of MN and MP couple rfout onto them, so the
bodies' gmb fed the output back and cut the gain. CVPW (vpw to vss) and
CVNP (vnp to vdd), 3.6 pF each, hold them at RF. On the rf bench at sf 85 C
the block's schematic read 14.17 dB of gain without them, 16.09 dB with
2 pF ideal capacitors and 16.33 dB with 4 pF; the core study bench, with
ideal body sources, reads 16.69 dB there.

**Power-down.** With `pd` high, the inverter drives pdb low. SWP then pulls
pg, vbp, gp and vnp to vdd, so the mirror and MP are off. SWN pulls a, b,
vpw and sn to vss. The reference then carries no current, and the block
leaks through MP and MN in series and through the off devices of the cell.

## Pins

| pin | direction | meaning |
|---|---|---|
| vdd | supply | 1.2 V |
| vss | supply | ground |
| pd | in | 1 = powered down; 0 = awake |
| fbb_en | in | 1 = forward body bias on (the signed-off mode) |
| vbp | out | mirror diode's gate, to RB in the core |
| gp | out | MP's gate, pulled to vdd in power-down |
| vpw | out | MN's p-well bias |
| vnp | out | n-well bias of MP and MD |

## Devices

| role | device | size | nets |
|---|---|---|---|
| pmir | pfet_01v8 mirror P0 (diode), P1, P2, P3, P4 | 4 fingers each of 2.5 x 0.18 um | pg, a, b, vpw, nd |
| nmir | nfet_01v8_lvt ND (diode) and the sink | 2 and 24 fingers of 2.5 x 0.5 um | nd, vbp on gate nd |
| m1 | nfet_01v8_lvt | 2 fingers of 2.5 x 0.5 um | b, gate a |
| m2 | nfet_01v8_lvt | 2 fingers of 2.5 x 0.5 um | pg, gate b |
| m3 | nfet_01v8_lvt | 2 fingers of 2.5 x 0.5 um | vnp, gate nd |
| rref | res_xhigh_po | 3 units of 0.69 x 13.4 um in series | a to vss |
| cc | cap_mim_m3_1 | 4 units of 30 x 30 um, 7.2 pF | b to vss |
| cvpw | cap_mim_m3_1 | 2 units of 30 x 30 um, 3.6 pF | vpw to vss |
| cvnp | cap_mim_m3_1 | 2 units of 30 x 30 um, 3.6 pF | vnp to vdd |
| su2 | pfet_01v8 | 2 fingers of 0.42 x 4 um | sn, gate a, source pdb |
| su13 | nfet_01v8_lvt SU1, SU3 | 4 fingers each of 0.42 x 0.5 um | pg on gate sn; sn on gate a |
| pbb | pfet_01v8 diode | 2 fingers of 2.5 x 1 um | vnp |
| nbb | nfet_01v8_lvt diode | 2 fingers of 5 x 1 um | vpw |
| md | pfet_01v8 diode, body vnp | 2 fingers of 5 x 0.18 um | vbp |
| swp | pfet_01v8 pull-ups, gate pdb | 4 fingers each of 1 x 0.15 um | pg, vbp, gp, vnp |
| swf | pfet_01v8 pull-up, gate fbb_en | 2 fingers of 1 x 0.15 um | vnp |
| swn | nfet_01v8_lvt pull-downs, gate pd | 4 fingers each of 1 x 0.15 um | a, b, vpw, sn |
| swf2 | nfet_01v8_lvt pull-down, gate fbb_enb | 2 fingers of 1 x 0.15 um | vpw |
| invn, invp | inverters pd to pdb, fbb_en to fbb_enb | nfet 0.5 x 0.15 um, pfet 1 x 0.15 um, 4 fingers each | pdb, fbb_enb |
| osr, osc, osrst | the one-shot's RC and its reset on pd | res_xhigh_po 0.69 x 26.8 um; cap_mim_m3_1 30 x 30 um; nfet 2 x 1 x 0.15 um | pdb to dly |
| norn, norp1, norp2 | pren = NOR(pd, dly) | nfet 4 fingers each of 0.5 x 0.15 um; pfets 2 of 1 x 0.15 um | pren |
| bufn, bufp | inverters pren to preb, preb to pre | nfet 1 x 0.15 um, pfet 1 x 0.15 um, 4 fingers each | preb, pre |
| rbn, rbp; rpn, rpp | the clamps' rails: pre to preb2, preb2 to pre2 | nfet 4 x 5 um, pfet 2 x 5 um; nfet 2 x 2 um, pfet 12 x 5 um, L 0.15 | preb2, pre2 |
| osr2, osc2, osrst2 | the late one-shot's RC from preb, reset on pre | res_xhigh_po 3 x 13.4 um; cap_mim_m3_1 30 x 15 um; nfet 2 x 1 um | dly2 |
| bufn2, bufp2; rln, rlp | dly2 to prel to prelb; gp's rail prelb to pre2l | 4 fingers each of 1 x 0.15 um; nfet 4 x 2 um, pfet 12 x 5 um | prel, pre2l |
| injb, injw; rjb, rjw | sources into b and vpw, gates on preb2 | pfet 16 and 8 fingers of 2.5 x 0.18 um; res_xhigh_po 2 x 5.8 um in parallel, 7.8 um | jb to b, jw to vpw |
| snkn, snkgf, snkg | sinks out of vnp (pre2), gp (pre2, then pre2l) | nfet_01v8_lvt 2, 6 and 2 fingers of 1 x 2 um | vnp, gp |
| clb, clw | clamps of b (copy of M2) and vpw (copy of NBB, own p-well) on preb2 | nfet 32 fingers of 2.5 x 0.5 um; 16 of 5 x 1 um | b, vpw |
| cln, clg | clamps of vnp (copy of PBB, own n-well) on pre2 and gp (copy of MD, body vnp) on pre2l | pfet 24 fingers of 2.5 x 1 um; 2 of 5 x 0.18 um | vnp, gp |

Every nfet_01v8_lvt sits in deep n-well. `iroprim.blocks.lna_bias` holds the
roles and their nets. xschem/type_schematics.py types out
xschem/lna_bias.sch from the same table, and
`python -m iroprim.blocks.lna_bias` writes the role symbols and netlists it
to netlist/lna_bias.spice, the schematic that LVS holds the layout to.

## Study

The study bench (xschem/tb_bias_study.sch, netlisted to
benches/bias_study.spice) places the bias cell beside the core, wired as
the block will be. It has the core study bench's 50 ohm source at 0 V DC
and 200 fF load. Each corner's run has four parts:

- A supply ramp from 0 to 1.2 V in 10 us, with `pd` low and `fbb_en` high,
  60 us long. It starts from an operating point at 0 V, so the reference
  must start by itself.
- An operating point awake with `fbb_en` high.
- An operating point awake with `fbb_en` low.
- An operating point with `pd` high.

The ramp uses Gear integration. Without CC, the trapezoidal rule took it
to gp = -14 V in one step and ngspice reported no error. With CC both rules
print the same figures at tt_27 and sf_m20. Each operating point follows
`alterparam` and `reset`. The runner checks
that each state printed its own plot, that each draws current, and that
`fbb_en` low moves vpw and vnp to their rails. A start-up counts when the
ramp ends with at least half the awake supply current and node a over
0.3 V. It settles when a swings by less than 10 mV over the last 5 us,
which the two bounds alone cannot tell from an oscillating loop. Supply
currents count everything drawn from vdd, pd and fbb_en.

`python -m iroprim.blocks.lna_bias --study --out build --jobs 8` (`make
bias-study`, 2026-12-24) ran the bench at the 15 corners
(build/bias_study.txt). The law column is the sizing's reference current
from design/sizes.json.

| corner | idd, fbb_en high (mA) | idd, fbb_en low (mA) | sink (uA) | law (uA) | vpw (V) | vnp (V) | gp (V) | started | pd high (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 2.009 | 1.601 | 50.57 | 50.41 | 0.415 | 0.515 | 0.489 | yes | 0.0042 |
| tt_m20 | 1.827 | 1.323 | 46.38 | 45.81 | 0.436 | 0.423 | 0.472 | yes | 0.0005 |
| tt_85 | 2.264 | 1.954 | 56.41 | 57.30 | 0.387 | 0.635 | 0.513 | yes | 0.1562 |
| ss_27 | 1.777 | 1.434 | 45.20 | 45.09 | 0.428 | 0.518 | 0.460 | yes | 0.0008 |
| ss_m20 | 1.609 | 1.188 | 41.14 | 40.72 | 0.449 | 0.426 | 0.449 | yes | 0.0004 |
| ss_85 | 2.022 | 1.756 | 51.05 | 51.84 | 0.398 | 0.639 | 0.479 | yes | 0.0221 |
| ff_27 | 2.336 | 1.836 | 57.93 | 57.79 | 0.403 | 0.511 | 0.518 | yes | 0.0526 |
| ff_m20 | 2.129 | 1.507 | 53.48 | 52.85 | 0.425 | 0.420 | 0.494 | yes | 0.0019 |
| ff_85 | 2.613 | 2.240 | 63.88 | 65.11 | 0.376 | 0.631 | 0.547 | yes | 1.0600 |
| sf_27 | 1.600 | 1.254 | 40.09 | 40.31 | 0.381 | 0.522 | 0.446 | yes | 0.0016 |
| sf_m20 | 1.453 | 1.017 | 36.74 | 36.60 | 0.403 | 0.427 | 0.430 | yes | 0.0005 |
| sf_85 | 1.814 | 1.555 | 44.90 | 46.06 | 0.353 | 0.644 | 0.471 | yes | 0.0459 |
| fs_27 | 2.555 | 2.070 | 64.78 | 64.38 | 0.450 | 0.508 | 0.526 | yes | 0.0236 |
| fs_m20 | 2.329 | 1.739 | 59.48 | 58.57 | 0.470 | 0.420 | 0.507 | yes | 0.0010 |
| fs_85 | 2.859 | 2.485 | 71.91 | 72.87 | 0.420 | 0.626 | 0.548 | yes | 0.5611 |

What the table shows:

- The reference starts and settles at every corner, and each ramp ends at
  its awake operating point. Node a ends lowest at sf 85 C, at 0.464 V.
- The highest supply current is 2.86 mA at fs 85 C, 0.06 mA over the
  2.8 mA budget before extraction (the architecture, section 1.4) and
  inside the 3 mA limit. The study predicted 2.81 mA there (Sizing of the
  LNA core, section The chosen design).
- The sink's current is within 2.5 % of the law at every corner, low by
  up to 2.5 % at 85 C.
- gp is lowest at sf -20 C, at 0.430 V. The sink needs at least 0.2 V
  there (R2-2).
- vpw stays within 0.35 to 0.47 V. vnp sits 0.56 to 0.78 V below vdd, more
  forward bias than the 0.4 V that the sizing assumed: the n-well junctions
  of MP and MD conduct M3's current.
- With `fbb_en` low the supply current falls by 13 to 30 %, vpw falls to
  under 10 mV and vnp rises to within 30 mV of vdd.
- With `pd` high, the block (core and bias cell) draws at most 1.06 uA,
  at ff 85 C, against the specification's 5 uA (the specification,
  Specification). The fast start's off switches and drivers draw most of
  it; the cell without them drew 0.13 uA there.

`tests/test_bias_cell.py` runs the bench at tt_27, sf_m20 and ff_85. It
holds the start-up and settling at the first two and the power-down current
at ff_85 under 5 uA. As a hand check, it holds the supply current at tt_27
to 41 and 5/12 times the sink's (the stage at 40 times, MD, and five
branches at M1's current), within 10 %.

## Layout

`iroprim.blocks.lna_bias_layout` stands the role cells in two columns, the
left one mirrored, each with a bundle of
metal-4 tracks, one per net, on its inner side. Each pin is taken up to
metal 3 at the end of its shape nearest the tracks and runs across to its
net's track at a height of its own. Metal-3 links above the columns join
the two bundles' tracks of each net that both use. The nfet_01v8_lvt cells
stand 4 um apart, so that their deep n-wells keep dnwell.3's 6.3 um. CC's
top-plate bar is carried on below the array and taken down there, clear of
its bottom plate, so no MiM array stands right under another in a column
(met5.2). gp's and vbp's cells stand at the top of the left column, next to
the core's channel, so that their tracks stay short: capacitance on gp
costs noise figure (Wake). `signoff run signoff/lna.toml` (2026-12-24)
passes drc, lvs against netlist/lna_bias.spice and pex on the cell, whose
bounding box is 100,003 um2, and `make check-rings` passes it. The
study above ran on the schematic; the figures of the loop's oscillation
and of the wake come from the extracted block (Wake).

## Not yet checked

- Loop stability in the project's own benches. The phase margins above
  come from a throw-away probe on the schematic. The study bench catches
  only an oscillation that lasts to the end of its ramp. On the extraction,
  the evidence is the wake bench's 30 samples, each settling to within
  0.09 dB of its `.ac` gain.
- Start-up over other supply ramps. Only the 10 us ramp to 1.2 V has been
  run, with no faster or slower ramp and no other supply.
- The deeper n-well forward bias. Up to 0.64 V of forward bias on the
  n-wells of MP and MD is simulated with the kit's MOS models only. Those
  models leave out the vertical PNP that a forward-biased p+ to n-well
  junction forms with the substrate.
- Mismatch. No Monte Carlo run of the reference or its mirrors has been
  made.
- Extraction. Every figure here is from the schematic netlists.
