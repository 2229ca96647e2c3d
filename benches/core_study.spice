* LNA core study bench: operating point, gain, match and noise of lna_core
* netlisted from xschem/tb_core_study.sch by python -m iroprim.blocks.lna_core
**.subckt tb_core_study
Vdd vdd 0 {vdd}
Vpw vpw 0 {vpw}
Vnp vnp 0 {vnp}
Iref vdd nsd {iref}
XMSD nsd nsd 0 0 sky130_fd_pr__nfet_01v8_lvt L={sink_l} W={sink_w*sink_nf} nf={sink_nf} ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSK vbp nsd 0 0 sky130_fd_pr__nfet_01v8_lvt L={sink_l} W={sink_w*sink_nf} nf={sink_nf} ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMD vbp vbp vdd vnp sky130_fd_pr__pfet_01v8 L={diode_l} W={diode_w*diode_nf} nf={diode_nf} ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50 temp=-10.15 m=1
CL rfout 0 200f m=1
xcore vdd 0 rfin rfout vbp gp x vpw vnp lna_core
**** begin user architecture code

* vpw and vnp come from bench sources until the body-bias generator is built
* Rsrc's temp=-10.15 puts its noise at 290 K: ngspice 45 takes a resistor's noise
* temperature as its temp in C plus TNOM in K (300.15), its resistance at temp itself


.control
set num_threads=1

* operating point
op
let idd_ma = -i(vdd) * 1e3
let gp_v = v(gp)
let vbp_v = v(vbp)
let out_v = v(rfout)
let x_v = v(x)
let sink_margin_v = v(vbp) - abs(@m.xmsk.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mp_margin_v = v(vdd) - v(rfout) - abs(@m.xcore.xmp.msky130_fd_pr__pfet_01v8[vdsat])
echo "idd_ma = $&idd_ma"
echo "gp_v = $&gp_v"
echo "vbp_v = $&vbp_v"
echo "out_v = $&out_v"
echo "x_v = $&x_v"
echo "sink_margin_v = $&sink_margin_v"
echo "mp_margin_v = $&mp_margin_v"

* gain and match, 10 MHz steps: index 10 is 0.5 GHz
ac lin 61 0.4e9 1.0e9
let av_db = db(v(rfout) / v(rfin))
let zin = v(rfin) / (-i(vsrc))
let s11_db = db((zin - 50) / (zin + 50))
let av_min_db = vecmin(av_db)
let av_mid_db = av_db[10]
let s11_max_db = vecmax(s11_db)
let rin_mid_ohm = real(zin[10])
echo "av_min_db = $&av_min_db"
echo "av_mid_db = $&av_mid_db"
echo "s11_max_db = $&s11_max_db"
echo "rin_mid_ohm = $&rin_mid_ohm"

* noise figure against the source resistor at 290 K
noise v(rfout) Vsrc lin 61 0.4e9 1.0e9
setplot noise1
let nf_db = 10 * log10(inoise_spectrum * inoise_spectrum / (4 * 1.380649e-23 * 290 * 50))
let nf_max_db = vecmax(nf_db)
let nf_mid_db = nf_db[10]
echo "nf_max_db = $&nf_max_db"
echo "nf_mid_db = $&nf_mid_db"
.endc

**** end user architecture code
**.ends
.end
