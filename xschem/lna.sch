v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna: the core, its bias cell and the supply decoupling (typed out by xschem/type_schematics.py)} -560 -300 0 0 0.3 0.3 {}
C {lna_part_lna_core.sym} -200 0 0 0 {name=xcore}
C {lab_pin.sym} -260 -40 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -260 -20 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -260 0 0 0 {name=l3 sig_type=std_logic lab=rfin}
C {lab_pin.sym} -260 20 0 0 {name=l4 sig_type=std_logic lab=rfout}
C {lab_pin.sym} -260 40 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -140 -30 0 1 {name=l6 sig_type=std_logic lab=gp}
C {lab_pin.sym} -140 -10 0 1 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} -140 10 0 1 {name=l8 sig_type=std_logic lab=vpw}
C {lab_pin.sym} -140 30 0 1 {name=l9 sig_type=std_logic lab=vnp}
C {lna_part_lna_bias.sym} 200 0 0 0 {name=xbias}
C {lab_pin.sym} 140 -30 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 -10 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 10 0 0 {name=l12 sig_type=std_logic lab=pd}
C {lab_pin.sym} 140 30 0 0 {name=l13 sig_type=std_logic lab=fbb_en}
C {lab_pin.sym} 260 -30 0 1 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 260 -10 0 1 {name=l15 sig_type=std_logic lab=gp}
C {lab_pin.sym} 260 10 0 1 {name=l16 sig_type=std_logic lab=vpw}
C {lab_pin.sym} 260 30 0 1 {name=l17 sig_type=std_logic lab=vnp}
C {lna_decap.sym} 0 240 0 0 {name=xdecap}
C {lab_pin.sym} -60 240 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 240 0 1 {name=l19 sig_type=std_logic lab=vss}
C {iopin.sym} -560 -220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -140 0 0 {name=p3 lab=rfin}
C {opin.sym} -560 -100 0 0 {name=p4 lab=rfout}
C {ipin.sym} -560 -60 0 0 {name=p5 lab=pd}
C {ipin.sym} -560 -20 0 0 {name=p6 lab=fbb_en}
