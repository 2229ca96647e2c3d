v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist lna_core"
template="name=x1"
spice_sym_def="* lna_core: netlisted from xschem/lna_core.sch by python -m iroprim.blocks.lna_core --sizes design/sizes.json
.subckt lna_core vdd vss rfin rfout vbp gp x vpw vnp
*.PININFO vdd:B vss:B rfin:I rfout:O vbp:I gp:B x:B vpw:I vnp:I
xmn rfout x vss vpw vdd vss lna_core_mn
xmp rfout gp vdd vnp vss lna_core_mp
xrf rfout x vss lna_core_rf
xrb vbp gp vss lna_core_rb
xcin rfin x lna_core_cin
xccp x gp lna_core_ccp
.ends

* expanding   symbol:  lna_core_mn.sym # of pins=6
* lna_core_mn: RFTransistor device=sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 fingers=80 deep_nwell=1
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
.ends

* expanding   symbol:  lna_core_mp.sym # of pins=5
* lna_core_mp: RFTransistor device=sky130_fd_pr__pfet_01v8 w=5 l=0.18 fingers=160 deep_nwell=0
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
.ends

* expanding   symbol:  lna_core_rf.sym # of pins=3
* lna_core_rf: ResistorArray device=sky130_fd_pr__res_xhigh_po_2p85 w=2.85 l=2.74 units=4 connection=parallel dummies=1
.subckt lna_core_rf a b sub
XR1 a b sub sky130_fd_pr__res_xhigh_po_2p85 l=2.74
XR2 a b sub sky130_fd_pr__res_xhigh_po_2p85 l=2.74
XR3 a b sub sky130_fd_pr__res_xhigh_po_2p85 l=2.74
XR4 a b sub sky130_fd_pr__res_xhigh_po_2p85 l=2.74
.ends

* expanding   symbol:  lna_core_rb.sym # of pins=3
* lna_core_rb: ResistorArray device=sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=1.54 units=2 connection=series dummies=1
.subckt lna_core_rb a b sub
XR1 a n1 sub sky130_fd_pr__res_xhigh_po_0p69 l=1.54
XR2 n1 b sub sky130_fd_pr__res_xhigh_po_0p69 l=1.54
.ends

* expanding   symbol:  lna_core_cin.sym # of pins=2
* lna_core_cin: MimArray w=30 l=30 columns=5 rows=5 dummies=0
.subckt lna_core_cin top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC6 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC7 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC8 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC9 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC10 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC11 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC12 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC13 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC14 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC15 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC16 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC17 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC18 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC19 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC20 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC21 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC22 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC23 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC24 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC25 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends

* expanding   symbol:  lna_core_ccp.sym # of pins=2
* lna_core_ccp: MimArray w=30 l=27.5 columns=3 rows=2 dummies=0
.subckt lna_core_ccp top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
XC2 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
XC3 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
XC4 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
XC5 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
XC6 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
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
B 5 -62.5 -42.5 -57.5 -37.5 {name=vdd dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vss dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=rfin dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=rfout dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=vbp dir=inout}
B 5 57.5 -32.5 62.5 -27.5 {name=gp dir=inout}
B 5 57.5 -12.5 62.5 -7.5 {name=x dir=inout}
B 5 57.5 7.5 62.5 12.5 {name=vpw dir=inout}
B 5 57.5 27.5 62.5 32.5 {name=vnp dir=inout}
T {vdd} -35 -46 0 0 0.2 0.2 {}
T {vss} -35 -26 0 0 0.2 0.2 {}
T {rfin} -35 -6 0 0 0.2 0.2 {}
T {rfout} -35 14 0 0 0.2 0.2 {}
T {vbp} -35 34 0 0 0.2 0.2 {}
T {gp} 35 -36 0 1 0.2 0.2 {}
T {x} 35 -16 0 1 0.2 0.2 {}
T {vpw} 35 4 0 1 0.2 0.2 {}
T {vnp} 35 24 0 1 0.2 0.2 {}
T {@name} -40 -85 0 0 0.2 0.2 {}
T {lna_core} -40 65 0 0 0.2 0.2 {}
T {generated by python -m iroprim.blocks.lna} -40 85 0 0 0.1 0.1 {layer=8}
