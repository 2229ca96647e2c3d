v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist lna_core_mn"
template="name=x1"
spice_sym_def="* lna_core_mn: RFTransistor device=sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 fingers=80 deep_nwell=1
.subckt lna_core_mn d g s b nw sub
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM2 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM3 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM4 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM5 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM6 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM7 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM8 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM9 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM10 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM11 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM12 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM13 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM14 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM15 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM16 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM17 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM18 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM19 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM20 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM21 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM22 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM23 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM24 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM25 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM26 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM27 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM28 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM29 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM30 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM31 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM32 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM33 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM34 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM35 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM36 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM37 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM38 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM39 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM40 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM41 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM42 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM43 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM44 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM45 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM46 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM47 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM48 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM49 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM50 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM51 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM52 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM53 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM54 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM55 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM56 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM57 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM58 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM59 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM60 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM61 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM62 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM63 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM64 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM65 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM66 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM67 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM68 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM69 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM70 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM71 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM72 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM73 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM74 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM75 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM76 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM77 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM78 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM79 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XM80 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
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
L 4 40 -20 60 -20 {}
L 4 40 0 60 0 {}
L 4 40 20 60 20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=d dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=g dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=s dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=b dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=nw dir=inout}
B 5 57.5 17.5 62.5 22.5 {name=sub dir=inout}
T {d} -35 -26 0 0 0.2 0.2 {}
T {g} -35 -6 0 0 0.2 0.2 {}
T {s} -35 14 0 0 0.2 0.2 {}
T {b} 35 -26 0 1 0.2 0.2 {}
T {nw} 35 -6 0 1 0.2 0.2 {}
T {sub} 35 14 0 1 0.2 0.2 {}
T {@name} -40 -65 0 0 0.2 0.2 {}
T {lna_core_mn} -40 45 0 0 0.2 0.2 {}
T {generated by python -m iroprim.blocks.lna_core --sizes design/sizes.json} -40 65 0 0 0.1 0.1 {layer=8}
