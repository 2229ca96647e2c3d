* rf bench of lna: S-parameters at 50 ohm into rfin and 1 Mohm with 200 fF on rfout
* netlisted from xschem/tb_rf.sch by python -m iroprim.blocks.lna
**.subckt tb_rf
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vfbb fbb_en 0 {vdd}
Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfout 0 dc 0 portnum 2 z0 1e6
CL rfout 0 200f m=1
xdut vdd 0 rfin rfout pd fbb_en lna
**** begin user architecture code

* The rf command (iroprim.sim.bench) runs this deck, then rf_noise.spice and rf_pd.spice.
* Vp1, port 1, holds rfin at 0 V DC through its 50 ohm, as a DC-grounded antenna feed does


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
* 10 MHz steps from 0.4 to 2.4 GHz: the band is the first 61 points
sp lin 201 0.4e9 2.4e9
let av = sqrt(1e6 / 50) * s_2_1 / (1 + s_1_1)
let av_db = db(av)
let s11_db = db(s_1_1)
wrdata rf_curves.txt av_db s11_db
let band = 60
let av_min_db = vecmin(av_db[0,band])
let s11_max_db = vecmax(s11_db[0,band])
let av_min_db_wide = vecmin(av_db)
let s11_max_db_wide = vecmax(s11_db)
echo "av_min_db = $&av_min_db"
echo "s11_max_db = $&s11_max_db"
echo "av_min_db_wide = $&av_min_db_wide"
echo "s11_max_db_wide = $&s11_max_db_wide"
.endc

**** end user architecture code
**.ends
.end
