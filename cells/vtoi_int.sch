v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -460 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -420 0 0 {name=p3 lab=vint}
C {devices/ipin.sym} -400 -380 0 0 {name=p4 lab=iref}
C {devices/opin.sym} -400 -340 0 0 {name=p5 lab=ii}
T {bias from iref} -100 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M1
L=2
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
C {devices/lab_pin.sym} 20 -330 0 1 {name=l6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l7 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l9 sig_type=std_logic lab=vss}
T {iref diode} 45 -282 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=M2
L=2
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
C {devices/lab_pin.sym} 20 -180 0 1 {name=l10 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l11 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=M3
L=2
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
C {devices/lab_pin.sym} 20 -530 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l15 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l16 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 -500 0 0 {name=M4
L=2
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
C {devices/lab_pin.sym} 270 -530 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 -500 0 0 {name=l19 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 270 -470 0 1 {name=l20 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 270 -500 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {tail 10 uA} 295 -482 0 0 0.2 0.2 {}
T {error amplifier} 400 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -350 0 0 {name=M5
L=1
W=40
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
C {devices/lab_pin.sym} 520 -380 0 1 {name=l22 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 480 -350 0 0 {name=l23 sig_type=std_logic lab=force}
C {devices/lab_pin.sym} 520 -320 0 1 {name=l24 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 520 -350 0 1 {name=l25 sig_type=std_logic lab=tail}
T {weak inversion so the tail keeps headroom at vint = 1.3 V} 545 -332 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 -350 0 0 {name=M6
L=1
W=40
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
C {devices/lab_pin.sym} 870 -380 0 1 {name=l26 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 830 -350 0 0 {name=l27 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 870 -320 0 1 {name=l28 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 870 -350 0 1 {name=l29 sig_type=std_logic lab=tail}
T {only gate on vint} 895 -332 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -150 0 0 {name=M7
L=2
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
C {devices/lab_pin.sym} 520 -180 0 1 {name=l30 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l31 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 850 -150 0 0 {name=M8
L=2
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
C {devices/lab_pin.sym} 870 -180 0 1 {name=l34 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 830 -150 0 0 {name=l35 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 870 -120 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 870 -150 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -450 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -480 0 0 {name=l38 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1100 -420 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {compensation, about 0.8 pF} 1125 -440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 -250 0 0 {name=C2
m=1
value=5f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 1100 -280 0 0 {name=l40 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1100 -220 0 0 {name=l41 sig_type=std_logic lab=vss}
T {wire estimate} 1125 -240 0 0 0.2 0.2 {}
T {V-to-I and output} 1300 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -450 0 0 {name=M9
L=2
W=20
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
C {devices/lab_pin.sym} 1420 -480 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -450 0 0 {name=l43 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1420 -420 0 1 {name=l44 sig_type=std_logic lab=force}
C {devices/lab_pin.sym} 1420 -450 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {high overdrive keeps gate below the PMOS pair} 1445 -432 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1420 -200 0 0 {name=R1
W=0.69
L=83.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l46 sig_type=std_logic lab=force}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 -200 0 0 {name=l48 sig_type=std_logic lab=vss}
T {sets g_mi, about 40k} 1445 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -450 0 0 {name=M10
L=2
W=40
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
C {devices/lab_pin.sym} 1770 -480 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1730 -450 0 0 {name=l50 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1770 -420 0 1 {name=l51 sig_type=std_logic lab=ii}
C {devices/lab_pin.sym} 1770 -450 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {twice M9} 1795 -432 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 -250 0 0 {name=C3
m=1
value=10f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 1800 -280 0 0 {name=l53 sig_type=std_logic lab=ii}
C {devices/lab_pin.sym} 1800 -220 0 0 {name=l54 sig_type=std_logic lab=vss}
T {wire estimate to isum} 1825 -240 0 0 0.2 0.2 {}
