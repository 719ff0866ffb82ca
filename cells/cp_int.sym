v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -140 80 140 {}
L 4 -80 -120 -100 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=vdd dir=inout}
T {vdd} -75 -126 0 0 0.2 0.2 {}
L 4 -80 -100 -100 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vss dir=inout}
T {vss} -75 -106 0 0 0.2 0.2 {}
L 4 -80 -80 -100 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=up dir=in}
T {up} -75 -86 0 0 0.2 0.2 {}
L 4 -80 -60 -100 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=upb dir=in}
T {upb} -75 -66 0 0 0.2 0.2 {}
L 4 -80 -40 -100 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=dn dir=in}
T {dn} -75 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -100 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=dnb dir=in}
T {dnb} -75 -26 0 0 0.2 0.2 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ii_code[4:0] dir=in}
T {ii_code[4:0]} -75 -6 0 0 0.2 0.2 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=hold dir=in}
T {hold} -75 14 0 0 0.2 0.2 {}
L 4 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=guard dir=in}
T {guard} -75 34 0 0 0.2 0.2 {}
L 4 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=preset dir=in}
T {preset} -75 54 0 0 0.2 0.2 {}
L 4 -80 80 -100 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=iref dir=in}
T {iref} -75 74 0 0 0.2 0.2 {}
L 4 -80 100 -100 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vmid dir=in}
T {vmid} -75 94 0 0 0.2 0.2 {}
L 4 80 -120 100 -120 {}
B 5 97.5 -122.5 102.5 -117.5 {name=vint dir=out}
T {vint} 75 -126 0 1 0.2 0.2 {}
T {@symname} 0 -165 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 145 0 0 0.2 0.2 {hcenter=true}
