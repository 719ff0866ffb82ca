v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=up}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=upb}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=dn}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=dnb}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=ip_code[4:0]}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=iref}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vref}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vp}
T {reference and UP copy array} 0 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 0 0 0 {name=MREF
L=4
W=40
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l11 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 60 30 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {10 uA, 5 units} 100 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MSA0
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l15 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 220 0 0 0 {name=l16 sig_type=std_logic lab=ip_code[0]}
C {devices/lab_pin.sym} 260 30 0 1 {name=l17 sig_type=std_logic lab=up_leg0}
C {devices/lab_pin.sym} 260 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 100 0 0 {name=MUA0
L=4
W=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 260 70 0 1 {name=l19 sig_type=std_logic lab=up_leg0}
C {devices/lab_pin.sym} 220 100 0 0 {name=l20 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 260 130 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 100 0 1 {name=l22 sig_type=std_logic lab=vss}
T {2 uA} 300 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=MSA1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l23 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 420 0 0 0 {name=l24 sig_type=std_logic lab=ip_code[1]}
C {devices/lab_pin.sym} 460 30 0 1 {name=l25 sig_type=std_logic lab=up_leg1}
C {devices/lab_pin.sym} 460 0 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 100 0 0 {name=MUA1
L=4
W=16
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 460 70 0 1 {name=l27 sig_type=std_logic lab=up_leg1}
C {devices/lab_pin.sym} 420 100 0 0 {name=l28 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 460 130 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 100 0 1 {name=l30 sig_type=std_logic lab=vss}
T {4 uA} 500 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MSA2
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l31 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 620 0 0 0 {name=l32 sig_type=std_logic lab=ip_code[2]}
C {devices/lab_pin.sym} 660 30 0 1 {name=l33 sig_type=std_logic lab=up_leg2}
C {devices/lab_pin.sym} 660 0 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 100 0 0 {name=MUA2
L=4
W=32
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 660 70 0 1 {name=l35 sig_type=std_logic lab=up_leg2}
C {devices/lab_pin.sym} 620 100 0 0 {name=l36 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 660 130 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 100 0 1 {name=l38 sig_type=std_logic lab=vss}
T {8 uA} 700 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MSA3
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l39 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 820 0 0 0 {name=l40 sig_type=std_logic lab=ip_code[3]}
C {devices/lab_pin.sym} 860 30 0 1 {name=l41 sig_type=std_logic lab=up_leg3}
C {devices/lab_pin.sym} 860 0 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=MUA3
L=4
W=64
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 860 70 0 1 {name=l43 sig_type=std_logic lab=up_leg3}
C {devices/lab_pin.sym} 820 100 0 0 {name=l44 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 860 130 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 100 0 1 {name=l46 sig_type=std_logic lab=vss}
T {16 uA} 900 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MSA4
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l47 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l48 sig_type=std_logic lab=ip_code[4]}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l49 sig_type=std_logic lab=up_leg4}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 100 0 0 {name=MUA4
L=4
W=128
nf=64
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 70 0 1 {name=l51 sig_type=std_logic lab=up_leg4}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l52 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1060 130 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 100 0 1 {name=l54 sig_type=std_logic lab=vss}
T {32 uA} 1100 120 0 0 0.2 0.2 {}
T {DN sink array} 0 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 300 0 0 {name=MSB0
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 260 270 0 1 {name=l55 sig_type=std_logic lab=dn_tail}
C {devices/lab_pin.sym} 220 300 0 0 {name=l56 sig_type=std_logic lab=ip_code[0]}
C {devices/lab_pin.sym} 260 330 0 1 {name=l57 sig_type=std_logic lab=dn_leg0}
C {devices/lab_pin.sym} 260 300 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 400 0 0 {name=MUB0
L=4
W=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 260 370 0 1 {name=l59 sig_type=std_logic lab=dn_leg0}
C {devices/lab_pin.sym} 220 400 0 0 {name=l60 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 260 430 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 400 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 300 0 0 {name=MSB1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 460 270 0 1 {name=l63 sig_type=std_logic lab=dn_tail}
C {devices/lab_pin.sym} 420 300 0 0 {name=l64 sig_type=std_logic lab=ip_code[1]}
C {devices/lab_pin.sym} 460 330 0 1 {name=l65 sig_type=std_logic lab=dn_leg1}
C {devices/lab_pin.sym} 460 300 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 400 0 0 {name=MUB1
L=4
W=16
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 460 370 0 1 {name=l67 sig_type=std_logic lab=dn_leg1}
C {devices/lab_pin.sym} 420 400 0 0 {name=l68 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 460 430 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 400 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 300 0 0 {name=MSB2
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 660 270 0 1 {name=l71 sig_type=std_logic lab=dn_tail}
C {devices/lab_pin.sym} 620 300 0 0 {name=l72 sig_type=std_logic lab=ip_code[2]}
C {devices/lab_pin.sym} 660 330 0 1 {name=l73 sig_type=std_logic lab=dn_leg2}
C {devices/lab_pin.sym} 660 300 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 400 0 0 {name=MUB2
L=4
W=32
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 660 370 0 1 {name=l75 sig_type=std_logic lab=dn_leg2}
C {devices/lab_pin.sym} 620 400 0 0 {name=l76 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 660 430 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 400 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 0 {name=MSB3
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 860 270 0 1 {name=l79 sig_type=std_logic lab=dn_tail}
C {devices/lab_pin.sym} 820 300 0 0 {name=l80 sig_type=std_logic lab=ip_code[3]}
C {devices/lab_pin.sym} 860 330 0 1 {name=l81 sig_type=std_logic lab=dn_leg3}
C {devices/lab_pin.sym} 860 300 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 400 0 0 {name=MUB3
L=4
W=64
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 860 370 0 1 {name=l83 sig_type=std_logic lab=dn_leg3}
C {devices/lab_pin.sym} 820 400 0 0 {name=l84 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 860 430 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 400 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 300 0 0 {name=MSB4
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 270 0 1 {name=l87 sig_type=std_logic lab=dn_tail}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l88 sig_type=std_logic lab=ip_code[4]}
C {devices/lab_pin.sym} 1060 330 0 1 {name=l89 sig_type=std_logic lab=dn_leg4}
C {devices/lab_pin.sym} 1060 300 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=MUB4
L=4
W=128
nf=64
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l91 sig_type=std_logic lab=dn_leg4}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l92 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l94 sig_type=std_logic lab=vss}
T {UP source and steering} 0 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 -300 0 0 {name=MPD
L=2
W=32
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 60 -270 0 1 {name=l95 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l96 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 60 -330 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 -300 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -300 0 0 {name=MPU
L=2
W=32
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 260 -270 0 1 {name=l99 sig_type=std_logic lab=up_tail}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l100 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 260 -330 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 -300 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {1:1 with MPD} 300 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -300 0 0 {name=MSU1
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 460 -270 0 1 {name=l103 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l104 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 460 -330 0 1 {name=l105 sig_type=std_logic lab=up_tail}
C {devices/lab_pin.sym} 460 -300 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 -300 0 0 {name=MSU2
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 660 -270 0 1 {name=l107 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l108 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 660 -330 0 1 {name=l109 sig_type=std_logic lab=up_tail}
C {devices/lab_pin.sym} 660 -300 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {dump to vref} 700 -280 0 0 0.2 0.2 {}
T {DN steering} 0 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -300 0 0 {name=MSD1
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 860 -330 0 1 {name=l111 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l112 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 860 -270 0 1 {name=l113 sig_type=std_logic lab=dn_tail}
C {devices/lab_pin.sym} 860 -300 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -300 0 0 {name=MSD2
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -330 0 1 {name=l115 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l116 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1060 -270 0 1 {name=l117 sig_type=std_logic lab=dn_tail}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l118 sig_type=std_logic lab=vss}
T {dump to vref} 1100 -280 0 0 0.2 0.2 {}
T {The off currents are dumped into vref. Only the UP and DN mismatch
loads the bias block while both sides are off.} 1250 -440 0 0 0.2 0.2 {}
T {R_P and C_P} 1300 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1320 0 0 0 {name=RP
W=0.69
L=20.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l119 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l120 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l121 sig_type=std_logic lab=vss}
T {10 k} 1360 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CP
model=cap_mim_m3_1
W=28
L=28.3
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l122 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l123 sig_type=std_logic lab=vref}
T {1.6 pF} 1540 20 0 0 0.2 0.2 {}
C {devices/capa.sym} 1320 200 0 0 {name=CW1
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l124 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l125 sig_type=std_logic lab=vss}
T {wire estimate} 1340 220 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 200 0 0 {name=CW2
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l126 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l127 sig_type=std_logic lab=vss}
T {wire estimate} 1520 220 0 0 0.2 0.2 {}
