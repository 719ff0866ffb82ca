v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -20 120 60 {}
T {vtoi_prop} -40 65 0 0 0.3 0.3 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=vdd dir=inout}
L 4 -140 0 -120 0 {}
T {vdd} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=vss dir=inout}
L 4 -140 20 -120 20 {}
T {vss} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=vp dir=in}
L 4 -140 40 -120 40 {}
T {vp} -115 34 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=vref dir=in}
L 4 120 0 140 0 {}
T {vref} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=iref dir=in}
L 4 120 20 140 20 {}
T {iref} 115 14 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=ip dir=out}
L 4 120 40 140 40 {}
T {ip} 115 34 0 1 0.2 0.2 {}
