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
T {starved inverters} 0 -500 0 0 0.3 0.3 {}
T {Pull-ups of 12/0.2 are enough for the rise, which is not starved, and save ring current.} 0 -480 0 0 0.2 0.2 {}
T {Switches of 21/0.3 load the outputs so that 800 MHz needs about the first cut's isum,} 0 -460 0 0 0.2 0.2 {}
T {and they keep the tails in saturation up to 750 uA.} 0 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=M1
L=0.2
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
C {devices/lab_pin.sym} 20 -410 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l3 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=M2
L=0.3
W=21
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
C {devices/lab_pin.sym} 20 -310 0 1 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l7 sig_type=std_logic lab=tailp}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -380 0 0 {name=M3
L=0.2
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
C {devices/lab_pin.sym} 220 -410 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -380 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 220 -350 0 1 {name=l11 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 220 -380 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -280 0 0 {name=M4
L=0.3
W=21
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
C {devices/lab_pin.sym} 220 -310 0 1 {name=l13 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 180 -280 0 0 {name=l14 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l15 sig_type=std_logic lab=tailn}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l16 sig_type=std_logic lab=vss}
T {weak latch} 450 -500 0 0 0.3 0.3 {}
T {The pull-downs share the starved node so that the latch scales with isum.} 450 -480 0 0 0.2 0.2 {}
T {Pull-up of 0.9 in step with the smaller loads, since a stronger one fights the starved fall} 450 -460 0 0 0.2 0.2 {}
T {and slows the ring near 100 uA.} 450 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -380 0 0 {name=M5
L=0.2
W=0.9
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
C {devices/lab_pin.sym} 470 -410 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 430 -380 0 0 {name=l18 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 470 -350 0 1 {name=l19 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 470 -380 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 450 -280 0 0 {name=M6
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
C {devices/lab_pin.sym} 470 -310 0 1 {name=l21 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 430 -280 0 0 {name=l22 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 470 -250 0 1 {name=l23 sig_type=std_logic lab=tailp}
C {devices/lab_pin.sym} 470 -280 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 650 -380 0 0 {name=M7
L=0.2
W=0.9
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
C {devices/lab_pin.sym} 670 -410 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 630 -380 0 0 {name=l26 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 670 -350 0 1 {name=l27 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 670 -380 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 650 -280 0 0 {name=M8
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
C {devices/lab_pin.sym} 670 -310 0 1 {name=l29 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 630 -280 0 0 {name=l30 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 670 -250 0 1 {name=l31 sig_type=std_logic lab=tailn}
C {devices/lab_pin.sym} 670 -280 0 1 {name=l32 sig_type=std_logic lab=vss}
T {tails, two units a side} 0 -200 0 0 0.3 0.3 {}
T {The isum diode's unit and resistor, so the mirror holds 1:4 with the same headroom.} 0 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -110 0 0 {name=M9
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
C {devices/lab_pin.sym} 20 -140 0 1 {name=l33 sig_type=std_logic lab=tailp}
C {devices/lab_pin.sym} -20 -110 0 0 {name=l34 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l35 sig_type=std_logic lab=sourcep}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 20 -10 0 0 {name=R1
L=1.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l37 sig_type=std_logic lab=sourcep}
C {devices/lab_pin.sym} 20 20 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 -10 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -110 0 0 {name=M10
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
C {devices/lab_pin.sym} 220 -140 0 1 {name=l40 sig_type=std_logic lab=tailp}
C {devices/lab_pin.sym} 180 -110 0 0 {name=l41 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l42 sig_type=std_logic lab=sourcep}
C {devices/lab_pin.sym} 220 -110 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 220 -10 0 0 {name=R2
L=1.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 220 -40 0 1 {name=l44 sig_type=std_logic lab=sourcep}
C {devices/lab_pin.sym} 220 20 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 -10 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -110 0 0 {name=M11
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
C {devices/lab_pin.sym} 420 -140 0 1 {name=l47 sig_type=std_logic lab=tailn}
C {devices/lab_pin.sym} 380 -110 0 0 {name=l48 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l49 sig_type=std_logic lab=sourcen}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 -10 0 0 {name=R3
L=1.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l51 sig_type=std_logic lab=sourcen}
C {devices/lab_pin.sym} 420 20 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -10 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -110 0 0 {name=M12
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
C {devices/lab_pin.sym} 620 -140 0 1 {name=l54 sig_type=std_logic lab=tailn}
C {devices/lab_pin.sym} 580 -110 0 0 {name=l55 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l56 sig_type=std_logic lab=sourcen}
C {devices/lab_pin.sym} 620 -110 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 620 -10 0 0 {name=R4
L=1.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l58 sig_type=std_logic lab=sourcen}
C {devices/lab_pin.sym} 620 20 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -10 0 0 {name=l60 sig_type=std_logic lab=vss}
