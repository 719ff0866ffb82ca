v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=bias}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=outp}
C {devices/opin.sym} -400 -220 0 0 {name=p7 lab=outn}
T {starved inverters} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M1
L=0.2
W=16.5
nf=3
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
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M2
L=0.3
W=11
nf=2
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
C {devices/lab_pin.sym} 20 -330 0 1 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l7 sig_type=std_logic lab=tailp}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M3
L=0.2
W=16.5
nf=3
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
C {devices/lab_pin.sym} 220 -430 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l11 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=M4
L=0.3
W=11
nf=2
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
C {devices/lab_pin.sym} 220 -330 0 1 {name=l13 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l14 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l15 sig_type=std_logic lab=tailn}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l16 sig_type=std_logic lab=vss}
T {weak latch} 450 -480 0 0 0.3 0.3 {}
T {The pull-downs share the starved node so that the latch scales with isum.} 450 -460 0 0 0.2 0.2 {}
T {A stronger pull-up fights the starved fall and bends the curve at low isum.} 450 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -400 0 0 {name=M5
L=0.2
W=1.2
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
C {devices/lab_pin.sym} 470 -430 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 430 -400 0 0 {name=l18 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 470 -370 0 1 {name=l19 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 470 -400 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 450 -300 0 0 {name=M6
L=0.3
W=1.5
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
C {devices/lab_pin.sym} 470 -330 0 1 {name=l21 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 430 -300 0 0 {name=l22 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 470 -270 0 1 {name=l23 sig_type=std_logic lab=tailp}
C {devices/lab_pin.sym} 470 -300 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 650 -400 0 0 {name=M7
L=0.2
W=1.2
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
C {devices/lab_pin.sym} 670 -430 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 630 -400 0 0 {name=l26 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 670 -370 0 1 {name=l27 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 670 -400 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 650 -300 0 0 {name=M8
L=0.3
W=1.5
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
C {devices/lab_pin.sym} 670 -330 0 1 {name=l29 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 630 -300 0 0 {name=l30 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 670 -270 0 1 {name=l31 sig_type=std_logic lab=tailn}
C {devices/lab_pin.sym} 670 -300 0 1 {name=l32 sig_type=std_logic lab=vss}
T {tails, two units a side} 0 -160 0 0 0.3 0.3 {}
T {L = 1 to keep flicker low} 0 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=M9
L=1
W=16
nf=2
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
C {devices/lab_pin.sym} 20 -110 0 1 {name=l33 sig_type=std_logic lab=tailp}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l34 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -80 0 0 {name=M10
L=1
W=16
nf=2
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
C {devices/lab_pin.sym} 220 -110 0 1 {name=l37 sig_type=std_logic lab=tailp}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l38 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -80 0 0 {name=M11
L=1
W=16
nf=2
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
C {devices/lab_pin.sym} 420 -110 0 1 {name=l41 sig_type=std_logic lab=tailn}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l42 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -80 0 0 {name=M12
L=1
W=16
nf=2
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
C {devices/lab_pin.sym} 620 -110 0 1 {name=l45 sig_type=std_logic lab=tailn}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l46 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l48 sig_type=std_logic lab=vss}
