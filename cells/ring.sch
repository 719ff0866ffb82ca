v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=isum}
C {devices/opin.sym} -400 -310 0 0 {name=p4 lab=outp}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=outn}
T {isum diode, three units} 0 -480 0 0 0.3 0.3 {}
T {The stages hold twelve tail units against these three (1:4).} 0 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -380 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -410 0 1 {name=l1 sig_type=std_logic lab=isum}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l2 sig_type=std_logic lab=isum}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -380 0 0 {name=M2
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
C {devices/lab_pin.sym} 220 -410 0 1 {name=l5 sig_type=std_logic lab=isum}
C {devices/lab_pin.sym} 180 -380 0 0 {name=l6 sig_type=std_logic lab=isum}
C {devices/lab_pin.sym} 220 -350 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -380 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -380 0 0 {name=M3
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
C {devices/lab_pin.sym} 420 -410 0 1 {name=l9 sig_type=std_logic lab=isum}
C {devices/lab_pin.sym} 380 -380 0 0 {name=l10 sig_type=std_logic lab=isum}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -380 0 1 {name=l12 sig_type=std_logic lab=vss}
T {three stages} 0 -240 0 0 0.3 0.3 {}
C {ring_stage.sym} 100 -160 0 0 {name=x1}
C {devices/lab_pin.sym} 0 -160 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -140 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l15 sig_type=std_logic lab=isum}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l16 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l17 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 200 -160 0 1 {name=l18 sig_type=std_logic lab=stage1p}
C {devices/lab_pin.sym} 200 -140 0 1 {name=l19 sig_type=std_logic lab=stage1n}
C {ring_stage.sym} 450 -160 0 0 {name=x2}
C {devices/lab_pin.sym} 350 -160 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 350 -140 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 350 -120 0 0 {name=l22 sig_type=std_logic lab=isum}
C {devices/lab_pin.sym} 350 -100 0 0 {name=l23 sig_type=std_logic lab=stage1p}
C {devices/lab_pin.sym} 350 -80 0 0 {name=l24 sig_type=std_logic lab=stage1n}
C {devices/lab_pin.sym} 550 -160 0 1 {name=l25 sig_type=std_logic lab=stage2p}
C {devices/lab_pin.sym} 550 -140 0 1 {name=l26 sig_type=std_logic lab=stage2n}
C {ring_stage.sym} 800 -160 0 0 {name=x3}
C {devices/lab_pin.sym} 700 -160 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -140 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l29 sig_type=std_logic lab=isum}
C {devices/lab_pin.sym} 700 -100 0 0 {name=l30 sig_type=std_logic lab=stage2p}
C {devices/lab_pin.sym} 700 -80 0 0 {name=l31 sig_type=std_logic lab=stage2n}
C {devices/lab_pin.sym} 900 -160 0 1 {name=l32 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 900 -140 0 1 {name=l33 sig_type=std_logic lab=outn}
