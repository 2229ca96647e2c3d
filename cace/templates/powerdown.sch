v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CACE template powerdown: benches/rf_pd.spice at each condition (typed out by cace/characterise.py)} -760 -460 0 0 0.3 0.3 {}
C {code_shown.sym} -760 -400 0 0 {name=conditions only_toplevel=false value="* CACE\{filename\} at CACE\{corner\}, CACE\{temperature\} C, CACE\{vdd\} V: benches/rf_pd.spice in CACE\{simpath\}
* the kit's models at the process, res_xhigh_po corrected ahead of them
.include CACE\{root\}/build/cace/models/CACE\{corner\}.spice
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.include CACE\{DUT_path\}
.include CACE\{root\}/build/cace/benches/powerdown.spice
* CACE reads a result file from every simulation; the figures come from
* the log, read by cace/scripts/figures.py
.control
echo CACE\{N\} > CACE\{filename\}_CACE\{N\}.data
.endc"}
