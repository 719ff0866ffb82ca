v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -320 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -200 -280 0 0 {name=p4 lab=d}
C {devices/opin.sym} -200 -240 0 0 {name=p5 lab=q}
C {devices/opin.sym} -200 -200 0 0 {name=p6 lab=qb}
T {p-latch, open while clk is low} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -400 0 0 {name=M1
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 60 -430 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l8 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 60 -370 0 1 {name=l9 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 60 -400 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 40 -300 0 0 {name=M2
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 60 -330 0 1 {name=l11 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l12 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 60 -270 0 1 {name=l13 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 60 -300 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 40 -200 0 0 {name=M3
L=0.15
W=0.65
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
C {devices/lab_pin.sym} 60 -230 0 1 {name=l15 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l16 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 60 -170 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 -200 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 -400 0 0 {name=M4
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 260 -430 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l20 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 260 -370 0 1 {name=l21 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 260 -400 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 -300 0 0 {name=M5
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 260 -330 0 1 {name=l23 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l24 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 260 -270 0 1 {name=l25 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 260 -300 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 -200 0 0 {name=M6
L=0.15
W=0.65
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
C {devices/lab_pin.sym} 260 -230 0 1 {name=l27 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l28 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 260 -170 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l30 sig_type=std_logic lab=vss}
T {n-latch, open while clk is high} 400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -400 0 0 {name=M7
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 460 -430 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l32 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 460 -370 0 1 {name=l33 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 460 -400 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 440 -300 0 0 {name=M8
L=0.15
W=0.65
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
C {devices/lab_pin.sym} 460 -330 0 1 {name=l35 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l36 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 460 -270 0 1 {name=l37 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 460 -300 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 -200 0 0 {name=M9
L=0.15
W=0.65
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
C {devices/lab_pin.sym} 460 -230 0 1 {name=l39 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l40 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 460 -170 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 -200 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 -400 0 0 {name=M10
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 660 -430 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l44 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 660 -370 0 1 {name=l45 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 660 -400 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 -300 0 0 {name=M11
L=0.15
W=0.65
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
C {devices/lab_pin.sym} 660 -330 0 1 {name=l47 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l48 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 660 -270 0 1 {name=l49 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 660 -300 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 -200 0 0 {name=M12
L=0.15
W=0.65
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
C {devices/lab_pin.sym} 660 -230 0 1 {name=l51 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l52 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 660 -170 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 -200 0 1 {name=l54 sig_type=std_logic lab=vss}
T {output buffer} 800 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -400 0 0 {name=M13
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 860 -430 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l56 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 860 -370 0 1 {name=l57 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 860 -400 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 -300 0 0 {name=M14
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 860 -330 0 1 {name=l59 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l60 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 860 -270 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 -300 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -400 0 0 {name=M15
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1060 -430 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l64 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1060 -370 0 1 {name=l65 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1060 -400 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -300 0 0 {name=M16
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1060 -330 0 1 {name=l67 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l68 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1060 -270 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l70 sig_type=std_logic lab=vss}
T {Neither latch is precharged. An output that stays high then does not dip at the clock edge} 0 -80 0 0 0.25 0.25 {}
T {as it does in the nine-transistor TSPC flop, which would clock the counter twice.} 0 -55 0 0 0.25 0.25 {}
