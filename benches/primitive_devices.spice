* iroprim primitives: the LNA core's MN and MP at design/sizes.json, extracted, at 2 mA and switched off
.param itest = 2m

Vdd vdd 0 {vdd}

* MN and MP each diode-connected at the test current, AC current in
Imn 0 dn dc {itest} ac 1
XMN dn dn 0 0 vdd 0 rf_nfet_lvt_50x5_l0p15_dnw
Imp dp 0 dc {itest} ac 1
XMP dp dp vdd vdd 0 rf_pfet_80x4p5_l0p18

* Off: gate on its source rail, full supply across, current read in the drain or source
Vleakn vdd dnoff 0
XMNoff dnoff 0 0 0 vdd 0 rf_nfet_lvt_50x5_l0p15_dnw
Vleakp vdd spoff 0
XMPoff 0 vdd spoff spoff 0 rf_pfet_80x4p5_l0p18

.control
set num_threads=1
op
let mn_off_ua = i(vleakn) * 1e6
let mp_off_ua = i(vleakp) * 1e6
echo "mn_off_ua = $&mn_off_ua"
echo "mp_off_ua = $&mp_off_ua"
echo "mn_vgs_v = $&v(dn)"
let mp_vsg = v(vdd) - v(dp)
echo "mp_vsg_v = $&mp_vsg"
ac lin 1 1e6 1e6
let mn_gm_ms = 1e-3 / mag(v(dn)) * 1e6
let mp_gm_ms = 1e-3 / mag(v(dp)) * 1e6
let stage_gm_ms = mn_gm_ms + mp_gm_ms
echo "mn_gm_ms = $&mn_gm_ms"
echo "mp_gm_ms = $&mp_gm_ms"
echo "stage_gm_ms = $&stage_gm_ms"
.endc
.end
