v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_ac: lna's gain and S11 from node voltages, the second bench beside rf (typed out by xschem/type_schematics.py)} -760 -460 0 0 0.3 0.3 {}
C {vsource.sym} -720 -280 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} -720 -310 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -720 -250 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -600 -280 0 0 {name=Vpd value=0}
C {lab_pin.sym} -600 -310 0 0 {name=l3 sig_type=std_logic lab=pd}
C {lab_pin.sym} -600 -250 0 0 {name=l4 sig_type=std_logic lab=0}
C {vsource.sym} -480 -280 0 0 {name=Vfbb value=\{vdd\}}
C {lab_pin.sym} -480 -310 0 0 {name=l5 sig_type=std_logic lab=fbb_en}
C {lab_pin.sym} -480 -250 0 0 {name=l6 sig_type=std_logic lab=0}
C {vsource.sym} -120 40 0 0 {name=Vsrc value="dc 0 ac 1"}
C {lab_pin.sym} -120 10 0 0 {name=l7 sig_type=std_logic lab=src}
C {lab_pin.sym} -120 70 0 0 {name=l8 sig_type=std_logic lab=0}
C {res.sym} -120 -100 0 0 {name=Rsrc value=50 m=1}
C {lab_pin.sym} -120 -130 0 0 {name=l9 sig_type=std_logic lab=src}
C {lab_pin.sym} -120 -70 0 0 {name=l10 sig_type=std_logic lab=rfin}
C {capa.sym} 200 -100 0 0 {name=CL value=200f m=1}
C {lab_pin.sym} 200 -130 0 0 {name=l11 sig_type=std_logic lab=rfout}
C {lab_pin.sym} 200 -70 0 0 {name=l12 sig_type=std_logic lab=0}
C {lna.sym} 460 120 0 0 {name=xdut}
C {lab_pin.sym} 400 100 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 120 0 0 {name=l14 sig_type=std_logic lab=0}
C {lab_pin.sym} 400 140 0 0 {name=l15 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 520 100 0 1 {name=l16 sig_type=std_logic lab=rfout}
C {lab_pin.sym} 520 120 0 1 {name=l17 sig_type=std_logic lab=pd}
C {lab_pin.sym} 520 140 0 1 {name=l18 sig_type=std_logic lab=fbb_en}
C {code.sym} 320 -300 0 0 {name=bench only_toplevel=false value="* The operating point by source stepping, the supplies ramped as at power-up.
* Gmin stepping settled two of signoff's mismatch samples at tt_27 in states
* no circuit reaches (sample 6: gp at -66 V; sample 25: node a of the bias
* cell at 2.4 V, 8.6 mA); source stepping found their physical ones.
.option gminsteps=0
.nodeset v(xdut.gp)=\{vdd-0.75\} v(xdut.vbp)=\{vdd-0.75\} v(xdut.vnp)=\{vdd-0.62\}
.nodeset v(xdut.vpw)=0.41 v(xdut.x)=0.6 v(xdut.xbias.a)=0.54 v(xdut.xbias.b)=0.545
.nodeset v(xdut.xbias.pg)=\{vdd-0.76\} v(xdut.xbias.nd)=0.54 v(xdut.xbias.dly)=\{vdd\}
.nodeset v(xdut.xbias.pren)=0 v(xdut.xbias.preb)=\{vdd\} v(xdut.xbias.pre)=0
.nodeset v(xdut.xbias.preb2)=\{vdd\} v(xdut.xbias.pre2)=0
.nodeset v(xdut.xbias.jb)=0.545 v(xdut.xbias.jw)=0.41 v(xdut.xbias.bc)=0.545
.nodeset v(xdut.xbias.dly2)=\{vdd\} v(xdut.xbias.prel)=0 v(xdut.xbias.pre2l)=0
.control
set num_threads=1
* the rf bench's grid over the band: 10 MHz steps
ac lin 61 0.4e9 1.0e9
let av_db = db(v(rfout) / v(rfin))
let zin = v(rfin) / (-i(vsrc))
let s11_db = db((zin - 50) / (zin + 50))
wrdata ac_curves.txt av_db s11_db
let av_min_db = vecmin(av_db)
let s11_max_db = vecmax(s11_db)
echo \\"av_min_db = $&av_min_db\\"
echo \\"s11_max_db = $&s11_max_db\\"
.endc"}
