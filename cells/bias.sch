v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -320 0 0 {name=p108 lab=fast}
C {devices/ipin.sym} -200 -280 0 0 {name=p3 lab=en}
C {devices/opin.sym} -200 -240 0 0 {name=p4 lab=iref_cpp}
C {devices/opin.sym} -200 -200 0 0 {name=p5 lab=iref_cpi}
C {devices/opin.sym} -200 -160 0 0 {name=p6 lab=iref_vtp}
C {devices/opin.sym} -200 -120 0 0 {name=p7 lab=iref_vti}
C {devices/opin.sym} -200 -80 0 0 {name=p8 lab=iref_dac}
C {devices/opin.sym} -200 -40 0 0 {name=p9 lab=vref}
C {devices/opin.sym} -200 0 0 0 {name=p10 lab=vmid}
T {fast is high while the bias starts.
No filter here needs a bypass yet.} -260 30 0 0 0.2 0.2 {}
T {enable inverter} -40 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=M18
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
C {devices/lab_pin.sym} 20 -410 0 1 {name=p11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -350 0 1 {name=p12 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -20 -380 0 0 {name=p13 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -380 0 1 {name=p14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -260 0 0 {name=M19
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
C {devices/lab_pin.sym} 20 -290 0 1 {name=p15 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 -230 0 1 {name=p16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -260 0 0 {name=p17 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -260 0 1 {name=p18 sig_type=std_logic lab=vss}
T {beta multiplier, 10 uA a branch} 240 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -380 0 0 {name=M1
L=2
W=40
nf=4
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
C {devices/lab_pin.sym} 320 -410 0 1 {name=p19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -350 0 1 {name=p20 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 280 -380 0 0 {name=p21 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 320 -380 0 1 {name=p22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -380 0 0 {name=M2
L=2
W=40
nf=4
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
C {devices/lab_pin.sym} 520 -410 0 1 {name=p23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -350 0 1 {name=p24 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 480 -380 0 0 {name=p25 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 520 -380 0 1 {name=p26 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -220 0 0 {name=M3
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
C {devices/lab_pin.sym} 320 -250 0 1 {name=p27 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 320 -190 0 1 {name=p28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -220 0 0 {name=p29 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 320 -220 0 1 {name=p30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -220 0 0 {name=M4
L=2
W=16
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
C {devices/lab_pin.sym} 520 -250 0 1 {name=p31 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 520 -190 0 1 {name=p32 sig_type=std_logic lab=nsource}
C {devices/lab_pin.sym} 480 -220 0 0 {name=p33 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 520 -220 0 1 {name=p34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 -80 0 0 {name=R1
W=1
L=25.45
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 -110 0 1 {name=p35 sig_type=std_logic lab=nsource}
C {devices/lab_pin.sym} 520 -50 0 1 {name=p36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -80 0 0 {name=p37 sig_type=std_logic lab=vss}
T {M4 is four M3 in parallel (K = 4).
R1 length trims the core to 10 uA at tt.} 240 10 0 0 0.3 0.3 {}
C {devices/capa.sym} 700 -300 0 0 {name=C3
m=1
value=10f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 700 -330 0 1 {name=p38 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 700 -270 0 1 {name=p39 sig_type=std_logic lab=vss}
T {wire estimate,
pbias across five
mirror gates} 660 -240 0 0 0.25 0.25 {}
T {power-down} 840 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -380 0 0 {name=M5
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
C {devices/lab_pin.sym} 920 -410 0 1 {name=p40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -350 0 1 {name=p41 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 880 -380 0 0 {name=p42 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 920 -380 0 1 {name=p43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -240 0 0 {name=M6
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -270 0 1 {name=p44 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 920 -210 0 1 {name=p45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 -240 0 0 {name=p46 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 920 -240 0 1 {name=p47 sig_type=std_logic lab=vss}
T {start-up} 1140 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -380 0 0 {name=M7
L=10
W=0.42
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
C {devices/lab_pin.sym} 1220 -410 0 1 {name=p48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=p49 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1180 -380 0 0 {name=p50 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1220 -380 0 1 {name=p51 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -240 0 0 {name=M8
L=1
W=1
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
C {devices/lab_pin.sym} 1220 -270 0 1 {name=p52 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1220 -210 0 1 {name=p53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 -240 0 0 {name=p54 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1220 -240 0 1 {name=p55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -240 0 0 {name=M9
L=1
W=0.42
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
C {devices/lab_pin.sym} 1420 -270 0 1 {name=p56 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1420 -210 0 1 {name=p57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -240 0 0 {name=p58 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1420 -240 0 1 {name=p59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M10
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1220 -130 0 1 {name=p60 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=p61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=p62 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=p63 sig_type=std_logic lab=vss}
T {M9 pulls pbias straight to vss because pbias carries
about 5 pF of mirror gate. Through nbias the core
took 300 ns to start. M7 is long to keep its
standing current under 1 uA.} 1140 -10 0 0 0.25 0.25 {}
T {outputs, 10 uA sourced into each receiver diode} -40 120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 220 0 0 {name=M13
L=2
W=40
nf=4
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
C {devices/lab_pin.sym} 420 190 0 1 {name=p72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 250 0 1 {name=p73 sig_type=std_logic lab=iref_vtp}
C {devices/lab_pin.sym} 380 220 0 0 {name=p74 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 420 220 0 1 {name=p75 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 220 0 0 {name=M14
L=2
W=40
nf=4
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
C {devices/lab_pin.sym} 620 190 0 1 {name=p76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 250 0 1 {name=p77 sig_type=std_logic lab=iref_vti}
C {devices/lab_pin.sym} 580 220 0 0 {name=p78 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 620 220 0 1 {name=p79 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 220 0 0 {name=M15
L=2
W=40
nf=4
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
C {devices/lab_pin.sym} 820 190 0 1 {name=p80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 250 0 1 {name=p81 sig_type=std_logic lab=iref_dac}
C {devices/lab_pin.sym} 780 220 0 0 {name=p82 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 820 220 0 1 {name=p83 sig_type=std_logic lab=vdd}
T {L = 2 keeps the current within 1% for a pin at 0.5 to 1.0 V.} -40 290 0 0 0.3 0.3 {}
T {vref and vmid dividers, 20 uA each} 1040 120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 220 0 0 {name=M16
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 190 0 1 {name=p84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 250 0 1 {name=p85 sig_type=std_logic lab=vref_top}
C {devices/lab_pin.sym} 1080 220 0 0 {name=p86 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1120 220 0 1 {name=p87 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1120 340 0 0 {name=R2
W=1
L=145
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 310 0 1 {name=p88 sig_type=std_logic lab=vref_top}
C {devices/lab_pin.sym} 1120 370 0 1 {name=p89 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1100 340 0 0 {name=p90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 460 0 0 {name=R3
W=1
L=132
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 430 0 1 {name=p91 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1120 490 0 1 {name=p92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 460 0 0 {name=p93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 460 0 0 {name=C1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 430 0 1 {name=p94 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1260 490 0 1 {name=p95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 220 0 0 {name=M17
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 190 0 1 {name=p96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 250 0 1 {name=p97 sig_type=std_logic lab=vmid_top}
C {devices/lab_pin.sym} 1480 220 0 0 {name=p98 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1520 220 0 1 {name=p99 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1520 340 0 0 {name=R4
W=1
L=145
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1520 310 0 1 {name=p100 sig_type=std_logic lab=vmid_top}
C {devices/lab_pin.sym} 1520 370 0 1 {name=p101 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1500 340 0 0 {name=p102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1520 460 0 0 {name=R5
W=1
L=132
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1520 430 0 1 {name=p103 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1520 490 0 1 {name=p104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 460 0 0 {name=p105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 460 0 0 {name=C2 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 430 0 1 {name=p106 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1660 490 0 1 {name=p107 sig_type=std_logic lab=vss}
T {The divider sets both at 0.472 vdd (0.85 V at 1.8 V). Its Thevenin
resistance is about 22 kOhm, so an average load of 1 uA moves
the node by 22 mV. A 40 fC pump pulse moves it by 4 mV on the 10 pF MIM.} 1040 530 0 0 0.3 0.3 {}
T {pump references, V_GS / R} 1860 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -380 0 0 {name=M20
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -410 0 1 {name=p109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 -380 0 0 {name=p110 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1920 -350 0 1 {name=p111 sig_type=std_logic lab=pump_sense}
C {devices/lab_pin.sym} 1920 -380 0 1 {name=p112 sig_type=std_logic lab=vdd}
T {start-up, a tenth of the
core current} 1945 -362 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -160 0 0 {name=M21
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -190 0 1 {name=p113 sig_type=std_logic lab=pump_sense}
C {devices/lab_pin.sym} 1880 -160 0 0 {name=p114 sig_type=std_logic lab=pump_force}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=p115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -160 0 1 {name=p116 sig_type=std_logic lab=vss}
T {W/L = 1 gives about 0.3 V of overdrive,
where V_GS holds within 1% from
-40 to 125 C} 1860 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -240 0 0 {name=M22
L=1
W=20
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
C {devices/lab_pin.sym} 2420 -270 0 1 {name=p117 sig_type=std_logic lab=pump_gate}
C {devices/lab_pin.sym} 2380 -240 0 0 {name=p118 sig_type=std_logic lab=pump_sense}
C {devices/lab_pin.sym} 2420 -210 0 1 {name=p119 sig_type=std_logic lab=pump_force}
C {devices/lab_pin.sym} 2420 -240 0 1 {name=p120 sig_type=std_logic lab=vss}
T {forces V_GS of M21 onto R6; wide,
so it stays saturated on 0.17 V
at ss_cold} 2445 -222 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2420 -40 0 0 {name=R6
W=1
L=236.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2420 -70 0 1 {name=p121 sig_type=std_logic lab=pump_force}
C {devices/lab_pin.sym} 2420 -10 0 1 {name=p122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2400 -40 0 0 {name=p123 sig_type=std_logic lab=vss}
T {length trims the references
to 10 uA at tt and 27 C} 2445 -32 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -400 0 0 {name=M23
L=2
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
C {devices/lab_pin.sym} 2420 -430 0 1 {name=p124 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=p125 sig_type=std_logic lab=pump_gate}
C {devices/lab_pin.sym} 2420 -370 0 1 {name=p126 sig_type=std_logic lab=pump_gate}
C {devices/lab_pin.sym} 2420 -400 0 1 {name=p127 sig_type=std_logic lab=vdd}
T {reference diode, L = 2 for low flicker;
low threshold for headroom above M22} 2445 -382 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -400 0 0 {name=M24
L=2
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
C {devices/lab_pin.sym} 2920 -430 0 1 {name=p128 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2880 -400 0 0 {name=p129 sig_type=std_logic lab=pump_gate}
C {devices/lab_pin.sym} 2920 -370 0 1 {name=p130 sig_type=std_logic lab=pump_sense}
C {devices/lab_pin.sym} 2920 -400 0 1 {name=p131 sig_type=std_logic lab=vdd}
T {copy into pump_sense, so M21 runs
at the output current} 2945 -382 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -240 0 0 {name=M25
L=2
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
C {devices/lab_pin.sym} 2920 -270 0 1 {name=p132 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2880 -240 0 0 {name=p133 sig_type=std_logic lab=pump_gate}
C {devices/lab_pin.sym} 2920 -210 0 1 {name=p134 sig_type=std_logic lab=iref_cpp}
C {devices/lab_pin.sym} 2920 -240 0 1 {name=p135 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -100 0 0 {name=M26
L=2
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
C {devices/lab_pin.sym} 2920 -130 0 1 {name=p136 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2880 -100 0 0 {name=p137 sig_type=std_logic lab=pump_gate}
C {devices/lab_pin.sym} 2920 -70 0 1 {name=p138 sig_type=std_logic lab=iref_cpi}
C {devices/lab_pin.sym} 2920 -100 0 1 {name=p139 sig_type=std_logic lab=vdd}
T {outputs, sized as M23} 2945 -82 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -400 0 0 {name=M27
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
C {devices/lab_pin.sym} 3420 -430 0 1 {name=p140 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3380 -400 0 0 {name=p141 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3420 -370 0 1 {name=p142 sig_type=std_logic lab=pump_gate}
C {devices/lab_pin.sym} 3420 -400 0 1 {name=p143 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -240 0 0 {name=M28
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 -270 0 1 {name=p144 sig_type=std_logic lab=pump_sense}
C {devices/lab_pin.sym} 3380 -240 0 0 {name=p145 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3420 -210 0 1 {name=p146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 -240 0 1 {name=p147 sig_type=std_logic lab=vss}
T {power-down, as M5 and M6} 3445 -222 0 0 0.2 0.2 {}
