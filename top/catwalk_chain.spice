* catwalk-spine tuning chain: bias, band DAC, both converters, ring and d2c

* Every bench that tunes the ring uses this chain, and catwalk_top wraps it with the pumps, PFD,
* divider and spine, so that a change of wiring in the tail path reaches both at once.
.subckt catwalk_chain vdd vss bias_en fast vint vp band3 band2 band1 band0 iref_cpp iref_cpi vref vmid
+ outp outn clk

* bias
xbias vdd vss fast bias_en iref_cpp iref_cpi iref_vtp iref_vti iref_dac vref vmid bias

* tail current summing
xband_dac vdd vss fast band3 band2 band1 band0 iref_dac isum iq_vtp iq_vti band_dac
xvtoi_prop vdd vss vp vref iq_vtp isum vtoi_prop
xvtoi_int vdd vss vint vmid band3 band2 band1 band0 iref_vti iq_vti isum vtoi_int

* oscillator; vsense reads the tail current as i(v.XCHAIN.vsense)
vsense isum isum_ring 0
xring vdd vss isum_ring outp outn ring
xd2c vdd vss outp outn clk d2c
.ends catwalk_chain
