v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 120 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 160 0 0 {name=p4 lab=div}
C {ipin.sym} -400 200 0 0 {name=p5 lab=en}
C {ipin.sym} -400 240 0 0 {name=p6 lab=guard_en}
C {ipin.sym} -400 280 0 0 {name=p7 lab=guard_clr}
C {opin.sym} -400 320 0 0 {name=p8 lab=up}
C {opin.sym} -400 360 0 0 {name=p9 lab=upb}
C {opin.sym} -400 400 0 0 {name=p10 lab=dn}
C {opin.sym} -400 440 0 0 {name=p11 lab=dnb}
C {opin.sym} -400 480 0 0 {name=p12 lab=guard}
C {opin.sym} -400 520 0 0 {name=p13 lab=slip}
T {flops} -60 -90 0 0 0.4 0.4 {}
C {pfd_flop.sym} 0 0 0 0 {name=xflop_up}
C {lab_pin.sym} -100 10 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 50 0 0 {name=l3 sig_type=std_logic lab=ref}
C {lab_pin.sym} -100 70 0 0 {name=l4 sig_type=std_logic lab=rst}
C {lab_pin.sym} -100 90 0 0 {name=l5 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 100 110 0 0 {name=l6 sig_type=std_logic lab=up_q}
C {pfd_flop.sym} 240 0 0 0 {name=xflop_dn}
C {lab_pin.sym} 140 10 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 30 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 50 0 0 {name=l9 sig_type=std_logic lab=div}
C {lab_pin.sym} 140 70 0 0 {name=l10 sig_type=std_logic lab=rst}
C {lab_pin.sym} 140 90 0 0 {name=l11 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 340 110 0 0 {name=l12 sig_type=std_logic lab=dn_q}
T {reset} -60 110 0 0 0.4 0.4 {}
C {sky130_stdcells/nand2_1.sym} 0 200 0 0 {name=xhold VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 180 0 0 {name=l13 sig_type=std_logic lab=en}
C {lab_pin.sym} -60 220 0 0 {name=l14 sig_type=std_logic lab=run}
C {lab_pin.sym} 60 200 0 0 {name=l15 sig_type=std_logic lab=hold}
C {sky130_stdcells/a21oi_2.sym} 240 200 0 0 {name=xrstb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 160 0 0 {name=l16 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 160 200 0 0 {name=l17 sig_type=std_logic lab=dn_q}
C {lab_pin.sym} 160 240 0 0 {name=l18 sig_type=std_logic lab=hold}
C {lab_pin.sym} 320 200 0 0 {name=l19 sig_type=std_logic lab=rstb}
T {sets the reset pulse} 180 250 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 480 200 0 0 {name=xrst VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 440 200 0 0 {name=l20 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 520 200 0 0 {name=l21 sig_type=std_logic lab=rst}
C {capa.sym} 720 200 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 720 170 0 0 {name=l22 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 720 230 0 0 {name=l23 sig_type=std_logic lab=vss}
T {wire estimate} 660 250 0 0 0.2 0.2 {}
C {capa.sym} 960 200 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 960 170 0 0 {name=l24 sig_type=std_logic lab=dn_q}
C {lab_pin.sym} 960 230 0 0 {name=l25 sig_type=std_logic lab=vss}
T {wire estimate} 900 250 0 0 0.2 0.2 {}
C {capa.sym} 1200 200 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 170 0 0 {name=l26 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1200 230 0 0 {name=l27 sig_type=std_logic lab=vss}
T {wire estimate} 1140 250 0 0 0.2 0.2 {}
T {pulse timers} -60 310 0 0 0.4 0.4 {}
C {sky130_stdcells/nor2_1.sym} 0 400 0 0 {name=xidle VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 380 0 0 {name=l28 sig_type=std_logic lab=up_q}
C {lab_pin.sym} -60 420 0 0 {name=l29 sig_type=std_logic lab=dn_q}
C {lab_pin.sym} 60 400 0 0 {name=l30 sig_type=std_logic lab=idle}
C {pfd_timer.sym} 240 400 0 0 {name=xtimer}
C {lab_pin.sym} 140 410 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 430 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 450 0 0 {name=l33 sig_type=std_logic lab=ref}
C {lab_pin.sym} 140 470 0 0 {name=l34 sig_type=std_logic lab=idle}
C {lab_pin.sym} 340 470 0 0 {name=l35 sig_type=std_logic lab=short}
C {lab_pin.sym} 340 490 0 0 {name=l36 sig_type=std_logic lab=long}
C {sky130_stdcells/a21oi_1.sym} 560 400 0 0 {name=xtrip VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 480 360 0 0 {name=l37 sig_type=std_logic lab=short}
C {lab_pin.sym} 480 400 0 0 {name=l38 sig_type=std_logic lab=guard_en}
C {lab_pin.sym} 480 440 0 0 {name=l39 sig_type=std_logic lab=long}
C {lab_pin.sym} 640 400 0 0 {name=l40 sig_type=std_logic lab=trip_b}
T {short counts only when armed} 500 450 0 0 0.2 0.2 {}
C {capa.sym} 800 400 0 0 {name=C4 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 800 370 0 0 {name=l41 sig_type=std_logic lab=trip_b}
C {lab_pin.sym} 800 430 0 0 {name=l42 sig_type=std_logic lab=vss}
T {wire estimate} 740 450 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 1040 400 0 0 {name=xslip VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1000 400 0 0 {name=l43 sig_type=std_logic lab=short}
C {lab_pin.sym} 1080 400 0 0 {name=l44 sig_type=std_logic lab=slip}
T {armed or not} 980 450 0 0 0.2 0.2 {}
T {guard latch} -60 510 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 0 600 0 0 {name=xset VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 600 0 0 {name=l45 sig_type=std_logic lab=trip_b}
C {lab_pin.sym} 40 600 0 0 {name=l46 sig_type=std_logic lab=set}
C {sky130_stdcells/nor2_1.sym} 240 600 0 0 {name=xlatch VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 180 580 0 0 {name=l47 sig_type=std_logic lab=guard_clr}
C {lab_pin.sym} 180 620 0 0 {name=l48 sig_type=std_logic lab=run}
C {lab_pin.sym} 300 600 0 0 {name=l49 sig_type=std_logic lab=guard_q}
C {sky130_stdcells/nor2_2.sym} 480 600 0 0 {name=xrun VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 420 580 0 0 {name=l50 sig_type=std_logic lab=set}
C {lab_pin.sym} 420 620 0 0 {name=l51 sig_type=std_logic lab=guard_q}
C {lab_pin.sym} 540 600 0 0 {name=l52 sig_type=std_logic lab=run}
C {sky130_stdcells/buf_2.sym} 720 600 0 0 {name=xguard VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 680 600 0 0 {name=l53 sig_type=std_logic lab=guard_q}
C {lab_pin.sym} 760 600 0 0 {name=l54 sig_type=std_logic lab=guard}
T {outputs} -60 710 0 0 0.4 0.4 {}
C {pfd_out.sym} 0 800 0 0 {name=xout_up}
C {lab_pin.sym} -100 810 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 830 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 850 0 0 {name=l57 sig_type=std_logic lab=up_q}
C {lab_pin.sym} -100 870 0 0 {name=l58 sig_type=std_logic lab=run}
C {lab_pin.sym} -100 890 0 0 {name=l59 sig_type=std_logic lab=trip_b}
C {lab_pin.sym} 100 890 0 0 {name=l60 sig_type=std_logic lab=up}
C {lab_pin.sym} 100 910 0 0 {name=l61 sig_type=std_logic lab=upb}
C {pfd_out.sym} 240 800 0 0 {name=xout_dn}
C {lab_pin.sym} 140 810 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 830 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 850 0 0 {name=l64 sig_type=std_logic lab=dn_q}
C {lab_pin.sym} 140 870 0 0 {name=l65 sig_type=std_logic lab=run}
C {lab_pin.sym} 140 890 0 0 {name=l66 sig_type=std_logic lab=trip_b}
C {lab_pin.sym} 340 890 0 0 {name=l67 sig_type=std_logic lab=dn}
C {lab_pin.sym} 340 910 0 0 {name=l68 sig_type=std_logic lab=dnb}
T {trip_b blanks up and dn directly. The latch then drops run, which holds both flops in reset until guard_clr. With guard_clr held high a trip still cuts the pulse, but nothing is latched.} -60 920 0 0 0.25 0.25 {}
