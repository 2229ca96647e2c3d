* parallel fingers as Magic writes them: each finger a device of its own
* (written for tests/test_parallel.py)
.subckt cell d g s vdd vss
X0 d g s vss sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3.2 as=0.2 ps=1.6 w=1 l=0.15
X1 s g d vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.6 as=0.2 ps=1.6 w=1 l=0.15
X2 d g s vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.6 as=0.2 ps=1.6 w=1 l=0.15
X3 s g d vss sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3.2 as=0.2 ps=1.6 w=1 l=0.15
X4 d g s vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.6 as=0.2 ps=1.6 w=1 l=0.5
X5 d s s vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.6 as=0.2 ps=1.6 w=1 l=0.15
X6 d g vdd vdd sky130_fd_pr__pfet_01v8 ad=165m pd=1.33 as=0.165 ps=1.33k w=1 l=0.15
X7 d vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X8 d s vss sky130_fd_pr__res_xhigh_po_0p69 l=5
Cw0 d g 2.5e-15
.ends cell
