* mismatch study bench of lna: supply current and gain from node voltages (hand-written)
* iroprim.studies.mismatch runs it on netlist/lna.spice, once a device with its threshold or resistance shifted
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vfbb fbb_en 0 {vdd}
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50
CL rfout 0 200f
xdut vdd 0 rfin rfout pd fbb_en lna

* the rf and ac benches' first guesses and source stepping
.option gminsteps=0
.nodeset v(xdut.gp)={vdd-0.75} v(xdut.vbp)={vdd-0.75} v(xdut.vnp)={vdd-0.62}
.nodeset v(xdut.vpw)=0.41 v(xdut.x)=0.6 v(xdut.xbias.a)=0.54 v(xdut.xbias.b)=0.545
.nodeset v(xdut.xbias.pg)={vdd-0.76} v(xdut.xbias.nd)=0.54 v(xdut.xbias.dly)={vdd}
.nodeset v(xdut.xbias.pren)=0 v(xdut.xbias.preb)={vdd} v(xdut.xbias.pre)=0
.nodeset v(xdut.xbias.preb2)={vdd} v(xdut.xbias.pre2)=0
.nodeset v(xdut.xbias.jb)=0.545 v(xdut.xbias.jw)=0.41
.nodeset v(xdut.xbias.dly2)={vdd} v(xdut.xbias.prel)=0 v(xdut.xbias.pre2l)=0
.control
set num_threads=1
* a shift of one device moves the gain by a few millidecibels, so print ten digits
set numdgt=10
op
let idd_ma = (-i(vdd) - i(vpd) - i(vfbb)) * 1e3
print idd_ma
ac lin 61 0.4e9 1.0e9
let av_db = db(v(rfout) / v(rfin))
let av_min_db = vecmin(av_db)
print av_min_db
.endc
.end
