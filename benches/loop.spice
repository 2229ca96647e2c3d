* loop bench of lna: the reference loop's gain by Tian's method at M2's gate
* netlisted from xschem/tb_loop.sch by python -m iroprim.blocks.lna
**.subckt tb_loop
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vfbb fbb_en 0 {vdd}
Vsrc src 0 dc 0
Rsrc src rfin 50 m=1
Vloop loop_x loop_y dc 0 ac 0
Iloop 0 loop_x dc 0 ac 0
CL rfout 0 200f m=1
**** begin user architecture code

* The loop command (iroprim.sim.bench) runs this deck, then iroprim.sim.loopgain on
* loop_voltage.txt and loop_current.txt: the loop gain, its crossover and phase margin
xdut vdd 0 rfin rfout pd fbb_en loop_x loop_y lna_loop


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
set wr_singlescale
set wr_vecnames
alter vloop acmag=1
alter iloop acmag=0
ac dec 20 1e3 1e10
wrdata loop_voltage.txt v(loop_x) i(vloop)
alter vloop acmag=0
alter iloop acmag=1
ac dec 20 1e3 1e10
wrdata loop_current.txt v(loop_x) i(vloop)
.endc

**** end user architecture code
**.ends
.end
