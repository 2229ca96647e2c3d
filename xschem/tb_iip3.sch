v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_iip3: lna's two-tone products at 0.70 and 0.71 GHz, -30 dBm a tone (typed out by xschem/type_schematics.py)} -760 -460 0 0 0.3 0.3 {}
C {vsource.sym} -720 -280 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} -720 -310 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -720 -250 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -600 -280 0 0 {name=Vpd value=0}
C {lab_pin.sym} -600 -310 0 0 {name=l3 sig_type=std_logic lab=pd}
C {lab_pin.sym} -600 -250 0 0 {name=l4 sig_type=std_logic lab=0}
C {vsource.sym} -480 -280 0 0 {name=Vfbb value=\{vdd\}}
C {lab_pin.sym} -480 -310 0 0 {name=l5 sig_type=std_logic lab=fbb_en}
C {lab_pin.sym} -480 -250 0 0 {name=l6 sig_type=std_logic lab=0}
C {vsource.sym} -120 160 0 0 {name=Vtone1 value="dc 0 sin(0 20m 0.70e9)"}
C {lab_pin.sym} -120 130 0 0 {name=l7 sig_type=std_logic lab=tone}
C {lab_pin.sym} -120 190 0 0 {name=l8 sig_type=std_logic lab=0}
C {vsource.sym} -120 40 0 0 {name=Vtone2 value="dc 0 sin(0 20m 0.71e9)"}
C {lab_pin.sym} -120 10 0 0 {name=l9 sig_type=std_logic lab=src}
C {lab_pin.sym} -120 70 0 0 {name=l10 sig_type=std_logic lab=tone}
C {res.sym} -120 -100 0 0 {name=Rsrc value=50 m=1}
C {lab_pin.sym} -120 -130 0 0 {name=l11 sig_type=std_logic lab=src}
C {lab_pin.sym} -120 -70 0 0 {name=l12 sig_type=std_logic lab=rfin}
C {capa.sym} 200 -100 0 0 {name=CL value=200f m=1}
C {lab_pin.sym} 200 -130 0 0 {name=l13 sig_type=std_logic lab=rfout}
C {lab_pin.sym} 200 -70 0 0 {name=l14 sig_type=std_logic lab=0}
C {lna.sym} 460 120 0 0 {name=xdut}
C {lab_pin.sym} 400 100 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 120 0 0 {name=l16 sig_type=std_logic lab=0}
C {lab_pin.sym} 400 140 0 0 {name=l17 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 520 100 0 1 {name=l18 sig_type=std_logic lab=rfout}
C {lab_pin.sym} 520 120 0 1 {name=l19 sig_type=std_logic lab=pd}
C {lab_pin.sym} 520 140 0 1 {name=l20 sig_type=std_logic lab=fbb_en}
C {code_shown.sym} -120 160 0 0 {name=dut only_toplevel=false value="* The iip3 command (iroprim.sim.bench) runs this deck, then iroprim.sim.measure on
* iip3_wave.txt: the tones and third-order products over the coherent window"}
C {code.sym} 320 -300 0 0 {name=bench only_toplevel=false value="* The operating point by source stepping, the supplies ramped as at power-up.
* Gmin stepping settled two of signoff's mismatch samples at tt_27 in states
* no circuit reaches (sample 6: gp at -66 V; sample 25: node a of the bias
* cell at 2.4 V, 8.6 mA); source stepping found their physical ones.
.option gminsteps=0
.option rshunt=1e12
.nodeset v(xdut.gp)=\{vdd-0.75\} v(xdut.vbp)=\{vdd-0.75\} v(xdut.vnp)=\{vdd-0.62\}
.nodeset v(xdut.vpw)=0.41 v(xdut.x)=0.6 v(xdut.xbias.a)=0.54 v(xdut.xbias.b)=0.545
.nodeset v(xdut.xbias.pg)=\{vdd-0.76\} v(xdut.xbias.nd)=0.54 v(xdut.xbias.dly)=\{vdd\}
.nodeset v(xdut.xbias.pren)=0 v(xdut.xbias.preb)=\{vdd\} v(xdut.xbias.pre)=0
.nodeset v(xdut.xbias.preb2)=\{vdd\} v(xdut.xbias.pre2)=0
.nodeset v(xdut.xbias.jb)=0.545 v(xdut.xbias.jw)=0.41 v(xdut.xbias.bc)=0.545
.nodeset v(xdut.xbias.dly2)=\{vdd\} v(xdut.xbias.prel)=0 v(xdut.xbias.pre2l)=0
.control
set num_threads=1
echo \\"tone1_hz = 7e8\\"
echo \\"tone2_hz = 7.1e8\\"
echo \\"pin_dbm = -30\\"
echo \\"window_start_ns = 100\\"
echo \\"window_ns = 200\\"
tran 25p 300n 100n 50p
* even samples for the measure's bins: linearize onto tran's 25 ps step
linearize v(rfout)
set wr_singlescale
set wr_vecnames
wrdata iip3_wave.txt v(rfout)
.endc"}
