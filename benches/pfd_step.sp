* pfd_step: phase-frequency detector reset pulse, pulse guard thresholds and slip
.param vdd=1.8
.option method=trap

vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vground vss 0 0

* ref runs at 50 MHz with edges left out at 365, 465 and 485 ns
vref ref_source 0 pwl(0 0
+ 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0
+ 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0
+ 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0
+ 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0
+ 85n 0 85.1n {vdd} 95n {vdd} 95.1n 0
+ 105n 0 105.1n {vdd} 115n {vdd} 115.1n 0
+ 125n 0 125.1n {vdd} 135n {vdd} 135.1n 0
+ 145n 0 145.1n {vdd} 155n {vdd} 155.1n 0
+ 165n 0 165.1n {vdd} 175n {vdd} 175.1n 0
+ 185n 0 185.1n {vdd} 195n {vdd} 195.1n 0
+ 205n 0 205.1n {vdd} 215n {vdd} 215.1n 0
+ 225n 0 225.1n {vdd} 235n {vdd} 235.1n 0
+ 245n 0 245.1n {vdd} 255n {vdd} 255.1n 0
+ 265n 0 265.1n {vdd} 275n {vdd} 275.1n 0
+ 285n 0 285.1n {vdd} 295n {vdd} 295.1n 0
+ 305n 0 305.1n {vdd} 315n {vdd} 315.1n 0
+ 325n 0 325.1n {vdd} 335n {vdd} 335.1n 0
+ 345n 0 345.1n {vdd} 355n {vdd} 355.1n 0
+ 385n 0 385.1n {vdd} 395n {vdd} 395.1n 0
+ 405n 0 405.1n {vdd} 415n {vdd} 415.1n 0
+ 425n 0 425.1n {vdd} 435n {vdd} 435.1n 0
+ 445n 0 445.1n {vdd} 455n {vdd} 455.1n 0)

* div carries the phase error of each case, since the thresholds follow the ref period
vdiv div_source 0 pwl(0 0
+ 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0
+ 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0
+ 45n 0 45.1n {vdd} 50n {vdd} 50.1n 0
+ 67n 0 67.1n {vdd} 72n {vdd} 72.1n 0
+ 87n 0 87.1n {vdd} 92n {vdd} 92.1n 0
+ 105n 0 105.1n {vdd} 110n {vdd} 110.1n 0
+ 125.1n 0 125.2n {vdd} 130.1n {vdd} 130.2n 0
+ 144.9n 0 145n {vdd} 149.9n {vdd} 150n 0
+ 169n 0 169.1n {vdd} 174n {vdd} 174.1n 0
+ 181n 0 181.1n {vdd} 186n {vdd} 186.1n 0
+ 225n 0 225.1n {vdd} 230n {vdd} 230.1n 0
+ 251n 0 251.1n {vdd} 256n {vdd} 256.1n 0
+ 259n 0 259.1n {vdd} 264n {vdd} 264.1n 0
+ 325n 0 325.1n {vdd} 330n {vdd} 330.1n 0
+ 345n 0 345.1n {vdd} 350n {vdd} 350.1n 0
+ 365n 0 365.1n {vdd} 370n {vdd} 370.1n 0
+ 385n 0 385.1n {vdd} 390n {vdd} 390.1n 0
+ 407n 0 407.1n {vdd} 412n {vdd} 412.1n 0
+ 425n 0 425.1n {vdd} 430n {vdd} 430.1n 0
+ 445n 0 445.1n {vdd} 450n {vdd} 450.1n 0
+ 465n 0 465.1n {vdd} 470n {vdd} 470.1n 0
+ 485n 0 485.1n {vdd} 490n {vdd} 490.1n 0)
xbuffer_ref ref_source vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_4
xbuffer_div div_source vss vss vdd vdd div sky130_fd_sc_hd__clkbuf_4

* controls
ven en_source 0 pwl(0 0 2n 0 2.1n {vdd} 395n {vdd} 395.1n 0 415n 0 415.1n {vdd})
vguard_en guard_en_source 0 pwl(0 0 95n 0 95.1n {vdd} 232n {vdd} 232.1n 0
+ 332n 0 332.1n {vdd} 415n {vdd} 415.1n 0)
vguard_clr guard_clr_source 0 pwl(0 {vdd} 3n {vdd} 3.1n 0
+ 216n 0 216.1n {vdd} 218n {vdd} 218.1n 0
+ 320n 0 320.1n {vdd} 322n {vdd} 322.1n 0
+ 376n 0 376.1n {vdd} 378n {vdd} 378.1n 0)
xbuffer_en en_source vss vss vdd vdd en sky130_fd_sc_hd__buf_1
xbuffer_guard_en guard_en_source vss vss vdd vdd guard_en sky130_fd_sc_hd__buf_1
xbuffer_guard_clr guard_clr_source vss vss vdd vdd guard_clr sky130_fd_sc_hd__buf_1

x1 vdd_dut vss ref div en guard_en guard_clr up upb dn dnb guard slip pfd

* pump switch gates and the controller inputs
cup up 0 20f
cupb upb 0 20f
cdn dn 0 20f
cdnb dnb 0 20f
xload_guard guard vss vss vdd vdd guard_load sky130_fd_sc_hd__inv_1
xload_slip slip vss vss vdd vdd slip_load sky130_fd_sc_hd__inv_1

.tran 20p 505n

* ref and div in phase
.meas tran reset_pulse trig v(up) val={vdd/2} td=40n rise=1 targ v(up) val={vdd/2} td=40n fall=1
.meas tran dn_reset_pulse trig v(dn) val={vdd/2} td=40n rise=1 targ v(dn) val={vdd/2} td=40n fall=1
.meas tran dn_skew_rise trig v(dn) val={vdd/2} td=40n rise=1 targ v(dnb) val={vdd/2} td=40n fall=1
.meas tran dn_skew_fall trig v(dn) val={vdd/2} td=40n fall=1 targ v(dnb) val={vdd/2} td=40n rise=1
.meas tran reset_pulse_ps param='reset_pulse*1e12'
.meas tran dn_reset_pulse_ps param='dn_reset_pulse*1e12'
.meas tran dn_skew_rise_ps param='dn_skew_rise*1e12'
.meas tran dn_skew_fall_ps param='dn_skew_fall*1e12'

* div 2 ns late, guard disarmed
.meas tran unguarded_pulse trig v(up) val={vdd/2} td=80n rise=1 targ v(up) val={vdd/2} td=80n fall=1
.meas tran up_skew_rise trig v(up) val={vdd/2} td=80n rise=1 targ v(upb) val={vdd/2} td=80n fall=1
.meas tran up_skew_fall trig v(up) val={vdd/2} td=80n fall=1 targ v(upb) val={vdd/2} td=80n rise=1
.meas tran unguarded_pulse_ns param='unguarded_pulse*1e9'
.meas tran up_skew_rise_ps param='up_skew_rise*1e12'
.meas tran up_skew_fall_ps param='up_skew_fall*1e12'

* armed from 95 ns, locked error of 0.1 ns either way
.meas tran ordinary_pulse trig v(up) val={vdd/2} td=120n rise=1 targ v(up) val={vdd/2} td=120n fall=1
.meas tran ordinary_pulse_ns param='ordinary_pulse*1e9'
.meas tran ordinary_guard_v max v(guard) from=120n to=143n
.meas tran ordinary_slip_v max v(slip) from=120n to=143n
.meas tran ordinary_tripped param='max(ordinary_guard_v, ordinary_slip_v) > vdd/2'
.meas tran ordinary_dn_pulse trig v(dn) val={vdd/2} td=140n rise=1 targ v(dn) val={vdd/2} td=140n fall=1
.meas tran ordinary_dn_pulse_ns param='ordinary_dn_pulse*1e9'
.meas tran ordinary_dn_guard_v max v(guard) from=143n to=163n
.meas tran ordinary_dn_slip_v max v(slip) from=143n to=163n
.meas tran ordinary_dn_tripped param='max(ordinary_dn_guard_v, ordinary_dn_slip_v) > vdd/2'

* armed, 4 ns error either way
.meas tran quiet_pulse trig v(up) val={vdd/2} td=160n rise=1 targ v(up) val={vdd/2} td=160n fall=1
.meas tran quiet_pulse_ns param='quiet_pulse*1e9'
.meas tran quiet_guard_v max v(guard) from=160n to=179n
.meas tran quiet_slip_v max v(slip) from=160n to=179n
.meas tran quiet_tripped param='quiet_guard_v > vdd/2'
.meas tran quiet_dn_pulse trig v(dn) val={vdd/2} td=179n rise=1 targ v(dn) val={vdd/2} td=179n fall=1
.meas tran quiet_dn_pulse_ns param='quiet_dn_pulse*1e9'
.meas tran quiet_dn_guard_v max v(guard) from=179n to=203n
.meas tran quiet_dn_slip_v max v(slip) from=179n to=203n
.meas tran quiet_dn_tripped param='quiet_dn_guard_v > vdd/2'
.meas tran slip_on_4ns param='max(quiet_slip_v, quiet_dn_slip_v) > vdd/2'

* armed, div stops at 205 ns, guard_clr at 216 ns
.meas tran guard_pulse trig v(up) val={vdd/2} td=200n rise=1 targ v(up) val={vdd/2} td=200n fall=1
.meas tran guard_pulse_ns param='guard_pulse*1e9'
.meas tran tripped_guard_v min v(guard) from=213n to=215n
.meas tran tripped_up_v max v(up) from=213n to=215n
.meas tran tripped_dn_v max v(dn) from=213n to=215n

* disarmed at 232 ns, 6 ns error either way
.meas tran slip_case_pulse trig v(up) val={vdd/2} td=240n rise=1 targ v(up) val={vdd/2} td=240n fall=1
.meas tran slip_case_pulse_ns param='slip_case_pulse*1e9'
.meas tran slip_width trig v(slip) val={vdd/2} td=240n rise=1 targ v(slip) val={vdd/2} td=240n fall=1
.meas tran slip_width_ns param='slip_width*1e9'
.meas tran slip_up_v max v(slip) from=245n to=258n
.meas tran slip_dn_v max v(slip) from=258n to=275n
.meas tran slip_on_6ns param='min(slip_up_v, slip_dn_v) > vdd/2'
.meas tran slip_case_guard_v max v(guard) from=245n to=283n
.meas tran slip_case_tripped param='slip_case_guard_v > vdd/2'

* disarmed, div stops at 285 ns, guard_clr at 320 ns
.meas tran guard_unarmed_pulse trig v(up) val={vdd/2} td=280n rise=1 targ v(up) val={vdd/2} td=280n fall=1
.meas tran guard_unarmed_pulse_ns param='guard_unarmed_pulse*1e9'
.meas tran unarmed_guard_v min v(guard) from=317n to=319n

* armed from 332 ns, ref misses its 365 ns edge, guard_clr at 376 ns
.meas tran guard_dn_pulse trig v(dn) val={vdd/2} td=360n rise=1 targ v(dn) val={vdd/2} td=360n fall=1
.meas tran guard_dn_pulse_ns param='guard_dn_pulse*1e9'
.meas tran dn_tripped_guard_v min v(guard) from=373n to=375n

* in phase after the clear
.meas tran released_guard_v max v(guard) from=380n to=394n
.meas tran released_pulse trig v(up) val={vdd/2} td=380n rise=1 targ v(up) val={vdd/2} td=380n fall=1
.meas tran released_pulse_ps param='released_pulse*1e12'

* en low from 395 to 415 ns, div 2 ns late
.meas tran disabled_up_v max v(up) from=400n to=414n

* disarmed from 415 ns, ref misses its 465 and 485 ns edges
.meas tran guard_unarmed_dn_pulse trig v(dn) val={vdd/2} td=460n rise=1 targ v(dn) val={vdd/2} td=460n fall=1
.meas tran guard_unarmed_dn_pulse_ns param='guard_unarmed_dn_pulse*1e9'

.meas tran supply_current avg i(vdut) from=105n to=125n
.meas tran power_uw param='-supply_current*vdd*1e6'

.control
set num_threads=1
.endc
.end
