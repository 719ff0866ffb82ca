* vtoi_prop_dc: proportional V-to-I transfer, offset current and output compliance

.param vdd=1.8
.option method=trap

* supplies and bias
vvdd vdd 0 {vdd}
ibias1 vdd iref1 10u
ibias2 vdd iref2 10u
ibias3 vdd iref3 10u
ibias4 vdd iref4 10u

* vp rides on the sweep above its own vref
vsweep sweep 0 0
vref1 vref1 0 0.85
vref2 vref2 0 0.80
vref3 vref3 0 0.90
vp1 vp1 sweep 0.85
vp2 vp2 sweep 0.80
vp3 vp3 sweep 0.90

* converters into a tail node held at 0.8 V
x1 vdd 0 vp1 vref1 iref1 ip1 vtoi_prop
x2 vdd 0 vp2 vref2 iref2 ip2 vtoi_prop
x3 vdd 0 vp3 vref3 iref3 ip3 vtoi_prop
visum1 ip1 0 0.8
visum2 ip2 0 0.8
visum3 ip3 0 0.8

* compliance: vp at vref, tail node at 0.8 V plus the sweep
x4 vdd 0 vref1 vref1 iref4 ip4 vtoi_prop
visum4 ip4 sweep 0.8

* gain with the tail node at the ends of its range
ibias5 vdd iref5 10u
ibias6 vdd iref6 10u
x5 vdd 0 vp1 vref1 iref5 ip5 vtoi_prop
x6 vdd 0 vp1 vref1 iref6 ip6 vtoi_prop
visum5 ip5 0 0.6
visum6 ip6 0 1.15

* copy of the pump's R_P, for the loop gain product
vrp rp 0 1
xrp rp 0 0 sky130_fd_pr__res_high_po W=0.69 L=20.2 mult=1 m=1

* The output pair's own current is read from MPOUT and MNOUT, so a new name there fails these measures.
.save all @m.x1.xmpout.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xmnout.msky130_fd_pr__nfet_01v8[id]

.dc vsweep -0.35 0.35 0.005

* vref 0.85 V
.meas dc i0_ua find par('i(visum1)*1e6') at=0
.meas dc left1 find i(visum1) at=-0.02
.meas dc right1 find i(visum1) at=0.02
.meas dc g_mp_uav param='(right1-left1)/0.04*1e6'
.meas dc im30a find i(visum1) at=-0.3
.meas dc im20a find i(visum1) at=-0.2
.meas dc im10a find i(visum1) at=-0.1
.meas dc ip10a find i(visum1) at=0.1
.meas dc ip20a find i(visum1) at=0.2
.meas dc ip30a find i(visum1) at=0.3
.meas dc ip_min_ua param='im30a*1e6'
.meas dc ip_max_ua param='ip30a*1e6'
.meas dc lin_err_pct param='100*max(max(max(abs(im30a*1e6-i0_ua+0.3*g_mp_uav),abs(ip30a*1e6-i0_ua-0.3*g_mp_uav)),max(abs(im20a*1e6-i0_ua+0.2*g_mp_uav),abs(ip20a*1e6-i0_ua-0.2*g_mp_uav))),max(abs(im10a*1e6-i0_ua+0.1*g_mp_uav),abs(ip10a*1e6-i0_ua-0.1*g_mp_uav)))/(0.3*g_mp_uav)'

* mean slope over vref to vref +- 0.1 V
.meas dc g_mp_plus_uav param='(ip10a*1e6-i0_ua)/0.1'
.meas dc g_mp_minus_uav param='(i0_ua-im10a*1e6)/0.1'
.meas dc g_mp_plus_ratio param='g_mp_plus_uav/g_mp_uav'
.meas dc g_mp_minus_ratio param='g_mp_minus_uav/g_mp_uav'

* output pair at vp = vref
.meas dc i_push find @m.x1.xmpout.msky130_fd_pr__pfet_01v8_lvt[id] at=0
.meas dc i_pull find @m.x1.xmnout.msky130_fd_pr__nfet_01v8[id] at=0
.meas dc i_standing_ua param='i_push*1e6'
.meas dc i_pull_ua param='i_pull*1e6'

.meas dc rp_current find i(vrp) at=0
.meas dc g_mp_rp param='-g_mp_uav*1e-6/rp_current'

* vref 0.80 V
.meas dc i0_ua_vref080 find par('i(visum2)*1e6') at=0
.meas dc left2 find i(visum2) at=-0.02
.meas dc right2 find i(visum2) at=0.02
.meas dc g_mp_uav_vref080 param='(right2-left2)/0.04*1e6'
.meas dc im30b find i(visum2) at=-0.3
.meas dc im20b find i(visum2) at=-0.2
.meas dc im10b find i(visum2) at=-0.1
.meas dc ip10b find i(visum2) at=0.1
.meas dc ip20b find i(visum2) at=0.2
.meas dc ip30b find i(visum2) at=0.3
.meas dc lin_err_pct_vref080 param='100*max(max(max(abs(im30b*1e6-i0_ua_vref080+0.3*g_mp_uav_vref080),abs(ip30b*1e6-i0_ua_vref080-0.3*g_mp_uav_vref080)),max(abs(im20b*1e6-i0_ua_vref080+0.2*g_mp_uav_vref080),abs(ip20b*1e6-i0_ua_vref080-0.2*g_mp_uav_vref080))),max(abs(im10b*1e6-i0_ua_vref080+0.1*g_mp_uav_vref080),abs(ip10b*1e6-i0_ua_vref080-0.1*g_mp_uav_vref080)))/(0.3*g_mp_uav_vref080)'
.meas dc g_mp_plus_uav_vref080 param='(ip10b*1e6-i0_ua_vref080)/0.1'
.meas dc g_mp_minus_uav_vref080 param='(i0_ua_vref080-im10b*1e6)/0.1'
.meas dc g_mp_plus_ratio_vref080 param='g_mp_plus_uav_vref080/g_mp_uav_vref080'
.meas dc g_mp_minus_ratio_vref080 param='g_mp_minus_uav_vref080/g_mp_uav_vref080'

* vref 0.90 V
.meas dc i0_ua_vref090 find par('i(visum3)*1e6') at=0
.meas dc left3 find i(visum3) at=-0.02
.meas dc right3 find i(visum3) at=0.02
.meas dc g_mp_uav_vref090 param='(right3-left3)/0.04*1e6'
.meas dc im30c find i(visum3) at=-0.3
.meas dc im20c find i(visum3) at=-0.2
.meas dc im10c find i(visum3) at=-0.1
.meas dc ip10c find i(visum3) at=0.1
.meas dc ip20c find i(visum3) at=0.2
.meas dc ip30c find i(visum3) at=0.3
.meas dc lin_err_pct_vref090 param='100*max(max(max(abs(im30c*1e6-i0_ua_vref090+0.3*g_mp_uav_vref090),abs(ip30c*1e6-i0_ua_vref090-0.3*g_mp_uav_vref090)),max(abs(im20c*1e6-i0_ua_vref090+0.2*g_mp_uav_vref090),abs(ip20c*1e6-i0_ua_vref090-0.2*g_mp_uav_vref090))),max(abs(im10c*1e6-i0_ua_vref090+0.1*g_mp_uav_vref090),abs(ip10c*1e6-i0_ua_vref090-0.1*g_mp_uav_vref090)))/(0.3*g_mp_uav_vref090)'
.meas dc g_mp_plus_uav_vref090 param='(ip10c*1e6-i0_ua_vref090)/0.1'
.meas dc g_mp_minus_uav_vref090 param='(i0_ua_vref090-im10c*1e6)/0.1'
.meas dc g_mp_plus_ratio_vref090 param='g_mp_plus_uav_vref090/g_mp_uav_vref090'
.meas dc g_mp_minus_ratio_vref090 param='g_mp_minus_uav_vref090/g_mp_uav_vref090'

* tail node from 0.6 V to 1.0 V, and to 1.15 V
.meas dc isum_low find i(visum4) at=-0.2
.meas dc isum_high find i(visum4) at=0.2
.meas dc isum_top find i(visum4) at=0.35
.meas dc isum_shift_ua param='(isum_high-isum_low)*1e6'
.meas dc isum_shift_115_ua param='(isum_top-isum_low)*1e6'
.meas dc left5 find i(visum5) at=-0.02
.meas dc right5 find i(visum5) at=0.02
.meas dc g_mp_isum060_uav param='(right5-left5)/0.04*1e6'
.meas dc left6 find i(visum6) at=-0.02
.meas dc right6 find i(visum6) at=0.02
.meas dc g_mp_isum115_uav param='(right6-left6)/0.04*1e6'

.control
set num_threads=1
.endc

.end
