v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -720 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -680 0 0 {name=p4 lab=n[4:0]}
C {devices/opin.sym} -400 -640 0 0 {name=p5 lab=out}
T {clock input} -100 -860 0 0 0.3 0.3 {}
C {sky130_stdcells/clkbuf_4.sym} 0 -800 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 -800 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 40 -800 0 1 {name=l7 sig_type=std_logic lab=clkb}
C {devices/capa.sym} 200 -780 0 0 {name=C1
m=1
value=4f}
C {devices/lab_pin.sym} 200 -810 0 0 {name=l8 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 200 -750 0 0 {name=l9 sig_type=std_logic lab=vss}
T {wire estimate, clock to three flops} 220 -790 0 0 0.2 0.2 {}
T {divide-by-2/3 prescaler} -100 -660 0 0 0.3 0.3 {}
C {sky130_stdcells/a21oi_1.sym} 0 -600 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -80 -640 0 0 {name=l10 sig_type=std_logic lab=pre_late}
C {devices/lab_pin.sym} -80 -600 0 0 {name=l11 sig_type=std_logic lab=mc}
C {devices/lab_pin.sym} -80 -560 0 0 {name=l12 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 80 -600 0 1 {name=l13 sig_type=std_logic lab=pre_d}
C {divider_tspc.sym} 300 -600 0 0 {name=x3}
C {devices/lab_pin.sym} 200 -630 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -610 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 -590 0 0 {name=l16 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 200 -570 0 0 {name=l17 sig_type=std_logic lab=pre_d}
C {devices/lab_pin.sym} 400 -630 0 1 {name=l18 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 400 -610 0 1 {name=l19 sig_type=std_logic lab=pre_n}
C {divider_tspc.sym} 600 -600 0 0 {name=x4}
C {devices/lab_pin.sym} 500 -630 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -610 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -590 0 0 {name=l22 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 500 -570 0 0 {name=l23 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 700 -630 0 1 {name=l24 sig_type=std_logic lab=pre_late}
C {devices/lab_pin.sym} 700 -610 0 1 {name=l25 sig_type=std_logic lab=pre_late_n}
C {sky130_stdcells/clkbuf_2.sym} 900 -600 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 -600 0 0 {name=l26 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 940 -600 0 1 {name=l27 sig_type=std_logic lab=pclk}
C {devices/capa.sym} 1100 -580 0 0 {name=C2
m=1
value=4f}
C {devices/lab_pin.sym} 1100 -610 0 0 {name=l28 sig_type=std_logic lab=pclk}
C {devices/lab_pin.sym} 1100 -550 0 0 {name=l29 sig_type=std_logic lab=vss}
T {wire estimate, counter clock} 1120 -590 0 0 0.2 0.2 {}
T {reload value, static} -100 -460 0 0 0.3 0.3 {}
T {n is read only while terminal is high (load gates and mc), so a new n counts from the reload that ends the cycle in progress.} -100 -320 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 -400 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 -400 0 0 {name=l30 sig_type=std_logic lab=n[1]}
C {devices/lab_pin.sym} 40 -400 0 1 {name=l31 sig_type=std_logic lab=n1_n}
C {sky130_stdcells/a21oi_1.sym} 300 -400 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 220 -440 0 0 {name=l32 sig_type=std_logic lab=n[2]}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l33 sig_type=std_logic lab=n[1]}
C {devices/lab_pin.sym} 220 -360 0 0 {name=l34 sig_type=std_logic lab=n[4]}
C {devices/lab_pin.sym} 380 -400 0 1 {name=l35 sig_type=std_logic lab=load1_n}
C {sky130_stdcells/a21oi_1.sym} 600 -400 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 520 -440 0 0 {name=l36 sig_type=std_logic lab=n[2]}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l37 sig_type=std_logic lab=n1_n}
C {devices/lab_pin.sym} 520 -360 0 0 {name=l38 sig_type=std_logic lab=n[4]}
C {devices/lab_pin.sym} 680 -400 0 1 {name=l39 sig_type=std_logic lab=load0_n}
T {three-bit down counter on the prescaler output} -100 -260 0 0 0.3 0.3 {}
C {sky130_stdcells/nor3_1.sym} 0 -200 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 -240 0 0 {name=l40 sig_type=std_logic lab=count0}
C {devices/lab_pin.sym} -60 -200 0 0 {name=l41 sig_type=std_logic lab=count1}
C {devices/lab_pin.sym} -60 -160 0 0 {name=l42 sig_type=std_logic lab=count2}
C {devices/lab_pin.sym} 60 -200 0 1 {name=l43 sig_type=std_logic lab=terminal}
C {sky130_stdcells/and2_1.sym} 300 -200 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 -220 0 0 {name=l44 sig_type=std_logic lab=terminal}
C {devices/lab_pin.sym} 240 -180 0 0 {name=l45 sig_type=std_logic lab=load0_n}
C {devices/lab_pin.sym} 360 -200 0 1 {name=l46 sig_type=std_logic lab=kill0}
C {sky130_stdcells/and2_1.sym} 600 -200 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 540 -220 0 0 {name=l47 sig_type=std_logic lab=terminal}
C {devices/lab_pin.sym} 540 -180 0 0 {name=l48 sig_type=std_logic lab=load1_n}
C {devices/lab_pin.sym} 660 -200 0 1 {name=l49 sig_type=std_logic lab=kill1}
C {sky130_stdcells/nor2_1.sym} 900 -200 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 840 -220 0 0 {name=l50 sig_type=std_logic lab=count0}
C {devices/lab_pin.sym} 840 -180 0 0 {name=l51 sig_type=std_logic lab=kill0}
C {devices/lab_pin.sym} 960 -200 0 1 {name=l52 sig_type=std_logic lab=next0}
C {sky130_stdcells/xor2_1.sym} 0 -50 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 -70 0 0 {name=l53 sig_type=std_logic lab=count1}
C {devices/lab_pin.sym} -60 -30 0 0 {name=l54 sig_type=std_logic lab=count0}
C {devices/lab_pin.sym} 60 -50 0 1 {name=l55 sig_type=std_logic lab=dec1_n}
C {sky130_stdcells/nor2_1.sym} 300 -50 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 -70 0 0 {name=l56 sig_type=std_logic lab=dec1_n}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l57 sig_type=std_logic lab=kill1}
C {devices/lab_pin.sym} 360 -50 0 1 {name=l58 sig_type=std_logic lab=next1}
C {sky130_stdcells/nor2_1.sym} 600 -50 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 540 -70 0 0 {name=l59 sig_type=std_logic lab=count0}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l60 sig_type=std_logic lab=count1}
C {devices/lab_pin.sym} 660 -50 0 1 {name=l61 sig_type=std_logic lab=borrow2}
C {sky130_stdcells/xor2_1.sym} 900 -50 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 840 -70 0 0 {name=l62 sig_type=std_logic lab=count2}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l63 sig_type=std_logic lab=borrow2}
C {devices/lab_pin.sym} 960 -50 0 1 {name=l64 sig_type=std_logic lab=next2}
C {divider_tspc.sym} 0 150 0 0 {name=x17}
C {devices/lab_pin.sym} -100 120 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 140 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 160 0 0 {name=l67 sig_type=std_logic lab=pclk}
C {devices/lab_pin.sym} -100 180 0 0 {name=l68 sig_type=std_logic lab=next0}
C {devices/lab_pin.sym} 100 120 0 1 {name=l69 sig_type=std_logic lab=count0}
C {devices/lab_pin.sym} 100 140 0 1 {name=l70 sig_type=std_logic lab=count0_n}
C {divider_tspc.sym} 300 150 0 0 {name=x18}
C {devices/lab_pin.sym} 200 120 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 140 0 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 160 0 0 {name=l73 sig_type=std_logic lab=pclk}
C {devices/lab_pin.sym} 200 180 0 0 {name=l74 sig_type=std_logic lab=next1}
C {devices/lab_pin.sym} 400 120 0 1 {name=l75 sig_type=std_logic lab=count1}
C {devices/lab_pin.sym} 400 140 0 1 {name=l76 sig_type=std_logic lab=count1_n}
C {divider_tspc.sym} 600 150 0 0 {name=x19}
C {devices/lab_pin.sym} 500 120 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 140 0 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 160 0 0 {name=l79 sig_type=std_logic lab=pclk}
C {devices/lab_pin.sym} 500 180 0 0 {name=l80 sig_type=std_logic lab=next2}
C {devices/lab_pin.sym} 700 120 0 1 {name=l81 sig_type=std_logic lab=count2}
C {devices/lab_pin.sym} 700 140 0 1 {name=l82 sig_type=std_logic lab=count2_n}
T {Bit 2 needs no load gate because the load value is 4 to 7 for N = 10 to 16.} -100 240 0 0 0.25 0.25 {}
T {swallow one extra input cycle for odd N} -100 320 0 0 0.3 0.3 {}
C {sky130_stdcells/and2_1.sym} 0 380 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 360 0 0 {name=l83 sig_type=std_logic lab=terminal}
C {devices/lab_pin.sym} -60 400 0 0 {name=l84 sig_type=std_logic lab=n[0]}
C {devices/lab_pin.sym} 60 380 0 1 {name=l85 sig_type=std_logic lab=mc}
T {retime to the input clock and drive} -100 480 0 0 0.3 0.3 {}
C {divider_tspc.sym} 0 540 0 0 {name=x21}
C {devices/lab_pin.sym} -100 510 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 530 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 550 0 0 {name=l88 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -100 570 0 0 {name=l89 sig_type=std_logic lab=terminal}
C {devices/lab_pin.sym} 100 510 0 1 {name=l90 sig_type=std_logic lab=out_q}
C {devices/lab_pin.sym} 100 530 0 1 {name=l91 sig_type=std_logic lab=out_qn}
C {sky130_stdcells/buf_2.sym} 300 540 0 0 {name=x22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 540 0 0 {name=l92 sig_type=std_logic lab=out_q}
C {devices/lab_pin.sym} 340 540 0 1 {name=l93 sig_type=std_logic lab=out}
T {The terminal count is decoded from counter flops and can glitch, so only the retimed copy leaves the block.} -100 620 0 0 0.25 0.25 {}
