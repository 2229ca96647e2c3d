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
