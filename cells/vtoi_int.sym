v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -160 100 -160 {}
L 4 -100 160 100 160 {}
L 4 -100 -160 -100 160 {}
L 4 100 -160 100 160 {}
L 7 -120 -120 -100 -120 {}
T {vdd} -95 -126 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=vdd dir=inout}
L 7 -120 -80 -100 -80 {}
T {vss} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vss dir=inout}
L 7 -120 -40 -100 -40 {}
T {vint} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vint dir=in}
L 7 -120 0 -100 0 {}
T {vmid} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vmid dir=in}
L 7 -120 40 -100 40 {}
T {band[3:0]} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=band[3:0] dir=in}
L 7 -120 80 -100 80 {}
T {iref} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=iref dir=in}
L 7 -120 120 -100 120 {}
T {iq} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=iq dir=in}
L 7 100 -120 120 -120 {}
T {ii} 95 -126 0 1 0.2 0.2 {}
B 5 117.5 -122.5 122.5 -117.5 {name=ii dir=out}
T {@symname} -80 -190 0 0 0.3 0.3 {}
T {@name} -80 165 0 0 0.3 0.3 {}
