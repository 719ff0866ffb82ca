* pfd_step: phase-frequency detector reset pulse, pulse guard and output skew
.param vdd=1.8
.option method=trap

vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vground vss 0 0

* ref and div through kit clock buffers
vref ref_source 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
vdiv div_source 0 pwl(0 0
+ 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0
+ 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0
+ 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0
+ 67n 0 67.1n {vdd} 77n {vdd} 77.1n 0
+ 87n 0 87.1n {vdd} 97n {vdd} 97.1n 0
+ 105n 0 105.1n {vdd} 115n {vdd} 115.1n 0
+ 125n 0 125.1n {vdd} 135n {vdd} 135.1n 0
+ 145.3n 0 145.4n {vdd} 155.3n {vdd} 155.4n 0
+ 165n 0 165.1n {vdd} 175n {vdd} 175.1n 0
+ 265n 0 265.1n {vdd} 275n {vdd} 275.1n 0
+ 285n 0 285.1n {vdd} 295n {vdd} 295.1n 0
+ 305n 0 305.1n {vdd} 315n {vdd} 315.1n 0
+ 325n 0 325.1n {vdd} 335n {vdd} 335.1n 0
+ 347n 0 347.1n {vdd} 357n {vdd} 357.1n 0)
xbuffer_ref ref_source vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_4
xbuffer_div div_source vss vss vdd vdd div sky130_fd_sc_hd__clkbuf_4

* controls
ven en_source 0 pwl(0 0 2n 0 2.1n {vdd} 338n {vdd} 338.1n 0)
vguard_en guard_en_source 0 pwl(0 0 100n 0 100.1n {vdd})
vguard_clr guard_clr_source 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 295n 0 295.1n {vdd} 297n {vdd} 297.1n 0)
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

.tran 2p 360n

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

* guard armed, ref 0.3 ns early
.meas tran ordinary_pulse trig v(up) val={vdd/2} td=140n rise=1 targ v(up) val={vdd/2} td=140n fall=1
.meas tran ordinary_pulse_ns param='ordinary_pulse*1e9'
.meas tran ordinary_guard_v max v(guard) from=140n to=184n

* div stops after 165 ns
.meas tran guard_pulse trig v(up) val={vdd/2} td=180n rise=1 targ v(up) val={vdd/2} td=180n fall=1
.meas tran guard_pulse_ns param='guard_pulse*1e9'
.meas tran tripped_guard_v min v(guard) from=190n to=294n
.meas tran tripped_up_v max v(up) from=190n to=294n
.meas tran tripped_dn_v max v(dn) from=190n to=294n

* guard_clr at 295 ns, div back in phase
.meas tran released_guard_v max v(guard) from=300n to=337n
.meas tran released_pulse trig v(up) val={vdd/2} td=300n rise=1 targ v(up) val={vdd/2} td=300n fall=1
.meas tran released_pulse_ps param='released_pulse*1e12'

* en low from 338 ns, ref 2 ns early
.meas tran disabled_up_v max v(up) from=340n to=360n

.meas tran supply_current avg i(vdut) from=5n to=65n
.meas tran power_uw param='-supply_current*vdd*1e6'

.control
set num_threads=1
.endc
.end
