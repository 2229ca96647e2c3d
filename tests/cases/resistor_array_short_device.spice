* ResistorArray extraction with a resistor line short of its substrate net
.subckt res_xhigh_0p69_l5_s4_unit a_n69_n916# a_n69_484# VSUBS
X0 a_n69_484# a_n69_n916# sky130_fd_pr__res_xhigh_po_0p69 l=5
.ends

.subckt res_xhigh_0p69_l5_s4 a b sub
Xunit0 sub sub sub res_xhigh_0p69_l5_s4_unit
Xunit1 a b sub res_xhigh_0p69_l5_s4_unit
Xunit2 sub sub sub res_xhigh_0p69_l5_s4_unit
.ends
