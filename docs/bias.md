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
reference resistor RREF. The PMOS mirror P0 to P4 feeds M1's drain b (P2)
and the vpw generator (P3) with P0's current, and a (P1) with three times
it. M2 turns the voltage at b back into the current of the master diode
P0. RREF is three strips in parallel, a third of one strip, so the loop
settles where 3I through R/3 sets M1's gate-source voltage: I = Vgs(M1)/R,
the law the sizing chose. At tt 27 C, M1 carries 4.4 uA. As the temperature rises, M1's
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

The loop bench (section Loop gain) then found that extraction costs the
loop most of that margin: a carries 136 fF of wiring that the schematic
lacks, and with RREF/3 (about 41 kohm) the pole at a sat under the
crossover. RZ, one res_xhigh_po strip of 2.85 x 2.2 um (about 1.6 kohm),
now stands in series with CC, so CC's node bc is apart from b and the
loop has a zero near that pole.

**Mirrors to the core.** P4 feeds the diode ND with three times the
reference current, and the sink is four times ND (24 fingers to ND's 6,
L 2 um, on ND's gate), twelve times M1's current. It
pulls 52.6 uA at tt 27 C out of the mirror diode MD, a
pfet_01v8 of MP's length whose n-well is at vnp, as MP's is (DR-3). MD's
gate is vbp, which reaches MP's gate gp through RB in the core. MP is 80
times MD, so the stage draws about 40 times the sink's current. By count,
the cell's own branches (MD 53 uA; P0, P2, P3 and M3 4.4 uA each; P1 and
P4 13.1 uA each) draw about 96 uA at tt 27 C. The ratios and lengths of
the chain were set for matching (section Mismatch).

**Start-up.** The reference has a second stable state with no current. SU2,
a weak pfet_01v8 (L 4 um) with its gate on a, pulls node sn high while a is
low. SU1, an nfet_01v8_lvt from vdd with its gate on sn, then follows sn up
into b, so M2, the loop's own device, starts the mirror. Once a rises, SU3
pulls sn back to ground and SU1 turns off. Below its operating current the
loop itself charges b (P2 delivers more than M1 sinks), and above it M1
pulls b down, so the start-up only ever moves b the way the loop is going.
SU2's source is pdb, so the start-up path draws nothing in power-down.

SU1 used to pull pg down, past M2. With high passives at -20 C that drove
the reference into a relaxation cycle of about 100 ns: the mirror flooded
a, M1 emptied CC's node b, M2 stayed off, and once SU3 let go the current
collapsed and the start-up fired again. It ran with tt, ff and fs
transistors after a 10 ns supply ramp, and at ff and fs after a wake
(Crossings). A throw-away probe on sign-off's extraction of this page's
commit (not project code; vdd and fbb_en ramped from 0 V in 10 ns with pd
low, every node at 0 V, 8 us) now brings node a within 1 mV of its final
value in 185 to 559 ns at tt, ff and fs with high passives and at ss and
sf -20 C, and it then stays there to 0.1 mV. SU1 is as
weak as SU2 (4 fingers of 0.42 x 4 um), so that b's charge at wake comes
from the fast start alone. At 4 fingers of 1 x 0.5 um it lifted b beside
bc's clamp, and the block still woke in 322 ns at tt 27 C without INJB,
the precharge switch (Wake, section The precharge fault).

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
| pmir | pfet_01v8 mirror P0 (diode), P1, P2, P3, P4 | 8, 24, 8, 8 and 24 fingers of 2.5 x 0.36 um | pg, a, b, vpw, nd |
| nmir | nfet_01v8_lvt ND (diode) and the sink | 6 and 24 fingers of 2.5 x 2 um | nd, vbp on gate nd |
| m1 | nfet_01v8_lvt | 2 fingers of 2.5 x 0.5 um | b, gate a |
| m2 | nfet_01v8_lvt | 2 fingers of 2.5 x 0.5 um | pg, gate b |
| m3 | nfet_01v8_lvt | 2 fingers of 2.5 x 2 um | vnp, gate nd |
| rref | res_xhigh_po | 3 units of 0.69 x 38.8 um in parallel | a to vss |
| cc | cap_mim_m3_1 | 4 units of 30 x 30 um, 7.2 pF | bc to vss |
| rz | res_xhigh_po | 1 unit of 2.85 x 2.2 um, about 1.6 kohm | b to bc |
| cvpw | cap_mim_m3_1 | 2 units of 30 x 30 um, 3.6 pF | vpw to vss |
| cvnp | cap_mim_m3_1 | 2 units of 30 x 30 um, 3.6 pF | vnp to vdd |
| su2 | pfet_01v8 | 2 fingers of 0.42 x 4 um | sn, gate a, source pdb |
| su1 | nfet_01v8_lvt | 4 fingers of 0.42 x 4 um | from vdd to b, gate sn |
| su3 | nfet_01v8_lvt | 4 fingers of 0.42 x 0.5 um | sn, gate a |
| pbb | pfet_01v8 diode | 2 fingers of 2.5 x 1 um | vnp |
| nbb | nfet_01v8_lvt diode | 2 fingers of 5 x 1 um | vpw |
| md | pfet_01v8 diode, body vnp | 2 fingers of 5 x 0.18 um | vbp |
| swp | pfet_01v8 pull-ups, gate pdb | 4 fingers each of 1 x 0.15 um | pg, vbp, gp, vnp |
| swf | pfet_01v8 pull-up, gate fbb_en | 2 fingers of 1 x 0.15 um | vnp |
| swn | nfet_01v8_lvt pull-downs, gate pd | 4 fingers each of 1 x 0.15 um | a, b, vpw, sn |
| swf2 | nfet_01v8_lvt pull-down, gate fbb_enb | 2 fingers of 1 x 0.15 um | vpw |
| invn, invp | inverters pd to pdb, fbb_en to fbb_enb | nfet 0.5 x 0.15 um, pfet 1 x 0.15 um, 4 fingers each | pdb, fbb_enb |
| osr, osc, osrst | the one-shot's RC and its reset on pd | res_xhigh_po 0.69 x 26.8 um; cap_mim_m3_1 30 x 30 um; nfet 16 x 1 x 0.15 um | pdb to dly |
| norn, norp1, norp2 | pren = NOR(pd, dly) | nfet 4 fingers each of 0.5 x 0.15 um; pfets 2 of 1 x 0.15 um | pren |
| bufn, bufp | inverters pren to preb, preb to pre | nfet 1 x 0.15 um, pfet 1 x 0.15 um, 4 fingers each | preb, pre |
| rbn, rbp; rpn, rpp | the clamps' rails: pre to preb2, preb2 to pre2 | nfet 4 x 5 um, pfet 2 x 5 um; nfet 2 x 2 um, pfet 12 x 5 um, L 0.15 | preb2, pre2 |
| osr2, osc2, osrst2 | the late one-shot's RC from preb, reset on pre | res_xhigh_po 3 x 13.4 um; cap_mim_m3_1 30 x 15 um; nfet 2 x 1 um | dly2 |
| bufn2, bufp2; rln, rlp | dly2 to prel to prelb; gp's rail prelb to pre2l | 4 fingers each of 1 x 0.15 um; nfet 4 x 2 um, pfet 12 x 5 um | prel, pre2l |
| injb, injw; rjb, rjw | sources into bc and vpw, gates on preb2 | pfet 16 and 8 fingers of 2.5 x 0.18 um; res_xhigh_po 2 x 5.8 um in parallel, 7.8 um | jb to bc, jw to vpw |
| snkn, snkgf, snkg | sinks out of vnp (pre2), gp (pre2, then pre2l) | nfet_01v8_lvt 2, 6 and 2 fingers of 1 x 2 um | vnp, gp |
| clb, clw | clamps of bc, and so b (copy of M2), and vpw (copy of NBB, own p-well) on preb2 | nfet 32 fingers of 2.5 x 0.5 um; 16 of 5 x 1 um | bc, vpw |
| cln, clg | clamps of vnp (copy of PBB, own n-well) on pre2 and gp (copy of MD, body vnp) on pre2l | pfet 24 fingers of 2.5 x 1 um; 2 of 5 x 0.18 um | vnp, gp |

Every nfet_01v8_lvt sits in deep n-well. `iroprim.blocks.lna_bias` holds the
roles and their nets. `python -m iroprim.blocks.lna_bias` draws
xschem/lna_bias.sch from the same tables with the kit's device symbols, by
function (the README, Schematics; its picture is
docs/schematic_lna_bias.png), and netlists it to netlist/lna_bias.spice,
the schematic that LVS holds the layout to. A role's devices are one
symbol each set on the same nets, named after the role and the role pin
its first terminal is on (PMIR_DREF, PMIR_DOUT1, ...).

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

`python -m iroprim.blocks.lna_bias --study --out build --jobs 2` (`make
bias-study`, 2026-12-24, on c8fcf89, the chain sized for matching and RREF at 38.8 um) ran the bench at the
15 corners (build/bias_study.txt). The law column is the sizing's reference current
from design/sizes.json.

| corner | idd, fbb_en high (mA) | idd, fbb_en low (mA) | sink (uA) | law (uA) | vpw (V) | vnp (V) | gp (V) | started | pd high (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 2.102 | 1.738 | 52.58 | 50.41 | 0.413 | 0.514 | 0.485 | yes | 0.0042 |
| tt_m20 | 1.927 | 1.472 | 48.65 | 45.81 | 0.434 | 0.422 | 0.467 | yes | 0.0006 |
| tt_85 | 2.348 | 2.074 | 58.15 | 57.30 | 0.385 | 0.634 | 0.509 | yes | 0.1512 |
| ss_27 | 1.877 | 1.572 | 47.43 | 45.09 | 0.427 | 0.517 | 0.456 | yes | 0.0009 |
| ss_m20 | 1.713 | 1.331 | 43.53 | 40.72 | 0.448 | 0.424 | 0.443 | yes | 0.0005 |
| ss_85 | 2.117 | 1.882 | 53.12 | 51.84 | 0.397 | 0.638 | 0.474 | yes | 0.0211 |
| ff_27 | 2.420 | 1.969 | 59.64 | 57.79 | 0.400 | 0.510 | 0.515 | yes | 0.0522 |
| ff_m20 | 2.226 | 1.659 | 55.61 | 52.85 | 0.422 | 0.419 | 0.490 | yes | 0.0020 |
| ff_85 | 2.682 | 2.349 | 65.13 | 65.11 | 0.374 | 0.630 | 0.545 | yes | 1.0296 |
| sf_27 | 1.672 | 1.362 | 41.64 | 40.31 | 0.379 | 0.520 | 0.442 | yes | 0.0016 |
| sf_m20 | 1.531 | 1.129 | 38.49 | 36.60 | 0.402 | 0.426 | 0.426 | yes | 0.0006 |
| sf_85 | 1.879 | 1.650 | 46.20 | 46.06 | 0.352 | 0.644 | 0.468 | yes | 0.0435 |
| fs_27 | 2.678 | 2.243 | 67.47 | 64.38 | 0.448 | 0.507 | 0.521 | yes | 0.0233 |
| fs_m20 | 2.461 | 1.930 | 62.52 | 58.57 | 0.468 | 0.418 | 0.501 | yes | 0.0011 |
| fs_85 | 2.971 | 2.637 | 74.27 | 72.87 | 0.418 | 0.625 | 0.544 | yes | 0.5352 |

What the table shows:

- The reference starts and settles at every corner, and each ramp ends at
  its awake operating point. Node a ends lowest at sf 85 C, at 0.466 V.
- The highest supply current is 2.97 mA at fs 85 C, 0.17 mA over the
  2.8 mA budget before extraction (the architecture, section 1.4) and
  inside the 3 mA limit. The sizing's study predicted 2.84 mA there at
  the law's current (Sizing of the LNA core, section The chosen design);
  the sink runs 1.9 % over the law there.
- The sink's current sits 0 to 7 % above the law: RREF was narrowed from
  40.2 to 38.8 um for 3.5 % more current (section Mismatch). It is highest
  over the law, by 6.9 %, at ss -20 C, and on it at ff 85 C.
- gp is lowest at sf -20 C, at 0.426 V. The sink needs at least 0.2 V
  there (R2-2).
- vpw stays within 0.35 to 0.47 V. vnp sits 0.55 to 0.78 V below vdd, more
  forward bias than the 0.4 V that the sizing assumed: the n-well junctions
  of MP and MD conduct M3's current.
- With `fbb_en` low the supply current falls by 11 to 26 %, vpw falls to
  under 10 mV and vnp rises to within 30 mV of vdd.
- With `pd` high, the block (core and bias cell) draws at most 1.03 uA,
  at ff 85 C, against the specification's 5 uA (the specification,
  Specification). The fast start's off switches and drivers draw most of
  it; the cell without them drew 0.13 uA there.

`tests/test_bias_cell.py` runs the bench at tt_27, sf_m20 and ff_85. It
holds the start-up and settling at the first two and the power-down current
at ff_85 under 5 uA. As a hand check, it holds the supply current at tt_27
to 41 and 10/12 times the sink's (the stage at 40 times, MD, and ten of
M1's current in the cell's own branches), within 10 %.

## Mismatch

The block's spread under mismatch once came mostly from this cell. At tt
27 C, 500 extracted samples (Mismatch at tt 27 C, the run on 0577b63)
gave a supply current sigma of 0.21 mA (11 %) and a gain sigma of
0.486 dB, so 14 of 500 samples missed the gain row. The architecture's
section 1.5 sets the design's own targets: a supply current sigma of at
most 3 % and a gain sigma of at most 0.2 dB at 500 samples after
extraction, and margins after extraction at every corner of 0.5 dB of
gain, 1 dB of S11, 0.4 dB of NF and 0.2 mA of supply current. These are
the design's targets; the specification's limits do not change.

**Method.** `python -m iroprim.studies.mismatch` (`make mismatch`) shifts one
device at a time on the schematic at tt 27 C, with the kit's own mismatch
switched off (MC_MM_SWITCH=0). A MOS device's threshold moves by the kit's
sigma for its size, A/sqrt(W L) a finger over the square root of its finger
count (the kit's sw_mm_vth0 constants in models_global.spice), through a
source in series with its gate. A res_xhigh_po device's body is made longer
or shorter by the kit's relative sigma. Each device is shifted up and down,
and half the difference is its one-sigma effect on the supply current and
on the gain (least over 0.4 to 1.0 GHz, from node voltages,
benches/mismatch.spice). A group's share is the sum of its devices'
squared effects over the sum of all. Each run's operating point is checked
first (iroprim.sim.opcheck), and each shifted run starts from the nominal's
checked root. The summed variance is then held against sign-off's own Monte
Carlo on the schematic at the same corner (`signoff sim signoff/lna.toml rf
--corner tt_27 --schematic --samples 100`), the second estimate; the two
must agree within 25 % of the variance. `tests/test_mismatch.py` holds the
method's parts: the shift of one device against the kit's mismatch over 200
of its own samples, the shares in both orders, a share just past the
table's 10 % threshold, and missing or garbled inputs.

**Before and after.** Before is the cell as signed off on 6279902, by
the study alone (`python -m iroprim.studies.mismatch --netlist` on that commit's
netlist/lna.spice, 2026-12-24). After is the chain as it stands (`make
mismatch`, 2026-12-24; its study part rerun once each shifted run started
from the nominal's root, since one shifted run had landed on a root with
node b at 2.3 V). Each cell gives the group's one-sigma effect and its share
of the variance:

| group | supply current, before | after | gain, before | after |
|---|---|---|---|---|
| P0 to P4 | 0.185 mA (62.3 %) | 0.0607 mA (39.9 %) | 0.331 dB (61.0 %) | 0.101 dB (36.3 %) |
| ND and the sink | 0.126 mA (29.2 %) | 0.030 mA (9.8 %) | 0.230 dB (29.3 %) | 0.0512 dB (9.3 %) |
| MD | 0.0619 mA (7.0 %) | 0.0645 mA (45.1 %) | 0.119 dB (7.9 %) | 0.116 dB (47.4 %) |
| M1 | 0.0193 mA (0.7 %) | 0.0155 mA (2.6 %) | 0.0344 dB (0.7 %) | 0.0257 dB (2.3 %) |
| RREF | 0.0179 mA (0.6 %) | 0.0112 mA (1.4 %) | 0.0319 dB (0.6 %) | 0.0185 dB (1.2 %) |
| MP | 0.0106 mA (0.2 %) | 0.0108 mA (1.3 %) | 0.0203 dB (0.2 %) | 0.0194 dB (1.3 %) |
| RF | none | none | 0.0250 dB (0.3 %) | 0.0247 dB (2.2 %) |
| all groups, summed | 0.234 mA (11.64 % of 2.009 mA) | 0.0961 mA (4.57 % of 2.102 mA) | 0.424 dB | 0.168 dB |
| Monte Carlo, 100 samples | not run | 0.0967 mA | not run | 0.171 dB |

M2, M3, MN, NBB, PBB, RB and the rest of the cell hold under 0.1 % each,
before and after. The two estimates agree: the summed variance is 1.3 %
(supply current) and 3.2 % (gain) under the Monte Carlo's. Before, the
500 extracted samples of Mismatch at tt 27 C (0.21 mA, 0.486 dB) stand
beside the summed 0.234 mA and 0.424 dB on the schematic.

**The schematic drawn with the kit's symbols.** With the schematic drawn
from the kit's device symbols (README, Schematics), `make mismatch` on
e9ff575 (2026-12-25) reads the same shares and the same summed sigma,
0.0961 mA and 0.168 dB, device for device, but sign-off's 100-sample Monte
Carlo on the new netlist reads 0.0787 mA and 0.137 dB: the summed variance
is +49 % and +50 % of it, past the 25 %, and the study fails. The two
netlists are one circuit (`tests/test_lna_core_schematic.py`,
`tests/test_bias_cell.py` spread every multiplier out and compare); what
changed is the order of the instances, so which random draw each device
takes. At 300 samples (`signoff sim signoff/lna.toml rf --corner tt_27
--schematic --samples 300`, 2026-12-25) the new netlist reads 0.0870 mA and
0.149 dB, and the role netlist of 7df6091 0.0919 mA and 0.161 dB; their
difference is within the spread of such an estimate (about 4 % of a sigma
at 300 samples, 7 % at 100). Against the 300 samples the summed variance is
+22 % (current, within 25 %) and +27 % (gain, past it). The miss stands as
`iroprim:mismatch:study_agreement`.

**After extraction, 500 samples.** `signoff sim signoff/lna.toml rf
--corner tt_27 --samples 500` on 5eb39d1 (the chain as built, the
extraction's fingers merged; Mismatch at tt 27 C, 2026-12-25):

| figure | before (0577b63) | after (5eb39d1) | the design's target |
|---|---|---|---|
| supply current sigma | 0.21 mA of 1.906 mA (11 %) | 0.0926 mA of 2.062 mA (4.49 %) | at most 3 % |
| gain sigma | 0.486 dB | 0.196 dB | at most 0.2 dB |
| least gain | 14.65 dB, 14 samples under 15 dB | 15.57 dB, none under 15 dB | every sample |
| worst S11, NF | -12.17 dB, 4.617 dB | -14.15 dB, 4.279 dB | every sample |

The gain sigma meets its target by 0.004 dB; the supply current sigma
misses it by 1.5 points (iroprim:mismatch:idd_sigma). The gain's mean
stands 1.24 dB over the row, 6.3 sigma.

On the resized core of the second pass (MD and CLG at 2 fingers of 4.5 um;
`make mc MC_TT_BENCHES=rf` on 1cf3a95 with only docs and test cases
edited, 2026-12-25, the run of Mismatch at tt 27 C now): supply current
sigma 0.0875 mA of 2.071 mA (4.22 %), gain sigma 0.188 dB, least gain
15.91 dB (mean 16.44 dB, 7.7 sigma over the row), worst S11 -14.17 dB and
NF 4.06 dB, every sample meeting every row. MD's narrower fingers did not
widen the current's spread, as MP's narrower fingers share the ratio; the
difference from 4.49 % is within the spread of a 500-sample estimate of a
sigma (about 3 %) and of a new draw on a new netlist.

Before, the PMOS mirror P0 to P4 held most of the spread: P1 and P4 each
carried M1's current, about 4.2 uA, at four fingers of 2.5 x 0.18 um, and
set the sink's current by their match (P1, ND and P4 were the three largest
devices). ND and the sink, at L 0.5 um, came next, and MD, the core
mirror's diode, third. After, MD is the largest share.

The sizes changed, from the reference to MD:

| device | before | after |
|---|---|---|
| P0, P2, P3 | 4 fingers of 2.5 x 0.18 um | 8 fingers of 2.5 x 0.36 um |
| P1 | 4 fingers of 2.5 x 0.18 um, M1's current | 24 fingers of 2.5 x 0.36 um, three times M1's current |
| P4 | 4 fingers of 2.5 x 0.18 um, M1's current | 24 fingers of 2.5 x 0.36 um, three times M1's current |
| RREF | 3 units of 0.69 x 13.4 um in series | 3 units of 0.69 x 38.8 um in parallel |
| ND | 2 fingers of 2.5 x 0.5 um | 6 fingers of 2.5 x 2 um |
| the sink | 24 fingers of 2.5 x 0.5 um, 12 times ND | 24 fingers of 2.5 x 2 um, 4 times ND |
| M3 | 2 fingers of 2.5 x 0.5 um | 2 fingers of 2.5 x 2 um |
| MD, MP | 2 and 80 fingers of 5 x 0.18 um | unchanged |

P1 at three times M1's current into RREF at a third of its resistance keeps
the law I = Vgs(M1)/R, and makes P1 three times wider at the same density.
P4 at three times M1's current into ND, with the sink four times ND in
place of twelve, keeps the sink's current. Longer mirrors match better at
the same W/L, but each step in L costs pg's headroom at sf -20 C and loop
phase margin through the capacitance on pg and nd (attempts B and C below).
RREF is 3.5 % shorter than the law's length: the first sign-off run of the
resized chain read 5.019 dB of NF at sf 85 C after extraction, over the
5 dB limit, and 3.5 % more current in the whole chain took it to 4.942 dB
(below, Margins).

**Attempts.** Each candidate chain went through the study on the
schematic at tt 27 C (`python -m iroprim.studies.mismatch --netlist` on the
candidate's netlist, 2026-12-24) and, where it got that far, through the
bias study and the throw-away loop probe above (five corners). The
candidates' netlists were kept in build/ and are not committed; the table
gives what each run showed:

| attempt | chain | supply current sigma | what stopped it |
|---|---|---|---|
| B | P0 to P4 at L 2 um, ND and the sink at L 4 um | not run | the loop was dead at the cold corners |
| C | P0 to P4 at L 1 um | not run | pg at 0.03 V at sf -20 C |
| K2 | P1 and P4 wider, ND larger | 6.19 % | nd's capacitance too large for the wake |
| K3 | not kept | 5.0 % | 37 to 44 degrees of loop phase margin |
| K6 | not kept | 5.88 %, gain 0.218 dB | 48 to 58 degrees; P0 to P4 still the largest share |
| K7 | not kept | 4.98 %, gain 0.188 dB | 55 to 68 degrees |
| K8 | the sizes above, RREF 40.2 um | 4.61 % | 55 to 59 degrees; MD 45.6 % |
| as built | K8 with RREF 38.8 um | 4.57 %, gain 0.168 dB | MD 45 %, P0 to P4 40 % |

An earlier try with P0 to P4 at L 0.5 um and ND and the sink at L 1 um
(attempt A) was not carried on; its figures were not kept. The loop probe
was not rerun on the chain as built.

**MD is the floor.** MD is two fingers of 5 x 0.18 um, 1.8 um2. Its
threshold sigma, about 5.5 mV (design review, R3-7), moves its current and
so MP's by 3.1 % (0.0645 mA of the 0.0961 mA). At MP's length only more area cuts it: MD at
four fingers halves its variance but doubles the sink's current, about
53 uA more at tt 27 C and 74 uA at fs 85 C, where the supply current
already reads 2.96 mA against the 3 mA limit after extraction. A longer MD
than MP leaves the mirror's ratio to the two lengths' channel-length
modulation, which the corners move. A servo that compares a replica of the
stage with the reference and sets gp was weighed and not built: it is a
second loop on gp, which the fast start drives at wake, and its own offset
would take MD's place. The 3 % target is not reached; the best figures are
4.57 % on the schematic and 4.49 % at 500 samples after extraction
(iroprim:mismatch:idd_sigma).

**Margins.** After extraction, from `signoff run signoff/lna.toml` on
c8fcf89 (2026-12-24) and again in `.ci/run` on a clean clone of 365cc0e
(2026-12-25, the run of the README's table; the same figures but sf -20 C's
wake, 298 ns then and 294 ns now), each row's margin to its limit at each
corner:

| corner | gain (margin) | S11 (margin) | NF (margin) | supply current (margin) | wake (margin) |
|---|---|---|---|---|---|
| tt 27 C | 16.25 dB (1.25) | -16.13 dB (6.13) | 3.99 dB (1.01) | 2.06 mA (0.94) | 216 ns (284) |
| tt -20 C | 16.73 dB (1.73) | -14.71 dB (4.71) | 3.33 dB (1.67) | 1.77 mA (1.23) | 254 ns (246) |
| tt 85 C | 15.76 dB (0.76) | -19.00 dB (9.00) | 4.68 dB (0.32) | 2.34 mA (0.66) | 186 ns (314) |
| ss 27 C | 16.30 dB (1.30) | -12.99 dB (2.99) | 4.15 dB (0.85) | 1.85 mA (1.15) | 304 ns (196) |
| ss -20 C | 16.77 dB (1.77) | -11.94 dB (1.94) | 3.46 dB (1.54) | 1.58 mA (1.42) | 370 ns (130) |
| ss 85 C | 15.87 dB (0.87) | -15.23 dB (5.23) | 4.83 dB (0.17) | 2.11 mA (0.89) | 252 ns (248) |
| ff 27 C | 15.98 dB (0.98) | -19.43 dB (9.43) | 3.82 dB (1.18) | 2.37 mA (0.63) | 108 ns (392) |
| ff -20 C | 16.44 dB (1.44) | -17.78 dB (7.78) | 3.20 dB (1.80) | 2.02 mA (0.98) | 172 ns (328) |
| ff 85 C | 15.43 dB (0.43) | -19.07 dB (9.07) | 4.52 dB (0.48) | 2.67 mA (0.33) | 136 ns (364) |
| sf 27 C | 15.65 dB (0.65) | -11.88 dB (1.88) | 4.25 dB (0.75) | 1.64 mA (1.36) | 222 ns (278) |
| sf -20 C | 16.05 dB (1.05) | -10.83 dB (0.83) | 3.57 dB (1.43) | 1.39 mA (1.61) | 294 ns (206) |
| sf 85 C | 15.20 dB (0.20) | -13.76 dB (3.76) | 4.94 dB (0.06) | 1.87 mA (1.13) | 192 ns (308) |
| fs 27 C | 16.67 dB (1.67) | -19.29 dB (9.29) | 3.79 dB (1.21) | 2.63 mA (0.37) | 202 ns (298) |
| fs -20 C | 17.21 dB (2.21) | -20.21 dB (10.21) | 3.14 dB (1.86) | 2.28 mA (0.72) | 154 ns (346) |
| fs 85 C | 16.11 dB (1.11) | -17.75 dB (7.75) | 4.47 dB (0.53) | 2.96 mA (0.04) | 176 ns (324) |

The gain, NF and supply-current margins miss the architecture's targets at
the hot corners and S11's at sf -20 C (iroprim:margin:extraction). The
current spreads from 1.39 mA (sf -20 C) to 2.96 mA (fs 85 C), since the
law's current goes as 1/R and sf runs with high passives and fs with low:
NF at sf 85 C wants more current, and the supply current at fs 85 C wants
less. The mismatch fix narrowed the tt 27 C spread (the 30 samples' supply
current now reads 1.92 to 2.27 mA, against 1.58 to 2.66 mA on 6279902) but
not the corners'.

**30 samples at each corner.** The rf bench at 30 mismatch samples at
each of the 15 corners on the extraction (`signoff sim signoff/lna.toml rf
--corner CORNER --samples 30` with sign-off's fixed seeds, the loop of
`make mc-corners` with `MC_BENCHES=rf`; the tree committed as 365cc0e,
2026-12-25), the worst sample of each row:

| corner | least gain | worst S11 | worst NF | greatest supply current | greatest power-down current | samples that miss a row |
|---|---|---|---|---|---|---|
| tt 27 C | 15.80 dB | -14.79 dB | 4.18 dB | 2.28 mA | 0.00441 uA | none |
| tt -20 C | 16.18 dB | -13.35 dB | 3.52 dB | 2.00 mA | 0.00063 uA | none |
| tt 85 C | 15.36 dB | -17.42 dB | 4.86 dB | 2.54 mA | 0.156 uA | none |
| ss 27 C | 15.77 dB | -11.84 dB | 4.35 dB | 2.05 mA | 0.00092 uA | none |
| ss -20 C | 16.13 dB | -10.74 dB | 3.67 dB | 1.80 mA | 0.000581 uA | none |
| ss 85 C | 15.41 dB | -13.92 dB | 5.02 dB | 2.31 mA | 0.0221 uA | 3 NF |
| ff 27 C | 15.61 dB | -18.37 dB | 3.99 dB | 2.60 mA | 0.0539 uA | none |
| ff -20 C | 16.00 dB | -16.57 dB | 3.37 dB | 2.27 mA | 0.0021 uA | none |
| ff 85 C | 15.10 dB | -18.40 dB | 4.68 dB | 2.88 mA | 1.05 uA | none |
| sf 27 C | 15.10 dB | -10.86 dB | 4.46 dB | 1.82 mA | 0.0017 uA | none |
| sf -20 C | 15.37 dB | -9.77 dB | 3.80 dB | 1.58 mA | 0.000626 uA | 3 S11 |
| sf 85 C | 14.72 dB | -12.64 dB | 5.15 dB | 2.05 mA | 0.0453 uA | 7 gain, 12 NF |
| fs 27 C | 16.32 dB | -18.41 dB | 3.95 dB | 2.88 mA | 0.0241 uA | none |
| fs -20 C | 16.79 dB | -19.10 dB | 3.30 dB | 2.55 mA | 0.00113 uA | none |
| fs 85 C | 15.80 dB | -17.06 dB | 4.63 dB | 3.20 mA | 0.549 uA | 8 supply current |

Four corners miss the architecture's target that every binding row hold
at 30 samples at every corner (iroprim:mc:every_corner): the hot sf and ss
corners on NF and gain, where the margins above are thinnest; sf -20 C on
S11; and fs 85 C on the supply current, which the 3.5 % of current added
for sf 85 C's NF pushed to 2.96 mA at the corner and 3.20 mA at its worst
sample. The issue that set these targets had 10 of 30 samples miss gain
(14.19 dB at worst) and 10 miss NF (5.34 dB) at sf 85 C before the chain
was resized; now 7 miss gain (14.72 dB) and 12 miss NF (5.15 dB). The
wake bench's 30 samples at each corner are in Wake, section Results
after extraction.

**Where extraction costs at sf 85 C.** A throw-away probe (not project
code; 2026-12-24, on the extraction of the chain before RREF was
shortened) took parasitics out of the extracted core one group at a time
and reran the rf deck at sf 85 C. What it read, and the lever each
points at:

- The capacitance on rfout (112 fF across MP's drain and source, 56 fF on
  MN's drain) costs 1.22 dB of gain. Fewer fingers of MP or MN, or a
  narrower output track, give it back; both devices' widths are set by
  gm at the stage's current, so this trades against NF.
- CIN's bottom plate puts 385 fF on x, worth 0.1 to 0.18 dB of NF; gp's
  101 fF to vss, 0.06 dB. Flipping CIN so that its bottom plate sits on
  rfin is the cheaper of the two.
- Current: about 0.02 dB of NF and 0.05 dB of gain per % of the stage's
  current, so the NF margin of 0.4 dB at sf 85 C would take about 17 %
  more current, which fs 85 C does not have (0.04 mA of margin).
- At 1 GHz the source resistance makes 31.5 % of the output noise, MN
  about 40 %, MP about 17 % and RF 11 %.

None of these levers was taken: each moves the layout of the core, and the
time of this change went to the chain's matching. Only the 3.5 % of current
above was tried for the margins, one attempt where three are asked; the
margins stand open (iroprim:margin:extraction).

**At 1.14 V.** The rf bench on the extraction with vdd at 1.14 V
(`signoff sim signoff/lna.toml rf --corner sf_85 --at vdd=1.14 --samples 0`,
and the same at ff_85; c8fcf89 with these docs edited, 2026-12-24):

| corner | gain | S11 | NF | supply current |
|---|---|---|---|---|
| sf 85 C | 14.98 dB | -13.27 dB | 5.01 dB | 1.82 mA |
| ff 85 C | 15.22 dB | -19.47 dB | 4.59 dB | 2.58 mA |

sf 85 C misses the gain row by 0.02 dB and the NF row by 0.01 dB at the
low supply; the probe on 2f8501c before the chain was resized read
14.80 dB and 5.06 dB there. The other corners at 1.14 V were not run
(iroprim:margin:low_supply).

**Margins, the second attempt: the core resized and redrawn.** The
architecture's section 1.6, step 2. The sizing study's search over the
layout's levers (Sizing of the LNA core, section The layout's levers) took
the core from MN 40 fingers, MP 80 fingers of 5 um, RF 2.54 um and CIN
5 x 5 to MN 50 fingers, MP 80 fingers of 4.5 um with MD at 2 of 4.5 um (the
mirror's ratio of widths kept), RF 2.67 um and CIN 5 x 3. rfout's column
moved to the end of MN's drain spine nearer RF (its track 73 to 56 um) and
gp's track rises from RB into CCP's plate (45 to 33 um). The reference, its
resistor and the rest of the bias cell are unchanged. After extraction, from
`signoff run signoff/lna.toml` on the tree committed as 1cf3a95 (2026-12-25,
SIGNOFF PASS; `build/signoff/lna/spec/values.csv`), each row's margin to
its limit at each corner:

| corner | gain (margin) | S11 (margin) | NF (margin) | supply current (margin) | wake (margin) |
|---|---|---|---|---|---|
| tt 27 C | 16.44 dB (1.44) | -15.73 dB (5.73) | 3.85 dB (1.15) | 2.07 mA (0.93) | 152 ns (348) |
| tt -20 C | 16.86 dB (1.86) | -14.34 dB (4.34) | 3.21 dB (1.79) | 1.77 mA (1.23) | 178 ns (322) |
| tt 85 C | 15.97 dB (0.97) | -18.37 dB (8.37) | 4.53 dB (0.47) | 2.35 mA (0.65) | 128 ns (372) |
| ss 27 C | 16.44 dB (1.44) | -12.83 dB (2.83) | 4.00 dB (1.00) | 1.85 mA (1.15) | 306 ns (194) |
| ss -20 C | 16.87 dB (1.87) | -11.79 dB (1.79) | 3.34 dB (1.66) | 1.58 mA (1.42) | 258 ns (242) |
| ss 85 C | 16.05 dB (1.05) | -14.96 dB (4.96) | 4.67 dB (0.33) | 2.12 mA (0.88) | 254 ns (246) |
| ff 27 C | 16.20 dB (1.20) | -16.18 dB (6.18) | 3.69 dB (1.31) | 2.38 mA (0.62) | 154 ns (346) |
| ff -20 C | 16.61 dB (1.61) | -16.31 dB (6.31) | 3.08 dB (1.92) | 2.03 mA (0.97) | 118 ns (382) |
| ff 85 C | 15.66 dB (0.66) | -15.71 dB (5.71) | 4.37 dB (0.63) | 2.68 mA (0.32) | 136 ns (364) |
| sf 27 C | 15.82 dB (0.82) | -11.77 dB (1.77) | 4.10 dB (0.90) | 1.64 mA (1.36) | 224 ns (276) |
| sf -20 C | 16.17 dB (1.17) | -10.74 dB (0.74) | 3.45 dB (1.55) | 1.39 mA (1.61) | 210 ns (290) |
| sf 85 C | 15.40 dB (0.40) | -13.57 dB (3.57) | 4.79 dB (0.21) | 1.88 mA (1.12) | 148 ns (352) |
| fs 27 C | 16.88 dB (1.88) | -16.00 dB (6.00) | 3.65 dB (1.35) | 2.64 mA (0.36) | 202 ns (298) |
| fs -20 C | 17.37 dB (2.37) | -16.43 dB (6.43) | 3.02 dB (1.98) | 2.28 mA (0.72) | 152 ns (348) |
| fs 85 C | 16.35 dB (1.35) | -15.16 dB (5.16) | 4.32 dB (0.68) | 2.97 mA (0.03) | 178 ns (322) |

Against the architecture's targets of section 1.5, the two attempts' least
margins:

| row | target | first attempt | second attempt | met |
|---|---|---|---|---|
| gain | 0.5 dB | 0.20 dB (sf 85 C) | 0.40 dB (sf 85 C) | no |
| S11 | 1 dB | 0.83 dB (sf -20 C) | 0.74 dB (sf -20 C) | no |
| NF | 0.4 dB | 0.06 dB (sf 85 C) | 0.21 dB (sf 85 C); 0.33 dB at ss 85 C | no |
| supply current | 0.2 mA | 0.04 mA (fs 85 C) | 0.03 mA (fs 85 C) | no |

The resizing doubled the gain margin at sf 85 C and gave 0.15 dB of NF
there, 0.16 dB at ss 85 C and 0.23 dB of gain at ff 85 C, at the same
current. It stopped on S11 at sf -20 C and on the supply current at fs 85 C,
which the levers can't buy: the search holds each lever's current to the
grid's choice, and RF, which buys gain and NF, costs S11 at sf -20 C
(about 0.9 dB per 10 %; its 5 % step spent what MN's and MP's steps gave).
The model read S11 at sf -20 C 0.21 dB worse than the extraction (-10.53
against -10.74 dB), a corner that its check at 85 C does not cover. The
current margin at fs 85 C is the law's (the architecture, section 1.6,
step 4), and the S11 margin is RF's against gain at sf 85 C, which a
flatter current over the corners would free. The wake's slowest corner is
ss 27 C at 306 ns, against 370 ns at ss -20 C before, as CIN's smaller
plate leaves the stage less to charge at x. The loop's least phase margin
is 56.7 degrees at fs -20 C, the same as before: MD's narrower fingers
sit outside the loop.

**30 samples, second attempt.** The rf bench at 30 mismatch samples on the
extraction of the resized core (`signoff sim signoff/lna.toml rf --corner
sf_85,fs_85,sf_m20,ss_85 --samples 30` with sign-off's fixed seeds, on
1cf3a95, 2026-12-25), at the four corners that missed on the first
attempt, the worst sample of each row:

| corner | least gain | worst S11 | worst NF | greatest supply current | samples that miss a row | first attempt |
|---|---|---|---|---|---|---|
| sf 85 C | 15.16 dB | -13.01 dB | 4.89 dB | 2.04 mA | none | 7 gain (14.72 dB), 12 NF (5.15 dB) |
| ss 85 C | 15.83 dB | -14.32 dB | 4.76 dB | 2.29 mA | none | 3 NF (5.02 dB) |
| sf -20 C | 15.81 dB | -10.16 dB | 3.57 dB | 1.56 mA | none | 3 S11 (-9.77 dB) |
| fs 85 C | 16.21 dB | -14.74 dB | 4.39 dB | 3.20 mA | 17 supply current | 8 supply current (3.20 mA) |

The sigmas over the 30 samples: gain 0.19 dB and NF 0.08 dB at sf 85 C,
S11 0.46 dB at sf -20 C, supply current 0.096 mA at fs 85 C. Three of the
four corners now hold every row at 30 samples; fs 85 C misses the supply
current in 17 of 30, because its nominal 2.97 mA sits 0.3 sigma under the
limit. Thirty samples are a small set, and the draws follow the extracted
netlist: the same runs on the tree before CLG followed MD, whose netlist
differed in CLG alone, read 2 samples under 15 dB of gain at sf 85 C
(14.89 dB), 5 over -10 dB of S11 at sf -20 C (-9.66 dB) and 7 over 3 mA at
fs 85 C (3.15 mA); running sf 85 C alone gives the same samples as in the
four corners' run. The other eleven corners were not rerun: the
architecture's section 1.6, step 5, runs the full sweep on the kept design
only (iroprim:mc:every_corner). The wake bench at 30 samples (`signoff sim
signoff/lna.toml wake --corner sf_m20,ss_m20 --samples 30`, on 1cf3a95)
wakes in 190 to 324 ns at sf -20 C and 244 to 378 ns at ss -20 C, against
206 to 434 ns and 258 to 392 ns on the first attempt.

**At 1.14 V, second attempt.** The rf, wake, ac and loop benches on the
extraction of the resized core with vdd at 1.14 V at all 15 corners, no
mismatch (`signoff sim signoff/lna.toml rf wake ac loop --corner
CORNERS --at vdd=1.14 --samples 0`, on 1cf3a95, 2026-12-25):

| corner | gain | S11 | NF | supply current | wake | loop phase margin |
|---|---|---|---|---|---|---|
| tt 27 C | 16.22 dB | -15.17 dB | 3.91 dB | 2.00 mA | 156 ns | 64.8 deg |
| tt -20 C | 16.62 dB | -13.80 dB | 3.28 dB | 1.70 mA | 184 ns | 62.2 deg |
| tt 85 C | 15.76 dB | -17.65 dB | 4.59 dB | 2.28 mA | 196 ns | 67.5 deg |
| ss 27 C | 16.22 dB | -12.38 dB | 4.06 dB | 1.80 mA | 226 ns | 67.5 deg |
| ss -20 C | 16.61 dB | -11.34 dB | 3.40 dB | 1.53 mA | 272 ns | 64.3 deg |
| ss 85 C | 15.83 dB | -14.40 dB | 4.73 dB | 2.06 mA | 266 ns | 70.8 deg |
| ff 27 C | 15.99 dB | -16.33 dB | 3.75 dB | 2.30 mA | 160 ns | 61.5 deg |
| ff -20 C | 16.38 dB | -16.39 dB | 3.15 dB | 1.94 mA | 184 ns | 59.6 deg |
| ff 85 C | 15.46 dB | -15.92 dB | 4.44 dB | 2.60 mA | 142 ns | 63.9 deg |
| sf 27 C | 15.58 dB | -11.37 dB | 4.17 dB | 1.59 mA | 178 ns | 69.9 deg |
| sf -20 C | 15.89 dB | -10.32 dB | 3.52 dB | 1.33 mA | 208 ns | 69.1 deg |
| sf 85 C | 15.18 dB | -13.10 dB | 4.86 dB | 1.82 mA | 146 ns | 72.3 deg |
| fs 27 C | 16.67 dB | -16.26 dB | 3.70 dB | 2.56 mA | 214 ns | 59.9 deg |
| fs -20 C | 17.14 dB | -16.68 dB | 3.08 dB | 2.21 mA | 156 ns | 57.3 deg |
| fs 85 C | 16.13 dB | -15.46 dB | 4.38 dB | 2.89 mA | 192 ns | 62.5 deg |

Every binding row is met at every corner at 1.14 V, the architecture's
target of section 1.5, where the first attempt missed at sf 85 C (14.98 dB
and 5.01 dB); the ac bench's second reading of gain and S11 agrees within
0.003 dB, and the power-down current is 0.91 uA at most (ff 85 C). The
margins at 1.14 V are thinner than at 1.2 V: 0.18 dB of gain and 0.14 dB
of NF at sf 85 C, 0.32 dB of S11 at sf -20 C. The first run of these
benches found the short sleep at ss -20 C taking 850 ns to wake, where the
long sleep took 266 ns: gp's clamp CLG was still drawn at 5 um fingers
beside MD's 4.5 um, so it clamped gp off MD's density. CLG now takes MD's
size from the sizes (272 ns there; Wake, section The second pass's core).
The crossings at 1.14 V are in Crossings (iroprim:crossings:gain_ff_highrc_85_lowvdd).

## Loop gain

The loop bench (`python -m iroprim.sim.bench loop`, the `loop` row in
signoff/lna.toml) measures the reference loop on the extracted block at
every corner. `iroprim.sim.loopgain` rewrites the extraction with M2's gate
on a port of its own, so the testbench (xschem/tb_loop.sch) can break the
loop there with a zero-volt source and inject a current beside it. The
operating point is the block's own, because neither source carries DC.
Two .ac runs, one per source, give the loop gain by Tian's method, which
counts the loading on both sides of the break. The bench prints the phase
margin at the crossover, the crossover frequency and the DC loop gain. A
loop with no crossover, one whose crossover lies past the grid's 10 GHz,
and one whose sense at DC is positive feedback all fail.

tests/test_loopgain.py holds Tian's formula on a toy loop of two
transconductors to the loop's exact return ratio within 0.1 %, with the
break loaded on both sides. On the schematic at tt 27 C it holds the
bench to a second method, the loop opened by a 1 GH inductor and driven
through 1 F at M2's gate: the two agree within 1 degree and 2 % of
crossover frequency. A swapped sense reads as positive feedback and fails.

The first runs on the extraction read far less margin than the schematic
(58 degrees at 14.5 MHz at tt 27 C). Node a carries 136 fF of wiring
there, so its pole (RREF/3, about 41 kohm) falls under the crossover.
Removing a's extracted capacitors alone took fs -20 C from 22 to 46
degrees. We weighed three mends on the extracted deck at fs -20 C. CC at
three times its size read 52 degrees for 8 more MiM units. An ideal
resistor in series with CC read 44, 51, 53 and 51 degrees at 0.8, 1.2, 1.6
and 2 kohm, and 22 degrees at 4 kohm, where the zero lets the crossover
run up to 40 MHz. RZ is therefore one res_xhigh_po strip of 2.85 x 2.2 um,
about 1.6 kohm at tt 27 C (1.39 kohm at ff 85 C, 2.39 kohm at ss -20 C by
the corrected model). It adds no current and leaves the rf bench's figures
at tt 27 C unchanged to the printed digit, and the wake bench read the same
t_wake at tt 27, ss -20, sf -20 and fs 85 C (216, 370, 298 and 176 ns).

| corner | phase margin, before RZ | crossover, before RZ | phase margin, with RZ | crossover, with RZ | DC loop gain |
|---|---|---|---|---|---|
| tt 27 C | 31.9 deg | 10.8 MHz | 64.2 deg | 13.8 MHz | 50.7 dB |
| tt -20 C | 26.4 deg | 12.1 MHz | 61.3 deg | 17.1 MHz | 52.0 dB |
| tt 85 C | 39.4 deg | 9.4 MHz | 67.0 deg | 10.9 MHz | 48.8 dB |
| ss 27 C | 32.9 deg | 9.4 MHz | 67.0 deg | 12.8 MHz | 51.4 dB |
| ss -20 C | 27.5 deg | 10.5 MHz | 63.1 deg | 15.9 MHz | 52.6 dB |
| ss 85 C | 40.4 deg | 8.3 MHz | 70.4 deg | 10.0 MHz | 49.5 dB |
| ff 27 C | 30.8 deg | 12.7 MHz | 61.0 deg | 15.3 MHz | 49.9 dB |
| ff -20 C | 25.3 deg | 14.3 MHz | 58.8 deg | 18.8 MHz | 51.2 dB |
| ff 85 C | 38.3 deg | 10.9 MHz | 63.4 deg | 12.2 MHz | 48.0 dB |
| sf 27 C | 37.4 deg | 8.0 MHz | 69.3 deg | 10.1 MHz | 50.1 dB |
| sf -20 C | 31.6 deg | 9.0 MHz | 66.5 deg | 12.7 MHz | 51.4 dB |
| sf 85 C | 45.5 deg | 6.8 MHz | 71.9 deg | 7.8 MHz | 48.1 dB |
| fs 27 C | 27.0 deg | 14.7 MHz | 59.4 deg | 18.6 MHz | 51.1 dB |
| fs -20 C | 21.9 deg | 16.3 MHz | 56.7 deg | 22.6 MHz | 52.3 dB |
| fs 85 C | 33.9 deg | 12.9 MHz | 62.0 deg | 15.1 MHz | 49.3 dB |

Before RZ: `signoff sim signoff/lna.toml loop --corner CORNER --samples 0`
on the tree of e4792c1 with the loop bench added (2026-12-25). With RZ:
`signoff run signoff/lna.toml` on 70da6d7 (2026-12-25), whose least phase margin is 56.7 degrees at fs -20 C.

Under mismatch the loop keeps its margin. 30 samples at tt 27 C read 62.5
to 66.3 degrees, and 30 at fs -20 C, the corner of least margin, 54.1 to
59.2 degrees (`signoff sim CONFIG loop --corner tt_27,fs_m20 --samples 30`
on e89632c, 2026-12-25, where CONFIG is a configuration outside the
project that includes signoff/lna.toml and adds the loop row with 30
samples, since the project's row has none).

## Substrate current of the wells

The n-wells of MP, MD, PBB and the clamps CLN and CLG sit at vnp, 0.53 to
0.64 V below vdd on the extraction, and each p+ diffusion above the well
is the emitter of the kit's vertical PNP
(sky130_fd_pr__pnp_05v5_W0p68L0p68): the n-well is its base and the
substrate its collector. MP's, MD's and PBB's sources at vdd are such
emitters, and so are the dummy fingers at vdd in those wells. In the same
way each n+ diffusion below vpw in MN's p-well, or in the bias cell's
p-wells at vpw, is the emitter of the kit's vertical NPN
(sky130_fd_pr__npn_05v5_W1p00L1p00), whose collector is the deep n-well.
The layout generators tie every deep n-well of the block to vdd. The kit's
MOS models carry the junction's current into the well but not the
collector current, so every bench adds it (the design review, R3-3).

**The correcting element.** `iroprim.sim.wells` runs on the netlist after the
fingers are merged. For every pfet whose body is not vdd, and every nfet
whose body is not vss, each drain or source on a net other than the body
gets one element, in the transistor's own subcircuit. The element is a
replica of the kit's device at m equal to the diffusion's area (ad or as,
times the transistor's m) over the kit device's emitter area, 0.4624 um2
for the PNP and 1 um2 for the NPN. Copies of the emitter and base voltages
drive the replica, and its collector current is copied through a 10 ns
low-pass from the emitter's net to the collector's (vss for the PNP, vdd
for the NPN). The current is drawn from vdd, so the rf bench's supply
current counts it. On the schematic's hierarchy a port counts as vdd or
vss when every instance ties it there. A drain and source on one net are
one emitter with both areas, because Magic writes a diffusion that two
fingers share on one of them.

The kit's device is not placed on the nets themselves. Its junction
capacitances are already in the MOS model and in the extraction, and
counted twice they took 1.36 dB of gain at tt 27 C (cje alone is about
80 fF at MP's drain and 180 fF at MN's, both on rfout). Without the
low-pass, the replica's own junction charge and resistor noise reached
rfout, mostly through the NPN under MN's drain, and read 0.13 dB more gain
and 0.19 dB more NF over the wide band at tt 27 C. The replica's collector
sits at its base's voltage, which leaves out the Early effect, 0.4 % of
the current at 0.5 V of collector-base voltage.

**Collector current only.** The kit's base current is left out, because
the MOS model's junction diode already carries the junction's current into
the well. The two models do not agree on that current. A throw-away probe
(not project code) at tt 27 C read the source junction of one finger of MP
(0.75 um2 of diffusion and 5.3 um of perimeter) and the kit's PNP scaled
to the same area:

| vdd - vnp | MOS junction current into the well | PNP collector current | PNP base current |
|---|---|---|---|
| 0.55 V | 1.06 nA | 1.20 nA | 0.12 nA |
| 0.60 V | 4.4 nA | 7.7 nA | 0.65 nA |
| 0.65 V | 18 nA | 50 nA | 3.8 nA |
| 0.70 V | 74 nA | 321 nA | 23 nA |

R3-3 takes the well's terminal current to be the PNP's base current. The
substrate then takes up to beta (about 14) times it, the junctions must
carry beta + 1 times the sink's current, and vnp sits about
Vt ln(beta + 1), 70 mV, lower. The kit's models cannot be read that way:
above about 0.53 V, where the wells of every corner sit, the PNP's
collector current alone exceeds the MOS model's whole junction current, so
the MOS diode cannot be the emitter current of which the well sees only
one part in beta + 1. Adding the PNP's base current as well moves vnp the
other way, since at a fixed sink current a second path into the well
lowers the junctions' forward voltage. A throw-away run with the base
current copied too read vnp 2.4 mV higher at fs 85 C and 4.3 mV higher at
sf 85 C, with 7 to 13 % less collector current.

So the bench reproduces the first half of R3-3's reasoning. The sink
bounds the well's terminal current and so sets vnp, and the substrate
takes the kit's collector current at that vnp, not at a fixed voltage. It
does not reproduce the second half, because vnp moves by less than 0.2 mV.
In a throw-away probe of the rf bench's operating point, the well
junctions' currents (the MOS model's ibs and ibd, summed over the
transistors at vnp) came to 4.36 uA at tt 27 C and 6.09 uA at fs 85 C. The
collector current there is 1.90 and 12.4 uA, which is 0.44 and 2.0 times
the well's terminal current, not 14 times. At tt 27 C the dummy fingers at
vdd carry 3.6 uA of the 4.36 uA, through their long perimeters.

**Hand estimate.** `tests/test_wells.py` computes Gummel-Poon's forward
collector current from the kit's model card (is with its corner factor,
nf, var, vaf, ikf, and is's temperature law from tref 30 C through eg and
xti). It evaluates it at the rf bench's vdd - vnp over the source area of
MP, MD and PBB (62.2 um2) and holds it within 30 % of the bench's PNP
current at tt 27 C on the schematic. There the estimate reads 16.06 uA and
the bench 15.98 uA, at vdd - vnp 0.686 V. On the extraction at tt 27 C
(67.8 um2 at vdd with the dummies, vdd - vnp 0.627 V) the same estimate
gives 1.907 uA against the bench's 1.899 uA. A second test holds the rise
of the supply current to the summed collector currents within 5 %.

**Study.** `signoff sim signoff/lna.toml rf --corner CORNER --samples 0`
ran at the 15 corners on the extraction, before on e4792c1, and again
after on 55dab92 (2026-12-25). The currents and node voltages were read
from each run's checked operating point (rf_0_op/op.raw) by a throw-away
script, the collector currents from the replicas' sense sources. vpw and
gp read the same before and after to 0.1 mV, and each is given once.

| corner | PNP collector (uA) | of it MP's source (uA) | NPN collector (nA) | vdd - vnp, before (V) | vdd - vnp, after (V) | vpw (V) | gp (V) |
|---|---|---|---|---|---|---|---|
| tt 27 C | 1.90 | 1.68 | 0.496 | 0.6269 | 0.6269 | 0.4129 | 0.4505 |
| tt -20 C | 0.000447 | 0.000396 | 0.0404 | 0.5369 | 0.5369 | 0.4326 | 0.3313 |
| tt 85 C | 7.73 | 6.84 | 32 | 0.5461 | 0.5461 | 0.3846 | 0.5004 |
| ss 27 C | 1.45 | 1.28 | 0.666 | 0.6235 | 0.6235 | 0.4264 | 0.4201 |
| ss -20 C | 0.000335 | 0.000297 | 0.0429 | 0.5338 | 0.5338 | 0.4450 | 0.3033 |
| ss 85 C | 5.97 | 5.29 | 37.7 | 0.5425 | 0.5425 | 0.3960 | 0.4651 |
| ff 27 C | 2.64 | 2.33 | 0.39 | 0.6311 | 0.6311 | 0.4003 | 0.4819 |
| ff -20 C | 0.000629 | 0.000557 | 0.0385 | 0.5408 | 0.5408 | 0.4206 | 0.3616 |
| ff 85 C | 10.55 | 9.34 | 28 | 0.5505 | 0.5505 | 0.3735 | 0.5364 |
| sf 27 C | 1.23 | 1.09 | 0.141 | 0.6191 | 0.6191 | 0.3793 | 0.4059 |
| sf -20 C | 0.000286 | 0.000254 | 0.0351 | 0.5302 | 0.5302 | 0.4011 | 0.2820 |
| sf 85 C | 5.00 | 4.43 | 9.57 | 0.5369 | 0.5368 | 0.3519 | 0.4587 |
| fs 27 C | 3.05 | 2.70 | 2.09 | 0.6350 | 0.6350 | 0.4474 | 0.4890 |
| fs -20 C | 0.000732 | 0.000648 | 0.0559 | 0.5442 | 0.5442 | 0.4636 | 0.3752 |
| fs 85 C | 12.40 | 10.98 | 106 | 0.5558 | 0.5558 | 0.4164 | 0.5356 |

The rf bench's rows, before and after:

| corner | supply current, before (mA) | after (mA) | gain, before (dB) | after (dB) | S11, before (dB) | after (dB) | NF, before (dB) | after (dB) |
|---|---|---|---|---|---|---|---|---|
| tt 27 C | 2.0634 | 2.0653 | 16.254 | 16.254 | -16.131 | -16.130 | 3.9938 | 3.9939 |
| tt -20 C | 1.7650 | 1.7650 | 16.728 | 16.727 | -14.710 | -14.709 | 3.3294 | 3.3295 |
| tt 85 C | 2.3386 | 2.3463 | 15.756 | 15.756 | -18.999 | -19.000 | 4.6810 | 4.6811 |
| ss 27 C | 1.8456 | 1.8471 | 16.299 | 16.298 | -12.992 | -12.989 | 4.1532 | 4.1533 |
| ss -20 C | 1.5811 | 1.5811 | 16.767 | 16.767 | -11.936 | -11.933 | 3.4617 | 3.4618 |
| ss 85 C | 2.1087 | 2.1147 | 15.873 | 15.872 | -15.232 | -15.228 | 4.8316 | 4.8318 |
| ff 27 C | 2.3720 | 2.3747 | 15.981 | 15.981 | -19.427 | -19.430 | 3.8248 | 3.8249 |
| ff -20 C | 2.0211 | 2.0211 | 16.439 | 16.439 | -17.779 | -17.782 | 3.1954 | 3.1955 |
| ff 85 C | 2.6698 | 2.6804 | 15.425 | 15.425 | -19.066 | -19.067 | 4.5175 | 4.5176 |
| sf 27 C | 1.6379 | 1.6392 | 15.649 | 15.648 | -11.877 | -11.876 | 4.2462 | 4.2462 |
| sf -20 C | 1.3856 | 1.3856 | 16.047 | 16.047 | -10.832 | -10.831 | 3.5655 | 3.5656 |
| sf 85 C | 1.8704 | 1.8754 | 15.205 | 15.204 | -13.763 | -13.762 | 4.9425 | 4.9426 |
| fs 27 C | 2.6346 | 2.6377 | 16.672 | 16.672 | -19.293 | -19.294 | 3.7898 | 3.7898 |
| fs -20 C | 2.2793 | 2.2793 | 17.207 | 17.207 | -20.212 | -20.214 | 3.1408 | 3.1409 |
| fs 85 C | 2.9596 | 2.9721 | 16.107 | 16.107 | -17.745 | -17.744 | 4.4745 | 4.4746 |

What the tables show:

- The PNP's collector current is largest at fs 85 C, 12.4 uA, and MP's
  source carries 89 % of it. At -20 C it is under 1 nA, since the wells
  sit only 0.53 to 0.54 V below vdd there and the kit's saturation current
  falls with temperature.
- The NPN's collector current is at most 0.11 uA (fs 85 C), because vpw
  stays under 0.47 V.
- vdd - vnp moves by at most 0.15 mV (sf 85 C), and vpw and gp by less.
- The supply current rises by the collector current, at most by 12.5 uA.
  At fs 85 C it reads 2.972 mA against 2.960 mA before, 0.028 mA under the
  3 mA limit. Gain and NF move by at most 0.001 dB and S11 by 0.004 dB.
  Every row of the rf bench holds at every corner.
- On the schematic the wells sit deeper (0.686 V below vdd at tt 27 C),
  because the schematic has no dummies to share the sink's current, so
  the collector current is larger there: 16.0 uA at tt 27 C and 20.7 uA
  at fs 85 C. At fs 85 C the schematic's supply current reads 2.992 mA
  with the element and 2.971 mA without it (`signoff sim signoff/lna.toml
  rf --corner fs_85 --samples 0 --schematic`, and the same netlist through
  `iroprim.sim.bench` with the element taken out, a throw-away run).
- The wake, iip3 and ac benches run with the element. At tt 27 C they read
  216 ns, 0.535 dBm and 16.256 dB. The wake bench reads 136 ns at ff 85 C
  and 192 ns at sf 85 C, as before. At fs 85 C it reads 104 ns against
  176 ns without the element, on the same extraction. From 50 ns after
  the edge the two gain envelopes agree within 0.11 dB, and about 175 ns
  after it both dip to the edge of the measure's 1 dB band, 1.0004 dB
  under the final gain without the element and 0.9990 dB with it, so that
  one period decides the figure.
- The schematic's and the other benches' runs above (`signoff sim
  signoff/lna.toml BENCH --corner CORNER --samples 0`, 2026-12-25) ran on
  the working tree that was committed as 55dab92, whose code then differed
  from it only in comments.

## Layout

`iroprim.blocks.lna_bias_layout` stands the role cells in seven columns,
two to a group and the last alone, with each group's two bundles of
metal-4 tracks, one track per net, between its columns. A group's left
column is mirrored, so that every cell faces its bundle with the side where
its rails, rings and spine ends lie. Each pin is taken up to metal 3 at the
end of its shape nearest the tracks and runs across to its net's track,
every pin of a column at a height of its own. Metal-3 links above the
columns join the tracks of each net that more than one column uses. The
tracks are 0.6 um wide at a 1.0 um pitch (met4.2 asks 0.3 um between
them), and gp's track keeps an empty pitch each side, as MP's gate takes
what its neighbours couple into it. The nfet_01v8_lvt cells stand 4 um
apart, so that their deep n-wells keep dnwell.3's 6.3 um, and a MiM array
leaves 6 um below it, where its top plate's metal-5 run comes down
(met5.2). gp's and vbp's cells (MD, SWP, CLG, SNKG) stand at the top of the
first column, next to the core's channel, so that their tracks stay short:
capacitance on gp costs noise figure (Wake). The columns are about equally
tall, so that the cell lies in one band beside the core (the architecture,
section 1.7). `make check-rings` passes every device of the cell and the
block.

**The floorplan, folded.** Until b833dce the cell stood in two columns
about 600 um tall, and the block's bounding box followed them. Folded into
seven columns, the cell takes half its area and the block is a third as
tall. The area by kind, from
`python -m iroprim.views.floorplan` (`make floorplan`, which writes
`docs/floorplan.md` and the picture `docs/floorplan_lna.png`) on the GDS
that `make build` made of each tree (5712e7c and b833dce, 2026-12-25):

| | before (5712e7c) | after (b833dce) |
|---|---:|---:|
| bounding box of lna | 470.3 x 636.1 um, 299,191 um2 | 608.3 x 191.8 um, 116,649 um2 |
| MiM arrays | 33,738 um2 (11 %) | 33,738 um2 (29 %) |
| devices | 2,588 um2 (1 %) | 2,588 um2 (2 %) |
| the cells' rings, wells and own wiring | 7,152 um2 (2 %) | 7,152 um2 (6 %) |
| routing and space | 255,714 um2 (85 %) | 73,172 um2 (63 %) |
| lna_bias's outer box | 117,312 um2 | 58,142 um2 |
| lna_core's outer box | 34,049 um2 | 34,049 um2 |

With the start-up's SU1 and SU3 as two cells of their own beside the
mirror (this page's commit), the cell's outer box is 56,937 um2 and the
block's bounding box 605.2 x 189.7 um, 114,832 um2 (`make floorplan`,
2026-12-26).

`signoff run signoff/lna.toml` on b833dce (2026-12-25) passes every check,
SIGNOFF PASS: drc, lvs and pex on lna_core, lna_bias and lna, every row of
the specification at every corner (16 of 16) and every fault (6 of 6); the
stretch row of area reads 116,649 um2 against 40,000 um2. The floorplan's
target, 0.06 mm2 (the architecture, section 1.7), is not reached
(iroprim:floorplan:area_0p06). What is left is routing and space, almost
all in the bias cell: between each group's columns run the tracks of the
nets its cells use and the metal-3 runs from each pin, and a column is as
wide as its widest cell.
What would close it:

- The MiM over the devices (iroprim:floorplan:mim_over_devices): 0.034 mm2
  of MiM stands beside the devices; over them, the bounding box could fall
  by most of it. The wiring under an array must then stay on metal 1 and 2,
  where the bias cell's router now runs its pins on metal 3 and its tracks
  on metal 4, and the matched rows wire on metal 3 inside.
- Shared wells (iroprim:floorplan:shared_wells): each nfet_01v8_lvt cell
  keeps a deep n-well and ring of its own with 4 um to the next; one deep
  n-well for the NMOS at vss would take out those gaps and most of those
  rings, and shorten the columns.
- A smaller CIN. Its 15 units of 30 x 30 um are 0.015 mm2. Priced on the
  schematic with the model (`make levers` on b833dce; Sizing of the LNA
  core, section Levers): 10 units cost 0.023 dB of gain and 0.027 dB of NF
  at sf 85 C, 0.069 dB of gain at ff 85 C and 0.07 dB of S11 at sf -20 C,
  for about 0.005 mm2; 5 units cost 1.70 dB of gain at ff 85 C and 0.62 dB
  of S11 at sf -20 C, which the margins can't pay.

Even with all three, the MiM alone (0.034 mm2, 0.039 mm2 in the
architecture's count with the one-shots) leaves the stretch row of
0.04 mm2 about 0.006 mm2 for everything else.

**The margins before and after the fold.** Each row's value and its
margin to the limit after extraction, from `signoff run signoff/lna.toml`
on b833dce (2026-12-25, `build/signoff/lna/spec/values.csv`), beside the
margin on 1cf3a95 (section Mismatch, Margins, second attempt; the bias
cell's netlist and the core are the same in both):

| corner | gain (margin; before) | S11 (margin; before) | NF (margin; before) | supply current (margin; before) | wake (before) |
|---|---|---|---|---|---|
| tt 27 C | 16.44 dB (1.44; 1.44) | -15.73 dB (5.73; 5.73) | 3.85 dB (1.15; 1.15) | 2.07 mA (0.93; 0.93) | 156 ns (152) |
| tt -20 C | 16.86 dB (1.86; 1.86) | -14.34 dB (4.34; 4.34) | 3.21 dB (1.79; 1.79) | 1.77 mA (1.23; 1.23) | 180 ns (178) |
| tt 85 C | 15.97 dB (0.97; 0.97) | -18.37 dB (8.37; 8.37) | 4.53 dB (0.47; 0.47) | 2.35 mA (0.65; 0.65) | 194 ns (128) |
| ss 27 C | 16.45 dB (1.45; 1.44) | -12.82 dB (2.82; 2.83) | 4.00 dB (1.00; 1.00) | 1.85 mA (1.15; 1.15) | 220 ns (306) |
| ss -20 C | 16.87 dB (1.87; 1.87) | -11.79 dB (1.79; 1.79) | 3.34 dB (1.66; 1.66) | 1.58 mA (1.42; 1.42) | 260 ns (258) |
| ss 85 C | 16.05 dB (1.05; 1.05) | -14.95 dB (4.95; 4.96) | 4.67 dB (0.33; 0.33) | 2.12 mA (0.88; 0.88) | 262 ns (254) |
| ff 27 C | 16.20 dB (1.20; 1.20) | -16.18 dB (6.18; 6.18) | 3.69 dB (1.31; 1.31) | 2.38 mA (0.62; 0.62) | 160 ns (154) |
| ff -20 C | 16.61 dB (1.61; 1.61) | -16.31 dB (6.31; 6.31) | 3.08 dB (1.92; 1.92) | 2.03 mA (0.97; 0.97) | 180 ns (118) |
| ff 85 C | 15.66 dB (0.66; 0.66) | -15.71 dB (5.71; 5.71) | 4.37 dB (0.63; 0.63) | 2.68 mA (0.32; 0.32) | 92 ns (136) |
| sf 27 C | 15.82 dB (0.82; 0.82) | -11.77 dB (1.77; 1.77) | 4.10 dB (0.90; 0.90) | 1.64 mA (1.36; 1.36) | 232 ns (224) |
| sf -20 C | 16.17 dB (1.17; 1.17) | -10.74 dB (0.74; 0.74) | 3.45 dB (1.55; 1.55) | 1.39 mA (1.61; 1.61) | 276 ns (210) |
| sf 85 C | 15.40 dB (0.40; 0.40) | -13.56 dB (3.56; 3.57) | 4.79 dB (0.21; 0.21) | 1.88 mA (1.12; 1.12) | 150 ns (148) |
| fs 27 C | 16.88 dB (1.88; 1.88) | -16.00 dB (6.00; 6.00) | 3.65 dB (1.35; 1.35) | 2.64 mA (0.36; 0.36) | 210 ns (202) |
| fs -20 C | 17.37 dB (2.37; 2.37) | -16.44 dB (6.44; 6.43) | 3.02 dB (1.98; 1.98) | 2.28 mA (0.72; 0.72) | 156 ns (152) |
| fs 85 C | 16.35 dB (1.35; 1.35) | -15.16 dB (5.16; 5.16) | 4.32 dB (0.68; 0.68) | 2.97 mA (0.03; 0.03) | 184 ns (178) |

The gain, NF and supply current margins are the same at every corner to
the table's 0.01 dB and 0.01 mA, and the least margins stand where they
stood: gain 0.40 dB and NF 0.21 dB at sf 85 C, S11 0.74 dB at sf -20 C,
supply current 0.03 mA at fs 85 C. S11 is worse by 0.002 to 0.007 dB at
four corners, from gp's track: at sf -20 C the extraction reads -10.7413 dB
against -10.7429 dB, and at sf 85 C -13.5631 against -13.5653 dB, with
gain 16.1694 and 15.3963 dB (16.1692 and 15.3961) and NF 3.4474 and
4.7880 dB (3.4476 and 4.7884). gp's track at 1.0 um pitch took twice the
coupling to vpw's and vbp's tracks of the 1.5 um pitch (8.4 and 6.6 fF
against 4.2 and 3.5 fF) and read S11 -10.7297 dB at sf -20 C; the empty
pitch each side gave back all but 0.002 dB of it, and guarding vbp's track
too read -10.7408 dB (rf bench, `signoff sim signoff/lna.toml rf --corner
sf_m20,sf_85,ss_27,ss_85 --samples 0` on the working tree of each
variant). The floorplan's aim, margins no worse at any corner, is missed by
that 0.002 dB of S11 at sf -20 C (iroprim:margin:extraction). The wake's slowest corner
is sf -20 C at 276 ns, where ss 27 C was at 306 ns, against 500 ns; the
loop's least phase margin is 59.6 degrees at fs -20 C (56.7 before), and
the power-down current 1.03 uA at most (ff 85 C).

## Not yet checked

- Start-up over other supply ramps. The study bench runs the 10 us ramp
  to 1.2 V at the 15 corners; the 10 ns ramp was run once, in the probe of
  section How it works, at five corners. No slower ramp and no other
  supply has been run.
- The wells' forward bias in the sizing. The sizing evaluates each corner
  with vnp 0.4 V below vdd and vpw at 0.4 V, not at the levels that the
  generators make. The benches carry the vertical PNP's and NPN's
  collector current but not their base current (section Substrate current
  of the wells).
- The mismatch study at other corners than tt 27 C. The study and its
  Monte Carlo ran at tt 27 C on the schematic only; the extracted block's
  rf bench ran at 30 samples at each corner (section Mismatch), the study's
  shares were not.
- Extraction. Every figure here but those of section Mismatch after
  extraction (the 500 samples, the margins, the 30 samples at each corner
  and the 1.14 V probe) and of section Substrate current of the wells is
  from the schematic netlists.
