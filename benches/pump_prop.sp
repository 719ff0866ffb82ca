* pump_prop: proportional pump currents, matching and vp pulses

.param vdd=1.8
.option method=trap

* supplies and levels
vvdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* bias block model: source, 1 kOhm and 5 pF
vrefsource refsource 0 0.85
rref refsource vref 1k
cref vref 0 5p

* pulse events at code 14: UP leads DN by 25 ps, then by 1 ns, with a 200 ps overlap as from the PFD
vupin upin 0 pwl(0 0 10n 0 10.02n {vdd} 10.225n {vdd} 10.245n 0 90n 0 90.02n {vdd} 91.2n {vdd} 91.22n 0)
vupbin upbin 0 pwl(0 {vdd} 10n {vdd} 10.02n 0 10.225n 0 10.245n {vdd} 90n {vdd} 90.02n 0 91.2n 0 91.22n {vdd})
vdnin dnin 0 pwl(0 0 10.025n 0 10.045n {vdd} 10.225n {vdd} 10.245n 0 91n 0 91.02n {vdd} 91.2n {vdd} 91.22n 0)
vdnbin dnbin 0 pwl(0 {vdd} 10.025n {vdd} 10.045n 0 10.225n 0 10.245n {vdd} 91n {vdd} 91.02n 0 91.2n 0 91.22n {vdd})
xbufup upin 0 0 vdd vdd up sky130_fd_sc_hd__clkbuf_4
xbufupb upbin 0 0 vdd vdd upb sky130_fd_sc_hd__clkbuf_4
xbufdn dnin 0 0 vdd vdd dn sky130_fd_sc_hd__clkbuf_4
xbufdnb dnbin 0 0 vdd vdd dnb sky130_fd_sc_hd__clkbuf_4
ibiaspulse vdd irefpulse 10u
xpulse vdd 0 up upb dn dnb low high high high low irefpulse vref vp cp_prop
ibiasload vdd irefload 10u
xload vdd 0 vp vref irefload isum vtoi_prop
* copy of R_P, to turn the vp area into charge
vrpcopy rpcopy 0 1
xrpcopy rpcopy 0 0 sky130_fd_pr__res_high_po W=0.69 L=20.2 mult=1 m=1

xtail isum isum 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* static switch levels through kit buffers
xbufon high 0 0 vdd vdd on sky130_fd_sc_hd__clkbuf_4
xbufoff low 0 0 vdd vdd off sky130_fd_sc_hd__clkbuf_4

* static copies: vp held at vref plus a staircase (-0.3, 0, +0.3 V), against a stiff vref
* The staircase runs in the transient because ngspice runs only one analysis in batch mode.
vrefstatic refstatic 0 0.85
vsweep sweep 0 pwl(0 -0.3 40n -0.3 41n 0 80n 0 81n 0.3)
* code 1
ibiasup01 vdd irefup01 10u
vholdup01 vpup01 sweep 0.85
xup01 vdd 0 on off off on low low low low high irefup01 refstatic vpup01 cp_prop
ibiasdn01 vdd irefdn01 10u
vholddn01 vpdn01 sweep 0.85
xdn01 vdd 0 off on on off low low low low high irefdn01 refstatic vpdn01 cp_prop
ibiasidle01 vdd irefidle01 10u
vholdidle01 vpidle01 sweep 0.85
xidle01 vdd 0 off on off on low low low low high irefidle01 refstatic vpidle01 cp_prop

* code 14
ibiasup14 vdd irefup14 10u
vholdup14 vpup14 sweep 0.85
xup14 vdd 0 on off off on low high high high low irefup14 refstatic vpup14 cp_prop
ibiasdn14 vdd irefdn14 10u
vholddn14 vpdn14 sweep 0.85
xdn14 vdd 0 off on on off low high high high low irefdn14 refstatic vpdn14 cp_prop
ibiasidle14 vdd irefidle14 10u
vholdidle14 vpidle14 sweep 0.85
xidle14 vdd 0 off on off on low high high high low irefidle14 refstatic vpidle14 cp_prop

* code 31
ibiasup31 vdd irefup31 10u
vholdup31 vpup31 sweep 0.85
xup31 vdd 0 on off off on high high high high high irefup31 refstatic vpup31 cp_prop
ibiasdn31 vdd irefdn31 10u
vholddn31 vpdn31 sweep 0.85
xdn31 vdd 0 off on on off high high high high high irefdn31 refstatic vpdn31 cp_prop
ibiasidle31 vdd irefidle31 10u
vholdidle31 vpidle31 sweep 0.85
xidle31 vdd 0 off on off on high high high high high irefidle31 refstatic vpidle31 cp_prop

.tran 5p 170n

* code 1
.meas tran up01_raw find par('(i(vholdup01)-i(vholdidle01))*1e6') at=78n
.meas tran dn01_raw find par('(i(vholdidle01)-i(vholddn01))*1e6') at=78n
.meas tran up01_low_raw find par('(i(vholdup01)-i(vholdidle01))*1e6') at=38n
.meas tran dn01_low_raw find par('(i(vholdidle01)-i(vholddn01))*1e6') at=38n
.meas tran up01_high_raw find par('(i(vholdup01)-i(vholdidle01))*1e6') at=168n
.meas tran dn01_high_raw find par('(i(vholdidle01)-i(vholddn01))*1e6') at=168n
.meas tran i_up_ua_code01 param='up01_raw'
.meas tran i_dn_ua_code01 param='dn01_raw'
.meas tran mismatch_pct_code01 param='200*(up01_raw-dn01_raw)/(up01_raw+dn01_raw)'
.meas tran mismatch_pct_code01_low param='200*(up01_low_raw-dn01_low_raw)/(up01_low_raw+dn01_low_raw)'
.meas tran mismatch_pct_code01_high param='200*(up01_high_raw-dn01_high_raw)/(up01_high_raw+dn01_high_raw)'

* code 14
.meas tran up14_raw find par('(i(vholdup14)-i(vholdidle14))*1e6') at=78n
.meas tran dn14_raw find par('(i(vholdidle14)-i(vholddn14))*1e6') at=78n
.meas tran up14_low_raw find par('(i(vholdup14)-i(vholdidle14))*1e6') at=38n
.meas tran dn14_low_raw find par('(i(vholdidle14)-i(vholddn14))*1e6') at=38n
.meas tran up14_high_raw find par('(i(vholdup14)-i(vholdidle14))*1e6') at=168n
.meas tran dn14_high_raw find par('(i(vholdidle14)-i(vholddn14))*1e6') at=168n
.meas tran i_up_ua_code14 param='up14_raw'
.meas tran i_dn_ua_code14 param='dn14_raw'
.meas tran mismatch_pct_code14 param='200*(up14_raw-dn14_raw)/(up14_raw+dn14_raw)'
.meas tran mismatch_pct_code14_low param='200*(up14_low_raw-dn14_low_raw)/(up14_low_raw+dn14_low_raw)'
.meas tran mismatch_pct_code14_high param='200*(up14_high_raw-dn14_high_raw)/(up14_high_raw+dn14_high_raw)'

* code 31
.meas tran up31_raw find par('(i(vholdup31)-i(vholdidle31))*1e6') at=78n
.meas tran dn31_raw find par('(i(vholdidle31)-i(vholddn31))*1e6') at=78n
.meas tran up31_low_raw find par('(i(vholdup31)-i(vholdidle31))*1e6') at=38n
.meas tran dn31_low_raw find par('(i(vholdidle31)-i(vholddn31))*1e6') at=38n
.meas tran up31_high_raw find par('(i(vholdup31)-i(vholdidle31))*1e6') at=168n
.meas tran dn31_high_raw find par('(i(vholdidle31)-i(vholddn31))*1e6') at=168n
.meas tran i_up_ua_code31 param='up31_raw'
.meas tran i_dn_ua_code31 param='dn31_raw'
.meas tran mismatch_pct_code31 param='200*(up31_raw-dn31_raw)/(up31_raw+dn31_raw)'
.meas tran mismatch_pct_code31_low param='200*(up31_low_raw-dn31_low_raw)/(up31_low_raw+dn31_low_raw)'
.meas tran mismatch_pct_code31_high param='200*(up31_high_raw-dn31_high_raw)/(up31_high_raw+dn31_high_raw)'

* vp pulses
.meas tran rp_current find i(vrpcopy) at=1n
.meas tran vp_before find par('v(vp)-v(vref)') at=9n
.meas tran vp_peak_25ps max par('v(vp)-v(vref)') from=9n to=80n
.meas tran vp_pulse_mv_25ps param='(vp_peak_25ps-vp_before)*1e3'
.meas tran vp_area_25ps integ par('v(vp)-v(vref)') from=10n to=80n
.meas tran q_fc_25ps param='(vp_area_25ps-vp_before*70n)*(-rp_current)*1e15'
.meas tran vp_before_1ns find par('v(vp)-v(vref)') at=89n
.meas tran vp_peak_1ns max par('v(vp)-v(vref)') from=89n to=170n
.meas tran vp_pulse_mv_1ns param='(vp_peak_1ns-vp_before_1ns)*1e3'
.meas tran vp_area_1ns integ par('v(vp)-v(vref)') from=90n to=170n
.meas tran q_fc_1ns param='(vp_area_1ns-vp_before_1ns*80n)*(-rp_current)*1e15'
.meas tran vref_shift_mv max par('abs(v(vref)-0.85)*1e3') from=1n to=170n

.control
set num_threads=1
.endc

.end
