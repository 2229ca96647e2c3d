v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_bias: threshold reference, mirrors, body bias, power-down (typed out by xschem/type_schematics.py)} -840 -460 0 0 0.3 0.3 {}
C {lna_bias_pmir.sym} -480 -300 0 0 {name=xpmir}
C {lab_pin.sym} -540 -330 0 0 {name=l1 sig_type=std_logic lab=pg}
C {lab_pin.sym} -540 -310 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} -540 -290 0 0 {name=l3 sig_type=std_logic lab=b}
C {lab_pin.sym} -540 -270 0 0 {name=l4 sig_type=std_logic lab=vpw}
C {lab_pin.sym} -420 -330 0 1 {name=l5 sig_type=std_logic lab=pg}
C {lab_pin.sym} -420 -310 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 -290 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 -270 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lna_bias_nmir.sym} -480 100 0 0 {name=xnmir}
C {lab_pin.sym} -540 70 0 0 {name=l9 sig_type=std_logic lab=b}
C {lab_pin.sym} -540 90 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -540 110 0 0 {name=l11 sig_type=std_logic lab=a}
C {lab_pin.sym} -540 130 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 80 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 100 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 120 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lna_bias_m2.sym} -160 100 0 0 {name=xm2}
C {lab_pin.sym} -220 80 0 0 {name=l16 sig_type=std_logic lab=pg}
C {lab_pin.sym} -220 100 0 0 {name=l17 sig_type=std_logic lab=b}
C {lab_pin.sym} -220 120 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 80 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 100 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 120 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lna_bias_m3.sym} 160 100 0 0 {name=xm3}
C {lab_pin.sym} 100 80 0 0 {name=l22 sig_type=std_logic lab=vnp}
C {lab_pin.sym} 100 100 0 0 {name=l23 sig_type=std_logic lab=a}
C {lab_pin.sym} 100 120 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 80 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 120 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lna_bias_rref.sym} 480 -100 0 0 {name=xrref}
C {lab_pin.sym} 420 -110 0 0 {name=l28 sig_type=std_logic lab=a}
C {lab_pin.sym} 420 -90 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -100 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lna_bias_cc.sym} 800 -100 0 0 {name=xcc}
C {lab_pin.sym} 740 -100 0 0 {name=l31 sig_type=std_logic lab=b}
C {lab_pin.sym} 860 -100 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lna_bias_cvpw.sym} 800 100 0 0 {name=xcvpw}
C {lab_pin.sym} 740 100 0 0 {name=l33 sig_type=std_logic lab=vpw}
C {lab_pin.sym} 860 100 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lna_bias_cvnp.sym} 800 300 0 0 {name=xcvnp}
C {lab_pin.sym} 740 300 0 0 {name=l35 sig_type=std_logic lab=vnp}
C {lab_pin.sym} 860 300 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lna_bias_su2.sym} 160 -100 0 0 {name=xsu2}
C {lab_pin.sym} 100 -120 0 0 {name=l37 sig_type=std_logic lab=sn}
C {lab_pin.sym} 100 -100 0 0 {name=l38 sig_type=std_logic lab=a}
C {lab_pin.sym} 100 -80 0 0 {name=l39 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 220 -110 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -90 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lna_bias_su13.sym} 480 100 0 0 {name=xsu13}
C {lab_pin.sym} 420 70 0 0 {name=l42 sig_type=std_logic lab=pg}
C {lab_pin.sym} 420 90 0 0 {name=l43 sig_type=std_logic lab=sn}
C {lab_pin.sym} 420 110 0 0 {name=l44 sig_type=std_logic lab=sn}
C {lab_pin.sym} 420 130 0 0 {name=l45 sig_type=std_logic lab=a}
C {lab_pin.sym} 540 70 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 90 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 110 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 130 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lna_bias_pbb.sym} -160 -100 0 0 {name=xpbb}
C {lab_pin.sym} -220 -120 0 0 {name=l50 sig_type=std_logic lab=vnp}
C {lab_pin.sym} -220 -100 0 0 {name=l51 sig_type=std_logic lab=vnp}
C {lab_pin.sym} -220 -80 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -110 0 1 {name=l53 sig_type=std_logic lab=vnp}
C {lab_pin.sym} -100 -90 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lna_bias_nbb.sym} -480 300 0 0 {name=xnbb}
C {lab_pin.sym} -540 280 0 0 {name=l55 sig_type=std_logic lab=vpw}
C {lab_pin.sym} -540 300 0 0 {name=l56 sig_type=std_logic lab=vpw}
C {lab_pin.sym} -540 320 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 280 0 1 {name=l58 sig_type=std_logic lab=vpw}
C {lab_pin.sym} -420 300 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 320 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lna_bias_md.sym} -480 -100 0 0 {name=xmd}
C {lab_pin.sym} -540 -120 0 0 {name=l61 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -540 -100 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -540 -80 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 -110 0 1 {name=l64 sig_type=std_logic lab=vnp}
C {lab_pin.sym} -420 -90 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lna_bias_swp.sym} -160 -300 0 0 {name=xswp}
C {lab_pin.sym} -220 -330 0 0 {name=l66 sig_type=std_logic lab=pg}
C {lab_pin.sym} -220 -310 0 0 {name=l67 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -220 -290 0 0 {name=l68 sig_type=std_logic lab=gp}
C {lab_pin.sym} -220 -270 0 0 {name=l69 sig_type=std_logic lab=vnp}
C {lab_pin.sym} -100 -330 0 1 {name=l70 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -100 -310 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -290 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -270 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lna_bias_swf.sym} 160 -300 0 0 {name=xswf}
C {lab_pin.sym} 100 -320 0 0 {name=l74 sig_type=std_logic lab=vnp}
C {lab_pin.sym} 100 -300 0 0 {name=l75 sig_type=std_logic lab=fbb_en}
C {lab_pin.sym} 100 -280 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -310 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -290 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lna_bias_swn.sym} -160 300 0 0 {name=xswn}
C {lab_pin.sym} -220 260 0 0 {name=l79 sig_type=std_logic lab=a}
C {lab_pin.sym} -220 280 0 0 {name=l80 sig_type=std_logic lab=b}
C {lab_pin.sym} -220 300 0 0 {name=l81 sig_type=std_logic lab=vpw}
C {lab_pin.sym} -220 320 0 0 {name=l82 sig_type=std_logic lab=sn}
C {lab_pin.sym} -220 340 0 0 {name=l83 sig_type=std_logic lab=pd}
C {lab_pin.sym} -100 270 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 290 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 310 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 330 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lna_bias_swf2.sym} 160 300 0 0 {name=xswf2}
C {lab_pin.sym} 100 280 0 0 {name=l88 sig_type=std_logic lab=vpw}
C {lab_pin.sym} 100 300 0 0 {name=l89 sig_type=std_logic lab=fbb_enb}
C {lab_pin.sym} 100 320 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 280 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 300 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 320 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lna_bias_invn.sym} 480 300 0 0 {name=xinvn}
C {lab_pin.sym} 420 270 0 0 {name=l94 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 420 290 0 0 {name=l95 sig_type=std_logic lab=fbb_enb}
C {lab_pin.sym} 420 310 0 0 {name=l96 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 330 0 0 {name=l97 sig_type=std_logic lab=fbb_en}
C {lab_pin.sym} 540 270 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 290 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 310 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 330 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lna_bias_invp.sym} 480 -300 0 0 {name=xinvp}
C {lab_pin.sym} 420 -330 0 0 {name=l102 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 420 -310 0 0 {name=l103 sig_type=std_logic lab=fbb_enb}
C {lab_pin.sym} 420 -290 0 0 {name=l104 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 -270 0 0 {name=l105 sig_type=std_logic lab=fbb_en}
C {lab_pin.sym} 540 -320 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -300 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -280 0 1 {name=l108 sig_type=std_logic lab=vss}
C {iopin.sym} -840 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -840 -340 0 0 {name=p2 lab=vss}
C {ipin.sym} -840 -300 0 0 {name=p3 lab=pd}
C {ipin.sym} -840 -260 0 0 {name=p4 lab=fbb_en}
C {opin.sym} -840 -220 0 0 {name=p5 lab=vbp}
C {opin.sym} -840 -180 0 0 {name=p6 lab=gp}
C {opin.sym} -840 -140 0 0 {name=p7 lab=vpw}
C {opin.sym} -840 -100 0 0 {name=p8 lab=vnp}
