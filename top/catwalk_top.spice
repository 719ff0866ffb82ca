* catwalk-spine top level: every analog block wired as in the block diagram

.subckt catwalk_top vdd vss ref bias_en pfd_en guard_en guard_clr preset hold
+ band3 band2 band1 band0 ip4 ip3 ip2 ip1 ip0 ii4 ii3 ii2 ii1 ii0 n4 n3 n2 n1 n0
+ guard div tap0 tap1 tap2 tap3

* bias
xbias vdd vss bias_en iref_cpp iref_cpi iref_vtp iref_vti iref_dac vref vmid bias

* phase detector and pumps
xpfd vdd vss ref div pfd_en guard_en guard_clr up upb dn dnb guard pfd
xcp_prop vdd vss up upb dn dnb ip4 ip3 ip2 ip1 ip0 iref_cpp vref vp cp_prop
xcp_int vdd vss up upb dn dnb ii4 ii3 ii2 ii1 ii0 hold guard preset iref_cpi vmid vint cp_int

* tail current summing
xvtoi_prop vdd vss vp vref iref_vtp isum vtoi_prop
xvtoi_int vdd vss vint iref_vti isum vtoi_int
xband_dac vdd vss band3 band2 band1 band0 iref_dac isum band_dac

* oscillator and clock
xring vdd vss isum outp outn ring
xd2c vdd vss outp outn clk d2c
xdivider vdd vss clk n4 n3 n2 n1 n0 div divider
xspine vdd vss clk tap0 tap1 tap2 tap3 spine
.ends catwalk_top
