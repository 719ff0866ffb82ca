* divider_count: divide ratio, clock-to-out delay, top frequency and supply current
.param vdd=1.8
.option method=trap
.control
set num_threads=1
.endc

* supplies, ramped so the flops power up in an arbitrary state
vsup vdd 0 pwl 0 0 1n {vdd}
vss vss 0 0
vi16 vdd vdd_n16 0

* N = 10, 13 and 16 at 800 MHz
vclk8 clk8_src 0 pulse 0 {vdd} 2n 40p 40p 585p 1.25n
xbuf10 clk8_src vss vss vdd vdd clk_n10 sky130_fd_sc_hd__clkbuf_4
xbuf13 clk8_src vss vss vdd vdd clk_n13 sky130_fd_sc_hd__clkbuf_4
xbuf16 clk8_src vss vss vdd vdd clk_n16 sky130_fd_sc_hd__clkbuf_4
xdiv10 vdd vss clk_n10 0 vdd 0 vdd 0 out_n10 divider
xdiv13 vdd vss clk_n13 0 vdd vdd 0 vdd out_n13 divider
xdiv16 vdd_n16 vss clk_n16 vdd 0 0 0 0 out_n16 divider

* N = 16 at 1.0, 1.3 and 1.6 GHz
vclk10 clk10_src 0 pulse 0 {vdd} 2n 30p 30p 470p 1n
vclk13 clk13_src 0 pulse 0 {vdd} 2n 25p 25p 359.6p 769.2p
vclk16 clk16_src 0 pulse 0 {vdd} 2n 20p 20p 292.5p 625p
xbuf1000 clk10_src vss vss vdd vdd clk_f1000 sky130_fd_sc_hd__clkbuf_4
xbuf1300 clk13_src vss vss vdd vdd clk_f1300 sky130_fd_sc_hd__clkbuf_4
xbuf1600 clk16_src vss vss vdd vdd clk_f1600 sky130_fd_sc_hd__clkbuf_4
xdiv1000 vdd vss clk_f1000 vdd 0 0 0 0 out_f1000 divider
xdiv1300 vdd vss clk_f1300 vdd 0 0 0 0 out_f1300 divider
xdiv1600 vdd vss clk_f1600 vdd 0 0 0 0 out_f1600 divider

* N = 11 at 400 MHz, where the TSPC nodes hold longest
vclk4 clk4_src 0 pulse 0 {vdd} 2n 50p 50p 1.2n 2.5n
xbuf400 clk4_src vss vss vdd vdd clk_f400 sky130_fd_sc_hd__clkbuf_4
xdiv400 vdd vss clk_f400 0 vdd 0 vdd vdd out_f400 divider

* PFD input load: flop clock pin and 10 fF of wire
.subckt pfd_load in vdd vss
xff in vss vdd vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1
cwire in vss 10f
.ends
xl10 out_n10 vdd vss pfd_load
xl13 out_n13 vdd vss pfd_load
xl16 out_n16 vdd vss pfd_load
xl1000 out_f1000 vdd vss pfd_load
xl1300 out_f1300 vdd vss pfd_load
xl1600 out_f1600 vdd vss pfd_load
xl400 out_f400 vdd vss pfd_load

.tran 10p 100n

* clock period at the divider pin
.meas tran tclk8 trig v(clk_n16) val={vdd/2} rise=10 targ v(clk_n16) val={vdd/2} rise=50
.meas tran tclk10 trig v(clk_f1000) val={vdd/2} rise=10 targ v(clk_f1000) val={vdd/2} rise=50
.meas tran tclk13 trig v(clk_f1300) val={vdd/2} rise=10 targ v(clk_f1300) val={vdd/2} rise=50
.meas tran tclk16 trig v(clk_f1600) val={vdd/2} rise=10 targ v(clk_f1600) val={vdd/2} rise=50
.meas tran tclk4 trig v(clk_f400) val={vdd/2} rise=5 targ v(clk_f400) val={vdd/2} rise=25

* output periods after start-up
.meas tran per_n10 trig v(out_n10) val={vdd/2} rise=4 targ v(out_n10) val={vdd/2} rise=5
.meas tran per_n13 trig v(out_n13) val={vdd/2} rise=3 targ v(out_n13) val={vdd/2} rise=4
.meas tran per_n16 trig v(out_n16) val={vdd/2} rise=3 targ v(out_n16) val={vdd/2} rise=4
.meas tran per_n16_next trig v(out_n16) val={vdd/2} rise=4 targ v(out_n16) val={vdd/2} rise=5
.meas tran per_f1000 trig v(out_f1000) val={vdd/2} rise=3 targ v(out_f1000) val={vdd/2} rise=5
.meas tran per_f1300 trig v(out_f1300) val={vdd/2} rise=3 targ v(out_f1300) val={vdd/2} rise=5
.meas tran per_f1600 trig v(out_f1600) val={vdd/2} rise=3 targ v(out_f1600) val={vdd/2} rise=5
.meas tran per_f400 trig v(out_f400) val={vdd/2} td=5n rise=1 targ v(out_f400) val={vdd/2} td=5n rise=2

.meas tran ratio_n10 param='per_n10*40/tclk8'
.meas tran ratio_n13 param='per_n13*40/tclk8'
.meas tran ratio_n16 param='per_n16*40/tclk8'
.meas tran ratio_n16_next param='per_n16_next*40/tclk8'
.meas tran ratio_f1000 param='per_f1000*20/tclk10'
.meas tran ratio_f1300 param='per_f1300*20/tclk13'
.meas tran ratio_f1600 param='per_f1600*20/tclk16'
.meas tran ratio_f400 param='per_f400*20/tclk4'
.meas tran f_max_mhz param='abs(ratio_f1000-16)>0.01 ? 0 : abs(ratio_f1300-16)>0.01 ? 1000 : abs(ratio_f1600-16)>0.01 ? 1300 : 1600'

* clock-to-out delay and high time, N = 16 at 800 MHz
.meas tran t_out trig at=0 targ v(out_n16) val={vdd/2} rise=4
.meas tran t_clk0 trig at=0 targ v(clk_n16) val={vdd/2} rise=10
.meas tran delay_ps param='1e12*(t_out-t_clk0-floor((t_out-t_clk0)*40/tclk8)*tclk8/40)'
.meas tran t_high trig v(out_n16) val={vdd/2} rise=4 targ v(out_n16) val={vdd/2} fall=4
.meas tran high_cycles param='t_high*40/tclk8'

* supply current, N = 16 at 800 MHz, over two output periods
.meas tran idd_avg avg i(vi16) from=60n to=100n
.meas tran idd_ua param='idd_avg*1e6'
.meas tran power_uw param='idd_avg*1e6*vdd'
.end
