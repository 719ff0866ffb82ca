* Behavioural stand-ins for loop bring-up, with the ports of the transistor blocks
* Never in the product: the loop bench swaps them in one at a time to find a failing block.

.subckt bias vdd vss fast en iref_cpp iref_cpi iref_vtp iref_vti iref_dac vref vmid
icpp vdd iref_cpp 10u
icpi vdd iref_cpi 10u
ivtp vdd iref_vtp 10u
ivti vdd iref_vti 10u
idac vdd iref_dac 10u
vref_source vref_ideal vss 0.85
rref vref_ideal vref 1k
cref vref vss 10p
vmid_source vmid_ideal vss 0.85
rmid vmid_ideal vmid 1k
cmid vmid vss 10p
.ends bias

* Tri-state detector from XSPICE flops, 200 ps reset delay
.subckt pfd vdd vss ref div en guard_en guard_clr up upb dn dnb guard slip
aref [ref div en] [dref ddiv den] to_digital
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
aup dhigh dref dnull dclear dup dupb flop
adn dhigh ddiv dnull dclear ddn ddnb flop
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
ahigh dhigh one
.model one d_pullup(load=0)
anull dnull zero
.model zero d_pulldown(load=0)
aboth [dup ddn] dboth and_gate
.model and_gate d_and(rise_delay=200p fall_delay=10p)
adisable den dden not_gate
.model not_gate d_inverter(rise_delay=10p fall_delay=10p)
aclear [dboth dden] dclear or_gate
.model or_gate d_or(rise_delay=10p fall_delay=10p)
aout [dup dupb ddn ddnb dnull dnull] [up upb dn dnb guard slip] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends pfd

.subckt cp_prop vdd vss up upb dn dnb ip4 ip3 ip2 ip1 ip0 iref vref vp
bpump vss vp i = 2u*(16*u(v(ip4)-0.9)+8*u(v(ip3)-0.9)+4*u(v(ip2)-0.9)+2*u(v(ip1)-0.9)+u(v(ip0)-0.9))*(u(v(up)-0.9)-u(v(dn)-0.9))
rp vp vref 10k
cp vp vref 1.6p
.ends cp_prop

.subckt cp_int vdd vss up upb dn dnb ii4 ii3 ii2 ii1 ii0 hold guard preset iref vmid vint
bpump vss vint i = 2u*(16*u(v(ii4)-0.9)+8*u(v(ii3)-0.9)+4*u(v(ii2)-0.9)+2*u(v(ii1)-0.9)+u(v(ii0)-0.9))*(u(v(up)-0.9)-u(v(dn)-0.9))*(1-u(v(hold)-0.9))*(1-u(v(guard)-0.9))
bpreset vss vint i = u(v(preset)-0.9)*(v(vmid)-v(vint))/1k
* .ic crashes ngspice 45 beside XSPICE gates, so the start voltage is forced for the first nanosecond
bstart vss vint i = (vint_start-v(vint))/100*(1-u(time-1n))
ci vint vss 20p
.ends cp_int

.subckt vtoi_prop vdd vss vp vref iref ip
bout vdd ip i = max(75u + 230u*(v(vp)-v(vref)), 0)
.ends vtoi_prop

.subckt vtoi_int vdd vss vint iref ii
bout vdd ii i = max(50u*(v(vint)-0.4), 0)
.ends vtoi_int

.subckt band_dac vdd vss fast band3 band2 band1 band0 iref ib
bout vdd ib i = 120u + 24u*(8*u(v(band3)-0.9)+4*u(v(band2)-0.9)+2*u(v(band1)-0.9)+u(v(band0)-0.9))
.ends band_dac

* Current-controlled oscillator: isum as a 2 kOhm load, 2.2 MHz/uA
.subckt ring vdd vss isum outp outn
rload isum vss 2k
acontrol isum dclock oscillator
.model oscillator d_osc(cntl_array=[0 2] freq_array=[0 2.2e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
ainvert dclock dclockb not_gate
.model not_gate d_inverter(rise_delay=1p fall_delay=1p)
aout [dclock dclockb] [outp outn] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends ring

.subckt d2c vdd vss inp inn out
ain [inp] [din] to_digital
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
aout [din] [out] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends d2c

.subckt divider vdd vss clk n4 n3 n2 n1 n0 out
ain [clk] [dclk] to_digital
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
adivide dclk dout by16
.model by16 d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=50p fall_delay=50p)
aout [dout] [out] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends divider

.subckt spine vdd vss in tap0 tap1 tap2 tap3
r0 in tap0 1
r1 tap0 tap1 1
r2 tap1 tap2 1
r3 tap2 tap3 1
.ends spine
