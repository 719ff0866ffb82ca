v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 120 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 160 0 0 {name=p4 lab=rst}
C {ipin.sym} -400 200 0 0 {name=p5 lab=rstb}
C {opin.sym} -400 240 0 0 {name=p6 lab=q}
T {armed node a} -60 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=0.15 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=M2 W=1 L=0.15 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 30 0 0 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 260 -30 0 0 {name=l7 sig_type=std_logic lab=a1}
C {lab_pin.sym} 260 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M3 W=0.5 L=0.15 model=nfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 -30 0 0 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=rst}
C {lab_pin.sym} 500 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {dynamic stage b} -60 110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M4 W=1 L=0.15 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 0 {name=l13 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 170 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 200 0 0 {name=M5 W=1 L=0.15 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 230 0 0 {name=l17 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 200 0 0 {name=l18 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 260 170 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 200 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {b high before rst ends} 180 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=M6 W=1 L=0.15 model=nfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 170 0 0 {name=l21 sig_type=std_logic lab=b}
C {lab_pin.sym} 460 200 0 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 500 230 0 0 {name=l23 sig_type=std_logic lab=b1}
C {lab_pin.sym} 500 200 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=M7 W=1 L=0.15 model=nfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 170 0 0 {name=l25 sig_type=std_logic lab=b1}
C {lab_pin.sym} 700 200 0 0 {name=l26 sig_type=std_logic lab=a}
C {lab_pin.sym} 740 230 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {output stage q} -60 310 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M8 W=2 L=0.15 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 430 0 0 {name=l29 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 400 0 0 {name=l30 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 370 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {fast set} -60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 400 0 0 {name=M9 W=1 L=0.15 model=nfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 370 0 0 {name=l33 sig_type=std_logic lab=q}
C {lab_pin.sym} 220 400 0 0 {name=l34 sig_type=std_logic lab=b}
C {lab_pin.sym} 260 430 0 0 {name=l35 sig_type=std_logic lab=q1}
C {lab_pin.sym} 260 400 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 400 0 0 {name=M10 W=1 L=0.15 model=nfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 370 0 0 {name=l37 sig_type=std_logic lab=q1}
C {lab_pin.sym} 460 400 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 500 430 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 400 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=M11 W=1 L=0.15 model=nfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 370 0 0 {name=l41 sig_type=std_logic lab=q}
C {lab_pin.sym} 700 400 0 0 {name=l42 sig_type=std_logic lab=rst}
C {lab_pin.sym} 740 430 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 400 0 0 {name=l44 sig_type=std_logic lab=vss}
T {reset pull-down} 660 450 0 0 0.2 0.2 {}
T {keeper} -60 510 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M12 W=0.42 L=0.15 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 630 0 0 {name=l45 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 600 0 0 {name=l46 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 570 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 600 0 0 {name=M13 W=0.42 L=0.15 model=nfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 570 0 0 {name=l49 sig_type=std_logic lab=qb}
C {lab_pin.sym} 220 600 0 0 {name=l50 sig_type=std_logic lab=q}
C {lab_pin.sym} 260 630 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 600 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 600 0 0 {name=M14 W=0.42 L=0.5 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 630 0 0 {name=l53 sig_type=std_logic lab=q}
C {lab_pin.sym} 460 600 0 0 {name=l54 sig_type=std_logic lab=qb}
C {lab_pin.sym} 500 570 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 600 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {weak, long L} 420 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=M15 W=0.42 L=0.5 model=nfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 570 0 0 {name=l57 sig_type=std_logic lab=q}
C {lab_pin.sym} 700 600 0 0 {name=l58 sig_type=std_logic lab=qb}
C {lab_pin.sym} 740 630 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 600 0 0 {name=l60 sig_type=std_logic lab=vss}
T {weak, long L} 660 650 0 0 0.2 0.2 {}
T {The keeper holds q while clk is low or stuck, because q is otherwise floating then.} -60 720 0 0 0.25 0.25 {}
