v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -20 120 100 {}
T {cp_prop} -40 105 0 0 0.3 0.3 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=vdd dir=inout}
L 4 -140 0 -120 0 {}
T {vdd} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=vss dir=inout}
L 4 -140 20 -120 20 {}
T {vss} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=up dir=in}
L 4 -140 40 -120 40 {}
T {up} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=upb dir=in}
L 4 -140 60 -120 60 {}
T {upb} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=dn dir=in}
L 4 -140 80 -120 80 {}
T {dn} -115 74 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=dnb dir=in}
L 4 120 0 140 0 {}
T {dnb} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=ip_code[4:0] dir=in}
L 4 120 20 140 20 {}
T {ip_code[4:0]} 115 14 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=iref dir=in}
L 4 120 40 140 40 {}
T {iref} 115 34 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=vref dir=inout}
L 4 120 60 140 60 {}
T {vref} 115 54 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=vp dir=inout}
L 4 120 80 140 80 {}
T {vp} 115 74 0 1 0.2 0.2 {}
