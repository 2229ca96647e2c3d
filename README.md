# iroprim

iroprim is a Python library of SKY130 layout primitives, and the first RF
block made from them: a sub-GHz receive LNA for a wearable patch radio that
sleeps between packets. Each primitive is a Python class that writes Magic Tcl
around the kit's own device generators, a SPICE subcircuit and a pin list. The
LNA is a current-reuse stage with shunt resistive feedback at 1.2 V, with
nfet_01v8_lvt in a deep n-well (forward body bias) and pfet_01v8.

This release holds the central cells: the multi-finger RF transistor
(`RFTransistor`) and its rings (`TapRing`, `NwellRing`, `DeepNwell`). The rest
of the block is listed, item by item, in `signoff/pending`.

## Two commands

On a fresh machine with the tools below:

    make          # venv, every layout and netlist from source, the typical-corner table
    make test     # the tests

`make` creates `.venv` with Python 3.11 and the project installed, writes
`build/gds/CELL.gds` (Magic) and `build/spice/CELL.spice` (the class's
subcircuit, written apart from the layout), and prints the primitives' bench
at tt 27 C on the extracted cells. `make signoff` runs both sign-off
configurations. CI runs `.ci/run`, which does all of this with an empty HOME.

## Tools the project needs

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: the kit's DRC and LVS, extraction, benches at every corner, the specification's rows |
| Magic 8.3 with the sky130A kit under `$PDK_ROOT` | the device generators and every layout |
| netgen, ngspice 45, KLayout | called by `signoff` |
| Python 3.11, make | the library and the build |

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`; it is not a sign-off.

The corners, the specification's rows and the list of rows that may stand
open are locked. The project's copies are refreshed with

    rsync -rl --exclude pending ../shared/lock/ .

and `signoff run` compares them with the lock.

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

## Primitive cells

Areas are from `signoff run signoff/primitives.toml` (2026-12-23); every CI
run prints them again.

| cell | what | area (um2) |
|---|---|---|
| rf_nfet_lvt_8x2_l0p15_dnw | 8 x 2 um nfet_01v8_lvt, L 0.15, in deep n-well | 158.00 |
| rf_pfet_8x2_l0p15 | 8 x 2 um pfet_01v8, L 0.15 | 75.79 |
| rf_nfet_lvt_40x5_l0p15_dnw | MN at the first sizes: 40 x 5 um, L 0.15, in deep n-well | 424.67 |
| rf_pfet_80x5_l0p15 | MP at the first sizes: 80 x 5 um, L 0.15 | 481.90 |
| rf_nfet_lvt_4x1_l0p5 | 4 x 1 um nfet_01v8_lvt, L 0.5, in substrate; gate contacts at both ends | 39.04 |
| rf_pfet_4x1_l0p25 | 4 x 1 um pfet_01v8, L 0.25 | 55.43 |
| tap_ring_4x4 | TapRing alone around a 4 x 4 um opening | 25.71 |
| nwell_ring_4x4 | NwellRing alone around a 4 x 4 um opening | 26.83 |
| deep_nwell_4x4 | DeepNwell alone, 4 x 4 um of p-well inside | 47.06 |

Every cell passes drc and pex. The transistors pass lvs. The three lone rings
hold no device, and sign-off's lvs refuses an analog cell whose schematic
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
2026-12-23):

| row | limit | worst | corner |
|---|---|---|---|
| stage gm, MN + MP at 2 mA, body bias off | at least 20 mS | 46.3 mS | ss 85 C |
| MN off | at most 5 uA | 0.034 uA | sf 85 C |
| MP off | at most 5 uA | 2.63 uA | ff 85 C |

MP at L 0.15 um leaks half the block's power-down budget on its own at ff
85 C. In the block it sits in series with MN, which cuts that current, but
the sizing study must still weigh a longer MP (the architecture's second sweep
used 0.25 um).

## Layout of the repository

| path | holds |
|---|---|
| `iroprim/` | the library: `kit.py` (kit facts and rules), `magic.py`, `cell.py`, `primitives/`, `library.py` (the signed-off cells), `build.py` |
| `benches/` | ngspice decks that `signoff` runs on the extracted cells |
| `signoff/` | `primitives.toml`, `lna.toml`, the locked limits, `pending` |
| `tests/` | pytest; inputs the project writes in `tests/cases/`, others in `tests/fixtures/` |
| `doc/design_review.rst`, `docs/review.md` | the design review's findings and the status of each |
