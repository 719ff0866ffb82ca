band_dac DC levels, steps, headroom and converter copies
.param vdd=1.8

vdd vdd 0 {vdd}
vone one 0 {vdd}
vzero zero 0 0

* bands 0, 1, 7 and 8 into isum held at 0.8 V, 10 uA into iref
i0 vdd iref0 10u
x0 vdd 0 0 zero zero zero zero iref0 ib0 vtp0 vti0 band_dac
v0 ib0 0 0.8

i1 vdd iref1 10u
x1 vdd 0 0 zero zero zero one iref1 ib1 vtp1 vti1 band_dac
v1 ib1 0 0.8

i7 vdd iref7 10u
x7 vdd 0 0 zero one one one iref7 ib7 vtp7 vti7 band_dac
v7 ib7 0 0.8

i8 vdd iref8 10u
x8 vdd 0 0 one zero zero zero iref8 ib8 vtp8 vti8 band_dac
v8 ib8 0 0.8

* bands 15 and 0 into one swept isum node, read through their own sources
visum sweep 0 0.8
i15 vdd iref15 10u
x15 vdd 0 0 one one one one iref15 ib15 vtp15 vti15 band_dac
vsweep15 ib15 sweep 0

i0s vdd iref0s 10u
x0s vdd 0 0 zero zero zero zero iref0s ib0s vtp0s vti0s band_dac
vsweep0 ib0s sweep 0

* band 8 with iref from the bias block, as in the chain
xbias vdd 0 0 vdd cpp cpi vtp vti iref_chain vref vmid bias
rcpp cpp 0 70k
rcpi cpi 0 70k
rvtp vtp 0 70k
rvti vti 0 70k
vchain_dd vdd vdd_chain 0
xchain vdd_chain 0 0 one zero zero zero iref_chain ibc vtpc vtic band_dac
vchain ibc 0 0.8
vcopy_vtpc vtpc 0 0.7
vcopy_vtic vtic 0 0.7

* Start from bias enable at 10 ns with fast high until 0.8 us (xstart), beside the same band
* settled from the operating point (xsettled), both band 8 with iref from their own bias block
vstart_en start_en 0 pwl(0 0 10n 0 11n {vdd})
vstart_fast start_fast 0 pwl(0 {vdd} 800n {vdd} 801n 0)
xstart_bias vdd 0 start_fast start_en scpp scpi svtp svti siref svref svmid bias
rscpp scpp 0 70k
rscpi scpi 0 70k
rsvtp svtp 0 70k
rsvti svti 0 70k
xstart vdd 0 start_fast one zero zero zero siref sib svtpc svtic band_dac
vstart sib 0 0.8
vstart_vtp svtpc 0 0.7
vstart_vti svtic 0 0.7
xsettled_bias vdd 0 0 vdd tcpp tcpi tvtp tvti tiref tvref tvmid bias
rtcpp tcpp 0 70k
rtcpi tcpi 0 70k
rtvtp tvtp 0 70k
rtvti tvti 0 70k
xsettled vdd 0 0 one zero zero zero tiref tib tvtpc tvtic band_dac
vsettled tib 0 0.8
vsettled_vtp tvtpc 0 0.7
vsettled_vti tvtic 0 0.7

* converter copies held where the converters' diodes sit
vcopy_vtp vtp0 0 0.7
vcopy_vti vti0 0 0.7
vcopy_vtp1 vtp1 0 0.7
vcopy_vti1 vti1 0 0.7
vcopy_vtp7 vtp7 0 0.7
vcopy_vti7 vti7 0 0.7
vcopy_vtp8 vtp8 0 0.7
vcopy_vti8 vti8 0 0.7
vcopy_vtp15 vtp15 0 0.7
vcopy_vti15 vti15 0 0.7
vcopy_vtp0s vtp0s 0 0.7
vcopy_vti0s vti0s 0 0.7

.option method=trap

.control
set num_threads=1
save all @m.xchain.xm12.msky130_fd_pr__pfet_01v8[id]
dc visum 0.6 1.15 0.01

meas dc amp_band00 find i(v0) at=0.8
meas dc amp_band01 find i(v1) at=0.8
meas dc amp_band07 find i(v7) at=0.8
meas dc amp_band08 find i(v8) at=0.8
meas dc amp_band15 find i(vsweep15) at=0.8
meas dc amp_band15_low find i(vsweep15) at=0.6
meas dc amp_band15_high find i(vsweep15) at=1.1
meas dc amp_copy_vtp find i(vcopy_vtp) at=0.8
meas dc amp_copy_vti find i(vcopy_vti) at=0.8

* levels
let ib_ua_band00 = amp_band00*1e6
let ib_ua_band01 = amp_band01*1e6
let ib_ua_band07 = amp_band07*1e6
let ib_ua_band08 = amp_band08*1e6
let ib_ua_band15 = amp_band15*1e6
let iq_vtp_ua = amp_copy_vtp*1e6
let iq_vti_ua = amp_copy_vti*1e6
print ib_ua_band00 ib_ua_band01 ib_ua_band07 ib_ua_band08 ib_ua_band15 iq_vtp_ua iq_vti_ua

* step and DNL
let step_ua = (ib_ua_band15-ib_ua_band00)/15
let step_0to1_ua = ib_ua_band01-ib_ua_band00
let dnl_7to8_lsb = (ib_ua_band08-ib_ua_band07)/step_ua-1
print step_ua step_0to1_ua dnl_7to8_lsb

* band 15 with isum from 0.6 V to 1.1 V
let band15_drop_pct = 100*(amp_band15_low-amp_band15_high)/amp_band15_low
print band15_drop_pct

* Headroom: loss from isum at 0.6 V to isum 0.7 V below vdd (1.15 V at most), band 15 (every
* cell) and band 0 (the base alone)
let floor_v = v(vdd)[0]-0.7
if floor_v > 1.15
  let floor_v = 1.15
end
meas dc amp_band15_floor find i(vsweep15) at=$&floor_v
meas dc amp_band00_low find i(vsweep0) at=0.6
meas dc amp_band00_floor find i(vsweep0) at=$&floor_v
let headroom_drop_pct_band15 = 100*(amp_band15_low-amp_band15_floor)/amp_band15_low
let headroom_drop_pct_band00 = 100*(amp_band00_low-amp_band00_floor)/amp_band00_low
print headroom_drop_pct_band15 headroom_drop_pct_band00

* band 8 from the bias block's iref, the DAC's own supply current (ib and the copies excluded)
* and the base reference's PTAT share
meas dc amp_chain find i(vchain) at=0.8
meas dc amp_chain_vdd find i(vchain_dd) at=0.8
meas dc amp_chain_vtp find i(vcopy_vtpc) at=0.8
meas dc amp_chain_vti find i(vcopy_vtic) at=0.8
meas dc amp_chain_ptat find @m.xchain.xm12.msky130_fd_pr__pfet_01v8[id] at=0.8
let ib_ua_chain_band08 = amp_chain*1e6
let own_ua_chain_band08 = (amp_chain_vdd-amp_chain-amp_chain_vtp-amp_chain_vti)*1e6
let ptat_ua_chain = abs(amp_chain_ptat)*1e6
print ib_ua_chain_band08 own_ua_chain_band08 ptat_ua_chain

* start: band 8 against the settled copy just before the filters open and at 1 us
tran 1n 1.2u 0 2n
meas tran amp_start_open find i(vstart) at=795n
meas tran amp_settled_open find i(vsettled) at=795n
meas tran amp_start_1us find i(vstart) at=1u
meas tran amp_settled_1us find i(vsettled) at=1u
let start_error_pct_open = 100*(amp_start_open/amp_settled_open-1)
let start_error_pct_1us = 100*(amp_start_1us/amp_settled_1us-1)
print start_error_pct_open start_error_pct_1us
.endc
.end
