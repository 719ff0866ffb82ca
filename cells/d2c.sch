v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=out}
T {input inverters} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M1
L=0.15
W=2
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
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l5 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M3
L=0.15
W=2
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
C {devices/lab_pin.sym} 220 -430 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l11 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=M4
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l13 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l14 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l16 sig_type=std_logic lab=vss}
T {latch} 400 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M5
L=0.15
W=2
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
C {devices/lab_pin.sym} 420 -430 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l18 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l19 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=M6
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l21 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l22 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M7
L=0.15
W=2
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
C {devices/lab_pin.sym} 620 -430 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l26 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l27 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=M8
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l29 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l30 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l32 sig_type=std_logic lab=vss}
T {second pair} 0 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M9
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l34 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l35 sig_type=std_logic lab=secondp}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M10
L=0.15
W=2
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l37 sig_type=std_logic lab=secondp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l38 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M11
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l42 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l43 sig_type=std_logic lab=secondn}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M12
L=0.15
W=2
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l45 sig_type=std_logic lab=secondn}
C {devices/lab_pin.sym} 180 0 0 0 {name=l46 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 220 30 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l48 sig_type=std_logic lab=vss}
T {latch} 400 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M13
L=0.15
W=2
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
C {devices/lab_pin.sym} 420 -130 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l50 sig_type=std_logic lab=secondp}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l51 sig_type=std_logic lab=secondn}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M14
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l53 sig_type=std_logic lab=secondn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l54 sig_type=std_logic lab=secondp}
C {devices/lab_pin.sym} 420 30 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M15
L=0.15
W=2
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
C {devices/lab_pin.sym} 620 -130 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l58 sig_type=std_logic lab=secondn}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l59 sig_type=std_logic lab=secondp}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M16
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l61 sig_type=std_logic lab=secondp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l62 sig_type=std_logic lab=secondn}
C {devices/lab_pin.sym} 620 30 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l64 sig_type=std_logic lab=vss}
T {output driver} 0 120 0 0 0.3 0.3 {}
T {PMOS is 2.5 x NMOS to balance the edges into 30 fF} 0 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M17
L=0.15
W=10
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
C {devices/lab_pin.sym} 20 170 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l66 sig_type=std_logic lab=secondn}
C {devices/lab_pin.sym} 20 230 0 1 {name=l67 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 200 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M18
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 1 {name=l69 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 300 0 0 {name=l70 sig_type=std_logic lab=secondn}
C {devices/lab_pin.sym} 20 330 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l72 sig_type=std_logic lab=vss}
T {dummy driver} 200 120 0 0 0.3 0.3 {}
T {Keeps the two latch nodes equally loaded.} 200 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M19
L=0.15
W=10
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
C {devices/lab_pin.sym} 220 170 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l74 sig_type=std_logic lab=secondp}
C {devices/lab_pin.sym} 220 230 0 1 {name=l75 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 220 200 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M20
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 270 0 1 {name=l77 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 180 300 0 0 {name=l78 sig_type=std_logic lab=secondp}
C {devices/lab_pin.sym} 220 330 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 300 0 1 {name=l80 sig_type=std_logic lab=vss}
