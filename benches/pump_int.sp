* pump_int: integral charge pump, tracking currents, hold leakage and hold kick
.param vdd=1.8
.param cint=20p
.option method=trap reltol=1e-5 abstol=1e-14 vntol=1e-7 chgtol=1e-17

* supplies and static levels
vsupply vdd 0 {vdd}
vhigh level_high 0 {vdd}
vlow level_low 0 0
vmid vmid 0 0.85

* code words: 1, 10 and 31
vcode1_0 code1 0 {vdd}
vcode10_1 code10_1 0 {vdd}
vcode10_3 code10_3 0 {vdd}
vcode31 code31 0 {vdd}

* up and dn through kit buffers
xbuf_on level_high 0 0 vdd vdd drive_on sky130_fd_sc_hd__clkbuf_4
xinv_on level_high 0 0 vdd vdd drive_onb sky130_fd_sc_hd__clkinv_4
xbuf_off level_low 0 0 vdd vdd drive_off sky130_fd_sc_hd__clkbuf_4
xinv_off level_low 0 0 vdd vdd drive_offb sky130_fd_sc_hd__clkinv_4
xbuf_hold level_high 0 0 vdd vdd hold_on sky130_fd_sc_hd__clkbuf_4
vstep hold_step 0 pulse(0 {vdd} 3u 200p 200p 1 2)
xbuf_step hold_step 0 0 vdd vdd hold_late sky130_fd_sc_hd__clkbuf_4

* tracking: vint forced through 0 V sources from one stepped level
vtrack track 0 pwl(0 0.4 2.5u 0.4 2.6u 0.85 5u 0.85 5.1u 1.3)
vup1 track up1 0
vdn1 track dn1 0
vup10 track up10 0
vdn10 track dn10 0
vup31 track up31 0
vdn31 track dn31 0
iref_up1 vdd bias_up1 10u
iref_dn1 vdd bias_dn1 10u
iref_up10 vdd bias_up10 10u
iref_dn10 vdd bias_dn10 10u
iref_up31 vdd bias_up31 10u
iref_dn31 vdd bias_dn31 10u
xup1 vdd 0 drive_on drive_onb drive_off drive_offb 0 0 0 0 code1 level_low level_low level_low bias_up1 vmid up1 cp_int
xdn1 vdd 0 drive_off drive_offb drive_on drive_onb 0 0 0 0 code1 level_low level_low level_low bias_dn1 vmid dn1 cp_int
xup10 vdd 0 drive_on drive_onb drive_off drive_offb 0 code10_3 0 code10_1 0 level_low level_low level_low bias_up10 vmid up10 cp_int
xdn10 vdd 0 drive_off drive_offb drive_on drive_onb 0 code10_3 0 code10_1 0 level_low level_low level_low bias_dn10 vmid dn10 cp_int
xup31 vdd 0 drive_on drive_onb drive_off drive_offb code31 code31 code31 code31 code31 level_low level_low level_low bias_up31 vmid up31 cp_int
xdn31 vdd 0 drive_off drive_offb drive_on drive_onb code31 code31 code31 code31 code31 level_low level_low level_low bias_dn31 vmid dn31 cp_int

* hold at three voltages, code 31 for the largest source mismatch
iref_hold_low vdd bias_hold_low 10u
iref_hold_mid vdd bias_hold_mid 10u
iref_hold_high vdd bias_hold_high 10u
xhold_low vdd 0 drive_off drive_offb drive_off drive_offb code31 code31 code31 code31 code31 hold_on level_low level_low bias_hold_low vmid hold_low cp_int
xhold_mid vdd 0 drive_off drive_offb drive_off drive_offb code31 code31 code31 code31 code31 hold_on level_low level_low bias_hold_mid vmid hold_mid cp_int
xhold_high vdd 0 drive_off drive_offb drive_off drive_offb code31 code31 code31 code31 code31 hold_on level_low level_low bias_hold_high vmid hold_high cp_int

* hold rises while tracking, code 31
iref_kick vdd bias_kick 10u
xkick vdd 0 drive_off drive_offb drive_off drive_offb code31 code31 code31 code31 code31 hold_late level_low level_low bias_kick vmid kick cp_int

* vtoi_int input gate on every held node
xload_low 0 hold_low 0 0 sky130_fd_pr__nfet_01v8 L=2 W=10 nf=2 ad=1.45 as=2.9 pd=12.9 ps=25.8 nrd=0.029 nrs=0.029
xload_mid 0 hold_mid 0 0 sky130_fd_pr__nfet_01v8 L=2 W=10 nf=2 ad=1.45 as=2.9 pd=12.9 ps=25.8 nrd=0.029 nrs=0.029
xload_high 0 hold_high 0 0 sky130_fd_pr__nfet_01v8 L=2 W=10 nf=2 ad=1.45 as=2.9 pd=12.9 ps=25.8 nrd=0.029 nrs=0.029
xload_kick 0 kick 0 0 sky130_fd_pr__nfet_01v8 L=2 W=10 nf=2 ad=1.45 as=2.9 pd=12.9 ps=25.8 nrd=0.029 nrs=0.029

* plainly gated pump: the same source and sink turned off at their gates, no switch, no OTA
xplain_low_p plain_low vdd vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=96 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22 nrd=0.003 nrs=0.003
xplain_low_n plain_low 0 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 nrd=0.012 nrs=0.012
xplain_low_c plain_low 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
xplain_mid_p plain_mid vdd vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=96 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22 nrd=0.003 nrs=0.003
xplain_mid_n plain_mid 0 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 nrd=0.012 nrs=0.012
xplain_mid_c plain_mid 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
xplain_high_p plain_high vdd vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=96 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22 nrd=0.003 nrs=0.003
xplain_high_n plain_high 0 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 nrd=0.012 nrs=0.012
xplain_high_c plain_high 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1

.ic v(hold_low)=0.4 v(hold_mid)=0.85 v(hold_high)=1.3 v(kick)=0.85
.ic v(plain_low)=0.4 v(plain_mid)=0.85 v(plain_high)=1.3

.tran 1n 8u

* tracking currents in uA at 0.4, 0.85 and 1.3 V, positive out of vint for up and into vint for dn
.meas tran i_up_ua_c1_0v4 find par('-1e6*i(vup1)') at=2.4u
.meas tran i_up_ua_c1_0v85 find par('-1e6*i(vup1)') at=4.9u
.meas tran i_up_ua_c1_1v3 find par('-1e6*i(vup1)') at=7.9u
.meas tran i_dn_ua_c1_0v4 find par('1e6*i(vdn1)') at=2.4u
.meas tran i_dn_ua_c1_0v85 find par('1e6*i(vdn1)') at=4.9u
.meas tran i_dn_ua_c1_1v3 find par('1e6*i(vdn1)') at=7.9u
.meas tran i_up_ua_c10_0v4 find par('-1e6*i(vup10)') at=2.4u
.meas tran i_up_ua_c10_0v85 find par('-1e6*i(vup10)') at=4.9u
.meas tran i_up_ua_c10_1v3 find par('-1e6*i(vup10)') at=7.9u
.meas tran i_dn_ua_c10_0v4 find par('1e6*i(vdn10)') at=2.4u
.meas tran i_dn_ua_c10_0v85 find par('1e6*i(vdn10)') at=4.9u
.meas tran i_dn_ua_c10_1v3 find par('1e6*i(vdn10)') at=7.9u
.meas tran i_up_ua_c31_0v4 find par('-1e6*i(vup31)') at=2.4u
.meas tran i_up_ua_c31_0v85 find par('-1e6*i(vup31)') at=4.9u
.meas tran i_up_ua_c31_1v3 find par('-1e6*i(vup31)') at=7.9u
.meas tran i_dn_ua_c31_0v4 find par('1e6*i(vdn31)') at=2.4u
.meas tran i_dn_ua_c31_0v85 find par('1e6*i(vdn31)') at=4.9u
.meas tran i_dn_ua_c31_1v3 find par('1e6*i(vdn31)') at=7.9u
.meas tran mismatch_pct_c10_0v4 param='100*(i_up_ua_c10_0v4-i_dn_ua_c10_0v4)/i_dn_ua_c10_0v4'
.meas tran mismatch_pct_c10_0v85 param='100*(i_up_ua_c10_0v85-i_dn_ua_c10_0v85)/i_dn_ua_c10_0v85'
.meas tran mismatch_pct_c10_1v3 param='100*(i_up_ua_c10_1v3-i_dn_ua_c10_1v3)/i_dn_ua_c10_1v3'
.meas tran mismatch_pct_c31_0v4 param='100*(i_up_ua_c31_0v4-i_dn_ua_c31_0v4)/i_dn_ua_c31_0v4'
.meas tran mismatch_pct_c31_0v85 param='100*(i_up_ua_c31_0v85-i_dn_ua_c31_0v85)/i_dn_ua_c31_0v85'
.meas tran mismatch_pct_c31_1v3 param='100*(i_up_ua_c31_1v3-i_dn_ua_c31_1v3)/i_dn_ua_c31_1v3'

* hold leakage from the slope over 2 to 7 us, in nA, positive into vint
.meas tran hold_low_start find v(hold_low) at=2u
.meas tran hold_low_end find v(hold_low) at=7u
.meas tran hold_mid_start find v(hold_mid) at=2u
.meas tran hold_mid_end find v(hold_mid) at=7u
.meas tran hold_high_start find v(hold_high) at=2u
.meas tran hold_high_end find v(hold_high) at=7u
.meas tran leak_na_0v4 param='1e9*cint*(hold_low_end-hold_low_start)/5u'
.meas tran leak_na_vmid param='1e9*cint*(hold_mid_end-hold_mid_start)/5u'
.meas tran leak_na_1v3 param='1e9*cint*(hold_high_end-hold_high_start)/5u'
.meas tran leak_max_na param='max(abs(leak_na_0v4),max(abs(leak_na_vmid),abs(leak_na_1v3)))'
.meas tran hold_common_offset_mv find par('1000*(v(xhold_mid.common)-v(hold_mid))') at=7u

* plainly gated pump over the same window
.meas tran plain_low_start find v(plain_low) at=2u
.meas tran plain_low_end find v(plain_low) at=7u
.meas tran plain_mid_start find v(plain_mid) at=2u
.meas tran plain_mid_end find v(plain_mid) at=7u
.meas tran plain_high_start find v(plain_high) at=2u
.meas tran plain_high_end find v(plain_high) at=7u
.meas tran plain_leak_na_0v4 param='1e9*cint*(plain_low_end-plain_low_start)/5u'
.meas tran plain_leak_na_vmid param='1e9*cint*(plain_mid_end-plain_mid_start)/5u'
.meas tran plain_leak_na_1v3 param='1e9*cint*(plain_high_end-plain_high_start)/5u'
.meas tran plain_leak_max_na param='max(abs(plain_leak_na_0v4),max(abs(plain_leak_na_vmid),abs(plain_leak_na_1v3)))'

* kick when hold rises at 3 us
.meas tran kick_before find v(kick) at=2.95u
.meas tran kick_after find v(kick) at=3.3u
.meas tran kick_mv param='1000*(kick_after-kick_before)'

.control
set num_threads=1
.endc

.end
