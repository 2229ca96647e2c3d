* lna: netlisted from xschem/lna.sch by python -m iroprim.blocks.lna
.subckt lna vdd vss rfin rfout pd fbb_en

*.PININFO vdd:B vss:B rfin:I rfout:O pd:I fbb_en:I
xcore vdd vss rfin rfout vbp gp x vpw vnp lna_core
xbias vdd vss pd fbb_en vbp gp vpw vnp lna_bias
XDECAP vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=3 m=3
.ends

* lna_core: netlisted from xschem/lna_core.sch by python -m iroprim.blocks.lna_core --sizes design/sizes.json
.subckt lna_core vdd vss rfin rfout vbp gp x vpw vnp

*.PININFO vdd:B vss:B rfin:I rfout:O vbp:I gp:B x:B vpw:I vnp:I
XMP rfout gp vdd vnp sky130_fd_pr__pfet_01v8 L=0.18 W=4.5 nf=1 ad=0.675 as=0.675 pd=4.8 ps=4.8 nrd=0.0311111111111
+ nrs=0.0311111111111 sa=0 sb=0 sd=0 mult=80 m=80
XMN rfout x vss vpw sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=0.825 as=0.825 pd=5.33 ps=5.33 nrd=0.028 nrs=0.028 sa=0 sb=0
+ sd=0 mult=50 m=50
XCIN rfin x sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=15 m=15
XCCP x gp sky130_fd_pr__cap_mim_m3_1 W=30 L=27.5 MF=6 m=6
XRF_1 rfout x vss sky130_fd_pr__res_xhigh_po_2p85 L=2.67 mult=1
XRF_2 rfout x vss sky130_fd_pr__res_xhigh_po_2p85 L=2.67 mult=1
XRF_3 rfout x vss sky130_fd_pr__res_xhigh_po_2p85 L=2.67 mult=1
XRF_4 rfout x vss sky130_fd_pr__res_xhigh_po_2p85 L=2.67 mult=1
XRB_1 vbp rb_n1 vss sky130_fd_pr__res_xhigh_po_0p69 L=1.54 mult=1
XRB_2 rb_n1 gp vss sky130_fd_pr__res_xhigh_po_0p69 L=1.54 mult=1
.ends

* lna_bias: netlisted from xschem/lna_bias.sch by python -m iroprim.blocks.lna_bias
.subckt lna_bias vdd vss pd fbb_en vbp gp vpw vnp

*.PININFO vdd:B vss:B pd:I fbb_en:I vbp:O gp:O vpw:O vnp:O
XPMIR_DREF pg pg vdd vdd sky130_fd_pr__pfet_01v8 L=0.36 W=2.5 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.056 nrs=0.056 sa=0 sb=0 sd=0 mult=8
+ m=8
XPMIR_DOUT1 a pg vdd vdd sky130_fd_pr__pfet_01v8 L=0.36 W=2.5 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.056 nrs=0.056 sa=0 sb=0 sd=0 mult=24
+ m=24
XPMIR_DOUT2 b pg vdd vdd sky130_fd_pr__pfet_01v8 L=0.36 W=2.5 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.056 nrs=0.056 sa=0 sb=0 sd=0 mult=8
+ m=8
XPMIR_DOUT3 vpw pg vdd vdd sky130_fd_pr__pfet_01v8 L=0.36 W=2.5 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.056 nrs=0.056 sa=0 sb=0 sd=0 mult=8
+ m=8
XPMIR_DOUT4 nd pg vdd vdd sky130_fd_pr__pfet_01v8 L=0.36 W=2.5 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.056 nrs=0.056 sa=0 sb=0 sd=0 mult=24
+ m=24
XM1 b a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2.5 nf=1 ad=0.3625 as=0.3625 pd=2.79 ps=2.79 nrd=0.056 nrs=0.056 sa=0 sb=0
+ sd=0 mult=2 m=2
XM2 pg b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2.5 nf=1 ad=0.3625 as=0.3625 pd=2.79 ps=2.79 nrd=0.056 nrs=0.056 sa=0 sb=0
+ sd=0 mult=2 m=2
XRREF_1 a vss vss sky130_fd_pr__res_xhigh_po_0p69 L=38.8 mult=1
XRREF_2 a vss vss sky130_fd_pr__res_xhigh_po_0p69 L=38.8 mult=1
XRREF_3 a vss vss sky130_fd_pr__res_xhigh_po_0p69 L=38.8 mult=1
XCC bc vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=4 m=4
XRZ b bc vss sky130_fd_pr__res_xhigh_po_2p85 L=2.2 mult=1
XSU2 sn a pdb vdd sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 nrd=0.333333333333
+ nrs=0.333333333333 sa=0 sb=0 sd=0 mult=2 m=2
XSU3 sn a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 nrd=0.333333333333
+ nrs=0.333333333333 sa=0 sb=0 sd=0 mult=4 m=4
XSU1 vdd sn b vss sky130_fd_pr__nfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 nrd=0.333333333333
+ nrs=0.333333333333 sa=0 sb=0 sd=0 mult=4 m=4
XNMIR_DREF nd nd vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=2.5 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.056 nrs=0.056 sa=0 sb=0 sd=0 mult=6
+ m=6
XNMIR_DOUT vbp nd vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=2.5 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.056 nrs=0.056 sa=0 sb=0 sd=0
+ mult=24 m=24
XMD vbp vbp vdd vnp sky130_fd_pr__pfet_01v8 L=0.18 W=4.5 nf=1 ad=0.675 as=0.675 pd=4.8 ps=4.8 nrd=0.0311111111111
+ nrs=0.0311111111111 sa=0 sb=0 sd=0 mult=2 m=2
XM3 vnp nd vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=2.5 nf=1 ad=0.3625 as=0.3625 pd=2.79 ps=2.79 nrd=0.056 nrs=0.056 sa=0 sb=0
+ sd=0 mult=2 m=2
XNBB vpw vpw vss vpw sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.028 nrs=0.028 sa=0 sb=0 sd=0
+ mult=2 m=2
XPBB vnp vnp vdd vnp sky130_fd_pr__pfet_01v8 L=1 W=2.5 nf=1 ad=0.3625 as=0.3625 pd=2.79 ps=2.79 nrd=0.056 nrs=0.056 sa=0 sb=0 sd=0
+ mult=2 m=2
XCVPW vpw vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=2 m=2
XCVNP vnp vdd sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=2 m=2
XSWP_DREF pg pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=4 m=4
XSWP_DOUT1 vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=4 m=4
XSWP_DOUT2 gp pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=4 m=4
XSWP_DOUT3 vnp pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=4 m=4
XSWN_DREF a pd vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=4 m=4
XSWN_DOUT1 b pd vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=4
+ m=4
XSWN_DOUT2 vpw pd vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=4
+ m=4
XSWN_DOUT3 sn pd vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=4
+ m=4
XSWF vnp fbb_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.165 as=0.165 pd=1.33 ps=1.33 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
+ mult=2 m=2
XSWF2 vpw fbb_enb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.165 as=0.165 pd=1.33 ps=1.33 nrd=0.14 nrs=0.14 sa=0
+ sb=0 sd=0 mult=2 m=2
XINVN_DA pdb pd vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=4
+ m=4
XINVN_DB fbb_enb fbb_en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
+ mult=4 m=4
XINVP_DA pdb pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=4 m=4
XINVP_DB fbb_enb fbb_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
+ mult=4 m=4
XOSR pdb dly vss sky130_fd_pr__res_xhigh_po_0p69 L=26.8 mult=1
XOSC dly vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XOSRST dly pd vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.165 as=0.165 pd=1.33 ps=1.33 nrd=0.14 nrs=0.14 sa=0 sb=0
+ sd=0 mult=16 m=16
XNORN_1 pren pd vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=4
+ m=4
XNORN_2 pren dly vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=4
+ m=4
XNORP1 norm pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.165 as=0.165 pd=1.33 ps=1.33 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
+ mult=2 m=2
XNORP2 pren dly norm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.165 as=0.165 pd=1.33 ps=1.33 nrd=0.14 nrs=0.14 sa=0 sb=0
+ sd=0 mult=2 m=2
XBUFN_DA preb pren vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=4
+ m=4
XBUFN_DB pre preb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=4
+ m=4
XBUFP_DA preb pren vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=4 m=4
XBUFP_DB pre preb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=4 m=4
XRBN preb2 pre vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=0.825 as=0.825 pd=5.33 ps=5.33 nrd=0.028 nrs=0.028 sa=0 sb=0
+ sd=0 mult=4 m=4
XRBP preb2 pre vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=0.825 as=0.825 pd=5.33 ps=5.33 nrd=0.028 nrs=0.028 sa=0 sb=0
+ sd=0 mult=2 m=2
XRPN pre2 preb2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.33 as=0.33 pd=2.33 ps=2.33 nrd=0.07 nrs=0.07 sa=0 sb=0
+ sd=0 mult=2 m=2
XRPP pre2 preb2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=0.825 as=0.825 pd=5.33 ps=5.33 nrd=0.028 nrs=0.028 sa=0 sb=0
+ sd=0 mult=12 m=12
XOSR2_1 preb osr2_n1 vss sky130_fd_pr__res_xhigh_po_0p69 L=13.4 mult=1
XOSR2_2 osr2_n1 osr2_n2 vss sky130_fd_pr__res_xhigh_po_0p69 L=13.4 mult=1
XOSR2_3 osr2_n2 dly2 vss sky130_fd_pr__res_xhigh_po_0p69 L=13.4 mult=1
XOSC2 dly2 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=15 MF=1 m=1
XOSRST2 dly2 pre vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.165 as=0.165 pd=1.33 ps=1.33 nrd=0.14 nrs=0.14 sa=0 sb=0
+ sd=0 mult=2 m=2
XBUFN2_DA prel dly2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
+ mult=4 m=4
XBUFN2_DB prelb prel vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
+ mult=4 m=4
XBUFP2_DA prel dly2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=4
+ m=4
XBUFP2_DB prelb prel vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=4
+ m=4
XRLN pre2l prelb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.33 as=0.33 pd=2.33 ps=2.33 nrd=0.07 nrs=0.07 sa=0 sb=0
+ sd=0 mult=4 m=4
XRLP pre2l prelb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=0.825 as=0.825 pd=5.33 ps=5.33 nrd=0.028 nrs=0.028 sa=0 sb=0
+ sd=0 mult=12 m=12
XINJB jb preb2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=2.5 nf=1 ad=0.375 as=0.375 pd=2.8 ps=2.8 nrd=0.056 nrs=0.056 sa=0 sb=0
+ sd=0 mult=16 m=16
XRJB_1 jb bc vss sky130_fd_pr__res_xhigh_po_0p69 L=5.8 mult=1
XRJB_2 jb bc vss sky130_fd_pr__res_xhigh_po_0p69 L=5.8 mult=1
XINJW jw preb2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=2.5 nf=1 ad=0.375 as=0.375 pd=2.8 ps=2.8 nrd=0.056 nrs=0.056 sa=0 sb=0
+ sd=0 mult=8 m=8
XRJW jw vpw vss sky130_fd_pr__res_xhigh_po_0p69 L=7.8 mult=1
XSNKN vnp pre2 vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
+ mult=2 m=2
XSNKG gp pre2l vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
+ mult=2 m=2
XSNKGF gp pre2 vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
+ mult=6 m=6
XCLB bc bc preb2 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2.5 nf=1 ad=0.3625 as=0.3625 pd=2.79 ps=2.79 nrd=0.056 nrs=0.056 sa=0
+ sb=0 sd=0 mult=32 m=32
XCLW vpw vpw preb2 vpw sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.028 nrs=0.028 sa=0 sb=0
+ sd=0 mult=16 m=16
XCLN vnp vnp pre2 vnp sky130_fd_pr__pfet_01v8 L=1 W=2.5 nf=1 ad=0.3625 as=0.3625 pd=2.79 ps=2.79 nrd=0.056 nrs=0.056 sa=0 sb=0
+ sd=0 mult=24 m=24
XCLG gp gp pre2l vnp sky130_fd_pr__pfet_01v8 L=0.18 W=4.5 nf=1 ad=0.675 as=0.675 pd=4.8 ps=4.8 nrd=0.0311111111111
+ nrs=0.0311111111111 sa=0 sb=0 sd=0 mult=2 m=2
.ends
