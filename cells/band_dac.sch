v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -520 0 0 {name=p8 lab=fast}
C {devices/ipin.sym} -400 -480 0 0 {name=p3 lab=band[3:0]}
C {devices/ipin.sym} -400 -440 0 0 {name=p4 lab=iref}
C {devices/opin.sym} -400 -400 0 0 {name=p5 lab=ib}
C {devices/opin.sym} -400 -360 0 0 {name=p6 lab=iq_vtp}
C {devices/opin.sym} -400 -320 0 0 {name=p7 lab=iq_vti}
T {bias from iref} -100 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M1
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
T {iref diode} 45 -282 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=M2
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M3
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l11 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 -600 0 0 {name=M4
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 270 -630 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 -600 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 270 -570 0 1 {name=l15 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 270 -600 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {unit current, Vgs / R less a PTAT share} 400 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 -300 0 0 {name=M5
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 270 -330 0 1 {name=l17 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 230 -300 0 0 {name=l18 sig_type=std_logic lab=force}
C {devices/lab_pin.sym} 270 -270 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 -300 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -400 0 0 {name=M6
L=1
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l21 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l22 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l23 sig_type=std_logic lab=force}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 -200 0 0 {name=R1
W=0.69
L=67.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l25 sig_type=std_logic lab=force}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -200 0 0 {name=l27 sig_type=std_logic lab=vss}
T {same width as the vtoi_int resistor} 645 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=M29
L=2
W=4.7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l29 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l30 sig_type=std_logic lab=force}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {PTAT share taken from R1, sets the temperature slope} 645 -582 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -600 0 0 {name=M7
L=2
W=8
nf=1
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
C {devices/lab_pin.sym} 920 -630 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l33 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l34 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {reference unit} 945 -582 0 0 0.2 0.2 {}
T {gate filter} 1050 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1150 -500 0 0 {name=R2
W=0.35
L=300
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1150 -530 0 1 {name=l36 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1150 -470 0 1 {name=l37 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1130 -500 0 0 {name=l38 sig_type=std_logic lab=vss}
T {about 270k} 1175 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 -300 0 0 {name=C1 model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1150 -330 0 0 {name=l39 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1150 -270 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {about 7.2 pF, so the gate's corner is near 80 kHz, twenty times below the loop bandwidth} 1175 -290 0 0 0.2 0.2 {}
C {devices/capa.sym} 1350 -300 0 0 {name=C2
m=1
value=20f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 1350 -330 0 0 {name=l41 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1350 -270 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {wire estimate along the units} 1375 -290 0 0 0.2 0.2 {}
T {base, 7 units} 1500 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -600 0 0 {name=M8
L=2
W=56
nf=7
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
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l44 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l45 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 1600 -350 0 0 {name=C3
m=1
value=20f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 1600 -380 0 0 {name=l47 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1600 -320 0 0 {name=l48 sig_type=std_logic lab=vss}
T {wire estimate to isum} 1625 -340 0 0 0.2 0.2 {}
T {band bit 0} 1800 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -600 0 0 {name=M9
L=2
W=8
nf=1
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
C {devices/lab_pin.sym} 1920 -630 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 -600 0 0 {name=l50 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1920 -570 0 1 {name=l51 sig_type=std_logic lab=cell0}
C {devices/lab_pin.sym} 1920 -600 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {1 unit} 1945 -582 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -400 0 0 {name=M10
L=0.35
W=8
nf=1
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
C {devices/lab_pin.sym} 1920 -430 0 1 {name=l53 sig_type=std_logic lab=cell0}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l54 sig_type=std_logic lab=steer0}
C {devices/lab_pin.sym} 1920 -370 0 1 {name=l55 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1920 -400 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {to isum} 1945 -382 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 -400 0 0 {name=M11
L=0.35
W=8
nf=1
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
C {devices/lab_pin.sym} 2140 -430 0 1 {name=l57 sig_type=std_logic lab=cell0}
C {devices/lab_pin.sym} 2100 -400 0 0 {name=l58 sig_type=std_logic lab=band[0]}
C {devices/lab_pin.sym} 2140 -370 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 -400 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {dump} 2165 -382 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -200 0 0 {name=M12
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -230 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l62 sig_type=std_logic lab=band[0]}
C {devices/lab_pin.sym} 1920 -170 0 1 {name=l63 sig_type=std_logic lab=steer0}
C {devices/lab_pin.sym} 1920 -200 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -50 0 0 {name=M13
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -80 0 1 {name=l65 sig_type=std_logic lab=steer0}
C {devices/lab_pin.sym} 1880 -50 0 0 {name=l66 sig_type=std_logic lab=band[0]}
C {devices/lab_pin.sym} 1920 -20 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -50 0 1 {name=l68 sig_type=std_logic lab=vss}
T {band bit 1} 2300 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -600 0 0 {name=M14
L=2
W=16
nf=2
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
C {devices/lab_pin.sym} 2420 -630 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l70 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2420 -570 0 1 {name=l71 sig_type=std_logic lab=cell1}
C {devices/lab_pin.sym} 2420 -600 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {2 units} 2445 -582 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -400 0 0 {name=M15
L=0.35
W=16
nf=2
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
C {devices/lab_pin.sym} 2420 -430 0 1 {name=l73 sig_type=std_logic lab=cell1}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l74 sig_type=std_logic lab=steer1}
C {devices/lab_pin.sym} 2420 -370 0 1 {name=l75 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2420 -400 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {to isum} 2445 -382 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 -400 0 0 {name=M16
L=0.35
W=16
nf=2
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
C {devices/lab_pin.sym} 2640 -430 0 1 {name=l77 sig_type=std_logic lab=cell1}
C {devices/lab_pin.sym} 2600 -400 0 0 {name=l78 sig_type=std_logic lab=band[1]}
C {devices/lab_pin.sym} 2640 -370 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2640 -400 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {dump} 2665 -382 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=M17
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -230 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l82 sig_type=std_logic lab=band[1]}
C {devices/lab_pin.sym} 2420 -170 0 1 {name=l83 sig_type=std_logic lab=steer1}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -50 0 0 {name=M18
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -80 0 1 {name=l85 sig_type=std_logic lab=steer1}
C {devices/lab_pin.sym} 2380 -50 0 0 {name=l86 sig_type=std_logic lab=band[1]}
C {devices/lab_pin.sym} 2420 -20 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -50 0 1 {name=l88 sig_type=std_logic lab=vss}
T {band bit 2} 2800 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -600 0 0 {name=M19
L=2
W=32
nf=4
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
C {devices/lab_pin.sym} 2920 -630 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2880 -600 0 0 {name=l90 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2920 -570 0 1 {name=l91 sig_type=std_logic lab=cell2}
C {devices/lab_pin.sym} 2920 -600 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {4 units} 2945 -582 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -400 0 0 {name=M20
L=0.35
W=32
nf=4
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
C {devices/lab_pin.sym} 2920 -430 0 1 {name=l93 sig_type=std_logic lab=cell2}
C {devices/lab_pin.sym} 2880 -400 0 0 {name=l94 sig_type=std_logic lab=steer2}
C {devices/lab_pin.sym} 2920 -370 0 1 {name=l95 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2920 -400 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {to isum} 2945 -382 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 -400 0 0 {name=M21
L=0.35
W=32
nf=4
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
C {devices/lab_pin.sym} 3140 -430 0 1 {name=l97 sig_type=std_logic lab=cell2}
C {devices/lab_pin.sym} 3100 -400 0 0 {name=l98 sig_type=std_logic lab=band[2]}
C {devices/lab_pin.sym} 3140 -370 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3140 -400 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {dump} 3165 -382 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -200 0 0 {name=M22
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 -230 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2880 -200 0 0 {name=l102 sig_type=std_logic lab=band[2]}
C {devices/lab_pin.sym} 2920 -170 0 1 {name=l103 sig_type=std_logic lab=steer2}
C {devices/lab_pin.sym} 2920 -200 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -50 0 0 {name=M23
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 -80 0 1 {name=l105 sig_type=std_logic lab=steer2}
C {devices/lab_pin.sym} 2880 -50 0 0 {name=l106 sig_type=std_logic lab=band[2]}
C {devices/lab_pin.sym} 2920 -20 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 -50 0 1 {name=l108 sig_type=std_logic lab=vss}
T {band bit 3} 3300 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 -600 0 0 {name=M24
L=2
W=64
nf=8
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
C {devices/lab_pin.sym} 3420 -630 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3380 -600 0 0 {name=l110 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 3420 -570 0 1 {name=l111 sig_type=std_logic lab=cell3}
C {devices/lab_pin.sym} 3420 -600 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {8 units} 3445 -582 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 -400 0 0 {name=M25
L=0.35
W=64
nf=8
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
C {devices/lab_pin.sym} 3420 -430 0 1 {name=l113 sig_type=std_logic lab=cell3}
C {devices/lab_pin.sym} 3380 -400 0 0 {name=l114 sig_type=std_logic lab=steer3}
C {devices/lab_pin.sym} 3420 -370 0 1 {name=l115 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 3420 -400 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {to isum} 3445 -382 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3620 -400 0 0 {name=M26
L=0.35
W=64
nf=8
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
C {devices/lab_pin.sym} 3640 -430 0 1 {name=l117 sig_type=std_logic lab=cell3}
C {devices/lab_pin.sym} 3600 -400 0 0 {name=l118 sig_type=std_logic lab=band[3]}
C {devices/lab_pin.sym} 3640 -370 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3640 -400 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {dump} 3665 -382 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -200 0 0 {name=M27
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 -230 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3380 -200 0 0 {name=l122 sig_type=std_logic lab=band[3]}
C {devices/lab_pin.sym} 3420 -170 0 1 {name=l123 sig_type=std_logic lab=steer3}
C {devices/lab_pin.sym} 3420 -200 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -50 0 0 {name=M28
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 -80 0 1 {name=l125 sig_type=std_logic lab=steer3}
C {devices/lab_pin.sym} 3380 -50 0 0 {name=l126 sig_type=std_logic lab=band[3]}
C {devices/lab_pin.sym} 3420 -20 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 -50 0 1 {name=l128 sig_type=std_logic lab=vss}
T {Every unit runs all the time and is steered to isum or dumped to vss. The gate line then never sees a band change.} 1900 100 0 0 0.2 0.2 {}
T {copies for the converters} 3900 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 -600 0 0 {name=M30
L=2
W=6.5
nf=1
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
C {devices/lab_pin.sym} 4020 -630 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3980 -600 0 0 {name=l130 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 4020 -570 0 1 {name=l131 sig_type=std_logic lab=iq_vtp}
C {devices/lab_pin.sym} 4020 -600 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {vtoi_prop reference, about 11 uA at 27 C} 4045 -582 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4300 -600 0 0 {name=M31
L=2
W=9
nf=1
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
C {devices/lab_pin.sym} 4320 -630 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4280 -600 0 0 {name=l134 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 4320 -570 0 1 {name=l135 sig_type=std_logic lab=iq_vti}
C {devices/lab_pin.sym} 4320 -600 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {vtoi_int quiescent, 9/8 of a unit} 4345 -582 0 0 0.2 0.2 {}
T {PTAT sink on isum} 3900 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 4020 -200 0 0 {name=R3
W=0.35
L=300
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4020 -230 0 1 {name=l137 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 4020 -170 0 1 {name=l138 sig_type=std_logic lab=sinkgate}
C {devices/lab_pin.sym} 4000 -200 0 0 {name=l139 sig_type=std_logic lab=vss}
T {about 270k} 4045 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 -100 0 0 {name=C4 model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 -130 0 0 {name=l140 sig_type=std_logic lab=sinkgate}
C {devices/lab_pin.sym} 4200 -70 0 0 {name=l141 sig_type=std_logic lab=vss}
T {about 7.2 pF, corner near 80 kHz like the unit gate} 4225 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -200 0 0 {name=M32
L=2
W=47.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4420 -230 0 1 {name=l142 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 4380 -200 0 0 {name=l143 sig_type=std_logic lab=sinkgate}
C {devices/lab_pin.sym} 4420 -170 0 1 {name=l144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4420 -200 0 1 {name=l145 sig_type=std_logic lab=vss}
T {takes a PTAT current from isum, which sets the slope at low bands} 4445 -182 0 0 0.2 0.2 {}
T {fast-start bypass} 950 -1140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1000 0 0 {name=M33
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -1030 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -1000 0 0 {name=l147 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 1020 -970 0 1 {name=l148 sig_type=std_logic lab=fast_n}
C {devices/lab_pin.sym} 1020 -1000 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -880 0 0 {name=M34
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -910 0 1 {name=l150 sig_type=std_logic lab=fast_n}
C {devices/lab_pin.sym} 980 -880 0 0 {name=l151 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 1020 -850 0 1 {name=l152 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -880 0 1 {name=l153 sig_type=std_logic lab=vss}
T {minimum inverter for the switch gates} 1045 -982 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -1000 0 0 {name=M35
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -1030 0 1 {name=l154 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1380 -1000 0 0 {name=l155 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 1420 -970 0 1 {name=l156 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1420 -1000 0 1 {name=l157 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -880 0 0 {name=M36
L=0.35
W=4
nf=1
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
C {devices/lab_pin.sym} 1420 -910 0 1 {name=l158 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1380 -880 0 0 {name=l159 sig_type=std_logic lab=fast_n}
C {devices/lab_pin.sym} 1420 -850 0 1 {name=l160 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1420 -880 0 1 {name=l161 sig_type=std_logic lab=vdd}
T {across R2 while fast is high. Low-threshold devices, because a standard pair near 0.97 V is barely on.
W = 4 gives about 1 kOhm at tt and 2.2 kOhm at ss, well under 1/gm of M7 (12.6 kOhm), and the longer pfet's charge on opening
balances the nfet's to within 0.07 mV on the gate at tt, ss and ff.} 1445 -982 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 -1000 0 0 {name=M37
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 -1030 0 1 {name=l162 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 3980 -1000 0 0 {name=l163 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 4020 -970 0 1 {name=l164 sig_type=std_logic lab=sinkgate}
C {devices/lab_pin.sym} 4020 -1000 0 1 {name=l165 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 -880 0 0 {name=M38
L=0.35
W=1
nf=1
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
C {devices/lab_pin.sym} 4020 -910 0 1 {name=l166 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 3980 -880 0 0 {name=l167 sig_type=std_logic lab=fast_n}
C {devices/lab_pin.sym} 4020 -850 0 1 {name=l168 sig_type=std_logic lab=sinkgate}
C {devices/lab_pin.sym} 4020 -880 0 1 {name=l169 sig_type=std_logic lab=vdd}
T {across R3 while fast is high. Near minimum, because the iref node is slewed by iref itself and
a sink gate kick of 0.1 mV moves band 8 by 0.4% at ss. About 4 kOhm at tt and 8.5 kOhm at ss.} 4045 -982 0 0 0.2 0.2 {}
