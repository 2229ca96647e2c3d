# iroprim

iroprim is a Python library of SKY130 layout primitives, and the first RF
block made from them: a sub-GHz receive LNA for a wearable patch radio that
sleeps between packets. Each primitive is a Python class that writes Magic Tcl
around the kit's own device generators, a SPICE subcircuit and a pin list. The
LNA is a current-reuse stage with shunt resistive feedback at 1.2 V, with
nfet_01v8_lvt in a deep n-well (forward body bias) and pfet_01v8.

This release holds the primitives: the multi-finger RF transistor
(`RFTransistor`) and its rings (`TapRing`, `NwellRing`, `DeepNwell`), the
matched rows (`InterdigitatedPair`, `CommonCentroidMirror`), and the passive
arrays (`ResistorArray`, `MimArray`). It holds the sizing study, whose sizes
the core's xschem schematic reads (`docs/sizing.md`), the core, the bias
cell (`docs/bias.md`) with its fast start (`docs/wake.md`), the block `lna`
built from them, the rf, ac, wake, iip3 and loop benches that sign-off runs on the
block's extraction, the same benches in plain ngspice (`make sim`), and the
500-sample mismatch run (`make mc`, `docs/mc.md`), the CACE datasheet
(`make cace`), and the hand-over views: the symbol, the LEF abstract, a
Verilog-A model and the datasheet `docs/datasheet.md`. What is still open is
listed, item by item, in `signoff/pending`.

## Two commands

On a fresh machine with the tools below:

    make          # venv, every layout and netlist from source, the sizing study, the capacitance model, the typical-corner table
    make test     # the tests

`make` creates `.venv` from the distribution's own Python (`/usr/bin/python3`,
3.13 on Debian 13) with the project installed, and then runs the steps below.
The interpreter is named by its path, so whatever else a user's PATH finds
first can't change the venv. CACE 2.13.0 imports matplotlib's Tk backend on
start, whatever MPLBACKEND says, and only the distribution's Tk package
(`python3-tk`) gives this interpreter tkinter. `make` stops at once, with a
message, where the venv can't import what CACE imports
(`tests/test_environment.py` holds the same). Another interpreter with
tkinter can be given as `make PYTHON=...`. CI runs `.ci/run`, which does all of this with an
empty HOME, then the tests and both sign-off configurations.

| command | does |
|---|---|
| `make build` | `build/gds/CELL.gds` (Magic) and `build/spice/CELL.spice` (the class's subcircuit, written apart from the layout) for every primitive cell |
| `make netlists` | the schematics (drawn with the kit's device symbols), block symbols and xschem netlists of `lna_core`, `lna_bias` and `lna` into `build/`, from the committed `design/sizes.json` |
| `make pictures` | a PNG of each block's committed schematic into `docs/` (`schematic_lna_core.png`, `schematic_lna_bias.png`, `schematic_lna.png`), exported by xschem as SVG and rasterised by ImageMagick (`python -m iroprim.blocks.pictures`) |
| `make floorplan` | the block's floorplan from `build/gds/lna.gds`: its picture `docs/floorplan_lna.png` (KLayout's drawing, its comment naming the command) and its area by kind, MiM, devices, the cells' rings and wells, routing and space, into `docs/floorplan.md` (`python -m iroprim.views.floorplan`; docs/bias.md, section Layout) |
| `make sizes` | the sizing study into `build/sizes.json`, `build/sizes.spice` and `build/sizing.md`, after the bias study, whose wells the chosen core is judged at: the grid from the equations, then the search over the layout's levers on the rf bench of the schematic with the layout's capacitance model (`design/parasitics.json`); it prints the 15-corner table, from the equations and from that bench. Copy `build/sizes.*` to `design/` to adopt them, then run `python -m iroprim.blocks.lna_core --sizes design/sizes.json --out build`, `python -m iroprim.blocks.lna_bias --out build` and `python -m iroprim.blocks.lna --out build` to remake the committed schematics, netlists and symbols |
| `make sizes-at-wells` | the same study with its search at the generators' wells as well, into `build/sizes_at_wells/`: what it would choose there (`docs/sizing.md`); outside CI |
| `make parasitics` | the layout's capacitance model, calibrated on `signoff extract signoff/lna.toml lna` and on the core's parts extracted alone, into `build/parasitics.json`; copy it to `design/` to adopt (part of `make`; `docs/sizing.md`, section The layout's capacitance) |
| `make model-bench` | the rf bench at sf 85, ff 85 and fs 85 C on the schematic, on the schematic with the model and on the extraction (`build/parasitics_bench.md`) |
| `make levers` | each lever of the core priced on the schematic with the model (`build/levers.md`, `docs/sizing.md`, section Levers) |
| `make study` | the core study bench at every corner on the schematic, beside the study's predictions (`build/core_study.txt`) |
| `make bias-study` | the bias cell's study bench at every corner on the schematics (`build/bias_study.txt`) |
| `make check-rings` | the ring check on the GDS of lna_core, lna_bias and lna |
| `make table` | the primitives' bench at tt 27 C on the extracted cells |
| `make signoff` | both sign-off configurations |
| `make low-supply` | every binding row at vdd 1.14 V at the 15 corners on the extraction of the GDS that `make build` wrote last (it builds nothing): the rf, wake, ac and loop benches by `signoff sim`, no mismatch, into `build/low_supply`; CI runs it (docs/bias.md, section Mismatch, Margins, second attempt) |
| `make sim BENCH=rf CORNER=tt_27` | one bench (rf, ac, wake, iip3 or loop) in plain ngspice at one corner of the limits file, on the schematic `netlist/lna.spice`, or on an extraction given as `NETLIST=` (sign-off leaves its own in `build/signoff/lna/netlists/lna.spice`); the run's folder is `build/sim/BENCH_CORNER` |
| `make lef` | the LEF abstract of lna by Magic from its GDS into `build/lef/lna.lef` (part of `make`) |
| `make veriloga` | the Verilog-A model `veriloga/lna.va` compiled by openvaf into `build/veriloga/lna.osdi` |
| `make datasheet` | `docs/datasheet.md` and its plots from the last `make signoff`, `docs/mc.md` and the CACE report |
| `make cace` | the CACE datasheet `cace/lna.yaml` on sign-off's extraction of lna at the 15 corners, about 18 minutes on 2 cores; the report is `cace/reports/lna.md` (`docs/cace.md`) |
| `make crossings` | the rf and wake benches once at each crossing of `signoff/crossings.toml`, and the wake bench with short sleeps of 2 to 60 ns at ff 85 and ss -20 C, on the extraction; `python -m iroprim.studies.crossings` writes `docs/crossings_table.md` (`docs/crossings.md`); outside CI, about 5 minutes on 7 cores |
| `make cace-typical` | the typical datasheet `cace/lna_typical.yaml` (tt, 27 C) on the extraction and figures of the last `make signoff` (`SIGNOFF_RUN`), each figure held to sign-off's; CI runs it, about 40 s on 2 cores (`docs/cace.md`, In CI) |
| `make mc` | the rf and wake benches (`MC_TT_BENCHES`) at 500 mismatch samples at tt 27 C on the extracted block, by `signoff sim` with its fixed seeds; `python -m iroprim.studies.mc` writes the histograms and yields of the benches run into `docs/mc.md` |
| `make mc-corners` | the rf and wake benches (`MC_BENCHES`) at 30 mismatch samples at each of the 15 corners on the extracted block, each corner's rows into `build/mc_corners/CORNER.txt`; outside CI |
| `make mismatch` | each device group's share of the supply current's and the gain's variance at tt 27 C on the schematic (`python -m iroprim.studies.mismatch`, into `build/mismatch/shares.md`), held against sign-off's Monte Carlo of 100 samples there (docs/bias.md, section Mismatch) |

Sign-off's `rebuilt` check holds `design/`, the blocks' schematics, symbols
and netlists, and the benches' decks to what the build makes, so a change
of sizes that is not adopted fails CI.

## Tools the project needs

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: the kit's DRC and LVS, extraction, benches at every corner, the specification's rows |
| Magic 8.3 with the sky130A kit under `$PDK_ROOT` | the device generators and every layout |
| netgen, ngspice 45, KLayout | called by `signoff` |
| the distribution's Python 3 with `python3-venv` and `python3-tk`, make | the library and the build; `.ci/run` installs the Debian packages |

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`, one row for each item
with its reason, and it is not a sign-off.

A locked list says which items may stand open there, and why. Every
primitive cell passes drc, lvs and pex, and the devices bench meets its
rows, so `primitives` may hold only a listed fault miss and the lvs rows of
the three lone rings (`tap_ring_4x4`, `nwell_ring_4x4` and
`deep_nwell_4x4`). Those three are tool rows. Sign-off's lvs refuses a cell
whose schematic holds no device, and a ring alone holds none, so Magic's
extraction of each ring, with exactly its one port and no device, stands in.
The block `lna` signs off with every row of the specification and both
goals met at every corner and sample, so it may hold only a listed fault
miss and, while its bench is new, the reference loop's own spec row with its
figure. Every layout check of `lna` must pass as each cell lands. A listed
fault miss is a planted fault that its stated check does not catch, kept on
a row of its own with the reason. Rows under `iroprim:` are the project's
own open items: the specification's rows, cells, faults and views not yet
built, design targets not yet met, and listed test misses. A row is removed
once nothing under it fails.

The corners, the specification's rows and the list of rows that may stand
open are locked. The project's copies are refreshed from the top of the
checkout with

    rsync -rl --exclude pending ../shared/lock/ .

which leaves the project's own `signoff/pending` alone. `signoff lock`
compares the copies with the lock and every pending row with the locked
list, and prints `LOCK PASS` when both agree. Every `signoff run` makes the
same check.

## The RF transistor

The kit's generator (`magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt`, guard
ring off) draws the fingers plus one dummy gate each side. The library ties the
dummies to the outer source stripes in local interconnect, so LVS drops them as
shorted devices. Gate contacts close into a metal-1 frame; sources and drains
are strapped by interleaved metal-2 combs to a source spine below and a drain
spine above. The finger count must be even, which puts a source on both outer
stripes.

| pin | layer | meaning |
|---|---|---|
| d | metal 2, top spine | drain |
| g | metal 1, left rail of the gate frame | gate |
| s | metal 2, bottom spine | source |
| b | metal 1, first ring | body: p-well tap (NMOS) or n-well tap (PMOS) |
| nw | metal 1, n-well ring of the deep n-well | NMOS in deep n-well only |
| sub | metal 1, outer p+ ring | substrate, where the body is not the substrate |

## Matched rows

`InterdigitatedPair` and `CommonCentroidMirror` are one generated device, as
the RF transistor draws it, cut into units of two fingers that share a drain
stripe. Each unit belongs to one device of the row: the pair runs A B B A
repeated, and the mirror is a palindrome whose halves interleave the devices
by count, so every device's centroid falls on the row's centre (a 1:4 mirror
with two reference units reads `o o r o o o o r o o`). At most one device may
have an odd unit count, and it takes the centre. Sources are common on a
metal-2 spine below the row. Each device's drains rise in metal 2 to a metal-3
spine of its own, nearest spine first in pin order. The mirror's gates are
common, and the diode connection is left to the block. The pair's gate a runs in
local interconnect to the left rail and gate b in metal 1 to the right rail,
so the two gate bars of each row stack without crossing.

| pin | layer | meaning |
|---|---|---|
| da, db | metal 3 spines | pair drains |
| ga, gb | metal 1, left and right rails | pair gates |
| dref, dout (dout1, dout2, ...) | metal 3 spines | mirror drains, reference first |
| g | metal 1, left rail | mirror gate |
| s, b, nw, sub | as for the RF transistor | common source, body and rings |

`tests/test_matched.py` reads the placement back from Magic's extraction of
each built row (`iroprim.checks.placement`): the pair's units come out in
A B B A order, and the centroids of every mirror device coincide within one
grid step (5 nm).

## Resistor and capacitor arrays

`ResistorArray` places res_xhigh_po units from the kit's generator in a row,
joined in series (metal-1 straps alternating top and bottom) or in parallel
(one metal-1 bar per end), with one dummy unit at each end tied to the p+ ring.
The ring clears the resistor by 0.5 um (poly.9). Only the kit's five body
widths are drawn. The generator draws the body 0.16 um shorter than L, so at
the kit's lmin of 0.5 um the body breaks P+ poly.1a, and the class refuses
lengths under 0.51 um.

`MimArray` places cap_mim_m3_1 units at the generator's own pitch. The bottom
plates are one metal-3 sheet, and each top plate reaches metal-5 row straps
through a via4 on a metal-4 tab beside it, since Magic's mimcc cannot take a
stacked via. An optional ring of dummy units has each top plate tied to its
own bottom plate. The top plate is the first pin, as sign-off's LVS expects.
Magic's extraction counts metal 4 over metal 3 inside each unit as wiring
capacitance between the plates, which the capacitor's own top plate shields.
The pex netlist reads about 5 % high on that account (2.23 pF on CIN, 0.48 pF
on CCP).

| pin | layer | meaning |
|---|---|---|
| a, b | metal 1 | resistor ends (series: first and last unit) |
| sub | metal 1, ring | substrate, resistor bodies and dummies |
| top | metal 5, bar | capacitor top plates |
| bottom | metal 3, sheet edge | capacitor bottom plates and dummies |

Nominal values come from the generator's own formulas. Tests hold them to a
second reckoning. The resistor is checked against ngspice at tt 27 C
(within 10 %), and the capacitor against a hand calculation.

## Primitive cells

Areas are from `signoff run signoff/primitives.toml` (2026-12-23; the LNA
core's seven cells and the split mirrors 2026-12-25, at the second pass's
sizes); every CI run prints them again.

| cell | what | area (um2) |
|---|---|---|
| rf_nfet_lvt_8x2_l0p15_dnw | 8 x 2 um nfet_01v8_lvt, L 0.15, in deep n-well | 158.00 |
| rf_pfet_8x2_l0p15 | 8 x 2 um pfet_01v8, L 0.15 | 75.79 |
| rf_nfet_lvt_4x1_l0p5 | 4 x 1 um nfet_01v8_lvt, L 0.5, in substrate; gate contacts at both ends | 39.04 |
| rf_pfet_4x1_l0p25 | 4 x 1 um pfet_01v8, L 0.25 | 55.43 |
| tap_ring_4x4 | TapRing alone around a 4 x 4 um opening | 25.71 |
| nwell_ring_4x4 | NwellRing alone around a 4 x 4 um opening | 26.83 |
| deep_nwell_4x4 | DeepNwell alone, 4 x 4 um of p-well inside | 47.06 |
| pair_nfet_lvt_4x2_l0p15_dnw | pair of 4 x 2 um nfet_01v8_lvt each, L 0.15, ABBA, in deep n-well | 176.32 |
| pair_pfet_8x1_l0p3 | pair of 8 x 1 um pfet_01v8 each, L 0.3 (gate contacts at both ends), ABBAABBA | 127.43 |
| mirror_pfet_1to4_4x2_l0p25 | 1:4 pfet_01v8 mirror, 4 reference fingers of 2 um, L 0.25 | 148.52 |
| mirror_nfet_lvt_1to2to2_4x1_l0p5 | 1:2:2 nfet_01v8_lvt mirror, 4 reference fingers of 1 um, L 0.5 | 143.61 |
| mirror_split_pfet_1to4_2x1_l0p25 | 1:4 pfet_01v8 mirror with split gates, 2 reference fingers of 1 um at the row's end, L 0.25 | 77.85 |
| res_xhigh_0p69_l5_s4 | 4 units of 0.69 x 5 um in series, 60.2 kohm nominal | 96.69 |
| res_xhigh_0p69_l5_p4 | the same in parallel, 3.76 kohm nominal | 96.69 |
| mim_2x2_10x10 | 2 x 2 units of 10 x 10 um, 0.83 pF nominal | 568.48 |
| mim_3x3_8x8_dummies | 3 x 3 units of 8 x 8 um inside a ring of 16 dummies, 1.21 pF nominal | 2531.9 |
| rf_nfet_lvt_50x5_l0p15_dnw | MN: 50 x 5 um, L 0.15, in deep n-well | 495.37 |
| rf_pfet_80x4p5_l0p18 | MP: 80 x 4.5 um, L 0.18 | 459.83 |
| res_xhigh_2p85_l2p67_p4 | RF: 4 units of 2.85 x 2.67 um in parallel, 487 ohm by the kit's model at tt 27 C (docs/sizing.md) | 191.97 |
| res_xhigh_0p69_l1p54_s2 | RB: 2 units of 0.69 x 1.54 um in series, 10.0 kohm nominal | 48.72 |
| mim_5x3_30x30 | CIN: 5 x 3 units of 30 x 30 um, 27.3 pF nominal | 15446 |
| mim_3x2_30x27p5 | CCP: 3 x 2 units of 30 x 27.5 um, 10.03 pF nominal | 5637.3 |
| mirror_split_pfet_1to40_2x4p5_l0p18 | MP with its mirror diode MD in one n-well, gates apart: 80 and 2 fingers of 4.5 um, L 0.18 | 469.84 |

The last seven cells are the LNA core's devices at the adopted sizes, which
`iroprim.library` reads from `design/sizes.json`. The split mirror's cells
are `SplitGateMirror` (`iroprim.primitives.split_mirror`): the output's
fingers first and the reference's at the row's far end, so that the
output's drain spine, an RF node in the LNA, stays one piece, each side's
gate bars on a metal-1 rail of its own (g left, gr right) and the drain
spine cut in two (d, dr), with the source and the body common. The core
keeps MD's gate apart from MP's through RB, which this cell allows; the
core does not use it yet (iroprim:primitive:mirror_split_gates in
`signoff/pending`). The split mirrors' areas are from `signoff run
signoff/primitives.toml --only drc,lvs,pex` (2026-12-25), which passed
drc, lvs and pex on both.

Every cell passes drc and pex. Every cell with a device passes lvs. The three
lone rings hold no device, and sign-off's lvs refuses an analog cell whose schematic
holds none, so their lvs items stand open in `signoff/pending` as tool rows.
In their place `tests/test_extracted_ports.py` extracts each ring with Magic
and requires exactly its one port and no device.

A sweep of 20 sizes (both devices; fingers 0.42 to 5 um wide, L 0.15 to 1 um,
2 to 20 fingers, with and without deep n-well) passed drc and lvs once, outside
CI. It found the stripe vias breaking via.5a at 1 um fingers, now mended; the
last two cells above keep that case in CI.

The bench `benches/primitive_devices.spice` holds MN and MP to rows of the
project's own, derived from the specification's table: the stage's gm at 2 mA
must pass 1/RS = 20 mS, without which the matched stage has no gain, and
either device switched off across 1.2 V must leak less than the 5 uA that the
power-down row allows the whole block. Worst figures over the 15 corners, on
the extracted cells with wire resistance (`signoff run signoff/primitives.toml`,
2026-12-25, at MN 50 fingers of 5 um and MP 80 of 4.5 um):

| row | limit | worst | corner |
|---|---|---|---|
| stage gm, MN + MP at 2 mA, body bias off | at least 20 mS | 46.6 mS | ss 85 C |
| MN off | at most 5 uA | 0.043 uA | sf 85 C |
| MP off | at most 5 uA | 0.021 uA | fs 85 C |

At the first sizes, MP (80 fingers at L 0.15 um) leaked 2.63 uA at ff 85 C.
The sizing study moved MP to L 0.18 um, where 160 fingers leaked 0.04 uA and
the adopted 80 of 4.5 um leak 0.021 uA.

## Sizing and the core's schematic

`iroprim.studies.sizing` characterises single kit devices at every corner, derives
the stage's gain, match and noise in its docstring, and compares bias laws,
MP's length and body bias over the 15 corners. `docs/sizing.md` gives the
comparison, the chosen sizes, the predicted table and the study bench's
figures. `xschem/lna_core.sch` draws the core with the kit's device
symbols (see Schematics below), `netlist/lna_core.spice` is its netlist,
and `xschem/tb_core_study.sch` is the study bench, which places the core
by its symbol `xschem/lna_core.sym`.

| pin of lna_core | meaning |
|---|---|
| vdd, vss | 1.2 V and ground |
| rfin | RF in, through CIN to x |
| rfout | MN and MP drains, RF out |
| vbp | the mirror diode's gate and drain, RB's far end |
| gp | MP's gate |
| x | MN's gate, CIN's and CCP's inner plates |
| vpw | MN's p-well (forward body bias) |
| vnp | MP's n-well (forward body bias) |

## The core's layout

`iroprim.blocks.lna_core_layout` draws `lna_core` from the role cells at the
adopted sizes. CIN fills the left of the cell. A column to its right holds
CCP at the top, MP under it with RB beside its gate, and MN at the bottom
with RF beside its gate. Nets leave the devices' rings on metal 2 and run on
metal 3 and 4 between the cells. MN's and MP's drains join on a metal-3
column with via2 straight onto both drain spines; the column stands over
the end of MN's drain spine nearer RF, so the track from RF's a is short
(a narrow MN, as the fault of a quarter of its fingers draws, takes it
right of vdd's column instead). gp's track rises from RB's b straight into
CCP's bottom plate, and MP's gate reaches the same plate by its own column.
CIN's top plate (rfin) is the metal-5 bar on the cell's left edge. The MiM
arrays sit beside the devices, not over them, so that no bottom plate
couples into a drain. Every pin is labelled on metal in the top cell.

The columns that take rfout, vss and vpw off the devices' spines sit at
MN's spine ends or at fractions of its length, so the layout follows the
adopted finger counts.

Figures of `lna_core` at MN 50 fingers and MP 80 fingers of 4.5 um, CIN
5 x 3, from `signoff run signoff/lna.toml` and Magic's flat extraction (C
only) of the cell as `tests/test_core_layout.py` makes it (2026-12-25):

| figure | value | set against |
|---|---|---|
| area (bounding box) | 34,049 um2 (272 x 125 um) | stretch row: 40,000 um2 |
| drc, lvs, pex | pass | |
| x to AC ground, wiring | 262 fF | CIN's bottom-plate sheet from Magic's metal-3 area and perimeter capacitances, 211 fF (`tests/test_core_layout.py`, 25 % allowed) |
| rfout to AC ground and gp, wiring | 202 fF | the equations' allowance, 1.63 fF a finger, 212 fF |
| x to rfout, wiring | 9.2 fF | the equations' allowance, 14.6 fF |
| an inner finger's ad, as, pd, ps | as the schematic's | `MosGeometry.junction` |
| rfout's, x's and gp's tracks between the parts | 56, 94 and 33 um | 73, 96 and 45 um before this redraw |

Most of rfout's wiring lies between the devices' drain and source combs,
which run side by side. The first layout (MN 80, MP 160 fingers) carried
392 fF there, which the first sizing study had not counted; the study now
counts the junctions and this wiring (`docs/sizing.md`), and the layout's
capacitance model prices each part and track (`docs/sizing.md`, The
layout's capacitance).

## The bias cell

`lna_bias` (`iroprim.blocks.lna_bias`, laid out by
`iroprim.blocks.lna_bias_layout`) holds:

- the threshold reference that the sizing study chose;
- the sink and mirror diode that bias MP;
- the body-bias generators;
- the power-down switches;
- the fast start: a one-shot on `pd` falling, a late one-shot, and the
  switched sources and clamps that precharge the slow nodes.

`docs/bias.md` describes the circuit and its study over the corners, and
`docs/wake.md` the fast start and its bench. The layout stands its role
cells in two columns, each with a bundle of metal-4 tracks, one per net,
and metal-3 links join the bundles above the columns. Its area is
100,003 um2, of which MiM takes a large share: 7.2 pF of compensation,
3.6 pF on each body-bias node and the one-shots' 2.7 pF. drc, lvs against
its xschem netlist and pex pass (`signoff run signoff/lna.toml`,
2026-12-24).

| pin | meaning |
|---|---|
| vdd, vss | 1.2 V and ground |
| pd | 1 = powered down |
| fbb_en | 1 = forward body bias on |
| vbp | the mirror diode's gate, to the core's RB |
| gp | MP's gate, pulled to vdd in power-down |
| vpw | MN's p-well bias |
| vnp | MP's n-well bias |

## Schematics

Each block's schematic is drawn with the kit's own xschem device symbols
(`sky130_fd_pr/nfet_01v8_lvt.sym`, `pfet_01v8.sym`, `res_xhigh_po_*.sym`,
`cap_mim_m3_1.sym`), placed by function under headings (the stage; the
reference and its mirrors; the body-bias generators; the power-down and
the logic; the fast start), each pin wired to a label of its net, with the
block's title and pin list. The block's build draws it from the same
tables as the layout (`iroprim.blocks.kitdevices` reads each role cell's
devices; `iroprim.blocks.drawings` places them), writes it beside its
netlist and netlists it with xschem; the file says so in its title. A
transistor symbol carries W (one finger's), L, nf=1 and its count as mult,
which the kit's symbol writes as `mult` and `m`; a MiM symbol carries its
units as MF; each res_xhigh_po unit is a symbol of its own, a string with
its inner nodes (`rb_n1`). Two details keep the netlist the circuit the
role cells describe, device for device (`tests/test_lna_core_schematic.py`,
`tests/test_bias_cell.py`, which spread every multiplier out and compare):

- the kit's symbol always writes nrd and nrs; the schematic gives them the
  kit's own default, 0.14/w, which the role cells' lines and Magic's
  extraction leave to the model (written 0 they moved vbp by 1.3 mV);
- a resistor's `m=1` is taken off its line: ngspice 45 stops on any `m`
  of an instance whose subcircuit is defined twice, and every bench
  defines res_xhigh_po twice (`iroprim.sim.resmodel`'s wrappers ahead of the
  kit's); its terminals stay in the role cell's order, since the kit's
  res_xhigh_po is not symmetric.

Netgen combines the multipliers as it combines the layout's parallel
fingers: LVS of lna_core, lna_bias and lna passes with the sizes compared
(a mult of 39 for MN's 40 fingers fails it, W=195 against W=200). The
blocks' symbols (`lna_core.sym`, `lna_bias.sym`, `lna.sym`) are primitives:
a schematic that places one netlists its instance line alone, and the
block's netlist or its extraction defines it, so each bench runs one deck
on either. The pictures `docs/schematic_lna_core.png`,
`docs/schematic_lna_bias.png` and `docs/schematic_lna.png` come from
`make pictures`.

xschem reads the project's `xschem/xschemrc`, which sources the kit's and
turns its TCP listener off (the kit's sets `bespice_listen_port 2022`, on
which xschem opens a server at start-up, netlisting too);
`tests/test_xschemrc.py` runs a netlisting with a probe that lists xschem's
open channels and finds no socket. CACE 2.13.0 still names the kit's
xschemrc itself when it netlists its templates (pending row
`iroprim:xschem:listener`).

## The block lna and its benches

`lna` (`iroprim.blocks.lna`, laid out by `iroprim.blocks.lna_layout`) places
the core, the bias cell to its right and 5.5 pF of supply decoupling under
the core's devices. `xschem/lna.sch` places the core and the bias cell by
their symbols and draws the decoupling as the kit's MiM symbol; its
netlist is `netlist/lna.spice`, with the core's and the bias cell's
netlists after the block's own subcircuit. `xschem/lna.sym`, written by
`python -m iroprim.blocks.lna` with the pins below in order, is the symbol
a design places; sign-off's `rebuilt` check holds it to a fresh one.

| pin | meaning |
|---|---|
| vdd, vss | 1.2 V and ground |
| rfin | RF in, 50 ohm source at 0 V DC; CIN blocks the DC |
| rfout | RF out, into the next stage's 200 fF |
| pd | 1 = powered down |
| fbb_en | 1 = forward body bias on (the signed-off mode) |

Sign-off runs five benches of the project's on Magic's extraction of `lna`
at the 15 corners, and rf and wake also at 30 mismatch samples at tt 27 C.
Each is a command, `python -m iroprim.sim.bench rf|ac|wake|iip3|loop`
(`iroprim/sim/bench.py`), which puts the
res_xhigh_po correction ahead of the kit's subcircuits in sign-off's header
and runs the decks in `benches/`. Each deck is netlisted by
`python -m iroprim.blocks.lna` from an xschem testbench (`xschem/tb_rf.sch`,
`tb_rf_noise.sch`, `tb_rf_pd.sch`, `tb_ac.sch`, `tb_wake.sch`, `tb_iip3.sch`, `tb_loop.sch`, typed out by
`xschem/type_schematics.py`; each places `lna.sym`, but for the loop bench,
which places the block with its loop broken as a SPICE line), and
sign-off's `rebuilt` check holds the committed decks to a fresh netlisting:

| bench | decks | figures |
|---|---|---|
| rf | `rf.spice` (S-parameters, 50 ohm port on rfin, 1 Mohm port and 200 fF on rfout), `rf_noise.spice` (.noise, source at 290 K), `rf_pd.spice` (pd high) | gain and S11 over 0.4-1.0 and 0.4-2.4 GHz, NF, supply current awake and powered down |
| ac | `ac.spice` (node voltages from a 50 ohm source) | gain and S11, the second bench |
| wake | `wake.spice` (.ac at 0.5 GHz awake; transient from a settled sleep, then a 5 ns sleep, -40 dBm tone), then `iroprim.sim.measure` on its waveform | t_wake, the worse of the two windows (`docs/wake.md`) |
| iip3 | `iip3.spice` (transient, two tones at 0.70 and 0.71 GHz, -30 dBm each), then `iroprim.sim.measure` on the coherent 200 ns window | iip3, the worse of the two third-order products (`docs/iip3.md`) |
| loop | `loop.spice` on the block with the reference loop broken at M2's gate (`iroprim.sim.loopgain`): two .ac runs of Tian's probe, then `iroprim.sim.loopgain` | the loop's phase margin, crossover and DC gain (Bias cell, section Loop gain); the project's own row `loop_pm`, at least 45 degrees |

`make sim` runs the same decks without sign-off: `iroprim.sim.plain` writes the
corner's header as sign-off composes its own, and `iroprim.sim.bench` runs the
bench on it. At tt 27 C on the schematic the rf bench's figures equal
sign-off's to its five printed digits (`tests/test_plain.py`, which runs both).

Every deck finds its operating point by source stepping: gmin stepping left
two mismatch samples in states no circuit reaches (gp at -66 V, 8.6 mA).
Each also gives ngspice a first guess of the nodes (`.nodeset`). The kit's
res_xhigh_po body goes negative past about 10 V, and without the guesses
ngspice found roots with the fast start's one-shot node at 11.9 V
(`docs/wake.md`).

The guesses alone did not hold: with an intermediate sizing of the bias chain (Bias cell, section Mismatch), 7 of 100
mismatch samples at tt 27 C on the schematic found roots with nodes at
-80 V and the wells past vdd, and one extracted sample's noise analysis
redid its operating point onto a root at -10 mA while the deck's own `op`
had found the physical one. So `iroprim.sim.bench` runs each deck in passes
(`iroprim/sim/opcheck.py`): the deck's `op` alone; where that is off its
root, the `op` again with 200 source steps, and where that is off too and
the kit's mismatch is on, the mismatch stepped in from none, each pass
started from the last one's nodes; then the deck itself with every node
set at the result. The finer steps came in when the input-fingers fault's
core at ff 27 C, a corner without mismatch, found a root with vbp at 5.8 V
by ngspice's own steps and the physical one with 200. Each pass's operating
point is checked: every node of the block, its devices' body nodes too,
within -0.1 V and vdd + 0.1 V, the supply current within 0.5 to 6 mA
awake (-1 to 100 uA asleep, the rf_pd deck), vdd - vnp within 0.2 to
1.0 V and vpw within 0.1 to 0.8 V awake (within 0.1 V of their rails
asleep). These are windows on the root, wider than the corners and
samples spread (`docs/bias.md`), not the specification's limits. A run
outside one exits non-zero naming each node and figure
(`tests/test_opcheck.py`); sign-off then counts the row as not measured.

The last pass is read back, because ngspice solves the DC point again at
the start of each `.sp`, `.ac`, `.noise` and `.tran`. With
`.option keepopinfo` ngspice dumps the point that each small-signal
analysis has just solved and linearizes around, and the bench writes it
out beside the deck's own op. A transient's initial solution comes from
ngspice's log. Each is checked in the same windows and held to the first
pass's root at every node, within 1 mV beyond ngspice's own convergence
test there (0.1 % of the node's voltage). The wake deck's transient starts
asleep from its `.ic` lines, so it gets the asleep windows alone
(`tests/test_opcheck.py`, and `tests/test_opcheck_decks.py` on patched
copies of the ac deck). Each verdict is printed as one line of the
bench's output, so sign-off's `command.log` of every run keeps it. Two
of the rf bench's lines at tt 27 C on the extraction (`signoff sim
signoff/lna.toml rf --corner tt_27 --samples 0` on e4792c1 with the
read-back, 2026-12-25):

    op rf_1: awake, 367 nodes of the block within -0.1 and 1.3 V, supply current 2.063 mA (0.5 to 6 mA), vdd - vnp 0.6269 V (0.2 to 1 V), vpw 0.4129 V (0.1 to 0.8 V); found by the deck's own op
    read-back rf_1 noise: awake, 367 nodes of the block within -0.1 and 1.3 V, supply current 2.063 mA (0.5 to 6 mA), vdd - vnp 0.6269 V (0.2 to 1 V), vpw 0.4129 V (0.1 to 0.8 V); every node within 4e-05 mV of the checked root (1 mV and 0.1 % of the node's voltage allowed)

Rows after extraction, worst over the 15 corners and over the 30 samples
at tt 27 C (`signoff run signoff/lna.toml`, spec check, on 7ce861a,
2026-12-26, SIGNOFF PASS):

| row | limit | worst corner | worst sample |
|---|---|---|---|
| S11, 0.4-1.0 GHz | at most -10 dB | -10.74 dB (sf -20 C) | -14.33 dB |
| gain, 0.4-1.0 GHz | at least 15 dB | 15.40 dB (sf 85 C) | 15.95 dB |
| NF, 0.4-1.0 GHz | at most 5 dB | 4.79 dB (sf 85 C) | 4.04 dB |
| supply current awake | at most 3 mA | 2.97 mA (fs 85 C) | 2.34 mA |
| supply current powered down | at most 5 uA | 1.03 uA (ff 85 C) | |
| S11 and gain, ac bench | as rf | within 0.004 dB of the rf bench | |
| wake | at most 500 ns | 276 ns (sf -20 C) | 232 ns |

The 30 samples moved with the bias cell's new start-up device (on b833dce
the worst sample read -14.74 dB, 16.02 dB, 4.02 dB and 2.29 mA): the kit
draws each instance's mismatch in netlist order, so a device added to the
bias cell gives the devices after it other draws.

Every row holds, with little to spare at some corners: 0.21 dB of NF and
0.40 dB of gain at sf 85 C, 0.74 dB of S11 at sf -20 C, 0.03 mA of supply
current at fs 85 C (the second pass's resized core, 1cf3a95, and the same
on b833dce with the bias cell folded and on 7ce861a with the start-up
mended), and every
row holds at 1.14 V at every corner (`make low-supply`). Each
corner's margins, and the chain resized for matching that narrowed the
samples' spread, are in Bias cell, section Mismatch.

At 500 mismatch samples (Mismatch at tt 27 C; the rf bench of 1cf3a95 on its
extraction, `signoff sim signoff/lna.toml rf --corner tt_27 --samples 500`,
2026-12-25) every sample meets every row of the rf bench: gain 15.91 dB at
least (mean 16.44 dB, sigma 0.188 dB), S11 -14.17 dB and NF 4.06 dB at
worst, supply current 2.29 mA at most (sigma 0.0875 mA, 4.2 %). Before
the chain was sized for matching (0577b63), 14 of 500 missed the gain row.
The wake bench was not run at 500 samples on this tree
(iroprim:mc:wake_500).

At 30 samples at each of the 15 corners (the loop of `make mc-corners`
on 365cc0e, 2026-12-25; Bias cell, section Mismatch, and Wake, section
Results after extraction) every sample wakes within 500 ns (434 ns at
worst, sf -20 C), but the rf rows miss at four corners: gain and NF at
sf 85 C (7 and 12 of 30 samples; 14.72 dB and 5.15 dB at worst), NF at
ss 85 C (3; 5.02 dB), S11 at sf -20 C (3; -9.77 dB) and the supply
current at fs 85 C (8; 3.20 mA). The corners' margins are too thin for the
spread under mismatch (iroprim:mc:every_corner, iroprim:margin:extraction). On the second
pass's resized core (1cf3a95; Bias cell, section Mismatch, Margins, second
attempt) those four corners were run again at 30 samples: sf 85 C, ss 85 C
and sf -20 C hold every row, and fs 85 C misses the supply current in 17 of
30 (3.20 mA at worst); the other eleven corners were not rerun.

The stretch row iip3 is met at every corner: -1.06 dBm at worst (ss -20 C),
against at least -10 dBm (`docs/iip3.md`). The other stretch rows miss: NF
4.79 dB against 3.5 dB, S11 -4.60 dB, gain 10.17 dB and NF 5.77 dB over
0.4-2.4 GHz, and the block's area, 114,832 um2 (605 x 190 um) against
40,000 um2 (the same sign-off run on 7ce861a). The fast start and the
chain's mirrors, resized for matching, had taken the block from
108,471 um2 to 299,191 um2, as the bias cell's two columns grew long;
folded into seven columns beside the core, it came down to 116,649 um2,
and to 114,832 um2 with the start-up's two cells beside the mirror
(`docs/floorplan.md`; Bias cell, section Layout).

### Bench times

Every bench runs the extraction with its parallel fingers merged into one
device each (`iroprim.sim.parallel`; Wake, section The bench): lna's 572
transistors run as 83 devices, with `m` and the kit's `mult` set to each
set's count, so the currents and the mismatch sigma stay those of the
fingers. ngspice spends most of each run setting up and evaluating the
kit's model once per instance. One run of each bench on sign-off's
extraction at tt 27 C, one ngspice thread, the kit's model load included,
by `python -m iroprim.sim.bench` on this machine (2026-12-24, 8 cores, other
runs alongside):

| bench | one run, every finger (c8fcf89) | one run, merged (5eb39d1) | runs in a sign-off | `minutes` (time-out of one run) |
|---|---|---|---|---|
| rf (three decks, each with its operating point first) | 88 s | 9.7 s | 45: 15 corners, 30 samples | 3 |
| ac | 22 s | 3.2 s | 15 corners | 2 |
| wake | 224 s | 47 s (46 to 50 s at tt 27, ss -20 and fs 85 C); 22 s with the windows of 1 us and 850 ns and the tc element as a VCCS (Wake, section Windows; 2026-12-25) | 45: 15 corners, 30 samples | 5 |
| iip3 | 119 s | 35 s | 15 corners | 5 |
| loop (its operating point first, then two .ac runs) | not run | 13 s (signoff sim, 2026-12-25, the tree of this loop bench) | 15 corners | 3 |

The every-finger times are sign-off's own runs of c8fcf89 with eight
runs side by side, which slowed each; one wake deck alone beside one other
took 159 s. On the machine of the earlier sessions the same wake deck had
taken about 67 s, so this machine runs the kit's models about twice as
slowly. The figures of the two netlists agree (Wake, section The bench).

The faults check's two finger faults each rerun the rf bench at 15
corners on a rebuilt block. The precharge fault reruns the wake bench at
tt 27 C only, through `signoff sim`.

### CI

`.ci/run` on a clean clone of f0f186b with an empty HOME, pinned to two
cores (`taskset -c 0,1`), 2026-12-25, passed in 30 min 57 s. Each step's
start is printed in the log (`== STEP (at N s)`); sign-off prints each
check's time. The budget column is the architecture's (section 8).

| step | runs | budget | measured |
|---|---|---|---|
| `make`: install, every layout and netlist, the studies | | 5 min | 10 min 5 s |
| `make test` (pytest, 961 tests) | | 6 min | 4 min 20 s |
| sign-off of primitives, spacing fault included | 22 cells | 6 min | 1 min 2 s |
| sign-off of lna: drc, lvs, pex of three cells, rebuilt, lef | | 5 min | 2 min 26 s |
| lna spec: rf, ac, wake, iip3 and loop at 15 corners; rf and wake at 30 samples | 135 planned, 150 run | 20 min | 12 min 19 s |
| faults (6 on lna) | | 8 min | 2 min 35 s |
| `make cace-typical` | 6 | | 36 s |
| whole | | 60 min | 30 min 57 s |

`make` takes twice its budget on two cores; its parts were not timed one
by one. The spec step, 34 min on the clean clone of 365cc0e, fell to
12 min with a wake run at 22 s where it took 47 s (Wake, section Windows).

## Hand-over views

`make lef` runs `python -m iroprim.views.lef --out build lna`. Magic reads
`build/gds/lna.gds` with the kit's magicrc, sets each pin's direction and use
on its port (vdd USE POWER, vss USE GROUND, rfin and rfout ANALOG, pd and
fbb_en SIGNAL; directions as on the symbol), and writes the abstract with
`lef write lna -hide`. The six pins sit on their port labels (vdd, vss, pd
and fbb_en on metal 4, rfin on metal 5, rfout on metal 3), and each layer
lies under one obstruction with the pins cut out. The generator fails when
the GDS is missing, when Magic fails, or when the LEF lacks a pin or lists
them in another order. Sign-off's `rebuilt` check holds `lef/lna.lef` to the
built one, and its `lef` check passes on it (`signoff run
signoff/lna.toml` on 7ce861a, 2026-12-26: 605.24 by 189.73 um, 6 pins, no metal outside
a PIN or OBS). Sign-off counts the pins' own metal in the cut-out beside each
pin as covered.

`veriloga/lna.va` is a behavioural model for system simulation: the block's
small-signal network (input coupling, feedback, one transconductance stage
into its output load), white input-referred noise, the wake after pd falls
and the supply currents, fitted to the extraction at tt 27 C
(`veriloga/README.md`). `tests/test_veriloga.py` compiles it with openvaf
and holds it to the transistor-level rf and wake benches on the extraction
at tt 27 C, run by `signoff sim` in the test: the least gain over the band
16.139 dB against 16.107 dB, the worst NF 4.040 dB against 4.039 dB, t_wake
216 ns against 216 ns (2026-12-24; tolerances 0.5 dB, 0.5 dB and 20 %).

`make datasheet` writes `docs/datasheet.md`: the pins, sign-off's table of
the rows, S11, gain and NF over frequency at the 15 corners, the wake
transient, the mismatch histograms, the CACE run and the open items.
`make signoff` names the tree it ran on in `build/signoff-lna-tree.txt`,
which the sheet quotes.

## The ring check

`make check-rings` (`iroprim.checks.rings`, KLayout Python) reads the
GDS of each block (lna_core, lna_bias, lna). Every MOS device must lie inside a closed tap ring of its own well
(p+ for an NMOS, n+ in the n-well for a PMOS), and every deep n-well must be
closed by an n-well ring with n+ taps, with each nfet_01v8_lvt in p-well
inside it. A ring is closed when its merged taps leave a hole that holds the
device. A missing ring, a gap of one tap, an unreadable GDS or a cell with no
MOS device fails. The check runs on blocks only: the lone rings and passive
arrays hold no MOS device, and two primitive cells put an NMOS in plain
substrate on purpose.

The specification's planted faults that the layout can take stand as
`[[fault]]` entries, each a patch whose first lines say it is a deliberate
test bug:

| fault | patch on | must fail | sign-off |
|---|---|---|---|
| p-well tap ring missing round MN | the core's layout generator | `make check-rings` | caught |
| MN's deep n-well without its n-well ring | the core's layout generator | `make check-rings` | caught |
| feedback resistor opened in layout | the core's layout generator | lvs of lna_core | caught |
| MN cut from 50 fingers to a quarter (12) | design/sizes.json | the gain row and the S11 row | both caught: 13.86 dB at ff 85 C, -8.86 dB at sf -20 C (the second pass's sizes, 2026-12-25; 13.24 dB and -8.59 dB from 40 to 10 fingers on c8fcf89) |
| precharge switch INJB removed from the bias cell | the bias cell's tables, schematic and layout alike | the wake row, at tt 27 C | caught; without the switch, wake misses 500 ns at all 15 corners (`docs/wake.md`) |
| one guard-ring spacing cut to 0.1 um | TapRing | drc of tap_ring_4x4 | caught (difftap.3) |

Every res_xhigh_po in the study bench carries the correcting element of
`iroprim.sim.resmodel`. ngspice 45 gives the kit's res_xhigh_po body neither
thermal noise nor the model's tc1 and tc2. The element restores both. A deck
includes it after the kit's parameter files and before its subcircuits,
because ngspice keeps the first definition of a subcircuit.

## Layout of the repository

| path | holds |
|---|---|
| `iroprim/` | the library: `kit.py` (kit facts and rules), `magic.py`, `cell.py`, `library.py` (the signed-off cells), `build.py`; `primitives/`; `blocks/` (the core, the bias cell and the block `lna`: roles, schematics drawn with the kit's symbols, symbols, netlists, pictures and layouts); `checks/` (the project's own layout checks: rings, ring ports, placement and extent read back from Magic); `sim/` (running the decks: `ngspice.py`, `corners.py`, `resmodel.py` and `wells.py` for the resistors' and the wells' corrections, `parallel.py` for the extraction's merged fingers and lumped junctions, `opcheck.py` for each deck's operating point, `values.py` for sign-off's values.csv, `bench.py` for the rf, ac, wake, iip3 and loop benches as sign-off commands, `measure.py` for the wake and two-tone measures, `loopgain.py` for the reference loop, `plain.py` for a bench in plain ngspice); `studies/` (`sizing.py`, `devices.py` for the single devices' tables, `linalg.py` for their small solver, `parasitics.py` for the layout's capacitance model, `levers.py` for the core's levers priced on it, `mismatch.py`, `mc.py` for the mismatch report, `crossings.py`); `views/` (`lef.py` for the LEF abstract, `datasheet.py`) |
| `design/` | the adopted sizes, written by the sizing study, and the layout's capacitance model, written by its calibration |
| `xschem/`, `netlist/` | the blocks' schematics and symbols, the testbenches, the project's xschemrc, and the blocks' netlists |
| `benches/` | ngspice decks: the primitives' bench and the block's rf, ac, wake, iip3 and loop benches that `signoff` runs, and the core and bias study benches |
| `signoff/` | `primitives.toml`, `lna.toml`, the locked limits, `pending`; `crossings.toml`, the block at the crossings of the kit's ranges (`docs/crossings.md`) |
| `lef/`, `veriloga/` | the LEF abstract of lna; its Verilog-A model and the fit that set its parameters |
| `cace/` | the CACE datasheet, its templates and `characterise.py`; the last CACE report |
| `tests/` | pytest; inputs the project writes in `tests/cases/`, others in `tests/fixtures/` |
| `docs/review.md`, `docs/sizing.md` | the design review record, each finding with its case, fix, test and status; the sizing study |
