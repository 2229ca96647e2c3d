# Review status

Every finding of the design review (DR-n) and of the second review (R2-n) is
kept by a test or run, named below. A finding stays open until that test or
run exists and passes in CI. Item numbers are the work items of the
architecture, section Order of work. Items 1 to 5 (the primitives, the
sizing study, the core's layout and the bias cell) are built; the block,
its benches and faults that keep most findings come later. The failing cases, severities
and fixes are in the design review document, section Results.

| id | kept by | status |
|---|---|---|
| DR-1 | sizing study's current and gain at 15 corners (item 2), and the idd and idd_mc rows after extraction (item 6) | study done: docs/sizing.md compares a constant-gm and a resistor-defined law over the 15 corners, now with junctions and wiring counted; the chosen one predicts 2.81 mA worst (fs 85 C); tests/test_sizing.py fails a candidate just past 2.8 mA; after extraction idd reads 2.77 mA worst over the corners and 2.74 mA over the 30 samples (signoff run, 2026-12-24): met |
| DR-2 | sizing study's worst-corner gain (item 2), and the gain row at every corner (item 6) | met: stage and bias currents are counted apart; the least gain is 15.60 dB (sf 85 C) in the study and 15.09 dB after extraction, 15.18 dB least over the 30 samples (signoff run, 2026-12-24); tests/test_sizing.py fails a candidate just under 15.5 dB |
| DR-3 | LVS of lna_bias (item 5) and lna (item 6) with named bodies, and idd at every corner (item 6) | lna_bias and lna met: LVS of both passes with MD's body on vnp, the net of MP's n-well in the core, and idd is measured at every corner after extraction (2.77 mA worst); the shared n-well waits for a mirror with split gates (pending: iroprim:primitive:mirror_split_gates) |
| DR-4 | sizing study's out and MP margin over Vdsat at every corner, with a test failing under 0.15 V (item 2) | met before extraction: the study prints out and MP's margin at every corner (least 0.43 V, fs 85 C), and tests/test_sizing.py fails a candidate at 0.149 V and passes one at 0.151 V |
| DR-5 | rebuilt check of the sizes (item 2), and the finger faults (item 6) | sizes part met: the sizing writes build/, netlists read the committed design/, and signoff/lna.toml holds design/sizes.json, design/sizes.spice, the netlists, study benches and symbols to fresh builds (rebuilt passes); the two finger faults are [[fault]] entries on the gain and S11 rows (the faults check gives their status) |
| DR-6 | wake and wake_mc rows, precharge fault, and a run at every corner without the switch (item 7) | met: the fast start (one-shot, late one-shot, switched sources into clamps) holds wake to 370 ns at the worst corner and 232 ns over the 30 samples after extraction; without INJB, wake missed 500 ns at all 15 corners, and the precharge_removed fault is caught by the wake row at tt 27 C (docs/wake.md, signoff run 2026-12-24) |
| DR-7 | test holding one treated res_xhigh_po to 4kTR within 5 % (item 6), and the temperature gap as R2-3 | met for the rf and ac benches: the correcting element (iroprim.resmodel) rides in the core study bench and, through iroprim.bench, in the rf and ac benches ahead of the kit's subcircuits; tests/test_resmodel.py holds treated 0p69 and 2p85 units to 4kTR within 5 % at -20, 27 and 85 C; the wake bench carries it too; the iip3 bench is not built |
| DR-8 | tests of the wake measure with late settling, a final value 0.3 dB off, and garbled input (item 7) | met: iroprim.measure prints t_wake as the window's length when the final gain is over 0.2 dB from the same run's .ac; tests/test_measure.py holds settling at 495 and 505 ns, finals 0.15 and 0.3 dB off, both orders of two windows, and garbled, missing and truncated input |
| DR-9 | bench times measured on the first extracted block (item 7), and sign-off times in a 2-core CI log | part met: one rf run on the extracted block takes 6.1 s and one ac run 2.1 s on one thread; the spec check took 46 s on 8 cores and 216 s in the 2-core .ci/run on a clean clone, which took 13 min 47 s whole (2026-12-24, README, Bench times); one wake run takes about 67 s on the extracted block, two side by side (README, Bench times); the iip3 bench is not built |
| DR-10 | as DR-9 | as DR-9 |
| DR-11 | each fault landing with its part (items 4, 6 and 7), and the faults line of the CI timing | open; the ring faults, the feedback-resistor fault and the spacing fault landed with the core's layout and TapRing; the two finger faults landed with the rf bench, each rebuilding the core and the block from the patched sizes; the precharge fault landed with the fast start and the wake bench, judged at tt 27 C so that CI keeps its hour |
| DR-12 | each work item landing with its result checked in CI | open; item 1 landed with CI green |
| R2-1 | wake bench short-sleep case, pd high for short times down to the one-shot's reset time, at both ends of its RC (item 7) | part met: OSRST resets the one-shot while pd is high, and a 30 ns sleep after a settled wake counts in the wake row (it re-armed the one-shot to its full length at every corner); shorter sleeps are not run (signoff/pending, iroprim:review:r2_1_short_sleeps) |
| R2-2 | sizing study's gp and the reference sink's margin at every corner, with a test failing under the bound (item 2), and the bias cell's operating point at 15 corners (item 5) | met before extraction: the study gives gp at least 0.298 V (tests/test_sizing.py fails gp at 0.199 V), and the bias cell with its transistor-level reference gives gp at least 0.317 V at sf -20 C over the 15 corners (docs/bias.md) |
| R2-3 | sizing study's tc-corrected resistance held to the hand values at -20 and 85 C (item 2), the benches' correcting element (item 6), and the pending row iroprim:model:res_xhigh_po_temperature until both exist | met for the study, the core study bench and the rf and ac benches (iroprim.bench); tests/test_sizing.py holds a 0p69 unit of 20 um to 70.42 and 54.36 kohm within 1 %, and tests/test_resmodel.py holds the treated device in ngspice to the same; and the wake bench; the pending row stays for the iip3 bench, not built |
