v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist lna_bias_pmir"
template="name=x1"
spice_sym_def="* lna_bias_pmir: CommonCentroidMirror device=sky130_fd_pr__pfet_01v8 w=2.5 l=0.36 ratios=1:3:1:1:3 reference_units=4 pattern=14r12341414r123414414321r41414321r41 deep_nwell=0
.subckt lna_bias_pmir dref dout1 dout2 dout3 dout4 g s b sub
XM1 dref g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM2 dref g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM3 dref g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM4 dref g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM5 dref g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM6 dref g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM7 dref g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM8 dref g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM9 dout1 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM10 dout1 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM11 dout1 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM12 dout1 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM13 dout1 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM14 dout1 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM15 dout1 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM16 dout1 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM17 dout1 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM18 dout1 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM19 dout1 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM20 dout1 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM21 dout1 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM22 dout1 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM23 dout1 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM24 dout1 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM25 dout1 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM26 dout1 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM27 dout1 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM28 dout1 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM29 dout1 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM30 dout1 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM31 dout1 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM32 dout1 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM33 dout2 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM34 dout2 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM35 dout2 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM36 dout2 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM37 dout2 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM38 dout2 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM39 dout2 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM40 dout2 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM41 dout3 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM42 dout3 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM43 dout3 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM44 dout3 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM45 dout3 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM46 dout3 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM47 dout3 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM48 dout3 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM49 dout4 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM50 dout4 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM51 dout4 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM52 dout4 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM53 dout4 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM54 dout4 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM55 dout4 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM56 dout4 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM57 dout4 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM58 dout4 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM59 dout4 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM60 dout4 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM61 dout4 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM62 dout4 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM63 dout4 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM64 dout4 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM65 dout4 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM66 dout4 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM67 dout4 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM68 dout4 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM69 dout4 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM70 dout4 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM71 dout4 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
XM72 dout4 g s b sky130_fd_pr__pfet_01v8 w=2.5 l=0.36
.ends"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 -40 60 40 60 {}
L 4 -40 -60 -40 60 {}
L 4 40 -60 40 60 {}
L 4 -40 -40 -60 -40 {}
L 4 -40 -20 -60 -20 {}
L 4 -40 0 -60 0 {}
L 4 -40 20 -60 20 {}
L 4 -40 40 -60 40 {}
L 4 40 -30 60 -30 {}
L 4 40 -10 60 -10 {}
L 4 40 10 60 10 {}
L 4 40 30 60 30 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=dref dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=dout1 dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=dout2 dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=dout3 dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=dout4 dir=inout}
B 5 57.5 -32.5 62.5 -27.5 {name=g dir=inout}
B 5 57.5 -12.5 62.5 -7.5 {name=s dir=inout}
B 5 57.5 7.5 62.5 12.5 {name=b dir=inout}
B 5 57.5 27.5 62.5 32.5 {name=sub dir=inout}
T {dref} -35 -46 0 0 0.2 0.2 {}
T {dout1} -35 -26 0 0 0.2 0.2 {}
T {dout2} -35 -6 0 0 0.2 0.2 {}
T {dout3} -35 14 0 0 0.2 0.2 {}
T {dout4} -35 34 0 0 0.2 0.2 {}
T {g} 35 -36 0 1 0.2 0.2 {}
T {s} 35 -16 0 1 0.2 0.2 {}
T {b} 35 4 0 1 0.2 0.2 {}
T {sub} 35 24 0 1 0.2 0.2 {}
T {@name} -40 -85 0 0 0.2 0.2 {}
T {lna_bias_pmir} -40 65 0 0 0.2 0.2 {}
T {generated by python -m iroprim.blocks.lna_bias} -40 85 0 0 0.1 0.1 {layer=8}
