* tap ring holding one transistor
.subckt tap_ring_4x4 sub
X0 sub sub sub sub sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
.ends
