* LNA bias study bench: start-up, operating points and power-down of lna_bias driving lna_core
* netlisted from xschem/tb_bias_study.sch by python -m iroprim.blocks.lna_bias
**.subckt tb_bias_study
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vpd pd 0 {pdv}
Vfbb fbb_en 0 dc {fbbv} pwl(0 0 10u {fbbv})
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50 temp=-10.15 m=1
CL rfout 0 200f m=1
xbias vdd 0 pd fbb_en vbp gp vpw vnp lna_bias
xcore vdd 0 rfin rfout vbp gp x vpw vnp lna_core
**** begin user architecture code

* logic levels of pd and fbb_en: 0 V or vdd
.param pdv=0 fbbv=vdd


* Without CC the trapezoidal rule took the ramp to gp = -14 V in one step,
* and ngspice said nothing.  With CC both rules print the same figures at
* tt_27 and sf_m20; Gear's stays, as it damps such a step rather than rings.
.option method=gear
* Each state's op by source stepping, as in the block's benches: with the
* chain sized for matching (Bias cell, Mismatch) gmin stepping found a root at
* sf -20 C with 22 mA and vpw at 0.93 V, and one at ss 27 C with fbb_en low
* where vnp sat at 1.87 V, while the power-up ramp reached the physical ones
.option gminsteps=0
* The first guess of each state's op, that of the awake state (see AWAKE_GUESS)
.nodeset v(gp)={vdd-0.75} v(vbp)={vdd-0.75} v(vnp)={vdd-0.62}
.nodeset v(vpw)=0.41 v(rfout)=0.6 v(xbias.a)=0.54 v(xbias.b)=0.545
.nodeset v(xbias.pg)={vdd-0.76} v(xbias.nd)=0.54 v(xbias.dly)={vdd}
.nodeset v(xbias.pren)=0 v(xbias.preb)={vdd} v(xbias.pre)=0
.nodeset v(xbias.preb2)={vdd} v(xbias.pre2)=0 v(xbias.jb)=0.545 v(xbias.jw)=0.41
.nodeset v(xbias.bc)=0.545
.nodeset v(xbias.dly2)={vdd} v(xbias.prel)=0 v(xbias.pre2l)=0
.control
set num_threads=1

* supply ramp: the op at t=0 has vdd at 0 V, so the reference must start by itself
tran 50n 60u
let isup = -(i(vdd) + i(vpd) + i(vfbb))
meas tran start_idd avg isup from=55u to=60u
meas tran start_gp find v(gp) at=60u
meas tran start_vpw find v(vpw) at=60u
meas tran start_vnp find v(vnp) at=60u
meas tran start_a find v(xbias.a) at=60u
meas tran start_a_top max v(xbias.a) from=55u to=60u
meas tran start_a_bottom min v(xbias.a) from=55u to=60u
let start_idd_ma = start_idd * 1e3
let start_gp_v = start_gp
let start_vpw_v = start_vpw
let start_vnp_v = start_vnp
let start_a_v = start_a
let start_a_pp_v = start_a_top - start_a_bottom
echo "start_idd_ma = $&start_idd_ma"
echo "start_gp_v = $&start_gp_v"
echo "start_vpw_v = $&start_vpw_v"
echo "start_vnp_v = $&start_vnp_v"
echo "start_a_v = $&start_a_v"
echo "start_a_pp_v = $&start_a_pp_v"
echo "plot_start = $curplot"

* A stale plot has been read after alterparam: each state runs a fresh op
* after reset and prints its plot's name, which the runner holds distinct.

* awake, fbb_en high
alterparam pdv=0
alterparam fbbv=vdd
reset
op
let idd_ma = -(i(vdd) + i(vpd) + i(vfbb)) * 1e3
let vpw_v = v(vpw)
let vnp_v = v(vnp)
let gp_v = v(gp)
let out_v = v(rfout)
* the sink's current, drawn through the mirror diode MD alone
let sink_ua = @m.xbias.xmd.msky130_fd_pr__pfet_01v8[id] * 1e6
echo "idd_ma = $&idd_ma"
echo "sink_ua = $&sink_ua"
echo "vpw_v = $&vpw_v"
echo "vnp_v = $&vnp_v"
echo "gp_v = $&gp_v"
echo "out_v = $&out_v"
echo "plot_awake = $curplot"

* awake, fbb_en low
alterparam fbbv=0
reset
op
let idd_nofbb_ma = -(i(vdd) + i(vpd) + i(vfbb)) * 1e3
let vpw_nofbb_v = v(vpw)
let vnp_nofbb_v = v(vnp)
echo "idd_nofbb_ma = $&idd_nofbb_ma"
echo "vpw_nofbb_v = $&vpw_nofbb_v"
echo "vnp_nofbb_v = $&vnp_nofbb_v"
echo "plot_nofbb = $curplot"

* powered down, fbb_en high
alterparam fbbv=vdd
alterparam pdv=vdd
reset
op
let ipd_ua = -(i(vdd) + i(vpd) + i(vfbb)) * 1e6
echo "ipd_ua = $&ipd_ua"
echo "plot_pd = $curplot"
.endc

**** end user architecture code
**.ends
.end
