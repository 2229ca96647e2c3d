# Design review

The plan of the LNA (the architecture) has been reviewed four times. The
first review (DR-1 to DR-12) came before any design work, the second review
(R2-1 to R2-3) took three cases after the plan was amended, and the third
review (R3-1 to R3-8) read the amended plan against the first signed-off
block, measured on its extraction at 2f8501c. The fourth review (R4-1 to
R4-5) read the plan's second pass. No limit of the specification was
changed.

Each finding has a failing case that was worked through by calculation or
simulated, a severity, the fix now in the plan or the reason there is none,
the test or run that keeps it, and its status. A finding stays open until
that test or run exists and passes in CI. Work items are numbered as in the
architecture, section Order of work. Items 1 to 9 are built, items 10
to 14 answer the third review, and items 15 and 16 are built.

Severity is high when a binding row of the specification (section
Specification) or a required check would fail, medium when a budget, a check
or a reported figure goes wrong without failing a binding row by itself, and
low when the cost is already paid by another finding's fix. The third review
gave no severities, so those of R3-1 to R3-8 are set by the same rule from
each failing case.

## First review

| id | failing case | severity | fix, or reason for none | kept by | status |
|---|---|---|---|---|---|
| DR-1 | A constant-gm reference keeps gm·R but not the current. A stage drawing 2.3 mA at tt 27 C draws 3.4-3.7 mA at ff and fs 85 C (x1.5), over the 3 mA supply row, and x0.5-0.7 at ss and sf -20 C. | high | Currents are budgeted at the worst corner (2.8 mA in total). The sizing study compares bias laws over all 15 corners and picks one. | The sizing study's current and gain at 15 corners (item 2), and the idd and idd_mc rows after extraction (item 6) | Met. The sizing study compares a constant-gm and a resistor-defined law over the 15 corners with junctions and wiring counted (Sizing of the LNA core, section The study), and `tests/test_sizing.py` fails a candidate just past 2.8 mA. After extraction the supply current row is met at every corner and sample (README, section The block lna and its benches). |
| DR-2 | The stage current was counted twice, 2.5 mA for gain and noise and 2.15 mA in the budget. At 2.15 mA, gm is 52-56 mS and the matched gain 14.9-16.0 dB at tt before extraction, 13.4-14.4 dB at ss -20 C, under the 15 dB row. | high | Stage and bias currents are budgeted apart, and the stage must give 15.5 dB at its worst corner before extraction. | The sizing study's worst-corner gain (item 2), and the gain row at every corner (item 6) | Met. Stage and bias currents are counted apart, and `tests/test_sizing.py` fails a candidate just under 15.5 dB. After extraction the gain row is met at every corner and sample (README, section The block lna and its benches). |
| DR-3 | A mirror diode whose body is not the stage device's body moves the current. Mirror body from vpw to 0 took idd from 2.05 to 3.31 mA, and vpw from 0.3 to 0.5 V took it from 2.83 to 3.83 mA. | high | The mirror diode sits in MP's n-well, and the body-bias generator's diode in MN's p-well. | LVS of lna_bias (item 5) and lna (item 6) with named bodies, and idd at every corner (item 6) | Met for lna_bias and lna. LVS of both passes with MD's body on vnp, the net of MP's n-well in the core, and idd is measured at every corner after extraction. The shared n-well waits for a mirror with split gates (pending row `iroprim:primitive:mirror_split_gates`). |
| DR-4 | With MP diode-connected and MN's gate AC-coupled, out = vdd - Vsg(MP), so body bias on MN frees nothing. At ss -20 C out fell to 0.13-0.25 V (MP 200-800 um at 2.2 mA), and MN's gm·ro halved from 19.5 to 9.5. | high | The stage is turned round. MP is the mirror-biased source and MN is diode-connected through RF, so out = Vgs(MN) and body bias on MN gives MP its headroom (out 0.55-0.64 V at five corners). | The sizing study prints out and MP's margin over Vdsat at every corner, and a test fails under 0.15 V (item 2) | Met before extraction. The study prints out and MP's margin at every corner (Sizing of the LNA core, section The chosen design), and `tests/test_sizing.py` fails a candidate at 0.149 V and passes one at 0.151 V. |
| DR-5 | The sizes file was both committed source and build product. The rebuild check compared it with itself, and a planted finger patch on it was undone by the sizing run, so the fault could not fire. | medium | Sizing writes to the build tree. Netlists and layouts read the committed copy, and a rebuilt-view entry holds one to the other. The finger fault rebuilds netlists and layouts only. | The rebuilt check of the sizes (item 2), and the finger faults (item 6) | Met. The sizing writes `build/`, the netlists read the committed `design/`, and `signoff/lna.toml` holds `design/sizes.json`, `design/sizes.spice`, the netlists, the study benches and the symbols to fresh builds. The two finger faults are `[[fault]]` entries on the gain and S11 rows, and both are caught (README, section The ring check). |
| DR-6 | The first fast start closed switches across resistors, which move little charge, and left the input coupling node alone. With 10 pF on the gate node, wake took 780 ns at tt and 1.09 us at ss -20 C with or without the switch. With 3 pF it took 264 and 374 ns either way, so the precharge fault could never fail for its own reason. | high | Low-impedance replica sources drive gp, the vbp filter, x and vpw to their awake values during a one-shot sized at its shortest corner. The wake bench prints those nodes at the one-shot's end. The fault's entry is written only after every corner shows wake over 500 ns without the switch, and otherwise the miss is listed. | The wake and wake_mc rows, the precharge fault, and a run at every corner without the switch (item 7) | Met. The fast start (one-shot, late one-shot, switched sources into clamps) holds the wake row at every corner and over the 30 samples after extraction. Without INJB, wake misses 500 ns at all 15 corners, and the precharge_removed fault is caught by the wake row at tt 27 C (Wake, section The precharge fault). The architecture, section 1.3, now describes the fast start as built: switched sources into clamps for b, vpw, vnp and gp, with x following gp and vbp as MD's own low-impedance node, so no replica source drives either. |
| DR-7 | In ngspice 45 the body of res_xhigh_po has no thermal noise and no temperature coefficient. A 73.5 kohm unit gave 1.9 nV/rtHz against 34.9 expected, and NF read 3.46 dB where plain resistors gave 3.85 dB, so the 3.5 dB stretch row read as met. | medium | The rf bench puts a noise-only element across every res_xhigh_po body. The sizing study applies the kit's tc1 and tc2 itself. The temperature gap stays a pending row (see R2-3). | A test holding one treated res_xhigh_po to 4kTR within 5 % (item 6), and the temperature gap as R2-3 | Met. The correcting element of `iroprim.sim.resmodel` rides in the core study bench and, through `iroprim.sim.bench`, in the rf, ac, wake and iip3 benches ahead of the kit's subcircuits. `tests/test_resmodel.py` holds treated 0p69 and 2p85 units to 4kTR within 5 % at -20, 27 and 85 C. |
| DR-8 | Wake was timed against an envelope that had not settled. At tt with 10 pF on the gate node, a 1 us window ended at 17.3 dB and gave 780 ns, while a 3 us window ended at 17.6 dB and gave 824 ns. | medium | The wake deck runs an .ac at the tone, awake, in the same run. When the final envelope is more than 0.2 dB from it, t_wake is printed as the window length, which fails the row. | Tests of the wake measure with late settling, a final value 0.3 dB off, and a garbled input (item 7) | Met. `iroprim.sim.measure` prints t_wake as the window's length when the final gain is over 0.2 dB from the same run's .ac. `tests/test_measure.py` holds settling at 495 and 505 ns, finals 0.15 and 0.3 dB off, both orders of two windows, and garbled, missing and truncated input. The measure runs inside the bench's command, which carries the resistor correction, as the architecture, section 5, now has it. |
| DR-9 | The spec step was funded for 20 min but needed 35 min (210 runs at up to 20 s on 2 cores), which put CI at 69 min against 60. | medium | Analyses share decks, so the spec step is 120 runs. Each bench's time is measured on the first extracted block and set as its time-out. The CI budget sums to 49 min with 11 min of margin. | Bench times measured on the first extracted block (item 7), and sign-off times in the CI log of a 2-core run | Met. Every bench is timed on the extracted block with its time-out set from it, and the sign-off times of a 2-core `.ci/run` on a clean clone stand against the CI budget (README, section Bench times). The margin left is R3-5. |
| DR-10 | Every run loads the kit's models in 3-5 s. 150 small-signal runs spent 9.5 of their 20 min on loading alone. | low | One model load per deck for every small-signal analysis, and a time-out per bench (as DR-9). | As DR-9 | As DR-9 |
| DR-11 | The faults were priced as one-cell rebuilds. Each spec fault in fact re-extracts the block and runs its row at 15 corners, and the spacing fault touched every layout, so the faults took 12-16 min against 12. | medium | Every fault is priced in the plan. The spacing fault targets the TapRing cell alone, and the ring faults rebuild only the core's layout. | Each fault landing with its part (items 4, 6 and 7), and the faults line of the CI timing | Met. The ring faults, the feedback-resistor fault and the spacing fault landed with the core's layout and TapRing. The two finger faults landed with the rf bench, each rebuilding the core and the block from the patched sizes. The precharge fault landed with the fast start and the wake bench. Its run at every corner without the switch is recorded, and CI judges it by the wake row at tt 27 C alone, as the architecture, section 6, now settles. The faults line is in the README, section Bench times. |
| DR-12 | Work items ran to several times three hours, and the core's spec rows and finger faults came before the block that those rows judge, so that item could not land. | medium | Nine items of about three hours, ordered so that each fault lands with an item that passes. | Each work item landing with its result checked in CI | Open. Item 1 landed with CI green. |

## Second review

| id | failing case | severity | fix, or reason for none | kept by | status |
|---|---|---|---|---|---|
| R2-1 | One-shot re-arm after a short sleep. After a settled wake, pd rises for a short sleep and falls again before the one-shot's timing node has reset. The pd pulls have already taken gp and vbp to vdd and vpw to vss, but the one-shot fires short or not at all, and the bias nodes recover through their own RC. With no working precharge, the first review's runs woke in 0.78-1.09 us (10 pF on the gate node) against the 500 ns row. Not simulated, because the one-shot was not built. | high | pd high resets the one-shot's timing node through a switch, faster than any pd pull moves a bias node, so every fall of pd gives a full-length pulse (the architecture, section 1.3). The switch carries no DC, so the power-down current is unchanged. | The wake bench's short-sleep case, pd high for short times down to the one-shot's reset time, at both ends of its RC (item 7, the sweep of sleeps with item 13) | Met. OSRST resets the one-shot while pd is high, and a 30 ns sleep after a settled wake counts in the wake row. It re-armed the one-shot to its full length at every corner. The window after the short sleep is 1 us, beside the settled sleep's 1.5 us, as the architecture, section 5, now has it. `make crossings` runs sleeps of 2 to 60 ns at the one-shot's shortest and longest corners (ff 85 and ss -20 C). The first sweep found the failing case at 5 ns at ss -20 C, where OSRST at 2 fingers left the one-shot unfired; OSRST at 16 fingers re-arms it after every sleep of the sweep, and the wake bench now runs the slowest, 5 ns (Crossings, section Short sleeps). |
| R2-2 | PMOS mirror headroom with a real reference. The 1:40 mirror diode (17.5 um, L 0.25 um, 70 uA) needs Vsg up to 1.18 V, so gp sits at 0.16 V at tt 27 C, 0.05 V at ss -20 C and 0.02 V at sf -20 C. No real NMOS sink fits under that. MP shares the gate voltage and the current density, so the stage runs at the same Vsg. Figures under Runs of the second review. | high | Forward body bias on MP and its diode through vnp, with MP's length, the diode's current density and vnp chosen by the sizing study for gp of at least 0.2 V at every corner (the architecture, sections 1.1 and 1.3). A probe of the review found that 0.4 V of body bias on the n-well raises gp by 0.13 V, and L 0.18 um with it gives 0.25 V at sf -20 C. The other candidates were a shorter L (a wider mirror spread) and a lower current density in MP (more input capacitance through CCP). A low-threshold PMOS is ruled out because the specification names pfet_01v8. | The sizing study's gp and the reference sink's margin at every corner, with a test failing under the bound (item 2), and the bias cell's operating point at 15 corners (item 5) | Met before extraction. The study prints gp and the sink's margin at every corner (Sizing of the LNA core, section The chosen design), and `tests/test_sizing.py` fails a candidate with gp at 0.199 V. The bias cell with its transistor-level reference holds gp over 0.2 V at all 15 corners (Bias cell, section Study). |
| R2-3 | Resistor temperature coefficient missing in simulation. A res_xhigh_po_0p69 of L 20 um reads 63.09 kohm at -20, 27 and 85 C in ngspice, while the kit's tc1 and tc2 give 70.42 and 54.36 kohm. Every bench figure at -20 and 85 C therefore carries every res_xhigh_po (RF and the one-shot's resistor among them) 10 % low cold and 16 % high hot. At 85 C the bench makes the one-shot's pulse about 16 % longer than the silicon's. Figures under Runs of the second review. | medium | The sizing study applies the tc itself (item 2). The benches get a temperature-dependent correcting element across each body, negative where the true resistance is higher, built with the rf bench (item 6) and held to the hand values at -20 and 85 C. Until then the gap stays a pending row, and the datasheet says so. | The sizing study's tc-corrected resistance held to the hand values at -20 and 85 C (item 2), the benches' correcting element (item 6), and the pending row `iroprim:model:res_xhigh_po_temperature` until both exist | Met. `tests/test_sizing.py` holds a 0p69 unit of 20 um to 70.42 and 54.36 kohm within 1 %, and `tests/test_resmodel.py` holds the treated device in ngspice to the same. Every bench of the block carries the element, and the pending row was removed when the iip3 bench landed with it. |

## Third review

| id | failing case | severity | fix, or reason for none | kept by | status |
|---|---|---|---|---|---|
| R3-1 | The stage current spreads under mismatch nearly as widely as over the corners. 500 samples at tt 27 C give a supply current of 1.906 mA mean and 0.21 mA sigma (11 %) and a gain sigma of 0.486 dB, with 14 samples under 15 dB. Of 30 samples at sf 85 C, 10 miss gain (14.19 dB) and 10 miss NF (5.34 dB). | high | A share table of the mismatch by device group, and design targets of 3 % current sigma, 0.2 dB gain sigma, margins at every corner and 30 samples at every corner (the architecture, section 1.5). | The mismatch study with its second estimate, and `make mc` at 500 samples and at every corner (item 10) | Open, in work. |
| R3-2 | The block's schematics can't be read as circuits. lna_core.sch and lna_bias.sch open as grids of role boxes, each hiding repeated kit devices in a SPICE subcircuit. | medium | The kit's xschem device symbols, placed by function, and testbenches that place lna.sym (the architecture, section 7). | LVS and every bench unchanged, and a PNG of each schematic in the docs (item 14) | Open, not built yet. |
| R3-3 | MP's and MD's forward-biased sources are emitters of the kit's vertical PNP, which no MOS model carries. The wells sit 0.56 to 0.78 V below vdd. The kit's pnp_05v5 reads a beta of about 14 at 0.7 V, so the substrate takes up to 14 times the well's terminal current, some tens of uA, unseen by the idd row, and vnp sits about 70 mV lower. The review's first figure at a fixed 0.67 V (about 0.28 mA over MP's 100 um2 of source) overstates it, because the sink bounds the terminal current, not the voltage. | medium | Every bench carries the PNP (and the NPN under MN's source) as a correcting element, the supply current counts it, and the operating-point check bounds vdd - vnp (the architecture, sections 1.3 and 6). | A hand estimate against the bench at tt 27 C, and the idd row with the PNP in (item 11) | Met, with a finding. Every bench carries the kit's PNP and NPN as their collector current (`iroprim.sim.wells`), copied from a replica sized to each diffusion's area, and the supply current counts it. The base current is left to the MOS model's junction diode. `tests/test_wells.py` holds the bench's PNP current at tt 27 C to the kit's model card within 30 % (15.98 against 16.06 uA on the schematic). On the extraction the substrate takes at most 12.4 uA (fs 85 C, supply current 2.972 mA), 0.44 times the well's terminal current at tt 27 C and 2.0 times at fs 85 C, and vnp moves by under 0.2 mV: in the kit's models the MOS junction diode carries the well's current, and the PNP's collector current exceeds it above about 0.53 V, so the factor of 14 and the 70 mV do not appear (Bias cell, section Substrate current of the wells). |
| R3-4 | A bench can land on a non-physical operating point, the reference loop has no bench, and the crossings were never run. Two samples settled at gp -66 V and at node a 2.4 V before source stepping. A probe of the review read one sample at a crossing corner with a gain of -6 dB in the S-parameter deck, while the same sample's noise deck read a normal NF. The loop's 41 to 55 degrees come from a throw-away probe. | high | An operating-point check in every bench and a loop bench at every corner (the architecture, section 6), and `make crossings` (section 5). | Tests of the check on a planted deck, the loop row, and the crossings table (items 11 and 13) | Part met. The loop bench runs at every corner on the extraction with its own row of at least 45 degrees, which RZ now holds (Bias cell, section Loop gain). Every bench checks its operating point and reads back each analysis's own (tests/test_opcheck.py, tests/test_opcheck_decks.py), and the rf bench ran at the eight crossings, where the -6 dB sample proved a non-physical root (Crossings). The crossings' wake table is open. |
| R3-5 | CI is within 9 minutes of its hour, and the new cases would take it past. A 2-core run took 51 min 2 s, and the wake bench's 45 runs of 67 s are most of a 32-minute spec step. One more 1 us window adds about 9 minutes by the review's estimate. | medium | The wake bench at about 25 s a run, done before any bench grows, with the sleep sweep run outside CI and only the worst sleep in CI (the architecture, section 8). | The CI table from a 2-core clean-clone run (item 12) | Open, not built yet. |
| R3-6 | The study aims at its figures before extraction, so the rerun would land at the same thin margin after it. A block built to 15.5 dB before extraction reads 15.07 dB at sf 85 C after it, and with a gain sigma of 0.2 dB about 11 of 30 samples there would still fail. Current can't pay, at about 0.045 dB per % of current, because 0.43 dB costs 10 % more current and takes fs 85 C to 3.02 mA. | high | Targets after extraction, with each corner's measured extraction loss added before it, and levers other than current named: a flatter current over the corners, RF, gm/Id, and the capacitance on out and x (the architecture, section 1.5). | The per-corner table after extraction in the closing note of the mismatch work (item 10) | Open, in work. |
| R3-7 | MD alone can spend the whole sigma budget. pfet_01v8's threshold sigma of 7.36 mV um gives the built MD (1.8 um2) about 5.5 mV, 6 to 7 % of the current at gm/Id 12. A larger MD costs gp, current at fs 85 C, or capacitance at x. | medium | MD is sized first, with its current counted at fs 85 C and a margin of at least 2.7 sigma at each corner, and another way of setting MP's current is weighed where the mirror can't hold that (the architecture, section 1.5). | The share table, and 30 samples at every corner (item 10) | Open, in work. |
| R3-8 | A loop bench finds no crossover on a self-biased positive-feedback reference. A constant-gm pair's loop gain of 0.4 to 0.7 never reaches 0 dB, so a phase-margin bench prints nothing or is misread. | medium | A run with no crossover fails. If the law changes to such a reference, the bench bounds its DC loop gain instead (the architecture, section 6). | The loop bench's tests, one of them with no crossover (item 11) | Met. The loop bench fails a run with no crossover, one whose crossover lies past its grid and one whose DC sense is positive feedback; `tests/test_loopgain.py` holds a loop gain of 0.7 to the first (Bias cell, section Loop gain). |

## Fourth review

The fourth review read the plan's second pass (the architecture, section
1.6) against the block as signed off. Its findings set the order of items
16 to 20. Severities are set by the same rule.

| id | failing case | severity | fix, or reason for none | kept by | status |
|---|---|---|---|---|---|
| R4-1 | MD alone can't bring the supply current's sigma to 3 %: the other groups of the share table give 0.0712 mA, 3.39 % of 2.102 mA, and each doubling of MD adds about 74 uA at fs 85 C. | medium | MD matched together with P0 to P4, or a replica servo, with the sigma reached stated (item 20). | The mismatch study's sigma with each group removed; 30 samples at fs 85 and sf 85 C | Open, item 20 not built. |
| R4-2 | A longer reference device neither narrows the spread nor keeps the loop's margin: M1 at L 2 um moved the fs/sf 85 C ratio from 1.58 to 1.57 and the phase margin at fs -20 C from 61.5 to 47.5 degrees on the schematic. | medium | Each candidate law runs the loop bench at fs -20 C, with node a's capacitance kept as a number, before it is drawn (item 19). | The loop row at every corner; the law study printing the fs/sf 85 C ratio | Open, item 19 not built. |
| R4-3 | Turning CIN gives back almost none of the NF counted on it: CIN is 3.5 to 9 ohm in band, so its bottom plate loads the source alike on rfin or on x. | medium | The turn counts for S11 only, and the study prints CIN's size against NF at sf 85 C and S11 at sf -20 C together. | `make levers` (Sizing of the LNA core, section Levers): turned, 0.016 dB of NF and 0.145 dB of S11; 15 to 25 units, 0.02 dB of NF at most | The study's part met (item 16). Item 17 resized CIN from 25 to 15 units on the search that weighs its size against NF at sf 85 C and S11 at sf -20 C together (Sizing of the LNA core, section The layout's levers), and did not turn it, as the search holds only what the layout draws; the NF row at sf 85 C after the new extraction and its 30 samples are in Bias cell, section Mismatch, Margins, second attempt. |
| R4-4 | The model's check was too loose, and the layout was to change after the current was set: 30 samples at sf 85 C give a sigma of 0.235 dB of gain and 0.10 dB of NF, so a model 0.3 dB optimistic leaves one sigma. | high | The candidate's figures come from the schematic bench with the modelled capacitance, held to 0.1 dB at sf 85, ff 85 and fs 85 C, with plates over wiring in the model; the floorplan before the law, and the model recalibrated after it. | `tests/test_parasitics.py`: the model within 10 % per net of a fresh extraction of the tree under test, and the schematic with the model within the bounds of that extraction at sf 85 C on every CI run; `make model-bench` at the three corners (Sizing of the LNA core, section The schematic with the model beside the extraction: 0.053 dB of gain, 0.006 dB of NF and 0.112 dB of S11 at most) | The model's part met (item 16). Item 17 recalibrated the model on the resized and redrawn core and held both the new and the old coefficients to the new extraction at the three corners (Sizing of the LNA core, section The schematic with the model beside the extraction: the old model, which never saw the new block, within 0.063 dB of gain and 0.004 dB of NF; `tests/test_parasitics.py` holds both runs). Item 18 folded the bias cell beside the core (0.299 to 0.117 mm2; Bias cell, section Layout) and recalibrated the model on that extraction: within 0.051 dB of gain and 0.004 dB of NF at the three corners (`make model-bench` on b833dce; `tests/cases/parasitics_bench_folded.json`, held by `tests/test_parasitics.py`). CIN stands beside the core's devices, so no plate lies over rfout or its wiring (the model's table reads no CIN term on rfout). The split-gate mirror is built and clean alone, and the core does not use it yet; the MiM over the devices and the shared wells are not built (iroprim:primitive:mirror_split_gates, iroprim:floorplan:mim_over_devices, iroprim:floorplan:shared_wells). |
| R4-5 | The current item needed one and a half times its three hours in runs alone: 30 samples at 15 corners is 450 rf and 450 wake runs, about 70 minutes on 6 cores, each attempt. | low | The law is chosen without mismatch, and the chain's matching and one 30-sample sweep run on the kept design only (items 19 and 20). | The order of work | Open, items 19 and 20 not built. |

## Found since the fourth review

| id | failing case | severity | fix, or reason for none | kept by | status |
|---|---|---|---|---|---|
| X-1 | High passives at -20 C, tt, ff or fs: SU1 flooded pg past M2, b's clamp lifted b at release, and the reference cycled. | high | SU1 follows sn into b; the clamp holds bc. | `make crossings`; `tests/test_bench.py` | Met. |

## Runs of the second review

Both runs used ngspice 45 with one thread and the kit's combined sky130A model
library, and were run outside the repository in a scratch folder. The scratch
folder's ngspice start-up settings were these:

```text
* sky130 ngspice settings, one thread per run
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set rndseed=1
```

Corner names are the kit's section names. The section named sf slows
pfet_01v8 (vth0 shifted by -37 mV, mobility x0.9) and speeds nfet_01v8_lvt,
although the kit's model library describes sf as slow N, fast P in its
header. For a PMOS figure, sf is the slow corner and fs the fast one.

### R2-2: mirror diode at the five extreme corners

The diode is 1/40 of MP (140 fingers of 5 um), so 17.5 um (three 5 um fingers
and one 2.5 um finger), with its source and n-well at 1.2 V and 70 uA (2.8 mA
/ 40) drawn from gate and drain by an ideal source. gp = 1.2 V - Vsg.

| corner | temp (C) | Vsg, L 0.25 um (V) | gp, L 0.25 um (V) | abs(Vth), L 0.25 um (V) | Vsg, L 0.15 um (V) | gp, L 0.15 um (V) |
|---|---|---|---|---|---|---|
| tt | 27 | 1.040 | 0.160 | 0.905 | 0.822 | 0.378 |
| ss | -20 | 1.147 | 0.053 | 1.016 | 0.976 | 0.224 |
| fs | -20 | 1.059 | 0.141 | 0.929 | 0.843 | 0.357 |
| sf | -20 | 1.180 | 0.020 | 1.054 | 0.979 | 0.221 |
| ff | 85 | 0.912 | 0.288 | 0.772 | 0.631 | 0.569 |

A second diode in the same deck, four whole 5 um fingers at 80 uA (the same
4 uA/um), gave Vsg within 4.4 mV of the split diode at every point, so the
half finger does not skew the figures. The case as stated (gp at 0.1-0.2 V at
ss and fs -20 C) holds and is worse at ss (0.05 V) and at the kit's slow-PMOS
corner sf (0.02 V). The feasibility runs of the architecture did not show it,
because their ideal reference works at any voltage.

Deck (CORNER, TEMP, LMIR and PDK_ROOT are replaced by each run's values, with
L 0.25 and 0.15 um at tt 27, ss -20, fs -20, sf -20 and ff 85 C):

```spice
* Case B: PMOS mirror diode, 1/40 of MP (140 x 5 um), 70 uA reference
* CORNER, TEMP, LMIR and PDK_ROOT are replaced before each run
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.param lmir=LMIR
vdd vdd 0 1.2

* diode of 17.5 um: three 5 um fingers and one 2.5 um finger, n-well at vdd
xd3 gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l={lmir} nf=3
xd1 gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l={lmir} nf=1
iref gp 0 70u

* same current density on whole fingers: 4 x 5 um at 80 uA
xe4 gw gw vdd vdd sky130_fd_pr__pfet_01v8 w=20 l={lmir} nf=4
ieq gw 0 80u

.control
op
let vsg = 1.2 - v(gp)
let vsgw = 1.2 - v(gw)
let vth = abs(@m.xd3.msky130_fd_pr__pfet_01v8[vth])
let vdsat = abs(@m.xd3.msky130_fd_pr__pfet_01v8[vdsat])
echo "result corner=CORNER temp=TEMP l=LMIR vsg=$&vsg gp=$&v(gp) vth=$&vth vdsat=$&vdsat vsg_4x5um_80uA=$&vsgw"
.endc
.end
```

### R2-3: res_xhigh_po resistance against temperature

One sky130_fd_pr__res_xhigh_po_0p69 of L 20 um at tt, 0.1 V across, substrate
terminal at 0 V, resistance from .op. The kit's continuous resistor models
give the body tc1 = -1.47e-3 - 5e-7·Rs = -2.47e-3 /K at Rs = 2000 ohm/sq,
tc2 = 2.7e-6 /K², and each head tc1 = -4.3e-4 /K, tc2 = -1.3e-5 /K², all at
tnom 25 C. The hand calculation is:

```text
R(T) = Rbody (1 + tc1 dT + tc2 dT²) + 2 Rhead (1 + tc1h dT + tc2h dT²),
dT = T - 25 C,
```

with Rbody = 2000 (20 - 0.0592) / (0.69 - 0.056) = 62.90 kohm and Rhead =
188.2 / (0.634 + 1.41) = 92.1 ohm at 25 C. The same deck also runs a plain
resistor of the body's value with the body's tc1 and tc2, as a check that
ngspice applies a model tc where the element allows it.

| temp (C) | kit device, ngspice (kohm) | plain resistor, body only, ngspice (kohm) | hand calculation, body and heads (kohm) | kit device against hand calculation |
|---|---|---|---|---|
| -20 | 63.088 | 70.240 | 70.423 | -10.4 % |
| 27 | 63.089 | 62.595 | 62.779 | +0.5 % |
| 85 | 63.075 | 54.194 | 54.365 | +16.0 % |

The kit writes the body's resistance as an expression of its terminal
voltages (its voltage coefficient), so ngspice builds the body as a B source,
which carries neither the model's tc1 and tc2 nor thermal noise (DR-7). The two
heads stay plain resistors and keep their tc, which accounts for the 13 ohm
fall from 27 to 85 C.

Deck (PDK_ROOT is replaced by the kit's root):

```spice
* Case A: res_xhigh_po_0p69, L = 20 um, resistance from .op at -20, 27 and 85 C, tt
* PDK_ROOT is replaced by the kit's root before the run
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* kit device, 0.1 V across, substrate terminal at 0
vtest r0 0 0.1
xr r0 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=20

* plain resistor with the body's nominal value and the kit's body tc1 and tc2
vplain p0 0 0.1
rplain p0 0 resbody_plain r=62904.6
.model resbody_plain r tc1=-2.47e-3 tc2=2.7e-6 tnom=25

.control
foreach t -20 27 85
  option temp=$t
  op
  let r_kit = 0.1 / (-i(vtest))
  let r_plain = 0.1 / (-i(vplain))
  echo "result temp=$t r_kit_device=$&r_kit r_plain_body_with_tc=$&r_plain"
end
.endc
.end
```

### R2-1: one-shot re-arm rule

Not simulated, because the one-shot is not built. Every fall of pd must give
the full precharge pulse, however short the sleep before it was. pd high
therefore resets the one-shot's timing node through a switch, and that reset
must finish before the fastest pd pull (gp and vbp to vdd, vpw to vss) has
moved a bias node far enough to cost 1 dB of gain. When pd stays high for
less time than that, no precharge is needed and a shortened pulse does no
harm. The wake bench gets a short-sleep case: settled awake, pd high for a
few lengths down to the reset time, then low. t_wake must stay within 500 ns
at both ends of the one-shot's RC (slow reset at high passives and cold, short
pulse at low passives and hot).
