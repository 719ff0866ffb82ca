v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=vp}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=iref}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=ip}
T {bias from iref} 0 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 400 0 0 {name=MREF
L=2
W=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 60 370 0 1 {name=l7 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 400 0 0 {name=l8 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 60 430 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 400 0 1 {name=l10 sig_type=std_logic lab=vss}
T {10 uA, long and at high overdrive for low flicker} 100 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 400 0 0 {name=MNB
L=2
W=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 260 370 0 1 {name=l11 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 220 400 0 0 {name=l12 sig_type=std_logic lab=refgate}
C {devices/lab_pin.sym} 260 430 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 400 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 400 0 0 {name=MPB
L=1
W=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 460 430 0 1 {name=l15 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 420 400 0 0 {name=l16 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 460 370 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 400 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 400 0 0 {name=MOFS
L=2
W=28
nf=14
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 660 370 0 1 {name=l19 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 620 400 0 0 {name=l20 sig_type=std_logic lab=refgate}
C {devices/lab_pin.sym} 660 430 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 400 0 1 {name=l22 sig_type=std_logic lab=vss}
T {I0 / 2} 700 420 0 0 0.2 0.2 {}
T {vp follower} 0 -120 0 0 0.25 0.25 {}
T {MIN1 and MIN2 keep their bulk on vss. Body effect sets the gain to about 0.82 / RD1,
which still tracks 1/R within 1% over the corners.} 0 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 0 0 0 {name=MFB1
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 60 30 0 1 {name=l23 sig_type=std_logic lab=fold1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l24 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 0 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {about 3 uA} 100 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 0 0 0 {name=MIN1
L=0.5
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l27 sig_type=std_logic lab=fold1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l28 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 260 30 0 1 {name=l29 sig_type=std_logic lab=deg1}
C {devices/lab_pin.sym} 260 0 0 1 {name=l30 sig_type=std_logic lab=vss}
T {runs at constant current} 300 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 0 0 0 {name=MLP1
L=1
W=16
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 460 30 0 1 {name=l31 sig_type=std_logic lab=deg1}
C {devices/lab_pin.sym} 420 0 0 0 {name=l32 sig_type=std_logic lab=fold1}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 0 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=RD1
W=0.69
L=14
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l35 sig_type=std_logic lab=deg1}
C {devices/lab_pin.sym} 640 30 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l37 sig_type=std_logic lab=vss}
T {g_mp R_P = 2 RP / RD1} 680 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=MCP1
L=1
W=16
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 860 30 0 1 {name=l38 sig_type=std_logic lab=copy1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l39 sig_type=std_logic lab=fold1}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 0 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MCN1
L=2
W=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l42 sig_type=std_logic lab=copy1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l43 sig_type=std_logic lab=copy1}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=MCS1
L=2
W=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l46 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l47 sig_type=std_logic lab=copy1}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l49 sig_type=std_logic lab=vss}
T {vref replica} 0 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 200 0 0 {name=MFB2
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 60 230 0 1 {name=l50 sig_type=std_logic lab=fold2}
C {devices/lab_pin.sym} 20 200 0 0 {name=l51 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 60 170 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 200 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 200 0 0 {name=MIN2
L=0.5
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 1 {name=l54 sig_type=std_logic lab=fold2}
C {devices/lab_pin.sym} 220 200 0 0 {name=l55 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 260 230 0 1 {name=l56 sig_type=std_logic lab=deg2}
C {devices/lab_pin.sym} 260 200 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 200 0 0 {name=MLP2
L=1
W=16
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 460 230 0 1 {name=l58 sig_type=std_logic lab=deg2}
C {devices/lab_pin.sym} 420 200 0 0 {name=l59 sig_type=std_logic lab=fold2}
C {devices/lab_pin.sym} 460 170 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 200 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 640 200 0 0 {name=RD2
W=0.69
L=14
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 170 0 1 {name=l62 sig_type=std_logic lab=deg2}
C {devices/lab_pin.sym} 640 230 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 200 0 0 {name=MCP2
L=1
W=16
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 1 {name=l65 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 820 200 0 0 {name=l66 sig_type=std_logic lab=fold2}
C {devices/lab_pin.sym} 860 170 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 200 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {output, 1:2} 1400 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 0 0 0 {name=MSUM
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
C {devices/lab_pin.sym} 1460 30 0 1 {name=l69 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l70 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 0 0 0 {name=MOUT
L=2
W=64
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1660 30 0 1 {name=l73 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l74 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1660 -30 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 1640 200 0 0 {name=CW1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1640 170 0 1 {name=l77 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1640 230 0 1 {name=l78 sig_type=std_logic lab=vss}
T {wire estimate} 1660 220 0 0 0.2 0.2 {}
T {reference gate filter} 0 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 40 660 0 0 {name=RG
W=0.35
L=300
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 40 630 0 1 {name=l901 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 40 690 0 1 {name=l902 sig_type=std_logic lab=refgate}
C {devices/lab_pin.sym} 20 660 0 0 {name=l903 sig_type=std_logic lab=vss}
T {about 270k} 65 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 660 0 0 {name=CG model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 630 0 0 {name=l904 sig_type=std_logic lab=refgate}
C {devices/lab_pin.sym} 240 690 0 0 {name=l905 sig_type=std_logic lab=vss}
T {about 7.2 pF, corner near 80 kHz. MOFS reaches ip doubled, so MREF's noise is kept off its gate.} 265 670 0 0 0.2 0.2 {}
