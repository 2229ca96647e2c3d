# Bias cell

The bias cell `lna_bias` makes the core's reference current, mirrors it into
the core's current source MP, and generates the two body-bias voltages. It
also holds the logic that powers the block down. It follows the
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
two runs broke down. CC (two 30 x 30 um cap_mim_m3_1 units, 3.6 pF, from b
to vss) makes b the dominant pole. With an ideal capacitor at b in the same
probe, 1.2 pF still rang at ss -20 C, the weakest corner. With 3.6 pF, node
a settled to within 1 mV 56 ns after the step there, crossing its final
value three times.

**Mirrors to the core.** The sink is twelve times M1 (24 fingers to M1's 2,
on M1's gate). It pulls 50.2 uA at tt 27 C out of the mirror diode MD, a
pfet_01v8 of MP's length whose n-well is at vnp, as MP's is (DR-3). MD's
gate is vbp, which reaches MP's gate gp through RB in the core. MP is 80
times MD, so the stage draws about 40 times the sink's current. By count,
the cell's own branches (MD 50 uA, P0 to P3 and M3 4.2 uA each) draw about
71 uA at tt 27 C.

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
| pmir | pfet_01v8 mirror P0 (diode), P1, P2, P3 | 4 fingers each of 2.5 x 0.18 um | pg, a, b, vpw |
| nmir | nfet_01v8_lvt M1 and the sink | 2 and 24 fingers of 2.5 x 0.5 um | b, vbp on gate a |
| m2 | nfet_01v8_lvt | 2 fingers of 2.5 x 0.5 um | pg, gate b |
| m3 | nfet_01v8_lvt | 2 fingers of 2.5 x 0.5 um | vnp, gate a |
| rref | res_xhigh_po | 3 units of 0.69 x 13.4 um in series | a to vss |
| cc | cap_mim_m3_1 | 2 units of 30 x 30 um, 3.6 pF | b to vss |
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
| tt_27 | 1.992 | 1.587 | 50.24 | 50.41 | 0.415 | 0.515 | 0.490 | yes | 0.0009 |
| tt_m20 | 1.792 | 1.296 | 45.56 | 45.81 | 0.436 | 0.424 | 0.473 | yes | 0.0002 |
| tt_85 | 2.265 | 1.955 | 56.57 | 57.30 | 0.387 | 0.635 | 0.513 | yes | 0.0240 |
| ss_27 | 1.761 | 1.420 | 44.87 | 45.09 | 0.428 | 0.519 | 0.461 | yes | 0.0002 |
| ss_m20 | 1.582 | 1.167 | 40.53 | 40.72 | 0.449 | 0.426 | 0.450 | yes | 0.0002 |
| ss_85 | 2.016 | 1.751 | 51.01 | 51.84 | 0.398 | 0.639 | 0.479 | yes | 0.0049 |
| ff_27 | 2.324 | 1.825 | 57.73 | 57.79 | 0.403 | 0.511 | 0.518 | yes | 0.0064 |
| ff_m20 | 2.085 | 1.473 | 52.41 | 52.85 | 0.425 | 0.421 | 0.496 | yes | 0.0004 |
| ff_85 | 2.631 | 2.255 | 64.52 | 65.11 | 0.376 | 0.630 | 0.546 | yes | 0.1275 |
| sf_27 | 1.585 | 1.241 | 39.79 | 40.31 | 0.381 | 0.522 | 0.446 | yes | 0.0004 |
| sf_m20 | 1.423 | 0.994 | 36.02 | 36.60 | 0.403 | 0.428 | 0.432 | yes | 0.0002 |
| sf_85 | 1.814 | 1.554 | 45.01 | 46.06 | 0.353 | 0.644 | 0.471 | yes | 0.0071 |
| fs_27 | 2.536 | 2.053 | 64.40 | 64.38 | 0.450 | 0.509 | 0.526 | yes | 0.0048 |
| fs_m20 | 2.289 | 1.706 | 58.60 | 58.57 | 0.470 | 0.421 | 0.508 | yes | 0.0003 |
| fs_85 | 2.860 | 2.486 | 72.11 | 72.87 | 0.420 | 0.626 | 0.548 | yes | 0.0963 |

What the table shows:

- The reference starts and settles at every corner, and each ramp ends at
  its awake operating point. Node a ends lowest at sf 85 C, at 0.464 V.
- The highest supply current is 2.86 mA at fs 85 C, 0.06 mA over the
  2.8 mA budget before extraction (the architecture, section 1.4) and
  inside the 3 mA limit. The study predicted 2.81 mA there (Sizing of the
  LNA core, section The chosen design).
- The sink's current is within 2.3 % of the law at every corner, low by
  up to 2.3 % at 85 C.
- gp is lowest at sf -20 C, at 0.432 V. The sink needs at least 0.2 V
  there (R2-2).
- vpw stays within 0.35 to 0.47 V. vnp sits 0.56 to 0.78 V below vdd, more
  forward bias than the 0.4 V that the sizing assumed: the n-well junctions
  of MP and MD conduct M3's current.
- With `fbb_en` low the supply current falls by 13 to 30 %, vpw falls to
  under 10 mV and vnp rises to within 30 mV of vdd.
- With `pd` high, the block (core and bias cell) draws at most 0.13 uA, at
  ff 85 C, against the specification's 5 uA (the specification,
  Specification).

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
(met5.2). `signoff run signoff/lna.toml` (2026-12-24) passes drc, lvs
against netlist/lna_bias.spice and pex on the cell, whose bounding box is
28,091 um2, and `make check-rings` passes it. The study
above ran on the schematic. No figure of this page comes from the extracted
cell.

## Not yet checked

- Fast start (DR-6). The one-shot and the replica sources that precharge
  gp, vbp, x and vpw after `pd` falls are a later work item. So is the wake
  bench. CC adds a slow node at b that the wake must allow for, and CVPW
  and CVNP two more: at M1's 4.2 uA, P3 takes about 0.36 us to bring CVPW
  to 0.42 V, and M3 0.6 us to pull CVNP 0.7 V below vdd (t = C V / I, no
  simulation).
- Loop stability. No loop-gain or phase-margin analysis is in the project.
  The bench catches only an oscillation that lasts to the end of the ramp.
  The margin quoted above comes from the throw-away probe.
- Start-up over other supply ramps. Only the 10 us ramp to 1.2 V has been
  run, with no faster or slower ramp and no other supply.
- The deeper n-well forward bias. Up to 0.64 V of forward bias on the
  n-wells of MP and MD is simulated with the kit's MOS models only. Those
  models leave out the vertical PNP that a forward-biased p+ to n-well
  junction forms with the substrate.
- Mismatch. No Monte Carlo run of the reference or its mirrors has been
  made.
- Extraction. Every figure here is from the schematic netlists.
