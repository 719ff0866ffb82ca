v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {four segments, 1 mm each} -100 -200 0 0 0.3 0.3 {}
C {spine_segment.sym} 0 0 0 0 {name=xseg0}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -80 10 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 80 30 0 1 {name=l4 lab=tap0}
C {spine_segment.sym} 300 0 0 0 {name=xseg1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 220 -10 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 220 10 0 0 {name=l7 lab=tap0}
C {devices/lab_pin.sym} 380 30 0 1 {name=l8 lab=tap1}
C {spine_segment.sym} 600 0 0 0 {name=xseg2}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 520 -10 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 520 10 0 0 {name=l11 lab=tap1}
C {devices/lab_pin.sym} 680 30 0 1 {name=l12 lab=tap2}
C {spine_segment.sym} 900 0 0 0 {name=xseg3}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 820 -10 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 820 10 0 0 {name=l15 lab=tap2}
C {devices/lab_pin.sym} 980 30 0 1 {name=l16 lab=tap3}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=in}
C {devices/opin.sym} -300 -210 0 0 {name=p4 lab=tap0}
C {devices/opin.sym} -300 -180 0 0 {name=p5 lab=tap1}
C {devices/opin.sym} -300 -150 0 0 {name=p6 lab=tap2}
C {devices/opin.sym} -300 -120 0 0 {name=p7 lab=tap3}
