v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_core: current-reused stage with shunt feedback (typed out by xschem/type_schematics.py)} -640 -420 0 0 0.3 0.3 {}
C {lna_core_mn.sym} 0 160 0 0 {name=xmn}
C {lab_pin.sym} -60 140 0 0 {name=l1 sig_type=std_logic lab=rfout}
C {lab_pin.sym} -60 160 0 0 {name=l2 sig_type=std_logic lab=x}
C {lab_pin.sym} -60 180 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 140 0 1 {name=l4 sig_type=std_logic lab=vpw}
C {lab_pin.sym} 60 160 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 180 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lna_core_mp.sym} 0 -160 0 0 {name=xmp}
C {lab_pin.sym} -60 -180 0 0 {name=l7 sig_type=std_logic lab=rfout}
C {lab_pin.sym} -60 -160 0 0 {name=l8 sig_type=std_logic lab=gp}
C {lab_pin.sym} -60 -140 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 -170 0 1 {name=l10 sig_type=std_logic lab=vnp}
C {lab_pin.sym} 60 -150 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lna_core_rf.sym} 300 0 0 0 {name=xrf}
C {lab_pin.sym} 240 -10 0 0 {name=l12 sig_type=std_logic lab=rfout}
C {lab_pin.sym} 240 10 0 0 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 360 0 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lna_core_rb.sym} -300 -240 0 0 {name=xrb}
C {lab_pin.sym} -360 -250 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -360 -230 0 0 {name=l16 sig_type=std_logic lab=gp}
C {lab_pin.sym} -240 -240 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lna_core_cin.sym} -300 160 0 0 {name=xcin}
C {lab_pin.sym} -360 160 0 0 {name=l18 sig_type=std_logic lab=rfin}
C {lab_pin.sym} -240 160 0 1 {name=l19 sig_type=std_logic lab=x}
C {lna_core_ccp.sym} -300 -40 0 0 {name=xccp}
C {lab_pin.sym} -360 -40 0 0 {name=l20 sig_type=std_logic lab=x}
C {lab_pin.sym} -240 -40 0 1 {name=l21 sig_type=std_logic lab=gp}
C {iopin.sym} -640 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} -640 -300 0 0 {name=p2 lab=vss}
C {ipin.sym} -640 -260 0 0 {name=p3 lab=rfin}
C {opin.sym} -640 -220 0 0 {name=p4 lab=rfout}
C {ipin.sym} -640 -180 0 0 {name=p5 lab=vbp}
C {iopin.sym} -640 -140 0 0 {name=p6 lab=gp}
C {iopin.sym} -640 -100 0 0 {name=p7 lab=x}
C {ipin.sym} -640 -60 0 0 {name=p8 lab=vpw}
C {ipin.sym} -640 -20 0 0 {name=p9 lab=vnp}
