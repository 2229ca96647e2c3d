* rf bench of lna, powered down: every current from vdd, pd and fbb_en
* netlisted from xschem/tb_rf_pd.sch by python -m iroprim.blocks.lna
**.subckt tb_rf_pd
Vdd vdd 0 {vdd}
Vpd pd 0 {vdd}
Vfbb fbb_en 0 {vdd}
Vsrc src 0 dc 0
Rsrc src rfin 50 m=1
CL rfout 0 200f m=1
xdut vdd 0 rfin rfout pd fbb_en lna
**** begin user architecture code

* The operating point by source stepping, the supplies ramped as at power-up.
* Gmin stepping settled two of signoff's mismatch samples at tt_27 in states
* no circuit reaches (sample 6: gp at -66 V; sample 25: node a of the bias
* cell at 2.4 V, 8.6 mA); source stepping found their physical ones.
.option gminsteps=0
.nodeset v(xdut.gp)={vdd} v(xdut.vbp)={vdd} v(xdut.vnp)={vdd}
.nodeset v(xdut.vpw)=0 v(xdut.x)=0 v(xdut.xbias.a)=0 v(xdut.xbias.b)=0
.nodeset v(xdut.xbias.pg)={vdd} v(xdut.xbias.nd)=0 v(xdut.xbias.dly)=0
.nodeset v(xdut.xbias.pren)=0 v(xdut.xbias.preb)={vdd} v(xdut.xbias.pre)=0
.nodeset v(xdut.xbias.preb2)={vdd} v(xdut.xbias.pre2)=0
.nodeset v(xdut.xbias.jb)=0 v(xdut.xbias.jw)=0 v(xdut.xbias.bc)=0
.nodeset v(xdut.xbias.dly2)={vdd} v(xdut.xbias.prel)=0 v(xdut.xbias.pre2l)=0
.control
set num_threads=1
op
let ipd_ua = (-i(vdd) - i(vpd) - i(vfbb)) * 1e6
echo "ipd_ua = $&ipd_ua"
.endc

**** end user architecture code
**.ends
.end
