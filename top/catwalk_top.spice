* catwalk-spine top level: every analog block wired as in the block diagram

.subckt catwalk_top vdd vss ref bias_en bias_fast pfd_en guard_en guard_clr preset hold clk_en
+ band3 band2 band1 band0 ip4 ip3 ip2 ip1 ip0 ii4 ii3 ii2 ii1 ii0 n4 n3 n2 n1 n0
+ guard slip div tap0 tap1 tap2 tap3

* bias, converters, band DAC, ring and d2c
xchain vdd vss bias_en bias_fast vint vp band3 band2 band1 band0 iref_cpp iref_cpi vref vmid outp outn clk catwalk_chain

* phase detector and pumps
xpfd vdd vss ref div pfd_en guard_en guard_clr up upb dn dnb guard slip pfd
xcp_prop vdd vss up upb dn dnb ip4 ip3 ip2 ip1 ip0 iref_cpp vref vp cp_prop
xcp_int vdd vss up upb dn dnb ii4 ii3 ii2 ii1 ii0 hold guard preset iref_cpi vmid vint cp_int

* divider, on the ungated clock
xdivider vdd vss clk n4 n3 n2 n1 n0 div divider

* clk_en retiming and spine clock gate
* clk_en changes in the reference domain. The flop on div takes it into the ring's domain with a
* whole divided cycle to settle, and the flop on clk then moves GATE just after a ring edge, while
* the latch is closed, so its setup and hold are met and no runt reaches the spine.
xgate_sync div clk_en vss vss vdd vdd enable_div sky130_fd_sc_hd__dfxtp_1
xgate_retime clk enable_div vss vss vdd vdd enable_ring sky130_fd_sc_hd__dfxtp_1
* _4: its 4/2.6 um output stage drives the spine's 12/4 um first inverter at a fan-out near 2.5
xgate_latch clk enable_ring vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_4

* spine
xspine vdd vss gclk tap0 tap1 tap2 tap3 spine

.ends catwalk_top

.include catwalk_chain.spice
