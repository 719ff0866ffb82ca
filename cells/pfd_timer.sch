v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 120 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 160 0 0 {name=p4 lab=idle}
C {opin.sym} -400 200 0 0 {name=p5 lab=short}
C {opin.sym} -400 240 0 0 {name=p6 lab=long}
T {bias} -60 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {about 220k, 4.5 uA} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M1 W=1 L=1 model=nfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 -30 0 0 {name=l4 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 220 0 0 0 {name=l5 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 260 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M2 W=1 L=1 model=nfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 -30 0 0 {name=l8 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 460 0 0 0 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 500 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M3 W=2 L=1 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 30 0 0 {name=l12 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 700 0 0 0 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 740 -30 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {value of the current cancels} 660 50 0 0 0.2 0.2 {}
T {ramp sources} -60 110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M4 W=2 L=1 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 0 {name=l16 sig_type=std_logic lab=period}
C {lab_pin.sym} -20 200 0 0 {name=l17 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 170 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 200 0 0 {name=M5 W=2 L=1 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 230 0 0 {name=l20 sig_type=std_logic lab=short_ramp}
C {lab_pin.sym} 220 200 0 0 {name=l21 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 260 170 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 200 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 200 0 0 {name=M6 W=2 L=1 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 230 0 0 {name=l24 sig_type=std_logic lab=long_ramp}
C {lab_pin.sym} 460 200 0 0 {name=l25 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 500 170 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 200 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {three equal sources} -60 250 0 0 0.2 0.2 {}
T {period ramp, 10 units} -60 310 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C1 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l28 sig_type=std_logic lab=period}
C {lab_pin.sym} 0 430 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 400 0 0 {name=C2 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 370 0 0 {name=l30 sig_type=std_logic lab=period}
C {lab_pin.sym} 240 430 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 400 0 0 {name=C3 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l32 sig_type=std_logic lab=period}
C {lab_pin.sym} 480 430 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 400 0 0 {name=C4 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l34 sig_type=std_logic lab=period}
C {lab_pin.sym} 720 430 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 400 0 0 {name=C5 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 370 0 0 {name=l36 sig_type=std_logic lab=period}
C {lab_pin.sym} 960 430 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=C6 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l38 sig_type=std_logic lab=period}
C {lab_pin.sym} 1200 430 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 400 0 0 {name=C7 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 370 0 0 {name=l40 sig_type=std_logic lab=period}
C {lab_pin.sym} 1440 430 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 400 0 0 {name=C8 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 370 0 0 {name=l42 sig_type=std_logic lab=period}
C {lab_pin.sym} 1680 430 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 400 0 0 {name=C9 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 370 0 0 {name=l44 sig_type=std_logic lab=period}
C {lab_pin.sym} 1920 430 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 400 0 0 {name=C10 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2160 370 0 0 {name=l46 sig_type=std_logic lab=period}
C {lab_pin.sym} 2160 430 0 0 {name=l47 sig_type=std_logic lab=vss}
T {short ramp, 2 units} -60 510 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C11 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l48 sig_type=std_logic lab=short_ramp}
C {lab_pin.sym} 0 630 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 600 0 0 {name=C12 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 570 0 0 {name=l50 sig_type=std_logic lab=short_ramp}
C {lab_pin.sym} 240 630 0 0 {name=l51 sig_type=std_logic lab=vss}
T {long ramp, 15 units} -60 710 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C13 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l52 sig_type=std_logic lab=long_ramp}
C {lab_pin.sym} 0 830 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 800 0 0 {name=C14 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 770 0 0 {name=l54 sig_type=std_logic lab=long_ramp}
C {lab_pin.sym} 240 830 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 800 0 0 {name=C15 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 770 0 0 {name=l56 sig_type=std_logic lab=long_ramp}
C {lab_pin.sym} 480 830 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 800 0 0 {name=C16 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l58 sig_type=std_logic lab=long_ramp}
C {lab_pin.sym} 720 830 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 800 0 0 {name=C17 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 770 0 0 {name=l60 sig_type=std_logic lab=long_ramp}
C {lab_pin.sym} 960 830 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=C18 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l62 sig_type=std_logic lab=long_ramp}
C {lab_pin.sym} 1200 830 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 800 0 0 {name=C19 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 770 0 0 {name=l64 sig_type=std_logic lab=long_ramp}
C {lab_pin.sym} 1440 830 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 800 0 0 {name=C20 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 770 0 0 {name=l66 sig_type=std_logic lab=long_ramp}
C {lab_pin.sym} 1680 830 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 800 0 0 {name=C21 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 770 0 0 {name=l68 sig_type=std_logic lab=long_ramp}
C {lab_pin.sym} 1920 830 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 800 0 0 {name=C22 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2160 770 0 0 {name=l70 sig_type=std_logic lab=long_ramp}
C {lab_pin.sym} 2160 830 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 800 0 0 {name=C23 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 770 0 0 {name=l72 sig_type=std_logic lab=long_ramp}
C {lab_pin.sym} 2400 830 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 800 0 0 {name=C24 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2640 770 0 0 {name=l74 sig_type=std_logic lab=long_ramp}
C {lab_pin.sym} 2640 830 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 800 0 0 {name=C25 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2880 770 0 0 {name=l76 sig_type=std_logic lab=long_ramp}
C {lab_pin.sym} 2880 830 0 0 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 800 0 0 {name=C26 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3120 770 0 0 {name=l78 sig_type=std_logic lab=long_ramp}
C {lab_pin.sym} 3120 830 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3360 800 0 0 {name=C27 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3360 770 0 0 {name=l80 sig_type=std_logic lab=long_ramp}
C {lab_pin.sym} 3360 830 0 0 {name=l81 sig_type=std_logic lab=vss}
T {hold, 2 units} -60 910 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=C28 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l82 sig_type=std_logic lab=hold}
C {lab_pin.sym} 0 1030 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 1000 0 0 {name=C29 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 970 0 0 {name=l84 sig_type=std_logic lab=hold}
C {lab_pin.sym} 240 1030 0 0 {name=l85 sig_type=std_logic lab=vss}
T {comparator gate load on every ramp} -60 1110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M7 W=1 L=0.5 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1230 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l87 sig_type=std_logic lab=period}
C {lab_pin.sym} 20 1170 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 1200 0 0 {name=M8 W=1 L=0.5 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 1230 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=l91 sig_type=std_logic lab=period}
C {lab_pin.sym} 260 1170 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 1200 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 1200 0 0 {name=M9 W=1 L=0.5 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 1230 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 1200 0 0 {name=l95 sig_type=std_logic lab=period}
C {lab_pin.sym} 500 1170 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1200 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 1200 0 0 {name=M10 W=1 L=0.5 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1230 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1200 0 0 {name=l99 sig_type=std_logic lab=period}
C {lab_pin.sym} 740 1170 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1200 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 1200 0 0 {name=M11 W=1 L=0.5 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 1230 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1200 0 0 {name=l103 sig_type=std_logic lab=period}
C {lab_pin.sym} 980 1170 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1200 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M12 W=1 L=0.5 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1230 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l107 sig_type=std_logic lab=long_ramp}
C {lab_pin.sym} 1220 1170 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1200 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1200 0 0 {name=M13 W=1 L=0.5 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 1230 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1200 0 0 {name=l111 sig_type=std_logic lab=long_ramp}
C {lab_pin.sym} 1460 1170 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 1200 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1200 0 0 {name=M14 W=1 L=0.5 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 1230 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 1200 0 0 {name=l115 sig_type=std_logic lab=long_ramp}
C {lab_pin.sym} 1700 1170 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1200 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1200 0 0 {name=M15 W=1 L=0.5 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 1230 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 1200 0 0 {name=l119 sig_type=std_logic lab=long_ramp}
C {lab_pin.sym} 1940 1170 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 1200 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1200 0 0 {name=M16 W=1 L=0.5 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 1230 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 1200 0 0 {name=l123 sig_type=std_logic lab=long_ramp}
C {lab_pin.sym} 2180 1170 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 1200 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=M17 W=1 L=0.5 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 1230 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 1200 0 0 {name=l127 sig_type=std_logic lab=long_ramp}
C {lab_pin.sym} 2420 1170 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 1200 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2640 1200 0 0 {name=M18 W=1 L=0.5 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2660 1230 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 1200 0 0 {name=l131 sig_type=std_logic lab=long_ramp}
C {lab_pin.sym} 2660 1170 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 1200 0 0 {name=l133 sig_type=std_logic lab=vdd}
T {dummies keep the parasitic load in step with the unit count} -60 1250 0 0 0.2 0.2 {}
T {resets and sample} -60 1310 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M19 W=4 L=0.15 model=nfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1370 0 0 {name=l134 sig_type=std_logic lab=period}
C {lab_pin.sym} -20 1400 0 0 {name=l135 sig_type=std_logic lab=clear}
C {lab_pin.sym} 20 1430 0 0 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l137 sig_type=std_logic lab=vss}
T {empties in under 0.5 ns} -60 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1400 0 0 {name=M20 W=2 L=0.15 model=nfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 1370 0 0 {name=l138 sig_type=std_logic lab=short_ramp}
C {lab_pin.sym} 220 1400 0 0 {name=l139 sig_type=std_logic lab=idle}
C {lab_pin.sym} 260 1430 0 0 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 1400 0 0 {name=l141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 1400 0 0 {name=M21 W=4 L=0.15 model=nfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 1370 0 0 {name=l142 sig_type=std_logic lab=long_ramp}
C {lab_pin.sym} 460 1400 0 0 {name=l143 sig_type=std_logic lab=idle}
C {lab_pin.sym} 500 1430 0 0 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1400 0 0 {name=l145 sig_type=std_logic lab=vss}
T {empty within 1 ns of a pulse end} 420 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1400 0 0 {name=M22 W=2 L=0.15 model=nfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1370 0 0 {name=l146 sig_type=std_logic lab=hold}
C {lab_pin.sym} 700 1400 0 0 {name=l147 sig_type=std_logic lab=sample}
C {lab_pin.sym} 740 1430 0 0 {name=l148 sig_type=std_logic lab=period}
C {lab_pin.sym} 740 1400 0 0 {name=l149 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 1400 0 0 {name=M23 W=2 L=0.15 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 1430 0 0 {name=l150 sig_type=std_logic lab=hold}
C {lab_pin.sym} 940 1400 0 0 {name=l151 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 980 1370 0 0 {name=l152 sig_type=std_logic lab=period}
C {lab_pin.sym} 980 1400 0 0 {name=l153 sig_type=std_logic lab=vdd}
T {transmission gate} 660 1450 0 0 0.2 0.2 {}
T {sample, then clear, on each rising ref} -60 1510 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 0 1600 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 1600 0 0 {name=l154 sig_type=std_logic lab=ref}
C {lab_pin.sym} 40 1600 0 0 {name=l155 sig_type=std_logic lab=ref_b}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 240 1600 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 200 1600 0 0 {name=l156 sig_type=std_logic lab=ref}
C {lab_pin.sym} 280 1600 0 0 {name=l157 sig_type=std_logic lab=ref_late}
T {about 0.35 ns} 180 1650 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 480 1600 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 420 1580 0 0 {name=l158 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 420 1620 0 0 {name=l159 sig_type=std_logic lab=ref_late}
C {lab_pin.sym} 540 1600 0 0 {name=l160 sig_type=std_logic lab=sample}
C {sky130_stdcells/inv_1.sym} 720 1600 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 680 1600 0 0 {name=l161 sig_type=std_logic lab=sample}
C {lab_pin.sym} 760 1600 0 0 {name=l162 sig_type=std_logic lab=sample_b}
C {sky130_stdcells/inv_1.sym} 960 1600 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 920 1600 0 0 {name=l163 sig_type=std_logic lab=ref_late}
C {lab_pin.sym} 1000 1600 0 0 {name=l164 sig_type=std_logic lab=ref_late_b}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1200 1600 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 1600 0 0 {name=l165 sig_type=std_logic lab=ref_late}
C {lab_pin.sym} 1240 1600 0 0 {name=l166 sig_type=std_logic lab=ref_mid}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1440 1600 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1400 1600 0 0 {name=l167 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 1480 1600 0 0 {name=l168 sig_type=std_logic lab=ref_later}
C {sky130_stdcells/nor2_2.sym} 1680 1600 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1620 1580 0 0 {name=l169 sig_type=std_logic lab=ref_late_b}
C {lab_pin.sym} 1620 1620 0 0 {name=l170 sig_type=std_logic lab=ref_later}
C {lab_pin.sym} 1740 1600 0 0 {name=l171 sig_type=std_logic lab=clear}
T {about 0.7 ns} 1620 1650 0 0 0.2 0.2 {}
T {short comparator} -60 1710 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M24 W=6 L=1 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1830 0 0 {name=l172 sig_type=std_logic lab=short_tail}
C {lab_pin.sym} -20 1800 0 0 {name=l173 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 1770 0 0 {name=l174 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l175 sig_type=std_logic lab=vdd}
T {three times the source, for speed} -60 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1800 0 0 {name=M25 W=1 L=0.5 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 1830 0 0 {name=l176 sig_type=std_logic lab=short_x}
C {lab_pin.sym} 220 1800 0 0 {name=l177 sig_type=std_logic lab=short_ramp}
C {lab_pin.sym} 260 1770 0 0 {name=l178 sig_type=std_logic lab=short_tail}
C {lab_pin.sym} 260 1800 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 1800 0 0 {name=M26 W=1 L=0.5 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 1830 0 0 {name=l180 sig_type=std_logic lab=short_y}
C {lab_pin.sym} 460 1800 0 0 {name=l181 sig_type=std_logic lab=hold}
C {lab_pin.sym} 500 1770 0 0 {name=l182 sig_type=std_logic lab=short_tail}
C {lab_pin.sym} 500 1800 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1800 0 0 {name=M27 W=0.5 L=0.5 model=nfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1770 0 0 {name=l184 sig_type=std_logic lab=short_y}
C {lab_pin.sym} 700 1800 0 0 {name=l185 sig_type=std_logic lab=short_y}
C {lab_pin.sym} 740 1830 0 0 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1800 0 0 {name=l187 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 1800 0 0 {name=M28 W=0.5 L=0.5 model=nfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 1770 0 0 {name=l188 sig_type=std_logic lab=short_x}
C {lab_pin.sym} 940 1800 0 0 {name=l189 sig_type=std_logic lab=short_y}
C {lab_pin.sym} 980 1830 0 0 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1800 0 0 {name=l191 sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 1200 1800 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 1800 0 0 {name=l192 sig_type=std_logic lab=short_x}
C {lab_pin.sym} 1240 1800 0 0 {name=l193 sig_type=std_logic lab=short}
T {long comparator} -60 1910 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=M29 W=6 L=1 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2030 0 0 {name=l194 sig_type=std_logic lab=long_tail}
C {lab_pin.sym} -20 2000 0 0 {name=l195 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 1970 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2000 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 2000 0 0 {name=M30 W=1 L=0.5 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 2030 0 0 {name=l198 sig_type=std_logic lab=long_x}
C {lab_pin.sym} 220 2000 0 0 {name=l199 sig_type=std_logic lab=long_ramp}
C {lab_pin.sym} 260 1970 0 0 {name=l200 sig_type=std_logic lab=long_tail}
C {lab_pin.sym} 260 2000 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 2000 0 0 {name=M31 W=1 L=0.5 model=pfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 2030 0 0 {name=l202 sig_type=std_logic lab=long_y}
C {lab_pin.sym} 460 2000 0 0 {name=l203 sig_type=std_logic lab=hold}
C {lab_pin.sym} 500 1970 0 0 {name=l204 sig_type=std_logic lab=long_tail}
C {lab_pin.sym} 500 2000 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 2000 0 0 {name=M32 W=0.5 L=0.5 model=nfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1970 0 0 {name=l206 sig_type=std_logic lab=long_y}
C {lab_pin.sym} 700 2000 0 0 {name=l207 sig_type=std_logic lab=long_y}
C {lab_pin.sym} 740 2030 0 0 {name=l208 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 2000 0 0 {name=l209 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 2000 0 0 {name=M33 W=0.5 L=0.5 model=nfet_01v8 spiceprefix=X nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 1970 0 0 {name=l210 sig_type=std_logic lab=long_x}
C {lab_pin.sym} 940 2000 0 0 {name=l211 sig_type=std_logic lab=long_y}
C {lab_pin.sym} 980 2030 0 0 {name=l212 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 2000 0 0 {name=l213 sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 1200 2000 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 2000 0 0 {name=l214 sig_type=std_logic lab=long_x}
C {lab_pin.sym} 1240 2000 0 0 {name=l215 sig_type=std_logic lab=long}
T {Each ramp is held at zero while idle and rises from the same current once a pulse starts. hold keeps the period ramp's value one reference period after its clear, so short fires after 2/10 and long after 15/10 of that period, whatever R1 and the capacitors come out at.} -60 2120 0 0 0.25 0.25 {}
T {The sample shares charge 10:2, so hold needs about four reference cycles after power-up, and three after an outage, before the thresholds are right. en must stay low for those first cycles. After an outage hold starts high, which only makes the thresholds long.} -60 2160 0 0 0.25 0.25 {}
