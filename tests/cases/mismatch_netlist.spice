* a small block for iroprim.mismatch: a mirror, a lone device with a shorted dummy, a resistor array
.subckt top vdd vss out
xmir a out vdd vdd vss top_mir
xm1 a a vss vss top_m1
xr a vss vss top_r
.ends

.subckt top_mir dref dout g s b
XM1 dref g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM2 dref g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM3 dout g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM4 dout g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM5 dout g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM6 dout g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
.ends

.subckt top_m1 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=0.7 as=0.7 pd=5.6 ps=5.6
XM2 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=0.7 as=0.7 pd=5.6 ps=5.6
XM3 s s s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
.ends

.subckt top_r a b sub
XR1 a m sub sky130_fd_pr__res_xhigh_po_0p69 l=13.4
XR2 m b sub sky130_fd_pr__res_xhigh_po_0p69 l=13.4
.ends
