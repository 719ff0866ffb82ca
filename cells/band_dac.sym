v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 140 100 140 {}
L 4 -100 -100 -100 140 {}
L 4 100 -100 100 140 {}
L 7 -120 -60 -100 -60 {}
T {vdd} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vdd dir=inout}
L 7 -120 -20 -100 -20 {}
T {vss} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vss dir=inout}
L 7 -120 20 -100 20 {}
T {fast} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=fast dir=in}
L 7 -120 60 -100 60 {}
T {band[3:0]} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=band[3:0] dir=in}
L 7 -120 100 -100 100 {}
T {iref} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=iref dir=in}
L 7 100 -60 120 -60 {}
T {ib} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=ib dir=out}
L 7 100 -20 120 -20 {}
T {iq_vtp} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=iq_vtp dir=out}
L 7 100 20 120 20 {}
T {iq_vti} 95 14 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=iq_vti dir=out}
T {@symname} -80 -130 0 0 0.3 0.3 {}
T {@name} -80 145 0 0 0.3 0.3 {}
