* rf bench of lna, noise and the awake operating point
* netlisted from xschem/tb_rf_noise.sch by python -m iroprim.blocks.lna
**.subckt tb_rf_noise
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vfbb fbb_en 0 {vdd}
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50 temp=-10.15 m=1
CL rfout 0 200f m=1
xdut vdd 0 rfin rfout pd fbb_en lna
**** begin user architecture code

* Rsrc: ngspice 45 takes a resistor's noise temperature as its temp in C plus TNOM
* in K (300.15), so temp=-10.15 puts the source's noise at 290 K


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
op
let idd_ma = (-i(vdd) - i(vpd) - i(vfbb)) * 1e3
echo "idd_ma = $&idd_ma"
noise v(rfout) Vsrc lin 201 0.4e9 2.4e9
* the spectra, the plot before the integrated noise; taken by place, not by
* name, since the bench's read-back adds plots that renumber the rest
setplot previous
let nf_db = 10 * log10(inoise_spectrum * inoise_spectrum / (4 * 1.380649e-23 * 290 * 50))
wrdata rf_noise_curves.txt nf_db
let band = 60
let nf_max_db = vecmax(nf_db[0,band])
let nf_max_db_wide = vecmax(nf_db)
echo "nf_max_db = $&nf_max_db"
echo "nf_max_db_wide = $&nf_max_db_wide"
.endc

**** end user architecture code
**.ends
.end
