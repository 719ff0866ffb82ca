vtoi_int DC transfer into an isum diode
.param vdd=1.8

vdd vdd 0 {vdd}
vint vint 0 0.85
vhold hold 0 0.85
iref1 vdd iref1 10u
iref2 vdd iref2 10u
iref3 vdd iref3 10u

* swept converter into the ring diode
x1 vdd 0 vint iref1 ii vtoi_int
vsense ii isum 0
xload isum isum 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

* isum node held at 0.6 V and 1.0 V
x2 vdd 0 hold iref2 ii_low vtoi_int
vlow ii_low 0 0.6
x3 vdd 0 hold iref3 ii_high vtoi_int
vhigh ii_high 0 1.0

.option method=trap
.dc vint 0.3 1.4 0.01

* transfer
.meas dc amp_0p40 find i(vsense) at=0.4
.meas dc amp_0p45 find i(vsense) at=0.45
.meas dc amp_0p80 find i(vsense) at=0.8
.meas dc amp_0p85 find i(vsense) at=0.85
.meas dc amp_0p90 find i(vsense) at=0.9
.meas dc amp_1p25 find i(vsense) at=1.25
.meas dc amp_1p30 find i(vsense) at=1.3
.meas dc ii_ua_0p40 param='amp_0p40*1e6'
.meas dc ii_ua_0p85 param='amp_0p85*1e6'
.meas dc ii_ua_1p30 param='amp_1p30*1e6'
.meas dc g_mi_uav param='(amp_0p90-amp_0p80)*1e7'
.meas dc g_ratio_low param='(amp_0p45-amp_0p40)*2e7/g_mi_uav'
.meas dc g_ratio_high param='(amp_1p30-amp_1p25)*2e7/g_mi_uav'

* endpoint-line error over 0.4 to 1.3 V
.meas dc amp_0p55 find i(vsense) at=0.55
.meas dc amp_0p70 find i(vsense) at=0.7
.meas dc amp_1p00 find i(vsense) at=1.0
.meas dc amp_1p15 find i(vsense) at=1.15
.meas dc error_0p55 param='abs(amp_0p55-amp_0p40-(amp_1p30-amp_0p40)*0.15/0.9)'
.meas dc error_0p70 param='abs(amp_0p70-amp_0p40-(amp_1p30-amp_0p40)*0.30/0.9)'
.meas dc error_0p85 param='abs(amp_0p85-amp_0p40-(amp_1p30-amp_0p40)*0.45/0.9)'
.meas dc error_1p00 param='abs(amp_1p00-amp_0p40-(amp_1p30-amp_0p40)*0.60/0.9)'
.meas dc error_1p15 param='abs(amp_1p15-amp_0p40-(amp_1p30-amp_0p40)*0.75/0.9)'
.meas dc linearity_pct param='100*max(max(max(error_0p55,error_0p70),max(error_1p00,error_1p15)),error_0p85)/(amp_1p30-amp_0p40)'

* isum node from 0.6 V to 1.0 V
.meas dc amp_isum_0p6 find i(vlow) at=0.85
.meas dc amp_isum_1p0 find i(vhigh) at=0.85
.meas dc isum_shift_pct param='100*(amp_isum_0p6-amp_isum_1p0)/amp_isum_0p6'

.control
set num_threads=1
.endc
.end
