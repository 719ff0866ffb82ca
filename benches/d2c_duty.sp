* catwalk-spine d2c_duty: d2c duty cycle and edges behind the ring

.param vdd=1.8
.option method=trap

vdd vdd 0 {vdd}

* ring near 800 MHz
isum vdd isum 360u
xring vdd 0 isum outp outn ring
vsupply supply 0 {vdd}
xd2c supply 0 outp outn clock d2c

* divider clock input and spine input, about 30 fF of gate
xloadn sink clock 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0
xloadp sink clock vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0

* ring at the top of its range, near 1.3 GHz
isumtop vdd isumtop 750u
xringtop vdd 0 isumtop outptop outntop ring
xd2ctop vdd 0 outptop outntop clocktop d2c
xloadntop sinktop clocktop 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0
xloadptop sinktop clocktop vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0

* 5 ps step, so an edge has several points between 10 and 90 %
.tran 5p 60n

* duty over four cycles
.meas tran rise1 when v(clock)={vdd/2} rise=1 td=40n
.meas tran rise2 when v(clock)={vdd/2} rise=2 td=40n
.meas tran rise3 when v(clock)={vdd/2} rise=3 td=40n
.meas tran rise4 when v(clock)={vdd/2} rise=4 td=40n
.meas tran rise5 when v(clock)={vdd/2} rise=5 td=40n
.meas tran fall1 when v(clock)={vdd/2} fall=1 td=40n
.meas tran fall2 when v(clock)={vdd/2} fall=2 td=40n
.meas tran fall3 when v(clock)={vdd/2} fall=3 td=40n
.meas tran fall4 when v(clock)={vdd/2} fall=4 td=40n
.meas tran fall5 when v(clock)={vdd/2} fall=5 td=40n
.meas tran high_ns param='1e9*((fall1>rise1) ? (fall1+fall2+fall3+fall4) : (fall2+fall3+fall4+fall5)) - 1e9*(rise1+rise2+rise3+rise4)'
.meas tran f_mhz param='4e-6/(rise5-rise1)'
.meas tran duty_pct param='100*high_ns/(1e9*(rise5-rise1))'

.meas tran rise1_top when v(clocktop)={vdd/2} rise=1 td=40n
.meas tran rise2_top when v(clocktop)={vdd/2} rise=2 td=40n
.meas tran rise3_top when v(clocktop)={vdd/2} rise=3 td=40n
.meas tran rise4_top when v(clocktop)={vdd/2} rise=4 td=40n
.meas tran rise5_top when v(clocktop)={vdd/2} rise=5 td=40n
.meas tran fall1_top when v(clocktop)={vdd/2} fall=1 td=40n
.meas tran fall2_top when v(clocktop)={vdd/2} fall=2 td=40n
.meas tran fall3_top when v(clocktop)={vdd/2} fall=3 td=40n
.meas tran fall4_top when v(clocktop)={vdd/2} fall=4 td=40n
.meas tran fall5_top when v(clocktop)={vdd/2} fall=5 td=40n
.meas tran high_ns_top param='1e9*((fall1_top>rise1_top) ? (fall1_top+fall2_top+fall3_top+fall4_top) : (fall2_top+fall3_top+fall4_top+fall5_top)) - 1e9*(rise1_top+rise2_top+rise3_top+rise4_top)'
.meas tran f_mhz_top param='4e-6/(rise5_top-rise1_top)'
.meas tran duty_pct_top param='100*high_ns_top/(1e9*(rise5_top-rise1_top))'

* 10 to 90 % edges, taking the first crossing after the start of each edge
.meas tran rise_start when v(clock)={0.1*vdd} rise=2 td=40n
.meas tran rise_end_a when v(clock)={0.9*vdd} rise=2 td=40n
.meas tran rise_end_b when v(clock)={0.9*vdd} rise=3 td=40n
.meas tran rise_ps param='1e12*((rise_end_a>rise_start) ? (rise_end_a-rise_start) : (rise_end_b-rise_start))'
.meas tran fall_start when v(clock)={0.9*vdd} fall=2 td=40n
.meas tran fall_end_a when v(clock)={0.1*vdd} fall=2 td=40n
.meas tran fall_end_b when v(clock)={0.1*vdd} fall=3 td=40n
.meas tran fall_ps param='1e12*((fall_end_a>fall_start) ? (fall_end_a-fall_start) : (fall_end_b-fall_start))'

* d2c current at 800 MHz, load included
.meas tran i_d2c_ua avg par('-1e6*i(vsupply)') from=40n to=60n

.control
set num_threads=1
.endc
.end
