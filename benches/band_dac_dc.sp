band_dac DC levels, steps and converter copies
.param vdd=1.8

vdd vdd 0 {vdd}
vone one 0 {vdd}
vzero zero 0 0

* bands 0, 1, 7 and 8 into isum held at 0.8 V; the DAC alone sinks current at the low
* bands because its PTAT sink is larger than its base, so a diode load would cut off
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

* band 15 into a swept isum node
i15 vdd iref15 10u
x15 vdd 0 0 one one one one iref15 ib15 vtp15 vti15 band_dac
visum ib15 0 0.8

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

.option method=trap
.dc visum 0.6 1.1 0.05

.meas dc amp_band00 find i(v0) at=0.8
.meas dc amp_band01 find i(v1) at=0.8
.meas dc amp_band07 find i(v7) at=0.8
.meas dc amp_band08 find i(v8) at=0.8
.meas dc amp_band15 find i(visum) at=0.8
.meas dc amp_band15_low find i(visum) at=0.6
.meas dc amp_band15_high find i(visum) at=1.1
.meas dc amp_copy_vtp find i(vcopy_vtp) at=0.8
.meas dc amp_copy_vti find i(vcopy_vti) at=0.8

* levels; the PTAT sink is included, so band 0 is far below the base units alone
.meas dc ib_ua_band00 param='amp_band00*1e6'
.meas dc ib_ua_band01 param='amp_band01*1e6'
.meas dc ib_ua_band07 param='amp_band07*1e6'
.meas dc ib_ua_band08 param='amp_band08*1e6'
.meas dc ib_ua_band15 param='amp_band15*1e6'
.meas dc iq_vtp_ua param='amp_copy_vtp*1e6'
.meas dc iq_vti_ua param='amp_copy_vti*1e6'

* step and DNL
.meas dc step_ua param='(ib_ua_band15-ib_ua_band00)/15'
.meas dc step_0to1_ua param='ib_ua_band01-ib_ua_band00'
.meas dc dnl_7to8_lsb param='(ib_ua_band08-ib_ua_band07)/step_ua-1'

* band 15 with isum from 0.6 V to 1.1 V
.meas dc band15_drop_pct param='100*(amp_band15_low-amp_band15_high)/amp_band15_low'

.control
set num_threads=1
.endc
.end
