v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 120 0 0 {name=p3 lab=q}
C {ipin.sym} -400 160 0 0 {name=p4 lab=run}
C {ipin.sym} -400 180 0 0 {name=p7 lab=trip_b}
C {opin.sym} -400 200 0 0 {name=p5 lab=p}
C {opin.sym} -400 240 0 0 {name=p6 lab=pb}
T {gate with run} -60 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=0.15 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=sb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=M2 W=1 L=0.15 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 30 0 0 {name=l5 sig_type=std_logic lab=sb}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=run}
C {lab_pin.sym} 260 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M3 W=1.5 L=0.15 model=nfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 -30 0 0 {name=l9 sig_type=std_logic lab=sb}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=q}
C {lab_pin.sym} 500 30 0 0 {name=l11 sig_type=std_logic lab=g1}
C {lab_pin.sym} 500 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M4 W=1.5 L=0.15 model=nfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 -30 0 0 {name=l13 sig_type=std_logic lab=g1}
C {lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=run}
C {lab_pin.sym} 740 30 0 0 {name=l15 sig_type=std_logic lab=g2}
C {lab_pin.sym} 740 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M14 W=1.5 L=0.15 model=nfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -30 0 0 {name=l49 sig_type=std_logic lab=g2}
C {lab_pin.sym} 940 0 0 0 {name=l50 sig_type=std_logic lab=trip_b}
C {lab_pin.sym} 980 30 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M13 W=3 L=0.15 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 30 0 0 {name=l53 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1180 0 0 0 {name=l54 sig_type=std_logic lab=trip_b}
C {lab_pin.sym} 1220 -30 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {trip blanks sb} 1140 50 0 0 0.2 0.2 {}
T {complement path} -60 110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M5 W=2 L=0.15 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 0 {name=l17 sig_type=std_logic lab=sa}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 170 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=M6 W=1 L=0.15 model=nfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 170 0 0 {name=l21 sig_type=std_logic lab=sa}
C {lab_pin.sym} 220 200 0 0 {name=l22 sig_type=std_logic lab=sb}
C {lab_pin.sym} 260 230 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 200 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 200 0 0 {name=M7 W=2 L=0.15 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 230 0 0 {name=l25 sig_type=std_logic lab=pb}
C {lab_pin.sym} 460 200 0 0 {name=l26 sig_type=std_logic lab=sa}
C {lab_pin.sym} 500 170 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {20 fF switch load} 420 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=M8 W=1 L=0.15 model=nfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 170 0 0 {name=l29 sig_type=std_logic lab=pb}
C {lab_pin.sym} 700 200 0 0 {name=l30 sig_type=std_logic lab=sa}
C {lab_pin.sym} 740 230 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {true path} -60 310 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M9 W=1 L=0.15 model=nfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 0 {name=l33 sig_type=std_logic lab=st}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l35 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 400 0 0 {name=l36 sig_type=std_logic lab=vss}
T {pass gate matches inverter} -60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 400 0 0 {name=M10 W=2 L=0.15 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 430 0 0 {name=l37 sig_type=std_logic lab=st}
C {lab_pin.sym} 220 400 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 370 0 0 {name=l39 sig_type=std_logic lab=sb}
C {lab_pin.sym} 260 400 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 400 0 0 {name=M11 W=2 L=0.15 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 430 0 0 {name=l41 sig_type=std_logic lab=p}
C {lab_pin.sym} 460 400 0 0 {name=l42 sig_type=std_logic lab=st}
C {lab_pin.sym} 500 370 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 400 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {20 fF switch load} 420 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=M12 W=1 L=0.15 model=nfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 370 0 0 {name=l45 sig_type=std_logic lab=p}
C {lab_pin.sym} 700 400 0 0 {name=l46 sig_type=std_logic lab=st}
C {lab_pin.sym} 740 430 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 400 0 0 {name=l48 sig_type=std_logic lab=vss}
