v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=gate}
C {devices/opin.sym} -300 -180 0 0 {name=p4 lab=out}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R1
W=1
L=25
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l2 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=vss}
T {about 8.5k, 0.24 V at a 28 uA step and 0.28 V at a base unit's 33 uA} 25 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=M1
L=2.5
W=60
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l4 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l5 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l6 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l7 sig_type=std_logic lab=source}
T {long for flicker and output resistance, 0.2 V of overdrive} 45 -132 0 0 0.2 0.2 {}
T {One unit of every current that reaches isum. Units are repeated, never multiplied, so that they match.} -300 0 0 0 0.2 0.2 {}
T {The well sits on the source, which saves about 50 mV of Vgs at ss and -40 C, where the followers run short of headroom.} -300 30 0 0 0.2 0.2 {}
