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
I = Vgs(M1)/R. At tt 27 C, M1 carries 5 uA. As the temperature rises, M1's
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

**Mirrors to the core.** The sink is four times M1 (8 fingers to M1's 2, on
M1's gate). It pulls 19.8 uA at tt 27 C out of the mirror diode MD, a
pfet_01v8 of MP's length whose n-well is at vnp, as MP's is (DR-3). MD's
gate is vbp, which reaches MP's gate gp through RB in the core. MP is 80
times MD, so the stage draws about 80 times the sink's current. By count, the cell's own branches (MD 20 uA, P0 to P3 and PBB 5 uA
each) draw about 45 uA at tt 27 C.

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
| nmir | nfet_01v8_lvt M1 and the sink | 2 and 8 fingers of 2.5 x 0.5 um | b, vbp on gate a |
| m2 | nfet_01v8_lvt | 2 fingers of 2.5 x 0.5 um | pg, gate b |
| m3 | nfet_01v8_lvt | 2 fingers of 2.5 x 0.5 um | vnp, gate a |
| rref | res_xhigh_po | 3 units of 0.69 x 11.47 um in series | a to vss |
| cc | cap_mim_m3_1 | 2 units of 30 x 30 um, 3.6 pF | b to vss |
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

`python -m iroprim.blocks.lna_bias --study --jobs 2 --out build/biassch`
ran the bench at the 15 corners (build/biassch/bias_study.txt). The law
column is the sizing's reference current from design/sizes.json.

| corner | idd, fbb_en high (mA) | idd, fbb_en low (mA) | sink (uA) | law (uA) | vpw (V) | vnp (V) | gp (V) | started | pd high (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 1.584 | 1.316 | 19.83 | 20.04 | 0.420 | 0.672 | 0.494 | yes | 0.0009 |
| tt_m20 | 1.278 | 1.056 | 17.38 | 18.50 | 0.421 | 0.757 | 0.373 | yes | 0.0002 |
| tt_85 | 1.978 | 1.650 | 23.04 | 22.32 | 0.400 | 0.569 | 0.651 | yes | 0.0269 |
| ss_27 | 1.387 | 1.169 | 17.70 | 18.03 | 0.432 | 0.676 | 0.461 | yes | 0.0003 |
| ss_m20 | 1.129 | 0.948 | 15.43 | 16.53 | 0.425 | 0.760 | 0.343 | yes | 0.0002 |
| ss_85 | 1.733 | 1.461 | 20.78 | 20.32 | 0.413 | 0.573 | 0.614 | yes | 0.0052 |
| ff_27 | 1.879 | 1.535 | 22.82 | 22.82 | 0.409 | 0.667 | 0.529 | yes | 0.0067 |
| ff_m20 | 1.496 | 1.211 | 20.06 | 21.22 | 0.417 | 0.753 | 0.407 | yes | 0.0004 |
| ff_85 | 2.353 | 1.938 | 26.27 | 25.12 | 0.388 | 0.565 | 0.688 | yes | 0.1494 |
| sf_27 | 1.254 | 1.036 | 15.68 | 15.99 | 0.387 | 0.680 | 0.441 | yes | 0.0004 |
| sf_m20 | 1.000 | 0.820 | 13.64 | 14.75 | 0.399 | 0.763 | 0.317 | yes | 0.0002 |
| sf_85 | 1.588 | 1.317 | 18.37 | 17.86 | 0.364 | 0.577 | 0.603 | yes | 0.0062 |
| fs_27 | 2.027 | 1.697 | 25.48 | 25.59 | 0.454 | 0.664 | 0.543 | yes | 0.0051 |
| fs_m20 | 1.657 | 1.382 | 22.50 | 23.66 | 0.439 | 0.750 | 0.426 | yes | 0.0004 |
| fs_85 | 2.494 | 2.094 | 29.33 | 28.39 | 0.437 | 0.562 | 0.694 | yes | 0.1137 |

What the table shows:

- The reference starts and settles at every corner, and each ramp ends at
  its awake operating point. Node a ends lowest at sf 85 C, at 0.474 V.
- The highest supply current is 2.49 mA at fs 85 C, inside the 2.8 mA
  budget before extraction (the architecture, section 1.4). The core study
  bench read 2.42 mA there with an ideal reference (Sizing of the LNA
  core, section Against the transistor-level bench).
- The sink's current is within 2 % of the law at 27 C. It is 4.9 to 7.5 %
  low at -20 C and 2.3 to 4.6 % high at 85 C, so the cell's current has a
  steeper temperature slope than the sizing predicted.
- gp is lowest at sf -20 C, at 0.317 V. The sink needs at least 0.2 V
  there (R2-2).
- vpw stays within 0.36 to 0.45 V. vnp sits 0.44 to 0.64 V below vdd, which
  is more forward bias than the 0.4 V that the sizing assumed, most of all
  when hot.
- With `fbb_en` low the supply current falls by 16 to 19 %, vpw falls to
  under 10 mV and vnp rises to within 30 mV of vdd.
- With `pd` high, the block (core and bias cell) draws at most 0.15 uA, at
  ff 85 C, against the specification's 5 uA (the specification,
  Specification).

`tests/test_bias_cell.py` runs the bench at tt_27, sf_m20 and ff_85. It
holds the start-up and settling at the first two and the power-down current
at ff_85 under 5 uA. As a hand check, it holds the supply current at tt_27
to 80 times the sink's plus the cell's 45 uA, within 10 %.

## Layout

`iroprim.blocks.lna_bias_layout` stands the role cells in two columns, the
left one mirrored, each with a bundle of
metal-4 tracks, one per net, on its inner side. Each pin is taken up to
metal 3 at the end of its shape nearest the tracks and runs across to its
net's track at a height of its own. Metal-3 links above the columns join
the two bundles' tracks of each net that both use. The nfet_01v8_lvt cells
stand 4 um apart, so that their deep n-wells keep dnwell.3's 6.3 um. CC's
top-plate bar is carried on below the array and taken down there, clear of
its bottom plate. `signoff run signoff/lna.toml` (2026-12-23) passes drc,
lvs against netlist/lna_bias.spice and pex on the cell, whose bounding box
is 17,829 um2 (90 x 198 um), and `make check-rings` passes it. The study
above ran on the schematic. No figure of this page comes from the extracted
cell.

## Not yet checked

- Fast start (DR-6). The one-shot and the replica sources that precharge
  gp, vbp, x and vpw after `pd` falls are a later work item. So is the wake
  bench. CC adds a slow node at b that the wake must allow for.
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
