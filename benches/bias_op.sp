* bias_op: bias start-up, enable and operating point
.param vdd=1.8

* supplies
vdd vdd 0 pwl(0 0 1u {vdd})
vlogic vdd_logic 0 pwl(0 0 1u {vdd})

* enable through a kit buffer, off from 10 us to 15 us
ven en_in 0 pwl(0 0 1u {vdd} 10u {vdd} 10.01u 0 15u 0 15.01u {vdd})
xen en_in 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_2

x1 vdd 0 0 en iref_cpp iref_cpi iref_vtp iref_vti iref_dac vref vmid bias

* receiver diodes with sense sources
vs_cpp iref_cpp d_cpp 0
xd_cpp d_cpp d_cpp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vs_cpi iref_cpi d_cpi 0
xd_cpi d_cpi d_cpi 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vs_vtp iref_vtp d_vtp 0
xd_vtp d_vtp d_vtp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vs_vti iref_vti d_vti 0
xd_vti d_vti d_vti 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* The dac pin gets a series source after 20 us that walks the pin
* from about 0.3 V to 1.2 V, to read the output resistance.
vs_dac iref_dac m_dac 0
vwalk m_dac d_dac pwl(0 0 20u 0 20.5u -0.45 24u 0.45)
xd_dac d_dac d_dac 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* pump stand-ins, one 40 uA 1 ns pulse each
ikick_ref 0 vref pulse(0 40u 6u 50p 50p 1n 1)
ikick_mid vmid 0 pulse(0 40u 7u 50p 50p 1n 1)

* settling monitor in uA/us
bslope slope 0 v={abs(ddt(i(vs_cpp)))}
rslope slope 0 1meg

* xmu below 0.5 damps the trap ringing that otherwise swamps the slope monitor
.option method=trap xmu=0.45
.tran 2n 24u

* operating point
.meas tran i_cpp avg i(vs_cpp) from=8u to=9u
.meas tran i_cpi avg i(vs_cpi) from=8u to=9u
.meas tran i_vtp avg i(vs_vtp) from=8u to=9u
.meas tran i_vti avg i(vs_vti) from=8u to=9u
.meas tran i_dac avg i(vs_dac) from=8u to=9u
.meas tran i_cpp_ua param='i_cpp*1e6'
.meas tran i_cpi_ua param='i_cpi*1e6'
.meas tran i_vtp_ua param='i_vtp*1e6'
.meas tran i_vti_ua param='i_vti*1e6'
.meas tran i_dac_ua param='i_dac*1e6'
.meas tran v_cpp_v avg v(iref_cpp) from=8u to=9u
.meas tran vref_v avg v(vref) from=8u to=9u
.meas tran vmid_v avg v(vmid) from=8u to=9u
.meas tran i_supply avg i(vdd) from=8u to=9u
.meas tran idd_ua param='-i_supply*1e6'
.meas tran p_bias_uw param='-i_supply*vdd*1e6'

* start-up after the ramp and after enable
.meas tran i_start_peak max i(vs_cpp) from=0 to=5u
.meas tran i_start_peak_ua param='i_start_peak*1e6'
.meas tran t_settle when v(slope)=1 fall=last from=0 to=5.9u
.meas tran t_start_us param='t_settle*1e6'
.meas tran t_restart when v(slope)=1 fall=last from=15u to=19.9u
.meas tran t_enable_ns param='(t_restart-15e-6)*1e9'
.meas tran i_restart_peak max i(vs_cpp) from=15u to=16u
.meas tran i_restart_peak_ua param='i_restart_peak*1e6'
.meas tran i_restart avg i(vs_cpp) from=19u to=19.9u
.meas tran i_restart_ua param='i_restart*1e6'

* powered down
.meas tran i_supply_off avg i(vdd) from=13u to=15u
.meas tran idd_off_na param='-i_supply_off*1e9'
.meas tran i_off avg i(vs_cpp) from=13u to=15u
.meas tran i_cpp_off_na param='i_off*1e9'
.meas tran vref_off avg v(vref) from=14u to=15u
.meas tran vref_off_mv param='vref_off*1e3'

* reference kicks
.meas tran vref_pre avg v(vref) from=5.5u to=6u
.meas tran vref_max max v(vref) from=6u to=6.5u
.meas tran vref_kick_mv param='(vref_max-vref_pre)*1e3'
.meas tran vmid_pre avg v(vmid) from=6.5u to=7u
.meas tran vmid_min min v(vmid) from=7u to=7.5u
.meas tran vmid_kick_mv param='(vmid_pre-vmid_min)*1e3'

* output resistance, dac pin from 0.5 V to 1.0 V
.meas tran i_pin_low find i(vs_dac) when v(iref_dac)=0.5 rise=1 from=20.5u
.meas tran i_pin_high find i(vs_dac) when v(iref_dac)=1.0 rise=1 from=20.5u
.meas tran i_dac_move_pct param='100*(i_pin_low-i_pin_high)/i_dac'

.control
set num_threads=1
.endc
.end
