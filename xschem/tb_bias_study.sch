v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_bias_study: lna_bias driving lna_core at one corner (typed out by xschem/type_schematics.py)} -760 -460 0 0 0.3 0.3 {}
C {vsource.sym} -720 -280 0 0 {name=Vdd value="dc \{vdd\} pwl(0 0 10u \{vdd\})"}
C {lab_pin.sym} -720 -310 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -720 -250 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -600 -280 0 0 {name=Vpd value=\{pdv\}}
C {lab_pin.sym} -600 -310 0 0 {name=l3 sig_type=std_logic lab=pd}
C {lab_pin.sym} -600 -250 0 0 {name=l4 sig_type=std_logic lab=0}
C {vsource.sym} -480 -280 0 0 {name=Vfbb value="dc \{fbbv\} pwl(0 0 10u \{fbbv\})"}
C {lab_pin.sym} -480 -310 0 0 {name=l5 sig_type=std_logic lab=fbb_en}
C {lab_pin.sym} -480 -250 0 0 {name=l6 sig_type=std_logic lab=0}
T {op takes each dc value, the transient its pwl from 0 V} -720 -220 0 0 0.2 0.2 {}
C {vsource.sym} -120 40 0 0 {name=Vsrc value="dc 0 ac 1"}
C {lab_pin.sym} -120 10 0 0 {name=l7 sig_type=std_logic lab=src}
C {lab_pin.sym} -120 70 0 0 {name=l8 sig_type=std_logic lab=0}
C {res.sym} -120 -100 0 0 {name=Rsrc value="50 temp=-10.15" m=1}
C {lab_pin.sym} -120 -130 0 0 {name=l9 sig_type=std_logic lab=src}
C {lab_pin.sym} -120 -70 0 0 {name=l10 sig_type=std_logic lab=rfin}
C {capa.sym} 80 -100 0 0 {name=CL value=200f m=1}
C {lab_pin.sym} 80 -130 0 0 {name=l11 sig_type=std_logic lab=rfout}
C {lab_pin.sym} 80 -70 0 0 {name=l12 sig_type=std_logic lab=0}
C {lna_bias.sym} 280 120 0 0 {name=xbias}
C {lab_pin.sym} 220 90 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 110 0 0 {name=l14 sig_type=std_logic lab=0}
C {lab_pin.sym} 220 130 0 0 {name=l15 sig_type=std_logic lab=pd}
C {lab_pin.sym} 220 150 0 0 {name=l16 sig_type=std_logic lab=fbb_en}
C {lab_pin.sym} 340 90 0 1 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 340 110 0 1 {name=l18 sig_type=std_logic lab=gp}
C {lab_pin.sym} 340 130 0 1 {name=l19 sig_type=std_logic lab=vpw}
C {lab_pin.sym} 340 150 0 1 {name=l20 sig_type=std_logic lab=vnp}
C {lna_core.sym} 280 320 0 0 {name=xcore}
C {lab_pin.sym} 220 280 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 300 0 0 {name=l22 sig_type=std_logic lab=0}
C {lab_pin.sym} 220 320 0 0 {name=l23 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 220 340 0 0 {name=l24 sig_type=std_logic lab=rfout}
C {lab_pin.sym} 220 360 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 340 290 0 1 {name=l26 sig_type=std_logic lab=gp}
C {lab_pin.sym} 340 310 0 1 {name=l27 sig_type=std_logic lab=x}
C {lab_pin.sym} 340 330 0 1 {name=l28 sig_type=std_logic lab=vpw}
C {lab_pin.sym} 340 350 0 1 {name=l29 sig_type=std_logic lab=vnp}
C {code_shown.sym} -120 160 0 0 {name=cells only_toplevel=false value="* logic levels of pd and fbb_en: 0 V or vdd
.param pdv=0 fbbv=vdd"}
C {code.sym} 200 -300 0 0 {name=study only_toplevel=false value="* Without CC the trapezoidal rule took the ramp to gp = -14 V in one step,
* and ngspice said nothing.  With CC both rules print the same figures at
* tt_27 and sf_m20; Gear's stays, as it damps such a step rather than rings.
.option method=gear
* Each state's op by source stepping, as in the block's benches: with the
* chain sized for matching (Bias cell, Mismatch) gmin stepping found a root at
* sf -20 C with 22 mA and vpw at 0.93 V, and one at ss 27 C with fbb_en low
* where vnp sat at 1.87 V, while the power-up ramp reached the physical ones
.option gminsteps=0
* The first guess of each state's op, that of the awake state (see AWAKE_GUESS)
.nodeset v(gp)=\{vdd-0.75\} v(vbp)=\{vdd-0.75\} v(vnp)=\{vdd-0.62\}
.nodeset v(vpw)=0.41 v(rfout)=0.6 v(xbias.a)=0.54 v(xbias.b)=0.545
.nodeset v(xbias.pg)=\{vdd-0.76\} v(xbias.nd)=0.54 v(xbias.dly)=\{vdd\}
.nodeset v(xbias.pren)=0 v(xbias.preb)=\{vdd\} v(xbias.pre)=0
.nodeset v(xbias.preb2)=\{vdd\} v(xbias.pre2)=0 v(xbias.jb)=0.545 v(xbias.jw)=0.41
.nodeset v(xbias.bc)=0.545
.nodeset v(xbias.dly2)=\{vdd\} v(xbias.prel)=0 v(xbias.pre2l)=0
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
echo \\"start_idd_ma = $&start_idd_ma\\"
echo \\"start_gp_v = $&start_gp_v\\"
echo \\"start_vpw_v = $&start_vpw_v\\"
echo \\"start_vnp_v = $&start_vnp_v\\"
echo \\"start_a_v = $&start_a_v\\"
echo \\"start_a_pp_v = $&start_a_pp_v\\"
echo \\"plot_start = $curplot\\"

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
echo \\"idd_ma = $&idd_ma\\"
echo \\"sink_ua = $&sink_ua\\"
echo \\"vpw_v = $&vpw_v\\"
echo \\"vnp_v = $&vnp_v\\"
echo \\"gp_v = $&gp_v\\"
echo \\"out_v = $&out_v\\"
echo \\"plot_awake = $curplot\\"

* awake, fbb_en low
alterparam fbbv=0
reset
op
let idd_nofbb_ma = -(i(vdd) + i(vpd) + i(vfbb)) * 1e3
let vpw_nofbb_v = v(vpw)
let vnp_nofbb_v = v(vnp)
echo \\"idd_nofbb_ma = $&idd_nofbb_ma\\"
echo \\"vpw_nofbb_v = $&vpw_nofbb_v\\"
echo \\"vnp_nofbb_v = $&vnp_nofbb_v\\"
echo \\"plot_nofbb = $curplot\\"

* powered down, fbb_en high
alterparam fbbv=vdd
alterparam pdv=vdd
reset
op
let ipd_ua = -(i(vdd) + i(vpd) + i(vfbb)) * 1e6
echo \\"ipd_ua = $&ipd_ua\\"
echo \\"plot_pd = $curplot\\"
.endc"}
