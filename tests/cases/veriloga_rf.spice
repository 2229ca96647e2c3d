* rf bench of the Verilog-A model of lna: gain, S11 and NF from a 50 ohm source into 200 fF
* lna.osdi and lna_model.spice (.model lna_model lna ...) sit beside this deck
.include lna_model.spice
.temp 27
.param vdd=1.2
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vfbb fbb_en 0 {vdd}
Vsrc src 0 dc 0 ac 1
* ngspice 45 takes a resistor's noise temperature as its temp in C plus TNOM
* in K (300.15), so temp=-10.15 puts the source's noise at 290 K
Rsrc src rfin 50 temp=-10.15
CL rfout 0 200f
Ndut vdd 0 rfin rfout pd fbb_en lna_model
.control
pre_osdi lna.osdi
set num_threads=1
op
let idd_ma = -i(vdd) * 1e3
echo "idd_ma = $&idd_ma"
ac lin 201 0.4e9 2.4e9
let av_db = db(v(rfout) / v(rfin))
let zin = 50 * v(rfin) / (v(src) - v(rfin))
let s11_db = db((zin - 50) / (zin + 50))
wrdata veriloga_gain.txt av_db s11_db
noise v(rfout) Vsrc lin 201 0.4e9 2.4e9
setplot noise1
let nf_db = 10 * log10(inoise_spectrum * inoise_spectrum / (4 * 1.380649e-23 * 290 * 50))
wrdata veriloga_nf.txt nf_db
.endc
.end
