v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -860 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -820 0 0 {name=p3 lab=fast}
C {devices/ipin.sym} -600 -780 0 0 {name=p4 lab=band[3:0]}
C {devices/ipin.sym} -600 -740 0 0 {name=p5 lab=iref}
C {devices/opin.sym} -600 -700 0 0 {name=p6 lab=ib}
C {devices/opin.sym} -600 -660 0 0 {name=p7 lab=iq_vtp}
C {devices/opin.sym} -600 -620 0 0 {name=p8 lab=iq_vti}
T {iref mirrors} -300 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -900 0 0 {name=M3
L=4
W=48
nf=6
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
C {devices/lab_pin.sym} -280 -930 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 -900 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -280 -870 0 1 {name=l3 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -280 -900 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {pbias diode, 30 uA, long for flicker} -255 -882 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -700 0 0 {name=M1
L=2
W=8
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
C {devices/lab_pin.sym} -280 -730 0 1 {name=l5 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -320 -700 0 0 {name=l6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -280 -670 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 -700 0 1 {name=l8 sig_type=std_logic lab=vss}
T {iref diode, 10 uA} -255 -682 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -550 0 0 {name=M2
L=2
W=24
nf=6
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
C {devices/lab_pin.sym} -280 -580 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -320 -550 0 0 {name=l10 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -280 -520 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 -550 0 1 {name=l12 sig_type=std_logic lab=vss}
T {three times iref, for both cores and the PTAT share} -255 -532 0 0 0.2 0.2 {}
T {step reference, Vgs / R} 300 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -900 0 0 {name=M4
L=4
W=16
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
C {devices/lab_pin.sym} 320 -930 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l15 sig_type=std_logic lab=step_sense}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {10 uA into M5} 345 -882 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -700 0 0 {name=M5
L=1
W=160
nf=16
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
C {devices/lab_pin.sym} 320 -730 0 1 {name=l17 sig_type=std_logic lab=step_sense}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l18 sig_type=std_logic lab=step_force}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l20 sig_type=std_logic lab=vss}
T {deep in weak inversion, so that Vgs / R1 alone falls like the step} 345 -682 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -700 0 0 {name=M6
L=1
W=64
nf=8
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
C {devices/lab_pin.sym} 620 -730 0 1 {name=l21 sig_type=std_logic lab=step_drain}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l22 sig_type=std_logic lab=step_sense}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l23 sig_type=std_logic lab=step_force}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l24 sig_type=std_logic lab=vss}
T {follower, wide so that 0.15 V saturates it} 645 -682 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 -500 0 0 {name=R1
W=2
L=21.28
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l25 sig_type=std_logic lab=step_force}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -500 0 0 {name=l27 sig_type=std_logic lab=vss}
T {about 3.6k, four steps} 645 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -700 0 0 {name=M7
L=1
W=8
nf=1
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
C {devices/lab_pin.sym} 920 -730 0 1 {name=l28 sig_type=std_logic lab=step_pgate}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l29 sig_type=std_logic lab=step_sense}
C {devices/lab_pin.sym} 920 -670 0 1 {name=l30 sig_type=std_logic lab=step_force}
C {devices/lab_pin.sym} 920 -700 0 1 {name=l31 sig_type=std_logic lab=vss}
T {a ninth of R1's current, through R2} 945 -682 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -500 0 0 {name=R2
W=1
L=37
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -530 0 1 {name=l32 sig_type=std_logic lab=step_drain}
C {devices/lab_pin.sym} 900 -470 0 1 {name=l33 sig_type=std_logic lab=step_pgate}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l34 sig_type=std_logic lab=vss}
T {about 13k, lifts M6's drain by about 0.15 V} 925 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -350 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -380 0 0 {name=l35 sig_type=std_logic lab=step_sense}
C {devices/lab_pin.sym} 300 -320 0 0 {name=l36 sig_type=std_logic lab=vss}
T {about 0.8 pF, dominant pole of the M5 and M6 loop} 325 -340 0 0 0.2 0.2 {}
T {base reference, Vgs / R less a PTAT share} 1300 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -900 0 0 {name=M8
L=4
W=16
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
C {devices/lab_pin.sym} 1320 -930 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -900 0 0 {name=l38 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1320 -870 0 1 {name=l39 sig_type=std_logic lab=base_sense}
C {devices/lab_pin.sym} 1320 -900 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {10 uA into M9} 1345 -882 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -700 0 0 {name=M9
L=2
W=200
nf=8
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
C {devices/lab_pin.sym} 1320 -730 0 1 {name=l41 sig_type=std_logic lab=base_sense}
C {devices/lab_pin.sym} 1280 -700 0 0 {name=l42 sig_type=std_logic lab=base_force}
C {devices/lab_pin.sym} 1320 -670 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -700 0 1 {name=l44 sig_type=std_logic lab=vss}
T {weak inversion, longer than M5 for the base's slope} 1345 -682 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -700 0 0 {name=M10
L=1
W=64
nf=8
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
C {devices/lab_pin.sym} 1620 -730 0 1 {name=l45 sig_type=std_logic lab=base_drain}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=l46 sig_type=std_logic lab=base_sense}
C {devices/lab_pin.sym} 1620 -670 0 1 {name=l47 sig_type=std_logic lab=base_force}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=l48 sig_type=std_logic lab=vss}
T {follower, as M6} 1645 -682 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1620 -500 0 0 {name=R3
W=2
L=12.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l49 sig_type=std_logic lab=base_force}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1600 -500 0 0 {name=l51 sig_type=std_logic lab=vss}
T {about 2.1k} 1645 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -700 0 0 {name=M11
L=1
W=8
nf=1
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
C {devices/lab_pin.sym} 1920 -730 0 1 {name=l52 sig_type=std_logic lab=base_pgate}
C {devices/lab_pin.sym} 1880 -700 0 0 {name=l53 sig_type=std_logic lab=base_sense}
C {devices/lab_pin.sym} 1920 -670 0 1 {name=l54 sig_type=std_logic lab=base_force}
C {devices/lab_pin.sym} 1920 -700 0 1 {name=l55 sig_type=std_logic lab=vss}
T {a ninth, through R4} 1945 -682 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -500 0 0 {name=R4
W=1
L=37
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 -530 0 1 {name=l56 sig_type=std_logic lab=base_drain}
C {devices/lab_pin.sym} 1900 -470 0 1 {name=l57 sig_type=std_logic lab=base_pgate}
C {devices/lab_pin.sym} 1880 -500 0 0 {name=l58 sig_type=std_logic lab=vss}
T {as R2} 1925 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -900 0 0 {name=M12
L=4
W=81.8
nf=12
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
C {devices/lab_pin.sym} 2220 -930 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 -900 0 0 {name=l60 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2220 -870 0 1 {name=l61 sig_type=std_logic lab=base_force}
C {devices/lab_pin.sym} 2220 -900 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {PTAT share taken from R3, about 52 uA at 27 C} 2245 -882 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -350 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -380 0 0 {name=l63 sig_type=std_logic lab=base_sense}
C {devices/lab_pin.sym} 1300 -320 0 0 {name=l64 sig_type=std_logic lab=vss}
T {about 1.8 pF, as M12 loads this loop's second pole} 1325 -340 0 0 0.2 0.2 {}
T {reference units} 2400 -1000 0 0 0.3 0.3 {}
C {band_dac_unit.sym} 2400 -900 0 0 {name=x1}
C {devices/lab_pin.sym} 2320 -930 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 -910 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -890 0 0 {name=l67 sig_type=std_logic lab=step_pgate}
C {devices/lab_pin.sym} 2320 -870 0 0 {name=l68 sig_type=std_logic lab=step_drain}
T {step reference, four steps for 15} 2490 -910 0 0 0.2 0.2 {}
C {band_dac_unit.sym} 2400 -800 0 0 {name=x2}
C {devices/lab_pin.sym} 2320 -830 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 -810 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -790 0 0 {name=l71 sig_type=std_logic lab=step_pgate}
C {devices/lab_pin.sym} 2320 -770 0 0 {name=l72 sig_type=std_logic lab=step_drain}
C {band_dac_unit.sym} 2400 -700 0 0 {name=x3}
C {devices/lab_pin.sym} 2320 -730 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 -710 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -690 0 0 {name=l75 sig_type=std_logic lab=step_pgate}
C {devices/lab_pin.sym} 2320 -670 0 0 {name=l76 sig_type=std_logic lab=step_drain}
C {band_dac_unit.sym} 2400 -600 0 0 {name=x4}
C {devices/lab_pin.sym} 2320 -630 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 -610 0 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -590 0 0 {name=l79 sig_type=std_logic lab=step_pgate}
C {devices/lab_pin.sym} 2320 -570 0 0 {name=l80 sig_type=std_logic lab=step_drain}
C {band_dac_unit.sym} 2400 -450 0 0 {name=x5}
C {devices/lab_pin.sym} 2320 -480 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 -460 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -440 0 0 {name=l83 sig_type=std_logic lab=base_pgate}
C {devices/lab_pin.sym} 2320 -420 0 0 {name=l84 sig_type=std_logic lab=base_drain}
T {base reference, four units for seven} 2490 -460 0 0 0.2 0.2 {}
C {band_dac_unit.sym} 2400 -350 0 0 {name=x6}
C {devices/lab_pin.sym} 2320 -380 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 -360 0 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -340 0 0 {name=l87 sig_type=std_logic lab=base_pgate}
C {devices/lab_pin.sym} 2320 -320 0 0 {name=l88 sig_type=std_logic lab=base_drain}
C {band_dac_unit.sym} 2400 -250 0 0 {name=x7}
C {devices/lab_pin.sym} 2320 -280 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 -260 0 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -240 0 0 {name=l91 sig_type=std_logic lab=base_pgate}
C {devices/lab_pin.sym} 2320 -220 0 0 {name=l92 sig_type=std_logic lab=base_drain}
C {band_dac_unit.sym} 2400 -150 0 0 {name=x8}
C {devices/lab_pin.sym} 2320 -180 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 -160 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -140 0 0 {name=l95 sig_type=std_logic lab=base_pgate}
C {devices/lab_pin.sym} 2320 -120 0 0 {name=l96 sig_type=std_logic lab=base_drain}
T {gate filters and fast start} 3100 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 3100 -850 0 0 {name=R5
W=0.35
L=2200
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3100 -880 0 1 {name=l97 sig_type=std_logic lab=step_pgate}
C {devices/lab_pin.sym} 3100 -820 0 1 {name=l98 sig_type=std_logic lab=step_gate}
C {devices/lab_pin.sym} 3080 -850 0 0 {name=l99 sig_type=std_logic lab=vss}
T {about 2 M} 3125 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 -750 0 0 {name=C3 model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 -780 0 0 {name=l100 sig_type=std_logic lab=step_gate}
C {devices/lab_pin.sym} 3400 -720 0 0 {name=l101 sig_type=std_logic lab=vdd}
T {about 7.2 pF to vdd} 3425 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 -850 0 0 {name=M13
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 -880 0 1 {name=l102 sig_type=std_logic lab=step_gate}
C {devices/lab_pin.sym} 3680 -850 0 0 {name=l103 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 3720 -820 0 1 {name=l104 sig_type=std_logic lab=step_pgate}
C {devices/lab_pin.sym} 3720 -850 0 1 {name=l105 sig_type=std_logic lab=vss}
T {lvt, for gates near 0.8 V} 3745 -832 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -700 0 0 {name=M14
L=0.15
W=8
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
C {devices/lab_pin.sym} 3720 -730 0 1 {name=l106 sig_type=std_logic lab=step_pgate}
C {devices/lab_pin.sym} 3680 -700 0 0 {name=l107 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} 3720 -670 0 1 {name=l108 sig_type=std_logic lab=step_gate}
C {devices/lab_pin.sym} 3720 -700 0 1 {name=l109 sig_type=std_logic lab=vdd}
T {short, for a small channel charge} 3745 -682 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3100 -400 0 0 {name=R6
W=0.35
L=2200
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3100 -430 0 1 {name=l110 sig_type=std_logic lab=base_pgate}
C {devices/lab_pin.sym} 3100 -370 0 1 {name=l111 sig_type=std_logic lab=base_gate}
C {devices/lab_pin.sym} 3080 -400 0 0 {name=l112 sig_type=std_logic lab=vss}
T {about 2 M} 3125 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 -300 0 0 {name=C4 model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 -330 0 0 {name=l113 sig_type=std_logic lab=base_gate}
C {devices/lab_pin.sym} 3400 -270 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {about 7.2 pF to vdd} 3425 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 -400 0 0 {name=M15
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 -430 0 1 {name=l115 sig_type=std_logic lab=base_gate}
C {devices/lab_pin.sym} 3680 -400 0 0 {name=l116 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 3720 -370 0 1 {name=l117 sig_type=std_logic lab=base_pgate}
C {devices/lab_pin.sym} 3720 -400 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -250 0 0 {name=M16
L=0.15
W=8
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
C {devices/lab_pin.sym} 3720 -280 0 1 {name=l119 sig_type=std_logic lab=base_pgate}
C {devices/lab_pin.sym} 3680 -250 0 0 {name=l120 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} 3720 -220 0 1 {name=l121 sig_type=std_logic lab=base_gate}
C {devices/lab_pin.sym} 3720 -250 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -850 0 0 {name=M17
L=0.15
W=1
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
C {devices/lab_pin.sym} 4020 -880 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3980 -850 0 0 {name=l124 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 4020 -820 0 1 {name=l125 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} 4020 -850 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {minimum inverter} 4045 -832 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -700 0 0 {name=M18
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 4020 -730 0 1 {name=l127 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} 3980 -700 0 0 {name=l128 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 4020 -670 0 1 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 -700 0 1 {name=l130 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4250 -300 0 0 {name=C5
m=1
value=50f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 4250 -330 0 0 {name=l131 sig_type=std_logic lab=step_gate}
C {devices/lab_pin.sym} 4250 -270 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {wire estimate along the step units} 4275 -290 0 0 0.2 0.2 {}
C {devices/capa.sym} 4250 -150 0 0 {name=C6
m=1
value=50f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 4250 -180 0 0 {name=l133 sig_type=std_logic lab=base_gate}
C {devices/lab_pin.sym} 4250 -120 0 0 {name=l134 sig_type=std_logic lab=vdd}
T {wire estimate along the base units} 4275 -140 0 0 0.2 0.2 {}
T {The filters settle in about 40 us, so fast closes both switches while the bias starts.} 3100 100 0 0 0.2 0.2 {}
T {The switches are sized so that opening them moves the band current by under 0.1%.} 3100 130 0 0 0.2 0.2 {}
T {base, seven units} 4400 -1000 0 0 0.3 0.3 {}
C {band_dac_unit.sym} 4400 -900 0 0 {name=x9}
C {devices/lab_pin.sym} 4320 -930 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4320 -910 0 0 {name=l136 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4320 -890 0 0 {name=l137 sig_type=std_logic lab=base_gate}
C {devices/lab_pin.sym} 4320 -870 0 0 {name=l138 sig_type=std_logic lab=base_cell}
C {band_dac_unit.sym} 4400 -800 0 0 {name=x10}
C {devices/lab_pin.sym} 4320 -830 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4320 -810 0 0 {name=l140 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4320 -790 0 0 {name=l141 sig_type=std_logic lab=base_gate}
C {devices/lab_pin.sym} 4320 -770 0 0 {name=l142 sig_type=std_logic lab=base_cell}
C {band_dac_unit.sym} 4400 -700 0 0 {name=x11}
C {devices/lab_pin.sym} 4320 -730 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4320 -710 0 0 {name=l144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4320 -690 0 0 {name=l145 sig_type=std_logic lab=base_gate}
C {devices/lab_pin.sym} 4320 -670 0 0 {name=l146 sig_type=std_logic lab=base_cell}
C {band_dac_unit.sym} 4400 -600 0 0 {name=x12}
C {devices/lab_pin.sym} 4320 -630 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4320 -610 0 0 {name=l148 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4320 -590 0 0 {name=l149 sig_type=std_logic lab=base_gate}
C {devices/lab_pin.sym} 4320 -570 0 0 {name=l150 sig_type=std_logic lab=base_cell}
C {band_dac_unit.sym} 4400 -500 0 0 {name=x13}
C {devices/lab_pin.sym} 4320 -530 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4320 -510 0 0 {name=l152 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4320 -490 0 0 {name=l153 sig_type=std_logic lab=base_gate}
C {devices/lab_pin.sym} 4320 -470 0 0 {name=l154 sig_type=std_logic lab=base_cell}
C {band_dac_unit.sym} 4400 -400 0 0 {name=x14}
C {devices/lab_pin.sym} 4320 -430 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4320 -410 0 0 {name=l156 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4320 -390 0 0 {name=l157 sig_type=std_logic lab=base_gate}
C {devices/lab_pin.sym} 4320 -370 0 0 {name=l158 sig_type=std_logic lab=base_cell}
C {band_dac_unit.sym} 4400 -300 0 0 {name=x15}
C {devices/lab_pin.sym} 4320 -330 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4320 -310 0 0 {name=l160 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4320 -290 0 0 {name=l161 sig_type=std_logic lab=base_gate}
C {devices/lab_pin.sym} 4320 -270 0 0 {name=l162 sig_type=std_logic lab=base_cell}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 0 0 0 {name=M19
L=0.35
W=56
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4420 -30 0 1 {name=l163 sig_type=std_logic lab=base_cell}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l164 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4420 30 0 1 {name=l165 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 4420 0 0 1 {name=l166 sig_type=std_logic lab=vdd}
T {always on, so that the base sees a switched unit's drain} 4445 18 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 -100 0 0 {name=C7
m=1
value=50f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 4400 -130 0 0 {name=l167 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 4400 -70 0 0 {name=l168 sig_type=std_logic lab=vss}
T {wire estimate to isum} 4425 -90 0 0 0.2 0.2 {}
T {band bit 0, 1 unit} 5100 -1000 0 0 0.3 0.3 {}
C {band_dac_unit.sym} 5100 -900 0 0 {name=x16}
C {devices/lab_pin.sym} 5020 -930 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5020 -910 0 0 {name=l170 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5020 -890 0 0 {name=l171 sig_type=std_logic lab=step_gate}
C {devices/lab_pin.sym} 5020 -870 0 0 {name=l172 sig_type=std_logic lab=cell0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 0 0 0 {name=M20
L=0.35
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5120 -30 0 1 {name=l173 sig_type=std_logic lab=cell0}
C {devices/lab_pin.sym} 5080 0 0 0 {name=l174 sig_type=std_logic lab=steer0}
C {devices/lab_pin.sym} 5120 30 0 1 {name=l175 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 5120 0 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {to isum, 8 um a unit} 5145 18 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5350 0 0 0 {name=M21
L=0.35
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5370 -30 0 1 {name=l177 sig_type=std_logic lab=cell0}
C {devices/lab_pin.sym} 5330 0 0 0 {name=l178 sig_type=std_logic lab=band[0]}
C {devices/lab_pin.sym} 5370 30 0 1 {name=l179 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5370 0 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {dump} 5395 18 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 200 0 0 {name=M22
L=0.15
W=1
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
C {devices/lab_pin.sym} 5120 170 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5080 200 0 0 {name=l182 sig_type=std_logic lab=band[0]}
C {devices/lab_pin.sym} 5120 230 0 1 {name=l183 sig_type=std_logic lab=steer0}
C {devices/lab_pin.sym} 5120 200 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5100 350 0 0 {name=M23
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 5120 320 0 1 {name=l185 sig_type=std_logic lab=steer0}
C {devices/lab_pin.sym} 5080 350 0 0 {name=l186 sig_type=std_logic lab=band[0]}
C {devices/lab_pin.sym} 5120 380 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5120 350 0 1 {name=l188 sig_type=std_logic lab=vss}
T {band bit 1, 2 units} 5800 -1000 0 0 0.3 0.3 {}
C {band_dac_unit.sym} 5800 -900 0 0 {name=x17}
C {devices/lab_pin.sym} 5720 -930 0 0 {name=l189 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5720 -910 0 0 {name=l190 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5720 -890 0 0 {name=l191 sig_type=std_logic lab=step_gate}
C {devices/lab_pin.sym} 5720 -870 0 0 {name=l192 sig_type=std_logic lab=cell1}
C {band_dac_unit.sym} 5800 -800 0 0 {name=x18}
C {devices/lab_pin.sym} 5720 -830 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5720 -810 0 0 {name=l194 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5720 -790 0 0 {name=l195 sig_type=std_logic lab=step_gate}
C {devices/lab_pin.sym} 5720 -770 0 0 {name=l196 sig_type=std_logic lab=cell1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5800 0 0 0 {name=M24
L=0.35
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5820 -30 0 1 {name=l197 sig_type=std_logic lab=cell1}
C {devices/lab_pin.sym} 5780 0 0 0 {name=l198 sig_type=std_logic lab=steer1}
C {devices/lab_pin.sym} 5820 30 0 1 {name=l199 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 5820 0 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6050 0 0 0 {name=M25
L=0.35
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6070 -30 0 1 {name=l201 sig_type=std_logic lab=cell1}
C {devices/lab_pin.sym} 6030 0 0 0 {name=l202 sig_type=std_logic lab=band[1]}
C {devices/lab_pin.sym} 6070 30 0 1 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6070 0 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5800 200 0 0 {name=M26
L=0.15
W=1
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
C {devices/lab_pin.sym} 5820 170 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5780 200 0 0 {name=l206 sig_type=std_logic lab=band[1]}
C {devices/lab_pin.sym} 5820 230 0 1 {name=l207 sig_type=std_logic lab=steer1}
C {devices/lab_pin.sym} 5820 200 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5800 350 0 0 {name=M27
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 5820 320 0 1 {name=l209 sig_type=std_logic lab=steer1}
C {devices/lab_pin.sym} 5780 350 0 0 {name=l210 sig_type=std_logic lab=band[1]}
C {devices/lab_pin.sym} 5820 380 0 1 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5820 350 0 1 {name=l212 sig_type=std_logic lab=vss}
T {band bit 2, 4 units} 6500 -1000 0 0 0.3 0.3 {}
C {band_dac_unit.sym} 6500 -900 0 0 {name=x19}
C {devices/lab_pin.sym} 6420 -930 0 0 {name=l213 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6420 -910 0 0 {name=l214 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6420 -890 0 0 {name=l215 sig_type=std_logic lab=step_gate}
C {devices/lab_pin.sym} 6420 -870 0 0 {name=l216 sig_type=std_logic lab=cell2}
C {band_dac_unit.sym} 6500 -800 0 0 {name=x20}
C {devices/lab_pin.sym} 6420 -830 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6420 -810 0 0 {name=l218 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6420 -790 0 0 {name=l219 sig_type=std_logic lab=step_gate}
C {devices/lab_pin.sym} 6420 -770 0 0 {name=l220 sig_type=std_logic lab=cell2}
C {band_dac_unit.sym} 6500 -700 0 0 {name=x21}
C {devices/lab_pin.sym} 6420 -730 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6420 -710 0 0 {name=l222 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6420 -690 0 0 {name=l223 sig_type=std_logic lab=step_gate}
C {devices/lab_pin.sym} 6420 -670 0 0 {name=l224 sig_type=std_logic lab=cell2}
C {band_dac_unit.sym} 6500 -600 0 0 {name=x22}
C {devices/lab_pin.sym} 6420 -630 0 0 {name=l225 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6420 -610 0 0 {name=l226 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6420 -590 0 0 {name=l227 sig_type=std_logic lab=step_gate}
C {devices/lab_pin.sym} 6420 -570 0 0 {name=l228 sig_type=std_logic lab=cell2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6500 0 0 0 {name=M28
L=0.35
W=32
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6520 -30 0 1 {name=l229 sig_type=std_logic lab=cell2}
C {devices/lab_pin.sym} 6480 0 0 0 {name=l230 sig_type=std_logic lab=steer2}
C {devices/lab_pin.sym} 6520 30 0 1 {name=l231 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 6520 0 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6750 0 0 0 {name=M29
L=0.35
W=32
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6770 -30 0 1 {name=l233 sig_type=std_logic lab=cell2}
C {devices/lab_pin.sym} 6730 0 0 0 {name=l234 sig_type=std_logic lab=band[2]}
C {devices/lab_pin.sym} 6770 30 0 1 {name=l235 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6770 0 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6500 200 0 0 {name=M30
L=0.15
W=1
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
C {devices/lab_pin.sym} 6520 170 0 1 {name=l237 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6480 200 0 0 {name=l238 sig_type=std_logic lab=band[2]}
C {devices/lab_pin.sym} 6520 230 0 1 {name=l239 sig_type=std_logic lab=steer2}
C {devices/lab_pin.sym} 6520 200 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6500 350 0 0 {name=M31
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 6520 320 0 1 {name=l241 sig_type=std_logic lab=steer2}
C {devices/lab_pin.sym} 6480 350 0 0 {name=l242 sig_type=std_logic lab=band[2]}
C {devices/lab_pin.sym} 6520 380 0 1 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6520 350 0 1 {name=l244 sig_type=std_logic lab=vss}
T {band bit 3, 8 units} 7200 -1000 0 0 0.3 0.3 {}
C {band_dac_unit.sym} 7200 -900 0 0 {name=x23}
C {devices/lab_pin.sym} 7120 -930 0 0 {name=l245 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7120 -910 0 0 {name=l246 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7120 -890 0 0 {name=l247 sig_type=std_logic lab=step_gate}
C {devices/lab_pin.sym} 7120 -870 0 0 {name=l248 sig_type=std_logic lab=cell3}
C {band_dac_unit.sym} 7200 -800 0 0 {name=x24}
C {devices/lab_pin.sym} 7120 -830 0 0 {name=l249 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7120 -810 0 0 {name=l250 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7120 -790 0 0 {name=l251 sig_type=std_logic lab=step_gate}
C {devices/lab_pin.sym} 7120 -770 0 0 {name=l252 sig_type=std_logic lab=cell3}
C {band_dac_unit.sym} 7200 -700 0 0 {name=x25}
C {devices/lab_pin.sym} 7120 -730 0 0 {name=l253 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7120 -710 0 0 {name=l254 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7120 -690 0 0 {name=l255 sig_type=std_logic lab=step_gate}
C {devices/lab_pin.sym} 7120 -670 0 0 {name=l256 sig_type=std_logic lab=cell3}
C {band_dac_unit.sym} 7200 -600 0 0 {name=x26}
C {devices/lab_pin.sym} 7120 -630 0 0 {name=l257 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7120 -610 0 0 {name=l258 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7120 -590 0 0 {name=l259 sig_type=std_logic lab=step_gate}
C {devices/lab_pin.sym} 7120 -570 0 0 {name=l260 sig_type=std_logic lab=cell3}
C {band_dac_unit.sym} 7200 -500 0 0 {name=x27}
C {devices/lab_pin.sym} 7120 -530 0 0 {name=l261 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7120 -510 0 0 {name=l262 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7120 -490 0 0 {name=l263 sig_type=std_logic lab=step_gate}
C {devices/lab_pin.sym} 7120 -470 0 0 {name=l264 sig_type=std_logic lab=cell3}
C {band_dac_unit.sym} 7200 -400 0 0 {name=x28}
C {devices/lab_pin.sym} 7120 -430 0 0 {name=l265 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7120 -410 0 0 {name=l266 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7120 -390 0 0 {name=l267 sig_type=std_logic lab=step_gate}
C {devices/lab_pin.sym} 7120 -370 0 0 {name=l268 sig_type=std_logic lab=cell3}
C {band_dac_unit.sym} 7200 -300 0 0 {name=x29}
C {devices/lab_pin.sym} 7120 -330 0 0 {name=l269 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7120 -310 0 0 {name=l270 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7120 -290 0 0 {name=l271 sig_type=std_logic lab=step_gate}
C {devices/lab_pin.sym} 7120 -270 0 0 {name=l272 sig_type=std_logic lab=cell3}
C {band_dac_unit.sym} 7200 -200 0 0 {name=x30}
C {devices/lab_pin.sym} 7120 -230 0 0 {name=l273 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7120 -210 0 0 {name=l274 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7120 -190 0 0 {name=l275 sig_type=std_logic lab=step_gate}
C {devices/lab_pin.sym} 7120 -170 0 0 {name=l276 sig_type=std_logic lab=cell3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7200 0 0 0 {name=M32
L=0.35
W=64
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 7220 -30 0 1 {name=l277 sig_type=std_logic lab=cell3}
C {devices/lab_pin.sym} 7180 0 0 0 {name=l278 sig_type=std_logic lab=steer3}
C {devices/lab_pin.sym} 7220 30 0 1 {name=l279 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 7220 0 0 1 {name=l280 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7450 0 0 0 {name=M33
L=0.35
W=64
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 7470 -30 0 1 {name=l281 sig_type=std_logic lab=cell3}
C {devices/lab_pin.sym} 7430 0 0 0 {name=l282 sig_type=std_logic lab=band[3]}
C {devices/lab_pin.sym} 7470 30 0 1 {name=l283 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7470 0 0 1 {name=l284 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7200 200 0 0 {name=M34
L=0.15
W=1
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
C {devices/lab_pin.sym} 7220 170 0 1 {name=l285 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7180 200 0 0 {name=l286 sig_type=std_logic lab=band[3]}
C {devices/lab_pin.sym} 7220 230 0 1 {name=l287 sig_type=std_logic lab=steer3}
C {devices/lab_pin.sym} 7220 200 0 1 {name=l288 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7200 350 0 0 {name=M35
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 7220 320 0 1 {name=l289 sig_type=std_logic lab=steer3}
C {devices/lab_pin.sym} 7180 350 0 0 {name=l290 sig_type=std_logic lab=band[3]}
C {devices/lab_pin.sym} 7220 380 0 1 {name=l291 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7220 350 0 1 {name=l292 sig_type=std_logic lab=vss}
T {Every unit runs all the time and is steered to isum or dumped to vss, so the gate line never sees a band change.} 5100 550 0 0 0.2 0.2 {}
T {copies for the converters} 8100 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 8100 -900 0 0 {name=R7
W=1
L=60.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 8100 -930 0 1 {name=l293 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 8100 -870 0 1 {name=l294 sig_type=std_logic lab=vtp_source}
C {devices/lab_pin.sym} 8080 -900 0 0 {name=l295 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8100 -750 0 0 {name=M36
L=2.5
W=22.5
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 8120 -780 0 1 {name=l296 sig_type=std_logic lab=vtp_source}
C {devices/lab_pin.sym} 8080 -750 0 0 {name=l297 sig_type=std_logic lab=step_gate}
C {devices/lab_pin.sym} 8120 -720 0 1 {name=l298 sig_type=std_logic lab=iq_vtp}
C {devices/lab_pin.sym} 8120 -750 0 1 {name=l299 sig_type=std_logic lab=vtp_source}
T {about 11 uA for vtoi_prop, 0.41 of a step} 8145 -732 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 8500 -900 0 0 {name=R8
W=1
L=43.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 8500 -930 0 1 {name=l300 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 8500 -870 0 1 {name=l301 sig_type=std_logic lab=vti_source}
C {devices/lab_pin.sym} 8480 -900 0 0 {name=l302 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8500 -750 0 0 {name=M37
L=2.5
W=31.4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 8520 -780 0 1 {name=l303 sig_type=std_logic lab=vti_source}
C {devices/lab_pin.sym} 8480 -750 0 0 {name=l304 sig_type=std_logic lab=step_gate}
C {devices/lab_pin.sym} 8520 -720 0 1 {name=l305 sig_type=std_logic lab=iq_vti}
C {devices/lab_pin.sym} 8520 -750 0 1 {name=l306 sig_type=std_logic lab=vti_source}
T {about 16 uA for vtoi_int, 0.56 of a step} 8545 -732 0 0 0.2 0.2 {}
