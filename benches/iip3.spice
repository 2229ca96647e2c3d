* iip3 bench of lna: two tones at 0.70 and 0.71 GHz and their third-order products
* netlisted from xschem/tb_iip3.sch by python -m iroprim.blocks.lna
**.subckt tb_iip3
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vfbb fbb_en 0 {vdd}
Vtone1 tone 0 dc 0 sin(0 20m 0.70e9)
Vtone2 src tone dc 0 sin(0 20m 0.71e9)
Rsrc src rfin 50 m=1
CL rfout 0 200f m=1
xdut vdd 0 rfin rfout pd fbb_en lna
**** begin user architecture code

* The iip3 command (iroprim.sim.bench) runs this deck, then iroprim.sim.measure on
* iip3_wave.txt: the tones and third-order products over the coherent window


* The operating point by source stepping, the supplies ramped as at power-up.
* Gmin stepping settled two of signoff's mismatch samples at tt_27 in states
* no circuit reaches (sample 6: gp at -66 V; sample 25: node a of the bias
* cell at 2.4 V, 8.6 mA); source stepping found their physical ones.
.option gminsteps=0
.option rshunt=1e12
.nodeset v(xdut.gp)={vdd-0.75} v(xdut.vbp)={vdd-0.75} v(xdut.vnp)={vdd-0.62}
.nodeset v(xdut.vpw)=0.41 v(xdut.x)=0.6 v(xdut.xbias.a)=0.54 v(xdut.xbias.b)=0.545
.nodeset v(xdut.xbias.pg)={vdd-0.76} v(xdut.xbias.nd)=0.54 v(xdut.xbias.dly)={vdd}
.nodeset v(xdut.xbias.pren)=0 v(xdut.xbias.preb)={vdd} v(xdut.xbias.pre)=0
.nodeset v(xdut.xbias.preb2)={vdd} v(xdut.xbias.pre2)=0
.nodeset v(xdut.xbias.jb)=0.545 v(xdut.xbias.jw)=0.41 v(xdut.xbias.bc)=0.545
.nodeset v(xdut.xbias.dly2)={vdd} v(xdut.xbias.prel)=0 v(xdut.xbias.pre2l)=0
.control
set num_threads=1
echo "tone1_hz = 7e8"
echo "tone2_hz = 7.1e8"
echo "pin_dbm = -30"
echo "window_start_ns = 100"
echo "window_ns = 200"
tran 25p 300n 100n 50p
* even samples for the measure's bins: linearize onto tran's 25 ps step
linearize v(rfout)
set wr_singlescale
set wr_vecnames
wrdata iip3_wave.txt v(rfout)
.endc

**** end user architecture code
**.ends
.end
