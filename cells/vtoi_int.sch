v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=vint}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=vmid}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=band[3:0]}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=iref}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=iq}
C {devices/opin.sym} -400 -320 0 0 {name=p8 lab=ii}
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
C {devices/lab_pin.sym} 270 -570 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 270 -600 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {tail 10 uA} 295 -582 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -150 0 0 {name=M5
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
C {devices/lab_pin.sym} 270 -180 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 -150 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 270 -120 0 1 {name=l19 sig_type=std_logic lab=tailmid}
C {devices/lab_pin.sym} 270 -150 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {tail 10 uA} 295 -132 0 0 0.2 0.2 {}
T {amplifier holding force at vint} 400 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -450 0 0 {name=M6
L=1
W=40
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
C {devices/lab_pin.sym} 520 -480 0 1 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 480 -450 0 0 {name=l22 sig_type=std_logic lab=force}
C {devices/lab_pin.sym} 520 -420 0 1 {name=l23 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 520 -450 0 1 {name=l24 sig_type=std_logic lab=tail}
T {weak inversion so the tail keeps headroom at vint = 1.3 V} 545 -432 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -450 0 0 {name=M7
L=1
W=40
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
C {devices/lab_pin.sym} 820 -480 0 1 {name=l25 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 780 -450 0 0 {name=l26 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 820 -420 0 1 {name=l27 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 820 -450 0 1 {name=l28 sig_type=std_logic lab=tail}
T {only gate on vint} 845 -432 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -250 0 0 {name=M8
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
C {devices/lab_pin.sym} 520 -280 0 1 {name=l29 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l30 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -250 0 0 {name=M9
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
C {devices/lab_pin.sym} 820 -280 0 1 {name=l33 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l34 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -450 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -480 0 0 {name=l37 sig_type=std_logic lab=force}
C {devices/lab_pin.sym} 1000 -420 0 0 {name=l38 sig_type=std_logic lab=comp}
T {Miller compensation} 1025 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -330 0 0 {name=R2
W=0.69
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -360 0 1 {name=l300 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 1000 -300 0 1 {name=l301 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 980 -330 0 0 {name=l302 sig_type=std_logic lab=vss}
T {About 19 kOhm, above 1/gm of M14, so the Miller zero moves into the left half plane.} 1025 -322 0 0 0.2 0.2 {}
T {Without it the zero sits in the right half plane below the crossover and both loops ring.} 1025 -302 0 0 0.2 0.2 {}
T {amplifier holding forcemid at vmid} 400 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 200 0 0 {name=M10
L=1
W=40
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
C {devices/lab_pin.sym} 520 170 0 1 {name=l39 sig_type=std_logic lab=tailmid}
C {devices/lab_pin.sym} 480 200 0 0 {name=l40 sig_type=std_logic lab=forcemid}
C {devices/lab_pin.sym} 520 230 0 1 {name=l41 sig_type=std_logic lab=mirrormid}
C {devices/lab_pin.sym} 520 200 0 1 {name=l42 sig_type=std_logic lab=tailmid}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=M11
L=1
W=40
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
C {devices/lab_pin.sym} 820 170 0 1 {name=l43 sig_type=std_logic lab=tailmid}
C {devices/lab_pin.sym} 780 200 0 0 {name=l44 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 820 230 0 1 {name=l45 sig_type=std_logic lab=gatemid}
C {devices/lab_pin.sym} 820 200 0 1 {name=l46 sig_type=std_logic lab=tailmid}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 400 0 0 {name=M12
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
C {devices/lab_pin.sym} 520 370 0 1 {name=l47 sig_type=std_logic lab=mirrormid}
C {devices/lab_pin.sym} 480 400 0 0 {name=l48 sig_type=std_logic lab=mirrormid}
C {devices/lab_pin.sym} 520 430 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 400 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=M13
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
C {devices/lab_pin.sym} 820 370 0 1 {name=l51 sig_type=std_logic lab=gatemid}
C {devices/lab_pin.sym} 780 400 0 0 {name=l52 sig_type=std_logic lab=mirrormid}
C {devices/lab_pin.sym} 820 430 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 400 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l55 sig_type=std_logic lab=forcemid}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l56 sig_type=std_logic lab=compmid}
T {Miller compensation} 1025 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 320 0 0 {name=R3
W=0.69
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l303 sig_type=std_logic lab=compmid}
C {devices/lab_pin.sym} 1000 350 0 1 {name=l304 sig_type=std_logic lab=gatemid}
C {devices/lab_pin.sym} 980 320 0 0 {name=l305 sig_type=std_logic lab=vss}
T {V-to-I between force and forcemid} 1200 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -600 0 0 {name=M14
L=2
W=6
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
C {devices/lab_pin.sym} 1320 -630 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l58 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1320 -570 0 1 {name=l59 sig_type=std_logic lab=force}
C {devices/lab_pin.sym} 1320 -600 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {reference unit, high overdrive keeps gate below the amplifier tail} 1345 -582 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=M15
L=2
W=6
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
C {devices/lab_pin.sym} 1320 170 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l62 sig_type=std_logic lab=gatemid}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l63 sig_type=std_logic lab=forcemid}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1320 -200 0 0 {name=R1
W=0.69
L=130
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l65 sig_type=std_logic lab=force}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l66 sig_type=std_logic lab=forcemid}
C {devices/lab_pin.sym} 1300 -200 0 0 {name=l67 sig_type=std_logic lab=vss}
T {sets g_mi per unit} 1345 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=M16
L=4
W=6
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
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l68 sig_type=std_logic lab=iq}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l69 sig_type=std_logic lab=iq}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l71 sig_type=std_logic lab=vss}
T {quiescent, one band unit from band_dac, long for low flicker} 1645 -282 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=M17
L=4
W=6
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
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l72 sig_type=std_logic lab=force}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l73 sig_type=std_logic lab=sinkgate}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M18
L=4
W=6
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
C {devices/lab_pin.sym} 1620 270 0 1 {name=l76 sig_type=std_logic lab=forcemid}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l77 sig_type=std_logic lab=sinkgate}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l79 sig_type=std_logic lab=vss}
T {The unit carries iq + (vint - vmid) / R1, so it must stay above zero at vint = 0.4 V and 125 C.} 1200 500 0 0 0.2 0.2 {}
T {base, 7 units} 1900 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -600 0 0 {name=M19
L=2
W=42
nf=7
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
C {devices/lab_pin.sym} 2020 -630 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l81 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2020 -570 0 1 {name=l82 sig_type=std_logic lab=ii}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 2000 -350 0 0 {name=C3
m=1
value=20f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 2000 -380 0 0 {name=l84 sig_type=std_logic lab=ii}
C {devices/lab_pin.sym} 2000 -320 0 0 {name=l85 sig_type=std_logic lab=vss}
T {wire estimate to isum} 2025 -340 0 0 0.2 0.2 {}
T {band bit 0} 2200 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -600 0 0 {name=M20
L=2
W=6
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
C {devices/lab_pin.sym} 2320 -630 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 -600 0 0 {name=l87 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2320 -570 0 1 {name=l88 sig_type=std_logic lab=cell0}
C {devices/lab_pin.sym} 2320 -600 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -400 0 0 {name=M21
L=0.35
W=6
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
C {devices/lab_pin.sym} 2320 -430 0 1 {name=l90 sig_type=std_logic lab=cell0}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l91 sig_type=std_logic lab=steer0}
C {devices/lab_pin.sym} 2320 -370 0 1 {name=l92 sig_type=std_logic lab=ii}
C {devices/lab_pin.sym} 2320 -400 0 1 {name=l93 sig_type=std_logic lab=vdd}
T {to isum} 2345 -382 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 -400 0 0 {name=M22
L=0.35
W=6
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
C {devices/lab_pin.sym} 2540 -430 0 1 {name=l94 sig_type=std_logic lab=cell0}
C {devices/lab_pin.sym} 2500 -400 0 0 {name=l95 sig_type=std_logic lab=band[0]}
C {devices/lab_pin.sym} 2540 -370 0 1 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2540 -400 0 1 {name=l97 sig_type=std_logic lab=vdd}
T {dump} 2565 -382 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -200 0 0 {name=M23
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
C {devices/lab_pin.sym} 2320 -230 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l99 sig_type=std_logic lab=band[0]}
C {devices/lab_pin.sym} 2320 -170 0 1 {name=l100 sig_type=std_logic lab=steer0}
C {devices/lab_pin.sym} 2320 -200 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -50 0 0 {name=M24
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
C {devices/lab_pin.sym} 2320 -80 0 1 {name=l102 sig_type=std_logic lab=steer0}
C {devices/lab_pin.sym} 2280 -50 0 0 {name=l103 sig_type=std_logic lab=band[0]}
C {devices/lab_pin.sym} 2320 -20 0 1 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -50 0 1 {name=l105 sig_type=std_logic lab=vss}
T {band bit 1} 2700 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -600 0 0 {name=M25
L=2
W=12
nf=2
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
C {devices/lab_pin.sym} 2820 -630 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 -600 0 0 {name=l107 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2820 -570 0 1 {name=l108 sig_type=std_logic lab=cell1}
C {devices/lab_pin.sym} 2820 -600 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -400 0 0 {name=M26
L=0.35
W=12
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
C {devices/lab_pin.sym} 2820 -430 0 1 {name=l110 sig_type=std_logic lab=cell1}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=l111 sig_type=std_logic lab=steer1}
C {devices/lab_pin.sym} 2820 -370 0 1 {name=l112 sig_type=std_logic lab=ii}
C {devices/lab_pin.sym} 2820 -400 0 1 {name=l113 sig_type=std_logic lab=vdd}
T {to isum} 2845 -382 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3020 -400 0 0 {name=M27
L=0.35
W=12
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
C {devices/lab_pin.sym} 3040 -430 0 1 {name=l114 sig_type=std_logic lab=cell1}
C {devices/lab_pin.sym} 3000 -400 0 0 {name=l115 sig_type=std_logic lab=band[1]}
C {devices/lab_pin.sym} 3040 -370 0 1 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3040 -400 0 1 {name=l117 sig_type=std_logic lab=vdd}
T {dump} 3065 -382 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -200 0 0 {name=M28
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
C {devices/lab_pin.sym} 2820 -230 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l119 sig_type=std_logic lab=band[1]}
C {devices/lab_pin.sym} 2820 -170 0 1 {name=l120 sig_type=std_logic lab=steer1}
C {devices/lab_pin.sym} 2820 -200 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -50 0 0 {name=M29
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
C {devices/lab_pin.sym} 2820 -80 0 1 {name=l122 sig_type=std_logic lab=steer1}
C {devices/lab_pin.sym} 2780 -50 0 0 {name=l123 sig_type=std_logic lab=band[1]}
C {devices/lab_pin.sym} 2820 -20 0 1 {name=l124 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 -50 0 1 {name=l125 sig_type=std_logic lab=vss}
T {band bit 2} 3200 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -600 0 0 {name=M30
L=2
W=24
nf=4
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
C {devices/lab_pin.sym} 3320 -630 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3280 -600 0 0 {name=l127 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 3320 -570 0 1 {name=l128 sig_type=std_logic lab=cell2}
C {devices/lab_pin.sym} 3320 -600 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -400 0 0 {name=M31
L=0.35
W=24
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
C {devices/lab_pin.sym} 3320 -430 0 1 {name=l130 sig_type=std_logic lab=cell2}
C {devices/lab_pin.sym} 3280 -400 0 0 {name=l131 sig_type=std_logic lab=steer2}
C {devices/lab_pin.sym} 3320 -370 0 1 {name=l132 sig_type=std_logic lab=ii}
C {devices/lab_pin.sym} 3320 -400 0 1 {name=l133 sig_type=std_logic lab=vdd}
T {to isum} 3345 -382 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3520 -400 0 0 {name=M32
L=0.35
W=24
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
C {devices/lab_pin.sym} 3540 -430 0 1 {name=l134 sig_type=std_logic lab=cell2}
C {devices/lab_pin.sym} 3500 -400 0 0 {name=l135 sig_type=std_logic lab=band[2]}
C {devices/lab_pin.sym} 3540 -370 0 1 {name=l136 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3540 -400 0 1 {name=l137 sig_type=std_logic lab=vdd}
T {dump} 3565 -382 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -200 0 0 {name=M33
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
C {devices/lab_pin.sym} 3320 -230 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3280 -200 0 0 {name=l139 sig_type=std_logic lab=band[2]}
C {devices/lab_pin.sym} 3320 -170 0 1 {name=l140 sig_type=std_logic lab=steer2}
C {devices/lab_pin.sym} 3320 -200 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -50 0 0 {name=M34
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
C {devices/lab_pin.sym} 3320 -80 0 1 {name=l142 sig_type=std_logic lab=steer2}
C {devices/lab_pin.sym} 3280 -50 0 0 {name=l143 sig_type=std_logic lab=band[2]}
C {devices/lab_pin.sym} 3320 -20 0 1 {name=l144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 -50 0 1 {name=l145 sig_type=std_logic lab=vss}
T {band bit 3} 3700 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -600 0 0 {name=M35
L=2
W=48
nf=8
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
C {devices/lab_pin.sym} 3820 -630 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3780 -600 0 0 {name=l147 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 3820 -570 0 1 {name=l148 sig_type=std_logic lab=cell3}
C {devices/lab_pin.sym} 3820 -600 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 -400 0 0 {name=M36
L=0.35
W=48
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
C {devices/lab_pin.sym} 3820 -430 0 1 {name=l150 sig_type=std_logic lab=cell3}
C {devices/lab_pin.sym} 3780 -400 0 0 {name=l151 sig_type=std_logic lab=steer3}
C {devices/lab_pin.sym} 3820 -370 0 1 {name=l152 sig_type=std_logic lab=ii}
C {devices/lab_pin.sym} 3820 -400 0 1 {name=l153 sig_type=std_logic lab=vdd}
T {to isum} 3845 -382 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4020 -400 0 0 {name=M37
L=0.35
W=48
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
C {devices/lab_pin.sym} 4040 -430 0 1 {name=l154 sig_type=std_logic lab=cell3}
C {devices/lab_pin.sym} 4000 -400 0 0 {name=l155 sig_type=std_logic lab=band[3]}
C {devices/lab_pin.sym} 4040 -370 0 1 {name=l156 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4040 -400 0 1 {name=l157 sig_type=std_logic lab=vdd}
T {dump} 4065 -382 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -200 0 0 {name=M38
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
C {devices/lab_pin.sym} 3820 -230 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3780 -200 0 0 {name=l159 sig_type=std_logic lab=band[3]}
C {devices/lab_pin.sym} 3820 -170 0 1 {name=l160 sig_type=std_logic lab=steer3}
C {devices/lab_pin.sym} 3820 -200 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -50 0 0 {name=M39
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
C {devices/lab_pin.sym} 3820 -80 0 1 {name=l162 sig_type=std_logic lab=steer3}
C {devices/lab_pin.sym} 3780 -50 0 0 {name=l163 sig_type=std_logic lab=band[3]}
C {devices/lab_pin.sym} 3820 -20 0 1 {name=l164 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3820 -50 0 1 {name=l165 sig_type=std_logic lab=vss}
T {Units are weighted like the band DAC, so g_mi follows the band code.} 2300 100 0 0 0.2 0.2 {}
T {sink gate filter} 1200 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1300 800 0 0 {name=R4
W=0.35
L=300
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 770 0 1 {name=l901 sig_type=std_logic lab=iq}
C {devices/lab_pin.sym} 1300 830 0 1 {name=l902 sig_type=std_logic lab=sinkgate}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l903 sig_type=std_logic lab=vss}
T {about 270k} 1325 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 800 0 0 {name=C4 model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 770 0 0 {name=l904 sig_type=std_logic lab=sinkgate}
C {devices/lab_pin.sym} 1500 830 0 0 {name=l905 sig_type=std_logic lab=vss}
T {about 7.2 pF, corner near 80 kHz. The sinks' current reaches isum 7 to 22 times larger (band 0 to 15), so the diode's and band DAC's noise must not reach their gates.} 1525 810 0 0 0.2 0.2 {}
