* ac bench of lna: gain and S11 from node voltages, the second bench beside rf
* netlisted from xschem/tb_ac.sch by python -m iroprim.blocks.lna
**.subckt tb_ac
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vfbb fbb_en 0 {vdd}
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50 m=1
CL rfout 0 200f m=1
xdut vdd 0 rfin rfout pd fbb_en lna
**** begin user architecture code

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
echo "av_min_db = $&av_min_db"
echo "s11_max_db = $&s11_max_db"
.endc

**** end user architecture code
**.ends
.end
