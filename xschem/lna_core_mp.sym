v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist lna_core_mp"
template="name=x1"
spice_sym_def="* lna_core_mp: RFTransistor device=sky130_fd_pr__pfet_01v8 w=5 l=0.18 fingers=160 deep_nwell=0
.subckt lna_core_mp d g s b sub
XM1 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM2 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM3 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM4 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM5 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM6 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM7 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM8 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM9 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM10 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM11 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM12 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM13 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM14 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM15 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM16 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM17 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM18 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM19 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM20 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM21 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM22 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM23 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM24 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM25 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM26 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM27 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM28 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM29 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM30 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM31 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM32 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM33 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM34 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM35 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM36 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM37 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM38 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM39 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM40 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM41 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM42 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM43 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM44 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM45 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM46 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM47 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM48 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM49 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM50 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM51 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM52 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM53 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM54 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM55 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM56 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM57 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM58 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM59 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM60 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM61 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM62 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM63 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM64 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM65 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM66 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM67 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM68 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM69 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM70 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM71 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM72 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM73 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM74 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM75 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM76 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM77 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM78 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM79 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM80 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM81 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM82 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM83 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM84 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM85 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM86 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM87 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM88 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM89 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM90 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM91 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM92 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM93 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM94 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM95 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM96 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM97 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM98 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM99 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM100 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM101 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM102 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM103 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM104 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM105 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM106 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM107 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM108 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM109 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM110 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM111 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM112 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM113 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM114 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM115 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM116 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM117 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM118 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM119 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM120 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM121 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM122 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM123 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM124 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM125 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM126 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM127 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM128 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM129 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM130 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM131 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM132 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM133 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM134 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM135 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM136 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM137 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM138 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM139 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM140 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM141 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM142 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM143 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM144 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM145 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM146 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM147 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM148 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM149 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM150 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM151 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM152 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM153 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM154 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM155 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM156 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM157 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM158 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM159 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
XM160 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18
.ends"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
L 4 -40 -20 -60 -20 {}
L 4 -40 0 -60 0 {}
L 4 -40 20 -60 20 {}
L 4 40 -10 60 -10 {}
L 4 40 10 60 10 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=d dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=g dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=s dir=inout}
B 5 57.5 -12.5 62.5 -7.5 {name=b dir=inout}
B 5 57.5 7.5 62.5 12.5 {name=sub dir=inout}
T {d} -35 -26 0 0 0.2 0.2 {}
T {g} -35 -6 0 0 0.2 0.2 {}
T {s} -35 14 0 0 0.2 0.2 {}
T {b} 35 -16 0 1 0.2 0.2 {}
T {sub} 35 4 0 1 0.2 0.2 {}
T {@name} -40 -65 0 0 0.2 0.2 {}
T {lna_core_mp} -40 45 0 0 0.2 0.2 {}
T {generated by python -m iroprim.blocks.lna_core --sizes design/sizes.json} -40 65 0 0 0.1 0.1 {layer=8}
