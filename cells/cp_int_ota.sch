v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -540 0 0 {name=p3 lab=nbias}
C {devices/ipin.sym} -600 -510 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -600 -480 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -600 -450 0 0 {name=p6 lab=out}
T {rail-to-rail folded cascode, unity-gain follower of vint} -600 -700 0 0 0.3 0.3 {}
T {bias} -100 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=pbias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=nbias}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M2 L=2 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l6 lab=pbias}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l7 lab=pbias}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M3 L=2 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l9 lab=pcas}
C {devices/lab_pin.sym} 270 30 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 230 0 0 0 {name=l11 lab=nbias}
C {devices/lab_pin.sym} 270 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 -150 0 0 {name=M4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -180 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 270 -120 0 1 {name=l14 lab=pcas}
C {devices/lab_pin.sym} 230 -150 0 0 {name=l15 lab=pcas}
C {devices/lab_pin.sym} 270 -150 0 1 {name=l16 lab=vdd}
T {weak diode sets cascode gate} 295 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -150 0 0 {name=M5 L=2 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l18 lab=ncas}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l19 lab=pbias}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M6 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l21 lab=ncas}
C {devices/lab_pin.sym} 520 30 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 480 0 0 0 {name=l23 lab=ncas}
C {devices/lab_pin.sym} 520 0 0 1 {name=l24 lab=vss}
T {weak diode sets cascode gate} 545 -50 0 0 0.2 0.2 {}
T {input pairs} 750 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 200 0 0 {name=M7 L=2 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 170 0 1 {name=l25 lab=tailn}
C {devices/lab_pin.sym} 770 230 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 730 200 0 0 {name=l27 lab=nbias}
C {devices/lab_pin.sym} 770 200 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 50 0 0 {name=M8 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 770 20 0 1 {name=l29 lab=fold1}
C {devices/lab_pin.sym} 770 80 0 1 {name=l30 lab=tailn}
C {devices/lab_pin.sym} 730 50 0 0 {name=l31 lab=inp}
C {devices/lab_pin.sym} 770 50 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 50 0 0 {name=M9 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 20 0 1 {name=l33 lab=fold2}
C {devices/lab_pin.sym} 1020 80 0 1 {name=l34 lab=tailn}
C {devices/lab_pin.sym} 980 50 0 0 {name=l35 lab=inn}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -150 0 0 {name=M10 L=2 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -180 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1270 -120 0 1 {name=l38 lab=tailp}
C {devices/lab_pin.sym} 1230 -150 0 0 {name=l39 lab=pbias}
C {devices/lab_pin.sym} 1270 -150 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 0 0 0 {name=M11 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1270 -30 0 1 {name=l41 lab=tailp}
C {devices/lab_pin.sym} 1270 30 0 1 {name=l42 lab=low1}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l43 lab=inp}
C {devices/lab_pin.sym} 1270 0 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M12 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l45 lab=tailp}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l46 lab=low2}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l47 lab=inn}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l48 lab=vdd}
T {folded cascode} 1750 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -150 0 0 {name=M13 L=2 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -180 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1770 -120 0 1 {name=l50 lab=fold1}
C {devices/lab_pin.sym} 1730 -150 0 0 {name=l51 lab=pbias}
C {devices/lab_pin.sym} 1770 -150 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -150 0 0 {name=M14 L=2 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2020 -120 0 1 {name=l54 lab=fold2}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l55 lab=pbias}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1750 0 0 0 {name=M15 L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -30 0 1 {name=l57 lab=fold1}
C {devices/lab_pin.sym} 1770 30 0 1 {name=l58 lab=mirror}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l59 lab=pcas}
C {devices/lab_pin.sym} 1770 0 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M16 L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l61 lab=fold2}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l62 lab=out}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l63 lab=pcas}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1750 150 0 0 {name=M17 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 120 0 1 {name=l65 lab=mirror}
C {devices/lab_pin.sym} 1770 180 0 1 {name=l66 lab=low1}
C {devices/lab_pin.sym} 1730 150 0 0 {name=l67 lab=ncas}
C {devices/lab_pin.sym} 1770 150 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 150 0 0 {name=M18 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 120 0 1 {name=l69 lab=out}
C {devices/lab_pin.sym} 2020 180 0 1 {name=l70 lab=low2}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l71 lab=ncas}
C {devices/lab_pin.sym} 2020 150 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1750 300 0 0 {name=M19 L=2 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 270 0 1 {name=l73 lab=low1}
C {devices/lab_pin.sym} 1770 330 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1730 300 0 0 {name=l75 lab=mirror}
C {devices/lab_pin.sym} 1770 300 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M20 L=2 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l77 lab=low2}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l79 lab=mirror}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l80 lab=vss}
C {devices/capa.sym} 2300 0 0 0 {name=C1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2300 -30 0 0 {name=l81 lab=out}
C {devices/lab_pin.sym} 2300 30 0 0 {name=l82 lab=vss}
T {wire estimate} 2320 35 0 0 0.2 0.2 {}
