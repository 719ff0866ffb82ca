vtoi_int DC transfer with its band DAC, bias and vtoi_prop into a ring diode
.param vdd=1.8

vdd vdd 0 {vdd}
vone one 0 {vdd}
vzero zero 0 0
vint vint 0 0.85

* one tail path each at bands 0, 1, 14 and 15, as the chain wires it
xbias0 vdd 0 0 vdd cpp0 cpi0 vtp0 vti0 dac0 vref0 vmid0 bias
xdac0 vdd 0 0 zero zero zero zero dac0 isum0 q_vtp0 q_vti0 band_dac
xprop0 vdd 0 vref0 vref0 q_vtp0 isum0 vtoi_prop
xint0 vddi0 0 vint vmid0 zero zero zero zero vti0 q_vti0 ii0 vtoi_int
vddi0 vddi0 0 {vdd}
vsense0 ii0 isum0 0
vring0 isum0 ring0 0
xload0 ring0 ring0 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
rcpp0 cpp0 0 70k
rcpi0 cpi0 0 70k
rvtp0 vtp0 0 70k

xbias1 vdd 0 0 vdd cpp1 cpi1 vtp1 vti1 dac1 vref1 vmid1 bias
xdac1 vdd 0 0 zero zero zero one dac1 isum1 q_vtp1 q_vti1 band_dac
xprop1 vdd 0 vref1 vref1 q_vtp1 isum1 vtoi_prop
xint1 vdd 0 vint vmid1 zero zero zero one vti1 q_vti1 isum1 vtoi_int
vring1 isum1 ring1 0
xload1 ring1 ring1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
rcpp1 cpp1 0 70k
rcpi1 cpi1 0 70k
rvtp1 vtp1 0 70k

xbias14 vdd 0 0 vdd cpp14 cpi14 vtp14 vti14 dac14 vref14 vmid14 bias
xdac14 vdd 0 0 one one one zero dac14 isum14 q_vtp14 q_vti14 band_dac
xprop14 vdd 0 vref14 vref14 q_vtp14 isum14 vtoi_prop
xint14 vdd 0 vint vmid14 one one one zero vti14 q_vti14 isum14 vtoi_int
vring14 isum14 ring14 0
xload14 ring14 ring14 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
rcpp14 cpp14 0 70k
rcpi14 cpi14 0 70k
rvtp14 vtp14 0 70k

xbias15 vdd 0 0 vdd cpp15 cpi15 vtp15 vti15 dac15 vref15 vmid15 bias
xdac15 vdd 0 0 one one one one dac15 isum15 q_vtp15 q_vti15 band_dac
xprop15 vdd 0 vref15 vref15 q_vtp15 isum15 vtoi_prop
xint15 vddi15 0 vint vmid15 one one one one vti15 q_vti15 ii15 vtoi_int
vddi15 vddi15 0 {vdd}
vsense15 ii15 isum15 0
vring15 isum15 ring15 0
xload15 ring15 ring15 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
rcpp15 cpp15 0 70k
rcpi15 cpi15 0 70k
rvtp15 vtp15 0 70k

* vmid and 0.1 V either side of it, as nodes for the measures below
bmid0 at0 0 v=v(vmid0)
blow0 low0 0 v='v(vmid0)-0.1'
bhigh0 high0 0 v='v(vmid0)+0.1'
bmid15 at15 0 v=v(vmid15)
blow15 low15 0 v='v(vmid15)-0.1'
bhigh15 high15 0 v='v(vmid15)+0.1'
blowest0 lowest0 0 v='v(vmid0)-0.15'
blower0 lower0 0 v='v(vmid0)-0.05'
bhigher0 higher0 0 v='v(vmid0)+0.05'
bhighest0 highest0 0 v='v(vmid0)+0.15'
blowest15 lowest15 0 v='v(vmid15)-0.15'
blower15 lower15 0 v='v(vmid15)-0.05'
bhigher15 higher15 0 v='v(vmid15)+0.05'
bhighest15 highest15 0 v='v(vmid15)+0.15'

.option method=trap
.dc vint 0.3 1.4 0.01
.save all
.save @m.xint0.xm41.msky130_fd_pr__pfet_01v8_lvt[id] @m.xint0.xm42.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xint15.xm41.msky130_fd_pr__pfet_01v8_lvt[id] @m.xint15.xm43.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xint15.xm51.msky130_fd_pr__pfet_01v8_lvt[id] @m.xint15.xm59.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xint15.xm67.msky130_fd_pr__pfet_01v8_lvt[id] @m.xint15.xm42.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xint15.xm44.msky130_fd_pr__nfet_01v8_lvt[id] @m.xint15.xm52.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xint15.xm60.msky130_fd_pr__nfet_01v8_lvt[id] @m.xint15.xm68.msky130_fd_pr__nfet_01v8_lvt[id]

* vmid of the band 0 path; the other bias copies give the same value
.meas dc vmid_v find v(vmid0) at=0.85

* tail current at vint 0.4 V, vmid and 1.3 V
.meas dc amp0_low find i(vring0) at=0.4
.meas dc amp0_mid find i(vring0) at=0.85
.meas dc amp0_high find i(vring0) at=1.3
.meas dc amp15_low find i(vring15) at=0.4
.meas dc amp15_mid find i(vring15) at=0.85
.meas dc amp15_high find i(vring15) at=1.3
.meas dc isum_ua_band00 param='amp0_mid*1e6'
.meas dc isum_ua_band15 param='amp15_mid*1e6'
.meas dc ii_ua_band00 find par('i(vsense0)*1e6') at=0.85
.meas dc ii_ua_band15 find par('i(vsense15)*1e6') at=0.85

* g_mi at vmid and its reach over 0.45 V
.meas dc amp0_below find i(vring0) at=0.8
.meas dc amp0_above find i(vring0) at=0.9
.meas dc amp15_below find i(vring15) at=0.8
.meas dc amp15_above find i(vring15) at=0.9
.meas dc g_mi_uav_band00 param='(amp0_above-amp0_below)*1e7'
.meas dc g_mi_uav_band15 param='(amp15_above-amp15_below)*1e7'
.meas dc reach_band00 param='g_mi_uav_band00*0.45e-6/amp0_mid'
.meas dc reach_band15 param='g_mi_uav_band15*0.45e-6/amp15_mid'
.meas dc reach_down_band00 param='(amp0_mid-amp0_low)/amp0_mid'
.meas dc reach_up_band00 param='(amp0_high-amp0_mid)/amp0_mid'
.meas dc reach_down_band15 param='(amp15_mid-amp15_low)/amp15_mid'
.meas dc reach_up_band15 param='(amp15_high-amp15_mid)/amp15_mid'

* band step at both ends and the span over it
.meas dc amp1_mid find i(vring1) at=0.85
.meas dc amp14_mid find i(vring14) at=0.85
.meas dc step_ua_band00 param='(amp1_mid-amp0_mid)*1e6'
.meas dc step_ua_band14 param='(amp15_mid-amp14_mid)*1e6'
.meas dc span_steps_band00 param='(amp0_high-amp0_low)/(amp1_mid-amp0_mid)'
.meas dc span_steps_band15 param='(amp15_high-amp15_low)/(amp15_mid-amp14_mid)'

* slope against the line through the ends of 0.4 to 1.3 V, band 15
.meas dc amp15_0p55 find i(vring15) at=0.55
.meas dc amp15_1p15 find i(vring15) at=1.15
.meas dc error_0p55 param='abs(amp15_0p55-amp15_low-(amp15_high-amp15_low)*0.15/0.9)'
.meas dc error_0p85 param='abs(amp15_mid-amp15_low-(amp15_high-amp15_low)*0.45/0.9)'
.meas dc error_1p15 param='abs(amp15_1p15-amp15_low-(amp15_high-amp15_low)*0.75/0.9)'
.meas dc linearity_pct param='100*max(max(error_0p55,error_0p85),error_1p15)/(amp15_high-amp15_low)'

* standing current of the push and pull outputs at vint = vmid, where they cancel
.meas dc push0_base find @m.xint0.xm41.msky130_fd_pr__pfet_01v8_lvt[id] when v(vint)=v(at0)
.meas dc pull0_base find @m.xint0.xm42.msky130_fd_pr__nfet_01v8_lvt[id] when v(vint)=v(at0)
.meas dc push15_m41 find @m.xint15.xm41.msky130_fd_pr__pfet_01v8_lvt[id] when v(vint)=v(at15)
.meas dc push15_m43 find @m.xint15.xm43.msky130_fd_pr__pfet_01v8_lvt[id] when v(vint)=v(at15)
.meas dc push15_m51 find @m.xint15.xm51.msky130_fd_pr__pfet_01v8_lvt[id] when v(vint)=v(at15)
.meas dc push15_m59 find @m.xint15.xm59.msky130_fd_pr__pfet_01v8_lvt[id] when v(vint)=v(at15)
.meas dc push15_m67 find @m.xint15.xm67.msky130_fd_pr__pfet_01v8_lvt[id] when v(vint)=v(at15)
.meas dc pull15_m42 find @m.xint15.xm42.msky130_fd_pr__nfet_01v8_lvt[id] when v(vint)=v(at15)
.meas dc pull15_m44 find @m.xint15.xm44.msky130_fd_pr__nfet_01v8_lvt[id] when v(vint)=v(at15)
.meas dc pull15_m52 find @m.xint15.xm52.msky130_fd_pr__nfet_01v8_lvt[id] when v(vint)=v(at15)
.meas dc pull15_m60 find @m.xint15.xm60.msky130_fd_pr__nfet_01v8_lvt[id] when v(vint)=v(at15)
.meas dc pull15_m68 find @m.xint15.xm68.msky130_fd_pr__nfet_01v8_lvt[id] when v(vint)=v(at15)
.meas dc standing_push_ua_band00 param='push0_base*1e6'
.meas dc standing_pull_ua_band00 param='pull0_base*1e6'
.meas dc standing_push_ua_band15 param='(push15_m41+push15_m43+push15_m51+push15_m59+push15_m67)*1e6'
.meas dc standing_pull_ua_band15 param='(pull15_m42+pull15_m44+pull15_m52+pull15_m60+pull15_m68)*1e6'
.meas dc ii_mid_ua_band00 find par('i(vsense0)*1e6') when v(vint)=v(at0)
.meas dc ii_mid_ua_band15 find par('i(vsense15)*1e6') when v(vint)=v(at15)

* the converter's own supply at vmid, without the push current that it delivers into isum
.meas dc supply_all_band00 find par('-i(vddi0)*1e6') when v(vint)=v(at0)
.meas dc supply_all_band15 find par('-i(vddi15)*1e6') when v(vint)=v(at15)
.meas dc supply_ua_band00 param='supply_all_band00-standing_push_ua_band00'
.meas dc supply_ua_band15 param='supply_all_band15-standing_push_ua_band15'

* g_mi 0.1 V below and above vmid, each over +-0.05 V
.meas dc amp0_lowest find i(vring0) when v(vint)=v(lowest0)
.meas dc amp0_lower find i(vring0) when v(vint)=v(lower0)
.meas dc amp0_higher find i(vring0) when v(vint)=v(higher0)
.meas dc amp0_highest find i(vring0) when v(vint)=v(highest0)
.meas dc amp15_lowest find i(vring15) when v(vint)=v(lowest15)
.meas dc amp15_lower find i(vring15) when v(vint)=v(lower15)
.meas dc amp15_higher find i(vring15) when v(vint)=v(higher15)
.meas dc amp15_highest find i(vring15) when v(vint)=v(highest15)
.meas dc g_mi_low_uav_band00 param='(amp0_lower-amp0_lowest)*1e7'
.meas dc g_mi_high_uav_band00 param='(amp0_highest-amp0_higher)*1e7'
.meas dc g_mi_low_uav_band15 param='(amp15_lower-amp15_lowest)*1e7'
.meas dc g_mi_high_uav_band15 param='(amp15_highest-amp15_higher)*1e7'

.control
set num_threads=1
.endc
.end
