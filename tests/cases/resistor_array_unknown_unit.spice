* ResistorArray extraction whose unit subcircuit is missing
.subckt res_xhigh_0p69_l5_s4 a b sub
Xunit0 sub sub sub res_xhigh_0p69_l5_s4_unit
Xunit1 a m1_n410_810# sub res_xhigh_0p69_l5_s4_unit
Xunit2 m1_n176_n910# m1_n410_810# sub res_xhigh_0p69_l5_s4_unit
Xunit3 m1_n176_n910# b sub res_xhigh_0p69_l5_s4_unit
Xunit4 sub sub sub res_xhigh_0p69_l5_s4_unit
.ends
