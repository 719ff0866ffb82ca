vtoi_int settling after a small vint step, bands 0 and 15, each into a ring diode
.param vdd=1.8

vdd vdd 0 {vdd}
vone one 0 {vdd}
vzero zero 0 0

* 10 mV step at 100 ns onto the 20 pF C_I node through 1 kOhm
vstep step 0 pwl(0 0.85 100n 0.85 102n 0.86)
rstep step vint 1k
xci vint 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1

* band 0 path
xbias0 vdd 0 0 vdd cpp0 cpi0 vtp0 vti0 dac0 vref0 vmid0 bias
xdac0 vdd 0 0 zero zero zero zero dac0 isum0 q_vtp0 q_vti0 band_dac
xprop0 vdd 0 vref0 vref0 q_vtp0 isum0 vtoi_prop
xint0 vdd 0 vint vmid0 zero zero zero zero vti0 q_vti0 isum0 vtoi_int
vring0 isum0 ring0 0
xload0 ring0 ring0 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
rcpp0 cpp0 0 70k
rcpi0 cpi0 0 70k
rvtp0 vtp0 0 70k

* band 15 path
xbias15 vdd 0 0 vdd cpp15 cpi15 vtp15 vti15 dac15 vref15 vmid15 bias
xdac15 vdd 0 0 one one one one dac15 isum15 q_vtp15 q_vti15 band_dac
xprop15 vdd 0 vref15 vref15 q_vtp15 isum15 vtoi_prop
xint15 vdd 0 vint vmid15 one one one one vti15 q_vti15 isum15 vtoi_int
vring15 isum15 ring15 0
xload15 ring15 ring15 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
rcpp15 cpp15 0 70k
rcpi15 cpi15 0 70k
rvtp15 vtp15 0 70k

.option method=trap
.tran 0.2n 1u 0 0.5n
.save v(vint) v(xint0.force) v(xint0.forcemid) v(xint15.force) v(xint15.forcemid) i(vring0) i(vring15)

* swing of the force nodes over the last 200 ns
.meas tran pp_force_band00 pp v(xint0.force) from=800n to=1u
.meas tran pp_forcemid_band00 pp v(xint0.forcemid) from=800n to=1u
.meas tran pp_force_band15 pp v(xint15.force) from=800n to=1u
.meas tran pp_forcemid_band15 pp v(xint15.forcemid) from=800n to=1u
.meas tran swing_mv param='max(max(pp_force_band00, pp_forcemid_band00), max(pp_force_band15, pp_forcemid_band15))*1e3'

* tail current ripple and force error at the end
.meas tran ripple_ua_band00 pp par('i(vring0)*1e6') from=800n to=1u
.meas tran ripple_ua_band15 pp par('i(vring15)*1e6') from=800n to=1u
.meas tran error_mv_band00 find par('(v(xint0.force)-v(vint))*1e3') at=1u
.meas tran error_mv_band15 find par('(v(xint15.force)-v(vint))*1e3') at=1u
.end
