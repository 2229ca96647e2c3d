# CACE characterisation

The block `lna` is characterised by CACE from its datasheet `cace/lna.yaml`.
CACE runs the project's own bench decks, the ones that sign-off runs, on
sign-off's Magic extraction of `lna`, at every corner of the specification:
processes tt, ss, ff, sf and fs at -20, 27 and 85 C, at 1.2 V, with the
resistors and capacitors following the process as the limits file sets them
(the specification, Requirements 4; the architecture, section 5). CACE is
version 2.13.0 from PyPI, pinned as the project's `cace` extra. It is the
newest release that the package index offers, and it reads datasheet format
5.2, takes xschem schematics as templates and calls a Python script after
each simulation, which this flow needs.

## Running it

    make build    # the layouts, once
    make cace     # about 18 minutes on 2 cores (JOBS=2)

`make cace` installs the `cace` extra into `.venv` and runs `signoff sim` of
the rf, ac, wake and iip3 benches at tt_27 into `build/cace/signoff`, which
leaves the extracted netlist and sign-off's own figures there. It then
writes the inputs that the templates include, runs CACE with
`PDK_ROOT=/opt/pdk` and `PDK=sky130A` and writes `cace/reports/lna.md`.
No kit is fetched. Everything CACE writes goes to `build/cace`, which is
not committed. The target fails when CACE fails, when a binding row is
missed at a corner, or when any row lacks a figure at any corner.

## What CACE runs

Each CACE parameter is one deck, run at the 15 conditions. Its results are
the limits file's rows whose figure that deck gives, under the rows' names
and with their limits. Stretch rows are entered with `fail: false`.

| parameter | deck | rows |
|---|---|---|
| sparameters | benches/rf.spice | s11, gain, s11_wide, gain_wide |
| noise | benches/rf_noise.spice | nf, idd, nf_stretch, nf_wide |
| powerdown | benches/rf_pd.spice | ipd |
| ac | benches/ac.spice | s11_ac, gain_ac |
| wake | benches/wake.spice | wake |
| iip3 | benches/iip3.spice | iip3 |

The mismatch rows are sign-off's and `make mc`'s. The area row has no deck
and is not run here. CACE judges no goal, so the agreement of the two benches
is read from the report, where both sets of figures stand.

## How a deck reaches CACE

`python cace/characterise.py datasheet` types out `cace/lna.yaml` and the
templates from the locked limits file and the decks' printed figures, and a
test holds the committed files to what it types out. Each template in
`cace/templates` is an xschem schematic whose one code block includes, in
this order:

| include | what it holds |
|---|---|
| `build/cace/models/PROCESS.spice` | the kit's models for the process, composed by `iroprim.sim.corners` as sign-off composes its own, with `iroprim.sim.resmodel`'s res_xhigh_po correction ahead of the kit's subcircuits (`iroprim.sim.bench.corrected`) |
| `.temp`, `.param vdd` | CACE's conditions `temperature` and `vdd` |
| CACE's `DUT_path` | `build/cace/netlist/rcx/lna.spice`, a link to sign-off's extraction |
| `build/cace/benches/PARAMETER.spice` | the committed deck, its probes of the bias cell named as in the flat extraction by `iroprim.sim.bench.deck` |

`make cace` writes these with `python cace/characterise.py prepare`. CACE
then netlists the template with xschem and runs ngspice in the simulation's
folder. After each simulation, `cace/scripts/figures.py` reads ngspice's log
with `iroprim.sim.ngspice`, which fails a run on any ngspice error, and for wake
and iip3 runs `iroprim.sim.measure` on the waveform that the deck wrote, as
`iroprim.sim.bench` does under sign-off. It hands CACE each row's figure in SI
units, since CACE scales each limit by its unit.

Three details keep the two paths equal. The extracted netlist must be newer
than `build/gds/lna.gds`, or CACE would extract the layout again with its own
flow, so `prepare` refuses an older one. CACE copies the kit's spinit into
each folder unless told otherwise, and that file sets `ngbehavior=hsa`, which
sign-off's runs do not, so the datasheet names `cace/spiceinit`, which holds
only comments. CACE requires a result file from each simulation, so the
template's own control block writes the run's index there, and the datasheet
reads no column from it.

## Results

Run `RUN_2026-12-24_07-48-24` on 2026-12-24, at commit 0577b63 with
uncommitted changes, by `taskset -c 0,1 make cace JOBS=2`. Every corner's
figure stands in `cace/reports/lna.md`.

| row | limit | worst | where | status |
|---|---|---|---|---|
| s11 | at most -10 dB | -10.27 dB | sf_m20 | met |
| gain | at least 15 dB | 15.07 dB | sf_85 | met |
| nf | at most 5 dB | 4.97 dB | sf_85 | met |
| idd | at most 3 mA | 2.75 mA | fs_85 | met |
| ipd | at most 5 uA | 1.06 uA | ff_85 | met |
| wake | at most 500 ns | 370 ns | ss_m20 | met |
| s11_ac | at most -10 dB | -10.28 dB | sf_m20 | met |
| gain_ac | at least 15 dB | 15.07 dB | sf_85 | met |
| iip3 (stretch) | at least -10 dBm | -0.41 dBm | ss_m20 | met |
| nf_stretch (stretch) | at most 3.5 dB | 4.97 dB | sf_85 | missed |
| s11_wide (stretch) | at most -10 dB | -3.94 dB | sf_m20 | missed |
| gain_wide (stretch) | at least 15 dB | 9.95 dB | sf_85 | missed |
| nf_wide (stretch) | at most 5 dB | 6.13 dB | sf_85 | missed |

At tt_27 every figure equals sign-off's run of the same command on the same
extraction. The only difference is iip3, 4e-7 dB, because sign-off reads the
figure as `iroprim.sim.bench` prints it, to six digits.

## What CACE's own summary says

CACE 2.13.0 has six behaviours that this flow works round. Each has a
check of the project's own in its place, held by a test:

| CACE's behaviour | what stands in | test |
|---|---|---|
| Its summary (`build/cace/runs/RUN_*/summary.md`) marks a stretch row "Pass" when it is missed, because such a row is set not to fail. | The report judges every row at every corner from the limits file and prints met or missed, with "(stretch)". | `test_stretch_status_says_so`, `test_a_maximum_just_past_its_limit_is_missed` |
| A parameter passes when a limit fails with a worst value of exactly 0.0. | `met` judges 0.0 like any other figure. | `test_a_figure_of_exactly_zero_is_judged` |
| It stops reading a parameter's simulations at the first one whose script fails. | The report reads every simulation itself, keeps why each run gave no figure, and fails any row not measured at every corner. | `test_collect_keeps_why_a_run_gave_no_figure`, `test_report_fails_a_stretch_row_not_measured` |
| It ignores xschem's exit code when it netlists a template. | A template that did not netlist leaves a run with no figure, which fails as above; `prepare` refuses templates that differ from what the generator types out. | `test_report_fails_a_stretch_row_not_measured`, `test_prepare_refuses_a_datasheet_edited_by_hand` |
| It netlists each template with the kit's xschemrc, which opens TCP port 2022 each time xschem starts. | Nothing for CACE's own netlisting: CACE names the kit's xschemrc itself (pending row `iroprim:xschem:listener`). The project's netlisting and pictures read `xschem/xschemrc`, the kit's with the listener off; CACE's picture export reads that file too, as it looks beside the schematic first. | `tests/test_xschemrc.py` (the project's netlisting opens no socket) |
| Each parameter runs in a thread of its own, and each thread points `sys.stdout` at a redirect of its own while the user script runs and puts back what it found there, without a lock. Two parameters that finish together can leave `sys.stdout` on the other's redirect, whose writes go to CACE's logger, which prints to `sys.stdout` again: the logger recurses into itself and CACE never ends. `make cace-typical` hung so on the distribution's Python 3.13 (2026-12-25), with four parameters at once. | Both targets run CACE with `--parallel-parameters 1` (the Makefile's `CACE_FLAGS`), so one parameter runs at a time; each parameter's own simulations still run side by side (`--jobs`). The same typical run then took 35 s with four jobs. | `test_cace_runs_one_parameter_at_a_time` |

## In CI

CI runs the typical datasheet `cace/lna_typical.yaml` (tt, 27 C, typed out
with `cace/lna.yaml` from the same limits file) on the extraction that its
sign-off run has just made:

    make cace-typical JOBS=2

`prepare` writes the netlist as `iroprim.sim.bench` runs it, with its lumped
junctions moved, its fingers merged and the wells' collector currents
added, so that CACE and sign-off simulate the same circuit. The report
(`build/cace/lna_typical.md`, not committed) holds each of CACE's figures
to sign-off's own at tt 27 C, and fails where they differ by more than
0.005 in the row's unit, half the last digit that the datasheet prints (for
a figure under 0.01, such as the power-down current in uA, 0.1 % of it). A
run on this machine took 39 s with two jobs (2026-12-25, on the extraction
of 70da6d7), every figure within 0.002 of sign-off's.
