* catwalk-spine ring_tune: ring frequency against tail current

.param vdd=1.8
.option method=trap

* One ring for each isum value, each with its own supply so that its current can be read.
* Every ring drives a d2c, and every d2c drives about 30 fF of gate (divider clock and spine input).
vdd vdd 0 {vdd}

* isum = 100 uA
vsupply100 supply100 0 {vdd}
isum100 vdd isum100 100u
xring100 supply100 0 isum100 outp100 outn100 ring
xd2c100 vdd 0 outp100 outn100 clock100 d2c
xloadn100 sink100 clock100 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0
xloadp100 sink100 clock100 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0

* isum = 150 uA
vsupply150 supply150 0 {vdd}
isum150 vdd isum150 150u
xring150 supply150 0 isum150 outp150 outn150 ring
xd2c150 vdd 0 outp150 outn150 clock150 d2c
xloadn150 sink150 clock150 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0
xloadp150 sink150 clock150 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0

* isum = 250 uA
vsupply250 supply250 0 {vdd}
isum250 vdd isum250 250u
xring250 supply250 0 isum250 outp250 outn250 ring
xd2c250 vdd 0 outp250 outn250 clock250 d2c
xloadn250 sink250 clock250 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0
xloadp250 sink250 clock250 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0

* isum = 340 uA
vsupply340 supply340 0 {vdd}
isum340 vdd isum340 340u
xring340 supply340 0 isum340 outp340 outn340 ring
xd2c340 vdd 0 outp340 outn340 clock340 d2c
xloadn340 sink340 clock340 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0
xloadp340 sink340 clock340 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0

* isum = 360 uA
vsupply360 supply360 0 {vdd}
isum360 vdd isum360 360u
xring360 supply360 0 isum360 outp360 outn360 ring
xd2c360 vdd 0 outp360 outn360 clock360 d2c
xloadn360 sink360 clock360 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0
xloadp360 sink360 clock360 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0

* isum = 380 uA
vsupply380 supply380 0 {vdd}
isum380 vdd isum380 380u
xring380 supply380 0 isum380 outp380 outn380 ring
xd2c380 vdd 0 outp380 outn380 clock380 d2c
xloadn380 sink380 clock380 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0
xloadp380 sink380 clock380 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0

* isum = 500 uA
vsupply500 supply500 0 {vdd}
isum500 vdd isum500 500u
xring500 supply500 0 isum500 outp500 outn500 ring
xd2c500 vdd 0 outp500 outn500 clock500 d2c
xloadn500 sink500 clock500 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0
xloadp500 sink500 clock500 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0

* isum = 650 uA
vsupply650 supply650 0 {vdd}
isum650 vdd isum650 650u
xring650 supply650 0 isum650 outp650 outn650 ring
xd2c650 vdd 0 outp650 outn650 clock650 d2c
xloadn650 sink650 clock650 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0
xloadp650 sink650 clock650 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0

* isum = 750 uA
vsupply750 supply750 0 {vdd}
isum750 vdd isum750 750u
xring750 supply750 0 isum750 outp750 outn750 ring
xd2c750 vdd 0 outp750 outn750 clock750 d2c
xloadn750 sink750 clock750 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0
xloadp750 sink750 clock750 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0

* Whole tuning chains at fixed bands with vint preset to vmid. Runs at -40 C and 125 C give
* the fixed-band drift that the band DAC's temperature slope must hold.
xchain00 vdd 0 vdd 0 vmid00 vref00 0 0 0 0 cpp00 cpi00 vref00 vmid00 chainp00 chainn00 clock00 catwalk_chain
cload00 clock00 0 30f
rcpp00 cpp00 0 70k
rcpi00 cpi00 0 70k
xchain05 vdd 0 vdd 0 vmid05 vref05 0 vdd 0 vdd cpp05 cpi05 vref05 vmid05 chainp05 chainn05 clock05 catwalk_chain
cload05 clock05 0 30f
rcpp05 cpp05 0 70k
rcpi05 cpi05 0 70k
xchain10 vdd 0 vdd 0 vmid10 vref10 vdd 0 vdd 0 cpp10 cpi10 vref10 vmid10 chainp10 chainn10 clock10 catwalk_chain
cload10 clock10 0 30f
rcpp10 cpp10 0 70k
rcpi10 cpi10 0 70k
xchain15 vdd 0 vdd 0 vmid15 vref15 vdd vdd vdd vdd cpp15 cpi15 vref15 vmid15 chainp15 chainn15 clock15 catwalk_chain
cload15 clock15 0 30f
rcpp15 cpp15 0 70k
rcpi15 cpi15 0 70k

* Top of the range: band 15 with vint at 1.3 V, the largest tail current that the chain gives at
* this corner. The ring and its d2c run on the chain's own bias, DAC and converters, loaded as in
* the range bench (pump references on diodes like the pumps' own).
vvtop vtop 0 1.3
xchaintop vdd 0 vdd 0 vtop vreftop vdd vdd vdd vdd cpptop cpitop vreftop vmidtop chaintopp chaintopn clocktop catwalk_chain
cloadtop clocktop 0 30f
xcpptop cpptop cpptop 0 0 sky130_fd_pr__nfet_01v8 L=2 W=19 nf=4 ad=1.4 as=2.1 pd=11.9 ps=17.8 nrd=0.015 nrs=0.015
xcpitop cpitop cpitop 0 0 sky130_fd_pr__nfet_01v8 L=2 W=19 nf=4 ad=1.4 as=2.1 pd=11.9 ps=17.8 nrd=0.015 nrs=0.015

.include top/catwalk_chain.spice
* cells around the ring, for a configuration that lists the ring alone
.include build/cells/bias.spice
.include build/cells/band_dac.spice
.include build/cells/vtoi_prop.spice
.include build/cells/vtoi_int.spice
.include build/cells/d2c.spice

* 15 ps step is 50 points a cycle at 1.33 GHz
.tran 15p 60n

* Frequency over ten cycles after 20 ns of start-up, five at 150 uA and three at 100 uA, so that
* the slowest ring (119 MHz at ff) ends its count by 60 ns.
.meas tran edge_first_i100 when v(outp100)={vdd/2} rise=1 td=20n
.meas tran edge_last_i100 when v(outp100)={vdd/2} rise=4 td=20n
.meas tran f_mhz_i100 param='3/(edge_last_i100-edge_first_i100)/1e6'
.meas tran edge_first_i150 when v(outp150)={vdd/2} rise=1 td=20n
.meas tran edge_last_i150 when v(outp150)={vdd/2} rise=6 td=20n
.meas tran f_mhz_i150 param='5/(edge_last_i150-edge_first_i150)/1e6'
.meas tran edge_first_i250 when v(outp250)={vdd/2} rise=1 td=20n
.meas tran edge_last_i250 when v(outp250)={vdd/2} rise=11 td=20n
.meas tran f_mhz_i250 param='10/(edge_last_i250-edge_first_i250)/1e6'
.meas tran edge_first_i340 when v(outp340)={vdd/2} rise=1 td=20n
.meas tran edge_last_i340 when v(outp340)={vdd/2} rise=11 td=20n
.meas tran f_mhz_i340 param='10/(edge_last_i340-edge_first_i340)/1e6'
.meas tran edge_first_i360 when v(outp360)={vdd/2} rise=1 td=20n
.meas tran edge_last_i360 when v(outp360)={vdd/2} rise=11 td=20n
.meas tran f_mhz_i360 param='10/(edge_last_i360-edge_first_i360)/1e6'
.meas tran edge_first_i380 when v(outp380)={vdd/2} rise=1 td=20n
.meas tran edge_last_i380 when v(outp380)={vdd/2} rise=11 td=20n
.meas tran f_mhz_i380 param='10/(edge_last_i380-edge_first_i380)/1e6'
.meas tran edge_first_i500 when v(outp500)={vdd/2} rise=1 td=20n
.meas tran edge_last_i500 when v(outp500)={vdd/2} rise=11 td=20n
.meas tran f_mhz_i500 param='10/(edge_last_i500-edge_first_i500)/1e6'
.meas tran edge_first_i650 when v(outp650)={vdd/2} rise=1 td=20n
.meas tran edge_last_i650 when v(outp650)={vdd/2} rise=11 td=20n
.meas tran f_mhz_i650 param='10/(edge_last_i650-edge_first_i650)/1e6'
.meas tran edge_first_i750 when v(outp750)={vdd/2} rise=1 td=20n
.meas tran edge_last_i750 when v(outp750)={vdd/2} rise=11 td=20n
.meas tran f_mhz_i750 param='10/(edge_last_i750-edge_first_i750)/1e6'

* fixed-band frequency of the chains
.meas tran edge_first_band00 when v(clock00)={vdd/2} rise=1 td=20n
.meas tran edge_last_band00 when v(clock00)={vdd/2} rise=11 td=20n
.meas tran f_mhz_band00 param='10/(edge_last_band00-edge_first_band00)/1e6'
.meas tran isum_ua_band00 avg par('1e6*i(v.xchain00.vsense)') from=30n to=60n
.meas tran edge_first_band05 when v(clock05)={vdd/2} rise=1 td=20n
.meas tran edge_last_band05 when v(clock05)={vdd/2} rise=11 td=20n
.meas tran f_mhz_band05 param='10/(edge_last_band05-edge_first_band05)/1e6'
.meas tran isum_ua_band05 avg par('1e6*i(v.xchain05.vsense)') from=30n to=60n
.meas tran edge_first_band10 when v(clock10)={vdd/2} rise=1 td=20n
.meas tran edge_last_band10 when v(clock10)={vdd/2} rise=11 td=20n
.meas tran f_mhz_band10 param='10/(edge_last_band10-edge_first_band10)/1e6'
.meas tran isum_ua_band10 avg par('1e6*i(v.xchain10.vsense)') from=30n to=60n
.meas tran edge_first_band15 when v(clock15)={vdd/2} rise=1 td=20n
.meas tran edge_last_band15 when v(clock15)={vdd/2} rise=11 td=20n
.meas tran f_mhz_band15 param='10/(edge_last_band15-edge_first_band15)/1e6'
.meas tran isum_ua_band15 avg par('1e6*i(v.xchain15.vsense)') from=30n to=60n

* top of the range
.meas tran edge_first_top when v(clocktop)={vdd/2} rise=1 td=20n
.meas tran edge_last_top when v(clocktop)={vdd/2} rise=11 td=20n
.meas tran f_top_mhz param='10/(edge_last_top-edge_first_top)/1e6'
.meas tran isum_top_ua avg par('1e6*i(v.xchaintop.vsense)') from=30n to=60n

* gain at 360 uA
.meas tran k_i_mhz_per_ua param='(f_mhz_i380-f_mhz_i340)/40'

* isum node and ring current
.meas tran v_isum_i150 avg v(isum150) from=30n to=60n
.meas tran v_isum_i360 avg v(isum360) from=30n to=60n
.meas tran v_isum_i750 avg v(isum750) from=30n to=60n
.meas tran i_ring_ua_i360 avg par('-1e6*i(vsupply360)') from=30n to=60n
.meas tran p_ring_mw_i360 param='i_ring_ua_i360*vdd*1e-3 + 0.360*vdd'

.control
set num_threads=1
.endc
.end
