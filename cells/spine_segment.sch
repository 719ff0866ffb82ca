v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {input stage} -60 -220 0 0 0.3 0.3 {}
T {tap driver} 240 -220 0 0 0.3 0.3 {}
T {1 mm met4, three RC sections} 560 -220 0 0 0.3 0.3 {}
T {Plain capacitors are the wire estimate, 200 fF per mm split in three.} 560 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=Mp1
L=0.15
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
T {3x n for equal edges} 40 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l4 lab=mid}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mn1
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
T {about 25 fF on the tap} 40 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 lab=mid}
C {devices/lab_pin.sym} 20 100 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 100 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 20 130 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=Mp2
L=0.15
W=34.5
nf=5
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
T {centres the duty shift over corners} 340 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l11 lab=mid}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l12 lab=drive}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=Mn2
L=0.15
W=12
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
T {drives about 0.4 pF} 340 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 70 0 1 {name=l13 lab=drive}
C {devices/lab_pin.sym} 320 100 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 280 100 0 0 {name=l15 lab=mid}
C {devices/lab_pin.sym} 320 130 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/res_generic_m4.sym} 600 0 0 0 {name=R1
W=1.2
L=333.3
model=res_generic_m4
mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l17 lab=drive}
C {devices/lab_pin.sym} 600 30 0 0 {name=l18 lab=wire1}
C {devices/capa.sym} 700 100 0 0 {name=C1
m=1
value=66.7f}
C {devices/lab_pin.sym} 700 70 0 1 {name=l19 lab=wire1}
C {devices/lab_pin.sym} 700 130 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/res_generic_m4.sym} 800 0 0 0 {name=R2
W=1.2
L=333.3
model=res_generic_m4
mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l21 lab=wire1}
C {devices/lab_pin.sym} 800 30 0 0 {name=l22 lab=wire2}
C {devices/capa.sym} 900 100 0 0 {name=C2
m=1
value=66.7f}
C {devices/lab_pin.sym} 900 70 0 1 {name=l23 lab=wire2}
C {devices/lab_pin.sym} 900 130 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/res_generic_m4.sym} 1000 0 0 0 {name=R3
W=1.2
L=333.3
model=res_generic_m4
mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l25 lab=wire2}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l26 lab=out}
C {devices/capa.sym} 1100 100 0 0 {name=C3
m=1
value=66.7f}
C {devices/lab_pin.sym} 1100 70 0 1 {name=l27 lab=out}
C {devices/lab_pin.sym} 1100 130 0 1 {name=l28 lab=vss}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=in}
C {devices/opin.sym} -300 -210 0 0 {name=p4 lab=out}
