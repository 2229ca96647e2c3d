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
* lna_core_mn: RFTransistor device=sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 fingers=40 deep_nwell=1
.subckt lna_core_mn d g s b nw sub
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM2 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM3 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM4 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM5 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM6 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM7 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM8 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM9 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM10 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM11 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM12 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM13 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM14 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM15 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM16 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM17 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM18 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM19 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM20 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM21 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM22 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM23 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM24 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM25 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM26 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM27 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM28 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM29 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM30 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM31 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM32 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM33 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM34 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM35 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM36 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM37 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM38 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM39 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM40 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33
.ends

* expanding   symbol:  lna_core_mp.sym # of pins=5
* lna_core_mp: RFTransistor device=sky130_fd_pr__pfet_01v8 w=5 l=0.18 fingers=80 deep_nwell=0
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
.ends

* expanding   symbol:  lna_core_rf.sym # of pins=3
* lna_core_rf: ResistorArray device=sky130_fd_pr__res_xhigh_po_2p85 w=2.85 l=2.54 units=4 connection=parallel dummies=1
.subckt lna_core_rf a b sub
XR1 a b sub sky130_fd_pr__res_xhigh_po_2p85 l=2.54
XR2 a b sub sky130_fd_pr__res_xhigh_po_2p85 l=2.54
XR3 a b sub sky130_fd_pr__res_xhigh_po_2p85 l=2.54
XR4 a b sub sky130_fd_pr__res_xhigh_po_2p85 l=2.54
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
