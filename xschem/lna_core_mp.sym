v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist lna_core_mp"
template="name=x1"
spice_sym_def="* lna_core_mp: RFTransistor device=sky130_fd_pr__pfet_01v8 w=5 l=0.18 fingers=80 deep_nwell=0
.subckt lna_core_mp d g s b sub
XM1 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM2 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM3 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM4 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM5 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM6 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM7 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM8 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM9 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM10 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM11 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM12 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM13 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM14 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM15 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM16 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM17 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM18 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM19 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM20 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM21 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM22 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM23 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM24 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM25 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM26 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM27 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM28 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM29 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM30 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM31 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM32 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM33 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM34 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM35 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM36 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM37 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM38 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM39 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM40 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM41 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM42 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM43 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM44 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM45 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM46 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM47 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM48 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM49 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM50 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM51 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM52 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM53 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM54 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM55 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM56 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM57 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM58 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM59 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM60 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM61 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM62 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM63 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM64 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM65 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM66 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM67 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM68 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM69 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM70 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM71 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM72 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM73 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM74 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM75 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM76 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM77 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM78 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM79 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
XM80 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=0.75 pd=5.3 ps=5.3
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
