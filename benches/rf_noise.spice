* rf bench of lna, noise and the awake operating point
* netlisted from xschem/tb_rf_noise.sch by python -m iroprim.blocks.lna
**.subckt tb_rf_noise
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vfbb fbb_en 0 {vdd}
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50 temp=-10.15 m=1
CL rfout 0 200f m=1
**** begin user architecture code

* Rsrc: ngspice 45 takes a resistor's noise temperature as its temp in C plus TNOM
* in K (300.15), so temp=-10.15 puts the source's noise at 290 K
xdut vdd 0 rfin rfout pd fbb_en lna


* The operating point by source stepping, the supplies ramped as at power-up.
* Gmin stepping settled two of signoff's mismatch samples at tt_27 in states
* no circuit reaches (sample 6: gp at -66 V; sample 25: node a of the bias
* cell at 2.4 V, 8.6 mA); source stepping found their physical ones.
.option gminsteps=0
.control
set num_threads=1
op
let idd_ma = (-i(vdd) - i(vpd) - i(vfbb)) * 1e3
echo "idd_ma = $&idd_ma"
noise v(rfout) Vsrc lin 201 0.4e9 2.4e9
setplot noise1
let nf_db = 10 * log10(inoise_spectrum * inoise_spectrum / (4 * 1.380649e-23 * 290 * 50))
let band = 60
let nf_max_db = vecmax(nf_db[0,band])
let nf_max_db_wide = vecmax(nf_db)
echo "nf_max_db = $&nf_max_db"
echo "nf_max_db_wide = $&nf_max_db_wide"
.endc

**** end user architecture code
**.ends
.end
