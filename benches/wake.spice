* wake bench of lna: the gain at the tone awake, then the transient from power-down released
* netlisted from xschem/tb_wake.sch by python -m iroprim.blocks.lna
**.subckt tb_wake
Vdd vdd 0 {vdd}
Vpd pd 0 dc 0 pwl(0 {vdd} 20n {vdd} 21n 0 1021n 0 1022n {vdd} 1026n {vdd} 1027n 0)
Vfbb fbb_en 0 {vdd}
Vsrc src 0 dc 0 ac 1 sin(0 6.3246m 0.5e9)
Rsrc src rfin 50 m=1
CL rfout 0 200f m=1
xdut vdd 0 rfin rfout pd fbb_en lna
**** begin user architecture code

* The wake command (iroprim.sim.bench) runs this deck, then iroprim.sim.measure on
* wake_wave.txt: the gain envelope per RF period and t_wake in each window


* The operating point by source stepping, the supplies ramped as at power-up.
* Gmin stepping settled two of signoff's mismatch samples at tt_27 in states
* no circuit reaches (sample 6: gp at -66 V; sample 25: node a of the bias
* cell at 2.4 V, 8.6 mA); source stepping found their physical ones.
.option gminsteps=0
.nodeset v(xdut.gp)={vdd-0.75} v(xdut.vbp)={vdd-0.75} v(xdut.vnp)={vdd-0.62}
.nodeset v(xdut.vpw)=0.41 v(xdut.x)=0.6 v(xdut.xbias.a)=0.54 v(xdut.xbias.b)=0.545
.nodeset v(xdut.xbias.pg)={vdd-0.76} v(xdut.xbias.nd)=0.54 v(xdut.xbias.dly)={vdd}
.nodeset v(xdut.xbias.pren)=0 v(xdut.xbias.preb)={vdd} v(xdut.xbias.pre)=0
.nodeset v(xdut.xbias.preb2)={vdd} v(xdut.xbias.pre2)=0
.nodeset v(xdut.xbias.jb)=0.545 v(xdut.xbias.jw)=0.41 v(xdut.xbias.bc)=0.545
.nodeset v(xdut.xbias.dly2)={vdd} v(xdut.xbias.prel)=0 v(xdut.xbias.pre2l)=0
.ic v(xdut.gp)={vdd} v(xdut.vbp)={vdd} v(xdut.vnp)={vdd} v(xdut.vpw)=0
.ic v(xdut.xbias.pg)={vdd} v(xdut.xbias.a)=0 v(xdut.xbias.b)=0 v(xdut.xbias.dly)=0
.ic v(xdut.xbias.pren)=0 v(xdut.xbias.preb)={vdd} v(xdut.xbias.pre)=0
.ic v(xdut.xbias.preb2)={vdd} v(xdut.xbias.pre2)=0 v(xdut.xbias.dly2)={vdd}
.ic v(xdut.xbias.prel)=0 v(xdut.xbias.prelb)={vdd} v(xdut.xbias.pre2l)=0
.ic v(xdut.xbias.jb)=0 v(xdut.xbias.jw)=0 v(xdut.xbias.bc)=0
.control
set num_threads=1
op
let vdd_v = v(vdd)
echo "vdd_v = $&vdd_v"
* the reference gain: awake, at the tone, in the same run (DR-8)
ac lin 1 0.5e9 0.5e9
let av_ac_db = db(v(rfout) / v(rfin))
echo "av_ac_db = $&av_ac_db"
echo "tone_hz = 5e8"
echo "window_ns = 1000"
echo "short_window_ns = 850"
tran 0.25n 1882n
* The one-shot's output inside the bias cell; iroprim.sim.bench names it as
* Magic's flat extraction does
let pre = v(xdut.xbias.pre)
set wr_singlescale
set wr_vecnames
wrdata wake_wave.txt v(pd) v(rfin) v(rfout) v(xdut.x) v(xdut.gp) v(xdut.vpw) pre
.endc

**** end user architecture code
**.ends
.end
