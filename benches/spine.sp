spine bench: four-tap clock spine with 150 fF taps
.param vdd=1.8
.option method=trap

* supplies, one per spine copy so its current is read alone
vdrv vdd_drv 0 {vdd}
vspine_800 vdd_800 0 {vdd}
vspine_500 vdd_500 0 {vdd}

* driver
* A pulse through kit clock buffers gives real edges. Replace this section with the ring and d2c
* to drive the spine from the oscillator (in_800 and in_500 are the spine inputs).
vclk_800 clk_800 0 pulse(0 {vdd} 0.2n 100p 100p 0.525n 1.25n)
xbuf1_800 clk_800 0 0 vdd_drv vdd_drv buf_800 sky130_fd_sc_hd__clkbuf_4
xbuf2_800 buf_800 0 0 vdd_drv vdd_drv in_800 sky130_fd_sc_hd__clkbuf_8
vclk_500 clk_500 0 pulse(0 {vdd} 0.2n 100p 100p 0.9n 2n)
xbuf1_500 clk_500 0 0 vdd_drv vdd_drv buf_500 sky130_fd_sc_hd__clkbuf_4
xbuf2_500 buf_500 0 0 vdd_drv vdd_drv in_500 sky130_fd_sc_hd__clkbuf_8

* spines under test
xspine_800 vdd_800 0 in_800 tap0_800 tap1_800 tap2_800 tap3_800 spine
xspine_500 vdd_500 0 in_500 tap0_500 tap1_500 tap2_500 tap3_500 spine

* tap loads
cload0_800 tap0_800 0 150f
cload1_800 tap1_800 0 150f
cload2_800 tap2_800 0 150f
cload3_800 tap3_800 0 150f
cload0_500 tap0_500 0 150f
cload1_500 tap1_500 0 150f
cload2_500 tap2_500 0 150f
cload3_500 tap3_500 0 150f

.tran 5p 40n 0 10p

* duty at tap3, cycles 12 to 17 at 800 MHz and 8 to 13 at 500 MHz
.meas tran high1_800 trig v(tap3_800) val={vdd/2} rise=12 targ v(tap3_800) val={vdd/2} fall=12
.meas tran high2_800 trig v(tap3_800) val={vdd/2} rise=13 targ v(tap3_800) val={vdd/2} fall=13
.meas tran high3_800 trig v(tap3_800) val={vdd/2} rise=14 targ v(tap3_800) val={vdd/2} fall=14
.meas tran high4_800 trig v(tap3_800) val={vdd/2} rise=15 targ v(tap3_800) val={vdd/2} fall=15
.meas tran high5_800 trig v(tap3_800) val={vdd/2} rise=16 targ v(tap3_800) val={vdd/2} fall=16
.meas tran high6_800 trig v(tap3_800) val={vdd/2} rise=17 targ v(tap3_800) val={vdd/2} fall=17
.meas tran periods_800 trig v(tap3_800) val={vdd/2} rise=12 targ v(tap3_800) val={vdd/2} rise=18
.meas tran duty_800_pct param='100*(high1_800+high2_800+high3_800+high4_800+high5_800+high6_800)/periods_800'

.meas tran high1_500 trig v(tap3_500) val={vdd/2} rise=8 targ v(tap3_500) val={vdd/2} fall=8
.meas tran high2_500 trig v(tap3_500) val={vdd/2} rise=9 targ v(tap3_500) val={vdd/2} fall=9
.meas tran high3_500 trig v(tap3_500) val={vdd/2} rise=10 targ v(tap3_500) val={vdd/2} fall=10
.meas tran high4_500 trig v(tap3_500) val={vdd/2} rise=11 targ v(tap3_500) val={vdd/2} fall=11
.meas tran high5_500 trig v(tap3_500) val={vdd/2} rise=12 targ v(tap3_500) val={vdd/2} fall=12
.meas tran high6_500 trig v(tap3_500) val={vdd/2} rise=13 targ v(tap3_500) val={vdd/2} fall=13
.meas tran periods_500 trig v(tap3_500) val={vdd/2} rise=8 targ v(tap3_500) val={vdd/2} rise=14
.meas tran duty_500_pct param='100*(high1_500+high2_500+high3_500+high4_500+high5_500+high6_500)/periods_500'

* the judged figure is the case farther from 50 %
.meas tran duty_pct param='abs(duty_800_pct-50) > abs(duty_500_pct-50) ? duty_800_pct : duty_500_pct'

* duty at the spine input
* The kit buffers alone add about 3 % at tt, so the spine's own shift is duty_800_pct - duty_in_800_pct.
.meas tran in_high_800 trig v(in_800) val={vdd/2} rise=12 targ v(in_800) val={vdd/2} fall=12
.meas tran in_period_800 trig v(in_800) val={vdd/2} rise=12 targ v(in_800) val={vdd/2} rise=13
.meas tran duty_in_800_pct param='100*in_high_800/in_period_800'

.meas tran in_high_500 trig v(in_500) val={vdd/2} rise=8 targ v(in_500) val={vdd/2} fall=8
.meas tran in_period_500 trig v(in_500) val={vdd/2} rise=8 targ v(in_500) val={vdd/2} rise=9
.meas tran duty_in_500_pct param='100*in_high_500/in_period_500'

* delay in to tap3
.meas tran delay_rise_800 trig v(in_800) val={vdd/2} rise=12 targ v(tap3_800) val={vdd/2} rise=12
.meas tran delay_fall_800 trig v(in_800) val={vdd/2} fall=12 targ v(tap3_800) val={vdd/2} fall=12
.meas tran delay_ps param='0.5e12*(delay_rise_800+delay_fall_800)'

* tap-to-tap skew, rising edges
.meas tran hop0_800 trig v(in_800) val={vdd/2} rise=12 targ v(tap0_800) val={vdd/2} rise=12
.meas tran hop1_800 trig v(tap0_800) val={vdd/2} rise=12 targ v(tap1_800) val={vdd/2} rise=12
.meas tran hop2_800 trig v(tap1_800) val={vdd/2} rise=12 targ v(tap2_800) val={vdd/2} rise=12
.meas tran hop3_800 trig v(tap2_800) val={vdd/2} rise=12 targ v(tap3_800) val={vdd/2} rise=12
.meas tran skew01_ps param='1e12*hop1_800'
.meas tran skew12_ps param='1e12*hop2_800'
.meas tran skew23_ps param='1e12*hop3_800'
.meas tran skew03_ps param='1e12*(hop1_800+hop2_800+hop3_800)'

* slew at tap3, 20 to 80 %
.meas tran rise_800 trig v(tap3_800) val={0.2*vdd} rise=12 targ v(tap3_800) val={0.8*vdd} rise=12
.meas tran fall_800 trig v(tap3_800) val={0.8*vdd} fall=12 targ v(tap3_800) val={0.2*vdd} fall=12
.meas tran slew_rise_ps param='1e12*rise_800'
.meas tran slew_fall_ps param='1e12*fall_800'

* spine power with its tap loads, over whole cycles
.meas tran current_800 avg i(vspine_800) from=20n to=35n
.meas tran current_500 avg i(vspine_500) from=20n to=36n
.meas tran power_mw param='-1e3*vdd*current_800'
.meas tran power_500_mw param='-1e3*vdd*current_500'

.control
set num_threads=1
.endc

.end
