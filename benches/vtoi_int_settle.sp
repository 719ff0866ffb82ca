vtoi_int settling after a small vint step near 0.4, 0.85 and 1.3 V, bands 0 and 15, each into a ring diode
.param vdd=1.8

vdd vdd 0 {vdd}
vone one 0 {vdd}
vzero zero 0 0

* 10 mV steps at 100 ns onto 20 pF C_I nodes through 1 kOhm
vstep step 0 pwl(0 0.85 100n 0.85 102n 0.86)
rstep step vint 1k
xci vint 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
vsteplow steplow 0 pwl(0 0.40 100n 0.40 102n 0.41)
rsteplow steplow vintlow 1k
xcilow vintlow 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
vstephigh stephigh 0 pwl(0 1.29 100n 1.29 102n 1.30)
rstephigh stephigh vinthigh 1k
xcihigh vinthigh 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1

* band 0 path near vmid
xbias0 vdd 0 0 vdd cpp0 cpi0 vtp0 vti0 dac0 vref0 vmid0 bias
xdac0 vdd 0 0 zero zero zero zero dac0 isum0 q_vtp0 q_vti0 band_dac
xprop0 vdd 0 vref0 vref0 q_vtp0 isum0 vtoi_prop
xint0 vdd 0 vint vmid0 zero zero zero zero vti0 q_vti0 isum0 vtoi_int
vring0 isum0 ring0 0
xload0 ring0 ring0 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
rcpp0 cpp0 0 70k
rcpi0 cpi0 0 70k
rvtp0 vtp0 0 70k

* band 15 path near vmid
xbias15 vdd 0 0 vdd cpp15 cpi15 vtp15 vti15 dac15 vref15 vmid15 bias
xdac15 vdd 0 0 one one one one dac15 isum15 q_vtp15 q_vti15 band_dac
xprop15 vdd 0 vref15 vref15 q_vtp15 isum15 vtoi_prop
xint15 vdd 0 vint vmid15 one one one one vti15 q_vti15 isum15 vtoi_int
vring15 isum15 ring15 0
xload15 ring15 ring15 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
rcpp15 cpp15 0 70k
rcpi15 cpi15 0 70k
rvtp15 vtp15 0 70k

* band 0 and band 15 paths at the bottom of the range
xbias0l vdd 0 0 vdd cpp0l cpi0l vtp0l vti0l dac0l vref0l vmid0l bias
xdac0l vdd 0 0 zero zero zero zero dac0l isum0l q_vtp0l q_vti0l band_dac
xprop0l vdd 0 vref0l vref0l q_vtp0l isum0l vtoi_prop
xint0l vdd 0 vintlow vmid0l zero zero zero zero vti0l q_vti0l isum0l vtoi_int
xload0l isum0l isum0l 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
rcpp0l cpp0l 0 70k
rcpi0l cpi0l 0 70k
rvtp0l vtp0l 0 70k

xbias15l vdd 0 0 vdd cpp15l cpi15l vtp15l vti15l dac15l vref15l vmid15l bias
xdac15l vdd 0 0 one one one one dac15l isum15l q_vtp15l q_vti15l band_dac
xprop15l vdd 0 vref15l vref15l q_vtp15l isum15l vtoi_prop
xint15l vdd 0 vintlow vmid15l one one one one vti15l q_vti15l isum15l vtoi_int
xload15l isum15l isum15l 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
rcpp15l cpp15l 0 70k
rcpi15l cpi15l 0 70k
rvtp15l vtp15l 0 70k

* band 0 and band 15 paths at the top of the range
xbias0h vdd 0 0 vdd cpp0h cpi0h vtp0h vti0h dac0h vref0h vmid0h bias
xdac0h vdd 0 0 zero zero zero zero dac0h isum0h q_vtp0h q_vti0h band_dac
xprop0h vdd 0 vref0h vref0h q_vtp0h isum0h vtoi_prop
xint0h vdd 0 vinthigh vmid0h zero zero zero zero vti0h q_vti0h isum0h vtoi_int
xload0h isum0h isum0h 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
rcpp0h cpp0h 0 70k
rcpi0h cpi0h 0 70k
rvtp0h vtp0h 0 70k

xbias15h vdd 0 0 vdd cpp15h cpi15h vtp15h vti15h dac15h vref15h vmid15h bias
xdac15h vdd 0 0 one one one one dac15h isum15h q_vtp15h q_vti15h band_dac
xprop15h vdd 0 vref15h vref15h q_vtp15h isum15h vtoi_prop
xint15h vdd 0 vinthigh vmid15h one one one one vti15h q_vti15h isum15h vtoi_int
xload15h isum15h isum15h 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
rcpp15h cpp15h 0 70k
rcpi15h cpi15h 0 70k
rvtp15h vtp15h 0 70k

.option method=trap
.tran 0.2n 1u 0 0.5n
.save v(vint) v(vintlow) v(vinthigh) i(vring0) i(vring15)
.save v(xint0.force) v(xint0.forcemid) v(xint15.force) v(xint15.forcemid)
.save v(xint0l.force) v(xint0l.forcemid) v(xint15l.force) v(xint15l.forcemid)
.save v(xint0h.force) v(xint0h.forcemid) v(xint15h.force) v(xint15h.forcemid)

* swing of the force nodes over the last 200 ns
.meas tran pp_force_band00 pp v(xint0.force) from=800n to=1u
.meas tran pp_forcemid_band00 pp v(xint0.forcemid) from=800n to=1u
.meas tran pp_force_band15 pp v(xint15.force) from=800n to=1u
.meas tran pp_forcemid_band15 pp v(xint15.forcemid) from=800n to=1u
.meas tran pp_force_low_band00 pp v(xint0l.force) from=800n to=1u
.meas tran pp_forcemid_low_band00 pp v(xint0l.forcemid) from=800n to=1u
.meas tran pp_force_low_band15 pp v(xint15l.force) from=800n to=1u
.meas tran pp_forcemid_low_band15 pp v(xint15l.forcemid) from=800n to=1u
.meas tran pp_force_high_band00 pp v(xint0h.force) from=800n to=1u
.meas tran pp_forcemid_high_band00 pp v(xint0h.forcemid) from=800n to=1u
.meas tran pp_force_high_band15 pp v(xint15h.force) from=800n to=1u
.meas tran pp_forcemid_high_band15 pp v(xint15h.forcemid) from=800n to=1u
.meas tran swing_mid param='max(max(pp_force_band00, pp_forcemid_band00), max(pp_force_band15, pp_forcemid_band15))'
.meas tran swing_low param='max(max(pp_force_low_band00, pp_forcemid_low_band00), max(pp_force_low_band15, pp_forcemid_low_band15))'
.meas tran swing_high param='max(max(pp_force_high_band00, pp_forcemid_high_band00), max(pp_force_high_band15, pp_forcemid_high_band15))'
.meas tran swing_mv param='max(max(swing_mid, swing_low), swing_high)*1e3'

* tail current ripple and force error at the end
.meas tran ripple_ua_band00 pp par('i(vring0)*1e6') from=800n to=1u
.meas tran ripple_ua_band15 pp par('i(vring15)*1e6') from=800n to=1u
.meas tran error_mv_band00 find par('(v(xint0.force)-v(vint))*1e3') at=1u
.meas tran error_mv_band15 find par('(v(xint15.force)-v(vint))*1e3') at=1u
.meas tran error_mv_low_band15 find par('(v(xint15l.force)-v(vintlow))*1e3') at=1u
.meas tran error_mv_high_band15 find par('(v(xint15h.force)-v(vinthigh))*1e3') at=1u
.end
