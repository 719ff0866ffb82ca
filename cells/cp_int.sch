v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -540 0 0 {name=p3 lab=up}
C {devices/ipin.sym} -600 -510 0 0 {name=p4 lab=upb}
C {devices/ipin.sym} -600 -480 0 0 {name=p5 lab=dn}
C {devices/ipin.sym} -600 -450 0 0 {name=p6 lab=dnb}
C {devices/ipin.sym} -600 -420 0 0 {name=p7 lab=ii_code[4:0]}
C {devices/ipin.sym} -600 -390 0 0 {name=p8 lab=hold}
C {devices/ipin.sym} -600 -360 0 0 {name=p9 lab=guard}
C {devices/ipin.sym} -600 -330 0 0 {name=p10 lab=preset}
C {devices/ipin.sym} -600 -300 0 0 {name=p11 lab=iref}
C {devices/ipin.sym} -600 -270 0 0 {name=p12 lab=vmid}
C {devices/opin.sym} -600 -240 0 0 {name=p13 lab=vint}
T {code DAC, 1 uA per LSB} -100 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=19 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=iref}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {10 uA diode, trimmed for the PMOS mirror loss} 45 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l5 lab=leg0}
C {devices/lab_pin.sym} 270 30 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 230 0 0 0 {name=l7 lab=iref}
C {devices/lab_pin.sym} 270 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 -150 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -180 0 1 {name=l9 lab=pgate}
C {devices/lab_pin.sym} 270 -120 0 1 {name=l10 lab=leg0}
C {devices/lab_pin.sym} 230 -150 0 0 {name=l11 lab=ii_code[0]}
C {devices/lab_pin.sym} 270 -150 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l13 lab=leg1}
C {devices/lab_pin.sym} 520 30 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 480 0 0 0 {name=l15 lab=iref}
C {devices/lab_pin.sym} 520 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l17 lab=pgate}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l18 lab=leg1}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l19 lab=ii_code[1]}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=M4 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 1 {name=l21 lab=leg2}
C {devices/lab_pin.sym} 770 30 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 730 0 0 0 {name=l23 lab=iref}
C {devices/lab_pin.sym} 770 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 -150 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -180 0 1 {name=l25 lab=pgate}
C {devices/lab_pin.sym} 770 -120 0 1 {name=l26 lab=leg2}
C {devices/lab_pin.sym} 730 -150 0 0 {name=l27 lab=ii_code[2]}
C {devices/lab_pin.sym} 770 -150 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M5 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l29 lab=leg3}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l31 lab=iref}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l33 lab=pgate}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l34 lab=leg3}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l35 lab=ii_code[3]}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 0 0 0 {name=M6 L=2 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -30 0 1 {name=l37 lab=leg4}
C {devices/lab_pin.sym} 1270 30 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l39 lab=iref}
C {devices/lab_pin.sym} 1270 0 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -150 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -180 0 1 {name=l41 lab=pgate}
C {devices/lab_pin.sym} 1270 -120 0 1 {name=l42 lab=leg4}
C {devices/lab_pin.sym} 1230 -150 0 0 {name=l43 lab=ii_code[4]}
C {devices/lab_pin.sym} 1270 -150 0 1 {name=l44 lab=vss}
T {mirrors, x2 to the pump} 1550 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -150 0 0 {name=M12 L=2 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 -180 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1570 -120 0 1 {name=l46 lab=pgate}
C {devices/lab_pin.sym} 1530 -150 0 0 {name=l47 lab=pgate}
C {devices/lab_pin.sym} 1570 -150 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -150 0 0 {name=M13 L=2 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -180 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=l50 lab=ngate}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l51 lab=pgate}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M14 L=2 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l53 lab=ngate}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l55 lab=ngate}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2050 -150 0 0 {name=M15 L=2 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2070 -180 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 2070 -120 0 1 {name=l58 lab=source}
C {devices/lab_pin.sym} 2030 -150 0 0 {name=l59 lab=pgate}
C {devices/lab_pin.sym} 2070 -150 0 1 {name=l60 lab=vdd}
T {UP source, 2 uA per LSB} 2095 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2050 250 0 0 {name=M16 L=2 W=24 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2070 220 0 1 {name=l61 lab=sink}
C {devices/lab_pin.sym} 2070 280 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 2030 250 0 0 {name=l63 lab=ngate}
C {devices/lab_pin.sym} 2070 250 0 1 {name=l64 lab=vss}
T {lvt sink keeps headroom at vint 0.4 V} 2095 200 0 0 0.2 0.2 {}
T {steering} 2300 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 0 0 0 {name=M17 L=0.35 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l65 lab=source}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l66 lab=common}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l67 lab=upb}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2550 0 0 0 {name=M18 L=0.35 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2570 -30 0 1 {name=l69 lab=source}
C {devices/lab_pin.sym} 2570 30 0 1 {name=l70 lab=dump}
C {devices/lab_pin.sym} 2530 0 0 0 {name=l71 lab=up}
C {devices/lab_pin.sym} 2570 0 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 150 0 0 {name=M19 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 120 0 1 {name=l73 lab=common}
C {devices/lab_pin.sym} 2320 180 0 1 {name=l74 lab=sink}
C {devices/lab_pin.sym} 2280 150 0 0 {name=l75 lab=dn}
C {devices/lab_pin.sym} 2320 150 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2550 150 0 0 {name=M20 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2570 120 0 1 {name=l77 lab=dump}
C {devices/lab_pin.sym} 2570 180 0 1 {name=l78 lab=sink}
C {devices/lab_pin.sym} 2530 150 0 0 {name=l79 lab=dnb}
C {devices/lab_pin.sym} 2570 150 0 1 {name=l80 lab=vss}
T {hold switch} 2850 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2850 0 0 0 {name=M21 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2870 -30 0 1 {name=l81 lab=vint}
C {devices/lab_pin.sym} 2870 30 0 1 {name=l82 lab=common}
C {devices/lab_pin.sym} 2830 0 0 0 {name=l83 lab=isolateb}
C {devices/lab_pin.sym} 2870 0 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2850 150 0 0 {name=M22 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2870 120 0 1 {name=l85 lab=common}
C {devices/lab_pin.sym} 2870 180 0 1 {name=l86 lab=vint}
C {devices/lab_pin.sym} 2830 150 0 0 {name=l87 lab=isolate}
C {devices/lab_pin.sym} 2870 150 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 0 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3120 -30 0 1 {name=l89 lab=vint}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l90 lab=vint}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l91 lab=isolate}
C {devices/lab_pin.sym} 3120 0 0 1 {name=l92 lab=vss}
T {dummies take back the channel charge} 3145 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 150 0 0 {name=M24 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3120 120 0 1 {name=l93 lab=vint}
C {devices/lab_pin.sym} 3120 180 0 1 {name=l94 lab=vint}
C {devices/lab_pin.sym} 3080 150 0 0 {name=l95 lab=isolateb}
C {devices/lab_pin.sym} 3120 150 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3350 0 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3370 -30 0 1 {name=l97 lab=dump}
C {devices/lab_pin.sym} 3370 30 0 1 {name=l98 lab=common}
C {devices/lab_pin.sym} 3330 0 0 0 {name=l99 lab=isolate}
C {devices/lab_pin.sym} 3370 0 0 1 {name=l100 lab=vss}
T {ties common to the OTA in hold} 3395 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3350 150 0 0 {name=M26 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3370 120 0 1 {name=l101 lab=common}
C {devices/lab_pin.sym} 3370 180 0 1 {name=l102 lab=dump}
C {devices/lab_pin.sym} 3330 150 0 0 {name=l103 lab=isolateb}
C {devices/lab_pin.sym} 3370 150 0 1 {name=l104 lab=vdd}
T {preset T-switch} 3600 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 0 0 0 {name=M27 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l105 lab=vint}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l106 lab=middle}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l107 lab=preset}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 150 0 0 {name=M28 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 120 0 1 {name=l109 lab=middle}
C {devices/lab_pin.sym} 3620 180 0 1 {name=l110 lab=vint}
C {devices/lab_pin.sym} 3580 150 0 0 {name=l111 lab=presetb}
C {devices/lab_pin.sym} 3620 150 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3850 0 0 0 {name=M29 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3870 -30 0 1 {name=l113 lab=vmid}
C {devices/lab_pin.sym} 3870 30 0 1 {name=l114 lab=middle}
C {devices/lab_pin.sym} 3830 0 0 0 {name=l115 lab=preset}
C {devices/lab_pin.sym} 3870 0 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3850 150 0 0 {name=M30 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3870 120 0 1 {name=l117 lab=middle}
C {devices/lab_pin.sym} 3870 180 0 1 {name=l118 lab=vmid}
C {devices/lab_pin.sym} 3830 150 0 0 {name=l119 lab=presetb}
C {devices/lab_pin.sym} 3870 150 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4100 0 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4120 -30 0 1 {name=l121 lab=dump}
C {devices/lab_pin.sym} 4120 30 0 1 {name=l122 lab=middle}
C {devices/lab_pin.sym} 4080 0 0 0 {name=l123 lab=presetb}
C {devices/lab_pin.sym} 4120 0 0 1 {name=l124 lab=vss}
T {middle follows vint when open} 4145 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 150 0 0 {name=M32 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4120 120 0 1 {name=l125 lab=middle}
C {devices/lab_pin.sym} 4120 180 0 1 {name=l126 lab=dump}
C {devices/lab_pin.sym} 4080 150 0 0 {name=l127 lab=preset}
C {devices/lab_pin.sym} 4120 150 0 1 {name=l128 lab=vdd}
T {mode logic} 0 400 0 0 0.3 0.3 {}
C {sky130_stdcells/nor3_1.sym} 100 600 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 40 560 0 0 {name=l129 lab=hold}
C {devices/lab_pin.sym} 40 600 0 0 {name=l130 lab=guard}
C {devices/lab_pin.sym} 40 640 0 0 {name=l131 lab=preset}
C {devices/lab_pin.sym} 160 600 0 1 {name=l132 lab=isolateb}
C {sky130_stdcells/inv_2.sym} 350 600 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 310 600 0 0 {name=l133 lab=isolateb}
C {devices/lab_pin.sym} 390 600 0 1 {name=l134 lab=isolate}
C {sky130_stdcells/inv_1.sym} 350 750 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 310 750 0 0 {name=l135 lab=preset}
C {devices/lab_pin.sym} 390 750 0 1 {name=l136 lab=presetb}
T {OTA and capacitors} 700 400 0 0 0.3 0.3 {}
C {cp_int_ota.sym} 900 600 0 0 {name=x4 }
C {devices/lab_pin.sym} 800 550 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 800 570 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 800 590 0 0 {name=l139 lab=iref}
C {devices/lab_pin.sym} 800 610 0 0 {name=l140 lab=vint}
C {devices/lab_pin.sym} 800 630 0 0 {name=l141 lab=dump}
C {devices/lab_pin.sym} 1000 550 0 1 {name=l142 lab=dump}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 600 0 0 {name=C1 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 0 0 {name=l143 lab=vint}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l144 lab=vss}
T {C_I 20 pF} 1330 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 600 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 570 0 0 {name=l145 lab=dump}
C {devices/lab_pin.sym} 1550 630 0 0 {name=l146 lab=vss}
T {holds dump during single-sided pulses} 1580 550 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 600 0 0 {name=C3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l147 lab=common}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l148 lab=vss}
T {wire estimate} 1820 635 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 600 0 0 {name=C4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l149 lab=dump}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l150 lab=vss}
T {wire estimate} 2020 635 0 0 0.2 0.2 {}
