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
T {isum diode, three units} 0 -560 0 0 0.3 0.3 {}
T {The stages hold twelve units of the same device and resistor against these three (1:4).} 0 -540 0 0 0.2 0.2 {}
T {lvt at L = 1 keeps flicker under a tenth of the noise at 1 MHz, and its low threshold leaves room for the resistors.} 0 -520 0 0 0.2 0.2 {}
T {W = 20 a unit, because wider tails never empty their node and the ring then runs fast and steep.} 0 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -420 0 0 {name=M1
L=1
W=20
nf=2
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
C {devices/lab_pin.sym} 20 -450 0 1 {name=l1 sig_type=std_logic lab=isum}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l2 sig_type=std_logic lab=isum}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l3 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 20 -320 0 0 {name=R1
L=1.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l5 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 -320 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -420 0 0 {name=M2
L=1
W=20
nf=2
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
C {devices/lab_pin.sym} 220 -450 0 1 {name=l8 sig_type=std_logic lab=isum}
C {devices/lab_pin.sym} 180 -420 0 0 {name=l9 sig_type=std_logic lab=isum}
C {devices/lab_pin.sym} 220 -390 0 1 {name=l10 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 220 -320 0 0 {name=R2
L=1.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 220 -350 0 1 {name=l12 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 220 -290 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 -320 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -420 0 0 {name=M3
L=1
W=20
nf=2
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
C {devices/lab_pin.sym} 420 -450 0 1 {name=l15 sig_type=std_logic lab=isum}
C {devices/lab_pin.sym} 380 -420 0 0 {name=l16 sig_type=std_logic lab=isum}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l17 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 -320 0 0 {name=R3
L=1.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l19 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -320 0 0 {name=l21 sig_type=std_logic lab=vss}
T {600 ohm a unit (g_m R about 0.7 at 150 uA) cuts the device noise by three} 600 -360 0 0 0.2 0.2 {}
T {for 90 mV, so V(isum) stays at 0.98 V at 800 uA (tt)} 600 -340 0 0 0.2 0.2 {}
T {and 0.96 V at 650 uA (ss, 125 C).} 600 -320 0 0 0.2 0.2 {}
T {three stages} 0 -240 0 0 0.3 0.3 {}
C {ring_stage.sym} 100 -160 0 0 {name=x1}
C {devices/lab_pin.sym} 0 -160 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -140 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l24 sig_type=std_logic lab=isum}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l25 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l26 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 200 -160 0 1 {name=l27 sig_type=std_logic lab=stage1p}
C {devices/lab_pin.sym} 200 -140 0 1 {name=l28 sig_type=std_logic lab=stage1n}
C {ring_stage.sym} 450 -160 0 0 {name=x2}
C {devices/lab_pin.sym} 350 -160 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 350 -140 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 350 -120 0 0 {name=l31 sig_type=std_logic lab=isum}
C {devices/lab_pin.sym} 350 -100 0 0 {name=l32 sig_type=std_logic lab=stage1p}
C {devices/lab_pin.sym} 350 -80 0 0 {name=l33 sig_type=std_logic lab=stage1n}
C {devices/lab_pin.sym} 550 -160 0 1 {name=l34 sig_type=std_logic lab=stage2p}
C {devices/lab_pin.sym} 550 -140 0 1 {name=l35 sig_type=std_logic lab=stage2n}
C {ring_stage.sym} 800 -160 0 0 {name=x3}
C {devices/lab_pin.sym} 700 -160 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -140 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l38 sig_type=std_logic lab=isum}
C {devices/lab_pin.sym} 700 -100 0 0 {name=l39 sig_type=std_logic lab=stage2p}
C {devices/lab_pin.sym} 700 -80 0 0 {name=l40 sig_type=std_logic lab=stage2n}
C {devices/lab_pin.sym} 900 -160 0 1 {name=l41 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 900 -140 0 1 {name=l42 sig_type=std_logic lab=outn}
