v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_core_study: lna_core at one corner (typed out by xschem/type_schematics.py)} -760 -460 0 0 0.3 0.3 {}
C {vsource.sym} -720 -280 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} -720 -310 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -720 -250 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -600 -280 0 0 {name=Vpw value=\{vpw\}}
C {lab_pin.sym} -600 -310 0 0 {name=l3 sig_type=std_logic lab=vpw}
C {lab_pin.sym} -600 -250 0 0 {name=l4 sig_type=std_logic lab=0}
C {vsource.sym} -480 -280 0 0 {name=Vnp value=\{vnp\}}
C {lab_pin.sym} -480 -310 0 0 {name=l5 sig_type=std_logic lab=vnp}
C {lab_pin.sym} -480 -250 0 0 {name=l6 sig_type=std_logic lab=0}
T {vpw and vnp: bench sources until the body-bias generator is built} -720 -220 0 0 0.2 0.2 {}
C {isource.sym} -720 -60 0 0 {name=Iref value=\{iref\}}
C {lab_pin.sym} -720 -90 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -720 -30 0 0 {name=l8 sig_type=std_logic lab=nsd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 80 0 0 {name=MSD L=\{sink_l\} W=\{sink_w*sink_nf\} nf=\{sink_nf\} mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 50 0 1 {name=l9 sig_type=std_logic lab=nsd}
C {lab_pin.sym} -620 80 0 0 {name=l10 sig_type=std_logic lab=nsd}
C {lab_pin.sym} -580 110 0 1 {name=l11 sig_type=std_logic lab=0}
C {lab_pin.sym} -580 80 0 1 {name=l12 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 80 0 0 {name=MSK L=\{sink_l\} W=\{sink_w*sink_nf\} nf=\{sink_nf\} mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -400 50 0 1 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -440 80 0 0 {name=l14 sig_type=std_logic lab=nsd}
C {lab_pin.sym} -400 110 0 1 {name=l15 sig_type=std_logic lab=0}
C {lab_pin.sym} -400 80 0 1 {name=l16 sig_type=std_logic lab=0}
C {sky130_fd_pr/pfet_01v8.sym} -420 -100 0 0 {name=MD L=\{diode_l\} W=\{diode_w*diode_nf\} nf=\{diode_nf\} mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 -70 0 1 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -440 -100 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -400 -130 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 -100 0 1 {name=l20 sig_type=std_logic lab=vnp}
C {vsource.sym} -120 40 0 0 {name=Vsrc value="dc 0 ac 1"}
C {lab_pin.sym} -120 10 0 0 {name=l21 sig_type=std_logic lab=src}
C {lab_pin.sym} -120 70 0 0 {name=l22 sig_type=std_logic lab=0}
C {res.sym} -120 -100 0 0 {name=Rsrc value="50 temp=-10.15" m=1}
C {lab_pin.sym} -120 -130 0 0 {name=l23 sig_type=std_logic lab=src}
C {lab_pin.sym} -120 -70 0 0 {name=l24 sig_type=std_logic lab=rfin}
T {Rsrc: noise at 290 K, see the note in type_schematics.py} -80 -150 0 0 0.2 0.2 {}
C {capa.sym} 80 -100 0 0 {name=CL value=200f m=1}
C {lab_pin.sym} 80 -130 0 0 {name=l25 sig_type=std_logic lab=rfout}
C {lab_pin.sym} 80 -70 0 0 {name=l26 sig_type=std_logic lab=0}
C {lna_core.sym} 280 120 0 0 {name=xcore}
C {lab_pin.sym} 220 80 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l28 sig_type=std_logic lab=0}
C {lab_pin.sym} 220 120 0 0 {name=l29 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 220 140 0 0 {name=l30 sig_type=std_logic lab=rfout}
C {lab_pin.sym} 220 160 0 0 {name=l31 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 340 90 0 1 {name=l32 sig_type=std_logic lab=gp}
C {lab_pin.sym} 340 110 0 1 {name=l33 sig_type=std_logic lab=x}
C {lab_pin.sym} 340 130 0 1 {name=l34 sig_type=std_logic lab=vpw}
C {lab_pin.sym} 340 150 0 1 {name=l35 sig_type=std_logic lab=vnp}
C {code_shown.sym} -120 160 0 0 {name=core only_toplevel=false value="* vpw and vnp come from bench sources until the body-bias generator is built
* Rsrc's temp=-10.15 puts its noise at 290 K: ngspice 45 takes a resistor's noise
* temperature as its temp in C plus TNOM in K (300.15), its resistance at temp itself"}
C {code.sym} 200 -300 0 0 {name=study only_toplevel=false value=".control
set num_threads=1

* operating point
op
let idd_ma = -i(vdd) * 1e3
let gp_v = v(gp)
let vbp_v = v(vbp)
let out_v = v(rfout)
let x_v = v(x)
let sink_margin_v = v(vbp) - abs(@m.xmsk.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mp_margin_v = v(vdd) - v(rfout) - abs(@m.xcore.xmp.msky130_fd_pr__pfet_01v8[vdsat])
echo \\"idd_ma = $&idd_ma\\"
echo \\"gp_v = $&gp_v\\"
echo \\"vbp_v = $&vbp_v\\"
echo \\"out_v = $&out_v\\"
echo \\"x_v = $&x_v\\"
echo \\"sink_margin_v = $&sink_margin_v\\"
echo \\"mp_margin_v = $&mp_margin_v\\"

* gain and match, 10 MHz steps: index 10 is 0.5 GHz
ac lin 61 0.4e9 1.0e9
let av_db = db(v(rfout) / v(rfin))
let zin = v(rfin) / (-i(vsrc))
let s11_db = db((zin - 50) / (zin + 50))
let av_min_db = vecmin(av_db)
let av_mid_db = av_db[10]
let s11_max_db = vecmax(s11_db)
let rin_mid_ohm = real(zin[10])
echo \\"av_min_db = $&av_min_db\\"
echo \\"av_mid_db = $&av_mid_db\\"
echo \\"s11_max_db = $&s11_max_db\\"
echo \\"rin_mid_ohm = $&rin_mid_ohm\\"

* noise figure against the source resistor at 290 K
noise v(rfout) Vsrc lin 61 0.4e9 1.0e9
setplot noise1
let nf_db = 10 * log10(inoise_spectrum * inoise_spectrum / (4 * 1.380649e-23 * 290 * 50))
let nf_max_db = vecmax(nf_db)
let nf_mid_db = nf_db[10]
echo \\"nf_max_db = $&nf_max_db\\"
echo \\"nf_mid_db = $&nf_mid_db\\"
.endc"}
