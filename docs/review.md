# Review status

Every finding of the design review (DR-n) and of the second review (R2-n) is
kept by a test or run, named below. A finding stays open until that test or
run exists and passes in CI. Item numbers are the work items of the
architecture, section Order of work. Item 1 (the central cells) lands first and
keeps none of them on its own, so nothing that keeps a finding exists yet. The failing cases, severities
and fixes are in the design review document, section Results.

| id | kept by | status |
|---|---|---|
| DR-1 | sizing study's current and gain at 15 corners (item 2), and the idd and idd_mc rows after extraction (item 6) | open, not built |
| DR-2 | sizing study's worst-corner gain (item 2), and the gain row at every corner (item 6) | open, not built |
| DR-3 | LVS of lna_bias (item 5) and lna (item 6) with named bodies, and idd at every corner (item 6) | open; the CommonCentroidMirror draws the diode and MP in one n-well (mirror_pfet_1to40_2x5_l0p15, clean in drc and lvs), the blocks that use it are not built |
| DR-4 | sizing study's out and MP margin over Vdsat at every corner, with a test failing under 0.15 V (item 2) | open, not built |
| DR-5 | rebuilt check of the sizes (item 2), and the finger faults (item 6) | open, not built |
| DR-6 | wake and wake_mc rows, precharge fault, and a run at every corner without the switch (item 7) | open, not built |
| DR-7 | test holding one treated res_xhigh_po to 4kTR within 5 % (item 6), and the temperature gap as R2-3 | open, not built |
| DR-8 | tests of the wake measure with late settling, a final value 0.3 dB off, and garbled input (item 7) | open, not built |
| DR-9 | bench times measured on the first extracted block (item 7), and sign-off times in a 2-core CI log | open; the 2-core CI frame exists (item 1), the benches do not |
| DR-10 | as DR-9 | open; the 2-core CI frame exists (item 1), the benches do not |
| DR-11 | each fault landing with its part (items 4, 6 and 7), and the faults line of the CI timing | open, not built |
| DR-12 | each work item landing with its result checked in CI | open; item 1 landed with CI green |
| R2-1 | wake bench short-sleep case, pd high for short times down to the one-shot's reset time, at both ends of its RC (item 7) | open, not built |
| R2-2 | sizing study's gp and the reference sink's margin at every corner, with a test failing under the bound (item 2), and the bias cell's operating point at 15 corners (item 5) | open, not built |
| R2-3 | sizing study's tc-corrected resistance held to the hand values at -20 and 85 C (item 2), the benches' correcting element (item 6), and the pending row iroprim:model:res_xhigh_po_temperature until both exist | open, not built |
