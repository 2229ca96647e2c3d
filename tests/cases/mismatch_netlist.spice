* a small block for iroprim.studies.mismatch, written as the kit's xschem symbols
* netlist: a mirror (its reference and output each one symbol with its
* multiplier), a lone device of two lines with a shorted dummy, a resistor
* string of two units
.subckt top vdd vss out
XMIR_DREF a a vdd vdd sky130_fd_pr__pfet_01v8 L=0.36 W=2.5 nf=1 mult=2 m=2
XMIR_DOUT out a vdd vdd sky130_fd_pr__pfet_01v8 L=0.36 W=2.5 nf=1 mult=4 m=4
XM1 a a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=0.7 as=0.7 pd=5.6 ps=5.6 mult=1 m=1
XM1_2 a a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=0.7 as=0.7 pd=5.6 ps=5.6
XM1_3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1
XR_1 a r_n1 vss sky130_fd_pr__res_xhigh_po_0p69 L=13.4 mult=1
XR_2 r_n1 vss vss sky130_fd_pr__res_xhigh_po_0p69 L=13.4 mult=1
.ends
