* pfd_step: phase-frequency detector reset pulse, pulse guard and output skew
.param vdd=1.8
.option method=trap

vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vground vss 0 0

* ref and div through kit clock buffers, one 20 ns cycle per case
vref ref_source 0 pwl(0 0
+ 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0
+ 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0
+ 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0
+ 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0
+ 85n 0 85.1n {vdd} 95n {vdd} 95.1n 0
+ 105n 0 105.1n {vdd} 115n {vdd} 115.1n 0
+ 125n 0 125.1n {vdd} 135n {vdd} 135.1n 0
+ 145n 0 145.1n {vdd} 155n {vdd} 155.1n 0
+ 165.1n 0 165.2n {vdd} 175.1n {vdd} 175.2n 0
+ 185n 0 185.1n {vdd} 195n {vdd} 195.1n 0
+ 205n 0 205.1n {vdd} 215n {vdd} 215.1n 0
+ 225n 0 225.1n {vdd} 235n {vdd} 235.1n 0
+ 245n 0 245.1n {vdd} 255n {vdd} 255.1n 0
+ 265n 0 265.1n {vdd} 275n {vdd} 275.1n 0
+ 285n 0 285.1n {vdd} 295n {vdd} 295.1n 0
+ 305n 0 305.1n {vdd} 315n {vdd} 315.1n 0
+ 325n 0 325.1n {vdd} 335n {vdd} 335.1n 0
+ 345n 0 345.1n {vdd} 355n {vdd} 355.1n 0
+ 365n 0 365.1n {vdd} 375n {vdd} 375.1n 0
+ 385n 0 385.1n {vdd} 395n {vdd} 395.1n 0
+ 405n 0 405.1n {vdd} 415n {vdd} 415.1n 0
+ 425n 0 425.1n {vdd} 435n {vdd} 435.1n 0
+ 465n 0 465.1n {vdd} 475n {vdd} 475.1n 0
+ 485n 0 485.1n {vdd} 495n {vdd} 495.1n 0)
vdiv div_source 0 pwl(0 0
+ 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0
+ 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0
+ 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0
+ 67n 0 67.1n {vdd} 77n {vdd} 77.1n 0
+ 87n 0 87.1n {vdd} 97n {vdd} 97.1n 0
+ 105n 0 105.1n {vdd} 115n {vdd} 115.1n 0
+ 125n 0 125.1n {vdd} 135n {vdd} 135.1n 0
+ 145.1n 0 145.2n {vdd} 155.1n {vdd} 155.2n 0
+ 165n 0 165.1n {vdd} 175n {vdd} 175.1n 0
+ 185n 0 185.1n {vdd} 195n {vdd} 195.1n 0
+ 205.15n 0 205.25n {vdd} 215.15n {vdd} 215.25n 0
+ 225.2n 0 225.3n {vdd} 235.2n {vdd} 235.3n 0
+ 245.25n 0 245.35n {vdd} 255.25n {vdd} 255.35n 0
+ 265.3n 0 265.4n {vdd} 275.3n {vdd} 275.4n 0
+ 285.35n 0 285.45n {vdd} 295.35n {vdd} 295.45n 0
+ 305.4n 0 305.5n {vdd} 315.4n {vdd} 315.5n 0
+ 325.45n 0 325.55n {vdd} 335.45n {vdd} 335.55n 0
+ 345.5n 0 345.6n {vdd} 355.5n {vdd} 355.6n 0
+ 365.55n 0 365.65n {vdd} 375.55n {vdd} 375.65n 0
+ 405n 0 405.1n {vdd} 415n {vdd} 415.1n 0
+ 425n 0 425.1n {vdd} 435n {vdd} 435.1n 0
+ 445n 0 445.1n {vdd} 455n {vdd} 455.1n 0
+ 465n 0 465.1n {vdd} 475n {vdd} 475.1n 0
+ 487n 0 487.1n {vdd} 497n {vdd} 497.1n 0)
xbuffer_ref ref_source vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_4
xbuffer_div div_source vss vss vdd vdd div sky130_fd_sc_hd__clkbuf_4

* controls
ven en_source 0 pwl(0 0 2n 0 2.1n {vdd} 478n {vdd} 478.1n 0)
vguard_en guard_en_source 0 pwl(0 0 100n 0 100.1n {vdd})
vguard_clr guard_clr_source 0 pwl(0 {vdd} 3n {vdd} 3.1n 0
+ 212n 0 212.1n {vdd} 214n {vdd} 214.1n 0
+ 232n 0 232.1n {vdd} 234n {vdd} 234.1n 0
+ 252n 0 252.1n {vdd} 254n {vdd} 254.1n 0
+ 272n 0 272.1n {vdd} 274n {vdd} 274.1n 0
+ 292n 0 292.1n {vdd} 294n {vdd} 294.1n 0
+ 312n 0 312.1n {vdd} 314n {vdd} 314.1n 0
+ 332n 0 332.1n {vdd} 334n {vdd} 334.1n 0
+ 352n 0 352.1n {vdd} 354n {vdd} 354.1n 0
+ 372n 0 372.1n {vdd} 374n {vdd} 374.1n 0
+ 422n 0 422.1n {vdd} 424n {vdd} 424.1n 0
+ 452n 0 452.1n {vdd} 454n {vdd} 454.1n 0)
xbuffer_en en_source vss vss vdd vdd en sky130_fd_sc_hd__buf_1
xbuffer_guard_en guard_en_source vss vss vdd vdd guard_en sky130_fd_sc_hd__buf_1
xbuffer_guard_clr guard_clr_source vss vss vdd vdd guard_clr sky130_fd_sc_hd__buf_1

x1 vdd_dut vss ref div en guard_en guard_clr up upb dn dnb guard pfd

* pump switch gates and the guard input of the controller
cup up 0 20f
cupb upb 0 20f
cdn dn 0 20f
cdnb dnb 0 20f
xload_guard guard vss vss vdd vdd guard_load sky130_fd_sc_hd__inv_1

.tran 2p 505n

* ref and div in phase
.meas tran reset_pulse trig v(up) val={vdd/2} td=40n rise=1 targ v(up) val={vdd/2} td=40n fall=1
.meas tran dn_reset_pulse trig v(dn) val={vdd/2} td=40n rise=1 targ v(dn) val={vdd/2} td=40n fall=1
.meas tran dn_skew_rise trig v(dn) val={vdd/2} td=40n rise=1 targ v(dnb) val={vdd/2} td=40n fall=1
.meas tran dn_skew_fall trig v(dn) val={vdd/2} td=40n fall=1 targ v(dnb) val={vdd/2} td=40n rise=1
.meas tran reset_pulse_ps param='reset_pulse*1e12'
.meas tran dn_reset_pulse_ps param='dn_reset_pulse*1e12'
.meas tran dn_skew_rise_ps param='dn_skew_rise*1e12'
.meas tran dn_skew_fall_ps param='dn_skew_fall*1e12'

* ref 2 ns early, guard disarmed
.meas tran unguarded_pulse trig v(up) val={vdd/2} td=80n rise=1 targ v(up) val={vdd/2} td=80n fall=1
.meas tran up_skew_rise trig v(up) val={vdd/2} td=80n rise=1 targ v(upb) val={vdd/2} td=80n fall=1
.meas tran up_skew_fall trig v(up) val={vdd/2} td=80n fall=1 targ v(upb) val={vdd/2} td=80n rise=1
.meas tran unguarded_pulse_ns param='unguarded_pulse*1e9'
.meas tran up_skew_rise_ps param='up_skew_rise*1e12'
.meas tran up_skew_fall_ps param='up_skew_fall*1e12'

* guard armed from 100 ns, locked error of 0.1 ns either way
.meas tran ordinary_pulse trig v(up) val={vdd/2} td=140n rise=1 targ v(up) val={vdd/2} td=140n fall=1
.meas tran ordinary_pulse_ns param='ordinary_pulse*1e9'
.meas tran ordinary_guard_v max v(guard) from=140n to=164n
.meas tran ordinary_tripped param='ordinary_guard_v > vdd/2'
.meas tran ordinary_dn_pulse trig v(dn) val={vdd/2} td=160n rise=1 targ v(dn) val={vdd/2} td=160n fall=1
.meas tran ordinary_dn_pulse_ns param='ordinary_dn_pulse*1e9'
.meas tran ordinary_dn_guard_v max v(guard) from=160n to=184n
.meas tran ordinary_dn_tripped param='ordinary_dn_guard_v > vdd/2'

* ref early by 0.15 to 0.55 ns, guard_clr after each cycle
.meas tran sweep_pulse_1 trig v(up) val={vdd/2} td=200n rise=1 targ v(up) val={vdd/2} td=200n fall=1
.meas tran sweep_guard_v_1 max v(guard) from=204n to=211n
.meas tran sweep_pulse_2 trig v(up) val={vdd/2} td=220n rise=1 targ v(up) val={vdd/2} td=220n fall=1
.meas tran sweep_guard_v_2 max v(guard) from=224n to=231n
.meas tran sweep_pulse_3 trig v(up) val={vdd/2} td=240n rise=1 targ v(up) val={vdd/2} td=240n fall=1
.meas tran sweep_guard_v_3 max v(guard) from=244n to=251n
.meas tran sweep_pulse_4 trig v(up) val={vdd/2} td=260n rise=1 targ v(up) val={vdd/2} td=260n fall=1
.meas tran sweep_guard_v_4 max v(guard) from=264n to=271n
.meas tran sweep_pulse_5 trig v(up) val={vdd/2} td=280n rise=1 targ v(up) val={vdd/2} td=280n fall=1
.meas tran sweep_guard_v_5 max v(guard) from=284n to=291n
.meas tran sweep_pulse_6 trig v(up) val={vdd/2} td=300n rise=1 targ v(up) val={vdd/2} td=300n fall=1
.meas tran sweep_guard_v_6 max v(guard) from=304n to=311n
.meas tran sweep_pulse_7 trig v(up) val={vdd/2} td=320n rise=1 targ v(up) val={vdd/2} td=320n fall=1
.meas tran sweep_guard_v_7 max v(guard) from=324n to=331n
.meas tran sweep_pulse_8 trig v(up) val={vdd/2} td=340n rise=1 targ v(up) val={vdd/2} td=340n fall=1
.meas tran sweep_guard_v_8 max v(guard) from=344n to=351n
.meas tran sweep_pulse_9 trig v(up) val={vdd/2} td=360n rise=1 targ v(up) val={vdd/2} td=360n fall=1
.meas tran sweep_guard_v_9 max v(guard) from=364n to=371n
.meas tran guard_pass_ns param='max(max(max(max(max(max(max(max(sweep_pulse_1*(sweep_guard_v_1 < vdd/2), sweep_pulse_2*(sweep_guard_v_2 < vdd/2)), sweep_pulse_3*(sweep_guard_v_3 < vdd/2)), sweep_pulse_4*(sweep_guard_v_4 < vdd/2)), sweep_pulse_5*(sweep_guard_v_5 < vdd/2)), sweep_pulse_6*(sweep_guard_v_6 < vdd/2)), sweep_pulse_7*(sweep_guard_v_7 < vdd/2)), sweep_pulse_8*(sweep_guard_v_8 < vdd/2)), sweep_pulse_9*(sweep_guard_v_9 < vdd/2))*1e9'

* div stops at 385 ns
.meas tran guard_pulse trig v(up) val={vdd/2} td=380n rise=1 targ v(up) val={vdd/2} td=380n fall=1
.meas tran guard_pulse_ns param='guard_pulse*1e9'
.meas tran tripped_guard_v min v(guard) from=390n to=421n
.meas tran tripped_up_v max v(up) from=390n to=421n
.meas tran tripped_dn_v max v(dn) from=390n to=421n

* guard_clr at 422 ns, ref and div in phase
.meas tran released_guard_v max v(guard) from=426n to=444n
.meas tran released_pulse trig v(up) val={vdd/2} td=420n rise=1 targ v(up) val={vdd/2} td=420n fall=1
.meas tran released_pulse_ps param='released_pulse*1e12'

* ref stops at 445 ns
.meas tran guard_dn_pulse trig v(dn) val={vdd/2} td=440n rise=1 targ v(dn) val={vdd/2} td=440n fall=1
.meas tran guard_dn_pulse_ns param='guard_dn_pulse*1e9'
.meas tran dn_tripped_guard_v min v(guard) from=448n to=451n

* en low from 478 ns, ref 2 ns early
.meas tran disabled_up_v max v(up) from=480n to=505n

.meas tran supply_current avg i(vdut) from=5n to=65n
.meas tran power_uw param='-supply_current*vdd*1e6'

.control
set num_threads=1
.endc
.end
