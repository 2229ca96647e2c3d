* ResistorArray extraction that found the ring and no resistor
.subckt res_xhigh_0p69_l5_s4 a b sub
C0 a sub 0.5f
.ends
