v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -720 0 0 {name=p3 lab=vp}
C {devices/ipin.sym} -400 -680 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} -400 -640 0 0 {name=p5 lab=iref}
C {devices/opin.sym} -400 -600 0 0 {name=p6 lab=ip}
T {bias from iref} 0 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -750 0 0 {name=MREF
L=2
W=8
nf=4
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
C {devices/lab_pin.sym} 20 -780 0 1 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -20 -750 0 0 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 -720 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -750 0 1 {name=l4 sig_type=std_logic lab=vss}
T {iq_vtp diode, 2 um fingers} 45 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -750 0 0 {name=MT1
L=2
W=24
nf=12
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
C {devices/lab_pin.sym} 320 -780 0 1 {name=l5 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 280 -750 0 0 {name=l6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 320 -720 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -750 0 1 {name=l8 sig_type=std_logic lab=vss}
T {tail, 3 iref} 345 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -750 0 0 {name=MT2
L=2
W=24
nf=12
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
C {devices/lab_pin.sym} 620 -780 0 1 {name=l9 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 580 -750 0 0 {name=l10 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 620 -720 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -750 0 1 {name=l12 sig_type=std_logic lab=vss}
T {tail, 3 iref} 645 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -750 0 0 {name=MPBN
L=2
W=2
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
C {devices/lab_pin.sym} 920 -780 0 1 {name=l13 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 880 -750 0 0 {name=l14 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 920 -720 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -750 0 1 {name=l16 sig_type=std_logic lab=vss}
T {about iref / 4} 945 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -750 0 0 {name=MPBD
L=2
W=4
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
C {devices/lab_pin.sym} 1220 -780 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -750 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1220 -720 0 1 {name=l19 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1220 -750 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {diode for MCSR} 1245 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -750 0 0 {name=MCSR
L=2
W=4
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
C {devices/lab_pin.sym} 1520 -780 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -750 0 0 {name=l22 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1520 -720 0 1 {name=l23 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1520 -750 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {follower bias} 1545 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -750 0 0 {name=MCFL
L=1
W=4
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
C {devices/lab_pin.sym} 1820 -780 0 1 {name=l25 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1780 -750 0 0 {name=l26 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1820 -720 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -750 0 1 {name=l28 sig_type=std_logic lab=vcas}
T {vcas follows vref} 1845 -730 0 0 0.2 0.2 {}
T {The cascode gates sit about 0.45 V above vref, so the input pairs keep 0.3 V or more across the} 1500 -640 0 0 0.2 0.2 {}
T {vref range of 0.81 to 0.90 V and at both temperature ends.} 1500 -620 0 0 0.2 0.2 {}
T {class AB replica} 2300 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -750 0 0 {name=MRP
L=0.5
W=16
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
C {devices/lab_pin.sym} 2320 -780 0 1 {name=l29 sig_type=std_logic lab=srp}
C {devices/lab_pin.sym} 2280 -750 0 0 {name=l30 sig_type=std_logic lab=abp}
C {devices/lab_pin.sym} 2320 -720 0 1 {name=l31 sig_type=std_logic lab=abp}
C {devices/lab_pin.sym} 2320 -750 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {twice MPU} 2345 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2550 -850 0 0 {name=RRP1
W=0.69
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2550 -880 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2550 -820 0 1 {name=l34 sig_type=std_logic lab=srp}
C {devices/lab_pin.sym} 2530 -850 0 0 {name=l35 sig_type=std_logic lab=vss}
T {with RRP2, RPU / 2} 2575 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 -850 0 0 {name=RRP2
W=0.69
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 -880 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2700 -820 0 1 {name=l37 sig_type=std_logic lab=srp}
C {devices/lab_pin.sym} 2680 -850 0 0 {name=l38 sig_type=std_logic lab=vss}
T {as RRP1} 2725 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2550 -650 0 0 {name=RRB
W=0.35
L=160
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2550 -680 0 1 {name=l39 sig_type=std_logic lab=abp}
C {devices/lab_pin.sym} 2550 -620 0 1 {name=l40 sig_type=std_logic lab=abn}
C {devices/lab_pin.sym} 2530 -650 0 0 {name=l41 sig_type=std_logic lab=vss}
T {about 145 kOhm} 2575 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -500 0 0 {name=MRN
L=0.5
W=16
nf=8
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
C {devices/lab_pin.sym} 2320 -530 0 1 {name=l42 sig_type=std_logic lab=abn}
C {devices/lab_pin.sym} 2280 -500 0 0 {name=l43 sig_type=std_logic lab=abn}
C {devices/lab_pin.sym} 2320 -470 0 1 {name=l44 sig_type=std_logic lab=srn}
C {devices/lab_pin.sym} 2320 -500 0 1 {name=l45 sig_type=std_logic lab=vss}
T {twice MPD} 2345 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2550 -430 0 0 {name=RRN1
W=0.69
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2550 -460 0 1 {name=l46 sig_type=std_logic lab=srn}
C {devices/lab_pin.sym} 2550 -400 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2530 -430 0 0 {name=l48 sig_type=std_logic lab=vss}
T {with RRN2, RPD / 2} 2575 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 -430 0 0 {name=RRN2
W=0.69
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 -460 0 1 {name=l49 sig_type=std_logic lab=srn}
C {devices/lab_pin.sym} 2700 -400 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2680 -430 0 0 {name=l51 sig_type=std_logic lab=vss}
T {as RRN1} 2725 -420 0 0 0.2 0.2 {}
T {The stack runs at whatever current fits vdd, so the battery of each class AB stage} 2900 -800 0 0 0.2 0.2 {}
T {(a quarter of this current through four times RRB) leaves MPU and MPD at half of it.} 2900 -780 0 0 0.2 0.2 {}
T {force amplifier holding force1 at vp} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -150 0 0 {name=MIN1
L=0.5
W=20
nf=4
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
C {devices/lab_pin.sym} 20 -180 0 1 {name=l52 sig_type=std_logic lab=cin1}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l53 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l54 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l55 sig_type=std_logic lab=vss}
T {only gate on vp} 45 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -150 0 0 {name=MFB1
L=0.5
W=20
nf=4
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
C {devices/lab_pin.sym} 320 -180 0 1 {name=l56 sig_type=std_logic lab=cfb1}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l57 sig_type=std_logic lab=force1}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l58 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l59 sig_type=std_logic lab=vss}
T {weak inversion, small gate on the force node} 345 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -250 0 0 {name=MCIN1
L=0.5
W=20
nf=4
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
C {devices/lab_pin.sym} 20 -280 0 1 {name=l60 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l61 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l62 sig_type=std_logic lab=cin1}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l63 sig_type=std_logic lab=vss}
T {cascode, as MIN} 45 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -250 0 0 {name=MCFB1
L=0.5
W=20
nf=4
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
C {devices/lab_pin.sym} 320 -280 0 1 {name=l64 sig_type=std_logic lab=mir1}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l65 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l66 sig_type=std_logic lab=cfb1}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l67 sig_type=std_logic lab=vss}
T {cascode, as MFB} 345 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -250 0 0 {name=MLD1
L=2
W=32
nf=16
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
C {devices/lab_pin.sym} 620 -280 0 1 {name=l68 sig_type=std_logic lab=sld1}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l69 sig_type=std_logic lab=mir1}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l70 sig_type=std_logic lab=mir1}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {wide for 0.3 V headroom} 645 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -350 0 0 {name=RLD1
W=0.69
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -380 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -320 0 1 {name=l73 sig_type=std_logic lab=sld1}
C {devices/lab_pin.sym} 580 -350 0 0 {name=l74 sig_type=std_logic lab=vss}
T {about 2.9 kOhm} 625 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -250 0 0 {name=MLO1
L=2
W=32
nf=16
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
C {devices/lab_pin.sym} 920 -280 0 1 {name=l75 sig_type=std_logic lab=slo1}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l76 sig_type=std_logic lab=mir1}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l77 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {long for output resistance} 945 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -350 0 0 {name=RLO1
W=0.69
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -380 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -320 0 1 {name=l80 sig_type=std_logic lab=slo1}
C {devices/lab_pin.sym} 880 -350 0 0 {name=l81 sig_type=std_logic lab=vss}
T {as RLD} 925 -340 0 0 0.2 0.2 {}
T {class AB stage driving force1} 1300 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -250 0 0 {name=MABP1
L=0.5
W=4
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
C {devices/lab_pin.sym} 1320 -280 0 1 {name=l82 sig_type=std_logic lab=sabp1}
C {devices/lab_pin.sym} 1280 -250 0 0 {name=l83 sig_type=std_logic lab=abp}
C {devices/lab_pin.sym} 1320 -220 0 1 {name=l84 sig_type=std_logic lab=gp1}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l85 sig_type=std_logic lab=vdd}
T {MRP / 4} 1345 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -350 0 0 {name=RABP1
W=0.69
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -380 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 -320 0 1 {name=l87 sig_type=std_logic lab=sabp1}
C {devices/lab_pin.sym} 1280 -350 0 0 {name=l88 sig_type=std_logic lab=vss}
T {RRP x 4} 1325 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -180 0 0 {name=RTOP1
W=0.35
L=256
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -210 0 1 {name=l89 sig_type=std_logic lab=gp1}
C {devices/lab_pin.sym} 1500 -150 0 1 {name=l90 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 1480 -180 0 0 {name=l91 sig_type=std_logic lab=vss}
T {about 230 kOhm} 1525 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 -180 0 0 {name=CTOP1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1650 -210 0 0 {name=l92 sig_type=std_logic lab=gp1}
C {devices/lab_pin.sym} 1650 -150 0 0 {name=l93 sig_type=std_logic lab=tap1}
T {about 0.45 pF} 1675 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -50 0 0 {name=RBOT1
W=0.35
L=384
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -80 0 1 {name=l94 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 1500 -20 0 1 {name=l95 sig_type=std_logic lab=gn1}
C {devices/lab_pin.sym} 1480 -50 0 0 {name=l96 sig_type=std_logic lab=vss}
T {about 345 kOhm} 1525 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 -50 0 0 {name=CBOT1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1650 -80 0 0 {name=l97 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 1650 -20 0 0 {name=l98 sig_type=std_logic lab=gn1}
T {about 0.45 pF} 1675 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 50 0 0 {name=MABN1
L=0.5
W=4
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
C {devices/lab_pin.sym} 1320 20 0 1 {name=l99 sig_type=std_logic lab=gn1}
C {devices/lab_pin.sym} 1280 50 0 0 {name=l100 sig_type=std_logic lab=abn}
C {devices/lab_pin.sym} 1320 80 0 1 {name=l101 sig_type=std_logic lab=sabn1}
C {devices/lab_pin.sym} 1320 50 0 1 {name=l102 sig_type=std_logic lab=vss}
T {MRN / 4} 1345 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 150 0 0 {name=RABN1
W=0.69
L=32
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 120 0 1 {name=l103 sig_type=std_logic lab=sabn1}
C {devices/lab_pin.sym} 1300 180 0 1 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l105 sig_type=std_logic lab=vss}
T {RRN x 4} 1325 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -250 0 0 {name=MPU1
L=0.5
W=8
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
C {devices/lab_pin.sym} 1920 -280 0 1 {name=l106 sig_type=std_logic lab=spu1}
C {devices/lab_pin.sym} 1880 -250 0 0 {name=l107 sig_type=std_logic lab=gp1}
C {devices/lab_pin.sym} 1920 -220 0 1 {name=l108 sig_type=std_logic lab=force1}
C {devices/lab_pin.sym} 1920 -250 0 1 {name=l109 sig_type=std_logic lab=vdd}
T {push} 1945 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -350 0 0 {name=RPU1
W=0.69
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 -380 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 -320 0 1 {name=l111 sig_type=std_logic lab=spu1}
C {devices/lab_pin.sym} 1880 -350 0 0 {name=l112 sig_type=std_logic lab=vss}
T {about 4.3 kOhm} 1925 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MPD1
L=0.5
W=8
nf=4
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
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l113 sig_type=std_logic lab=force1}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l114 sig_type=std_logic lab=gn1}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l115 sig_type=std_logic lab=spd1}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l116 sig_type=std_logic lab=vss}
T {pull} 1945 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 100 0 0 {name=RPD1
W=0.69
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 70 0 1 {name=l117 sig_type=std_logic lab=spd1}
C {devices/lab_pin.sym} 1900 130 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l119 sig_type=std_logic lab=vss}
T {about 8 kOhm} 1925 110 0 0 0.2 0.2 {}
T {Short channels keep the force loop fast. Both idle near 3 uA, so their noise stays small,} 2100 -210 0 0 0.2 0.2 {}
T {and the source resistors keep the stage's transconductance nearly constant as one side turns off.} 2100 -190 0 0 0.2 0.2 {}
T {force amplifier holding force2 at vref} 0 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 650 0 0 {name=MIN2
L=0.5
W=20
nf=4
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
C {devices/lab_pin.sym} 20 620 0 1 {name=l120 sig_type=std_logic lab=cin2}
C {devices/lab_pin.sym} -20 650 0 0 {name=l121 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 20 680 0 1 {name=l122 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 20 650 0 1 {name=l123 sig_type=std_logic lab=vss}
T {only gate on vref} 45 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 650 0 0 {name=MFB2
L=0.5
W=20
nf=4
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
C {devices/lab_pin.sym} 320 620 0 1 {name=l124 sig_type=std_logic lab=cfb2}
C {devices/lab_pin.sym} 280 650 0 0 {name=l125 sig_type=std_logic lab=force2}
C {devices/lab_pin.sym} 320 680 0 1 {name=l126 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 320 650 0 1 {name=l127 sig_type=std_logic lab=vss}
T {weak inversion, small gate on the force node} 345 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 550 0 0 {name=MCIN2
L=0.5
W=20
nf=4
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
C {devices/lab_pin.sym} 20 520 0 1 {name=l128 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} -20 550 0 0 {name=l129 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 20 580 0 1 {name=l130 sig_type=std_logic lab=cin2}
C {devices/lab_pin.sym} 20 550 0 1 {name=l131 sig_type=std_logic lab=vss}
T {cascode, as MIN} 45 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 550 0 0 {name=MCFB2
L=0.5
W=20
nf=4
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
C {devices/lab_pin.sym} 320 520 0 1 {name=l132 sig_type=std_logic lab=mir2}
C {devices/lab_pin.sym} 280 550 0 0 {name=l133 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 320 580 0 1 {name=l134 sig_type=std_logic lab=cfb2}
C {devices/lab_pin.sym} 320 550 0 1 {name=l135 sig_type=std_logic lab=vss}
T {cascode, as MFB} 345 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 550 0 0 {name=MLD2
L=2
W=32
nf=16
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
C {devices/lab_pin.sym} 620 520 0 1 {name=l136 sig_type=std_logic lab=sld2}
C {devices/lab_pin.sym} 580 550 0 0 {name=l137 sig_type=std_logic lab=mir2}
C {devices/lab_pin.sym} 620 580 0 1 {name=l138 sig_type=std_logic lab=mir2}
C {devices/lab_pin.sym} 620 550 0 1 {name=l139 sig_type=std_logic lab=vdd}
T {wide for 0.3 V headroom} 645 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 450 0 0 {name=RLD2
W=0.69
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 420 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 480 0 1 {name=l141 sig_type=std_logic lab=sld2}
C {devices/lab_pin.sym} 580 450 0 0 {name=l142 sig_type=std_logic lab=vss}
T {about 2.9 kOhm} 625 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 550 0 0 {name=MLO2
L=2
W=32
nf=16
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
C {devices/lab_pin.sym} 920 520 0 1 {name=l143 sig_type=std_logic lab=slo2}
C {devices/lab_pin.sym} 880 550 0 0 {name=l144 sig_type=std_logic lab=mir2}
C {devices/lab_pin.sym} 920 580 0 1 {name=l145 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 920 550 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {long for output resistance} 945 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 450 0 0 {name=RLO2
W=0.69
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 420 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 480 0 1 {name=l148 sig_type=std_logic lab=slo2}
C {devices/lab_pin.sym} 880 450 0 0 {name=l149 sig_type=std_logic lab=vss}
T {as RLD} 925 460 0 0 0.2 0.2 {}
T {class AB stage driving force2} 1300 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 550 0 0 {name=MABP2
L=0.5
W=4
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
C {devices/lab_pin.sym} 1320 520 0 1 {name=l150 sig_type=std_logic lab=sabp2}
C {devices/lab_pin.sym} 1280 550 0 0 {name=l151 sig_type=std_logic lab=abp}
C {devices/lab_pin.sym} 1320 580 0 1 {name=l152 sig_type=std_logic lab=gp2}
C {devices/lab_pin.sym} 1320 550 0 1 {name=l153 sig_type=std_logic lab=vdd}
T {MRP / 4} 1345 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 450 0 0 {name=RABP2
W=0.69
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 420 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 480 0 1 {name=l155 sig_type=std_logic lab=sabp2}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l156 sig_type=std_logic lab=vss}
T {RRP x 4} 1325 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 620 0 0 {name=RTOP2
W=0.35
L=256
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 590 0 1 {name=l157 sig_type=std_logic lab=gp2}
C {devices/lab_pin.sym} 1500 650 0 1 {name=l158 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 1480 620 0 0 {name=l159 sig_type=std_logic lab=vss}
T {about 230 kOhm} 1525 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 620 0 0 {name=CTOP2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1650 590 0 0 {name=l160 sig_type=std_logic lab=gp2}
C {devices/lab_pin.sym} 1650 650 0 0 {name=l161 sig_type=std_logic lab=tap2}
T {about 0.45 pF} 1675 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 750 0 0 {name=RBOT2
W=0.35
L=384
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 720 0 1 {name=l162 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 1500 780 0 1 {name=l163 sig_type=std_logic lab=gn2}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l164 sig_type=std_logic lab=vss}
T {about 345 kOhm} 1525 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 750 0 0 {name=CBOT2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1650 720 0 0 {name=l165 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 1650 780 0 0 {name=l166 sig_type=std_logic lab=gn2}
T {about 0.45 pF} 1675 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 850 0 0 {name=MABN2
L=0.5
W=4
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
C {devices/lab_pin.sym} 1320 820 0 1 {name=l167 sig_type=std_logic lab=gn2}
C {devices/lab_pin.sym} 1280 850 0 0 {name=l168 sig_type=std_logic lab=abn}
C {devices/lab_pin.sym} 1320 880 0 1 {name=l169 sig_type=std_logic lab=sabn2}
C {devices/lab_pin.sym} 1320 850 0 1 {name=l170 sig_type=std_logic lab=vss}
T {MRN / 4} 1345 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 950 0 0 {name=RABN2
W=0.69
L=32
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 920 0 1 {name=l171 sig_type=std_logic lab=sabn2}
C {devices/lab_pin.sym} 1300 980 0 1 {name=l172 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 950 0 0 {name=l173 sig_type=std_logic lab=vss}
T {RRN x 4} 1325 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 550 0 0 {name=MPU2
L=0.5
W=8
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
C {devices/lab_pin.sym} 1920 520 0 1 {name=l174 sig_type=std_logic lab=spu2}
C {devices/lab_pin.sym} 1880 550 0 0 {name=l175 sig_type=std_logic lab=gp2}
C {devices/lab_pin.sym} 1920 580 0 1 {name=l176 sig_type=std_logic lab=force2}
C {devices/lab_pin.sym} 1920 550 0 1 {name=l177 sig_type=std_logic lab=vdd}
T {push} 1945 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 450 0 0 {name=RPU2
W=0.69
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 420 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 480 0 1 {name=l179 sig_type=std_logic lab=spu2}
C {devices/lab_pin.sym} 1880 450 0 0 {name=l180 sig_type=std_logic lab=vss}
T {about 4.3 kOhm} 1925 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 800 0 0 {name=MPD2
L=0.5
W=8
nf=4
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
C {devices/lab_pin.sym} 1920 770 0 1 {name=l181 sig_type=std_logic lab=force2}
C {devices/lab_pin.sym} 1880 800 0 0 {name=l182 sig_type=std_logic lab=gn2}
C {devices/lab_pin.sym} 1920 830 0 1 {name=l183 sig_type=std_logic lab=spd2}
C {devices/lab_pin.sym} 1920 800 0 1 {name=l184 sig_type=std_logic lab=vss}
T {pull} 1945 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 900 0 0 {name=RPD2
W=0.69
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 870 0 1 {name=l185 sig_type=std_logic lab=spd2}
C {devices/lab_pin.sym} 1900 930 0 1 {name=l186 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 900 0 0 {name=l187 sig_type=std_logic lab=vss}
T {about 8 kOhm} 1925 910 0 0 0.2 0.2 {}
T {Short channels keep the force loop fast. Both idle near 3 uA, so their noise stays small,} 2100 590 0 0 0.2 0.2 {}
T {and the source resistors keep the stage's transconductance nearly constant as one side turns off.} 2100 610 0 0 0.2 0.2 {}
T {RTOP and RBOT carry a quarter of the replica current, so gp and gn sit a fixed battery apart and both} 0 1150 0 0 0.2 0.2 {}
T {gates move together. The amplifier output enters at the tap, which leaves MLO about 0.2 V more headroom} 0 1170 0 0 0.2 0.2 {}
T {than gp would, so the loop gain holds at 125 C.} 0 1190 0 0 0.2 0.2 {}
T {V-to-I between force1 and force2} 2700 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2700 0 0 0 {name=RG1
W=0.69
L=16.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 -30 0 1 {name=l188 sig_type=std_logic lab=force1}
C {devices/lab_pin.sym} 2700 30 0 1 {name=l189 sig_type=std_logic lab=force2}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l190 sig_type=std_logic lab=vss}
T {two strips, about 4.2 kOhm} 2725 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2850 0 0 0 {name=RG2
W=0.69
L=16.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2850 -30 0 1 {name=l191 sig_type=std_logic lab=force1}
C {devices/lab_pin.sym} 2850 30 0 1 {name=l192 sig_type=std_logic lab=force2}
C {devices/lab_pin.sym} 2830 0 0 0 {name=l193 sig_type=std_logic lab=vss}
T {as RG1} 2875 10 0 0 0.2 0.2 {}
T {g_mp = 1 / R_G, so g_mp R_P = R_P / R_G, both res_high_po} 2700 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 650 0 0 {name=RSN
W=0.69
L=3.1
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 620 0 1 {name=l194 sig_type=std_logic lab=force2}
C {devices/lab_pin.sym} 2700 680 0 1 {name=l195 sig_type=std_logic lab=snub}
C {devices/lab_pin.sym} 2680 650 0 0 {name=l196 sig_type=std_logic lab=vss}
T {about 2 kOhm} 2725 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2850 720 0 0 {name=CSN model=cap_mim_m3_1 W=63 L=63 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2850 690 0 0 {name=l197 sig_type=std_logic lab=snub}
C {devices/lab_pin.sym} 2850 750 0 0 {name=l198 sig_type=std_logic lab=vss}
T {about 8 pF} 2875 730 0 0 0.2 0.2 {}
T {Damps force2 only. Without it the two loops oscillate together near 150 MHz, because their} 2700 800 0 0 0.2 0.2 {}
T {common mode draws no current from R_G. Its current is not copied to ip.} 2700 820 0 0 0.2 0.2 {}
T {output, copies of MPU1 and MPD1} 3300 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 0 0 0 {name=MPOUT
L=0.5
W=8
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
C {devices/lab_pin.sym} 3320 -30 0 1 {name=l199 sig_type=std_logic lab=spout}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l200 sig_type=std_logic lab=gp1}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l201 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l202 sig_type=std_logic lab=vdd}
T {MPU1 copy, 1:1} 3345 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3300 -100 0 0 {name=RPOUT
W=0.69
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3300 -130 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3300 -70 0 1 {name=l204 sig_type=std_logic lab=spout}
C {devices/lab_pin.sym} 3280 -100 0 0 {name=l205 sig_type=std_logic lab=vss}
T {as RPU1} 3325 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 200 0 0 {name=MNOUT
L=0.5
W=8
nf=4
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
C {devices/lab_pin.sym} 3320 170 0 1 {name=l206 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 3280 200 0 0 {name=l207 sig_type=std_logic lab=gn1}
C {devices/lab_pin.sym} 3320 230 0 1 {name=l208 sig_type=std_logic lab=snout}
C {devices/lab_pin.sym} 3320 200 0 1 {name=l209 sig_type=std_logic lab=vss}
T {MPD1 copy, 1:1} 3345 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3300 300 0 0 {name=RNOUT
W=0.69
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3300 270 0 1 {name=l210 sig_type=std_logic lab=snout}
C {devices/lab_pin.sym} 3300 330 0 1 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3280 300 0 0 {name=l212 sig_type=std_logic lab=vss}
T {as RPD1} 3325 310 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 100 0 0 {name=CW1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 3600 70 0 0 {name=l213 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 3600 130 0 0 {name=l214 sig_type=std_logic lab=vss}
T {wire estimate} 3625 110 0 0 0.2 0.2 {}
