v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_wake: lna waking from power-down with a -40 dBm tone at 0.5 GHz (typed out by xschem/type_schematics.py)} -760 -460 0 0 0.3 0.3 {}
C {vsource.sym} -720 -280 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} -720 -310 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -720 -250 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -600 -280 0 0 {name=Vpd value="dc 0 pwl(0 \{vdd\} 20n \{vdd\} 21n 0 1021n 0 1022n \{vdd\} 1026n \{vdd\} 1027n 0)"}
C {lab_pin.sym} -600 -310 0 0 {name=l3 sig_type=std_logic lab=pd}
C {lab_pin.sym} -600 -250 0 0 {name=l4 sig_type=std_logic lab=0}
C {vsource.sym} -480 -280 0 0 {name=Vfbb value=\{vdd\}}
C {lab_pin.sym} -480 -310 0 0 {name=l5 sig_type=std_logic lab=fbb_en}
C {lab_pin.sym} -480 -250 0 0 {name=l6 sig_type=std_logic lab=0}
C {vsource.sym} -120 40 0 0 {name=Vsrc value="dc 0 ac 1 sin(0 6.3246m 0.5e9)"}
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
C {code_shown.sym} -120 160 0 0 {name=dut only_toplevel=false value="* The wake command (iroprim.sim.bench) runs this deck, then iroprim.sim.measure on
* wake_wave.txt: the gain envelope per RF period and t_wake in each window"}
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
.ic v(xdut.gp)=\{vdd\} v(xdut.vbp)=\{vdd\} v(xdut.vnp)=\{vdd\} v(xdut.vpw)=0
.ic v(xdut.xbias.pg)=\{vdd\} v(xdut.xbias.a)=0 v(xdut.xbias.b)=0 v(xdut.xbias.dly)=0
.ic v(xdut.xbias.pren)=0 v(xdut.xbias.preb)=\{vdd\} v(xdut.xbias.pre)=0
.ic v(xdut.xbias.preb2)=\{vdd\} v(xdut.xbias.pre2)=0 v(xdut.xbias.dly2)=\{vdd\}
.ic v(xdut.xbias.prel)=0 v(xdut.xbias.prelb)=\{vdd\} v(xdut.xbias.pre2l)=0
.ic v(xdut.xbias.jb)=0 v(xdut.xbias.jw)=0 v(xdut.xbias.bc)=0
.control
set num_threads=1
op
let vdd_v = v(vdd)
echo \\"vdd_v = $&vdd_v\\"
* the reference gain: awake, at the tone, in the same run (DR-8)
ac lin 1 0.5e9 0.5e9
let av_ac_db = db(v(rfout) / v(rfin))
echo \\"av_ac_db = $&av_ac_db\\"
echo \\"tone_hz = 5e8\\"
echo \\"window_ns = 1000\\"
echo \\"short_window_ns = 850\\"
tran 0.25n 1882n
* The one-shot's output inside the bias cell; iroprim.sim.bench names it as
* Magic's flat extraction does
let pre = v(xdut.xbias.pre)
set wr_singlescale
set wr_vecnames
wrdata wake_wave.txt v(pd) v(rfin) v(rfout) v(xdut.x) v(xdut.gp) v(xdut.vpw) pre
.endc"}
